wdet_ramp: delay of the window detector's ramp stage by corner (sizing sweep for wdet)
* `signoff sim signoff/alpcap.toml wdet_ramp --corner tt|ss|ff`. A pulse X (600 ps, from a source
* through two minimum inverters, so its edges are real) drives the candidate ramp stages in parallel:
* an inverter whose p device charges node c through a resistor R (x rscale) while X is high and whose
* n device empties c at once when X falls; c carries a load capacitor and drives a minimum inverter
* (the threshold) whose output is inverted again (xd). Each stage's delay is X's rise to xd's rise at
* VDD/2 (ps). Variants: k = 1, 2: ideal C (x cscale) 2 fF with R 10k, 40k; k = 3, 4: an n device as
* capacitor (gate on c, source and drain on VSS), 40 fins, R 10k, 40k; k = 5, 6: a p device as
* capacitor (gate on c, source/drain on VDD), 40 fins, R 10k, 40k; k = 7: a 4-stage chain of minimum
* inverters each loaded by 8 fins of gate (the transistor-only delay, for comparison).
.subckt rampst X XD VDD VSS r=10k
Nxbn xb X VSS VSS nmos_lvt l=20n nfin=2
Nxbp xb X VDD VDD pmos_lvt l=20n nfin=2
Np c1 xb VDD VDD pmos_lvt l=20n nfin=2
R1 c1 c {r*rscale}
Nn c xb VSS VSS nmos_lvt l=20n nfin=2
Ntn t c VSS VSS nmos_lvt l=20n nfin=1
Ntp t c VDD VDD pmos_lvt l=20n nfin=1
Nun XD t VSS VSS nmos_lvt l=20n nfin=1
Nup XD t VDD VDD pmos_lvt l=20n nfin=1
.ends
Vdd vdd 0 {vdd}
Vs xs 0 PWL(0 0 100p 0 120p {vdd} 720p {vdd} 740p 0)
N1n x1 xs 0 0 nmos_lvt l=20n nfin=4
N1p x1 xs vdd vdd pmos_lvt l=20n nfin=4
N2n x x1 0 0 nmos_lvt l=20n nfin=8
N2p x x1 vdd vdd pmos_lvt l=20n nfin=8
X1 x xd1 vdd 0 rampst r=10k
C1 x1.c 0 {2f*cscale}
X2 x xd2 vdd 0 rampst r=40k
C2 x2.c 0 {2f*cscale}
X3 x xd3 vdd 0 rampst r=10k
N3 0 x3.c 0 0 nmos_lvt l=20n nfin=40
X4 x xd4 vdd 0 rampst r=40k
N4 0 x4.c 0 0 nmos_lvt l=20n nfin=40
X5 x xd5 vdd 0 rampst r=10k
N5 vdd x5.c vdd vdd pmos_lvt l=20n nfin=40
X6 x xd6 vdd 0 rampst r=40k
N6 vdd x6.c vdd vdd pmos_lvt l=20n nfin=40
* transistor-only chain
Nc1n c1 x 0 0 nmos_lvt l=20n nfin=1
Nc1p c1 x vdd vdd pmos_lvt l=20n nfin=1
Nl1 0 c1 0 0 nmos_lvt l=20n nfin=4
Nl1b vdd c1 vdd vdd pmos_lvt l=20n nfin=4
Nc2n c2 c1 0 0 nmos_lvt l=20n nfin=1
Nc2p c2 c1 vdd vdd pmos_lvt l=20n nfin=1
Nl2 0 c2 0 0 nmos_lvt l=20n nfin=4
Nl2b vdd c2 vdd vdd pmos_lvt l=20n nfin=4
Nc3n c3 c2 0 0 nmos_lvt l=20n nfin=1
Nc3p c3 c2 vdd vdd pmos_lvt l=20n nfin=1
Nl3 0 c3 0 0 nmos_lvt l=20n nfin=4
Nl3b vdd c3 vdd vdd pmos_lvt l=20n nfin=4
Nc4n xd7 c3 0 0 nmos_lvt l=20n nfin=1
Nc4p xd7 c3 vdd vdd pmos_lvt l=20n nfin=1
.tran 0.5p 800p 0 0.5p
.control
run
let vh = v(vdd)[0]/2
foreach k 1 2 3 4 5 6 7
  meas tran d TRIG v(x) val=$&vh rise=1 TARG v(xd$k) val=$&vh rise=1
  let dps = d*1e12
  echo stage$k delay_ps = $&dps
end
.endc
.end
