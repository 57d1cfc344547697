#include "bench.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <memory>
#include <stdexcept>
#include <string>
#include <vector>

#include "locktimer.hpp"

namespace pllsim {

// Counts and targets the bench gives the logic (the register block's values in a later stage).
static constexpr int kCntWin = 2048;          // REF cycles a count: 8.2 us; 0.05 % of a count at M = 16
static constexpr double kGainHz = 13.75e6;    // Ip Rz KVCO / N of the plan: 20 uA x 11 kohm GHz/V / 16

LogicIn bench_inputs(const Params& p, int nint, uint32_t nfrac) {
  LogicIn in;
  in.nint = nint;
  in.nfrac = nfrac;
  in.acq_cnt = 48;
  in.lock_cnt = 16;
  in.loss_cnt = 4;
  in.hold_cnt = 256;
  in.tmo_cnt = 0;  // 512
  in.cnt_win = kCntWin;
  // the count difference at M = N over CNT_WIN cycles that the gain trim aims for (R6)
  in.gain_target = int(std::lround(kGainHz * kCntWin / p.fref));
  return in;
}

Loop linear_loop(const Params& p, const LogicOut& o, double vc, double vz, double n, bool acq, int side) {
  const auto& q = p.pump;
  const double s = q.ip(o.ip);
  Loop lp;
  lp.fref = p.fref;
  lp.n = n;
  const int coarse = std::min(o.coarse, std::max(0, p.osc.ncoarse() - 1));
  lp.kvco = p.osc.kvco(vc, o.band, coarse);
  lp.rz = p.filt.rz;
  lp.cz = p.filt.cz;
  lp.cp = p.filt.cp;
  lp.sampling_delay = true;
  if (side > 0) {
    lp.i1 = s * (q.up1s.at(vc) + (acq ? q.up1l.at(vc) : 0));
    lp.i2 = acq ? s * q.up2.at(vz) : 0;
    lp.i3 = o.en3 ? s * q.sink3.at(vz) * PumpParams::interp(q.trim_sink, o.tz, 1.0) : 0;
  } else {
    lp.i1 = s * (q.dn1s.at(vc) + (acq ? q.dn1l.at(vc) : 0));
    lp.i2 = acq ? s * q.dn2.at(vz) : 0;
    lp.i3 = o.en3 ? s * q.src3.at(vz) * PumpParams::interp(q.trim_src, o.ts, 1.0) : 0;
  }
  return lp;
}

namespace {

constexpr double kMaxBringUp = 600e-6;  // s: calibration with 2048-cycle counts takes ~0.2 ms
constexpr double kHeld = 2e-6;          // s: LOCK held this long ends a bring-up

struct BringUp {
  bool locked = false, cal_fail = false;
  double t_start = 0, t_lock = 0;
  LogicOut codes;
  double vc = 0, vz = 0;
};

BringUp bring_up(Engine& e, double period) {
  BringUp b;
  e.in.rst_n = false;
  e.in.start = false;
  e.run_until(8 * period);
  e.in.rst_n = true;
  e.in.start = true;
  b.t_start = e.now();
  double t_lock_rise = -1;
  while (e.now() < b.t_start + kMaxBringUp) {
    e.run_until(e.now() + 250 * period);
    const auto& o = e.out();
    if (o.cal_fail) { b.cal_fail = true; break; }
    if (o.lock) {
      if (t_lock_rise < 0) {
        for (auto it = e.rec.rbegin(); it != e.rec.rend() && it->lock; ++it) t_lock_rise = it->t;
      }
      if (e.now() - t_lock_rise >= kHeld) { b.locked = true; break; }
    } else {
      t_lock_rise = -1;
    }
  }
  b.t_lock = t_lock_rise;
  b.codes = e.out();
  // the operating point: VC and VZ averaged over the last 64 cycles
  const std::size_t n = std::min<std::size_t>(64, e.rec.size());
  for (std::size_t i = e.rec.size() - n; i < e.rec.size(); ++i) { b.vc += e.rec[i].vc; b.vz += e.rec[i].vz; }
  b.vc /= n;
  b.vz /= n;
  return b;
}

void write_wave(const std::string& dir, const std::string& name, const std::vector<Record>& rec, double t_from) {
  if (dir.empty()) return;
  std::ofstream f(dir + "/" + name + ".txt");
  if (!f) throw std::runtime_error("cannot write " + dir + "/" + name + ".txt");
  f << "# pllsim waveform, one line a REF cycle\n# t_ns vc vz f_mhz ppm lock acq state band coarse ip ts tz fine pe_ps\n";
  for (const auto& r : rec) {
    if (r.t < t_from) continue;
    char line[256];
    std::snprintf(line, sizeof line, "%.3f %.5f %.5f %.4f %.1f %d %d %d %d %d %d %d %d %d %.2f\n", r.t * 1e9, r.vc, r.vz,
                  r.f_cycle / 1e6, r.ppm, r.lock, r.acq, r.state, r.band, r.coarse, r.ip, r.ts, r.tz, r.fine,
                  r.phase_err * 1e12);
    f << line;
  }
}

struct NValue {
  int nint;
  uint32_t nfrac;
  double n() const { return nint + nfrac / 262144.0; }
};

NValue n_of(double n) {
  const int i = int(std::floor(n));
  return {i, uint32_t(std::lround((n - i) * 262144.0))};
}

struct StepCase {
  std::string name;
  double n0, n1;
};

struct StepResult {
  bool ok = false;
  double lock_time = 0;
  std::string why;
  BringUp b;
};

StepResult run_step(const Params& p, const StepCase& c, const BenchOpts& o) {
  StepResult r;
  auto logic = make_verilated_logic();
  Engine e(p, *logic);
  const double T = 1.0 / p.fref;
  const NValue a = n_of(c.n0), b = n_of(c.n1);
  e.in = bench_inputs(p, a.nint, a.nfrac);
  r.b = bring_up(e, T);
  if (!r.b.locked) {
    r.why = r.b.cal_fail ? "calibration failed (CAL_FAIL) at the start frequency"
                         : "no lock within the bring-up's time";
    write_wave(o.wave_dir, "step_" + c.name, e.rec, 0);
    return r;
  }
  const double t_step = e.now();
  e.in.nint = b.nint;
  e.in.nfrac = b.nfrac;
  e.in.chg = true;
  e.run_until(t_step + T);
  e.in.chg = false;
  e.run_until(t_step + 6e-6);
  write_wave(o.wave_dir, "step_" + c.name, e.rec, t_step - 2e-6);
  // The frequency error: the oscillator's mean over 64 REF cycles (256 ns) centred on each cycle,
  // against the new target. A shorter mean reads the MASH's cycle-to-cycle modulation of the
  // oscillator (about 0.2 % a cycle through the proportional path) as frequency error.
  const int half = 32;
  const double target = b.n() * p.fref;
  LockWave w;
  w.t_step = t_step;
  for (std::size_t i = half; i + half < e.rec.size(); ++i) {
    if (e.rec[i].t < t_step - 100e-9) continue;
    double m = 0;
    for (std::size_t j = i - half + 1; j <= i + half; ++j) m += e.rec[j].f_cycle;
    m /= 2 * half;
    w.s.push_back({e.rec[i].t, e.rec[i].lock, (m / target - 1) * 1e6});
  }
  try {
    const auto lt = lock_time(w, 100.0, 1e-6, 1.5 * T);
    r.ok = true;
    r.lock_time = lt.lock_time;
  } catch (const std::exception& ex) {
    r.why = ex.what();
  }
  return r;
}

void print_loop(const char* row, const char* mode, const char* side, const Loop& lp, std::vector<double>& bw,
                std::vector<double>& pm) {
  const auto f = analyse(lp);
  std::printf("loop %s, %s side: N %.4f, KVCO %.4g GHz/V, i1 %.4g uA, i2 %.4g uA, i3 %.4g uA, 1 + A - B = %.4f; "
              "crossover %.4g MHz, -3 dB %.4g MHz, margin %.2f deg (sampling delay on)%s\n",
              mode, side, lp.n, lp.kvco / 1e9, lp.i1 * 1e6, lp.i2 * 1e6, lp.i3 * 1e6, 1 + (lp.i2 - lp.i3) / lp.i1,
              f.crossover_hz / 1e6, f.bw3db_hz / 1e6, f.pm_deg, f.integral_reversed ? " INTEGRAL PATH REVERSED" : "");
  // both meanings of the bandwidth under the row's name (R9)
  std::printf("%s_mhz = %.6g\n%s_mhz = %.6g\n", row, f.crossover_hz / 1e6, row, f.bw3db_hz / 1e6);
  std::printf("pm_%s_deg = %.6g\n", mode, f.pm_deg);
  bw.push_back(f.crossover_hz / 1e6);
  bw.push_back(f.bw3db_hz / 1e6);
  pm.push_back(f.pm_deg);
}

}  // namespace

int model_bench(const Params& p, const BenchOpts& o) {
  std::printf("pllsim model bench, corner %s: VDD %.3f V, Rz %.4g ohm, Cz %.4g pF, Cp %.4g pF, t_rst %.2f ps, "
              "windows %.1f / %.1f ps, EARLY offset %.2f ps\n",
              p.corner.c_str(), p.vdd, p.filt.rz, p.filt.cz * 1e12, p.filt.cp * 1e12, p.t_rst * 1e12,
              p.win_narrow[0] * 1e12, p.win_wide[0] * 1e12, p.early_offset * 1e12);
  for (const auto& d : p.defaults) std::printf("plan default (not measured): %s: %s\n", d.first.c_str(), d.second.c_str());
  // Steps of 10 % within one band from a searched lock (R2, R7): up and down from 4.0 GHz.
  const std::vector<StepCase> cases = {{"16_to_17.6", 16.0, 17.6}, {"16_to_14.4", 16.0, 14.4}};
  std::vector<double> times;
  std::vector<double> bw_lock, pm_lock, bw_acq, pm_acq;
  bool any_fail = false;
  for (const auto& c : cases) {
    const auto r = run_step(p, c, o);
    const double f0 = c.n0 * p.fref, f1 = c.n1 * p.fref;
    std::printf("step %s: start %.4f GHz (N %.4f), band %d, coarse %d, Ip code %d, TS 0x%02X, TZ 0x%02X, fine %d; "
                "searched lock at %.3f us after START, VC %.4f V, VZ %.4f V; to %.4f GHz (N %.4f)\n",
                c.name.c_str(), f0 / 1e9, c.n0, r.b.codes.band, r.b.codes.coarse, r.b.codes.ip, r.b.codes.ts,
                r.b.codes.tz, r.b.codes.fine, (r.b.t_lock - r.b.t_start) * 1e6, r.b.vc, r.b.vz, f1 / 1e9, c.n1);
    if (!r.b.locked) {
      std::printf("step %s: NO LOCK: %s\n", c.name.c_str(), r.why.c_str());
      any_fail = true;
      continue;
    }
    // the loop after the gain trim, at the searched lock's operating point
    for (int side : {+1, -1}) {
      const char* sd = side > 0 ? "UP" : "DN";
      print_loop("bw_lock", "lock", sd, linear_loop(p, r.b.codes, r.b.vc, r.b.vz, c.n0, false, side), bw_lock, pm_lock);
      print_loop("bw_acq", "acq", sd, linear_loop(p, r.b.codes, r.b.vc, r.b.vz, c.n0, true, side), bw_acq, pm_acq);
    }
    if (!r.ok) {
      std::printf("step %s: lock time not found: %s\n", c.name.c_str(), r.why.c_str());
      any_fail = true;
      continue;
    }
    std::printf("step %s: lock time %.4f us (to LOCK held and within 100 ppm, 64-cycle centred mean)\n", c.name.c_str(), r.lock_time * 1e6);
    times.push_back(r.lock_time);
  }
  if (any_fail) {
    // a case without a lock time: the row can't be judged, and the bench says so and fails
    std::printf("lock_time: not every case gave a lock time (see above)\n");
    return 3;
  }
  const auto w = worst_of(times);
  std::printf("lock_time: worst case %s\n", cases[w.index].name.c_str());
  std::printf("lock_time_us = %.6g\n", w.value * 1e6);
  return 0;
}

int logic_bench(const Params&, const BenchOpts&) {
  throw std::runtime_error("logic bench: not built yet");
}

}  // namespace pllsim
