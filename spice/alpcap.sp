* ALPCAP top: the ten analog blocks of the loop, wired as in the plan of record (architecture,
* section "Block diagram"). Included by decks; not a listed cell. The logic (lock detector,
* MASH, later the sequencer and calibration) sits outside in the deck, as d_cosim, and reaches
* these ports through kit buffer cells; the codes it does not drive in a run are tied there.
*
* Ports:
*  REF        250 MHz reference, from the SoC through its source impedance
*  IREF       the SoC's 10 uA reference current (into the pin)
*  EN PREC PREZ FUP FDN EN3 ACQ W0 W1    controls (sequencer and lock detector); PREC (PREZ) high
*             ties VC (VZ) to VMID, each on its own (second review C3)
*  B0..B4 K0 K1  band and coarse code of the oscillator;  P0..P4 Ip code;  TS0..TS7 TZ0..TZ7 pump-3 source and sink trims;
*  F0..F8     fine trim into VZ (offset binary, 256 = no current)
*  M0..M4     divider modulus (from the MASH)
*  CLKOUT     the output, on the 20 fF clock spine (the deck puts the spine's load on it)
*  DIVOUT WIN_N WIN_W EARLY   to the logic;  VC VZ   filter nodes, brought out for probing
.subckt alpcap REF IREF EN PREC PREZ FUP FDN EN3 ACQ W0 W1
+ B0 B1 B2 B3 B4 K0 K1 P0 P1 P2 P3 P4
+ TS0 TS1 TS2 TS3 TS4 TS5 TS6 TS7 TZ0 TZ1 TZ2 TZ3 TZ4 TZ5 TZ6 TZ7
+ F0 F1 F2 F3 F4 F5 F6 F7 F8
+ M0 M1 M2 M3 M4 CLKOUT DIVOUT WIN_N WIN_W EARLY VC VZ VDD VSS
xpfd  REF DIVOUT FUP FDN EN3 UP UPB DN DNB UP3 UP3B DN3 DN3B VDD VSS pfd
xcp1  UP UPB DN DNB ACQ VBP VBN VBPC VBNC VC VDD VSS cp1
xcp2  UP UPB DN DNB ACQ VBP2 VBN2 VZ DZ VDD VSS cp2
xcp3  UP3 UP3B DN3 DN3B EN3 VBP3 VBN3 VBPC VBNC VZ DZ VDD VSS cp3
xlf   VC VZ PREC PREZ VMID VSS lf
xvco  VC B0 B1 B2 B3 B4 K0 K1 OUTP OUTN VDD VSS vco
xbuf  OUTP OUTN CLKOUT VDD VSS buf
xdiv  OUTP OUTN M0 M1 M2 M3 M4 DIVOUT VDD VSS div
xbias IREF EN P0 P1 P2 P3 P4 TS0 TS1 TS2 TS3 TS4 TS5 TS6 TS7 TZ0 TZ1 TZ2 TZ3 TZ4 TZ5 TZ6 TZ7
+ F0 F1 F2 F3 F4 F5 F6 F7 F8
+ VBP VBN VBPC VBNC VBP2 VBN2 VBP3 VBN3 VMID VMIDP VMIDN VZ VDD VSS bias
xwdet UP DN REF W0 W1 WIN_N WIN_W EARLY VDD VSS wdet
* Every net between blocks carries its {cwire} from the block that drives it (each block loads
* its own outputs), so the top adds none.
.ends alpcap
