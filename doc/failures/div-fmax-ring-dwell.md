# div_ring_top: the VC = vdd/2 dwell too short for ten periods at ss 125 C

What failed: the first cut of benches/sizing/div_ring_top.sp read each dwell's frequency over ten
periods of OUTN from 2.5 ns into the 4 ns dwell. At ss, 125 C (`signoff sim signoff/alpcap.toml
div_ring_top --corner ss --at temp=125`, 2026-12-21, before commit 7239119) the measure c11 of the
last dwell (coarse 3, band 31, VC = vdd/2, about 6.1 GHz) found nothing: the transient ends at 12 ns,
1.5 ns after the window opens, and ten periods take 1.6 ns. signoff voided the run (a failed measure
that other lines use), so no figure was lost silently. The other six points ran.

Cause: a window sized for the fast corners; the slowest point's ring is at half their frequency.

Fix: five periods a dwell (0.8 ns at 6.1 GHz); every point was then run again with the fixed deck
(commit 7239119, the Runs table of doc/div-fmax.md), and the three dwells at ff -40 C read the same
to 0.001 GHz as the ten-period ones (17.044, 15.278, 12.715 GHz: the ring settles within the dwell).
