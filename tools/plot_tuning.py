#!/usr/bin/env python3
"""Tuning curves of the oscillator from the whole tuning sweep (make tuning): reads the lines
"tune k= K b= B vc= V f_ghz= F" that benches/osc.sp prints with full = 1 (its run.log) and draws
f against VC for the 32 bands of each of the four coarse codes, one panel a code.

Usage: tools/plot_tuning.py RUN_LOG OUT_PNG --caption "osc, full = 1, ss, 2026-12-20, commit abc1234"
The caption names the bench, corner, date and commit of the run (the Makefile target writes it).
A point whose frequency was not measured (f < 0) is left out and counted in the caption; a log with
no tune lines is an error (exit 1)."""
import argparse
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import records  # noqa: E402  (the stamp)

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

LINE = re.compile(r"^tune k=\s*(\d+)\s+b=\s*(\d+)\s+vc=\s*([-\d.eE+]+)\s+f_ghz=\s*([-\d.eE+]+)")


def read_table(path):
    """{(k, b): [(vc, f_ghz)]} and the number of unmeasured points."""
    table, missing = {}, 0
    with open(path) as log:
        for line in log:
            m = LINE.match(line.strip())
            if not m:
                continue
            k, b = int(m.group(1)), int(m.group(2))
            vc, f = float(m.group(3)), float(m.group(4))
            if f > 0:
                table.setdefault((k, b), []).append((vc, f))
            else:
                missing += 1
    return table, missing


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("log")
    ap.add_argument("png")
    ap.add_argument("--caption", default="")
    ap.add_argument("--sources-commit", required=True,
                    help="the commit of the run's sources (the Makefile's tuning target records it)")
    args = ap.parse_args()
    if not re.fullmatch(r"[0-9a-f]{7,40}", args.sources_commit):
        sys.exit(f"plot_tuning: '{args.sources_commit}' is not a commit (the run's sources had uncommitted changes?)")
    table, missing = read_table(args.log)
    if not table:
        sys.exit(f"plot_tuning: no tune lines in {args.log}")
    fig, axes = plt.subplots(1, 4, figsize=(10, 3.2), dpi=80, sharey=True)
    cmap = plt.get_cmap("viridis")
    for k, ax in enumerate(axes):
        for b in range(32):
            pts = sorted(table.get((k, b), []))
            if pts:
                ax.plot([p[0] for p in pts], [p[1] for p in pts], color=cmap(b / 31), lw=0.8)
        ax.axhspan(2.5, 5.0, color="grey", alpha=0.12, lw=0)
        ax.axhline(2.27, color="grey", ls=":", lw=0.7)
        ax.axhline(5.5, color="grey", ls=":", lw=0.7)
        ax.set_title(f"coarse {k}", fontsize=9)
        ax.set_xlabel("VC (V)", fontsize=8)
        ax.tick_params(labelsize=7)
        ax.grid(alpha=0.3)
    axes[0].set_ylabel("f (GHz)", fontsize=8)
    sm = plt.cm.ScalarMappable(cmap=cmap, norm=plt.Normalize(0, 31))
    fig.colorbar(sm, ax=axes, label="band", fraction=0.02, pad=0.01)
    note = f"; {missing} points not measured" if missing else ""
    fig.suptitle(f"vco tuning, transistors (schematic): {args.caption}{note}. "
                 "Shaded 2.5..5.0 GHz, dotted 2.27 and 5.5 GHz", fontsize=8)
    fig.savefig(args.png)
    records.png_write_stamp(args.png, f"{args.caption}; sources at commit {args.sources_commit}")


if __name__ == "__main__":
    main()
