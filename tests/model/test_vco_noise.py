"""Tests of benches/vco_noise_jitter.py (the bench vco_noise: the tuning path's
VC-referred density to L(f) and to jitter through the locked loop's high-pass): densities with known
answers, tight enough to catch a factor of 2 in density, gain, band or crossover; a picked floor in
both orders; missing, truncated or garbled input fails.
Run: python3 -m unittest discover -s tests/model -p 'test_*.py'"""
import contextlib
import io
import math
import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "benches"))
import vco_noise_jitter as nj  # noqa: E402


def grid(f1=1e3, f2=1e9, per_dec=20):
    n = int(round(per_dec * math.log10(f2 / f1)))
    return [f1 * 10 ** (i / per_dec) for i in range(n + 1)]


def white_closed_form(e, k, fc, f0, f1=10e3, f2=125e6):
    """White density e through f^2/(f^2+fc^2): K^2 e^2 / fc (atan(f2/fc) - atan(f1/fc))."""
    var = k * k * e * e / fc * (math.atan(f2 / fc) - math.atan(f1 / fc))
    return math.sqrt(var) / (2 * math.pi * f0)


class WhiteThroughHighPass(unittest.TestCase):
    def test_closed_form(self):
        f = grid()
        e, k, f0 = 15e-9, 5.78e9, 4e9
        for fc in (1.5e6, 2.5e6):
            got = nj.jitter_s(f, [e] * len(f), k, f0, fc)
            want = white_closed_form(e, k, fc, f0)
            self.assertAlmostEqual(got / want, 1.0, delta=2e-3)

    def test_review_figure(self):
        # the review's 15 nV/sqrt(Hz) white at KVCO 5.78 GHz/V: 2.9 ps near a 2.2 MHz crossover
        f = grid()
        j = nj.jitter_s(f, [15e-9] * len(f), 5.78e9, 4e9, 2.2e6)
        self.assertAlmostEqual(j * 1e12, 2.9, delta=0.05)

    def test_factor_two_caught(self):
        f = grid()
        e, k, f0, fc = 10e-9, 3e9, 4e9, 2e6
        want = white_closed_form(e, k, fc, f0)
        self.assertAlmostEqual(nj.jitter_s(f, [2 * e] * len(f), k, f0, fc) / want, 2.0, delta=5e-3)
        self.assertAlmostEqual(nj.jitter_s(f, [e] * len(f), 2 * k, f0, fc) / want, 2.0, delta=5e-3)
        self.assertAlmostEqual(nj.jitter_s(f, [e] * len(f), k, 2 * f0, fc) / want, 0.5, delta=5e-3)
        # twice the crossover: nearly 1/sqrt(2) (the band's ends move it a little)
        r = nj.jitter_s(f, [e] * len(f), k, f0, 2 * fc) / want
        self.assertAlmostEqual(r, white_closed_form(e, k, 2 * fc, f0) / want, delta=2e-3)
        self.assertLess(r, 0.75)

    def test_flicker_closed_form(self):
        # vn^2 = a / f (a 1/f density): integrand K^2 a / (f (f^2 + fc^2)),
        # integral = K^2 a / (2 fc^2) ln(f^2 / (f^2 + fc^2)) between the ends
        f = grid()
        a, k, f0, fc = (30e-9) ** 2 * 1e6, 5e9, 4e9, 2e6
        vn = [math.sqrt(a / x) for x in f]
        g = lambda x: math.log(x * x / (x * x + fc * fc)) / (2 * fc * fc)
        var = k * k * a * (g(125e6) - g(10e3))
        want = math.sqrt(var) / (2 * math.pi * f0)
        self.assertAlmostEqual(nj.jitter_s(f, vn, k, f0, fc) / want, 1.0, delta=3e-3)


class PhaseNoise(unittest.TestCase):
    def test_l_review(self):
        # 28 nV/sqrt(Hz) at 1 MHz with 5.78 GHz/V: -79 dBc/Hz (review G1)
        self.assertAlmostEqual(nj.l_dbc(28e-9, 5.78e9, 1e6), -78.8, delta=0.1)

    def test_l_doubles(self):
        self.assertAlmostEqual(nj.l_dbc(2e-9, 1e9, 1e6) - nj.l_dbc(1e-9, 1e9, 1e6), 6.02, delta=0.01)

    def test_loglog_interpolation(self):
        f = [1e5, 1e7]
        v = [1e-7, 1e-8]   # 1/sqrt(f)
        self.assertAlmostEqual(nj.loglog(f, v, 1e6) / math.sqrt(1e-7 * 1e-8), 1.0, delta=1e-9)

    def test_floor_both_orders(self):
        f = grid()
        up = [1e-9 + 1e-9 * (x > 50e6) for x in f]
        down = [2e-9 - 1e-9 * (x > 50e6) for x in f]
        self.assertAlmostEqual(nj.white_floor(f, up), 1e-9, delta=1e-15)
        self.assertAlmostEqual(nj.white_floor(f, down), 1e-9, delta=1e-15)


class BadInput(unittest.TestCase):
    def write(self, d, rows, op="f0_ghz = 4\nkvco_ghz_per_v = 5\n"):
        with open(os.path.join(d, "vco_noise.txt"), "w") as fh:
            fh.write(rows)
        with open(os.path.join(d, "vco_noise_op.txt"), "w") as fh:
            fh.write(op)

    def rows(self, f):
        return "".join(" %e %e %e %e\n" % (x, 1e-9, x, 1e-10) for x in f)

    def test_good(self):
        with tempfile.TemporaryDirectory() as d:
            self.write(d, self.rows(grid()))
            out = io.StringIO()
            with contextlib.redirect_stdout(out):
                nj.main(d)
            # 1 nV/sqrt(Hz) flat: the floor and the 1 MHz figure both read 1
            self.assertIn("vn_vc_white_nv = 1\n", out.getvalue())
            self.assertIn("vn_vc_1mhz_nv = 1\n", out.getvalue())

    def test_missing(self):
        with tempfile.TemporaryDirectory() as d:
            with self.assertRaises(OSError):
                nj.main(d)

    def test_truncated(self):
        with tempfile.TemporaryDirectory() as d:
            self.write(d, self.rows(grid(1e3, 50e6)))
            with self.assertRaises(nj.NoiseInputError):
                nj.main(d)
        with tempfile.TemporaryDirectory() as d:
            self.write(d, self.rows(grid(50e3, 1e9)))
            with self.assertRaises(nj.NoiseInputError):
                nj.main(d)

    def test_truncated_line(self):
        with tempfile.TemporaryDirectory() as d:
            r = self.rows(grid())
            self.write(d, r[:len(r) // 2] + " 1.0e+06 2e-9\n" + r[len(r) // 2:])
            with self.assertRaises(nj.NoiseInputError):
                nj.main(d)

    def test_garbled(self):
        with tempfile.TemporaryDirectory() as d:
            self.write(d, self.rows(grid()).replace("e-09", "e-O9", 1))
            with self.assertRaises(nj.NoiseInputError):
                nj.main(d)
        with tempfile.TemporaryDirectory() as d:
            self.write(d, self.rows(grid()), op="f0_ghz = 4\n")
            with self.assertRaises(nj.NoiseInputError):
                nj.main(d)
        with tempfile.TemporaryDirectory() as d:
            self.write(d, self.rows(grid()), op="f0_ghz = 4\nkvco_ghz_per_v = nan\n")
            with self.assertRaises(nj.NoiseInputError):
                nj.main(d)

    def test_unordered(self):
        with tempfile.TemporaryDirectory() as d:
            f = grid()
            f[10], f[11] = f[11], f[10]
            self.write(d, self.rows(f))
            with self.assertRaises(nj.NoiseInputError):
                nj.main(d)


if __name__ == "__main__":
    unittest.main()
