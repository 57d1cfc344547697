"""Tests of benches/lock_cosim.sv, lock_tt's d_cosim top (its bit 14: the logic's codes moved from the
pins', review G10): tests/cases/tb_lock_cosim.sv in Icarus, once with nothing planted (bit 14 stays
low through the warm start, ACQ off and LOCK) and once for each planted case (a code stepped, a code X,
a code moved for one cycle: bit 14 rises and stays).
Run: python3 -m unittest discover -s tests/model -p 'test_*.py' (needs iverilog and vvp)."""
import glob
import os
import subprocess
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
ARGS = ["+nint=16", "+coarse=1", "+band=22", "+ip=12", "+ts=130", "+tz=129", "+fine=263"]


class LockCosim(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.tmp = tempfile.TemporaryDirectory()
        cls.vvp = os.path.join(cls.tmp.name, "tb_lock_cosim.vvp")
        src = [os.path.join(ROOT, "tests", "cases", "tb_lock_cosim.sv"), os.path.join(ROOT, "benches", "lock_cosim.sv")]
        src += sorted(glob.glob(os.path.join(ROOT, "rtl", "*.sv")))
        out = subprocess.run(["iverilog", "-g2012", "-s", "tb_lock_cosim", "-o", cls.vvp] + src,
                             capture_output=True, text=True)
        if out.returncode != 0:
            raise AssertionError(f"iverilog failed:\n{out.stdout}{out.stderr}")

    @classmethod
    def tearDownClass(cls):
        cls.tmp.cleanup()

    def run_case(self, plant):
        out = subprocess.run(["vvp", "-n", self.vvp] + ARGS + [f"+plant={plant}"], capture_output=True,
                             text=True, timeout=300)
        log = out.stdout + out.stderr
        self.assertEqual(out.returncode, 0, log[-3000:])
        self.assertIn("6 passed, 0 failed", log, log[-3000:])
        return log

    def test_nothing_planted(self):
        log = self.run_case(0)
        self.assertNotIn("lock_cosim: t=", log)

    def test_planted_cases(self):
        for plant in (1, 2, 3):
            with self.subTest(plant=plant):
                log = self.run_case(plant)
                self.assertIn("the logic's codes moved from the pins'", log)


if __name__ == "__main__":
    unittest.main()
