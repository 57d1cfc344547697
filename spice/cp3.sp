* cp3: pump 3. On UP3 it draws Idn3 = 0.9 Ip out of VZ (sink leg), on DN3 it pushes Iup3 = 0.9 Ip into
* VZ (source leg); EN3 low turns it off (PFD also holds UP3, DN3 low). In lock the integral path is
* Iup1 - Idn3 and Idn1 - Iup3 = 0.1 Ip, so each pump-3 leg must follow pump 1's opposite leg over VC (R1).
* How: each pump-3 leg's gate comes from its own replica branch, built in this file where VZ is seen:
*  branch A: a copy of pump 1's small UP leg at 0.9 of its fins (gate VBP3, which bias sets for the
*            sink trim current I_TZ) feeding a copy of pump 3's sink leg; amplifier A moves GN until the
*            branch node XA sits at VZ, so the sink leg carries I_TZ times pump 1's UP-leg droop at VZ.
*  branch B: the same for the source leg, from a copy of pump 1's small DN leg (gate VBN3, I_TS).
* Amplifier A has a PMOS pair: GN must fall most where pump 1's UP leg starves, at high VZ, and a PMOS
* pair's output reaches low there; amplifier B an NMOS pair, for GP's rise at low VZ. The pump-3 legs are
* slvt so that GN (~0.2 V) and GP (~0.5 V) also stay inside the other end's output range. Miller capacitors across the
* replica stage make each loop one-pole.
.subckt cp3 UP3 UP3B DN3 DN3B EN3 VBP3 VBN3 VBPC VBNC VZ VDD VSS
* --- sink leg (out of VZ on UP3) ---
NS3  ns   GN   VSS  VSS nmos_slvt l=40n nfin=16 $ slvt: GN sits ~0.2 V, inside amplifier A's output range at low VZ; 16 fins for low Vdsat
NC3  nn   VBNC ns   VSS nmos_lvt l=20n nfin=16  $ cascode, as pump 1's
NU3  VZ   UP3  nn   VSS nmos_lvt l=20n nfin=4   $ output switch, 18 uA
ND3  VDD  UP3B nn   VSS nmos_lvt l=20n nfin=4   $ dump to VDD
* --- source leg (into VZ on DN3) ---
NPS3 ps   GP   VDD  VDD pmos_slvt l=40n nfin=16 $ slvt: GP sits ~0.5 V, inside amplifier B's range at high VZ
NPC3  pn   VBPC ps   VDD pmos_lvt l=20n nfin=16  $ cascode, as pump 1's
NPU3  VZ   DN3B pn   VDD pmos_lvt l=20n nfin=4   $ output switch
NPD3  VSS  DN3  pn   VDD pmos_lvt l=20n nfin=4   $ dump to VSS
* --- replica branch A: pump 1 small UP leg -> pump 3 sink leg, node XA held at VZ ---
NRAP1 ra1 VBP3 VDD VDD pmos_lvt l=40n nfin=18   $ cp1 NPS at 0.9 of its fins: same density at I_TZ = 0.9 Ip, so the same droop
NRAP2 ra2 VBPC ra1 VDD pmos_lvt l=20n nfin=18   $ cp1 NPCS at 0.9
NRAP3 XA  VSS  ra2 VDD pmos_lvt l=20n nfin=7    $ cp1 NPU at ~0.9, held on
NRAN3 XA  VDD  ra3 VSS nmos_lvt l=20n nfin=4    $ copy of NU3, held on
NRAN2 ra3 VBNC ra4 VSS nmos_lvt l=20n nfin=16   $ copy of NC3
NRAN1 ra4 GN   VSS VSS nmos_slvt l=40n nfin=16   $ copy of NS3
CMA   GN  XA   {50f*cscale}                     $ Miller: loop unity gain ~ gm_A/CMA ~ 40 MHz, far below gm_rep/C(XA)
* amplifier A: GN = A (XA - VZ). PMOS pair: GN must fall at high VZ (pump 1's UP leg starves there)
NAI1 da   XA   ta  VDD pmos_slvt l=20n nfin=2   $ slvt pair: still conducts (weakly) with VZ at 0.55 V
NAI2 GN   VZ   ta  VDD pmos_slvt l=20n nfin=2
NAL1 da   da   VSS VSS nmos_lvt l=40n nfin=1    $ mirror load, output reaches 0.1 V
NAL2 GN   da   VSS VSS nmos_lvt l=40n nfin=1
NAT  ta   VBP3 VDD VDD pmos_lvt l=40n nfin=1    $ tail ~1 uA (1/18 of the VBP3 diode's fins)
* --- replica branch B: pump 1 small DN leg -> pump 3 source leg, node XB held at VZ ---
NRBN1 rb1 VBN3 VSS VSS nmos_lvt l=40n nfin=18   $ cp1 NNS at 0.9 of its fins (same density at I_TS = 0.9 Ip)
NRBN2 rb2 VBNC rb1 VSS nmos_lvt l=20n nfin=18   $ cp1 NNCS at 0.9
NRBN3 XB  VDD  rb2 VSS nmos_lvt l=20n nfin=7    $ cp1 NNU at ~0.9, held on
NRBP3 XB  VSS  rb3 VDD pmos_lvt l=20n nfin=4    $ copy of PU3, held on
NRBP2 rb3 VBPC rb4 VDD pmos_lvt l=20n nfin=16   $ copy of PC3
NRBP1 rb4 GP   VDD VDD pmos_slvt l=40n nfin=16   $ copy of PS3
CMB   GP  XB   {50f*cscale}                     $ Miller, as CMA
* amplifier B: GP = A (XB - VZ). NMOS pair: GP must rise at low VZ (pump 1's DN leg starves there)
NBI1 db   XB   tb  VSS nmos_slvt l=20n nfin=2   $ slvt pair: still conducts (weakly) with VZ at 0.15 V
NBI2 GP   VZ   tb  VSS nmos_slvt l=20n nfin=2
NBL1 db   db   VDD VDD pmos_lvt l=40n nfin=1    $ mirror load, output reaches VDD - 0.1 V
NBL2 GP   db   VDD VDD pmos_lvt l=40n nfin=1
NBT  tb   VBN3 VSS VSS nmos_lvt l=40n nfin=1    $ tail ~1 uA
* --- EN3 low: gates to the rails, both legs off ---
NEN  GN   EN3B VSS VSS nmos_lvt l=20n nfin=1    $ overrides amplifier A (1 uA)
NEP  GP   EN3  VDD VDD pmos_lvt l=20n nfin=1    $ overrides amplifier B
NEIP EN3B EN3  VDD VDD pmos_lvt l=20n nfin=1    $ local inverter
NEIN EN3B EN3  VSS VSS nmos_lvt l=20n nfin=1
Cw_ns  ns  VSS {cwire}
Cw_nn  nn  VSS {cwire}
Cw_ps  ps  VSS {cwire}
Cw_pn  pn  VSS {cwire}
Cw_GN  GN  VSS {cwire}
Cw_GP  GP  VSS {cwire}
Cw_ra1 ra1 VSS {cwire}
Cw_ra2 ra2 VSS {cwire}
Cw_XA  XA  VSS {cwire}
Cw_ra3 ra3 VSS {cwire}
Cw_ra4 ra4 VSS {cwire}
Cw_rb1 rb1 VSS {cwire}
Cw_rb2 rb2 VSS {cwire}
Cw_XB  XB  VSS {cwire}
Cw_rb3 rb3 VSS {cwire}
Cw_rb4 rb4 VSS {cwire}
Cw_da  da  VSS {cwire}
Cw_ta  ta  VSS {cwire}
Cw_db  db  VSS {cwire}
Cw_tb  tb  VSS {cwire}
Cw_EN3B EN3B VSS {cwire}
Cw_VZ  VZ  VSS {cwire}
.ends cp3
