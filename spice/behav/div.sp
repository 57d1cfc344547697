* Behavioural divider: XSPICE d_fdiv by a fixed 16; the modulus inputs are not read (stand-in for
* integer N = 16 only).
.subckt div CKP CKN M0 M1 M2 M3 M4 DIVOUT VDD VSS
.model div_adc adc_bridge(in_low='vdd/2' in_high='vdd/2' rise_delay=1e-13 fall_delay=1e-13)
.model div_dac dac_bridge(out_low=0 out_high={vdd} t_rise=10e-12 t_fall=10e-12)
.model div_n d_fdiv(div_factor=16 high_cycles=8 i_count=0 rise_delay=20e-12 fall_delay=20e-12)
aadc [CKP] [ck] div_adc
adiv ck q div_n
adac [q] [DIVOUT] div_dac
.ends div
