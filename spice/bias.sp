* bias: pump biases from IREF (10 uA into the pin), the Ip DAC, the pump-3 trim DACs, the fine trim into
* VZ, VMID and VMID +- 50 mV (architecture: "bias"; review R3, R5, F2, F4, F7).
*  Ip DAC (P4..P0): Ip = 20 uA x 1.045^(code - 16), nominally, from 9.9 to 39 uA. It is a chain of five
*   mirrors; bit k switches extra fins into stage k's output, which multiplies the current by
*   r_k = 23/22, 12/11, 19/16, 17/12, 2 (1.045^(2^k) to within 0.6 %). Every step is then 4.1 to 4.6 %
*   (the worst, code 15 -> 16, is 2/1.954 = 2.3 %; 3 -> 4 is 4.1 %, 7 -> 8 is 4.6 %). The chain's output
*   I5 = Ip/2 feeds every pump master, so every leg of pumps 1, 2 and 3 follows the code.
*  Masters: VBP and VBN (pump 1's references) and VBP3, VBN3 (pump 3's) are regulated-cascode diodes
*   built as the references in cp1 and cp3 (one slvt amplifier holds the source's drain), so a reference
*   copies its master at the same drain voltage at every VC.
*  Trim DACs (TZ7..TZ0 -> VBP3, pump 3's sink leg; TS7..TS0 -> VBN3, its source leg): the master carries
*   I5 x (0.5 + code/256); the reference in cp3 has 9 of the master's 10 fins and the leg twice the
*   reference, so the leg is 0.9 Ip x (0.5 + code/256): mid-code 128 gives 0.9 Ip, the range is
*   +-50 % of 0.9 Ip (R5), the step 0.9 Ip/256 = 0.35 % of Ip. Segmented: the two upper bits are
*   thermometer (three equal segments of 64 LSB, decoded here), bits 5..3 binary units of the same
*   density, bits 2..0 binary units at one eighth of it; the base (128 LSB) is always on.
*  Fine trim (F8..F0 -> VZ, offset binary, code 256 = no current): (code - 256) x LSB, LSB = Ip/65536
*   (0.3 nA at 20 uA: about 0.6 ps of static error through the 2 uA lever), by sign and magnitude on
*   shared, always-on units (section "fine trim" below). It never touches the pulsed pump legs (F4).
*  EN low opens IREF's path and grounds the NMOS master, which turns the mirrors off. The pumps'
*  amplifiers (resistor tails) and VMID's divider stay on, and the legs leak when hot, so EN low
*  still draws supply current.
.subckt bias IREF EN P0 P1 P2 P3 P4 TS0 TS1 TS2 TS3 TS4 TS5 TS6 TS7 TZ0 TZ1 TZ2 TZ3 TZ4 TZ5 TZ6 TZ7
+ F0 F1 F2 F3 F4 F5 F6 F7 F8 VBP VBN VBPC VBNC VBP2 VBN2 VBP3 VBN3 VMID VMIDP VMIDN VZ VDD VSS
* --- enable and the IREF master ---
NEN   nr   EN   IREF VSS nmos_lvt  l=20n nfin=4   $ series switch, 10 uA at a few mV
NENP  nr   ENB  VSS  VSS nmos_lvt  l=20n nfin=1   $ grounds the master while EN is low
NEIP  ENB  EN   VDD  VDD pmos_lvt  l=20n nfin=1   $ local inverter
NEIN  ENB  EN   VSS  VSS nmos_lvt  l=20n nfin=1
NREF  nr   nr   VSS  VSS nmos_lvt  l=40n nfin=10  $ NMOS master, 1 uA a fin
* --- regulation amplifiers' loads (0.25 uA each, from IREF: they don't follow Ip) ---
NMC   VBPC nr   VSS  VSS nmos_lvt  l=40n nfin=1   $ 1 uA
NDPC  VBPC VBPC VDD  VDD pmos_lvt  l=40n nfin=4   $ PMOS loads of 1 fin carry 0.25 uA
NMCP  pc   nr   VSS  VSS nmos_lvt  l=40n nfin=1   $ 1 uA
NDCP  pc   pc   VDD  VDD pmos_lvt  l=40n nfin=1
NPC   VBNC pc   VDD  VDD pmos_lvt  l=40n nfin=1   $ 1 uA
NDNC  VBNC VBNC VSS  VSS nmos_lvt  l=40n nfin=4   $ NMOS loads of 1 fin carry 0.25 uA
* --- Ip DAC: stage 0 (NMOS, r0 = 23/22, P0): IREF/2 = 5 uA in ---
NI0   d0   nr   VSS  VSS nmos_lvt  l=40n nfin=4   $ 4 uA: the chain's input (each of the six mirror steps gains about 5 % from its output's larger Vds; 4 uA and ND4's 9 fins put code 16 at 20 uA)
ND0   d0   d0   VDD  VDD pmos_lvt  l=40n nfin=22  $ stage-0 diode
NO0   d1   d0   VDD  VDD pmos_lvt  l=40n nfin=22  $ output 1:1
NX0   x0   d0   VDD  VDD pmos_lvt  l=40n nfin=1   $ P0's extra fin: x 23/22
NS0   d1   P0   x0   VSS nmos_lvt  l=20n nfin=2   $ P0 switch (drain side; d1 sits near 0.25 V)
* stage 1 (NMOS diode, r1 = 12/11, P1)
ND1   d1   d1   VSS  VSS nmos_lvt  l=40n nfin=11
NO1   d2   d1   VSS  VSS nmos_lvt  l=40n nfin=11
NX1   x1   d1   VSS  VSS nmos_lvt  l=40n nfin=1   $ x 12/11
NS1   x1   P1B  d2   VDD pmos_lvt  l=20n nfin=2   $ P1 switch (d2 sits near 0.45 V: PMOS pass)
* stage 2 (PMOS diode, r2 = 19/16, P2)
ND2   d2   d2   VDD  VDD pmos_lvt  l=40n nfin=16
NO2   d3   d2   VDD  VDD pmos_lvt  l=40n nfin=16
NX2   x2   d2   VDD  VDD pmos_lvt  l=40n nfin=3   $ x 19/16
NS2   d3   P2   x2   VSS nmos_lvt  l=20n nfin=2   $ P2 switch
* stage 3 (NMOS diode, r3 = 17/12, P3)
ND3   d3   d3   VSS  VSS nmos_lvt  l=40n nfin=12
NO3   d4   d3   VSS  VSS nmos_lvt  l=40n nfin=12
NX3   x3   d3   VSS  VSS nmos_lvt  l=40n nfin=5   $ x 17/12
NS3   x3   P3B  d4   VDD pmos_lvt  l=20n nfin=2   $ P3 switch
* stage 4 (PMOS diode, r4 = 2, P4)
ND4   d4   d4   VDD  VDD pmos_lvt  l=40n nfin=9   $ 8/9 base ratio (see NI0)
NO4   nip  d4   VDD  VDD pmos_lvt  l=40n nfin=8
NX4   x4   d4   VDD  VDD pmos_lvt  l=40n nfin=8   $ x 2
NS4   nip  P4   x4   VSS nmos_lvt  l=20n nfin=2   $ P4 switch
NPBI1 P1B  P1   VDD  VDD pmos_lvt  l=20n nfin=1   $ inverters for the two PMOS-pass bits
NPBI2 P1B  P1   VSS  VSS nmos_lvt  l=20n nfin=1
NPBI3 P3B  P3   VDD  VDD pmos_lvt  l=20n nfin=1
NPBI4 P3B  P3   VSS  VSS nmos_lvt  l=20n nfin=1
* chain output I5 = Ip/2 into NMOS diode nip; PMOS copy pip
NDIP  nip  nip  VSS  VSS nmos_lvt  l=40n nfin=32  $ Ip/2 in 32 fins: Ip/64 a fin, the trim DACs' 8-LSB unit
NMIP  pip  nip  VSS  VSS nmos_lvt  l=40n nfin=32
NDPP  pip  pip  VDD  VDD pmos_lvt  l=40n nfin=32  $ PMOS copy of Ip/2, Ip/64 a fin
* --- pump 1 masters (regulated-cascode diodes, as cp1's references: 4 fins at Ip/2) ---
NIP   VBP  nip  VSS  VSS nmos_lvt  l=40n nfin=30  $ Ip/2 out of VBP; 30 of nip's 32 fins: the systematic gain of the steps (benches/pump.sp over tt, ss, ff; doc/failures/cp-midcode-differences.md)
NMPS  xp   VBP  VDD  VDD pmos_lvt  l=40n nfin=8   $ 1.25 uA a fin: VBP (NIP's drain) nearer pip's level at ss (4 fins put it at 0.23 V)
NMPC  VBP  GMP  xp   VDD pmos_slvt l=20n nfin=8
NMPA  GMP  xp   VDD  VDD pmos_slvt l=40n nfin=2   $ holds xp at VDD - one slvt Vsg, as in cp1
NMPB  GMP  VBNC VSS  VSS nmos_lvt  l=40n nfin=1
NIN   VBN  pip  VDD  VDD pmos_lvt  l=40n nfin=28  $ Ip/2 into VBN; 28 of pip's 32 fins: pip's copy (NMIP) and NIN each gain a few % (drains above their diodes')
NMNS  xn   VBN  VSS  VSS nmos_lvt  l=40n nfin=4
NMNC  VBN  GMN  xn   VSS nmos_slvt l=20n nfin=4
NMNA  GMN  xn   VSS  VSS nmos_slvt l=40n nfin=2
NMNB  GMN  VBPC VDD  VDD pmos_lvt  l=40n nfin=1
* --- pump 2: plain rvt diodes at Ip/2 in 4 fins -> 27.5 uA in cp2's 11-fin legs ---
NIP2  VBP2 nip  VSS  VSS nmos_lvt  l=40n nfin=32
NDP2  VBP2 VBP2 VDD  VDD pmos_rvt  l=40n nfin=4
NIN2  VBN2 pip  VDD  VDD pmos_lvt  l=40n nfin=32
NDN2  VBN2 VBN2 VSS  VSS nmos_rvt  l=40n nfin=4
* --- trim DAC unit gates: nip and pip are at 8 LSB a fin (Ip/64); ndl, pdl at 1 LSB a fin (Ip/512) ---
NUE   ndl  pip  VDD  VDD pmos_lvt  l=40n nfin=1   $ Ip/64
NUF   ndl  ndl  VSS  VSS nmos_lvt  l=40n nfin=9   $ ndl: Ip/576 a fin nominally; its units' drains sit higher than the diode's and gain about 12 %, so 9 fins put TZ's 1-LSB units at Ip/512 (8 fins: TZ2..TZ0 outgrew TZ3, a -0.2 % step)
NUG   pdl  nip  VSS  VSS nmos_lvt  l=40n nfin=1   $ Ip/64
NUH   pdl  pdl  VDD  VDD pmos_lvt  l=40n nfin=8   $ pdl: Ip/512 a fin
* --- TZ DAC: NMOS units drawn from the VBP3 master (LSB = Ip/512 = I5/256) ---
NZB   VBP3 nip  VSS  VSS nmos_lvt  l=40n nfin=16  $ base, 128 LSB, always on (units at nip: Ip/64 a fin = 8 LSB)
NZT1  z1   nip  VSS  VSS nmos_lvt  l=40n nfin=8   $ thermometer segments, 64 LSB each
NZT2  z2   nip  VSS  VSS nmos_lvt  l=40n nfin=8
NZT3  z3   nip  VSS  VSS nmos_lvt  l=40n nfin=8
NZ5   z5   nip  VSS  VSS nmos_lvt  l=40n nfin=4   $ 32 LSB
NZ4   z4   nip  VSS  VSS nmos_lvt  l=40n nfin=2   $ 16 LSB
NZ3   zz3  nip  VSS  VSS nmos_lvt  l=40n nfin=1   $ 8 LSB
NZ2   zz2  ndl  VSS  VSS nmos_lvt  l=40n nfin=4   $ 4 LSB
NZ1   zz1  ndl  VSS  VSS nmos_lvt  l=40n nfin=2   $ 2 LSB
NZ0   zz0  ndl  VSS  VSS nmos_lvt  l=40n nfin=1   $ 1 LSB
NSZT1 VBP3 ZT1  z1   VSS nmos_lvt  l=20n nfin=2   $ unit switches on the drain side
NSZT2 VBP3 TZ7  z2   VSS nmos_lvt  l=20n nfin=2
NSZT3 VBP3 ZT3  z3   VSS nmos_lvt  l=20n nfin=2
NSZ5  VBP3 TZ5  z5   VSS nmos_lvt  l=20n nfin=2
NSZ4  VBP3 TZ4  z4   VSS nmos_lvt  l=20n nfin=2
NSZ3  VBP3 TZ3  zz3  VSS nmos_lvt  l=20n nfin=2
NSZ2  VBP3 TZ2  zz2  VSS nmos_lvt  l=20n nfin=2
NSZ1  VBP3 TZ1  zz1  VSS nmos_lvt  l=20n nfin=2
NSZ0  VBP3 TZ0  zz0  VSS nmos_lvt  l=20n nfin=2
XZD1  TZ7 TZ6 ZT1B VDD VSS bias_nor2            $ ZT1 = TZ7 or TZ6
XZD2  ZT1B ZT1 VDD VSS bias_inv
XZD3  TZ7 TZ6 ZT3B VDD VSS bias_nand2           $ ZT3 = TZ7 and TZ6 (ZT2 = TZ7)
XZD4  ZT3B ZT3 VDD VSS bias_inv
* TZ master (PMOS regulated diode, 10 fins: cp3's 9-fin reference copies 0.9 of it)
NTPS  xp3  VBP3 VDD  VDD pmos_lvt  l=40n nfin=17  $ cp3's 14-fin reference copies 14/17 of it (0.9 x the step gain's correction)
NTPC  VBP3 GTP  xp3  VDD pmos_slvt l=20n nfin=17
NTPA  GTP  xp3  VDD  VDD pmos_slvt l=40n nfin=2
NTPB  GTP  VBNC VSS  VSS nmos_lvt  l=40n nfin=1
* --- TS DAC: PMOS units pushed into the VBN3 master ---
NWB   VBN3 pip  VDD  VDD pmos_lvt  l=40n nfin=16  $ base, 128 LSB
NWT1  s1   pip  VDD  VDD pmos_lvt  l=40n nfin=8   $ thermometer segments
NWT2  s2   pip  VDD  VDD pmos_lvt  l=40n nfin=8
NWT3  s3   pip  VDD  VDD pmos_lvt  l=40n nfin=8
NW5   s5   pip  VDD  VDD pmos_lvt  l=40n nfin=4
NW4   s4   pip  VDD  VDD pmos_lvt  l=40n nfin=2
NW3   ss3  pip  VDD  VDD pmos_lvt  l=40n nfin=1
NW2   ss2  pdl  VDD  VDD pmos_lvt  l=40n nfin=4
NW1   ss1  pdl  VDD  VDD pmos_lvt  l=40n nfin=2
NW0   ss0  pdl  VDD  VDD pmos_lvt  l=40n nfin=1
NSST1 s1   ST1  VBN3 VSS nmos_lvt  l=20n nfin=2   $ NMOS passes: VBN3 sits near 0.3 V
NSST2 s2   TS7  VBN3 VSS nmos_lvt  l=20n nfin=2
NSST3 s3   ST3  VBN3 VSS nmos_lvt  l=20n nfin=2
NSS5  s5   TS5  VBN3 VSS nmos_lvt  l=20n nfin=2
NSS4  s4   TS4  VBN3 VSS nmos_lvt  l=20n nfin=2
NSS3  ss3  TS3  VBN3 VSS nmos_lvt  l=20n nfin=2
NSS2  ss2  TS2  VBN3 VSS nmos_lvt  l=20n nfin=2
NSS1  ss1  TS1  VBN3 VSS nmos_lvt  l=20n nfin=2
NSS0  ss0  TS0  VBN3 VSS nmos_lvt  l=20n nfin=2
XSD1  TS7 TS6 ST1B VDD VSS bias_nor2
XSD2  ST1B ST1 VDD VSS bias_inv
XSD3  TS7 TS6 ST3B VDD VSS bias_nand2
XSD4  ST3B ST3 VDD VSS bias_inv
* TS master (NMOS regulated diode, 10 fins)
NTNS  xn3  VBN3 VSS  VSS nmos_lvt  l=40n nfin=23  $ cp3's 18-fin reference copies 18/23 of it
NTNC  VBN3 GTN  xn3  VSS nmos_slvt l=20n nfin=23
NTNA  GTN  xn3  VSS  VSS nmos_slvt l=40n nfin=2
NTNB  GTN  VBPC VDD  VDD pmos_lvt  l=40n nfin=1
* --- fine trim into VZ: sign and magnitude by steering, LSB = Ip/65536 (0.31 nA at Ip = 20 uA) ---
* Every unit always carries its current; bit k steers it to bus PB (F_k = 1) or NB (F_k = 0). F8 = 1:
* PB feeds VZ (+(code - 256) LSB) and NB is dumped; F8 = 0: NB (with the extra LSB: 256 - code LSB)
* feeds a 1:1 NMOS mirror that draws it from VZ, and PB is dumped. Code 256 passes nothing: only the
* off devices' leakage reaches VZ (R3). Sign and magnitude share the units, so the step through the zero
* code is monotonic whatever the units' scale (at 125 C the 1-LSB diode sits at a few tens of mV and the
* units run up to twice their tt current: the step is measured by benches/dac.sp).
NFA   pfl  ndl  VSS  VSS nmos_lvt  l=40n nfin=1   $ 128 LSB (Ip/512) into the unit diode
NFD   pfl  pfl  VDD  VDD pmos_rvt  l=40n nfin=200 $ unit diode; rvt: 125 C off current stays below the LSB's. Deep in weak inversion the units (drains 0.2 .. 0.5 V) carry about 1.6 x the diode's density (DIBL), so 200 fins for 128 put the LSB near Ip/65536 at tt
NU7   q7   pfl  VDD  VDD pmos_rvt  l=40n nfin=128 $ F7: 128 LSB
NU6   q6   pfl  VDD  VDD pmos_rvt  l=40n nfin=64
NU5   q5   pfl  VDD  VDD pmos_rvt  l=40n nfin=32
NU4   q4   pfl  VDD  VDD pmos_rvt  l=40n nfin=16
NU3   q3   pfl  VDD  VDD pmos_rvt  l=40n nfin=8
NU2   q2   pfl  VDD  VDD pmos_rvt  l=40n nfin=4
NU1   q1   pfl  VDD  VDD pmos_rvt  l=40n nfin=2
NU0   q0   pfl  VDD  VDD pmos_rvt  l=40n nfin=1
NUX   NB   pfl  VDD  VDD pmos_rvt  l=40n nfin=1   $ the extra LSB on NB: 256 - code on the negative side
NSP7  q7   F7   PB   VSS nmos_rvt  l=20n nfin=2   $ to PB while F7 (40 nA at Vgs = VDD - VZ >= 0.2 V); rvt: eight of these face PB = VZ at code 256 (lvt leaked 5.5 nA at ss, 125 C)
NSN7  q7   F7   NB   VDD pmos_lvt  l=20n nfin=2   $ to NB while not F7
NSP6  q6   F6   PB   VSS nmos_rvt  l=20n nfin=1
NSN6  q6   F6   NB   VDD pmos_lvt  l=20n nfin=1
NSP5  q5   F5   PB   VSS nmos_rvt  l=20n nfin=1
NSN5  q5   F5   NB   VDD pmos_lvt  l=20n nfin=1
NSP4  q4   F4   PB   VSS nmos_rvt  l=20n nfin=1
NSN4  q4   F4   NB   VDD pmos_lvt  l=20n nfin=1
NSP3  q3   F3   PB   VSS nmos_rvt  l=20n nfin=1
NSN3  q3   F3   NB   VDD pmos_lvt  l=20n nfin=1
NSP2  q2   F2   PB   VSS nmos_rvt  l=20n nfin=1
NSN2  q2   F2   NB   VDD pmos_lvt  l=20n nfin=1
NSP1  q1   F1   PB   VSS nmos_rvt  l=20n nfin=1
NSN1  q1   F1   NB   VDD pmos_lvt  l=20n nfin=1
NSP0  q0   F0   PB   VSS nmos_rvt  l=20n nfin=1
NSN0  q0   F0   NB   VDD pmos_lvt  l=20n nfin=1
NBV   PB   F8   VZ   VSS nmos_rvt  l=20n nfin=2   $ PB into VZ while F8; rvt: off, it leaks little into VZ (R3)
NBD   PB   F8B  VSS  VSS nmos_rvt  l=40n nfin=1   $ PB dumped while not F8; rvt, L = 40n: 0.3 nA at most off (125 C), across VZ
NNV   NB   F8   md   VDD pmos_lvt  l=20n nfin=2   $ NB into the mirror while not F8
NND   NB   F8   VSS  VSS nmos_lvt  l=20n nfin=1   $ NB dumped while F8
NMD   md   md   VSS  VSS nmos_rvt  l=40n nfin=1   $ mirror diode, up to 256 LSB (80 nA)
NMO   VZ   md   VSS  VSS nmos_rvt  l=40n nfin=1   $ draws NB's current from VZ; off (gate held at 0), 0.3 nA at most (125 C)
NMK   md   F8   VSS  VSS nmos_lvt  l=20n nfin=1   $ holds the mirror off while F8 (no floating gate)
NF8P  F8B  F8   VDD  VDD pmos_lvt  l=20n nfin=1
NF8N  F8B  F8   VSS  VSS nmos_lvt  l=20n nfin=1
* --- VMID = VDD/2 and +- 50 mV: 70 kohm, 10 uA; 17.5 kohm at VMID to precharge the filter ---
RM1 VDD   VMIDP {30k*rscale}
RM2 VMIDP VMID  {5k*rscale}
RM3 VMID  VMIDN {5k*rscale}
RM4 VMIDN VSS   {30k*rscale}
Cw_nr   nr   VSS {cwire}
Cw_ENB  ENB  VSS {cwire}
Cw_pc   pc   VSS {cwire}
Cw_d0   d0   VSS {cwire}
Cw_x0   x0   VSS {cwire}
Cw_d1   d1   VSS {cwire}
Cw_x1   x1   VSS {cwire}
Cw_d2   d2   VSS {cwire}
Cw_x2   x2   VSS {cwire}
Cw_d3   d3   VSS {cwire}
Cw_x3   x3   VSS {cwire}
Cw_d4   d4   VSS {cwire}
Cw_x4   x4   VSS {cwire}
Cw_P1B  P1B  VSS {cwire}
Cw_P3B  P3B  VSS {cwire}
Cw_nip  nip  VSS {cwire}
Cw_pip  pip  VSS {cwire}
Cw_xp   xp   VSS {cwire}
Cw_GMP  GMP  VSS {cwire}
Cw_xn   xn   VSS {cwire}
Cw_GMN  GMN  VSS {cwire}
Cw_ndl  ndl  VSS {cwire}
Cw_pdl  pdl  VSS {cwire}
Cw_z1   z1   VSS {cwire}
Cw_z2   z2   VSS {cwire}
Cw_z3   z3   VSS {cwire}
Cw_z5   z5   VSS {cwire}
Cw_z4   z4   VSS {cwire}
Cw_zz3  zz3  VSS {cwire}
Cw_zz2  zz2  VSS {cwire}
Cw_zz1  zz1  VSS {cwire}
Cw_zz0  zz0  VSS {cwire}
Cw_ZT1  ZT1  VSS {cwire}
Cw_ZT1B ZT1B VSS {cwire}
Cw_ZT3  ZT3  VSS {cwire}
Cw_ZT3B ZT3B VSS {cwire}
Cw_xp3  xp3  VSS {cwire}
Cw_GTP  GTP  VSS {cwire}
Cw_s1   s1   VSS {cwire}
Cw_s2   s2   VSS {cwire}
Cw_s3   s3   VSS {cwire}
Cw_s5   s5   VSS {cwire}
Cw_s4   s4   VSS {cwire}
Cw_ss3  ss3  VSS {cwire}
Cw_ss2  ss2  VSS {cwire}
Cw_ss1  ss1  VSS {cwire}
Cw_ss0  ss0  VSS {cwire}
Cw_ST1  ST1  VSS {cwire}
Cw_ST1B ST1B VSS {cwire}
Cw_ST3  ST3  VSS {cwire}
Cw_ST3B ST3B VSS {cwire}
Cw_xn3  xn3  VSS {cwire}
Cw_GTN  GTN  VSS {cwire}
Cw_pfl  pfl  VSS {cwire}
Cw_q7   q7   VSS {cwire}
Cw_q6   q6   VSS {cwire}
Cw_q5   q5   VSS {cwire}
Cw_q4   q4   VSS {cwire}
Cw_q3   q3   VSS {cwire}
Cw_q2   q2   VSS {cwire}
Cw_q1   q1   VSS {cwire}
Cw_q0   q0   VSS {cwire}
Cw_PB   PB   VSS {cwire}
Cw_NB   NB   VSS {cwire}
Cw_md   md   VSS {cwire}
Cw_F8B  F8B  VSS {cwire}
Cw_VBP  VBP  VSS {cwire}
Cw_VBN  VBN  VSS {cwire}
Cw_VBPC VBPC VSS {cwire}
Cw_VBNC VBNC VSS {cwire}
Cw_VBP2 VBP2 VSS {cwire}
Cw_VBN2 VBN2 VSS {cwire}
Cw_VBP3 VBP3 VSS {cwire}
Cw_VBN3 VBN3 VSS {cwire}
Cw_VMID  VMID  VSS {cwire}
Cw_VMIDP VMIDP VSS {cwire}
Cw_VMIDN VMIDN VSS {cwire}
.ends bias

* bias_inv, bias_nor2, bias_nand2: the trim DACs' thermometer decode (static: codes change only in
* calibration), one fin a device.
.subckt bias_inv A Y VDD VSS
NP Y A VDD VDD pmos_lvt l=20n nfin=1
NN Y A VSS VSS nmos_lvt l=20n nfin=1
.ends bias_inv
.subckt bias_nor2 A B Y VDD VSS
NP1 x A VDD VDD pmos_lvt l=20n nfin=1
NP2 Y B x   VDD pmos_lvt l=20n nfin=1
NN1 Y A VSS VSS nmos_lvt l=20n nfin=1
NN2 Y B VSS VSS nmos_lvt l=20n nfin=1
Cw_x x VSS {cwire}
Rbx x VDD {100meg*rscale}   $ bleed: both inputs high leave x between two off devices (no operating point cold)
.ends bias_nor2
.subckt bias_nand2 A B Y VDD VSS
NP1 Y A VDD VDD pmos_lvt l=20n nfin=1
NP2 Y B VDD VDD pmos_lvt l=20n nfin=1
NN1 Y A x   VSS nmos_lvt l=20n nfin=1
NN2 x B VSS VSS nmos_lvt l=20n nfin=1
Cw_x x VSS {cwire}
Rbx x VSS {100meg*rscale}   $ bleed: both inputs low leave x between two off devices
.ends bias_nand2
