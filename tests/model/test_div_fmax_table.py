"""Tests of tools/div_fmax_table.py (the divider's f_max table, review G2): run folders with known
figures give the known ratios and states, the least ratio is picked in both orders, a sweep without
a miss gives a lower bound, and a missing, dirty, truncated or stopped run fails.
Run: python3 -m unittest discover -s tests/model -p 'test_*.py'"""
import io
import os
import sys
import tempfile
import unittest
from contextlib import redirect_stderr

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "tools"))
import div_fmax_table as t  # noqa: E402


def fmax_log(fmax, ffail, steps=3, stopped=0, drop=None):
    lines = ["Circuit: div_fmax"]
    f = 6e9
    for k in range(steps):
        lines.append("step %d: %.4E Hz, %d misses of 25 intervals, CKP swing 95 %% vdd"
                     % (k, f, 1 if (k == steps - 1 and ffail > 0) else 0))
        f *= 1.1
    figs = {"fmax_ghz": fmax, "ffail_ghz": ffail, "fail_j": 7, "fail_prev": 24, "fail_n": 7,
            "fail_count": 8.0, "fail_late": 1, "fail_errors": 2, "fail_pp_pct": 94.0,
            "steps": steps, "sim_stopped": stopped}
    for name, value in figs.items():
        if name != drop:
            lines.append("%s = %.10e" % (name, value))
    return "\n".join(lines) + "\n"


def ring_log(fvdd, ended=1):
    figs = {"f_vdd_ghz": fvdd, "f_top_ghz": fvdd * 0.9, "f_mid_ghz": fvdd * 0.75, "ring_pp_v": 0.45,
            "vt_v": 0.46, "ended": ended}
    return "\n".join("%s = %.10e" % kv for kv in figs.items()) + "\n"


def write(root, bench, corner, temp, text, stamp="commit abc1234 date 2026-12-21"):
    p = t.point_name(corner, temp)
    d = os.path.join(root, "%s_%s" % (bench, p))
    run = os.path.join(d, "spec", bench, "%s_temp_%s.0" % (corner, temp))
    os.makedirs(run, exist_ok=True)
    with open(os.path.join(run, "run.log"), "w") as f:
        f.write(text)
    if stamp is not None:
        with open(os.path.join(d, "stamp.txt"), "w") as f:
            f.write(stamp + "\n")


def fill(root, special=None):
    """Every point at f_max 12 GHz against 8 GHz reachable (ratio 1.5), except those in special:
    {(corner, temp): (fmax, ffail, fvdd)}."""
    special = special or {}
    for c, tp in t.POINTS:
        fmax, ffail, fvdd = special.get((c, tp), (12.0, 12.6, 8.0))
        write(root, "div_fmax", c, tp, fmax_log(fmax, ffail))
        write(root, "div_ring_top", c, tp, ring_log(fvdd))


def read(path):
    with open(path) as f:
        return f.read()


def run(root, doc):
    err = io.StringIO()
    with redirect_stderr(err):
        rc = t.main(["div_fmax_table.py", root, doc])
    return rc, err.getvalue()


class Table(unittest.TestCase):
    def test_known_ratios_and_states(self):
        with tempfile.TemporaryDirectory() as root:
            # ff -40: 10 GHz against 9.5 (1.05, missed); tt 25: 10 against 9 (1.11, met)
            fill(root, {("ff", "-40"): (10.0, 10.5, 9.5), ("tt", "25"): (10.0, 10.5, 9.0)})
            doc = os.path.join(root, "doc.md")
            rc, err = run(root, doc)
            self.assertEqual(rc, 0, err)
            text = read(doc)
            ff = [l for l in text.splitlines() if l.startswith("| ff | -40 |")][0]
            tt = [l for l in text.splitlines() if l.startswith("| tt | 25 |")][0]
            self.assertIn("| 1.05 | missed |", ff)
            self.assertIn("| 1.11 | met |", tt)
            self.assertIn("24 -> 7 (change at the window's latest point) counted 8.00", ff)
            self.assertIn("Least ratio: 1.05 at ff -40 C", text)
            self.assertIn("Missed (f_max < 1.1 x the reachable frequency) at 1 of 7 points: ff -40 C.", text)
            self.assertIn("make div-fmax-ff-m40, abc1234, 2026-12-21", text)

    def test_worst_in_both_orders(self):
        for a, b in [((10.0, 10.5, 9.5), (10.0, 10.5, 9.0)), ((10.0, 10.5, 9.0), (10.0, 10.5, 9.5))]:
            with tempfile.TemporaryDirectory() as root:
                fill(root, {("ss", "-40"): a, ("ss", "125"): b})
                doc = os.path.join(root, "doc.md")
                self.assertEqual(run(root, doc)[0], 0)
                where = "ss -40 C" if a[2] == 9.5 else "ss 125 C"
                self.assertIn("Least ratio: 1.05 at %s" % where, read(doc))

    def test_no_miss_is_a_lower_bound(self):
        with tempfile.TemporaryDirectory() as root:
            fill(root, {("tt", "125"): (20.0, -1, 10.0)})
            doc = os.path.join(root, "doc.md")
            self.assertEqual(run(root, doc)[0], 0)
            row = [l for l in read(doc).splitlines() if l.startswith("| tt | 125 |")][0]
            self.assertIn("| >= 20.00 | - | none up to the last step |", row)
            self.assertIn("| >= 2.00 | met |", row)

    def test_written_part_kept(self):
        with tempfile.TemporaryDirectory() as root:
            fill(root)
            doc = os.path.join(root, "doc.md")
            with open(doc, "w") as f:
                f.write("old table\n" + t.MARK + "\nWritten discussion.\n")
            self.assertEqual(run(root, doc)[0], 0)
            text = read(doc)
            self.assertNotIn("old table", text)
            self.assertTrue(text.endswith(t.MARK + "\nWritten discussion.\n"))

    def test_bad_inputs_fail(self):
        cases = {
            "no stamp": lambda r: os.remove(os.path.join(r, "div_fmax_ss_125", "stamp.txt")),
            "dirty": lambda r: write(r, "div_fmax", "ss", "125", fmax_log(12, 12.6),
                                     stamp="commit abc1234-dirty date 2026-12-21"),
            "garbled stamp": lambda r: write(r, "div_fmax", "ss", "125", fmax_log(12, 12.6), stamp="abc"),
            "truncated": lambda r: write(r, "div_fmax", "ss", "125", fmax_log(12, 12.6, drop="sim_stopped")),
            "stopped": lambda r: write(r, "div_fmax", "ss", "125", fmax_log(12, 12.6, stopped=1)),
            "miss below fmax": lambda r: write(r, "div_fmax", "ss", "125", fmax_log(12, 11.0)),
            "ring not ended": lambda r: write(r, "div_ring_top", "ss", "125", ring_log(8.0, ended=0)),
            "garbled step": lambda r: write(r, "div_fmax", "ss", "125",
                                            fmax_log(12, 12.6).replace("6.0000E+09", "6.0.0E+09")),
            "no log": lambda r: os.remove(os.path.join(r, "div_ring_top_ss_125", "spec", "div_ring_top",
                                                       "ss_temp_125.0", "run.log")),
        }
        for name, spoil in cases.items():
            with self.subTest(name), tempfile.TemporaryDirectory() as root:
                fill(root)
                spoil(root)
                doc = os.path.join(root, "doc.md")
                rc, err = run(root, doc)
                self.assertEqual(rc, 1, name)
                self.assertIn("div_fmax_table:", err)
                self.assertFalse(os.path.exists(doc), name)


if __name__ == "__main__":
    unittest.main()
