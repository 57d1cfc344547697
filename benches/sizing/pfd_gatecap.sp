pfd_gatecap: gate charge of the pump switches' gate types, by terminal bias (sizing sweep for pfd)
* `signoff sim signoff/alpcap.toml pfd_gatecap --corner tt|ss|ff`. Each device is 10 fins, l = 20n,
* its gate ramped 0 -> vdd in 100 ps by a source; the charge drawn from that source over the whole
* swing and over the middle of the swing (0.3..0.7 of vdd, where an edge is timed) gives the mean
* capacitance per fin (aF), for source/drain at VSS, at about VDD/2 and at VDD.
* Prints c_<type>_<bias>_af (whole swing) and cm_<type>_<bias>_af (middle of the swing).
Vdd vdd 0 {vdd}
Vm vm 0 {vdd/2}
Vg1 g1 0 PWL(0 0 100p 0 200p {vdd})
Vg2 g2 0 PWL(0 0 100p 0 200p {vdd})
Vg3 g3 0 PWL(0 0 100p 0 200p {vdd})
Vg4 g4 0 PWL(0 0 100p 0 200p {vdd})
Vg5 g5 0 PWL(0 0 100p 0 200p {vdd})
Vg6 g6 0 PWL(0 0 100p 0 200p {vdd})
N1 0 g1 0 0 nmos_lvt l=20n nfin=10
N2 vm g2 vm 0 nmos_lvt l=20n nfin=10
N3 vdd g3 vdd 0 nmos_lvt l=20n nfin=10
N4 0 g4 0 vdd pmos_lvt l=20n nfin=10
N5 vm g5 vm vdd pmos_lvt l=20n nfin=10
N6 vdd g6 vdd vdd pmos_lvt l=20n nfin=10
.tran 0.5p 220p 0 0.5p
.control
run
let vv = v(vdd)[0]
let t3 = 100p + 0.3*100p
let t7 = 100p + 0.7*100p
foreach k 1 2 3 4 5 6
  meas tran qa integ i(vg$k) from=100p to=200p
  meas tran qm integ i(vg$k) from=$&t3 to=$&t7
  let c = -qa/vv/10*1e18
  let cm = -qm/(0.4*vv)/10*1e18
  echo dev$k c_af = $&c cm_af = $&cm
end
.endc
.end
