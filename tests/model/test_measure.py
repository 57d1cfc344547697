"""Tests of the measurements in benches/model/measure.py (the bench `model`'s figures from ngspice's
waveforms): signals with known answers, tight enough to catch a factor of 2 or a swapped edge or
sign; unequal values in both orders where a figure is picked; missing or garbled input fails.
Run: python3 -m unittest discover -s tests/model -p 'test_*.py'"""
import math
import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "benches", "model"))
import measure as m  # noqa: E402


def square(f, t_end, dt=1e-12, delay=0.0, vdd=0.7, rise=20e-12):
    """A square wave of frequency f with linear edges, sampled every dt."""
    t, v = [], []
    n = int(t_end / dt)
    for i in range(n):
        x = i * dt
        ph = ((x - delay) * f) % 1.0 if x >= delay else 0.75
        edge = rise * f
        if ph < edge:
            y = ph / edge
        elif ph < 0.5:
            y = 1.0
        elif ph < 0.5 + edge:
            y = 1.0 - (ph - 0.5) / edge
        else:
            y = 0.0
        t.append(x)
        v.append(y * vdd)
    return t, v


class Crossings(unittest.TestCase):
    def test_ramp_crossing_time(self):
        t = [0, 1e-9, 2e-9]
        v = [0.0, 0.7, 0.0]
        self.assertAlmostEqual(m.crossings(t, v, 0.35, True)[0], 0.5e-9, delta=1e-15)
        self.assertAlmostEqual(m.crossings(t, v, 0.35, False)[0], 1.5e-9, delta=1e-15)

    def test_frequency_of_a_square_wave(self):
        t, v = square(4e9, 3e-9)
        e = m.crossings(t, v, 0.35, True)
        self.assertAlmostEqual(m.freq_from_edges(e, 1e-9, 3e-9, "t") / 4e9, 1.0, delta=1e-3)
        t, v = square(2e9, 3e-9)  # half the frequency reads half
        e2 = m.crossings(t, v, 0.35, True)
        self.assertAlmostEqual(m.freq_from_edges(e2, 1e-9, 3e-9, "t") / 2e9, 1.0, delta=1e-3)

    def test_too_few_edges_fail(self):
        with self.assertRaises(SystemExit):
            m.freq_from_edges([1e-9], 0, 2e-9, "t")


class Pulse(unittest.TestCase):
    def test_width_and_sign_of_edges(self):
        t = [0, 1.00e-9, 1.01e-9, 1.03e-9, 1.04e-9, 2e-9]
        v = [0, 0, 0.7, 0.7, 0, 0]
        r, f = m.pulse(t, v, 0.35, 0, 2e-9, "t")
        self.assertAlmostEqual(f - r, 30e-12, delta=1e-16)  # 1.005 to 1.035 ns
        self.assertLess(r, f)

    def test_no_pulse_or_no_end_fails(self):
        with self.assertRaises(SystemExit):
            m.pulse([0, 1e-9], [0, 0], 0.35, 0, 1e-9, "t")
        with self.assertRaises(SystemExit):
            m.pulse([0, 1e-9, 2e-9], [0, 0.7, 0.7], 0.35, 0, 2e-9, "t")


class Integral(unittest.TestCase):
    def test_charge_of_a_known_pulse(self):
        # 20 uA for 25 ps (plus linear 5 ps edges): 20e-6 * 30e-12 = 0.6 fC
        t = [0, 1e-9, 1.005e-9, 1.030e-9, 1.035e-9, 4e-9]
        i = [0, 0, 20e-6, 20e-6, 0, 0]
        self.assertAlmostEqual(m.integ(t, i, 0, 4e-9), 20e-6 * 30e-12, delta=1e-21)
        self.assertAlmostEqual(m.integ(t, [-x for x in i], 0, 4e-9), -20e-6 * 30e-12, delta=1e-21)
        # half the window cuts the pulse in the middle of its top
        self.assertAlmostEqual(m.integ(t, i, 0, 1.0175e-9), 20e-6 * 15e-12, delta=1e-21)

    def test_window_outside_the_waveform_fails(self):
        with self.assertRaises(SystemExit):
            m.integ([0, 1e-9], [0, 0], 0, 2e-9)


class Windows(unittest.TestCase):
    # (offset ps, WIN_N, WIN_W, EARLY): narrow between 20 and 23 ps, wide between 90 and 105
    LADDER = [(-2, True, True, False), (-1, True, True, False), (1, True, True, True), (2, True, True, True),
              (10, True, True, True), (20, True, True, True), (23, False, True, True), (30, False, True, True),
              (90, False, True, True), (105, False, False, True), (170, False, False, True)]

    def test_edges_of_a_known_ladder(self):
        notes = []
        self.assertAlmostEqual(m.window_edge(self.LADDER, 0, "narrow", notes), 21.5e-12, delta=1e-16)
        self.assertAlmostEqual(m.window_edge(self.LADDER, 1, "wide", notes), 97.5e-12, delta=1e-16)
        self.assertEqual(notes, [])

    def test_order_of_the_ladder_does_not_matter(self):
        rev = list(reversed(self.LADDER))
        self.assertAlmostEqual(m.window_edge(rev, 0, "narrow", []), 21.5e-12, delta=1e-16)
        self.assertAlmostEqual(m.early_offset(rev), 0.0, delta=1e-16)

    def test_shut_and_open_windows_are_noted(self):
        shut = [(o, False, w, e) for o, n, w, e in self.LADDER]
        notes = []
        self.assertEqual(m.window_edge(shut, 0, "narrow", notes), 0.0)
        wide_open = [(o, n, True, e) for o, n, w, e in self.LADDER]
        self.assertAlmostEqual(m.window_edge(wide_open, 1, "wide", notes), 170e-12, delta=1e-16)
        self.assertEqual(len(notes), 2)

    def test_non_monotonic_window_fails(self):
        bad = list(self.LADDER) + [(150, False, True, True)]  # inside again past an outside read
        with self.assertRaises(SystemExit):
            m.window_edge(bad, 1, "wide", [])

    def test_early_offset_and_its_sign(self):
        shifted = [(o, n, w, o >= 2) for o, n, w, e in self.LADDER]  # EARLY only from +2 ps: offset +1.5 ps
        self.assertAlmostEqual(m.early_offset(shifted), 1.5e-12, delta=1e-16)
        swapped = [(o, n, w, not e) for o, n, w, e in self.LADDER]  # a swapped sign is not monotonic
        with self.assertRaises(SystemExit):
            m.early_offset(swapped)


class Files(unittest.TestCase):
    def test_wrdata_good_truncated_and_garbled(self):
        with tempfile.TemporaryDirectory() as d:
            good = os.path.join(d, "g.txt")
            with open(good, "w") as f:
                f.write("time v(a) v(b)\n0 0 0\n1e-12 0.1 0.2\n")
            self.assertEqual(len(m.wrdata_read(good, 2)), 2)
            short = os.path.join(d, "s.txt")
            with open(short, "w") as f:
                f.write("time v(a) v(b)\n0 0 0\n1e-12 0.1\n")
            with self.assertRaises(SystemExit):
                m.wrdata_read(short, 2)
            empty = os.path.join(d, "e.txt")
            open(empty, "w").close()
            with self.assertRaises(SystemExit):
                m.wrdata_read(empty, 2)

    def test_ports_by_name_and_unknown_port(self):
        with tempfile.TemporaryDirectory() as d:
            net = os.path.join(d, "cells.spice")
            with open(net, "w") as f:
                f.write(".subckt vco VC B0 B1 K0 OUTP OUTN VDD VSS\n.ends\n.subckt lf VC VZ PREC PREZ VMID VSS\n.ends\n")
            nl = m.Netlist(net)
            line = nl.inst("X1", "vco", m.vco_nets(band=2, coarse=1), hi="vdd", lo="0")
            self.assertEqual(line, "X1 vc 0 vdd vdd outp outn vdd 0 vco")  # B0 = 0, B1 = 1, K0 = 1
            self.assertEqual(nl.inst("X2", "lf", m.lf_nets("a", "b", "pc", "pz", "vm")), "X2 a b pc pz vm 0 lf")
            with self.assertRaises(SystemExit):
                nl.inst("X3", "lf", {"VC": "a"})


if __name__ == "__main__":
    unittest.main()


class TestAgreePhaseErrors(unittest.TestCase):
    """The bench agree's phase error of each REF edge: DIV's nearest edge within half a period."""

    def test_known_offsets_both_signs(self):
        # REF at 250 MHz; DIV 30 ps late for 5 edges, then 70 ps early: a swapped sign or a factor
        # of 2 shows
        dt, vdd = 1e-12, 0.7
        tr, vr = square(250e6, 40e-9, dt=dt, delay=1e-9, vdd=vdd)
        td, vd = [], []
        for i, x in enumerate(tr):
            k = int((x - 1e-9) // 4e-9)
            off = 30e-12 if k < 5 else -70e-12
            td.append(x)
            j = int(round((x - off) / dt))
            vd.append(vr[j] if 0 <= j < len(vr) else 0.0)
        pe = m.phase_errors(tr, vr, vd, vdd)
        self.assertGreaterEqual(len(pe), 8)
        for k, (t_ref, e) in enumerate(pe[:8]):
            if k in (4, 5):  # the edge where the offset changes
                continue
            want = 30e-12 if k < 5 else -70e-12
            self.assertIsNotNone(e)
            self.assertAlmostEqual(e, want, delta=1.5e-12, msg=f"edge {k}")

    def test_missing_div_gives_none(self):
        tr, vr = square(250e6, 20e-9, delay=1e-9)
        pe = m.phase_errors(tr, vr, [0.0] * len(tr), 0.7)
        self.assertTrue(pe and all(e is None for _, e in pe))
