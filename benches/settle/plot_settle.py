#!/usr/bin/env python3
"""Settling-run plot of bench settle at one corner: VC, the REF-to-DIV phase error at each reference
edge, ACQ and LOCK, for each case the run folder holds (int, frac).

Reads the wrdata files that benches/settle/settle.py leaves in its run folder (CASE_wave.txt: time,
then v(ref) v(div) v(vc) v(vz) v(acq) v(lock) v(win_n) v(early)) and writes a small PNG whose caption
names the bench, corner, date and commit it is given.
Usage: /usr/bin/python3 benches/settle/plot_settle.py RUN_DIR OUT.png "caption"
"""
import os
import sys
import textwrap

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "model"))
import measure as mb  # noqa: E402


def main():
    if len(sys.argv) != 4:
        sys.exit("usage: plot_settle.py RUN_DIR OUT.png CAPTION")
    run, out, caption = sys.argv[1:]
    cases = [c for c in ("int", "frac") if os.path.exists(os.path.join(run, f"{c}_wave.txt"))]
    if not cases:
        sys.exit(f"plot_settle: no CASE_wave.txt in {run}")
    fig, axes = plt.subplots(3, len(cases), figsize=(5.2 * len(cases), 6.4), sharex="col", squeeze=False)
    for j, c in enumerate(cases):
        rows = mb.wrdata_read(os.path.join(run, f"{c}_wave.txt"), 8)
        t = [x[0] * 1e9 for x in rows]
        vdd = max(x[1] for x in rows)
        ts = [x[0] for x in rows]
        ref = mb.crossings(ts, [x[1] for x in rows], vdd / 2)
        div = mb.crossings(ts, [x[2] for x in rows], vdd / 2)
        pe = []
        for tr in ref:
            d = min(div, key=lambda x: abs(x - tr))
            if abs(d - tr) < 2e-9:
                pe.append((tr * 1e9, (d - tr) * 1e12))
        ax = axes[0][j]
        ax.plot(t, [x[3] for x in rows], lw=0.5, label="VC")
        ax.plot(t, [x[4] for x in rows], lw=1.0, label="VZ")
        ax.set_ylabel("V")
        ax.set_title(f"case {c}")
        ax.legend(fontsize=7)
        ax = axes[1][j]
        ax.plot([p[0] for p in pe], [p[1] for p in pe], ".", ms=2)
        ax.axhline(0, color="k", lw=0.5)
        ax.set_ylabel("DIV - REF (ps)")
        ax.set_ylim(-400, 400) if c == "int" else ax.set_ylim(-1200, 1200)
        ax = axes[2][j]
        ax.plot(t, [x[5] for x in rows], lw=0.8, label="ACQ")
        ax.plot(t, [x[6] for x in rows], lw=0.8, label="LOCK")
        ax.set_ylabel("V")
        ax.set_xlabel("time (ns)")
        ax.legend(fontsize=7)
    fig.suptitle("\n".join(textwrap.wrap(caption, 60 * len(cases))), fontsize=7)
    fig.tight_layout()
    fig.savefig(out, dpi=80)


if __name__ == "__main__":
    main()
