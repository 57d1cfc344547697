# ALPCAP

ALPCAP is a fractional-N clock generator IP for the core clock of a many-core accelerator: 250 MHz
in, 2.5 to 5.0 GHz out, on ASAP7 predictive FinFET models at 0.7 V ±5 % and -40 to 125 °C. It relocks
quickly when the power manager moves the core frequency. Its technique is capacitance scaling with
three charge pumps: pump 1 drives the filter's VC node, pump 2 adds charge into Cz only while
acquiring, and pump 3 always draws from Cz against pump 1, so Cz's effective capacitance is below its
drawn value while acquiring and about ten times it in lock (after "A Fast-Locking Fractional-N PLL
with Multiple Charge Pumps and Capacitance Scaling Scheme", Journal of the Institute of Electronics
Engineers of Korea, SD, 2006).

This is a pre-layout design. Every analog block is a hand-written SPICE subcircuit on the kit's
BSIM-CMG devices (spice/), the logic is synthesisable SystemVerilog (rtl/), and the benches are plain
ngspice decks (benches/).

## Block diagram

```
            +----------------------- pfd ------------------------+
 REF ->[refbuf]->| DFF  UP,UPB,DN,DNB (pumps 1,2) | latch buffers   |----> wdet -> WIN_N, WIN_W, EARLY
 DIV ----------->| DFF  UP3,UP3B,DN3,DN3B (pump 3, aligned)        |       (latched on REF's fall)
                 +----------------------------------------------------+
   cp1: small leg Ip always, large leg 3.5 Ip if ACQ  ---> VC ---+--- Cp --- VSS
   cp2: 1.35 Ip into Cz if ACQ  ---------------------------> VZ  |
   cp3: 0.9 Ip out of VZ on UP, into VZ on DN, if EN3 ----> VZ  Rz (VC..VZ), Cz (VZ..VSS)
   lf : Rz, Cz, Cp, preset switches VC,VZ -> VMID (PRE)
   VC -> vco (3-stage pseudo-differential ring, VCR tuning, 5-bit switched-load bands)
           -> buf -> CLKOUT (20 fF spine)
           -> div (2/3-cell chain with range extension, 7..24) -> DIV
   bias: IREF 10 uA -> pump legs, pump-3 replica bias, VMID, VMID +- 50 mV
   logic (REF and DIV clocks): lockdet (ACQ, LOCK), mash111 (M4..M0); later seq, bandsearch, trim, regs
```

The top, spice/alpcap.sp, wires the ten blocks; benches include it. In a transistor run the logic is
compiled by Icarus and joins the deck through ngspice's d_cosim; each of its outputs reaches the
analog nets through a kit buffer cell.

## Set-up and the two commands

On a fresh machine of this project's kind (the EDA tools, the ASAP7 kit and `signoff` come with it),
each command installs what it is missing (Debian packages included) and builds what it needs:

    make loop     # the main job: the whole transistor loop at the typical corner (signoff sim lock_tt)
    make test     # the tests: the logic's Icarus benches, `signoff run signoff/alpcap.toml`, the pending list

CI runs `.ci/run`, which calls `make test`.

## Sign-off

The project needs `signoff`, the sign-off tool installed on this machine; its configuration is
signoff/alpcap.toml, which includes the locked signoff/alpcap.limits.toml (the specification's
corners and rows, copied unchanged). The last line of `signoff run` is the verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in
signoff/pending, the list of what is not met or not built yet, which `make test` prints.

## Results

Figures and the runs that made them. "transistors" means the schematic netlists of spice/ simulated in
ngspice (there is no layout: ASAP7 has no analog layout here), at the corner named.

Rows of the specification (signoff/alpcap.limits.toml); every other row is in signoff/pending with its
reason.

| row | limit | figure | source | run |
|---|---|---|---|---|
| lock_tt_flag: whole loop reaches and holds lock | 1 | 1 (met) | transistors, tt | `signoff run signoff/alpcap.toml` in a clean clone's .ci/run, bench lock_tt (benches/lock_tt.sp), 2026-12-20 |
| lock_tt_ppm: frequency error, last 24 reference cycles | <= 100 ppm | 17.7 ppm (met) | transistors, tt | same run |
| the time ACQ went off / LOCK rose | (printed) | 263.5 ns / 327.5 ns, held to the end (400 ns) | transistors, tt | same run |
| phase error at the first comparison | >= 200 ps (issue) | 637 ps | transistors, tt | same run |

The whole transistor loop acquires, the capacitance scaling switches (ACQ off after 48 cycles in the
20 ps window) and the loop holds the window in lock mode, LOCK rising 16 cycles later. It does so with
the pump-3 sink trim preset at 0x40 (12 uA), which stands in for the fine trim not built yet: at the
mid-code the pumps' switching leaves a net 61 nA drawn from the filter at zero phase error, 110 ps of
static error in lock, and the first run (attempt 1) never raised LOCK (doc/failures/
loop-lock-mode-vz-drift.md). The price of the preset: for UP errors Cz is scaled about 2.5 times in
lock, not 10 (DN errors keep 10 times) until the pumps' switching charge is mended or the plan's finer
trims exist.

Block figures (not rows yet; each from its own bench at tt, run by hand with tools/spicerun):

| figure | value | source | bench |
|---|---|---|---|
| oscillator range, band 0 at VC = 0.15 V to band 31 at 0.55 V | 2.07 to 5.73 GHz | transistors, tt | benches/osc_tt.sp |
| least band span / least overlap of adjacent bands | 32.0 % / 32.9 % | transistors, tt | benches/osc_tt.sp |
| band nearest 4 GHz at VMID; KVCO there | 25 (4.049 GHz); 4.6 GHz/V | transistors, tt | benches/osc_tt.sp |
| oscillator / buffer power near 4 GHz | 0.22 / 0.06 mW | transistors, tt | benches/osc_tt.sp |
| divider ratios 7, 16, 24 at 4 GHz; 24 and 7 at 6 GHz; 16 -> 17 -> 15 | exact | transistors, tt | benches/div_tt.sp |
| divider power at 4 GHz, N = 16; CKP to DIVOUT | 0.0096 mW; 38.4 ps | transistors, tt | benches/div_tt.sp |
| PFD reset width t_rst; UP to UP3 skew | 24.7 ps; under 0.001 ps | transistors, tt | benches/pfd_tt.sp |
| net pulse at +-5 ps offset (no dead zone) | +7.5 / -8.6 ps | transistors, tt | benches/pfd_tt.sp |
| window detector narrow / wide window | 19.5 / 103.8 ps | transistors, tt | benches/wdet_tt.sp |
| Iup1 - Idn3, Idn1 - Iup3 over VC 0.15..0.55 V (R1) | 2.04..2.21, 2.16..2.24 uA | transistors, tt | benches/pump_tt.sp |
| off leakage into VC and VZ | 0.09 nA | transistors, tt | benches/pump_tt.sp |
| pumps' net current into the filter at zero phase error, lock mode (acquisition) | -61 nA (-340 nA) at sink trim 0x80; -21 nA (-298 nA) at 0x40 | transistors, tt | benches/charge_tt.sp |
| bias power | 0.099 mW | transistors, tt | benches/pump_tt.sp |
| logic: lock detector and MASH benches | 78 passed, 0 failed | Icarus | tests/rtl/run.sh |

The loop was closed first on behavioural stand-ins (spice/behav/) and the blocks were then swapped in
for their transistors (tools/loopdeck.sh), each step run at tt for 400 to 500 ns:

| step | transistor blocks (the rest behavioural) | ACQ off | LOCK | freq. error | wall time |
|---|---|---|---|---|---|
| 0 | none (logic through d_cosim) | 281.3 ns | 313.3 ns | 0 ppm | 229 s |
| 1 | vco, buf | 205.3 ns | 237.3 ns | 27 ppm | 576 s |
| 2 | vco, buf, div | 289.3 ns | 321.3 ns | 7 ppm | 1667 s |
| 9 | all ten (lock_tt), sink trim at mid-code (attempt 1) | 259.5 ns | none | 172 ppm | 2279 s in CI |
| 9 | all ten (lock_tt), sink trim preset 0x40 | 263.5 ns | 327.5 ns | 17.7 ppm | about 40 min in CI |

Steps 0 to 2 ran 500 ns from an operating point with REF's first edge at 1.2 ns and the logic's
inputs read between two thresholds, a hookup later found to clock the logic twice on some REF edges
(doc/failures/cosim-double-edge.md); their LOCK times (32 ns after ACQ off instead of 64) show it.
They were not rerun with the mended hookup. Steps with the pumps, bias and filter but a behavioural
PFD and window detector, and with only the window detector behavioural, were started with the mended
hookup and had not ended when this was written.

Not run yet: any corner but tt for the loop and the blocks (the pump bench had one ss run), mismatch,
noise, the model. Noise figures are not given at all: ngspice's devices are silent in transient, and no
jitter estimate exists yet.

![lock transient](plots/lock_tt.png)

![tuning curves](plots/tuning_tt.png)


## CI time table (review R8)

Measured on this machine (8 cores; one ngspice thread a run). The whole transistor deck
(benches/lock_tt.sp: the ten blocks, 496 BSIM-CMG devices, and 30 more in the logic's eight kit cells) ran
400 ns of simulated time in 2279 to 2386 s: **5.7 to 6.0 wall seconds per simulated ns** (the
`signoff run` of clean clones' .ci/run, 2026-12-20, one alone and three side by side).

| step of `make test` | minutes in CI |
|---|---|
| set-up and build (tools/setup.sh, Icarus images, kit cells) | under 0.5 |
| tests/rtl/run.sh (Icarus benches) | under 0.5 |
| tests/cosim/run.sh (the logic's reset through d_cosim, 300 ns) | 1.2 |
| signoff run signoff/alpcap.toml: lock_tt, the only bench so far | 38 to 40 |
| whole of .ci/run | about 41 |

This is over the 30-minute aim of the plan (review R8) and well inside CI's 120 minutes. Longer runs
(the oscillator's tuning sweep, about 20 minutes; the block benches) are run by hand or by make
targets, not in CI.

## Blocks

| block | file | devices | first-cut state |
|---|---|---|---|
| pfd | spice/pfd.sp | 72 | matched REF and DIV buffers, two flip-flops with a NOR reset and keepers, one gate and a complementary pair for each output pair (pumps 1/2 and pump 3); FUP, FDN, EN3 |
| cp1 | spice/cp1.sp | 18 | cascoded steering legs, small leg 20 uA, large leg 70 uA in acquisition, off by removing its bias |
| cp2 | spice/cp2.sp | 12 | 27 uA into Cz in acquisition only, off by removing its bias |
| cp3 | spice/cp3.sp | 34 | 18 uA against Cz; two replicas of pump 1's legs held at VZ by small amplifiers (R1); EN3 |
| lf | spice/lf.sp | 4 | Rz 4.3 kohm, Cz 13.2 pF, Cp 0.345 pF (x rscale, cscale), stacked preset switches to VMID |
| vco | spice/vco.sp | 43 | 3-stage pseudo-differential ring, VCR tuning in its supply paths, 5-bit switched loads; 2.07 to 5.73 GHz at tt |
| div | spice/div.sp | 184 | 2/3-cell chain with range extension, static flip-flops, 7..24, modulus taken in the same output cycle |
| bias | spice/bias.sp | 45 | IREF mirrors, cascode biases, VMID +- 50 mV; Ip DAC not built, pump-3 trims with their top three bits only |
| buf | spice/buf.sp | 8 | inverter chain into the 20 fF spine, balanced dummy on OUTN |
| wdet | spice/wdet.sp | 76 | UP or DN against a three-stage delay line (integer class only: about 20 and 104 ps at tt), EARLY by a mutex, results latched on REF's fall |

## Layout of the repository

- spice/: one block a file, and the top; spice/behav/: the behavioural stand-ins used to close the
  loop first (not the IP)
- benches/: plain ngspice decks (lock_tt.sp with loop_tt.inc, logic_cosim.inc and lock_codes.inc;
  block benches; sizing sweeps in benches/sizing/)
- rtl/: lock detector, MASH 1-1-1, the d_cosim top; tests/rtl/: their Icarus benches
- signoff/: configuration, locked limits, pending list
- tools/: spicerun (runs a deck by hand as signoff would), loopdeck.sh (loop deck with stand-ins),
  kitcells.sh, plots, setup
- doc/: conventions, review table (R1..R9), design failures (doc/failures/); doc/: cases of the
  second review of the plan
- plots/: tuning curves and lock transient (small PNGs, each made by a tool named in its caption)
