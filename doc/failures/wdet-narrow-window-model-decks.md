# The window detector's narrow window, as the model's detector deck reads it

What failed (bench `model`, detector deck of benches/model/measure.py: pfd, cp1, cp2, cp3, bias and
wdet from power-up, REF against DIV through 100 ohm at a ladder of offsets, 2026-12-20; spice/wdet.sp
as of commit c0253e7, the first cut):
- ff: WIN_N reads outside at every offset, zero included (review F5 still stands); wide 56 ps.
- tt with every wire load doubled (--at cwire=0.3e-15): WIN_N shuts as at ff (t_rst 33.7 ps against
  25.1 ps with the nominal wires); the wide window stays 97.5 ps.
- ss: narrow window 32.5 ps on the positive side (over the 30 ps row of the plan), but an offset of
  -25 ps reads outside: the window is not symmetric, although UP XOR DN should make it so.

Cause: the first-cut detector compares UP OR DN (which lasts t_rst even at zero error) with a tap
delay (F5); t_rst grows with the wire loads and at ss. The asymmetry at ss is not pinned down.

Fix: the window detector's redesign (the net pulse UP XOR DN, F5) is the window detector's own work; open. In the
model a shut window is taken as 0 and named in the bench's log ("note: pfd: ...").
