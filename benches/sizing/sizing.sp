sizing: gm/ID, current density and delay tables of the kit's devices (bench of signoff/alpcap.toml)
*
* What the blocks are sized from (the specification: "sized from gm/ID and delay tables swept in
* ngspice"). signoff supplies the models, temperature, vdd, rscale, cscale and cwire of the corner;
* tools/sizing_table.py turns the runs' logs into doc/sizing/tables.md (make sizing).
*
* 1. DC: one-fin nmos and pmos, lvt, rvt and slvt, L = 20n and 40n (nfin scales the current).
*    |Vgs| swept 0 .. 0.75 V in 2.5 mV steps, each device copied at |Vds| = VDD/2 and VDD/2 + 10 mV
*    (gds by difference), 0.1 V and 0.11 V (switches, cascodes) and VDD (on and off current).
*    Prints, for DEV = {n,p}{lvt,rvt,slvt}_l{20,40}:
*      ion_DEV_ua        current a fin at |Vgs| = |Vds| = VDD (uA)
*      ioff_DEV_pa       current a fin at Vgs = 0, |Vds| = VDD (pA)
*      ron_DEV_kohm      0.1 V / current a fin at |Vgs| = VDD, |Vds| = 0.1 V (kohm a fin)
*      ronh_DEV_kohm     the same at |Vgs| = VDD/2 (a switch whose source sits at VMID)
*      vgs_DEV_iNua      |Vgs| (V) that gives N = 1, 2, 5, 10 uA a fin at |Vds| = VDD/2
*      gmid_DEV_iNua     gm/ID (1/V) there;  gmgds_DEV_iNua  gm/gds there
*      ..._vd100m        the same three at |Vds| = 0.1 V
*    A current a device does not reach below |Vgs| = VDD is printed as a note line, not a figure.
*    Lines named m_* are ngspice's own echo of each meas (scratch values), not figures.
* 2. Delay: fan-out-of-4 inverter chains of 1-fin and 4-fin inverters (equal n and p fins), lvt, rvt
*    and slvt, L = 20n and 40n: tphl_fo4_VT_lL_fF_ps, tplh_..., tpd_... (mean), in ps; and a
*    minimum inverter (1 fin each) into 1 fF, driven by a minimum inverter: tpd_inv1f_VT_l20_ps.

.param vdd=0.7 rscale=1 cscale=1 cwire=0.15e-15

Vdd VDD 0 {vdd}
* The swept |Vgs|: nmos gates sit at v(g); pmos gates at VDD - v(g) (their sources at VDD).
Vg g 0 0
Egp gp 0 VDD g 1

* One Vt's probes: five one-fin devices, each with its own drain source; every drain source is
* written so that its branch current reads +Id (nmos: current out of the drain node; pmos: into it).
* h, h2: |Vds| = VDD/2 and VDD/2 + 10 mV;  l, l2: 0.1 and 0.11 V;  f: VDD.
.subckt sz_nlvt G VDD l=20n
Vh  0 dh  {-vdd/2}
Vh2 0 dh2 {-vdd/2-10m}
Vl  0 dl  -0.1
Vl2 0 dl2 -0.11
Vf  0 df  {-vdd}
Nh  dh  G 0 0 nmos_lvt l={l} nfin=1
Nh2 dh2 G 0 0 nmos_lvt l={l} nfin=1
Nl  dl  G 0 0 nmos_lvt l={l} nfin=1
Nl2 dl2 G 0 0 nmos_lvt l={l} nfin=1
Nf  df  G 0 0 nmos_lvt l={l} nfin=1
.ends sz_nlvt
.subckt sz_nrvt G VDD l=20n
Vh  0 dh  {-vdd/2}
Vh2 0 dh2 {-vdd/2-10m}
Vl  0 dl  -0.1
Vl2 0 dl2 -0.11
Vf  0 df  {-vdd}
Nh  dh  G 0 0 nmos_rvt l={l} nfin=1
Nh2 dh2 G 0 0 nmos_rvt l={l} nfin=1
Nl  dl  G 0 0 nmos_rvt l={l} nfin=1
Nl2 dl2 G 0 0 nmos_rvt l={l} nfin=1
Nf  df  G 0 0 nmos_rvt l={l} nfin=1
.ends sz_nrvt
.subckt sz_nslvt G VDD l=20n
Vh  0 dh  {-vdd/2}
Vh2 0 dh2 {-vdd/2-10m}
Vl  0 dl  -0.1
Vl2 0 dl2 -0.11
Vf  0 df  {-vdd}
Nh  dh  G 0 0 nmos_slvt l={l} nfin=1
Nh2 dh2 G 0 0 nmos_slvt l={l} nfin=1
Nl  dl  G 0 0 nmos_slvt l={l} nfin=1
Nl2 dl2 G 0 0 nmos_slvt l={l} nfin=1
Nf  df  G 0 0 nmos_slvt l={l} nfin=1
.ends sz_nslvt
.subckt sz_plvt G VDD l=20n
Vh  dh  0 {vdd/2}
Vh2 dh2 0 {vdd/2-10m}
Vl  dl  0 {vdd-0.1}
Vl2 dl2 0 {vdd-0.11}
Vf  df  0 0
Nh  dh  G VDD VDD pmos_lvt l={l} nfin=1
Nh2 dh2 G VDD VDD pmos_lvt l={l} nfin=1
Nl  dl  G VDD VDD pmos_lvt l={l} nfin=1
Nl2 dl2 G VDD VDD pmos_lvt l={l} nfin=1
Nf  df  G VDD VDD pmos_lvt l={l} nfin=1
.ends sz_plvt
.subckt sz_prvt G VDD l=20n
Vh  dh  0 {vdd/2}
Vh2 dh2 0 {vdd/2-10m}
Vl  dl  0 {vdd-0.1}
Vl2 dl2 0 {vdd-0.11}
Vf  df  0 0
Nh  dh  G VDD VDD pmos_rvt l={l} nfin=1
Nh2 dh2 G VDD VDD pmos_rvt l={l} nfin=1
Nl  dl  G VDD VDD pmos_rvt l={l} nfin=1
Nl2 dl2 G VDD VDD pmos_rvt l={l} nfin=1
Nf  df  G VDD VDD pmos_rvt l={l} nfin=1
.ends sz_prvt
.subckt sz_pslvt G VDD l=20n
Vh  dh  0 {vdd/2}
Vh2 dh2 0 {vdd/2-10m}
Vl  dl  0 {vdd-0.1}
Vl2 dl2 0 {vdd-0.11}
Vf  df  0 0
Nh  dh  G VDD VDD pmos_slvt l={l} nfin=1
Nh2 dh2 G VDD VDD pmos_slvt l={l} nfin=1
Nl  dl  G VDD VDD pmos_slvt l={l} nfin=1
Nl2 dl2 G VDD VDD pmos_slvt l={l} nfin=1
Nf  df  G VDD VDD pmos_slvt l={l} nfin=1
.ends sz_pslvt
x_nlvt_l20 g VDD sz_nlvt l=20n
x_nlvt_l40 g VDD sz_nlvt l=40n
x_nrvt_l20 g VDD sz_nrvt l=20n
x_nrvt_l40 g VDD sz_nrvt l=40n
x_nslvt_l20 g VDD sz_nslvt l=20n
x_nslvt_l40 g VDD sz_nslvt l=40n
x_plvt_l20 gp VDD sz_plvt l=20n
x_plvt_l40 gp VDD sz_plvt l=40n
x_prvt_l20 gp VDD sz_prvt l=20n
x_prvt_l40 gp VDD sz_prvt l=40n
x_pslvt_l20 gp VDD sz_pslvt l=20n
x_pslvt_l40 gp VDD sz_pslvt l=40n


* --- Delay ---
* Inverter of one Vt: equal n and p fins (the kit's pmos carries about as much a fin as its nmos).
.subckt sz_inv_lvt A Y VDD VSS l=20n nf=1
Nn Y A VSS VSS nmos_lvt l={l} nfin={nf}
Np Y A VDD VDD pmos_lvt l={l} nfin={nf}
.ends sz_inv_lvt
.subckt sz_inv_rvt A Y VDD VSS l=20n nf=1
Nn Y A VSS VSS nmos_rvt l={l} nfin={nf}
Np Y A VDD VDD pmos_rvt l={l} nfin={nf}
.ends sz_inv_rvt
.subckt sz_inv_slvt A Y VDD VSS l=20n nf=1
Nn Y A VSS VSS nmos_slvt l={l} nfin={nf}
Np Y A VDD VDD pmos_slvt l={l} nfin={nf}
.ends sz_inv_slvt
* Fan-out-of-4 chain: five inverters of nf fins; the third (n2 -> n3) is measured. Each of n1..n4
* also drives a side inverter of 3 nf fins (fan-out 4 in all), whose own output drives 12 nf fins (a
* further inverter) so that its Miller charge is right; that last output gets a 4.8 nf fF stand-in for
* its gates (about 0.1 fF a fin pair, measured by .ac at tt). Stand-ins for gates carry no cscale.
* Every node carries its wire load, so a 1-fin chain shows what 0.15 fF of wire does to a minimum gate.
.subckt sz_fo4_lvt IN VDD VSS l=20n nf=1
X1  IN n1 VDD VSS sz_inv_lvt l={l} nf={nf}
X2  n1 n2 VDD VSS sz_inv_lvt l={l} nf={nf}
X3  n2 n3 VDD VSS sz_inv_lvt l={l} nf={nf}
X4  n3 n4 VDD VSS sz_inv_lvt l={l} nf={nf}
X5  n4 n5 VDD VSS sz_inv_lvt l={l} nf={nf}
XS1 n1 s1 VDD VSS sz_inv_lvt l={l} nf={3*nf}
XT1 s1 t1 VDD VSS sz_inv_lvt l={l} nf={12*nf}
CT1 t1 VSS {nf*4.8f}
XS2 n2 s2 VDD VSS sz_inv_lvt l={l} nf={3*nf}
XT2 s2 t2 VDD VSS sz_inv_lvt l={l} nf={12*nf}
CT2 t2 VSS {nf*4.8f}
XS3 n3 s3 VDD VSS sz_inv_lvt l={l} nf={3*nf}
XT3 s3 t3 VDD VSS sz_inv_lvt l={l} nf={12*nf}
CT3 t3 VSS {nf*4.8f}
XS4 n4 s4 VDD VSS sz_inv_lvt l={l} nf={3*nf}
XT4 s4 t4 VDD VSS sz_inv_lvt l={l} nf={12*nf}
CT4 t4 VSS {nf*4.8f}
C5  n5 VSS {nf*0.4f}
Cw_n1 n1 VSS {cwire}
Cw_n2 n2 VSS {cwire}
Cw_n3 n3 VSS {cwire}
Cw_n4 n4 VSS {cwire}
Cw_n5 n5 VSS {cwire}
Cw_s1 s1 VSS {cwire}
Cw_t1 t1 VSS {cwire}
Cw_s2 s2 VSS {cwire}
Cw_t2 t2 VSS {cwire}
Cw_s3 s3 VSS {cwire}
Cw_t3 t3 VSS {cwire}
Cw_s4 s4 VSS {cwire}
Cw_t4 t4 VSS {cwire}
.ends sz_fo4_lvt
.subckt sz_fo4_rvt IN VDD VSS l=20n nf=1
X1  IN n1 VDD VSS sz_inv_rvt l={l} nf={nf}
X2  n1 n2 VDD VSS sz_inv_rvt l={l} nf={nf}
X3  n2 n3 VDD VSS sz_inv_rvt l={l} nf={nf}
X4  n3 n4 VDD VSS sz_inv_rvt l={l} nf={nf}
X5  n4 n5 VDD VSS sz_inv_rvt l={l} nf={nf}
XS1 n1 s1 VDD VSS sz_inv_rvt l={l} nf={3*nf}
XT1 s1 t1 VDD VSS sz_inv_rvt l={l} nf={12*nf}
CT1 t1 VSS {nf*4.8f}
XS2 n2 s2 VDD VSS sz_inv_rvt l={l} nf={3*nf}
XT2 s2 t2 VDD VSS sz_inv_rvt l={l} nf={12*nf}
CT2 t2 VSS {nf*4.8f}
XS3 n3 s3 VDD VSS sz_inv_rvt l={l} nf={3*nf}
XT3 s3 t3 VDD VSS sz_inv_rvt l={l} nf={12*nf}
CT3 t3 VSS {nf*4.8f}
XS4 n4 s4 VDD VSS sz_inv_rvt l={l} nf={3*nf}
XT4 s4 t4 VDD VSS sz_inv_rvt l={l} nf={12*nf}
CT4 t4 VSS {nf*4.8f}
C5  n5 VSS {nf*0.4f}
Cw_n1 n1 VSS {cwire}
Cw_n2 n2 VSS {cwire}
Cw_n3 n3 VSS {cwire}
Cw_n4 n4 VSS {cwire}
Cw_n5 n5 VSS {cwire}
Cw_s1 s1 VSS {cwire}
Cw_t1 t1 VSS {cwire}
Cw_s2 s2 VSS {cwire}
Cw_t2 t2 VSS {cwire}
Cw_s3 s3 VSS {cwire}
Cw_t3 t3 VSS {cwire}
Cw_s4 s4 VSS {cwire}
Cw_t4 t4 VSS {cwire}
.ends sz_fo4_rvt
.subckt sz_fo4_slvt IN VDD VSS l=20n nf=1
X1  IN n1 VDD VSS sz_inv_slvt l={l} nf={nf}
X2  n1 n2 VDD VSS sz_inv_slvt l={l} nf={nf}
X3  n2 n3 VDD VSS sz_inv_slvt l={l} nf={nf}
X4  n3 n4 VDD VSS sz_inv_slvt l={l} nf={nf}
X5  n4 n5 VDD VSS sz_inv_slvt l={l} nf={nf}
XS1 n1 s1 VDD VSS sz_inv_slvt l={l} nf={3*nf}
XT1 s1 t1 VDD VSS sz_inv_slvt l={l} nf={12*nf}
CT1 t1 VSS {nf*4.8f}
XS2 n2 s2 VDD VSS sz_inv_slvt l={l} nf={3*nf}
XT2 s2 t2 VDD VSS sz_inv_slvt l={l} nf={12*nf}
CT2 t2 VSS {nf*4.8f}
XS3 n3 s3 VDD VSS sz_inv_slvt l={l} nf={3*nf}
XT3 s3 t3 VDD VSS sz_inv_slvt l={l} nf={12*nf}
CT3 t3 VSS {nf*4.8f}
XS4 n4 s4 VDD VSS sz_inv_slvt l={l} nf={3*nf}
XT4 s4 t4 VDD VSS sz_inv_slvt l={l} nf={12*nf}
CT4 t4 VSS {nf*4.8f}
C5  n5 VSS {nf*0.4f}
Cw_n1 n1 VSS {cwire}
Cw_n2 n2 VSS {cwire}
Cw_n3 n3 VSS {cwire}
Cw_n4 n4 VSS {cwire}
Cw_n5 n5 VSS {cwire}
Cw_s1 s1 VSS {cwire}
Cw_t1 t1 VSS {cwire}
Cw_s2 s2 VSS {cwire}
Cw_t2 t2 VSS {cwire}
Cw_s3 s3 VSS {cwire}
Cw_t3 t3 VSS {cwire}
Cw_s4 s4 VSS {cwire}
Cw_t4 t4 VSS {cwire}
.ends sz_fo4_slvt
* Minimum inverter (1 fin each) into 1 fF (a drawn load: x cscale), driven by a minimum inverter.
.subckt sz_inv1f_lvt IN VDD VSS
Xa IN a VDD VSS sz_inv_lvt l=20n nf=1
Xb a  y VDD VSS sz_inv_lvt l=20n nf=1
CL y VSS {1f*cscale}
Cw_a a VSS {cwire}
Cw_y y VSS {cwire}
.ends sz_inv1f_lvt
.subckt sz_inv1f_rvt IN VDD VSS
Xa IN a VDD VSS sz_inv_rvt l=20n nf=1
Xb a  y VDD VSS sz_inv_rvt l=20n nf=1
CL y VSS {1f*cscale}
Cw_a a VSS {cwire}
Cw_y y VSS {cwire}
.ends sz_inv1f_rvt
.subckt sz_inv1f_slvt IN VDD VSS
Xa IN a VDD VSS sz_inv_slvt l=20n nf=1
Xb a  y VDD VSS sz_inv_slvt l=20n nf=1
CL y VSS {1f*cscale}
Cw_a a VSS {cwire}
Cw_y y VSS {cwire}
.ends sz_inv1f_slvt
* One edge up and one down: 20 ps edges through 200 ohm of source impedance into each chain.
Vin in 0 PULSE(0 {vdd} 20p 20p 20p 280p 600p)
Rin_lvt_l20_f1 in in_lvt_l20_f1 {200*rscale}
x_fo4_lvt_l20_f1 in_lvt_l20_f1 VDD 0 sz_fo4_lvt l=20n nf=1
Rin_lvt_l20_f4 in in_lvt_l20_f4 {200*rscale}
x_fo4_lvt_l20_f4 in_lvt_l20_f4 VDD 0 sz_fo4_lvt l=20n nf=4
Rin_lvt_l40_f1 in in_lvt_l40_f1 {200*rscale}
x_fo4_lvt_l40_f1 in_lvt_l40_f1 VDD 0 sz_fo4_lvt l=40n nf=1
Rin_lvt_l40_f4 in in_lvt_l40_f4 {200*rscale}
x_fo4_lvt_l40_f4 in_lvt_l40_f4 VDD 0 sz_fo4_lvt l=40n nf=4
Rin_rvt_l20_f1 in in_rvt_l20_f1 {200*rscale}
x_fo4_rvt_l20_f1 in_rvt_l20_f1 VDD 0 sz_fo4_rvt l=20n nf=1
Rin_rvt_l20_f4 in in_rvt_l20_f4 {200*rscale}
x_fo4_rvt_l20_f4 in_rvt_l20_f4 VDD 0 sz_fo4_rvt l=20n nf=4
Rin_rvt_l40_f1 in in_rvt_l40_f1 {200*rscale}
x_fo4_rvt_l40_f1 in_rvt_l40_f1 VDD 0 sz_fo4_rvt l=40n nf=1
Rin_rvt_l40_f4 in in_rvt_l40_f4 {200*rscale}
x_fo4_rvt_l40_f4 in_rvt_l40_f4 VDD 0 sz_fo4_rvt l=40n nf=4
Rin_slvt_l20_f1 in in_slvt_l20_f1 {200*rscale}
x_fo4_slvt_l20_f1 in_slvt_l20_f1 VDD 0 sz_fo4_slvt l=20n nf=1
Rin_slvt_l20_f4 in in_slvt_l20_f4 {200*rscale}
x_fo4_slvt_l20_f4 in_slvt_l20_f4 VDD 0 sz_fo4_slvt l=20n nf=4
Rin_slvt_l40_f1 in in_slvt_l40_f1 {200*rscale}
x_fo4_slvt_l40_f1 in_slvt_l40_f1 VDD 0 sz_fo4_slvt l=40n nf=1
Rin_slvt_l40_f4 in in_slvt_l40_f4 {200*rscale}
x_fo4_slvt_l40_f4 in_slvt_l40_f4 VDD 0 sz_fo4_slvt l=40n nf=4
Rin_inv1f_lvt in in_inv1f_lvt {200*rscale}
x_inv1f_lvt in_inv1f_lvt VDD 0 sz_inv1f_lvt
Rin_inv1f_rvt in in_inv1f_rvt {200*rscale}
x_inv1f_rvt in_inv1f_rvt VDD 0 sz_inv1f_rvt
Rin_inv1f_slvt in in_inv1f_slvt {200*rscale}
x_inv1f_slvt in_inv1f_slvt VDD 0 sz_inv1f_slvt

.control
* --- DC tables ---
dc vg 0 0.75 2.5m
let vddv = v(vdd)[0]
let vhalf = vddv/2
echo "sizing_vdd_v = $&vddv"
foreach dev nlvt_l20 nlvt_l40 nrvt_l20 nrvt_l40 nslvt_l20 nslvt_l40 plvt_l20 plvt_l40 prvt_l20 prvt_l40 pslvt_l20 pslvt_l40
  let idh  = i(v.x_{$dev}.vh)
  let idh2 = i(v.x_{$dev}.vh2)
  let idl  = i(v.x_{$dev}.vl)
  let idl2 = i(v.x_{$dev}.vl2)
  let idf  = i(v.x_{$dev}.vf)
  meas dc m_ion find idf at=$&vddv
  let ion = m_ion*1e6
  echo "ion_{$dev}_ua = $&ion"
  let ioff = idf[0]*1e12
  echo "ioff_{$dev}_pa = $&ioff"
  meas dc m_idlin find idl at=$&vddv
  let ron = 0.1/m_idlin/1e3
  echo "ron_{$dev}_kohm = $&ron"
  meas dc m_idlinh find idl at=$&vhalf
  let ronh = 0.1/m_idlinh/1e3
  echo "ronh_{$dev}_kohm = $&ronh"
  meas dc m_idh find idh at=$&vddv
  let idh_max = m_idh
  let idl_max = m_idlin
* gds by difference over 10 mV of Vds. The 1e-21 terms keep each division defined where a deep-off
* device (rvt, 40n, Vgs = 0, cold) reads no current or the same current at both Vds; they are 1e-15
* of the least current read here, and only points at 1 uA and more are read.
  let gmid_h = deriv(idh)/(idh+1e-21)
  let gmgds_h = deriv(idh)/((idh2-idh+1e-21)/10m)
  let gmid_l = deriv(idl)/(idl+1e-21)
  let gmgds_l = deriv(idl)/((idl2-idl+1e-21)/10m)
  foreach ic 1 2 5 10
    let itar = $ic*1e-6
    if idh_max gt itar
      meas dc m_vgs when idh=$&itar
      meas dc m_gmid find gmid_h when idh=$&itar
      meas dc m_gmgds find gmgds_h when idh=$&itar
      echo "vgs_{$dev}_i{$ic}ua = $&m_vgs"
      echo "gmid_{$dev}_i{$ic}ua = $&m_gmid"
      echo "gmgds_{$dev}_i{$ic}ua = $&m_gmgds"
    else
      echo "note: {$dev} does not reach $ic uA a fin at |Vds| = VDD/2 below |Vgs| = VDD"
    end
    if idl_max gt itar
      meas dc m_vgs when idl=$&itar
      meas dc m_gmid find gmid_l when idl=$&itar
      meas dc m_gmgds find gmgds_l when idl=$&itar
      echo "vgs_{$dev}_i{$ic}ua_vd100m = $&m_vgs"
      echo "gmid_{$dev}_i{$ic}ua_vd100m = $&m_gmid"
      echo "gmgds_{$dev}_i{$ic}ua_vd100m = $&m_gmgds"
    else
      echo "note: {$dev} does not reach $ic uA a fin at |Vds| = 0.1 V below |Vgs| = VDD"
    end
  end
end
* --- Delays ---
* A 1e15 ohm shunt on every node (0.7 fA at most, after the DC tables are read) lets the operating
* point of the chains solve at ss, -40 C, where every off device is so far off that Newton finds no
* path for some nodes (doc/failures/sizing-cold-op.md).
option rshunt=1e15
tran 0.25p 600p 0 0.5p
let vh = v(vdd)[0]/2
foreach c lvt_l20_f1 lvt_l20_f4 lvt_l40_f1 lvt_l40_f4 rvt_l20_f1 rvt_l20_f4 rvt_l40_f1 rvt_l40_f4 slvt_l20_f1 slvt_l20_f4 slvt_l40_f1 slvt_l40_f4
  meas tran m_tphl trig v(x_fo4_{$c}.n2) val=$&vh rise=1 targ v(x_fo4_{$c}.n3) val=$&vh fall=1
  meas tran m_tplh trig v(x_fo4_{$c}.n2) val=$&vh fall=1 targ v(x_fo4_{$c}.n3) val=$&vh rise=1
  let tphl = m_tphl*1e12
  let tplh = m_tplh*1e12
  let tpd = (tphl + tplh)/2
  echo "tphl_fo4_{$c}_ps = $&tphl"
  echo "tplh_fo4_{$c}_ps = $&tplh"
  echo "tpd_fo4_{$c}_ps = $&tpd"
end
foreach vt lvt rvt slvt
  meas tran m_tphl trig v(x_inv1f_{$vt}.a) val=$&vh rise=1 targ v(x_inv1f_{$vt}.y) val=$&vh fall=1
  meas tran m_tplh trig v(x_inv1f_{$vt}.a) val=$&vh fall=1 targ v(x_inv1f_{$vt}.y) val=$&vh rise=1
  let tpd = (m_tphl + m_tplh)/2*1e12
  echo "tpd_inv1f_{$vt}_l20_ps = $&tpd"
end
rusage totaltime
.endc
.end
