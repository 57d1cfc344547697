# osc: a frequency taken too soon after a coarse-code change

What failed: in the first benches/osc.sp run at tt, coarse 2 band 0 read 2.21 GHz at VC = 0.2 V against
3.41 GHz at mid-VC: a span of 56 % and a KVCO spread of +-26 %, where its neighbours held +-2 %.
Cause: that dwell was the first after the coarse code changed; the header segment's gate (920 fins)
settles through the NMOS that ties it to X (8 fins then), which took longer than the bench's 0.3 ns.
In the loop the code changes only during the band search, microseconds apart, so it is a bench fault.
Fix: 24-fin tie devices, and 0.7 ns more settling for the first dwell after every coarse change
(tcoarse in benches/osc.sp).
