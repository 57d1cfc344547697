# Model bench at ff: the oscillator's first dwell read twice its frequency; CAL_FAIL in BAND

What failed: `signoff sim signoff/alpcap.toml model --corner ff` (commit cb31546, 2026-12-20,
schematic decks, pllsim model): no lock_time; the searched locks at 2.5 GHz (N = 10) and 5.0 GHz
(N = 20) ended in CAL_FAIL raised from state BAND (band 1 at 2.48 GHz, band 14 coarse 1), and the
steps from 4.0 GHz left their band for a new search. The bench printed a same-band span of 1/256.

Cause: the oscillator deck's first dwell (coarse 0, band 0, VC = 0.15 V, right after power-up)
read 3.33 GHz where the next level (0.295 V) read 2.18 GHz. At ff (-40 C) the ring's output there
dwells for tens of ps at 0.33 to 0.37 V, around VDD/2 = 0.3675 V, and each wander across VDD/2
counted as an edge. The table's band-0 curve then fell with VC; pllsim's curves for the low
bands, and the least band reach (the span), came out wrong; the band search's span check
|E| <= SPAN/256 FMID failed with SPAN = 1.

Fix: the oscillator's and divider's edges are rising crossings of VDD/2 that follow a visit below
0.3 VDD (benches/model/measure.py, rising_edges). On the same run's waveform: 1.4155 GHz at that
level (monotone in VC), every other level unchanged to 5 digits; at tt nothing changes. pllsim on
the replayed ff decks: span 50/256, every start locks (bands 0, 21, 14 coarse 1), lock times
0.40 to 0.92 us.
