// The bench `logic`: the logic's self-checking cases with its loops closed around pllsim.
//
// Each case brings the loop up from reset through the Verilated logic (band search, trims, lock)
// and then does what its finding asks; each check prints PASS or FAIL with its figure. A failing
// check stays in as a listed miss. The bench prints `failures = N` (failed checks) and
// `cases = N`. It runs on the parameter file it is given: the bench `logic` gives it the plan's
// loop (tests/cases/params_plan.txt), so that it judges the logic and not the blocks' state.
#include <algorithm>
#include <cmath>
#include <cstdio>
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

}  // namespace

int logic_bench(const Params& p, const BenchOpts& o) {
  Tally t;
  const double T = 1.0 / p.fref;
  std::printf("pllsim logic bench on the parameters of corner '%s'\n", p.corner.c_str());

  // ---- reset ----------------------------------------------------------------------------------
  {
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
  }

  // ---- band search, trims, lock ---------------------------------------------------------------
  {
    Rig r(p, 16);
    const auto b = bring_up(*r.e, T);
    write_wave(o.wave_dir, "logic_bringup", r.e->rec, 0);
    const double ft = 16 * p.fref;
    t.begin("band search: the band whose f(VMID) lies nearest the target");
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
  }

  // ---- frequency change in the band (C5) and R7's mode switch -----------------------------------
  {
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
  }

  // ---- loss of lock ----------------------------------------------------------------------------
  {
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
  }

  // ---- calibration that can't succeed ------------------------------------------------------------
  {
    t.begin("failed calibration: 5.0 GHz asked of an oscillator that no band takes there (every band x 0.7)");
    Rig r(p, 20);
    r.e->dist.osc = 0.7;
    const auto b = bring_up(*r.e, T);
    const auto q = r.e->out();
    t.check(b.cal_fail && q.cal_fail, fmt("CAL_FAIL %g", q.cal_fail));
    t.check(q.state == kFail && q.prec && q.prez && !q.lock && !q.acq,
            fmt("parked: state %g (FAIL = 11), PREC %g, PREZ %g", q.state, q.prec, q.prez));
  }

  // ---- R4: a drifting offset, tracked by the fine trim --------------------------------------------
  {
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
  }

  // ---- F11: LOCK blind to loss during the hold-off; lock mode stalling --------------------------
  {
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
  }

  // ---- the presets' holding impedance -----------------------------------------------------------
  {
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
      const double d = std::fabs(band_fmid(q, k, 0) / ft - 1);
      if (d < best) { best = d; nb = k; }
    }
    const double fm = band_fmid(q, b.codes.band, b.codes.coarse);
    t.check(std::abs(b.codes.band - nb) <= 1 && std::fabs(fm / ft - 1) <= best + 0.02,
            fmt("nearest band %g, chosen %g, %.2f %% from the target", nb, b.codes.band, (fm / ft - 1) * 100));
    const double s = q.pump.ip(b.codes.ip);
    const double ipa = s * (q.pump.up1s.at(q.filt.vmid) + q.pump.dn1s.at(q.filt.vmid)) / 2;
    const double kv = q.osc.kvco(q.filt.vmid, b.codes.band, std::min(b.codes.coarse, std::max(0, q.osc.ncoarse() - 1)));
    const double g = ipa * q.filt.rz * kv / 16;
    const double gt = bench_inputs(q, 16, 0).gain_target * q.fref / 2048;
    t.check(!b.cal_fail && std::fabs(g / gt - 1) <= 0.06,
            fmt("Ip code %g: Ip Rz KVCO / N = %.3f MHz against the target %.3f MHz", b.codes.ip, g / 1e6, gt / 1e6));
    t.check(b.locked, fmt("locked (%.1f us after START)", (b.t_lock - b.t_start) * 1e6));
  }

  // ---- C1: warming after the trim ------------------------------------------------------------
  {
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
  }

  // ---- C6: fractional to integer --------------------------------------------------------------
  {
    t.begin("fractional to integer (C6): 16.5 -> 16, the modulus is 16 from the new N on");
    Rig r(p, 16.5);
    const auto b = bring_up(*r.e, T);
    t.check(b.locked, fmt("locked at N = 16.5 (%.1f us)", (b.t_lock - b.t_start) * 1e6));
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
  }

  std::printf("failures = %d\ncases = %d\n", t.failures, t.cases);
  return 0;
}

}  // namespace pllsim
