#!/usr/bin/env python3
"""The oscillator's gain along a band, for the logic's gain hold (review G8; rtl/trim.sv, gainhold).

Reads the model bench's parameter file (params.txt of `signoff sim signoff/alpcap.toml model
--corner CORNER`: the `osc_vc` and `osc COARSE BAND f...` lines its osc deck measured) and prints,
for a move of d16 (sixteenths of an Ip-DAC code of ln N: d16 = 16 ln(N / N_CAL) / ln 1.041) from
the band's f(VMID), the extra Ip code that keeps Ip KVCO / N: h16 = 16 ln(K(VMID) / K(f)) / ln 1.041,
in sixteenths of a code, as the mean over every measured band and coarse code. f(VC) between the
measured VC points is the model's own interpolation (monotone cubic, model/params.cpp's pchip).

  tools/kvco_shape.py PARAMS [--sv]     a table, or (--sv) gainhold's case lines
"""
import math
import sys

R_DAC = 1.0410          # the Ip DAC's mean ratio a code (rtl/trim.sv, gainhold)
VMID = 0.35
D16 = list(range(-96, 97, 16))


def pchip_slopes(x, y):
    n = len(x)
    h = [x[i + 1] - x[i] for i in range(n - 1)]
    d = [(y[i + 1] - y[i]) / h[i] for i in range(n - 1)]
    m = [0.0] * n
    m[0], m[-1] = d[0], d[-1]
    for i in range(1, n - 1):
        if d[i - 1] * d[i] <= 0:
            m[i] = 0.0
        else:
            w1, w2 = 2 * h[i] + h[i - 1], h[i] + 2 * h[i - 1]
            m[i] = (w1 + w2) / (w1 / d[i - 1] + w2 / d[i])
    return m


def pchip(x, y, v):
    m = pchip_slopes(x, y)
    i = 0
    while i < len(x) - 2 and v > x[i + 1]:
        i += 1
    h = x[i + 1] - x[i]
    t = (v - x[i]) / h
    return ((2 * t**3 - 3 * t**2 + 1) * y[i] + (t**3 - 2 * t**2 + t) * h * m[i]
            + (-2 * t**3 + 3 * t**2) * y[i + 1] + (t**3 - t**2) * h * m[i + 1])


def read(path):
    vc, osc = None, {}
    with open(path) as f:
        for line in f:
            t = line.split('#')[0].split()
            if not t:
                continue
            if t[0] == 'osc_vc':
                vc = [float(a) for a in t[1:]]
            elif t[0] == 'osc':
                osc[(int(t[1]), int(t[2]))] = [float(a) for a in t[3:]]
    if not vc or len(vc) < 3 or not osc:
        raise SystemExit(f"kvco_shape: {path}: no osc_vc or osc lines")
    for k, ys in osc.items():
        if len(ys) != len(vc):
            raise SystemExit(f"kvco_shape: {path}: osc {k} has {len(ys)} points for {len(vc)} VC points")
    return vc, osc


def h16_of(vc, ys, d16):
    """Extra sixteenths of a code at a move d16 from f(VMID) along one band (None if unreachable)."""
    def f(v):
        return pchip(vc, ys, v)

    def k(v):
        return (f(v + 5e-3) - f(v - 5e-3)) / 1e-2
    target = f(VMID) * math.exp(d16 * math.log(R_DAC) / 16)
    lo, hi = vc[0], vc[-1]
    if not (f(lo) <= target <= f(hi)):
        return None
    for _ in range(60):
        mid = 0.5 * (lo + hi)
        lo, hi = (mid, hi) if f(mid) < target else (lo, mid)
    kv, km = k(lo), k(VMID)
    if kv <= 0 or km <= 0:
        raise SystemExit("kvco_shape: a band's gain is not positive")
    return 16 * math.log(km / kv) / math.log(R_DAC)


def table(path):
    vc, osc = read(path)
    out = []
    for d in D16:
        hs = [h for h in (h16_of(vc, ys, d) for ys in osc.values()) if h is not None]
        if not hs:
            out.append((d, None, None, None, 0))   # no band reaches it: the end of the table
            continue
        out.append((d, sum(hs) / len(hs), min(hs), max(hs), len(hs)))
    return out


def main(argv):
    if len(argv) < 2 or argv[1].startswith('-'):
        raise SystemExit(__doc__)
    rows = table(argv[1])
    if '--sv' in argv[2:]:
        print(' '.join(f"{d}:{int(round(h))}" for d, h, *_ in rows if h is not None))
    else:
        print("d16   h16_mean  h16_min  h16_max  bands")
        for d, h, lo, hi, n in rows:
            if h is None:
                print(f"{d:4d}  (no band reaches it)")
            else:
                print(f"{d:4d}  {h:8.1f}  {lo:7.1f}  {hi:7.1f}  {n:5d}")


if __name__ == '__main__':
    main(sys.argv)
