# div: range extension through an OR into mod-in loses phase at a range change

What failed: in the cycle model of the 2/3-cell chain (before any transistor), the range extension
written as Vaucher's OR of the extension bit into the last active cell's mod input divided every
static modulus 7..24 correctly, but the first cycle after a change across 8 or 16 (for example
10 -> 22) came out wrong (14), and with the modulus bits read straight from the pins, cells read their
bits at different edges of the cycle (p0 one VCO period after DIVOUT, the extension bits all through
the cycle), so a change arriving 1 to 2 VCO periods after DIVOUT split between two cycles.

Cause: an unused top cell keeps dividing on its own, so when it is switched in, its mod pulse sits at
an arbitrary place in the cycle. Bits read at different moments see old and new values.

Fix: force the unused cell's C high through its own flip-flop (C_i <= MI*A_i + e_i), so it re-enters in
step, and hold M4..M0 in five static latches that are open only from C1's rise to C0's rise (the last
VCO period of a cycle, when no cell reads its bits). The model then follows any random sequence of
moduli 7..24 with a fixed one-cycle latency for arrivals 1 to 6 VCO periods after DIVOUT.

Later: the modulus latches were removed again; DIVOUT is now C1, which leaves one window for all
bits (doc/failures/div-modulus-window.md).
