#!/usr/bin/env python3
"""Lock-transient plot of a loop run: VC, VZ, ACQ and LOCK against time.

Reads the wrdata file that benches/loop_tt.inc writes in its run folder (lock_wave.txt: columns in
pairs, time and value, for v(VC) v(VZ) v(ACQ) v(LOCK) v(WIN_N)) and writes a small PNG.
Usage: tools/plot_lock.py RUN/lock_wave.txt OUT.png ["title"]
"""
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt


def read(path):
    rows = []
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if not words:
                continue
            try:
                rows.append([float(word) for word in words])
            except ValueError:
                sys.exit(f"plot_lock: unparsed line in {path}: {line.strip()[:80]}")
    if len(rows) < 100 or any(len(row) != 10 for row in rows):
        sys.exit(f"plot_lock: {path} is not a five-vector wrdata file of a whole run")
    return rows


def main():
    if len(sys.argv) < 3:
        sys.exit(__doc__)
    rows = read(sys.argv[1])
    t = [row[0] * 1e9 for row in rows]
    vc, vz, acq, lock = ([row[k] for row in rows] for k in (1, 3, 5, 7))
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.2), sharex=True, gridspec_kw={"height_ratios": [2, 1]})
    top.plot(t, vc, lw=0.6, label="VC")
    top.plot(t, vz, lw=1.2, label="VZ")
    top.set_ylabel("V")
    top.legend(loc="best", fontsize=8)
    top.grid(alpha=0.3)
    top.set_title(sys.argv[3] if len(sys.argv) > 3 else "lock transient", fontsize=9)
    bottom.plot(t, acq, lw=1.0, label="ACQ")
    bottom.plot(t, [v + 0.02 for v in lock], lw=1.0, label="LOCK")
    bottom.set_ylabel("V")
    bottom.set_xlabel("time (ns)")
    bottom.legend(loc="center right", fontsize=8)
    bottom.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(sys.argv[2], dpi=90)


if __name__ == "__main__":
    main()
