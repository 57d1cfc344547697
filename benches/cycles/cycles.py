#!/usr/bin/env python3
"""Bench `cycles`: ten reference cycles of the whole transistor loop, started in lock (specification,
"The check"; review F10). A command bench of signoff/alpcap.toml (signoff sim ... cycles --corner ss).

The run is the whole deck: spice/alpcap.sp with every analog block as transistors, the logic in Icarus
through d_cosim hooked up by benches/logic_cosim.inc (as benches/loop_tt.inc does), warm-started with
preset codes at N = 16. "Started in lock" means: the oscillator's tuning voltage VC (and VZ) where the
chosen band runs at 16 x 250 MHz at this corner, the bias and pumps at rest at their settled levels,
and REF's first edge placed a small PHASE0 before DIV's first edge (DIV late: the detector's UP is the
wider pulse, and the correction must raise VC). Steps, each an ngspice deck in $SIGNOFF_DIR through
benches/model/measure.py's Runner (ports by name through its maps; the top's own ports are read from
spice/alpcap.sp):
 1. the band: the logic's search rules on f(VMID) (benches/settle/settle.py, Osc.search), each probe
    a 2.4 ns run from power-up;
 2. VC0: the oscillator with its loads (buf on the spine, div at M = 16) at constant VC from power-up,
    secant steps until f is within VC0_TOL of 4 GHz; the accepted run gives DIV's first rise, and
    its time point one divider period later, LEAD before the next rise, gives every node of the
    oscillator, buffer and divider running in step (each run after the first goes on that far and
    keeps its nodes; a deck of its own to that time only when the first run is accepted);
 3. rest: the top without vco, buf and div (detector, pumps, filter, bias, window detector) from
    power-up with REF and DIV low and VC, VZ held at VC0 for T_REST: every node's last value becomes the
    whole deck's .ic, so that the bias and the pumps start settled;
 4. the whole deck from there: the rest deck's nodes (the top's own nets with them) and the
    snapshot's in .ic, held for the operating point that starts the run (no uic), DIV's first rise
    LEAD after the start, ten reference cycles after REF's first edge.

Figures:
  count_error      sum over the DIV periods of the run of |OUTP rises in the period - M|, M read from the
                   divider's modulus pins M4..M0 (the MASH's output through the logic's buffers) at the
                   period's middle; 0 when the divider divided by the MASH's modulus in every period
  correction_sign  1 when the correction reduces the phase error: VC rose over the first reference cycle
                   (DIV late at the first comparison), and the phase error of the last three comparisons
                   is smaller in size than the first's; else 0
  and: the phase error at each comparison (ps), VC's step over the first cycle, the frequency error at the
  start, the wall time and simulated ns of the whole deck.
"""
import os
import re
import resource
import sys
import time

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(HERE))
sys.path.insert(0, os.path.join(ROOT, "benches", "model"))
sys.path.insert(0, os.path.join(ROOT, "benches", "settle"))
import measure as mb  # noqa: E402  (the model bench's library: ports, runner, readers)
import settle as st  # noqa: E402   (the oscillator's search and constant-VC runs)

FREF = 250e6
TREF = 1 / FREF
NINT = 16
NCYC = 10
PHASE0 = float(os.environ.get("CYCLES_PHASE0", "40e-12"))  # DIV late by this at the first comparison
VC0_TOL = 300e-6     # relative frequency error accepted at VC0 (300 ppm: 1.2 ps of phase a cycle)
T_REST = 30e-9       # the bias's settling from power-up (model bench: about 20 ns at tt)
T_POINT = 5.5e-9     # the first constant-VC run: long enough for DIV's first rise (about 4.1 ns at 4 GHz);
                     # the later ones run on to the snapshot's time (below) and keep every node
STEP = os.environ.get("CYCLES_STEP", "4p")   # the whole deck's largest step
OPTS = os.environ.get("CYCLES_OPTS", "")      # further solver options of the whole deck (designing)
LEAD = 0.5e-9        # the whole deck starts this long before a DIV rise of the running divider (2 ns while
                     # the start kicked VC: cycles-divider-start.md; from the held operating point VC
                     # stays at VC0 to the first comparison: cycles-start-kick.md)
TOP = os.path.join(ROOT, "spice", "alpcap.sp")
MOVING = ("xvco", "xbuf", "xdiv")   # instances left out of the rest deck (they start from power-up)


def cpu_s():
    """User + sys seconds of this script and of every child it has waited for (the ngspice runs)."""
    a, b = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return a.ru_utime + a.ru_stime + b.ru_utime + b.ru_stime


def fail(msg):
    print(f"cycles: {msg}", file=sys.stderr)
    sys.exit(1)


def osc_deck_lines_vc(r, coarse, band, vc):
    return st.osc_deck_lines(r, coarse, band, f"Vvc vc 0 {vc:.6f}")


def top_nets(codes, rest=False):
    """The top's ports by name: codes tied to the rails, the logic's outputs on their nets."""
    coarse, band, ip, ts, tz, fine = codes
    nets = {"REF": "ref", "IREF": "iref", "EN": "vdd", "PREC": "0", "PREZ": "0", "FUP": "0", "FDN": "0",
            "EN3": "vdd", "ACQ": "acq", "W0": "0", "W1": "0",
            "B": mb.bits("B", band), "K": mb.bits("K", coarse), "P": mb.bits("P", ip),
            "TS": mb.bits("TS", ts), "TZ": mb.bits("TZ", tz), "F": mb.bits("F", fine or 0),
            "CLKOUT": "clkout", "DIVOUT": "divout", "WIN_N": "win_n", "WIN_W": "win_w", "EARLY": "early",
            "VC": "vc", "VZ": "vz", "VDD": "vdd", "VSS": "0"}
    for k in range(5):
        nets[f"M{k}"] = f"m{k}"
    return mb.fix_bus(nets)


def rest_top(path_out):
    """spice/alpcap.sp without the oscillator, its buffer and the divider, as subcircuit alpcap_rest
    with the same ports, so that its nodes carry the whole deck's names."""
    text = open(TOP).read()
    lines, out, skip = text.splitlines(), [], False
    for ln in lines:
        low = ln.strip().lower()
        if low.startswith("+"):
            if not skip:
                out.append(ln)
            continue
        skip = low.split()[0] in MOVING if low else False
        if skip:
            continue
        out.append(re.sub(r"(?i)^(\s*\.(?:subckt|ends))\s+alpcap\b", r"\1 alpcap_rest", ln))
    with open(path_out, "w") as f:
        f.write("* alpcap_rest: spice/alpcap.sp without " + ", ".join(MOVING) +
                " (written by benches/cycles/cycles.py for its rest deck)\n" + "\n".join(out) + "\n")


def main():
    r = mb.Runner()
    t_all = time.time()
    vdd, h = r.vdd, r.vdd / 2
    target = NINT * FREF
    osc = st.Osc(r)
    coarse, band = osc.search(target)
    # VC0 by secant steps from VMID and the search's f(VMID)
    # (the first step takes a gain of 2 f per volt, about the bands' KVCO / f near VMID at tt: 7.5
    # GHz/V at 4 GHz, the model bench at tt on the ring tuned through a resistor)
    v0, f0 = vdd / 2, osc.f_mid(coarse, band)
    v1 = v0 + max(-0.08, min(0.08, (target - f0) / (2.0 * f0)))
    f1, rd, raw = osc.point(coarse, band, v1, T_POINT, keep=True)
    t_run = T_POINT
    vlo, vhi = 0.10, vdd - 0.10   # the usable VC (plan: 0.2 V from the rails; the osc tables' span)
    for _ in range(4):
        if abs(f1 / target - 1) <= VC0_TOL:
            break
        v2 = min(vhi, max(vlo, v1 + (target - f1) * (v1 - v0) / (f1 - f0)))
        if v2 == v1:
            fail(f"no band reaches {target / 1e9:.3f} GHz at this corner: the search's band {band} "
                 f"(coarse {coarse}) gives {f1 / 1e9:.4f} GHz at VC = {v1:.3f} V, the end of the usable VC")
        # the next run goes on to this one's snapshot time and 0.2 ns more (DIV's first rise moves
        # little with VC), so that the accepted run gives the snapshot without a run of its own
        later = [x for x in rd if x > 1.0e-9]
        t_run = max(T_POINT, later[0] + NINT / f1 - LEAD + 0.2e-9) if later else T_POINT
        v0, f0, v1 = v1, f1, v2
        f1, rd, raw = osc.point(coarse, band, v1, t_run, keep=True)
    if abs(f1 / target - 1) > VC0_TOL:
        fail(f"no VC within {VC0_TOL * 1e6:.0f} ppm of 4 GHz in band {band} (last {v1:.4f} V: {f1 / 1e9:.5f} GHz)")
    vc0 = v1
    div_first = [x for x in rd if x > 1.0e-9]
    if not div_first:
        fail("the divider gave no rise after 1 ns in the constant-VC run")
    print(f"band: coarse {coarse}, band {band}; VC0 = {vc0:.4f} V: {f1 / 1e9:.6f} GHz "
          f"({(f1 / target - 1) * 1e6:+.0f} ppm); DIV's rises from power-up: "
          + ", ".join(f"{x * 1e9:.3f}" for x in rd[:3]) + " ns")
    # the oscillator, its buffer and the divider running: a snapshot of the constant-VC run at VC0 one
    # divider period after its first rise, LEAD before the next (the divider then counts in step;
    # from power-up the whole deck's divider gave periods of 4 and 8: doc/failures/cycles-divider-start.md)
    rd0 = div_first[0]
    t_cap = rd0 + NINT / f1 - LEAD
    if t_cap <= t_run - 2 * float(st.OSC_DT):
        # the accepted run went past the snapshot's time: its time point nearest t_cap
        snap_nodes = st.read_raw_last(raw, t_cap)
        t_cap = snap_nodes["time"]
        print(f"snapshot: the accepted constant-VC run at {t_cap * 1e9:.4f} ns")
    else:
        snap = osc_deck_lines_vc(r, coarse, band, vc0) + [
            f".tran {st.OSC_DT} {t_cap:.6e} {t_cap - 10 * st.OSC_DT:.6e} {st.OSC_DT} uic",
            ".control", "run", "set filetype=ascii", "write snap.raw", "echo snap_done", ".endc"]
        r.run("snap", "\n".join(snap))
        snap_nodes = st.read_raw_last(os.path.join(r.dir, "snap.raw"))
        print(f"snapshot: a deck of its own to {t_cap * 1e9:.4f} ns")
    for f_ in os.listdir(r.dir):     # the constant-VC runs' raw files (tens of MB each) are not kept
        if f_.startswith("point_") and f_.endswith(".raw"):
            os.remove(os.path.join(r.dir, f_))
    osc_ics = []
    for name, v in snap_nodes.items():
        m = re.fullmatch(r"v\(([^)]+)\)", name.lower())
        node = m.group(1) if m else name.lower()
        if "#" in node or node.startswith("i("):
            continue
        # the ring's low rail VS and its resistor's inner nodes (d0..d2 under the VC devices, f1, f2
        # under the fixed resistors) are left to the held operating point: with VS and d0..d2 held too
        # the whole deck stopped at its first time point ("timestep too small; initial timepoint") at
        # tt, and the point gives VS within 0.4 mV of the snapshot's (doc/failures/loop-vcr-cycles-start.md)
        if re.fullmatch(r"xvco\.(vs|[df]\d+)", node):
            continue
        if re.match(r"(xvco|xbuf|xdiv)\.", node) or node in ("outp", "outn"):
            osc_ics.append(f"v(xtop.{node})={v:.6g}")
        elif node in ("clkout", "divout"):
            osc_ics.append(f"v({node})={v:.6g}")
    if len(osc_ics) < 20:
        fail(f"snap deck: only {len(osc_ics)} nodes of the oscillator, buffer and divider read")
    codes = (coarse, band, 16, 0x80, 0x80, None)
    fine_bits = [p for p in r.netlist.ports["bias"] if re.fullmatch(r"F\d+", p.upper())]
    fine = (1 << (len(fine_bits) - 1)) if fine_bits else None
    codes = (coarse, band, 16, 0x80, 0x80, fine)

    # the rest deck: everything but vco, buf, div, at rest, for the whole deck's .ic
    rest_sp = os.path.join(r.dir, "alpcap_rest.sp")
    rest_top(rest_sp)
    topnl = mb.Netlist(TOP)
    topnl.ports["alpcap_rest"] = topnl.ports["alpcap"]
    common = [f".include {os.path.join(ROOT, 'build', 'kitcells.sp')}",
              "Vdd vdd 0 {vdd}", "Virefs irefs 0 10.3", "Riref irefs iref 1meg",
              "* the IREF pin: 50 fF (without it the rest deck stopped at IREF: 'timestep too small')",
              "Cpin iref 0 {50f*cscale}",
              "Cspine clkout 0 {20f*cscale}  $ the 20 fF clock spine"]
    rest = [f".include {rest_sp}"] + common + [
        "Vref ref 0 0", "Vdivo divout 0 0", f"Vacq acq 0 {{vdd}}",
        "* VC and VZ held at VC0; the modulus pins at 16",
        f"Vvc vc 0 {vc0:.6f}", f"Vvz vz 0 {vc0:.6f}",
        "Vm4 m4 0 {vdd}", "Vm3 m3 0 0", "Vm2 m2 0 0", "Vm1 m1 0 0", "Vm0 m0 0 0",
        topnl.inst("xtop", "alpcap_rest", top_nets(codes, rest=True), hi="vdd", lo="0"),
        "* abstol and chgtol as the loop decks (without them: 'timestep too small' at IREF at 19 ps); gear,",
        "* as the model bench's pump deck, for this DC settling run (trap stopped at IREF at ff at 1.5 ns)",
        ".options abstol=1e-10 chgtol=1e-16 method=gear",
        f".tran 10p {T_REST:.4e} 0 0.1n uic",
        ".control", "run", "set filetype=ascii", "write rest.raw", "echo rest_done", ".endc"]
    r.run("rest", "\n".join(rest))
    last = st.read_raw_last(os.path.join(r.dir, "rest.raw"))
    ics = []
    for name, v in last.items():
        m = re.fullmatch(r"v\((xtop\.[^)]+)\)", name.lower()) or (re.fullmatch(r"(xtop\.\S+)", name.lower()))
        if m and not re.search(r"#|outp|outn|xvco|xbuf|xdiv", m.group(1)):
            ics.append(f"v({m.group(1)})={v:.6g}")
    if len(ics) < 20:
        fail(f"rest deck: only {len(ics)} nodes read for the .ic")
    # the top's own nets at rest too: with uic a net left out of .ic starts at 0 V, and VDD's step from
    # 0 to its value at the first time point kicked every node coupled to it (the fine trim's diode
    # node xbias.pfl to 1.21 V above its 0.557, IREF to 0, VC by 1.4 mV: doc/failures/cycles-start-kick.md).
    # The logic's nets between d_cosim and its kit buffers (benches/logic_cosim.inc) follow their pins.
    top = {}
    for name, v in last.items():
        m = re.fullmatch(r"v\(([a-z0-9_]+)\)", name.lower())
        if m and m.group(1) not in ("vc", "vz", "clkout", "divout"):
            top[m.group(1)] = v
    if not {"vdd", "iref", "acq", "m4"} <= set(top):
        fail(f"rest deck: the top's nets not all read ({sorted(top)})")
    for pin in ["acq"] + [f"m{k}" for k in range(5)]:
        top[f"{pin}_s"] = top[f"{pin}_d"] = top[pin]
    top.update({"lock_s": 0.0, "lock_d": 0.0, "lock": 0.0, "lock_l": top["vdd"]})
    ics += [f"v({k})={v:.6g}" for k, v in sorted(top.items())]

    # the whole deck
    t_div1 = rd0 + NINT / f1 - t_cap    # LEAD: the running divider's next rise
    t_ref1 = t_div1 - PHASE0 - 15e-12   # REF's source edge: its crossing comes about 15 ps later
    t_stop = t_ref1 + NCYC * TREF + 0.2e-9
    vvp = os.path.join(ROOT, "build", "rtl", "alpcap_cosim.vvp")
    deck = [f".include {TOP}"] + common + [
        f"Vrefs refs 0 PULSE(0 {{vdd}} {t_ref1:.6e} 30p 30p {TREF / 2 - 30e-12:.6e} {TREF:.6e})",
        "Rref refs ref 100",
        topnl.inst("xtop", "alpcap", top_nets(codes), hi="vdd", lo="0"),
        "* the logic, warm-started with the same codes (benches/logic_cosim.inc hooks it up)",
        ".model lg_logic d_cosim(simulation=\"ivlng\" delay=20e-12",
        f"+ sim_args=[\"{vvp}\" \"+nint={NINT}\" \"+nfrac=0\" \"+coarse={coarse}\" \"+band={band}\" \"+ip=16\"",
        f"+ \"+ts=128\" \"+tz=128\" \"+fine={fine if fine is not None else 256}\" \"+progress=0\"])",
        f".include {os.path.join(ROOT, 'benches', 'logic_cosim.inc')}",
        "* started in lock: the rest deck's last values, VC and VZ at VC0; the oscillator, buffer and divider",
        "* from the constant-VC run's snapshot LEAD before a DIV rise",
        f".ic v(vc)={vc0:.6f} v(vz)={vc0:.6f}",
    ]
    ics += osc_ics
    for k in range(0, len(ics), 6):
        deck.append(".ic " + " ".join(ics[k:k + 6]))
    deck += ["* trap, xtrtol 7 (below) and abstol 1e-10 (benches/logic_cosim.inc) as the loop decks, a 4 ps",
             "* largest step (5 ps stopped this deck at the TSPC divider's first cell, doc/failures/",
             "* loop-tspc-timestep.md). Sparse 1.3, ngspice's default solver: with KLU the deck stopped at",
             "* 32.44 ns at tt and ss alike, 'trouble with node xb_acq.n_m0_g' (doc/failures/ci-time-cpu.md).",
             "* No uic: the operating point with every .ic node held gives the devices' internal nodes",
             "* (doc/failures/cycles-start-kick.md).",
             "CHGTOL_LINE",
             f".options {OPTS}" if OPTS else "* no further options",
             f".tran {STEP} {t_stop:.6e} 0 {STEP}",
             ".control", "set wr_singlescale", "set xtrtol=7", "run", "rusage all",
             "wrdata cycles_wave.txt v(ref) v(divout) v(vc) v(vz) v(xtop.outp) v(m4) v(m3) v(m2) v(m1) v(m0)",
             "echo cycles_done", ".endc"]
    # The settings the whole deck tries in turn; a stop "Timestep too small ... cause unrecorded" moves
    # to the next (a stop is a property of the deck and its time points: doc/failures/loop-deck-speed.md),
    # any other failure, or a stop in the last, fails the bench.
    # tt, ss: the default chgtol (about a quarter fewer time points than 1e-16), then chgtol 1e-16.
    # ff: chgtol 1e-16 from the start (doc/failures/cycles-ff-first-edge.md), then a 3 % shorter largest
    # step. The default chgtol with breakpoint sources at the PFD's reset (lock_tt's two, and four with a
    # corner every 5 ps from 35 to 110 ps) stopped the ff deck at 36.50 and 32.50 ns, 56 and 57 ps after
    # a REF edge, after a 15 ns copy had run through: a stop and its repeat cost more than chgtol 1e-16
    # alone (doc/failures/ci-time-cpu.md).
    chg = ".options chgtol=1e-16"
    step2 = f"{float(STEP.rstrip('p')) * 0.97:.3g}p"
    if r.corner == "ff":
        tries = [("chgtol 1e-16", chg, STEP), (f"chgtol 1e-16, {step2} largest step", chg, step2)]
    else:
        tries = [("default chgtol", "* chgtol at its default", STEP), ("chgtol 1e-16", chg, STEP)]
    t0, c0, retries = time.time(), cpu_s(), 0
    text = "\n".join(deck)
    for k, (what, line, step) in enumerate(tries):
        body = text.replace("CHGTOL_LINE", line)
        if step != STEP:
            body = body.replace(f".tran {STEP} {t_stop:.6e} 0 {STEP}", f".tran {step} {t_stop:.6e} 0 {step}")
        try:
            r.run("cycles", body)
            break
        except SystemExit:
            log = open(os.path.join(r.dir, "cycles.log")).read()
            if "cause unrecorded" not in log or k == len(tries) - 1:
                raise
            m = re.search(r"Timestep too small; time = (\S+)", log)
            print(f"cycles: stopped ('cause unrecorded') at {m.group(1) if m else '?'} s with {what}; "
                  f"repeated with {tries[k + 1][0]}")
            retries += 1
    print(f"cycles_setting = {what}")
    wall, cpu_deck = time.time() - t0, cpu_s() - c0

    rows = mb.wrdata_read(os.path.join(r.dir, "cycles_wave.txt"), 10)
    t = [x[0] for x in rows]
    col = lambda j: [x[j] for x in rows]
    ref_e = [x for x in mb.crossings(t, col(1), h) if x > t_ref1]
    div_e = mb.crossings(t, col(2), h)
    osc_e = mb.crossings(t, col(5), h)
    vc = col(3)
    if len(ref_e) < NCYC or len(div_e) < 3:
        fail(f"too few edges: REF {len(ref_e)}, DIV {len(div_e)}")
    # the divider's count in each DIV period against the modulus pins at the period's middle
    count_error, counts = 0, []
    for a, b in zip(div_e, div_e[1:]):
        n = sum(1 for x in osc_e if a < x <= b)
        tm = (a + b) / 2
        i = min(range(len(t)), key=lambda k: abs(t[k] - tm))
        m = sum((1 << (4 - j)) for j in range(5) if rows[i][6 + j] > h)
        counts.append((n, m))
        count_error += abs(n - m)
    # phase error at each comparison: DIV's rise nearest each REF rise
    pe = []
    for tr in ref_e[:NCYC]:
        d = min(div_e, key=lambda x: abs(x - tr))
        pe.append(d - tr)

    def v_at(x):
        i = min(range(len(t)), key=lambda k: abs(t[k] - x))
        return vc[i]
    # VC over the first comparison: from just before its first edge (REF's or DIV's, whichever came
    # first) to just before the second comparison's first edge (doc/failures/cycles-sign-window.md)
    d0 = min(div_e, key=lambda x: abs(x - ref_e[0]))
    d1 = min(div_e, key=lambda x: abs(x - ref_e[1]))
    dvc1 = v_at(min(ref_e[1], d1) - 0.1e-9) - v_at(min(ref_e[0], d0) - 0.1e-9)
    last3 = sum(abs(x) for x in pe[-3:]) / 3
    sign_ok = (dvc1 > 0) == (pe[0] > 0) and last3 < abs(pe[0])
    print("DIV counts (OUTP rises, M): " + " ".join(f"{n}/{m}" for n, m in counts))
    print("phase error at each comparison (ps): " + ", ".join(f"{x * 1e12:.1f}" for x in pe))
    print(f"count_error = {count_error}")
    print(f"correction_sign = {int(sign_ok)}")
    print(f"phase_first_ps = {pe[0] * 1e12:.2f}")
    print(f"phase_last3_ps = {last3 * 1e12:.2f}")
    print(f"vc_step_first_mv = {dvc1 * 1e3:.3f}")
    print(f"start_freq_error_ppm = {(f1 / target - 1) * 1e6:.1f}")
    print(f"cycles_sim_ns = {t_stop * 1e9:.2f}")
    print(f"cycles_wall_s = {wall:.1f}")
    print(f"cycles_cpu_s = {cpu_deck:.1f}")
    print(f"cycles_retries = {retries}")
    for k, tt in r.times.items():
        print(f"deck {k}: {tt:.1f} s")
    print(f"bench_wall_s = {time.time() - t_all:.1f}")
    # user + sys of the bench's own processes (this script, the ngspice runs and Icarus inside them),
    # read by tools/ci_table.py for the CI table's CPU minutes
    print(f"bench_cpu_s = {cpu_s():.1f}")


if __name__ == "__main__":
    main()
