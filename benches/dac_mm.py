#!/usr/bin/env python3
"""dac_mm: the bias block's DACs under mismatch (review G5, R5, F7), bench dac_mm of signoff/alpcap.toml.

Runs benches/dac.sp (the DACs over every code, with the pump legs they set) once for each seed 0..8 at
the corner signoff gives ($SIGNOFF_HEADER, $SIGNOFF_NETLIST, $SIGNOFF_DIR). Seed s > 0 draws one
threshold offset (BSIM-CMG's instance parameter delvtrand) for every transistor instance of the deck's
bias block and pump copies, Gaussian with sigma 15 mV (architecture, "Mismatch": one draw an instance
whatever its fins), from Python's random.Random(s) in the netlist's device order, and sets them with
ngspice's alter before the first analysis; seed 0 sets every offset to 0 (the drawn design). The deck
reads two of the offsets back after the alters, and this script checks them against its draws, so an
alter that did not take fails the bench.

Prints, for each seed s (suffix _sS), every figure that benches/dac.sp prints; then over seeds 1..8:
  mm_devices               how many instances got an offset
  all_monotonic            1 when every DAC (Ip, TZ, TS, fine) is monotonic at every seed
  ip_step_max_pct_worst, ip_step_min_pct_worst   the Ip DAC's largest and least step over the seeds
  tz_step_max_pct_ip_worst, ts_step_max_pct_ip_worst   the trims' largest step (% of Ip)
  tz_need_sigma, ts_need_sigma   the spread (sample standard deviation over seeds 1..8) of the code the
                           calibration needs (sink leg at 0.9 Iup1, source leg at 0.9 Idn1), in codes
  tz_need_sigma_pct_ip, ts_need_sigma_pct_ip   the same in % of Ip (codes x the seed-0 step)
  tz_room_3sigma, ts_room_3sigma   the codes left from the seed-0 need to the nearer end stop, over
                           3 sigma: at least 1 when the trim reaches +-3 sigma of the legs' mismatch
  tz_need_min, tz_need_max, ts_need_min, ts_need_max   the needs' extremes over the seeds (-1 or 256:
                           no code reaches the target)
  fine_step_max_na_worst, fine_step_max_ps_worst, fine_code256_na_worst (largest magnitude)
Exits non-zero when a run fails or a figure is missing (a check that can't run fails).
"""
import math
import os
import random
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECK = os.path.join(ROOT, "benches", "dac.sp")
SIGMA = 0.015          # V, one delvtrand draw an instance
SEEDS = range(0, 9)    # 0 = drawn design; 1..8 fixed mismatch seeds
# the deck's instances that carry devices: the bias block and the pump copies it measures through
INSTANCES = {"xb": "bias", "x1u": "cp1", "x1d": "cp1", "x3u": "cp3", "x3d": "cp3"}
FIGS = ["ip_code0_ua", "ip_code16_ua", "ip_code31_ua", "idn1_code16_ua", "ip_step_max_pct",
        "ip_step_min_pct", "ip_monotonic", "tz_code0_ua", "tz_code128_ua", "tz_code255_ua",
        "tz_step_max_pct_ip", "tz_step_min_pct_ip", "tz_monotonic", "tz_need", "ts_code0_ua",
        "ts_code128_ua", "ts_code255_ua", "ts_step_max_pct_ip", "ts_step_min_pct_ip", "ts_monotonic",
        "ts_need", "fine_code0_na", "fine_code256_na", "fine_code511_na", "fine_step_max_na",
        "fine_step_min_na", "fine_monotonic", "fine_step_max_ps"]


def fail(msg):
    print(f"dac_mm: {msg}", file=sys.stderr)
    sys.exit(1)


def env(name):
    v = os.environ.get(name)
    if not v:
        fail(f"${name} is not set (run through signoff sim)")
    return v


def subckts(text):
    """{name: [lines of its body]} for every .subckt in a netlist (continuation lines joined)."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    out, cur = {}, None
    for line in lines:
        w = line.split()
        if not w:
            continue
        key = w[0].lower()
        if key == ".subckt":
            cur = w[1].lower()
            out[cur] = []
        elif key == ".ends":
            cur = None
        elif cur is not None:
            out[cur].append(line.split("$")[0])
    return out


def devices(cells, cell, path):
    """Hierarchical ngspice names (n.PATH.NAME) of every transistor (OSDI N device) in cell."""
    if cell not in cells:
        fail(f"cell {cell} is not in the netlist")
    out = []
    for line in cells[cell]:
        w = line.split()
        if not w or w[0].startswith("*"):
            continue
        name = w[0].lower()
        if name.startswith("n"):
            out.append(f"n.{path}.{name}")
        elif name.startswith("x"):
            sub = [t for t in w[1:] if "=" not in t][-1].lower()
            out += devices(cells, sub, f"{path}.{name}")
    return out


def deck_body():
    """benches/dac.sp without its title, its own includes and .end; the seed's lines go after .control."""
    with open(DECK) as fh:
        text = fh.read().splitlines()
    body = [l for l in text[1:] if not re.match(r"(?i)^\s*\.include\s", l) and l.strip().lower() != ".end"]
    if sum(1 for l in body if l.strip().lower() == ".control") != 1:
        fail("benches/dac.sp must have one .control section")
    return body


def run_seed(seed, devs, body, rundir, header, netlist):
    rng = random.Random(seed)
    dv = [0.0 if seed == 0 else rng.gauss(0.0, SIGMA) for _ in devs]
    alters = [f"alter @{d}[delvtrand] = {v:.9f}" for d, v in zip(devs, dv)]
    # read back the first and the last offset after the alters
    probe = [f"let mm_first = @{devs[0]}[delvtrand]", f"let mm_last = @{devs[-1]}[delvtrand]",
             'echo "mm_first = $&mm_first"', 'echo "mm_last = $&mm_last"']
    out = []
    for l in body:
        out.append(l)
        if l.strip().lower() == ".control":
            out += alters + probe
    name = f"dac_s{seed}"
    deck = os.path.join(rundir, name + ".sp")
    with open(deck, "w") as f:
        f.write(f"{name}: benches/dac.sp with mismatch seed {seed} (generated by benches/dac_mm.py)\n")
        f.write(f".include {header}\n.include {netlist}\n")
        f.write("\n".join(out) + "\n.end\n")
    log = os.path.join(rundir, name + ".log")
    with open(log, "w") as lf:
        rc = subprocess.call(["ngspice", "-b", deck], cwd=rundir, stdout=lf, stderr=subprocess.STDOUT)
    with open(log) as fh:
        text = fh.read()
    if rc != 0:
        fail(f"ngspice failed on seed {seed} (exit {rc}); see {log}")
    bad = [l for l in text.splitlines() if re.search(r"(?i)^\s*error|timestep too small|singular matrix|no convergence", l)]
    if bad:
        fail(f"seed {seed}: {bad[0].strip()} (see {log})")
    vals = {}
    for m in re.finditer(r"^\s*([a-z0-9_]+)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$", text, re.M | re.I):
        vals[m.group(1).lower()] = float(m.group(2))
    if vals.get("dac_done") != 1:
        fail(f"seed {seed} did not reach its end (no dac_done in {log})")
    for k in FIGS + ["mm_first", "mm_last"]:
        if k not in vals or not math.isfinite(vals[k]):
            fail(f"seed {seed}: figure {k} missing or not a number (see {log})")
    for k, want in (("mm_first", dv[0]), ("mm_last", dv[-1])):
        if abs(vals[k] - want) > 1e-8:
            fail(f"seed {seed}: {k} read back {vals[k]} against {want}: the alter did not take")
    return vals


def stdev(xs):
    m = sum(xs) / len(xs)
    return math.sqrt(sum((x - m) ** 2 for x in xs) / (len(xs) - 1))


def main():
    rundir, header, netlist = env("SIGNOFF_DIR"), env("SIGNOFF_HEADER"), env("SIGNOFF_NETLIST")
    with open(netlist) as fh:
        cells = subckts(fh.read())
    devs = []
    for inst, cell in INSTANCES.items():
        devs += devices(cells, cell, inst)
    if len(set(devs)) != len(devs):
        fail("a device name repeats")
    body = deck_body()
    res = {}
    for s in SEEDS:
        res[s] = run_seed(s, devs, body, rundir, header, netlist)
        for k in FIGS:
            print(f"{k}_s{s} = {res[s][k]:.6g}")
        sys.stdout.flush()
    mm = [res[s] for s in SEEDS if s > 0]
    nom = res[0]
    print(f"mm_devices = {len(devs)}")
    mono = all(r[k] == 1 for r in res.values() for k in ("ip_monotonic", "tz_monotonic", "ts_monotonic", "fine_monotonic"))
    print(f"all_monotonic = {int(mono)}")
    print(f"ip_step_max_pct_worst = {max(r['ip_step_max_pct'] for r in mm):.6g}")
    print(f"ip_step_min_pct_worst = {min(r['ip_step_min_pct'] for r in mm):.6g}")
    for t in ("tz", "ts"):
        print(f"{t}_step_max_pct_ip_worst = {max(r[t + '_step_max_pct_ip'] for r in mm):.6g}")
        print(f"{t}_step_min_pct_ip_worst = {min(r[t + '_step_min_pct_ip'] for r in mm):.6g}")
        needs = [r[t + "_need"] for r in mm]
        print(f"{t}_need_min = {min(needs):.6g}")
        print(f"{t}_need_max = {max(needs):.6g}")
        sig = stdev(needs)
        # one code of the seed-0 trim in % of Ip: (code 255 - code 0) / 255 / Ip
        step_pct = 100 * (nom[t + "_code255_ua"] - nom[t + "_code0_ua"]) / 255 / nom["ip_code16_ua"]
        print(f"{t}_need_sigma = {sig:.6g}")
        print(f"{t}_need_sigma_pct_ip = {sig * step_pct:.6g}")
        n0 = nom[t + "_need"]
        room = min(n0, 255 - n0)
        print(f"{t}_room_3sigma = {room / (3 * sig) if sig > 0 else float('inf'):.6g}")
    print(f"fine_step_max_na_worst = {max(r['fine_step_max_na'] for r in mm):.6g}")
    print(f"fine_step_max_ps_worst = {max(r['fine_step_max_ps'] for r in mm):.6g}")
    print(f"fine_code256_na_worst = {max((abs(r['fine_code256_na']) for r in mm)):.6g}")


if __name__ == "__main__":
    main()
