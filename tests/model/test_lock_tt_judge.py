"""Tests of lock_tt's judgement (the control section of benches/loop_tt.inc: settle's hold rule over
the cycles after LOCK, the trim-pin check, lock_flag) on a mock deck whose sources give known phase
errors (tests/cases/lock_tt_mock.sp): a known mean and drift, the drift's sign both ways, a late and a
missing LOCK, a code that moved in the logic and one that differs on a pin.
Run: python3 -m unittest discover -s tests/model -p 'test_*.py' (needs ngspice)."""
import os
import re
import subprocess
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
TAU_NS = 570.0   # tau_lock of the mock


def control_section():
    with open(os.path.join(ROOT, "benches", "loop_tt.inc")) as f:
        text = f.read()
    a, b = text.find("\n.control"), text.find("\n.endc")
    if a < 0 or b < a:
        raise AssertionError("benches/loop_tt.inc has no .control ... .endc section")
    ctl = text[a + 1:b + 6]
    if not re.search(r"^run$", ctl, re.M):
        raise AssertionError("benches/loop_tt.inc's control section has no `run` line")
    # the mock has sources alone: a 10 ps step is plenty and takes seconds
    return re.sub(r"^run$", "tran 10p 450n 0 10p", ctl, count=1, flags=re.M)


def judge(dly="5p", eps="0", tlk="400.4n", moved="0", f8="0.7"):
    with open(os.path.join(ROOT, "tests", "cases", "lock_tt_mock.sp")) as f:
        head = f.read()
    for k, v in (("DLY", dly), ("EPS", eps), ("TLK", tlk), ("MOVED", moved), ("F8", f8)):
        head = head.replace(f"@{k}@", v)
    if "@" in head:
        raise AssertionError("tests/cases/lock_tt_mock.sp: a field left unfilled")
    with tempfile.TemporaryDirectory() as d:
        deck = os.path.join(d, "mock.sp")
        with open(deck, "w") as f:
            f.write(head + control_section() + "\n.end\n")
        out = subprocess.run(["ngspice", "-b", deck], cwd=d, capture_output=True, text=True, timeout=300)
    log = out.stdout + out.stderr
    if out.returncode != 0:
        raise AssertionError(f"ngspice exited with {out.returncode}:\n{log[-2000:]}")
    figs = {}
    for m in re.finditer(r"^(\w+)\s*=\s*(\S+)", log, re.M):
        try:
            figs[m.group(1)] = float(m.group(2))
        except ValueError:
            pass
    errors = [l for l in log.splitlines() if re.match(r"\s*Error", l)]
    return figs, errors


class Hold(unittest.TestCase):
    def test_flat_inside_window_holds(self):
        f, err = judge(dly="5p")
        self.assertEqual(err, [])
        self.assertEqual(f["hold_cycles"], 11)            # REF edges 100 .. 110 after LOCK at 400.4 ns
        self.assertAlmostEqual(f["phase_mean_ps"], 5.0, delta=0.1)
        self.assertAlmostEqual(f["phase_drift_ps_per_us"], 0.0, delta=1.0)
        self.assertAlmostEqual(f["phase_held_ps"], 5.0, delta=0.3)
        self.assertEqual(f["lock_flag"], 1)
        self.assertEqual(f["pins_differ"], 0)

    def test_drift_carried_over_tau(self):
        # 43 ps/us (the review's drifting lock): mean 5 + 0.172 x 105 ps, held = mean + 43e-3 x 570
        f, err = judge(dly="5p", eps="4.3e-5")
        self.assertEqual(err, [])
        self.assertAlmostEqual(f["phase_drift_ps_per_us"], 43.0, delta=1.5)
        mean = 5 + 0.172 * 105
        self.assertAlmostEqual(f["phase_mean_ps"], mean, delta=0.3)
        self.assertAlmostEqual(f["phase_held_ps"], mean + f["phase_drift_ps_per_us"] * 1e-3 * TAU_NS, delta=0.1)
        self.assertEqual(f["lock_flag"], 0)

    def test_drift_of_the_other_sign_counts_too(self):
        # phase error 20 - 0.172 k ps: a small mean (about 2 ps) on a falling line still fails
        f, _ = judge(dly="20p", eps="-4.3e-5")
        self.assertAlmostEqual(f["phase_drift_ps_per_us"], -43.0, delta=1.5)
        self.assertLess(abs(f["phase_mean_ps"]), 3.0)
        self.assertGreater(f["phase_held_ps"], 20.0)
        self.assertEqual(f["lock_flag"], 0)

    def test_mean_sign_and_window(self):
        inside, _ = judge(dly="-15p")
        self.assertAlmostEqual(inside["phase_mean_ps"], -15.0, delta=0.1)
        self.assertAlmostEqual(inside["phase_held_ps"], 15.0, delta=0.3)
        self.assertEqual(inside["lock_flag"], 1)
        outside, _ = judge(dly="25p")
        self.assertAlmostEqual(outside["phase_held_ps"], 25.0, delta=0.3)
        self.assertEqual(outside["lock_flag"], 0)

    def test_late_lock_is_no_hold(self):
        f, _ = judge(tlk="440.4n")
        self.assertEqual(f["hold_cycles"], 1)
        self.assertEqual(f["lock_flag"], 0)

    def test_no_lock_fails_without_other_errors(self):
        f, err = judge(tlk="900n")
        self.assertEqual(f["hold_cycles"], 0)
        self.assertEqual(f["lock_flag"], 0)
        # only the measures the bench lists under may_fail (t_lock, t_lock_last) may fail
        self.assertTrue(all(re.search(r"\bt_lock(_last)?\b", e) for e in err), err)


class Pins(unittest.TestCase):
    def test_logic_codes_moved(self):
        f, _ = judge(moved="0.7")
        self.assertEqual(f["codes_moved"], 1)
        self.assertEqual(f["pins_differ"], 1)
        self.assertEqual(f["lock_flag"], 0)

    def test_pin_differs(self):
        f, _ = judge(f8="0")
        self.assertEqual(f["pin_fine"], 263 - 256)
        self.assertEqual(f["pin_band"], 22)
        self.assertEqual(f["pins_differ"], 1)
        self.assertEqual(f["lock_flag"], 0)


if __name__ == "__main__":
    unittest.main()
