* wdet: window detector of ALPCAP (architecture, section "Blocks").
*
* The PFD's two pulses both end at its reset, so P = UP or DN lasts t_rst + |phase error| every
* reference cycle, in lock too. P runs down a delay line; at each tap (narrow, wide) a set-reset
* latch is reset while P is high and the tap is still low, and set if P is still high when the tap
* rises: the latch holds "P outlasted the tap", i.e. the net pulse lay outside that window. Each
* latch clears itself at the start of every pulse, so no clock is needed until the output register.
* EARLY comes from a NAND mutex on UP and DN (whichever rises first wins), held in a set-reset latch.
* A master-slave register clocked by REF (through its own buffer) takes the three results on
* REF's falling edge: WIN_N, WIN_W and EARLY change only there and hold for a period, so the
* logic reads them on REF's rising edge.
* Tap delays (drawn capacitors on minimum inverters, subcircuit parameters cn1 cn2 cw1 cw2) put
* the window edges at about 20 ps and 100 ps of net pulse at tt (win_n_ps, win_w_ps of
* benches/wdet_tt.sp; trials in benches/sizing/wdet_taps_*.sp). The line carries a pulse, so a
* pulse shorter than a tap dies in the line: that reads as inside, which is the right answer.
* Window class: this first cut implements the integer class only (W1 W0 = 00). W0 and W1 are
* accepted and not yet used: the fractional class (narrow ~500 ps, wide ~1.6 ns) is left for later.
* Inputs UP and DN see 2 fins of gate each (one NOR input, one mutex input): small beside the pumps.
* Devices: 124 BSIM-CMG (OR 8, delay line 8, window latches 2 x 20, mutex and its latch 16,
* REF buffer 4, output registers 3 x 16).
.subckt wdet UP DN REF W0 W1 WIN_N WIN_W EARLY VDD VSS cn1=0.5f cn2=0.5f cw1=2.8f cw2=2.8f
* --- P = UP or DN (NOR then inverter; 1-fin inputs keep the load on UP and DN small)
Nor1n pb UP VSS VSS nmos_lvt l=20n nfin=1
Nor2n pb DN VSS VSS nmos_lvt l=20n nfin=1
Nor1p orm UP VDD VDD pmos_lvt l=20n nfin=1
Nor2p pb DN orm VDD pmos_lvt l=20n nfin=1
Nor3p orm2 DN VDD VDD pmos_lvt l=20n nfin=1    $ mirrored stack: UP and DN each see one top and
Nor4p pb UP orm2 VDD pmos_lvt l=20n nfin=1      $ one bottom p gate (equal load, no EARLY bias)
Npn p pb VSS VSS nmos_lvt l=20n nfin=2       $ drives the line and four NAND inputs
Npp p pb VDD VDD pmos_lvt l=20n nfin=2
* --- delay line: minimum inverters, each loaded by a drawn capacitor (values from the tap sweep)
Nl1n l1 p VSS VSS nmos_lvt l=20n nfin=1
Nl1p l1 p VDD VDD pmos_lvt l=20n nfin=1
Cl1 l1 VSS {cn1*cscale}
Nl2n tn l1 VSS VSS nmos_lvt l=20n nfin=1      $ narrow tap
Nl2p tn l1 VDD VDD pmos_lvt l=20n nfin=1
Cl2 tn VSS {cn2*cscale}
Nl3n l3 tn VSS VSS nmos_lvt l=20n nfin=1
Nl3p l3 tn VDD VDD pmos_lvt l=20n nfin=1
Cl3 l3 VSS {cw1*cscale}
Nl4n tw l3 VSS VSS nmos_lvt l=20n nfin=1      $ wide tap
Nl4p tw l3 VDD VDD pmos_lvt l=20n nfin=1
Cl4 tw VSS {cw2*cscale}
* --- window latches (OUTB high = inside)
xln p tn inn VDD VSS wdet_win
xlw p tw inw VDD VSS wdet_win
* --- EARLY: NAND mutex on UP, DN (ea low: UP came first; eb low: DN came first), then a latch
Nm1n ea UP m1 VSS nmos_lvt l=20n nfin=1
Nm1m m1 eb VSS VSS nmos_lvt l=20n nfin=1
Nm1p ea UP VDD VDD pmos_lvt l=20n nfin=1
Nm1q ea eb VDD VDD pmos_lvt l=20n nfin=1
Nm2n eb DN m2 VSS nmos_lvt l=20n nfin=1       $ mirror of the first gate: no built-in offset
Nm2m m2 ea VSS VSS nmos_lvt l=20n nfin=1
Nm2p eb DN VDD VDD pmos_lvt l=20n nfin=1
Nm2q eb ea VDD VDD pmos_lvt l=20n nfin=1
xle ea eb ear VDD VSS wdet_sr
* --- REF buffer: REF's slow edges squared; ckb = not REF, ck = REF
Nc1n ckb REF VSS VSS nmos_lvt l=20n nfin=1
Nc1p ckb REF VDD VDD pmos_lvt l=20n nfin=1
Nc2n ck ckb VSS VSS nmos_lvt l=20n nfin=2     $ ck and ckb each drive 6 pass gates
Nc2p ck ckb VDD VDD pmos_lvt l=20n nfin=2
* --- output registers, taken on REF's falling edge
xrn inn ck ckb WIN_N VDD VSS wdet_reg
xrw inw ck ckb WIN_W VDD VSS wdet_reg
xre ear ck ckb EARLY VDD VSS wdet_reg
* --- wire load on every local net and output
Cw_pb pb VSS {cwire}
Cw_orm orm VSS {cwire}
Cw_orm2 orm2 VSS {cwire}
Cw_p p VSS {cwire}
Cw_l1 l1 VSS {cwire}
Cw_tn tn VSS {cwire}
Cw_l3 l3 VSS {cwire}
Cw_tw tw VSS {cwire}
Cw_inn inn VSS {cwire}
Cw_inw inw VSS {cwire}
Cw_ea ea VSS {cwire}
Cw_eb eb VSS {cwire}
Cw_m1 m1 VSS {cwire}
Cw_m2 m2 VSS {cwire}
Cw_ear ear VSS {cwire}
Cw_ckb ckb VSS {cwire}
Cw_ck ck VSS {cwire}
Cw_WIN_N WIN_N VSS {cwire}
Cw_WIN_W WIN_W VSS {cwire}
Cw_EARLY EARLY VSS {cwire}
.ends wdet

* Window latch: db = not(tap); r = nand(P, db) low from P's rise until the tap rises (reset:
* inside); s = nand(P, tap) low while P outlasts the tap (set: outside). IN = inside. 20 devices.
.subckt wdet_win P D IN VDD VSS
Ndbn db D VSS VSS nmos_lvt l=20n nfin=1
Ndbp db D VDD VDD pmos_lvt l=20n nfin=1
Nrn r P rm VSS nmos_lvt l=20n nfin=1
Nrm rm db VSS VSS nmos_lvt l=20n nfin=1
Nrp r P VDD VDD pmos_lvt l=20n nfin=1
Nrq r db VDD VDD pmos_lvt l=20n nfin=1
Nsn s P sm VSS nmos_lvt l=20n nfin=1
Nsm sm D VSS VSS nmos_lvt l=20n nfin=1
Nsp s P VDD VDD pmos_lvt l=20n nfin=1
Nsq s D VDD VDD pmos_lvt l=20n nfin=1
xsr s r out VDD VSS wdet_sr
Non IN out VSS VSS nmos_lvt l=20n nfin=1      $ IN = not(outside); buffers the latch
Nop IN out VDD VDD pmos_lvt l=20n nfin=1
Cw_db db VSS {cwire}
Cw_rm rm VSS {cwire}
Cw_r r VSS {cwire}
Cw_sm sm VSS {cwire}
Cw_s s VSS {cwire}
Cw_out out VSS {cwire}
.ends wdet_win

* Set-reset latch of two NAND2: SN low sets Q, RN low clears it; both high hold. Minimum devices
* (static hold; it only drives one gate). 8 devices.
.subckt wdet_sr SN RN Q VDD VSS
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

* Master-slave register on CK's falling edge: master open while CK high, slave while CK low.
* Each latch is a pass gate, an inverter, and a clocked feedback inverter that is off while its
* pass gate is on (no ratio to hold across corners; a 2L-keeper version fought its input, see
* docs/failures/wdet-register-keeper.md). Q = D. Minimum devices: it runs once a period. 16 devices.
.subckt wdet_reg D CK CKB Q VDD VSS
Nm1n m CK D VSS nmos_lvt l=20n nfin=1         $ master pass gate (open while CK high)
Nm1p m CKB D VDD pmos_lvt l=20n nfin=1
Nmin mb m VSS VSS nmos_lvt l=20n nfin=1
Nmip mb m VDD VDD pmos_lvt l=20n nfin=1
Nmfn m CKB mfn VSS nmos_lvt l=20n nfin=1      $ master keeper, on while CK low
Nmfm mfn mb VSS VSS nmos_lvt l=20n nfin=1
Nmfp m CK mfp VDD pmos_lvt l=20n nfin=1
Nmfq mfp mb VDD VDD pmos_lvt l=20n nfin=1
Ns1n s CKB mb VSS nmos_lvt l=20n nfin=1       $ slave pass gate (open while CK low)
Ns1p s CK mb VDD pmos_lvt l=20n nfin=1
Nsin Q s VSS VSS nmos_lvt l=20n nfin=1        $ Q = not(s) = D; drives the logic's input
Nsip Q s VDD VDD pmos_lvt l=20n nfin=1
Nsfn s CK sfn VSS nmos_lvt l=20n nfin=1       $ slave keeper, on while CK high
Nsfm sfn Q VSS VSS nmos_lvt l=20n nfin=1
Nsfp s CKB sfp VDD pmos_lvt l=20n nfin=1
Nsfq sfp Q VDD VDD pmos_lvt l=20n nfin=1
Cw_m m VSS {cwire}
Cw_mb mb VSS {cwire}
Cw_mfn mfn VSS {cwire}
Cw_mfp mfp VSS {cwire}
Cw_s s VSS {cwire}
Cw_sfn sfn VSS {cwire}
Cw_sfp sfp VSS {cwire}
.ends wdet_reg
