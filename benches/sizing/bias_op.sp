* bias_op: the bias block alone at the preset codes: node voltages and supply current
.include ../../spice/bias.sp
.param vdd=0.7 rscale=1 cscale=1 cwire=0.15e-15
VDDB vddb 0 {vdd}
VIREF iref_src 0 10.3
RIREF iref_src iref 1Meg
XB iref vddb 0 0 0 0 vddb 0 0 0 0 0 0 0 vddb 0 0 0 0 0 0 0 vddb
+ vbp vbn vbpc vbnc vbpl vbnl vbp2 vbn2 vbp3 vbn3 vmid vmidp vmidn vddb 0 bias
.control
op
print v(iref) v(xb.nr) v(xb.pr) vbp vbn vbpc vbnc vbpl vbnl vbp2 vbn2 vbp3 vbn3 vmid vmidp vmidn v(xb.xp) v(xb.xn) i(VDDB) i(VIREF)
.endc
.end
