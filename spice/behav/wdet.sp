* Behavioural window detector (stand-in): (UP - DN) integrated at 1 mV/ps from REF's fall + 1 ns,
* compared with 20 ps and 100 ps, latched on REF's falling edge, then reset.
.subckt wdet UP DN REF W0 W1 WIN_N WIN_W EARLY VDD VSS
.model wd_adc adc_bridge(in_low='vdd/2' in_high='vdd/2' rise_delay=1e-13 fall_delay=1e-13)
.model wd_dac dac_bridge(out_low=0 out_high={vdd} t_rise=5e-12 t_fall=5e-12)
.model wd_d1 d_buffer(rise_delay=100e-12 fall_delay=100e-12)
.model wd_d2 d_buffer(rise_delay=1000e-12 fall_delay=1000e-12)
.model wd_inv d_inverter(rise_delay=1e-12 fall_delay=1e-12)
.model wd_and d_and(rise_delay=1e-12 fall_delay=1e-12)
.model wd_ff d_dff(clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12)
Bint VSS nw I = '1e-3*(V(UP) - V(DN))/vdd'
Cint nw VSS 1p
Rint nw VSS 1e12
Brst nw VSS I = 'V(nw)*1e-1*V(rsta)/vdd'
Bn cn VSS V = 'abs(V(nw)) < 0.020 ? vdd : 0'
Bw cw VSS V = 'abs(V(nw)) < 0.100 ? vdd : 0'
Be ce VSS V = 'V(nw) > 0 ? vdd : 0'
aadc [REF cn cw ce] [r qin_n qin_w qin_e] wd_adc
ainv r rb wd_inv
ad1 rb a wd_d1
ad2 rb b wd_d2
aib b bb wd_inv
arst [a bb] rst wd_and
afn qin_n rb NULL NULL qn nqn wd_ff
afw qin_w rb NULL NULL qw nqw wd_ff
afe qin_e rb NULL NULL qe nqe wd_ff
adac [qn qw qe rst] [WIN_N WIN_W EARLY rsta] wd_dac
.ends wdet
