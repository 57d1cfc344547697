* cp2: pump 2, 1.35 Ip = 27 uA into VZ on UP, out of VZ on DN, only while ACQ is high.
* Off (ACQ low) by removing the bias: the source gates are cut from VBP2/VBN2 and pulled to the rails,
* so each path from a rail to VZ is a source at Vgs = 0 stacked with a switch. Plain (uncascoded)
* legs: pump 2 only shapes the acquisition zero, where a few % of error is harmless.
.subckt cp2 UP UPB DN DNB ACQ VBP2 VBN2 VZ VDD VSS
NPS  pn   GP   VDD  VDD pmos_lvt l=40n nfin=22  $ 27.5 uA: 22 fins against the 8-fin diode at 10 uA in bias
NPU  VZ   UPB  pn   VDD pmos_lvt l=20n nfin=4   $ output switch
NPD  VSS  UP   pn   VDD pmos_lvt l=20n nfin=2   $ dump to VSS
NPLP GP   ACQB VBP2 VDD pmos_lvt l=20n nfin=1   $ bias pass while ACQ
NPLU GP   ACQ  VDD  VDD pmos_lvt l=20n nfin=1   $ pull-up (off) while ACQ is low
NNS  nn   GN   VSS  VSS nmos_lvt l=40n nfin=22  $ 27.5 uA: 22 fins against the 8-fin diode at 10 uA
NNU  VZ   DN   nn   VSS nmos_lvt l=20n nfin=4   $ output switch
NND  VDD  DNB  nn   VSS nmos_lvt l=20n nfin=2   $ dump to VDD
NNLP GN   ACQ  VBN2 VSS nmos_lvt l=20n nfin=1   $ bias pass while ACQ
NNLD GN   ACQB VSS  VSS nmos_lvt l=20n nfin=1   $ pull-down (off) while ACQ is low
NAIP ACQB ACQ  VDD  VDD pmos_lvt l=20n nfin=1   $ local ACQ inverter, two gates
NAIN ACQB ACQ  VSS  VSS nmos_lvt l=20n nfin=1
Cw_pn   pn   VSS {cwire}
Cw_nn   nn   VSS {cwire}
Cw_GP   GP   VSS {cwire}
Cw_GN   GN   VSS {cwire}
Cw_ACQB ACQB VSS {cwire}
Cw_VZ   VZ   VSS {cwire}
.ends cp2
