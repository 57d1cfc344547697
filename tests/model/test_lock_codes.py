"""Tests of lock_tt's code check in benches/model/measure.py (lock_codes_read, lock_codes_compare: the
model bench at tt against benches/lock_codes.inc, review G10) on copies of a lock_codes.inc written as
lock_codes_main writes it (tests/cases/lock_codes_case.inc): equal codes pass, each code's difference is
found, the fine code's and VC's tolerances hold at their edges both ways, and a pin, parameter or
argument that disagrees, is missing or is garbled fails.
Run: python3 -m unittest discover -s tests/model -p 'test_*.py'"""
import contextlib
import io
import os
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.join(ROOT, "benches", "model"))
import measure as m  # noqa: E402

CASE = os.path.join(ROOT, "tests", "cases", "lock_codes_case.inc")
WANT = {"coarse": 1, "band": 22, "ip": 12, "ts": 130, "tz": 129, "fine": 263, "vc": 0.3341, "vz": 0.3341,
        "tau_lock": 5.7e-7}


def with_text(edit):
    """A copy of the case file with edit(text) applied; returns its path (a temporary file)."""
    with open(CASE) as f:
        text = edit(f.read())
    fd, path = tempfile.mkstemp(suffix=".inc")
    with os.fdopen(fd, "w") as f:
        f.write(text)
    return path


def read_fails(test, edit):
    path = with_text(edit)
    try:
        with contextlib.redirect_stderr(io.StringIO()), test.assertRaises(SystemExit):
            m.lock_codes_read(path)
    finally:
        os.unlink(path)


class Read(unittest.TestCase):
    def test_reads_the_codes(self):
        c = m.lock_codes_read(CASE)
        for k in ("coarse", "band", "ip", "ts", "tz", "fine"):
            self.assertEqual(c[k], WANT[k], k)
        self.assertAlmostEqual(c["vc"], 0.3341, places=6)
        self.assertAlmostEqual(c["tau_lock"], 5.7e-7, delta=1e-12)
        self.assertEqual(c["at"], ("tt", "25", "0.7"))

    def test_pin_against_parameter(self):
        # B0 high: band 23 on the pins, 22 in code_band and +band=
        read_fails(self, lambda t: t.replace("Vb0 B0 0 0", "Vb0 B0 0 {vdd}"))

    def test_argument_against_parameter(self):
        read_fails(self, lambda t: t.replace('"+ts=130"', '"+ts=128"'))

    def test_missing_pin(self):
        read_fails(self, lambda t: t.replace("Vf8 F8 0 {vdd}\n", ""))

    def test_missing_parameter_or_line(self):
        read_fails(self, lambda t: t.replace(" code_fine=263", ""))
        read_fails(self, lambda t: t.replace("tau_lock=", "tau_lok="))
        read_fails(self, lambda t: t.replace("* Measured at corner", "* Measured on corner"))

    def test_garbled(self):
        read_fails(self, lambda t: t.replace("code_ip=12", "code_ip=1x2"))
        read_fails(self, lambda t: t.replace("vc0=0.3341", "vc0=abc"))
        read_fails(self, lambda t: t.replace("Vp2 P2 0 {vdd}", "Vp2 P2 0 0.35"))
        read_fails(self, lambda t: t[: len(t) // 2])   # truncated

    def test_missing_file(self):
        with contextlib.redirect_stderr(io.StringIO()), self.assertRaises(SystemExit):
            m.lock_codes_read(CASE + ".none")


class Compare(unittest.TestCase):
    def diff(self, **change):
        want = dict(WANT, **change)
        return m.lock_codes_compare(want, CASE)

    def test_equal(self):
        self.assertEqual(self.diff(), [])

    def test_each_code_exactly(self):
        for k in ("coarse", "band", "ip", "ts", "tz"):
            for d in (-1, 1):
                out = self.diff(**{k: WANT[k] + d})
                self.assertEqual(len(out), 1, (k, d))
                self.assertTrue(out[0].startswith(k + ":"), out)

    def test_fine_tolerance_both_ways(self):
        for d in (-m.LOCK_FINE_TOL, m.LOCK_FINE_TOL):
            self.assertEqual(self.diff(fine=WANT["fine"] + d), [], d)
        for d in (-m.LOCK_FINE_TOL - 1, m.LOCK_FINE_TOL + 1):
            self.assertEqual(len(self.diff(fine=WANT["fine"] + d)), 1, d)
        self.assertEqual(m.LOCK_FINE_TOL, 2)

    def test_vc_vz_tolerance_both_ways(self):
        for k in ("vc", "vz"):
            self.assertEqual(self.diff(**{k: WANT[k] + 1.9e-3}), [])
            self.assertEqual(self.diff(**{k: WANT[k] - 1.9e-3}), [])
            self.assertEqual(len(self.diff(**{k: WANT[k] + 2.1e-3})), 1)
            self.assertEqual(len(self.diff(**{k: WANT[k] - 2.1e-3})), 1)

    def test_tau(self):
        self.assertEqual(self.diff(tau_lock=5.7e-7 * 1.015), [])
        self.assertEqual(len(self.diff(tau_lock=5.7e-7 * 2)), 1)
        self.assertEqual(len(self.diff(tau_lock=5.7e-7 / 2)), 1)

    def test_old_codes_differ(self):
        # the codes the deck ran before the review (band 21, Ip 13, TS 128, fine 174) against today's
        out = self.diff(band=21, ip=13, ts=128, fine=174)
        self.assertEqual(sorted(x.split(":")[0] for x in out), ["band", "fine", "ip", "ts"])


if __name__ == "__main__":
    unittest.main()
