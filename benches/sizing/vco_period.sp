* vco_period: consecutive periods of OUTP and OUTN at one point, with the real loads
* Coarse 3, band 28 (B4..B0 = 11100), VC = 0.3325 V (mid-VC at ss); the vco drives buf (20 fF spine)
* and div (modulus 16) as in benches/osc.sp. Prints "per N outp_ps outn_ps" for 29 periods after 2 ns.
* (doc/failures/vco-osc-outp-period.md: OUTP alternates with the divider's state, OUTN does not.)
.include ../../spice/vco.sp
.include ../../spice/buf.sp
.include ../../spice/div.sp
.param vdd=0.7 rscale=1 cscale=1 cwire=0.15e-15
Vsv vddv 0 PWL(0 0 100p {vdd})
Vsb vddb 0 PWL(0 0 100p {vdd})
Vsd vddd 0 PWL(0 0 100p {vdd})
Vvc vcs 0 0.3325
Rvc vcs vc 100
Cp vc 0 {0.345p*cscale}
Rk0 vddv k0 200
Rk1 vddv k1 200
Rb0 0 b0 200
Rb1 0 b1 200
Rb2 vddv b2 200
Rb3 vddv b3 200
Rb4 vddv b4 200
Xv vc b0 b1 b2 b3 b4 k0 k1 outp outn vddv 0 vco
Xb outp outn clkout vddb 0 buf
Cs clkout 0 {20f*cscale}
Rm0 0 m0 1k
Rm1 0 m1 1k
Rm2 0 m2 1k
Rm3 0 m3 1k
Rm4 vddd m4 1k
Xd outp outn m0 m1 m2 m3 m4 divout vddd 0 div
Cdo divout 0 {2f*cscale}
.control
tran 1p 8n 0 5p
let vh = 0.3325
let n = 1
while n < 30
  let n2 = n + 1
  meas tran ta WHEN v(outp)=$&vh RISE=$&n TD=2n
  meas tran tb WHEN v(outp)=$&vh RISE=$&n2 TD=2n
  meas tran tc WHEN v(outn)=$&vh RISE=$&n TD=2n
  meas tran td WHEN v(outn)=$&vh RISE=$&n2 TD=2n
  let p = (tb - ta)*1e12
  let q = (td - tc)*1e12
  echo "per $&n $&p $&q"
  let n = n + 1
end
.endc
.end
