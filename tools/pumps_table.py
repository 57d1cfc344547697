#!/usr/bin/env python3
"""doc/pumps-charge.md from the runs of benches charge, dac and dac_mm (review G3, G4, G5).

Usage: python3 tools/pumps_table.py BUILD_SIGNOFF_DIR > doc/pumps-charge.md

Reads each run folder that the Makefile's targets make (charge_CORNER_VC, dac_CORNER, dac_mm_CORNER under
BUILD_SIGNOFF_DIR): the figures the bench printed ("name = number" lines of its run.log, or of command.log, the
command bench's output, for dac_mm) and the folder's run.stamp (commit and date, written by the make
target once the run has passed). No bench row uses these benches, so signoff's spec/values.csv holds
none of their figures: the run logs are the record. A folder that is missing, or has no stamp (its run
failed or is still going), is listed as "no passed run"; a stamped run whose log lacks a figure its
table needs, or a garbled stamp, stops the tool (exit 1).
"""
import math
import os
import re
import sys

CORNERS = ("tt", "ss", "ff")
VCS = (("lo", "0.2 V"), ("mid", "0.35 V"), ("top", "VDD - 0.2 V"))
NUM = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?|nan|inf|-inf"


class Missing(Exception):
    pass


def fail(msg):
    print(f"pumps_table: {msg}", file=sys.stderr)
    sys.exit(1)


def figures(text):
    """Every 'name = number' line (ngspice echo or print, signoff's own lines are not of this form)."""
    out = {}
    for m in re.finditer(rf"^\s*([A-Za-z][A-Za-z0-9_]*)\s*=\s*({NUM})\s*$", text, re.M):
        out[m.group(1).lower()] = float(m.group(2))
    return out


def stamp(folder):
    p = os.path.join(folder, "run.stamp")
    if not os.path.exists(p):
        raise ValueError(f"{p} is missing")
    with open(p) as fh:
        m = re.fullmatch(r"commit (\S+) date (\d{4}-\d\d-\d\d)\s*", fh.read())
    if not m:
        raise ValueError(f"{p} is garbled")
    return m.group(1), m.group(2)


def run_logs(folder, bench):
    """The run log of each run in one bench's run folder (one for each corner and --at point): run.log
    for a deck bench, command.log (the command's output) for a command bench."""
    base = os.path.join(folder, "spec", bench)
    if not os.path.isdir(base):
        return []
    out = []
    for d in sorted(os.listdir(base)):
        for n in ("run.log", "command.log"):
            if os.path.exists(os.path.join(base, d, n)):
                out.append(os.path.join(base, d, n))
                break
    return out


def read_run(root, name, bench, need):
    """(figures, commit, date) of one run folder, or raise Missing when it was not run."""
    folder = os.path.join(root, name)
    if not os.path.isdir(folder) or not os.path.exists(os.path.join(folder, "run.stamp")):
        # no folder, or one whose run has not passed (the make target writes the stamp after it)
        raise Missing(name)
    logs = run_logs(folder, bench)
    if len(logs) != 1:
        raise ValueError(f"{folder}: expected one run log of bench {bench}, found {len(logs)}")
    with open(logs[0], errors="replace") as fh:
        figs = figures(fh.read())
    lost = [k for k in need if k not in figs]
    if lost:
        raise ValueError(f"{logs[0]}: no figure {', '.join(lost)}")
    commit, date = stamp(folder)
    return figs, commit, date


def fmt(x, nd=2):
    if x is None:
        return ""
    if not math.isfinite(x):
        return str(x)
    return f"{x:.{nd}f}"


CHARGE_NEED = ["net_lock_na", "p1_lock_na", "p2_lock_na", "p3_lock_na", "fine_lock_na",
               "net_lock_spread_na", "spe_lock_ps", "net_acq_na", "p1_acq_na", "p1s_acq_na",
               "p1l_acq_na", "p2_acq_na", "p3_acq_na", "net_acq_spread_na", "w_up1_ps", "w_up3_ps",
               "w_dn1_ps", "w_dn3_ps", "dw_up_ps", "dw_dn_ps", "iup1_ua", "idn3_ua", "vc_v",
               "p1_ids_lock_na", "t_end_ns", "rest_pp_gu_mv", "rest_pp_gd_mv", "rest_pp_gn_mv",
               "rest_pp_gp_mv"] + [f"dw_{s}_ps_w{k}" for s in ("up", "dn") for k in range(1, 5)] + [f"net_lock_na_w{k}" for k in range(1, 5)]
DAC_NEED = ["ip_code16_ua", "ip_step_max_pct", "ip_step_min_pct", "ip_monotonic", "tz_monotonic",
            "ts_monotonic", "fine_monotonic", "tz_step_max_pct_ip", "ts_step_max_pct_ip", "tz_need",
            "ts_need", "fine_step_max_na", "fine_step_min_na", "fine_code256_na"]
MM_NEED = ["mm_devices", "all_monotonic", "ip_step_max_pct_worst", "ip_step_min_pct_worst",
           "tz_step_max_pct_ip_worst", "ts_step_max_pct_ip_worst", "tz_need_sigma", "ts_need_sigma",
           "tz_need_sigma_pct_ip", "ts_need_sigma_pct_ip", "tz_room_3sigma", "ts_room_3sigma",
           "tz_need_min", "tz_need_max", "ts_need_min", "ts_need_max", "fine_step_max_na_worst",
           "fine_step_max_ps_worst", "mm_devices_bias", "fine_seeds"]


def charge_section(root):
    rows, runs = [], []
    for c in CORNERS:
        for v, label in VCS:
            name = f"charge_{c}_{v}"
            try:
                f, commit, date = read_run(root, name, "charge", CHARGE_NEED)
            except Missing:
                rows.append((c, label, None))
                continue
            rows.append((c, label, f))
            runs.append(f"charge {c} {label}: commit {commit}, {date}")
    out = ["## Net current at zero phase error (bench charge, G3)", "",
           "Lock mode (ACQ low): the mean of four 20 ns windows (after 300 ns at rest from the supply ramp",
           "and 40 ns of REF) and each window; + = into the node the pump drives. net = pump 1 + pump 2 +",
           "pump 3 + the fine trim's pin at its zero code: the pumps' net before the fine trim. Limit",
           "(architecture, F3): within +-5 nA, judged here on every window (a figure that moves from window",
           "to window by more than the limit is not settled). spe: the static phase error the mean asks for",
           "in lock (net x 4 ns / (Iup1 - Idn3)). spread: largest minus least window.", "",
           "| corner | VC = VZ | V | net nA | pump 1 | pump 2 | pump 3 | fine | spread | windows 1..4 | spe ps | every window within 5 nA |",
           "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for c, label, f in rows:
        if f is None:
            out.append(f"| {c} | {label} | | no passed run | | | | | | | | |")
            continue
        w = " / ".join(fmt(f[f"net_lock_na_w{k}"], 1) for k in range(1, 5))
        ok = "yes" if max(abs(f[f"net_lock_na_w{k}"]) for k in range(1, 5)) <= 5 else "no"
        out.append(f"| {c} | {label} | {fmt(f['vc_v'], 3)} | {fmt(f['net_lock_na'])} | {fmt(f['p1_lock_na'])} | "
                   f"{fmt(f['p2_lock_na'], 3)} | {fmt(f['p3_lock_na'])} | {fmt(f['fine_lock_na'])} | "
                   f"{fmt(f['net_lock_spread_na'])} | {w} | {fmt(f['spe_lock_ps'], 1)} | {ok} |")
    out += ["", "The four servo gates at rest (REF still, the last 50 ns before it starts), peak to peak (mV):",
            "pump 1's GU and GD, pump 3's GN and GP. A servo that oscillates shows here, and its",
            "oscillation, sampled by the pulses, moves the windows' figures.", "",
            "| corner | VC = VZ | GU | GD | GN | GP |", "|---|---|---|---|---|---|"]
    for c, label, f in rows:
        if f is None:
            out.append(f"| {c} | {label} | no passed run | | | |")
            continue
        out.append(f"| {c} | {label} | {fmt(f['rest_pp_gu_mv'])} | {fmt(f['rest_pp_gd_mv'])} | "
                   f"{fmt(f['rest_pp_gn_mv'])} | {fmt(f['rest_pp_gp_mv'])} |")
    out += ["", "Acquisition (ACQ high), the same way; pump 1's legs each alone from their switches' channel",
            "charge (small, large).", "",
            "| corner | VC = VZ | net nA | pump 1 | its small leg | its large leg | pump 2 | pump 3 | spread |",
            "|---|---|---|---|---|---|---|---|---|"]
    for c, label, f in rows:
        if f is None:
            out.append(f"| {c} | {label} | no passed run | | | | | | |")
            continue
        out.append(f"| {c} | {label} | {fmt(f['net_acq_na'])} | {fmt(f['p1_acq_na'])} | {fmt(f['p1s_acq_na'])} | "
                   f"{fmt(f['p1l_acq_na'])} | {fmt(f['p2_acq_na'])} | {fmt(f['p3_acq_na'])} | "
                   f"{fmt(f['net_acq_spread_na'])} |")
    out += ["", "## Pulse alignment on the real loads (bench charge, G4)", "",
            "Each leg's charge per pulse over its current, as an equivalent width (ps), mean of the lock",
            "windows, and the least .. greatest of dw over the four windows.",
            "dw = pump 3's leg minus pump 1's; limit +-0.5 ps (architecture, \"Pulse alignment\"), judged",
            "on every window.",
            "Check of the method: pump 1's net from its switches' channel charge against its meter (nA).", "",
            "| corner | VC = VZ | UP: pump 1 | UP3: pump 3 | dw UP | its windows | DN: pump 1 | DN3: pump 3 | dw DN | its windows | every window within 0.5 ps | Iup1 uA | Idn3 uA | p1 ids / meter |",
            "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for c, label, f in rows:
        if f is None:
            out.append(f"| {c} | {label} | no passed run | | | | | | | | | | | |")
            continue
        wr = {d: " .. ".join(fmt(g(f[f"dw_{d}_ps_w{k}"] for k in range(1, 5))) for g in (min, max))
              for d in ("up", "dn")}
        ok = "yes" if max(abs(f[f"dw_{d}_ps_w{k}"]) for d in ("up", "dn") for k in range(1, 5)) <= 0.5 else "no"
        out.append(f"| {c} | {label} | {fmt(f['w_up1_ps'])} | {fmt(f['w_up3_ps'])} | {fmt(f['dw_up_ps'])} | {wr['up']} | "
                   f"{fmt(f['w_dn1_ps'])} | {fmt(f['w_dn3_ps'])} | {fmt(f['dw_dn_ps'])} | {wr['dn']} | {ok} | "
                   f"{fmt(f['iup1_ua'])} | {fmt(f['idn3_ua'])} | {fmt(f['p1_ids_lock_na'])} / {fmt(f['p1_lock_na'])} |")
    return out, runs


def dac_section(root):
    out = ["", "## DACs as drawn (seed 0)", "",
           "Bench dac visits every code; bench dac_mm's seed 0 every Ip code and the trims' and the fine",
           "trim's codes that benches/dac_mm.py lists (monotonic and steps over the visited steps).", "",
           "| corner | run | Ip code 16 uA | Ip steps % (least .. largest) | monotonic Ip / TZ / TS / fine | TZ, TS largest step % Ip | TZ, TS need (code) | fine step nA (least .. largest) | fine at 256 nA |",
           "|---|---|---|---|---|---|---|---|---|"]
    runs = []
    for c in CORNERS:
        for bench, sfx in (("dac", ""), ("dac_mm", "_s0")):
            try:
                g, commit, date = read_run(root, f"{bench}_{c}", bench, [k + sfx for k in DAC_NEED])
            except Missing:
                out.append(f"| {c} | {bench} | no passed run | | | | | | |")
                continue
            f = {k: g[k + sfx] for k in DAC_NEED}
            if bench == "dac":
                runs.append(f"dac {c}: commit {commit}, {date}")
            mono = " / ".join(str(int(f[k])) for k in ("ip_monotonic", "tz_monotonic", "ts_monotonic", "fine_monotonic"))
            out.append(f"| {c} | {bench}{' seed 0' if sfx else ''} | {fmt(f['ip_code16_ua'])} | {fmt(f['ip_step_min_pct'])} .. {fmt(f['ip_step_max_pct'])} | {mono} | "
                       f"{fmt(f['tz_step_max_pct_ip'], 3)}, {fmt(f['ts_step_max_pct_ip'], 3)} | {fmt(f['tz_need'], 1)}, {fmt(f['ts_need'], 1)} | "
                       f"{fmt(f['fine_step_min_na'])} .. {fmt(f['fine_step_max_na'])} | {fmt(f['fine_code256_na'])} |")
    out += ["", "## DACs under mismatch (bench dac_mm, seeds 1..8, G5)", "",
            "delvtrand with sigma 15 mV on every transistor instance of the bias block and of the pump copies",
            "the deck measures through. Limits: every DAC monotonic at every seed; Ip steps within 5 %; trim",
            "steps within 0.5 % of Ip; trim room from the drawn design's need to the nearer end stop at least",
            "3 sigma of the needs' spread (room / 3 sigma >= 1). A seed whose need is off an end stop counts",
            "at -1 or 256, so sigma is then an underestimate. The fine trim is swept at the seeds counted in",
            "its column only (seed 0: a fine-trim DC point takes about 12 s at tt).", "",
            "| corner | instances (bias) | all monotonic | Ip steps % (worst least .. largest) | TZ, TS largest step % Ip | TZ need: sigma codes (% Ip), range over seeds | TS need: sigma codes (% Ip), range | room / 3 sigma TZ, TS | fine largest step nA (ps), seeds |",
            "|---|---|---|---|---|---|---|---|---|"]
    for c in CORNERS:
        try:
            f, commit, date = read_run(root, f"dac_mm_{c}", "dac_mm", MM_NEED)
        except Missing:
            out.append(f"| {c} | no passed run | | | | | | | |")
            continue
        runs.append(f"dac_mm {c}: commit {commit}, {date}")
        out.append(f"| {c} | {int(f['mm_devices'])} ({int(f['mm_devices_bias'])}) | {int(f['all_monotonic'])} | {fmt(f['ip_step_min_pct_worst'])} .. {fmt(f['ip_step_max_pct_worst'])} | "
                   f"{fmt(f['tz_step_max_pct_ip_worst'], 3)}, {fmt(f['ts_step_max_pct_ip_worst'], 3)} | "
                   f"{fmt(f['tz_need_sigma'], 1)} ({fmt(f['tz_need_sigma_pct_ip'])}), {fmt(f['tz_need_min'], 1)} .. {fmt(f['tz_need_max'], 1)} | "
                   f"{fmt(f['ts_need_sigma'], 1)} ({fmt(f['ts_need_sigma_pct_ip'])}), {fmt(f['ts_need_min'], 1)} .. {fmt(f['ts_need_max'], 1)} | "
                   f"{fmt(f['tz_room_3sigma'])}, {fmt(f['ts_room_3sigma'])} | {fmt(f['fine_step_max_na_worst'])} ({fmt(f['fine_step_max_ps_worst'], 1)}), {int(f['fine_seeds'])} |")
    return out, runs


def main(argv):
    if len(argv) != 2:
        fail("usage: pumps_table.py BUILD_SIGNOFF_DIR")
    root = argv[1]
    if not os.path.isdir(root):
        fail(f"{root} is not a folder")
    try:
        ch, r1 = charge_section(root)
        dc, r2 = dac_section(root)
    except ValueError as e:
        fail(str(e))
    head = ["# Pumps: net charge, pulse alignment and DACs under mismatch",
            "",
            "Generated by tools/pumps_table.py (make pumps-doc) from the run logs of benches charge, dac and",
            "dac_mm (schematic: the transistor netlists of spice/ in ngspice); nothing here is typed. Runs:",
            ""] + [f"- {r}" for r in r1 + r2] + [""]
    print("\n".join(head + ch + dc))


if __name__ == "__main__":
    main(sys.argv)
