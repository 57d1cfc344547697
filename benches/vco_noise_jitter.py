"""Post script of the bench vco_noise: the oscillator's tuning-path noise, referred
to VC, to phase noise and to jitter through the locked loop's high-pass.

The deck (benches/vco_noise.inc) writes two files in its run folder ($SIGNOFF_DIR):
  vco_noise.txt      ngspice wrdata columns "f  vn_total  f  vn_flicker" (V/sqrt(Hz) at VC, the
                     tuning path's devices only)
  vco_noise_op.txt   lines "name = number": f0_ghz, kvco_ghz_per_v (measured at the point)
and this script prints, as name = number:
  vn_vc_white_nv     least VC-referred density over 10..125 MHz (the path's white floor), nV/sqrt(Hz)
  vn_vc_1mhz_nv      the density at 1 MHz, nV/sqrt(Hz) (flicker: BSIM-CMG's defaults, the kit's
                     cards set no flicker parameters)
  vn_vc_1mhz_flicker_nv   the flicker part of it
  l_1mhz_dbc         L(1 MHz) = 10 log10(Sphi / 2), Sphi = (KVCO vn / f)^2 (narrow-band FM)
  jit_fcM_ps         rms jitter 10 kHz..125 MHz of that phase noise through the locked loop's
                     high-pass, |1 - H|^2 ~ f^2 / (f^2 + fc^2), fc the loop's crossover (1.5 and
                     2.5 MHz: the span of doc/results.md's bw_lock figures), at f0
  jit_white_fcM_ps   the same for the white floor alone (a constant density)
A missing, short or garbled input fails (exit 1): no figure is printed from it.
"""
import math
import os
import sys

F_LO = 10e3       # integration band of the jitter row
F_HI = 125e6
FCS = (1.5e6, 2.5e6)


class NoiseInputError(Exception):
    pass


def read_wrdata(path):
    """ngspice wrdata table with two vectors: rows 'f v1 f v2'. Returns (f, v1, v2)."""
    f, a, b = [], [], []
    with open(path) as fh:
        for n, line in enumerate(fh, 1):
            s = line.split()
            if not s:
                continue
            if len(s) != 4:
                raise NoiseInputError("%s:%d: expected 4 columns, got %d" % (path, n, len(s)))
            try:
                x = [float(t) for t in s]
            except ValueError:
                raise NoiseInputError("%s:%d: not a number: %r" % (path, n, line.strip()))
            if x[0] != x[2]:
                raise NoiseInputError("%s:%d: the two frequency columns differ" % (path, n))
            if any(not math.isfinite(t) for t in x) or x[0] <= 0 or x[1] < 0 or x[3] < 0:
                raise NoiseInputError("%s:%d: bad value %r" % (path, n, line.strip()))
            f.append(x[0])
            a.append(x[1])
            b.append(x[3])
    check_grid(f)
    return f, a, b


def check_grid(f):
    if len(f) < 2:
        raise NoiseInputError("fewer than two frequency points")
    for i in range(1, len(f)):
        if not f[i] > f[i - 1]:
            raise NoiseInputError("frequencies not rising at point %d" % i)
    if f[0] > F_LO * (1 + 1e-9) or f[-1] < F_HI * (1 - 1e-9):
        raise NoiseInputError("the table spans %.4g..%.4g Hz, not the band %.4g..%.4g Hz"
                              % (f[0], f[-1], F_LO, F_HI))


def read_figures(path, names):
    got = {}
    with open(path) as fh:
        for line in fh:
            s = line.split("=")
            if len(s) == 2 and s[0].strip() in names:
                try:
                    got[s[0].strip()] = float(s[1])
                except ValueError:
                    raise NoiseInputError("%s: not a number: %r" % (path, line.strip()))
    for n in names:
        if n not in got or not math.isfinite(got[n]) or got[n] == 0:
            raise NoiseInputError("%s: no figure %s (or zero)" % (path, n))
    return got


def loglog(f, v, x):
    """Density at x, straight lines between the table's points on log-log axes."""
    if x < f[0] * (1 - 1e-12) or x > f[-1] * (1 + 1e-12):
        raise NoiseInputError("%.4g Hz is outside the table" % x)
    for i in range(1, len(f)):
        if x <= f[i]:
            lo, hi = i - 1, i
            break
    if v[lo] <= 0 or v[hi] <= 0:
        return v[lo] + (v[hi] - v[lo]) * (x - f[lo]) / (f[hi] - f[lo])
    t = math.log(x / f[lo]) / math.log(f[hi] / f[lo])
    return math.exp(math.log(v[lo]) + t * (math.log(v[hi]) - math.log(v[lo])))


def phase_variance(f, vn, kvco_hz_per_v, fc, f1=F_LO, f2=F_HI, per_decade=400):
    """Integral over f1..f2 of Sphi(f) |HP(f)|^2 with Sphi = (K vn(f) / f)^2 and
    |HP|^2 = f^2 / (f^2 + fc^2): the integrand is K^2 vn^2 / (f^2 + fc^2). Trapezoids on a
    log grid of per_decade points a decade, vn interpolated log-log. rad^2."""
    check_grid(f)
    n = max(2, int(math.ceil(per_decade * math.log10(f2 / f1))))
    s = 0.0
    prev = None
    for i in range(n + 1):
        x = f1 * (f2 / f1) ** (i / n)
        y = (kvco_hz_per_v * loglog(f, vn, x)) ** 2 / (x * x + fc * fc)
        if prev is not None:
            s += 0.5 * (y + prev[1]) * (x - prev[0])
        prev = (x, y)
    return s


def jitter_s(f, vn, kvco_hz_per_v, f0, fc):
    return math.sqrt(phase_variance(f, vn, kvco_hz_per_v, fc)) / (2 * math.pi * f0)


def l_dbc(vn, kvco_hz_per_v, fm):
    return 10 * math.log10((kvco_hz_per_v * vn / fm) ** 2 / 2)


def white_floor(f, vn, lo=10e6, hi=F_HI):
    pts = [v for x, v in zip(f, vn) if lo <= x <= hi]
    if not pts:
        raise NoiseInputError("no point within %.4g..%.4g Hz" % (lo, hi))
    return min(pts)


def figures(f, vn, vfl, kvco_hz_per_v, f0):
    out = {}
    wf = white_floor(f, vn)
    out["vn_vc_white_nv"] = wf * 1e9
    out["vn_vc_1mhz_nv"] = loglog(f, vn, 1e6) * 1e9
    out["vn_vc_1mhz_flicker_nv"] = loglog(f, vfl, 1e6) * 1e9
    out["l_1mhz_dbc"] = l_dbc(loglog(f, vn, 1e6), kvco_hz_per_v, 1e6)
    flat = [wf for _ in f]
    for fc in FCS:
        tag = ("%g" % (fc / 1e6)).replace(".", "p")
        out["jit_fc%sM_ps" % tag] = jitter_s(f, vn, kvco_hz_per_v, f0, fc) * 1e12
        out["jit_white_fc%sM_ps" % tag] = jitter_s(f, flat, kvco_hz_per_v, f0, fc) * 1e12
    return out


def main(folder):
    f, vn, vfl = read_wrdata(os.path.join(folder, "vco_noise.txt"))
    op = read_figures(os.path.join(folder, "vco_noise_op.txt"), ("f0_ghz", "kvco_ghz_per_v"))
    if op["f0_ghz"] < 0:
        raise NoiseInputError("negative f0_ghz")
    # a negative KVCO (VC up lowers f) gives the same noise: its magnitude counts
    res = figures(f, vn, vfl, abs(op["kvco_ghz_per_v"]) * 1e9, op["f0_ghz"] * 1e9)
    for k, v in res.items():
        print("%s = %.6g" % (k, v))


if __name__ == "__main__":
    try:
        main(os.environ.get("SIGNOFF_DIR", "."))
    except (OSError, NoiseInputError) as e:
        print("vco_noise_jitter: %s" % e, file=sys.stderr)
        sys.exit(1)
