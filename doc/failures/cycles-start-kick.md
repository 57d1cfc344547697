# cycles: the whole deck's start kicked the bias (uic with nodes left out of .ic)

What failed: bench cycles at ff (blocks of main ad78778, 2026-12-21; schematic). The whole deck is
meant to start in lock, every node of the bias and pumps at the rest deck's last value. It did not:
at its first time point (40 fs) the fine trim's diode node xbias.pfl read 1.206 V against the
0.557 V of its .ic line (VDD is 0.735 V), IREF 0.002 V against 0.299 V, ACQ 0.40 V, M4 0.11 V and VC
1.4 mV above VC0. pfl then fell slowly (1.09 V at 0.5 ns, 0.93 V at 18 ns: the fine trim's units were
off for the whole run), and VC relaxed by about 1 mV over the first nanosecond (the "VC still relaxing"
of cycles-divider-start.md, for which LEAD had been raised to 2 ns). The figures still met their rows.

Cause: the deck ran `.tran ... uic`. With uic, ngspice starts every node that has no .ic at 0 V, the
supply's node among them (checked on a two-element deck: a 1 V source, 1 pF to a node held by
.ic at 0 V; the node read 1 V at the first point unless the source's own node was in .ic too), and
the devices' internal nodes (ASAP7's BSIM-CMG through OSDI adds two a device, named `...#di` and
`...#t` in the raw file) cannot be given one. The .ic came from the rest deck's nodes under xtop only,
so VDD, IREF, ACQ, M4..M0 and every internal node stepped at the first time point, and the gate
charge of the nodes coupled to them moved with them. pfl sits on 455 fins of p gate and is fed by the
fine trim's LSB current (about 40 nA at 128 LSB), so it could not recover within the run.

Fix (benches/cycles/cycles.py): the top's own nets join the .ic (VDD, IREF, ACQ, M4..M0, the window
detector's outputs, the logic's nets between d_cosim and its kit buffers), and the whole deck runs
without uic: ngspice first solves an operating point with every .ic node held, which gives the
internal nodes their values, then releases them. In a copy of the ff deck pfl read 0.557478 V at the
first point and 0.557478 V ten points later, VC 0.362544 V (VC0), IREF 0.2993 V. The held operating
point costs about 20 s at ff. With the start at rest, LEAD (the whole deck's start before DIV's first
rise) is 1 ns again instead of 2.

The model bench's detector deck (benches/model/measure.py, pfd_deck) started its bias and pumps the
same way (uic, VDD and the devices' internal nodes out of .ic): it now holds VDD, VC, VZ and ACQ in its
.ic and starts from the held operating point too; its detector and window detector still power up
on their own supply ramp, which is 0 V at that point.

Not changed (files of other blocks' benches, listed for them): benches/model/measure.py's agree deck and
benches/settle/settle.py's loop deck also start with uic from an .ic of the xtop nodes.

Result (bench cycles at commit f848a3c, 2026-12-21, schematic): count_error 0 and correction_sign 1 at
tt, ss and ff, none repeated. The first comparison's phase error is now 35.6 / 30.9 / 37.4 ps at
tt / ss / ff against PHASE0's 40 ps (94 ps at tt with the kicked start, the open point of
cycles-divider-start.md: the kick, not the loads on DIVOUT, moved DIV's first rise), falling to
1.7 / 3.4 / -2.8 ps at the tenth; VC's step over the first cycle +0.447 / +0.760 / +0.317 mV.

Open (from the pending list, where it failed nothing): with uic every node left out of .ic starts at
0 V, VDD and the models' internal nodes included. cycles and the model's detector deck now start from
a held operating point; settle's loop decks (uic, source-driven nets left out of .ic) and agree's held
pre-run (uic, VDD ramped) have not been checked for the same kick.
