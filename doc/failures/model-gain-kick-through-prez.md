# The gain trim's kick runs through the VZ preset switch

What failed: the gain measurement (rtl/trim.sv, KICK: VZ held by PREZ, VC free, FUP) is meant to give
VC = VMID + Ip Rz (plan, R6 and C3). The model's lf deck at tt measures the VZ switch at 10.7 kohm
(ss and ff: see the bench's params.txt), 2.5 times Rz = 4.3 kohm, so the kick is Ip (Rz + Rprez):
3.5 times the planned one, 0.37 V at 20 uA, past the pumps' headroom (VC reached 0.59 V in the
model at tt). The trim would pick Ip about 3.5 times too low, and Rprez's spread over corners is not
Rz's, so the trim no longer cancels Rz's spread.

Cause: the filter's preset switches are sized for a slow preset of Cz (spice/lf.sp), not as a low
resistance in series with Rz.

Fix (for the filter): a VZ switch well below Rz (a few hundred ohm), or a gain target that includes the
switch (then its spread stays in the loop gain). Open. Today the trim also can't act at all: the Ip
DAC is not built (the pumps deck reads the same current at codes 0, 8, 16, 24, 31), so the binary
search ends at code 0 and CAL_FAIL stops the calibration.
