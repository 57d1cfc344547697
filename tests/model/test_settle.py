"""Tests of the settling bench's judgement (benches/settle/settle.py, review G12): the MASH's known
phase offsets, the locked loop's poles and their fit. Signals with known answers, tight enough to
catch a factor of 2 or a swapped sign; missing, truncated or garbled input fails.
Run: python3 -m unittest discover -s tests/model -p 'test_*.py'"""
import math
import os
import random
import sys
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "benches", "settle"))
import settle as s  # noqa: E402

FRAC = 78643            # the bench's fractional case: N = 16 + 78643 / 2^18


def mash_reference(nfrac, n):
    """rtl/mash111.sv written out once more, from its equations (y = c1 + c2 - c2' + c3 - 2 c3' + c3'')."""
    q = 1 << 18
    acc = [0, 0, 0]
    c2p, c3p, c3pp, out = 0, 0, 0, []
    for _ in range(n):
        s1 = acc[0] + nfrac
        s2 = acc[1] + s1 % q
        s3 = acc[2] + s2 % q
        c1, c2, c3 = s1 // q, s2 // q, s3 // q
        out.append(c1 + c2 - c2p + c3 - 2 * c3p + c3pp)
        acc = [s1 % q, s2 % q, s3 % q]
        c2p, c3pp, c3p = c2, c3p, c3
    return out


def divider_run(nint, nfrac, n_div, n_first=5, t0=1e-9, t_div=44e-12, skip=0):
    """A run's DIV rises and oscillator edges: `n_first` divisions at NINT, then NINT + y of the MASH from
    its cleared state, its first `skip` outputs unused; the oscillator at exactly N fref, DIV
    t_div + 12 ps after the edge that ends a division (the bridge's half rise)."""
    n_tot = nint + nfrac / 2 ** 18
    T = 1 / (n_tot * 250e6)
    ms = [nint] * n_first + [nint + y for y in mash_reference(nfrac, n_div - n_first + skip)[skip:]]
    osc, div, k = [], [t0 + t_div + 12e-12], 0
    for m in ms:
        for _ in range(m):
            k += 1
            osc.append(t0 + k * T)
        div.append(osc[-1] + t_div + 12e-12)
    return div, [t0] + osc, ms, T


class Mash(unittest.TestCase):
    def test_sequence_mean_range_and_first_values(self):
        y = s.mash111_y(FRAC, 4096)
        self.assertEqual(y, mash_reference(FRAC, 4096))
        self.assertAlmostEqual(sum(y) / len(y), FRAC / 2 ** 18, delta=2e-3)
        self.assertGreaterEqual(min(y), -3)
        self.assertLessEqual(max(y), 4)
        self.assertEqual(s.mash111_y(0, 50), [0] * 50)
        # half: c1 alternates 0, 1 and the later stages add their differences
        self.assertEqual(s.mash111_y(1 << 17, 4)[:2], [0, 2])

    def test_counts_of_a_known_run(self):
        div, osc, ms, T = divider_run(16, FRAC, 60)
        self.assertEqual(s.div_counts(div, osc, 44e-12, 1 / T), ms)

    def test_offsets_of_a_known_run_and_their_sign(self):
        frac = FRAC / 2 ** 18
        y = mash_reference(FRAC, 1 << 16)
        cum, acc = [], 0.0
        for v in y:
            cum.append(acc)
            acc += v - frac
        mean = sum(cum) / len(cum)
        for skip in (0, 3):   # the MASH's first outputs unused (the warm start's M = NINT)
            div, osc, ms, T = divider_run(16, FRAC, 80, skip=skip)
            off, s0, d = s.mash_offsets(div, osc, 16, FRAC, 44e-12)
            self.assertEqual(d - s0, skip - 5)   # the sequence's index less the division's
            for j in range(8, 60):
                want = (cum[j - 5 + skip] - mean) * T
                self.assertAlmostEqual(off[j], want, delta=1e-16, msg=f"DIV rise {j}, skip {skip}")
            # a division one period longer makes the rises after it one period later: + = late
            for j in range(8, 60):
                self.assertAlmostEqual(off[j + 1] - off[j], (ms[j] - 16 - frac) * T, delta=1e-16)
        # zero mean over a long stretch: the static error stays in the residue
        div, osc, ms, T = divider_run(16, FRAC, 3000)
        off, s0, d = s.mash_offsets(div, osc, 16, FRAC, 44e-12)
        vals = [off[j] for j in range(s0 + 1, 3000)]
        self.assertLess(abs(sum(vals) / len(vals)), 0.05 * T)

    def test_a_run_that_does_not_follow_the_mash_fails(self):
        div, osc, ms, T = divider_run(16, FRAC, 60)
        bad = osc[:200] + osc[201:]      # one oscillator edge lost: a count one short
        with self.assertRaises(SystemExit):
            s.mash_offsets(div, bad, 16, FRAC, 44e-12)
        with self.assertRaises(SystemExit):
            s.mash_offsets(div[:2], osc, 16, FRAC, 44e-12)   # truncated
        with self.assertRaises(SystemExit):
            s.mash_offsets(div, osc, 16, FRAC + 1000, 44e-12)   # another NFRAC's sequence


class LockPoles(unittest.TestCase):
    def test_poles_sum_and_product(self):
        wc, wz = 1.4e7, 1 / 570e-9
        kind, ps, pf = s.lock_poles(wc, wz)
        self.assertEqual(kind, "real")
        self.assertAlmostEqual((ps + pf) / wc, 1.0, places=12)
        self.assertAlmostEqual(ps * pf / (wc * wz), 1.0, places=12)
        self.assertLess(ps, pf)
        kind, sg, wd = s.lock_poles(2e6, 1e6)   # wc < 4 wz: a pair
        self.assertEqual(kind, "pair")
        self.assertAlmostEqual(sg, 1e6, places=6)
        self.assertAlmostEqual(wd, math.sqrt(4e6 * 2e6 - 4e12) / 2, places=3)

    def test_fit_recovers_a_known_static_error_of_either_sign(self):
        wc, wz = 1.4e7, 1 / 570e-9
        pl = s.lock_poles(wc, wz)
        t = [k * 4e-9 for k in range(49)]
        for e_inf, a, b in ((12e-12, 30e-12, -50e-12), (-20e-12, -10e-12, 80e-12), (0.0, 40e-12, 40e-12)):
            e = [e_inf + a * math.exp(-pl[1] * x) + b * math.exp(-pl[2] * x) for x in t]
            got, se, rms = s.fit_lock_poles(t, e, pl, "test")
            self.assertAlmostEqual(got, e_inf, delta=1e-15)
            self.assertLess(rms, 1e-15)

    def test_cancelling_tails_are_seen(self):
        # a slow tail and a fast remainder whose slopes cancel in the middle of the last 32 cycles:
        # the old rule (mean + slope x tau) reads little, the fit of both poles finds the static error
        wc, wz = 1.4e7, 1 / 570e-9
        kind, ps, pf = s.lock_poles(wc, wz)
        t = [k * 4e-9 for k in range(49)]
        tm = t[len(t) - 16]
        b = 60e-12
        a = -b * pf * math.exp(-pf * tm) / (ps * math.exp(-ps * tm))   # zero slope at tm
        e = [-35e-12 + a * math.exp(-ps * x) + b * math.exp(-pf * x) for x in t]
        got, _, _ = s.fit_lock_poles(t, e, (kind, ps, pf), "test")
        self.assertAlmostEqual(got, -35e-12, delta=1e-15)

    def test_noise_gives_a_standard_error(self):
        pl = s.lock_poles(1.4e7, 1 / 570e-9)
        t = [k * 4e-9 for k in range(49)]
        rnd = random.Random(3)
        e = [5e-12 + 20e-12 * math.exp(-pl[1] * x) + rnd.gauss(0, 1e-12) for x in t]
        got, se, rms = s.fit_lock_poles(t, e, pl, "test")
        self.assertGreater(se, 0.5e-12)
        self.assertLess(abs(got - 5e-12), 4 * se)
        self.assertAlmostEqual(rms / 1e-12, 1.0, delta=0.3)

    def test_truncated_or_garbled_fails(self):
        pl = s.lock_poles(1.4e7, 1 / 570e-9)
        t = [k * 4e-9 for k in range(20)]
        with self.assertRaises(SystemExit):
            s.fit_lock_poles(t[:8], [0.0] * 8, pl, "test")
        with self.assertRaises(SystemExit):
            s.fit_lock_poles(t, [0.0] * 19, pl, "test")
        with self.assertRaises(SystemExit):
            s.fit_lock_poles(t, [0.0] * 10 + [float("nan")] + [0.0] * 9, pl, "test")


if __name__ == "__main__":
    unittest.main()
