// The bench `logic`: the logic's self-checking cases with its loops closed around pllsim.
//
// Each case brings the loop up from reset through the Verilated logic (band search, trims, lock)
// and then does what its finding asks; each check prints PASS or FAIL with its figure. A failing
// check stays in as a listed miss. The bench prints `failures = N` (failed checks) and
// `cases = N`. It runs on the parameter file it is given: the bench `logic` gives it a typed loop
// (tests/cases/loop_typed.txt), so that it judges the logic and not the blocks' state. That loop
// puts every code far from its reset value (G9); each bring-up checks the exact codes that the
// logic's own rules give on the loop it runs (expected_codes below, from the parameters alone).
// Every case also counts the divider moduli: an M outside the divider's 7..24 reaching the
// divider is a failure (G6; the engine divides by whatever M it is given).
#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <functional>
#include <memory>
#include <string>
#include <vector>

#include "bench.hpp"

namespace pllsim {

namespace {

struct Tally {
  int failures = 0, cases = 0;
  std::string name;
  void begin(const std::string& n) {
    name = n;
    ++cases;
    std::printf("case %s\n", n.c_str());
  }
  void check(bool ok, const std::string& what) {
    if (!ok) ++failures;
    std::printf("  %s: %s\n", ok ? "PASS" : "FAIL", what.c_str());
  }
};

std::string fmt(const char* f, double a, double b = 0, double c = 0) {
  char buf[256];
  std::snprintf(buf, sizeof buf, f, a, b, c);
  return buf;
}

constexpr int kLocked = 9, kFail = 11, kBand = 3;

// The codes the logic's rules give on a loop (expected_codes, below).
struct Expected {
  int coarse = 0, band = 16, ip = 16, tz = 0x80, ts = 0x80, tz0 = 0x80;
  double fine_null = 256;
  bool band_ok = true;  // the target lies in the chosen band's span (10.2 %)
};
Expected expected_codes(const Params& p, double n, double osc_scale = 1.0);

struct Rig {
  const Params& p;
  std::unique_ptr<Logic> logic;
  std::unique_ptr<Engine> e;
  double T;
  Rig(const Params& pp, double n) : p(pp), logic(make_verilated_logic()), T(1.0 / pp.fref) {
    e = std::make_unique<Engine>(p, *logic);
    set_n(n);
    const int ni = e->in.nint;
    const uint32_t nf = e->in.nfrac;
    e->in = bench_inputs(p, ni, nf);
    // The retrim's probe sizes: bench_inputs sets them for Ip code 16, since the bias's fine LSB
    // follows the Ip code (Ip / 65536) and they hold at every code. pllsim's fine step is a fixed
    // current, so on a loop whose gain trim picks another Ip code the same probes are set here for
    // the code that loop's rules give (expected_codes), as the register block would on silicon.
    if (!e->in.retrim_off) retrim_probe(p, expected_codes(p, ni + nf / 262144.0).ip, e->in);
    e->log_div = true;
  }
  void set_n(double n) {
    e->in.nint = int(std::floor(n));
    e->in.nfrac = uint32_t(std::lround((n - std::floor(n)) * 262144.0));
  }
  // a new target N, CHG high for one REF cycle; returns the time of the change
  double change(double n) {
    set_n(n);
    const double t = e->now();
    e->in.chg = true;
    e->run_until(t + T);
    e->in.chg = false;
    return t;
  }
  void run_for(double dt) { e->run_until(e->now() + dt); }
  // records from t0 on
  std::vector<Record> since(double t0) const {
    std::vector<Record> v;
    for (const auto& r : e->rec)
      if (r.t >= t0) v.push_back(r);
    return v;
  }
  double mean_ppm(double n, std::size_t cycles = 64) const {
    const std::size_t k = std::min(cycles, e->rec.size());
    double m = 0;
    for (std::size_t i = e->rec.size() - k; i < e->rec.size(); ++i) m += e->rec[i].f_cycle;
    return (m / k / (n * p.fref) - 1) * 1e6;
  }
  double mean_pe(std::size_t cycles) const {
    const std::size_t k = std::min(cycles, e->rec.size());
    double m = 0;
    for (std::size_t i = e->rec.size() - k; i < e->rec.size(); ++i) m += e->rec[i].phase_err;
    return m / k;
  }
};

// The first time after t0 that pred holds for a record (or -1).
double first_time(const std::vector<Record>& v, const std::function<bool(const Record&)>& pred) {
  for (const auto& r : v)
    if (pred(r)) return r.t;
  return -1;
}

int edges(const std::vector<Record>& v, bool Record::*f, bool rising) {
  int n = 0;
  for (std::size_t i = 1; i < v.size(); ++i)
    if (v[i].*f != v[i - 1].*f && v[i].*f == rising) ++n;
  return n;
}

bool held(const std::vector<Record>& v, bool Record::*f) {
  for (const auto& r : v)
    if (!(r.*f)) return false;
  return true;
}

// The pulsed differences of the integral path as fractions of pump 1's legs, at VC, VZ.
void differences(const Params& p, const LogicOut& o, const Disturb& d, double vc, double vz, double& dup, double& ddn) {
  const auto& q = p.pump;
  const double iup1 = q.up1s.at(vc), idn1 = q.dn1s.at(vc);
  const double isk = q.sink3.at(vz) * PumpParams::interp(q.trim_sink, o.tz, 1.0) * d.sink3;
  const double isr = q.src3.at(vz) * PumpParams::interp(q.trim_src, o.ts, 1.0) * d.src3;
  dup = (iup1 - isk) / iup1;
  ddn = (idn1 - isr) / idn1;
}

double band_fmid(const Params& p, int band, int coarse) {
  return p.osc.freq(p.filt.vmid, band, std::min(coarse, std::max(0, p.osc.ncoarse() - 1)));
}

// The codes that the logic's rules (rtl/bandsearch.sv, rtl/trim.sv, rtl/README.md "Counts and
// measurements") give on a loop, from its parameters alone: every count is the oscillator's
// frequency at the voltage the measurement leaves, so each comparison of counts is one of
// frequencies (or, for the ramps, of charges, the oscillator being monotone in VC).
//   Band search (MASH at M = NINT, VC = VMID): coarse code binary over K1..K0 at band 16, keeping a
//   bit while f(VMID) <= f_target, then the nearer of K and K + 1; band binary over B4..B0 in that
//   coarse code, then the nearer of B and B + 1.
//   Ramps (presets released, then the HOLD keeps the charge): A = FUP with pump 3 for 10 L cycles,
//   B = FUP alone for L, C = FDN with pump 3 for 10 L. Each ramp's charge includes the detector's
//   t_rst pulses of the other side (at each DIV edge, f / 24, during a forced UP; at each REF edge
//   during a forced DN at M = 7) and the leakage into VC and VZ over the ramp.
//   Null code TZ0: binary over TZ keeping a bit while Q_A >= 0 (TS at 0x80).
//   Gain: binary over the Ip code keeping a bit while (f(VC_kick) - f(VMID)) CNT_WIN / fref <=
//   GAIN_TARGET N, with VC_kick = VZ + Rz I_VC, VZ = VMID + I_VZ (r_prez + r_vmid): pump 1's UP
//   less its t_rst DN pulses into VC, pump 3's sink at TZ0 and its source's pulses out of VZ.
//   Sink: binary over TZ keeping a bit while Q_A >= Q_B; source: binary over TS keeping a bit while
//   Q_C <= -Q_A (CC <= 2 CH - CA, f linear in VC over the ramps).
//   Fine null: the fine code whose current cancels the net charge a cycle at zero phase error
//   (leakage, and pump 1's and pump 3's t_rst pulses on both sides): a fraction of a code.

Expected expected_codes(const Params& p, double n, double osc_scale) {
  Expected x;
  const double vm = p.filt.vmid, T = 1.0 / p.fref, ft = n * p.fref;
  const int nc = std::max(1, p.osc.ncoarse());
  auto f = [&](double v, int b, int k) { return p.osc.freq(v, b, std::min(k, nc - 1)) * osc_scale; };
  int k = 0;
  for (int bit : {2, 1}) {
    const int tr = k | bit;
    if (f(vm, 16, tr) <= ft) k = tr;
  }
  if (k < 3 && std::fabs(f(vm, 16, k + 1) - ft) < std::fabs(f(vm, 16, k) - ft)) ++k;
  int b = 0;
  for (int j = 4; j >= 0; --j) {
    const int tr = b | (1 << j);
    if (f(vm, tr, k) <= ft) b = tr;
  }
  if (b < 31 && std::fabs(f(vm, b + 1, k) - ft) < std::fabs(f(vm, b, k) - ft)) ++b;
  x.coarse = k;
  x.band = b;
  const double fm = f(vm, b, k);
  x.band_ok = std::fabs(fm - ft) <= 26.0 / 256.0 * fm;
  const auto& q = p.pump;
  const double up1 = q.up1s.at(vm), dn1 = q.dn1s.at(vm), sk = q.sink3.at(vm), sr = q.src3.at(vm);
  const double leak = q.leak_vc.at(vm) + q.leak_vz.at(vm), trst = p.t_rst;
  const double fdiv = fm / 24;  // DIV during a forced UP (M = 24)
  const int L = 16;             // RAMP_CNT's default (bench_inputs leaves it 0)
  auto isk = [&](int tz) { return sk * PumpParams::interp(q.trim_sink, tz, 1.0); };
  auto isr = [&](int ts) { return sr * PumpParams::interp(q.trim_src, ts, 1.0); };
  auto qa = [&](int tz, int ts, double s) {
    const double tt = 10 * L * T;
    return tt * s * (up1 - isk(tz)) + tt * fdiv * trst * s * (isr(ts) - dn1) + leak * tt;
  };
  auto qb = [&](double s) {
    const double tt = L * T;
    return tt * s * up1 - tt * fdiv * trst * s * dn1 + leak * tt;
  };
  auto qc = [&](int tz, int ts, double s) {
    const double tt = 10 * L * T;
    return -tt * s * (dn1 - isr(ts)) + 10 * L * trst * s * (up1 - isk(tz)) + leak * tt;
  };
  int tz = 0;
  for (int j = 7; j >= 0; --j) {
    const int tr = tz | (1 << j);
    if (qa(tr, 0x80, 1.0) >= 0) tz = tr;
  }
  x.tz0 = tz;
  const LogicIn in = bench_inputs(p, int(std::floor(n)), uint32_t(std::lround((n - std::floor(n)) * 262144.0)));
  const double gt = double((uint64_t(in.gain_target) * ((uint64_t(in.nint) << 18) + in.nfrac)) >> 18);
  const double rh = p.filt.r_prez + p.filt.r_vmid;
  auto kick = [&](int ip) {
    const double s = q.ip(ip);
    double vc = vm;
    for (int i = 0; i < 30; ++i) {
      const double fd = f(vc, b, k) / 24;
      const double ivc = s * up1 - s * dn1 * trst * fd + q.leak_vc.at(vm);
      const double ivz = ivc - s * isk(x.tz0) + s * isr(0x80) * trst * fd + q.leak_vz.at(vm);
      vc = vm + ivz * rh + p.filt.rz * ivc;
    }
    return (f(vc, b, k) - fm) * in.cnt_win / p.fref;
  };
  int ip = 0;
  for (int j = 4; j >= 0; --j) {
    const int tr = ip | (1 << j);
    if (kick(tr) <= gt) ip = tr;
  }
  x.ip = ip;
  const double s = q.ip(ip);
  tz = 0;
  for (int j = 7; j >= 0; --j) {
    const int tr = tz | (1 << j);
    if (qa(tr, 0x80, s) >= qb(s)) tz = tr;
  }
  x.tz = tz;
  const double qa_fin = qa(tz, 0x80, s);
  int ts = 0;
  for (int j = 7; j >= 0; --j) {
    const int tr = ts | (1 << j);
    if (qc(tz, tr, s) <= -qa_fin) ts = tr;
  }
  x.ts = ts;
  const double qs = leak * T + s * (up1 - dn1 + isr(ts) - isk(tz)) * trst;
  const double lsb = q.fine_current(257) - q.fine_current(256);
  x.fine_null = 256 - qs / T / lsb;
  return x;
}

// Exact codes of a bring-up against the rules' answer.
void check_codes(Tally& t, const LogicOut& got, const Expected& x, const std::string& tag) {
  char buf[320];
  std::snprintf(buf, sizeof buf,
                "%s: codes coarse %d band %d Ip %d TZ %d TS %d (expected by the rules: %d %d %d %d %d; reset 0 16 16 128 128)",
                tag.c_str(), got.coarse, got.band, got.ip, got.tz, got.ts, x.coarse, x.band, x.ip, x.tz, x.ts);
  t.check(got.coarse == x.coarse && got.band == x.band && got.ip == x.ip && got.tz == x.tz && got.ts == x.ts, buf);
}

// G6: every modulus that reached the divider lies in 7..24.
void check_m(Tally& t, const Engine& e) {
  int bad = 0, lo = 99, hi = -99;
  double t_bad = -1;
  for (const auto& d : e.div_log) {
    if (d.second < 7 || d.second > 24) { ++bad; if (t_bad < 0) t_bad = d.first; }
    lo = std::min(lo, d.second);
    hi = std::max(hi, d.second);
  }
  // the engine's own count (Engine::m_outside) must say the same as the log
  t.check(bad == 0 && e.m_outside() == 0 && !e.div_log.empty(),
          fmt("M within 7..24 at every divider count: %.0f of %.0f outside (range %.0f..", bad, double(e.div_log.size()), lo) +
              fmt("%.0f", hi) + (bad ? fmt("; the first at %.3f us", t_bad * 1e6) : std::string("")) +
              fmt("; the engine counted %.0f)", double(e.m_outside())));
}

}  // namespace

int logic_bench(const Params& p, const BenchOpts& o) {
  Tally t;
  const double T = 1.0 / p.fref;
  // LOGIC_CASES (environment, while designing): only the case groups whose key it names
  // (reset bringup change loss calfail drift f11 holding warming c6 fine nrange); the bench
  // `logic` runs them all, and a selection says so in the output.
  const char* only = std::getenv("LOGIC_CASES");
  auto want = [&](const char* key) { return !only || std::string(" ") .append(only).append(" ").find(std::string(" ") + key + " ") != std::string::npos; };
  if (only) std::printf("only the case groups: %s (LOGIC_CASES)\n", only);
  std::printf("pllsim logic bench on the parameters of corner '%s'\n", p.corner.c_str());

  // ---- reset ----------------------------------------------------------------------------------
  if (want("reset")) {
    t.begin("reset: outputs after reset, reset in lock, bring-up again");
    Rig r(p, 16);
    r.e->in.rst_n = false;
    r.e->in.start = false;
    r.e->run_until(8 * T);
    auto q = r.e->out();
    t.check(!q.en && !q.lock && !q.cal_fail && !q.fup && !q.fdn && q.state == 0,
            fmt("held in reset: EN %.0f, LOCK %.0f, state %.0f", q.en, q.lock, q.state));
    const auto b = bring_up(*r.e, T);
    t.check(b.locked, fmt("locked after START (%.1f us)", (b.t_lock - b.t_start) * 1e6));
    r.e->in.rst_n = false;
    r.run_for(4 * T);
    q = r.e->out();
    t.check(!q.en && !q.lock && q.state == 0, fmt("reset in lock: EN %.0f, LOCK %.0f, state %.0f", q.en, q.lock, q.state));
    r.e->in.rst_n = true;
    const double t1 = r.e->now();
    double tl = -1;
    while (r.e->now() < t1 + 600e-6 && tl < 0) {
      r.run_for(1e-6);
      if (r.e->out().lock) tl = r.e->now();
    }
    t.check(tl > 0, fmt("locked again after reset (%.1f us)", tl > 0 ? (tl - t1) * 1e6 : -1));
    check_m(t, *r.e);
  }

  // ---- band search, trims, lock ---------------------------------------------------------------
  if (want("bringup")) {
    Rig r(p, 16);
    const auto b = bring_up(*r.e, T);
    write_wave(o.wave_dir, "logic_bringup", r.e->rec, 0);
    const double ft = 16 * p.fref;
    t.begin("band search: the band whose f(VMID) lies nearest the target");
    const Expected x = expected_codes(p, 16);
    t.check(b.codes.coarse == x.coarse && b.codes.band == x.band,
            fmt("coarse %.0f band %.0f, the rules' answer coarse %.0f", b.codes.coarse, b.codes.band, x.coarse) +
                fmt(" band %.0f (reset: coarse 0, band 16)", x.band));
    const double fm = band_fmid(p, b.codes.band, b.codes.coarse);
    double best = 1e99;
    int nb = 0;
    for (int c = 0; c < std::max(1, p.osc.ncoarse()); ++c)
      for (int k = 0; k < 32; ++k) {
        const double d = std::fabs(band_fmid(p, k, c) / ft - 1);
        if (d < best) { best = d; nb = k; }
      }
    t.check(std::fabs(fm / ft - 1) <= 0.102,
            fmt("band %g: f(VMID) %.4f GHz, %.2f %% from the target (span 10.2 %%)", b.codes.band, fm / 1e9, (fm / ft - 1) * 100));
    t.check(std::abs(b.codes.band - nb) <= 1 && std::fabs(fm / ft - 1) <= best + 0.02,
            fmt("nearest band %g, chosen %g (the binary search may end one band off)", nb, b.codes.band));

    t.begin("trim: gain, sink and source codes with the loop open");
    check_codes(t, b.codes, x, "N = 16");
    const double s = p.pump.ip(b.codes.ip);
    const double ipa = s * (p.pump.up1s.at(p.filt.vmid) + p.pump.dn1s.at(p.filt.vmid)) / 2;
    const double kv = p.osc.kvco(p.filt.vmid, b.codes.band, std::min(b.codes.coarse, std::max(0, p.osc.ncoarse() - 1)));
    // the loop gain the trim holds (R6): Ip Rz KVCO / N (the kick at the null code: rtl/trim.sv)
    const double g = ipa * p.filt.rz * kv / 16;
    const double gt = bench_inputs(p, 16, 0).gain_target * p.fref / 2048;
    t.check(std::fabs(g / gt - 1) <= 0.06,
            fmt("Ip code %g: Ip Rz KVCO / N = %.3f MHz against the target %.3f MHz", b.codes.ip, g / 1e6, gt / 1e6));
    double dup, ddn;
    differences(p, b.codes, Disturb{}, p.filt.vmid, p.filt.vmid, dup, ddn);
    t.check(dup >= 0.08 && dup <= 0.12, fmt("sink code %.0f: Iup1 - Isink3 = %.4f Iup1 (aim 0.10)", b.codes.tz, dup));
    t.check(ddn >= 0.08 && ddn <= 0.12 && std::fabs(ddn - dup) <= 0.02,
            fmt("source code %.0f: Idn1 - Isrc3 = %.4f Idn1 (aim the sink's %.4f)", b.codes.ts, ddn, dup));

    t.begin("lock: LOCK after calibration, held, frequency within 100 ppm");
    t.check(b.locked, fmt("LOCK rose %.2f us after START and held 2 us", (b.t_lock - b.t_start) * 1e6));
    const double ppm = r.mean_ppm(16);
    t.check(std::fabs(ppm) <= 100, fmt("frequency error %.2f ppm (64-cycle mean)", ppm));
    t.check(r.e->out().state == kLocked, fmt("state %g (LOCKED = 9)", r.e->out().state));
    check_m(t, *r.e);
  }

  // ---- frequency change in the band (C5) and R7's mode switch -----------------------------------
  if (want("change")) {
    t.begin("frequency change in the band (C5): 16 -> 16.8, LOCK cleared, ACQ on, no new search");
    Rig r(p, 16);
    const auto b = bring_up(*r.e, T);
    const int band0 = b.codes.band;
    const double tc = r.change(16.8);
    r.run_for(4e-6);
    const auto v = r.since(tc + T / 2);
    // C5: the change clears LOCK and turns ACQ on within a few cycles (the sequencer registers)
    const double tclr = first_time(v, [](const Record& x) { return !x.lock && x.acq; });
    t.check(tclr > 0 && tclr - tc <= 4 * T, fmt("LOCK off and ACQ on %.0f cycles after CHG", tclr > 0 ? (tclr - tc) / T : -1));
    t.check(std::none_of(v.begin(), v.end(), [](const Record& x) { return x.state == kBand; }) &&
                r.e->out().band == band0,
            fmt("no band search, band stays %.0f", band0));
    const auto vc = r.since(tclr > 0 ? tclr : r.e->now());
    const double tl = first_time(vc, [](const Record& x) { return x.lock; });
    t.check(tl > 0 && tl - tc <= 1.5e-6, fmt("LOCK again %.3f us after the change", tl > 0 ? (tl - tc) * 1e6 : -1));
    t.check(std::fabs(r.mean_ppm(16.8)) <= 100, fmt("frequency error %.2f ppm at the end", r.mean_ppm(16.8)));
    write_wave(o.wave_dir, "logic_change", r.e->rec, tc - 1e-6);

    t.begin("mode switch (R7): one switch to lock mode, no toggling, LOCK 16 cycles after it");
    const int acq_off = edges(vc, &Record::acq, false), acq_on = edges(vc, &Record::acq, true);
    t.check(acq_off == 1 && acq_on == 0, fmt("after the change ACQ fell %.0f times and rose again %.0f times", acq_off, acq_on));
    const double ta = first_time(vc, [](const Record& x) { return !x.acq; });
    t.check(ta > 0 && tl > 0 && tl - ta >= 16 * T - 1e-12,
            fmt("LOCK %.1f cycles after ACQ went off", (ta > 0 && tl > 0) ? (tl - ta) / T : -1));
    const auto after = r.since(tl > 0 ? tl : r.e->now());
    t.check(tl > 0 && held(after, &Record::lock), "LOCK held to the end (4 us)");
    check_m(t, *r.e);
  }

  // ---- loss of lock ----------------------------------------------------------------------------
  if (want("loss")) {
    t.begin("loss of lock: the oscillator jumps 3 %, LOCK drops, ACQ on, relock without a search");
    Rig r(p, 16);
    const auto b = bring_up(*r.e, T);
    const double t0 = r.e->now();
    r.e->dist.osc = 1.03;
    r.run_for(6e-6);
    const auto v = r.since(t0);
    const double td = first_time(v, [](const Record& x) { return !x.lock; });
    t.check(td > 0, fmt("LOCK dropped %.1f cycles after the jump", td > 0 ? (td - t0) / T : -1));
    const auto vd = r.since(td > 0 ? td : r.e->now());
    t.check(td > 0 && !vd.empty() && first_time(vd, [](const Record& x) { return x.acq; }) > 0, "ACQ turned on");
    const double tl = first_time(vd, [](const Record& x) { return x.lock; });
    t.check(tl > 0, fmt("LOCK again %.2f us after the drop", tl > 0 ? (tl - td) * 1e6 : -1));
    t.check(r.e->out().band == b.codes.band && r.e->out().lock, fmt("same band %g, locked at the end", r.e->out().band));
    write_wave(o.wave_dir, "logic_loss", r.e->rec, t0 - 1e-6);
    check_m(t, *r.e);
  }

  // ---- calibration that can't succeed ------------------------------------------------------------
  if (want("calfail")) {
    t.begin("failed calibration: 5.0 GHz asked of an oscillator that no band takes there (every band x 0.7)");
    Rig r(p, 20);
    r.e->dist.osc = 0.7;
    const auto b = bring_up(*r.e, T);
    const auto q = r.e->out();
    t.check(b.cal_fail && q.cal_fail, fmt("CAL_FAIL %g", q.cal_fail));
    t.check(q.state == kFail && q.prec && q.prez && !q.lock && !q.acq,
            fmt("parked: state %g (FAIL = 11), PREC %g, PREZ %g", q.state, q.prec, q.prez));
    check_m(t, *r.e);
  }

  // ---- R4: a drifting offset, tracked by the fine trim --------------------------------------------
  if (want("drift")) {
    t.begin("drifting offset (R4): 0 -> 15 nA into VZ over 40 us in lock, the fine trim follows");
    Rig r(p, 16);
    bring_up(*r.e, T);
    const double t0 = r.e->now();
    const int fine0 = r.e->out().fine;
    for (int k = 1; k <= 40; ++k) {
      r.e->dist.ivz = 15e-9 * k / 40;
      r.run_for(1e-6);
    }
    r.run_for(40e-6);
    const auto v = r.since(t0);
    t.check(held(v, &Record::lock), "LOCK held throughout (80 us)");
    const int fine1 = r.e->out().fine;
    t.check(fine1 < fine0, fmt("fine code %g -> %g (current into VZ calls for less)", fine0, fine1));
    const double pe = r.mean_pe(2048);
    t.check(std::fabs(pe) <= 30e-12, fmt("static phase error at the end %.2f ps (limit 30)", pe * 1e12));
    check_m(t, *r.e);
  }

  // ---- F11: LOCK blind to loss during the hold-off; lock mode stalling --------------------------
  if (want("f11")) {
    t.begin("F11 (a): 16 -> 17, then a wide-window miss during the hold-off drops LOCK, ACQ stays off");
    Rig r(p, 16);
    bring_up(*r.e, T);
    const double tc = r.change(17.0);  // integer: the integer class's windows (100 ps wide)
    r.run_for(4 * T);  // past the clear (C5)
    double tl = -1;
    while (r.e->now() < tc + 3e-6 && tl < 0) {
      r.run_for(T);
      if (r.e->out().lock) tl = r.e->now();
    }
    t.check(tl > 0, fmt("LOCK rose %.2f us after the change", tl > 0 ? (tl - tc) * 1e6 : -1));
    const double t0 = r.e->now();
    r.e->dist.osc = 1.02;  // the loop leaves the wide window within the 256-cycle hold-off
    r.run_for(40 * T);
    const auto v = r.since(t0);
    const double tm = first_time(v, [&](const Record& x) { return std::fabs(x.phase_err) > p.win_wide[0]; });
    const double td = first_time(v, [](const Record& x) { return !x.lock; });
    t.check(tm > 0 && td > 0 && td - tm <= 6 * T,
            fmt("LOCK dropped %.1f cycles after the first miss", (tm > 0 && td > 0) ? (td - tm) / T : -1));
    t.check(std::none_of(v.begin(), v.end(), [](const Record& x) { return x.acq; }), "ACQ stayed off in the hold-off");
    write_wave(o.wave_dir, "logic_f11a", r.e->rec, tc - 1e-6);
    check_m(t, *r.e);

    t.begin("F11 (b): 16 -> 17 stuck between the windows in lock mode, ACQ returns after the time-out");
    Rig s(p, 16);
    const auto b = bring_up(*s.e, T);
    // A current into VC that acquisition carries at 0.8 of the narrow window: at the switch the
    // proportional current drops 4.5 times and the error jumps to 3.6 narrow windows (R7), between
    // the windows, so LOCK can't rise; ACQ must come back (time-out, or loss after the hold-off).
    const auto& q = p.pump;
    const double vm = p.filt.vmid, sc = p.pump.ip(b.codes.ip);
    const double gacq = sc * (q.up1s.at(vm) + q.up1l.at(vm) + q.up2.at(vm) -
                              q.sink3.at(vm) * PumpParams::interp(q.trim_sink, b.codes.tz, 1.0));
    s.e->dist.ivc = -0.8 * p.win_narrow[0] * gacq / T;
    const double tc2 = s.change(17.0);
    s.run_for(8e-6);
    const auto w0 = s.since(tc2 + T / 2);
    const double tacq = first_time(w0, [](const Record& x) { return x.acq; });
    const auto w = s.since(tacq > 0 ? tacq : s.e->now());
    const double toff = first_time(w, [](const Record& x) { return !x.acq; });
    const auto w2 = s.since(toff > 0 ? toff : s.e->now());
    const double ton = first_time(w2, [](const Record& x) { return x.acq; });
    const bool locked_between = ton > 0 && std::any_of(w2.begin(), w2.end(), [&](const Record& x) { return x.t < ton && x.lock; });
    t.check(toff > 0 && ton > 0 && !locked_between && (ton - toff) / T <= 512 + 20,
            fmt("ACQ off at +%.2f us, on again %.0f cycles later without LOCK (time-out 512, hold-off 256)",
                toff > 0 ? (toff - tc2) * 1e6 : -1, (toff > 0 && ton > 0) ? (ton - toff) / T : -1));
    write_wave(o.wave_dir, "logic_f11b", s.e->rec, tc2 - 1e-6);
    check_m(t, *s.e);
  }

  // ---- the presets' holding impedance -----------------------------------------------------------
  if (want("holding")) {
    // The first-cut filter's switches (21 kohm PREC, 10.7 kohm PREZ, the model's lf deck at tt) and
    // the bias's VMID ladder (17.5 kohm): the band search must count at VMID (pump 1 held, FUP =
    // FDN = 1) and the gain trim must read Ip Rz, not Ip (Rz + Rprez + Rvmid) (C3).
    Params q = p;
    q.filt.r_prec = 21e3;
    q.filt.r_prez = 10.7e3;
    q.filt.r_vmid = 17.5e3;
    t.begin("holding impedance: band search and gain trim through 21 / 10.7 kohm switches and a 17.5 kohm VMID");
    Rig r(q, 16);
    const auto b = bring_up(*r.e, T);
    write_wave(o.wave_dir, "logic_held", r.e->rec, 0);
    const double ft = 16 * q.fref;
    double best = 1e99;
    int nb = 0;
    for (int k = 0; k < 32; ++k) {
      const double d = std::fabs(band_fmid(q, k, b.codes.coarse) / ft - 1);
      if (d < best) { best = d; nb = k; }
    }
    const double fm = band_fmid(q, b.codes.band, b.codes.coarse);
    t.check(std::abs(b.codes.band - nb) <= 1 && std::fabs(fm / ft - 1) <= best + 0.02,
            fmt("nearest band of the chosen coarse code %g, chosen %g, %.2f %% from the target", nb, b.codes.band, (fm / ft - 1) * 100));
    const double s = q.pump.ip(b.codes.ip);
    const double ipa = s * (q.pump.up1s.at(q.filt.vmid) + q.pump.dn1s.at(q.filt.vmid)) / 2;
    const double kv = q.osc.kvco(q.filt.vmid, b.codes.band, std::min(b.codes.coarse, std::max(0, q.osc.ncoarse() - 1)));
    const double g = ipa * q.filt.rz * kv / 16;
    const double gt = bench_inputs(q, 16, 0).gain_target * q.fref / 2048;
    t.check(!b.cal_fail && std::fabs(g / gt - 1) <= 0.06,
            fmt("Ip code %g: Ip Rz KVCO / N = %.3f MHz against the target %.3f MHz", b.codes.ip, g / 1e6, gt / 1e6));
    t.check(b.locked, fmt("locked (%.1f us after START)", (b.t_lock - b.t_start) * 1e6));
    check_codes(t, b.codes, expected_codes(q, 16), "through the holding impedance");
    check_m(t, *r.e);
  }

  // ---- C1: warming after the trim ------------------------------------------------------------
  if (want("warming")) {
    t.begin("warming after the trim (C1): pump 3's legs drift +10 % against pump 1's over 20 us in lock");
    Rig r(p, 16);
    bring_up(*r.e, T);
    const double t0 = r.e->now();
    for (int k = 1; k <= 20; ++k) {
      r.e->dist.sink3 = r.e->dist.src3 = 1 + 0.10 * k / 20;
      r.run_for(1e-6);
    }
    r.run_for(40e-6);
    const auto v = r.since(t0);
    t.check(held(v, &Record::lock), "LOCK held throughout (60 us)");
    double dup, ddn;
    differences(p, r.e->out(), r.e->dist, r.e->filter().vc, r.e->filter().vz, dup, ddn);
    t.check(dup >= 0.05 && dup <= 0.15 && ddn >= 0.05 && ddn <= 0.15,
            fmt("differences at the end: Iup1 - Isink3 = %.4f, Idn1 - Isrc3 = %.4f of pump 1 (0.05 .. 0.15)", dup, ddn));
    check_m(t, *r.e);
  }

  // ---- C6: fractional to integer --------------------------------------------------------------
  if (want("c6")) {
    t.begin("fractional to integer (C6): 16.5 -> 16, the modulus is 16 from the new N on");
    Rig r(p, 16.5);
    const auto b = bring_up(*r.e, T);
    t.check(b.locked, fmt("locked at N = 16.5 (%.1f us)", (b.t_lock - b.t_start) * 1e6));
    check_codes(t, b.codes, expected_codes(p, 16.5), "N = 16.5");
    const double tc = r.change(16.0);
    r.run_for(3e-6);
    // the first count that the new N governs: after the sequencer leaves CHANGE (state 10)
    const auto v = r.since(tc);
    const double tn = first_time(v, [](const Record& x) { return x.state != 10 && x.state != kLocked; });
    int bad = 0, n = 0;
    for (const auto& d : r.e->div_log)
      if (tn > 0 && d.first > tn + 2 * T) { ++n; if (d.second != 16) ++bad; }
    t.check(tn > 0 && n > 100 && bad == 0, fmt("%g of %g counts after the change are not 16", bad, n));
    const double tl = first_time(r.since(tc + T), [](const Record& x) { return x.lock; });
    t.check(tl > 0 && tl - tc <= 1.5e-6, fmt("LOCK again %.3f us after the change", tl > 0 ? (tl - tc) * 1e6 : -1));
    check_m(t, *r.e);
  }

  // ---- G3: the fine trim's fast walk after calibration, then the background walk ----------------
  if (want("fine")) {
    t.begin("fine trim (G3): from the mid code to within a code of the right one after the first lock");
    Rig r(p, 16);
    r.e->in.retrim_off = true;  // the fine code alone (the retrim's probes move it by design)
    const auto b = bring_up(*r.e, T);
    const Expected x = expected_codes(p, 16);
    const double tl = b.t_lock;
    r.run_for(60e-6);
    // the fine code from LOCK's rise on: its first step, its arrival within a code of the right one
    // (the code nearest the null: a sign detector dithers about it, one code either way when the
    // null lies near a code) and whether it stays there to the end
    const int right = int(std::lround(x.fine_null));
    const auto v = r.since(tl);
    double t_first = -1, t_in = -1;
    int steps_33 = 0, fine_prev = v.empty() ? 256 : v.front().fine, lo = 999, hi = -1;
    for (const auto& q : v) {
      if (q.fine != fine_prev && t_first < 0) t_first = q.t;
      if (q.fine != fine_prev && q.t - tl <= 33.5 * T) ++steps_33;
      fine_prev = q.fine;
      const bool in = std::abs(q.fine - right) <= 1;
      if (!in) t_in = -1;
      else if (t_in < 0) t_in = q.t;
      if (t_in > 0) { lo = std::min(lo, q.fine); hi = std::max(hi, q.fine); }
    }
    t.check(b.locked && !v.empty() && v.front().fine == 256,
            fmt("LOCK %.1f us after START with the fine code at %.0f (the mid code 256)", (b.t_lock - b.t_start) * 1e6,
                v.empty() ? -1 : v.front().fine));
    t.check(t_first > 0 && t_first - tl >= 32 * T - 1e-12,
            fmt("first fine step %.0f REF cycles after LOCK rose (at least 32); steps within 33 cycles: %.0f",
                t_first > 0 ? (t_first - tl) / T : -1, steps_33));
    t.check(t_in > 0 && r.e->now() - t_in >= 40e-6,
            fmt("within one code of the right code %.0f (null %.2f) from ", right, x.fine_null) +
                fmt("%.2f us after LOCK on", t_in > 0 ? (t_in - tl) * 1e6 : -1) +
                fmt(", held there to the end (codes %.0f..%.0f)", lo, hi));
    t.check(held(v, &Record::lock), "LOCK held throughout");
    const double pe = r.mean_pe(2048);
    t.check(std::fabs(pe) <= 2e-12, fmt("static phase error over the last 2048 cycles %.2f ps (1 ps a fine code)", pe * 1e12));
    write_wave(o.wave_dir, "logic_fine", r.e->rec, tl - 1e-6);
    check_m(t, *r.e);
  }

  // ---- G6: only a valid N reaches the MASH ---------------------------------------------------------
  if (want("nrange")) {
    t.begin("out-of-range N (G6): NINT 5 at START parks; 21 and 20 + NFRAC in lock are refused, the lock holds");
    Rig r(p, 5);
    r.e->in.rst_n = false;
    r.e->in.start = false;
    r.e->run_until(8 * T);
    r.e->in.rst_n = true;
    r.e->in.start = true;
    r.run_for(2e-6);
    auto q = r.e->out();
    t.check(q.state == kFail && q.cal_fail && q.n_err == 1 && q.prec && q.prez && !q.lock,
            fmt("NINT 5 at START: state %.0f (FAIL 11), CAL_FAIL %.0f, N_ERR %.0f (1: below 10)", q.state, q.cal_fail, q.n_err));
    // a valid target then brings the loop up
    r.change(16);
    const double t0 = r.e->now();
    double tl = -1;
    while (r.e->now() < t0 + 1.2e-3 && tl < 0) {
      r.run_for(10e-6);
      if (r.e->out().lock) tl = r.e->now();
    }
    r.run_for(2e-6);
    q = r.e->out();
    t.check(tl > 0 && q.n_err == 0, fmt("CHG to 16 from the park: locked %.1f us later, N_ERR %.0f", tl > 0 ? (tl - t0) * 1e6 : -1, q.n_err));
    // in lock: refused targets leave the loop alone
    struct Bad { double n; int nint; uint32_t nfrac; int why; };
    for (const Bad& bad : {Bad{21, 21, 0, 2}, Bad{20.5, 20, 131072, 3}, Bad{9, 9, 0, 1}, Bad{31, 31, 0, 2}}) {
      const std::size_t k0 = r.e->div_log.size();
      const double tc = r.e->now();
      r.e->in.nint = bad.nint;
      r.e->in.nfrac = bad.nfrac;
      r.e->in.chg = true;
      r.e->run_until(tc + T);
      r.e->in.chg = false;
      r.run_for(2e-6);
      q = r.e->out();
      const auto v = r.since(tc);
      int other = 0;
      for (std::size_t i = k0; i < r.e->div_log.size(); ++i)
        if (r.e->div_log[i].second != 16) ++other;
      t.check(q.n_err == bad.why && held(v, &Record::lock) && q.state == kLocked && other == 0,
              fmt("CHG to %.2f in lock: N_ERR %.0f (expected ", bad.n, q.n_err) +
                  fmt("%.0f), LOCK held, state %.0f, ", bad.why, q.state) +
                  fmt("%.0f of %.0f counts not 16", other, double(r.e->div_log.size() - k0)));
    }
    check_m(t, *r.e);
  }

  std::printf("failures = %d\ncases = %d\n", t.failures, t.cases);
  return 0;
}

}  // namespace pllsim
