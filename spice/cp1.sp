* cp1: pump 1, current steering into VC (architecture: "cp1"; review R1, R3, F3, F7, F8).
*  small leg : Ip (20 uA at the Ip DAC's code 16), always biased; UP sources into VC, DN sinks from VC.
*  large leg : 3.5 Ip, biased only while ACQ is high; ACQ low pulls its source gate to the rail
*              (bias removed: a source at Vgs = 0 stacked with its open switch), never by steering.
*  Flat legs over VC (R1, F8): each leg is one plain source device (no cascode: at ss, VC = VDD - 0.2 V
*  leaves 0.2 V for the whole stack) whose gate is servoed so that a replica of it carries a flat
*  reference current with its drain held at VC:
*    VDD - NRU (replica of NPS, half its fins) - NRW (copy of the on switch) - XU - reference sink - VSS
*    amplifier AU drives GU until XU = VC; NPS (gate GU, drain at VC + the same switch drop) then
*    carries twice the reference at every VC, whatever its own output conductance. The reference is a
*    regulated cascode (NFA holds NFS's drain at one slvt threshold), flat to 0.1 % down to XU = 0.2 V,
*    and copies bias's master (VBN), built the same way. The DN side is the mirror image (XD, GD, VBP).
*  Steering (F3): each leg has its own switch pair; the dump node DMP is held at VC by a unity-gain
*  buffer (BUF), so each steered node sits at the same voltage whether it feeds VC or DMP, and switching
*  shares no charge with VC. UP legs push into DMP and DN legs pull from it: the buffer carries only
*  their difference.
*  Matching (F7): the sources run at 2.5 uA a fin (gm/ID about 15 at tt): in saturation down to a 0.2 V
*  stack; a 15 mV offset moves a leg about 20 %, which the pump-3 trims absorb (R5).
* Ports: VBN, VBP: the reference sink / source gates (bias's regulated masters at Ip/2);
*        VBPC, VBNC: gates of the 0.25 uA loads of the regulation amplifiers (NMOS / PMOS ones).
.subckt cp1 UP UPB DN DNB ACQ VBP VBN VBPC VBNC VC VDD VSS
* --- UP legs ---
NPS  pn   GU   VDD  VDD pmos_lvt  l=40n nfin=8  $ small source: 20 uA at 2.5 uA a fin, saturated down to Vsd = 0.19 V (ss)
NPU  VC   UPB  pn   VDD pmos_slvt l=20n nfin=8  $ output switch, 2.5 uA a fin: about 35 mV of drop at ss, VC = 0.465 V (4 fins gave 67 mV and a 3 % droop); copied by NRW
NPD  DMP  UP   pn   VDD pmos_slvt l=20n nfin=8  $ dump switch, equal to NPU: pn doesn't move when steered
NPLS pln  GUL  VDD  VDD pmos_lvt  l=40n nfin=28 $ large source: 3.5 x the small one at the same density and gate
NPLU VC   LPU  pln  VDD pmos_slvt l=20n nfin=28  $ its own output switch, 3.5 x; gate NAND(UP, ACQ): open while ACQ is low
NPLD DMP  LPD  pln  VDD pmos_slvt l=20n nfin=28  $ its own dump switch; gate NOR(UPB, ACQB): closed while ACQ is low, so pln sits at DMP
NPLP GUL  ACQB GU   VDD pmos_lvt  l=20n nfin=1  $ gate pass while ACQ
NPLO GUL  ACQ  VDD  VDD pmos_lvt  l=20n nfin=1  $ off while ACQ is low: gate to VDD (bias removed)
* UP servo: replica at XU = VC against the reference sink
NRU  ru   GU   VDD  VDD pmos_lvt  l=40n nfin=4  $ replica of NPS at half its fins: 10 uA
NRW  XU   VSS  ru   VDD pmos_slvt l=20n nfin=4  $ copy of the on switch NPU at half its fins (held on)
NFS  fu   VBN  VSS  VSS nmos_lvt  l=40n nfin=4  $ reference sink, 10 uA: a copy of bias's master (same fins, same Vds)
NFC  XU   GFU  fu   VSS nmos_slvt l=20n nfin=4  $ its cascode; slvt: still passes 10 uA with 20 mV across at XU = 0.2 V
NFA  GFU  fu   VSS  VSS nmos_slvt l=40n nfin=2  $ regulation amplifier: fu = Vgs(NFA at 0.25 uA), as in the master
NFB  GFU  VBPC VDD  VDD pmos_lvt  l=40n nfin=1  $ its 0.25 uA load
XAU  XU   VC   GU   VDD VSS cp1_amp              $ GU rises while XU sits above VC (replica too strong)
CGU  GU   VDD  {50f*cscale}                      $ holds GU against the switches' kicks; dominant pole of the servo
* --- DN legs ---
NNS  nn   GD   VSS  VSS nmos_lvt  l=40n nfin=8  $ small source: 20 uA at 2.5 uA a fin
NNU  VC   DN   nn   VSS nmos_slvt l=20n nfin=8  $ output switch
NND  DMP  DNB  nn   VSS nmos_slvt l=20n nfin=8  $ dump switch, equal to NNU
NNLS nln  GDL  VSS  VSS nmos_lvt  l=40n nfin=28 $ large source, 3.5 x
NNLU VC   LNU  nln  VSS nmos_slvt l=20n nfin=28  $ its own output switch; gate NOR(DNB, ACQB)
NNLD DMP  LND  nln  VSS nmos_slvt l=20n nfin=28  $ its own dump switch; gate NAND(DN, ACQ)
NNLP GDL  ACQ  GD   VSS nmos_lvt  l=20n nfin=1  $ gate pass while ACQ
NNLO GDL  ACQB VSS  VSS nmos_lvt  l=20n nfin=1  $ off while ACQ is low: gate to VSS
* DN servo: replica at XD = VC against the reference source
NRD  rd   GD   VSS  VSS nmos_lvt  l=40n nfin=4  $ replica of NNS at half its fins
NRX  XD   VDD  rd   VSS nmos_slvt l=20n nfin=4  $ copy of the on switch NNU (held on)
NGS  sd   VBP  VDD  VDD pmos_lvt  l=40n nfin=8  $ reference source, 10 uA, a copy of bias's 8-fin master
NGC  XD   GGD  sd   VDD pmos_slvt l=20n nfin=8  $ its cascode
NGA  GGD  sd   VDD  VDD pmos_slvt l=40n nfin=2  $ regulation amplifier
NGB  GGD  VBNC VSS  VSS nmos_lvt  l=40n nfin=1  $ its 0.25 uA load
XAD  XD   VC   GD   VDD VSS cp1_amp              $ GD rises while XD sits above VC (replica too weak)
CGD  GD   VSS  {50f*cscale}                      $ as CGU
* --- large-leg switch gates: the large leg's pair steers only while ACQ; while ACQ is low it stays
* still, output switch open and dump switch closed (review F3: a 28-fin pair toggling in lock kicks VC
* every cycle; a node between off devices alone has no operating point at ff, -40 C). One gate's delay
* on the large leg's pulses: acquisition only, where it moves the charge by well under 1 %.
XLG1 UP  ACQ  LPU VDD VSS cp1_nand
XLG2 UPB ACQB LPD VDD VSS cp1_nor
XLG3 DNB ACQB LNU VDD VSS cp1_nor
XLG4 DN  ACQ  LND VDD VSS cp1_nand
* --- local ACQ inverter ---
NAIP ACQB ACQ  VDD  VDD pmos_lvt  l=20n nfin=1  $ drives four gates
NAIN ACQB ACQ  VSS  VSS nmos_lvt  l=20n nfin=1
* --- dump buffer: DMP follows VC ---
XBUF VC   DMP  DMP  VDD VSS cp1_amp
CDMP DMP  VSS  {100f*cscale}                     $ holds DMP while a lone pulse steers a leg out (20 uA x 30 ps = 6 mV)
Cw_pn   pn   VSS {cwire}
Cw_pln  pln  VSS {cwire}
Cw_GU   GU   VSS {cwire}
Cw_GUL  GUL  VSS {cwire}
Cw_ru   ru   VSS {cwire}
Cw_XU   XU   VSS {cwire}
Cw_fu   fu   VSS {cwire}
Cw_GFU  GFU  VSS {cwire}
Cw_nn   nn   VSS {cwire}
Cw_nln  nln  VSS {cwire}
Cw_GD   GD   VSS {cwire}
Cw_GDL  GDL  VSS {cwire}
Cw_rd   rd   VSS {cwire}
Cw_XD   XD   VSS {cwire}
Cw_sd   sd   VSS {cwire}
Cw_GGD  GGD  VSS {cwire}
Cw_ACQB ACQB VSS {cwire}
Cw_LPU  LPU  VSS {cwire}
Cw_LPD  LPD  VSS {cwire}
Cw_LNU  LNU  VSS {cwire}
Cw_LND  LND  VSS {cwire}
Cw_DMP  DMP  VSS {cwire}
Cw_VC   VC   VSS {cwire}
.ends cp1

* cp1_amp: transconductance amplifier for inputs anywhere from 0.2 V to VDD - 0.2 V: an NMOS-pair and
* a PMOS-pair half with one output (OUT rises with INP). Each pair works over one end of the range
* (slvt, weak inversion) and each tail is a resistor, which still conducts where a current-source tail
* would run out of headroom (5 to 30 uA as the inputs go from 0.2 to 0.5 V).
.subckt cp1_amp INP INN OUT VDD VSS
NN1  an   INP  tn   VSS nmos_slvt l=40n nfin=4  $ NMOS pair: the high half of the range
NN2  OUT  INN  tn   VSS nmos_slvt l=40n nfin=4
RTN  tn   VSS  {10k*rscale}                     $ tail
NPL1 an   an   VDD  VDD pmos_lvt  l=40n nfin=4  $ mirror load
NPL2 OUT  an   VDD  VDD pmos_lvt  l=40n nfin=4
NP1  bp   INP  tp   VDD pmos_slvt l=40n nfin=4  $ PMOS pair: the low half
NP2  OUT  INN  tp   VDD pmos_slvt l=40n nfin=4
RTP  tp   VDD  {10k*rscale}                     $ tail
NNL1 bp   bp   VSS  VSS nmos_lvt  l=40n nfin=4  $ mirror load
NNL2 OUT  bp   VSS  VSS nmos_lvt  l=40n nfin=4
Cw_an an  VSS {cwire}
Cw_tn tn  VSS {cwire}
Cw_bp bp  VSS {cwire}
Cw_tp tp  VSS {cwire}
Cw_OUT OUT VSS {cwire}
.ends cp1_amp

* cp1_nand, cp1_nor: two-input gates for the large leg's switches; 4 fins a device drive one 28-fin
* switch (about 20 fF) with edges near the PFD's own.
.subckt cp1_nand A B Y VDD VSS
NP1 Y  A VDD VDD pmos_lvt l=20n nfin=4
NP2 Y  B VDD VDD pmos_lvt l=20n nfin=4
NN1 Y  A x   VSS nmos_lvt l=20n nfin=4
NN2 x  B VSS VSS nmos_lvt l=20n nfin=4
Cw_x x VSS {cwire}
Cw_Y Y VSS {cwire}
Rbx x VSS {100meg*rscale}                 $ bleed: with both inputs low x sits between two off devices and has no operating point at ss, -40 C
.ends cp1_nand
.subckt cp1_nor A B Y VDD VSS
NP1 x  A VDD VDD pmos_lvt l=20n nfin=4
NP2 Y  B x   VDD pmos_lvt l=20n nfin=4
NN1 Y  A VSS VSS nmos_lvt l=20n nfin=4
NN2 Y  B VSS VSS nmos_lvt l=20n nfin=4
Cw_x x VSS {cwire}
Cw_Y Y VSS {cwire}
Rbx x VDD {100meg*rscale}                 $ bleed: with both inputs high x sits between two off devices
.ends cp1_nor
