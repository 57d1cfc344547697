* buf: differential to single-ended output buffer; an inverter chain from INP drives the 20 fF
* clock spine on OUT. INN sees an equal dummy inverter, so the oscillator's two outputs carry the
* same load. OUT is INP inverted three times (in phase with INN).
* Ports: INP INN (rail-to-rail from the vco), OUT (the spine), VDD VSS.
* Devices: 2 input, 2 dummy, 4 chain = 8 (BSIM-CMG).
.subckt buf INP INN OUT VDD VSS
* --- input stage: 4 fins a side, about 0.8 fF on the oscillator's output (estimate)
Nn1 o1 INP VSS VSS nmos_lvt l=20n nfin=4
Np1 o1 INP VDD VDD pmos_lvt l=20n nfin=4
* --- dummy on INN, same size as the input stage; its output carries only its wire
Nnd od INN VSS VSS nmos_lvt l=20n nfin=4
Npd od INN VDD VDD pmos_lvt l=20n nfin=4
* --- taper x3.5 a stage: 14 then 48 fins, the last stage sees 20 fF against roughly 10 fF of its own (estimate)
Nn2 o2 o1 VSS VSS nmos_lvt l=20n nfin=14
Np2 o2 o1 VDD VDD pmos_lvt l=20n nfin=14
Nn3 OUT o2 VSS VSS nmos_lvt l=20n nfin=48
Np3 OUT o2 VDD VDD pmos_lvt l=20n nfin=48
Cw_o1 o1 VSS {cwire}
Cw_od od VSS {cwire}
Cl_od od VSS {1f*cscale}  $ stands for the 14-fin gate that o1 drives: with 0.15 fF alone the dummy's output edge was so fast that ngspice stopped (doc/failures/buf-dummy-node-timestep.md)
Cw_o2 o2 VSS {cwire}
Cw_OUT OUT VSS {cwire}
.ends buf
