# lf_settle at ss, -40 C: the bias block does not start from power-up (open)

What failed: `signoff sim signoff/alpcap.toml lf_settle --corner ss --at temp=-40` stopped at 87 ps
("Timestep too small; time = 8.66e-11, timestep = 6.25e-21: trouble with node iref1"), with the rvt
and with the lvt preset switches. A copy of the run's deck with the filters removed (the four bias
blocks alone, IREF through 1 Mohm, uic) stopped at the same point; a first step of 1 ps stopped at
66 ps; a 1e15 ohm shunt on every node did not help. tt, ss and ff start.

Cause: in the bias block's start from 0 V at ss and -40 C (the IREF input node), not in the filter.
Not pinned down further here: spice/bias.sp is not this block's file.

Fix: none yet. The preset settling at the cold slow end is not measured; any deck that starts the
bias block from power-up at ss, -40 C (a loop run at the temperature end) will meet the same stop.
The filter's own leakage bench (benches/lf.sp, an operating point) is not affected.
