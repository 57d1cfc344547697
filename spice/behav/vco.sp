* Behavioural oscillator: 4 GHz at VC = 0.40 V, 2.6 GHz/V, phase integrated on a 1 F node (stand-in).
.subckt vco VC B0 B1 B2 B3 B4 OUTP OUTN VDD VSS
Bf VSS ph I = '(time > 0)*(4e9 + 2.6e9*(V(VC) - 0.40))'
Cph ph VSS 1
Rph ph VSS 1e15
Bp OUTP VSS V = 'vdd/2*(1 + tanh(8*sin(6.283185307*V(ph))))'
Bn OUTN VSS V = 'vdd/2*(1 - tanh(8*sin(6.283185307*V(ph))))'
.ends vco
