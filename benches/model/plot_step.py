#!/usr/bin/env python3
"""Plot of a pllsim step run: the oscillator's frequency (each cycle and the 129-cycle centred Hann
mean that the lock timer reads, model/locktimer.hpp), VC and VZ, ACQ and LOCK against the time from
the step, from 0.5 us before it to 3 us after (a chain of steps writes one file: the first step's).

Reads a waveform that pllsim writes into the bench's run folder (model/bench.cpp, write_wave: one
line a reference cycle) and writes a small PNG captioned with what made it.
Usage: benches/model/plot_step.py WAVE.txt OUT.png "caption (bench, corner, date, commit; model)"
"""
import math
import sys
import textwrap

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt


def main():
    if len(sys.argv) != 4:
        sys.exit(__doc__)
    rows = []
    for line in open(sys.argv[1]):
        if line.startswith("#") or not line.strip():
            continue
        w = line.split()
        if len(w) != 15:
            sys.exit(f"plot_step: a line with {len(w)} fields in {sys.argv[1]}")
        rows.append([float(x) for x in w])
    if len(rows) < 200:
        sys.exit(f"plot_step: {sys.argv[1]} is too short for a step run")
    # the step: the first cycle where ACQ turns on after a stretch of lock
    step = next((i for i in range(1, len(rows)) if rows[i][6] and not rows[i - 1][6] and rows[i - 1][5]), 0)
    t0 = rows[step][0]
    t = [(r[0] - t0) / 1e3 for r in rows]
    f = [r[3] / 1e3 for r in rows]
    L = 129
    w = [math.sin(math.pi * (j + 1) / (L + 1)) ** 2 for j in range(L)]
    sw = sum(w)
    fm = [sum(w[j] * rows[i - L // 2 + j][3] for j in range(L)) / sw / 1e3 if L // 2 <= i < len(rows) - L // 2
          else None for i in range(len(rows))]
    keep = [i for i in range(len(rows)) if -0.5 <= t[i] <= 3.0]
    rows = [rows[i] for i in keep]
    f = [f[i] for i in keep]
    fm = [fm[i] for i in keep]
    t = [t[i] for i in keep]
    fig, ax = plt.subplots(3, 1, figsize=(6.4, 5.2), sharex=True, gridspec_kw={"height_ratios": [3, 2, 1]})
    ax[0].plot(t, f, lw=0.4, color="0.7", label="each reference cycle")
    ax[0].plot([x for x, y in zip(t, fm) if y], [y for y in fm if y], lw=1.2, label="129-cycle Hann mean")
    ax[0].set_ylabel("f (GHz)")
    ax[0].legend(fontsize=7)
    ax[1].plot(t, [r[1] for r in rows], lw=1, label="VC")
    ax[1].plot(t, [r[2] for r in rows], lw=1, label="VZ")
    ax[1].set_ylabel("V")
    ax[1].legend(fontsize=7)
    ax[2].step(t, [r[6] for r in rows], where="post", lw=1, label="ACQ")
    ax[2].step(t, [r[5] * 0.9 for r in rows], where="post", lw=1, label="LOCK")
    ax[2].set_yticks([])
    ax[2].legend(fontsize=7, loc="right")
    ax[2].set_xlabel("time from the step (us)")
    fig.suptitle("\n".join(textwrap.wrap(sys.argv[3], 95)), fontsize=8)
    fig.tight_layout()
    fig.savefig(sys.argv[2], dpi=90)


if __name__ == "__main__":
    main()
