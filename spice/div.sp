* div: multi-modulus divider, 7..24 (ALPCAP)
* A chain of four 2/3 cells (after Vaucher's 2/3-cell chain, with range extension). Cell i is clocked
* by CK_i (CKP for cell 0, A_(i-1) for the others) and holds two static flip-flops:
*   A_i <= NOT(A_i + C_i*p_i)       divide by 2, by 3 once a cycle when C_i and p_i are high
*   C_i <= MI_i*A_i + e_i           the cell's mod output; MI_i = C_(i+1), MI_3 = 1
* Range extension: an unused top cell has its C forced high through its own flip-flop (e3 = NOT M4,
* e2 = NOT(M3 + M4)), so it re-enters the cycle in step (doc/failures/div-extension-phase.md).
* N = 2^n + sum(p_i 2^i) with n active cells and p_i = M_i, so N is M4..M0 in binary.
* Modulus timing: M4..M0 are read straight from the pins, no modulus register. DIVOUT is C1, which
* rises two flip-flop delays after a CKP rise at every modulus. In a cycle model of this logic every
* bit may change anywhere from the CKP rise that launches C1 to just before the second CKP rise after
* it (each bit on its own), and the value then set governs the interval that ends at the next DIVOUT
* rise: latency zero (doc/failures/div-modulus-window.md). The MASH changes M 50..200 ps after
* DIVOUT, which at 5.5 GHz is within 1.3 periods of that CKP rise.
* Flip-flops: static transmission-gate master-slave with clocked feedback (each A_i is a static
* inverter output, so the next cell's clock has no spurious edges: doc/failures/div-tspc-clock-
* ripple.md; no node is dynamic, so nothing leaks away at 2.5 GHz and 125 C: div-tspc-leakage.md).
* CKN sees a matched dummy gate load.

.subckt div_ff CK CKB D Q QB VDD VSS nf=1 nq=1
* Positive-edge flip-flop: master open while CK is low, slave open while CK is high; Q = D, QB = NOT D.
* Each latch is held by a clocked feedback inverter, off while its TG writes (no ratio to size).
N1  m  CKB D   VSS nmos_lvt l=20n nfin={nf}    $ master TG
N2  m  CK  D   VDD pmos_lvt l=20n nfin={nf}
N3  mb m   VDD VDD pmos_lvt l=20n nfin={nf}    $ drives the slave TG
N4  mb m   VSS VSS nmos_lvt l=20n nfin={nf}
N5  k1 mb  VDD VDD pmos_rvt l=20n nfin=1       $ master keeper, on while CK is high: holds only, min size
N6  m  CKB k1  VDD pmos_rvt l=20n nfin=1
N7  m  CK  k2  VSS nmos_rvt l=20n nfin=1
N8  k2 mb  VSS VSS nmos_rvt l=20n nfin=1
N9  QB CK  mb  VSS nmos_lvt l=20n nfin={nf}    $ slave TG
N10 QB CKB mb  VDD pmos_lvt l=20n nfin={nf}
N11 Q  QB  VDD VDD pmos_lvt l=20n nfin={nq}    $ output: the next cell's clock (nq=2) or local logic
N12 Q  QB  VSS VSS nmos_lvt l=20n nfin={nq}
N13 k3 Q   VDD VDD pmos_rvt l=20n nfin=1       $ slave keeper, on while CK is low
N14 QB CK  k3  VDD pmos_rvt l=20n nfin=1
N15 QB CKB k4  VSS nmos_rvt l=20n nfin=1
N16 k4 Q   VSS VSS nmos_rvt l=20n nfin=1
Cw_m m VSS {cwire}
Cw_mb mb VSS {cwire}
Cw_k1 k1 VSS {cwire}
Cw_k2 k2 VSS {cwire}
Cw_k3 k3 VSS {cwire}
Cw_k4 k4 VSS {cwire}
.ends div_ff

.subckt div_aoi21 A B C Y VDD VSS
* Y = NOT(A + B*C); one fin: it drives one TG and one keeper.
N1 n1 A VDD VDD pmos_lvt l=20n nfin=1
N2 Y  B n1  VDD pmos_lvt l=20n nfin=1
N3 Y  C n1  VDD pmos_lvt l=20n nfin=1
N4 Y  A VSS VSS nmos_lvt l=20n nfin=1
N5 Y  B n2  VSS nmos_lvt l=20n nfin=1
N6 n2 C VSS VSS nmos_lvt l=20n nfin=1
Cw_n1 n1 VSS {cwire}
Cw_n2 n2 VSS {cwire}
.ends div_aoi21

.subckt div_nor2 A B Y VDD VSS
* Y = NOT(A + B)
N1 n1 A VDD VDD pmos_lvt l=20n nfin=1
N2 Y  B n1  VDD pmos_lvt l=20n nfin=1
N3 Y  A VSS VSS nmos_lvt l=20n nfin=1
N4 Y  B VSS VSS nmos_lvt l=20n nfin=1
Cw_n1 n1 VSS {cwire}
.ends div_nor2

.subckt div_nand2 A B Y VDD VSS
* Y = NOT(A*B)
N1 Y  A VDD VDD pmos_lvt l=20n nfin=1
N2 Y  B VDD VDD pmos_lvt l=20n nfin=1
N3 Y  A n1  VSS nmos_lvt l=20n nfin=1
N4 n1 B VSS VSS nmos_lvt l=20n nfin=1
Cw_n1 n1 VSS {cwire}
.ends div_nand2

.subckt div_oai22 A B C D Y VDD VSS
* Y = NOT((A + B)*(C + D))
N1 n1 A VDD VDD pmos_lvt l=20n nfin=1
N2 Y  B n1  VDD pmos_lvt l=20n nfin=1
N3 n2 C VDD VDD pmos_lvt l=20n nfin=1
N4 Y  D n2  VDD pmos_lvt l=20n nfin=1
N5 Y  A n3  VSS nmos_lvt l=20n nfin=1
N6 Y  B n3  VSS nmos_lvt l=20n nfin=1
N7 n3 C VSS VSS nmos_lvt l=20n nfin=1
N8 n3 D VSS VSS nmos_lvt l=20n nfin=1
Cw_n1 n1 VSS {cwire}
Cw_n2 n2 VSS {cwire}
Cw_n3 n3 VSS {cwire}
.ends div_oai22

.subckt div_inv A Y VDD VSS nf=1
N1 Y A VDD VDD pmos_lvt l=20n nfin={nf}
N2 Y A VSS VSS nmos_lvt l=20n nfin={nf}
.ends div_inv

.subckt div CKP CKN M0 M1 M2 M3 M4 DIVOUT VDD VSS
* --- cell 0, clocked by CKP (2.5 to 6 GHz)
XK0 CKP CKB0 VDD VSS div_inv nf=2                 $ local CKB for two flip-flops (4 gates of 2 fins)
XG0 A0 C0 M0 DA0 VDD VSS div_aoi21
XA0 CKP CKB0 DA0 A0 A0B VDD VSS div_ff nf=2 nq=2  $ A0 clocks cell 1: 2 fins
XH0 C1B A0B DC0 VDD VSS div_nor2                  $ C0 <= C1*A0
XC0 CKP CKB0 DC0 C0 C0B VDD VSS div_ff nf=2 nq=1
* --- CKN dummy: CKP's gate load (inverter 2+2 fins, 4 TG gates of 2 fins) as MOS capacitors
ND1 VDD CKN VDD VDD pmos_lvt l=20n nfin=6
ND2 VSS CKN VSS VSS nmos_lvt l=20n nfin=6
* --- cell 1, clocked by A0 (f/2 .. f/3)
XK1 A0 CKB1 VDD VSS div_inv nf=1
XG1 A1 C1 M1 DA1 VDD VSS div_aoi21
XA1 A0 CKB1 DA1 A1 A1B VDD VSS div_ff nf=1 nq=2
XH1 C2B A1B DC1 VDD VSS div_nor2                  $ C1 <= C2*A1
XC1 A0 CKB1 DC1 C1 C1B VDD VSS div_ff nf=1 nq=1
XO  C1B DIVOUT VDD VSS div_inv nf=3               $ DIVOUT = C1: drives the PFD (~1 fF + a kit gate)
* --- cell 2, clocked by A1; C2 forced high when M3 = M4 = 0 (N < 8)
XK2 A1 CKB2 VDD VSS div_inv nf=1
XG2 A2 C2 M2 DA2 VDD VSS div_aoi21
XA2 A1 CKB2 DA2 A2 A2B VDD VSS div_ff nf=1 nq=2
XH2 M3 M4 C3B A2B DC2 VDD VSS div_oai22           $ C2 <= C3*A2 + NOT(M3 + M4)
XC2 A1 CKB2 DC2 C2 C2B VDD VSS div_ff nf=1 nq=1
* --- cell 3, clocked by A2, MI = 1; C3 forced high when M4 = 0 (N < 16)
XK3 A2 CKB3 VDD VSS div_inv nf=1
XG3 A3 C3 M3 DA3 VDD VSS div_aoi21
XA3 A2 CKB3 DA3 A3 A3B VDD VSS div_ff nf=1 nq=1
XH3 A3B M4 DC3 VDD VSS div_nand2                  $ C3 <= A3 + NOT M4
XC3 A2 CKB3 DC3 C3 C3B VDD VSS div_ff nf=1 nq=1
Cw_CKB0 CKB0 VSS {cwire}
Cw_CKB1 CKB1 VSS {cwire}
Cw_CKB2 CKB2 VSS {cwire}
Cw_CKB3 CKB3 VSS {cwire}
Cw_A0 A0 VSS {cwire}
Cw_A1 A1 VSS {cwire}
Cw_A2 A2 VSS {cwire}
Cw_A3 A3 VSS {cwire}
Cw_A0B A0B VSS {cwire}
Cw_A1B A1B VSS {cwire}
Cw_A2B A2B VSS {cwire}
Cw_A3B A3B VSS {cwire}
Cw_C0 C0 VSS {cwire}
Cw_C1 C1 VSS {cwire}
Cw_C2 C2 VSS {cwire}
Cw_C3 C3 VSS {cwire}
Cw_C0B C0B VSS {cwire}
Cw_C1B C1B VSS {cwire}
Cw_C2B C2B VSS {cwire}
Cw_C3B C3B VSS {cwire}
Cw_DA0 DA0 VSS {cwire}
Cw_DA1 DA1 VSS {cwire}
Cw_DA2 DA2 VSS {cwire}
Cw_DA3 DA3 VSS {cwire}
Cw_DC0 DC0 VSS {cwire}
Cw_DC1 DC1 VSS {cwire}
Cw_DC2 DC2 VSS {cwire}
Cw_DC3 DC3 VSS {cwire}
Cw_DIVOUT DIVOUT VSS {cwire}
.ends div
