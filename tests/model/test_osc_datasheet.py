"""Tests of tools/osc_datasheet.py's KVCO figures (spread, band_gains): known answers, the worst
picked from unequal slopes in both orders, and garbled or short inputs failing."""
import os
import sys
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__)))), "tools"))
import osc_datasheet as od  # noqa: E402


def model(k, b, pts):
    return [f"model k= {k} b= {b} vc= {v} f_ghz= {f}" for v, f in pts]


class Spread(unittest.TestCase):
    def test_known(self):
        self.assertAlmostEqual(od.spread(4.0, 6.0), 20.0)
        self.assertAlmostEqual(od.spread(5.0, 5.0), 0.0)

    def test_bad(self):
        for lo, hi in ((0.0, 5.0), (-1.0, 5.0), (6.0, 4.0)):
            with self.assertRaises(ValueError):
                od.spread(lo, hi)


class BandGains(unittest.TestCase):
    def test_quarters_linear(self):
        # f = 2 + 10 VC: every slope 10 GHz/V
        g = od.band_gains([], model(1, 16, [(0.2, 4.0), (0.3, 5.0), (0.4, 6.0), (0.5, 7.0), (0.6, 8.0)]))
        self.assertEqual(len(g), 1)
        k, b, how, lo, hi, use = g[0]
        self.assertEqual((k, b, how, use), (1, 16, "quarters", True))
        self.assertAlmostEqual(lo, 10.0)
        self.assertAlmostEqual(hi, 10.0)

    def test_worst_both_orders(self):
        # slopes 5, 10, 10, 10 and 10, 10, 10, 5 (the table printed from either VC end)
        up = [(0.2, 3.0), (0.3, 3.5), (0.4, 4.5), (0.5, 5.5), (0.6, 6.5)]
        dn = [(0.6, 6.0), (0.5, 5.5), (0.4, 4.5), (0.3, 3.5), (0.2, 2.5)]
        for pts in (up, dn, list(reversed(up))):
            (_, _, _, lo, hi, _), = od.band_gains([], model(0, 20, pts))
            self.assertAlmostEqual(lo, 5.0)
            self.assertAlmostEqual(hi, 10.0)

    def test_halves_and_band_lines(self):
        bands = ["band k= 2 b= 31 f_lo= 4 f_mid= 5 f_hi= 6 span_pct= 40 side_lo_pct= 20 side_hi_pct= 20 "
                 "kvco_min= 7.5 kvco_max= 8.5 in_use= 1",
                 "band k= 2 b= 16 f_lo= 3 f_mid= 4"]
        g = od.band_gains(bands, model(3, 10, [(0.2, 2.0), (0.35, 2.9), (0.5, 3.5)]))
        self.assertEqual(g[0], (2, 31, "halves", 7.5, 8.5, True))
        self.assertEqual(g[1][:3], (3, 10, "halves"))
        self.assertAlmostEqual(g[1][3], 4.0)
        self.assertAlmostEqual(g[1][4], 6.0)

    def test_garbled_and_short_fail(self):
        with self.assertRaises(ValueError):
            od.band_gains([], ["model k= 1 b= 16 vc= 0.2 f_ghz="])
        with self.assertRaises(ValueError):
            od.band_gains([], model(1, 16, [(0.2, 4.0), (0.6, 8.0)]))
        with self.assertRaises(ValueError):
            od.band_gains([], model(1, 16, [(0.2, -1), (0.4, 6.0), (0.6, 8.0)]))


if __name__ == "__main__":
    unittest.main()
