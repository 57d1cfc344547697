# vco: coarse code by switched mirror diodes pushed the header out of saturation

What failed: the first coarse code switched segments of the mirror's diode (fewer diode fins, more ring
current). At code 3 the band span fell to 18 % at tt and 11..13 % at ss (benches/sizing/vco_ring.sp),
and KVCO bent by +-17..32 %.
Cause: with fewer diode fins the same linearizer current pulled X (the diode's gate) about 50 mV lower,
so the linearizer's NMOS (drain at X) left saturation, and the ring's larger current raised VT until the
header (Vsd = VDD - VT) ran in triode: the current no longer followed VC.
Fix: the diode is fixed and the header is split; a segment is switched at its gate (tied to X through an
NMOS, or pulled to VDD by a PMOS), so X and the header's headroom do not move with the code, and no
switch sits in the ring's current path. The ring was doubled (400 fins) so VT stays at 0.22..0.45 V.
