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


# The bench agree's figure (review G11): the loop's gain as a phase-step response shows it.
T_CMP = [k * 4e-9 for k in range(10)]   # the bench's 10 REF edges from the step on
PLLSIM = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "build", "model", "pllsim")
PLAN = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "cases", "params_plan.txt")


def response(g, wn2, step=100e-12, t=T_CMP):
    return [-step * y for y in m.agree_shape(t, g, wn2)]


class TestAgreeGain(unittest.TestCase):
    def test_shape_known_values(self):
        # underdamped, critically damped and overdamped: e(0) = 1, slope -g at 0, and a hand value
        for g, wn2 in ((6e7, (4e7) ** 2), (6e7, (3e7) ** 2), (6e7, (2e7) ** 2)):
            y = m.agree_shape([0.0, 1e-12], g, wn2)
            self.assertAlmostEqual(y[0], 1.0, places=12)
            self.assertAlmostEqual((y[1] - y[0]) / 1e-12, -g, delta=g * 1e-3)
        # zeta wn = 3e7, wd = 4e7 at t = 25 ns: exp(-0.75) (cos 1 - 0.75 sin 1)
        want = math.exp(-0.75) * (math.cos(1.0) - 0.75 * math.sin(1.0))
        self.assertAlmostEqual(m.agree_shape([25e-9], 6e7, (3e7) ** 2 + (4e7) ** 2)[0], want, places=9)
        # overdamped: poles at 1e7 and 4e7 (g = 5e7, wn2 = 4e14): s / ((s + 1e7)(s + 4e7)) gives
        # (4 e^-4e7t - e^-1e7t) / 3
        want = (4 * math.exp(-1.0) - math.exp(-0.25)) / 3
        self.assertAlmostEqual(m.agree_shape([25e-9], 5e7, 4e14)[0], want, places=9)

    def test_fit_recovers_a_known_gain_and_a_factor_of_two(self):
        for g, wn2 in ((6.85e7, (4.16e7) ** 2), (2.0e7, (1.2e7) ** 2), (9e7, (3e7) ** 2)):
            gf, wf, rms = m.agree_fit(T_CMP, response(g, wn2), 100e-12, "test")
            self.assertAlmostEqual(gf / g, 1.0, delta=2e-3)
            self.assertLess(rms, 0.05)
            g2, _, _ = m.agree_fit(T_CMP, response(2 * g, wn2), 100e-12, "test")
            self.assertAlmostEqual(g2 / gf, 2.0, delta=0.01)

    def test_gain_error_both_orders(self):
        self.assertAlmostEqual(m.agree_gain_error_pct(1.3, 1.0), 30.0, places=9)
        self.assertAlmostEqual(m.agree_gain_error_pct(1.0, 1.3), 30.0, places=9)
        self.assertAlmostEqual(m.agree_gain_error_pct(2.0, 2.0), 0.0, places=9)
        for bad in ((0.0, 1.0), (1.0, -1.0), (float("nan"), 1.0)):
            with self.assertRaises(SystemExit):
                m.agree_gain_error_pct(*bad)

    def test_half_time(self):
        h = [-100e-12, -80e-12, -40e-12, -10e-12]
        self.assertAlmostEqual(m.agree_t_half([0, 4e-9, 8e-9, 12e-9], h, 100e-12), 4e-9 + 4e-9 * 0.75, delta=1e-15)
        self.assertIsNone(m.agree_t_half([0, 4e-9], [-100e-12, -90e-12], 100e-12))

    def test_truncated_garbled_or_wrong_sign_fails(self):
        h = response(6e7, (4e7) ** 2)
        with self.assertRaises(SystemExit):       # truncated
            m.agree_fit(T_CMP[:5], h[:5], 100e-12, "test")
        with self.assertRaises(SystemExit):       # times and values of different lengths
            m.agree_fit(T_CMP, h[:9], 100e-12, "test")
        with self.assertRaises(SystemExit):       # a point that is not a number
            m.agree_fit(T_CMP, h[:4] + [float("nan")] + h[5:], 100e-12, "test")
        with self.assertRaises(SystemExit):       # the step's sign swapped
            m.agree_fit(T_CMP, [-x for x in h], 100e-12, "test")
        with self.assertRaises(SystemExit):       # a response that does not decay
            m.agree_fit(T_CMP, [-100e-12] * 10, 100e-12, "test")
        with self.assertRaises(SystemExit):       # times out of order
            m.agree_fit(list(reversed(T_CMP)), h, 100e-12, "test")


def scaled_params(src, k, dst):
    """params_plan.txt with every pump leg's current (not the leakages) times k: the loop's gain x k."""
    out = []
    with open(src) as fh:
        for line in fh:
            w = line.split()
            if w and w[0] == "pump" and not w[1].startswith("leak"):
                line = " ".join(w[:2] + [repr(float(x) * k) for x in w[2:]]) + "\n"
            out.append(line)
    with open(dst, "w") as fh:
        fh.write("".join(out))


def pllsim_step(params, d, lock=False):
    """pllsim agree-run's response to a 100 ps REF step from lock (plan's loop, band 16, VC = VZ at
    4 GHz), at the bench's 10 edges from the step on: the phase error less the one before the step.
    lock: ACQ low throughout (lock_mode 1), and pllsim's record must show it low at every edge."""
    start = os.path.join(d, "start.txt")
    with open(start, "w") as fh:
        fh.write("band 16\ncoarse 0\nip 16\nts 128\ntz 128\nfine 256\nvc 0.35\nvz 0.35\npe0 0\n"
                 "step 1e-10\nk_step 2\nt_end 56e-9\n" + ("lock_mode 1\n" if lock else ""))
    import subprocess
    rc = subprocess.call([PLLSIM, "agree-run", params, d, start], stdout=subprocess.DEVNULL)
    if rc != 0:
        raise AssertionError(f"pllsim agree-run exited with {rc}")
    e = {}
    with open(os.path.join(d, "agree_model.txt")) as fh:
        for line in fh:
            if not line.startswith("#"):
                k, _, a, _ = line.split()
                e[int(k)] = float(a)
    with open(os.path.join(d, "agree_model_wave.txt")) as fh:
        acq = [int(l.split()[6]) for l in fh if l.strip() and not l.startswith("#")]
    if len(acq) < 12 or any(x != (0 if lock else 1) for x in acq):
        raise AssertionError(f"pllsim's ACQ is not {'low' if lock else 'high'} throughout: {acq}")
    return [e[k] - e[1] for k in range(2, 12)]


class TestAgreeModelAgainstItself(unittest.TestCase):
    """The model against itself with its pump currents scaled (G11): x1.3 and x1/1.3 fail the row's
    20 %, x1.1 and x1/1.1 pass, in both orders (the scaled loop as the deck and as the model).
    Needs build/model/pllsim (make -f model/Makefile pllsim): missing, the test fails."""

    @classmethod
    def setUpClass(cls):
        if not os.access(PLLSIM, os.X_OK):
            raise AssertionError(f"{PLLSIM} is not built (make -f model/Makefile pllsim)")
        cls.tmp = tempfile.TemporaryDirectory()
        cls.resp, cls.lock = {}, {}
        for k in (1.0, 1.1, 1 / 1.1, 1.3, 1 / 1.3):
            d = os.path.join(cls.tmp.name, f"x{k:.4f}")
            os.makedirs(d)
            p = os.path.join(d, "params.txt")
            scaled_params(PLAN, k, p)
            cls.resp[k] = pllsim_step(p, d)
            os.makedirs(d + "_lock")
            cls.lock[k] = pllsim_step(p, d + "_lock", lock=True)

    @classmethod
    def tearDownClass(cls):
        cls.tmp.cleanup()

    def judge(self, deck, model, n=10):
        import contextlib
        import io
        with contextlib.redirect_stdout(io.StringIO()):
            return m.agree_judge(T_CMP[:n], deck[:n], model[:n], 100e-12, "test")["gain_error_pct"]

    def test_lock_mode_gain_errors_both_orders(self):
        # lock mode over the bench's AGREE_N_CMP_LOCK edges: the same verdicts
        n, base = m.AGREE_N_CMP_LOCK, self.lock[1.0]
        self.assertLess(self.judge(base, base, n), 0.01)
        for k in (1.3, 1 / 1.3):
            self.assertGreater(self.judge(self.lock[k], base, n), 20.0, f"x{k:.3f} as the deck, lock mode")
            self.assertGreater(self.judge(base, self.lock[k], n), 20.0, f"x{k:.3f} as the model, lock mode")
        for k in (1.1, 1 / 1.1):
            self.assertLess(self.judge(self.lock[k], base, n), 20.0, f"x{k:.3f} as the deck, lock mode")
            self.assertLess(self.judge(base, self.lock[k], n), 20.0, f"x{k:.3f} as the model, lock mode")

    def test_lock_mode_is_slower_than_acquisition(self):
        # the locked loop's gain is several times below the acquisition loop's (pump 1's large leg
        # and pump 2 off): a run left in acquisition would show here
        import contextlib
        import io
        with contextlib.redirect_stdout(io.StringIO()):
            ga = m.agree_judge(T_CMP, self.resp[1.0], self.resp[1.0], 100e-12, "t")["g_deck"]
            gl = m.agree_judge(T_CMP, self.lock[1.0], self.lock[1.0], 100e-12, "t")["g_deck"]
        self.assertGreater(ga / gl, 2.5)

    def test_itself_agrees(self):
        self.assertLess(self.judge(self.resp[1.0], self.resp[1.0]), 0.01)

    def test_gain_errors_of_1_3_fail_and_1_1_pass_both_orders(self):
        base = self.resp[1.0]
        for k in (1.3, 1 / 1.3):
            self.assertGreater(self.judge(self.resp[k], base), 20.0, f"x{k:.3f} as the deck")
            self.assertGreater(self.judge(base, self.resp[k]), 20.0, f"x{k:.3f} as the model")
        for k in (1.1, 1 / 1.1):
            self.assertLess(self.judge(self.resp[k], base), 20.0, f"x{k:.3f} as the deck")
            self.assertLess(self.judge(base, self.resp[k]), 20.0, f"x{k:.3f} as the model")

    def test_the_old_figure_passed_a_gain_error(self):
        # the figure before G11 (the largest difference of the responses in % of the step) on the
        # same runs: x1.3 passed it (under 20 %), which is why the row judges the gain now
        base, hi = self.resp[1.0], self.resp[1.3]
        self.assertLess(max(abs(a - b) for a, b in zip(hi, base)) / 100e-12 * 100, 20.0)
