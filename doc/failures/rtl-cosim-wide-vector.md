# rtl: a 53-bit d_cosim output vector gave wrong upper bits

What failed: with the whole logic wrapped for the loop decks, rtl/alpcap_cosim.sv first put every
output of alpcap_logic on one 53-bit vector. In the cosim reset deck (tests/cases/cosim_reset.sp,
`signoff sim ... cosim_reset --corner tt`) the logic reached TRACK, turned ACQ off on its 48th hit and
raised LOCK (its own progress lines say so), but the deck's ACQ stayed at VDD and LOCK's buffer output
never passed 0.33 V (an undefined level through the dac_bridge): the bits above 31 never arrived.

Cause: ivlng's d_cosim carries at most 32 output bits. A two-module check (a counter toggling a
vector on each clock, in a scratch folder, not kept): 32 bits ran and toggled; 33 bits hung ngspice at 100 %
of a core until it was stopped after a minute.

Fix: the wrapper's vector is 16 bits (LOCK, CAL_FAIL, the controls, W and M). The codes (coarse,
band, Ip, trims, fine) stay inside the logic, which holds the manual codes of its run arguments for
a deck's run; the deck ties the same codes to the blocks. A deck that needs the codes to move would
need a second vector, through a second cosim instance or a multiplexed bus.
