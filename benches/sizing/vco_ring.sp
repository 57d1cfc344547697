* vco_ring: sizing sweep of the oscillator's ring, header, coarse code and linearizer
*
* A parametrised copy of spice/vco.sp (vcox) with its buffer and a gate-load stand-in for the divider's
* clock inputs (divload: much cheaper to simulate than spice/div.sp; benches/osc.sp uses the real one).
* Each point starts from a 100 ps supply ramp; f from OUTP after 1.0 ns, VT and X averaged. Points:
* coarse codes kl, bands bl, VC at five points from 0.2 V to vdd - 0.2 V. Prints lines "pt k= b= vc=
* f_ghz= vt= vx= p_mw= out= ring= ia=". Sizes are .params, overridden with signoff sim --at NAME=VALUE
* (the runs quoted in spice/vco.sp: --corner tt,ss,ff --at temp=-40,25,125 at the defaults below).
.param vdd=0.7 rscale=1 cscale=1 cwire=0.15e-15
.param nrp=400 nrn=400 nlp=160 nln=160 lr=40n nh=460 nd=80 ka=0.75 kb=2.0 nmn=3 nmn3=6 nmp=7 nmp3=4 lm=80n nfx=6
.param cfix=70f cu=22f cvt=800f nkick=4f nsw=58 ccp=10f rfb=40k nob=6
.param pvc=0.35 pb=0 pk=0

.subckt vcox VC B0 B1 B2 B3 B4 K0 K1 OUTP OUTN VDD VSS
* linearizer: X = diode voltage of Nd*, carries I0 (R0) + In(VC) - Ip(VC)
Nmn X VC VSS VSS nmos_slvt l={lm} nfin={nmn}
Nmn3 X VC VSS VSS nmos_rvt l={lm} nfin={nmn3}
Nmp X VC VDD VDD pmos_slvt l={lm} nfin={nmp}
Nmp3 X VC VDD VDD pmos_rvt l={lm} nfin={nmp3}
Nfix X VDD VSS VSS nmos_slvt l=40n nfin={nfx}
Nd X X VDD VDD pmos_lvt l=40n nfin={nd}
Nh0 VT X VDD VDD pmos_lvt l=40n nfin={nh}
Nh1 VT g1 VDD VDD pmos_lvt l=40n nfin={nh*ka}
Npg1 g1 K0 X VSS nmos_lvt l=20n nfin=24
Npu1 g1 K0 VDD VDD pmos_lvt l=20n nfin=2
Nh2 VT g2 VDD VDD pmos_lvt l=40n nfin={nh*kb}
Npg2 g2 K1 X VSS nmos_lvt l=20n nfin=24
Npu2 g2 K1 VDD VDD pmos_lvt l=20n nfin=2
Cvt VT VSS {cvt*cscale}
Np1 ra1 ra3 VT VDD pmos_slvt l={lr} nfin={nrp}
Nn1 ra1 ra3 VSS VSS nmos_slvt l={lr} nfin={nrn}
Np1b rb1 rb3 VT VDD pmos_slvt l={lr} nfin={nrp}
Nn1b rb1 rb3 VSS VSS nmos_slvt l={lr} nfin={nrn}
Np2 ra2 ra1 VT VDD pmos_slvt l={lr} nfin={nrp}
Nn2 ra2 ra1 VSS VSS nmos_slvt l={lr} nfin={nrn}
Np2b rb2 rb1 VT VDD pmos_slvt l={lr} nfin={nrp}
Nn2b rb2 rb1 VSS VSS nmos_slvt l={lr} nfin={nrn}
Np3 ra3 ra2 VT VDD pmos_slvt l={lr} nfin={nrp}
Nn3 ra3 ra2 VSS VSS nmos_slvt l={lr} nfin={nrn}
Np3b rb3 rb2 VT VDD pmos_slvt l={lr} nfin={nrp}
Nn3b rb3 rb2 VSS VSS nmos_slvt l={lr} nfin={nrn}
Nlp1 ra1 rb1 VT VDD pmos_slvt l={lr} nfin={nlp}
Nlp1b rb1 ra1 VT VDD pmos_slvt l={lr} nfin={nlp}
Nln1 ra1 rb1 VSS VSS nmos_slvt l={lr} nfin={nln}
Nln1b rb1 ra1 VSS VSS nmos_slvt l={lr} nfin={nln}
Nlp2 ra2 rb2 VT VDD pmos_slvt l={lr} nfin={nlp}
Nlp2b rb2 ra2 VT VDD pmos_slvt l={lr} nfin={nlp}
Nln2 ra2 rb2 VSS VSS nmos_slvt l={lr} nfin={nln}
Nln2b rb2 ra2 VSS VSS nmos_slvt l={lr} nfin={nln}
Nlp3 ra3 rb3 VT VDD pmos_slvt l={lr} nfin={nlp}
Nlp3b rb3 ra3 VT VDD pmos_slvt l={lr} nfin={nlp}
Nln3 ra3 rb3 VSS VSS nmos_slvt l={lr} nfin={nln}
Nln3b rb3 ra3 VSS VSS nmos_slvt l={lr} nfin={nln}
Ckp ra1 VDD {nkick*cscale}
Ckn rb1 VSS {nkick*cscale}
C0a1 ra1 VSS {cfix*cscale}
C0b1 rb1 VSS {cfix*cscale}
C0a2 ra2 VSS {cfix*cscale}
C0b2 rb2 VSS {cfix*cscale}
C0a3 ra3 VSS {cfix*cscale}
C0b3 rb3 VSS {cfix*cscale}
Nsw4a1 x4a1 B4 VDD VDD pmos_lvt l=20n nfin={4*nsw}
Nsw4b1 x4b1 B4 VDD VDD pmos_lvt l=20n nfin={4*nsw}
C4a1 ra1 x4a1 {8*cu*cscale}
C4b1 rb1 x4b1 {8*cu*cscale}
Nsw4a2 x4a2 B4 VDD VDD pmos_lvt l=20n nfin={4*nsw}
Nsw4b2 x4b2 B4 VDD VDD pmos_lvt l=20n nfin={4*nsw}
C4a2 ra2 x4a2 {8*cu*cscale}
C4b2 rb2 x4b2 {8*cu*cscale}
Nsw3a x3a B3 VDD VDD pmos_lvt l=20n nfin={4*nsw}
Nsw3b x3b B3 VDD VDD pmos_lvt l=20n nfin={4*nsw}
C3a ra3 x3a {8*cu*cscale}
C3b rb3 x3b {8*cu*cscale}
Nsw2a x2a B2 VDD VDD pmos_lvt l=20n nfin={2*nsw}
Nsw2b x2b B2 VDD VDD pmos_lvt l=20n nfin={2*nsw}
C2a ra2 x2a {4*cu*cscale}
C2b rb2 x2b {4*cu*cscale}
Nsw1a x1a B1 VDD VDD pmos_lvt l=20n nfin={nsw}
Nsw1b x1b B1 VDD VDD pmos_lvt l=20n nfin={nsw}
C1a ra1 x1a {2*cu*cscale}
C1b rb1 x1b {2*cu*cscale}
Nsw0a x0a B0 VDD VDD pmos_lvt l=20n nfin={nsw/2}
Nsw0b x0b B0 VDD VDD pmos_lvt l=20n nfin={nsw/2}
C0a ra3 x0a {cu*cscale}
C0b rb3 x0b {cu*cscale}
Cca ra3 ia {ccp*cscale}
Ccb rb3 ib {ccp*cscale}
Rfa ia OUTP {rfb*rscale}
Rfb ib OUTN {rfb*rscale}
Nop OUTP ia VSS VSS nmos_lvt l=20n nfin={nob}
Npp OUTP ia VDD VDD pmos_lvt l=20n nfin={nob}
Non OUTN ib VSS VSS nmos_lvt l=20n nfin={nob}
Npn OUTN ib VDD VDD pmos_lvt l=20n nfin={nob}
.ends vcox

.include ../../spice/buf.sp
* quick stand-in for the divider's clock load (sizing only): CKP sees an inverter of 2 + 2 fins and
* four transmission-gate gates of 2 fins, CKN a 6 + 6 fin dummy; as MOS gates
.subckt divload CKP CKN M0 M1 M2 M3 M4 DIVOUT VDD VSS
N1 VDD CKP VDD VDD pmos_lvt l=20n nfin=6
N2 VSS CKP VSS VSS nmos_lvt l=20n nfin=6
N3 VDD CKN VDD VDD pmos_lvt l=20n nfin=6
N4 VSS CKN VSS VSS nmos_lvt l=20n nfin=6
.ends divload
.param vb0={pb-2*floor(pb/2)} vb1={floor(pb/2)-2*floor(pb/4)} vb2={floor(pb/4)-2*floor(pb/8)}
.param vb3={floor(pb/8)-2*floor(pb/16)} vb4={floor(pb/16)} vk0={pk-2*floor(pk/2)} vk1={floor(pk/2)}
.param tr=100p tstop=3n
Vdd vdd 0 PWL(0 0 {tr} {vdd})
Vvc vc 0 {0.2 + pvc*(vdd-0.4)/4}
Vb0 b0 0 PWL(0 0 {tr} {vb0*vdd})
Vb1 b1 0 PWL(0 0 {tr} {vb1*vdd})
Vb2 b2 0 PWL(0 0 {tr} {vb2*vdd})
Vb3 b3 0 PWL(0 0 {tr} {vb3*vdd})
Vb4 b4 0 PWL(0 0 {tr} {vb4*vdd})
Vk0 k0 0 PWL(0 0 {tr} {vk0*vdd})
Vk1 k1 0 PWL(0 0 {tr} {vk1*vdd})
Xv vc b0 b1 b2 b3 b4 k0 k1 outp outn vddv 0 vcox
Vsv vdd vddv 0
Xbuf outp outn clkout vddb 0 buf
Vsb vdd vddb 0
Cspine clkout 0 {20f*cscale}
Xdiv outp outn 0 0 0 0 vdd divout vddd 0 divload
Vsd vdd vddd 0
.control
set kl = ( 0 1 2 3 )
set bl = ( 0 16 31 )
let vdn = 0
op
let vdn = v(vdd)
let vdn = 0
set kl = ( $kl )
set bl = ( $bl )
foreach kk $kl
  foreach bb $bl
    foreach ii 0 1 2 3 4
      alterparam pk = $kk
      alterparam pb = $bb
      alterparam pvc = $ii
      reset
      tran 1p 3.5n 0 2p
      let vdv = v(vdd)
      let vdd_n = vdv[length(vdv)-1]
      let vh = vdd_n/2
      let vcv = v(vc)
      let vcn = vcv[0]
      meas tran tp TRIG v(outp) VAL=$&vh RISE=1 TD=1.0n TARG v(outp) VAL=$&vh RISE=3 TD=1.0n
      meas tran vt AVG v(xv.vt) FROM=1.5n TO=3.5n
      meas tran vx AVG v(xv.x) FROM=1.5n TO=3.5n
      meas tran iv AVG i(vsv) FROM=1.5n TO=3.5n
      meas tran omax MAX v(outp) FROM=2n TO=3.5n
      meas tran omin MIN v(outp) FROM=2n TO=3.5n
      meas tran rmax MAX v(xv.ra3) FROM=2n TO=3.5n
      meas tran rmin MIN v(xv.ra3) FROM=2n TO=3.5n
      meas tran imax MAX v(xv.ia) FROM=2n TO=3.5n
      meas tran imin MIN v(xv.ia) FROM=2n TO=3.5n
      let f = 2/tp/1e9
      let p = iv*vdd_n*1e3
      echo "pt k= $kk b= $bb vc= $&vcn f_ghz= $&f vt= $&vt vx= $&vx p_mw= $&p out= $&omin $&omax ring= $&rmin $&rmax ia= $&imin $&imax"
    end
  end
end
.endc
.end
