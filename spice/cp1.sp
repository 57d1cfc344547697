* cp1: pump 1, current steering into VC.
*  small leg  : Ip = 20 uA, always biased (UP sources into VC, DN sinks from VC)
*  large leg  : 3.5 Ip = 70 uA, biased only while ACQ is high; with ACQ low its source gates are
*               pulled to the rail and cut from VBPL/VBNL (stacked off devices, not steering).
*  Small and large legs of one polarity share their steering pair (one output node, one dump).
*  Dumps go to the opposite rail: the shared node then rests about one threshold from the rail,
*  near mid-supply, so the cascode stays on and the step at VC on switching stays small.
*  Pump 3's replicas (in cp3) copy the small UP leg and the small DN leg of this file at 0.9 of
*  their fins: keep cp3 (and bias's VBP3/VBN3 diodes) in step with any change here.
.subckt cp1 UP UPB DN DNB ACQ VBP VBN VBPC VBNC VBPL VBNL VC VDD VSS
* --- UP side (PMOS) ---
NPS  ps   VBP  VDD  VDD pmos_lvt l=40n nfin=20  $ small source, 20 uA at 1 uA/fin: low Vdsat for VC up to 0.55 V; 2L for ro and matching
NPCS pn   VBPC ps   VDD pmos_lvt l=20n nfin=20  $ small cascode, same density as the source; VBPC sets ps ~0.1 V below VDD
NPL  pl   GPL  VDD  VDD pmos_lvt l=40n nfin=70  $ large source, 3.5 x 20 fins = 70 uA at the same density as the small leg
NPCL pn   VBPC pl   VDD pmos_lvt l=20n nfin=70  $ large cascode, 3.5 x the small one: same VBPC serves both
NPU  VC   UPB  pn   VDD pmos_lvt l=20n nfin=8   $ output switch, 90 uA in acquisition at < 30 mV drop
NPD  VSS  UP   pn   VDD pmos_lvt l=20n nfin=4   $ dump switch to VSS: pn rests ~0.3 V, close to VC's range
* large-leg gate: VBPL passed while ACQ, else pulled to VDD (source off at Vgs = 0, stacked under the cascode and switch)
NPLP GPL  ACQB VBPL VDD pmos_lvt l=20n nfin=1   $ pass, only charges a gate
NPLU GPL  ACQ  VDD  VDD pmos_lvt l=20n nfin=1   $ pull-up while ACQ is low
* --- DN side (NMOS) ---
NNS  ns   VBN  VSS  VSS nmos_lvt l=40n nfin=20  $ small source, 20 uA at 1 uA/fin, low Vdsat for VC down to 0.15 V
NNCS nn   VBNC ns   VSS nmos_lvt l=20n nfin=20  $ small cascode; VBNC sets ns ~0.1 V
NNL  nl   GNL  VSS  VSS nmos_lvt l=40n nfin=70  $ large source, 3.5 x the small one
NNCL nn   VBNC nl   VSS nmos_lvt l=20n nfin=70  $ large cascode, 3.5 x
NNU  VC   DN   nn   VSS nmos_lvt l=20n nfin=8   $ output switch, 90 uA at < 30 mV
NND  VDD  DNB  nn   VSS nmos_lvt l=20n nfin=4   $ dump switch to VDD: nn rests ~0.4 V
NNLP GNL  ACQ  VBNL VSS nmos_lvt l=20n nfin=1   $ pass, only charges a gate
NNLD GNL  ACQB VSS  VSS nmos_lvt l=20n nfin=1   $ pull-down while ACQ is low
* --- local ACQ inverter ---
NAIP ACQB ACQ  VDD  VDD pmos_lvt l=20n nfin=1   $ drives two gates only
NAIN ACQB ACQ  VSS  VSS nmos_lvt l=20n nfin=1
Cw_ps   ps   VSS {cwire}
Cw_pn   pn   VSS {cwire}
Cw_pl   pl   VSS {cwire}
Cw_GPL  GPL  VSS {cwire}
Cw_ns   ns   VSS {cwire}
Cw_nn   nn   VSS {cwire}
Cw_nl   nl   VSS {cwire}
Cw_GNL  GNL  VSS {cwire}
Cw_ACQB ACQB VSS {cwire}
Cw_VC   VC   VSS {cwire}
.ends cp1
