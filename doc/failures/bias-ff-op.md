# bias and pumps: no operating point at ff (-40 C) and ss (-40 C) (fixed 2026-12-20)

What failed: `signoff sim signoff/alpcap.toml pump --corner ff` stopped at "Transient op failed, timestep
too small", every bias node NaN; tt and ss solved. The lf_settle run at ss, -40 C stopped at 87 ps
of its power-up start (doc/failures/lf-settle-cold-bias.md) on the same bias block.

Cause (found by cutting the bias block section by section, then device by device, in scratch decks run
through signoff sim): nodes that sit between off devices alone, with no current path, at -40 C:
- the fine trim's drain-switched bits: each bit's PMOS source drain reached VZ through an NMOS pass, and
  an off bit's drain sat at VDD with zero current; eight such nodes gave no solution (any six solved).
- cp2 with ACQ low: pn and nn between a source at Vgs = 0 and two open switches (after the fine trim
  was fixed, ff still failed on this one).
- the inner node of every two-input NAND/NOR (cp1's and cp2's switch gates, bias's thermometer
  decode) with both inputs turning its series pair off (ss, -40 C).

Fix: the fine trim steers currents that never stop (spice/bias.sp: every unit always carries its
current to bus PB or NB, and the buses to VZ, the mirror or a rail); cp2 closes both dump switches while
ACQ is low (pn, nn at DZ = VZ, which also takes the output switches' voltage away, R3), and cp1's large
leg does the same; a 100 Mohm bleed on each gate's inner node. Result: pump at tt, ss, ff, ss at -40 C
and ff at 125 C solve; bias_start (power-up, uic) runs at tt, ss, ff and both temperature ends (table in
the report of this branch).
