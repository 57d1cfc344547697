* bias: pump biases from IREF (10 uA into the pin), pump-3 trim DACs, VMID and VMID +- 50 mV.
* Every pump bias is a diode built as a copy of the leg it drives (same device, same density, and
* a cascode where the leg has one), fed from a mirror of IREF at 1 uA a fin (NMOS, master nr) or
* 1 uA a fin (PMOS, master pr).
* FIRST CUT, stated plainly:
*  - Ip DAC: P4..P0 are present but unused; Ip = 2 IREF = 20 uA whatever the code. The lead ties
*    P4..P0 = 10000 (code 16, the planned exponential DAC's nearest code to 20 uA: 10 uA x 1.045^16).
*  - Trim DACs: only the three upper bits of each 8-bit code are built (TZ7..TZ5, TS7..TS5);
*    TZ4..TZ0 and TS4..TS0 are present but unused. Trim current I = 6 uA + code x 3/32 uA
*    (code = TZ7..TZ0 as an 8-bit number; 3/32 uA = 0.47 % of Ip once all bits are built):
*    code 0x80 (TZ7 = 1 only) gives 18 uA = 0.9 Ip, the nominal preset for both TZ and TS;
*    the first cut spans 6..27 uA in 3 uA steps.
*  - TZ sets pump 3's sink leg (through VBP3 and cp3's replica A), TS its source leg (VBN3, replica B).
*  - VBPL, VBNL are set for the large leg from their own diodes (70 uA in cp1's 56-fin legs).
* EN high = on; EN low opens IREF's path and grounds the NMOS master, so every mirror turns off.
.subckt bias IREF EN P0 P1 P2 P3 P4 TS0 TS1 TS2 TS3 TS4 TS5 TS6 TS7 TZ0 TZ1 TZ2 TZ3 TZ4 TZ5 TZ6 TZ7
+ VBP VBN VBPC VBNC VBPL VBNL VBP2 VBN2 VBP3 VBN3 VMID VMIDP VMIDN VDD VSS
* --- enable and masters ---
NEN   nr   EN   IREF VSS nmos_lvt l=20n nfin=4   $ series switch, 10 uA at a few mV
NENP  nr   ENB  VSS  VSS nmos_lvt l=20n nfin=1   $ grounds the master while EN is low
NEIP  ENB  EN   VDD  VDD pmos_lvt l=20n nfin=1   $ local inverter
NEIN  ENB  EN   VSS  VSS nmos_lvt l=20n nfin=1
NREF  nr   nr   VSS  VSS nmos_lvt l=40n nfin=10  $ NMOS master, 1 uA a fin
NMPR  pr   nr   VSS  VSS nmos_lvt l=40n nfin=10  $ 10 uA into the PMOS master
NPREF pr   pr   VDD  VDD pmos_lvt l=40n nfin=10  $ PMOS master, 1 uA a fin
* --- cascode biases: a diode at 4x the cascodes' density puts the sources ~0.1 V from the rail ---
NMC   VBPC nr   VSS  VSS nmos_lvt l=40n nfin=10  $ 10 uA
NDPC  VBPC VBPC VDD  VDD pmos_lvt l=20n nfin=2   $ 5 uA/fin against the cascodes' 1 uA/fin
NPC   VBNC pr   VDD  VDD pmos_lvt l=40n nfin=10  $ 10 uA
NDNC  VBNC VBNC VSS  VSS nmos_lvt l=20n nfin=2   $ 5 uA/fin against 1 uA/fin
* --- pump 1 small leg: cascoded diodes, half the leg's fins at 10 uA -> 20 uA in cp1 ---
NMP   VBP  nr   VSS  VSS nmos_lvt l=40n nfin=10  $ 10 uA
NDPS  xp   VBP  VDD  VDD pmos_lvt l=40n nfin=10  $ half of cp1 NPS
NDPK  VBP  VBPC xp   VDD pmos_lvt l=20n nfin=10  $ half of cp1 NPCS
NPN   VBN  pr   VDD  VDD pmos_lvt l=40n nfin=10  $ 10 uA
NDNS  xn   VBN  VSS  VSS nmos_lvt l=40n nfin=10  $ half of cp1 NNS
NDNK  VBN  VBNC xn   VSS nmos_lvt l=20n nfin=10  $ half of cp1 NNCS
* --- pump 1 large leg: the same at 10 uA against 56 fins -> 70 uA ---
NMPL  VBPL nr   VSS  VSS nmos_lvt l=40n nfin=10  $ 10 uA
NDLS  xpl  VBPL VDD  VDD pmos_lvt l=40n nfin=10  $ 10 of cp1 NPL's 70 fins
NDLK  VBPL VBPC xpl  VDD pmos_lvt l=20n nfin=10
NPNL  VBNL pr   VDD  VDD pmos_lvt l=40n nfin=10  $ 10 uA
NDLN  xnl  VBNL VSS  VSS nmos_lvt l=40n nfin=10  $ 10 of cp1 NNL's 70 fins
NDLM  VBNL VBNC xnl  VSS nmos_lvt l=20n nfin=10
* --- pump 2: plain diodes, 10 uA in 8 fins -> 27.5 uA in cp2's 22 fins ---
NMP2  VBP2 nr   VSS  VSS nmos_lvt l=40n nfin=10  $ 10 uA
NDP2  VBP2 VBP2 VDD  VDD pmos_lvt l=40n nfin=8
NPN2  VBN2 pr   VDD  VDD pmos_lvt l=40n nfin=10  $ 10 uA
NDN2  VBN2 VBN2 VSS  VSS nmos_lvt l=40n nfin=8
* --- sink trim (TZ): I_TZ into a full copy of pump 1's UP leg source and cascode -> VBP3 ---
NDZS  xz   VBP3 VDD  VDD pmos_lvt l=40n nfin=18  $ = cp3's replica A source (0.9 of cp1 NPS), which then carries I_TZ
NDZK  VBP3 VBPC xz   VDD pmos_lvt l=20n nfin=18  $ = its cascode
NZB   VBP3 nr   VSS  VSS nmos_lvt l=40n nfin=6   $ base 6 uA
NZ7   z7   nr   VSS  VSS nmos_lvt l=40n nfin=12  $ TZ7: 12 uA (128 LSB)
NZ6   z6   nr   VSS  VSS nmos_lvt l=40n nfin=6   $ TZ6: 6 uA (64 LSB)
NZ5   z5   nr   VSS  VSS nmos_lvt l=40n nfin=3   $ TZ5: 3 uA (32 LSB)
NSZ7  VBP3 TZ7  z7   VSS nmos_lvt l=20n nfin=4   $ bit switches: a few mV at 12 uA
NSZ6  VBP3 TZ6  z6   VSS nmos_lvt l=20n nfin=4
NSZ5  VBP3 TZ5  z5   VSS nmos_lvt l=20n nfin=4
* --- source trim (TS): I_TS into a full copy of pump 1's DN leg source and cascode -> VBN3 ---
NDSS  xs   VBN3 VSS  VSS nmos_lvt l=40n nfin=18  $ = cp3's replica B source (0.9 of cp1 NNS), which then carries I_TS
NDSK  VBN3 VBNC xs   VSS nmos_lvt l=20n nfin=18  $ = its cascode
NSB   VBN3 pr   VDD  VDD pmos_lvt l=40n nfin=6   $ base 6 uA
NS7   s7   pr   VDD  VDD pmos_lvt l=40n nfin=12  $ TS7: 12 uA
NS6   s6   pr   VDD  VDD pmos_lvt l=40n nfin=6   $ TS6: 6 uA
NS5   s5   pr   VDD  VDD pmos_lvt l=40n nfin=3   $ TS5: 3 uA
NSS7  s7   TS7  VBN3 VSS nmos_lvt l=20n nfin=4   $ NMOS bit switches: VBN3 ~0.3 V leaves 0.4 V of drive
NSS6  s6   TS6  VBN3 VSS nmos_lvt l=20n nfin=4
NSS5  s5   TS5  VBN3 VSS nmos_lvt l=20n nfin=4
* --- VMID = VDD/2 and +- 50 mV: 70 kohm, 10 uA; 17.5 kohm at VMID to precharge the filter ---
RM1 VDD   VMIDP {30k*rscale}
RM2 VMIDP VMID  {5k*rscale}
RM3 VMID  VMIDN {5k*rscale}
RM4 VMIDN VSS   {30k*rscale}
Cw_nr   nr   VSS {cwire}
Cw_ENB  ENB  VSS {cwire}
Cw_pr   pr   VSS {cwire}
Cw_xp   xp   VSS {cwire}
Cw_xn   xn   VSS {cwire}
Cw_xpl  xpl  VSS {cwire}
Cw_xnl  xnl  VSS {cwire}
Cw_xz   xz   VSS {cwire}
Cw_xs   xs   VSS {cwire}
Cw_z7   z7   VSS {cwire}
Cw_z6   z6   VSS {cwire}
Cw_z5   z5   VSS {cwire}
Cw_s7   s7   VSS {cwire}
Cw_s6   s6   VSS {cwire}
Cw_s5   s5   VSS {cwire}
Cw_VBP  VBP  VSS {cwire}
Cw_VBN  VBN  VSS {cwire}
Cw_VBPC VBPC VSS {cwire}
Cw_VBNC VBNC VSS {cwire}
Cw_VBPL VBPL VSS {cwire}
Cw_VBNL VBNL VSS {cwire}
Cw_VBP2 VBP2 VSS {cwire}
Cw_VBN2 VBN2 VSS {cwire}
Cw_VBP3 VBP3 VSS {cwire}
Cw_VBN3 VBN3 VSS {cwire}
Cw_VMID  VMID  VSS {cwire}
Cw_VMIDP VMIDP VSS {cwire}
Cw_VMIDN VMIDN VSS {cwire}
.ends bias
