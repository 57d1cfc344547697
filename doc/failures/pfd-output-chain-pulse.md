# pfd: the output pulse shrank to 8 ps and half height in the new output pairs

**What failed.** First run of the reworked PFD on its real loads (benches/pfd.sp, tt): UP 8.3 ps
wide at VDD/2 and 0.49 of VDD high at zero offset, DN 25 ps; net pulse -2.6 / -17.8 ps at +-5 ps
offset. The chain after the flip-flop was QB -> Q inverter -> OAI21 -> (inverter | pass gate) ->
final inverter, each stage loaded by the next pair's gates.

**Cause.** The core's pulse (about 20 ps at QB) lost width at every stage whose rise was slower
than its fall: the Q inverter (4 OAI inputs and keepers), the OAI21's stacked pull-down (h did
not reach the rail). The later of the two pulses also started late: REF's source had 30 ps edges
and DIV's 20 ps, so DN led by 6 ps at "zero" offset.

**Fix.** The pairs take QB itself through an AOI21 (one stage fewer; FB and EB come from static
inverters outside the pulse path), the flip-flop's QB devices are 6 fins, the Q inverter drives
only the keepers, the reset NOR's series p devices went 4 -> 2 -> 3 fins (t_rst 13.6, 21.3, then
16.8 ps at tt; 16.3, 26.6, 20.3 ps at ss) so that every output reaches the rail, and the bench
gives DIV the same source as REF.
