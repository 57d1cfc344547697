* cp_dev: the kit's lvt and slvt devices, one fin, at L = 20, 40, 80 nm: gate voltage for 1 and 4 uA a fin
* (|Vds| = 0.35 V), gm/ID there, and the drain current against |Vds| at the 2 uA-a-fin gate voltage
* (the share of the 0.35 V current left at |Vds| = 50, 100, 150 and 500 mV). Sizing sweep for the pumps;
* the PMOS gate and drain mirror the NMOS ones from VDD (|Vgs|, |Vds| the same).
Vg  g  0 0.3
Vd  d  0 0.35
Vdd vdd 0 {vdd}
Egp gp 0 vdd g 1
Edp dp 0 vdd d 1
Nn1 d1 g 0 0 nmos_lvt l=20n nfin=1
Nn2 d2 g 0 0 nmos_lvt l=40n nfin=1
Nn3 d3 g 0 0 nmos_lvt l=80n nfin=1
Nn4 d4 g 0 0 nmos_slvt l=20n nfin=1
Nn5 d5 g 0 0 nmos_slvt l=40n nfin=1
Nn6 d6 g 0 0 nmos_slvt l=80n nfin=1
Np1 p1 gp vdd vdd pmos_lvt l=20n nfin=1
Np2 p2 gp vdd vdd pmos_lvt l=40n nfin=1
Np3 p3 gp vdd vdd pmos_lvt l=80n nfin=1
Np4 p4 gp vdd vdd pmos_slvt l=20n nfin=1
Np5 p5 gp vdd vdd pmos_slvt l=40n nfin=1
Np6 p6 gp vdd vdd pmos_slvt l=80n nfin=1
Vn1 d d1 0
Vn2 d d2 0
Vn3 d d3 0
Vn4 d d4 0
Vn5 d d5 0
Vn6 d d6 0
Vp1 p1 dp 0
Vp2 p2 dp 0
Vp3 p3 dp 0
Vp4 p4 dp 0
Vp5 p5 dp 0
Vp6 p6 dp 0
.control
foreach dev vn1 vn2 vn3 vn4 vn5 vn6 vp1 vp2 vp3 vp4 vp5 vp6
  alter Vd dc = 0.35
  dc Vg 0 0.7 0.002
  let id = abs(i($dev))
  meas dc vg1 when id=1e-6
  meas dc vg2 when id=2e-6
  meas dc vg4 when id=4e-6
  let gmid = deriv(ln(id))
  meas dc gmid1 find gmid when id=1e-6
  meas dc gmid4 find gmid when id=4e-6
  echo "$dev vg1 $&vg1 vg2 $&vg2 vg4 $&vg4 gmid1 $&gmid1 gmid4 $&gmid4"
  alter Vg dc = vg2
  dc Vd 0 0.7 0.005
  let idd = abs(i($dev))
  meas dc i035 find idd at=0.35
  meas dc i005 find idd at=0.05
  meas dc i010 find idd at=0.10
  meas dc i015 find idd at=0.15
  meas dc i050 find idd at=0.50
  let r005 = i005/i035
  let r010 = i010/i035
  let r015 = i015/i035
  let r050 = i050/i035
  echo "$dev r005 $&r005 r010 $&r010 r015 $&r015 r050 $&r050"
end
.endc
.end
