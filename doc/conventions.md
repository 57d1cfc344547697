# ALPCAP circuit conventions

What every block file in spice/ and every bench in benches/ keeps to, so that the blocks plug into one
another and into the top, spice/alpcap.sp.

## Netlists
- One block a file: spice/NAME.sp holds `.subckt NAME` with the ports of the plan of record
  (architecture, section "Blocks"), in that order, and any small private subcircuits it needs, named
  `NAME_something` so that no two files define the same name.
- Devices are ASAP7 BSIM-CMG instances through OSDI: names start with N, terminals d g s b, models
  nmos_lvt, nmos_rvt, nmos_slvt, pmos_lvt, pmos_rvt, pmos_slvt; size by `l=` (20n minimum; 2L = 40n)
  and `nfin=`. No `w=`.
- Kit standard cells may be instantiated by name (for example `BUFx2_ASAP7_75t_R VSS VDD A Y`); their
  netlists come from the kit at simulation time and are never copied here.
- Every local net of a block (every internal node and every output) carries `Cw_<net> <net> VSS {cwire}`.
- Every resistor is written `{value*rscale}` and every drawn capacitor `{value*cscale}`.
- Beside each device, a short comment gives the reason for its size (a swept figure, a ratio, a budget).
- Supplies are VDD and VSS; logic levels are 0 and VDD. VMID is VDD/2.

## Signal senses
- UP (high) makes pump 1 source current into VC; DN (high) makes it sink from VC. UPB and DNB are their
  complements, aligned to them.
- UP3, DN3 are pump 3's pair, time-aligned with UP and DN: on UP3 pump 3 draws current out of VZ, on DN3
  it pushes current into VZ. With EN3 low, the PFD holds UP3 and DN3 low (UP3B, DN3B high) and pump 3
  is off.
- FUP (FDN) high forces UP (DN) on for as long as it is high, for calibration; both low in operation.
- ACQ high: acquisition mode (pump 1's large leg and pump 2 on). PRE high: the filter's switches tie VC
  and VZ to VMID.
- Band code B4..B0: 0 is the lowest band (all loads in), 31 the highest.
- Divider modulus: M4..M0 is the modulus in binary, 7 to 24. DIVOUT gives one rising edge per division.
- WIN_N (WIN_W) high: the net pulse (UP xor DN) of the last reference cycle lay inside the narrow (wide)
  window. EARLY high: in that cycle UP was the wider pulse (REF's edge came before DIV's). W1 W0 = 00
  selects the integer class, W1 W0 = 01 the fractional class (W1 is reserved: tie it low); the results are latched on REF's falling edge, half a period after the
  pulses, and hold until the next falling edge, so the logic reads them on REF's rising edge.
- IREF: the SoC's reference current, 10 uA flowing into the pin; benches feed it from a source through
  1 Mohm.

## Benches
- A bench is a [[bench]] of signoff/alpcap.toml: a plain ngspice deck (a title line, no model
  includes, no .temp, figures printed as `name = number` by meas, print or echo), or a command bench
  whose script writes its own decks around $SIGNOFF_HEADER and $SIGNOFF_NETLIST. signoff supplies the
  models, temperature, the corner's vdd, rscale, cscale and cwire, and the cells (kit cells too).
- One bench at one corner while designing: `make sim-BENCH-CORNER`, which is
  `signoff sim signoff/alpcap.toml BENCH --corner CORNER` (`--at temp=-40` for a temperature end,
  `--at cwire=0.3e-15` for doubled wires). There is no other deck runner. One run folder a run
  (signoff gives each run its own); one thread a run.
- Clocks and data enter through a real source impedance with real edges; each block is loaded by its
  next stage.
