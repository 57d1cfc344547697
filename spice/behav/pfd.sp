* Behavioural PFD: two XSPICE flip-flops with a 30 ps delayed reset (stand-in, not the IP).
.subckt pfd REF DIV FUP FDN EN3 UP UPB DN DNB UP3 UP3B DN3 DN3B VDD VSS
.model pfd_adc adc_bridge(in_low='vdd/2' in_high='vdd/2' rise_delay=1e-13 fall_delay=1e-13)
.model pfd_dac dac_bridge(out_low=0 out_high={vdd} t_rise=1e-12 t_fall=1e-12)
.model pfd_ff d_dff(clk_delay=5e-12 set_delay=5e-12 reset_delay=5e-12 rise_delay=1e-12 fall_delay=1e-12)
.model pfd_and d_and(rise_delay=30e-12 fall_delay=1e-12)
.model pfd_or d_or(rise_delay=1e-12 fall_delay=1e-12)
.model pfd_and0 d_and(rise_delay=1e-12 fall_delay=1e-12)
.model pfd_inv d_inverter(rise_delay=1e-12 fall_delay=1e-12)
.model pfd_one d_pullup
aadc [REF DIV FUP FDN EN3] [r d fu fd e3] pfd_adc
aone one pfd_one
aur one r NULL rst uq nuq pfd_ff
adr one d NULL rst dq ndq pfd_ff
arst [uq dq] rst pfd_and
aou [uq fu] uo pfd_or
aod [dq fd] do pfd_or
aou3 [uo e3] u3 pfd_and0
aod3 [do e3] d3 pfd_and0
aiu uo uob pfd_inv
aid do dob pfd_inv
aiu3 u3 u3b pfd_inv
aid3 d3 d3b pfd_inv
adac [uo uob do dob u3 u3b d3 d3b] [UP UPB DN DNB UP3 UP3B DN3 DN3B] pfd_dac
.ends pfd
