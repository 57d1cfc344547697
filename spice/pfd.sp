* pfd: phase-frequency detector of ALPCAP (architecture, section "Blocks").
*
* REF and DIV each pass a two-inverter buffer (same sizes, so both paths match) and clock a dynamic
* reset flip-flop (pfd_ff: precharged node A, output QB low = pulse on). The reset is the NOR of the
* two QB nodes, straight into both flip-flops: the loop NOR -> A -> QB sets the pulse width t_rst,
* sized (the NOR's series p devices) so that every output reaches the rail before the reset ends the
* pulse (no dead zone) and t_rst stays well under 30 ps (benches/pfd.sp: t_rst_ps, height_min).
* Each QB feeds two identical output pairs (pfd_pair): pump 1/2's (EB = VSS) and pump 3's
* (EB = not EN3). A pair is one AOI21 stage, h = (Q or F) and E with F = FUP (FDN) forcing, then
* OUT = h and OUTB = not h through one identical final inverter each (pfd_pair's own comments).
* Pump 1's and pump 3's pulses agree because both pairs are the same circuit on the same QB and see
* the same load (F9): every output carries its pump's real switches plus dummy devices standing for
* the other pump's (and the window detector's input on UP3, DN3), below. The dummies follow the
* switch sizes of spice/cp1.sp, cp2.sp, cp3.sp and the input of spice/wdet.sp: keep them in step
* with any change there, and rerun benches/pfd.sp at tt, ss and ff (skew_max_ps). Their sources and
* drains sit on vmd, about VDD/2, where the pumps' switch nodes sit (VC, VZ, the steered nodes), so
* that their gate charge per fin is near that of the real switches (benches/sizing/pfd_gatecap.sp:
* 21 to 24 aF a fin at mid-swing with the channel near VDD/2, against 39 to 61 aF with it at a rail).
* The first cut's pass gate from one inverter's input to UPB (12 fin-gates through one fin, against
* UP3's 4) is gone (F9).
* A plain .op may land in a half state with both QB low (doc/failures/pfd-op-half-state.md), and
* the keepers add more solutions: benches start from a supply ramp (uic) and find pulses by time.
* Senses (doc/conventions.md): UP high = pump 1 sources into VC; DN high = sinks; UP3, DN3 are
* UP, DN gated by EN3; FUP (FDN) high forces UP (DN) on (and UP3 (DN3) when EN3 is high).
* Devices: 124 BSIM-CMG (buffers 8, flip-flops 2 x 13, reset NOR 4, Q inverters 4, force and enable
* inverters 6, output pairs 4 x 14, dummy loads 18, vmd 2).
.subckt pfd REF DIV FUP FDN EN3 UP UPB DN DNB UP3 UP3B DN3 DN3B VDD VSS
* --- input buffers: REF comes from off-block with slow edges (30 ps); the first inverter is small
* (light load on the source impedance), the second drives one flip-flop's clock gates (8 fins).
* DIV gets the same buffer, so the paths match.
Nrb1n rb1 REF VSS VSS nmos_lvt l=20n nfin=2   $ small: input load on REF's source impedance
Nrb1p rb1 REF VDD VDD pmos_lvt l=20n nfin=2
Nrb2n ckr rb1 VSS VSS nmos_lvt l=20n nfin=4   $ 8 fins of clock gate plus wire, fanout ~1: a sharp clock edge
Nrb2p ckr rb1 VDD VDD pmos_lvt l=20n nfin=4
Ndb1n db1 DIV VSS VSS nmos_lvt l=20n nfin=2   $ same as REF's buffer (matched paths)
Ndb1p db1 DIV VDD VDD pmos_lvt l=20n nfin=2
Ndb2n ckd db1 VSS VSS nmos_lvt l=20n nfin=4
Ndb2p ckd db1 VDD VDD pmos_lvt l=20n nfin=4
* --- flip-flops
xffu ckr rst qbu qu VDD VSS pfd_ff
xffd ckd rst qbd qd VDD VSS pfd_ff
* --- reset: NOR of the two QB nodes (both low = both pulses on) drives RST directly (a delayed
* reset only widened the pulse: doc/failures/pfd-reset-delay.md). RST's rise is the loop's first step.
Nrsn1 rst qbu VSS VSS nmos_lvt l=20n nfin=2   $ NOR2: parallel n, they only end the reset
Nrsn2 rst qbd VSS VSS nmos_lvt l=20n nfin=2
Nrsp1 rsm qbu VDD VDD pmos_lvt l=20n nfin=3   $ series p, 3 fins: RST rises into 10 fins of reset gate late enough for full-height outputs
Nrsp2 rst qbd rsm VDD pmos_lvt l=20n nfin=3
* --- Q = not QB: the flip-flops' keeper gates only (2 fins each)
Nqun qu qbu VSS VSS nmos_lvt l=20n nfin=1     $ keeper gates only: the outputs take QB itself
Nqup qu qbu VDD VDD pmos_lvt l=20n nfin=1
Nqdn qd qbd VSS VSS nmos_lvt l=20n nfin=1
Nqdp qd qbd VDD VDD pmos_lvt l=20n nfin=1
* --- force and enable complements (static, outside the pulse path)
Nfun fub FUP VSS VSS nmos_lvt l=20n nfin=1
Nfup fub FUP VDD VDD pmos_lvt l=20n nfin=1
Nfdn fdb FDN VSS VSS nmos_lvt l=20n nfin=1
Nfdp fdb FDN VDD VDD pmos_lvt l=20n nfin=1
Nenn en3b EN3 VSS VSS nmos_lvt l=20n nfin=1
Nenp en3b EN3 VDD VDD pmos_lvt l=20n nfin=1
* --- output pairs on QB: pump 1/2's pair (EB = VSS, always on) and pump 3's pair (EB = not EN3),
* one circuit
xou  qbu fub VSS  UP  UPB  VDD VSS pfd_pair
xou3 qbu fub en3b UP3 UP3B VDD VSS pfd_pair
xod  qbd fdb VSS  DN  DNB  VDD VSS pfd_pair
xod3 qbd fdb en3b DN3 DN3B VDD VSS pfd_pair
* --- vmd: a self-biased inverter (input on output) sits at its threshold, about VDD/2, for the
* dummies' sources and drains; 1 fin 2L rvt: under 1 uA through it; the capacitor takes the
* dummies' gate kicks (complementary edges mostly cancel)
Nvmn vmd vmd VSS VSS nmos_rvt l=40n nfin=1
Nvmp vmd vmd VDD VDD pmos_rvt l=40n nfin=1
Cvmd vmd VSS {20f*cscale}
* --- dummy loads (F9). Real loads in lock (ACQ low, EN3 high), from spice/cp1.sp, cp2.sp, cp3.sp
* (ports as in spice/alpcap.sp) and spice/wdet.sp:
*   UP   cp1 NPD p8s; cp1, cp2 NAND inputs (p4 + p2, n4 + n2); wdet input (n1 p1)   UP3  cp3 NNU n8s
*   UPB  cp1 NPU p8s; cp1, cp2 NOR inputs (p4 + p2, n4 + n2)                        UP3B cp3 NND n8s
*   DN   cp1 NNU n8s; cp1, cp2 NAND inputs (p4 + p2, n4 + n2); wdet input (n1 p1)   DN3  cp3 NPD p8s
*   DNB  cp1 NND n8s; cp1, cp2 NOR inputs (p4 + p2, n4 + n2)                        DN3B cp3 NPU p8s
* (p8s: 8 fins of pmos_slvt, l = 20n; gate inputs lvt.) Each output carries its partner's load as
* stand-ins, so both see the same fins of the same types in the same bias:
*  - a switch's stand-in is the same device with source and drain on vmd (about VDD/2, where VC,
*    VZ and the steered nodes sit): 21 to 24 aF a fin there, against 39 to 61 aF with the channel
*    at a rail (benches/sizing/pfd_gatecap.sp);
*  - a NAND or NOR input's stand-in is its device type with source and drain where the real one's
*    sit while ACQ is low: NAND p and NOR p at VDD (output held high, stack top at VDD), NOR n at
*    VSS (output held low), NAND n at VDD (drain on the high output, source on the top of an off
*    stack); wdet's input inverter as n on VSS and p on VDD;
*  - devices of one type in one bias are merged into one instance (nfin adds): every instance is
*    paid in every whole-deck run.
* The stand-ins are not exact copies (a real switch's source and drain move as it switches, a
* real gate's output moves a little): the last fins are trimmed on benches/sizing/pfd_skew.sp and
* checked on benches/pfd.sp at tt, ss and ff (doc/failures/pfd-pair-skew-real-loads.md).
Nd_up_s   vmd UP   vmd VSS nmos_slvt l=20n nfin=8  $ UP: stands for cp3 NNU
Nd_up3_s  vmd UP3  vmd VDD pmos_slvt l=20n nfin=8  $ UP3: stands for cp1 NPD
Nd_up3_p  VDD UP3  VDD VDD pmos_lvt  l=20n nfin=7  $ UP3: NAND inputs' p (4 + 2) and wdet's p (1)
Nd_up3_n  VDD UP3  VDD VSS nmos_lvt  l=20n nfin=6  $ UP3: NAND inputs' n (4 + 2)
Nd_up3_w  VSS UP3  VSS VSS nmos_lvt  l=20n nfin=1  $ UP3: wdet's n
Nd_upb_s  vmd UPB  vmd VSS nmos_slvt l=20n nfin=8  $ UPB: stands for cp3 NND
Nd_up3b_s vmd UP3B vmd VDD pmos_slvt l=20n nfin=8  $ UP3B: stands for cp1 NPU
Nd_up3b_p VDD UP3B VDD VDD pmos_lvt  l=20n nfin=6  $ UP3B: NOR inputs' p
Nd_up3b_n VSS UP3B VSS VSS nmos_lvt  l=20n nfin=6  $ UP3B: NOR inputs' n
Nd_dn_s   vmd DN   vmd VDD pmos_slvt l=20n nfin=8  $ DN: stands for cp3 NPD
Nd_dn3_s  vmd DN3  vmd VSS nmos_slvt l=20n nfin=8  $ DN3: stands for cp1 NNU
Nd_dn3_p  VDD DN3  VDD VDD pmos_lvt  l=20n nfin=7  $ DN3: NAND inputs' p and wdet's p
Nd_dn3_n  VDD DN3  VDD VSS nmos_lvt  l=20n nfin=6  $ DN3: NAND inputs' n
Nd_dn3_w  VSS DN3  VSS VSS nmos_lvt  l=20n nfin=1  $ DN3: wdet's n
Nd_dnb_s  vmd DNB  vmd VDD pmos_slvt l=20n nfin=8  $ DNB: stands for cp3 NPU
Nd_dn3b_s vmd DN3B vmd VSS nmos_slvt l=20n nfin=8  $ DN3B: stands for cp1 NND
Nd_dn3b_p VDD DN3B VDD VDD pmos_lvt  l=20n nfin=6  $ DN3B: NOR inputs' p
Nd_dn3b_n VSS DN3B VSS VSS nmos_lvt  l=20n nfin=6  $ DN3B: NOR inputs' n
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
Cw_fub fub VSS {cwire}
Cw_fdb fdb VSS {cwire}
Cw_en3b en3b VSS {cwire}
Cw_vmd vmd VSS {cwire}
Cw_UP UP VSS {cwire}
Cw_UPB UPB VSS {cwire}
Cw_DN DN VSS {cwire}
Cw_DNB DNB VSS {cwire}
Cw_UP3 UP3 VSS {cwire}
Cw_UP3B UP3B VSS {cwire}
Cw_DN3 DN3 VSS {cwire}
Cw_DN3B DN3B VSS {cwire}
.ends pfd

* Reset flip-flop (D = 1). Stage 1: A is precharged through Np1, Np2 while CK and RST are low, and
* discharged by RST. Stage 2: QB falls when CK rises with A high (pulse on); A low pulls QB high
* (pulse off). lvt throughout the loop for speed (t_rst at ss); the keepers hold the two nodes that
* would otherwise float at 125 C (doc/failures/pfd-floating-qb.md):
*  - QB: Q = not QB drives a weak inverter back onto QB. Its pull-down is in series with a device
*    on A, so the reset's pull-up (Np3) never fights it; its pull-up only slows the pulse's start,
*    equally on both sides.
*  - A: a weak half latch (inverter A -> ab, devices back onto A) holds A low after the reset while
*    CK is still high (up to 2 ns) and high during a long pulse; the precharge and the reset devices
*    are 2 to 3 fins of lvt against 1 fin of 2L rvt.
* 13 devices (Q's inverter is in the parent).
.subckt pfd_ff CK RST QB Q VDD VSS
Np1 a1 RST VDD VDD pmos_lvt l=20n nfin=2   $ precharge path, series with Np2; 2 ns to work in
Np2 A CK a1 VDD pmos_lvt l=20n nfin=2
Nn1 A RST VSS VSS nmos_lvt l=20n nfin=3    $ reset discharges A (the loop's second step): A carries ~14 fins of gate
Np3 QB A VDD VDD pmos_lvt l=20n nfin=6     $ reset pulls QB high (the loop's third step): QB carries ~24 fins (two AOI21 inputs, NOR, Q)
Nn2 QB CK b1 VSS nmos_lvt l=20n nfin=6     $ clock edge pulls QB low (the pulse's start): a stack of two, 6 fins, as fast as Np3
Nn3 b1 A VSS VSS nmos_lvt l=20n nfin=6
Nkp QB Q VDD VDD pmos_rvt l=40n nfin=1     $ QB keeper, weak: 1 fin 2L rvt
Nkn QB Q kn VSS nmos_rvt l=40n nfin=1
Nka kn A VSS VSS nmos_rvt l=40n nfin=1     $ releases QB's keeper pull-down as soon as A falls
Nabn ab A VSS VSS nmos_rvt l=40n nfin=1    $ A's half latch: its inverter
Nabp ab A VDD VDD pmos_rvt l=40n nfin=1
Nakn A ab VSS VSS nmos_rvt l=40n nfin=1    $ holds A low (after reset, CK high)
Nakp A ab VDD VDD pmos_rvt l=40n nfin=1    $ holds A high (long pulse, CK high)
Cw_a1 a1 VSS {cwire}
Cw_A A VSS {cwire}
Cw_b1 b1 VSS {cwire}
Cw_kn kn VSS {cwire}
Cw_ab ab VSS {cwire}
.ends pfd_ff

* Output pair: AOI21 h = not(QB and FB or EB) = (Q or F) and E, one stage from the flip-flop's QB;
* OUT = h through two inverters (x = not h, then the final one); OUTB = not h through an always-on
* pass gate (y = h) and the final one. The pass gate stands for x's inverter, so OUT and OUTB each
* leave h through one stage and one final inverter and cross together (skew_up_upb_ps of
* benches/pfd.sp). Every output carries about 30 fins of gate (its pump's 8-fin slvt switch, the
* large leg's NAND or NOR inputs of cp1 and cp2, 12 fins, and the stand-ins for its partner's) plus
* wire; the final inverters are 10 fins (fanout about 1.5), so that edges stay at a few ps and what
* is left of the stand-ins' mismatch is a small part of a small delay (at 5 fins the same dummies
* left 0.17 ps against 0.11 at tt: doc/failures/pfd-pair-skew-real-loads.md). 14 devices.
.subckt pfd_pair QB FB EB OUT OUTB VDD VSS
Nhn1 hh QB hm VSS nmos_lvt l=20n nfin=6     $ AOI21 signal pull-down, series with FB's: 6 fins into x's and y's 20 fins
Nhn2 hm FB VSS VSS nmos_lvt l=20n nfin=6
Nhn3 hh EB VSS VSS nmos_lvt l=20n nfin=1    $ EB high (enable off) holds h low; static, 1 fin
Nhp1 hh QB hs VDD pmos_lvt l=20n nfin=6     $ signal pull-up, series with EB's
Nhp2 hs EB VDD VDD pmos_lvt l=20n nfin=6
Nhp3 hh FB hs VDD pmos_lvt l=20n nfin=1     $ FB low (force) pulls h high; static, 1 fin
Nxn x hh VSS VSS nmos_lvt l=20n nfin=5      $ x = not h: drives one final inverter (20 fins), fanout 2
Nxp x hh VDD VDD pmos_lvt l=20n nfin=5
Ntn y VDD hh VSS nmos_lvt l=20n nfin=5      $ pass gate y = h: as x's inverter in delay (skew_up_upb_ps)
Ntp y VSS hh VDD pmos_lvt l=20n nfin=5
Non OUT x VSS VSS nmos_lvt l=20n nfin=10    $ final inverters: ~30 fins of gate plus wire, fanout 1.5
Nop OUT x VDD VDD pmos_lvt l=20n nfin=10
Nbn OUTB y VSS VSS nmos_lvt l=20n nfin=10
Nbp OUTB y VDD VDD pmos_lvt l=20n nfin=10
Cw_hh hh VSS {cwire}
Cw_hm hm VSS {cwire}
Cw_hs hs VSS {cwire}
Cw_x x VSS {cwire}
Cw_y y VSS {cwire}
.ends pfd_pair
