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

RESULTS_TABLE

## CI time table (review R8)

CI_TIME_TABLE

## Blocks

| block | file | devices | first-cut state |
|---|---|---|---|
| pfd | spice/pfd.sp | PFD_N | reference and divider buffers, two flip-flops with a NOR reset, gated latch buffers for pumps 1/2 and pump 3; FUP, FDN, EN3 (benches/pfd_tt.sp) |
| cp1 | spice/cp1.sp | 18 | cascoded steering legs, small leg 20 uA, large leg 70 uA in acquisition, off by removing its bias |
| cp2 | spice/cp2.sp | 12 | 27 uA into Cz in acquisition only, off by removing its bias |
| cp3 | spice/cp3.sp | 34 | 18 uA against Cz; two replicas of pump 1's legs held at VZ by small amplifiers (R1); EN3 |
| lf | spice/lf.sp | 4 | Rz 4.3 kohm, Cz 13.2 pF, Cp 0.345 pF (x rscale, cscale), stacked preset switches to VMID |
| vco | spice/vco.sp | 43 | 3-stage pseudo-differential ring, VCR tuning in its supply paths, 5-bit switched loads; 2.07 to 5.73 GHz at tt |
| div | spice/div.sp | 184 | 2/3-cell chain with range extension, static flip-flops, 7..24, modulus taken in the same output cycle |
| bias | spice/bias.sp | 45 | IREF mirrors, cascode biases, VMID +- 50 mV; Ip DAC not built, pump-3 trims with their top three bits only |
| buf | spice/buf.sp | 8 | inverter chain into the 20 fF spine, balanced dummy on OUTN |
| wdet | spice/wdet.sp | WDET_N | delay-line windows (integer class, about 21 and 106 ps at tt), EARLY by a mutex, results latched on REF's fall (benches/wdet_tt.sp) |

## Layout of the repository

- spice/: one block a file, and the top; spice/behav/: the behavioural stand-ins used to close the
  loop first (not the IP)
- benches/: plain ngspice decks (lock_tt.sp with loop_tt.inc, logic_cosim.inc and lock_codes.inc;
  block benches; sizing sweeps in benches/sizing/)
- rtl/: lock detector, MASH 1-1-1, the d_cosim top; tests/rtl/: their Icarus benches
- signoff/: configuration, locked limits, pending list
- tools/: spicerun (runs a deck by hand as signoff would), loopdeck.sh (loop deck with stand-ins),
  kitcells.sh, plots, setup
- docs/: conventions, review table (R1..R9), design failures (docs/failures/); doc/: cases of the
  second review of the plan
- plots/: tuning curves and lock transient (small PNGs, each made by a tool named in its caption)
