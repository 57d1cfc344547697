pfd_tt: phase-frequency detector bench (spice/pfd.sp), run with tools/spicerun at a corner
* REF and DIV: 250 MHz, 20 ps edges, each through 150 ohm (REF from off-block; DIV standing for the
* divider's CMOS output). One run covers every phase offset: DIV is a PWL whose rising edge moves
* by a set offset in each reference cycle (positive = DIV after REF, UP the wider pulse):
*   cycle 0..2: 0 (t_rst, skews, power)   3,4: +-5 ps (dead zone)   5,6: +-10   7,8: +-100
*   9,10: +-1000   11: 0   12: FUP high   13: FDN high   14: EN3 low, +100 ps   15: 0
* Pulses are found by their first edges after 0.2 ns before each cycle's REF period starts (td), so the
* start-up from the operating point does not shift the counts.
* Each output is loaded by a pump switch gate (0.3 fF) plus its wire (in the block).
* Prints: t_rst_ps (UP's width at zero offset), t_rst_dn_ps, skew_up_up3_ps, skew_dn_dn3_ps (rise
* and fall), skew_up_upb_ps (UP's rise against UPB's fall, at VDD/2), net_*_ps (UP width minus DN
* width at each offset), p_pfd_uw (cycles 1, 2), and the force and EN3 checks.
.include ../spice/pfd.sp
.param vdd=0.7 rscale=1 cscale=1 cwire=0.15e-15
.csparam vh={vdd/2}
Vdd vdd 0 {vdd}
Vss vss 0 0
Vrefs refs 0 PULSE(0 {vdd} 1n 20p 20p 1.5n 4n)
Rref refs ref {150*rscale}
Vdivs divs 0 PWL(0 0 1000p 0 1020p {vdd} 2520p {vdd} 2540p 0 
+ 5000p 0 5020p {vdd} 6520p {vdd} 6540p 0 9000p 0 9020p {vdd} 10520p {vdd} 10540p 0 
+ 13005p 0 13025p {vdd} 14525p {vdd} 14545p 0 16995p 0 17015p {vdd} 18515p {vdd} 18535p 0 
+ 21010p 0 21030p {vdd} 22530p {vdd} 22550p 0 24990p 0 25010p {vdd} 26510p {vdd} 26530p 0 
+ 29100p 0 29120p {vdd} 30620p {vdd} 30640p 0 32900p 0 32920p {vdd} 34420p {vdd} 34440p 0 
+ 38000p 0 38020p {vdd} 39520p {vdd} 39540p 0 40000p 0 40020p {vdd} 41520p {vdd} 41540p 0 
+ 45000p 0 45020p {vdd} 46520p {vdd} 46540p 0 49000p 0 49020p {vdd} 50520p {vdd} 50540p 0 
+ 53000p 0 53020p {vdd} 54520p {vdd} 54540p 0 57100p 0 57120p {vdd} 58620p {vdd} 58640p 0 
+ 61000p 0 61020p {vdd} 62520p {vdd} 62540p 0)
Rdiv divs div {150*rscale}
* controls from logic (kit buffers): FUP high in cycle 12, FDN in cycle 13, EN3 low in cycle 14
Vfup fups 0 PWL(0 0 48.5n 0 48.52n {vdd} 51.5n {vdd} 51.52n 0)
Rfup fups fup {200*rscale}
Vfdn fdns 0 PWL(0 0 52.5n 0 52.52n {vdd} 55.5n {vdd} 55.52n 0)
Rfdn fdns fdn {200*rscale}
Ven3 en3s 0 PWL(0 {vdd} 56.5n {vdd} 56.52n 0 59.5n 0 59.52n {vdd})
Ren3 en3s en3 {200*rscale}
Xpfd ref div fup fdn en3 up upb dn dnb up3 up3b dn3 dn3b vdd vss pfd
* pump switch gates
Cl1 up 0 {0.3f*cscale}
Cl2 upb 0 {0.3f*cscale}
Cl3 dn 0 {0.3f*cscale}
Cl4 dnb 0 {0.3f*cscale}
Cl5 up3 0 {0.3f*cscale}
Cl6 up3b 0 {0.3f*cscale}
Cl7 dn3 0 {0.3f*cscale}
Cl8 dn3b 0 {0.3f*cscale}
.tran 1p 64n 0 2p
.control
run
meas tran t_end when time=63.9n
meas tran upw2 TRIG v(up) val=$&vh td=7.8n rise=1 TARG v(up) val=$&vh td=7.8n fall=1
meas tran dnw2 TRIG v(dn) val=$&vh td=7.8n rise=1 TARG v(dn) val=$&vh td=7.8n fall=1
let t_rst_ps = upw2*1e12
let t_rst_dn_ps = dnw2*1e12
echo t_rst_ps = $&t_rst_ps
echo t_rst_dn_ps = $&t_rst_dn_ps
meas tran sur TRIG v(up) val=$&vh td=7.8n rise=1 TARG v(up3) val=$&vh td=7.8n rise=1
meas tran suf TRIG v(up) val=$&vh td=7.8n fall=1 TARG v(up3) val=$&vh td=7.8n fall=1
meas tran sdr TRIG v(dn) val=$&vh td=7.8n rise=1 TARG v(dn3) val=$&vh td=7.8n rise=1
meas tran sdf TRIG v(dn) val=$&vh td=7.8n fall=1 TARG v(dn3) val=$&vh td=7.8n fall=1
meas tran sub TRIG v(up) val=$&vh td=7.8n rise=1 TARG v(upb) val=$&vh td=7.8n fall=1
meas tran subf TRIG v(up) val=$&vh td=7.8n fall=1 TARG v(upb) val=$&vh td=7.8n rise=1
meas tran sdb TRIG v(dn) val=$&vh td=7.8n rise=1 TARG v(dnb) val=$&vh td=7.8n fall=1
let skew_up_up3_ps = sur*1e12
let skew_up_up3_fall_ps = suf*1e12
let skew_dn_dn3_ps = sdr*1e12
let skew_dn_dn3_fall_ps = sdf*1e12
let skew_up_upb_ps = sub*1e12
let skew_up_upb_fall_ps = subf*1e12
let skew_dn_dnb_ps = sdb*1e12
echo skew_up_up3_ps = $&skew_up_up3_ps
echo skew_up_up3_fall_ps = $&skew_up_up3_fall_ps
echo skew_dn_dn3_ps = $&skew_dn_dn3_ps
echo skew_dn_dn3_fall_ps = $&skew_dn_dn3_fall_ps
echo skew_up_upb_ps = $&skew_up_upb_ps
echo skew_up_upb_fall_ps = $&skew_up_upb_fall_ps
echo skew_dn_dnb_ps = $&skew_dn_dnb_ps
meas tran upw3 TRIG v(up) val=$&vh td=11.8n rise=1 TARG v(up) val=$&vh td=11.8n fall=1
meas tran dnw3 TRIG v(dn) val=$&vh td=11.8n rise=1 TARG v(dn) val=$&vh td=11.8n fall=1
let net_p5_ps = (upw3 - dnw3)*1e12
echo net_p5_ps = $&net_p5_ps
meas tran upw4 TRIG v(up) val=$&vh td=15.8n rise=1 TARG v(up) val=$&vh td=15.8n fall=1
meas tran dnw4 TRIG v(dn) val=$&vh td=15.8n rise=1 TARG v(dn) val=$&vh td=15.8n fall=1
let net_m5_ps = (upw4 - dnw4)*1e12
echo net_m5_ps = $&net_m5_ps
meas tran upw5 TRIG v(up) val=$&vh td=19.8n rise=1 TARG v(up) val=$&vh td=19.8n fall=1
meas tran dnw5 TRIG v(dn) val=$&vh td=19.8n rise=1 TARG v(dn) val=$&vh td=19.8n fall=1
let net_p10_ps = (upw5 - dnw5)*1e12
echo net_p10_ps = $&net_p10_ps
meas tran upw6 TRIG v(up) val=$&vh td=23.8n rise=1 TARG v(up) val=$&vh td=23.8n fall=1
meas tran dnw6 TRIG v(dn) val=$&vh td=23.8n rise=1 TARG v(dn) val=$&vh td=23.8n fall=1
let net_m10_ps = (upw6 - dnw6)*1e12
echo net_m10_ps = $&net_m10_ps
meas tran upw7 TRIG v(up) val=$&vh td=27.8n rise=1 TARG v(up) val=$&vh td=27.8n fall=1
meas tran dnw7 TRIG v(dn) val=$&vh td=27.8n rise=1 TARG v(dn) val=$&vh td=27.8n fall=1
let net_p100_ps = (upw7 - dnw7)*1e12
echo net_p100_ps = $&net_p100_ps
meas tran upw8 TRIG v(up) val=$&vh td=31.8n rise=1 TARG v(up) val=$&vh td=31.8n fall=1
meas tran dnw8 TRIG v(dn) val=$&vh td=31.8n rise=1 TARG v(dn) val=$&vh td=31.8n fall=1
let net_m100_ps = (upw8 - dnw8)*1e12
echo net_m100_ps = $&net_m100_ps
meas tran upw9 TRIG v(up) val=$&vh td=35.8n rise=1 TARG v(up) val=$&vh td=35.8n fall=1
meas tran dnw9 TRIG v(dn) val=$&vh td=35.8n rise=1 TARG v(dn) val=$&vh td=35.8n fall=1
let net_p1000_ps = (upw9 - dnw9)*1e12
echo net_p1000_ps = $&net_p1000_ps
meas tran upw10 TRIG v(up) val=$&vh td=39.8n rise=1 TARG v(up) val=$&vh td=39.8n fall=1
meas tran dnw10 TRIG v(dn) val=$&vh td=39.8n rise=1 TARG v(dn) val=$&vh td=39.8n fall=1
let net_m1000_ps = (upw10 - dnw10)*1e12
echo net_m1000_ps = $&net_m1000_ps
meas tran iavg avg i(vdd) from=5n to=13n
let p_pfd_uw = -iavg*$&vh*2*1e6
echo p_pfd_uw = $&p_pfd_uw
* forces: UP (and UP3, EN3 high) held high while FUP is high; DN likewise with FDN
meas tran up_min_fup min v(up) from=48.7n to=51.4n
meas tran up3_min_fup min v(up3) from=48.7n to=51.4n
meas tran dn_max_fup max v(dn) from=50n to=51.4n
meas tran dn_min_fdn min v(dn) from=52.7n to=55.4n
meas tran dn3_min_fdn min v(dn3) from=52.7n to=55.4n
* EN3 low: pump 3's pair held low while UP and DN still pulse
meas tran up3_max_en3lo max v(up3) from=56.7n to=59.4n
meas tran dn3_max_en3lo max v(dn3) from=56.7n to=59.4n
meas tran up3b_min_en3lo min v(up3b) from=56.7n to=59.4n
meas tran up_max_en3lo max v(up) from=56.7n to=59.4n
meas tran upw14 TRIG v(up) val=$&vh td=55.8n rise=1 TARG v(up) val=$&vh td=55.8n fall=1
meas tran dnw14 TRIG v(dn) val=$&vh td=55.8n rise=1 TARG v(dn) val=$&vh td=55.8n fall=1
let net_en3lo_p100_ps = (upw14-dnw14)*1e12
echo net_en3lo_p100_ps = $&net_en3lo_p100_ps
.endc
.end
