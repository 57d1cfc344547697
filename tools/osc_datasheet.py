#!/usr/bin/env python3
"""Datasheet tables of the oscillator, generated from a signoff run of bench osc (never typed).

Reads OUT/spec/values.csv (the rows range_low, range_high, band_overlap) and the run logs
OUT/spec/osc/<corner>_temp_<T>/run.log (the other figures the bench prints as "name = number", the
"band" lines and the "model" table), and writes a Markdown datasheet.

Usage: tools/osc_datasheet.py OUT DOC.md --run "signoff sim ... osc ..., 2026-12-20" --sources-commit abc1234
  (the commit the run's sources were at: the stamp that tests/records/test_generated.py checks)
Exits 1 if a run log or a figure is missing (a missing figure is never left blank)."""
import argparse
import csv
import glob
import os
import re
import sys

FIG = re.compile(r"^(\w+) = ([-\d.eE+]+)\s*$")
ORDER = [("tt", "-40.0"), ("tt", "25.0"), ("tt", "125.0"), ("ss", "-40.0"), ("ss", "25.0"),
         ("ss", "125.0"), ("ff", "-40.0"), ("ff", "25.0"), ("ff", "125.0")]
# figure, label, unit, format, limit text
TABLE = [
    ("f_low_ghz", "lowest band at VC = 0.2 V (range_low)", "GHz", "%.3f", "<= 2.5 (plan <= 2.27)"),
    ("f_high_ghz", "highest band at VC = vdd - 0.2 V (range_high)", "GHz", "%.3f", ">= 5.0 (plan >= 5.5)"),
    ("overlap_pct", "least overlap of adjacent bands (band_overlap)", "%", "%.1f", ">= 3"),
    ("coarse_overlap_pct", "least overlap of adjacent coarse codes", "%", "%.0f", ""),
    ("min_span_pct", "least band span, bands in use", "%", "%.1f", ">= 24 (plan)"),
    ("min_side_pct", "least side from f(vdd/2), bands in use", "%", "%.1f", ">= 10 (R2)"),
    ("kvco_dev_pct", "KVCO spread over a band, bands in use (+-)", "%", "%.1f", "<= 15 (F2)"),
    ("k4g", "coarse code at 4 GHz", "", "%.0f", ""),
    ("b4g", "band at 4 GHz", "", "%.0f", ""),
    ("vc_4g", "VC at 4 GHz", "V", "%.3f", ""),
    ("kvco_4g_ghz_per_v", "KVCO at 4 GHz", "GHz/V", "%.2f", ""),
    ("kvco_4g_min", "KVCO least over that band's usable VC", "GHz/V", "%.2f", ""),
    ("kvco_4g_max", "KVCO greatest over that band's usable VC", "GHz/V", "%.2f", ""),
    ("kvco_4g_dev_pct", "KVCO spread over the 4 GHz band's four quarters (+-)", "%", "%.1f", "<= 15 (F2)"),
    ("kvco_bands_dev_pct", "KVCO spread, worst of the measured bands in use and the 4 GHz bands (+-)", "%", "%.1f", "<= 15 (F2)"),
    ("rz_kohm", "Rz for Rz*KVCO = 11 kohm*GHz/V", "kohm", "%.2f", ""),
    ("p_vco_mw", "vco power at 4 GHz", "mW", "%.2f", "<= 3.5 at tt (F12)"),
    ("p_buf_mw", "buf power at 4 GHz", "mW", "%.3f", "<= 0.8"),
    ("p_div_mw", "div power at 4 GHz (load in this bench)", "mW", "%.3f", ""),
    ("t_start_ns", "start-up from a supply ramp, later of VC = 0.2 V and vdd - 0.2 V", "ns", "%.2f", ""),
    ("swing_start_pct", "OUTP swing after start-up", "% vdd", "%.0f", ""),
    ("swing_pct", "OUTP swing at 4 GHz", "% vdd", "%.0f", ""),
    ("duty_pct", "OUTP duty cycle at 4 GHz", "%", "%.1f", ""),
    ("pn_skew_ps", "OUTN fall after OUTP rise (antiphase)", "ps", "%.1f", ""),
    ("clk_f_ghz", "buffer check: fastest dwell up to 6 GHz", "GHz", "%.2f", ""),
    ("clk_swing_pct", "CLKOUT swing there (20 fF x cscale)", "% vdd", "%.0f", ""),
    ("f_search_max_ghz", "highest f(k, band 16, vdd/2): the divider counts there in the search", "GHz", "%.2f", ""),
]


def read_log(path):
    figs, bands, model = {}, [], []
    with open(path) as log:
        for line in log:
            line = line.strip()
            m = FIG.match(line)
            if m:
                figs[m.group(1)] = float(m.group(2))
            elif line.startswith("band k="):
                bands.append(line)
            elif line.startswith("model k="):
                model.append(line)
    return figs, bands, model


BAND = re.compile(r"^band k= (\S+) b= (\S+) .*kvco_min= (\S+) kvco_max= (\S+) in_use= (\S+)$")
MODEL = re.compile(r"^model k= (\S+) b= (\S+) vc= (\S+) f_ghz= (\S+)$")


def spread(lo, hi):
    """+- spread of a gain between its least and greatest, in % of their mean."""
    if lo <= 0 or hi <= 0 or hi < lo:
        raise ValueError(f"gains {lo}, {hi}")
    return 100 * (hi - lo) / (hi + lo)


def band_gains(bands, model):
    """KVCO by band: (k, b, how, least, greatest, in use) from the "band" lines (bands 0 and 31 of each
    coarse code, the slopes of their three VC points) and the "model" table (the 4 GHz band at five
    VC points, four slopes; its neighbours at three). Every band of the model table counts as in use."""
    out = []
    for line in bands:
        m = BAND.match(line)
        if m:
            k, b, lo, hi, use = m.groups()
            out.append((int(float(k)), int(float(b)), "halves", float(lo), float(hi), float(use) > 0.5))
    pts = {}
    for line in model:
        m = MODEL.match(line)
        if not m:
            raise ValueError(f"garbled model line: {line}")
        k, b, vc, f = (float(x) for x in m.groups())
        pts.setdefault((int(k), int(b)), {})[vc] = f
    for (k, b), d in sorted(pts.items()):
        vcs = sorted(d)
        if len(vcs) < 3 or any(d[v] <= 0 for v in vcs):
            raise ValueError(f"model table of band {k}/{b}: {d}")
        slopes = [(d[v2] - d[v1]) / (v2 - v1) for v1, v2 in zip(vcs, vcs[1:])]
        how = "quarters" if len(vcs) == 5 else "halves"
        out.append((k, b, how, min(slopes), max(slopes), True))
    return out


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("out")
    ap.add_argument("doc")
    ap.add_argument("--run", required=True)
    ap.add_argument("--sources-commit", required=True,
                    help="the commit of the run's sources (the Makefile's osc-datasheet target records it)")
    args = ap.parse_args()
    if not re.fullmatch(r"[0-9a-f]{7,40}", args.sources_commit):
        sys.exit(f"osc_datasheet: '{args.sources_commit}' is not a commit (the run's sources had uncommitted changes?)")
    runs = {}
    for corner, temp in ORDER:
        hits = glob.glob(os.path.join(args.out, "spec", "osc", f"{corner}_temp_{temp}", "run.log"))
        if not hits:
            sys.exit(f"osc_datasheet: no run log for {corner} at {temp} C under {args.out}")
        figs, bands, model = read_log(hits[0])
        try:
            gains = band_gains(bands, model)
            if "kvco_4g_min" in figs and "kvco_4g_max" in figs:
                figs["kvco_4g_dev_pct"] = spread(figs["kvco_4g_min"], figs["kvco_4g_max"])
            used = [spread(lo, hi) for _, _, _, lo, hi, use in gains if use]
            if used:
                figs["kvco_bands_dev_pct"] = max(used)
        except ValueError as e:
            sys.exit(f"osc_datasheet: {corner} at {temp} C: {e}")
        runs[(corner, temp)] = (figs, bands, model, gains)
    rows = {}
    with open(os.path.join(args.out, "spec", "values.csv")) as f:
        for r in csv.DictReader(f):
            rows[(r["row"], r["where"])] = r
    head = "| figure | unit | limit | " + " | ".join(f"{c} {t.split('.')[0]} C" for c, t in ORDER) + " |"
    out = ["# vco: datasheet (generated)", "",
           "Generated by tools/osc_datasheet.py from the signoff run named below; regenerate it with make osc-datasheet, never edit it.",
           "Transistors (schematic netlists of spice/vco.sp, buf.sp, div.sp), bench osc",
           "(benches/osc.sp). Bands in use: f(vdd/2) within 2.27..5.5 GHz; usable VC 0.2 V..vdd - 0.2 V.", "",
           f"Run: {args.run}; sources at commit {args.sources_commit}.", "", head, "|" + "---|" * (3 + len(ORDER))]
    for name, label, unit, fmt, limit in TABLE:
        cells = []
        for key in ORDER:
            figs = runs[key][0]
            if name not in figs:
                sys.exit(f"osc_datasheet: {name} missing at {key}")
            cells.append(fmt % figs[name])
        out.append(f"| {label} | {unit} | {limit} | " + " | ".join(cells) + " |")
    out += ["", "Rows as signoff judged them (spec/values.csv):", "", "| row | where | value | netlist |",
            "|---|---|---|---|"]
    for (row, where), r in sorted(rows.items()):
        out.append(f"| {row} | {where} | {r['value']} {r['unit']} | {r['netlist']} |")
    for key in ORDER:
        figs, bands, model, gains = runs[key]
        out += ["", f"## {key[0]}, {key[1].split('.')[0]} C: measured bands and the 4 GHz table", "",
                "KVCO by band (GHz/V, slopes between the measured VC points: halves of the usable VC, or",
                "quarters for the 4 GHz band; in use: f(vdd/2) within 2.27..5.5 GHz, or a 4 GHz band):", "",
                "| coarse | band | over | least | greatest | spread (+-) | in use |", "|---|---|---|---|---|---|---|"]
        for k, b, how, lo, hi, use in gains:
            out.append(f"| {k} | {b} | {how} | {lo:.2f} | {hi:.2f} | {spread(lo, hi):.1f} % | {'yes' if use else 'no'} |")
        out += ["", "```"] + bands + model + ["```"]
    with open(args.doc, "w") as f:
        f.write("\n".join(out) + "\n")


if __name__ == "__main__":
    main()
