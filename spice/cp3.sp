* cp3: pump 3. On UP3 it draws Idn3 = 0.9 Ip out of VZ (sink leg), on DN3 it pushes Iup3 = 0.9 Ip into
* VZ (source leg); EN3 low removes both legs' bias (gates to the rails: stacked off devices), and the PFD
* also holds UP3 and DN3 low. In lock the integral path is Iup1 - Idn3 and Idn1 - Iup3 = 0.1 Ip, so each
* leg must stay at its trimmed value over VZ as pump 1's do over VC (R1).
* How: the same servo as pump 1's legs (spice/cp1.sp): each leg is one plain source whose gate is driven
* until a replica of it, drain held at VZ through a copy of its on switch, carries a flat reference
* current (a regulated cascode copying a master in bias). The sink leg's reference is a PMOS source with
* gate VBP3, whose master carries the sink trim's current (TZ); the source leg's is an NMOS sink with
* gate VBN3 (TS). The trim moves the master's current; the leg, its replica and the reference stay
* built alike at every code, and the servo keeps the leg's drain voltage equal to its replica's.
* Dump node DZ is held at VZ by a unity-gain buffer and brought out: pump 2 dumps there too.
.subckt cp3 UP3 UP3B DN3 DN3B EN3 VBP3 VBN3 VBPC VBNC VZ DZ VDD VSS
* --- sink leg (out of VZ on UP3) ---
NNS  nn   GNL  VSS  VSS nmos_lvt  l=40n nfin=8  $ source: 18 uA at 2.25 uA a fin (pump 1's density at the trim's mid-code)
NNU  VZ   UP3  nn   VSS nmos_slvt l=20n nfin=8  $ output switch, as pump 1's
NND  DZ   UP3B nn   VSS nmos_slvt l=20n nfin=8  $ dump switch, equal to NNU
NNP  GNL  EN3  GN   VSS nmos_lvt  l=20n nfin=1  $ gate pass while EN3
NNO  GNL  EN3B VSS  VSS nmos_lvt  l=20n nfin=1  $ off while EN3 is low: gate to VSS
NRN  rn   GN   VSS  VSS nmos_lvt  l=40n nfin=4  $ replica of NNS at half its fins
NRX  XA   VDD  rn   VSS nmos_slvt l=20n nfin=4  $ copy of the on switch NNU (held on)
NGS  sa   VBP3 VDD  VDD pmos_lvt  l=40n nfin=14 $ reference source: 14 fins against the 17-fin TZ master in bias (0.9 x the pump-1 path's step gain)
NGC  XA   GGA  sa   VDD pmos_slvt l=20n nfin=14 $ its cascode
NGA  GGA  sa   VDD  VDD pmos_slvt l=40n nfin=2  $ regulation amplifier (as in the master)
NGB  GGA  VBNC VSS  VSS nmos_lvt  l=40n nfin=1  $ its 0.25 uA load
XAA  XA   VZ   GN   VDD VSS cp3_amp              $ GN rises while XA sits above VZ (replica too weak)
CGN  GN   VSS  {50f*cscale}                      $ servo's dominant pole; holds GN against switching kicks
* --- source leg (into VZ on DN3) ---
NPS  pn   GPL  VDD  VDD pmos_lvt  l=40n nfin=8  $ source: 18 uA at 2.25 uA a fin
NPU  VZ   DN3B pn   VDD pmos_slvt l=20n nfin=8  $ output switch
NPD  DZ   DN3  pn   VDD pmos_slvt l=20n nfin=8  $ dump switch
NPP  GPL  EN3B GP   VDD pmos_lvt  l=20n nfin=1  $ gate pass while EN3
NPO  GPL  EN3  VDD  VDD pmos_lvt  l=20n nfin=1  $ off while EN3 is low: gate to VDD
NRP  rp   GP   VDD  VDD pmos_lvt  l=40n nfin=4  $ replica of NPS at half its fins
NRW  XB   VSS  rp   VDD pmos_slvt l=20n nfin=4  $ copy of the on switch NPU (held on)
NFS  fb   VBN3 VSS  VSS nmos_lvt  l=40n nfin=18 $ reference sink: 18 fins against the 23-fin TS master
NFC  XB   GFB  fb   VSS nmos_slvt l=20n nfin=18 $ its cascode
NFA  GFB  fb   VSS  VSS nmos_slvt l=40n nfin=2  $ regulation amplifier
NFB  GFB  VBPC VDD  VDD pmos_lvt  l=40n nfin=1  $ its 0.25 uA load
XAB  XB   VZ   GP   VDD VSS cp3_amp              $ GP rises while XB sits above VZ (replica too strong)
CGP  GP   VDD  {50f*cscale}                      $ as CGN
* --- local EN3 inverter ---
NEIP EN3B EN3  VDD  VDD pmos_lvt  l=20n nfin=1
NEIN EN3B EN3  VSS  VSS nmos_lvt  l=20n nfin=1
* --- dump buffer: DZ follows VZ ---
XBUF VZ   DZ   DZ   VDD VSS cp3_amp
CDZ  DZ   VSS  {100f*cscale}                     $ holds DZ while a lone pulse steers a leg out
Cw_nn   nn   VSS {cwire}
Cw_GNL  GNL  VSS {cwire}
Cw_GN   GN   VSS {cwire}
Cw_rn   rn   VSS {cwire}
Cw_XA   XA   VSS {cwire}
Cw_sa   sa   VSS {cwire}
Cw_GGA  GGA  VSS {cwire}
Cw_pn   pn   VSS {cwire}
Cw_GPL  GPL  VSS {cwire}
Cw_GP   GP   VSS {cwire}
Cw_rp   rp   VSS {cwire}
Cw_XB   XB   VSS {cwire}
Cw_fb   fb   VSS {cwire}
Cw_GFB  GFB  VSS {cwire}
Cw_EN3B EN3B VSS {cwire}
Cw_DZ   DZ   VSS {cwire}
Cw_VZ   VZ   VSS {cwire}
.ends cp3

* cp3_amp: the amplifier of spice/cp1.sp (cp1_amp), repeated so that each file stands alone.
.subckt cp3_amp INP INN OUT VDD VSS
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
.ends cp3_amp
