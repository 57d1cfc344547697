* Behavioural output buffer (stand-in).
.subckt buf INP INN OUT VDD VSS
Bo OUT VSS V = 'V(INP)'
.ends buf
