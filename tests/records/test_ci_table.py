"""Tests of tools/ci_table.py (the CI time table, review G14) on tests/cases/ci_run, a run folder's
shape with known answers: wall minutes set through the files' times, CPU from bench_cpu_s and from the
whole run's `times`; the longest bench picked in both orders; missing, truncated or garbled input fails.
Run: python3 -m unittest discover -s tests/records -p 'test_ci_table.py'"""
import os
import shutil
import subprocess
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(HERE))
TOOL = os.path.join(ROOT, "tools", "ci_table.py")
CASE = os.path.join(ROOT, "tests", "cases", "ci_run")
T0 = 1_800_000_000


def write(path, text, mode="w"):
    with open(path, mode) as f:
        f.write(text)


def span(folder, seconds):
    """Every file of the folder at T0, its last one T0 + seconds."""
    files = sorted(os.path.join(folder, f) for f in os.listdir(folder))
    for f in files:
        os.utime(f, (T0, T0))
    os.utime(files[-1], (T0 + seconds, T0 + seconds))


class CiTable(unittest.TestCase):
    def setUp(self):
        self.tmp = tempfile.mkdtemp()
        self.run = os.path.join(self.tmp, "signoff")
        shutil.copytree(CASE, self.run)
        self.spec = os.path.join(self.run, "alpcap", "spec")
        span(os.path.join(self.spec, "cycles", "tt"), 600)      # 10.0 wall minutes
        span(os.path.join(self.spec, "lock_tt", "tt"), 3660)    # 61.0
        self.single(os.path.join(self.spec, "logic", "tt", "command.log"), 120)

    def single(self, path, seconds):
        """A one-file folder: the folder's span is 0; add an empty marker file at T0 + seconds."""
        os.utime(path, (T0, T0))
        mark = os.path.join(os.path.dirname(path), "end.txt")
        write(mark, "")
        os.utime(mark, (T0 + seconds, T0 + seconds))

    def tearDown(self):
        shutil.rmtree(self.tmp)

    def table(self, expect_ok=True):
        r = subprocess.run([sys.executable, TOOL, self.spec, "abc1234", "2026-12-21"], capture_output=True, text=True)
        if expect_ok:
            self.assertEqual(r.returncode, 0, r.stderr)
        return r

    def row(self, out, bench):
        rows = [l for l in out.splitlines() if l.startswith(f"| {bench} |")]
        self.assertEqual(len(rows), 1, out)
        return [c.strip() for c in rows[0].strip("|").split("|")]

    def test_known_answers(self):
        out = self.table().stdout
        self.assertIn("of 2026-12-21 at commit abc1234", " ".join(out.split()))
        self.assertEqual(self.row(out, "cycles"), ["cycles", "tt", "1", "41", "8.4", "10.0", "9.0", "4.5 % (CPU)"])
        self.assertEqual(self.row(out, "lock_tt"), ["lock_tt", "tt", "1", "450", "60.0", "61.0", "not recorded",
                                                    "30.5 % (wall)"])
        self.assertEqual(self.row(out, "logic"), ["logic", "tt", "0", "0", "not in its logs", "2.0", "not recorded",
                                                  "1.0 % (wall)"])
        self.assertIn("Sum of the folders' wall minutes: 73; of the shares: 72 minutes (36 % of the 200-minute aim; "
                      "CPU for 1 of 3 folders, 9.0 CPU minutes", out)
        self.assertIn("own CPU time (user + sys of every process it waited for, bash's `times` after `signoff run` "
                      "in `make test`): 251 minutes", out)
        self.assertIn("Longest bench run: 61 wall minutes", out)

    def test_longest_in_both_orders(self):
        # the longest folder sorting first (agree) and last (lock_tt, as above)
        agree = os.path.join(self.spec, "agree", "tt")
        os.makedirs(agree)
        write(os.path.join(agree, "command.log"), "bench_cpu_s = 4200\n")
        self.single(os.path.join(agree, "command.log"), 70 * 60)
        out = self.table().stdout
        self.assertIn("Longest bench run: 70 wall minutes", out)
        self.assertEqual(self.row(out, "agree")[6:], ["70.0", "35.0 % (CPU)"])

    def test_no_times_file(self):
        os.remove(os.path.join(self.run, "alpcap.cpu"))
        out = self.table().stdout
        self.assertIn("own CPU time: not recorded", out)

    def test_missing_spec_fails(self):
        shutil.rmtree(self.spec)
        r = self.table(expect_ok=False)
        self.assertNotEqual(r.returncode, 0)
        self.assertIn("missing", r.stderr)

    def test_empty_folder_fails(self):
        os.makedirs(os.path.join(self.spec, "settle", "ff"))
        r = self.table(expect_ok=False)
        self.assertNotEqual(r.returncode, 0)
        self.assertIn("settle/ff", r.stderr)

    def test_garbled_cpu_line_fails(self):
        with open(os.path.join(self.spec, "cycles", "tt", "command.log"), "a") as f:
            f.write("bench_cpu_s = about ten minutes\n")
        r = self.table(expect_ok=False)
        self.assertNotEqual(r.returncode, 0)
        self.assertIn("garbled", r.stderr)

    def test_truncated_times_fails(self):
        write(os.path.join(self.run, "alpcap.cpu"), "0m0.012s 0m0.004s\n")
        r = self.table(expect_ok=False)
        self.assertNotEqual(r.returncode, 0)
        self.assertIn("times", r.stderr)

    def test_unread_stop_fails(self):
        write(os.path.join(self.spec, "lock_tt", "tt", "run.sp"), ".tran 5p {later} 0 5p\n", "a")
        r = self.table(expect_ok=False)
        self.assertNotEqual(r.returncode, 0)
        self.assertIn("tran stop", r.stderr)


if __name__ == "__main__":
    unittest.main()
