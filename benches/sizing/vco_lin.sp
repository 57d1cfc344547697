* vco_lin: the oscillator's VC-to-current linearizer alone (sizing sweep)
*
* VC drives an NMOS (Nmn) that draws from X and a PMOS (Nmp) that pushes into X; Nfix draws a fixed
* current; the diode-connected PMOS Nd (a mirror of the ring's header) carries I0 + In(VC) - Ip(VC).
* DC sweep of VC over the usable range 0.2 V .. vdd - 0.2 V; prints the diode current in 8 steps
* ("lin vc= V id_ua= I x= V") and, as figures, its span (id_span_pct: (top - bottom)/mid) and the
* least and greatest slope over the range relative to the mean slope (slope_min_rel, slope_max_rel).
.param vdd=0.7 rscale=1 cscale=1 cwire=0.15e-15
.param nmn=3 nmp=5 lm=80n nfx=4 lfx=40n nd=80 r0=1e9 nmn2=1 nmp2=1 nmn3=1 nmp3=1
Vdd vdd 0 {vdd}
Vvc vc 0 0.35
Nmn x vc 0 0 nmos_slvt l={lm} nfin={nmn}
Nmp x vc vdd vdd pmos_slvt l={lm} nfin={nmp}
Nmn2 x vc 0 0 nmos_lvt l={lm} nfin={nmn2}
Nmn3 x vc 0 0 nmos_rvt l={lm} nfin={nmn3}
Nmp3 x vc vdd vdd pmos_rvt l={lm} nfin={nmp3}
Nmp2 x vc vdd vdd pmos_lvt l={lm} nfin={nmp2}
Nfix x vdd 0 0 nmos_slvt l={lfx} nfin={nfx}
R0 x 0 {r0*rscale}
Vm vdd vdm 0
Nd x x vdm vdd pmos_lvt l=40n nfin={nd}
.control
op
let vd = v(vdd)
let v1 = 0.2
let v2 = vd - 0.2
let dv = (v2 - v1)/8
dc vvc $&v1 $&v2 $&dv
let id = i(vm)*1e6
let n = length(id)
let k = 0
while k < n
  let a = v(vc)[k]
  let b = id[k]
  let c = v(x)[k]
  echo "lin vc= $&a id_ua= $&b x= $&c"
  let k = k + 1
end
let sl = vector(n - 1)
let k = 0
while k < n - 1
  let sl[k] = id[k+1] - id[k]
  let k = k + 1
end
let slm = mean(sl)
let slope_min_rel = vecmin(sl)/slm
let slope_max_rel = vecmax(sl)/slm
let id_span_pct = 100*(id[n-1] - id[0])/id[4]
echo "id_span_pct = $&id_span_pct"
echo "slope_min_rel = $&slope_min_rel"
echo "slope_max_rel = $&slope_max_rel"
let idmid = id[4]
echo "id_mid_ua = $&idmid"
.endc
.end
