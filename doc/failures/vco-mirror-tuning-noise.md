# vco: the mirror-fed ring's tuning path alone is over the jitter budget (fixed: replaced by the ring tuned through a resistor; review G1)

What failed: bench vco_noise (benches/vco_noise.sp on spice/vco.sp as at e5247bd) at the osc
bench's 4 GHz point, commit 2e101b9, 2026-12-21, `signoff sim signoff/alpcap.toml vco_noise --corner
C --at temp=T --at k=K --at b=B --at vc=V` with the point of `signoff sim ... osc --corner C --at
temp=T` (commit e5247bd, the same spice/, buf and div): tt 25 C k = 1, b = 21, vc = 0.351797 V;
ss 125 C k = 3, b = 19, vc = 0.30979 V. Schematic:

| corner | f0 (GHz) | KVCO (GHz/V) | white floor (nV/sqrt(Hz)) | at 1 MHz (nV/sqrt(Hz)) | its flicker part | L(1 MHz) (dBc/Hz) | jitter, crossover 1.5 / 2.5 MHz (ps) | white floor alone (ps) |
|---|---|---|---|---|---|---|---|---|
| tt 25 C | 4.002 | 5.78 | 17.1 | 28.8 | 23.2 | -78.6 | 8.91 / 5.89 | 4.00 / 3.09 |
| ss 125 C | 3.980 | 4.60 | 26.9 | 39.8 | 29.5 | -77.8 | 9.50 / 6.39 | 5.02 / 3.88 |

| ss -40 C | 3.999 | 5.07 | 22.7 | 39.3 | 32.3 | -77.0 | 10.76 / 7.08 | 4.65 / 3.60 |
| ff -40 C | 4.003 | 7.48 | 10.4 | 20.3 | 17.5 | -79.4 | 8.36 / 5.45 | 3.15 / 2.44 |

(figures from the runs' logs and post.log; plots/vco_tuning_noise.png draws tt and ss 125 C. The
-40 C rows: commit 73deeb6, 2026-12-21, the same bench and spice/vco.sp, at osc's points there: ss
k = 3, b = 15, vc = 0.33696 V; ff k = 0, b = 21, vc = 0.363079 V.)

Flicker figures use BSIM-CMG's defaults (the kit's cards set no flicker parameters). The jitter is
the path's phase noise, (KVCO vn / f)^2, through |1 - H|^2 ~ f^2 / (f^2 + fc^2) over 10 kHz..125 MHz
(benches/vco_noise_jitter.py); doc/results.md's bw_lock figures span 1.77..2.48 MHz, so the two
crossovers bracket the loop. The aim is 1.5 ps for this path (architecture.md, G1); the row is 5 ps in
all.

Cause: VC drives a transconductor (the linearizer) whose current is mirrored 5.75, 4.3 and 11.5 to 1
into the ring's headers: every device of the linearizer and the diode is seen at the ring with the
mirror's gain, and the headers are long-channel saturated current sources whose 1/f noise is the
ring's current noise directly. 99.7 % of the held node's noise at 1 MHz comes from these devices
(tuning_share_1mhz 0.9975 at tt, 0.9971 at ss).

Fix (candidate, not yet in the loop): a ring tuned through a resistor, VC on the gates of triode
devices in the ring's ground return with no current gain between VC and the ring
(benches/sizing/vco_vcr.sp, doc/vco-vcr.md, bench vco_noise_vcr).

Later: the ring tuned through a resistor is the product oscillator (spice/vco.sp; the candidate file
and bench vco_noise_vcr are removed), and bench vco_noise runs on it: figures in doc/vco-vcr.md.
