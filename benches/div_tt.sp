div_tt: multi-modulus divider at 4 and 6 GHz: moduli 7, 24, 16 and a 16 -> 17 -> 15 sequence
* Each divider is driven differentially from two pulse sources through 200 ohm (25 ps edges, 0..VDD)
* and loaded by 1 fF and an inverter of 2 fins (the PFD's input). M4..M0 come from PWL sources through
* 1 kohm; each change is placed 100 ps after the DIVOUT rise it follows (rise times r1, s1 of the
* first rise at tt; later rises follow from the moduli: the divider has zero modulus latency, the value
* set after a DIVOUT rise sets the interval to the next rise).
* 4 GHz (X4): 24 | 7 7 7 | 16 16 | 17 | 15 | 16.   6 GHz (X6): 24 | 7 7 7.
* Both start at 24 (all four cells active): the divider has no reset, and a top cell frozen since
* power-up by a start at 7 re-enters wrongly once (doc/failures/div-frozen-top-cell.md).
.include ../spice/div.sp
.param vdd=0.7 rscale=1 cscale=1 cwire=0.15e-15
.param t4=250p t6={1/6e9} tr=25p te=20p
.param r1=4.905n s1=3.3215n
.param r2={r1+24*t4} r5={r2+21*t4} r7={r5+32*t4} r8={r7+17*t4} r9={r8+15*t4} r10={r9+16*t4}
.param s2={s1+24*t6}
.param c2={r2+100p} c5={r5+100p} c7={r7+100p} c8={r8+100p} c9={r9+100p} cs={s2+100p}
VDD VDD 0 {vdd}
VSS VSS 0 0
VP4 p4 0 PULSE(0 {vdd} 100p {tr} {tr} {t4/2-tr} {t4})
VN4 n4 0 PULSE({vdd} 0 100p {tr} {tr} {t4/2-tr} {t4})
R4P p4 CKP4 {200*rscale}
R4N n4 CKN4 {200*rscale}
VP6 p6 0 PULSE(0 {vdd} 100p {tr} {tr} {t6/2-tr} {t6})
VN6 n6 0 PULSE({vdd} 0 100p {tr} {tr} {t6/2-tr} {t6})
R6P p6 CKP6 {200*rscale}
R6N n6 CKN6 {200*rscale}
* 4 GHz moduli: 24 = 11000, 7 = 00111, 16 = 10000, 17 = 10001, 15 = 01111
VA0 a0 0 PWL(0 0 {c2} 0 {c2+te} {vdd} {c5} {vdd} {c5+te} 0 {c7} 0 {c7+te} {vdd} {c9} {vdd} {c9+te} 0)
VA1 a1 0 PWL(0 0 {c2} 0 {c2+te} {vdd} {c5} {vdd} {c5+te} 0 {c8} 0 {c8+te} {vdd} {c9} {vdd} {c9+te} 0)
VA2 a2 0 PWL(0 0 {c2} 0 {c2+te} {vdd} {c5} {vdd} {c5+te} 0 {c8} 0 {c8+te} {vdd} {c9} {vdd} {c9+te} 0)
VA3 a3 0 PWL(0 {vdd} {c2} {vdd} {c2+te} 0 {c8} 0 {c8+te} {vdd} {c9} {vdd} {c9+te} 0)
VA4 a4 0 PWL(0 {vdd} {c2} {vdd} {c2+te} 0 {c5} 0 {c5+te} {vdd} {c8} {vdd} {c8+te} 0 {c9} 0 {c9+te} {vdd})
RA0 a0 M40 {1k*rscale}
RA1 a1 M41 {1k*rscale}
RA2 a2 M42 {1k*rscale}
RA3 a3 M43 {1k*rscale}
RA4 a4 M44 {1k*rscale}
* 6 GHz moduli: 24 = 11000, then 7 = 00111
VB0 b0 0 PWL(0 0 {cs} 0 {cs+te} {vdd})
VB3 b3 0 PWL(0 {vdd} {cs} {vdd} {cs+te} 0)
RB0 b0 M60 {1k*rscale}
RB1 b0 M61 {1k*rscale}
RB2 b0 M62 {1k*rscale}
RB3 b3 M63 {1k*rscale}
RB4 b3 M64 {1k*rscale}
* the 4 GHz divider on its own supply source, for its power
VPW VDD VDD4 0
X4 CKP4 CKN4 M40 M41 M42 M43 M44 D4 VDD4 VSS div
X6 CKP6 CKN6 M60 M61 M62 M63 M64 D6 VDD VSS div
.subckt divload D VDD VSS
C1 D VSS {1f*cscale}
N1 Y D VDD VDD pmos_lvt l=20n nfin=2
N2 Y D VSS VSS nmos_lvt l=20n nfin=2
C2 Y VSS {0.5f*cscale}
.ends divload
XL4 D4 VDD VSS divload
XL6 D6 VDD VSS divload
.tran 1p {r10+150p} 0 2p
.control
run
let t4 = 250e-12
let t6 = 1/6e9
meas tran q1 when v(D4)=0.35 rise=1
meas tran q2 when v(D4)=0.35 rise=2
meas tran q5 when v(D4)=0.35 rise=5
meas tran q7 when v(D4)=0.35 rise=7
meas tran q8 when v(D4)=0.35 rise=8
meas tran q9 when v(D4)=0.35 rise=9
meas tran q10 when v(D4)=0.35 rise=10
meas tran w1 when v(D6)=0.35 rise=1
meas tran w2 when v(D6)=0.35 rise=2
meas tran w5 when v(D6)=0.35 rise=5
let div_ratio_24 = (q2-q1)/t4
let div_ratio_7 = (q5-q2)/(3*t4)
let div_ratio_16 = (q7-q5)/(2*t4)
let seq_17 = (q8-q7)/t4
let seq_15 = (q9-q8)/t4
let seq_16 = (q10-q9)/t4
let div_ratio_seq_ok = abs(seq_17-17) lt 0.05 and abs(seq_15-15) lt 0.05 and abs(seq_16-16) lt 0.05
let div_ratio_24_6g = (w2-w1)/t6
let div_ratio_7_6g = (w5-w2)/(3*t6)
let f_max_ok_ghz = 6*(abs(div_ratio_24_6g-24) lt 0.05 and abs(div_ratio_7_6g-7) lt 0.05)
meas tran i16 avg i(VPW) from=q5 to=q7
meas tran vsup avg v(VDD) from=q5 to=q7
let p_div_mw = abs(i16)*vsup*1e3
* clock to DIVOUT: the CKP4 rise (numbered from the first) just before DIVOUT's rises 2 (N = 24),
* 5 (N = 7) and 7 (N = 16)
let k2 = floor((q2-100e-12)/t4) + 1
let k5 = floor((q5-100e-12)/t4) + 1
let k7 = floor((q7-100e-12)/t4) + 1
meas tran e2 when v(CKP4)=0.35 rise=$&k2
meas tran e5 when v(CKP4)=0.35 rise=$&k5
meas tran e7 when v(CKP4)=0.35 rise=$&k7
let t_ck_div_ps = (q7-e7)*1e12
let t_ck_div_24_ps = (q2-e2)*1e12
let t_ck_div_7_ps = (q5-e5)*1e12
print div_ratio_7 div_ratio_16 div_ratio_24 seq_17 seq_15 seq_16 div_ratio_seq_ok div_ratio_24_6g div_ratio_7_6g f_max_ok_ghz p_div_mw t_ck_div_ps t_ck_div_24_ps t_ck_div_7_ps
.endc
.end
