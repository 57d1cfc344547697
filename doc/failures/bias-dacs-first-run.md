# bias: the DACs' first run at tt (benches/dac.sp, transistors, 2026-12-21, commit 69976fa) (open)

What failed:
- Ip DAC: code 16 gives 22.16 uA (aim 20), steps 3.8 to 6.8 % (aim <= 5 %). Cause: each of the chain's
  six mirror steps gains a few % from its output's larger Vds (weak inversion, DIBL), and the gain
  differs between a plain step and one whose extra fins are switched in; NI0 = 4 fins and ND4 = 9 fins
  only re-centred it roughly.
- TZ trim DAC: range 9.58 .. 28.22 uA with 18.93 uA at mid-code (aim 0.9 Ip = 19.9 uA at this Ip), largest
  step 0.39 % of Ip (aim <= 0.5 %) but one step of -0.17 % of Ip: not monotonic. TS: 10.18 .. 30.04 uA,
  20.17 at mid-code, steps 0.13 .. 0.38 % of Ip, monotonic. Cause of the TZ miss not yet isolated (the
  two unit densities, nip and ndl, at different drain voltages are the suspect).
- Fine trim: the DC sweep over its 512 codes did not converge (the drain-switched bits leave floating
  nodes); its zero-code residue reads 0.16 nA at tt, the other figures of that run are not valid.
  Off paths for every switched unit (a device that takes the unit's current when it is off) were
  tried: the ff operating point still failed and the trims' top codes compressed (TZ 255 gave 25.5 uA),
  so that change was taken back.
Fix: open (doc/failures/bias-ff-op.md has the ff operating point).
