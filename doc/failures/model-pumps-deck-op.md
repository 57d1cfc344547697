# The model's decks: operating points that don't solve, and decks that stop

What failed (benches/model/measure.py, the bench `model`):
1. Pump deck: reading each Ip and trim code with `op` after `alter` failed at several codes at tt
   (gmin and source stepping failed) and took 5 minutes; at ff the first operating point already
   failed, and so did the oscillator deck's (vco, buf, div) and, in a first version, the detector
   deck's.
2. A transient stepping the codes stopped with "timestep too small" at IREF: with a 0.5 ns largest
   step from power-up, and with VDD and IREF ramped up (IREF's pin has nowhere to go while EN is low).
3. A window-ladder deck with the pumps unbiased (their bias nets tied off), or with pump 3 off by
   EN3, stopped at ff with "timestep too small" at pump 3's output meter.

Cause: the bias block's mirrors and pump 3's replica amplifiers form several feedback loops, and
the divider's and detector's flip-flops add states; an operating point from nothing has no good
start at ff (-40 C). Pump 3 with its sources cut leaves nodes that only leakage defines.

Fix: every transistor deck starts from power-up with `uic`, as lock_tt does: supplies at their
values from t = 0, every node at 0 V, the bias settled after about 20 ns (tt). The pump deck is
one transient (0.1 ns largest step): 100 ns to settle, the output voltage in 50 mV steps, then the
code sets; the IREF pin carries 50 fF. The window ladder runs in the detector deck with every pump
biased and on (one deck, about 40 reference cycles).
