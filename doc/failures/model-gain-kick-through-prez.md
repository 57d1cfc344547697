# The gain trim's kick runs through the VZ preset switch

What failed: the gain measurement (rtl/trim.sv, KICK: VZ held by PREZ, VC free, FUP) is meant to give
VC = VMID + Ip Rz (plan, R6 and C3). The model's lf deck at tt measures the VZ switch at 10.7 kohm
(ss and ff: see the bench's params.txt), 2.5 times Rz = 4.3 kohm, so the kick is Ip (Rz + Rprez):
3.5 times the planned one, 0.37 V at 20 uA, past the pumps' headroom (VC reached 0.59 V in the
model at tt). The trim would pick Ip about 3.5 times too low, and Rprez's spread over corners is not
Rz's, so the trim no longer cancels Rz's spread.

Cause: the filter's preset switches are sized for a slow preset of Cz (spice/lf.sp), not as a low
resistance in series with Rz.

Fix (rtl/trim.sv, second pass: a measurement the holding impedance doesn't corrupt): the kick runs
with pump 3 on at a null code TZ0 where its sink equals pump 1's source (Isink3 = Iup1), so the
current into the held VZ is Iup1 - Isink3 = 0: VZ stays at VMID and VC = VMID + Iup1 Rz whatever
the switch and VMID's source. TZ0 comes first, from the same charge measurement as the sink trim
(a ramp of FUP with pump 3 for 10 L cycles, then a HOLD and a count, against a HOLD with no ramp:
keep a bit while the ramp's count is not below the hold's); pump 3's sink DAC reaches 1.35 Ip
(spice/bias.sp since merge e15fdd6), and every pump leg follows the Ip code from one reference, so TZ0 holds
over the Ip codes the gain trim tries. Residue: half a TZ step (0.17 % of Ip) through Rprez + Rvmid
(28 kohm) is 1.1 % of Ip Rz. In pllsim (model/rc.hpp now carries VMID's source resistance, which
benches/model/measure.py measures on the bias) the logic bench case "holding impedance" picks the
same Ip code (15) through 10.7 + 17.5 kohm as through an ideal VMID. The presets also needed
longer waits (doc/failures/rtl-preset-wait.md). Still open: the Ip DAC came with merge e15fdd6, not yet on
main; with the first-cut bias every code gives 20.6 uA and the search ends at an end stop.
