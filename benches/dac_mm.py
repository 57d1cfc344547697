#!/usr/bin/env python3
"""dac_mm: the bias block's DACs under mismatch (review G5, R5, F7), bench dac_mm of signoff/alpcap.toml.

Runs the circuit of benches/dac.sp (the bias block with the pump legs its DACs set) once for each seed
0..8 at the corner signoff gives ($SIGNOFF_HEADER, $SIGNOFF_NETLIST, $SIGNOFF_DIR). Seed s > 0 draws one
threshold offset (BSIM-CMG's instance parameter delvtrand) for every transistor instance of the deck's
bias block and pump copies, Gaussian with sigma 15 mV (architecture, "Mismatch": one draw an instance
whatever its fins), from Python's random.Random(s) in the netlist's device order, and sets them with
ngspice's alter before the first analysis; seed 0 sets every offset to 0 (the drawn design). The deck
reads two of the offsets back after the alters, and this script checks them against its draws, so an
alter that did not take fails the bench.

Codes visited at each seed (a DC point costs 1 to 3 s at tt with the pumps, every point falling back
to gmin stepping: doc/failures/bias-dac-sweep-speed.md; so not every code of every DAC):
  Ip DAC: all 32 codes.
  trims (TZ = TS = code): 0..8, 247..255, and both sides of every carry into bit 5 or above (c, c + 1
    for c = 31, 63, .., 223): the carries of the 32-LSB unit and of the three thermometer segments are
    read where they happen, the steps of the lower units inside the bottom and the top group of 8;
    the need (below) is interpolated between the visited codes (at most 23 codes apart).
  fine trim: 0, 511, 252..260 (the zero crossing) and both sides of every carry into bit 6 or above
    (c, c + 1 for c = 63, 127, .., 447), at seed 0 only: a fine-trim DC point took about 12 s at tt
    (its units run on nA in weak inversion), so eight seeds would take over an hour a corner.
Monotonic and the steps' extremes are over the visited steps only; bench dac visits every code of the
drawn design (seed 0).
The codes are reached through a selector source swept over their list (the code sources read it
through a pwl table), so one DC sweep serves each DAC.

Prints, for each seed s (suffix _sS): ip_code16_ua, ip_step_max_pct, ip_step_min_pct, ip_monotonic,
  tz_/ts_ code0_ua, code128_ua, code255_ua, step_max_pct_ip, step_min_pct_ip, monotonic (over the
  visited steps), need (the code, interpolated, at which the sink leg is 0.9 x pump 1's UP leg, the
  source leg 0.9 x pump 1's DN leg; -1 or 256: no code reaches it), fine_code0_na, fine_code256_na,
  fine_code511_na, fine_step_max_na, fine_step_min_na, fine_monotonic;
then over seeds 1..8:
  mm_singular_warnings     singular-matrix warnings in the seeds' logs (each run still has every point)
  mm_devices               how many instances got an offset (mm_devices_bias: of the bias block)
  all_monotonic            1 when every DAC is monotonic at every seed (visited steps)
  ip_step_max_pct_worst, ip_step_min_pct_worst   the Ip DAC's largest and least step over the seeds
  tz_/ts_step_max_pct_ip_worst, _step_min_pct_ip_worst   the trims' largest and least step (% of Ip)
  tz_need_sigma, ts_need_sigma   the sample standard deviation over seeds 1..8 of the needed code
  tz_/ts_need_sigma_pct_ip       the same in % of Ip (codes x the seed-0 step)
  tz_room_3sigma, ts_room_3sigma   codes from the seed-0 need to the nearer end stop over 3 sigma: at
                           least 1 when the trim reaches +-3 sigma of the legs' mismatch
  tz_/ts_need_min, _need_max     the needs' extremes over the seeds
  fine_seeds (how many seeds swept the fine trim), fine_step_max_na_worst, fine_step_max_ps_worst
  (x 4 ns / (0.1 Ip)), fine_step_min_na_worst, fine_code256_na_worst: over those seeds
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
FINE_SEEDS = {0}       # the seeds whose fine trim is swept (see the docstring)
SINGULAR = {}          # seed: singular-matrix warnings in its log
# the deck's instances that carry devices: the bias block and the pump copies it measures through
INSTANCES = {"xb": "bias", "x1u": "cp1", "x1d": "cp1", "x3u": "cp3", "x3d": "cp3"}
TRIM_CODES = sorted(set(range(0, 9)) | set(range(247, 256))
                    | {x for c in range(31, 255, 32) for x in (c, c + 1)})
FINE_CODES = sorted({0, 511} | set(range(252, 261))
                    | {x for c in range(63, 511, 64) for x in (c, c + 1)})
FIGS = ["ip_code16_ua", "idn1_code16_ua", "ip_step_max_pct", "ip_step_min_pct", "ip_monotonic",
        "tz_code0_ua", "tz_code128_ua", "tz_code255_ua", "tz_step_max_pct_ip", "tz_step_min_pct_ip",
        "tz_monotonic", "tz_need", "ts_code0_ua", "ts_code128_ua", "ts_code255_ua",
        "ts_step_max_pct_ip", "ts_step_min_pct_ip", "ts_monotonic", "ts_need", "fine_code0_na",
        "fine_code256_na", "fine_code511_na", "fine_step_max_na", "fine_step_min_na", "fine_monotonic"]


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


def circuit():
    """benches/dac.sp's circuit (title, includes, control and .end left out), its trim and fine-trim code
    sources replaced by pwl tables of a selector (sel, self) that the sweeps step through the lists."""
    with open(DECK) as fh:
        text = fh.read().splitlines()
    if sum(1 for l in text if l.strip().lower() == ".control") != 1:
        fail("benches/dac.sp must have one .control section")
    body = text[1:text.index(next(l for l in text if l.strip().lower() == ".control"))]
    body = [l for l in body if not re.match(r"(?i)^\s*\.include\s", l)]
    for src, sel, codes in (("Vct", "sel", TRIM_CODES), ("Vcf", "self", FINE_CODES)):
        idx = [i for i, l in enumerate(body) if l.split()[:1] == [src]]
        if len(idx) != 1:
            fail(f"benches/dac.sp has no single {src} line")
        node = body[idx[0]].split()[1]
        table = ", ".join(f"{i}, {c + 0.5}" for i, c in enumerate(codes))
        body[idx[0]] = (f"V{sel} {sel} 0 0\nB{src[1:]} {node} 0 V = pwl(v({sel}), {table})")
    return body


def control(ncodes_t, ncodes_f, fine=True):
    """The control section: the Ip sweep over every code, the trims and the fine trim over their lists;
    prints the raw currents as vectors for this script to read."""
    return f"""dc Vcp 0.5 31.5 1
let ipv = i(Vm1u)*1e6
let idv = -i(Vm1d)*1e6
print ipv idv > ipdac.txt
dc Vsel 0 {ncodes_t - 1} 1
let izv = -i(Vm3u)*1e6
let isv = i(Vm3d)*1e6
print izv isv > trims.txt
""" + (f"""dc Vself 0 {ncodes_f - 1} 1
let fiv = i(Vmf)*1e9
print fiv > fine.txt
""" if fine else "") + 'echo "dac_mm_done = 1"\n'


def read_cols(path, names, n):
    """ngspice's print output: rows 'index sweep v1 v2 ..'; n rows expected."""
    if not os.path.exists(path):
        fail(f"{path} is missing")
    rows = []
    with open(path) as fh:
        for line in fh:
            w = line.split()
            if w and re.fullmatch(r"\d+", w[0]):
                if len(w) != 2 + len(names):
                    fail(f"{path}: a row with {len(w)} columns, expected {2 + len(names)}")
                rows.append([float(x) for x in w[2:]])
    if len(rows) != n:
        fail(f"{path}: {len(rows)} rows, expected {n}")
    return [[r[i] for r in rows] for i in range(len(names))]


def steps(codes, vals):
    """(code, step) for every visited pair c, c + 1."""
    at = dict(zip(codes, vals))
    return [(c, at[c + 1] - at[c]) for c in codes if c + 1 in at]


def need(codes, vals, target):
    """The code, interpolated between visited codes, where vals first reaches target from below;
    -1 when even the first code is above it, 256 when no code reaches it."""
    if vals[0] > target:
        return -1.0
    for (c0, v0), (c1, v1) in zip(zip(codes, vals), zip(codes[1:], vals[1:])):
        if v0 <= target < v1:
            return c0 + (c1 - c0) * (target - v0) / (v1 - v0)
    return 256.0


def figures(ip, idn, iz, isr, fi):
    f = {}
    st = [100 * (b / a - 1) for a, b in zip(ip, ip[1:])]
    f["ip_code16_ua"], f["idn1_code16_ua"] = ip[16], idn[16]
    f["ip_step_max_pct"], f["ip_step_min_pct"] = max(st), min(st)
    f["ip_monotonic"] = float(min(st) > 0)
    ipn = ip[16]
    for t, vals, ref in (("tz", iz, ip[16]), ("ts", isr, idn[16])):
        at = dict(zip(TRIM_CODES, vals))
        ss = [d for _, d in steps(TRIM_CODES, vals)]
        f[t + "_code0_ua"], f[t + "_code128_ua"], f[t + "_code255_ua"] = at[0], at[128], at[255]
        f[t + "_step_max_pct_ip"] = 100 * max(ss) / ipn
        f[t + "_step_min_pct_ip"] = 100 * min(ss) / ipn
        f[t + "_monotonic"] = float(min(ss) > 0)
        f[t + "_need"] = need(TRIM_CODES, vals, 0.9 * ref)
    if fi is None:
        return f
    at = dict(zip(FINE_CODES, fi))
    fs = [d for _, d in steps(FINE_CODES, fi)]
    f["fine_code0_na"], f["fine_code256_na"], f["fine_code511_na"] = at[0], at[256], at[511]
    f["fine_step_max_na"], f["fine_step_min_na"] = max(fs), min(fs)
    f["fine_monotonic"] = float(min(fs) > 0)
    return f


def run_seed(seed, devs, body, rundir, header, netlist):
    rng = random.Random(seed)
    dv = [0.0 if seed == 0 else rng.gauss(0.0, SIGMA) for _ in devs]
    alters = [f"alter @{d}[delvtrand] = {v:.9f}" for d, v in zip(devs, dv)]
    # read back the first and the last offset after the alters
    probe = [f"let mm_first = @{devs[0]}[delvtrand]", f"let mm_last = @{devs[-1]}[delvtrand]",
             'echo "mm_first = $&mm_first"', 'echo "mm_last = $&mm_last"']
    name = f"dac_s{seed}"
    sd = os.path.join(rundir, name)
    os.makedirs(sd, exist_ok=True)
    deck = os.path.join(sd, name + ".sp")
    with open(deck, "w") as f:
        f.write(f"{name}: the circuit of benches/dac.sp at mismatch seed {seed} (generated by benches/dac_mm.py)\n")
        f.write(f".include {header}\n.include {netlist}\n")
        f.write("\n".join(body) + "\n.control\n" + "\n".join(alters + probe) + "\n")
        f.write(control(len(TRIM_CODES), len(FINE_CODES), seed in FINE_SEEDS) + ".endc\n.end\n")
    log = os.path.join(sd, name + ".log")
    with open(log, "w") as lf:
        rc = subprocess.call(["ngspice", "-b", deck], cwd=sd, stdout=lf, stderr=subprocess.STDOUT)
    with open(log) as fh:
        text = fh.read()
    if rc != 0:
        fail(f"ngspice failed on seed {seed} (exit {rc}); see {log}")
    bad = [l for l in text.splitlines() if re.search(r"(?i)^\s*error|timestep too small|no convergence", l)]
    if bad:
        fail(f"seed {seed}: {bad[0].strip()} (see {log})")
    # a singular matrix met on the way to a point (ngspice then steps gmin and goes on) is counted, not
    # fatal: every point must still be there (read_cols checks the rows)
    SINGULAR[seed] = len(re.findall(r"(?i)singular matrix", text))
    if "dac_mm_done = 1" not in text:
        fail(f"seed {seed} did not reach its end (see {log})")
    rb = {m.group(1): float(m.group(2)) for m in re.finditer(r"^(mm_first|mm_last) = (\S+)$", text, re.M)}
    for k, want in (("mm_first", dv[0]), ("mm_last", dv[-1])):
        if k not in rb or abs(rb[k] - want) > 1e-6:   # echo prints six digits
            fail(f"seed {seed}: {k} read back {rb.get(k)} against {want}: the alter did not take")
    ip, idn = read_cols(os.path.join(sd, "ipdac.txt"), ["ipv", "idv"], 32)
    iz, isr = read_cols(os.path.join(sd, "trims.txt"), ["izv", "isv"], len(TRIM_CODES))
    fi = None
    if seed in FINE_SEEDS:
        (fi,) = read_cols(os.path.join(sd, "fine.txt"), ["fiv"], len(FINE_CODES))
    return figures(ip, idn, iz, isr, fi)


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
    body = circuit()
    res = {}
    for s in SEEDS:
        res[s] = run_seed(s, devs, body, rundir, header, netlist)
        for k in FIGS:
            if k in res[s]:
                print(f"{k}_s{s} = {res[s][k]:.6g}")
        sys.stdout.flush()
    mm = [res[s] for s in SEEDS if s > 0]
    nom = res[0]
    print(f"mm_singular_warnings = {sum(SINGULAR.values())}")
    print(f"mm_devices = {len(devs)}")
    print(f"mm_devices_bias = {sum(1 for d in devs if d.startswith('n.xb.'))}")
    mono = all(r[k] == 1 for r in res.values() for k in ("ip_monotonic", "tz_monotonic", "ts_monotonic",
                                                         "fine_monotonic") if k in r)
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
    fin = [res[s] for s in SEEDS if s in FINE_SEEDS]
    print(f"fine_seeds = {len(fin)}")
    fmax = max(r['fine_step_max_na'] for r in fin)
    print(f"fine_step_max_na_worst = {fmax:.6g}")
    print(f"fine_step_max_ps_worst = {fmax * 40 / nom['ip_code16_ua']:.6g}")
    print(f"fine_step_min_na_worst = {min(r['fine_step_min_na'] for r in fin):.6g}")
    print(f"fine_code256_na_worst = {max(abs(r['fine_code256_na']) for r in fin):.6g}")


if __name__ == "__main__":
    main()
