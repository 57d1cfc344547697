* Body of the typical-corner loop decks (lock_tt and the behavioural stand-in decks): sources,
* presets, the logic through d_cosim, the run and its measures. Included after the blocks and the top.

* Kit cells for running by hand (tools/spicerun); signoff supplies the kit's own and drops these.
.include $ROOT/build/kitcells.sp

.param tstop=500n
.param tref0=1.2n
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
* pump-3 trims at their preset codes; EN on, PRE low (released), FUP = FDN = 0, EN3 on, W = 00.
.include lock_codes.inc

xtop REF IREF VDD 0 0 0 VDD ACQ 0 0
+ B0 B1 B2 B3 B4 P0 P1 P2 P3 P4
+ TS0 TS1 TS2 TS3 TS4 TS5 TS6 TS7 TZ0 TZ1 TZ2 TZ3 TZ4 TZ5 TZ6 TZ7
+ M0 M1 M2 M3 M4 CLKOUT DIVOUT WIN_N WIN_W EARLY VC VZ VDD 0 alpcap

* Logic: lock detector (REF domain) and MASH 1-1-1 (DIV domain) in Icarus, through d_cosim.
.include logic_cosim.inc

.ic v(VC)={vc0} v(VZ)={vz0}
* Starting guesses for the operating point of the bias mirrors and pump 3's two replica loops
* (the values that benches/pump_tt.sp solves to at tt); the solver moves on from them.
.nodeset v(IREF)=0.3 v(xtop.xbias.nr)=0.28 v(xtop.xbias.pr)=0.4
.nodeset v(xtop.VBP)=0.39 v(xtop.VBN)=0.29 v(xtop.VBPC)=0.34 v(xtop.VBNC)=0.34 v(xtop.VBP3)=0.39 v(xtop.VBN3)=0.29
.nodeset v(xtop.xcp3.gn)=0.23 v(xtop.xcp3.gp)=0.44 v(xtop.xcp3.xa)=0.35 v(xtop.xcp3.xb)=0.35
.tran 5p {tstop} 0 5p

.control
save v(REF) v(DIVOUT) v(VC) v(VZ) v(ACQ) v(LOCK) v(WIN_N) v(WIN_W)
run
rusage all
* First comparison: REF's first rising edge at the PFD input against DIV's first rising edge.
meas tran t_ref1 when v(REF)=0.35 rise=1
meas tran t_div1 when v(DIVOUT)=0.35 rise=1
let phase0_ps = (t_div1 - t_ref1)*1e12
print phase0_ps
meas tran t_acq_off when v(ACQ)=0.35 fall=1
meas tran t_lock when v(LOCK)=0.35 rise=1
let t_acq_off_ns = t_acq_off*1e9
let t_lock_ns = t_lock*1e9
print t_acq_off_ns t_lock_ns
* Held: LOCK's lowest level over the last 100 ns, and ACQ's highest there.
meas tran lock_low min v(LOCK) from=400n to=500n
meas tran acq_high max v(ACQ) from=400n to=500n
let lock_flag = (lock_low gt 0.35) * (acq_high lt 0.35)
print lock_flag
* Frequency: mean DIV period over the last 32 reference cycles against the 4 ns reference.
meas tran t_a when v(DIVOUT)=0.35 rise=1 td=365n
meas tran t_b when v(DIVOUT)=0.35 rise=33 td=365n
let freq_error_ppm = abs((t_b - t_a)/32/4e-9 - 1)*1e6
print freq_error_ppm
meas tran vc_end avg v(VC) from=400n to=500n
meas tran vz_end avg v(VZ) from=400n to=500n
* Waveforms for the lock-transient plot (tools/plot_lock.py), in the run folder only.
wrdata lock_wave.txt v(VC) v(VZ) v(ACQ) v(LOCK) v(WIN_N)
.endc
