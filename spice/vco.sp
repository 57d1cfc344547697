* vco: three-stage differential ring tuned through a voltage-controlled resistor (review G1), the
* loop's oscillator (ALPCAP, third cut). It is the candidate benches/sizing/vco_vcr.sp as it stood at
* commit 73deeb6 (subcircuit vco_vcr there, renamed vco here; same ports, pin order, devices and
* sizes). The mirror-fed, current-starved ring it replaces is in git history (spice/vco.sp at
* 3bf2948). The ring's own figures are those of its benches, schematic, commit f534401 (the same
* circuit), 2026-12-21: osc_vcr (signoff sim signoff/alpcap.toml osc_vcr --corner tt,ss,ff --at
* temp=-40,25,125) and vco_noise_vcr at its 4 GHz points; tables in doc/vco-vcr.md. Open there:
* ff -40 C stops in the top coarse codes (doc/failures/vco-vcr-ff-top-bands.md) and KVCO over the
* 4 GHz band's quarters (doc/failures/vco-vcr-kvco-cold.md). VC's gate load (Ntv0..Ntv2, up to 900
* slvt fins at 80 nm) is counted in the loop filter's Cp (spice/lf.sp).
*
* Ports: VC    tuning, drives gates only (no DC path into the filter); KVCO is POSITIVE (VC up raises
*              f: the pumps' UP and DN keep their sense)
*        B0..B4 band code: 0 = lowest band (all loads in), 31 = highest
*        K0 K1 coarse code: 0 = base segment alone, 3 = all three segments of the resistor
*        OUTP OUTN rail-to-rail outputs in antiphase (divider and buffer), VDD VSS
*
* How it works:
* - The ring (three inverters a side, cross-coupled latches, as the previous ring) runs from VDD down to
*   VS, its low rail; everything that returns its current to VSS is the resistor below. f rises with
*   the conductance VS..VSS: the ring's current is the one that flows through the resistor, with no
*   mirror or current gain between VC and the ring (G1). The ring's swing is VS..VDD (VS 0.25..0.4 V
*   in operation); the outputs' AC coupling restores it to the rails.
* - Each segment of the resistor is a VC-gated device Ntv (slvt, the lowest threshold, so that it
*   conducts across VC = 0.2..VDD - 0.2 V) over its source degeneration Ntd, in parallel with a fixed
*   device Ntf. Ntd (gate at VDD or K) compresses Ntv's conductance as VC rises (Ntv's source lifts),
*   against the onset at its threshold at the bottom of VC; with Ntd above Ntv instead (no
*   degeneration) KVCO spread 42 % over a band at ss 125 C, with it below 2..6 % (osc, halves).
*   Ntf sets f at the bottom of VC, hence each band's span (>= 24 %) and the code's lower end.
* - Coarse code: segments 1 (always), 1 (K0), 2.5 (K1), so 1, 2, 3.5, 4.5 units for codes 0..3: f
*   steps of about 1.45, 1.25, 1.15 at the bottom of VC, which keeps the osc bench's ss dwells in
*   reach; Ntd and Ntf of a segment are its switches (gate at K: triode when on), and Ntp holds an off
*   segment's inner node at VDD (Ntv then off both ways: no floating node).
* - Bands, fixed loads, start-up kick and outputs: as the previous ring (no start-up resistor, F13).
.subckt vco VC B0 B1 B2 B3 B4 K0 K1 OUTP OUTN VDD VSS
+ nv=200 nd=80 nf=36 w0=1 wa=1 wb=2.5 nrp=400 nrn=400 lat=0.4 cfix=70f cu=22f nsw=58 cvs=800f
* (parameters: fins a unit segment nv, nd, nf; segment weights w0, wa, wb; ring and band sizes as the previous ring)
* --- the voltage-controlled resistor from VS (the ring's low rail) to VSS: three segments
* base segment (always on)
Ntv0 VS VC  d0  VSS nmos_slvt l=80n nfin={nv*w0}  $ VC's conductance; slvt conducts from VC = 0.2 V (vgs_nslvt_l40_i1ua 0.20..0.22 V); 80 nm (4L) and 200 fins: its flicker under the fixed part's
Ntd0 d0 VDD VSS VSS nmos_lvt  l=80n nfin={nd*w0}  $ degeneration (gate at VDD, triode: ron_nlvt_l40 7.25 kohm a fin at tt, more at 80 nm): lifts Ntv's source as VC rises, flattening KVCO at the top
Ntf0 VS VDD VSS VSS nmos_lvt  l=80n nfin={nf*w0}  $ fixed part: sets f at VC = 0.2 V and the span; 80 nm (4L): the fixed part's 1/f noise led the path's (vco_noise_vcr, device lines)
* K0 segment
Ntv1 VS VC  d1  VSS nmos_slvt l=80n nfin={nv*wa}  $ segment K0: one more unit (code step about 1.45 at the bottom of VC)
Ntd1 d1 K0 VSS VSS nmos_lvt  l=80n nfin={nd*wa}  $ degeneration and switch of segment K0 (triode when K0 is high)
Ntf1 VS K0  VSS VSS nmos_lvt  l=80n nfin={nf*wa}  $ fixed part of segment K0, switched by its own gate
Ntp1 d1 K0  VDD VDD pmos_lvt  l=20n nfin=2  $ holds d1 at VDD while K0 is low: Ntv1 off both ways, no floating node
* K1 segment
Ntv2 VS VC  d2  VSS nmos_slvt l=80n nfin={nv*wb}  $ segment K1: 2.5 units (codes 2, 3: 3.5, 4.5 units; f steps 1.25, 1.15 as the ring's own resistance takes over)
Ntd2 d2 K1 VSS VSS nmos_lvt  l=80n nfin={nd*wb}  $ degeneration and switch of segment K1
Ntf2 VS K1  VSS VSS nmos_lvt  l=80n nfin={nf*wb}  $ fixed part of segment K1
Ntp2 d2 K1  VDD VDD pmos_lvt  l=20n nfin=2  $ holds d2 at VDD while K1 is low
Cvs VS VSS {cvs*cscale}  $ smooths the ring's low rail: the resistor sees the ring's mean current
* --- ring: as the previous ring (400 slvt fins, 2L against flicker, latches at 0.4); sources at VDD and VS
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
* fixed load: 70 fF a node sets most of band 31's load (as the previous ring)
C0a1 ra1 VSS {cfix*cscale}
C0b1 rb1 VSS {cfix*cscale}
C0a2 ra2 VSS {cfix*cscale}
C0b2 rb2 VSS {cfix*cscale}
C0a3 ra3 VSS {cfix*cscale}
C0b3 rb3 VSS {cfix*cscale}
* bands: cu = 22 fF binary caps to plates switched to VDD (bit low = load in), 58 fins a cu (as the previous ring)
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
* outputs: AC coupling into self-biased inverters restores the VS..VDD swing to the rails (as the previous ring)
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
