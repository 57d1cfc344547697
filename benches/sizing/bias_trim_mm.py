#!/usr/bin/env python3
"""bias_trim_mm: the candidate pump-3 trims of benches/sizing/bias_trim.sp under mismatch (review G5, R5),
bench bias_trim_mm of signoff/alpcap.toml (make bias-trim-mm-CORNER). A study: spice/bias.sp is not changed.

As benches/sizing/bias_ipdac_mm.py (whose run() it uses): seed s > 0 draws one delvtrand offset for every
transistor instance of the deck (both trims, their decode, the masters), Gaussian with sigma 15 mV, from
random.Random(s); seed 0 sets every offset to 0; the candidate visits all 256 codes (TZ = TS = code) from
255 down, one operating point a code as bench bias_trim does. The drawn block (spice/bias.sp from $SIGNOFF_NETLIST, alone: Ip code 16, fine trim at 256) runs at
the same seeds with its own draws (random.Random(2000 + s)), at the codes bench dac_mm visits
(benches/dac_mm.py's TRIM_CODES: both ends and both sides of every carry into bit 5 or above), its trims
read as their masters' currents (@n.xb.ntps[ids] for TZ, @n.xb.ntns[ids] for TS).
The LSB is the drawn design's, Ip/512 of the master current (37.97 nA at Ip = 19.44 uA): 0.35 % of Ip at
the leg (0.9 Ip / 256), so a step of at most 1.42 LSB is at most 0.5 % of Ip.

Prints for each seed s and T = tz, ts: cand_T_step_max_lsb_sS, cand_T_step_min_lsb_sS, cand_T_code128_ua_sS,
drawn_T_step_max_lsb_sS, drawn_T_step_min_lsb_sS (over the visited steps), drawn_T_code128_ua_sS; then over
seeds 1..8: cand_/drawn_ T_step_max_lsb_worst, T_step_min_lsb_worst, T_monotonic (every seed 0..8, every
step), T_code128_sigma_pct (the sample standard deviation of the mid-code current over the seeds in % of
its mean: the trim's own share of the legs' mismatch), cand_T_range_down_pct, cand_T_range_up_pct (the least
over the seeds of code 0's and code 255's distance from code 128, in % of code 128's current).
A drawn seed with no operating point is counted (drawn_no_op_seeds) and left out of the drawn figures.
Exits non-zero when a candidate run fails or a figure is missing.
"""
import math
import os
import random
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.dirname(HERE))
import bias_ipdac_mm as ipm  # noqa: E402
import dac_mm  # noqa: E402

DECK = os.path.join(HERE, "bias_trim.sp")
LSB = 9.72 / 256
DRAWN = """Vdd vdd 0 {vdd}
Viref iref_src 0 10.3
Riref iref_src iref 1Meg
Ciref iref 0 50f
Vct ct 0 128.5
""" + "\n".join(f"Bt{k} t{k} 0 V = {{vdd}}*(floor(v(ct)/{2 ** k}) - 2*floor(v(ct)/{2 ** (k + 1)}))"
                for k in range(8)) + """
XB iref vdd 0 0 0 0 vdd t0 t1 t2 t3 t4 t5 t6 t7 t0 t1 t2 t3 t4 t5 t6 t7
+ 0 0 0 0 0 0 0 0 vdd vbp vbn vbpc vbnc vbp2 vbn2 vbp3 vbn3 vmid vmidp vmidn vz vdd 0 bias
Vz vz 0 {vdd/2}
.option reltol=1e-5 vntol=1e-9"""


def stats(codes, vals):
    at = dict(zip(codes, vals))
    st = [(at[c + 1] - at[c]) / LSB for c in codes if c + 1 in at]
    return {"step_max_lsb": max(st), "step_min_lsb": min(st), "code128_ua": at[128],
            "down_pct": 100 * (at[128] - at[0]) / at[128], "up_pct": 100 * (at[255] - at[128]) / at[128]}


def sigma_pct(xs):
    m = sum(xs) / len(xs)
    return 100 * math.sqrt(sum((x - m) ** 2 for x in xs) / (len(xs) - 1)) / m


def main():
    rundir, header, netlist = (os.environ.get(k) for k in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"))
    if not rundir or not header or not netlist:
        ipm.fail("$SIGNOFF_DIR, $SIGNOFF_HEADER or $SIGNOFF_NETLIST is not set (run through signoff sim)")
    lines = open(DECK).read().splitlines()
    ctl = [i for i, l in enumerate(lines) if l.strip().lower() == ".control"]
    if len(ctl) != 1:
        ipm.fail("benches/sizing/bias_trim.sp must have one .control section")
    body = lines[1:ctl[0]]
    cells = dac_mm.subckts("\n".join(body))
    devs = dac_mm.devices(cells, "trimz", "xz") + dac_mm.devices(cells, "trims", "xs") + ["nmz", "nms"]
    with open(netlist) as fh:
        ddevs = dac_mm.devices(dac_mm.subckts(fh.read()), "bias", "xb")
    dlines = [f".include {netlist}"] + DRAWN.splitlines()
    # the drawn sweep: a selector through dac_mm's trim codes (a pwl table), from the last code down
    codes = dac_mm.TRIM_CODES
    table = ", ".join(f"{i}, {c + 0.5}" for i, c in enumerate(codes))
    dlines = [l for l in dlines if not l.startswith("Vct")] + ["Vsel sel 0 0", f"Bct ct 0 V = pwl(v(sel), {table})"]
    allc = list(range(256))
    res, dres = {}, {}
    for s in ipm.SEEDS:
        rng = random.Random(s)
        dv = [0.0 if s == 0 else rng.gauss(0.0, ipm.SIGMA) for _ in devs]
        iz, isr = ipm.run("trim", s, body, devs, dv, ["i(Vmz)", "i(Vms)"], rundir, header,
                          oploop=("Vct", list(range(255, -1, -1))))
        res[s] = {"tz": stats(allc, iz[::-1]), "ts": stats(allc, isr[::-1])}
        rng = random.Random(2000 + s)
        ddv = [0.0 if s == 0 else rng.gauss(0.0, ipm.SIGMA) for _ in ddevs]
        got = ipm.run("drawntrim", s, dlines, ddevs, ddv, ["@n.xb.ntps[ids]", "@n.xb.ntns[ids]"], rundir,
                      header, may_stop=True, sweep=f"dc Vsel {len(codes) - 1} 0 -1", rows=len(codes))
        if got is None:
            print(f"drawn_no_op_s{s} = 1")
        else:
            dz, ds = got
            dres[s] = {"tz": stats(codes, [abs(x) for x in dz[::-1]]), "ts": stats(codes, [abs(x) for x in ds[::-1]])}
        for pre, r in (("cand", res[s]), ("drawn", dres.get(s, {}))):
            for t, f in r.items():
                for k in ("step_max_lsb", "step_min_lsb", "code128_ua"):
                    print(f"{pre}_{t}_{k}_s{s} = {f[k]:.6g}")
        sys.stdout.flush()
    print(f"cand_devices = {len(devs)}")
    print(f"drawn_devices = {len(ddevs)}")
    print(f"drawn_no_op_seeds = {sum(1 for s in ipm.SEEDS if s not in dres)}")
    for pre, rr in (("cand", res), ("drawn", dres)):
        mm = [rr[s] for s in ipm.SEEDS if s > 0 and s in rr]
        if not mm:
            ipm.fail(f"{pre}: no mismatch seed ran")
        for t in ("tz", "ts"):
            print(f"{pre}_{t}_step_max_lsb_worst = {max(r[t]['step_max_lsb'] for r in mm):.6g}")
            print(f"{pre}_{t}_step_min_lsb_worst = {min(r[t]['step_min_lsb'] for r in mm):.6g}")
            print(f"{pre}_{t}_monotonic = {int(all(r[t]['step_min_lsb'] > 0 for r in rr.values()))}")
            print(f"{pre}_{t}_code128_sigma_pct = {sigma_pct([r[t]['code128_ua'] for r in mm]):.6g}")
            if pre == "cand":
                print(f"cand_{t}_range_down_pct = {min(r[t]['down_pct'] for r in rr.values()):.6g}")
                print(f"cand_{t}_range_up_pct = {min(r[t]['up_pct'] for r in rr.values()):.6g}")
        print(f"{pre}_seeds_run = {len(mm)}")


if __name__ == "__main__":
    main()
