* Body of the typical-corner loop deck (lock_tt): sources, presets, the logic through d_cosim, the run
* and its measures. Included after the blocks and the top. The kit cells (HB1xp67, INVx1) come with signoff.

.param tstop=450n
.param tref0=4.3n
* The loop is held (FUP = FDN = 1, as the logic holds it while the presets hold) until thold, so that
* the divider's power-up edges (0, 1.0, 2.2 ns: its register starts at 00000) meet no open loop; the
* logic releases it on a REF cycle in the product, here 1 ns after REF's third edge.
.param thold=13.3n
* Frequency offset at the release: VC and VZ start 20 mV below the lock codes' VC (about 3 % at tt).
.param dvc=-20m
.csparam thold_c={thold}
.csparam tstop_c={tstop}
.csparam tref0_c={tref0}
Vdd VDD 0 {vdd}

* Reference: 250 MHz, 30 ps edges, through 100 ohm of source impedance into the PFD's buffer.
Vrefs refs 0 PULSE(0 {vdd} {tref0} 30p 30p 1.97n 4n)
Rref refs REF 100
* IREF: about 10 uA through 1 Mohm from the SoC side.
Virefs irefs 0 10.3
Riref irefs IREF 1meg
* The 20 fF clock spine on the output.
Cspine CLKOUT 0 {20f*cscale}

* Presets tied to the rails (no logic drives them in this run).
* Band: the band whose f(VMID) lies nearest 4 GHz at tt (oscillator bench); Ip code for 20 uA;
* pump-3 trims at their preset codes; EN on, PREC and PREZ low (released), FUP = FDN held high until thold (below), EN3 on, W = 00.
.include lock_codes.inc

* Each code bit reaches its pin through 2 kohm, about a kit x1 cell's output resistance (the logic's
* registers drive these pins in the product). Driven straight from a source, a pin's source branch
* stopped a run at 32 ns with "trouble with node vf8#branch" (doc/failures/loop-deck-speed.md).
Rc_b0 B0 cB0 2k
Rc_b1 B1 cB1 2k
Rc_b2 B2 cB2 2k
Rc_b3 B3 cB3 2k
Rc_b4 B4 cB4 2k
Rc_k0 K0 cK0 2k
Rc_k1 K1 cK1 2k
Rc_p0 P0 cP0 2k
Rc_p1 P1 cP1 2k
Rc_p2 P2 cP2 2k
Rc_p3 P3 cP3 2k
Rc_p4 P4 cP4 2k
Rc_ts0 TS0 cTS0 2k
Rc_ts1 TS1 cTS1 2k
Rc_ts2 TS2 cTS2 2k
Rc_ts3 TS3 cTS3 2k
Rc_ts4 TS4 cTS4 2k
Rc_ts5 TS5 cTS5 2k
Rc_ts6 TS6 cTS6 2k
Rc_ts7 TS7 cTS7 2k
Rc_tz0 TZ0 cTZ0 2k
Rc_tz1 TZ1 cTZ1 2k
Rc_tz2 TZ2 cTZ2 2k
Rc_tz3 TZ3 cTZ3 2k
Rc_tz4 TZ4 cTZ4 2k
Rc_tz5 TZ5 cTZ5 2k
Rc_tz6 TZ6 cTZ6 2k
Rc_tz7 TZ7 cTZ7 2k
Rc_f0 F0 cF0 2k
Rc_f1 F1 cF1 2k
Rc_f2 F2 cF2 2k
Rc_f3 F3 cF3 2k
Rc_f4 F4 cF4 2k
Rc_f5 F5 cF5 2k
Rc_f6 F6 cF6 2k
Rc_f7 F7 cF7 2k
Rc_f8 F8 cF8 2k
* FUP and FDN from a bench source through 200 ohm (a logic output's resistance), high until thold.
Vholds holds 0 PWL(0 {vdd} {thold} {vdd} {thold+30p} 0)
Rhold holds HOLD 200
xtop REF IREF VDD 0 0 HOLD HOLD VDD ACQ 0 0
+ cB0 cB1 cB2 cB3 cB4 cK0 cK1 cP0 cP1 cP2 cP3 cP4
+ cTS0 cTS1 cTS2 cTS3 cTS4 cTS5 cTS6 cTS7 cTZ0 cTZ1 cTZ2 cTZ3 cTZ4 cTZ5 cTZ6 cTZ7
+ cF0 cF1 cF2 cF3 cF4 cF5 cF6 cF7 cF8
+ M0 M1 M2 M3 M4 CLKOUT DIVOUT WIN_N WIN_W EARLY VC VZ VDD 0 alpcap

* Logic: lock detector (REF domain) and MASH 1-1-1 (DIV domain) in Icarus, through d_cosim.
.include logic_cosim.inc

.ic v(VC)={vc0+dvc} v(VZ)={vz0+dvc}
* The run starts from power-up (uic): every node at 0 V but VC and VZ, which start dvc from the lock
* codes' VC.
* The whole loop's operating point does not solve in ngspice (the filter's off switches and the
* detector's state nodes; see doc/failures/loop-op.md), and a power-up start is what the SoC gives.
* Largest step 5 ps, ngspice's default chgtol (1e-14) and reltol, and two breakpoint sources
* (doc/failures/loop-deck-speed.md, eighth finding). chgtol 1e-16, which ran the whole 450 ns first
* (run lt8z2), made the charge test about 100 times tighter than the default for these devices' node
* charges (about 1e-16 C): a quarter of the time points were rejected. Every looser chgtol stopped
* the deck ("timestep too small", 71 to 93 ps after a REF edge, where the PFD's reset ends the pulses
* and the pumps' switches turn off: runs f1 to f4, g1, g2); a larger step costs more.
* Vbk1 and Vbk2 drive only their own resistors (no connection to the loop). ngspice takes a small
* first-order step after every corner of a source, so their corners, 40 to 105 ps after each REF edge
* (tref0 + k x 4 ns), hold the step small where those stops were. With them the default chgtol ran
* the whole 450 ns (run b2, 2026-12-21, commit 7c5f8bc's deck with these lines: lock_flag 1, 53.1 ppm,
* ACQ off 336.4 ns, LOCK 400.4 ns; 94078 time points and 371588 iterations against 168425 and 597182
* at chgtol 1e-16 in the whole run of bf8a9c7).
.options chgtol=1e-14
Vbk1 bk1 0 PULSE(0 0.1 {tref0+40p} 10p 10p 10p 4n)
Rbk1 bk1 0 1k
Vbk2 bk2 0 PULSE(0 0.1 {tref0+75p} 10p 10p 10p 4n)
Rbk2 bk2 0 1k
.tran 5p {tstop} 0 5p uic

.control
* ngspice sets trtol to 1 in any deck with XSPICE 'A' devices (the d_cosim logic and its bridges) unless
* xtrtol is set; 7 is its default for analog decks. 14 ns from power-up: 2858 time points against 3303,
* DIV's edges within 1.1 ps (doc/failures/loop-deck-speed.md).
set xtrtol=7
save v(REF) v(DIVOUT) v(VC) v(VZ) v(ACQ) v(LOCK) v(WIN_N) v(WIN_W)
run
rusage all
* First comparison after the release: REF's first rising edge after thold against DIV's first rising
* edge after 2 ns before it (positive: DIV late).
meas tran t_ref1 when v(REF)=0.35 rise=1 td=$&thold_c
let td_div1 = t_ref1 - 2e-9
meas tran t_div1 when v(DIVOUT)=0.35 rise=1 td=$&td_div1
let phase0_ps = (t_div1 - t_ref1)*1e12
print phase0_ps
* When ACQ went off and LOCK rose (s); either may be absent in a run that doesn't lock, and nothing
* else rests on them (the bench lists them under may_fail).
meas tran t_acq_off when v(ACQ)=0.35 fall=1
meas tran t_lock when v(LOCK)=0.35 rise=1
* The last 10 reference cycles (40 ns before tstop): LOCK's lowest level and ACQ's highest there.
let t_hold = tstop_c - 40e-9
meas tran lock_low min v(LOCK) from=$&t_hold to=$&tstop_c
meas tran acq_high max v(ACQ) from=$&t_hold to=$&tstop_c
* The measured phase error of each of the last 10 cycles (review F10): DIV's rising edge at the PFD's
* input less REF's, each the first rise after 2 ns before that cycle's REF edge (positive: DIV late).
let nref = floor((tstop_c - tref0_c)/4e-9) + 1
let pe = vector(10)
let kk = 0
dowhile kk < 10
  let tw = tref0_c + (nref - 11 + kk)*4e-9 - 2e-9
  meas tran tr_k when v(REF)=0.35 rise=1 td=$&tw
  meas tran td_k when v(DIVOUT)=0.35 rise=1 td=$&tw
  let pe[kk] = (td_k - tr_k)*1e12
  let kk = kk + 1
end
print pe
* Its mean over the last 8 cycles and its drift (mean of the last 4 less mean of the 4 before).
let pe_last_ps = mean(pe[2,9])
let pe_drift_ps = mean(pe[6,9]) - mean(pe[2,5])
print pe_last_ps pe_drift_ps
* Held: LOCK high and ACQ low over the last 10 cycles, and the phase error there inside 20 ps (the
* integer narrow window is 20 to 30 ps: benches/wdet.sp) and not drifting (under 2 ps between the two
* halves of the last 8 cycles, 16 ns apart).
let lock_flag = (lock_low gt 0.35) * (acq_high lt 0.35) * (abs(pe_last_ps) lt 20) * (abs(pe_drift_ps) lt 2)
print lock_flag
* Frequency: mean DIV period over the last 24 reference cycles against the 4 ns reference.
let t_f = tstop_c - 100e-9
meas tran t_a when v(DIVOUT)=0.35 rise=1 td=$&t_f
meas tran t_b when v(DIVOUT)=0.35 rise=25 td=$&t_f
let freq_error_ppm = abs((t_b - t_a)/24/4e-9 - 1)*1e6
print freq_error_ppm
meas tran vc_end avg v(VC) from=$&t_hold to=$&tstop_c
meas tran vz_end avg v(VZ) from=$&t_hold to=$&tstop_c
* Waveforms for the lock-transient plot (tools/plot_lock.py), in the run folder only.
wrdata lock_wave.txt v(VC) v(VZ) v(ACQ) v(LOCK) v(WIN_N)
.endc
