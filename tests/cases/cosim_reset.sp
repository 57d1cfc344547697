* cosim_reset: the logic through d_cosim, RST_N low from time 0 to 2 ns and REF's first edge at 3.4 ns (as in
* the loop deck), WIN_N always high, the logic warm-started (rtl/README.md): ACQ must go off on the
* 48th hit after the logic reaches TRACK and LOCK rise 16 hits later (doc/failures/rtl-por-masked.md).
* Bench cosim_reset of signoff/alpcap.toml, judged by tests/cosim/run.sh (its header gives the bounds).
.param vdd=0.7
* (the kit cells come with signoff)
Vdd VDD 0 {vdd}
Vref REF 0 PULSE(0 {vdd} 3.4n 30p 30p 1.97n 4n)
Vdiv DIVOUT 0 PULSE(0 {vdd} 3.5n 30p 30p 1.97n 4n)
Vwn WIN_N 0 {vdd}
Vww WIN_W 0 {vdd}
Vea EARLY 0 0
.model lg_logic d_cosim(simulation="ivlng" delay=20e-12
+ sim_args=["$ROOT/build/rtl/alpcap_cosim.vvp" "+nint=16" "+nfrac=0" "+progress=0"])
.include ../../benches/logic_cosim.inc
.tran 5p 400n 0 5p uic
.control
run
meas tran t_acq_off when v(ACQ)=0.35 fall=1
meas tran t_lock when v(LOCK)=0.35 rise=1
.endc
.end
