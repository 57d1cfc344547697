"""Tests of tools/kvco_shape.py (the oscillator's gain along a band for the logic's gain hold, review
G8): bands with known answers, tight enough to catch a factor of 2 or a swapped sign; a band the
target can't reach is left out, not read as zero; a missing, short or garbled parameter file fails.
Run: python3 -m unittest discover -s tests/model -p 'test_*.py'"""
import contextlib
import io
import math
import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "tools"))
import kvco_shape as ks  # noqa: E402

VC = [0.15 + i * 0.01 for i in range(41)]   # 0.15 .. 0.55 V


def params(bands):
    """A params.txt with the osc lines of bands {(coarse, band): f(vc)}."""
    lines = ["# test parameters", "osc_vc " + " ".join(f"{v:.4f}" for v in VC)]
    for (c, b), f in bands.items():
        lines.append(f"osc {c} {b} " + " ".join(f"{f(v):.9e}" for v in VC))
    return "\n".join(lines) + "\n"


def run_table(text):
    with tempfile.TemporaryDirectory() as d:
        p = os.path.join(d, "params.txt")
        with open(p, "w") as fh:
            fh.write(text)
        return ks.table(p)


class KnownBands(unittest.TestCase):
    def test_linear_band_needs_nothing(self):
        # constant KVCO: the gain hold's 1/N alone holds the gain, H = 0 at every move
        rows = run_table(params({(0, 0): lambda v: 2e9 + 8e9 * v}))
        for d, h, lo, hi, n in rows:
            if h is not None:
                self.assertAlmostEqual(h, 0.0, delta=0.05, msg=f"d16 {d}")

    def test_exponential_band(self):
        # f = f0 exp(g (VC - VMID)): KVCO = g f, so K(VMID) / K(f) = f(VMID) / f = r^(-d/16) and
        # H = -d exactly; a factor of 2 (or a swapped ratio, H = +d) is far outside the tolerance
        rows = run_table(params({(1, 16): lambda v: 4e9 * math.exp(3.0 * (v - 0.35))}))
        seen = 0
        for d, h, lo, hi, n in rows:
            if h is None:
                continue
            seen += 1
            self.assertAlmostEqual(h, -d, delta=0.5, msg=f"d16 {d}")
        self.assertGreaterEqual(seen, 5)

    def test_mean_over_bands_and_reach(self):
        # two bands, one linear (H 0) and one exponential (H -d), both reaching d16 = -16: the mean
        # is -d / 2; at a move only the exponential band reaches, that band alone counts
        rows = dict((d, (h, n)) for d, h, lo, hi, n in run_table(params({
            (0, 0): lambda v: 3e9 + 2e9 * (v - 0.35),
            (1, 16): lambda v: 4e9 * math.exp(3.0 * (v - 0.35))})))
        h, n = rows[-16]
        self.assertEqual(n, 2)
        self.assertAlmostEqual(h, 8.0, delta=0.5)
        h, n = rows[64]
        self.assertEqual(n, 1)
        self.assertAlmostEqual(h, -64.0, delta=1.0)

    def test_sv_lines(self):
        with tempfile.TemporaryDirectory() as d:
            p = os.path.join(d, "params.txt")
            with open(p, "w") as fh:
                fh.write(params({(1, 16): lambda v: 4e9 * math.exp(3.0 * (v - 0.35))}))
            out = io.StringIO()
            with contextlib.redirect_stdout(out):
                ks.main(["kvco_shape.py", p, "--sv"])
        pts = dict(tuple(map(int, t.split(":"))) for t in out.getvalue().split())
        self.assertEqual(pts[0], 0)
        self.assertIn(pts[-32], (31, 32, 33))


class BadInput(unittest.TestCase):
    def test_missing_file(self):
        with self.assertRaises((SystemExit, OSError)):
            ks.table("/nonexistent/params.txt")

    def test_no_osc_lines(self):
        with self.assertRaises(SystemExit):
            run_table("osc_vc 0.2 0.3 0.4 0.5\n")

    def test_short_band(self):
        with self.assertRaises(SystemExit):
            run_table("osc_vc 0.2 0.3 0.4 0.5\nosc 0 0 1e9 2e9 3e9\n")

    def test_garbled_number(self):
        with self.assertRaises((SystemExit, ValueError)):
            run_table("osc_vc 0.2 0.3 0.4 0.5\nosc 0 0 1e9 2e9 x 4e9\n")


if __name__ == "__main__":
    unittest.main()
