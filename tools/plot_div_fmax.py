#!/usr/bin/env python3
"""The divider's f_max against the highest frequency the loop can reach (review G2), one group of
bars a corner and temperature, from the same run folders as tools/div_fmax_table.py (which reads
and checks them: a missing, dirty or stopped run is an error, exit 1).

Bars: f_max (bench div_fmax; hatched where no miss was met, a lower bound), f(coarse 3, band 31,
VC = vdd) and 1.1 x it (bench div_ring_top). The caption names the benches, the commits and dates.

Usage: tools/plot_div_fmax.py BUILD_SIGNOFF OUT_PNG"""
import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import div_fmax_table as t  # noqa: E402


def main(argv):
    if len(argv) != 3:
        print(__doc__, file=sys.stderr)
        return 2
    try:
        points = [t.read_point(argv[1], c, tp) for c, tp in t.POINTS]
    except t.TableError as e:
        print("plot_div_fmax: %s" % e, file=sys.stderr)
        return 1
    fig, ax = plt.subplots(figsize=(7.5, 3.6), dpi=100)
    x = range(len(points))
    w = 0.27
    fmax = [pt["fm"]["fmax_ghz"] for pt in points]
    reach = [pt["ring"]["f_vdd_ghz"] for pt in points]
    for i, pt in enumerate(points):
        bound = pt["fm"]["ffail_ghz"] < 0
        ax.bar(i - w, fmax[i], w, color="tab:blue", hatch="//" if bound else None,
               edgecolor="white" if bound else "tab:blue",
               label="divider f_max (hatched: no miss up to it)" if i == 0 else None)
    ax.bar([i for i in x], reach, w, color="tab:orange", label="ring f(3, 31, VC = vdd)")
    ax.bar([i + w for i in x], [t.RATIO * r for r in reach], w, color="tab:red",
           label="%.1f x the ring's top (the plan's need)" % t.RATIO)
    ax.set_xticks(list(x))
    ax.set_xticklabels(["%s %s C" % (pt["corner"], pt["temp"]) for pt in points], fontsize=8)
    ax.set_ylabel("GHz")
    ax.set_ylim(0, 1.3 * max(fmax + [t.RATIO * r for r in reach]))
    ax.legend(fontsize=7, loc="upper left", ncol=3)
    commits = sorted({pt["fstamp"][0] for pt in points} | {pt["rstamp"][0] for pt in points})
    dates = sorted({pt["fstamp"][1] for pt in points} | {pt["rstamp"][1] for pt in points})
    ax.set_title("benches div_fmax and div_ring_top, schematic, commits %s, %s"
                 % (", ".join(commits), ", ".join(dates)), fontsize=8)
    fig.tight_layout()
    fig.savefig(argv[2])
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
