#!/usr/bin/env python3
"""Tuning curves of the oscillator: reads the "tune vc= V band= B f_ghz= F" lines that
benches/osc_tt.sp prints (its run.log) and draws f against VC for all 32 bands.
Usage: tools/plot_tuning.py RUN_LOG [OUT_PNG]   (default plots/tuning_tt.png)"""
import re
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

LINE = re.compile(r"^tune vc=\s*([-\d.eE+]+)\s+band=\s*(\d+)\s+f_ghz=\s*([-\d.eE+]+)")


def read_table(path):
    table = {}                                    # band -> [(vc, f_ghz)]
    with open(path) as log:
        for line in log:
            m = LINE.match(line.strip())
            if m:
                vc, band, f = float(m.group(1)), int(m.group(2)), float(m.group(3))
                if f > 0:                         # a failed point prints f < 0
                    table.setdefault(band, []).append((vc, f))
    return table


def main():
    src = sys.argv[1]
    out = sys.argv[2] if len(sys.argv) > 2 else "plots/tuning_tt.png"
    table = read_table(src)
    fig, ax = plt.subplots(figsize=(6, 4.5), dpi=90)
    cmap = plt.get_cmap("viridis")
    for band in sorted(table):
        pts = sorted(table[band])
        ax.plot([p[0] for p in pts], [p[1] for p in pts], color=cmap(band / 31), lw=0.9,
                marker=".", ms=3)
    ax.axhline(2.5, color="grey", ls="--", lw=0.7)
    ax.axhline(5.0, color="grey", ls="--", lw=0.7)
    ax.set_xlabel("VC (V)")
    ax.set_ylabel("f (GHz)")
    ax.set_title("vco tuning, 32 bands, typical corner (benches/osc_tt.sp)", fontsize=9)
    sm = plt.cm.ScalarMappable(cmap=cmap, norm=plt.Normalize(0, 31))
    fig.colorbar(sm, ax=ax, label="band code")
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(out)


if __name__ == "__main__":
    main()
