# wdet: the integer narrow window past 30 ps at ss

**What failed.** benches/wdet.sp (the PFD on its real loads driving the detector), integer class:
- attempt 1, narrow ramp R = 8 kohm on a 6-fin device capacitor, 4-fin switches: tt 27.5 ps
  (both signs), ss 30.5 ps for UP-first errors and over 32 ps for DN-first ones (the list then
  stopped at 32), ff 21.5 ps (UP first; the DN-first reads were lost to
  doc/failures/wdet-short-clear-ff.md). Limit: at most 30 ps at every corner.
- attempt 2, R = 2 kohm on 4 fins (and the longer clear pulse): ss 24.5 ps (UP first) and 30.6 ps
  (DN first: inside at 29.1, outside from 32.1 ps); ff 18.5 ps both signs.
- attempt 3, R = 2 kohm on 1 fin, a 2-fin threshold inverter and 3-fin set gates, the bench's
  narrow offsets in 2 ps steps: ss 21.0 / 25.1 ps (UP / DN first), tt 19.0 / 19.1 ps, ff 15.0 /
  15.1 ps.

**Cause.** The window is mostly the fixed part of the set path (X's own rise, the ramp's switch,
the threshold inverter, the set gate, the latch's flip), not the resistor: 6 kohm less took about
3 ps off at ss. At ss the DN-first window reads about 6 ps wider than the UP-first one, where the
later (short) pulse is UP; the cause of that asymmetry is not found yet (the X logic, the mutex and
the PFD's UP and DN loads are symmetric by construction; the PFD's t_rst differs by 0.8 ps).

**Fix.** Attempt 3 shortened the fixed part: at most 30 ps at every corner (ff sits at the lower
end of the 15 to 30 ps aim). The ss asymmetry between signs (about 4 ps) is still open.
