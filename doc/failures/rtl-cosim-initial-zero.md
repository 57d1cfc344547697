# rtl: ACQ low and M = 0 at time 0 through d_cosim

**What failed.** In the first cosim deck (outputs {acq, lock, m[4:0]} in true sense) ACQ was 0 V at
time 0 and rose about 10 ps later; M read 0 (outside 7..24) for the same time. The plan wants ACQ
high and LOCK low from time 0.

**Cause.** d_cosim sets every output to ZERO when it is initialised, before the Verilog runs, and
holds that through the operating point; the Verilog's first values reach the bridge only after
d_cosim's `delay`. No Verilog initialiser can change the operating point.

**Fix.** The vector carries ACQ and M4 inverted: dout = {acqb, lock, m4b, m3, m2, m1, m0}, so
that ZERO on every output means ACQ = 1, LOCK = 0, M = 16. The deck turns acqb and m4b back with
XSPICE `d_inverter`s (1 ps), which take ONE at the operating point. benches/cosim_smoke.sp prints
acq_at_0_v, lock_at_0_v and m_at_0. In the Verilog, `dout` also has a declaration value of 0 and
is written by one always_comb from 2-state run arguments, because a first cut with continuous
assignments showed an X on m4b in a delta cycle at time 0 (tests/rtl/tb_alpcap_cosim.sv counts
every X on dout).

Later: benches/cosim_smoke.sp and tools/spicerun were removed (design review, "Smaller": nothing ran the deck, and the script repeated how signoff assembles a deck); the logic's reset through d_cosim is the signoff bench cosim_reset (tests/cases/cosim_reset.sp), run by tests/cosim/run.sh.
