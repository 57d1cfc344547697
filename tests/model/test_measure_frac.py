"""Tests of the model bench's fractional-class ladder (benches/model/measure.py, review G7): the cycle
plan leaves every offset's pulse inside the first half of its cycle, W0 rises after the integer
ladder's last result is latched, and the fractional windows are read as the integer ones (a known
ladder, both orders, a non-monotonic read fails).
Run: python3 -m unittest discover -s tests/model -p 'test_*.py'"""
import os
import sys
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "benches", "model"))
import measure as m  # noqa: E402


class FracLadderPlan(unittest.TestCase):
    def test_periods(self):
        n_int = m.N_ALIGNED + len(m.LADDER_INT)
        self.assertEqual(m.cycle_period(0), m.T_REF)
        self.assertEqual(m.cycle_period(n_int - 1), m.T_LADDER)
        for j, (o, per) in enumerate(m.LADDER_FRAC):
            self.assertEqual(m.cycle_period(n_int + j), per)
            # the pulse (offset plus a reset of at most 50 ps) ends 0.3 ns before REF's fall at least
            self.assertLess(o * 1e-12 + 50e-12 + 0.3e-9, per / 2, f"offset {o} ps in a {per * 1e9} ns cycle")

    def test_edges(self):
        n = m.N_ALIGNED + len(m.LADDER_INT) + len(m.LADDER_FRAC)
        e = m.ref_edges(1e-9, n)
        self.assertEqual(len(e), n + 1)
        self.assertAlmostEqual(e[1] - e[0], m.T_REF, delta=1e-18)
        k = m.N_ALIGNED + len(m.LADDER_INT)
        self.assertAlmostEqual(e[k + 1] - e[k], m.LADDER_FRAC[0][1], delta=1e-18)
        # W0 rises after the last integer cycle's REF fall (its results latched) and before the first
        # fractional REF edge
        self.assertGreater(e[k] - m.W0_LEAD, e[k - 1] + m.T_LADDER / 2)
        self.assertLess(e[k] - m.W0_LEAD, e[k])

    def test_ladder_brackets_the_windows(self):
        narrow = [o for o, p in m.LADDER_FRAC if p == 3e-9]
        wide = [o for o, p in m.LADDER_FRAC if p == 5e-9]
        # spice/wdet.sp: fractional narrow 500 to 575 ps, wide 1600 to 1750 ps at the corners
        self.assertLess(min(narrow), 500)
        self.assertGreater(max(narrow), 575)
        self.assertLess(min(wide), 1600)
        self.assertGreater(max(wide), 1750)


class FracWindowRead(unittest.TestCase):
    LADDER = [(440, True, True, True), (500, True, True, True), (540, True, True, True), (580, False, True, True),
              (640, False, True, True), (1500, False, True, True), (1600, False, True, True),
              (1680, False, False, True), (1760, False, False, True), (1850, False, False, True)]

    def test_known_ladder(self):
        notes = []
        self.assertAlmostEqual(m.window_edge(self.LADDER, 0, "fractional narrow", notes), 560e-12, delta=1e-16)
        self.assertAlmostEqual(m.window_edge(self.LADDER, 1, "fractional wide", notes), 1640e-12, delta=1e-16)
        rev = list(reversed(self.LADDER))
        self.assertAlmostEqual(m.window_edge(rev, 0, "fractional narrow", notes), 560e-12, delta=1e-16)
        self.assertAlmostEqual(m.window_edge(rev, 1, "fractional wide", notes), 1640e-12, delta=1e-16)

    def test_non_monotonic_fails(self):
        bad = list(self.LADDER)
        bad[-1] = (1850, False, True, True)  # inside the wide window again past an outside read
        with self.assertRaises(SystemExit):
            m.window_edge(bad, 1, "fractional wide", [])


if __name__ == "__main__":
    unittest.main()
