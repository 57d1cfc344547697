lock_tt mock: sources in place of the loop, for the control section of benches/loop_tt.inc
* Test input of tests/model/test_lock_tt_judge.py, which fills the fields between at signs, appends the
* deck's control section (from .control to .endc, its `run` replaced by a transient of these
* sources) and runs ngspice on it. REF as the deck's; DIV @DLY@ late at its first edge with a period
* of 4 ns x (1 + @EPS@), so its phase error is DLY + EPS x t (a drift of EPS s a s); LOCK rises at
* @TLK@; ACQ falls at 336.4 ns; moved_s (the logic's "codes moved" bit) at @MOVED@ V; the pins at the
* codes below unless the test changes one.
.param vdd=0.7
.param tstop=450n tref0=4.3n thold=13.3n
.param tau_lock=5.70e-7 code_coarse=1 code_band=22 code_ip=12 code_ts=130 code_tz=129 code_fine=263
.csparam thold_c={thold}
.csparam tstop_c={tstop}
.csparam tref0_c={tref0}
.csparam tau_lock_c={tau_lock}
.csparam code_coarse_c={code_coarse}
.csparam code_band_c={code_band}
.csparam code_ip_c={code_ip}
.csparam code_ts_c={code_ts}
.csparam code_tz_c={code_tz}
.csparam code_fine_c={code_fine}
VREF REF 0 PULSE(0 0.7 4.3n 30p 30p 1.97n 4n)
VDIV DIVOUT 0 PULSE(0 0.7 {4.3n+@DLY@} 30p 30p 1.97n {4n*(1+@EPS@)})
VLOCK LOCK 0 PWL(0 0 @TLK@ 0 {@TLK@+20p} 0.7)
VACQ ACQ 0 PWL(0 0.7 336.4n 0.7 336.42n 0)
VVC VC 0 0.33
VVZ VZ 0 0.33
VWN WIN_N 0 0.7
VWW WIN_W 0 0.7
Vmv moved_s 0 @MOVED@
* pins: coarse 1, band 22, Ip 12, TS 130, TZ 129, fine 263
VK0 cK0 0 0.7
VK1 cK1 0 0
VB0 cB0 0 0
VB1 cB1 0 0.7
VB2 cB2 0 0.7
VB3 cB3 0 0
VB4 cB4 0 0.7
VP0 cP0 0 0
VP1 cP1 0 0
VP2 cP2 0 0.7
VP3 cP3 0 0.7
VP4 cP4 0 0
VTS0 cTS0 0 0
VTS1 cTS1 0 0.7
VTS2 cTS2 0 0
VTS3 cTS3 0 0
VTS4 cTS4 0 0
VTS5 cTS5 0 0
VTS6 cTS6 0 0
VTS7 cTS7 0 0.7
VTZ0 cTZ0 0 0.7
VTZ1 cTZ1 0 0
VTZ2 cTZ2 0 0
VTZ3 cTZ3 0 0
VTZ4 cTZ4 0 0
VTZ5 cTZ5 0 0
VTZ6 cTZ6 0 0
VTZ7 cTZ7 0 0.7
VF0 cF0 0 0.7
VF1 cF1 0 0.7
VF2 cF2 0 0.7
VF3 cF3 0 0
VF4 cF4 0 0
VF5 cF5 0 0
VF6 cF6 0 0
VF7 cF7 0 0
VF8 cF8 0 @F8@
