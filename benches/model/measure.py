#!/usr/bin/env python3
"""Bench `model` (and, later, `agree`): measures the blocks at the corner, then runs pllsim.

Runs under signoff as a command bench (signoff sim signoff/alpcap.toml model --corner ss): it
writes short plain ngspice decks into $SIGNOFF_DIR that include $SIGNOFF_HEADER (models,
temperature, vdd, rscale, cscale, cwire) and $SIGNOFF_NETLIST (the blocks' subcircuits), runs them
one at a time, turns their results into pllsim's parameter file (params.txt, format in
model/params.hpp) and runs pllsim, which prints the rows' figures as "name = number".

The decks (each block is loaded by its next stage; REF, DIV and control inputs come through a real
source impedance with real edges; VC and VZ are held by meters where a current is measured):
  lf      Rz, Cz, Cp (.op and .ac at the ports), the preset switches' on-resistance
  pumps   every pump leg and leakage against its output voltage (DC), at several Ip and trim codes
          (bias feeding cp1, cp2, cp3 and lf)
  osc     the oscillator with its loads (buf on the 20 fF spine, div at M = 16): a VC staircase a
          band, at a few bands (and each coarse code): f(VC, band, coarse), div's count and delay
  pfd     detector, three pumps, bias and window detector at aligned edges and then at a ladder of
          phase offsets: t_rst, UP3-UP skew, the pumps' net charge at zero phase error in each mode,
          the charge each pump leaves at a mode change, the windows and EARLY's offset

A simulation that fails, or a figure that can't be read, stops the bench with a non-zero exit.
Block ports: PORTS below maps each port name of the plan (and of the files as they are) to a net; the
instance lines follow the port order of the .subckt in the netlist. A port with no entry stops the
bench with its name, so a changed block needs a line here and nothing else.
"""
import math
import os
import re
import subprocess
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))


def fail(msg):
    print(f"measure: {msg}", file=sys.stderr)
    sys.exit(1)


def env(name):
    v = os.environ.get(name)
    if not v:
        fail(f"${name} is not set: run this bench through signoff (signoff sim signoff/alpcap.toml model)")
    return v


# ---------------------------------------------------------------------------------------------
# Ports: one place for every block's port names. Each entry maps a port name (exact, or a pattern
# with a bit index) to a net or to a function of the instance's settings. The plan's ports
# (architecture, "Blocks") and today's files are both covered: PRE (lf today) and PREC/PREZ (plan),
# vco's K0/K1 coarse code (plan), bias's fine-trim bits F* (plan) and its VMIDP/VMIDN (today).
# ---------------------------------------------------------------------------------------------
def bits(prefix, value, nbits=None):
    """A bus of code bits: port PREFIX<i> gets the supply when bit i of value is set."""
    return ("bus", prefix, value)


def subckt_ports(netlist_text):
    ports = {}
    for m in re.finditer(r"(?im)^\s*\.subckt\s+(\S+)((?:[^\n]*\n\+)*[^\n]*)", netlist_text):
        words = m.group(2).replace("\n+", " ").split()
        ports[m.group(1).lower()] = [w for w in words if "=" not in w]
    return ports


class Netlist:
    def __init__(self, path):
        self.path = path
        self.ports = subckt_ports(open(path).read())

    def has_port(self, cell, port):
        return port.upper() in [p.upper() for p in self.ports.get(cell, [])]

    def inst(self, name, cell, nets, hi="vdd", lo="0"):
        """Instance line: nets maps port names (upper case) to nets; ('bus', P, v) entries give
        each port P<i> the supply when bit i of v is set."""
        if cell not in self.ports:
            fail(f"cell {cell} is not in {self.path}")
        out = []
        for p in self.ports[cell]:
            key = p.upper()
            if key in nets:
                out.append(nets[key])
                continue
            bus = [v for v in nets.values() if isinstance(v, tuple) and v[0] == "bus"
                   and re.fullmatch(re.escape(v[1]) + r"(\d+)", key)]
            if bus:
                idx = int(re.fullmatch(re.escape(bus[0][1]) + r"(\d+)", key).group(1))
                out.append(hi if (bus[0][2] >> idx) & 1 else lo)
                continue
            fail(f"port {p} of {cell} has no net in benches/model/measure.py (PORTS of {name}); "
                 f"the block's ports changed: add the port there")
        return f"{name} " + " ".join(x if isinstance(x, str) else "?" for x in out) + f" {cell}"


def bias_nets(ip, ts, tz, fine, en="vdd", vmid="vmid", fz="fz"):
    """bias: IREF EN P0..P4 TS0..TS7 TZ0..TZ7 (F.. plan) VBP .. VBN3 VMID (VMIDP VMIDN today)."""
    return {"IREF": "iref", "EN": en, "P": bits("P", ip), "TS": bits("TS", ts), "TZ": bits("TZ", tz),
            "F": bits("F", fine), "VBP": "vbp", "VBN": "vbn", "VBPC": "vbpc", "VBNC": "vbnc",
            "VBPL": "vbpl", "VBNL": "vbnl", "VBP2": "vbp2", "VBN2": "vbn2", "VBP3": "vbp3",
            "VBN3": "vbn3", "VMID": vmid, "VMIDP": "nc_vmidp", "VMIDN": "nc_vmidn", "VZ": fz,
            "VDD": "vdd", "VSS": "0"}


BIAS_BUS_KEYS = ("P", "TS", "TZ", "F")


def fix_bus(nets):
    """Bus entries are keyed by prefix; rename the keys so they can't shadow a real port name."""
    return {(f"__bus_{k}" if isinstance(v, tuple) else k): v for k, v in nets.items()}


def cp1_nets(up, dn, acq, out):
    return {"UP": up, "UPB": inv(up), "DN": dn, "DNB": inv(dn), "ACQ": acq, "VBP": "vbp",
            "VBN": "vbn", "VBPC": "vbpc", "VBNC": "vbnc", "VBPL": "vbpl", "VBNL": "vbnl",
            "VC": out, "VDD": "vdd", "VSS": "0"}


def cp2_nets(up, dn, acq, out):
    return {"UP": up, "UPB": inv(up), "DN": dn, "DNB": inv(dn), "ACQ": acq, "VBP2": "vbp2",
            "VBN2": "vbn2", "VZ": out, "VDD": "vdd", "VSS": "0"}


def cp3_nets(up3, dn3, en3, out):
    return {"UP3": up3, "UP3B": inv(up3), "DN3": dn3, "DN3B": inv(dn3), "EN3": en3,
            "VBP3": "vbp3", "VBN3": "vbn3", "VBPC": "vbpc", "VBNC": "vbnc", "VZ": out,
            "VDD": "vdd", "VSS": "0"}


def lf_nets(vc, vz, prec, prez, vmid):
    # PRE (today's single preset) follows PREC; the plan's PREC and PREZ each on its own (C3)
    return {"VC": vc, "VZ": vz, "PRE": prec, "PREC": prec, "PREZ": prez, "VMID": vmid, "VSS": "0"}


def vco_nets(band, coarse):
    return {"VC": "vc", "B": bits("B", band), "K": bits("K", coarse), "OUTP": "outp",
            "OUTN": "outn", "VDD": "vdd", "VSS": "0"}


def pfd_nets():
    return {"REF": "ref", "DIV": "div", "FUP": "0", "FDN": "0", "EN3": "vdd", "UP": "up",
            "UPB": "upb", "DN": "dn", "DNB": "dnb", "UP3": "up3", "UP3B": "up3b", "DN3": "dn3",
            "DN3B": "dn3b", "VDD": "vdd", "VSS": "0"}


def wdet_nets(wclass):
    return {"UP": "up", "DN": "dn", "REF": "ref", "W": bits("W", wclass), "WIN_N": "win_n",
            "WIN_W": "win_w", "EARLY": "early", "VDD": "vdd", "VSS": "0"}


def inv(net):
    return {"vdd": "0", "0": "vdd"}.get(net, net + "b")


# ---------------------------------------------------------------------------------------------
# Running decks
# ---------------------------------------------------------------------------------------------
class Runner:
    def __init__(self):
        self.dir = env("SIGNOFF_DIR")
        self.header = env("SIGNOFF_HEADER")
        self.netlist = Netlist(env("SIGNOFF_NETLIST"))
        self.vdd = float(env("SIGNOFF_VDD"))
        self.corner = env("SIGNOFF_CORNER")
        self.times = {}

    def run(self, name, body):
        deck = os.path.join(self.dir, name + ".sp")
        with open(deck, "w") as f:
            f.write(f"{name}: ALPCAP model bench deck (benches/model/measure.py), corner {self.corner}\n")
            f.write(f".include {self.header}\n.include {self.netlist.path}\n")
            f.write(body.rstrip() + "\n.end\n")
        log = os.path.join(self.dir, name + ".log")
        t0 = time.time()
        with open(log, "w") as lf:
            rc = subprocess.call(["ngspice", "-b", deck], cwd=self.dir, stdout=lf, stderr=subprocess.STDOUT)
        self.times[name] = time.time() - t0
        text = open(log).read()
        if rc != 0:
            fail(f"ngspice failed on {name} (exit {rc}); see {log}")
        bad = [l for l in text.splitlines() if re.search(r"(?i)^\s*error|timestep too small|singular matrix|no convergence", l)]
        if bad:
            fail(f"{name}: {bad[0].strip()} (see {log})")
        if f"{name}_done" not in text:
            fail(f"{name} did not reach its end (no '{name}_done' in {log})")
        return text


def wrdata_read(path, ncols):
    """wrdata with wr_singlescale: a scale column then one column for each vector."""
    rows = []
    for line in open(path):
        w = line.split()
        if not w or not re.match(r"[-+0-9.]", w[0]):
            continue
        if len(w) != ncols + 1:
            fail(f"{path}: a row with {len(w)} columns, expected {ncols + 1}")
        rows.append([float(x) for x in w])
    if not rows:
        fail(f"{path}: no data")
    return rows


def crossings(t, v, level, rising=True):
    out = []
    for i in range(1, len(t)):
        a, b = v[i - 1] - level, v[i] - level
        if (rising and a < 0 <= b) or (not rising and a > 0 >= b):
            out.append(t[i - 1] + (t[i] - t[i - 1]) * (-a) / (b - a))
    return out


# ---------------------------------------------------------------------------------------------
# lf: Rz, Cz, Cp and the preset switches
# ---------------------------------------------------------------------------------------------
def measure_lf(r):
    nl, vdd = r.netlist, r.vdd
    vm = vdd / 2
    body = f"""
* X1: VC driven (DC vm+50mV, AC 1), VZ held at vm: I(VC) = dV/Rz + jw Cp V
* X2: VZ driven, VC held: I(VZ) = dV/Rz + jw Cz V
* X3: PREC on, VC and VZ held together at vm+50 mV: I(VC) = 50 mV / Rprec
* X4: PREZ on (PRE on today): I(VZ) = 50 mV / Rprez
Vdd vdd 0 {{vdd}}
Vmid vmid 0 {vm}
V1c a1 0 DC {vm + 0.05} AC 1
V1z b1 0 DC {vm}
{nl.inst('X1', 'lf', lf_nets('a1', 'b1', '0', '0', 'vmid'))}
V2c a2 0 DC {vm}
V2z b2 0 DC {vm + 0.05} AC 1
{nl.inst('X2', 'lf', lf_nets('a2', 'b2', '0', '0', 'vmid'))}
V3c a3 0 DC {vm + 0.05}
V3z b3 0 DC {vm + 0.05}
{nl.inst('X3', 'lf', lf_nets('a3', 'b3', 'vdd', '0', 'vmid'))}
V4c a4 0 DC {vm + 0.05}
V4z b4 0 DC {vm + 0.05}
{nl.inst('X4', 'lf', lf_nets('a4', 'b4', 'vdd' if nl.has_port('lf', 'PRE') else '0', 'vdd', 'vmid'))}
.control
op
let rz = 0.05/(-i(V1c))
let rprec = 0.05/(-i(V3c))
let rprez = 0.05/(-i(V4z))
echo lfop rz $&rz rprec $&rprec rprez $&rprez
ac lin 1 1meg 1meg
let cp = -imag(i(V1c))/(2*pi*1e6)
let cz = -imag(i(V2z))/(2*pi*1e6)
echo lfac cp $&cp cz $&cz
echo lf_done
.endc
"""
    text = r.run("lf", body)
    m = re.search(r"lfop rz (\S+) rprec (\S+) rprez (\S+)", text)
    a = re.search(r"lfac cp (\S+) cz (\S+)", text)
    if not (m and a):
        fail("lf: figures not found")
    rz, rprec, rprez = (float(x) for x in m.groups())
    cp, cz = (float(x) for x in a.groups())
    # the AC current through Rz is real; Cp's and Cz's readings are the imaginary parts
    return {"rz_ohm": rz, "r_prec_ohm": rprec, "r_prez_ohm": rprez, "cp_f": cp, "cz_f": cz, "vmid_v": vm}


# ---------------------------------------------------------------------------------------------
# pumps: every leg against its output voltage, DC
# ---------------------------------------------------------------------------------------------
IP_CODES = [0, 8, 16, 24, 31]
TRIM_CODES = [0x00, 0x40, 0x80, 0xC0, 0xFF]
FINE_CODES = [0, 256, 511]


def measure_pumps(r):
    nl, vdd = r.netlist, r.vdd
    fine_bits = sorted(int(p[1:]) for p in nl.ports["bias"] if re.fullmatch(r"F\d+", p.upper()))
    has_fine = bool(fine_bits)
    bias_has_vz = nl.has_port("bias", "VZ")
    legs = [  # name, cell, nets, meter: current INTO the output node is i(meter) (meter from out to vsw)
        ("up1s", "cp1", cp1_nets("vdd", "0", "0", "o_up1s")),
        ("dn1s", "cp1", cp1_nets("0", "vdd", "0", "o_dn1s")),
        ("up1a", "cp1", cp1_nets("vdd", "0", "vdd", "o_up1a")),
        ("dn1a", "cp1", cp1_nets("0", "vdd", "vdd", "o_dn1a")),
        ("off1", "cp1", cp1_nets("0", "0", "0", "o_off1")),
        ("up2", "cp2", cp2_nets("vdd", "0", "vdd", "o_up2")),
        ("dn2", "cp2", cp2_nets("0", "vdd", "vdd", "o_dn2")),
        ("off2", "cp2", cp2_nets("0", "0", "0", "o_off2")),
        ("sink3", "cp3", cp3_nets("vdd", "0", "vdd", "o_sink3")),
        ("src3", "cp3", cp3_nets("0", "vdd", "vdd", "o_src3")),
        ("off3", "cp3", cp3_nets("0", "0", "vdd", "o_off3")),
        ("lfvc", "lf", lf_nets("o_lfvc", "o_lfvz", "0", "0", "vmidl")),
    ]
    # One DC sweep of the output voltage at the nominal codes (Ip code 16, trims 0x80, fine trim
    # none); then one transient at VMID in which the code bits step every T_CODE (each from the
    # last settled state: an operating point from scratch fails at some codes), read at the end of
    # each step. The codes' effect at VMID scales the swept tables in pllsim.
    sets = [(16, 0x80, 0x80, 256)] + [(ip, 0x80, 0x80, 256) for ip in IP_CODES if ip != 16]
    sets += [(16, c, c, 256) for c in TRIM_CODES if c != 0x80]
    if has_fine:
        sets += [(16, 0x80, 0x80, f) for f in FINE_CODES if f != 256]
    t_code = 60e-9
    code_ports = [p for p in nl.ports["bias"] if re.fullmatch(r"(P|TS|TZ|F)\d+", p.upper())]
    lines = [f"Vdd vdd 0 {{vdd}}", "Virs irs 0 10.3", "Riref irs iref 1meg",
             "Cpin iref 0 {50f*cscale}  $ the IREF pin's capacitance",
             f"Vmidl vmidl 0 {vdd / 2}", "Vsw vsw 0 0.35",
             "* gear: this transient only settles DC points (trap stopped on a code step with 'timestep too small')",
             ".option itl2=1000 method=gear",
             "* code bits: a PWL source (10 ns edges) a bit through the code sets, one every %g ns" % (t_code * 1e9)]
    for p in code_ports:
        m = re.fullmatch(r"(P|TS|TZ|F)(\d+)", p.upper())
        pts = []
        for k, st in enumerate(sets):
            val = {"P": st[0], "TS": st[1], "TZ": st[2], "F": st[3]}[m.group(1)]
            v = vdd if (val >> int(m.group(2))) & 1 else 0
            pts += [f"{k * t_code + (10e-9 if k else 0):.4e}", str(v), f"{(k + 1) * t_code:.4e}", str(v)]
        lines.append(f"Vc_{p.lower()} c_{p.lower()} 0 PWL({' '.join(pts)})")
    bn = bias_nets(0, 0, 0, 0)
    for p in code_ports:
        bn[p.upper()] = f"c_{p.lower()}"
    bn = {k: v for k, v in bn.items() if not isinstance(v, tuple)}
    if bias_has_vz:
        lines.append("Vmfz o_fz vsw 0")
        bn["VZ"] = "o_fz"
    lines.append(nl.inst("XB", "bias", bn))
    lines.append("* pump instances, each with one leg on, output held at vsw through a 0 V meter")
    meters = []
    for name, cell, nets in legs:
        lines.append(nl.inst(f"X_{name}", cell, nets))
        lines.append(f"Vm_{name} {nets['VC'] if cell in ('cp1', 'lf') else nets['VZ']} vsw 0")
        meters.append(name)
    lines.append("Vm_lfvz o_lfvz vsw 0")
    meters.append("lfvz")
    vlo, vhi = 0.05, vdd - 0.05
    npts = int(round((vhi - vlo) / 0.05))
    vhi = vlo + npts * 0.05
    vecs = " ".join(f"i(Vm_{m})" for m in meters) + (" i(Vmfz)" if bias_has_vz else "")
    ctrl = [".control", "set wr_singlescale", "set wr_vecnames",
            f"dc Vsw {vlo} {vhi} 0.05", f"wrdata pumps_sweep.txt {vecs}",
            f"alter Vsw dc = {vdd / 2}", f"tran 0.5n {len(sets) * t_code:.4e} 0 0.5n",
            f"wrdata pumps_codes.txt {vecs}", "echo pumps_done", ".endc"]
    r.run("pumps", "\n".join(lines + ctrl))
    ncols = len(meters) + (1 if bias_has_vz else 0)
    names = meters + (["fz"] if bias_has_vz else [])
    rows = wrdata_read(os.path.join(r.dir, "pumps_sweep.txt"), ncols)
    sweep = ([row[0] for row in rows], {m: [row[1 + j] for row in rows] for j, m in enumerate(names)})
    rows = wrdata_read(os.path.join(r.dir, "pumps_codes.txt"), ncols)
    codes = []
    for k, st in enumerate(sets):
        ta, tb = (k + 1) * t_code - 5e-9, (k + 1) * t_code
        sel = [row for row in rows if ta <= row[0] <= tb]
        if not sel:
            fail(f"pumps: no samples at the end of code step {k}")
        codes.append((st, {m: sum(row[1 + j] for row in sel) / len(sel) for j, m in enumerate(names)}))
    tables = (sweep, codes)
    return tables, has_fine, bias_has_vz


# ---------------------------------------------------------------------------------------------
# osc: f(VC, band, coarse), the divider's count and delay
# ---------------------------------------------------------------------------------------------
OSC_BANDS = [0, 16, 31]  # pllsim takes the period linear in the band code between them


def measure_osc(r):
    nl, vdd = r.netlist, r.vdd
    kbits = sorted(int(p[1:]) for p in nl.ports["vco"] if re.fullmatch(r"K\d+", p.upper()))
    ncoarse = 1 << len(kbits) if kbits else 1
    vcs = [round(0.10 + i * (vdd - 0.20) / 4, 4) for i in range(5)]
    t_first, t_level, t_meas = 1.0e-9, 2.0e-9, 1.5e-9  # start-up, each level, measured tail of each
    pwl, t = ["0", str(vcs[0])], t_first + t_level
    for v in vcs[1:]:
        pwl += [f"{t:.4e}", str(pwl[-1]), f"{t + 20e-12:.4e}", str(v)]
        t += t_level
    t_end = t
    ports_b = [p for p in nl.ports["vco"] if re.fullmatch(r"[BK]\d+", p.upper())]
    lines = [f"Vdd vdd 0 {{vdd}}", f"Vvc vc 0 PWL({' '.join(pwl)})"]
    for p in ports_b:
        lines.append(f"Vc_{p.lower()} c_{p.lower()} 0 0")
    vn = vco_nets(0, 0)
    vn = {k: v for k, v in vn.items() if not isinstance(v, tuple)}
    for p in ports_b:
        vn[p.upper()] = f"c_{p.lower()}"
    lines.append(nl.inst("Xvco", "vco", vn))
    lines.append(nl.inst("Xbuf", "buf", {"INP": "outp", "INN": "outn", "OUT": "clkout", "VDD": "vdd", "VSS": "0"}))
    lines.append("Cspine clkout 0 {20f*cscale}  $ the 20 fF clock spine")
    lines.append(nl.inst("Xdiv", "div", {"CKP": "outp", "CKN": "outn", "M": bits("M", 16),
                                          "DIVOUT": "divout", "VDD": "vdd", "VSS": "0"}))
    ctrl = [".control", "set wr_singlescale", "set wr_vecnames"]
    runs = []
    for k in range(ncoarse):
        for b in OSC_BANDS:
            for p in ports_b:
                m = re.fullmatch(r"([BK])(\d+)", p.upper())
                val = b if m.group(1) == "B" else k
                ctrl.append(f"alter Vc_{p.lower()} dc = {vdd if (val >> int(m.group(2))) & 1 else 0}")
            ctrl.append(f"tran 2p {t_end:.4e} 0 2p")
            ctrl.append(f"wrdata osc_{k}_{b}.txt v(outp) v(divout)")
            runs.append((k, b))
    ctrl += ["echo osc_done", ".endc"]
    r.run("osc", "\n".join(lines + ctrl))
    table, div_delay, div_ok = {}, [], True
    for k, b in runs:
        rows = wrdata_read(os.path.join(r.dir, f"osc_{k}_{b}.txt"), 2)
        t = [x[0] for x in rows]
        ro = crossings(t, [x[1] for x in rows], vdd / 2)
        rd = crossings(t, [x[2] for x in rows], vdd / 2)
        fs = []
        for i, v in enumerate(vcs):
            t1 = t_first + (i + 1) * t_level
            e = [x for x in ro if t1 - t_meas <= x <= t1]
            if len(e) < 2:
                fail(f"osc: coarse {k} band {b} VC {v}: fewer than two edges in {t_meas * 1e9} ns")
            fs.append((len(e) - 1) / (e[-1] - e[0]))
        table[(k, b)] = fs
        # divider (its own bench judges its counts): the delay from OUTP's edge to DIVOUT's
        for a in rd:
            prev = [x for x in ro if x < a]
            if a > t_first and prev:
                div_delay.append(a - prev[-1])
    if not div_delay:
        fail("osc: no divider edges")
    return vcs, ncoarse, table, sum(div_delay) / len(div_delay), div_ok


# ---------------------------------------------------------------------------------------------
# pfd: t_rst, skew, the pumps' charge, the windows and EARLY's offset
# ---------------------------------------------------------------------------------------------
T_REF = 4e-9
# cycle plan: 0..4 ACQ on, aligned; ACQ off at cycle 5; 5..10 aligned (lock); ACQ on at 11; 11..14
# aligned; then the offset ladder in lock mode (ps, positive = DIV after REF, UP the wider pulse)
LADDER_INT = [-3, -2, -1, 1, 2, 3, 6, 10, 14, 17, 20, 23, 26, 30, 35, 45, 60, 75, 90, 105, 120, 140, 170,
              -20, -105]


def measure_pfd(r):
    nl, vdd = r.netlist, r.vdd
    n_al = 15
    offs = [0.0] * n_al + [x * 1e-12 for x in LADDER_INT]
    ncyc = len(offs) + 1
    t0 = 1e-9
    ref = ["0", "0"]
    div = ["0", "0"]
    for k in range(ncyc):
        tr = t0 + k * T_REF
        ref += [f"{tr:.6e}", "0", f"{tr + 20e-12:.6e}", str(vdd), f"{tr + T_REF / 2:.6e}", str(vdd),
                f"{tr + T_REF / 2 + 20e-12:.6e}", "0"]
        td = tr + (offs[k] if k < len(offs) else 0)
        div += [f"{td:.6e}", "0", f"{td + 20e-12:.6e}", str(vdd), f"{td + T_REF / 2:.6e}", str(vdd),
                f"{td + T_REF / 2 + 20e-12:.6e}", "0"]
    t_acq_off = t0 + 5 * T_REF + 30e-12
    t_acq_on = t0 + 11 * T_REF + 30e-12
    t_end = t0 + ncyc * T_REF
    vm = vdd / 2
    lines = [
        "Vdd vdd 0 {vdd}",
        f"Vrefs refs 0 PWL({' '.join(ref[2:])})",
        "Rref refs ref {100*rscale}",
        f"Vdivs divs 0 PWL({' '.join(div[2:])})",
        "Rdiv divs div {100*rscale}",
        f"Vacqs acqs 0 PWL(0 {vdd} {t_acq_off:.6e} {vdd} {t_acq_off + 20e-12:.6e} 0 {t_acq_on:.6e} 0 "
        f"{t_acq_on + 20e-12:.6e} {vdd})",
        "Racq acqs acq {200*rscale}",
        "Virs irs 0 10.3", "Riref irs iref 1meg", "Cpin iref 0 {50f*cscale}",
        nl.inst("Xpfd", "pfd", pfd_nets()),
        nl.inst("Xcp1", "cp1", {**cp1_nets("up", "dn", "acq", "o1"), "UPB": "upb", "DNB": "dnb"}),
        nl.inst("Xcp2", "cp2", {**cp2_nets("up", "dn", "acq", "o2"), "UPB": "upb", "DNB": "dnb"}),
        nl.inst("Xcp3", "cp3", {**cp3_nets("up3", "dn3", "vdd", "o3"), "UP3B": "up3b", "DN3B": "dn3b"}),
        nl.inst("Xb", "bias", {k: v for k, v in bias_nets(16, 0x80, 0x80, 256, vmid="vmidb", fz="o4").items()}),
        nl.inst("Xw", "wdet", wdet_nets(0)),
        "* the logic's inputs: kit-cell gates",
        "Cln win_n 0 {0.3f*cscale}", "Clw win_w 0 {0.3f*cscale}", "Cle early 0 {0.3f*cscale}",
        "* VC and VZ held at VMID through 0 V meters (current into the node = i(meter))",
        f"Vvc vc 0 {vm}", f"Vvz vz 0 {vm}",
        "Vm1 o1 vc 0", "Vm2 o2 vz 0", "Vm3 o3 vz 0",
    ]
    if nl.has_port("bias", "VZ"):
        lines.append("Vm4 o4 vz 0")
    if not nl.has_port("bias", "VZ"):
        lines = [l for l in lines]
    lines.append(f".tran 1p {t_end:.6e} 0 2p")
    vec = "i(Vm1) i(Vm2) i(Vm3) v(up) v(dn) v(up3) v(dn3) v(win_n) v(win_w) v(early) v(acq)"
    ctrl = [".control", "set wr_singlescale", "set wr_vecnames", "run", f"wrdata pfd.txt {vec}",
            "echo pfd_done", ".endc"]
    r.run("pfd", "\n".join(lines + ctrl))
    rows = wrdata_read(os.path.join(r.dir, "pfd.txt"), 11)
    t = [x[0] for x in rows]
    col = lambda j: [x[j] for x in rows]
    i1, i2, i3 = col(1), col(2), col(3)
    up, dn, up3, dn3, wn, ww, ea = col(4), col(5), col(6), col(7), col(8), col(9), col(10)
    h = vdd / 2

    def integ(y, ta, tb):
        s = 0.0
        for k in range(1, len(t)):
            a, b = max(t[k - 1], ta), min(t[k], tb)
            if b > a:
                ya = y[k - 1] + (y[k] - y[k - 1]) * (a - t[k - 1]) / (t[k] - t[k - 1])
                yb = y[k - 1] + (y[k] - y[k - 1]) * (b - t[k - 1]) / (t[k] - t[k - 1])
                s += (ya + yb) / 2 * (b - a)
        return s

    def cyc(k):
        return t0 + k * T_REF - 0.5e-9  # a cycle window starts half a ns before its REF edge

    ivz = [a + b for a, b in zip(i2, i3)]
    # net charge a cycle at zero phase error: acquisition (cycles 3, 4), lock (8..10)
    q_acq_vc = integ(i1, cyc(3), cyc(5)) / 2
    q_acq_vz = integ(ivz, cyc(3), cyc(5)) / 2
    q_lock_vc = integ(i1, cyc(8), cyc(11)) / 3
    q_lock_vz = integ(ivz, cyc(8), cyc(11)) / 3
    # what each pump leaves at a mode change beyond its steady charge a cycle
    dq_off_vc = integ(i1, cyc(5), cyc(8)) - 3 * q_lock_vc
    dq_off_vz = integ(ivz, cyc(5), cyc(8)) - 3 * q_lock_vz
    dq_on_vc = integ(i1, cyc(11), cyc(14)) - 3 * q_acq_vc
    dq_on_vz = integ(ivz, cyc(11), cyc(14)) - 3 * q_acq_vz
    # t_rst and skews in cycle 9 (lock, aligned)
    def width(v, k):
        a = [x for x in crossings(t, v, h, True) if cyc(k) <= x < cyc(k + 1)]
        b = [x for x in crossings(t, v, h, False) if cyc(k) <= x < cyc(k + 1)]
        if not a or not b:
            fail(f"pfd: no pulse in cycle {k}")
        return a[0], b[0]
    ur, uf = width(up, 9)
    dr, df = width(dn, 9)
    u3r, u3f = width(up3, 9)
    d3r, d3f = width(dn3, 9)
    t_rst = ((uf - ur) + (df - dr)) / 2
    skew_up = ((u3r - ur) + (u3f - uf)) / 2
    skew_dn = ((d3r - dr) + (d3f - df)) / 2
    w_up3 = (u3f - u3r) - (uf - ur)  # pump 3's UP pulse against pump 1's (F9)
    w_dn3 = (d3f - d3r) - (df - dr)
    # ladder: results of cycle k read just before REF's rise of cycle k + 1
    res = []
    for j, o in enumerate(LADDER_INT):
        k = n_al + j
        tr = t0 + (k + 1) * T_REF - 5e-12
        idx = min(range(len(t)), key=lambda i: abs(t[i] - tr))
        res.append((o, wn[idx] > h, ww[idx] > h, ea[idx] > h))

    def edge(sel, inside_pred):
        ins = [abs(o) for o, *r_ in res if sel(o) and inside_pred(r_)]
        outs = [abs(o) for o, *r_ in res if sel(o) and not inside_pred(r_)]
        if not ins or not outs:
            fail(f"pfd: a window edge lies outside the ladder ({res})")
        a = max(ins)
        b = min([x for x in outs if x > a] or [math.inf])
        if b == math.inf or any(x > a for x in outs if x < b) or min(outs) < a:
            pass
        return (a + b) / 2 * 1e-12
    narrow = edge(lambda o: o > 0, lambda r_: r_[0])
    wide = edge(lambda o: o > 0, lambda r_: r_[1])
    # EARLY's offset: the net pulse at which EARLY changes, from the small offsets
    small = sorted((o, e) for o, n_, w_, e in res if abs(o) <= 6)
    lo = [o for o, e in small if not e]
    hi = [o for o, e in small if e]
    if not lo or not hi:
        fail(f"pfd: EARLY does not change sign within +-6 ps ({small})")
    early_off = (max(lo) + min(hi)) / 2 * 1e-12 if max(lo) < min(hi) else math.nan
    if math.isnan(early_off):
        fail(f"pfd: EARLY is not monotonic in the offset ({small})")
    checks = {"narrow_neg": [x for x in res if x[0] == -20], "wide_neg": [x for x in res if x[0] == -105]}
    return {
        "t_rst_s": t_rst, "skew_up3_s": skew_up, "skew_dn3_s": skew_dn, "w_up3_s": w_up3, "w_dn3_s": w_dn3,
        "q_acq_vc_c": q_acq_vc, "q_acq_vz_c": q_acq_vz, "q_lock_vc_c": q_lock_vc, "q_lock_vz_c": q_lock_vz,
        "dq_acq_off_vc_c": dq_off_vc, "dq_acq_off_vz_c": dq_off_vz, "dq_acq_on_vc_c": dq_on_vc,
        "dq_acq_on_vz_c": dq_on_vz, "win_narrow_s": narrow, "win_wide_s": wide, "early_offset_s": early_off,
    }, res, checks


# ---------------------------------------------------------------------------------------------
# params.txt for pllsim (format: model/params.hpp)
# ---------------------------------------------------------------------------------------------
def fmt(x):
    return "%.6g" % x


def write_params(path, r, lf, pumps, osc, pfd):
    (v, cols), codes = pumps[0]
    has_fine, bias_vz = pumps[1], pumps[2]
    vcs, ncoarse, table, t_div, _ = osc
    out = [f"# pllsim parameters, corner {r.corner}, from benches/model/measure.py (bench model)",
           f"# written {time.strftime('%Y-%m-%d %H:%M:%S')}; each value from the deck named beside it",
           f"corner {r.corner}", f"vdd_v {fmt(r.vdd)}", "fref_hz 250e6"]
    out += ["# lf deck: .op and .ac at the filter's ports"]
    for k in ("rz_ohm", "cz_f", "cp_f", "r_prec_ohm", "r_prez_ohm", "vmid_v"):
        out.append(f"{k} {fmt(lf[k])}")
    out += ["# osc deck: vco with buf (20 fF spine) and div (M = 16) as loads, a VC staircase a band",
            "osc_vc " + " ".join(fmt(x) for x in vcs)]
    for (k, b), fs in sorted(table.items()):
        out.append(f"osc {k} {b} " + " ".join(fmt(x) for x in fs))
    out.append(f"t_div_s {fmt(t_div)}")
    out += ["# pumps deck: each leg with its output held at V (DC sweep), codes Ip 16, TS = TZ = 0x80",
            "pump_v " + " ".join(fmt(x) for x in v)]
    neg = lambda xs: [-x for x in xs]
    sub = lambda a_, b_: [x - y for x, y in zip(a_, b_)]
    add = lambda *ls: [sum(t) for t in zip(*ls)]
    tabs = {"up1s": cols["up1s"], "dn1s": neg(cols["dn1s"]), "up1l": sub(cols["up1a"], cols["up1s"]),
            "dn1l": neg(sub(cols["dn1a"], cols["dn1s"])), "up2": cols["up2"], "dn2": neg(cols["dn2"]),
            "sink3": neg(cols["sink3"]), "src3": cols["src3"], "leak_vc": add(cols["off1"], cols["lfvc"]),
            "leak_vz": add(cols["off2"], cols["off3"], cols["lfvz"])}
    for k, xs in tabs.items():
        out.append(f"pump {k} " + " ".join(fmt(x) for x in xs))
    out.append("# pumps deck: the codes' effect at VMID (a transient through the code sets)")
    base = [c for st, c in codes if st == (16, 0x80, 0x80, 256)][0]
    i1 = lambda c: (c["up1s"] - c["dn1s"]) / 2
    for st, c in codes:
        if st[1:] == (0x80, 0x80, 256):
            out.append(f"ip_scale {st[0]} {fmt(i1(c) / i1(base))}")
        if st[0] == 16 and st[3] == 256 and st[1] == st[2]:
            out.append(f"trim_sink {st[2]} {fmt(c['sink3'] / base['sink3'])}")
            out.append(f"trim_src {st[1]} {fmt(c['src3'] / base['src3'])}")
        if has_fine and bias_vz and st[:3] == (16, 0x80, 0x80):
            out.append(f"fine {st[3]} {fmt(c['fz'] - base['fz'])}")
    if not (has_fine and bias_vz):
        out.append("default fine_step_a the bias has no fine trim into VZ yet: the plan's 0.5 nA a code")
        out.append("fine_step_a 0.5e-9")
    d = pfd[0]
    out += ["# pfd deck: pfd, cp1, cp2, cp3, bias, wdet at aligned edges and an offset ladder"]
    for k in ("t_rst_s", "skew_up3_s", "skew_dn3_s", "w_up3_s", "w_dn3_s", "q_acq_vc_c", "q_acq_vz_c",
              "q_lock_vc_c", "q_lock_vz_c", "dq_acq_off_vc_c", "dq_acq_off_vz_c", "dq_acq_on_vc_c",
              "dq_acq_on_vz_c", "early_offset_s"):
        out.append(f"{k} {fmt(d[k])}")
    out.append(f"win_int_narrow_s {fmt(d['win_narrow_s'])}")
    out.append(f"win_int_wide_s {fmt(d['win_wide_s'])}")
    if "win_frac_narrow_s" in d:
        out.append(f"win_frac_narrow_s {fmt(d['win_frac_narrow_s'])}")
        out.append(f"win_frac_wide_s {fmt(d['win_frac_wide_s'])}")
    else:
        out.append("default win_frac the fractional class was not measured: the plan's 500 ps and 1.6 ns")
        out.append("win_frac_narrow_s 500e-12")
        out.append("win_frac_wide_s 1.6e-9")
    out.append("end")
    with open(path, "w") as f:
        f.write("\n".join(out) + "\n")


def main():
    r = Runner()
    which = sys.argv[1:]
    if which and which[0] != "model":
        for w in which:
            res = {"lf": measure_lf, "pumps": measure_pumps, "osc": measure_osc, "pfd": measure_pfd}[w](r)
            print(w, res if w != "pumps" else res[0][1])
            print(f"time_{w}_s = {r.times[w]:.1f}")
        return
    lf = measure_lf(r)
    pumps = measure_pumps(r)
    osc = measure_osc(r)
    pfd = measure_pfd(r)
    params = os.path.join(r.dir, "params.txt")
    write_params(params, r, lf, pumps, osc, pfd)
    for k, t in r.times.items():
        print(f"deck {k}: {t:.1f} s")
    print(f"params: {params}")
    pllsim = os.path.join(ROOT, "build", "model", "pllsim")
    if not os.access(pllsim, os.X_OK):
        fail(f"{pllsim} is not built (make -f model/Makefile pllsim)")
    sys.stdout.flush()
    rc = subprocess.call([pllsim, "model", params, r.dir])
    if rc != 0:
        fail(f"pllsim exited with {rc}")


if __name__ == "__main__":
    main()
