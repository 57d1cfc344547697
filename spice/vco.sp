* vco: three-stage pseudo-differential ring fed through a VC-controlled PMOS header (the ring's
* voltage-controlled resistor), with 5-bit switched loads (bands) and a 2-bit coarse code that sets
* the ring's current (ALPCAP, second cut).
*
* Ports: VC    tuning, drives gates only (no DC path: no leakage into the filter); VC up raises f
*        B0..B4 band code: 0 = lowest band (all loads in), 31 = highest
*        K0 K1 coarse code: 0 = lowest ring current, 3 = highest (K high adds a header segment)
*        OUTP OUTN rail-to-rail outputs in antiphase (divider and buffer), VDD VSS
*
* How it works (sizes from benches/sizing/vco_lin.sp and vco_ring.sp, run with signoff sim at tt, ss,
* ff and -40/25/125 C; figures quoted are from those runs, loads as in benches/osc.sp):
* - Linearizer: VC drives an NMOS pair (Nmn slvt, Nmn3 rvt) that draws from X and a PMOS pair
*   (Nmp slvt, Nmp3 rvt) that pushes into X; Nfix draws a fixed current. The diode Nd carries
*   I(X) = Ifix + In(VC) - Ip(VC), which rises with VC. As one side turns off the other turns on,
*   so the slope holds where one device alone would bend at its threshold (one slvt NMOS alone:
*   slope 1:3 across 0.2..0.5 V); the rvt devices add slope at the ends, where the slvt ones
*   saturate in velocity. Long channels (80 nm) for square-law gm and lower flicker.
* - Header: Nh0 (always) and Nh1, Nh2 (coarse segments) mirror Nd into VT, the ring's supply. A
*   segment is off when its gate is pulled to VDD (Npu) and on when tied to X (Npg): no switch sits
*   in the ring's current path, so the header keeps its headroom at ss (VT <= 0.44 V of 0.665).
*   Weights 1 : 0.75 : 2 give currents 1, 1.75, 3, 3.75 for codes 0..3: steps of about 1.45 in f
*   (the ring's f grows as I/VT, VT rising with I), so that the bands of adjacent codes overlap
*   widely and the code tracks the process corner (ss runs at 0.45 of ff for one code). At 4 GHz the
*   band search lands on code 3 at ss, 1 at tt, 0 at ff (osc); vco power there 1.4..2.3 mW.
* - Ring: each side a 3-inverter ring supplied from VT, stages held in antiphase by cross-coupled
*   inverters (latch/main = 0.4). The ring's swing is 0..VT (0.22..0.45 V over corners and codes):
*   large slvt devices keep VT low, so the header stays in saturation and f follows I closely.
* - Bands: binary caps from ring nodes to plates tied to VDD by PMOS switches (bit low = switch on =
*   load in); B4 split over stages 1 and 2, so stages carry 10, 12, 9 units at code 0.
* - Outputs: each side's last node is AC-coupled (Cc) into a self-biased inverter (Rf), which
*   restores the ring's 0..VT swing to the rails with a duty cycle near 50 %.
* - Start-up: no resistor (F13). Ckp (ra1 to VDD) and Ckn (rb1 to VSS) load both sides equally in
*   operation (both rails are AC ground), but a supply ramp kicks only ra1, so the differential mode
*   starts from the ramp (benches/osc.sp prints the start-up time).
* Devices: 6 linearizer, 7 header and coarse, 24 ring and latch, 12 band switches, 4 output = 53.
.subckt vco VC B0 B1 B2 B3 B4 K0 K1 OUTP OUTN VDD VSS
* --- linearizer (vco_lin, all corners and -40/25/125 C: slope across the usable VC within
*     0.75..1.25 of its mean; current span 58..94 % of mid-range, ss lowest)
Nmn  X VC VSS VSS nmos_slvt l=80n nfin=3   $ main rising slope; 3:7 against Nmp sets the curve's tilt
Nmn3 X VC VSS VSS nmos_rvt  l=80n nfin=6   $ turns on above about 0.35 V: holds the slope at the top
Nmp  X VC VDD VDD pmos_slvt l=80n nfin=7   $ falling current = rising slope at the low end of VC
Nmp3 X VC VDD VDD pmos_rvt  l=80n nfin=4   $ holds the slope at the bottom of VC
Nfix X VDD VSS VSS nmos_slvt l=40n nfin=6  $ fixed part, tracks the devices: sets the band span (osc: least 26 % at ss 125 C, 60 % at ff -40 C)
Nd   X X VDD VDD pmos_lvt l=40n nfin=80    $ mirror input, 1..3 uA a fin: X near 0.3..0.4 V keeps Nmn saturated
* --- header and coarse code: mirror ratios 460/80, 345/80, 920/80 (about 5.8 : 4.3 : 11.5)
Nh0  VT X  VDD VDD pmos_lvt l=40n nfin=460 $ code 0 alone: band 0 at VC = 0.2 V gives 1.68..1.98 GHz at ff (osc; plan <= 2.27)
Nh1  VT g1 VDD VDD pmos_lvt l=40n nfin=345 $ K0: +0.75
Nh2  VT g2 VDD VDD pmos_lvt l=40n nfin=920 $ K1: +2.0; code 3 band 31 at vdd - 0.2 V gives 6.9 GHz at ss 125 C (osc; plan >= 5.5)
Npg1 g1 K0 X VSS nmos_lvt l=20n nfin=24    $ ties Nh1's gate to X; 24 fins: settled within 0.5 ns of a code change
Npu1 g1 K0 VDD VDD pmos_lvt l=20n nfin=2   $ holds Nh1 off while K0 is low
Npg2 g2 K1 X VSS nmos_lvt l=20n nfin=24
Npu2 g2 K1 VDD VDD pmos_lvt l=20n nfin=2
Cvt VT VSS {800f*cscale}                   $ smooths the ring's supply: VT ripple a few mV at 6 f
* --- ring: 2L against flicker; 400 fins keep VT at 0.22..0.45 V for 0.6..4 mA (header saturated)
Np1  ra1 ra3 VT  VDD pmos_slvt l=40n nfin=400
Nn1  ra1 ra3 VSS VSS nmos_slvt l=40n nfin=400
Np1b rb1 rb3 VT  VDD pmos_slvt l=40n nfin=400
Nn1b rb1 rb3 VSS VSS nmos_slvt l=40n nfin=400
Np2  ra2 ra1 VT  VDD pmos_slvt l=40n nfin=400
Nn2  ra2 ra1 VSS VSS nmos_slvt l=40n nfin=400
Np2b rb2 rb1 VT  VDD pmos_slvt l=40n nfin=400
Nn2b rb2 rb1 VSS VSS nmos_slvt l=40n nfin=400
Np3  ra3 ra2 VT  VDD pmos_slvt l=40n nfin=400
Nn3  ra3 ra2 VSS VSS nmos_slvt l=40n nfin=400
Np3b rb3 rb2 VT  VDD pmos_slvt l=40n nfin=400
Nn3b rb3 rb2 VSS VSS nmos_slvt l=40n nfin=400
* --- latches: 160 of 400 fins (0.4) hold the sides in antiphase without stopping the ring
Nlp1  ra1 rb1 VT  VDD pmos_slvt l=40n nfin=160
Nlp1b rb1 ra1 VT  VDD pmos_slvt l=40n nfin=160
Nln1  ra1 rb1 VSS VSS nmos_slvt l=40n nfin=160
Nln1b rb1 ra1 VSS VSS nmos_slvt l=40n nfin=160
Nlp2  ra2 rb2 VT  VDD pmos_slvt l=40n nfin=160
Nlp2b rb2 ra2 VT  VDD pmos_slvt l=40n nfin=160
Nln2  ra2 rb2 VSS VSS nmos_slvt l=40n nfin=160
Nln2b rb2 ra2 VSS VSS nmos_slvt l=40n nfin=160
Nlp3  ra3 rb3 VT  VDD pmos_slvt l=40n nfin=160
Nlp3b rb3 ra3 VT  VDD pmos_slvt l=40n nfin=160
Nln3  ra3 rb3 VSS VSS nmos_slvt l=40n nfin=160
Nln3b rb3 ra3 VSS VSS nmos_slvt l=40n nfin=160
* --- start-up kick from the supply ramp (equal load on both sides in operation)
Ckp ra1 VDD {4f*cscale}
Ckn rb1 VSS {4f*cscale}
* --- fixed load: 70 fF a node makes it, not the devices' own capacitance, set most of band 31's
*     load, so that band 31's span stays near band 0's
C0a1 ra1 VSS {70f*cscale}
C0b1 rb1 VSS {70f*cscale}
C0a2 ra2 VSS {70f*cscale}
C0b2 rb2 VSS {70f*cscale}
C0a3 ra3 VSS {70f*cscale}
C0b3 rb3 VSS {70f*cscale}
* --- bands: cu = 22 fF gives band 31 / band 0 about 2.5 at mid-VC (steps of 1.5..7 %, overlaps of
*     adjacent bands 22 % or more in osc); switch fins in proportion to the cap (58 fins a cu: about
*     10 ps of RC, a twentieth of a period at 5 GHz)
Nsw4a1 x4a1 B4 VDD VDD pmos_lvt l=20n nfin=232
Nsw4b1 x4b1 B4 VDD VDD pmos_lvt l=20n nfin=232
C4a1 ra1 x4a1 {176f*cscale}
C4b1 rb1 x4b1 {176f*cscale}
Nsw4a2 x4a2 B4 VDD VDD pmos_lvt l=20n nfin=232
Nsw4b2 x4b2 B4 VDD VDD pmos_lvt l=20n nfin=232
C4a2 ra2 x4a2 {176f*cscale}
C4b2 rb2 x4b2 {176f*cscale}
Nsw3a x3a B3 VDD VDD pmos_lvt l=20n nfin=232
Nsw3b x3b B3 VDD VDD pmos_lvt l=20n nfin=232
C3a ra3 x3a {176f*cscale}
C3b rb3 x3b {176f*cscale}
Nsw2a x2a B2 VDD VDD pmos_lvt l=20n nfin=116
Nsw2b x2b B2 VDD VDD pmos_lvt l=20n nfin=116
C2a ra2 x2a {88f*cscale}
C2b rb2 x2b {88f*cscale}
Nsw1a x1a B1 VDD VDD pmos_lvt l=20n nfin=58
Nsw1b x1b B1 VDD VDD pmos_lvt l=20n nfin=58
C1a ra1 x1a {44f*cscale}
C1b rb1 x1b {44f*cscale}
Nsw0a x0a B0 VDD VDD pmos_lvt l=20n nfin=29
Nsw0b x0b B0 VDD VDD pmos_lvt l=20n nfin=29
C0a ra3 x0a {22f*cscale}
C0b rb3 x0b {22f*cscale}
* --- outputs: Cc couples the ring's 0..VT swing into a self-biased inverter (Rf*Cc = 0.4 ns, a
*     high-pass far below the lowest band); 6 fins drive the divider's first cell and the buffer
Cca ra3 ia {10f*cscale}
Ccb rb3 ib {10f*cscale}
Rfa ia OUTP {40k*rscale}
Rfb ib OUTN {40k*rscale}
Nop OUTP ia VSS VSS nmos_lvt l=20n nfin=6
Npp OUTP ia VDD VDD pmos_lvt l=20n nfin=6
Non OUTN ib VSS VSS nmos_lvt l=20n nfin=6
Npn OUTN ib VDD VDD pmos_lvt l=20n nfin=6
* --- wire loads
Cw_X X VSS {cwire}
Cw_VT VT VSS {cwire}
Cw_g1 g1 VSS {cwire}
Cw_g2 g2 VSS {cwire}
Cw_ra1 ra1 VSS {cwire}
Cw_rb1 rb1 VSS {cwire}
Cw_ra2 ra2 VSS {cwire}
Cw_rb2 rb2 VSS {cwire}
Cw_ra3 ra3 VSS {cwire}
Cw_rb3 rb3 VSS {cwire}
Cw_x4a1 x4a1 VSS {cwire}
Cw_x4b1 x4b1 VSS {cwire}
Cw_x4a2 x4a2 VSS {cwire}
Cw_x4b2 x4b2 VSS {cwire}
Cw_x3a x3a VSS {cwire}
Cw_x3b x3b VSS {cwire}
Cw_x2a x2a VSS {cwire}
Cw_x2b x2b VSS {cwire}
Cw_x1a x1a VSS {cwire}
Cw_x1b x1b VSS {cwire}
Cw_x0a x0a VSS {cwire}
Cw_x0b x0b VSS {cwire}
Cw_ia ia VSS {cwire}
Cw_ib ib VSS {cwire}
Cw_OUTP OUTP VSS {cwire}
Cw_OUTN OUTN VSS {cwire}
.ends vco
