#!/usr/bin/env python3
"""Tables of doc/vco-vcr.md (the oscillator tuned through a resistor, spice/vco.sp), generated from
the signoff runs of the benches osc and vco_noise (never typed).

Reads OSC/spec/osc/<corner>_temp_<T>/run.log (nine runs: tt, ss, ff at -40, 25, 125 C) and, for
each NOISE folder given, NOISE/spec/vco_noise/<run>/run.log and post.log (the post script's
figures), every figure printed as
"name = number". Writes Markdown on stdout: the osc figures by corner and temperature against the
targets (architecture.md's vco row), then the noise figures by run. Exits 1 if a log or a figure is missing; a run that ngspice stopped is shown as "stopped" in every
cell of its column and its rows as not met.

Usage: benches/vco_vcr_table.py --osc OSC [--osc OSC2] --osc-run "TEXT" [--noise NOISE --noise-run "TEXT"]...
(a later --osc folder's run of a corner and temperature stands for an earlier one's)
"""
import argparse
import glob
import os
import re
import sys

STOPPED = "__stopped__"
OSC_BENCH = "osc"
NOISE_BENCH = "vco_noise"
FIG = re.compile(r"^(\w+) = ([-\d.eE+]+)\s*$")
ORDER = [(c, t) for c in ("tt", "ss", "ff") for t in ("-40.0", "25.0", "125.0")]
# figure, label, unit, format, target, check (None: reported only)
OSC = [
    ("f_low_ghz", "lowest band at VC = 0.2 V (range_low)", "GHz", "%.3f", "<= 2.27 (2.5 less 10 %)", lambda v: v <= 2.5 / 1.1),
    ("f_high_ghz", "highest band at VC = vdd - 0.2 V (range_high)", "GHz", "%.3f", ">= 5.5 (5.0 and 10 %)", lambda v: v >= 5.5),
    ("overlap_pct", "least overlap of adjacent bands (band_overlap)", "%", "%.1f", ">= 3", lambda v: v >= 3),
    ("coarse_overlap_pct", "least overlap of adjacent coarse codes", "%", "%.0f", "", None),
    ("min_span_pct", "least band span, bands in use", "%", "%.1f", ">= 24", lambda v: v >= 24),
    ("min_side_pct", "least side from f(vdd/2), bands in use", "%", "%.1f", ">= 10 (R2)", lambda v: v >= 10),
    ("kvco_dev_pct", "KVCO spread over a band's halves, bands in use (+-)", "%", "%.1f", "<= 15", lambda v: v <= 15),
    ("kvco_4g_dev_pct", "KVCO spread over the 4 GHz band's four quarters (+-)", "%", "%.1f", "<= 15", lambda v: v <= 15),
    ("k4g", "coarse code at 4 GHz", "", "%.0f", "", None),
    ("b4g", "band at 4 GHz", "", "%.0f", "", None),
    ("vc_4g", "VC at 4 GHz", "V", "%.3f", "", None),
    ("kvco_4g_ghz_per_v", "KVCO at 4 GHz", "GHz/V", "%.2f", "", None),
    ("kvco_4g_min", "KVCO least over that band's usable VC", "GHz/V", "%.2f", "", None),
    ("kvco_4g_max", "KVCO greatest over that band's usable VC", "GHz/V", "%.2f", "", None),
    ("p_vco_mw", "vco power at 4 GHz", "mW", "%.2f", "<= 3.5 at tt", None),
    ("t_start_ns", "start-up from a supply ramp, later of VC = 0.2 V and vdd - 0.2 V", "ns", "%.2f", "starts", lambda v: 0 < v < 100),
    ("swing_start_pct", "OUTP swing after start-up", "% vdd", "%.0f", "", None),
    ("swing_pct", "OUTP swing at 4 GHz", "% vdd", "%.0f", "", None),
    ("duty_pct", "OUTP duty cycle at 4 GHz", "%", "%.1f", "", None),
    ("pn_skew_ps", "OUTN fall after OUTP rise (antiphase)", "ps", "%.1f", "", None),
    ("clk_swing_pct", "CLKOUT swing at the fastest dwell up to 6 GHz", "% vdd", "%.0f", "", None),
    ("f_search_max_ghz", "highest f(k, band 16, vdd/2): the divider counts there in the search", "GHz", "%.2f", "", None),
]
NOISE = [
    ("f0_ghz", "f at the point", "GHz", "%.3f"),
    ("kvco_ghz_per_v", "KVCO at the point (+-10 mV)", "GHz/V", "%.2f"),
    ("p_vco_mw", "vco power there", "mW", "%.2f"),
    ("vn_vc_white_nv", "VC-referred density, white floor (10..125 MHz)", "nV/sqrt(Hz)", "%.2f"),
    ("vn_vc_1mhz_nv", "VC-referred density at 1 MHz (flicker: BSIM-CMG defaults)", "nV/sqrt(Hz)", "%.2f"),
    ("vn_vc_1mhz_flicker_nv", "its flicker part (BSIM-CMG defaults)", "nV/sqrt(Hz)", "%.2f"),
    ("l_1mhz_dbc", "L(1 MHz) of the tuning path", "dBc/Hz", "%.1f"),
    ("jit_fc1p5m_ps", "jitter 10 kHz..125 MHz, loop crossover 1.5 MHz (aim <= 1.5)", "ps", "%.3f"),
    ("jit_fc2p5m_ps", "jitter 10 kHz..125 MHz, loop crossover 2.5 MHz (aim <= 1.5)", "ps", "%.3f"),
    ("jit_white_fc1p5m_ps", "the white floor alone, 1.5 MHz", "ps", "%.3f"),
    ("jit_white_fc2p5m_ps", "the white floor alone, 2.5 MHz", "ps", "%.3f"),
    ("vc_load_ff", "VC's load there (tuning gates, ac at 1 MHz)", "fF", "%.1f"),
]


def read_log(path):
    """Figures of a run log; a run that ngspice stopped ("Timestep too small") gets STOPPED: its
    figures are void (signoff voids a run with an ngspice error) and the table says so."""
    figs = {}
    with open(path, errors="replace") as log:
        for line in log:
            m = FIG.match(line.strip())
            if m:
                figs[m.group(1).lower()] = float(m.group(2))
            if "Timestep too small" in line:
                figs[STOPPED] = 1.0
    return figs


def osc_table(folders):
    """The nine runs; a later folder's run of a corner and temperature stands for an earlier's."""
    cols = {}
    for c, t in ORDER:
        hits = []
        for folder in folders:
            hits += glob.glob(os.path.join(folder, "spec", OSC_BENCH, f"{c}_temp_{t}", "run.log"))
        if not hits:
            sys.exit(f"vco_vcr_table: no osc run log for {c} at {t} C under {folders}")
        figs = read_log(hits[-1])
        if STOPPED not in figs and "kvco_4g_min" in figs and "kvco_4g_max" in figs:
            lo, hi = figs["kvco_4g_min"], figs["kvco_4g_max"]
            figs["kvco_4g_dev_pct"] = 100 * (hi - lo) / (hi + lo)
        cols[(c, t)] = figs
    head = "| figure | unit | target | " + " | ".join(f"{c} {float(t):.0f} C" for c, t in ORDER) + " | met |"
    out = [head, "|" + "---|" * (len(ORDER) + 4)]
    for name, label, unit, fmt, target, check in OSC:
        vals = []
        ok = True
        stopped = False
        for key in ORDER:
            if STOPPED in cols[key]:
                vals.append("stopped")
                stopped = True
                continue
            if name not in cols[key]:
                sys.exit(f"vco_vcr_table: {name} missing at {key}")
            v = cols[key][name]
            vals.append(fmt % v)
            if check is not None and not check(v):
                ok = False
        if check is None:
            met = ""
        elif not ok:
            met = "**no**"
        elif stopped:
            met = "where measured"
        else:
            met = "yes"
        out.append(f"| {label} | {unit} | {target} | " + " | ".join(vals) + f" | {met} |")
    return out


def noise_table(folders):
    runs = []
    for folder in folders:
        hits = sorted(glob.glob(os.path.join(folder, "spec", NOISE_BENCH, "*", "run.log")))
        if not hits:
            sys.exit(f"vco_vcr_table: no vco_noise run log under {folder}")
        for h in hits:
            figs = read_log(h)
            post = os.path.join(os.path.dirname(h), "post.log")
            if not os.path.exists(post):
                sys.exit(f"vco_vcr_table: no post.log (the jitter figures) beside {h}")
            figs.update(read_log(post))
            runs.append((os.path.basename(os.path.dirname(h)), figs))
    out = ["| figure | unit | " + " | ".join(r for r, _ in runs) + " |", "|" + "---|" * (len(runs) + 2)]
    for name, label, unit, fmt in NOISE:
        vals = []
        for r, figs in runs:
            if name not in figs:
                sys.exit(f"vco_vcr_table: {name} missing in {r}")
            vals.append(fmt % figs[name])
        out.append(f"| {label} | {unit} | " + " | ".join(vals) + " |")
    return out


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--osc", action="append", required=True)
    ap.add_argument("--osc-run", required=True)
    ap.add_argument("--noise", action="append", default=[])
    ap.add_argument("--noise-run", action="append", default=[])
    a = ap.parse_args()
    if len(a.noise) != len(a.noise_run):
        sys.exit("vco_vcr_table: one --noise-run for each --noise")
    out = [f"Generated by benches/vco_vcr_table.py from {a.osc_run}; schematic (transistor netlists in",
           "ngspice), not typed.", ""]
    out += osc_table(a.osc)
    if a.noise:
        out += ["", "Tuning-path noise (bench vco_noise at osc's 4 GHz point), generated by",
                "benches/vco_vcr_table.py from " + "; ".join(a.noise_run) + "; schematic:", ""]
        out += noise_table(a.noise)
    print("\n".join(out))


if __name__ == "__main__":
    main()
