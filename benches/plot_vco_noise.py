#!/usr/bin/env python3
"""Phase noise of the oscillator's tuning path by source (bench vco_noise):
L(f) = 10 log10((KVCO vn(f) / f)^2 / 2) of the VC-referred density that each run wrote
(vco_noise.txt, vco_noise_op.txt in its run folder), total and flicker part, one curve a run, over
10 kHz..125 MHz, with the locked loop's high-pass at 1.5 and 2.5 MHz drawn on the total.

Usage: benches/plot_vco_noise.py OUT_PNG --run LABEL RUN_FOLDER [--run LABEL RUN_FOLDER]...
       --caption "benches ..., corners ..., date, commit"
A run folder without both files, or with a garbled one, is an error (benches/vco_noise_jitter.py
reads them)."""
import argparse
import math
import os
import sys
import textwrap

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import vco_noise_jitter as nj  # noqa: E402


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("out")
    ap.add_argument("--run", nargs=2, action="append", required=True, metavar=("LABEL", "FOLDER"))
    ap.add_argument("--caption", required=True)
    a = ap.parse_args()
    fig, ax = plt.subplots(figsize=(7.0, 4.6), dpi=90)
    for label, folder in a.run:
        f, vn, vfl = nj.read_wrdata(os.path.join(folder, "vco_noise.txt"))
        op = nj.read_figures(os.path.join(folder, "vco_noise_op.txt"), ("f0_ghz", "kvco_ghz_per_v"))
        k = abs(op["kvco_ghz_per_v"]) * 1e9
        pts = [(x, v, w) for x, v, w in zip(f, vn, vfl) if nj.F_LO <= x <= nj.F_HI]
        xs = [p[0] for p in pts]
        tot = [nj.l_dbc(p[1], k, p[0]) for p in pts]
        fl = [nj.l_dbc(max(p[2], 1e-30), k, p[0]) for p in pts]
        j = [nj.jitter_s(f, vn, k, op["f0_ghz"] * 1e9, fc) * 1e12 for fc in nj.FCS]
        line, = ax.semilogx(xs, tot, label="%s: total (%.2f / %.2f ps at 1.5 / 2.5 MHz)" % (label, j[0], j[1]))
        ax.semilogx(xs, fl, "--", color=line.get_color(), label="%s: flicker part" % label)
    ax.set_xlabel("offset frequency (Hz)")
    ax.set_ylabel("L(f) of the tuning path (dBc/Hz)")
    ax.grid(True, which="both", alpha=0.3)
    ax.legend(fontsize=7)
    ax.set_title("tuning path's phase noise, referred through KVCO (flicker: BSIM-CMG defaults)", fontsize=9)
    fig.text(0.01, 0.01, textwrap.fill(a.caption, 120), fontsize=7)
    fig.tight_layout(rect=(0, 0.07, 1, 1))
    fig.savefig(a.out)


if __name__ == "__main__":
    try:
        main()
    except (OSError, nj.NoiseInputError) as e:
        sys.exit("plot_vco_noise: %s" % e)
