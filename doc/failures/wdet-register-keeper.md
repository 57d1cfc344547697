# wdet: output register's keeper fought its input

**What failed.** With the taps fixed, the window results inside the block were right but the
register input nodes (`inn`, `inw`) sat at 0.45 V while REF was high, and the outputs did not
follow the latches reliably.

**Cause.** The master-slave register used a pass gate plus an unclocked keeper inverter (1 fin,
2L) on each latch node. The keeper was not weak enough against the 1-fin inverter that drives the
register's input through a 1-fin pass gate: a ratio fight, which would also move with the corner.

**Fix.** Clocked feedback: each keeper is a clocked inverter that is off while its latch's pass
gate is on (16 devices a register instead of 12). No ratio to hold at any corner.
