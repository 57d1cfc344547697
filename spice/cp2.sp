* cp2: pump 2, 1.35 Ip (27 uA at Ip = 20 uA) into VZ on UP, out of VZ on DN, only while ACQ is high.
* ACQ low removes the bias (source gates cut from VBP2/VBN2 and pulled to the rails: each rail-to-VZ path
* is a source at Vgs = 0 stacked with an open switch), opens both output switches and closes both dump
* switches, which stay still (review F3: the first cut's switches kept toggling in lock and left 26 nA
* in VZ). The switch gates come from
* NAND/NOR gates with ACQ, so the pulses reach pump 2 one gate later than pumps 1 and 3: harmless, it
* fires only in acquisition, where its few ps shift the zero's charge by well under 1 %.
* Plain legs (no cascode): pump 2 only shapes the acquisition zero (1 + A - B = 1.10), where a few %
* of droop at the VZ ends is harmless. Dumps go to DZ, held at VZ by pump 3's buffer (spice/cp3.sp).
.subckt cp2 UP UPB DN DNB ACQ VBP2 VBN2 VZ DZ VDD VSS
NPS  pn   GP   VDD  VDD pmos_rvt  l=40n nfin=11  $ 27.5 uA (1.375 Ip) against bias's 4-fin diode at Ip/2; rvt: off, it leaks 8x less into VZ at 125 C (R3)
NPU  VZ   SPU  pn   VDD pmos_slvt l=20n nfin=6   $ output switch (gate low = on), 4.5 uA a fin
NPD  DZ   SPD  pn   VDD pmos_slvt l=20n nfin=6   $ dump switch
NNS  nn   GN   VSS  VSS nmos_rvt  l=40n nfin=11  $ 27.5 uA against the 4-fin diode at Ip/2; rvt for leakage, as NPS
NNU  VZ   SNU  nn   VSS nmos_slvt l=20n nfin=6   $ output switch (gate high = on)
NND  DZ   SND  nn   VSS nmos_slvt l=20n nfin=6   $ dump switch
* bias removal while ACQ is low
NPLP GP   ACQB VBP2 VDD pmos_lvt  l=20n nfin=1   $ bias pass while ACQ
NPLU GP   ACQ  VDD  VDD pmos_lvt  l=20n nfin=1   $ pull-up (off) while ACQ is low
NNLP GN   ACQ  VBN2 VSS nmos_lvt  l=20n nfin=1   $ bias pass while ACQ
NNLD GN   ACQB VSS  VSS nmos_lvt  l=20n nfin=1   $ pull-down (off) while ACQ is low
* switch gates: SPU = NAND(UP, ACQ), SPD = NOR(UPB, ACQB); SNU = NOR(DNB, ACQB), SND = NAND(DN, ACQ):
* while ACQ the pairs steer as UP and DN say; while ACQ is low both output switches are open and both
* dump switches closed, so pn and nn sit at DZ (= VZ): the output switches have no voltage across them
* (no leakage into VZ, R3) and the off sources leak into DZ; no node is left floating (a node between
* off devices alone gave no operating point at ff, -40 C: doc/failures/bias-ff-op.md).
* (2-fin gates: each drives one 6-fin switch, so its edge stays near the PFD's own)
XG1 UP  ACQ  SPU VDD VSS cp2_nand
XG2 UPB ACQB SPD VDD VSS cp2_nor
XG3 DNB ACQB SNU VDD VSS cp2_nor
XG4 DN  ACQ  SND VDD VSS cp2_nand
NAIP ACQB ACQ  VDD  VDD pmos_lvt  l=20n nfin=1   $ local ACQ inverter, four gates
NAIN ACQB ACQ  VSS  VSS nmos_lvt  l=20n nfin=1
Cw_pn   pn   VSS {cwire}
Cw_nn   nn   VSS {cwire}
Cw_GP   GP   VSS {cwire}
Cw_GN   GN   VSS {cwire}
Cw_SPU  SPU  VSS {cwire}
Cw_SPD  SPD  VSS {cwire}
Cw_SNU  SNU  VSS {cwire}
Cw_SND  SND  VSS {cwire}
Cw_ACQB ACQB VSS {cwire}
Cw_VZ   VZ   VSS {cwire}
.ends cp2

* cp2_nand, cp2_nor: two-input gates for the switch drive, 2 fins a device.
.subckt cp2_nand A B Y VDD VSS
NP1 Y  A VDD VDD pmos_lvt l=20n nfin=2
NP2 Y  B VDD VDD pmos_lvt l=20n nfin=2
NN1 Y  A x   VSS nmos_lvt l=20n nfin=2
NN2 x  B VSS VSS nmos_lvt l=20n nfin=2
Cw_x x VSS {cwire}
Cw_Y Y VSS {cwire}
Rbx x VSS {100meg*rscale}                 $ bleed: with both inputs low x sits between two off devices and has no operating point at ss, -40 C
.ends cp2_nand
.subckt cp2_nor A B Y VDD VSS
NP1 x  A VDD VDD pmos_lvt l=20n nfin=2
NP2 Y  B x   VDD pmos_lvt l=20n nfin=2
NN1 Y  A VSS VSS nmos_lvt l=20n nfin=2
NN2 Y  B VSS VSS nmos_lvt l=20n nfin=2
Cw_x x VSS {cwire}
Cw_Y Y VSS {cwire}
Rbx x VDD {100meg*rscale}                 $ bleed: with both inputs high x sits between two off devices
.ends cp2_nor
