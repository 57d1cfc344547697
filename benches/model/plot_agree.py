#!/usr/bin/env python3
"""Plot of the bench agree: each REF edge's response to the 100 ps REF step in the whole transistor
deck and in pllsim (the change of the phase error that the step makes), each with its fitted
second-order response and 2 zeta wn (the row's figure: measure.py agree_fit, review G11), and their
difference.

Reads agree_compare.txt (acquisition) or agree_lock_compare.txt (lock mode), which
benches/model/measure.py writes into the bench's run folder (one line a REF edge: index, time, the
deck's response, the model's, in s, each to the step alone), and writes a small PNG captioned with
what made it.
Usage: benches/model/plot_agree.py RUN_DIR/agree_compare.txt OUT.png "caption (bench, corner, date, commit)"
"""
import os
import sys
import textwrap

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402  (the bench's own fit)


def main():
    if len(sys.argv) != 4:
        sys.exit(__doc__)
    k, t, d, m = [], [], [], []
    for line in open(sys.argv[1]):
        if line.startswith("#") or not line.strip():
            continue
        w = line.split()
        if len(w) != 4:
            sys.exit(f"plot_agree: a line with {len(w)} fields in {sys.argv[1]}")
        k.append(int(w[0])); t.append(float(w[1]) * 1e9); d.append(float(w[2]) * 1e12); m.append(float(w[3]) * 1e12)
    if len(k) < measure.AGREE_FIT_MIN:
        sys.exit(f"plot_agree: {sys.argv[1]} has {len(k)} edges")
    # the bench's fit (times from the step's edge, s; responses in s)
    tk = [(x - t[0]) * 1e-9 for x in t]
    step = measure.AGREE_STEP
    gd, wd, _ = measure.agree_fit(tk, [x * 1e-12 for x in d], step, "deck")
    gm, wm, _ = measure.agree_fit(tk, [x * 1e-12 for x in m], step, "model")
    err = measure.agree_gain_error_pct(gd, gm)
    fine = [tk[-1] * i / 200 for i in range(201)]
    fig, ax = plt.subplots(2, 1, figsize=(6.0, 4.2), sharex=True, gridspec_kw={"height_ratios": [2, 1]})
    ax[0].plot(t, d, "o", ms=3, color="C0", label=f"transistor deck: 2 zeta wn {gd * 1e-6:.1f} /us")
    ax[0].plot(t, m, "s", ms=3, color="C1", label=f"pllsim: 2 zeta wn {gm * 1e-6:.1f} /us (gain error {err:.1f} %)")
    ax[0].plot([t[0] + x * 1e9 for x in fine], [-step * 1e12 * y for y in measure.agree_shape(fine, gd, wd)], "-",
               color="C0", lw=0.8)
    ax[0].plot([t[0] + x * 1e9 for x in fine], [-step * 1e12 * y for y in measure.agree_shape(fine, gm, wm)], "--",
               color="C1", lw=0.8)
    ax[0].set_ylabel("response to the step (ps)")
    ax[0].legend(fontsize=8)
    ax[0].grid(alpha=0.3)
    ax[1].plot(t, [a - b for a, b in zip(d, m)], "k.-", ms=3)
    ax[1].set_ylabel("deck - model (ps)")
    ax[1].set_xlabel("time (ns)")
    ax[1].grid(alpha=0.3)
    fig.suptitle("\n".join(textwrap.wrap(sys.argv[3], 90)), fontsize=7)
    fig.tight_layout()
    fig.savefig(sys.argv[2], dpi=90)


if __name__ == "__main__":
    main()
