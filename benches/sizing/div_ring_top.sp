div_ring_top: the highest frequency the loop can ask the divider to divide (review G2), the product ring at its top code
* Not a row: the divider's f_max table (doc/div-fmax.md, tools/div_fmax_table.py) reads it beside
* bench div_fmax. Run it with `make div-ring-top-CORNER-TEMP` (signoff sim ... div_ring_top).
*
* Which codes the logic can leave (rtl/bandsearch.sv, rtl/seq.sv):
* - The search (BAND, loop open, VC = VZ = VMID) tries every coarse code at band 16 and then the
*   bands of the chosen code; for a target above every band it keeps every bit and ends on coarse 3,
*   band 31 with FAIL. On FAIL the codes are kept (seq: "the searched codes are kept on a failure
*   too") and the loop parks in PRE at VMID, where the divider runs at f(3, 31, VMID).
* - With CAL_SKIP (and WARM) the loop runs the pins' COARSE_SET and BAND_SET, any of the 128 codes,
*   with the loop closed at once: VC may slew to VDD on coarse 3, band 31.
* So the highest frequency the loop can reach is f(coarse 3, band 31, VC = VDD), and this deck reads
* it, with f at VDD - 0.2 V (bench osc's range_high point, a cross-check) and at VMID.
*
* The vco (spice/vco.sp) with its real loads as in benches/osc.inc: the buffer (spice/buf.sp) and the
* 20 fF x cscale spine, the divider (spice/div.sp, modulus 16, DIVOUT with 2 fF); each block its
* own supply, ramped from 0 in 100 ps; VC from a source through 100 ohm with the filter's Cp at the
* pin; code bits through 200 ohm. One transient, three dwells of 4 ns: VC = vdd - 0.2 V (start-up
* in it), VC = vdd, VC = vdd/2 (20 ps steps). Each dwell's f comes from OUTN's rises of vdd/2 (five
* periods, after 2.5 ns of settling; ten did not fit the last dwell at ss 125 C, OUTN because OUTP's load changes with the divider's state:
* benches/osc.sp). Also printed in the VC = vdd dwell: the ring's swing at ra3 (what drives the
* output stage, the amplitude that bench div_fmax gives its clock) and VT, OUTP's swing.
* Prints: f_vdd_ghz, f_top_ghz (vdd - 0.2 V), f_mid_ghz (vdd/2), ring_pp_v, vt_v, outp_pp_pct.
.include ../../spice/vco.sp
.include ../../spice/buf.sp
.include ../../spice/div.sp
.param vdd=0.7 rscale=1 cscale=1 cwire=0.15e-15
Vpar_vdd par_vdd 0 {vdd}
Rpar_vdd par_vdd 0 1meg
Vsv vddv 0 PWL(0 0 100p {vdd})
Vsb vddb 0 PWL(0 0 100p {vdd})
Vsd vddd 0 PWL(0 0 100p {vdd})
* VC: vdd - 0.2 V, then vdd at 4 ns, then vdd/2 at 8 ns (20 ps steps)
Vvc vcs 0 PWL(0 {vdd-0.2} 4n {vdd-0.2} 4.02n {vdd} 8n {vdd} 8.02n {vdd/2})
Rvc vcs VC {100*rscale}
Cpvc VC 0 {0.345p*cscale}
* coarse 3, band 31: every bit high (a band bit high takes its load out)
Vk k1s 0 PWL(0 0 100p {vdd})
Rk0 k1s K0 200
Rk1 k1s K1 200
Rb0 k1s B0 200
Rb1 k1s B1 200
Rb2 k1s B2 200
Rb3 k1s B3 200
Rb4 k1s B4 200
Xvco VC B0 B1 B2 B3 B4 K0 K1 OUTP OUTN vddv 0 vco
Xbuf OUTP OUTN CLKOUT vddb 0 buf
Cspine CLKOUT 0 {20f*cscale}
* divider: modulus 16 (M4 high through 1 kohm, the others low), as in benches/osc.inc
Rm0 M0 0 1k
Rm1 M1 0 1k
Rm2 M2 0 1k
Rm3 M3 0 1k
Rm4 M4 vddd 1k
Xdiv OUTP OUTN M0 M1 M2 M3 M4 DIVOUT vddd 0 div
Cdivout DIVOUT 0 {2f*cscale}
* 2 ps largest step: 30 steps a period at 15 GHz (bench osc uses 4 ps)
.tran 1p 12n 0 2p
.control
set noaskquit
run
let vh = @Vpar_vdd[dc]/2
meas tran a1 when v(OUTN)=$&vh rise=1 td=2.5n
meas tran a6 when v(OUTN)=$&vh rise=6 td=2.5n
meas tran b1 when v(OUTN)=$&vh rise=1 td=6.5n
meas tran b6 when v(OUTN)=$&vh rise=6 td=6.5n
meas tran c1 when v(OUTN)=$&vh rise=1 td=10.5n
meas tran c6 when v(OUTN)=$&vh rise=6 td=10.5n
meas tran rmax max v(xvco.ra3) from=6.5n to=8n
meas tran rmin min v(xvco.ra3) from=6.5n to=8n
meas tran vt_v avg v(xvco.vt) from=6.5n to=8n
meas tran omax max v(OUTP) from=6.5n to=8n
meas tran omin min v(OUTP) from=6.5n to=8n
let f_top_ghz = 5/(a6 - a1)/1e9
let f_vdd_ghz = 5/(b6 - b1)/1e9
let f_mid_ghz = 5/(c6 - c1)/1e9
let ring_pp_v = rmax - rmin
let outp_pp_pct = 100*(omax - omin)/(2*vh)
let tend = time[length(time)-1]
let ended = 0
if tend > 11.99e-9
  let ended = 1
end
print f_vdd_ghz f_top_ghz f_mid_ghz ring_pp_v vt_v outp_pp_pct ended
.endc
.end
