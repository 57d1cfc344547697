* vco_dev: drain current per fin of the kit's devices against gate voltage (sizing sweep for the vco)
*
* One fin of each flavour the vco may use (nmos/pmos lvt, slvt, rvt; L = 20 and 40 nm), drain at
* the corner's vdd, source at its rail, |Vgs| swept from 0 to vdd (the PMOS gate follows the NMOS
* one down from vdd). Prints table lines "dev NAME vgs= V id_ua= I" (|Vgs| 0.1 V to vdd in 0.05 V
* steps) and, as name = number, the |Vgs| at which one fin carries 1 uA (vt1u_NAME, a
* constant-current threshold, V) and the current at |Vgs| = vdd (ion_NAME, uA a fin).
.param vdd=0.7 rscale=1 cscale=1 cwire=0.15e-15
Vsp sp 0 {vdd}
Vg g 0 0
Egp gp sp g 0 -1
Vd1 d1 0 {vdd}
Vd2 d2 0 {vdd}
Vd3 d3 0 {vdd}
Vd4 d4 0 {vdd}
Vd5 d5 0 {vdd}
Vd6 d6 0 {vdd}
N1 d1 g 0 0 nmos_lvt l=20n nfin=1
N2 d2 g 0 0 nmos_lvt l=40n nfin=1
N3 d3 g 0 0 nmos_slvt l=20n nfin=1
N4 d4 g 0 0 nmos_slvt l=40n nfin=1
N5 d5 g 0 0 nmos_rvt l=20n nfin=1
N6 d6 g 0 0 nmos_rvt l=40n nfin=1
Vp1 p1 0 0
Vp2 p2 0 0
Vp3 p3 0 0
Vp4 p4 0 0
Vp5 p5 0 0
Vp6 p6 0 0
N11 p1 gp sp sp pmos_lvt l=20n nfin=1
N12 p2 gp sp sp pmos_lvt l=40n nfin=1
N13 p3 gp sp sp pmos_slvt l=20n nfin=1
N14 p4 gp sp sp pmos_slvt l=40n nfin=1
N15 p5 gp sp sp pmos_rvt l=20n nfin=1
N16 p6 gp sp sp pmos_rvt l=40n nfin=1
.control
let vd = @vsp[dc]
echo "vdd_used = $&vd"
dc vg 0 $&vd 0.005
let vgs = v(g)
let id_nlvt20 = -i(vd1)*1e6
let id_nlvt40 = -i(vd2)*1e6
let id_nslvt20 = -i(vd3)*1e6
let id_nslvt40 = -i(vd4)*1e6
let id_nrvt20 = -i(vd5)*1e6
let id_nrvt40 = -i(vd6)*1e6
let id_plvt20 = i(vp1)*1e6
let id_plvt40 = i(vp2)*1e6
let id_pslvt20 = i(vp3)*1e6
let id_pslvt40 = i(vp4)*1e6
let id_prvt20 = i(vp5)*1e6
let id_prvt40 = i(vp6)*1e6
let npts = length(vgs)
foreach nm nlvt20 nlvt40 nslvt20 nslvt40 nrvt20 nrvt40 plvt20 plvt40 pslvt20 pslvt40 prvt20 prvt40
  let idv = id_$nm
  let j = 20
  while j < npts
    let vv = vgs[j]
    let ii = idv[j]
    echo "dev $nm vgs= $&vv id_ua= $&ii"
    let j = j + 10
  end
  let j = 0
  let vt = -1
  while j < npts
    if idv[j] > 1
      if vt < 0
        let vt = vgs[j]
      end
    end
    let j = j + 1
  end
  let ion = idv[npts - 1]
  echo "vt1u_$nm = $&vt"
  echo "ion_$nm = $&ion"
end
.endc
.end
