* pfd: phase-frequency detector of ALPCAP (architecture, section "Blocks").
*
* REF and DIV each pass a two-inverter buffer (same sizes, so both paths match), clock a dynamic
* reset flip-flop (pfd_ff: precharged node A, output QB low = pulse on), and a NOR of the two QB
* nodes is the reset; the loop (NOR, A, QB) is slow enough that both pulses reach full height
* before they end (no dead zone) and fast enough for t_rst under 30 ps (benches/pfd_tt.sp).
* At rest (REF = DIV = 0) a plain .op converges (dynamic gmin stepping) but, as before, to a
* half state (both QB near 0.3 V, UP and DN high): one start-up pulse
* (doc/failures/pfd-op-half-state.md).
* Each Q = not QB feeds one output pair per pump (pfd_pair): g = not((Q or F) and E), F = FUP or
* FDN (force), E = EN3 for pump 3's pair and VDD for pump 1/2's pair (forcing in the flip-flop
* instead left the pulse on after F fell: doc/failures/pfd-force-in-flipflop.md),
* then OUT = not g and OUTB = g through an always-on pass gate
* (the pass gate stands for the inverter's delay, so OUT and OUTB cross together). Both pairs of
* a side see the same gate and the same load: UP and UP3 are aligned by construction.
* Senses (doc/conventions.md): UP high = pump 1 sources into VC; DN high = sinks; UP3, DN3 are
* UP, DN gated by EN3; FUP (FDN) high forces UP (DN) on (and UP3 (DN3) when EN3 is high).
* Devices: 72 BSIM-CMG (buffers 8, flip-flops 12, reset NOR 4, Q inverters 4, keepers 4,
* output pairs 4 x 10).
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
* --- reset: NOR of the two QB nodes (both low = both pulses on) drives RST directly (a delayed
* reset only widened the pulse: doc/failures/pfd-reset-delay.md).
Nrsn1 rst qbu VSS VSS nmos_lvt l=20n nfin=2     $ NOR2: parallel n
Nrsn2 rst qbd VSS VSS nmos_lvt l=20n nfin=2
Nrsp1 rsm qbu VDD VDD pmos_lvt l=20n nfin=3     $ series p, 3 fins: drives both flip-flops' reset gates (8 fins)
Nrsp2 rst qbd rsm VDD pmos_lvt l=20n nfin=3
* --- Q = not QB
Nqun qu qbu VSS VSS nmos_lvt l=20n nfin=2       $ drives two OAI21 inputs (6 fins of n, 6 of p)
Nqup qu qbu VDD VDD pmos_lvt l=20n nfin=2
Nqdn qd qbd VSS VSS nmos_lvt l=20n nfin=2
Nqdp qd qbd VDD VDD pmos_lvt l=20n nfin=2
* --- weak keepers Q -> QB (1 fin, 2L, rvt): QB is otherwise floating between the clock edge and the
* reset and after REF falls (no operating point; leakage drift at 125 C); the flip-flop's stacks
* override them (doc/failures/pfd-floating-qb.md)
Nkun qbu qu VSS VSS nmos_rvt l=40n nfin=1
Nkup qbu qu VDD VDD pmos_rvt l=40n nfin=1
Nkdn qbd qd VSS VSS nmos_rvt l=40n nfin=1
Nkdp qbd qd VDD VDD pmos_rvt l=40n nfin=1
* --- output pairs: pump 1/2's pair (E = VDD) and pump 3's pair (E = EN3), same circuit
xou  qu FUP VDD UP  UPB  VDD VSS pfd_pair
xou3 qu FUP EN3 UP3 UP3B VDD VSS pfd_pair
xod  qd FDN VDD DN  DNB  VDD VSS pfd_pair
xod3 qd FDN EN3 DN3 DN3B VDD VSS pfd_pair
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
* rvt on the stored nodes for lower leakage; 2 fins everywhere: the reset loop's speed sets t_rst.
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

* Output pair: OAI21 g = not((Q or F) and E); OUT = not g (inverter), OUTB = g through an
* always-on pass gate that stands for the inverter's delay (1 fin: OUT to OUTB crossings within
* 2 ps at tt; 2 fins led by 4 ps). OAI n 3 fins (series pair), p 3 fins on the series Q-F stack;
* output inverter 2 fins: a pump switch gate (~0.3 fF) plus wire in ~5 ps. 10 devices.
.subckt pfd_pair Q F E OUT OUTB VDD VSS
Ngn1 g Q gm VSS nmos_lvt l=20n nfin=3
Ngn2 g F gm VSS nmos_lvt l=20n nfin=3
Ngn3 gm E VSS VSS nmos_lvt l=20n nfin=3
Ngp1 gs Q VDD VDD pmos_lvt l=20n nfin=3
Ngp2 g F gs VDD pmos_lvt l=20n nfin=3
Ngp3 g E VDD VDD pmos_lvt l=20n nfin=2     $ with E = VDD it is off: kept for equal load on both pairs
Non OUT g VSS VSS nmos_lvt l=20n nfin=2    $ output inverter
Nop OUT g VDD VDD pmos_lvt l=20n nfin=2
Ntn OUTB VDD g VSS nmos_lvt l=20n nfin=1   $ always-on pass gate: OUTB = g, delay like the inverter's
Ntp OUTB VSS g VDD pmos_lvt l=20n nfin=1
Cw_g g VSS {cwire}
Cw_gm gm VSS {cwire}
Cw_gs gs VSS {cwire}
.ends pfd_pair
