# wdet: the window latches stopped clearing at ff

**What failed.** benches/wdet.sp at ff: from cycle 23 (zero offset after a run of outside reads)
WIN_N, WIN_W and EARLY read 0 in every cycle to the end, whatever the offset. The waveforms: clrb,
the window latches' clear, fell only to 0.39 V (of 0.735) and pls, which opens the output
latches, reached 0.60 V.

**Cause.** pls and clr are made by minimum inverters on drawn capacitors (1.5, 1 and 1 fF, times
cscale): at ff the devices are fast and cscale is 0.8, so the pulses were a few ps long and did
not reach the rail; a latch set once ("outside") was never emptied.

**Fix.** 3, 2 and 3 fF (pulses about twice as long at every corner; at ss they stay far inside the
half period between REF's fall and the next pulses). Figures at each corner in the report.
