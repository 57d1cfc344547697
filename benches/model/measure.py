#!/usr/bin/env python3
"""Benches `model` and `agree`: measures the blocks at the corner, then runs pllsim.

`measure.py` (bench model) prints the rows' figures from pllsim's model bench; `measure.py agree`
(bench agree) goes on to the corner's whole transistor deck's phase step and prints step_error_pct
(its definition: above agree_main, "agree: the whole transistor deck's phase step").

Runs under signoff as a command bench (signoff sim signoff/alpcap.toml model --corner ss): it
writes short plain ngspice decks into $SIGNOFF_DIR that include $SIGNOFF_HEADER (models,
temperature, vdd, rscale, cscale, cwire) and $SIGNOFF_NETLIST (the blocks' subcircuits), runs them
one at a time, turns their results into pllsim's parameter file (params.txt, format in
model/params.hpp) and runs pllsim, which prints the rows' figures as "name = number".

The decks (each block is loaded by its next stage; REF, DIV and control inputs come through a real
source impedance with real edges; VC and VZ are held by meters where a current is measured):
  lf      Rz, Cz, Cp (.op and .ac at the ports), the preset switches' on-resistance
  pumps   every pump leg and leakage against its output voltage (DC), at several Ip and trim codes
          (bias feeding cp1, cp2, cp3 and lf); VMID's source resistance and open-circuit voltage
  osc     the oscillator with its loads (buf on the 20 fF spine, div at M = 16): a VC staircase a
          band, at a few bands (and each coarse code): f(VC, band, coarse), div's count and delay
  pfd     detector, three pumps, bias and window detector at aligned edges and then at a ladder of
          phase offsets: t_rst, UP3-UP skew, the pumps' net charge at zero phase error in each mode,
          the charge each pump leaves at a mode change, the windows and EARLY's offset; then W0 high
          and a second ladder: the fractional class's windows (review G7)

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


def by_corner(table, corner, what):
    """table[corner] for a per-corner setting; a corner the table does not name stops the bench with
    the table's name (never a silent fall-back to tt's value)."""
    if corner not in table:
        fail(f"{what}: no value for corner {corner!r} (the table names {', '.join(sorted(table))})")
    return table[corner]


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
        with open(path) as fh:
            self.ports = subckt_ports(fh.read())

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
# the bias block's outputs as the benches name them (the pfd deck starts its operating point there)
BIAS_NETS = ["vbp", "vbn", "vbpc", "vbnc", "vbpl", "vbnl", "vbp2", "vbn2", "vbp3", "vbn3"]


def fix_bus(nets):
    """Bus entries are keyed by prefix; rename the keys so they can't shadow a real port name."""
    return {(f"__bus_{k}" if isinstance(v, tuple) else k): v for k, v in nets.items()}


def cp1_nets(up, dn, acq, out):
    return {"UP": up, "UPB": inv(up), "DN": dn, "DNB": inv(dn), "ACQ": acq, "VBP": "vbp",
            "VBN": "vbn", "VBPC": "vbpc", "VBNC": "vbnc", "VBPL": "vbpl", "VBNL": "vbnl",
            "VC": out, "VDD": "vdd", "VSS": "0"}


def cp2_nets(up, dn, acq, out, dz="dzh"):
    # DZ (the rebuilt pumps, merge e15fdd6): the dump node that pump 3's buffer holds at VZ; a lone cp2 gets it from
    # the held net dzh (at the output's voltage, outside the output's meter)
    return {"UP": up, "UPB": inv(up), "DN": dn, "DNB": inv(dn), "ACQ": acq, "VBP2": "vbp2",
            "VBN2": "vbn2", "VZ": out, "DZ": dz, "VDD": "vdd", "VSS": "0"}


def cp3_nets(up3, dn3, en3, out, dz=None):
    # DZ: pump 3's buffer drives it; a lone cp3 drives a net of its own
    return {"UP3": up3, "UP3B": inv(up3), "DN3": dn3, "DN3B": inv(dn3), "EN3": en3,
            "VBP3": "vbp3", "VBN3": "vbn3", "VBPC": "vbpc", "VBNC": "vbnc", "VZ": out,
            "DZ": dz or f"dz_{out}", "VDD": "vdd", "VSS": "0"}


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
    with open(path) as fh:
        lines = fh.readlines()
    for line in lines:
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


def rising_edges(t, v, vdd):
    """Rising crossings of VDD/2 that follow a visit below 0.3 VDD (hysteresis): a waveform that
    dwells near VDD/2 and wanders across it (the ring at ff, -40 C, VC = 0.15 V, band 0, in its
    first nanoseconds: doc/failures/model-osc-ff-first-dwell.md) gives no extra edges."""
    out, armed = [], False
    lo, mid = 0.3 * vdd, 0.5 * vdd
    for i in range(1, len(t)):
        if v[i] < lo:
            armed = True
        elif armed and v[i - 1] < mid <= v[i]:
            out.append(t[i - 1] + (t[i] - t[i - 1]) * (mid - v[i - 1]) / (v[i] - v[i - 1]))
            armed = False
    return out


def integ(t, y, ta, tb):
    """Integral of the piecewise-linear y(t) from ta to tb (trapezoids, cut at ta and tb)."""
    if not t or tb <= ta or ta < t[0] or tb > t[-1]:
        fail(f"integ: the window {ta:.4g}..{tb:.4g} s does not lie inside the waveform")
    s = 0.0
    for k in range(1, len(t)):
        a, b = max(t[k - 1], ta), min(t[k], tb)
        if b > a:
            ya = y[k - 1] + (y[k] - y[k - 1]) * (a - t[k - 1]) / (t[k] - t[k - 1])
            yb = y[k - 1] + (y[k] - y[k - 1]) * (b - t[k - 1]) / (t[k] - t[k - 1])
            s += (ya + yb) / 2 * (b - a)
    return s


def pulse(t, v, level, ta, tb, what):
    """The first rising and then falling crossing of level in [ta, tb)."""
    a = [x for x in crossings(t, v, level, True) if ta <= x < tb]
    if not a:
        fail(f"{what}: no pulse between {ta * 1e9:.2f} and {tb * 1e9:.2f} ns")
    b = [x for x in crossings(t, v, level, False) if a[0] < x < tb]
    if not b:
        fail(f"{what}: a pulse that does not end before {tb * 1e9:.2f} ns")
    return a[0], b[0]


def freq_from_edges(edges, ta, tb, what):
    """Mean frequency from the rising edges inside [ta, tb]: (n - 1) periods over their span."""
    e = [x for x in edges if ta <= x <= tb]
    if len(e) < 2:
        fail(f"{what}: fewer than two edges in {(tb - ta) * 1e9:.2f} ns")
    return (len(e) - 1) / (e[-1] - e[0])


def window_edge(res, col, what, notes):
    """A window's edge from the ladder's reads res = [(offset_ps, win_n, win_w, early), ...] on its
    positive side (offsets above 2 ps): midway between the largest offset read inside and the
    smallest read outside, in s. A window that reads outside everywhere is shut (0); one that
    reads inside everywhere is given as the ladder's largest offset; a non-monotonic one fails."""
    ins = [o for o, *r_ in res if o > 2 and r_[col]]
    outs = [o for o, *r_ in res if o > 2 and not r_[col]]
    if not ins and not outs:
        fail(f"wdet: no positive offsets in the ladder ({res})")
    if not ins:  # shut: no offset reads inside (F5 at ff)
        notes.append(f"the {what} window is shut: no offset of the ladder reads inside; pllsim takes 0")
        return 0.0
    if not outs:
        notes.append(f"the {what} window is wider than the ladder: pllsim takes its largest offset, {max(ins)} ps")
        return max(ins) * 1e-12
    if max(ins) > min(outs):
        fail(f"wdet: the {what} window is not monotonic in the offset ({res})")
    return (max(ins) + min(outs)) / 2 * 1e-12


def early_offset(res):
    """EARLY's offset in s: the offset where EARLY changes from low (DIV first) to high (REF first),
    from the whole ladder (it lay between +2 and +6 ps at tt and between -25 and -2 ps at ff on main's
    detector at ec8383a: doc/failures/model-early-offset.md); a non-monotonic EARLY fails."""
    pts = sorted((o, e) for o, n_, w_, e in res)
    lo = [o for o, e in pts if not e]
    hi = [o for o, e in pts if e]
    if not lo or not hi:
        fail(f"wdet: EARLY does not change sign over the ladder ({pts})")
    if max(lo) > min(hi):
        fail(f"wdet: EARLY is not monotonic in the offset ({pts})")
    return (max(lo) + min(hi)) / 2 * 1e-12


# ---------------------------------------------------------------------------------------------
# lf: Rz, Cz, Cp and the preset switches
# ---------------------------------------------------------------------------------------------
def pump_grid(vdd):
    """The pump and leakage tables' voltage grid: 50 mV steps from 0.05 V to VDD - 0.05 V."""
    n = int(round((vdd - 0.1) / 0.05)) + 1
    return [round(0.05 + 0.05 * i, 4) for i in range(n)]


def measure_lf(r):
    nl, vdd = r.netlist, r.vdd
    vm = vdd / 2
    PUMP_V = (pump_grid(vdd)[0], pump_grid(vdd)[-1])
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
* X5: both presets off, VC and VZ held together at vl (swept): the switches' leakage into VC and VZ
* (the preset stacks' middle nodes float: in the pumps deck they stopped ff's operating point)
Vl vl 0 DC {vm}
Vm5c a5 vl 0
Vm5z b5 vl 0
{nl.inst('X5', 'lf', lf_nets('a5', 'b5', '0', '0', 'vmid'))}
.control
set wr_singlescale
set wr_vecnames
op
let rz = 0.05/(-i(V1c))
let rprec = 0.05/(-i(V3c))
let rprez = 0.05/(-i(V4z))
echo lfop rz $&rz rprec $&rprec rprez $&rprez
ac lin 1 1meg 1meg
let cp = -imag(i(V1c))/(2*pi*1e6)
let cz = -imag(i(V2z))/(2*pi*1e6)
echo lfac cp $&cp cz $&cz
dc Vl {PUMP_V[0]} {PUMP_V[1] + 1e-6} 0.05
wrdata lf_leak.txt i(Vm5c) i(Vm5z)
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
    leak = [row[1:] for row in wrdata_read(os.path.join(r.dir, "lf_leak.txt"), 2)]
    return {"leak_vc": [x[0] for x in leak], "leak_vz": [x[1] for x in leak], "rz_ohm": rz, "r_prec_ohm": rprec, "r_prez_ohm": rprez, "cp_f": cp, "cz_f": cz, "vmid_v": vm}


# ---------------------------------------------------------------------------------------------
# pumps: every leg against its output voltage, DC
# ---------------------------------------------------------------------------------------------
# The codes the codes deck reads (each DC point after a code step needs gmin stepping, so not every
# code): the Ip DAC's bits from code 16 (its five mirror stages multiply: Ip(code) is composed from
# each bit's ratio), the trims' segments and lower bits from 0x80 (the units add: composed from
# each segment's and bit's current); the fine trim at its zero code 256, one step either side and its
# ends (its units are binary: pllsim interpolates linearly between them). The composition was checked against direct readings of
# Ip codes 31 and 15 (within 0.23 %) and trim codes 255 and 127 (within 20 nA, 0.3 of a step) at tt
# and ff on main's blocks at ec8383a (doc/failures/model-pumps-deck-rebuilt-bias.md).
IP_LIST = [16, 17, 18, 20, 24, 0]
TRIM_LIST = [128, 129, 130, 132, 136, 144, 160, 192, 64, 0]
FINE_LIST = [256, 257, 511, 255, 0]


def compose_ip(m, n, notes):
    """Ip(code) / Ip(16) for every code, from the ratios of each bit (measured at 16 and 16 with the
    bit toggled); codes measured directly keep their value, and the checks' errors go to notes."""
    r = {k: m[16 | (1 << k)] / m[16] for k in range(4)}
    r4 = m[16] / m[0]
    out = {}
    for c in range(n):
        v = m[0]
        for k in range(4):
            v *= r[k] if (c >> k) & 1 else 1.0
        out[c] = v * (r4 if c & 16 else 1.0)
    out.update(m)
    return out


def compose_trim(m, n, what, notes):
    """A trim leg's current for every code: the upper two bits' segments (thermometer, read at 0, 64,
    128, 192) plus each lower bit's step (read at 128 with the bit set)."""
    w = {k: m[128 | (1 << k)] - m[128] for k in range(6)}
    out = {}
    for c in range(n):
        out[c] = m[c & 0xC0] + sum(w[k] for k in range(6) if (c >> k) & 1)
    out.update(m)
    return out


def measure_pumps(r):
    """Every pump leg against its output voltage and VMID's source, from DC operating points and a
    DC sweep (no transient: the rebuilt bias starts slowly from power-up, doc/failures/
    bias-start-settling.md, and its operating point solves at every corner, as the pump bench's
    does), at Ip 16, TS = TZ = 0x80, fine 256; then the codes' effect (measure_codes)."""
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
    ]
    vm = vdd / 2
    vsws = pump_grid(vdd)
    npts = len(vsws)
    lines = ["Vdd vdd 0 {vdd}", "Virs irs 0 10.3", "Riref irs iref 1meg", f"Vsw vsw 0 {vm}"]
    bn = bias_nets(16, 0x80, 0x80, 256)
    if bias_has_vz:
        lines.append("Vmfz o_fz vsw 0")
        bn["VZ"] = "o_fz"
    # VMID's source resistance (the presets' switches reach VMID through it): the bias's VMID pin
    # held at VDD/2 and 20 mV above through a meter: r_vmid = 20 mV / (I0 - I1), its open-circuit
    # voltage VDD/2 + I0 r_vmid
    lines.append(f"Vvmid vmidsrc 0 {vm}")
    lines.append("Vmvmid vmid vmidsrc 0")
    bn["VMID"] = "vmid"
    lines.append(nl.inst("XB", "bias", fix_bus(bn)))
    # IREF's pin: a start near its working point (10 uA into the master's diode)
    lines.append(".nodeset v(iref)=0.3")
    lines.append("* pump instances, each with one leg on, output held at vsw through a 0 V meter")
    meters = []
    for name, cell, nets in legs:
        lines.append(nl.inst(f"X_{name}", cell, nets))
        lines.append(f"Vm_{name} {nets['VC'] if cell in ('cp1', 'lf') else nets['VZ']} vsw 0")
        meters.append(name)
    if nl.has_port("cp2", "DZ"):
        lines.append("* the lone pump 2's dump node, held at the output's voltage outside its meter")
        lines.append("Vdzh dzh vsw 0")
    names = meters + (["fz"] if bias_has_vz else [])
    vecs = " ".join(f"i(Vm_{m})" for m in meters) + (" i(Vmfz)" if bias_has_vz else "")
    bnets = [n for n in BIAS_NETS if nl.has_port("bias", n)]   # the rebuilt bias (merge e15fdd6) has no VBPL, VBNL
    ctrl = [".control", "set wr_singlescale", "set wr_vecnames",
            f"dc Vvmid {vm} {vm + 0.02 + 1e-6} 0.02", "wrdata pumps_vmid.txt i(Vmvmid) v(iref) " + " ".join(f"v({n})" for n in bnets),
            f"dc Vsw {vsws[0]} {vsws[-1] + 1e-6} 0.05", f"wrdata pumps_v.txt {vecs}",
            "echo pumps_done", ".endc"]
    r.run("pumps", "\n".join(lines + ctrl))
    ncols = len(names)

    def table(fname, n):
        rows = wrdata_read(os.path.join(r.dir, fname), n)
        return [row[1:] for row in rows]

    vrows = table("pumps_vmid.txt", 2 + len(bnets))
    if len(vrows) != 2:
        fail(f"pumps: the VMID sweep has {len(vrows)} points, not 2")
    i0, i1 = vrows[0][0], vrows[1][0]
    r.bias_v = dict(zip(["iref"] + bnets, vrows[0][1:]))
    if not i0 - i1 > 0:
        fail(f"pumps: VMID's source does not load: {i0:.4g} A at VDD/2, {i1:.4g} A 20 mV above")
    r.r_vmid = 0.02 / (i0 - i1)
    r.vmid_oc = vm + i0 * r.r_vmid
    srows = table("pumps_v.txt", ncols)
    if len(srows) != npts:
        fail(f"pumps: the output sweep has {len(srows)} points, not {npts}")
    sweep = (vsws, {m: [row[j] for row in srows] for j, m in enumerate(names)})
    codes = measure_codes(r, has_fine and bias_has_vz)
    return (sweep, codes), has_fine, bias_has_vz


def code_bit_sources(prefix, ctl, nbits, vdd):
    """Code bits from one bench node: bit i of the code held on net `ctl` (the code + 0.5 V), as the
    logic's output buffers would drive the pins (bench inputs, as in benches/dac.sp)."""
    return [f"B_{prefix.lower()}{i} c_{prefix.lower()}{i} 0 V = {vdd}*(floor(v({ctl})/{1 << i}) - "
            f"2*floor(v({ctl})/{1 << (i + 1)}))" for i in range(nbits)]


def measure_codes(r, has_fine):
    """The codes' effect at VMID: the bias with pump 1's small UP and DN legs and pump 3's sink and
    source legs, outputs (and the bias's VZ pin) held at VMID; each DAC's code walks through its list
    (IP_LIST, TRIM_LIST, FINE_LIST) as a DC sweep of an index, the other codes at Ip 16, TS = TZ =
    0x80, fine 256. Each point after a code step needs gmin stepping (about 4 s in the pumps deck,
    about half that in this smaller one; 33 parallel copies in one operating point took 3 minutes)."""
    nl, vdd = r.netlist, r.vdd
    vm = vdd / 2
    nb = {k: len([p for p in nl.ports["bias"] if re.fullmatch(k + r"\d+", p.upper())]) for k in ("P", "TS", "TZ", "F")}
    has_fine = has_fine and nb["F"] > 0
    lines = ["Vdd vdd 0 {vdd}", "Virs irs 0 10.3", "Riref irs iref 1meg", f"Vsw vsw 0 {vm}",
             "* the codes: Ip (cp), both trims together (ct: TS = TZ; the sink and source legs are separate),",
             "* the fine trim (cf), each the code + 0.5 V, from a list indexed by a swept source (ki, kt, kf)"]
    lists = [("cp", "ki", "ip", IP_LIST), ("ct", "kt", "trim", TRIM_LIST)] + ([("cf", "kf", "fine", FINE_LIST)] if has_fine else [])
    for ctl, idx, _, lst in lists:
        pts = ", ".join(f"{k}, {c + 0.5}" for k, c in enumerate(lst))
        lines += [f"V{idx} {idx} 0 0", f"B{ctl} {ctl} 0 V = pwl(v({idx}), {pts})"]
    if not has_fine:
        lines.append(f"Vcf cf 0 256.5")
    lines += code_bit_sources("P", "cp", nb["P"], vdd)
    lines += code_bit_sources("TS", "ct", nb["TS"], vdd) + code_bit_sources("TZ", "ct", nb["TZ"], vdd)
    lines += code_bit_sources("F", "cf", nb["F"], vdd)
    bn = bias_nets(0, 0, 0, 0)
    for p in nl.ports["bias"]:
        if re.fullmatch(r"(P|TS|TZ|F)\d+", p.upper()):
            bn[p.upper()] = f"c_{p.lower()}"
    bn = {k: v for k, v in bn.items() if not isinstance(v, tuple)}
    bn["VZ"] = "o_fz"
    lines += [nl.inst("XB", "bias", bn), ".nodeset v(iref)=0.3", "Vmfz o_fz vsw 0"]
    legs = [("up1s", "cp1", cp1_nets("vdd", "0", "0", "o_up1s")), ("dn1s", "cp1", cp1_nets("0", "vdd", "0", "o_dn1s")),
            ("sink3", "cp3", cp3_nets("vdd", "0", "vdd", "o_sink3")), ("src3", "cp3", cp3_nets("0", "vdd", "vdd", "o_src3"))]
    for name, cell, nets in legs:
        lines += [nl.inst(f"X_{name}", cell, nets), f"Vm_{name} {nets['VC'] if cell == 'cp1' else nets['VZ']} vsw 0"]
    vecs = "i(Vm_up1s) i(Vm_dn1s) i(Vm_sink3) i(Vm_src3) i(Vmfz)"
    ctrl = [".control", "set wr_singlescale", "set wr_vecnames"]
    for _, idx, what, lst in lists:
        ctrl += [f"dc V{idx} 0 {len(lst) - 1 + 1e-6} 1", f"wrdata codes_{what}.txt {vecs}"]
    ctrl += ["echo codes_done", ".endc"]
    r.run("codes", "\n".join(lines + ctrl))
    read = {}
    for _, _, what, lst in lists:
        rows = wrdata_read(os.path.join(r.dir, f"codes_{what}.txt"), 5)
        if len(rows) != len(lst):
            fail(f"codes: the {what} list has {len(rows)} points, not {len(lst)}")
        read[what] = dict(zip(lst, [row[1:] for row in rows]))
    ipm = {c: (v[0] - v[1]) / 2 for c, v in read["ip"].items()}
    sinkm = {c: -v[2] for c, v in read["trim"].items()}
    srcm = {c: v[3] for c, v in read["trim"].items()}
    notes = []
    return {"ip": compose_ip(ipm, 1 << nb["P"], notes), "sink": compose_trim(sinkm, 1 << nb["TZ"], "sink", notes),
            "src": compose_trim(srcm, 1 << nb["TS"], "source", notes),
            "fine": {c: v[4] for c, v in read.get("fine", {}).items()}, "notes": notes}


# ---------------------------------------------------------------------------------------------
# osc: f(VC, band, coarse), the divider's count and delay
# ---------------------------------------------------------------------------------------------
OSC_TMAX_FF = "3p"       # the osc deck's largest step at ff (below)
OSC_BANDS = [0, 16, 31]  # pllsim takes the period linear in the band code between them
# A lower bound of f(coarse, band, VC level) at tt, Hz, for the dwells' lengths only. The ring tuned
# through a resistor (spice/vco.sp, G1) at the lowest level (VC 0.15 V, below its VC devices'
# threshold, where the fixed segments set f): coarse 0..3 at band 0 run at about 1.25, 1.8, 2.25, 2.6
# GHz at tt (bench osc_vcr, commit f534401: 1.307 GHz at VC = 0.2 V, code steps 1.45, 1.25, 1.15 at the
# bottom of VC); band 16 and 31 at least 1.3 and 2.0 times band 0 (the same capacitors as the ring
# before it, whose ratios were 1.43 and 2.35); levels 2..4 at least 1.05, 1.2, 1.3 times level 1 (its
# bands span 35 to 47 % over VC 0.2 .. VDD - 0.2 V, flattest at the bottom). Times the corner's speed
# (doc/vco-vcr.md: the lowest band at ss 125 C runs at 0.66 of tt 25 C, at ff 1.6 times: 0.6 and 1.1
# here, tt 0.85). A dwell too short for two rising edges stops the bench with its name.
OSC_F_LB = ([0.99e9, 1.50e9, 1.90e9, 2.20e9], {0: 1.0, 16: 1.3, 31: 2.0}, [1.0, 1.05, 1.2, 1.3])
OSC_SPEED = {"ss": 0.6, "tt": 0.85, "ff": 1.1}


def osc_f_lb(corner, k, b, i):
    g, h, u = OSC_F_LB
    bands = sorted(h)
    hb = h[max(x for x in bands if x <= b)]  # a band between measured ones: the lower one's factor
    return by_corner(OSC_SPEED, corner, "OSC_SPEED") * g[min(k, len(g) - 1)] * hb * u[min(i, len(u) - 1)]


def measure_osc(r, only=None, name="osc", vcs=None, hold=2.1):
    """The oscillator with its loads (buf on the 20 fF spine, div at M = 16), from power-up (uic: the
    ring starts by itself, F13, and the divider's operating point does not solve from nothing at ff),
    in ONE transient of dwells: for each (coarse, band) of the list, each VC level in turn, code bits
    through 200 ohm with 20 ps edges. A dwell settles (0.7 ns after a coarse change, doc/failures/
    vco-coarse-settling.md; 0.4 ns after a band change; 0.3 ns after a VC step), then holds for
    2.1 periods of the level's lower bound (osc_f_lb); f = (n - 1) periods over the span of OUTN's
    n rising edges in it (n >= 2). Largest step and reltol: at the .tran line below (a 4 ps step
    with the default reltol stopped an earlier ring at tt; 5 ps with reltol 2e-3 runs at tt).
    only: a list of (coarse, band) to measure instead of every coarse code at OSC_BANDS; vcs: the VC
    levels instead of the four below; hold: each dwell's length in periods of its lower bound (the
    bench agree measures its band on a finer grid and over longer dwells)."""
    nl, vdd = r.netlist, r.vdd
    kbits = sorted(int(p[1:]) for p in nl.ports["vco"] if re.fullmatch(r"K\d+", p.upper()))
    ncoarse = 1 << len(kbits) if kbits else 1
    pairs = only if only is not None else [(k, b) for k in range(ncoarse) for b in OSC_BANDS]
    # four VC levels over the usable VC, 0.2 .. VDD - 0.2 V; pllsim's curve is a monotone cubic
    # through them, carried on linearly beyond. The ring tuned through a resistor (G1) is curved
    # most below 0.2 V, where its VC devices turn off: levels at 0.15 and VDD - 0.15 V made the cubic
    # read the gain inside the usable VC from secants that reach outside it (at tt, band 16, 0.58 of
    # the gain at VMID at 0.25 V; doc/failures/loop-vcr-span-edge-gain.md)
    if vcs is None:
        vcs = [round(0.2 + i * (vdd - 0.40) / 3, 4) for i in range(4)]
    t_start, t_vstep = 1.0e-9, 20e-12
    dwells, t, prev = [], t_start, None
    for k, b in pairs:
        for i, v in enumerate(vcs):
            settle = 0.3e-9 if i else (0.7e-9 if prev is None or prev[0] != k else 0.4e-9)
            w = hold / osc_f_lb(r.corner, k, b, i)
            dwells.append((k, b, i, v, t, t + settle, t + settle + w))
            t += settle + w
        prev = (k, b)
    t_end = t
    ports_b = [p for p in nl.ports["vco"] if re.fullmatch(r"[BK]\d+", p.upper())]
    pts = ["0", str(dwells[0][3])]
    for j, (k, b, i, v, t0, _, _) in enumerate(dwells[1:], 1):
        pts += [f"{t0:.5e}", str(dwells[j - 1][3]), f"{t0 + t_vstep:.5e}", str(v)]
    lines = [f"Vdd vdd 0 {{vdd}}", f"Vvc vc 0 PWL({' '.join(pts)})"]
    for p in ports_b:
        m = re.fullmatch(r"([BK])(\d+)", p.upper())
        bit = lambda kb: ((kb[1] if m.group(1) == "B" else kb[0]) >> int(m.group(2))) & 1
        cur = bit(pairs[0])
        cpts = ["0", str(vdd * cur)]
        for j, (k, b) in enumerate(pairs[1:], 1):
            nxt = bit((k, b))
            if nxt != cur:
                t0 = [d[4] for d in dwells if (d[0], d[1]) == (k, b)][0]
                cpts += [f"{t0:.5e}", str(vdd * cur), f"{t0 + 20e-12:.5e}", str(vdd * nxt)]
                cur = nxt
        lines += [f"Vc_{p.lower()} cs_{p.lower()} 0 PWL({' '.join(cpts)})", f"Rc_{p.lower()} cs_{p.lower()} c_{p.lower()} {{200*rscale}}"]
    vn = vco_nets(0, 0)
    vn = {kk: v for kk, v in vn.items() if not isinstance(v, tuple)}
    for p in ports_b:
        vn[p.upper()] = f"c_{p.lower()}"
    lines.append(nl.inst("Xvco", "vco", vn))
    lines.append(nl.inst("Xbuf", "buf", {"INP": "outp", "INN": "outn", "OUT": "clkout", "VDD": "vdd", "VSS": "0"}))
    lines.append("Cspine clkout 0 {20f*cscale}  $ the 20 fF clock spine")
    lines.append(nl.inst("Xdiv", "div", {"CKP": "outp", "CKN": "outn", "M": bits("M", 16),
                                          "DIVOUT": "divout", "VDD": "vdd", "VSS": "0"}))
    # tt, ss: the loop deck's former settings (trap, reltol 2e-3, 5 ps: run lt7x1), which cut this
    # deck from 160 to 65 s at tt; the frequencies move by -0.01 to -0.7 % (most in the highest
    # bands), as the loop deck's own oscillator does. ff: 5 ps stopped at a band-code change
    # ('timestep too small' at c_b0, 3.0 ns): 2 ps and the default reltol, as before.
    # (doc/failures/model-bench-cost.md)
    tran = by_corner({"tt": [".options reltol=2e-3", f".tran 2p {t_end:.5e} 0 5p uic"],
                      "ss": [".options reltol=2e-3", f".tran 2p {t_end:.5e} 0 5p uic"],
                      "ff": [f".tran 2p {t_end:.5e} 0 {OSC_TMAX_FF} uic"]}, r.corner, "the osc deck's step")
    lines += tran
    ctrl = [".control", "set wr_singlescale", "set wr_vecnames", "run", f"wrdata {name}_tran.txt v(outn) v(divout) i(Vvc)",
            f"echo {name}_done", ".endc"]
    r.run(name, "\n".join(lines + ctrl))
    rows = wrdata_read(os.path.join(r.dir, f"{name}_tran.txt"), 3)
    tt_ = [x[0] for x in rows]
    if tt_[-1] < t_end * 0.999:
        fail(f"{name}: the transient stopped at {tt_[-1] * 1e9:.2f} ns, before {t_end * 1e9:.2f} ns")
    r.osc_cvc = osc_vc_load(tt_, [x[3] for x in rows], dwells, t_vstep)
    ro = rising_edges(tt_, [x[1] for x in rows], vdd)
    rd = rising_edges(tt_, [x[2] for x in rows], vdd)
    table = {}
    for k, b, i, v, t0, ta, tb in dwells:
        table.setdefault((k, b), []).append(freq_from_edges(ro, ta, tb, f"{name}: coarse {k} band {b} VC {v}"))
    # the divider (its own bench judges its counts): the delay from OUTN's rising edge to DIVOUT's
    div_delay = []
    for a in rd:
        prev_e = [x for x in ro if x < a]
        if a > t_start and prev_e:
            div_delay.append(a - prev_e[-1])
    if not div_delay:
        fail(f"{name}: no divider edges")
    r.osc_sim_ns = t_end * 1e9
    return vcs, ncoarse, table, sum(div_delay) / len(div_delay), True


def osc_vc_load(t, ivc, dwells, t_vstep):
    """The oscillator's load on VC (its tuning devices' gates: the ring tuned through a resistor has up
    to 900 fins of them, counted in the loop's Cp): at each VC step inside a (coarse, band) dwell group
    (not the first level, whose step comes with a code change), the charge VC's source gives over the
    step and 100 ps after it, less the current's mean over the 0.3 ns before the step, over the step
    in volts (settle.py's osc table reads its band's the same way). Returns {(coarse, band, level):
    farads}; a missing window or a non-positive charge fails."""
    out = {}
    for j, (k, b, i, v, t0, _, _) in enumerate(dwells):
        if i == 0:
            continue
        dv = v - dwells[j - 1][3]
        base = [iv for tt, iv in zip(t, ivc) if t0 - 0.3e-9 <= tt < t0]
        if not base or abs(dv) < 1e-3:
            fail(f"osc: no VC load window at coarse {k} band {b} level {i}")
        i0 = sum(base) / len(base)
        # ngspice's i(Vvc) flows into the source's + node: the charge into VC is -integral(i)
        q = -integ(t, [iv - i0 for iv in ivc], t0, t0 + t_vstep + 100e-12)
        c = q / dv
        if not c > 0:
            fail(f"osc: VC load at coarse {k} band {b} level {i} is {c:.3e} F (charge {q:.3e} C for {dv:.3f} V)")
        out[(k, b, i)] = c
    return out


def osc_vc_cp(r, osc):
    """The oscillator's VC load at each coarse code (band 16, the step from the level below VMID to the
    one above: r.osc_cvc_mid) and the coarse code the band search takes with its load."""
    vcs = osc[0]
    vm = getattr(r, "vmid_oc", r.vdd / 2)
    lv = next((i for i in range(1, len(vcs)) if vcs[i - 1] <= vm <= vcs[i]), None)
    if lv is None:
        fail(f"osc: VMID {vm} outside the osc deck's levels {vcs}")
    r.osc_cvc_mid = {k: r.osc_cvc[(k, 16, lv)] for k in range(osc[1])}
    k_s = osc_search_coarse(osc, vm)
    return k_s, r.osc_cvc_mid[k_s]


def osc_search_coarse(osc, vmid, target=16 * 250e6):
    """The coarse code the logic's band search takes (rtl/README.md, "Band search"; settle.py's
    OscFit.search): binary over K at band 16, a bit kept while f(VMID) <= target, then the nearer of K
    and K + 1; f(VMID) interpolated linearly between the osc deck's levels. Chooses which coarse code's
    VC load joins Cp in pllsim's parameters (one Cp for the corner's run)."""
    vcs, ncoarse, table = osc[0], osc[1], osc[2]
    def f_mid(k):
        fs = table[(k, 16)]
        for a in range(len(vcs) - 1):
            if vcs[a] <= vmid <= vcs[a + 1]:
                return fs[a] + (fs[a + 1] - fs[a]) * (vmid - vcs[a]) / (vcs[a + 1] - vcs[a])
        fail(f"osc: VMID {vmid} outside the osc deck's levels {vcs}")
    nbits = max(ncoarse.bit_length() - 1, 0)
    code = 0
    for b in reversed(range(nbits)):
        if f_mid(code | (1 << b)) <= target:
            code |= 1 << b
    if code + 1 < ncoarse and abs(f_mid(code + 1) - target) < abs(f_mid(code) - target):
        code += 1
    return code


# ---------------------------------------------------------------------------------------------
# pfd: t_rst, skew, the pumps' charge, the windows and EARLY's offset
# ---------------------------------------------------------------------------------------------
T_REF = 4e-9
T_LADDER = 1e-9
PFD_T0 = 1e-9    # the first REF edge (the PFD and window detector ramp up over 200 ps from 0; cycle 0 settles)
# the pfd deck's largest step by corner (below)
PFD_TMAX = {"tt": "4p", "ss": "4p", "ff": "3p"}
T_EDGE = 30e-12  # REF's and DIV's edges at their sources (as benches/wdet.sp and the loop deck)
# cycle plan, all aligned (offset 0), REF at 250 MHz: 0 settles (the PFD and window detector from
# power-up, the bias and pumps from their operating point), 1 steady with ACQ on; ACQ off at cycle 2;
# 2..4 the switch, 5 steady in lock mode; ACQ on at cycle 6; 6..8 the switch back. (The net charge
# of one steady cycle moves by up to about 1e-16 C from cycle to cycle, 25 nA over a period, at tt
# and ff alike: a second steady cycle refined nothing; the fine trim takes out such a residue.)
# Then the offset ladder (ps, positive = DIV after REF, UP the wider pulse) with ACQ on, one offset
# a cycle of T_LADDER = 1 ns (the windows and EARLY are latched on REF's fall, 0.5 ns after pulses of
# at most 0.3 ns, and read on its rise: the period bears on no figure read there; from 2 ns to 1 ns
# the windows and EARLY's offset read the same at ff, bench model, 2026-12-21): EARLY's sign, the narrow window (integer class: <= 30 ps), the wide one
# (>= 5 x narrow), and checks on the negative side (the detector measures UP XOR DN, so the
# windows are symmetric by construction).
N_ALIGNED = 9
ACQ_OFF_CYCLE, ACQ_ON_CYCLE = 2, 6
# 19 offsets: EARLY's sign change in 3 to 5 ps steps over -14..+12 ps (main's detector at 5f1cb70:
# +2.5 ps at tt and ff; the first cut's lay anywhere in -25..+6 ps, and -30 still brackets such a
# one), 4 ps steps over the narrow window's range (14 to 25 ps at the corners), then the wide
# window's (160 to 190 ps at the corners: benches/wdet.sp) in 25 ps steps near it, and one check
# on the negative side.
LADDER_INT = [-14, -9, -5, -2, 1, 4, 8, 12, 16, 20, 24, 28, 40, 90, 150, 175, 200, 250, -30]


# The fractional class (W0 high, review G7): after the integer ladder W0 rises, and a second ladder
# reads the fractional windows (spice/wdet.sp: narrow 500 to 575 ps, wide 1600 to 1750 ps at the
# corners): (offset in ps, the cycle's period in s). The pulse must end, and the window latches
# settle, before REF's fall half a period later, where the results are latched: 3 ns cycles for the
# narrow window's offsets, 5 ns for the wide one's (in 4 ns cycles its offsets near 1.7 ns end 0.1 to
# 0.3 ns before REF's fall, and ss read 1550 ps where benches/wdet.sp gives 1600 to 1750). 10 cycles,
# 40 ns.
LADDER_FRAC = [(440, 3e-9), (500, 3e-9), (540, 3e-9), (580, 3e-9), (640, 3e-9),
               (1500, 5e-9), (1600, 5e-9), (1680, 5e-9), (1760, 5e-9), (1850, 5e-9)]
W0_LEAD = 0.2e-9   # W0 rises this long before the first fractional cycle's REF edge (X is low then)


def cycle_period(k):
    """The period of cycle k: N_ALIGNED cycles of T_REF, the integer ladder's T_LADDER, then the
    fractional ladder's own."""
    if k < N_ALIGNED:
        return T_REF
    if k < N_ALIGNED + len(LADDER_INT):
        return T_LADDER
    j = k - N_ALIGNED - len(LADDER_INT)
    return LADDER_FRAC[min(j, len(LADDER_FRAC) - 1)][1]


def ref_edges(t0, n):
    """REF's rising edges from t0, cycle k lasting cycle_period(k) (n + 1 edges)."""
    out, t = [], t0
    for k in range(n + 1):
        out.append(t)
        t += cycle_period(k)
    return out


def pfd_deck(r, name, offs, t0, k_frac=None):
    """Detector, the three pumps with their bias, and the window detector, REF against DIV at the
    given offsets (one a cycle), ACQ switching off and on again among the first cycles. (Decks that
    leave pumps unbiased, or pump 3 off by EN3, as the window ladder's load stopped ff with
    'timestep too small': one deck does both jobs.)"""
    nl, vdd = r.netlist, r.vdd
    ncyc = len(offs) + 1
    tref = ref_edges(t0, ncyc)
    ref, div = [], []
    for k in range(ncyc):
        tr, half = tref[k], (tref[k + 1] - tref[k]) / 2
        ref += [f"{tr:.6e}", "0", f"{tr + T_EDGE:.6e}", str(vdd), f"{tr + half:.6e}", str(vdd),
                f"{tr + half + T_EDGE:.6e}", "0"]
        td = tr + (offs[k] if k < len(offs) else 0)
        div += [f"{td:.6e}", "0", f"{td + T_EDGE:.6e}", str(vdd), f"{td + half:.6e}", str(vdd),
                f"{td + half + T_EDGE:.6e}", "0"]
    # ACQ from the logic: a flip-flop and a kit buffer after REF's edge, through 200 ohm
    t_acq_off = tref[ACQ_OFF_CYCLE] + 30e-12
    t_acq_on = tref[ACQ_ON_CYCLE] + 30e-12
    t_end = tref[ncyc]
    vm = vdd / 2
    # W0 (the window class) from the logic like ACQ: low, then high from the fractional ladder's
    # first cycle k_frac on (none: low throughout)
    w0 = "0" if k_frac is None else (f"PWL(0 0 {tref[k_frac] - W0_LEAD:.6e} 0 "
                                     f"{tref[k_frac] - W0_LEAD + 20e-12:.6e} {vdd})")
    acq = (f"PWL(0 {vdd} {t_acq_off:.6e} {vdd} {t_acq_off + 20e-12:.6e} 0 {t_acq_on:.6e} 0 "
           f"{t_acq_on + 20e-12:.6e} {vdd})")
    # The bias, the pumps and the held outputs (every net but the detector's and the window
    # detector's) are one part, on vdd from t = 0; the PFD and the window detector the other, on
    # their own supply vddl, ramped from zero in 200 ps as benches/wdet.sp does. The first
    # part starts at its own operating point (pfd_op: the detector's outputs at rest), the second
    # from power-up: an operating point of the whole deck does not solve with main's PFD and window
    # detector (gmin and source stepping fail, then 'timestep too small' at ref; bench model at tt
    # and ff, 2026-12-20, doc/failures/model-pfd-deck-op.md), and the rebuilt bias settles far too
    # slowly from power-up (doc/failures/bias-start-settling.md).
    analog = [
        nl.inst("Xcp1", "cp1", {**cp1_nets("up", "dn", "acq", "o1"), "UPB": "upb", "DNB": "dnb"}),
        nl.inst("Xcp2", "cp2", {**cp2_nets("up", "dn", "acq", "o2", dz="dz"), "UPB": "upb", "DNB": "dnb"}),
        nl.inst("Xcp3", "cp3", {**cp3_nets("up3", "dn3", "vdd", "o3", dz="dz"), "UP3B": "up3b", "DN3B": "dn3b"}),
        "Cw_dz dz 0 {cwire}",
        "* VC and VZ held at VMID through 0 V meters (current into the node = i(meter))",
        f"Vvc vc 0 {vm}", f"Vvz vz 0 {vm}",
        "Vm1 o1 vc 0", "Vm2 o2 vz 0", "Vm3 o3 vz 0",
        "Virs irs 0 10.3", "Riref irs iref 1meg", "* the IREF pin: 50 fF", "Cpin iref 0 {50f*cscale}",
        nl.inst("Xb", "bias", bias_nets(16, 0x80, 0x80, 256, vmid="vmidb", fz="o4"))]
    if nl.has_port("bias", "VZ"):
        analog.append("Vm4 o4 vz 0")
    rest = {"up": "0", "upb": "vdd", "dn": "0", "dnb": "vdd", "up3": "0", "up3b": "vdd", "dn3": "0",
            "dn3b": "vdd", "acq": "vdd"}
    op = ["Vdd vdd 0 {vdd}"] + [f"V_{n} {n} 0 {{vdd}}" if v == "vdd" else f"V_{n} {n} 0 0" for n, v in rest.items()]
    op += analog
    bv = getattr(r, "bias_v", {})
    if bv:
        op.append(".nodeset " + " ".join(f"v({n})={v:.5g}" for n, v in bv.items()))
    text = r.run(name + "_op", "\n".join(op + [".control", "op", "print all", f"echo {name}_op_done", ".endc"]))
    skip = set(rest) | {"vdd", "vc", "vz"}
    ic = []
    for m in re.finditer(r"(?im)^\s*(?:v\()?([a-z_][^\s()#=]*)\)?\s*=\s*(\S+)\s*$", text):
        n = m.group(1).lower()
        if n in skip or n.startswith("v_"):
            continue
        try:
            ic.append(f"v({n})={float(m.group(2)):.6g}")
        except ValueError:
            continue
    if len(ic) < 20:
        fail(f"{name}_op: only {len(ic)} node voltages read")
    # The transient starts from an operating point with these nodes held at their .ic (no uic): with
    # uic every node left out of .ic, the devices' internal nodes and the held supply among them,
    # starts at 0 V, and their step at the first time point kicks the nodes coupled to them (in the
    # cycles bench's whole deck the fine trim's diode node went 0.65 V above its level and stayed
    # there: doc/failures/cycles-start-kick.md). vddl is 0 V at that point: the detector and the
    # window detector still start from power-up.
    ic += [f"v(vdd)={vdd:.6g}", f"v(vc)={vm:.6g}", f"v(vz)={vm:.6g}", f"v(acq)={vdd:.6g}", f"v(acqs)={vdd:.6g}"]
    pfdn = {**pfd_nets(), "EN3": "vddl", "VDD": "vddl"}
    # W0 through its source impedance only where the fractional ladder drives it; without the ladder
    # (bench agree) W0 stays tied low as before the fractional ladder came in: with the extra W0 node
    # held by its 200 ohm the agree deck stopped at ss ("timestep too small" at pump 3's meter
    # vm3#branch, 37 ns; the clean-clone CI of 15d82af, 2026-12-21), where the deck with W0 tied had
    # run at every corner (doc/failures/model-agree-pfd-w0.md)
    wdn = {**wdet_nets(0), "VDD": "vddl", "W0": "w0" if k_frac is not None else "0", "W1": "0"}
    lines = [
        "Vdd vdd 0 {vdd}",
        "Vddl vddl 0 PWL(0 0 200p {vdd})",
        f"Vrefs refs 0 PWL({' '.join(ref)})",
        "Rref refs ref {100*rscale}",
        f"Vdivs divs 0 PWL({' '.join(div)})",
        "Rdiv divs div {100*rscale}",
        f"Vacqs acqs 0 {acq}",
        "Racq acqs acq {200*rscale}",
    ] + ([f"Vw0s w0s 0 {w0}", "Rw0 w0s w0 {200*rscale}"] if k_frac is not None else []) + [
        nl.inst("Xpfd", "pfd", pfdn),
        nl.inst("Xw", "wdet", wdn),
        "* the logic's inputs: kit-cell gates",
        "Cln win_n 0 {0.3f*cscale}", "Clw win_w 0 {0.3f*cscale}", "Cle early 0 {0.3f*cscale}",
    ] + analog
    lines += [".ic " + " ".join(ic[i:i + 6]) for i in range(0, len(ic), 6)]
    # largest step: PFD_TMAX (3 ps ran at tt and ff; 2 ps at ff and 3 ps at tt before, after
    # benches/wdet.sp; doc/failures/model-bench-cost.md), with abstol as the loop decks'
    # (benches/logic_cosim.inc): at 4 ps and the default abstol the deck stopped at tt with "trouble
    # with node vm3#branch", pump 3's meter, at a REF edge of the ladder (bench model, 2026-12-21).
    # The first REF edge comes at PFD_T0.
    tmax = by_corner(PFD_TMAX, r.corner, "PFD_TMAX")
    lines.append(".options abstol=1e-10")
    lines.append(f".tran 1p {t_end:.6e} 0 {tmax}")
    vec = "i(Vm1) i(Vm2) i(Vm3) v(up) v(dn) v(up3) v(dn3) v(win_n) v(win_w) v(early) v(acq)"
    ctrl = [".control", "set wr_singlescale", "set wr_vecnames", "run", f"wrdata {name}.txt {vec}",
            f"echo {name}_done", ".endc"]
    r.run(name, "\n".join(lines + ctrl))
    return wrdata_read(os.path.join(r.dir, f"{name}.txt"), 11)


def measure_pfd(r, ladder=True):
    """ladder=False (bench agree): the aligned cycles alone, no windows and no EARLY offset (the
    agree run keeps ACQ on throughout, where neither bears on the loop: agree_main)."""
    vdd = r.vdd
    # aligned edges, then the offset ladder, from the operating point: the first REF edge at PFD_T0
    t0 = PFD_T0
    offs = [0.0] * N_ALIGNED
    if ladder:
        offs += [x * 1e-12 for x in LADDER_INT] + [x * 1e-12 for x, _ in LADDER_FRAC]
    k_frac = N_ALIGNED + len(LADDER_INT) if ladder else None
    rows = pfd_deck(r, "pfd", offs, t0, k_frac)
    t = [x[0] for x in rows]
    col = lambda j: [x[j] for x in rows]
    i1, i2, i3 = col(1), col(2), col(3)
    up, dn, up3, dn3 = col(4), col(5), col(6), col(7)
    h = vdd / 2

    tref = ref_edges(t0, len(offs) + 1)

    def cyc(k):
        return tref[k] - 0.5e-9  # a cycle window starts half a ns before its REF edge

    ivz = [a + b for a, b in zip(i2, i3)]
    # net charge a cycle at zero phase error: acquisition (cycle 1), lock (cycle 5)
    a, b = ACQ_OFF_CYCLE, ACQ_ON_CYCLE
    q_acq_vc = integ(t, i1, cyc(a - 1), cyc(a))
    q_acq_vz = integ(t, ivz, cyc(a - 1), cyc(a))
    q_lock_vc = integ(t, i1, cyc(b - 1), cyc(b))
    q_lock_vz = integ(t, ivz, cyc(b - 1), cyc(b))
    # what each pump leaves at a mode change beyond its steady charge a cycle (three cycles)
    dq_off_vc = integ(t, i1, cyc(a), cyc(a + 3)) - 3 * q_lock_vc
    dq_off_vz = integ(t, ivz, cyc(a), cyc(a + 3)) - 3 * q_lock_vz
    dq_on_vc = integ(t, i1, cyc(b), cyc(b + 3)) - 3 * q_acq_vc
    dq_on_vz = integ(t, ivz, cyc(b), cyc(b + 3)) - 3 * q_acq_vz
    # t_rst and skews in cycle 5 (lock, aligned)
    def width(v, k):
        return pulse(t, v, h, cyc(k), cyc(k + 1), f"pfd: cycle {k}")
    ur, uf = width(up, b - 1)
    dr, df = width(dn, b - 1)
    u3r, u3f = width(up3, b - 1)
    d3r, d3f = width(dn3, b - 1)
    t_rst = ((uf - ur) + (df - dr)) / 2
    skew_up = ((u3r - ur) + (u3f - uf)) / 2
    skew_dn = ((d3r - dr) + (d3f - df)) / 2
    w_up3 = (u3f - u3r) - (uf - ur)  # pump 3's UP pulse against pump 1's (F9)
    w_dn3 = (d3f - d3r) - (df - dr)
    fig = {
        "t_rst_s": t_rst, "skew_up3_s": skew_up, "skew_dn3_s": skew_dn, "w_up3_s": w_up3, "w_dn3_s": w_dn3,
        "q_acq_vc_c": q_acq_vc, "q_acq_vz_c": q_acq_vz, "q_lock_vc_c": q_lock_vc, "q_lock_vz_c": q_lock_vz,
        "dq_acq_off_vc_c": dq_off_vc, "dq_acq_off_vz_c": dq_off_vz, "dq_acq_on_vc_c": dq_on_vc,
        "dq_acq_on_vz_c": dq_on_vz}
    if not ladder:
        return fig, [], []
    # the ladder (lock mode): results of cycle k read just before REF's rise of cycle k + 1
    tw = t
    wn, ww, ea = col(8), col(9), col(10)
    res = []
    for j, o in enumerate(LADDER_INT):
        k = N_ALIGNED + j
        tr = tref[k + 1] - 5e-12
        idx = min(range(len(tw)), key=lambda i: abs(tw[i] - tr))
        res.append((o, wn[idx] > h, ww[idx] > h, ea[idx] > h))
    notes = []

    narrow = window_edge(res, 0, "narrow", notes)
    wide = window_edge(res, 1, "wide", notes)
    early_off = early_offset(res)
    # the negative side: what the positive side's windows predict, printed where it differs
    checks = notes
    for o, n_, w_, e_ in res:
        if o < -2 and ((abs(o) * 1e-12 < narrow) != n_ or (abs(o) * 1e-12 < wide) != w_):
            checks.append(f"offset {o} ps reads WIN_N {int(n_)} WIN_W {int(w_)}, not as the positive side's windows")
    # the fractional class's ladder (W0 high): its windows as the integer class's
    res_f = []
    for j, (o, _) in enumerate(LADDER_FRAC):
        k = N_ALIGNED + len(LADDER_INT) + j
        tr = tref[k + 1] - 5e-12
        idx = min(range(len(tw)), key=lambda i: abs(tw[i] - tr))
        res_f.append((o, wn[idx] > h, ww[idx] > h, ea[idx] > h))
    narrow_f = window_edge(res_f, 0, "fractional narrow", checks)
    wide_f = window_edge(res_f, 1, "fractional wide", checks)
    if not narrow_f or not wide_f or narrow_f >= wide_f:
        fail(f"wdet: the fractional class's windows read narrow {narrow_f * 1e12:.0f} ps, wide "
             f"{wide_f * 1e12:.0f} ps ({res_f})")
    for o, n_, w_, e_ in res_f:
        if not e_:
            checks.append(f"fractional offset {o} ps reads EARLY low (REF came first)")
    return ({**fig, "win_narrow_s": narrow, "win_wide_s": wide, "early_offset_s": early_off,
             "win_frac_narrow_s": narrow_f, "win_frac_wide_s": wide_f}, res + res_f, checks)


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
    for k in ("rz_ohm", "cz_f"):
        out.append(f"{k} {fmt(lf[k])}")
    # Cp as the loop sees it: the filter's Cp and the oscillator's load on VC (its tuning devices'
    # gates: the ring tuned through a resistor, G1), at the coarse code the band search takes
    k_s, c_vc = osc_vc_cp(r, osc)
    out.append(f"# cp_f: the filter's Cp {fmt(lf['cp_f'])} F and the oscillator's VC load {fmt(c_vc)} F at coarse {k_s}, "
               "band 16, VC step across VMID (osc deck; every coarse code: "
               + ", ".join(f"{k} {fmt(v)}" for k, v in sorted(r.osc_cvc_mid.items())) + ")")
    out.append(f"cp_f {fmt(lf['cp_f'] + c_vc)}")
    r.cp_lf = lf["cp_f"]
    for k in ("r_prec_ohm", "r_prez_ohm"):
        out.append(f"{k} {fmt(lf[k])}")
    out += ["# pumps deck: the bias's VMID pin, its source resistance and open-circuit voltage",
            f"r_vmid_ohm {fmt(r.r_vmid)}", f"vmid_v {fmt(r.vmid_oc)}"]
    out += ["# osc deck: vco with buf (20 fF spine) and div (M = 16) as loads, a VC staircase a band",
            "osc_vc " + " ".join(fmt(x) for x in vcs)]
    for (k, b), fs in sorted(table.items()):
        out.append(f"osc {k} {b} " + " ".join(fmt(x) for x in fs))
    out.append(f"t_div_s {fmt(t_div)}")
    out += ["# pumps deck: each leg with its output held at V (DC sweep), codes Ip 16, TS = TZ = 0x80; leak_vc and",
            "# leak_vz: the idle pumps (pumps deck), the fine trim at its zero code and the presets (lf deck)",
            "pump_v " + " ".join(fmt(x) for x in v)]
    neg = lambda xs: [-x for x in xs]
    sub = lambda a_, b_: [x - y for x, y in zip(a_, b_)]
    add = lambda *ls: [sum(t) for t in zip(*ls)]
    tabs = {"up1s": cols["up1s"], "dn1s": neg(cols["dn1s"]), "up1l": sub(cols["up1a"], cols["up1s"]),
            "dn1l": neg(sub(cols["dn1a"], cols["dn1s"])), "up2": cols["up2"], "dn2": neg(cols["dn2"]),
            "sink3": neg(cols["sink3"]), "src3": cols["src3"], "leak_vc": add(cols["off1"], lf["leak_vc"]),
            "leak_vz": add(cols["off2"], cols["off3"], lf["leak_vz"], *([cols["fz"]] if "fz" in cols else []))}
    for k, xs in tabs.items():
        out.append(f"pump {k} " + " ".join(fmt(x) for x in xs))
    out.append("# pumps deck: the codes' effect at VMID (DC points at a list of codes, the others at Ip 16, 0x80,")
    out.append("# 256; the Ip and trim codes not in the lists composed from their bits: IP_LIST in measure.py)")
    for c, i in sorted(codes["ip"].items()):
        out.append(f"ip_scale {c} {fmt(i / codes['ip'][16])}")
    for c in sorted(codes["sink"]):
        out.append(f"trim_sink {c} {fmt(codes['sink'][c] / codes['sink'][0x80])}")
        out.append(f"trim_src {c} {fmt(codes['src'][c] / codes['src'][0x80])}")
    for c, i in sorted(codes["fine"].items()):
        out.append(f"fine {c} {fmt(i - codes['fine'][256])}")
    for n_ in codes["notes"]:
        out.append(f"# pumps deck: {n_}")
    if not (has_fine and bias_vz):
        out.append("default fine_step_a the bias has no fine trim into VZ yet: the plan's 0.5 nA a code")
        out.append("fine_step_a 0.5e-9")
    d = pfd[0]
    out += ["# pfd deck: pfd, cp1, cp2, cp3, bias, wdet at aligned edges and an offset ladder"]
    for k in ("t_rst_s", "skew_up3_s", "skew_dn3_s", "w_up3_s", "w_dn3_s", "q_acq_vc_c", "q_acq_vz_c",
              "q_lock_vc_c", "q_lock_vz_c", "dq_acq_off_vc_c", "dq_acq_off_vz_c", "dq_acq_on_vc_c",
              "dq_acq_on_vz_c"):
        out.append(f"{k} {fmt(d[k])}")
    if "win_narrow_s" in d:
        out.append(f"early_offset_s {fmt(d['early_offset_s'])}")
        out.append(f"win_int_narrow_s {fmt(d['win_narrow_s'])}")
        out.append(f"win_int_wide_s {fmt(d['win_wide_s'])}")
    else:   # bench agree's detector deck has no ladder: pllsim keeps its plan values (model/params.hpp)
        out.append("default win_int bench agree: no offset ladder; ACQ stays on for the whole agree run, where the windows bear on nothing")
        out.append("default early_offset bench agree: no offset ladder; EARLY acts in lock alone (the fine trim)")
    if "win_frac_narrow_s" in d:
        out.append(f"win_frac_narrow_s {fmt(d['win_frac_narrow_s'])}")
        out.append(f"win_frac_wide_s {fmt(d['win_frac_wide_s'])}")
    else:   # bench agree's detector deck has no ladder (pllsim model refuses a file without them)
        out.append("default win_frac bench agree: no offset ladder; its run is integer (N = 16), where the fractional class bears on nothing")
        out.append("win_frac_narrow_s 500e-12")
        out.append("win_frac_wide_s 1.6e-9")
    out.append("end")
    with open(path, "w") as f:
        f.write("\n".join(out) + "\n")


# ---------------------------------------------------------------------------------------------
# agree: the whole transistor deck's phase step from lock against pllsim's
# ---------------------------------------------------------------------------------------------
# Definition (row agreement, agree.step_error_pct, max 20; review G11): the same loop in both
# simulators: N = 16, acquisition mode (the logic keeps ACQ on for its first 48 narrow-window cycles;
# the run is shorter), the codes of pllsim's searched lock, each loop started in its own lock (VC
# where its own oscillator runs at 4 GHz); REF steps AGREE_STEP later from edge K_STEP on. pllsim
# starts from the deck's state at edge K0 (VZ - VC, the phase error, and VC mapped onto the model's
# oscillator: the model's VC for the frequency the deck runs at) and runs with the step. Each side's
# response to the step is its phase error (DIV's arrival at the detector less REF's) at each REF edge
# from K_STEP on, less its own at edge K_STEP - 1.
# Both responses are to the step alone: pllsim's with-step run less its run without the step, and the
# deck's phase error less its own drift as pllsim follows it without the step (agree_compare).
# The figure judged is the loop's gain as each response shows it: 2 zeta omega_n of the second-order
# phase-step response fitted to it (agree_fit; for a type-2 loop e(t) = -step exp(-zeta wn t)
# (cos wd t - zeta wn / wd sin wd t), whose slope at the step is 2 zeta wn x step: the proportional
# path's gain, Ip Rz KVCO / N, so it moves with the loop's gain itself where wn and zeta alone move
# with its square root). step_error_pct = (max(r, 1/r) - 1) x 100 with r the deck's 2 zeta wn over
# the model's (agree_gain_error_pct): 30 % for a loop at 1.3 or 1/1.3 times the gain, 10 % at 1.1.
# The largest difference of the two responses in % of the step (the figure before G11, which a loop
# at 1.5 times the gain passed: it only shifts the decay in time) and each side's time to half the
# step are printed for the record. The row's figure is the acquisition mode's; the lock-mode run
# (below agree's whole deck, in agree_main) prints lock_gain_error_pct, not judged yet.
AGREE_STEP = 100e-12
AGREE_TREF0 = 4.3e-9        # REF's first edge in the pre-run (as lock_tt)
AGREE_T_PRE = 9.5e-9        # the pre-run: the loop held (FUP = FDN = 1) while the divider starts; from
                            # power-up it rises at 0.04, 1.5, 2.6, 4.6 ns, then every 16 periods (ss)
AGREE_T_REL = 7.5e-9        # the hold ends 0.3 ns after the first REF edge from this time on
AGREE_K0_AFTER = 1          # pllsim starts at the first REF edge after the hold's release
AGREE_K_STEP_AFTER = 2      # the first delayed REF edge: K_STEP = K0 + 2
AGREE_N_CMP = 10            # REF edges compared from the step on (40 ns)
AGREE_N_CMP_LOCK = 8        # in lock mode (32 ns: the gain shows in the first edges' slope; the deck's cost)
# Lock mode (G11): its own held pre-run and deck, the ACQ pin low from AGREE_ACQ_LOW_AT (the supply is
# up at 50 ps; the hold runs to about 8 ns), so that the mode change's transient (the pumps' dumps
# and the bias after the large leg and pump 2 switch off) is over inside the hold and the pre-run
# reads the held lock-mode state: the deck's frequency at its VC in lock mode and VC's and VZ's moves
# by the hold's end, from which the lock-mode deck starts so that it leaves its hold at the model's
# lock, as the acquisition deck does (both sides from the same held lock-mode state). Before, the
# lock-mode deck started from the acquisition pre-run's start with the pin falling 3.5 ns before
# the release (1 ns after it: 26.1 % at tt, 2300f7a), and its drift and pllsim's parted by more than
# the step's recovery: 16.4 / 150.9 / 42.1 % at tt / ss / ff (clean-clone CI of 338c03d).
AGREE_ACQ_LOW_AT = 1.0e-9
AGREE_TSTOP_MAX = 150e-9    # the cap set on the whole deck's length (cost)
AGREE_GRID = [-45e-3, -30e-3, -15e-3, 0.0, 15e-3, 30e-3, 45e-3]   # osc_agree's VC levels about the lock
AGREE_FREQ = 16 * 250e6


def agree_codes(pllsim, params):
    out = subprocess.run([pllsim, "agree-codes", params], capture_output=True, text=True)
    if out.returncode != 0:
        fail(f"pllsim agree-codes exited with {out.returncode}: {out.stderr.strip()}")
    m = re.search(r"agree_codes band (\d+) coarse (\d+) ip (\d+) ts (\d+) tz (\d+) fine (\d+) vc (\S+) vz (\S+) (\w+)",
                  out.stdout)
    if not m:
        fail(f"pllsim agree-codes: no codes in its output ({out.stdout.strip()[-200:]})")
    g = m.groups()
    return {"band": int(g[0]), "coarse": int(g[1]), "ip": int(g[2]), "ts": int(g[3]), "tz": int(g[4]),
            "fine": int(g[5]), "vc": float(g[6]), "vz": float(g[7]), "how": g[8]}


def osc_vc(pllsim, params, coarse, band, freq):
    """The VC at which pllsim's oscillator (its table's monotone cubic) gives freq."""
    out = subprocess.run([pllsim, "osc-vc", params, str(coarse), str(band), repr(freq)], capture_output=True, text=True)
    m = re.search(r"osc_vc (\S+)", out.stdout)
    if out.returncode != 0 or not m:
        fail(f"pllsim osc-vc {coarse} {band} {freq:.6g}: {out.stdout.strip()} {out.stderr.strip()}")
    return float(m.group(1))


def top_ports(netlist_path):
    with open(os.path.join(ROOT, "spice", "alpcap.sp")) as fh:
        ports = subckt_ports(fh.read()).get("alpcap")
    if not ports:
        fail("spice/alpcap.sp has no .subckt alpcap")
    return ports


AGREE_OP_BLOCKS = ("xcp1", "xcp2", "xcp3", "xlf", "xbias")


def top_lines(names):
    """The instance lines of spice/alpcap.sp's top whose names are in `names` (continuations joined)."""
    with open(os.path.join(ROOT, "spice", "alpcap.sp")) as fh:
        text = fh.read().replace("\n+", " ")
    body = re.search(r"(?ims)^\.subckt\s+alpcap\b[^\n]*\n(.*?)^\.ends", text).group(1)
    out = [l.strip() for l in body.splitlines() if l.strip() and l.split()[0].lower() in names]
    if len(out) != len(names):
        fail(f"agree: spice/alpcap.sp lacks one of {names}")
    return out


def agree_op(r, c, fixed_nets):
    """The bias, pumps and filter of the top at rest (the detector's outputs low, ACQ and EN3 on,
    presets off), VC and VZ held at the start's values: their DC operating point, returned as .ic
    lines for the whole deck's internal nodes (the rebuilt bias settles for over 100 ns from
    power-up, doc/failures/bias-start-settling.md, and the whole deck starts from power-up: it
    starts its bias and pumps where they settle). The blocks sit in a wrapper instance named as the
    top's (xtop), with the top's instance names, so that node names match."""
    lines_in = top_lines(AGREE_OP_BLOCKS)
    nets = []
    for l in lines_in:
        for w in l.split()[1:-1]:
            if w not in nets:
                nets.append(w)
    top = [p.upper() for p in top_ports(r.netlist.path)]
    pfd_out = ["UP", "UPB", "DN", "DNB", "UP3", "UP3B", "DN3", "DN3B"]
    ports = [n for n in nets if n.upper() in top or n.upper() in pfd_out]
    rest = {"UP": "0", "UPB": "VDD", "DN": "0", "DNB": "VDD", "UP3": "0", "UP3B": "VDD", "DN3": "0", "DN3B": "VDD",
            "ACQ": "VDD", "EN3": "VDD", "EN": "VDD", "PREC": "0", "PREZ": "0", "VSS": "0"}
    conn = []
    for n in ports:
        u = n.upper()
        conn.append(rest.get(u) or fixed_nets.get(u) or u)
    # The operating point of these blocks failed now and then at ngspice's 100 Newton iterations
    # (then gmin and source stepping, then "timestep too small" at IREF, about 100 s: at tt with VC
    # 0.3336 V or 0.32568 V, not at 0.3257 V, on the same codes); with 1000 iterations it solved at
    # each of them in about 5 s (doc/failures/model-agree-op.md). Should it fail still, it is tried
    # without the filter (below), with the bias's outputs set near the pumps deck's values
    # (.nodeset), then with VC and VZ 1 mV either side (the whole deck's .ic of VC and VZ stays the
    # start's); the first that solves gives the .ic
    # At ff it failed with 1000 iterations too, at VC 0.36253 V, 1 mV off it and at VMID, with and
    # without the .nodeset; without the filter it solved in 4 s (its preset stacks' middle nodes float
    # between two off devices, as measure_lf's comment says of the pumps deck at ff): the second try
    # leaves the filter out, and its two middle nodes (0.15 fF each) start the whole deck at 0 V.
    bv = getattr(r, "bias_v", {})
    ns = " ".join(f"v({'IREF' if n == 'iref' else 'xtop.' + n})={v:.5g}" for n, v in bv.items())
    nolf = [l for l in lines_in if l.split()[0].lower() != "xlf"]
    tries = [(0.0, ".nodeset v(IREF)=0.3", lines_in), (0.0, ".nodeset v(IREF)=0.3", nolf)] + \
            ([(0.0, ".nodeset " + ns, lines_in)] if ns else []) + \
            [(1e-3, ".nodeset v(IREF)=0.3", lines_in), (-1e-3, ".nodeset v(IREF)=0.3", lines_in)]
    for j, (dv, nodeset, blocks) in enumerate(tries):
        lines = [".subckt agree_an " + " ".join(ports)] + blocks + [".ends agree_an",
                 "Vdd VDD 0 {vdd}", "Virefs irefs 0 10.3", "Riref irefs IREF 1meg",
                 f"Vvc VC 0 {c['vc'] + dv:.5f}", f"Vvz VZ 0 {c['vz'] + dv:.5f}",
                 "xtop " + " ".join(conn) + " agree_an", nodeset, ".options itl1=1000"]
        ctrl = [".control", "op", "print all", "echo agree_op_done", ".endc"]
        try:
            text = r.run("agree_op", "\n".join(lines + ctrl))
        except SystemExit:
            text = ""
        if text and not re.search(r"(?im)^\s*xtop\.\S+\s*=?\s*-?nan", text):
            break
        if j + 1 == len(tries):
            fail(f"agree_op: no operating point in {len(tries)} tries (see agree_op.log)")
        os.replace(os.path.join(r.dir, "agree_op.log"), os.path.join(r.dir, f"agree_op_try{j + 1}.log"))
        print(f"agree: agree_op try {j + 1} found no operating point ({os.path.basename(r.dir)}/agree_op_try{j + 1}.log)")
    ic = []
    for m in re.finditer(r"(?im)^\s*(?:v\()?(xtop\.[^\s)#]+)\)?\s*=\s*(\S+)\s*$", text):
        ic.append(f"v({m.group(1)})={float(m.group(2)):.5g}")
    m = re.search(r"(?im)^\s*(?:v\()?iref\)?\s*=\s*(\S+)\s*$", text)
    if m:
        ic.append(f"v(IREF)={float(m.group(1)):.5g}")
    if len(ic) < 20:
        fail(f"agree_op: only {len(ic)} internal node voltages read")
    return ic


# The whole deck's chgtol and reltol, tried in turn: a run that stops with "timestep too small" is
# repeated with the next (agree_deck). The first is the cheapest setting that ran the screening copy;
# the others are the settings the bench had before it, in their order (the bench's runs with this
# list at tt, ss, ff: doc/failures/loop-benches-chgtol.md).
# - chgtol 1e-15, reltol 2e-3: a 20 ns copy of agree's whole deck at tt (run folder of the clean-clone
#   CI of bf8a9c7, 2026-12-21, screened at d85a416) took 4213 time points (87 rejected), 238 s, against 5274 (716),
#   299 s with chgtol 1e-16 side by side; the default chgtol (1e-14) stopped that copy at 12.37 ns.
#   ngspice's truncation test takes reltol x max(|q|, chgtol) for each charge, and a node here holds
#   about 1e-16 C: at 1e-16 it rejects a seventh of the points (doc/failures/loop-benches-chgtol.md).
# - chgtol 1e-16, reltol 2e-3: lock_tt's former chgtol with its run lt7x1's reltol.
# - chgtol 1e-16 at the default reltol: lock_tt's former settings (lt8z2 ran its whole 450 ns; lock_tt
#   now runs the default chgtol with breakpoint sources at the PFD's reset, benches/loop_tt.inc, which
#   this deck has not been tried with).
AGREE_SOLVER = ["chgtol=1e-15 reltol=2e-3", "chgtol=1e-16 reltol=2e-3", "chgtol=1e-16"]


def agree_tmax(corner):
    """The whole deck's largest step (ps): lock_tt's 5 ps (benches/loop_tt.inc); at ff 2 ps (5 ps
    stopped the held pre-run at 4.13 ns with reltol 2e-3 and at 0.82 ns at the default reltol, bench
    agree at ff, 2026-12-21; 4 ps had stopped the deck at 0.34 ns and 2 ps ran:
    doc/failures/model-agree-timestep.md)."""
    return by_corner({"tt": 5.0, "ss": 5.0, "ff": 2.0}, corner, "agree_tmax")


def agree_deck(r, c, name, tref0, t_hold, tstop, ic, k_step=None, acq_low_from=None):
    """The whole transistor deck (spice/alpcap.sp with every block, the logic through d_cosim as
    benches/logic_cosim.inc hooks it up), from power-up (uic) with the bias, pumps and filter at
    their operating point (ic) and VC and VZ at c['vc'], c['vz']; REF's edges from tref0, AGREE_STEP
    later from edge k_step on (None: no step). Until t_hold the loop is held: FUP = FDN = 1 through
    200 ohm, so pump 1's legs (and pump 2's, with ACQ) are on against each other whatever the
    detector does while the divider starts (from power-up it rises at 0, 1.0, 2.2, 4.6 ns at tt:
    doc/failures/model-agree-start.md), as lock_tt holds its loop. Solver settings and the code
    bits' 2 kohm are lock_tt's (benches/loop_tt.inc: the settings that ran its whole 450 ns).
    acq_low_from (s): the top's ACQ pin from the bench instead of the logic (a source through 100 ohm
    and a kit buffer cell, as the logic's outputs reach it), high until then and low after (lock
    mode); the logic's own ACQ then drives its buffer alone."""
    vdd = r.vdd
    ports = top_ports(r.netlist.path)
    code = {"B": c["band"], "K": c["coarse"], "P": c["ip"], "TS": c["ts"], "TZ": c["tz"], "F": c["fine"]}
    fixed = {"REF": "REF", "IREF": "IREF", "EN": "VDD", "PREC": "0", "PREZ": "0", "FUP": "FHOLD", "FDN": "FHOLD",
             "EN3": "VDD", "ACQ": "ACQ", "W0": "0", "W1": "0", "CLKOUT": "CLKOUT", "DIVOUT": "DIVOUT",
             "WIN_N": "WIN_N", "WIN_W": "WIN_W", "EARLY": "EARLY", "VC": "VC", "VZ": "VZ", "VDD": "VDD",
             "VSS": "0"}
    acq_net = "ACQ"
    if acq_low_from is not None:
        fixed["ACQ"] = acq_net = "ACQP"
    nets, code_r, code_nets = [], [], {}
    for p in ports:
        u = p.upper()
        if u in fixed:
            nets.append(fixed[u])
            continue
        m = re.fullmatch(r"(B|K|P|TS|TZ|F|M)(\d+)", u)
        if not m:
            fail(f"agree: top port {p} has no net in benches/model/measure.py (agree_deck)")
        if m.group(1) == "M":
            nets.append(u)        # from the logic (logic_cosim.inc)
        else:
            rail = "VDD" if (code[m.group(1)] >> int(m.group(2))) & 1 else "0"
            nets.append("c" + u)
            code_r.append(f"Rc_{u.lower()} {rail} c{u} 2k")
            code_nets[u] = rail
    # REF: 30 ps edges through 100 ohm, edges from tref0, AGREE_STEP later from k_step on
    pts, k = ["0", "0"], 0
    while True:
        tr = tref0 + k * T_REF + (AGREE_STEP if k_step is not None and k >= k_step else 0)
        if tr > tstop:
            break
        pts += [f"{tr:.6e}", "0", f"{tr + 30e-12:.6e}", str(vdd), f"{tr + 2e-9:.6e}", str(vdd),
                f"{tr + 2e-9 + 30e-12:.6e}", "0"]
        k += 1
    if ic is None:
        ic = agree_op(r, c, code_nets)
    tmax = agree_tmax(r.corner)
    vvp = os.path.join(ROOT, "build", "rtl", "alpcap_cosim.vvp")
    kit = os.path.join(ROOT, "build", "kitcells.sp")
    for f in (vvp, kit):
        if not os.path.exists(f):
            fail(f"{f} is missing (make -f rtl/Makefile)")
    args = [vvp, "+nint=16", "+nfrac=0", f"+coarse={c['coarse']}", f"+band={c['band']}", f"+ip={c['ip']}",
            f"+ts={c['ts']}", f"+tz={c['tz']}", f"+fine={c['fine']}", "+retrim_off=1", "+progress=10"]
    lines = [f".include {kit}", f".include {os.path.join(ROOT, 'spice', 'alpcap.sp')}",
             "* the supply ramps in 50 ps from 0 (with VDD at its value from 0 and 5 ps the deck stopped at",
             "* 0.11 ns with the TSPC divider, doc/failures/model-agree-timestep.md); d_cosim's 20 ps delay",
             "* stays above the largest step",
             "Vdd VDD 0 PWL(0 0 50p {vdd})",
             f"Vrefs refs 0 PWL({' '.join(pts)})", "Rref refs REF 100",
             f"Vholds holds 0 PWL(0 {vdd} {t_hold:.6e} {vdd} {t_hold + 20e-12:.6e} 0)",
             "Rhold holds FHOLD 200",
             "Virefs irefs 0 10.3", "Riref irefs IREF 1meg", "Cspine CLKOUT 0 {20f*cscale}",
             "* each code bit through 2 kohm from its rail, as lock_tt (a kit x1 cell's output resistance)"]
    if acq_low_from is not None:
        lines += ["* the ACQ pin from the bench: high, then low from the time given (lock mode), through 100 ohm",
                  "* and a kit buffer cell as the logic's outputs (benches/logic_cosim.inc)",
                  f"Vacqp acqp_s 0 PWL(0 {vdd} {acq_low_from:.6e} {vdd} {acq_low_from + 20e-12:.6e} 0)",
                  "Racqp acqp_s acqp_d 100", "xb_acqp 0 VDD acqp_d ACQP HB1xp67_ASAP7_75t_R"]
    lines += code_r
    lines += ["xtop " + " ".join(nets) + " alpcap",
              ".model lg_logic d_cosim(simulation=\"ivlng\" delay=20e-12",
              "+ sim_args=[" + " ".join(f'"{a}"' for a in args) + "])",
              f".include {os.path.join(ROOT, 'benches', 'logic_cosim.inc')}",
              f".ic v(VC)={c['vc']:.5f} v(VZ)={c['vz']:.5f}",
              "* the bias, pumps and filter start at their operating point (agree_op deck)"]
    lines += [".ic " + " ".join(ic[i:i + 6]) for i in range(0, len(ic), 6)]
    lines += ["* solver: trap (signoff's header), xtrtol 7 (in .control), abstol 1e-10 (benches/logic_cosim.inc),",
              "* the largest step agree_tmax(); chgtol and reltol from AGREE_SOLVER, in turn after a stop",
              "AGREE_SOLVER_LINE",
              f".tran {tmax:g}p {tstop:.4e} 0 {tmax:g}p uic"]
    ctrl = [".control", "set wr_singlescale", "set wr_vecnames", "set xtrtol=7",
            f"save v(REF) v(DIVOUT) v(VC) v(VZ) v({acq_net})", "run", "rusage all",
            f"wrdata {name}_deck.txt v(REF) v(DIVOUT) v(VC) v(VZ) v({acq_net})", f"echo {name}_done", ".endc"]
    # A stop "Timestep too small" repeats the deck with AGREE_SOLVER's next setting (the stopped log
    # kept as NAME_stopped.log, NAME_stopped2.log ...); any other stop, or the last setting's, fails.
    text = "\n".join(lines + ctrl)
    for k, opts in enumerate(AGREE_SOLVER):
        try:
            r.run(name, text.replace("AGREE_SOLVER_LINE", f".options {opts}"))
            break
        except SystemExit:
            log = open(os.path.join(r.dir, name + ".log")).read()
            if "imestep too small" not in log or k == len(AGREE_SOLVER) - 1:
                raise
            kept = f"{name}_stopped{k + 1 if k else ''}"
            os.replace(os.path.join(r.dir, name + ".log"), os.path.join(r.dir, kept + ".log"))
            print(f"agree: {name} stopped ('timestep too small', {kept}.log) with {opts}; repeated with "
                  f"{AGREE_SOLVER[k + 1]}")
            r.times[name + "_stopped"] = r.times.get(name + "_stopped", 0.0) + r.times[name]
    rows = wrdata_read(os.path.join(r.dir, f"{name}_deck.txt"), 5)
    if rows[-1][0] < tstop * 0.999:
        fail(f"{name}: the deck stopped at {rows[-1][0] * 1e9:.2f} ns, before {tstop * 1e9:.0f} ns")
    r.sim_ns = getattr(r, "sim_ns", 0.0) + tstop * 1e9
    return rows, ic


def agree_pre(r, c, pllsim, params, name, acq_low_from=None):
    """A short run of the whole deck, held (FUP = FDN = 1) throughout: the divider's rising edges once
    it runs regularly, and the deck's own frequency at its VC (the last divider period, VC's mean
    over it). Returns (edges, f_deck, vc_mean, vc_model) with vc_model the model's VC for f_deck.
    acq_low_from: the ACQ pin low from then on (the lock-mode pre-run), as agree_deck."""
    rows, ic = agree_deck(r, c, name, AGREE_TREF0, AGREE_T_PRE + 1e-9, AGREE_T_PRE, None, acq_low_from=acq_low_from)
    t = [x[0] for x in rows]
    de = [x for x in rising_edges(t, [x[2] for x in rows], r.vdd) if x > 3.5e-9]
    if len(de) < 2 or not 0.9 * T_REF < de[-1] - de[-2] < 1.1 * T_REF:
        fail(f"{name}: the divider runs no regular 4 ns period by {AGREE_T_PRE * 1e9:.0f} ns (edges {de})")
    f_deck = 16 / (de[-1] - de[-2])
    vc_mean = integ(t, [x[3] for x in rows], de[-2], de[-1]) / (de[-1] - de[-2])
    vc_model = osc_vc(pllsim, params, c["kq"], c["band"], f_deck)
    print(f"agree: {name}: VC {c['vc']:.5f} V at the start, {vc_mean:.5f} V over the last divider period; the deck "
          f"runs at {f_deck / 1e9:.5f} GHz ({(f_deck / AGREE_FREQ - 1) * 100:+.3f} %), where the model's oscillator "
          f"has VC {vc_model:.5f} V (model - deck {(vc_model - vc_mean) * 1e3:+.2f} mV); divider edges "
          f"{', '.join(f'{x * 1e9:.3f}' for x in de[-3:])} ns")
    return de, f_deck, vc_mean, vc_model, ic, rows


def phase_errors(t, ref, div, vdd):
    """Each REF rising edge's phase error: the nearest DIV rising edge within half a period, less
    REF's edge (s); None where there is none."""
    re_ = crossings(t, ref, vdd / 2)
    de = crossings(t, div, vdd / 2)
    out = []
    for tr in re_:
        near = [d for d in de if abs(d - tr) < T_REF / 2]
        out.append((tr, min(near, key=lambda d: abs(d - tr)) - tr if near else None))
    return out


def agree_params(r, params, c):
    """The chosen band's own tuning curve, on a finer VC grid about the searched lock's VC and over
    longer dwells (osc_agree deck: the osc deck's loads and settings): the bench model's table has
    four VC levels over the whole range, and its monotone cubic between them ran 0.5 % fast at tt
    (doc/failures/model-agree-baseline.md) and put the lock 17 mV off the deck's at ss
    (doc/failures/model-agree-start.md). Writes params_agree.txt: params.txt with the oscillator
    table replaced by this band's curve on that grid (the agree run never leaves the band)."""
    vcs = [round(c["vc"] + d, 4) for d in AGREE_GRID]
    _, _, tab, _, _ = measure_osc(r, only=[(c["kq"], c["band"])], name="osc_agree", vcs=vcs, hold=6)
    fs = tab[(c["kq"], c["band"])]
    with open(params) as fh:
        text = fh.read()
    if not text.rstrip().endswith("end"):
        fail(f"{params} does not end with 'end'")
    out = []
    for line in text.rstrip()[:-3].splitlines():
        if line.startswith("osc_vc ") or line.startswith("osc "):
            continue
        out.append(line)
    # Cp with the oscillator's VC load at the searched lock's coarse code (write_params took the one
    # its search rule predicted from the osc deck)
    cp = r.cp_lf + r.osc_cvc_mid[c["kq"]]
    out = [f"cp_f {fmt(cp)}" if line.startswith("cp_f ") else line for line in out]
    out += [f"# cp_f: the filter's Cp and the oscillator's VC load at the searched coarse code {c['kq']}",
            "# osc_agree deck: the chosen band alone, on a finer VC grid about the searched lock (bench agree)",
            "osc_vc " + " ".join(fmt(x) for x in vcs),
            f"osc {c['kq']} {c['band']} " + " ".join(fmt(x) for x in fs), "end"]
    path = os.path.join(r.dir, "params_agree.txt")
    with open(path, "w") as fh:
        fh.write("\n".join(out) + "\n")
    print("agree: osc_agree: " + ", ".join(f"{v:.4f} V {f / 1e9:.4f} GHz" for v, f in zip(vcs, fs)))
    return path, vcs, fs


AGREE_FIT_MIN = 6           # the fewest REF edges a fit takes (three parameters' worth twice over)


def agree_shape(t, g, wn2):
    """The second-order type-2 loop's phase error after a unit phase step at t = 0, in units of the
    step: exp(-a t) (cos w t - a/w sin w t), a = g/2 = zeta wn, w = sqrt(wn2 - a^2); cosh and sinh
    where the loop is overdamped, 1 - a t where it is critically damped. Its slope at t = 0 is -g."""
    a = g / 2
    d = wn2 - a * a
    out = []
    for x in t:
        if abs(d) * x * x < 1e-10:
            out.append(math.exp(-a * x) * (1.0 - d * x * x / 2 - a * x * (1.0 - d * x * x / 6)))
        elif d > 0:
            w = math.sqrt(d)
            out.append(math.exp(-a * x) * (math.cos(w * x) - a * math.sin(w * x) / w))
        else:
            w = math.sqrt(-d)   # the decay folded into each exponential: no overflow when overdamped
            ep, em = math.exp((w - a) * x), math.exp((-w - a) * x)
            out.append((ep + em) / 2 - a * (ep - em) / (2 * w))
    return out


def _nelder_mead(f, x0, step, iters=400):
    """Nelder-Mead on a few parameters (no scipy here); returns (x, f(x))."""
    n = len(x0)
    pts = [list(x0)] + [[x0[j] + (step[j] if j == i else 0.0) for j in range(n)] for i in range(n)]
    val = [f(p) for p in pts]
    for _ in range(iters):
        order = sorted(range(n + 1), key=lambda i: val[i])
        pts, val = [pts[i] for i in order], [val[i] for i in order]
        if abs(val[-1] - val[0]) <= 1e-14 * (abs(val[0]) + 1e-30):
            break
        c = [sum(p[j] for p in pts[:-1]) / n for j in range(n)]
        xr = [c[j] + (c[j] - pts[-1][j]) for j in range(n)]
        fr = f(xr)
        if fr < val[0]:
            xe = [c[j] + 2 * (c[j] - pts[-1][j]) for j in range(n)]
            fe = f(xe)
            pts[-1], val[-1] = (xe, fe) if fe < fr else (xr, fr)
        elif fr < val[-2]:
            pts[-1], val[-1] = xr, fr
        else:
            xc = [c[j] + 0.5 * (pts[-1][j] - c[j]) for j in range(n)]
            fc = f(xc)
            if fc < val[-1]:
                pts[-1], val[-1] = xc, fc
            else:
                pts = [pts[0]] + [[pts[0][j] + 0.5 * (p[j] - pts[0][j]) for j in range(n)] for p in pts[1:]]
                val = [val[0]] + [f(p) for p in pts[1:]]
    i = min(range(n + 1), key=lambda i: val[i])
    return pts[i], val[i]


def agree_fit(t, h, step, what):
    """2 zeta omega_n (1/s) and omega_n^2 (1/s^2) of the second-order phase-step response that fits
    h (s: one side's response to a REF step of `step` s, at times t from the step's edge) in least
    squares, with the rms residue in % of the step. The response starts at -step (REF later: DIV
    early) and decays towards 0. Too few points, a point that is not a number, or a response that
    does not start near -step or does not decay fails."""
    if len(t) != len(h) or len(t) < AGREE_FIT_MIN:
        fail(f"agree: {what}: {len(h)} points to fit ({len(t)} times), at least {AGREE_FIT_MIN} needed")
    if any(not (isinstance(x, (int, float)) and math.isfinite(x)) for x in list(t) + list(h)):
        fail(f"agree: {what}: a time or phase error that is not a number")
    if any(b <= a for a, b in zip(t, t[1:])) or t[0] != 0:
        fail(f"agree: {what}: times do not rise from 0 at the step")
    y = [x / -step for x in h]   # in units of the step, 1 at the step's edge
    if not 0.7 < y[0] < 1.3:
        fail(f"agree: {what}: the response at the step's edge is {h[0] * 1e12:.1f} ps, not near {-step * 1e12:.0f} ps")
    if not abs(y[-1]) < 0.9 * y[0]:
        fail(f"agree: {what}: the response does not decay ({h[0] * 1e12:.1f} ps to {h[-1] * 1e12:.1f} ps)")
    t1 = t[1]
    g0 = max(-math.log(max(min(y[1] / y[0], 0.999), 1e-3)) / t1, 1e3)

    def cost(p):
        g, wn2 = math.exp(p[0]), math.exp(p[1])
        return sum((a - b) ** 2 for a, b in zip(y, agree_shape(t, g, wn2)))
    # a coarse grid about the one-cycle decay (g x 1/4 .. 4, wn^2 over g^2 x 1/100 .. 10), then Nelder-Mead
    best = None
    for i in range(17):
        for j in range(17):
            p = [math.log(g0) + math.log(16) * (i / 16 - 0.5), math.log(g0 * g0) + math.log(1000) * j / 16 - math.log(100)]
            c = cost(p)
            if best is None or c < best[1]:
                best = (p, c)
    p, c = _nelder_mead(cost, best[0], [0.05, 0.2])
    return math.exp(p[0]), math.exp(p[1]), 100 * math.sqrt(c / len(y))


def agree_t_half(t, h, step):
    """The time from the step's edge at which the response first comes within half the step of 0
    (linear between REF edges); None if it does not within the points."""
    for k in range(1, len(t)):
        a, b = -h[k - 1] / step, -h[k] / step
        if a > 0.5 >= b:
            return t[k - 1] + (t[k] - t[k - 1]) * (a - 0.5) / (a - b)
    return None


def agree_gain_error_pct(g_deck, g_model):
    """(max(r, 1/r) - 1) x 100, r = g_deck / g_model: the same for a deck at 1.3 times the model's
    gain and at 1/1.3 times it. Non-positive or non-finite gains fail."""
    for g, who in ((g_deck, "deck"), (g_model, "model")):
        if not (math.isfinite(g) and g > 0):
            fail(f"agree: the {who}'s fitted 2 zeta wn is {g}")
    r = g_deck / g_model
    return (max(r, 1 / r) - 1) * 100


def agree_judge(t, deck, model, step, mode):
    """Both sides' responses at the same REF edges (times t from the step's edge): each one's fitted
    2 zeta wn, omega_n, rms residue and time to half the step, and the gain error of the deck
    against the model (%). Prints them; returns a dict."""
    gd, wd, rd = agree_fit(t, deck, step, f"{mode}: the deck's response")
    gm, wm, rm = agree_fit(t, model, step, f"{mode}: the model's response")
    err = agree_gain_error_pct(gd, gm)
    th_d, th_m = agree_t_half(t, deck, step), agree_t_half(t, model, step)
    f = lambda x: f"{x * 1e9:.2f} ns" if x is not None else "not within the edges"
    print(f"agree: {mode}: 2 zeta wn (1/us): deck {gd * 1e-6:.2f}, model {gm * 1e-6:.2f}; wn (Mrad/s): deck "
          f"{math.sqrt(wd) * 1e-6:.2f}, model {math.sqrt(wm) * 1e-6:.2f}; fits' rms residue {rd:.2f} and {rm:.2f} % of "
          f"the step; time to half the step: deck {f(th_d)}, model {f(th_m)}; gain error {err:.2f} %")
    return {"g_deck": gd, "g_model": gm, "wn2_deck": wd, "wn2_model": wm, "gain_error_pct": err,
            "t_half_deck": th_d, "t_half_model": th_m}


def agree_align(r, c, pllsim, pa, vc_m, dz, vg, fg, name, n_cmp, acq_low_from=None):
    """The held pre-run (agree_pre, NAME) from the model's lock (VC vc_m, VZ vc_m + dz) and what the
    whole deck of that mode takes from it: delta (the model's VC less the deck's at the frequency the
    deck runs at), the start moved by VC's and VZ's moves by the hold's end, REF's first edge, the
    hold's end, and the edges k0 (pllsim's start), k_step, k_last (n_cmp edges from the step on) and
    the run's end. acq_low_from: lock mode (the ACQ pin low from then on in the pre-run and the
    deck). Returns a dict."""
    mode = "lock mode" if acq_low_from is not None else "acquisition mode"
    start = dict(c, vc=vc_m, vz=vc_m + dz)
    de, f_d, vc_d, vc_fm, _, pre = agree_pre(r, start, pllsim, pa, name, acq_low_from)
    delta = vc_fm - vc_d
    # REF's source edge 15 ps (half its ramp) before the divider's crossing; the hold ends 0.3 ns
    # after the first REF edge from AGREE_T_REL on (the divider runs regularly, the logic is out of
    # reset, and both detector inputs have fired and reset it)
    tref_pre = de[-1] - 15e-12
    while tref_pre - T_REF > 1e-9:
        tref_pre -= T_REF
    k_rel = 0
    while tref_pre + k_rel * T_REF < AGREE_T_REL:
        k_rel += 1
    t_rel = tref_pre + k_rel * T_REF + 0.3e-9
    tp = [x[0] for x in pre]
    def at(col, tx):
        """The pre-run's waveform at tx (carried on linearly over its last divider period past its end)."""
        y = [x[col] for x in pre]
        if tx <= tp[-1]:
            i = next(i for i in range(1, len(tp)) if tp[i] >= tx)
            return y[i - 1] + (y[i] - y[i - 1]) * (tx - tp[i - 1]) / (tp[i] - tp[i - 1])
        ya, yb = at(col, de[-2]), y[-1]
        return yb + (yb - ya) * (tx - tp[-1]) / (tp[-1] - de[-2])
    sh_c, sh_z = vc_m - at(3, t_rel), vc_m + dz - at(4, t_rel)
    j = max(1, min(len(vg) - 1, next((i for i in range(len(vg)) if vg[i] >= vc_m), len(vg) - 1)))
    kv = (fg[j] - fg[j - 1]) / (vg[j] - vg[j - 1])     # KVCO: the osc_agree curve's segment at the lock
    dt_rel = -kv * sh_c / AGREE_FREQ      # relative change of every divider interval from the start on
    # REF's edge k_rel (the hold's last) on the divider's edge moved so; DIV runs at 4 GHz from there
    tref0 = (tref_pre + k_rel * T_REF) * (1 + dt_rel) - k_rel * T_REF
    t_hold = tref0 + k_rel * T_REF + 0.3e-9
    start = dict(c, vc=vc_m + sh_c, vz=vc_m + dz + sh_z)
    print(f"agree: {mode}: the hold moves VC by {-sh_c * 1e3:+.2f} mV and VZ by {-sh_z * 1e3:+.2f} mV by its end at "
          f"{t_rel * 1e9:.3f} ns: the whole deck starts at VC {start['vc']:.5f} V, VZ {start['vz']:.5f} V; "
          f"KVCO {kv / 1e9:.3f} GHz/V, REF's edges {dt_rel * 100:+.3f} % of their time")
    k0 = k_rel + AGREE_K0_AFTER
    k_step = k0 + AGREE_K_STEP_AFTER
    k_last = k_step + n_cmp - 1
    tstop = tref0 + k_last * T_REF + AGREE_STEP + 1e-9
    if tstop > AGREE_TSTOP_MAX:
        fail(f"agree: {mode}: the run would last {tstop * 1e9:.1f} ns, over {AGREE_TSTOP_MAX * 1e9:.0f} ns")
    print(f"agree: {mode}: REF from {tref0 * 1e9:.3f} ns, the hold ends at {t_hold * 1e9:.3f} ns; pllsim starts at edge {k0}, "
          f"the step at edge {k_step}, the run ends at {tstop * 1e9:.2f} ns")
    return {"start": start, "delta": delta, "tref0": tref0, "t_hold": t_hold, "k0": k0, "k_step": k_step,
            "k_last": k_last, "tstop": tstop}


def agree_main(r, params, pllsim):
    c = agree_codes(pllsim, params)
    nk = len([p for p in r.netlist.ports["vco"] if re.fullmatch(r"K\d+", p.upper())])
    c["kq"] = min(c["coarse"], (1 << nk) - 1) if nk else 0   # no coarse code on the vco: pllsim reads coarse 0
    print(f"agree: codes band {c['band']} coarse {c['coarse']} Ip {c['ip']} TS {c['ts']} TZ {c['tz']} "
          f"fine {c['fine']}, VC {c['vc']:.4f} V, VZ {c['vz']:.4f} V ({c['how']}, the model bench's table)")
    pa, vg, fg = agree_params(r, params, c)
    # the model's lock: where its oscillator (the fine table) runs at 4 GHz; VZ keeps the searched
    # lock's offset from VC
    dz = c["vz"] - c["vc"]
    vc_m = osc_vc(pllsim, pa, c["kq"], c["band"], AGREE_FREQ)
    print(f"agree: the model's lock on the chosen band's own curve: VC {vc_m:.5f} V "
          f"({(vc_m - c['vc']) * 1e3:+.2f} mV from the model bench's table)")
    # the deck's own lock: a held pre-run from the model's lock gives the divider's edges, the deck's
    # frequency against the model's curve (delta: the model's VC less the deck's at the frequency the
    # deck runs at) and how far the start moves VC and VZ by the hold's end (at ss VC dipped from
    # 0.314 to 0.253 V in the supply's ramp and came back through Rz to 0.311 V by 14 ns, VZ lost 3 mV);
    # the whole deck then starts that much higher, so that it leaves the hold at the model's lock,
    # and REF's edges move with the divider's (the oscillator faster by KVCO x the shift from the
    # start on)
    a = agree_align(r, c, pllsim, pa, vc_m, dz, vg, fg, "agree_pre", AGREE_N_CMP)
    start, delta, tref0, t_hold = a["start"], a["delta"], a["tref0"], a["t_hold"]
    k0, k_step, k_last, tstop = a["k0"], a["k_step"], a["k_last"], a["tstop"]
    # (the bias, pumps and filter's operating point again, at the moved start: agree_op, a few seconds)
    rows, ic = agree_deck(r, start, "agree", tref0, t_hold, tstop, None, k_step=k_step)
    acq, worst, pure = agree_compare(r, c, pllsim, pa, rows, k0, k_step, k_last, tstop, delta, "acquisition mode", "agree")
    # lock mode (G11): its own held pre-run from the model's lock with the ACQ pin low from
    # AGREE_ACQ_LOW_AT (agree_align: the deck's frequency in lock mode against the model's curve, and
    # VC's and VZ's moves through the hold in lock mode), then its own whole deck from the start so
    # moved, pin low from the same time, released at its lock in lock mode with the step two edges
    # later; pllsim with ACQ low throughout from the deck's state at edge K0 (agree-run's lock_mode):
    # both sides from the same held lock-mode state, and a clean step in lock mode (a second step
    # after the first one's comparison would carry the acquisition step's remainder into lock mode:
    # with the model as the deck at 1.3 times the gain its figure read 18 % instead of 31 %).
    # AGREE_N_CMP_LOCK edges compared (the cost: doc/failures/model-agree-gain-blind.md).
    b = agree_align(r, c, pllsim, pa, vc_m, dz, vg, fg, "agree_lock_pre", AGREE_N_CMP_LOCK,
                    acq_low_from=AGREE_ACQ_LOW_AT)
    print(f"agree: lock mode: ACQ low from {AGREE_ACQ_LOW_AT * 1e9:.3f} ns in its pre-run and deck; the model's VC "
          f"less the deck's {b['delta'] * 1e3:+.2f} mV in lock mode ({delta * 1e3:+.2f} mV in acquisition)")
    rows_l, _ = agree_deck(r, b["start"], "agree_lock", b["tref0"], b["t_hold"], b["tstop"], None, k_step=b["k_step"],
                           acq_low_from=AGREE_ACQ_LOW_AT)
    lock, worst_l, pure_l = agree_compare(r, c, pllsim, pa, rows_l, b["k0"], b["k_step"], b["k_last"], b["tstop"],
                                          b["delta"], "lock mode", "agree_lock")
    decks = ("agree_op", "osc_agree", "agree_pre", "agree_pre_stopped", "agree_stopped", "agree", "agree_lock_pre",
             "agree_lock_pre_stopped", "agree_lock_stopped", "agree_lock")
    t_agree = sum(r.times.get(k, 0.0) for k in decks)
    print(f"agree: whole-deck ns {r.sim_ns:.1f}; agree decks {t_agree:.0f} s (whole deck: acquisition {r.times['agree']:.0f} s, "
          f"lock mode {r.times['agree_lock']:.0f} s), all decks {sum(r.times.values()):.0f} s")
    print(f"step_shape_pct = {worst / AGREE_STEP * 100:.6g}")
    print(f"lock_shape_pct = {worst_l / AGREE_STEP * 100:.6g}")
    print(f"acq_gain_deck_per_us = {acq['g_deck'] * 1e-6:.6g}")
    print(f"acq_gain_model_per_us = {acq['g_model'] * 1e-6:.6g}")
    print(f"acq_gain_error_pct = {acq['gain_error_pct']:.6g}")
    print(f"lock_gain_deck_per_us = {lock['g_deck'] * 1e-6:.6g}")
    print(f"lock_gain_model_per_us = {lock['g_model'] * 1e-6:.6g}")
    print(f"lock_gain_error_pct = {lock['gain_error_pct']:.6g}")
    print(f"agree_lock_deck_s = {r.times['agree_lock']:.1f}")
    print(f"agree_lock_pre_s = {r.times['agree_lock_pre']:.1f}")
    # the row's figure: the acquisition mode's gain error. Lock mode's is printed beside it and not
    # judged: a judged figure must first pass at tt, ss and ff (its deck started off its own lock
    # until its held pre-run in lock mode; the figures of each form: doc/failures/model-agree-gain-blind.md)
    print(f"step_error_pct = {acq['gain_error_pct']:.6g}")


def agree_compare(r, c, pllsim, pa, rows, k0, k_step, k_last, tstop, delta, mode, tag):
    """One deck's step against pllsim's from the deck's state at edge k0 (lock mode when tag names the
    lock-mode deck: pllsim's lock_mode, and the deck's ACQ pin checked low from k0 on). Writes
    TAG_start.txt, pllsim's output in TAG_model/ and TAG_compare.txt (plot_agree's input); prints each
    edge; returns agree_judge's dict, the largest difference of the responses and the largest against
    the model's with-less-without response (s)."""
    lock = tag == "agree_lock"
    t = [x[0] for x in rows]
    pe = phase_errors(t, [x[1] for x in rows], [x[2] for x in rows], r.vdd)
    if len(pe) <= k_last:
        fail(f"agree: {mode}: only {len(pe)} REF edges in the deck, not {k_last + 1}")
    for k in range(k0, k_last + 1):
        if pe[k][1] is None:
            fail(f"agree: {mode}: no DIV edge near REF's edge {k} in the deck")
    tr0, pe0 = pe[k0]
    i0 = min(range(len(t)), key=lambda i: abs(t[i] - tr0))
    vc0, vz0 = rows[i0][3], rows[i0][4]
    if lock and max(x[5] for x in rows if x[0] >= tr0) > r.vdd / 2:
        fail(f"agree: {mode}: the deck's ACQ pin is not low from edge {k0} on")
    start_f = os.path.join(r.dir, f"{tag}_start.txt")
    with open(start_f, "w") as f:
        for k in ("band", "coarse", "ip", "ts", "tz", "fine"):
            f.write(f"{k} {c[k]}\n")
        f.write(f"vc {vc0 + delta:.6g}\nvz {vz0 + delta:.6g}\npe0 {pe0:.6g}\nstep {AGREE_STEP:.6g}\n"
                f"k_step {k_step - k0}\nt_end {tstop - tr0 + 2 * T_REF:.6g}\n" + ("lock_mode 1\n" if lock else ""))
    print(f"agree: {mode}: the deck at edge {k0} ({tr0 * 1e9:.3f} ns): VC {vc0:.5f} V, VZ {vz0:.5f} V, phase error "
          f"{pe0 * 1e12:.2f} ps; pllsim starts at VC {vc0 + delta:.5f} V, VZ {vz0 + delta:.5f} V")
    mdir = os.path.join(r.dir, f"{tag}_model")
    os.makedirs(mdir, exist_ok=True)
    rc = subprocess.call([pllsim, "agree-run", pa, mdir, start_f])
    if rc != 0:
        fail(f"pllsim agree-run exited with {rc} ({mode})")
    model, nostep = {}, {}
    with open(os.path.join(mdir, "agree_model.txt")) as fh:
        for line in fh:
            if line.startswith("#"):
                continue
            k, _, e_step, e_none = line.split()
            model[int(k) + k0] = float(e_step)
            nostep[int(k) + k0] = float(e_none)
    for k in range(k0, k_last + 1):
        if k not in model:
            fail(f"agree: {mode}: REF edge {k} has no phase error in the model")
    if lock:
        # pllsim's own record: ACQ low at every edge (column acq of agree_model_wave.txt)
        with open(os.path.join(mdir, "agree_model_wave.txt")) as fh:
            acqs = [int(l.split()[6]) for l in fh if l.strip() and not l.startswith("#")]
        if not acqs or any(acqs):
            fail(f"agree: {mode}: pllsim's ACQ is not low throughout ({len(acqs)} records)")
    print(f"agree: {mode}: REF edge, phase error (ps): deck, model with the step, model without it")
    for k in range(k0, k_step):
        print(f"agree: {k:3d} {pe[k][1] * 1e12:9.2f} {model[k] * 1e12:9.2f} {nostep[k] * 1e12:9.2f}")
    base_d, base_m = pe[k_step - 1][1], model[k_step - 1]
    worst, pure = 0.0, 0.0
    n0 = nostep[k_step - 1]
    cmp_lines = [f"# bench agree, {mode}: REF edge, its time in the deck (s), the deck's response to the step, the model's (s),",
                 "# each less the model's own drift without the step (the responses the figure is fitted to)"]
    print(f"agree: {mode}: REF edge, deck phase error (ps), deck's response, model's response, difference (ps)")
    for k in range(k_step, k_last + 1):
        h, g = pe[k][1] - base_d, model[k] - base_m
        cmp_lines.append(f"{k} {pe[k][0]:.6e} {h - (nostep[k] - n0):.6e} {g - (nostep[k] - n0):.6e}")
        print(f"agree: {k:3d} {pe[k][1] * 1e12:9.2f} {h * 1e12:9.2f} {g * 1e12:9.2f} {(h - g) * 1e12:9.2f}")
        worst = max(worst, abs(h - g))
        pure = max(pure, abs(h - (model[k] - nostep[k])))
    with open(os.path.join(r.dir, f"{tag}_compare.txt"), "w") as f:
        f.write("\n".join(cmp_lines) + "\n")
    # for the record: against the model's step response alone (with the step less without it), which
    # leaves out the model's own drift from the deck's state but keeps the deck's
    print(f"agree: {mode}: {k_last - k_step + 1} REF edges compared from the step on; largest difference "
          f"{worst / AGREE_STEP * 100:.3g} % of the step, against the model's run with the step less its run without "
          f"it {pure / AGREE_STEP * 100:.3g} %")
    # the figure judged (G11): the loop's gain as each response shows it, 2 zeta wn of the fitted
    # phase-step response (the definition above agree's constants), on the responses to the step
    # alone: pllsim's run with the step less its run without it, and the deck's phase error less its
    # own drift as pllsim (started from the deck's state) follows it without the step (in lock mode
    # the drift from the start was as large as a quarter of the step's recovery over the 8 edges and
    # moved pllsim's 2 zeta wn from 11.1 to 6.8 /us: tt, a copy of the lock-mode deck, 2026-12-21)
    tk = [(k - k_step) * T_REF for k in range(k_step, k_last + 1)]
    hd = [pe[k][1] - base_d - (nostep[k] - n0) for k in range(k_step, k_last + 1)]
    hm = [model[k] - nostep[k] - (base_m - n0) for k in range(k_step, k_last + 1)]
    print(f"agree: {mode}: the model's drift without the step over the compared edges "
          f"{(nostep[k_last] - n0) * 1e12:+.2f} ps (taken out of both responses)")
    return agree_judge(tk, hd, hm, AGREE_STEP, mode), worst, pure

# ---------------------------------------------------------------------------------------------
# lock codes: what the logic's calibration gives at tt, for lock_tt's start (make lock-codes)
# ---------------------------------------------------------------------------------------------
# The model bench at tt compares benches/lock_codes.inc with the codes its own measurement gives
# (lock_codes_compare, review G10): band, coarse, Ip, TS and TZ must be equal; the fine code may lie
# within LOCK_FINE_TOL codes: the fine trim dithers by a step about its equilibrium, and pllsim's
# "settled" takes a median over 8 blocks of 512 cycles that lies within a step of the 8 blocks before,
# so two runs on equal blocks may stop a step either side (a code is about 0.6 ps of static error at
# tt: 89 codes gave 54 ps, review G10); VC and VZ within LOCK_V_TOL: the start's frequency offset is
# set 20 mV below VC (benches/loop_tt.inc, dvc), so 2 mV moves it by a tenth; tau_lock within 2 %.
LOCK_FINE_TOL = 2
LOCK_V_TOL = 2e-3
LOCK_TAU_TOL = 0.02
LOCK_CODE_KEYS = ("coarse", "band", "ip", "ts", "tz", "fine")
LOCK_CODE_BITS = {"coarse": ("K", 2), "band": ("B", 5), "ip": ("P", 5), "ts": ("TS", 8), "tz": ("TZ", 8),
                  "fine": ("F", 9)}


def lock_codes_of(pllsim, params):
    """Runs pllsim lock-codes on a params file; returns (codes, groups of its line): codes holds
    coarse, band, ip, ts, tz, fine (int), vc, vz (V) and tau_lock (s: Rz x 10 Cz from the params, the
    lock-mode integral tail's time constant as settle takes it)."""
    out = subprocess.run([pllsim, "lock-codes", params], capture_output=True, text=True)
    print(out.stdout, end="")
    if out.returncode != 0:
        fail(f"pllsim lock-codes exited with {out.returncode}: {out.stderr.strip()}")
    m = re.search(r"lock_codes coarse (\d+) band (\d+) ip (\d+) ts (\d+) tz (\d+) fine (\d+) vc (\S+) vz (\S+) "
                  r"lock (\d) settled (\d) t_lock_us (\S+) t_settle_us (\S+) pe_ps (\S+)", out.stdout)
    if not m:
        fail("pllsim lock-codes: no codes in its output")
    g = m.groups()
    c = {"coarse": int(g[0]), "band": int(g[1]), "ip": int(g[2]), "ts": int(g[3]), "tz": int(g[4]), "fine": int(g[5]),
         "vc": float(g[6]), "vz": float(g[7])}
    if g[8] != "1":
        fail("pllsim lock-codes: LOCK is low at the end")
    kv = {}
    with open(params) as f:
        for line in f:
            w = line.split()
            if len(w) == 2 and w[0] in ("rz_ohm", "cz_f"):
                kv[w[0]] = float(w[1])
    if len(kv) != 2 or not (kv["rz_ohm"] > 0 and kv["cz_f"] > 0):
        fail(f"lock codes: no Rz and Cz in {params}")
    c["tau_lock"] = kv["rz_ohm"] * 10 * kv["cz_f"]
    return c, g


def lock_codes_read(path):
    """The codes of a lock_codes.inc, read three ways: the V sources on the pins (bits), the .param
    code_* lines, and the logic's run arguments (+coarse= ... +fine=); fails unless all three agree and
    every bit, parameter and argument is there. Returns the codes with vc, vz and tau_lock."""
    try:
        with open(path) as f:
            text = f.read()
    except OSError as e:
        fail(f"lock codes: can't read {path}: {e}")
    src = {}
    for m in re.finditer(r"^V(\w+)\s+(\w+)\s+0\s+(\S+)\s*$", text, re.M):
        v = m.group(3)
        if v not in ("0", "{vdd}"):
            fail(f"lock codes: {path}: pin source V{m.group(1)} at {v}, neither 0 nor {{vdd}}")
        src[m.group(2).upper()] = 1 if v == "{vdd}" else 0
    par = dict(re.findall(r"\b(code_\w+|vc0|vz0|tau_lock)=(\S+)", text))
    args = dict(re.findall(r'"\+(coarse|band|ip|ts|tz|fine)=(\d+)"', text))
    c = {}
    for k in LOCK_CODE_KEYS:
        pre, n = LOCK_CODE_BITS[k]
        missing = [f"{pre}{i}" for i in range(n) if f"{pre}{i}" not in src]
        if missing:
            fail(f"lock codes: {path}: no source on {', '.join(missing)}")
        pins = sum(src[f"{pre}{i}"] << i for i in range(n))
        if f"code_{k}" not in par or k not in args:
            fail(f"lock codes: {path}: no code_{k} parameter or +{k}= argument")
        try:
            pv, av = int(par[f"code_{k}"]), int(args[k])
        except ValueError:
            fail(f"lock codes: {path}: code_{k}={par[f'code_{k}']} is not a code")
        if not pins == pv == av:
            fail(f"lock codes: {path}: {k} is {pins} on the pins, {pv} in code_{k}, {av} in the logic's arguments")
        c[k] = pins
    m = re.search(r"^\* Measured at corner (\S+), temp (\S+), vdd (\S+) ", text, re.M)
    if not m:
        fail(f"lock codes: {path}: no 'Measured at corner ..., temp ..., vdd ...' line")
    c["at"] = (m.group(1), m.group(2), m.group(3))
    for k, name in (("vc", "vc0"), ("vz", "vz0"), ("tau_lock", "tau_lock")):
        try:
            c[k] = float(par[name])
        except (KeyError, ValueError):
            fail(f"lock codes: {path}: no number in .param {name}")
    return c


def lock_codes_compare(want, have_path):
    """Differences between the codes a measurement gives (want) and those of a lock_codes.inc: a list of
    lines, empty when they agree within the tolerances above."""
    have = lock_codes_read(have_path)
    diff = []
    for k in ("coarse", "band", "ip", "ts", "tz"):
        if have[k] != want[k]:
            diff.append(f"{k}: {have[k]} in the deck, {want[k]} from the measurement")
    if abs(have["fine"] - want["fine"]) > LOCK_FINE_TOL:
        diff.append(f"fine: {have['fine']} in the deck, {want['fine']} from the measurement (tolerance {LOCK_FINE_TOL} codes)")
    for k in ("vc", "vz"):
        if abs(have[k] - want[k]) > LOCK_V_TOL:
            diff.append(f"{k}0: {have[k]:.4f} V in the deck, {want[k]:.4f} V from the measurement (tolerance {LOCK_V_TOL * 1e3:g} mV)")
    if abs(have["tau_lock"] / want["tau_lock"] - 1) > LOCK_TAU_TOL:
        diff.append(f"tau_lock: {have['tau_lock'] * 1e9:.1f} ns in the deck, {want['tau_lock'] * 1e9:.1f} ns from the measurement")
    return diff


def lock_codes_main(r, params, pllsim):
    """Runs pllsim lock-codes on the measured blocks and writes $SIGNOFF_DIR/lock_codes.inc in the form
    of benches/lock_codes.inc (a V source for each code bit, .param lines with the codes, VC, VZ and
    tau_lock, the lg_logic model line); make lock-codes copies it into benches/."""
    c, g = lock_codes_of(pllsim, params)
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                                text=True).stdout.strip() or "unknown"
        dirty = subprocess.run(["git", "status", "--porcelain", "--", "spice", "benches/model", "model", "rtl"],
                               cwd=ROOT, capture_output=True, text=True).stdout.strip()
    except OSError:
        commit, dirty = "unknown", ""
    when = time.strftime("%Y-%m-%d %H:%M UTC", time.gmtime())
    vdd = "{vdd}"

    def src(name, port, bit):
        return f"V{name} {port} 0 {vdd if bit else 0}"

    L = ["* GENERATED by `make lock-codes` (benches/model/measure.py lockcodes through `signoff sim signoff/alpcap.toml",
         f"* lock_codes --corner tt`, pllsim lock-codes), {when}, commit {commit}"
         + (" (with uncommitted changes in spice/, rtl/, model/ or benches/model/)" if dirty else "") + ". Do not edit:",
         "* rerun `make lock-codes`. Codes for the typical-corner loop run (lock_tt), tied to the rails; the",
         "* model bench at tt fails when its own measurement gives other codes (measure.py, lock_codes_compare).",
         f"* Measured at corner {r.corner}, temp {os.environ.get('SIGNOFF_TEMP', '?')}, vdd {r.vdd:g} (the model bench compares at these alone).",
         "* Model figures at tt: the bench model's decks measured the blocks at the corner; pllsim ran the",
         "* logic (rtl/alpcap_logic.sv, Verilated) through its calibration at N = 16:",
         "* band search, gain (Ip code), sink and source trims, LOAD, lock, then in lock until the fine trim",
         f"* settled (the fine code's median over 8 blocks of 512 REF cycles within a step of the 8 before, TS and TZ"
         f" unchanged{'' if g[9] == '1' else ': NOT SETTLED within 400 us'}).",
         f"* Lock {float(g[10]):.1f} us after START, {float(g[11]):.1f} us more in lock; mean phase error then {float(g[12]):.1f} ps.",
         f"* Oscillator: coarse {c['coarse']} (K1 K0), band {c['band']} (B4..B0)."]
    L += [src(f"b{i}", f"B{i}", (c["band"] >> i) & 1) for i in range(5)]
    L += [src(f"k{i}", f"K{i}", (c["coarse"] >> i) & 1) for i in range(2)]
    L += [f"* Ip code {c['ip']} (P4..P0); pump-3 source trim TS {c['ts']} (0x{c['ts']:02X}), sink trim TZ {c['tz']} "
          f"(0x{c['tz']:02X}); fine trim {c['fine']} (F8..F0, 256 = none)."]
    L += [src(f"p{i}", f"P{i}", (c["ip"] >> i) & 1) for i in range(5)]
    L += [src(f"ts{i}", f"TS{i}", (c["ts"] >> i) & 1) for i in range(8)]
    L += [src(f"tz{i}", f"TZ{i}", (c["tz"] >> i) & 1) for i in range(8)]
    L += [src(f"f{i}", f"F{i}", (c["fine"] >> i) & 1) for i in range(9)]
    L += ["* The same codes as numbers, for the deck's check of its pins at the end (benches/loop_tt.inc).",
          ".param " + " ".join(f"code_{k}={c[k]}" for k in LOCK_CODE_KEYS),
          "* VC and VZ at the start: where the model holds lock with these codes (means over 64 REF cycles at a block's end at that fine code).",
          f".param vc0={c['vc']:.4f} vz0={c['vz']:.4f}",
          "* The lock-mode integral tail's time constant, Rz x 10 Cz as the filter deck measured them (lock_tt's hold rule).",
          f".param tau_lock={c['tau_lock']:.4e}",
          "* The logic with the same N and codes (its run arguments), warm-started near lock (benches/logic_cosim.inc),",
          "* inside benches/lock_cosim.sv (its bit 14: the logic's codes moved from these, or CAL_FAIL).",
          '.model lg_logic d_cosim(simulation="ivlng" delay=20e-12',
          '+ sim_args=["$ROOT/build/lock/lock_cosim.vvp" "+nint=16" "+nfrac=0" '
          f'"+coarse={c["coarse"]}" "+band={c["band"]}" "+ip={c["ip"]}"',
          f'+ "+ts={c["ts"]}" "+tz={c["tz"]}" "+fine={c["fine"]}" "+progress=25"])']
    path = os.path.join(r.dir, "lock_codes.inc")
    with open(path, "w") as f:
        f.write("\n".join(L) + "\n")
    back = lock_codes_read(path)
    if any(back[k] != c[k] for k in LOCK_CODE_KEYS):
        fail(f"lock codes: {path} reads back {back}, written from {c}")
    print(f"lock_codes: wrote {path}")
    for k in LOCK_CODE_KEYS:
        print(f"lock_codes_{k} = {c[k]}")
    print(f"lock_codes_vc_v = {c['vc']:.5g}")
    print(f"lock_codes_vz_v = {c['vz']:.5g}")
    print(f"lock_codes_tau_ns = {c['tau_lock'] * 1e9:.5g}")
    print(f"lock_codes_settled = {g[9]}")


def main():
    r = Runner()
    which = sys.argv[1:]
    if which and which[0] not in ("model", "agree", "lockcodes"):
        for w in which:
            res = {"lf": measure_lf, "pumps": measure_pumps, "osc": measure_osc, "pfd": measure_pfd}[w](r)
            print(w, res if w != "pumps" else res[0][1]["notes"])
            print(f"time_{w}_s = {r.times[w]:.1f}")
        return
    lf = measure_lf(r)
    pumps = measure_pumps(r)
    osc = measure_osc(r)
    # the bench agree's detector deck leaves out the offset ladder (windows, EARLY): its run keeps ACQ
    # on (the logic needs 48 narrow-window cycles in a row to turn it off; the run has at most 37), where
    # neither bears on the loop (pllsim agree-run gave the same phase errors to the last digit with
    # the measured windows and EARLY offset and with the plan's, tt, 2026-12-21)
    pfd = measure_pfd(r, ladder=not (which and which[0] == "agree"))
    for note in pfd[2]:
        print(f"note: pfd: {note}")
    for note in pumps[0][1]["notes"]:
        print(f"note: pumps: {note}")
    params = os.path.join(r.dir, "params.txt")
    write_params(params, r, lf, pumps, osc, pfd)
    for k, t in r.times.items():
        print(f"deck {k}: {t:.1f} s")
    print(f"params: {params}")
    pllsim = os.path.join(ROOT, "build", "model", "pllsim")
    if not os.access(pllsim, os.X_OK):
        fail(f"{pllsim} is not built (make -f model/Makefile pllsim)")
    sys.stdout.flush()
    if which and which[0] == "agree":
        agree_main(r, params, pllsim)
        return
    if which and which[0] == "lockcodes":
        lock_codes_main(r, params, pllsim)
        return
    rc = subprocess.call([pllsim, "model", params, r.dir])
    if rc != 0:
        fail(f"pllsim exited with {rc}")
    # lock_tt's codes (review G10): at the corner, temperature and supply that benches/lock_codes.inc was
    # measured at (tt, 25 C, 0.7 V), the codes this measurement gives against that file's
    inc = os.path.join(ROOT, "benches", "lock_codes.inc")
    at = lock_codes_read(inc)["at"]
    if (r.corner, os.environ.get("SIGNOFF_TEMP", ""), f"{r.vdd:g}") == at:
        sys.stdout.flush()
        want, _ = lock_codes_of(pllsim, params)
        diff = lock_codes_compare(want, inc)
        for d in diff:
            print(f"note: lock codes: {d}")
        print(f"lock_codes_differ = {len(diff)}")
        if diff:
            fail("benches/lock_codes.inc differs from the codes this measurement gives: run `make lock-codes`")


if __name__ == "__main__":
    main()
