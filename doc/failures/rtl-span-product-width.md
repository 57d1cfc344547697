# rtl: the band search's span check truncated its product

**What failed.** `verilator --lint-only -Wall` on rtl/bandsearch.sv (first draft) gave WIDTHEXPAND
on `assign rhs = {span * f1, 18'd0};`: the right-hand side was 39 bits for a 48-bit compare. No
simulation had run on it yet.

**Cause.** Inside a concatenation an operand is self-determined: `span * f1` took the width of its
widest operand (21 bits, FMID), not the 29 bits of the product, so the top 8 bits of SPAN x FMID
were lost and the "target inside the band's span" test would have failed bands that reach it.

**Fix.** The product goes to its own 29-bit signal (`sf = span * f1`, sized by the assignment) and
the concatenation pads it explicitly. The whole-logic bench (tests/rtl/tb_alpcap_logic.sv) checks
the span test both ways: bring-up at 4.0 GHz passes it, N = 10 against a lowest band of 2.9 GHz
fails it (case cal_band). tests/rtl/run.sh runs the lint with -Wall on every run.
