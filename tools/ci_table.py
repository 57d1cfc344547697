#!/usr/bin/env python3
"""Writes doc/ci-time.md, the CI time table (reviews R8, G14), from the run folders of a whole signoff run.

Usage: tools/ci_table.py SPEC_DIR COMMIT DATE > doc/ci-time.md
  SPEC_DIR  the run's spec folder (build/signoff/alpcap/spec after `signoff run signoff/alpcap.toml`)

For every bench and corner folder SPEC_DIR/BENCH/CORNER it reads what the run left there:
  - decks: every *.sp with a .tran line (its stop time, a number or a .param of the same deck);
  - ngspice minutes: the sum over the folder's *.log files of each one's last "Total analysis time
    (seconds)" (a running total, so a log that prints it twice counts once). ngspice measures this
    by the clock, not by the processor: a deck sharing its core with another process read 10.2 s
    for 4.9 s of user time (doc/failures/ci-time-cpu.md), so it is wall time of the simulations;
  - wall minutes: from the folder's oldest file to its newest (lstat; for a command bench, its whole
    run: the measurements, the model, the script);
  - CPU minutes: user + sys of the bench's own processes where the bench records them: a line
    "bench_cpu_s = S" in its command.log (a command bench's script and every process it waited for,
    ngspice and the Icarus logic inside it; benches/cycles/cycles.py prints it). signoff records no
    processor time and ngspice prints none, so a bench that doesn't print the line has no CPU figure
    here: the column says so and its share is counted at its wall minutes, which on a loaded machine
    overstate its CPU (about a fifth in the clean-clone CI of a4792c7: 304 wall against 251 CPU).
And beside SPEC_DIR's run folder, SPEC_DIR/../../alpcap.cpu if it is there: the output of bash's
`times` right after the whole `signoff run` in `make test` (its second line: user and sys of every
process the run waited for), the run's own CPU total.

Each bench's share is against the 200 CPU-minute aim of the whole run (review R8: a 2-core machine
within CI's 120 minutes). Nothing is typed: a folder with no file, an unreadable stop time, a garbled
bench_cpu_s or alpcap.cpu, or a run with no bench folder stops it (exit 1).
"""
import os
import re
import sys

NUM = r"[-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?"
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
AIM_CPU_MIN = 200.0
AIM_WALL_MIN = 45.0


def fail(msg):
    sys.exit(f"ci_table: {msg}")


def value(tok, params):
    tok = tok.strip().strip("{}").lower()
    if tok in params:
        return params[tok]
    m = re.fullmatch(f"({NUM})([fpnum]?)s?", tok)
    if not m:
        return None
    return float(m.group(1)) * SCALE.get(m.group(2), 1.0)


def deck_stop(path):
    """Stop time (s) of a deck's .tran, None if it has none, -1 if it is set in the control section."""
    params, stop = {}, None
    for line in open(path, errors="replace"):
        low = line.strip().lower()
        for name, tok in re.findall(r"([a-z_][a-z0-9_]*)\s*=\s*(\S+)", low) if low.startswith(".param") else []:
            v = value(tok, params)
            if v is not None:
                params[name] = v
        if low.startswith(".tran") or low.startswith("tran "):
            toks = low.split()
            if len(toks) >= 3:
                v = value(toks[2], params)
                # a control-section tran whose stop is a variable ($&name) has no number to read here
                stop = (stop or 0.0) + v if v is not None else (stop if stop is not None else -1.0)
                if v is None and not toks[2].startswith("$"):
                    fail(f"{path}: can't read the tran stop '{toks[2]}'")
    return stop


def bench_cpu(path):
    """bench_cpu_s from a command.log (seconds), None if the log has no such line."""
    found = None
    for line in open(path, errors="replace"):
        if line.startswith("bench_cpu_s"):
            m = re.fullmatch(rf"bench_cpu_s = ({NUM})", line.strip())
            if not m:
                fail(f"{path}: garbled line '{line.strip()}'")
            found = float(m.group(1))
    return found


def folder(path):
    files = [os.path.join(d, f) for d, _, fs in os.walk(path) for f in fs]
    if not files:
        return None
    # lstat: a run folder holds links to the logic's Icarus image, whose own time is the build's,
    # not the run's (os.path.getmtime follows them; lock_tt's folder read 4 minutes long that way).
    times = [os.lstat(f).st_mtime for f in files]
    decks, sim_ns, ng_s, unread, cpu_s = 0, 0.0, 0.0, False, None
    for f in files:
        if f.endswith(".sp"):
            stop = deck_stop(f)
            if stop is not None:
                decks += 1
                if stop < 0:
                    unread = True
                else:
                    sim_ns += stop * 1e9
        if f.endswith(".log"):
            # ngspice's run statistics are running totals for the circuit: a deck that prints them
            # twice (settle's loop decks: at LOCK's pause and at the end) holds the whole in its last.
            last = 0.0
            for line in open(f, errors="replace"):
                m = re.match(rf"Total analysis time \(seconds\) = ({NUM})", line.strip())
                if m:
                    last = float(m.group(1))
            ng_s += last
        if os.path.basename(f) == "command.log":
            c = bench_cpu(f)
            if c is not None:
                cpu_s = c
    return decks, (None if unread else sim_ns), ng_s, (max(times) - min(times)) / 60.0, cpu_s


def run_cpu(path):
    """User + sys minutes of the whole run from bash's `times` output (its second line)."""
    lines = [l.strip() for l in open(path) if l.strip()]
    clock = r"(\d+)m([0-9.]+)s"
    if len(lines) != 2 or not re.fullmatch(rf"{clock} {clock}", lines[1]):
        fail(f"{path}: expected the two lines of bash's `times`, got {lines!r}")
    m = re.fullmatch(rf"{clock} {clock}", lines[1])
    u, s = int(m.group(1)) * 60 + float(m.group(2)), int(m.group(3)) * 60 + float(m.group(4))
    return (u + s) / 60.0


def table(spec):
    if not os.path.isdir(spec):
        fail(f"{spec} is missing")
    rows = []
    for bench in sorted(os.listdir(spec)):
        bdir = os.path.join(spec, bench)
        if not os.path.isdir(bdir):
            continue
        for corner in sorted(os.listdir(bdir)):
            r = folder(os.path.join(bdir, corner))
            if r is None:
                fail(f"{bench}/{corner} is an empty folder: the run left nothing to read")
            rows.append((bench, corner) + r)
    if not rows:
        fail(f"{spec} holds no bench folder")
    return rows


def main(argv):
    if len(argv) != 4:
        sys.exit("usage: tools/ci_table.py SPEC_DIR COMMIT DATE")
    spec, commit, date = argv[1:]
    rows = table(spec)
    cpu_file = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(spec))), "alpcap.cpu")
    whole_cpu = run_cpu(cpu_file) if os.path.isfile(cpu_file) else None
    out_rows, wall_sum, share_sum, cpu_known, longest, n_cpu = [], 0.0, 0.0, 0.0, 0.0, 0
    for bench, corner, decks, sim_ns, ng_s, wall, cpu_s in rows:
        wall_sum += wall
        longest = max(longest, wall)
        if cpu_s is not None:
            cpu = cpu_s / 60.0
            cpu_known += cpu
            n_cpu += 1
            share, cpu_txt, basis = cpu, f"{cpu:.1f}", "CPU"
        else:
            share, cpu_txt, basis = wall, "not recorded", "wall"
        share_sum += share
        ng = f"{ng_s / 60:.1f}" if ng_s > 0 else "not in its logs"
        ns = f"{sim_ns:.0f}" if sim_ns is not None else "set in its control section"
        out_rows.append(f"| {bench} | {corner} | {decks} | {ns} | {ng} | {wall:.1f} | {cpu_txt} | "
                        f"{100 * share / AIM_CPU_MIN:.1f} % ({basis}) |")
    out = [
        "# ALPCAP CI time table (reviews R8, G14)",
        "",
        "Generated by tools/ci_table.py from the run folders of the whole sign-off run (`signoff run",
        f"signoff/alpcap.toml`) of {date} at commit {commit} (8-core machine, benches side by side, one",
        "ngspice thread a run). Simulated ns: the sum of the tran stop times of the decks the bench ran",
        "there, as planned (a run that stopped early ran less: its log says where). ngspice min: the sum",
        "of ngspice's own analysis times, which ngspice measures by the clock (wall time of the",
        "simulations, not processor time). Wall min: the folder's first to last file. CPU min: user +",
        "sys of the bench's own processes where the bench prints them (bench_cpu_s in its command.log);",
        "signoff and ngspice record no processor time, so the other benches have none here. Share: of",
        f"the {AIM_CPU_MIN:.0f} CPU-minute aim for the whole run, at the CPU minutes where recorded, else at the",
        "wall minutes (which on a loaded machine overstate the CPU). Nothing here is typed.",
        "",
        "| bench | corner | decks | simulated ns | ngspice min | wall min | CPU min | share of the aim |",
        "|---|---|---|---|---|---|---|---|",
    ] + out_rows + [""]
    out.append(f"Sum of the folders' wall minutes: {wall_sum:.0f}; of the shares: {share_sum:.0f} minutes "
               f"({100 * share_sum / AIM_CPU_MIN:.0f} % of the {AIM_CPU_MIN:.0f}-minute aim; CPU for {n_cpu} of "
               f"{len(rows)} folders, {cpu_known:.1f} CPU minutes, wall for the rest).")
    if whole_cpu is not None:
        out.append(f"The whole run's own CPU time (user + sys of every process it waited for, bash's `times` "
                   f"after `signoff run` in `make test`): {whole_cpu:.0f} minutes against the aim of "
                   f"{AIM_CPU_MIN:.0f}.")
    else:
        out.append("The whole run's own CPU time: not recorded (no alpcap.cpu beside the run folder: the run "
                   "was not made by `make test`).")
    out.append(f"Longest bench run: {longest:.0f} wall minutes (the whole run's wall time on 8 cores is at "
               f"least this; aim {AIM_WALL_MIN:.0f}; the specification's CI aim is 30 minutes).")
    print("\n".join(out))


if __name__ == "__main__":
    main(sys.argv)
