* div: multi-modulus divider 7..24 of ALPCAP (ports CKP CKN M0..M4 DIVOUT VDD VSS; architecture,
* section "Blocks"). M4..M0 is the modulus in binary; DIVOUT gives one rising edge per division.
*
* Chain: four 2/3 cells (after Vaucher's 2/3-cell chain, with range extension). Cell i is clocked by
* CK_i (CKP for cell 0, A_(i-1) for the others) and holds two flip-flops:
*   A_i <= NOT(A_i + C_i*P_i)     divide by 2, by 3 once a cycle when C_i and P_i are high
*   C_i <= C_(i+1)*A_i + e_i      the cell's mod output; C_4 = 1
* P_i and the range bits e2 = NOT(R3 + R4), e3 = NOT R4 come from the modulus register R4..R0.
* An unused top cell has its C forced high through its own flip-flop, so it re-enters in step
* (doc/failures/div-extension-phase.md). N = 2^n + sum(P_i 2^i) for n active cells: N = R4..R0.
* DIVOUT is C1 through an inverter: C1 rises two flip-flop delays after a CKP rise at every modulus.
*
* Modulus register (review F6, doc/failures/div-modulus-register.md), loaded at C1's rise (RCK is C1
* through C1B and one inverter, like DIVOUT), so at DIVOUT's rising edge. Window: M4..M0 may change
* from 40 ps after a DIVOUT rise until 40 ps before the next DIVOUT rise (at the pins' mid-swing;
* benches/div.sp changes them at both ends at every corner). The value set after DIVOUT rise k sets
* the interval from rise k+1 to rise k+2: a latency of one output cycle. The MASH's change 50..200 ps
* after DIVOUT lies inside the window at every modulus up to 9.5 GHz (7 periods = 737 ps).
* Cells 0 and 1 read P0 and P1 only while C1 is high (the first two or three input periods after
* DIVOUT's rise); cells 2 and 3 read P2, P3 and the range bits late in the interval. So R0 and R1 are
* latches (R1 a bare transmission gate), open while RCK is low and holding only while it is high,
* and R2..R4 are master-slave (doc/failures/div-lean-register.md; a cycle model of the chain, every
* triple of 7..24 and random sequences, divides every interval right with this register, as with
* five flip-flops). The register's outputs must settle before the second CKP rise after C1's
* launching edge (one period later every sequence fails); their path, CKP -> A0 -> C1 -> RCK -> R ->
* cell 0's first stage, has two input periods for about five gate delays.
*
* Cell 0 is TSPC: it runs at the oscillator's rate (6.6 GHz at ss, 9.5 GHz at ff, down to 2 GHz), has
* a single clock phase (no local CKB inverter; CKN only sees a dummy load), and its logic sits in the
* flip-flops' first stages: 26 devices at the input rate against 46 in the first cut's static cell.
* Its dynamic nodes hold for at most half an input period (250 ps at 2 GHz). Off current at ss and
* 125 C is at most 6.2 nA a fin (pmos lvt; 2.2 nA nmos lvt; benches/sizing/div_leak.sp), which on
* 0.3 fF is 21 mV/ns: under 6 mV in 250 ps (the first cut's leakage note read 0.5 V/ns for 140 pA on
* 0.3 fF; it is 0.5 mV/ns).
* Cells 1 and 2 have dynamic flip-flops (div_ffd: master and slave each a transmission gate into an
* inverter): their clocks never stop (A0 and A1 toggle at every modulus), and a node holds for at
* most one phase of its clock: A0's low phase at most 2 input periods, A1's at most 6 (3 ns at 2 GHz;
* 8.4 nA a one-fin lvt gate at ss, 125 C on about 0.6 fF is 14 mV/ns, under 45 mV). C1B, the node
* that DIVOUT and RCK hang on, is such a slave node: it holds for A0's low phase only. Cell 3 keeps
* static slaves (div_ff, clocked keeper): at N = 7 cell 2 swallows forever and A2 stops low, and the
* state cell 3 holds then (A3 = 0, C3 = 1) decides the next range change (a cycle model with cell 3's
* state drifting at N = 7 misdivides). The register's storage nodes are rvt gates: R2..R4's slave
* holds a whole output cycle (12 ns at 2 GHz, N = 24): 1.4 nA a one-fin rvt gate at ss, 125 C on
* about 0.3 fF is under 60 mV (doc/sizing/tables.md, ioff at ss).
* Rippled clocks: each A_i that clocks the next cell is a static inverter's output
* (doc/failures/div-tspc-clock-ripple.md); A0 is the TSPC flip-flop's node through an inverter.
*
* Power-up: no reset. Started at 7, a frozen cell 3 may re-enter wrongly once
* (doc/failures/div-frozen-top-cell.md); any state reached by dividing re-enters right. From the loop
* deck's start (every node at 0 V, uic) the register settles at 00000 within 0.1 ns, the first DIVOUT
* intervals are short (3 and 4 periods, N = 4 range) until C1's first rise loads the pins' 16 at
* 1.0 ns, then 8 and 16 from 4.4 ns on (lock_tt at tt; the 206-device cut powered up at 15, then 16).
* Devices: 160 BSIM-CMG (cell 0: 26, CKN dummy 2, cells 1..3: 28, 32, 36, DIVOUT 2, register 34);
* the first TSPC cut had 206.

* Flip-flop, positive edge: master (TG, inverter) open while CK is low, dynamic while CK is high;
* slave open while CK is high, held by a clocked keeper while CK is low (no ratio to size).
* Q = D, QB = NOT D. nf sizes the data path, nq the output inverter (2 fins where Q clocks a cell).
.subckt div_ff CK CKB D Q QB VDD VSS nf=1 nq=1
N1  m  CKB D   VSS nmos_lvt l=20n nfin={nf}    $ master TG
N2  m  CK  D   VDD pmos_lvt l=20n nfin={nf}
N3  mb m   VDD VDD pmos_lvt l=20n nfin={nf}    $ drives the slave TG
N4  mb m   VSS VSS nmos_lvt l=20n nfin={nf}
N5  QB CK  mb  VSS nmos_lvt l=20n nfin={nf}    $ slave TG
N6  QB CKB mb  VDD pmos_lvt l=20n nfin={nf}
N7  Q  QB  VDD VDD pmos_lvt l=20n nfin={nq}    $ output: the next cell's clock (nq=2) or logic
N8  Q  QB  VSS VSS nmos_lvt l=20n nfin={nq}
N9  k3 Q   VDD VDD pmos_rvt l=20n nfin=1       $ slave keeper, on while CK is low: holds only, rvt, min size
N10 QB CK  k3  VDD pmos_rvt l=20n nfin=1
N11 QB CKB k4  VSS nmos_rvt l=20n nfin=1
N12 k4 Q   VSS VSS nmos_rvt l=20n nfin=1
Cw_m m VSS {cwire}
Cw_mb mb VSS {cwire}
Cw_k3 k3 VSS {cwire}
Cw_k4 k4 VSS {cwire}
.ends div_ff
* Dynamic flip-flop, positive edge, for clocks that never stop (cells 1 and 2): master (TG,
* inverter) open while CK is low, slave (TG, inverter) open while CK is high; each storage node
* holds for one phase of the clock at most. Q = D, QB = NOT D (QB is the slave's storage node).
.subckt div_ffd CK CKB D Q QB VDD VSS nf=1 nq=1
N1  m  CKB D   VSS nmos_lvt l=20n nfin={nf}    $ master TG
N2  m  CK  D   VDD pmos_lvt l=20n nfin={nf}
N3  mb m   VDD VDD pmos_lvt l=20n nfin={nf}    $ drives the slave TG
N4  mb m   VSS VSS nmos_lvt l=20n nfin={nf}
N5  QB CK  mb  VSS nmos_lvt l=20n nfin={nf}    $ slave TG
N6  QB CKB mb  VDD pmos_lvt l=20n nfin={nf}
N7  Q  QB  VDD VDD pmos_lvt l=20n nfin={nq}    $ output: the next cell's clock (nq=2) or logic
N8  Q  QB  VSS VSS nmos_lvt l=20n nfin={nq}
Cw_m m VSS {cwire}
Cw_mb mb VSS {cwire}
.ends div_ffd
* Register bits, rvt (they run at the output rate and hold up to a whole output cycle).
* div_lat: latch open while CK is low (CKB high), holding while CK is high; QB = NOT D.
.subckt div_lat CK CKB D QB VDD VSS
N1  m  CKB D   VSS nmos_rvt l=20n nfin=1       $ TG, rvt: holds while RCK is high (3 input periods)
N2  m  CK  D   VDD pmos_rvt l=20n nfin=1
N3  QB m   VDD VDD pmos_lvt l=20n nfin=1       $ drives cell 0's first stage (4 fins of gate)
N4  QB m   VSS VSS nmos_lvt l=20n nfin=1
Cw_m m VSS {cwire}
.ends div_lat
* div_ms: master-slave, loaded at CK's rise; Q = D. The slave's node s holds while CK is low, a
* whole output cycle: rvt gates, and an inverter so that the logic's gates hang on a driven node.
.subckt div_ms CK CKB D Q VDD VSS
N1  m  CKB D   VSS nmos_rvt l=20n nfin=1       $ master TG, open while CK is low
N2  m  CK  D   VDD pmos_rvt l=20n nfin=1
N3  mb m   VDD VDD pmos_rvt l=20n nfin=1
N4  mb m   VSS VSS nmos_rvt l=20n nfin=1
N5  s  CK  mb  VSS nmos_rvt l=20n nfin=1       $ slave TG, open while CK is high
N6  s  CKB mb  VDD pmos_rvt l=20n nfin=1
N7  Q  s   VDD VDD pmos_lvt l=20n nfin=1       $ output: up to 3 logic gates (6 fins)
N8  Q  s   VSS VSS nmos_lvt l=20n nfin=1
Cw_m m VSS {cwire}
Cw_mb mb VSS {cwire}
Cw_s s VSS {cwire}
.ends div_ms
.subckt div_aoi21 A B C Y VDD VSS
* Y = NOT(A + B*C); one fin: it drives one master TG (1 fin).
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

* TSPC flip-flop of cell 0's A0 with its logic in the first stage. After a CK rise Z = NOT A0,
* with A0 <= NOT(A0 + C0*P0): the first stage pulls X = A0 + C0*P0 (that is NOT(Z*(C0B + P0B)))
* while CK is low; the second stage precharges Y while CK is low and discharges it on the rise if X
* is high; the third sets Z = NOT Y while CK is high and floats while it is low.
.subckt div_tsa CK C0B P0B Z VDD VSS
N1  X  Z   s   VSS nmos_lvt l=20n nfin=2   $ first stage: X falls while CK is high too, within a period
N2  s  C0B VSS VSS nmos_lvt l=20n nfin=2
N3  s  P0B VSS VSS nmos_lvt l=20n nfin=2
Np1 u  Z   VDD VDD pmos_lvt l=20n nfin=2   $ X rises only while CK is low: the swallow path is three
Np2 t  P0B VDD VDD pmos_lvt l=20n nfin=2   $ high (CK, C0B, P0B) and has half a period, 53 ps at ff
Np3 u  C0B t   VDD pmos_lvt l=20n nfin=2   $ 9.5 GHz; P0B (static) at the rail end
Np4 X  CK  u   VDD pmos_lvt l=20n nfin=2   $ CK next to X: u does not share charge with a floating X
Np5 Y  CK  VDD VDD pmos_lvt l=20n nfin=2   $ precharge
N4  Y  X   v   VSS nmos_lvt l=20n nfin=3   $ 3 fins: Y falls before the third stage pulls Z down, which
N5  v  CK  VSS VSS nmos_lvt l=20n nfin=3   $ keeps Z's dip (a false clock edge for cell 1) small
Np6 Z  Y   VDD VDD pmos_lvt l=20n nfin=2   $ Z drives A0's inverter (3 fins) and two first-stage gates
N6  Z  Y   w   VSS nmos_lvt l=20n nfin=2
N7  w  CK  VSS VSS nmos_lvt l=20n nfin=2
Cw_X X VSS {cwire}
Cw_s s VSS {cwire}
Cw_u u VSS {cwire}
Cw_t t VSS {cwire}
Cw_Y Y VSS {cwire}
Cw_v v VSS {cwire}
Cw_w w VSS {cwire}
.ends div_tsa
* TSPC flip-flop of cell 0's C0: after a CK rise Z = C0B = NOT(C1*A0). Z feeds A0's first stage
* directly (no inverter).
.subckt div_tsc CK C1 A0 Z VDD VSS
N1  X  C1  s   VSS nmos_lvt l=20n nfin=1   $ 1 fin: X falls within a period once C1 rises, yet slowly
N2  s  A0  VSS VSS nmos_lvt l=20n nfin=1   $ when A0 rises just after the edge with C1 still high
Np1 u  C1  VDD VDD pmos_lvt l=20n nfin=2
Np2 u  A0  VDD VDD pmos_lvt l=20n nfin=2
Np3 X  CK  u   VDD pmos_lvt l=20n nfin=2   $ CK next to X, as in div_tsa
Np4 Y  CK  VDD VDD pmos_lvt l=20n nfin=2
N3  Y  X   v   VSS nmos_lvt l=20n nfin=3   $ as in div_tsa
N4  v  CK  VSS VSS nmos_lvt l=20n nfin=3
Np5 Z  Y   VDD VDD pmos_lvt l=20n nfin=2
N5  Z  Y   w   VSS nmos_lvt l=20n nfin=2
N6  w  CK  VSS VSS nmos_lvt l=20n nfin=2
Cw_X X VSS {cwire}
Cw_s s VSS {cwire}
Cw_u u VSS {cwire}
Cw_Y Y VSS {cwire}
Cw_v v VSS {cwire}
Cw_w w VSS {cwire}
.ends div_tsc

.subckt div CKP CKN M0 M1 M2 M3 M4 DIVOUT VDD VSS
* --- cell 0, TSPC, clocked by CKP (2 to 9.5 GHz)
XTA CKP C0B R0B A0B VDD VSS div_tsa
XTC CKP C1 A0 C0B VDD VSS div_tsc
XA0 A0B A0 VDD VSS div_inv nf=3                    $ A0 clocks cell 1 (8 fins of TG and keeper gates,
*                                                     4 of its CKB inverter) and C0's first stage (3)
* --- CKN dummy: CKP's gate load (8 fins of pmos, 10 of nmos) as MOS capacitors
ND1 VDD CKN VDD VDD pmos_lvt l=20n nfin=8
ND2 VSS CKN VSS VSS nmos_lvt l=20n nfin=10
* --- cell 1, clocked by A0 (up to 4.75 GHz)
XK1 A0 CKB1 VDD VSS div_inv nf=2                   $ local CKB: 6 fins of TG gates
XG1 A1 C1 R1 DA1 VDD VSS div_aoi21
XA1 A0 CKB1 DA1 A1 A1B VDD VSS div_ffd nf=1 nq=2    $ A1 clocks cell 2: 2 fins
XH1 C2B A1B DC1 VDD VSS div_nor2                   $ C1 <= C2*A1
XC1 A0 CKB1 DC1 C1 C1B VDD VSS div_ffd nf=2 nq=2    $ 2 fins: C1 reaches C0's first stage within one
*                                                    input period of the edge that launched A0
XO  C1B DIVOUT VDD VSS div_inv nf=2                $ DIVOUT: the PFD's DIV buffer (2 fins) and wire
* --- cell 2, clocked by A1; C2 forced high when R3 = R4 = 0 (N < 8)
XK2 A1 CKB2 VDD VSS div_inv nf=1
XG2 A2 C2 R2 DA2 VDD VSS div_aoi21
XA2 A1 CKB2 DA2 A2 A2B VDD VSS div_ffd nf=1 nq=2
XH2 R3 R4 C3B A2B DC2 VDD VSS div_oai22           $ C2 <= C3*A2 + NOT(R3 + R4)
XC2 A1 CKB2 DC2 C2 C2B VDD VSS div_ffd nf=1 nq=1
* --- cell 3, clocked by A2, C_4 = 1; C3 forced high when R4 = 0 (N < 16)
XK3 A2 CKB3 VDD VSS div_inv nf=1
XG3 A3 C3 R3 DA3 VDD VSS div_aoi21
XA3 A2 CKB3 DA3 A3 A3B VDD VSS div_ff nf=1 nq=1
XH3 A3B R4 DC3 VDD VSS div_nand2                  $ C3 <= A3 + NOT R4
XC3 A2 CKB3 DC3 C3 C3B VDD VSS div_ff nf=1 nq=1
* --- modulus register, loaded at C1's rise (DIVOUT's rise); R0B feeds cell 0, R1..R4 the others
XRK C1B RCK VDD VSS div_inv nf=1                   $ RCK, RCKB: 8 fins of rvt TG gates each
XRB RCK RCKB VDD VSS div_inv nf=1
XR0 RCK RCKB M0 R0B VDD VSS div_lat                $ P0 is read only while C1 is high: a latch
NR1N R1 RCKB M1 VSS nmos_rvt l=20n nfin=1         $ P1 likewise; the latch is a bare TG: its node R1
NR1P R1 RCK  M1 VDD pmos_rvt l=20n nfin=1         $ holds on cell 1's AOI gate (2 fins) for 3 periods
XR2 RCK RCKB M2 R2 VDD VSS div_ms                  $ P2, P3, R4 are read late in the interval
XR3 RCK RCKB M3 R3 VDD VSS div_ms
XR4 RCK RCKB M4 R4 VDD VSS div_ms
Cw_A0 A0 VSS {cwire}
Cw_A0B A0B VSS {cwire}
Cw_C0B C0B VSS {cwire}
Cw_CKB1 CKB1 VSS {cwire}
Cw_CKB2 CKB2 VSS {cwire}
Cw_CKB3 CKB3 VSS {cwire}
Cw_A1 A1 VSS {cwire}
Cw_A2 A2 VSS {cwire}
Cw_A3 A3 VSS {cwire}
Cw_A1B A1B VSS {cwire}
Cw_A2B A2B VSS {cwire}
Cw_A3B A3B VSS {cwire}
Cw_C1 C1 VSS {cwire}
Cw_C2 C2 VSS {cwire}
Cw_C3 C3 VSS {cwire}
Cw_C1B C1B VSS {cwire}
Cw_C2B C2B VSS {cwire}
Cw_C3B C3B VSS {cwire}
Cw_DA1 DA1 VSS {cwire}
Cw_DA2 DA2 VSS {cwire}
Cw_DA3 DA3 VSS {cwire}
Cw_DC1 DC1 VSS {cwire}
Cw_DC2 DC2 VSS {cwire}
Cw_DC3 DC3 VSS {cwire}
Cw_RCK RCK VSS {cwire}
Cw_RCKB RCKB VSS {cwire}
Cw_R1 R1 VSS {cwire}
Cw_R2 R2 VSS {cwire}
Cw_R3 R3 VSS {cwire}
Cw_R4 R4 VSS {cwire}
Cw_R0B R0B VSS {cwire}
Cw_DIVOUT DIVOUT VSS {cwire}
.ends div
