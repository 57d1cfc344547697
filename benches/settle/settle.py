#!/usr/bin/env python3
"""Bench `settle`: the settling run of the loop at the corner (review F10; specification, "The check").

A command bench of signoff/alpcap.toml (signoff sim signoff/alpcap.toml settle --corner ss), in the
whole run (rows settle_flag, settle_ppm). The oscillator and the divider are one behavioural phase
model fitted to their transistor benches at this corner; every other block is transistors (pfd,
cp1, cp2, cp3, lf, bias, wdet); the logic is the whole of rtl/ in Icarus through d_cosim,
warm-started with preset codes, and its fine trim drives the bias's fine-trim pins, as in the
product. The cases (CASES_AT): the integer case at every corner, the fractional one at tt (the
issue's "one case fractional"); the budget (about 12 core-minutes a case, 30 wall minutes a corner:
doc/failures/settle-cost.md) holds no more.
  int   N = 16, the oscillator started 1 % above the target, REF's first edge before DIV's
  frac  N = 16 + 78643/2^18 (16.3), started 1 % below the target, REF's first edge after DIV's
Each case runs until LOCK rises and JUDGE_CYCLES + 1 cycles more: the deck pauses where LOCK rises
(ngspice's `stop when`) and sets its end from there, so that no margin for a late LOCK is simulated
(the .tran's end only caps a run whose LOCK is late). No more of the locked loop's integral tail is
simulated: the judgement carries the drift over one more tau (TAIL_TAUS's comment gives the reasons).

Steps, each an ngspice deck in $SIGNOFF_DIR that includes $SIGNOFF_HEADER and $SIGNOFF_NETLIST, run one
at a time (benches/model/measure.py's Runner; block ports through its port maps, so that a block whose
ports change needs a line there and nothing here):
 1. osc probes: vco with its loads (buf on the 20 fF spine, div at M = 16) at VC = VMID from power-up;
    the coarse code and the band chosen by the logic's own search rules (rtl/README.md, "Band search":
    coarse code binary at band 16, then the band binary in that coarse code, each then the nearer of
    the code and the code + 1), so that f(VMID) is nearest the target.
 2. osc table: the chosen band's f(VC) over a VC staircase, the divider's delay from its clock to
    DIVOUT, and the tuning input's capacitance (charge at each VC step).
 3. lf: Rz and Cz at the corner (measure.py's filter deck) for tau.
 4. rest: the transistor blocks of the loop deck (pfd, cp1, cp2, cp3, lf, bias, wdet and the logic's
    output buffers) from power-up with REF and DIV low, ACQ high and VC, VZ held, for T_REST; every
    node's last value is the next deck's .ic (uic), so that no loop deck simulates power-up.
 5. codes: Ip at its nominal code 16, the pump-3 trims at mid-code 0x80 (no trim measurement is run:
    the trims' open-loop measurement needs the oscillator, and the plan's trims start from mid-code),
    the fine code where the pumps' net charge at zero phase error puts it (where the logic's fine
    trim settles in lock), when the bias has the fine trim (ports F*): a charge deck from the rest
    state at VMID, aligned REF and DIV in lock mode, the charge averaged over N_MEAS cycles after
    N_CHARGE - N_MEAS, at the loop deck's own solver settings, with its standard error; and the fine
    trim's step from a bias deck; else none (printed). The logic's fine trim starts from this code
    and steps at the end of blocks that start at 32 locked cycles and double at each reversal up to
    512 (rtl/finetrim.sv): its first step comes 34 cycles after LOCK, and the run ends 33 cycles after
    LOCK, before it, so the code judged is the preset, and the bench has no part in choosing it beyond the
    measurement (never a code typed in: SETTLE_FINE is for designing only).
 6. the loop decks, one a case, from their rest decks' state at VC0; the phase model is an XSPICE
    d_osc (cntl_array = step 2's VCs, freq_array = half its frequencies: each edge of the d_osc is one
    oscillator period, which halves the deck's events) into benches/settle/phase_cosim.sv (the logic
    and a counter that stands for the divider; d_cosim's delay = the divider's delay).

Figures (name = number; lock_flag and freq_error_ppm are printed once a case, and signoff judges each):
  lock_flag       1 when, over the last JUDGE_CYCLES reference cycles (those right after LOCK's rise):
                  LOCK high and ACQ low all through;
                  WIN_N high at every REF edge there (the detector's own narrow window); the mean
                  REF-to-DIV phase error plus its drift carried over one more tau
                  (|mean| + |slope| x tau) inside the class's narrow window (integer: 30 ps, the plan's
                  bound; fractional: 500 ps, the plan's window for the MASH's excursion); else 0
  freq_error_ppm  |f / (N fref) - 1|, f = the phase model's own oscillator frequency over the last
                  JUDGE_CYCLES cycles, from its rising edges (d_osc's event times, written by eprvcd):
                  exact for the model; a DIV-period figure over a short window would carry the MASH's
                  excursion (doc/failures/settle-model-frequency.md)
  and, per case (prefixed int_ / frac_): the DIV-period frequency error (integer case), the phase
  error's mean, last values and drift, the drift carried over one tau (tail_left_ps), t_acq_off,
  t_lock, the first comparison's phase error, the run's wall time and simulated ns; the fine code's
  figures (fine_code, fine_se_codes: the charge's standard error in codes, fine_se_ps: in static
  error); early_* only when SETTLE_TAIL_TAUS sets a tail (the same judgement over the cycles right
  after LOCK's rise).
  Review G12's judgement, per case (judge_g12; printed, not yet lock_flag's): the residue (the phase
  error less each cycle's known MASH offset in the fractional case, mash_offsets; the phase error in
  the integer case), both lock-mode poles fitted to it from two cycles after ACQ's fall (the
  crossover wc = KVCO Rz I1 / N and the zero wz = (1 - B) / (Rz Cz) measured at the case's codes:
  lock_gain, lock_poles, fit_lock_poles): fit_e_inf_ps (with its standard error, and with wc x0.8
  and x1.25), held_fit_ps = |e_inf|, held_plus_2sigma_ps = held + 2 sigma (fine_se_ps and the fit's
  standard error of e_inf together), honest_flag (LOCK, ACQ and WIN_N as for lock_flag, and held +
  2 sigma inside 30 ps); residue_* the old rule on the residue; wc_per_us, wz_per_us, pump3_ratio.
"""
import math
import os
import re
import subprocess
import sys
import time

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(HERE))
sys.path.insert(0, os.path.join(ROOT, "benches", "model"))
import measure as mb  # noqa: E402  (the model bench's measurement library: ports, runner, readers)


FREF = 250e6
TREF = 1 / FREF
NFRAC_BITS = 18
CASES = [  # name, NINT, NFRAC, frequency offset at the start, phase error at the first comparison (s; + = DIV late)
    ("int", 16, 0, +0.010, +300e-12),    # the issue's least offset (1 %): a shorter acquisition
    ("frac", 16, 78643, -0.010, -300e-12),
]
# The cases a corner: the integer case at every corner, the fractional one at tt (the issue's "one
# case fractional"); SETTLE_CASES=int,frac runs both anywhere (designing). The cost at tt, ss, ff:
# doc/failures/settle-cost.md.
CASES_AT = {"tt": ("int", "frac"), "ss": ("int",), "ff": ("int",)}
ACQ_CNT, LOCK_CNT = 48, 16        # the logic's reset values (rtl/README.md): hits to ACQ off, then to LOCK
JUDGE_CYCLES = 32                 # the last cycles judged
# The tail after LOCK: none beyond the judged cycles (TAIL_TAUS = 0; SETTLE_TAIL_TAUS sets another
# while designing). Why that judges the locked loop's integral tail: in lock mode the loop (crossover
# about 2 MHz, the zero at 1/tau, tau = Rz x 10 Cz as measured: 570 ns at tt) has two closed-loop
# poles; with the crossover 7 to 8 times the zero (the plan's loop budget) the slow one lies at about
# 1.17/tau (time constant tau_s of about 0.85 tau: the integral tail) and the fast one at about 0.85
# of the crossover (about 90 ns). Over the judged window the phase error is e_inf + x exp(-t/tau_s)
# (+ what is left of the fast pole): the fitted drift is -x/tau_s at the window's middle, so
# |drift| x tau >= |x| and |e_inf| <= |mean| + |drift| x tau, the figure judged (phase_held). The
# rest of the tail is thus judged without simulating it; a longer run only shrinks x. What is left of
# the fast pole (LOCK comes LOCK_CNT = 16 cycles, 64 ns, after the mode switch; the window's middle
# 128 ns after LOCK) enters the drift multiplied by tau over its own time constant (about 6), and
# with either sign: a fast-pole remainder of the other sign than the slow tail's cancels the fitted
# slope, so it can pass a run as well as fail one (review G12; an earlier comment here said it could
# only fail one). This rule is therefore only lock_flag's, as before; judge_g12 fits both lock-mode
# poles, measured at the bench's codes, and prints the held error that fit gives. The earlier runs judged both ways (doc/failures/settle-cost.md, commits
# 81d8cc9 and 5bef02c): the 32 cycles right after LOCK gave the same flag as the last 32 of a run a
# tau longer at tt (int 9.0 ps held against a mean of -6.6 ps), ss (5.0 against -2.0) and ff
# (-25.3 ps mean, -202 ps/us drift over tau = 365 ns: about 100 ps held, against -74 ps at the end), and the
# fractional case 42.9 ps against 73.8 (its window is 500 ps).
TAIL_TAUS = float(os.environ.get("SETTLE_TAIL_TAUS", "0"))
T_START = 1e-9                    # RST_N's release: the blocks start settled from the rest deck's .ic
NARROW_INT, NARROW_FRAC = 30e-12, 500e-12
OSC_DT = 2e-12                    # oscillator decks: 50 steps an oscillator period and more (kit notes)
T_PROBE = 2.4e-9                  # a band probe's length (was 3 ns: 20 % of the probes' cost)


def fail(msg):
    print(f"settle: {msg}", file=sys.stderr)
    sys.exit(1)


# ---------------------------------------------------------------------------------------------
# 1, 2: the oscillator with its loads at the corner
# ---------------------------------------------------------------------------------------------
def osc_deck_lines(r, coarse, band, vc_src):
    nl = r.netlist
    vn = {k: v for k, v in mb.vco_nets(band, coarse).items()}
    return [
        "Vdd vdd 0 {vdd}",
        vc_src,
        nl.inst("Xvco", "vco", vn),
        nl.inst("Xbuf", "buf", {"INP": "outp", "INN": "outn", "OUT": "clkout", "VDD": "vdd", "VSS": "0"}),
        "Cspine clkout 0 {20f*cscale}  $ the 20 fF clock spine",
        nl.inst("Xdiv", "div", {"CKP": "outp", "CKN": "outn", "M": mb.bits("M", 16),
                                "DIVOUT": "divout", "VDD": "vdd", "VSS": "0"}),
        "* the divider's next stage: the detector's DIV input and the logic's, about 1 fF",
        "Cdl divout 0 {1f*cscale}",
    ]


class Osc:
    def __init__(self, r):
        self.r = r
        self.kbits = sorted(int(p[1:]) for p in r.netlist.ports["vco"] if re.fullmatch(r"K\d+", p.upper()))
        self.bbits = sorted(int(p[1:]) for p in r.netlist.ports["vco"] if re.fullmatch(r"B\d+", p.upper()))
        self.cache = {}

    def f_mid(self, coarse, band):
        """f(VMID) of (coarse, band): a 2.4 ns transient from power-up, the last 1.2 ns counted (five
        periods and more; the ring runs steadily 0.4 ns after power-up: measure.py's osc deck)."""
        key = (coarse, band)
        if key in self.cache:
            return self.cache[key]
        r, vm = self.r, self.r.vdd / 2
        name = f"probe_k{coarse}_b{band}"
        lines = osc_deck_lines(r, coarse, band, f"Vvc vc 0 {vm}")
        lines += [f".tran {OSC_DT} {T_PROBE:.3e} 0 {OSC_DT} uic", ".control", "set wr_singlescale", "run",
                  f"wrdata {name}.txt v(outp)", f"echo {name}_done", ".endc"]
        r.run(name, "\n".join(lines))
        rows = mb.wrdata_read(os.path.join(r.dir, f"{name}.txt"), 1)
        t = [x[0] for x in rows]
        ro = mb.crossings(t, [x[1] for x in rows], r.vdd / 2)
        f = mb.freq_from_edges(ro, 1.2e-9, T_PROBE, f"osc probe coarse {coarse} band {band}")
        self.cache[key] = f
        print(f"osc probe: coarse {coarse} band {band}: f(VMID) = {f / 1e9:.4f} GHz")
        return f

    def point(self, coarse, band, vc, t_end=6e-9, name=None, keep=False):
        """f at a constant VC from power-up (the last t_end - 1.2 ns counted) and DIVOUT's rises:
        (f, rises, raw). keep: the run also writes every node at every time point (ascii raw,
        read_raw_last reads it at a chosen time; bench cycles takes its snapshot from it), and raw is
        that file's path; otherwise raw is None."""
        r = self.r
        name = name or f"point_k{coarse}_b{band}_{vc:.4f}".replace(".", "p")
        lines = osc_deck_lines(r, coarse, band, f"Vvc vc 0 {vc:.6f}")
        lines += [f".tran {OSC_DT} {t_end:.4e} 0 {OSC_DT} uic", ".control", "set wr_singlescale", "run",
                  f"wrdata {name}.txt v(outp) v(divout)"]
        lines += ["set filetype=ascii", f"write {name}.raw"] if keep else []
        lines += [f"echo {name}_done", ".endc"]
        r.run(name, "\n".join(lines))
        rows = mb.wrdata_read(os.path.join(r.dir, f"{name}.txt"), 2)
        t = [x[0] for x in rows]
        ro = mb.crossings(t, [x[1] for x in rows], r.vdd / 2)
        rd = mb.crossings(t, [x[2] for x in rows], r.vdd / 2)
        return (mb.freq_from_edges(ro, 1.2e-9, t_end, f"osc point {name}"), rd,
                os.path.join(r.dir, f"{name}.raw") if keep else None)

    def search(self, target):
        """The logic's search rules (rtl/README.md): coarse code binary over K at band 16 (keep a bit
        while f(VMID) <= target), then the nearer of K and K + 1; the band binary over B in that code,
        then the nearer of B and B + 1."""
        def binary(nbits, f_of):
            code = 0
            for b in reversed(range(nbits)):
                trial = code | (1 << b)
                if f_of(trial) <= target:
                    code = trial
            if code + 1 < (1 << nbits) and abs(f_of(code + 1) - target) < abs(f_of(code) - target):
                code += 1
            return code
        coarse = binary(len(self.kbits), lambda k: self.f_mid(k, 16)) if self.kbits else 0
        band = binary(len(self.bbits), lambda b: self.f_mid(coarse, b))
        return coarse, band

    def table(self, coarse, band):
        """f(VC) over a VC staircase (0.1 V to VDD - 0.1 V, 8 levels, 1.6 ns each, the last 1.2 ns
        counted), the divider's delay (OUTP's rise to DIVOUT's rise, M = 16) and the tuning input's
        capacitance (charge into VC at each 20 ps step over the step). Measured once a band: cases
        that search the same band share it."""
        if ("table", coarse, band) in self.cache:
            return self.cache[("table", coarse, band)]
        r, vdd = self.r, self.r.vdd
        n = 8
        vcs = [round(0.10 + i * (vdd - 0.20) / (n - 1), 4) for i in range(n)]
        # 1.6 ns a level, the last 1.2 ns counted: two periods and more at the lowest level (1.86 GHz
        # at ff, VC = 0.1 V); a 0.8 ns count read one edge there (commit 3daabb1, 2026-12-21)
        t_first, t_level, t_meas = 1.0e-9, 1.6e-9, 1.2e-9
        pwl, t = ["0", str(vcs[0])], t_first + t_level
        steps = []
        for v in vcs[1:]:
            pwl += [f"{t:.4e}", pwl[-1], f"{t + 20e-12:.4e}", str(v)]
            steps.append(t)
            t += t_level
        t_end = t
        name = f"table_k{coarse}_b{band}"
        lines = osc_deck_lines(r, coarse, band, f"Vvc vc 0 PWL({' '.join(pwl)})")
        lines += [f".tran {OSC_DT} {t_end:.4e} 0 {OSC_DT} uic", ".control", "set wr_singlescale", "run",
                  f"wrdata {name}.txt v(outp) v(divout) i(Vvc)", f"echo {name}_done", ".endc"]
        r.run(name, "\n".join(lines))
        rows = mb.wrdata_read(os.path.join(r.dir, f"{name}.txt"), 3)
        t = [x[0] for x in rows]
        ro = mb.crossings(t, [x[1] for x in rows], vdd / 2)
        rd = mb.crossings(t, [x[2] for x in rows], vdd / 2)
        ivc = [x[3] for x in rows]
        fs = []
        for i, v in enumerate(vcs):
            t1 = t_first + (i + 1) * t_level
            fs.append(mb.freq_from_edges(ro, t1 - t_meas, t1, f"osc table: coarse {coarse} band {band} VC {v}"))
        delays = []
        for a in rd:
            prev = [x for x in ro if x < a]
            if a > t_first and prev:
                delays.append(a - prev[-1])
        if not delays:
            fail("osc table: no divider edges")
        # the tuning input: charge drawn at each step over the step's 100 ps, less the level's mean current
        caps = []
        for k, ts in enumerate(steps):
            base = [iv for tt, iv in zip(t, ivc) if ts - 0.3e-9 <= tt < ts]
            i0 = sum(base) / len(base) if base else 0.0
            q = mb.integ(t, [iv - i0 for iv in ivc], ts, ts + 100e-12)
            caps.append(abs(q / (vcs[k + 1] - vcs[k])))
        if any(b <= a for a, b in zip(fs, fs[1:])):
            fail(f"osc table: f(VC) is not rising in coarse {coarse} band {band}: {fs}")
        self.cache[("table", coarse, band)] = (vcs, fs, sum(delays) / len(delays), max(caps))
        return self.cache[("table", coarse, band)]


def lf_tau(r):
    """Rz and Cz of the filter at the corner, for tau = Rz x 10 Cz: an operating point with VC 50 mV
    above VZ (Rz) and an a.c. point at 1 MHz into VZ with VC held (Cz), as measure.py's filter deck
    does, without its presets' and leakage sweeps (which this bench does not use: they cost 15 s)."""
    vm = r.vdd / 2
    nl = r.netlist
    body = "\n".join([
        "Vmid vmid 0 {:.4f}".format(vm),
        f"V1c a1 0 DC {vm + 0.05:.4f}", f"V1z b1 0 DC {vm:.4f}",
        nl.inst("X1", "lf", mb.lf_nets("a1", "b1", "0", "0", "vmid")),
        f"V2c a2 0 DC {vm:.4f}", f"V2z b2 0 DC {vm + 0.05:.4f} AC 1",
        nl.inst("X2", "lf", mb.lf_nets("a2", "b2", "0", "0", "vmid")),
        ".control", "op", "let rz = 0.05/(-i(V1c))", "echo lftau_rz $&rz", "ac lin 1 1meg 1meg",
        "let cz = -imag(i(V2z))/(2*pi*1e6)", "echo lftau_cz $&cz", "echo lf_tau_done", ".endc"])
    text = r.run("lf_tau", body)
    m1, m2 = re.search(r"lftau_rz (\S+)", text), re.search(r"lftau_cz (\S+)", text)
    if not (m1 and m2):
        fail("lf_tau: figures not found")
    rz, cz = float(m1.group(1)), float(m2.group(1))
    if not (rz > 0 and cz > 0):
        fail(f"lf_tau: Rz {rz}, Cz {cz}")
    return {"rz_ohm": rz, "cz_f": cz}


def f_of_vc(vcs, fs, v):
    """The d_osc's table: linear between the points, the end segments carried on beyond them."""
    if v <= vcs[0]:
        i = 0
    elif v >= vcs[-1]:
        i = len(vcs) - 2
    else:
        i = max(k for k in range(len(vcs) - 1) if vcs[k] <= v)
    return fs[i] + (fs[i + 1] - fs[i]) * (v - vcs[i]) / (vcs[i + 1] - vcs[i])


def vc_of_f(vcs, fs, f):
    lo, hi = vcs[0] - 0.2, vcs[-1] + 0.2
    for _ in range(60):
        mid = (lo + hi) / 2
        if f_of_vc(vcs, fs, mid) < f:
            lo = mid
        else:
            hi = mid
    return (lo + hi) / 2


# ---------------------------------------------------------------------------------------------
# 4, 5: the transistor blocks at rest (the loop deck's .ic), their net charge, the fine code
# ---------------------------------------------------------------------------------------------
def fine_pins(r):
    """The bias's fine-trim ports F0.. (none on a bias without the fine trim)."""
    return sorted((p for p in r.netlist.ports["bias"] if re.fullmatch(r"F\d+", p.upper())),
                  key=lambda p: int(p[1:]))


def block_lines(r, codes, wclass, fine_nets=False):
    """The transistor part of the loop deck (pfd, cp1, cp2, cp3, lf, bias, wdet, the logic's output
    buffers), the same in the rest, charge and loop decks so that the node names match. fine_nets:
    the bias's fine-trim pins on nets fpin0.. (the loop deck drives them from the logic), not the rails."""
    nl = r.netlist
    coarse, band, ip, ts, tz, fine = codes
    bn = mb.bias_nets(ip, ts, tz, fine if fine is not None else 256, fz="vz")
    if fine_nets:
        bn = {k: v for k, v in bn.items() if not (isinstance(v, tuple) and v[1] == "F")}
        for p in fine_pins(r):
            bn[p.upper()] = f"fpin{int(p[1:])}"
    return [
        "* the kit cells that carry the logic's outputs (copied from the kit by make: rtl/Makefile)",
        f".include {os.path.join(ROOT, 'build', 'kitcells.sp')}",
        "Vdd vdd 0 {vdd}",
        "* REF through 100 ohm of source impedance",
        "Rref refs ref 100",
        "* IREF: 10 uA through 1 Mohm from the SoC side; the pin's 50 fF",
        "Virs irs 0 10.3", "Riref irs iref 1meg", "Cpin iref 0 {50f*cscale}",
        "* transistor blocks; codes tied to the rails: Ip, trims (the logic holds the same codes); the fine",
        "* code too, except in the loop deck, where the logic's fine trim drives it",
        nl.inst("Xpfd", "pfd", mb.pfd_nets()),
        nl.inst("Xcp1", "cp1", {**mb.cp1_nets("up", "dn", "acq", "vc"), "UPB": "upb", "DNB": "dnb"}),
        "* cp2 dumps into DZ, which pump 3's buffer holds at VZ (as in spice/alpcap.sp)",
        nl.inst("Xcp2", "cp2", {**mb.cp2_nets("up", "dn", "acq", "vz", dz="dz"), "UPB": "upb", "DNB": "dnb"}),
        nl.inst("Xcp3", "cp3", {**mb.cp3_nets("up3", "dn3", "vdd", "vz", dz="dz"), "UP3B": "up3b",
                                "DN3B": "dn3b"}),
        nl.inst("Xlf", "lf", mb.lf_nets("vc", "vz", "0", "0", "vmid")),
        nl.inst("Xb", "bias", bn),
        nl.inst("Xw", "wdet", mb.wdet_nets(wclass)),
        "* DIV reaches the detector through 100 ohm (the divider's output stage); ACQ and LOCK through",
        "* 100 ohm and a kit buffer cell, as the logic's outputs in the transistor decks",
        "Rdiv div_s div 100",
        "Racq acq_s acq_d 100", "Rlock lock_s lock_d 100",
        "xb_acq 0 vdd acq_d acq HB1xp67_ASAP7_75t_R",
        "xb_lock 0 vdd lock_d lock HB1xp67_ASAP7_75t_R",
        "xl_lock 0 vdd lock lock_l INVx1_ASAP7_75t_R",
    ]


# nets the loop deck drives from sources or bridges: no .ic for them
DRIVEN = {"vdd", "refs", "irs", "div_s", "acq_s", "lock_s", "rst_n"}
T_REST = 30e-9   # the bias from power-up (about 20 ns at tt, model bench); the rest deck is cheap


def rest_deck(r, name, codes, wclass, vc):
    """The blocks from power-up with REF and DIV low, ACQ high, LOCK low and VC, VZ held at vc, for
    T_REST: every node's last value is the .ic the next deck starts from (uic), so that the bias, the
    pumps' servos and the detector start settled and the loop deck skips power-up (where looser
    solver settings stopped: doc/failures/settle-timestep.md). Gear, abstol and chgtol as bench
    cycles' rest deck (doc/failures/cycles-rest-iref.md)."""
    lines = block_lines(r, codes, wclass) + [
        "Vrefs refs 0 0", "Vdivs div_s 0 0", "Vacqs acq_s 0 {vdd}", "Vlocks lock_s 0 0",
        f"Vvc vc 0 {vc:.6f}", f"Vvz vz 0 {vc:.6f}",
        ".options abstol=1e-10 chgtol=1e-16 method=gear",
        f".tran 10p {T_REST:.4e} 0 0.1n uic",
        ".control", "run", "set filetype=ascii", f"write {name}.raw", f"echo {name}_done", ".endc"]
    r.run(name, "\n".join(lines))
    last = read_raw_last(os.path.join(r.dir, f"{name}.raw"))
    ics = {}
    for key, v in last.items():
        m = re.fullmatch(r"v\(([^)]+)\)", key.lower())
        node = m.group(1) if m else key.lower()
        if "#" in node or node.startswith("i(") or node in DRIVEN or node == "time":
            continue
        ics[node] = v
    if len(ics) < 50:
        fail(f"{name}: only {len(ics)} nodes read for the .ic")
    return ics


def ic_lines(ics, vc):
    out = [f".ic v(vc)={vc:.6f} v(vz)={vc:.6f}"]
    items = [f"v({k})={v:.6g}" for k, v in sorted(ics.items()) if k not in ("vc", "vz")]
    for k in range(0, len(items), 6):
        out.append(".ic " + " ".join(items[k:k + 6]))
    return out


def read_raw_last(path, t_want=None):
    """Every vector of an ngspice ascii raw file at its last point, or (t_want) at its time point
    nearest t_want: {name: value}, the point's time under the scale's name ("time")."""
    if not os.path.exists(path):
        fail(f"{path} is missing")
    names, nvar, pts = [], 0, []
    with open(path) as fh:
        lines = fh.read().splitlines()
    for i, ln in enumerate(lines):
        if ln.startswith("No. Variables:"):
            nvar = int(ln.split(":")[1])
        elif ln.startswith("Variables:"):
            names = [lines[i + 1 + k].split()[1] for k in range(nvar)]
        elif ln.startswith("Values:"):
            cur = []
            for b in lines[i + 1:]:
                w = b.split()
                if len(w) == 2:
                    if cur:
                        pts.append(cur)
                    cur = [float(w[1])]
                elif len(w) == 1:
                    cur.append(float(w[0]))
            if cur:
                pts.append(cur)
            break
    if not names or not pts or len(pts[-1]) != len(names):
        fail(f"{path}: could not read the raw file ({len(names)} names)")
    pt = pts[-1] if t_want is None else min(pts, key=lambda p: abs(p[0] - t_want))
    return dict(zip(names, pt))


N_CHARGE = 24    # aligned cycles in the charge deck; the last N_MEAS are averaged
N_MEAS = 16      # at ff the per-cycle charge wanders with a period of about 8 cycles (+-0.3 fC): the
                 # last two of 8 cycles put the fine code 150 codes off (settle-ff-fine-code.md)
# The charge deck's solver: the loop deck's own (its first setting in SOLVER: trtol 2, which the
# loop deck sets for its analog part through xtrtol, 100 ps largest step), so that the fine code
# cancels the net charge the loop deck integrates. At tt (commits before f3793e5, 2026-12-21) the last 16 of 24
# cycles gave -0.044 fC a cycle with it and -0.042 fC with the earlier 4 ps largest step and trtol 7
# (fine 300 against 298), in a third of the time (210 s against 632 s, the machine loaded).
CHARGE_OPTS = "chgtol=1e-16 trtol=2"
CHARGE_STEP = "100p"


def fine_code(r, ics, vm):
    """The fine code where the pumps' net charge at zero phase error in lock mode puts it (where the
    logic's fine trim would settle). Charge deck: from the rest deck at VMID (fine code 256: no fine
    current), ACQ falls at 0.5 ns (lock mode), then N_CHARGE cycles of REF and DIV with equal edges
    through equal source impedances, VC and VZ held at VMID by sources; the charge that the pumps and
    the bias put into VC and VZ, averaged over the last N_MEAS cycles. The band search puts the lock's VC near
    VMID in every case (f(VMID) nearest the target), so one measurement at VMID serves both cases."""
    fine_bits = sorted(int(p[1:]) for p in r.netlist.ports["bias"] if re.fullmatch(r"F\d+", p.upper()))
    if not fine_bits or not r.netlist.has_port("bias", "VZ"):
        return None, "the bias has no fine trim into VZ (no F ports): no fine code"
    nmax = (1 << len(fine_bits)) - 1
    mid = (nmax + 1) // 2
    t1 = 1e-9
    ta, tb = t1 + (N_CHARGE - N_MEAS) * TREF - 0.5e-9, t1 + N_CHARGE * TREF - 0.5e-9
    codes = (0, 16, 16, 0x80, 0x80, mid)
    lines = block_lines(r, codes, 0) + [
        f"Vrefs refs 0 PULSE(0 {{vdd}} {t1:.4e} 30p 30p {TREF / 2 - 30e-12:.6e} {TREF:.6e})",
        f"Vdivs div_s 0 PULSE(0 {{vdd}} {t1:.4e} 30p 30p {TREF / 2 - 30e-12:.6e} {TREF:.6e})",
        "Vacqs acq_s 0 PWL(0 {vdd} 0.5n {vdd} 0.52n 0)", "Vlocks lock_s 0 0",
        "* VC and VZ held at VMID: i(V) is the current the blocks put into the node",
        f"Vvc vc 0 {vm:.6f}", f"Vvz vz 0 {vm:.6f}",
    ] + ic_lines(ics, vm) + [
        f".options abstol=1e-10 {os.environ.get('SETTLE_CHARGE_OPTS', CHARGE_OPTS)}",
        f".tran 1p {tb + 0.1e-9:.4e} 0 {os.environ.get('SETTLE_CHARGE_STEP', CHARGE_STEP)} uic",
        ".control", "run",
        f"meas tran q_vc integ i(Vvc) from={ta:.5e} to={tb:.5e}",
        f"meas tran q_vz integ i(Vvz) from={ta:.5e} to={tb:.5e}",
        "echo charge_q $&q_vc $&q_vz"]
    for k in range(N_CHARGE):   # each cycle's charge, printed
        a_, b_ = t1 + k * TREF - 0.5e-9, t1 + (k + 1) * TREF - 0.5e-9
        lines += [f"meas tran c{k}_vc integ i(Vvc) from={max(a_, 0.6e-9):.5e} to={b_:.5e}",
                  f"meas tran c{k}_vz integ i(Vvz) from={max(a_, 0.6e-9):.5e} to={b_:.5e}",
                  f"echo charge_cycle {k} $&c{k}_vc $&c{k}_vz"]
    lines += ["echo charge_done", ".endc"]
    text = r.run("charge", "\n".join(lines))
    m = re.search(r"charge_q (\S+) (\S+)", text)
    if not m:
        fail("charge: figures not found")
    q = (float(m.group(1)) + float(m.group(2))) / N_MEAS   # a cycle, into VC and VZ together
    per = []
    for k, a_, b_ in re.findall(r"charge_cycle (\d+) (\S+) (\S+)", text):
        print(f"charge: cycle {k}: VC {float(a_) * 1e15:+.4f} fC, VZ {float(b_) * 1e15:+.4f} fC")
        if int(k) >= N_CHARGE - N_MEAS:
            per.append(float(a_) + float(b_))
    if len(per) != N_MEAS:
        fail(f"charge: {len(per)} of the {N_MEAS} measured cycles' charges read")
    step = fine_step(r, mid, nmax)
    code = max(0, min(nmax, int(round(mid - (q / TREF) / step))))
    # the measurement's own scatter: the standard error of the mean of the measured cycles' charges,
    # in fine codes and in the static phase error it would leave in lock (pumped difference 0.1 Ip,
    # 2 uA at Ip code 16: the plan's loop budget)
    # (from pairs of cycles: a charge the solver puts on one side of a cycle's boundary is missing on
    # the other, so single cycles' charges alternate, at 100 ps largest step, and their scatter
    # overstates the mean's)
    pairs = [(per[2 * k] + per[2 * k + 1]) / 2 for k in range(len(per) // 2)]
    mq = sum(pairs) / len(pairs)
    se = math.sqrt(sum((x - mq) ** 2 for x in pairs) / (len(pairs) - 1) / len(pairs))
    FINE_INFO.update({"fine_code": code, "fine_q_fc": q * 1e15, "fine_se_codes": se / TREF / step,
                      "fine_se_ps": se / 2e-6 * 1e12, "fine_step_na": step * 1e9})
    return code, (f"pumps' net charge at zero phase error in lock mode {q * 1e15:.3f} fC a cycle "
                  f"(VC {float(m.group(1)) / N_MEAS * 1e15:.3f}, VZ {float(m.group(2)) / N_MEAS * 1e15:.3f}; "
                  f"{q / TREF * 1e9:.2f} nA; standard error over the {N_MEAS} cycles {se * 1e15:.3f} fC, "
                  f"{se / TREF / step:.0f} codes, {se / 2e-6 * 1e12:.1f} ps of static error); "
                  f"fine step {step * 1e9:.3f} nA a code")


FINE_INFO = {}


def fine_step(r, mid, top):
    nl, vm = r.netlist, r.vdd / 2
    lines = ["Vdd vdd 0 {vdd}", "Virs irs 0 10.3", "Riref irs iref 1meg", "Cpin iref 0 {50f*cscale}",
             f"Vz fz 0 {vm}"]
    ports = [p for p in nl.ports["bias"] if re.fullmatch(r"F\d+", p.upper())]
    for p in ports:
        k = int(p[1:])
        a = r.vdd if (mid >> k) & 1 else 0
        b = r.vdd if (top >> k) & 1 else 0
        lines.append(f"Vf_{p.lower()} c_{p.lower()} 0 PWL(0 {a} 40n {a} 40.5n {b})")
    bn = mb.bias_nets(16, 0x80, 0x80, 0, fz="fz")
    bn = {k: v for k, v in bn.items() if not (isinstance(v, tuple) and v[1] == "F")}
    for p in ports:
        bn[p.upper()] = f"c_{p.lower()}"
    lines.append(nl.inst("XB", "bias", bn))
    lines += [".tran 0.1n 70n 0 0.1n uic", ".control", "run",
              "meas tran i_mid avg i(Vz) from=35n to=40n", "meas tran i_top avg i(Vz) from=65n to=70n",
              "echo finestep $&i_mid $&i_top", "echo finestep_done", ".endc"]
    text = r.run("finestep", "\n".join(lines))
    m = re.search(r"finestep (\S+) (\S+)", text)
    if not m:
        fail("fine step: figures not found")
    # current from the bias into VZ = i(Vz): it enters the holding source at its + node
    i_mid, i_top = float(m.group(1)), float(m.group(2))
    if abs(i_top - i_mid) < 1e-12:
        fail("fine step: the fine code moves no current into VZ")
    return (i_top - i_mid) / (top - mid)


# ---------------------------------------------------------------------------------------------
# 6: the loop deck
# ---------------------------------------------------------------------------------------------
def loop_deck(r, case, codes, model, ics, t_stop, t_ref1, vc0, t_rel, solver, t_after):
    name, nint, nfrac = case[0], case[1], case[2]
    coarse, band, ip, ts, tz, fine = codes
    vcs, fs, t_div, c_vc = model
    wclass = 1 if nfrac else 0
    vvp = os.path.join(ROOT, "build", "settle", "phase_cosim.vvp")
    if not os.path.exists(vvp):
        fail(f"{vvp} is not built (make settle-build)")
    fp = [int(p[1:]) for p in fine_pins(r)] if fine is not None else []
    fine_ins = fine if fine is not None else 256
    lines = [
        f"* case {name}: N = {nint} + {nfrac}/2^18, band {band}, coarse {coarse}, Ip {ip}, TS {ts:#04x}, "
        f"TZ {tz:#04x}, fine {fine} (the preset; the logic's fine trim drives the pins), window class {wclass}",
    ] + block_lines(r, codes, wclass, fine_nets=bool(fp)) + [
        "* REF: 250 MHz, 30 ps edges",
        f"Vrefs refs 0 PULSE(0 {{vdd}} {t_ref1:.6e} 30p 30p {TREF / 2 - 30e-12:.6e} {TREF:.6e})",
        f"* the oscillator's tuning input: its capacitance measured by the oscillator table deck",
        f"Cvcin vc 0 {max(c_vc, 0.05e-15):.4e}",
        "* the phase model: d_osc on the corner's table f(VC) of the chosen band, into the counter",
        "* (at half the table's frequency: each of its edges is one oscillator rise to the counter)",
        f".model ph_osc d_osc(cntl_array=[{' '.join('%.5g' % v for v in vcs)}]",
        f"+ freq_array=[{' '.join('%.7g' % (f / 2) for f in fs)}]",
        "+ duty_cycle=0.5 init_phase=0 rise_delay=1e-13 fall_delay=1e-13)",
        "Aosc vc osc ph_osc",
        "* the logic and the divider's counter (benches/settle/phase_cosim.sv); d_cosim's delay = the",
        "* divider's clock-to-DIVOUT delay at the corner",
        f"Vrstn rst_n 0 PWL(0 0 {t_rel - 10e-12:.6e} 0 {t_rel + 10e-12:.6e} {{vdd}})",
        f".model lg_adc adc_bridge(in_low={{0.5*vdd}} in_high={{0.5*vdd}} rise_delay=1e-12 fall_delay=1e-12)",
        "Alg_adc [rst_n ref win_n win_w early] [lg_rst lg_ref lg_wn lg_ww lg_e] lg_adc",
        ".model lg_zero d_pulldown",
        "Azero lg_z lg_zero",
        f".model ph_logic d_cosim(simulation=\"ivlng\" delay={t_div:.4e}",
        f"+ sim_args=[\"{vvp}\" \"+nint={nint}\" \"+nfrac={nfrac}\" \"+coarse={coarse}\" \"+band={band}\"",
        f"+ \"+ip={ip}\" \"+ts={ts}\" \"+tz={tz}\" \"+fine={fine if fine is not None else 256}\" \"+progress=0\"])",
        "* outputs: LOCK, ACQ (inverted), DIV, and the fine code XOR the preset, F8 first (phase_cosim.sv)",
        "Alg [lg_rst lg_ref osc lg_wn lg_ww lg_e lg_z] [lg_lock lg_acqb lg_div "
        + " ".join(f"lg_fx{k}" for k in range(8, -1, -1)) + "] ph_logic",
        ".model lg_inv d_inverter(rise_delay=1e-12 fall_delay=1e-12)",
        "Alg_iacq lg_acqb lg_acq lg_inv",
        ".model lg_dac dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1e-15 "
        "t_rise=20e-12 t_fall=20e-12)",
        "Alg_dac [lg_acq lg_lock lg_div] [acq_s lock_s div_s] lg_dac",
    ]
    if fp:
        # the fine code onto the bias's pins: the bits where the preset has a one are turned back by
        # inverters, so that d_cosim's ZERO (before the logic's first output and through the warm
        # start) is the preset; the pins start at the preset's levels (.ic)
        lines.append("* the logic's fine trim onto the bias's fine-trim pins (the preset until it steps)")
        dig = []
        for k in fp:
            if (fine_ins >> k) & 1:
                lines.append(f"Alg_if{k} lg_fx{k} lg_f{k} lg_inv")
                dig.append(f"lg_f{k}")
            else:
                dig.append(f"lg_fx{k}")
        lines.append(f"Alg_fdac [{' '.join(dig)}] [{' '.join(f'fpin{k}' for k in fp)}] lg_dac")
        lines.append(".ic " + " ".join(f"v(fpin{k})={r.vdd if (fine_ins >> k) & 1 else 0}" for k in fp))
    lines += [
        "* started from the rest deck's last values (the blocks settled, VC and VZ at VC0)",
    ] + ic_lines(ics, vc0) + [
        "* solver settings: doc/failures/settle-timestep.md",
        f".options abstol=1e-10 {solver['opts']}",
        f".tran 5p {t_stop:.4e} 0 {solver['maxstep']} uic",
        "* the run pauses where LOCK rises and goes on for t_after (the tail and the judged cycles) from",
        "* there; t_stop only caps a run whose LOCK comes late or never",
        ".control", "set wr_singlescale",
        "stop when v(lock) > {:.4f}".format(r.vdd / 2),
        "run",
        "let t_lk = time[length(time) - 1]",
        "let v_lk = v(lock)[length(time) - 1]",
        "echo lock_pause $&t_lk $&v_lk",
        "rusage all",
        "* resumed only at LOCK's pause: a run that stopped on an error ('timestep too small') ends here",
        "* (resume would carry it on, and the bench repeats it with the next setting anyway)",
        f"if v_lk > {r.vdd / 2:.4f}",
        f"  let t_end = t_lk + {t_after:.6e}",
        "  delete all",
        "  stop when time > $&t_end",
        "  resume",
        "end",
        "let t_last = time[length(time) - 1]",
        "echo run_end $&t_last",
        "rusage all",
        f"wrdata {name}_wave.txt v(ref) v(div) v(vc) v(vz) v(acq) v(lock) v(win_n) v(early)",
        "* the phase model's own oscillator edges (event times, fs), for its frequency",
        f"eprvcd osc > {name}_osc.vcd",
        f"echo {name}_done", ".endc",
    ]
    return lines


def run_cosim(r, name, body):
    """measure.py's Runner.run, except that d_cosim's "Error: time reversal ... in Icarus Shim VPI!"
    lines are allowed when the run reached its end: the analog solver took back a step of a few ps
    after Icarus had moved on, and d_cosim carries on from Icarus's time
    (doc/failures/settle-cosim-time-reversal.md). Any other error line fails as in Runner.run."""
    try:
        return r.run(name, body)
    except SystemExit:
        log = os.path.join(r.dir, name + ".log")
        text = open(log).read() if os.path.exists(log) else ""
        bad = [ln for ln in text.splitlines()
               if re.search(r"(?i)^\s*error|timestep too small|singular matrix|no convergence|aborted", ln)]
        if (bad and all("time reversal" in ln and "Icarus Shim" in ln for ln in bad)
                and f"{name}_done" in text and "Total analysis time" in text):
            print(f"{name}: d_cosim took back {len(bad)} step(s) after Icarus ('time reversal'): allowed")
            REWINDS[name] = len(bad)
            return text
        raise


REWINDS = {}


def vcd_edges(path, signal):
    """Edges (s), rising and falling, of a one-bit signal in ngspice's eprvcd output."""
    if not os.path.exists(path):
        fail(f"{path} is missing")
    code, scale, t, out = None, 1e-15, 0.0, []
    units = {"s": 1, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}
    with open(path) as fh:
        for ln in fh:
            w = ln.split()
            if not w:
                continue
            if w[0] == "$timescale":
                scale = float(w[1]) * units[w[2]]
            elif w[0] == "$var" and w[4] == signal:
                code = w[3]
            elif w[0].startswith("#"):
                t = int(w[0][1:]) * scale
            elif code and w[0] in ("1" + code, "0" + code):
                out.append(t)
    if code is None:
        fail(f"{path}: no signal {signal}")
    return out


def judge(r, case, model, tau, wave, t_stop, poles=None):
    name, nint, nfrac = case[0], case[1], case[2]
    vcs, fs, t_div, _ = model
    vdd = r.vdd
    h = vdd / 2
    rows = mb.wrdata_read(wave, 8)
    t = [x[0] for x in rows]
    col = lambda j: [x[j] for x in rows]
    ref_e = mb.crossings(t, col(1), h)
    div_e = mb.crossings(t, col(2), h)
    vc, acq, lock, win_n = col(3), col(5), col(6), col(7)
    n_tot = nint + nfrac / 2 ** NFRAC_BITS
    f_tgt = n_tot * FREF
    if len(ref_e) < JUDGE_CYCLES + 2 or len(div_e) < 2:
        fail(f"{name}: too few edges (REF {len(ref_e)}, DIV {len(div_e)})")
    # phase error a cycle: DIV's rise nearest each REF rise (+ = DIV late, UP the wider pulse)
    pe = []
    for tr in ref_e:
        d = min(div_e, key=lambda x: abs(x - tr))
        if abs(d - tr) < TREF / 2:
            pe.append((tr, d - tr))
    narrow = NARROW_FRAC if nfrac else NARROW_INT
    osc_e = vcd_edges(wave.replace("_wave.txt", "_osc.vcd"), "osc")

    def window(k0):
        """The figures over JUDGE_CYCLES reference cycles from REF edge k0."""
        t_win = ref_e[k0]
        t_hi = ref_e[k0 + JUDGE_CYCLES] if k0 + JUDGE_CYCLES < len(ref_e) else t[-1]
        tl = [tr for tr, p in pe if t_win <= tr <= t_hi]
        last = [p for tr, p in pe if t_win <= tr <= t_hi]
        if len(last) < JUDGE_CYCLES // 2:
            fail(f"{name}: DIV does not follow REF over the judged cycles")
        n = len(last)
        mt, mp = sum(tl) / n, sum(last) / n
        sxx = sum((a - mt) ** 2 for a in tl)
        slope = sum((a - mt) * (b - mp) for a, b in zip(tl, last)) / sxx  # s of phase a s
        # levels over the judged window
        sel = [i for i, x in enumerate(t) if t_win <= x <= t_hi]
        lock_low = min(lock[i] for i in sel)
        acq_high = max(acq[i] for i in sel)
        # WIN_N at each REF edge of the window (the detector's result of the cycle before, latched)
        wn_at = []
        for tr in ref_e:
            if t_win <= tr <= t_hi:
                i = min(sel, key=lambda k: abs(t[k] - (tr - 20e-12)))
                wn_at.append(win_n[i] > h)
        held = abs(mp) + abs(slope) * tau
        flag = int(lock_low > h and acq_high < h and all(wn_at) and held <= narrow)
        # the model's own frequency: its oscillator's edges over the window (d_osc's event times,
        # exact for the model; f(VC) from the table averaged over the window's time points differed
        # from them by 68 ppm in an active stretch: d_osc does not integrate VC's pulses as a
        # trapezoid does); the d_osc runs at half the oscillator's frequency: each of its edges,
        # rising or falling, is one oscillator period
        e = [x for x in osc_e if t_win <= x <= t_hi]
        if len(e) < JUDGE_CYCLES * nint // 2:
            fail(f"{name}: too few oscillator edges in the judged window ({len(e)})")
        f_mean = (len(e) - 1) / (e[-1] - e[0])
        ppm = abs(f_mean / f_tgt - 1) * 1e6
        return flag, ppm, mp, slope, held, wn_at, last, t_win

    k_last = len(ref_e) - JUDGE_CYCLES - 1
    flag, ppm, mp, slope, held, wn_at, last, t_win = window(k_last)
    out = {"lock_flag": flag, "freq_error_ppm": ppm}
    pre = name + "_"
    if not nfrac:
        k = JUDGE_CYCLES
        dv = [x for x in div_e if x >= t_win]
        if len(dv) > k:
            out[pre + "div_period_ppm"] = abs((dv[k] - dv[0]) / k / (nint / f_tgt * FREF) / TREF - 1) * 1e6
    out[pre + "phase_mean_ps"] = mp * 1e12
    out[pre + "phase_drift_ps_per_us"] = slope * 1e12 * 1e-6
    out[pre + "phase_held_ps"] = held * 1e12
    out[pre + "tail_left_ps"] = abs(slope) * tau * 1e12   # the drift carried over one more tau
    out[pre + "t_judged_ns"] = t_win * 1e9                 # the judged window's first REF edge
    out[pre + "win_n_hits_last"] = sum(wn_at)
    out[pre + "phase0_ps"] = pe[0][1] * 1e12 if pe else float("nan")
    acq_off = [t[i] for i in range(1, len(t)) if acq[i - 1] > h >= acq[i]]
    lock_on = [t[i] for i in range(1, len(t)) if lock[i - 1] < h <= lock[i]]
    out[pre + "t_acq_off_ns"] = acq_off[0] * 1e9 if acq_off else -1
    out[pre + "t_lock_ns"] = lock_on[0] * 1e9 if lock_on else -1
    # the same figures over the JUDGE_CYCLES cycles that follow LOCK's rise: what a run stopped there
    # would judge (the drift carried over one tau bounds the tail's remaining excursion)
    if lock_on:
        k0 = next((k for k, x in enumerate(ref_e) if x >= lock_on[0]), None)
        if k0 is not None and k0 + JUDGE_CYCLES < len(ref_e) and k0 < k_last - 1:
            ef, eppm, emp, eslope, eheld, ewn, _, _ = window(k0)
            out[pre + "early_lock_flag"] = ef
            out[pre + "early_freq_error_ppm"] = eppm
            out[pre + "early_phase_mean_ps"] = emp * 1e12
            out[pre + "early_phase_drift_ps_per_us"] = eslope * 1e12 * 1e-6
            out[pre + "early_phase_held_ps"] = eheld * 1e12
            out[pre + "early_window_end_ns"] = ref_e[k0 + JUDGE_CYCLES] * 1e9
    last8 = ", ".join("%.1f" % (p * 1e12) for p in last[-8:])
    print(f"{name}: phase error over the last 8 cycles (ps): {last8}")
    if poles is not None:
        try:
            out.update(judge_g12(name, nint, nfrac, pe, div_e, osc_e, t_div, acq_off, poles, tau,
                                 flag_levels=(lock_low_last(t, lock, h, t_win), acq_high_last(t, acq, h, t_win),
                                              all(wn_at))))
        except SystemExit:
            out[pre + "honest_flag"] = 0
            print(f"{name}: G12's judgement could not run (the line before says why): {pre}honest_flag = 0")
    return out, pe


def lock_low_last(t, lock, h, t_win):
    return min(v for x, v in zip(t, lock) if x >= t_win) > h


def acq_high_last(t, acq, h, t_win):
    return max(v for x, v in zip(t, acq) if x >= t_win) < h


def judge_g12(name, nint, nfrac, pe, div_e, osc_e, t_div, acq_off, poles, tau, flag_levels):
    """Review G12's judgement of one case: the phase error less each cycle's known MASH offset
    (fractional case; mash_offsets) is the residue; both lock-mode poles (poles: wc and wz measured at
    the bench's codes, lock_poles) are fitted to it from two cycles after ACQ's fall to the run's end
    (fit_lock_poles), and the held error is |e_inf|; the case passes when LOCK, ACQ and WIN_N hold as
    for lock_flag over the last JUDGE_CYCLES and held + 2 sigma is inside the integer case's 30 ps,
    for the residue of either case; sigma: the fine code's error (the charge deck's standard error in
    static phase error, FINE_INFO fine_se_ps) and the fit's standard error of e_inf, together. Returns the figures (prefixed with the case's name)."""
    pre = name + "_"
    wc, wz = poles
    out = {}
    if nfrac:
        off, s0, dskip = mash_offsets(div_e, osc_e, nint, nfrac, t_div)
        idx = {round(d * 1e15): j for j, d in enumerate(div_e)}
        res = []
        for tr, p in pe:
            j = idx.get(round((tr + p) * 1e15))
            if j is None:
                fail(f"{name}: a phase error whose DIV rise is not among the run's")
            if j in off:
                res.append((tr, p - off[j]))
        out[pre + "mash_start_division"] = s0
        out[pre + "mash_outputs_unused"] = dskip
        mx = max(abs(off[j]) for j in off) * 1e12
        print(f"{name}: the MASH's known offsets subtracted (rtl/mash111.sv from its cleared state, the run's "
              f"divisions aligned with it from division {s0}, {dskip} of its outputs unused before; largest "
              f"offset {mx:.1f} ps)")
    else:
        res = list(pe)
    if not acq_off:
        fail(f"{name}: ACQ never falls: no lock-mode stretch to fit")
    t_fit0 = acq_off[0] + 2 * TREF
    pts = [(tr, e) for tr, e in res if tr >= t_fit0]
    tt = [tr - pts[0][0] for tr, _ in pts] if pts else []
    ee = [e for _, e in pts]
    figs = {}
    for k, scale in (("", 1.0), ("_wc_x0.8", 0.8), ("_wc_x1.25", 1.25)):
        pl = lock_poles(wc * scale, wz)
        figs[k] = fit_lock_poles(tt, ee, pl, f"{name}: lock-mode fit")
    e_inf, se, rms = figs[""]
    kind, p1, p2 = lock_poles(wc, wz)
    held = abs(e_inf)
    sig = FINE_INFO.get("fine_se_ps")
    # 2 sigma of the fine code's error (the charge deck's standard error in static error) and of the
    # fit's own e_inf, together: the fractional case's residue (about 5 ps rms after the MASH's offsets,
    # the loop's own ripple from them) leaves e_inf a standard error of tens of ps over the run's
    # lock-mode stretch (tt, 2026-12-21: -20.0 +- 28.2 ps), which a pass must not hide
    sig_all = math.hypot((sig if sig is not None else 0.0) * 1e-12, se)
    held2 = held + 2 * sig_all
    ok = all(flag_levels) and held2 <= NARROW_INT
    # the old rule on the residue's last JUDGE_CYCLES (for the record)
    last = res[-JUDGE_CYCLES:]
    n = len(last)
    mt, mp = sum(x for x, _ in last) / n, sum(y for _, y in last) / n
    slope = sum((x - mt) * (y - mp) for x, y in last) / sum((x - mt) ** 2 for x, _ in last)
    out.update({
        pre + "residue_mean_ps": mp * 1e12,
        pre + "residue_drift_ps_per_us": slope * 1e12 * 1e-6,
        pre + "residue_mean_plus_tail_ps": (abs(mp) + abs(slope) * tau) * 1e12,
        pre + "fit_points": len(ee),
        pre + "fit_e_inf_ps": e_inf * 1e12,
        pre + "fit_e_inf_se_ps": se * 1e12,
        pre + "fit_rms_ps": rms * 1e12,
        pre + "fit_e_inf_wc_x0p8_ps": figs["_wc_x0.8"][0] * 1e12,
        pre + "fit_e_inf_wc_x1p25_ps": figs["_wc_x1.25"][0] * 1e12,
        pre + "held_fit_ps": held * 1e12,
        pre + "held_plus_2sigma_ps": held2 * 1e12,
        pre + "honest_flag": int(ok),
    })
    modes = (f"poles at {p1 / 1e6:.3f} and {p2 / 1e6:.3f} /us" if kind == "real"
             else f"a pole pair at -{p1 / 1e6:.3f} +- j{p2 / 1e6:.3f} /us")
    print(f"{name}: lock mode from {t_fit0 * 1e9:.1f} ns ({len(ee)} REF edges), {modes} (wc {wc / 1e6:.3f} /us, "
          f"wz {wz / 1e6:.4f} /us): e_inf {e_inf * 1e12:+.2f} ps (fit's standard error {se * 1e12:.2f} ps, rms "
          f"residue {rms * 1e12:.2f} ps; with wc x0.8 {figs['_wc_x0.8'][0] * 1e12:+.2f}, x1.25 "
          f"{figs['_wc_x1.25'][0] * 1e12:+.2f} ps); held {held * 1e12:.2f} ps + 2 x {sig_all * 1e12:.2f} ps "
          f"(the fine code's error {sig if sig is not None else 0:.2f} ps and the fit's {se * 1e12:.2f} ps) = {held2 * 1e12:.2f} ps against {NARROW_INT * 1e12:.0f} ps: "
          f"{'inside' if ok else 'NOT inside'}" + ("" if all(flag_levels) else " (LOCK, ACQ or WIN_N did not hold)"))
    return out


# ---------------------------------------------------------------------------------------------
# The judgement of review G12: the MASH's known phase offset, both lock-mode poles, the fine code's
# error
# ---------------------------------------------------------------------------------------------
def mash111_y(nfrac, n, bits=NFRAC_BITS):
    """The first n outputs y of rtl/mash111.sv from its cleared state (three accumulators in cascade,
    y = c1 + (c2 - c2') + (c3 - 2 c3' + c3''), -3 .. +4), for NFRAC = nfrac."""
    mask = (1 << bits) - 1
    a1 = a2 = a3 = 0
    c2d = c3d1 = c3d2 = 0
    out = []
    for _ in range(n):
        s1 = a1 + nfrac
        c1, s1 = s1 >> bits, s1 & mask
        s2 = a2 + s1
        c2, s2 = s2 >> bits, s2 & mask
        s3 = a3 + s2
        c3, s3 = s3 >> bits, s3 & mask
        out.append(c1 + c2 - c2d + c3 - 2 * c3d1 + c3d2)
        a1, a2, a3 = s1, s2, s3
        c2d, c3d2, c3d1 = c2, c3d1, c3
    return out


def div_counts(div_e, osc_e, t_div, f_osc):
    """The oscillator periods between each pair of DIV rises: the d_osc's edges (each one oscillator
    period) counted between the rises less the divider's delay, less half a period (so that the edge
    that made a rise is counted in the division it ends)."""
    if len(div_e) < 3 or len(osc_e) < 3:
        fail(f"div_counts: {len(div_e)} DIV rises and {len(osc_e)} oscillator edges")
    half = 0.5 / f_osc
    marks = [d - t_div - half for d in div_e]
    out, j = [], 0
    for a, b in zip(marks, marks[1:]):
        while j < len(osc_e) and osc_e[j] <= a:
            j += 1
        k = j
        while k < len(osc_e) and osc_e[k] <= b:
            k += 1
        out.append(k - j)
    return out


MASH_MEAN_N = 1 << 16    # divisions over which the MASH's offset sequence is averaged (its zero)
MASH_SKIP_MAX = 64       # the most MASH outputs a run's divider may not have used at its start


def mash_offsets(div_e, osc_e, nint, nfrac, t_div):
    """Each DIV rise's known phase offset from the MASH (s, + = late): the sum of (y - NFRAC/2^18)
    oscillator periods of rtl/mash111.sv's sequence from its cleared state up to that division, less
    that sum's long-run mean (so that the offset has no constant part: the loop's static error stays
    in the residue). The run's own divisions (div_counts) are aligned with the sequence: all NINT,
    then from some division s every one NINT + y[s + d], where d >= 0 is the number of the MASH's
    outputs the divider did not use (the warm start shows M = NINT until the logic first reaches
    TRACK while the MASH already runs: rtl/alpcap_cosim.sv). Every alignment found must give the same
    d - s (leading zeros of y make s ambiguous, not the offsets), else the bench fails. Returns
    ({index of the DIV rise: offset} for the rises from s on, s, d), s the first such division."""
    n_tot = nint + nfrac / 2 ** NFRAC_BITS
    t_osc = 1 / (n_tot * FREF)
    frac = nfrac / 2 ** NFRAC_BITS
    counts = div_counts(div_e, osc_e, t_div, n_tot * FREF)
    y_meas = [c - nint for c in counts]
    n = len(counts)
    y_sim = mash111_y(nfrac, max(MASH_MEAN_N, n + MASH_SKIP_MAX))
    found = {}            # j0 - s0 (the sequence's index less the division's): the first s0 for it
    for s0 in range(n - 8):
        if any(y != 0 for y in y_meas[:s0]):
            break
        for j0 in range(MASH_SKIP_MAX + 1):
            if y_meas[s0:] == y_sim[j0:j0 + n - s0]:
                found.setdefault(j0 - s0, (s0, j0))
    head = " ".join(str(c) for c in counts[:40])
    if not found:
        fail(f"mash_offsets: the run's divisions do not follow rtl/mash111.sv's sequence (counts: {head} ...)")
    cum, acc = [], 0.0
    for y in y_sim:
        cum.append(acc)
        acc += y - frac
    mean = sum(cum[:MASH_MEAN_N]) / MASH_MEAN_N
    # a sequence that repeats within the run (NFRAC near a simple ratio: 78643 / 2^18 is 0.3 less
    # 7.6e-7, 20 divisions a near period) matches at several shifts; they must give the same offsets
    cands = []
    for shift in sorted(found, key=lambda x: found[x][1]):
        first, j0 = found[shift]
        cands.append((first, j0, {j: (cum[j + shift] - mean) * t_osc for j in range(first, min(len(div_e), n + 1))}))
    first = max(c[0] for c in cands)
    for c in cands[1:]:
        dmax = max(abs(c[2][j] - cands[0][2][j]) for j in range(first, min(len(div_e), n + 1)))
        if dmax > 0.01e-12:
            fail(f"mash_offsets: the run's divisions match rtl/mash111.sv's sequence at shifts "
                 f"{sorted(found)[:5]} whose offsets differ by {dmax * 1e12:.3f} ps (counts: {head} ...)")
    return cands[0][2], cands[0][0], cands[0][1]


def solve3(a, b):
    """Gaussian elimination with partial pivoting (3 x 3 and the like); None if singular."""
    n = len(b)
    m = [list(a[i]) + [b[i]] for i in range(n)]
    for c in range(n):
        p = max(range(c, n), key=lambda i: abs(m[i][c]))
        if abs(m[p][c]) < 1e-300:
            return None
        m[c], m[p] = m[p], m[c]
        for i in range(n):
            if i != c:
                f = m[i][c] / m[c][c]
                m[i] = [x - f * y for x, y in zip(m[i], m[c])]
    return [m[i][n] / m[i][i] for i in range(n)]


def lock_gain(r, codes, vc, vcs, fs):
    """What sets the locked loop's two poles, measured at the bench's codes: pump 1's lock-mode
    current I1 and pump 3's against it (B = I3 / I1), from an operating point of the bias with two
    pump-1 and two pump-3 instances, ACQ low (lock mode), one of each with UP (UP3) on and one with DN
    (DN3) on, every output held at vc; KVCO, the slope of the band's table at vc (the phase model's
    own oscillator). Returns {i1, b, kvco, and the four currents}."""
    coarse, band, ip, ts, tz, fine = codes
    nl = r.netlist
    bn = mb.bias_nets(ip, ts, tz, fine if fine is not None else 256, fz="vzb")
    body = "\n".join([
        "Vdd vdd 0 {vdd}", "Virs irs 0 10.3", "Riref irs iref 1meg", "Cpin iref 0 {50f*cscale}",
        f"Vzb vzb 0 {vc:.6f}",
        nl.inst("Xb", "bias", bn),
        nl.inst("Xu", "cp1", mb.cp1_nets("vdd", "0", "0", "vcu")),
        nl.inst("Xd", "cp1", mb.cp1_nets("0", "vdd", "0", "vcd")),
        nl.inst("X3u", "cp3", mb.cp3_nets("vdd", "0", "vdd", "vzu")),
        nl.inst("X3d", "cp3", mb.cp3_nets("0", "vdd", "vdd", "vzd")),
        f"Vvcu vcu 0 {vc:.6f}", f"Vvcd vcd 0 {vc:.6f}", f"Vvzu vzu 0 {vc:.6f}", f"Vvzd vzd 0 {vc:.6f}",
        ".options itl1=1000",
        ".control", "op", "echo lockgain $&i(Vvcu) $&i(Vvcd) $&i(Vvzu) $&i(Vvzd)", "echo lock_gain_done",
        ".endc"])
    text = r.run("lock_gain", body)
    m = re.search(r"lockgain (\S+) (\S+) (\S+) (\S+)", text)
    if not m:
        fail("lock_gain: figures not found")
    # i(V) is the current into the holding source's + node: UP pushes current into VC, UP3 draws it
    # from VZ (pump 3 against pump 1)
    i_up, i_dn, i3_up, i3_dn = (float(x) for x in m.groups())
    if not (i_up > 0 > i_dn and i3_up < 0 < i3_dn):
        fail(f"lock_gain: pump currents with the wrong signs (pump 1 UP {i_up:.4g} A, DN {i_dn:.4g} A; "
             f"pump 3 UP3 {i3_up:.4g} A, DN3 {i3_dn:.4g} A)")
    i1, i3 = (i_up - i_dn) / 2, (i3_dn - i3_up) / 2
    j = max(1, min(len(vcs) - 1, next((k for k in range(len(vcs)) if vcs[k] >= vc), len(vcs) - 1)))
    kv = (fs[j] - fs[j - 1]) / (vcs[j] - vcs[j - 1])
    return {"i1": i1, "b": i3 / i1, "kvco": kv, "i_up": i_up, "i_dn": i_dn, "i3_up": i3_up, "i3_dn": i3_dn}


def lock_poles(wc, wz):
    """The locked loop's closed-loop poles from its crossover wc and its zero wz = 1/tau (type 2,
    s^2 + wc s + wc wz = 0): ('real', slow, fast) or ('pair', sigma, wd)."""
    d = wc * wc - 4 * wc * wz
    if d >= 0:
        return ("real", (wc - math.sqrt(d)) / 2, (wc + math.sqrt(d)) / 2)
    return ("pair", wc / 2, math.sqrt(-d) / 2)


def fit_lock_poles(t, e, poles, what):
    """e(t) = e_inf + a u(t) + b v(t) with u, v the locked loop's two modes (exp(-slow t) and
    exp(-fast t), or exp(-sigma t) cos and sin wd t): linear least squares. Returns e_inf, its
    standard error from the residue, and the rms residue (s). Fewer than 12 points or a value that is
    not a number fail."""
    n = len(t)
    if n != len(e) or n < 12:
        fail(f"{what}: {len(e)} points to fit the lock-mode poles, at least 12 needed")
    if any(not math.isfinite(x) for x in list(t) + list(e)):
        fail(f"{what}: a phase error that is not a number")
    kind, p, q = poles
    if kind == "real":
        u, v = [math.exp(-p * x) for x in t], [math.exp(-q * x) for x in t]
    else:
        u = [math.exp(-p * x) * math.cos(q * x) for x in t]
        v = [math.exp(-p * x) * math.sin(q * x) for x in t]
    cols = [[1.0] * n, u, v]
    ata = [[sum(a * b for a, b in zip(cols[i], cols[k])) for k in range(3)] for i in range(3)]
    c = solve3(ata, [sum(a * b for a, b in zip(cols[i], e)) for i in range(3)])
    inv0 = solve3(ata, [1.0, 0.0, 0.0])
    if c is None or inv0 is None:
        fail(f"{what}: the lock-mode fit is singular")
    ss = sum((y - (c[0] + c[1] * a + c[2] * b)) ** 2 for y, a, b in zip(e, u, v))
    return c[0], math.sqrt(max(ss / (n - 3) * inv0[0], 0.0)), math.sqrt(ss / n)


# Solver settings tried in turn (doc/failures/settle-timestep.md); a run that stops with "cause
# unrecorded" is repeated with the next. SETTLE_SOLVER="opts|maxstep" sets a single one (designing).
# At ff the first setting stops at the first comparison (4.875 ns) whatever the start (commit
# 5bef02c, and commits before f3793e5 with the 1 % offset: 97 ps and 50 ps largest steps stop at the same time);
# gear at xtrtol 2 ran through it (a 12 ns copy, 2026-12-21), with about a third more time points
# than trap (ss int: 34886 against 25977, commits before f3793e5), where xtrtol 1 cost 2.5 times as much
# (settle-cost.md). chgtol 1e-16 in each: of the cheaper ones none ran a 60 ns copy of case int at tt
# (screens on 7c5f8bc, 2026-12-21): chgtol 3e-16, 1e-15 (trap or gear) and the default stopped
# before 0.8 ns, and reltol 2e-3 at 1e-16 at the first comparison, 4.91 ns; 1e-16 ran it with 29 %
# of its time points rejected (doc/failures/loop-benches-chgtol.md).
SOLVER = [
    {"opts": "chgtol=1e-16 xtrtol=2", "maxstep": "100p"},
    {"opts": "chgtol=1e-16 xtrtol=2 method=gear", "maxstep": "100p"},
    {"opts": "chgtol=1e-16 xtrtol=1", "maxstep": "100p"},
]
if os.environ.get("SETTLE_SOLVER"):
    SOLVER = [dict(zip(("opts", "maxstep"), x.split("|"))) for x in os.environ["SETTLE_SOLVER"].split(";")]


def main():
    r = mb.Runner()
    t_all = time.time()
    osc = Osc(r)
    results = []
    lf = lf_tau(r)
    tau = lf["rz_ohm"] * 10 * lf["cz_f"]
    vm = r.vdd / 2
    print(f"lf: Rz {lf['rz_ohm']:.1f} ohm, Cz {lf['cz_f'] * 1e12:.3f} pF: tau = Rz x 10 Cz = {tau * 1e9:.1f} ns")
    only = os.environ.get("SETTLE_CASES")
    names = only.split(",") if only else mb.by_corner(CASES_AT, r.corner, "CASES_AT")
    cases = [c for c in CASES if c[0] in names]
    # the fine code: the blocks at rest at VMID, then the charge deck from there
    fine_bits = [p for p in r.netlist.ports["bias"] if re.fullmatch(r"F\d+", p.upper())]
    mid = 1 << (len(fine_bits) - 1) if fine_bits else None
    if os.environ.get("SETTLE_FINE"):
        fine, why = int(os.environ["SETTLE_FINE"]), "given by SETTLE_FINE (designing only)"
    else:
        ics_mid = rest_deck(r, "rest_mid", (0, 16, 16, 0x80, 0x80, mid), 0, vm)
        fine, why = fine_code(r, ics_mid, vm)
    print(f"codes: Ip 16 (nominal), TS 0x80, TZ 0x80 (mid-code), fine {fine}: {why}")
    for case in cases:
        name, nint, nfrac, dfrac, ph0 = case
        n_tot = nint + nfrac / 2 ** NFRAC_BITS
        f_tgt = n_tot * FREF
        coarse, band = osc.search(f_tgt)
        vcs, fs, t_div, c_vc = osc.table(coarse, band)
        model = (vcs, fs, t_div, c_vc)
        print(f"{name}: target {f_tgt / 1e9:.6f} GHz: coarse {coarse}, band {band}; table "
              + " ".join(f"{v:.3f}:{f / 1e9:.4f}" for v, f in zip(vcs, fs))
              + f" (V:GHz); divider delay {t_div * 1e12:.1f} ps; tuning input {c_vc * 1e15:.3f} fF")
        f0 = f_tgt * (1 + dfrac)
        if not (fs[0] <= f_tgt <= fs[-1]):
            fail(f"{name}: no band reaches {f_tgt / 1e9:.4f} GHz at this corner: the search's band {band} "
                 f"(coarse {coarse}) spans {fs[0] / 1e9:.4f} to {fs[-1] / 1e9:.4f} GHz over VC "
                 f"{vcs[0]:.2f} to {vcs[-1]:.2f} V")
        vc0 = vc_of_f(vcs, fs, f0)
        if not (vcs[0] <= vc0 <= vcs[-1]):
            fail(f"{name}: the start frequency {f0 / 1e9:.4f} GHz is outside band {band}'s table")
        codes = (coarse, band, 16, 0x80, 0x80, fine)
        # the locked loop's two poles at these codes (review G12): crossover wc = KVCO Rz I1 / N and
        # zero wz = (1 - B) / (Rz Cz), from pump 1's and pump 3's lock-mode currents at the lock's VC
        # (G12's judgement is printed beside lock_flag: should it not run, honest_flag is 0 and the
        # rows' figures stand as before)
        vc_lk = vc_of_f(vcs, fs, f_tgt)
        try:
            lg = lock_gain(r, codes, vc_lk, vcs, fs)
            wc = lg["kvco"] * lf["rz_ohm"] * lg["i1"] / n_tot
            wz = (1 - lg["b"]) / (lf["rz_ohm"] * lf["cz_f"])
            poles = (wc, wz)
            print(f"{name}: lock mode at VC {vc_lk:.4f} V: pump 1 {lg['i1'] * 1e6:.3f} uA (UP {lg['i_up'] * 1e6:.3f}, "
                  f"DN {-lg['i_dn'] * 1e6:.3f}), pump 3 against it B = {lg['b']:.4f}, KVCO {lg['kvco'] / 1e9:.4f} GHz/V: "
                  f"wc {wc / 1e6:.3f} /us ({wc / 2 / math.pi / 1e6:.3f} MHz), wz {wz / 1e6:.4f} /us (1/wz {1e9 / wz:.0f} ns)")
        except SystemExit:
            poles, lg = None, None
            print(f"{name}: the lock-mode poles could not be measured (lock_gain): G12's judgement does not run, "
                  f"{name}_honest_flag = 0")
        ics = rest_deck(r, f"rest_{name}", codes, 1 if nfrac else 0, vc0)
        # RST_N's release half an osc period before an oscillator edge (the half-rate d_osc with
        # init_phase 0 has an edge at each k / f0 while VC stays at VC0); DIV's first rise M edges
        # later, plus the divider's delay; REF's first edge placed so that the first comparison has
        # the case's phase error
        t_rel = (math.floor(T_START * f0) + 0.5) / f0
        t_div1 = t_rel + (nint - 0.5) / f0 + t_div
        t_ref1 = t_div1 - ph0
        # the run pauses at LOCK's rise and runs t_after more: the tail and the judged cycles; t_stop
        # caps it for a LOCK that comes late (ACQ_CNT + LOCK_CNT hits after 80 cycles of acquisition)
        t_after = TAIL_TAUS * tau + (JUDGE_CYCLES + 1) * TREF
        t_lock_exp = t_ref1 + (ACQ_CNT + LOCK_CNT + 80) * TREF
        t_stop = t_lock_exp + t_after
        t_stop = float(os.environ.get("SETTLE_TSTOP", t_stop))  # a shorter run while designing (s)
        # The random stop "Timestep too small ... cause unrecorded" (doc/failures/settle-dosc-rounding-stop.md):
        # the run is repeated with the next solver setting; any other failure, or the last one's stop,
        # fails the bench.
        t0, retries = time.time(), 0
        for k, solver in enumerate(SOLVER):
            lines = loop_deck(r, case, codes, model, ics, t_stop, t_ref1, vc0, t_rel, solver, t_after)
            try:
                run_cosim(r, name, "\n".join(lines))
                break
            except SystemExit:
                log = open(os.path.join(r.dir, f"{name}.log")).read()
                if "cause unrecorded" not in log or k == len(SOLVER) - 1:
                    raise
                m = re.search(r"Timestep too small; time = (\S+)", log)
                print(f"{name}: stopped ('cause unrecorded') at {m.group(1) if m else '?'} s with "
                      f"{solver['opts']}, largest step {solver['maxstep']}; repeated with "
                      f"{SOLVER[k + 1]['opts']}, {SOLVER[k + 1]['maxstep']}")
                retries += 1
        wall = time.time() - t0
        log = open(os.path.join(r.dir, f"{name}.log")).read()
        acc = [int(x) for x in re.findall(r"Accepted timepoints = (\d+)", log)]
        npts = re.match(r"(\d+)", str(max(acc))) if acc else None
        # the wall time at LOCK's pause (rusage there and at the end): what a run stopped at LOCK
        # plus the judged cycles would cost
        m_el = [float(x) for x in re.findall(r"Total elapsed time \(seconds\) = (\S+)", log)]
        if len(m_el) > 1:
            print(f"{name}: ngspice's elapsed time at LOCK's pause {m_el[0]:.0f} s ({acc[0]} time points), "
                  f"at the end {m_el[-1]:.0f} s ({acc[-1]})")
            out_pause = m_el[0]
        else:
            out_pause = None
        m_end = re.search(r"run_end (\S+)", log)
        if not m_end:
            fail(f"{name}: the run's end time is not in its log")
        t_end = float(m_end.group(1))
        out, pe = judge(r, case, model, tau, os.path.join(r.dir, f"{name}_wave.txt"), t_end, poles=poles)
        if poles is not None:
            out[f"{name}_wc_per_us"] = poles[0] / 1e6
            out[f"{name}_wz_per_us"] = poles[1] / 1e6
            out[f"{name}_pump3_ratio"] = lg["b"]
        else:
            out[f"{name}_honest_flag"] = 0
        print(f"{name}: start {f0 / 1e9:.6f} GHz ({dfrac * 100:+.1f} %), VC0 = VZ0 = {vc0:.4f} V, REF's first "
              f"edge {t_ref1 * 1e9:.3f} ns; ran {t_end * 1e9:.0f} ns (cap {t_stop * 1e9:.0f}) in {wall:.0f} s "
              f"({npts.group(1) if npts else '?'} time points)")
        out[f"{name}_sim_ns"] = t_end * 1e9
        out[f"{name}_wall_s"] = wall
        if out_pause is not None:
            out[f"{name}_wall_at_lock_s"] = out_pause
        out[f"{name}_retries"] = retries
        out[f"{name}_cosim_rewinds"] = REWINDS.get(name, 0)
        results.append(out)
    for k, v in FINE_INFO.items():
        print(f"{k} = {v:.6g}" if isinstance(v, float) else f"{k} = {v}")
    for out in results:
        for k, v in out.items():
            print(f"{k} = {v:.6g}" if isinstance(v, float) else f"{k} = {v}")
    for k, t in r.times.items():
        print(f"deck {k}: {t:.1f} s")
    print(f"settle_wall_s = {time.time() - t_all:.1f}")


if __name__ == "__main__":
    main()
