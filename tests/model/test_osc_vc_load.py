"""Tests of the model bench's oscillator load on VC and its coarse-code choice (benches/model/measure.py,
osc_vc_load and osc_search_coarse): a VC source's current made from a known capacitance (a charge
pulse at each step, on top of a square-wave feedthrough that averages out) gives that capacitance back
within 2 %, both step signs; a capacitance of 2x reads 2x; a reversed sign of the current (no charge
into VC) and a missing window fail; the search picks the coarse code the logic's rule gives on a
table with a known answer, and the nearer of K and K + 1.
Run: python3 -m unittest discover -s tests/model -p 'test_*.py'"""
import contextlib
import io
import os
import sys
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.join(ROOT, "benches", "model"))
import measure as m  # noqa: E402

T_VSTEP = 20e-12


def waveform(c, dwells, sign=1.0, dt=0.2e-12, ripple=0.2e-6, period=250e-12):
    """i(Vvc) as ngspice writes it (current into the source's + node, so a charge INTO VC is negative
    current): at each dwell's start a step of v - v_prev charged through c over T_VSTEP (a constant
    current), plus a square-wave feedthrough of +-ripple at the ring's period (no net charge). The
    read's window (120 ps) is not a whole number of periods, so a feedthrough leaves up to ripple x
    120 ps in it: 0.2 uA against 40 fF x 0.13 V is 0.5 % (2 uA would be 5 %)."""
    t_end = dwells[-1][6]
    n = int(round(t_end / dt)) + 1
    t = [k * dt for k in range(n)]
    i = []
    for tk in t:
        x = ripple if int(tk / (period / 2)) % 2 == 0 else -ripple
        for j, (k, b, lv, v, t0, _, _) in enumerate(dwells):
            if j and t0 <= tk < t0 + T_VSTEP:
                x += -sign * c * (v - dwells[j - 1][3]) / T_VSTEP
        i.append(x)
    return t, i


def make_dwells(levels, t0=1e-9, length=1.5e-9):
    out, t = [], t0
    for lv, v in enumerate(levels):
        out.append((1, 16, lv, v, t, t + 0.3e-9, t + length))
        t += length
    return out


class VcLoad(unittest.TestCase):
    def test_known_capacitance_rising_and_falling(self):
        for levels in ([0.15, 0.28, 0.42, 0.55], [0.55, 0.42, 0.28, 0.15]):
            d = make_dwells(levels)
            t, i = waveform(40e-15, d)
            got = m.osc_vc_load(t, i, d, T_VSTEP)
            self.assertEqual(sorted(got), [(1, 16, 1), (1, 16, 2), (1, 16, 3)])
            for v in got.values():
                self.assertAlmostEqual(v / 40e-15, 1.0, delta=0.02)

    def test_twice_the_capacitance_reads_twice(self):
        d = make_dwells([0.15, 0.28, 0.42, 0.55])
        a = m.osc_vc_load(*waveform(30e-15, d), d, T_VSTEP)
        b = m.osc_vc_load(*waveform(60e-15, d), d, T_VSTEP)
        for key in a:
            self.assertAlmostEqual(b[key] / a[key], 2.0, delta=0.04)

    def test_wrong_sign_fails(self):
        d = make_dwells([0.15, 0.28, 0.42, 0.55])
        t, i = waveform(40e-15, d, sign=-1.0)
        with contextlib.redirect_stderr(io.StringIO()), self.assertRaises(SystemExit):
            m.osc_vc_load(t, i, d, T_VSTEP)

    def test_truncated_waveform_fails(self):
        d = make_dwells([0.15, 0.28, 0.42, 0.55])
        t, i = waveform(40e-15, d)
        cut = int(len(t) * 0.6)
        with contextlib.redirect_stderr(io.StringIO()), self.assertRaises(SystemExit):
            m.osc_vc_load(t[:cut], i[:cut], d, T_VSTEP)


class SearchCoarse(unittest.TestCase):
    VCS = [0.15, 0.2833, 0.4167, 0.55]

    def osc(self, fmid):
        """An osc tuple whose band 16 runs at fmid[k] at VC = 0.35 V (flat in VC, so the interpolation
        gives fmid exactly)."""
        return (self.VCS, len(fmid), {(k, 16): [f] * 4 for k, f in enumerate(fmid)})

    def test_rule(self):
        # 2 GHz, 3.5, 4.5, 5.5: keep bit 1 (3.5 <= 4)? trial 2 gives 4.5 > 4: no; trial 1 gives 3.5: yes;
        # then the nearer of 1 (3.5) and 2 (4.5): equal distance keeps 1
        self.assertEqual(m.osc_search_coarse(self.osc([2e9, 3.5e9, 4.5e9, 5.5e9]), 0.35), 1)
        # 3.9 and 4.05: 4.05 is nearer: 2
        self.assertEqual(m.osc_search_coarse(self.osc([2e9, 3.0e9, 4.05e9, 5.5e9]), 0.35), 2)
        # every code below the target: the top code
        self.assertEqual(m.osc_search_coarse(self.osc([1e9, 2e9, 2.5e9, 3e9]), 0.35), 3)
        # every code above it: code 0
        self.assertEqual(m.osc_search_coarse(self.osc([5e9, 6e9, 7e9, 8e9]), 0.35), 0)

    def test_vmid_outside_levels_fails(self):
        with contextlib.redirect_stderr(io.StringIO()), self.assertRaises(SystemExit):
            m.osc_search_coarse(self.osc([2e9, 3.5e9, 4.5e9, 5.5e9]), 0.6)


if __name__ == "__main__":
    unittest.main()
