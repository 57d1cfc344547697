# vco (tuned through a resistor): band 0 above 2.5 GHz at ff 125 C with a 420 ohm base resistor

What failed: bench osc at ff 125 C (`signoff sim signoff/alpcap.toml osc --corner ff --at temp=125`,
2026-12-21, schematic) on the first cut with kit resistors as the fixed segments (base 420 ohm, K0
840, K1 350 ohm, band unit 22 fF, not committed): f_low_ghz = 2.548 GHz, over the row range_low (at
most 2.5) and the plan's 2.27; at ff -40 C the same cut gave 2.135 GHz.

Cause: a kit resistor has no temperature coefficient, while the VC device (slvt) conducts more hot at
VC = 0.2 V (its threshold falls); with the candidate's fixed FinFET the ring's low end slowed when
hot, with the resistor it does not, so ff 125 C became the fastest low end.

Fix: base resistor 600 ohm (the coarse segments' resistors unchanged) and band unit 25 fF (66 fins a
switch): f_low 1.96 GHz at ff 125 C (same command, commit of this fix in spice/vco.sp, 135814d),
range_high at ss 125 C 5.86 GHz (plan 5.5), least band span there 29.9 % (plan 24).
