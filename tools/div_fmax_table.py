#!/usr/bin/env python3
"""The divider's f_max table (review G2), generated from the runs of benches div_fmax and
div_ring_top (never typed).

Reads, for every corner and temperature point P in POINTS (tt_m40 = tt at -40 C):
  BUILD/div_fmax_P/stamp.txt and BUILD/div_fmax_P/spec/div_fmax/<corner>_temp_<T>/run.log
  BUILD/div_ring_top_P/stamp.txt and .../spec/div_ring_top/<corner>_temp_<T>/run.log
(the folders that `make div-fmax-P` and `make div-ring-top-P` write; stamp.txt holds the commit and
date at the run's start). Writes DOC.md: the table, the runs, each sweep's steps; the part of an
existing DOC.md below the line MARK is kept as it is (the written discussion).

Exits 1, writing nothing, if a folder, log, stamp or figure is missing, a stamp says -dirty, a
sweep stopped before its end (sim_stopped = 1) or ran no step, or a ring run did not reach its end.

Usage: tools/div_fmax_table.py BUILD_SIGNOFF DOC.md"""
import os
import re
import sys

POINTS = [("tt", "-40"), ("tt", "25"), ("tt", "125"), ("ss", "-40"), ("ss", "125"), ("ff", "-40"),
          ("ff", "125")]
RATIO = 1.1  # architecture.md, div row: f_max >= 1.1 x the highest frequency the loop can reach
MARK = "<!-- Everything below this line is written, not generated. -->"
FIG = re.compile(r"^(\w+) = ([-\d.eE+]+)\s*$")
STEP = re.compile(r"^step (\d+): ([-\d.eE+]+) Hz, ([-\d.eE+]+) misses of (\d+) intervals")
STAMP = re.compile(r"^commit ([0-9a-f]{7,40})(-dirty)? date (\d{4}-\d\d-\d\d)\s*$")
FMAX_FIGS = ["fmax_ghz", "ffail_ghz", "fail_j", "fail_prev", "fail_n", "fail_count", "fail_late",
             "fail_errors", "fail_pp_pct", "steps", "sim_stopped"]
RING_FIGS = ["f_vdd_ghz", "f_top_ghz", "f_mid_ghz", "ring_pp_v", "vt_v", "ended"]


class TableError(Exception):
    pass


def point_name(corner, temp):
    return "%s_%s" % (corner, temp.replace("-", "m"))


def read_stamp(folder):
    path = os.path.join(folder, "stamp.txt")
    if not os.path.isfile(path):
        raise TableError("no stamp: %s" % path)
    with open(path) as f:
        m = STAMP.match(f.read().strip())
    if not m:
        raise TableError("garbled stamp: %s" % path)
    if m.group(2):
        raise TableError("run made from a tree that differed from its commit: %s" % path)
    return m.group(1), m.group(3)


def read_log(path, names):
    """The figures NAMES (each must be there, the last value printed counts) and the step lines."""
    if not os.path.isfile(path):
        raise TableError("no run log: %s" % path)
    figs, steps = {}, []
    with open(path) as f:
        for line in f:
            line = line.strip()
            try:
                m = FIG.match(line)
                if m:
                    figs[m.group(1)] = float(m.group(2))
                    continue
                m = STEP.match(line)
                if m:
                    steps.append((int(m.group(1)), float(m.group(2)), float(m.group(3)), int(m.group(4))))
                elif line.startswith("step "):
                    raise ValueError(line)
            except ValueError:
                raise TableError("%s: garbled line: %s" % (path, line))
    missing = [n for n in names if n not in figs]
    if missing:
        raise TableError("%s lacks %s" % (path, ", ".join(missing)))
    return figs, steps


def read_point(build, corner, temp):
    p = point_name(corner, temp)
    t = "%s_temp_%s.0" % (corner, temp)
    fdir = os.path.join(build, "div_fmax_" + p)
    rdir = os.path.join(build, "div_ring_top_" + p)
    fstamp = read_stamp(fdir)
    rstamp = read_stamp(rdir)
    fm, steps = read_log(os.path.join(fdir, "spec", "div_fmax", t, "run.log"), FMAX_FIGS)
    ring, _ = read_log(os.path.join(rdir, "spec", "div_ring_top", t, "run.log"), RING_FIGS)
    if fm["sim_stopped"] != 0:
        raise TableError("div_fmax %s %s C: a run stopped before its end" % (corner, temp))
    if fm["steps"] < 1 or len(steps) != int(fm["steps"]):
        raise TableError("div_fmax %s %s C: %d step lines for steps = %g" % (corner, temp, len(steps), fm["steps"]))
    if fm["ffail_ghz"] > 0 and fm["ffail_ghz"] <= fm["fmax_ghz"]:
        raise TableError("div_fmax %s %s C: first miss %g GHz not above f_max %g GHz"
                         % (corner, temp, fm["ffail_ghz"], fm["fmax_ghz"]))
    if ring["ended"] != 1 or ring["f_vdd_ghz"] <= 0:
        raise TableError("div_ring_top %s %s C: the run did not reach its end" % (corner, temp))
    return {"corner": corner, "temp": temp, "fm": fm, "steps": steps, "ring": ring,
            "fstamp": fstamp, "rstamp": rstamp}


def ratio(pt):
    """f_max over the highest reachable frequency; bounded = True if no miss was met (a lower bound)."""
    fm = pt["fm"]
    return fm["fmax_ghz"] / pt["ring"]["f_vdd_ghz"], fm["ffail_ghz"] < 0


def worst(points):
    """The point with the least ratio (the first of equal ones)."""
    return min(points, key=lambda pt: ratio(pt)[0])


def case_text(fm):
    if fm["ffail_ghz"] < 0:
        return "none up to the last step"
    if fm["fail_j"] < 0:
        return "no DIVOUT rise with 16 held"
    end = "latest" if fm["fail_late"] == 1 else "earliest"
    return "interval %d: %d -> %d (change at the window's %s point) counted %.2f; %d of 25 wrong" % (
        fm["fail_j"], fm["fail_prev"], fm["fail_n"], end, fm["fail_count"], fm["fail_errors"])


def render(points, kept):
    out = []
    w = worst(points)
    wr, wb = ratio(w)
    missed = [pt for pt in points if ratio(pt)[0] < RATIO]
    out.append("# div: f_max against the highest frequency the loop can reach (review G2)")
    out.append("")
    out.append("Generated by tools/div_fmax_table.py (`make div-fmax-table`) from the run folders of benches")
    out.append("div_fmax (benches/div_fmax.sp) and div_ring_top (benches/sizing/div_ring_top.sp); do not edit")
    out.append("the generated part. Schematic figures: the transistor netlists of spice/div.sp, buf.sp and vco.sp")
    out.append("in ngspice (no layout). Each row's runs (bench, corner, temperature, commit, date) are in the")
    out.append("second table.")
    out.append("")
    out.append("f_max is the highest step of the sweep (5 % grid from 6 GHz; CKP and CKN from the vco's output")
    out.append("stage driven at the ring's swing, every extension transition at each step) at which every")
    out.append("interval came out right; the first miss is the next grid step. The highest reachable frequency")
    out.append("is the ring on coarse 3, band 31 at VC = vdd (the code that a failed search leaves and that")
    out.append("CAL_SKIP can set; VC reaches vdd when the loop runs away). The plan asks f_max >= %.1f x it." % RATIO)
    out.append("")
    out.append("| corner | temp (C) | f_max (GHz) | first miss (GHz) | first failing case | CKP swing at the miss (%% vdd) "
               "| f(3, 31, vdd) (GHz) | f(3, 31, vdd - 0.2) (GHz) | f(3, 31, vdd/2) (GHz) | f_max / f(3, 31, vdd) | state (>= %.1f) |" % RATIO)
    out.append("|---|---|---|---|---|---|---|---|---|---|---|")
    for pt in points:
        fm, ring = pt["fm"], pt["ring"]
        r, bound = ratio(pt)
        fmax = ("%.2f" % fm["fmax_ghz"]) if not bound else (">= %.2f" % fm["fmax_ghz"])
        ffail = ("%.2f" % fm["ffail_ghz"]) if fm["ffail_ghz"] > 0 else "-"
        swing = ("%.0f" % fm["fail_pp_pct"]) if fm["fail_pp_pct"] >= 0 else "-"
        rs = ("%.2f" % r) if not bound else (">= %.2f" % r)
        state = "met" if r >= RATIO else "missed"
        out.append("| %s | %s | %s | %s | %s | %s | %.2f | %.2f | %.2f | %s | %s |" % (
            pt["corner"], pt["temp"], fmax, ffail, case_text(fm), swing, ring["f_vdd_ghz"],
            ring["f_top_ghz"], ring["f_mid_ghz"], rs, state))
    out.append("")
    out.append("Least ratio: %s%.2f at %s %s C (f_max %.2f GHz against %.2f GHz reachable; %.2f GHz needed)." % (
        ">= " if wb else "", wr, w["corner"], w["temp"], w["fm"]["fmax_ghz"], w["ring"]["f_vdd_ghz"],
        RATIO * w["ring"]["f_vdd_ghz"]))
    if missed:
        out.append("Missed (f_max < %.1f x the reachable frequency) at %d of %d points: %s." % (
            RATIO, len(missed), len(points), ", ".join("%s %s C" % (pt["corner"], pt["temp"]) for pt in missed)))
    else:
        out.append("Met at every point.")
    out.append("")
    out.append("## Runs")
    out.append("")
    out.append("| corner | temp (C) | div_fmax: command, commit, date | div_ring_top: command, commit, date | ring swing at ra3 (V) | VT (V) |")
    out.append("|---|---|---|---|---|---|")
    for pt in points:
        p = point_name(pt["corner"], pt["temp"]).replace("_", "-")
        out.append("| %s | %s | make div-fmax-%s, %s, %s | make div-ring-top-%s, %s, %s | %.3f | %.3f |" % (
            pt["corner"], pt["temp"], p, pt["fstamp"][0], pt["fstamp"][1], p, pt["rstamp"][0],
            pt["rstamp"][1], pt["ring"]["ring_pp_v"], pt["ring"]["vt_v"]))
    out.append("")
    out.append("## Steps of each sweep (GHz: misses of 25 intervals)")
    out.append("")
    for pt in points:
        s = ", ".join("%.2f: %d" % (f / 1e9, n) for _, f, n, _ in pt["steps"])
        out.append("- %s %s C: %s" % (pt["corner"], pt["temp"], s))
    out.append("")
    out.append(MARK)
    text = "\n".join(out) + "\n"
    if kept:
        text += kept
    return text


def kept_part(doc):
    if not os.path.isfile(doc):
        return ""
    with open(doc) as f:
        text = f.read()
    i = text.find(MARK)
    return text[i + len(MARK) + 1:] if i >= 0 else ""


def main(argv):
    if len(argv) != 3:
        print(__doc__, file=sys.stderr)
        return 2
    build, doc = argv[1], argv[2]
    try:
        points = [read_point(build, c, t) for c, t in POINTS]
    except TableError as e:
        print("div_fmax_table: %s" % e, file=sys.stderr)
        return 1
    text = render(points, kept_part(doc))
    with open(doc + ".new", "w") as f:
        f.write(text)
    os.replace(doc + ".new", doc)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
