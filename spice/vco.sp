* vco: three-stage pseudo-differential ring, tuned through voltage-controlled resistors in its
* supply paths, with 5-bit binary-weighted switched loads for the bands.
*
* Ports: VC (tuning, high impedance: it drives gates only; VC up raises the frequency),
*        B0..B4 band code (0 = lowest band, all loads in; 31 = highest), OUTP OUTN (rail-to-rail
*        CMOS outputs for the divider and the buffer), VDD VSS.
*
* Ring: each side (ra*, rb*) is a 3-inverter ring; the inverter pulls down to VG, a virtual
* ground. A cross-coupled inverter pair (latch) in every stage holds the two sides in antiphase;
* its PMOS pair pulls up from VL.
* Tuning: VG goes to VSS through Nfix (always on) in parallel with Nvc (gate VC): raising VC lowers
* VG and speeds the ring. VL comes from VDD through Nhdr (PMOS, gate VC): raising VC weakens the
* latches, which also speeds the ring. The two act at opposite ends of VC (Nvc mostly above 0.3 V,
* Nhdr mostly below). Measured (osc_tt): still flat from 0.15 to 0.25 V and
* steepest from 0.35 to 0.45 V; a first cut. (The sizing sweeps quoted
* below ran on a parametrised copy of this ring at a quarter of these fins and caps.)
* Cvg and Cvl hold VG and VL near their averages over a cycle (RC about 0.2 ns by estimate, far
* above the loop; 1.2 pF made VG settle too slowly for a 3 ns bench point).
* Bands: a cap from a ring node to a floating plate x*, tied to VDD through a PMOS switch whose gate
* is the band bit: bit low = switch on = load in. Weights 16:8:4:2:1 of cu; B4 is split over stages
* 1 and 2 so that the three stages carry 10, 12 and 9 units at code 0 (stage 3 also drives the
* output inverters).
* Start-up: a perfectly symmetric ring sits at its DC point in a transient from the operating
* point; Rkick pulls one node up (a few uA) so that the DC point is not symmetric and the ring
* leaves it by itself (tested in benches/osc_tt.sp, printed as t_start_ns).
* Output: OUTP/OUTN are inverters on the last stage from the full rails, so they swing rail to
* rail although the ring itself swings from VG to VDD.
* All sizes are x4 of the first sweep's unit ring (more current, lower phase noise, same count).
* Devices: 12 ring, 12 latch, 3 tuning, 12 band switches, 4 output = 43 (BSIM-CMG).
.subckt vco VC B0 B1 B2 B3 B4 OUTP OUTN VDD VSS
* --- ring: 2L for flicker; 16 fins: 0.22 mW at 4 GHz in osc_tt (speed set by the loads, not the fins)
Np1  ra1 ra3 VDD VDD pmos_lvt l=40n nfin=16
Nn1  ra1 ra3 VG  VSS nmos_lvt l=40n nfin=16
Np1b rb1 rb3 VDD VDD pmos_lvt l=40n nfin=16
Nn1b rb1 rb3 VG  VSS nmos_lvt l=40n nfin=16
Np2  ra2 ra1 VDD VDD pmos_lvt l=40n nfin=16
Nn2  ra2 ra1 VG  VSS nmos_lvt l=40n nfin=16
Np2b rb2 rb1 VDD VDD pmos_lvt l=40n nfin=16
Nn2b rb2 rb1 VG  VSS nmos_lvt l=40n nfin=16
Np3  ra3 ra2 VDD VDD pmos_lvt l=40n nfin=16
Nn3  ra3 ra2 VG  VSS nmos_lvt l=40n nfin=16
Np3b rb3 rb2 VDD VDD pmos_lvt l=40n nfin=16
Nn3b rb3 rb2 VG  VSS nmos_lvt l=40n nfin=16
* --- latches: half the ring inverter (latch/main = 0.5) holds antiphase without stopping the ring
Nlp1  ra1 rb1 VL VDD pmos_lvt l=40n nfin=8
Nlp1b rb1 ra1 VL VDD pmos_lvt l=40n nfin=8
Nln1  ra1 rb1 VG VSS nmos_lvt l=40n nfin=8
Nln1b rb1 ra1 VG VSS nmos_lvt l=40n nfin=8
Nlp2  ra2 rb2 VL VDD pmos_lvt l=40n nfin=8
Nlp2b rb2 ra2 VL VDD pmos_lvt l=40n nfin=8
Nln2  ra2 rb2 VG VSS nmos_lvt l=40n nfin=8
Nln2b rb2 ra2 VG VSS nmos_lvt l=40n nfin=8
Nlp3  ra3 rb3 VL VDD pmos_lvt l=40n nfin=8
Nlp3b rb3 ra3 VL VDD pmos_lvt l=40n nfin=8
Nln3  ra3 rb3 VG VSS nmos_lvt l=40n nfin=8
Nln3b rb3 ra3 VG VSS nmos_lvt l=40n nfin=8
* --- tuning (VCRs): Nfix:Nvc = 12:28 fins sets a ~33 % band span (unit-scale sweep, band 31:
*     Nfix:Nvc = 4:8 gave 25 %, 3:7 gave 33 %); lvt, not slvt, for Nvc keeps its share small at
*     low VC, so the curve is straighter (slvt put 2/3 of the span below VMID)
Nhdr VL VC  VDD VDD pmos_lvt l=40n nfin=16
Nfix VG VDD VSS VSS nmos_lvt l=40n nfin=12
Nvc  VG VC  VSS VSS nmos_lvt l=40n nfin=28
Cvg VG VSS {400f*cscale}
Cvl VL VDD {200f*cscale}
* --- start-up: ~7 uA of asymmetry at the DC point, 5 uW
Rkick ra1 VDD {50k*rscale}
* --- fixed load: 12 fF a node puts band 31 at 5.73 GHz at VC = 0.55 V in osc_tt (15 % above 5.0)
C0a1 ra1 VSS {12f*cscale}
C0b1 rb1 VSS {12f*cscale}
C0a2 ra2 VSS {12f*cscale}
C0b2 rb2 VSS {12f*cscale}
C0a3 ra3 VSS {12f*cscale}
C0b3 rb3 VSS {12f*cscale}
* --- bands: cu = 1.8 fF puts band 0 at 2.07 GHz at VC = 0.15 V in osc_tt; switch fins in proportion to
*     the cap (about 10 ps of RC a switch, well below a quarter period at 6 GHz)
Nsw4a1 x4a1 B4 VDD VDD pmos_lvt l=20n nfin=32
Nsw4b1 x4b1 B4 VDD VDD pmos_lvt l=20n nfin=32
C4a1 ra1 x4a1 {14.4f*cscale}
C4b1 rb1 x4b1 {14.4f*cscale}
Nsw4a2 x4a2 B4 VDD VDD pmos_lvt l=20n nfin=32
Nsw4b2 x4b2 B4 VDD VDD pmos_lvt l=20n nfin=32
C4a2 ra2 x4a2 {14.4f*cscale}
C4b2 rb2 x4b2 {14.4f*cscale}
Nsw3a x3a B3 VDD VDD pmos_lvt l=20n nfin=32
Nsw3b x3b B3 VDD VDD pmos_lvt l=20n nfin=32
C3a ra3 x3a {14.4f*cscale}
C3b rb3 x3b {14.4f*cscale}
Nsw2a x2a B2 VDD VDD pmos_lvt l=20n nfin=16
Nsw2b x2b B2 VDD VDD pmos_lvt l=20n nfin=16
C2a ra2 x2a {7.2f*cscale}
C2b rb2 x2b {7.2f*cscale}
Nsw1a x1a B1 VDD VDD pmos_lvt l=20n nfin=8
Nsw1b x1b B1 VDD VDD pmos_lvt l=20n nfin=8
C1a ra1 x1a {3.6f*cscale}
C1b rb1 x1b {3.6f*cscale}
Nsw0a x0a B0 VDD VDD pmos_lvt l=20n nfin=4
Nsw0b x0b B0 VDD VDD pmos_lvt l=20n nfin=4
C0a ra3 x0a {1.8f*cscale}
C0b rb3 x0b {1.8f*cscale}
* --- outputs: full-rail inverters; 4 fins drive the divider's input and the buffer (few fF)
Nop OUTP ra3 VSS VSS nmos_lvt l=20n nfin=4
Npp OUTP ra3 VDD VDD pmos_lvt l=20n nfin=4
Non OUTN rb3 VSS VSS nmos_lvt l=20n nfin=4
Npn OUTN rb3 VDD VDD pmos_lvt l=20n nfin=4
* --- wire loads
Cw_ra1 ra1 VSS {cwire}
Cw_rb1 rb1 VSS {cwire}
Cw_ra2 ra2 VSS {cwire}
Cw_rb2 rb2 VSS {cwire}
Cw_ra3 ra3 VSS {cwire}
Cw_rb3 rb3 VSS {cwire}
Cw_VG VG VSS {cwire}
Cw_VL VL VSS {cwire}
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
Cw_OUTP OUTP VSS {cwire}
Cw_OUTN OUTN VSS {cwire}
.ends vco
