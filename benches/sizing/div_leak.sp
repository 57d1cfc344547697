div_leak: off current a fin and inverter delay, for the divider's dynamic nodes and gate sizes
* Off current: one fin, l = 20n, Vgs = 0, Vds = VDD, for each flavour (the droop of a dynamic node
* is I_off / C). Inverter delay: a chain of one-fin lvt inverters, each loaded by four (FO4) and by
* the wire load, driven by a 20 ps ramp; the delay is read between the third and fourth stages.
.param vdd=0.7 rscale=1 cscale=1 cwire=0.15e-15
VDD VDD 0 {vdd}
VSS VSS 0 0
* --- off current: the drain sits at VDD through a 0 V source (the current is read in it)
VNL dnl VDD 0
NNL dnl VSS VSS VSS nmos_lvt l=20n nfin=1
VNR dnr VDD 0
NNR dnr VSS VSS VSS nmos_rvt l=20n nfin=1
VNS dns VDD 0
NNS dns VSS VSS VSS nmos_slvt l=20n nfin=1
VPL dpl 0 0
NPL dpl VDD VDD VDD pmos_lvt l=20n nfin=1
VPR dpr 0 0
NPR dpr VDD VDD VDD pmos_rvt l=20n nfin=1
VPS dps 0 0
NPS dps VDD VDD VDD pmos_slvt l=20n nfin=1
VNL2 dnl2 VDD 0
NNL2 dnl2 VSS VSS VSS nmos_lvt l=40n nfin=1
* --- FO4 chain of one-fin lvt inverters
.subckt dl_inv A Y VDD VSS
N1 Y A VDD VDD pmos_lvt l=20n nfin=1
N2 Y A VSS VSS nmos_lvt l=20n nfin=1
.ends
VIN in 0 PULSE(0 {vdd} 50p 20p 20p 480p 1n)
X1 in s1 VDD VSS dl_inv
X2 s1 s2 VDD VSS dl_inv
X2a s1 x2a VDD VSS dl_inv
X2b s1 x2b VDD VSS dl_inv
X2c s1 x2c VDD VSS dl_inv
X3 s2 s3 VDD VSS dl_inv
X3a s2 x3a VDD VSS dl_inv
X3b s2 x3b VDD VSS dl_inv
X3c s2 x3c VDD VSS dl_inv
X4 s3 s4 VDD VSS dl_inv
X4a s3 x4a VDD VSS dl_inv
X4b s3 x4b VDD VSS dl_inv
X4c s3 x4c VDD VSS dl_inv
X5 s4 s5 VDD VSS dl_inv
Cw_s1 s1 VSS {cwire}
Cw_s2 s2 VSS {cwire}
Cw_s3 s3 VSS {cwire}
Cw_s4 s4 VSS {cwire}
.tran 0.5p 1.1n
.control
op
let ioff_n_lvt_pa = abs(i(VNL))*1e12
let ioff_n_rvt_pa = abs(i(VNR))*1e12
let ioff_n_slvt_pa = abs(i(VNS))*1e12
let ioff_p_lvt_pa = abs(i(VPL))*1e12
let ioff_p_rvt_pa = abs(i(VPR))*1e12
let ioff_p_slvt_pa = abs(i(VPS))*1e12
let ioff_n_lvt_l40_pa = abs(i(VNL2))*1e12
print ioff_n_lvt_pa ioff_n_rvt_pa ioff_n_slvt_pa ioff_p_lvt_pa ioff_p_rvt_pa ioff_p_slvt_pa ioff_n_lvt_l40_pa
run
meas tran tf3 when v(s3)=0.5*vdd fall=1
meas tran tr4 when v(s4)=0.5*vdd rise=1
meas tran tr3 when v(s3)=0.5*vdd rise=1
meas tran tf4 when v(s4)=0.5*vdd fall=1
let t_fo4_rise_ps = (tr4-tf3)*1e12
let t_fo4_fall_ps = (tf4-tr3)*1e12
print t_fo4_rise_ps t_fo4_fall_ps
.endc
.end
