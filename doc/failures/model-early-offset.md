# Model bench: EARLY's sign change lies outside +-2 ps

What failed: `signoff sim signoff/alpcap.toml model --corner tt` and `--corner ff` on main's blocks
(ec8383a with this branch's DC pump tables, 2026-12-20, schematic) stopped in the detector deck:
"wdet: EARLY does not change sign within +-2 ps". At tt EARLY read low at -2, -1, +1 and +2 ps of
REF-to-DIV offset and high from +6 ps; at ff it read high from -2 ps on and low at -25 ps. The
pulses themselves are symmetric: at tt UP - DN is -2.4 ps at -1 ps and +2.5 ps at +1 ps.

Cause: the bench looked for EARLY's sign change only among the ladder's offsets within +-2 ps, the
plan's budget for EARLY's offset (<= 5 ps); the window detector's EARLY on main has an offset of
+2..+6 ps at tt and somewhere in -25..-2 ps at ff. That is the block's (the plan asks <= 5 ps; a
new detector is landing), but the model must take whatever offset the block has.

Fix: the offset is read from the whole ladder (the sign change between the largest offset read
low and the smallest read high; a non-monotonic EARLY still fails), and the ladder now has offsets
of -14, -9, -5, -2, +1, +4, +8 and +12 ps (22 offsets in all). The offset goes into pllsim's
parameters (early_offset_s) and sets where the fine trim holds the phase error in lock.
