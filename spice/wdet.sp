* wdet: window detector of ALPCAP (architecture, section "Blocks").
*
* The PFD's two pulses both end at its reset, so P = UP or DN lasts t_rst + |phase error| every
* reference cycle, in lock too. P runs down a delay line of inverters on drawn capacitors; the taps
* are inverted (low = the pulse has got there): narrow after one stage, wide after three. At each
* tap a latch that is transparent while P is high follows the tap and closes when P falls: it holds
* "the pulse had reached the tap before P fell", i.e. "P outlasted the tap": the net pulse lay
* outside that window. The latch follows the (still high) tap again at the start of every pulse,
* so it clears itself each cycle.
* EARLY comes from a NAND mutex on UP and DN (whichever rises first wins), held in a set-reset latch.
* A short pulse made on REF's falling edge (REF, REF inverted and delayed, NOR) opens one output
* latch per result: WIN_N, WIN_W and EARLY change only there and hold for a period, so the logic
* reads them on REF's rising edge. The window and EARLY latches hold from the end of one pulse to
* the start of the next, so they are steady when REF falls (integer class: pulses sit near REF's
* rising edge).
* Tap delays (drawn capacitors on minimum inverters, subcircuit parameters cn cw1 cw2) put the
* window edges at about 20 ps and 100 ps of net pulse at tt (win_n_ps, win_w_ps of
* benches/wdet_tt.sp; doc/failures/wdet-single-stage-tap.md). A pulse shorter than a tap never
* gets there: that reads as inside, which is the right answer.
* Window class: this first cut implements the integer class only (W1 W0 = 00). W0 and W1 are
* accepted and not yet used: the fractional class (narrow ~500 ps, wide ~1.6 ns) is left for later.
* Inputs UP and DN each see one NOR input and one mutex input (1-fin devices): small beside the pumps.
* (The NOR stack is no longer mirrored: it only makes P, and P does not set EARLY.)
* Every latch is static (clocked feedback or cross-coupled gates): the operating point has no
* floating node.
* Devices: 76 BSIM-CMG (OR 6, delay line 6, window latches 2 x 8, mutex 8 and its latch 8,
* REF pulse 8, output latches 3 x 8).
.subckt wdet UP DN REF W0 W1 WIN_N WIN_W EARLY VDD VSS cn=3.1f cw1=2.4f cw2=2.4f cpl=2f
* --- P = UP or DN (NOR then inverter; 1-fin inputs keep the load on UP and DN small)
Nor1n pb UP VSS VSS nmos_lvt l=20n nfin=1
Nor2n pb DN VSS VSS nmos_lvt l=20n nfin=1
Nor1p orm UP VDD VDD pmos_lvt l=20n nfin=1
Nor2p pb DN orm VDD pmos_lvt l=20n nfin=1
Npn p pb VSS VSS nmos_lvt l=20n nfin=2       $ drives the line and the window latches' pass gates and feedback (8 fins of gate)
Npp p pb VDD VDD pmos_lvt l=20n nfin=2
* --- delay line: minimum inverters, each loaded by a drawn capacitor; taps are inverted (low = the
* pulse has got there): the narrow tap after one stage, the wide one after three
Nl1n tn p VSS VSS nmos_lvt l=20n nfin=1       $ narrow tap (inverted)
Nl1p tn p VDD VDD pmos_lvt l=20n nfin=1
Cl1 tn VSS {cn*cscale}                   $ cn sets the narrow edge (~13 ps per fF at tt)
Nl2n l2 tn VSS VSS nmos_lvt l=20n nfin=1
Nl2p l2 tn VDD VDD pmos_lvt l=20n nfin=1
Cl2 l2 VSS {cw1*cscale}                  $ cw1, cw2 set the wide edge after the narrow one
Nl3n tw l2 VSS VSS nmos_lvt l=20n nfin=1      $ wide tap (inverted)
Nl3p tw l2 VDD VDD pmos_lvt l=20n nfin=1
Cl3 tw VSS {cw2*cscale}
* --- window latches (OUT high = outside: the inverted tap had fallen before P fell)
xln tn p pb outn VDD VSS wdet_win
xlw tw p pb outw VDD VSS wdet_win
* --- EARLY: NAND mutex on UP, DN (ea low: UP came first; eb low: DN came first), then a latch
Nm1n ea UP m1 VSS nmos_lvt l=20n nfin=1
Nm1m m1 eb VSS VSS nmos_lvt l=20n nfin=1
Nm1p ea UP VDD VDD pmos_lvt l=20n nfin=1
Nm1q ea eb VDD VDD pmos_lvt l=20n nfin=1
Nm2n eb DN m2 VSS nmos_lvt l=20n nfin=1       $ mirror of the first gate: no built-in offset
Nm2m m2 ea VSS VSS nmos_lvt l=20n nfin=1
Nm2p eb DN VDD VDD pmos_lvt l=20n nfin=1
Nm2q eb ea VDD VDD pmos_lvt l=20n nfin=1
xle ea eb ear earb VDD VSS wdet_sr
* --- REF's falling edge makes pls (high 34 ps at tt): pls = nor(REF, rd), rd = REF inverted, delayed
Nd1n rd REF VSS VSS nmos_lvt l=20n nfin=1     $ minimum inverter on a drawn capacitor: the pulse width
Nd1p rd REF VDD VDD pmos_lvt l=20n nfin=1
Cpl rd VSS {cpl*cscale}
Npln pls REF VSS VSS nmos_lvt l=20n nfin=1    $ NOR2; pls drives 3 pass gates, 3 clocked stages, one inverter
Npl2 pls rd VSS VSS nmos_lvt l=20n nfin=1
Nplp plm REF VDD VDD pmos_lvt l=20n nfin=3    $ series p, 3 fins: a clean edge into ~8 fins of gate
Nplq pls rd plm VDD pmos_lvt l=20n nfin=3
Nplbn plsb pls VSS VSS nmos_lvt l=20n nfin=2  $ complement for the pass gates' p devices
Nplbp plsb pls VDD VDD pmos_lvt l=20n nfin=2
* --- output latches, open while pls is high (just after REF falls)
xrn outn pls plsb WIN_N VDD VSS wdet_out
xrw outw pls plsb WIN_W VDD VSS wdet_out
xre earb pls plsb EARLY VDD VSS wdet_out
* --- wire load on every local net and output (earb's is Cw_QB inside wdet_sr)
Cw_pb pb VSS {cwire}
Cw_orm orm VSS {cwire}
Cw_p p VSS {cwire}
Cw_tn tn VSS {cwire}
Cw_l2 l2 VSS {cwire}
Cw_tw tw VSS {cwire}
Cw_outn outn VSS {cwire}
Cw_outw outw VSS {cwire}
Cw_ea ea VSS {cwire}
Cw_eb eb VSS {cwire}
Cw_m1 m1 VSS {cwire}
Cw_m2 m2 VSS {cwire}
Cw_ear ear VSS {cwire}
Cw_rd rd VSS {cwire}
Cw_pls pls VSS {cwire}
Cw_plm plm VSS {cwire}
Cw_plsb plsb VSS {cwire}
Cw_WIN_N WIN_N VSS {cwire}
Cw_WIN_W WIN_W VSS {cwire}
Cw_EARLY EARLY VSS {cwire}
.ends wdet

* Window latch: a pass gate x = D (the inverted tap) while P is high, OUT = not x, and a clocked
* feedback inverter OUT -> x while P is low (off while the pass gate is on: no ratio to hold, see
* doc/failures/wdet-register-keeper.md). OUT = not D at P's fall = "the pulse had reached the tap".
* Minimum devices. 8 devices.
.subckt wdet_win D P PB OUT VDD VSS
Ntn x P D VSS nmos_lvt l=20n nfin=1           $ pass gate, on while P high
Ntp x PB D VDD pmos_lvt l=20n nfin=1
Non OUT x VSS VSS nmos_lvt l=20n nfin=1       $ drives its own feedback and one output pass gate
Nop OUT x VDD VDD pmos_lvt l=20n nfin=1
Nfp fp OUT VDD VDD pmos_lvt l=20n nfin=1      $ feedback, on while P low
Nfq x P fp VDD pmos_lvt l=20n nfin=1
Nfn x PB fn VSS nmos_lvt l=20n nfin=1
Nfm fn OUT VSS VSS nmos_lvt l=20n nfin=1
Cw_x x VSS {cwire}
Cw_fp fp VSS {cwire}
Cw_fn fn VSS {cwire}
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
* low (off while the pass gate is on). Q = not D. Minimum devices but the output inverter
* (2 fins: the logic's input gate plus wire). 8 devices.
.subckt wdet_out D PLS PLSB Q VDD VSS
Ntn y PLS D VSS nmos_lvt l=20n nfin=1         $ pass gate, open for pls (34 ps at tt)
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
