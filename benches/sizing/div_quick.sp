div quick check: one modulus, one clock frequency (sizing runs with signoff sim; writes div_quick.txt)
.include ../../spice/div.sp
.include ../../spice/pfd.sp
.param vdd=0.7 rscale=1 cscale=1 cwire=0.15e-15 fck=4e9 nmod=16 tstop=30n
.param tck={1/fck}
.param m0={nmod-2*floor(nmod/2)} m1={floor(nmod/2)-2*floor(nmod/4)} m2={floor(nmod/4)-2*floor(nmod/8)}
.param m3={floor(nmod/8)-2*floor(nmod/16)} m4={floor(nmod/16)}
VDD VDD 0 {vdd}
VSS VSS 0 0
VPER vper 0 {tck}
* REF: 250 MHz through 1 kohm with 50 ps edges (the PFD held at REF = 0 stopped the transient)
VREF rf 0 PULSE(0 {vdd} 1.3n 50p 50p 1.95n 4n)
RREF rf REF {1k*rscale}
VCP cp 0 PULSE(0 {vdd} 100p 20p 20p {tck/2-20p} {tck})
VCN cn 0 PULSE({vdd} 0 100p 20p 20p {tck/2-20p} {tck})
RCP cp CKP {200*rscale}
RCN cn CKN {200*rscale}
VM0 vm0 0 {m0*vdd}
VM1 vm1 0 {m1*vdd}
VM2 vm2 0 {m2*vdd}
VM3 vm3 0 {m3*vdd}
VM4 vm4 0 {m4*vdd}
RM0 vm0 M0 {1k*rscale}
RM1 vm1 M1 {1k*rscale}
RM2 vm2 M2 {1k*rscale}
RM3 vm3 M3 {1k*rscale}
RM4 vm4 M4 {1k*rscale}
X1 CKP CKN M0 M1 M2 M3 M4 DIVOUT VDD VSS div
XPFD REF DIVOUT VSS VSS VSS UP UPB DN DNB UP3 UP3B DN3 DN3B VDD VSS pfd
* the PFD's outputs carry 1 fF each, for the pump switch gates they drive in the loop (a node with
* only its wire load stops the transient: doc/failures/buf-dummy-node-timestep.md)
CUP UP VSS {1f*cscale}
CUPB UPB VSS {1f*cscale}
CDN DN VSS {1f*cscale}
CDNB DNB VSS {1f*cscale}
CUP3 UP3 VSS {1f*cscale}
CUP3B UP3B VSS {1f*cscale}
CDN3 DN3 VSS {1f*cscale}
CDN3B DN3B VSS {1f*cscale}
.tran 1p {tstop} 0 4p uic
.control
run
let tk = @VPER[dc]
meas tran t1 when v(DIVOUT)=0.35 rise=2
meas tran t2 when v(DIVOUT)=0.35 rise=3
meas tran t3 when v(DIVOUT)=0.35 rise=4
let r1 = (t2-t1)/tk
let r2 = (t3-t2)/tk
print r1 r2
wrdata div_quick.txt v(DIVOUT) v(x1.a0) v(x1.a1) v(x1.a2) v(x1.a3) v(x1.c1) v(x1.c2) v(x1.c3) v(CKP)
.endc
.end
