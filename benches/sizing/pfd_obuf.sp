pfd_obuf: sizing sweep of the PFD's latch buffer (UP against UPB crossing skew)
* An inverter (2 fins) drives a copy of pfd_obuf whose pass-gate fins (ntg), first complement
* inverter fins (ni) and cross-coupled fins (nx) are swept; outputs loaded as in benches/pfd_tt.sp.
* Cross-coupled pair on the inner nodes t, i (not on the outputs); swept: pass gate n and p fins
* (ntg, ntp), first complement inverter (ni), cross pair (nx), drawn capacitor ci on node i.
* Prints, for each size: skr_ps (OUT rise to OUTB fall) and skf_ps (OUT fall to OUTB rise).
.param vdd=0.7 rscale=1 cscale=1 cwire=0.15e-15 ntg=2 ntp=2 ni=1 nx=1 ci=0
.csparam vh={vdd/2}
Vdd vdd 0 {vdd}
Vin ins 0 PULSE(0 {vdd} 100p 20p 20p 500p 1n)
Rin ins in {150*rscale}
Nd1n p in 0 0 nmos_lvt l=20n nfin=2
Nd1p p in vdd vdd pmos_lvt l=20n nfin=2
Cwp p 0 {cwire}
Ntn t p vdd 0 nmos_lvt l=20n nfin={ntg}
Ntp t p 0 vdd pmos_lvt l=20n nfin={ntp}
Nin i p 0 0 nmos_lvt l=20n nfin={ni}
Nip i p vdd vdd pmos_lvt l=20n nfin={ni}
Non out t 0 0 nmos_lvt l=20n nfin=2
Nop out t vdd vdd pmos_lvt l=20n nfin=2
Nobn outb i 0 0 nmos_lvt l=20n nfin=2
Nobp outb i vdd vdd pmos_lvt l=20n nfin=2
Nx1n i t 0 0 nmos_lvt l=20n nfin={nx}
Nx1p i t vdd vdd pmos_lvt l=20n nfin={nx}
Nx2n t i 0 0 nmos_lvt l=20n nfin={nx}
Nx2p t i vdd vdd pmos_lvt l=20n nfin={nx}
Cwt t 0 {cwire}
Cwi i 0 {cwire}
Ci i 0 {ci*cscale}
Cwo out 0 {cwire+0.3f*cscale}
Cwob outb 0 {cwire+0.3f*cscale}
.tran 0.5p 1.2n 0 1p
.control
* first pass (ntg 1 2, ni 1 2, nx 1 2, ci 0): ntg=2 ni=1 nx=1 gave -2.8/-2.1 ps; nx=2 with ntg=1
* and ni=1 did not switch (latch stronger than the pass gate). Second pass: ci at ntg=2 ni=1 nx=1.
foreach ci 0 0.1f 0.2f 0.3f 0.4f 0.6f
   alterparam ci=$ci
   reset
   run
   meas tran skr TRIG v(out) val=$&vh rise=1 TARG v(outb) val=$&vh fall=1
   meas tran skf TRIG v(out) val=$&vh fall=1 TARG v(outb) val=$&vh rise=1
   let skr_ps = skr*1e12
   let skf_ps = skf*1e12
   echo ci=$ci skr_ps = $&skr_ps skf_ps = $&skf_ps
   destroy all
end
.endc
.end
