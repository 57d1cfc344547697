* cp_cp3_tran: cp3's two replica loops under switching: 250 MHz UP3 and DN3 pulses of 40 ps, VZ held at
* 0.35 V through a 13.2 pF filter node; prints GN and GP settled value and ripple (a ringing loop shows here)
.include ../../spice/bias.sp
.include ../../spice/cp3.sp
.param vdd=0.7 rscale=1 cscale=1 cwire=0.15e-15
VDDP vdd 0 {vdd}
VIREF iref_src 0 10.3
RIREF iref_src iref 1Meg
.nodeset v(iref)=0.3
XB iref vdd 0 0 0 0 vdd 0 0 0 0 0 0 0 vdd 0 0 0 0 0 0 0 vdd
+ vbp vbn vbpc vbnc vbpl vbnl vbp2 vbn2 vbp3 vbn3 vmid vmidp vmidn vdd 0 bias
VUP  up3  0 PULSE(0 {vdd} 1n 10p 10p 40p 4n)
VUPB up3b 0 PULSE({vdd} 0 1n 10p 10p 40p 4n)
VDN  dn3  0 PULSE(0 {vdd} 1n 10p 10p 40p 4n)
VDNB dn3b 0 PULSE({vdd} 0 1n 10p 10p 40p 4n)
X3 up3 up3b dn3 dn3b vdd vbp3 vbn3 vbpc vbnc vz vdd 0 cp3
VZS vzs 0 0.35
RZS vzs vz 100
CZS vz 0 13.2p
.tran 2p 40n
.control
run
meas tran gn_mean avg v(x3.gn) from=20n to=40n
meas tran gn_pp pp v(x3.gn) from=20n to=40n
meas tran gp_mean avg v(x3.gp) from=20n to=40n
meas tran gp_pp pp v(x3.gp) from=20n to=40n
meas tran xa_pp pp v(x3.xa) from=20n to=40n
meas tran gn_pp_late pp v(x3.gn) from=36n to=40n
.endc
.end
