# Model bench: shorter oscillator levels left too few edges at ss

What failed: to cut the bench's cost (the model bench's second pass), the oscillator deck's VC levels were shortened
from 2.0 to 1.6 ns with a 1.4 ns measured tail. `signoff sim signoff/alpcap.toml model --corner ss`
(2026-12-20, commit 276e8d9 onwards) stopped: "osc: coarse 0 band 0 VC 0.1: fewer than two edges in
1.40 ns".

Cause: band 0 at VC = 0.1 V runs below 1.43 GHz at ss (0.62 of tt on the first-cut ring), so a
1.4 ns tail can hold a single rising edge. The earlier 1.5 ns tail holds two down to 1.35 GHz.

Fix: levels of 2.0 ns with a 1.5 ns tail again; the cut kept is four VC levels instead of five
(the oscillator deck 27 ns of transient a corner instead of 33).
