* vco: three-stage differential ring tuned through a voltage-controlled resistor (review G1), with
* 5-bit switched loads (bands) and a 2-bit coarse code of parallel resistor segments (ALPCAP, third cut).
*
* Ports: VC    tuning, drives gates only (no DC path into the filter); KVCO is POSITIVE (VC up raises
*              f): the pumps' UP and DN keep their sense
*        B0..B4 band code: 0 = lowest band (all loads in), 31 = highest
*        K0 K1 coarse code: 0 = base segment alone, 3 = all three segments of the resistor
*        OUTP OUTN rail-to-rail outputs in antiphase (divider and buffer), VDD VSS
*
* VC's load: 10.6 fF at tt 25 C at the 4 GHz point (coarse 3, all tuning gates on; bench vco_noise's
* vc_load_ff, VS held, ac at 1 MHz); the filter's Cp is beside it.
* KVCO at 4 GHz: 7.13 GHz/V at tt 25 C (vco_noise; osc's table in doc/vco-datasheet.md).
*
* How it works (figures: benches osc and vco_noise, schematic; doc/vco-vcr.md, doc/vco-datasheet.md):
* - The ring (three inverters a side, cross-coupled latches) runs from VDD down to VS, its low rail;
*   all of its current returns to VSS through the resistor below, so f rises with the resistor's
*   conductance. There is no mirror and no current gain between VC and the ring (G1): VC drives
*   gates only. The ring swings VS..VDD (VS 0.25..0.4 V); AC-coupled output inverters restore it.
* - The resistor: a base segment and two coarse segments (K0, K1), each a VC-gated device Ntv over its
*   source degeneration Ntd, beside a fixed kit resistor Rf. Rf sets f at the bottom of VC (each
*   band's span, the code's lower end) and, being a resistor, spreads only by the corner's rscale
*   (0.8..1.2) and not with temperature, where the first cut's fixed FinFET spread 2.1:1: the codes
*   track the corner less, so the top at ff -40 C is lower (12.4 GHz, against above 15 GHz, where the
*   osc deck stopped) without losing ss's range. Ntd (gate at VDD or K) compresses Ntv's conductance
*   as VC rises, against the onset at its threshold at the bottom of VC.
* - Coarse code: base 1 (Rf0 600 ohm, Ntv 100 fins), K0 0.5 (840 ohm, 50 fins), K1 1.2 (350 ohm,
*   120 fins). The switches of an off segment: Ntd (gate at K) and Nsf below its resistor; its Ntv
*   then carries no current (its source floats to VS through it).
* - Bands, fixed loads, start-up kick and outputs as the first cut; band unit 25 fF (band 0 low
*   enough at ff 125 C with the resistor's fixed part). No start-up resistor (F13).
.subckt vco VC B0 B1 B2 B3 B4 K0 K1 OUTP OUTN VDD VSS
+ nv=100 nd=80 rf0=600 rf=420 nsf=60 w0=1 wa=0.5 wb=1.2 nrp=400 nrn=400 lat=0.4 cfix=70f cu=25f nsw=66 cvs=2400f
* (parameters: fins of a unit segment nv (VC device), nd (degeneration); rf0 the base resistor, rf a
* unit coarse resistor, nsf fins of a unit switch; segment weights w0, wa, wb; ring and band sizes)
* --- the voltage-controlled resistor from VS (the ring's low rail) to VSS: three segments
* base segment (always on)
Ntv0 VS VC  d0  VSS nmos_slvt l=40n nfin={nv*w0}  $ VC's conductance; slvt, the lowest threshold, conducts from VC = 0.2 V; 40 nm (2L): the 80 nm cuts stopped osc at ff -40 C (doc/failures/vco-ff-cold-stops.md), and with the resistors' fixed part the path's flicker is well inside its budget
Ntd0 d0 VDD VSS VSS nmos_lvt  l=80n nfin={nd*w0}  $ degeneration (gate at VDD, triode): lifts Ntv's source as VC rises, flattening KVCO at the top (without it 42 % spread over a band)
Rf0  VS VSS {rf0*rscale}  $ fixed part: a kit resistor (spread rscale, none with temperature, no flicker); 600 ohm puts band 0 at VC = 0.2 V at 1.96 GHz at ff 125 C (plan <= 2.27)
* K0 segment
Ntv1 VS VC  d1  VSS nmos_slvt l=40n nfin={nv*wa}  $ segment K0: half a unit (code step about 1.3 at the bottom of VC)
Ntd1 d1 K0 VSS VSS nmos_lvt  l=80n nfin={nd*wa}  $ degeneration and switch of segment K0 (triode when K0 is high)
Rf1  VS f1 {rf/wa*rscale}  $ fixed part of segment K0
Nsf1 f1 K0 VSS VSS nmos_lvt  l=20n nfin={nsf*wa}  $ its switch, at VSS for full gate drive: on-resistance about a tenth of Rf1's
* K1 segment
Ntv2 VS VC  d2  VSS nmos_slvt l=40n nfin={nv*wb}  $ segment K1: 1.2 units; code 3 band 31 at vdd - 0.2 V gives 5.86 GHz at ss 125 C (plan >= 5.5) and 12.4 GHz at ff -40 C
Ntd2 d2 K1 VSS VSS nmos_lvt  l=80n nfin={nd*wb}  $ degeneration and switch of segment K1
Rf2  VS f2 {rf/wb*rscale}  $ fixed part of segment K1
Nsf2 f2 K1 VSS VSS nmos_lvt  l=20n nfin={nsf*wb}  $ its switch
Cvs VS VSS {cvs*cscale}  $ smooths the ring's low rail: the resistor sees the ring's mean current; 2.4 pF (800 fF cuts stopped osc at ff -40 C)
* --- ring: 400 slvt fins a device (2L against flicker), latches at 0.4; sources at VDD and VS
Np1  ra1 ra3 VDD VDD pmos_slvt l=40n nfin={nrp}
Nn1  ra1 ra3 VS  VSS nmos_slvt l=40n nfin={nrn}
Np1b rb1 rb3 VDD VDD pmos_slvt l=40n nfin={nrp}
Nn1b rb1 rb3 VS  VSS nmos_slvt l=40n nfin={nrn}
Np2  ra2 ra1 VDD VDD pmos_slvt l=40n nfin={nrp}
Nn2  ra2 ra1 VS  VSS nmos_slvt l=40n nfin={nrn}
Np2b rb2 rb1 VDD VDD pmos_slvt l=40n nfin={nrp}
Nn2b rb2 rb1 VS  VSS nmos_slvt l=40n nfin={nrn}
Np3  ra3 ra2 VDD VDD pmos_slvt l=40n nfin={nrp}
Nn3  ra3 ra2 VS  VSS nmos_slvt l=40n nfin={nrn}
Np3b rb3 rb2 VDD VDD pmos_slvt l=40n nfin={nrp}
Nn3b rb3 rb2 VS  VSS nmos_slvt l=40n nfin={nrn}
Nlp1  ra1 rb1 VDD VDD pmos_slvt l=40n nfin={nrp*lat}
Nlp1b rb1 ra1 VDD VDD pmos_slvt l=40n nfin={nrp*lat}
Nln1  ra1 rb1 VS  VSS nmos_slvt l=40n nfin={nrn*lat}
Nln1b rb1 ra1 VS  VSS nmos_slvt l=40n nfin={nrn*lat}
Nlp2  ra2 rb2 VDD VDD pmos_slvt l=40n nfin={nrp*lat}
Nlp2b rb2 ra2 VDD VDD pmos_slvt l=40n nfin={nrp*lat}
Nln2  ra2 rb2 VS  VSS nmos_slvt l=40n nfin={nrn*lat}
Nln2b rb2 ra2 VS  VSS nmos_slvt l=40n nfin={nrn*lat}
Nlp3  ra3 rb3 VDD VDD pmos_slvt l=40n nfin={nrp*lat}
Nlp3b rb3 ra3 VDD VDD pmos_slvt l=40n nfin={nrp*lat}
Nln3  ra3 rb3 VS  VSS nmos_slvt l=40n nfin={nrn*lat}
Nln3b rb3 ra3 VS  VSS nmos_slvt l=40n nfin={nrn*lat}
* start-up kick from the supply ramp (equal load on both sides in operation; no start-up resistor)
Ckp ra1 VDD {4f*cscale}
Ckn rb1 VSS {4f*cscale}
* fixed load: 70 fF a node sets most of band 31's load
C0a1 ra1 VSS {cfix*cscale}
C0b1 rb1 VSS {cfix*cscale}
C0a2 ra2 VSS {cfix*cscale}
C0b2 rb2 VSS {cfix*cscale}
C0a3 ra3 VSS {cfix*cscale}
C0b3 rb3 VSS {cfix*cscale}
* bands: cu = 25 fF binary caps to plates switched to VDD (bit low = load in), 66 fins a cu (the switch's
* R C as the first cut's 58 fins at 22 fF); B4 split over stages 1 and 2
Nsw4a1 x4a1 B4 VDD VDD pmos_lvt l=20n nfin={4*nsw}
Nsw4b1 x4b1 B4 VDD VDD pmos_lvt l=20n nfin={4*nsw}
C4a1 ra1 x4a1 {8*cu*cscale}
C4b1 rb1 x4b1 {8*cu*cscale}
Nsw4a2 x4a2 B4 VDD VDD pmos_lvt l=20n nfin={4*nsw}
Nsw4b2 x4b2 B4 VDD VDD pmos_lvt l=20n nfin={4*nsw}
C4a2 ra2 x4a2 {8*cu*cscale}
C4b2 rb2 x4b2 {8*cu*cscale}
Nsw3a x3a B3 VDD VDD pmos_lvt l=20n nfin={4*nsw}
Nsw3b x3b B3 VDD VDD pmos_lvt l=20n nfin={4*nsw}
C3a ra3 x3a {8*cu*cscale}
C3b rb3 x3b {8*cu*cscale}
Nsw2a x2a B2 VDD VDD pmos_lvt l=20n nfin={2*nsw}
Nsw2b x2b B2 VDD VDD pmos_lvt l=20n nfin={2*nsw}
C2a ra2 x2a {4*cu*cscale}
C2b rb2 x2b {4*cu*cscale}
Nsw1a x1a B1 VDD VDD pmos_lvt l=20n nfin={nsw}
Nsw1b x1b B1 VDD VDD pmos_lvt l=20n nfin={nsw}
C1a ra1 x1a {2*cu*cscale}
C1b rb1 x1b {2*cu*cscale}
Nsw0a x0a B0 VDD VDD pmos_lvt l=20n nfin={nsw/2}
Nsw0b x0b B0 VDD VDD pmos_lvt l=20n nfin={nsw/2}
C0a ra3 x0a {cu*cscale}
C0b rb3 x0b {cu*cscale}
* outputs: AC coupling into self-biased inverters restores the VS..VDD swing to the rails
Cca ra3 ia {10f*cscale}
Ccb rb3 ib {10f*cscale}
Rfa ia OUTP {40k*rscale}
Rfb ib OUTN {40k*rscale}
Nop OUTP ia VSS VSS nmos_lvt l=20n nfin=6
Npp OUTP ia VDD VDD pmos_lvt l=20n nfin=6
Non OUTN ib VSS VSS nmos_lvt l=20n nfin=6
Npn OUTN ib VDD VDD pmos_lvt l=20n nfin=6
* wire loads
Cw_VS VS VSS {cwire}
Cw_d0 d0 VSS {cwire}
Cw_d1 d1 VSS {cwire}
Cw_d2 d2 VSS {cwire}
Cw_f1 f1 VSS {cwire}
Cw_f2 f2 VSS {cwire}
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
