"""Tests of the G5 study scripts benches/sizing/bias_ipdac_mm.py and bias_trim_mm.py (the steps, the
worst over seeds, the spread): known answers, both orders where a worst is picked, missing input fails.
Run: python3 -m unittest discover -s tests/model -p 'test_*.py'"""
import contextlib
import io
import os
import sys
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.join(HERE, "..", "..")
sys.path.insert(0, os.path.join(ROOT, "benches", "sizing"))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import bias_ipdac_mm as ipm  # noqa: E402
import bias_trim_mm as trm  # noqa: E402


def printed(fn, *a):
    out = io.StringIO()
    with contextlib.redirect_stdout(out):
        fn(*a)
    return {l.split(" = ")[0]: float(l.split(" = ")[1]) for l in out.getvalue().splitlines()}


class IpSteps(unittest.TestCase):
    def test_exponential_steps(self):
        ia = [5 * 1.045 ** k for k in range(32)]
        f = ipm.figs(ia)
        self.assertAlmostEqual(f["step_max_pct"], 4.5, places=9)
        self.assertAlmostEqual(f["step_min_pct"], 4.5, places=9)
        self.assertAlmostEqual(f["i16_ua"], 5 * 1.045 ** 16)
        self.assertAlmostEqual(f["i31_ua"] / f["i0_ua"], 1.045 ** 31)

    def test_swapped_codes_give_a_negative_step(self):
        ia = [5 * 1.045 ** k for k in range(32)]
        ia[10], ia[11] = ia[11], ia[10]
        f = ipm.figs(ia)
        self.assertLess(f["step_min_pct"], -4)
        self.assertGreater(f["step_max_pct"], 9)

    def test_worst_in_both_orders(self):
        a = ipm.figs([5 * 1.045 ** k for k in range(32)])
        b = ipm.figs([5 * 1.03 ** k for k in range(32)])
        for order in ((a, b), (b, a)):
            res = {0: a, 1: order[0], 2: order[1]}
            p = printed(ipm.summary, "x", res)
            self.assertAlmostEqual(p["x_step_max_pct_worst"], 4.5, places=4)
            self.assertAlmostEqual(p["x_step_min_pct_worst"], 3.0, places=4)
            self.assertEqual(p["x_monotonic"], 1)
            self.assertEqual(p["x_seeds_run"], 2)

    def test_spread_known_answer(self):
        # code 16 at 9 and 11 uA: sample sigma 1.414 uA over a mean of 10: 14.14 %
        a = ipm.figs([9 * 1.045 ** (k - 16) for k in range(32)])
        b = ipm.figs([11 * 1.045 ** (k - 16) for k in range(32)])
        p = printed(ipm.summary, "x", {0: a, 1: a, 2: b})
        self.assertAlmostEqual(p["x_i16_sigma_pct"], 14.1421, places=3)

    def test_no_seed_fails(self):
        with self.assertRaises(SystemExit), contextlib.redirect_stderr(io.StringIO()):
            ipm.summary("x", {0: ipm.figs([1.0 + k for k in range(32)])})

    def test_missing_environment_fails(self):
        old = {k: os.environ.pop(k, None) for k in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")}
        try:
            for main in (ipm.main, trm.main):
                with self.assertRaises(SystemExit), contextlib.redirect_stderr(io.StringIO()):
                    main()
        finally:
            for k, v in old.items():
                if v is not None:
                    os.environ[k] = v


class TrimSteps(unittest.TestCase):
    def test_linear_ramp_in_lsb(self):
        codes = list(range(256))
        vals = [4.86 + trm.LSB * c for c in codes]
        f = trm.stats(codes, vals)
        self.assertAlmostEqual(f["step_max_lsb"], 1.0, places=9)
        self.assertAlmostEqual(f["step_min_lsb"], 1.0, places=9)
        self.assertAlmostEqual(f["code128_ua"], 4.86 + 128 * trm.LSB)
        self.assertAlmostEqual(f["up_pct"], 100 * 127 * trm.LSB / (4.86 + 128 * trm.LSB))
        self.assertAlmostEqual(f["down_pct"], 100 * 128 * trm.LSB / (4.86 + 128 * trm.LSB))

    def test_a_carry_that_falls_is_negative(self):
        codes = list(range(256))
        vals = [4.86 + trm.LSB * c for c in codes]
        vals[64] -= 3 * trm.LSB   # the segment 3 LSB short: 63 -> 64 falls by 2 LSB
        f = trm.stats(codes, vals)
        self.assertAlmostEqual(f["step_min_lsb"], -2.0, places=9)
        self.assertAlmostEqual(f["step_max_lsb"], 4.0, places=9)

    def test_visited_codes_only(self):
        # only pairs c, c + 1 count: 0, 1 and 254, 255 here
        codes = [0, 1, 128, 254, 255]
        vals = [0.0, trm.LSB, 5.0, 6.0, 6.0 + 2 * trm.LSB]
        f = trm.stats(codes, vals)
        self.assertAlmostEqual(f["step_max_lsb"], 2.0, places=9)
        self.assertAlmostEqual(f["step_min_lsb"], 1.0, places=9)

    def test_sigma_known_answer(self):
        self.assertAlmostEqual(trm.sigma_pct([9.0, 11.0]), 14.1421, places=3)


if __name__ == "__main__":
    unittest.main()
