"""The settle bench's divider stand-in counts every M outside 7..24 (review G6, the plants' M count):
benches/settle/phase_cosim.sv with the whole logic on an open loop in Icarus
(tests/model/tb_phase_cosim.sv), on the product and on a copy of the logic whose MASH adds its output
without its sign (tests/model/planted/mash_sign_lost.patch, a deliberate test bug applied to a copy
under build/, never to rtl/). The product must divide within 7..24 with no load counted and no
"Error:" line; the planted copy must count loads outside the range and print the "Error:" line that
fails a deck (benches/model/measure.py's Runner.run). A missing tool or a bench without its closing
line fails. Run: python3 -m unittest discover -s tests/model -p 'test_*.py'"""
import glob
import os
import re
import shutil
import subprocess
import unittest

ROOT = os.path.abspath(os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", ".."))
OUT = os.path.join(ROOT, "build", "model", "phase_cosim_test")
ARGS = ["+nint=10", "+nfrac=68157"]     # N = 10.26: the MASH's y reaches -1 (and -3) often


def run_bench(name, rtl_dir):
    for tool in ("iverilog", "vvp", "patch"):
        if shutil.which(tool) is None:
            raise AssertionError(f"{tool} not found: the test can't run")
    os.makedirs(OUT, exist_ok=True)
    img = os.path.join(OUT, name + ".vvp")
    srcs = sorted(glob.glob(os.path.join(rtl_dir, "*.sv")))
    b = subprocess.run(["iverilog", "-g2012", "-s", "tb_phase_cosim", "-o", img,
                        os.path.join(ROOT, "tests", "model", "tb_phase_cosim.sv"),
                        os.path.join(ROOT, "benches", "settle", "phase_cosim.sv")] + srcs,
                       capture_output=True, text=True)
    if b.returncode != 0:
        raise AssertionError(f"{name}: build failed: {b.stderr.strip()[-400:]}")
    r = subprocess.run(["vvp", "-N", img] + ARGS, capture_output=True, text=True, timeout=600)
    text = r.stdout + r.stderr
    m = re.search(r"^(\d+) passed, (\d+) failed$", text, re.M)
    bad = re.search(r"^m_bad = (\d+)$", text, re.M)
    if not m or not bad:
        raise AssertionError(f"{name}: no closing line:\n{text[-600:]}")
    return text, int(m.group(2)), int(bad.group(1))


class PhaseCosimMCount(unittest.TestCase):
    def test_product_divides_within_range(self):
        text, failed, m_bad = run_bench("product", os.path.join(ROOT, "rtl"))
        self.assertEqual(failed, 0, text[-600:])
        self.assertEqual(m_bad, 0)
        self.assertNotRegex(text, r"(?im)^\s*error")
        self.assertRegex(text, r"DIV intervals (\d{3,}), counts (7|8|9|10|11|12|13)\.\.")

    def test_planted_mash_is_counted(self):
        d = os.path.join(OUT, "planted_rtl")
        shutil.rmtree(d, ignore_errors=True)
        os.makedirs(d)
        for f in glob.glob(os.path.join(ROOT, "rtl", "*.sv")):
            shutil.copy(f, d)
        copy = os.path.join(d, "mash111.sv")
        p = subprocess.run(["patch", "--quiet", "-o", copy + ".new", os.path.join(ROOT, "rtl", "mash111.sv"),
                            os.path.join(ROOT, "tests", "model", "planted", "mash_sign_lost.patch")],
                           capture_output=True, text=True)
        self.assertEqual(p.returncode, 0, "the planted patch does not apply: " + p.stdout + p.stderr)
        os.replace(copy + ".new", copy)
        with open(copy) as a, open(os.path.join(ROOT, "rtl", "mash111.sv")) as b:
            self.assertNotEqual(a.read(), b.read(), "the planted copy equals the product")
        text, failed, m_bad = run_bench("planted", d)
        self.assertGreater(m_bad, 10, text[-600:])
        self.assertGreaterEqual(failed, 1)
        self.assertRegex(text, r"(?m)^FAIL: no M outside 7\.\.24 at a DIV rise")
        # the line that fails a deck (Runner.run: a line that begins with "error")
        lines = [ln for ln in text.splitlines() if re.search(r"(?i)^\s*error", ln)]
        self.assertEqual(len(lines), m_bad)
        self.assertRegex(lines[0], r"^Error: phase_cosim: M = (25|2[6-9]|3[01]|[0-6]) outside 7\.\.24")


if __name__ == "__main__":
    unittest.main()
