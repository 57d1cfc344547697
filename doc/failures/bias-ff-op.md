# bias: no operating point at ff (-40 C) (open)

What failed: `signoff sim signoff/alpcap.toml pump --corner ff` (and the bias block alone, tt's node
voltages given as .nodeset) stops at "Transient op failed, timestep too small"; the last Newton
iterate is NaN on every bias node. tt and ss solve.

Found so far: removing the fine trim, the Ip DAC chain or the regulated masters one at a time does not
cure it; a two-device mirror into a PMOS diode alone solves at ff. Suspects: the DAC units' drain
switches leave floating nodes (off units, off fine-trim bits) whose only path at -40 C is sub-fA
leakage, and the OSDI BSIM-CMG devices see no gmin; or the regulated diodes' two-loop start.

Fix: not found yet. To try: gate switching for the DAC units (no floating drains), a start from a
short power-up transient (uic), as the loop decks do.
