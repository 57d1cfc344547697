#!/usr/bin/env python3
"""The fine trim's walk after the first lock (design review G3): fine code and phase error against
time from LOCK's rise, from pllsim's waveform of the logic bench's case "fine trim"
(logic_fine.txt in the bench logic's run folder, or in tools/fine_rates.sh's wave folders).

The waveform is pllsim's (model/bench.cpp write_wave): one line a REF cycle,
  t_ns vc vz f_mhz ppm lock acq state band coarse ip ts tz fine pe_ps
Usage: tools/plot_fine.py logic_fine.txt OUT.png NULL "caption"   (NULL: the fine code's null)
A missing, truncated or unparsed file, or one without LOCK, fails.
"""
import sys
import textwrap

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt


def read(path):
    rows = []
    with open(path) as handle:
        for line in handle:
            if line.startswith("#") or not line.strip():
                continue
            words = line.split()
            if len(words) != 15:
                sys.exit(f"plot_fine: truncated or garbled line in {path}: {line.strip()[:80]}")
            try:
                rows.append([float(w) for w in words])
            except ValueError:
                sys.exit(f"plot_fine: unparsed line in {path}: {line.strip()[:80]}")
    if len(rows) < 1000:
        sys.exit(f"plot_fine: {path} holds {len(rows)} cycles, not a whole case")
    return rows


def main():
    if len(sys.argv) != 5:
        sys.exit(__doc__)
    rows = read(sys.argv[1])
    null = float(sys.argv[3])
    t_lock = next((r[0] for r in rows if r[5] > 0.5), None)
    if t_lock is None:
        sys.exit("plot_fine: LOCK never rises in the waveform")
    after = [r for r in rows if r[0] >= t_lock]
    t = [(r[0] - t_lock) * 1e-3 for r in after]   # us from LOCK
    fine = [r[13] for r in after]
    pe = [r[14] for r in after]
    # the phase error's mean over 128 cycles (the single cycles carry the fine steps' kicks)
    k = 128
    pm = [sum(pe[max(0, i - k + 1):i + 1]) / len(pe[max(0, i - k + 1):i + 1]) for i in range(len(pe))]
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.2), sharex=True, gridspec_kw={"height_ratios": [2, 1]})
    top.step(t, fine, where="post", lw=1.0, label="fine code")
    top.axhline(null, color="k", lw=0.6, ls="--", label=f"null {null:.2f}")
    right = round(null)
    top.axhspan(right - 1, right + 1, color="0.85", lw=0, label=f"within one code of {right}")
    top.set_ylabel("code")
    top.legend(loc="lower right", fontsize=7)
    bottom.plot(t, pm, lw=0.8)
    bottom.axhline(0, color="k", lw=0.5)
    bottom.set_ylabel("phase error, ps\n(128-cycle mean)", fontsize=8)
    bottom.set_xlabel("time from LOCK's rise, us")
    fig.suptitle("\n".join(textwrap.wrap(sys.argv[4], 110)), fontsize=7)
    fig.tight_layout()
    fig.savefig(sys.argv[2], dpi=90)


if __name__ == "__main__":
    main()
