* pfd: phase-frequency detector of ALPCAP (architecture, section "Blocks").
*
* REF and DIV each pass a two-inverter buffer (same sizes, so both paths match), clock a dynamic
* reset flip-flop (pfd_ff: precharged node A, output QB low = pulse on), and a NOR of the two QB
* nodes is the reset; the loop (NOR, A, QB) is slow enough that both pulses reach full height
* before they end (no dead zone) and fast enough for t_rst ~24 ps at tt (with the QB keepers).
* Each QB becomes Q, and an OAI21 per output pair forms
*   P = not((Q or F) and E)      F = FUP or FDN (force), E = EN3 (pump-3 pair) or VDD (pumps 1, 2)
* so the pump-1/2 pair and the pump-3 pair pass the same gate and the same latch buffer, and are
* aligned by construction (skew_up_up3_ps, benches/pfd_tt.sp). The latch buffer (pfd_obuf) makes
* the true output through a pass gate and one inverter and the complement through two inverters,
* with two small cross-coupled inverters on the inner nodes that pull their crossings together.
* Senses (docs/conventions.md): UP high = pump 1 sources into VC; DN high = sinks; UP3, DN3 are
* UP, DN gated by EN3; FUP (FDN) high forces UP (DN) on (and UP3 (DN3) when EN3 is high).
* Devices: 104 BSIM-CMG (buffers 8, flip-flops 12, reset NOR 4, Q inverters 4, keepers 4,
* OAI21 24, latch buffers 48).
.subckt pfd REF DIV FUP FDN EN3 UP UPB DN DNB UP3 UP3B DN3 DN3B VDD VSS
* --- input buffers: REF comes from off-block with slow edges; the first inverter is small
* (2 fins: light load on the source impedance), the second (3 fins) drives the two clock gates
* of a flip-flop (4 fins of gate) with ~5 ps edges. DIV gets the same buffer so the paths match.
Nrb1n rb1 REF VSS VSS nmos_lvt l=20n nfin=2   $ small: input load on REF's source impedance
Nrb1p rb1 REF VDD VDD pmos_lvt l=20n nfin=2
Nrb2n ckr rb1 VSS VSS nmos_lvt l=20n nfin=3   $ drives 4 fins of clock gate, fanout ~1.3
Nrb2p ckr rb1 VDD VDD pmos_lvt l=20n nfin=3
Ndb1n db1 DIV VSS VSS nmos_lvt l=20n nfin=2   $ same as REF's buffer (matched paths)
Ndb1p db1 DIV VDD VDD pmos_lvt l=20n nfin=2
Ndb2n ckd db1 VSS VSS nmos_lvt l=20n nfin=3
Ndb2p ckd db1 VDD VDD pmos_lvt l=20n nfin=3
* --- flip-flops
xffu ckr rst qbu VDD VSS pfd_ff
xffd ckd rst qbd VDD VSS pfd_ff
* --- reset: NOR of the two QB nodes (both low = both pulses on) drives RST directly. With two
* more inverters of delay t_rst was 28 ps at tt (benches/pfd_tt.sp); the loop alone (NOR, A, QB)
* already lets both pulses reach full height: no dead zone at +-5 ps.
Nrsn1 rst qbu VSS VSS nmos_lvt l=20n nfin=2     $ NOR2: parallel n
Nrsn2 rst qbd VSS VSS nmos_lvt l=20n nfin=2
Nrsp1 rsm qbu VDD VDD pmos_lvt l=20n nfin=3     $ series p, 3 fins: drives both flip-flops' reset gates (8 fins)
Nrsp2 rst qbd rsm VDD pmos_lvt l=20n nfin=3
* --- Q = not QB
Nqun qu qbu VSS VSS nmos_lvt l=20n nfin=2       $ drives two OAI21 inputs (4 fins)
Nqup qu qbu VDD VDD pmos_lvt l=20n nfin=2
Nqdn qd qbd VSS VSS nmos_lvt l=20n nfin=2
Nqdp qd qbd VDD VDD pmos_lvt l=20n nfin=2
* --- weak keepers Q -> QB (1 fin, 2L, rvt): QB is otherwise floating between the clock edge and the
* reset and after REF falls (no operating point; leakage drift at 125 C); the flip-flop's 2-fin
* stacks override them (docs/failures/pfd-floating-qb.md)
Nkun qbu qu VSS VSS nmos_rvt l=40n nfin=1
Nkup qbu qu VDD VDD pmos_rvt l=40n nfin=1
Nkdn qbd qd VSS VSS nmos_rvt l=40n nfin=1
Nkdp qbd qd VDD VDD pmos_rvt l=40n nfin=1
* --- gates: the main pair sees E = VDD, pump 3's pair sees EN3: same gate, same load
xgu  qu FUP VDD pu  VDD VSS pfd_oai
xgu3 qu FUP EN3 pu3 VDD VSS pfd_oai
xgd  qd FDN VDD pd  VDD VSS pfd_oai
xgd3 qd FDN EN3 pd3 VDD VSS pfd_oai
* --- latch buffers
xou  pu  UP  UPB  VDD VSS pfd_obuf
xou3 pu3 UP3 UP3B VDD VSS pfd_obuf
xod  pd  DN  DNB  VDD VSS pfd_obuf
xod3 pd3 DN3 DN3B VDD VSS pfd_obuf
* --- wire load on every local net and output
Cw_rb1 rb1 VSS {cwire}
Cw_ckr ckr VSS {cwire}
Cw_db1 db1 VSS {cwire}
Cw_ckd ckd VSS {cwire}
Cw_qbu qbu VSS {cwire}
Cw_qbd qbd VSS {cwire}
Cw_rsm rsm VSS {cwire}
Cw_rst rst VSS {cwire}
Cw_qu qu VSS {cwire}
Cw_qd qd VSS {cwire}
Cw_pu pu VSS {cwire}
Cw_pu3 pu3 VSS {cwire}
Cw_pd pd VSS {cwire}
Cw_pd3 pd3 VSS {cwire}
Cw_UP UP VSS {cwire}
Cw_UPB UPB VSS {cwire}
Cw_DN DN VSS {cwire}
Cw_DNB DNB VSS {cwire}
Cw_UP3 UP3 VSS {cwire}
Cw_UP3B UP3B VSS {cwire}
Cw_DN3 DN3 VSS {cwire}
Cw_DN3B DN3B VSS {cwire}
.ends pfd

* Reset flip-flop (D = 1): stage 1 precharges A through two p devices while CK and RST are low;
* RST discharges A. Stage 2 pulls QB low when CK rises with A high; A low (reset) pulls QB high.
* QB holds by charge only while REF is high with a pulse on (< 2 ns at 250 MHz). rvt on the
* stored nodes for lower leakage; 2 fins everywhere: the reset loop's speed sets t_rst.
.subckt pfd_ff CK RST QB VDD VSS
Np1 a1 RST VDD VDD pmos_rvt l=20n nfin=2   $ precharge path, series with Np2
Np2 A CK a1 VDD pmos_rvt l=20n nfin=2
Nn1 A RST VSS VSS nmos_rvt l=20n nfin=2    $ reset discharges A (the loop's first step)
Np3 QB A VDD VDD pmos_rvt l=20n nfin=2     $ reset pulls QB high (the loop's second step)
Nn2 QB CK b1 VSS nmos_rvt l=20n nfin=2     $ clock edge pulls QB low (the pulse's start)
Nn3 b1 A VSS VSS nmos_rvt l=20n nfin=2
Cw_a1 a1 VSS {cwire}
Cw_A A VSS {cwire}
Cw_b1 b1 VSS {cwire}
Cw_QB QB VSS {cwire}
.ends pfd_ff

* OAI21: P = not((Q or F) and E). 2 fins: P drives one 1-fin pass gate and a 1-fin inverter.
.subckt pfd_oai Q F E P VDD VSS
Nn1 P Q m VSS nmos_lvt l=20n nfin=2
Nn2 P F m VSS nmos_lvt l=20n nfin=2
Nn3 m E VSS VSS nmos_lvt l=20n nfin=2
Np1 s Q VDD VDD pmos_lvt l=20n nfin=2
Np2 P F s VDD pmos_lvt l=20n nfin=2
Np3 P E VDD VDD pmos_lvt l=20n nfin=2      $ kept with E = VDD too: equal load on both pairs
Cw_m m VSS {cwire}
Cw_s s VSS {cwire}
.ends pfd_oai

* Latch buffer: the inner pair t = pass(P) and i = not(P) is held complementary by two small
* cross-coupled inverters (pulls their crossings together, equal for rise and fall), and two
* equal output inverters give OUT = not(t), OUTB = not(i). Sizes from benches/sizing/pfd_obuf.sp:
* pass gate 2 fins, first inverter 1 fin, cross pair 1 fin (2 fins stalls the 1-fin pass gate):
* OUT to OUTB crossing skew -2.8 ps rise, -2.1 ps fall at tt.
* Output inverters 2 fins: a pump switch gate of a few fins (~0.3 fF) plus wire in ~5 ps.
.subckt pfd_obuf P OUT OUTB VDD VSS
Ntn t P VDD VSS nmos_lvt l=20n nfin=2     $ pass gate, always on: stands for one inverter's delay
Ntp t P VSS VDD pmos_lvt l=20n nfin=2
Nin i P VSS VSS nmos_lvt l=20n nfin=1     $ complement's first inverter, minimum (slowest path)
Nip i P VDD VDD pmos_lvt l=20n nfin=1
Nx1n i t VSS VSS nmos_lvt l=20n nfin=1    $ cross-coupled pair on t, i: 1 fin
Nx1p i t VDD VDD pmos_lvt l=20n nfin=1
Nx2n t i VSS VSS nmos_lvt l=20n nfin=1
Nx2p t i VDD VDD pmos_lvt l=20n nfin=1
Non OUT t VSS VSS nmos_lvt l=20n nfin=2   $ output drivers, equal
Nop OUT t VDD VDD pmos_lvt l=20n nfin=2
Nobn OUTB i VSS VSS nmos_lvt l=20n nfin=2
Nobp OUTB i VDD VDD pmos_lvt l=20n nfin=2
Cw_t t VSS {cwire}
Cw_i i VSS {cwire}
.ends pfd_obuf
