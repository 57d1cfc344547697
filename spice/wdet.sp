* wdet: window detector of ALPCAP (architecture, section "Blocks").
*
* What it judges: the net pulse X = UP xor DN, which lasts |phase error| whatever t_rst is (F5: the
* first cut timed UP or DN, which lasts t_rst even at zero error, so its window shut at ff).
* X = (UP or DN) and not (UP and DN) is made as nor(nor(u, d), and(u, d)): it rises with the first
* of the two edges and falls with the second; both end together at the PFD's reset, so X carries
* no pulse there (its fall skew only, about a picosecond).
* The windows: each is a ramp started by X. Node c waits at VDD; while X is high an n device pulls
* it down through a resistor off an n-device capacitor, and one inverter squares its crossing (D,
* high = the window has run out while X is still high); when X falls a p device fills c again at
* once, so each cycle starts from the rail. A resistor on a device capacitor spreads less over the
* corners than a drawn capacitor (x cscale) or an inverter chain: the device's capacitance falls
* where the devices are slow (benches/sizing/wdet_ramp.sp, rising ramps: delay ss/ff 1.15 to 1.5
* with a device capacitor, against 2.2 for a drawn one and 1.6 for an inverter chain; the falling
* ramp here is its mirror, and benches/wdet.sp prints the windows it gives at each corner).
* Four ramps, one a window and class: integer narrow and wide (W1 W0 = 00), fractional narrow and
* wide (W1 W0 = 01); W1 is reserved (not used; tie it low). W0 enables one class's ramps and holds
* the other's at VDD. X and D together set a window latch (set-reset, NAND): high = "outside", the
* net pulse outlasted the window.
* Window sizes (ramp resistors, parameters rin riw rfn rfw), benches/wdet.sp at ff / tt / ss:
* integer narrow 15.0 / 19.0 / 21.0 to 25.1 ps (UP-first to DN-first), wide between 160 and 190 ps
* at all three (at least 5 x narrow); fractional narrow between 500 and 575 ps (over the MASH's
* excursion of about two oscillator periods, 0.4 to 0.8 ns) and wide between 1600 and 1750 ps
* (about 1.6 ns, well inside the 4 ns period, review C2).
* EARLY: a NAND mutex on u and d (whichever rises first wins) held in a set-reset latch; UP first
* (REF's edge before DIV's) = EARLY high. The mutex and its latch are the same circuit on both
* sides, their outputs equally loaded, and u and d see equal loads (each stacked gate is two half
* stacks in swapped order), so EARLY's offset is the PFD's UP-DN mismatch and little else
* (early_offset_ps of benches/wdet.sp).
* Sampling (doc/conventions.md): on REF's fall a short pulse pls opens three output latches, which
* then hold WIN_N, WIN_W and EARLY for a period, so the logic reads them on REF's rise; after pls a
* second pulse clr empties the window latches for the next cycle (a latch still being set by a
* pulse that straddles clr is set again as clr ends: set wins).
* Inputs: UP and DN each see one minimum inverter (n1 p1): the PFD puts a copy of it on UP3 and
* DN3, so that pump 1's and pump 3's pulses see the same load.
* Every latch is static: cross-coupled gates or clocked feedback.
* Devices: 149 BSIM-CMG and 4 resistors (inputs 8, X 20, W0 inverter 2, mutex 8 and its latch 8
* with 3 for equal loads, REF pulses 18, ramps 4 x 6, set gates 4 x 4, window latches 2 x 10,
* output latches 3 x 8).
.subckt wdet UP DN REF W0 W1 WIN_N WIN_W EARLY VDD VSS rin=2k riw=60k rfn=240k rfw=760k
* --- inputs: one minimum inverter on each (the PFD's dummy copies it), then a second one
Nibun upb UP VSS VSS nmos_lvt l=20n nfin=1     $ input load on UP: 2 fins, copied on UP3 in the PFD
Nibup upb UP VDD VDD pmos_lvt l=20n nfin=1
Nibdn dnb DN VSS VSS nmos_lvt l=20n nfin=1     $ the same on DN
Nibdp dnb DN VDD VDD pmos_lvt l=20n nfin=1
Niun u upb VSS VSS nmos_lvt l=20n nfin=2       $ u drives the mutex and the X gates (~14 fins): slow but equal on both sides
Niup u upb VDD VDD pmos_lvt l=20n nfin=2
Nidn d dnb VSS VSS nmos_lvt l=20n nfin=2       $ the same for d
Nidp d dnb VDD VDD pmos_lvt l=20n nfin=2
* --- X = nor(o, an), o = nor(u, d), an = and(u, d). Each stacked gate is two half stacks in
* parallel with u and d in swapped places, so that u and d see the same load and the same timing
* (with one stack order the mutex read EARLY 2.5 ps off)
Non1 o u VSS VSS nmos_lvt l=20n nfin=2          $ o = nor(u, d): parallel n, 2 fins into X's gates
Non2 o d VSS VSS nmos_lvt l=20n nfin=2
Nop1 om1 u VDD VDD pmos_lvt l=20n nfin=2        $ series p, two half stacks (u over d, d over u)
Nop2 o d om1 VDD pmos_lvt l=20n nfin=2
Nop3 om2 d VDD VDD pmos_lvt l=20n nfin=2
Nop4 o u om2 VDD pmos_lvt l=20n nfin=2
Nan1 a u am1 VSS nmos_lvt l=20n nfin=2          $ a = nand(u, d): series n, two half stacks
Nan2 am1 d VSS VSS nmos_lvt l=20n nfin=2
Nan3 a d am2 VSS nmos_lvt l=20n nfin=2
Nan4 am2 u VSS VSS nmos_lvt l=20n nfin=2
Nap1 a u VDD VDD pmos_lvt l=20n nfin=2
Nap2 a d VDD VDD pmos_lvt l=20n nfin=2
Nain an a VSS VSS nmos_lvt l=20n nfin=2         $ an = not a
Naip an a VDD VDD pmos_lvt l=20n nfin=2
Nxn1 X o VSS VSS nmos_lvt l=20n nfin=3          $ X = nor(o, an): drives the four ramps and set gates (~16 fins)
Nxn2 X an VSS VSS nmos_lvt l=20n nfin=3
Nxp1 xm o VDD VDD pmos_lvt l=20n nfin=6
Nxp2 X an xm VDD pmos_lvt l=20n nfin=6
* --- ramps (integer narrow, integer wide, fractional narrow, fractional wide); the class's enable
* holds the other class's ramps precharged
xrin X w0b din VDD VSS wdet_ramp rv={rin} nc=1 nsw=4 nd=2
xriw X w0b diw VDD VSS wdet_ramp rv={riw} nc=40 nsw=2
xrfn X W0  dfn VDD VSS wdet_ramp rv={rfn} nc=40
xrfw X W0  dfw VDD VSS wdet_ramp rv={rfw} nc=40
* --- class: W0 low = integer, high = fractional (W1 reserved)
Nwbn w0b W0 VSS VSS nmos_lvt l=20n nfin=1
Nwbp w0b W0 VDD VDD pmos_lvt l=20n nfin=1
* --- set gates: low while X is high and the ramp has run out
xsin X din sin VDD VSS wdet_nand2
xsfn X dfn sfn VDD VSS wdet_nand2
xsiw X diw siw VDD VSS wdet_nand2
xsfw X dfw sfw VDD VSS wdet_nand2
* --- window latches: outn (outw) high = outside, set by either set gate, emptied by clrb
xln sin sfn clrb outn VDD VSS wdet_win
xlw siw sfw clrb outw VDD VSS wdet_win
* --- EARLY: NAND mutex on u, d (ea low: UP came first; eb low: DN came first), 2 fins so that it
* resolves within the later pulse, then a latch
Nm1n ea u m1 VSS nmos_lvt l=20n nfin=2
Nm1m m1 eb VSS VSS nmos_lvt l=20n nfin=2
Nm1p ea u VDD VDD pmos_lvt l=20n nfin=2
Nm1q ea eb VDD VDD pmos_lvt l=20n nfin=2
Nm2n eb d m2 VSS nmos_lvt l=20n nfin=2          $ mirror of the first gate: no built-in offset
Nm2m m2 ea VSS VSS nmos_lvt l=20n nfin=2
Nm2p eb d VDD VDD pmos_lvt l=20n nfin=2
Nm2q eb ea VDD VDD pmos_lvt l=20n nfin=2
xle ea eb ear earb VDD VSS wdet_sr
Ndq1 eq pls ear VSS nmos_lvt l=20n nfin=1      $ ear carries a copy of earb's output-latch pass gate: a capture
Ndq2 eq plsb ear VDD pmos_lvt l=20n nfin=1     $ near zero error resolves by the mutex, not by unequal loads
Ndq3 VSS eq VSS VSS nmos_lvt l=20n nfin=2      $ and the copy's far side carries what the latch's y carries
* --- REF's fall: r1, r2, r3 = REF inverted, delayed (three minimum inverters, r1 and r2 on drawn
* capacitors). pls = nor(REF, r1): high from REF's fall until r1 rises; clr = nor(r2, r3): high
* from r2's fall until r3 rises, after pls has closed the output latches. With 1.5, 1 and 1 fF, clr
* reached only 0.39 V (clrb) at ff and the window latches stopped clearing (doc/failures/
* wdet-short-clear-ff.md): 3, 2, 3 fF.
Nr1n r1 REF VSS VSS nmos_lvt l=20n nfin=1        $ minimum inverter on a drawn capacitor: pls's width
Nr1p r1 REF VDD VDD pmos_lvt l=20n nfin=1
Cr1 r1 VSS {3f*cscale}
Nr2n r2 r1 VSS VSS nmos_lvt l=20n nfin=1         $ the gap between pls's end and clr's start
Nr2p r2 r1 VDD VDD pmos_lvt l=20n nfin=1
Cr2 r2 VSS {2f*cscale}
Nr3n r3 r2 VSS VSS nmos_lvt l=20n nfin=1         $ clr's width
Nr3p r3 r2 VDD VDD pmos_lvt l=20n nfin=1
Cr3 r3 VSS {3f*cscale}
Npln pls REF VSS VSS nmos_lvt l=20n nfin=1      $ NOR2; pls drives 3 pass gates, 3 clocked stages, one inverter
Npl2 pls r1 VSS VSS nmos_lvt l=20n nfin=1
Nplp plm REF VDD VDD pmos_lvt l=20n nfin=3      $ series p, 3 fins: a clean edge into ~8 fins of gate
Nplq pls r1 plm VDD pmos_lvt l=20n nfin=3
Nplbn plsb pls VSS VSS nmos_lvt l=20n nfin=2    $ complement for the pass gates' p devices
Nplbp plsb pls VDD VDD pmos_lvt l=20n nfin=2
Ncln clr r2 VSS VSS nmos_lvt l=20n nfin=1       $ NOR2 for clr; drives one inverter
Ncl2 clr r3 VSS VSS nmos_lvt l=20n nfin=1
Nclp clm r2 VDD VDD pmos_lvt l=20n nfin=2
Nclq clr r3 clm VDD pmos_lvt l=20n nfin=2
Nclbn clrb clr VSS VSS nmos_lvt l=20n nfin=2    $ clrb drives the two window latches' clear inputs
Nclbp clrb clr VDD VDD pmos_lvt l=20n nfin=2
* --- output latches, open while pls is high (just after REF falls): Q = not D
xrn outn pls plsb WIN_N VDD VSS wdet_out
xrw outw pls plsb WIN_W VDD VSS wdet_out
xre earb pls plsb EARLY VDD VSS wdet_out
* --- wire load on every local net and output (earb's is Cw_QB inside wdet_sr)
Cw_upb upb VSS {cwire}
Cw_dnb dnb VSS {cwire}
Cw_u u VSS {cwire}
Cw_d d VSS {cwire}
Cw_o o VSS {cwire}
Cw_om1 om1 VSS {cwire}
Cw_om2 om2 VSS {cwire}
Cw_a a VSS {cwire}
Cw_am1 am1 VSS {cwire}
Cw_am2 am2 VSS {cwire}
Cw_an an VSS {cwire}
Cw_X X VSS {cwire}
Cw_xm xm VSS {cwire}
Cw_din din VSS {cwire}
Cw_diw diw VSS {cwire}
Cw_dfn dfn VSS {cwire}
Cw_dfw dfw VSS {cwire}
Cw_w0b w0b VSS {cwire}
Cw_sin sin VSS {cwire}
Cw_sfn sfn VSS {cwire}
Cw_siw siw VSS {cwire}
Cw_sfw sfw VSS {cwire}
Cw_outn outn VSS {cwire}
Cw_outw outw VSS {cwire}
Cw_ea ea VSS {cwire}
Cw_eb eb VSS {cwire}
Cw_m1 m1 VSS {cwire}
Cw_m2 m2 VSS {cwire}
Cw_ear ear VSS {cwire}
Cw_eq eq VSS {cwire}
Cw_r1 r1 VSS {cwire}
Cw_r2 r2 VSS {cwire}
Cw_r3 r3 VSS {cwire}
Cw_pls pls VSS {cwire}
Cw_plm plm VSS {cwire}
Cw_plsb plsb VSS {cwire}
Cw_clr clr VSS {cwire}
Cw_clm clm VSS {cwire}
Cw_clrb clrb VSS {cwire}
Cw_WIN_N WIN_N VSS {cwire}
Cw_WIN_W WIN_W VSS {cwire}
Cw_EARLY EARLY VSS {cwire}
.ends wdet

* Ramp: node c is held at VDD while X is low; while X is high (and EN, the class) an n device pulls it
* down through R (x rscale) off an n-device capacitor (nc fins, gate on c, source and drain on VSS:
* inverted over the whole ramp, about 50 aF a fin; benches/sizing/pfd_gatecap.sp); when X falls the
* p device fills c again at once. One minimum inverter squares the crossing: D high = c has fallen
* past its threshold. R sets the window; the rest (X's own delay, the inverter, the set gate and
* the latch) is the fixed part. 6 devices, 1 resistor.
.subckt wdet_ramp X EN D VDD VSS rv=10k nc=20 nsw=1 nd=1
Nrp c X VDD VDD pmos_lvt l=20n nfin=1       $ fills c while X is low (before the next pulse)
Rr c c1 {rv*rscale}
Nrn c1 X c2 VSS nmos_lvt l=20n nfin={nsw}   $ starts the ramp as X rises, in series with R (nsw fins: small against R)
Nre c2 EN VSS VSS nmos_lvt l=20n nfin={nsw}   $ class enable, in series
Ncap VSS c VSS VSS nmos_lvt l=20n nfin={nc}   $ the ramp's capacitor
Ntn D c VSS VSS nmos_lvt l=20n nfin={nd}   $ threshold inverter: D drives one set-gate input (nd fins)
Ntp D c VDD VDD pmos_lvt l=20n nfin={nd}
Cw_c c VSS {cwire}
Cw_c1 c1 VSS {cwire}
Cw_c2 c2 VSS {cwire}
.ends wdet_ramp

* NAND2 (a set gate: X and D). 4 devices.
.subckt wdet_nand2 A B Y VDD VSS
Nn1 Y A n1 VSS nmos_lvt l=20n nfin=3        $ series n, 3 fins: sets the latch within a few ps
Nn2 n1 B VSS VSS nmos_lvt l=20n nfin=3
Np1 Y A VDD VDD pmos_lvt l=20n nfin=1
Np2 Y B VDD VDD pmos_lvt l=20n nfin=1
Cw_n1 n1 VSS {cwire}
.ends wdet_nand2

* Window latch: Q = nand(S1B, S2B, QB), QB = nand(Q, CLRB). A low set input raises Q (outside) and
* holds it; CLRB low empties it unless a set input is still low (set wins). Minimum devices: Q drives
* its partner and one output latch. 10 devices.
.subckt wdet_win S1B S2B CLRB Q VDD VSS
Nqn1 Q S1B q1 VSS nmos_lvt l=20n nfin=2     $ NAND3, series n 2 fins
Nqn2 q1 S2B q2 VSS nmos_lvt l=20n nfin=2
Nqn3 q2 QB VSS VSS nmos_lvt l=20n nfin=2
Nqp1 Q S1B VDD VDD pmos_lvt l=20n nfin=1
Nqp2 Q S2B VDD VDD pmos_lvt l=20n nfin=1
Nqp3 Q QB VDD VDD pmos_lvt l=20n nfin=1
Nbn1 QB Q b1 VSS nmos_lvt l=20n nfin=1      $ NAND2
Nbn2 b1 CLRB VSS VSS nmos_lvt l=20n nfin=1
Nbp1 QB Q VDD VDD pmos_lvt l=20n nfin=1
Nbp2 QB CLRB VDD VDD pmos_lvt l=20n nfin=1
Cw_q1 q1 VSS {cwire}
Cw_q2 q2 VSS {cwire}
Cw_QB QB VSS {cwire}
Cw_b1 b1 VSS {cwire}
.ends wdet_win

* Set-reset latch of two NAND2: SN low sets Q, RN low clears it; both high hold. Minimum devices
* (static hold; QB drives one pass gate). 8 devices.
.subckt wdet_sr SN RN Q QB VDD VSS
Nan Q SN am VSS nmos_lvt l=20n nfin=1
Nam am QB VSS VSS nmos_lvt l=20n nfin=1
Nap Q SN VDD VDD pmos_lvt l=20n nfin=1
Naq Q QB VDD VDD pmos_lvt l=20n nfin=1
Nbn QB RN bm VSS nmos_lvt l=20n nfin=1
Nbm bm Q VSS VSS nmos_lvt l=20n nfin=1
Nbp QB RN VDD VDD pmos_lvt l=20n nfin=1
Nbq QB Q VDD VDD pmos_lvt l=20n nfin=1
Cw_am am VSS {cwire}
Cw_QB QB VSS {cwire}
Cw_bm bm VSS {cwire}
.ends wdet_sr

* Output latch: pass gate y = D while PLS is high, Q = not y, clocked feedback Q -> y while PLS is
* low (off while the pass gate is on: no ratio to hold, doc/failures/wdet-register-keeper.md).
* Minimum devices but the output inverter (2 fins: the logic's input gate plus wire). 8 devices.
.subckt wdet_out D PLS PLSB Q VDD VSS
Ntn y PLS D VSS nmos_lvt l=20n nfin=1         $ pass gate, open for pls
Ntp y PLSB D VDD pmos_lvt l=20n nfin=1
Non Q y VSS VSS nmos_lvt l=20n nfin=2
Nop Q y VDD VDD pmos_lvt l=20n nfin=2
Nfp fp Q VDD VDD pmos_lvt l=20n nfin=1        $ feedback, on while PLS low
Nfq y PLS fp VDD pmos_lvt l=20n nfin=1
Nfn y PLSB fn VSS nmos_lvt l=20n nfin=1
Nfm fn Q VSS VSS nmos_lvt l=20n nfin=1
Cw_y y VSS {cwire}
Cw_fp fp VSS {cwire}
Cw_fn fn VSS {cwire}
.ends wdet_out
