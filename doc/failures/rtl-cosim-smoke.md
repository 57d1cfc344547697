# rtl: the cosim smoke deck crawled, then stopped with "timestep too small"

Deck: benches/cosim_smoke.sp (adc_bridge, d_cosim with ivlng, dac_bridge, kit BUFx2 + INVx1 on
each of the seven outputs), ngspice 45 through tools/spicerun at tt. Three separate faults, found
one after the other by cutting the deck down (runs in a scratch folder, not kept).

1. **A dac_bridge straight onto a kit cell's input.** A one-buffer deck failed its operating point
   ("Transient op failed, timestep too small"). Cause: the bridge's ideal output directly on the
   extracted cell's input network. Fix: 100 ohm between each bridge output and the cell (a real
   source impedance, as the conventions ask of every driven input).

2. **Steps of 0.2 to 0.6 ps with nothing switching.** The first full deck did not reach 10 ns in
   8 minutes. A single kit BUFx2 with its input held at 0 V (output low) took 2731 steps for 2 ns;
   with the input at VDD, 210. Of reltol, chgtol, trtol, itl4, vntol, gmin, rshunt and abstol, only
   abstol (1e-11 or 1e-10, from the 1 pA default) or reltol = 1e-2 brought it back to about 200
   steps. Fix: `.options abstol=1e-10` in this deck, where only logic levels are read. A deck that
   measures currents (pumps, leakage) should not copy it blindly: there, keep the default and
   budget the run time, or give the kit cells their own tolerance by other means.

3. **"Timestep too small; timestep = 1.25e-23" at the end of a dac_bridge edge.** With a largest
   step of 10 ps and 10 ps bridge edges the run stopped at the first falling edge even on a plain
   RC node behind the bridge (and with gear, with the default abstol, and with 1 ps bridge edges
   into an RC). A largest step of 5 ps ran a 100-edge 400 ns deck but the full deck still stopped
   once, at 387 ns, on m4_d. With d_cosim's delay at 1 ps it also stopped at 298 ns. Fix, as run:
   bridge edges of 20 ps, largest step 5 ps, d_cosim delay 20 ps (never below the largest step);
   the full 460 ns deck then ran to its end in 3.6 minutes. The cause inside XSPICE was not found;
   the whole-loop deck should keep these three settings and check that its run reached the end.

Later: benches/cosim_smoke.sp and tools/spicerun were removed (design review, "Smaller": nothing ran the deck, and the script repeated how signoff assembles a deck); the logic's reset through d_cosim is the signoff bench cosim_reset (tests/cases/cosim_reset.sp), run by tests/cosim/run.sh.
