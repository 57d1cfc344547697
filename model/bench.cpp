#include "bench.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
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
  // pump 3's retrim in lock (rtl/retrim.sv): a probe of K fine steps reaches the narrow window's
  // edge W_N when the pulsed difference is D = K LSB T / W_N; K for D = 0.07 and 0.13 of Ip (code
  // 16). A shut narrow window gives no probe: the retrim is switched off.
  const double lsb = std::fabs(p.pump.fine_current(257) - p.pump.fine_current(256));
  const double ip16 = p.pump.up1s.at(p.filt.vmid) * p.pump.ip(16);
  const double wn = p.win_narrow[0], T = 1.0 / p.fref;
  if (wn > 0 && lsb > 0 && ip16 > 0) {
    in.retrim_klo = std::clamp(int(std::lround(wn * 0.07 * ip16 / (T * lsb))), 1, 255);
    in.retrim_khi = std::clamp(int(std::lround(wn * 0.13 * ip16 / (T * lsb))), 1, 255);
  } else {
    in.retrim_off = true;
  }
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

static constexpr double kMaxBringUp = 1.2e-3;  // s: calibration with 2048-cycle counts takes ~0.5 ms
static constexpr double kHeld = 2e-6;          // s: LOCK held this long ends a bring-up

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

namespace {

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

// The same-band test's half-span (the logic's SPAN, in 1/256 of f(VMID)), as the register block
// would be programmed from the oscillator measured at the corner: the least, over every band and
// coarse code, of the band's reach from f(VMID) up to VC = VDD - 0.2 V and down to VC = 0.2 V (the
// plan's usable VC, F8). The logic's default (26, 10.2 %) is below a 10 % step from a start that
// lies up to half a band from f(VMID): at tt the step 16 -> 17.6 left band 21 for a new search
// (doc/failures/model-same-band-span.md).
int measured_span(const Params& p) {
  const double vm = p.filt.vmid, lo = 0.2, hi = p.vdd - 0.2;
  double s = 1.0;
  for (int c = 0; c < std::max(1, p.osc.ncoarse()); ++c)
    for (int b = 0; b < 32; ++b) {
      const double fm = p.osc.freq(vm, b, c);
      s = std::min({s, p.osc.freq(hi, b, c) / fm - 1, 1 - p.osc.freq(lo, b, c) / fm});
    }
  return std::clamp(int(std::floor(s * 256)), 1, 255);
}

// The band whose f(VMID) lies nearest f (coarse code 0): the manual codes' band.
int nearest_band(const Params& p, double f) {
  int best = 0;
  for (int k = 1; k < 32; ++k)
    if (std::fabs(p.osc.freq(p.filt.vmid, k, 0) - f) < std::fabs(p.osc.freq(p.filt.vmid, best, 0) - f)) best = k;
  return best;
}

// The sequencer's states (rtl/README.md) by number, for the calibration trace.
static const char* state_name(int s) {
  static const char* names[] = {"OFF", "BIAS", "PRE", "BAND", "GAIN", "SINK", "SOURCE", "LOAD",
                                "TRACK", "LOCKED", "CHANGE", "FAIL"};
  return (s >= 0 && s < 12) ? names[s] : "?";
}

// Why a searched lock failed: the calibration as the logic ran it, one line each time the state or a
// code on the pins changed (the logic's counts are made over CNT_WIN cycles with these codes on the
// pins), with the oscillator's mean frequency and VC, VZ over the stretch that ended there, and the
// state the logic left for FAIL.
static void print_cal_trace(const std::string& name, const std::vector<Record>& rec) {
  if (rec.empty()) return;
  std::size_t from = 0;
  int last_state = -1;
  auto same = [](const Record& a, const Record& b) {
    return a.state == b.state && a.band == b.band && a.coarse == b.coarse && a.ip == b.ip && a.ts == b.ts &&
           a.tz == b.tz;
  };
  int lines = 0;
  for (std::size_t i = 1; i <= rec.size(); ++i) {
    if (i < rec.size() && same(rec[i], rec[from])) continue;
    const auto& a = rec[from];
    double f = 0, vc = 0, vz = 0;
    for (std::size_t j = from; j < i; ++j) { f += rec[j].f_cycle; vc += rec[j].vc; vz += rec[j].vz; }
    const double n = double(i - from);
    if (a.state >= 1 && lines < 400) {
      std::printf("cal %s: %8.3f us %-6s %5zu cycles, coarse %d band %2d Ip %2d TS 0x%02X TZ 0x%02X; f %.4f GHz, "
                  "VC %.4f V, VZ %.4f V\n",
                  name.c_str(), a.t * 1e6, state_name(a.state), i - from, a.coarse, a.band, a.ip, a.ts, a.tz,
                  f / n / 1e9, vc / n, vz / n);
      ++lines;
    }
    if (i < rec.size() && rec[i].state == 11 && a.state != 11) last_state = a.state;
    from = i;
  }
  if (last_state >= 0)
    std::printf("cal %s: CAL_FAIL raised from state %s (%d)\n", name.c_str(), state_name(last_state), last_state);
}

StepResult run_step(const Params& p, const StepCase& c, const BenchOpts& o, bool manual) {
  StepResult r;
  auto logic = make_verilated_logic();
  Engine e(p, *logic);
  const double T = 1.0 / p.fref;
  const NValue a = n_of(c.n0), b = n_of(c.n1);
  e.in = bench_inputs(p, a.nint, a.nfrac);
  if (!manual) e.in.span = measured_span(p);
  if (manual) {  // CAL_SKIP with lock_tt's preset codes (benches/lock_codes.inc): the band nearest
    e.in.cal_skip = true;  // the start at VMID, Ip code 16, source trim 0x80, sink trim 0x40
    e.in.band_set = nearest_band(p, c.n0 * p.fref);
    e.in.coarse_set = 0;
    e.in.ip_set = 16;
    e.in.ts_set = 0x80;
    e.in.tz_set = 0x40;
    e.in.fine_set = 256;
  }
  r.b = bring_up(e, T);
  // the calibration as the logic ran it, for the first case (the bench's log shows each count's codes)
  if (r.b.locked && !manual && c.name == "16_to_17.6") print_cal_trace(c.name, e.rec);
  if (!r.b.locked) {
    r.why = r.b.cal_fail ? "calibration failed (CAL_FAIL) at the start frequency"
                         : "no lock within the bring-up's time";
    print_cal_trace(std::string(manual ? "manual_" : "") + c.name, e.rec);
    write_wave(o.wave_dir, std::string(manual ? "manual_" : "step_") + c.name, e.rec, 0);
    return r;
  }
  const double t_step = e.now();
  e.in.nint = b.nint;
  e.in.nfrac = b.nfrac;
  e.in.chg = true;
  e.run_until(t_step + T);
  e.in.chg = false;
  e.run_until(t_step + 6e-6);
  write_wave(o.wave_dir, std::string(manual ? "manual_" : "step_") + c.name, e.rec, t_step - 2e-6);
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

void print_loop(const std::string& row, const std::string& mode, const char* side, const Loop& lp,
                const std::string& sfx) {
  const auto f = analyse(lp);
  std::printf("loop %s%s, %s side: N %.4f, KVCO %.4g GHz/V, i1 %.4g uA, i2 %.4g uA, i3 %.4g uA, 1 + A - B = %.4f; "
              "crossover %.4g MHz, -3 dB %.4g MHz, margin %.2f deg (sampling delay on)%s\n",
              mode.c_str(), sfx.c_str(), side, lp.n, lp.kvco / 1e9, lp.i1 * 1e6, lp.i2 * 1e6, lp.i3 * 1e6, 1 + (lp.i2 - lp.i3) / lp.i1,
              f.crossover_hz / 1e6, f.bw3db_hz / 1e6, f.pm_deg, f.integral_reversed ? " INTEGRAL PATH REVERSED" : "");
  // both meanings of the bandwidth under the row's name (R9)
  std::printf("%s%s_mhz = %.6g\n%s%s_mhz = %.6g\n", row.c_str(), sfx.c_str(), f.crossover_hz / 1e6, row.c_str(),
              sfx.c_str(), f.bw3db_hz / 1e6);
  std::printf("pm_%s%s_deg = %.6g\n", mode.c_str(), sfx.c_str(), f.pm_deg);
}

}  // namespace

// One pass over the step cases: with the logic's calibration (the rows' figures, sfx "") or with
// the manual codes (diagnostic figures, sfx "_manual"). Returns false when a case gave no figure.
static bool step_cases(const Params& p, const BenchOpts& o, bool manual, std::vector<std::string>& failed) {
  // 10 % steps within one band from a searched lock: up and down from 4.0 GHz (fractional targets),
  // and at the range's ends with integer N (2.5 -> 2.75 GHz, 5.0 -> 4.5 GHz)
  const std::vector<StepCase> cases = {
      {"16_to_17.6", 16.0, 17.6}, {"16_to_14.4", 16.0, 14.4}, {"10_to_11", 10.0, 11.0}, {"20_to_18", 20.0, 18.0}};
  const std::string sfx = manual ? "_manual" : "";
  std::vector<double> times;
  bool ok = true;
  for (const auto& c : cases) {
    const auto r = run_step(p, c, o, manual);
    const double f0 = c.n0 * p.fref, f1 = c.n1 * p.fref;
    const std::string name = c.name + sfx;
    std::printf("step %s: start %.4f GHz (N %.4f), band %d, coarse %d, Ip code %d, TS 0x%02X, TZ 0x%02X, fine %d, "
                "%s; VC %.4f V, VZ %.4f V; to %.4f GHz (N %.4f)\n",
                name.c_str(), f0 / 1e9, c.n0, r.b.codes.band, r.b.codes.coarse, r.b.codes.ip, r.b.codes.ts,
                r.b.codes.tz, r.b.codes.fine, manual ? "lock_tt's preset codes (CAL_SKIP)" : "searched lock",
                r.b.vc, r.b.vz, f1 / 1e9, c.n1);
    if (!r.b.locked) {
      std::printf("step %s: NO LOCK: %s\n", name.c_str(), r.why.c_str());
      failed.push_back(name + ": " + r.why);
      ok = false;
      continue;
    }
    std::printf("step %s: LOCK %.2f us after START\n", name.c_str(), (r.b.t_lock - r.b.t_start) * 1e6);
    // the loop at the lock's operating point, with the codes the logic holds (after the gain trim)
    for (int side : {+1, -1}) {
      const char* sd = side > 0 ? "UP" : "DN";
      print_loop("bw_lock", "lock", sd, linear_loop(p, r.b.codes, r.b.vc, r.b.vz, c.n0, false, side), sfx);
      print_loop("bw_acq", "acq", sd, linear_loop(p, r.b.codes, r.b.vc, r.b.vz, c.n0, true, side), sfx);
    }
    if (!r.ok) {
      std::printf("step %s: lock time not found: %s\n", name.c_str(), r.why.c_str());
      failed.push_back(name + ": " + r.why);
      ok = false;
      continue;
    }
    std::printf("step %s: lock time %.4f us (to LOCK held and within 100 ppm, 64-cycle centred mean)\n",
                name.c_str(), r.lock_time * 1e6);
    times.push_back(r.lock_time);
  }
  if (ok) {
    const auto w = worst_of(times);
    std::printf("lock_time%s: worst case %s\n", sfx.c_str(), cases[w.index].name.c_str());
    std::printf("lock_time%s_us = %.6g\n", sfx.c_str(), w.value * 1e6);
  }
  return ok;
}

int model_bench(const Params& p, const BenchOpts& o) {
  std::printf("pllsim model bench, corner %s: VDD %.3f V, Rz %.4g ohm, Cz %.4g pF, Cp %.4g pF, Rprec %.4g ohm, "
              "Rprez %.4g ohm, t_rst %.2f ps, windows %.1f / %.1f ps, EARLY offset %.2f ps\n",
              p.corner.c_str(), p.vdd, p.filt.rz, p.filt.cz * 1e12, p.filt.cp * 1e12, p.filt.r_prec, p.filt.r_prez,
              p.t_rst * 1e12, p.win_narrow[0] * 1e12, p.win_wide[0] * 1e12, p.early_offset * 1e12);
  for (const auto& d : p.defaults) std::printf("plan default (not measured): %s: %s\n", d.first.c_str(), d.second.c_str());
  std::printf("same-band span: %d / 256 (%.1f %%) of f(VMID), from the measured bands over VC 0.2 V .. VDD - 0.2 V\n",
              measured_span(p), measured_span(p) / 2.56);
  // Steps of 10 % within one band from a searched lock (R2, R7).
  std::vector<std::string> failed;
  if (step_cases(p, o, false, failed)) return 0;
  // The rows have no figure (the bench prints none, so signoff fails them). For the designers, the
  // same steps with lock_tt's preset codes (no search, no trims), under names no row reads.
  std::printf("rows lock_time, bw_lock, pm_lock, pm_acq, bw_acq: a step gave no figure (no searched lock, or no "
              "lock time: below); diagnostic run with the manual codes follows\n");
  step_cases(p, o, true, failed);
  for (const auto& f : failed) std::printf("failed: %s\n", f.c_str());
  // The linear loop at the plan's preset codes (Ip code 16, TS = TZ = 0x80), in the band nearest
  // each start at VMID, at the VC where that band's table gives the target: what the blocks give
  // whatever the logic does (figures named *_preset, no row reads them).
  for (double n : {10.0, 16.0, 20.0}) {
    LogicOut c;
    c.band = nearest_band(p, n * p.fref);
    c.coarse = 0;
    c.ip = 16;
    c.ts = c.tz = 0x80;
    c.en3 = true;
    double lo = 0, hi = p.vdd;
    for (int i = 0; i < 60; ++i) {
      const double mid = (lo + hi) / 2;
      (p.osc.freq(mid, c.band, 0) < n * p.fref ? lo : hi) = mid;
    }
    const double vc = (lo + hi) / 2;
    if (vc < 0.01 || vc > p.vdd - 0.01) {
      std::printf("preset loop at N %.0f: band %d does not reach %.3f GHz at any VC (no figures)\n", n, c.band,
                  n * p.fref / 1e9);
      continue;
    }
    std::printf("preset loop at N %.0f: band %d, VC %.4f V\n", n, c.band, vc);
    for (int side : {+1, -1}) {
      const char* sd = side > 0 ? "UP" : "DN";
      print_loop("bw_lock", "lock", sd, linear_loop(p, c, vc, vc, n, false, side), "_preset");
      print_loop("bw_acq", "acq", sd, linear_loop(p, c, vc, vc, n, true, side), "_preset");
    }
  }
  return 0;
}

}  // namespace pllsim

namespace pllsim {

// The bench `agree`, model side (benches/model/measure.py runs the transistor side and compares).
// agree_codes: the codes both sides use: a searched lock at N = 16 on the measured blocks (as the
//   bench `model`), or, if it fails, the preset codes (the band nearest 4 GHz at VMID, Ip 16,
//   TS = TZ = 0x80, fine 256) with VC = VZ where that band gives 4 GHz. Prints "agree_codes ...".
// agree_run: the model's run from the deck's state at one REF edge (time 0 here): the codes, VC,
//   VZ and the phase error there; the logic warm-started as rtl/alpcap_cosim.sv shows it to the
//   deck (bias on, presets off, ACQ on; the retrim off); REF steps by `step` s from its edge
//   `k_step` on; `t_end` in all; and the same run without the step; with lock_mode 1, ACQ low
//   throughout (the deck's lock-mode run drives its ACQ pin low). The phase error of each REF
//   edge (DIV's arrival at the detector less REF's) goes to DIR/agree_model.txt, one line an edge:
//   index, time, phase error with the step, without it (s).
int agree_codes(const Params& p) {
  const double T = 1.0 / p.fref;
  LogicOut c;
  double vc0 = 0, vz0 = 0;
  bool searched = false;
  {
    auto logic = make_verilated_logic();
    Engine e(p, *logic);
    e.in = bench_inputs(p, 16, 0);
    const auto b = bring_up(e, T);
    if (b.locked) {
      c = b.codes;
      vc0 = b.vc;
      vz0 = b.vz;
      searched = true;
    }
  }
  if (!searched) {
    c = LogicOut{};
    c.band = nearest_band(p, 16 * p.fref);
    c.coarse = 0;
    c.ip = 16;
    c.ts = c.tz = 0x80;
    c.fine = 256;
    double lo = 0, hi = p.vdd;
    for (int i = 0; i < 60; ++i) {
      const double mid = (lo + hi) / 2;
      (p.osc.freq(mid, c.band, 0) < 16 * p.fref ? lo : hi) = mid;
    }
    vc0 = vz0 = (lo + hi) / 2;
  }
  std::printf("agree_codes band %d coarse %d ip %d ts %d tz %d fine %d vc %.5f vz %.5f %s\n", c.band, c.coarse, c.ip,
              c.ts, c.tz, c.fine, vc0, vz0, searched ? "searched" : "preset");
  return 0;
}

// lock_codes: the codes that the logic's calibration gives at N = 16 (make lock-codes writes them into
//   benches/lock_codes.inc, lock_tt's start): a searched lock as the bench `model` runs it (reset,
//   band search, gain, sink and source trims, LOAD, lock), then the loop left in lock until the fine
//   trim settles (the fine code's median over kSettledBlocks blocks of 512 REF cycles within a step
//   of the median over the blocks before, TS and TZ unchanged: below); at most kMaxSettle of loop
//   time. The fine code given is that median (a read at one block's end can be a retrim probe's).
//   Prints one line "lock_codes ..." with the codes, VC and VZ (means over the last 64 cycles), the
//   time it took and whether it settled; exits 1 if the searched lock failed.
static constexpr int kSettledBlocks = 8;
static constexpr double kMaxSettle = 400e-6;

int lock_codes(const Params& p) {
  const double T = 1.0 / p.fref;
  auto logic = make_verilated_logic();
  Engine e(p, *logic);
  e.in = bench_inputs(p, 16, 0);
  const auto b = bring_up(e, T);
  if (!b.locked) {
    std::printf("lock_codes: the searched lock failed (%s)\n", b.cal_fail ? "CAL_FAIL" : "no lock");
    print_cal_trace("lock_codes", e.rec);
    return 1;
  }
  const double t_lock = e.now();
  // The fine code read at each block's end; settled when the median of the last kSettledBlocks
  // reads lies within a step of the median of the kSettledBlocks before, with TS and TZ unchanged
  // over both. (The retrim's probes move the fine code by +-K steps for up to 1024 cycles, and the
  // fine trim dithers by a step: at tt the code reached 174 from 256 in about 170 us, then read
  // 173..175 with probes to 151 and 197, so "no change at all" never held.)
  std::vector<int> fines;
  std::vector<std::pair<int, int>> trims;
  auto median = [](std::vector<int> v) { std::sort(v.begin(), v.end()); return v[v.size() / 2]; };
  bool settled = false;
  int fine_med = e.out().fine;
  while (e.now() < t_lock + kMaxSettle && !settled) {
    e.run_until(e.now() + 512 * T);
    const auto o = e.out();
    fines.push_back(o.fine);
    trims.push_back({o.ts, o.tz});
    const std::size_t n = fines.size(), k = kSettledBlocks;
    if (n >= 2 * k && o.lock) {
      const int a = median(std::vector<int>(fines.end() - k, fines.end()));
      const int b = median(std::vector<int>(fines.end() - 2 * k, fines.end() - k));
      bool same = true;
      for (std::size_t i = n - 2 * k; i < n; ++i) same = same && trims[i] == trims.back();
      if (same && std::abs(a - b) <= 1) { settled = true; fine_med = a; }
    }
  }
  if (!settled && !fines.empty())
    fine_med = median(std::vector<int>(fines.end() - std::min<std::size_t>(kSettledBlocks, fines.size()), fines.end()));
  const int quiet = settled ? kSettledBlocks : 0;
  const auto o = e.out();
  // the whole run, one line a REF cycle, where PLLSIM_WAVE names a folder (never committed)
  if (const char* wd = std::getenv("PLLSIM_WAVE")) write_wave(wd, "lock_codes", e.rec, 0);
  // VC, VZ and the phase error: means over the last 64 cycles of a block whose fine code was the
  // median one (a block ending inside a retrim probe holds VC and VZ off their rest)
  double vc = 0, vz = 0, pe = 0;
  const std::size_t n = std::min<std::size_t>(64, e.rec.size());
  std::size_t end = e.rec.size();
  for (std::size_t j = fines.size(); j-- > 0;) {
    const std::size_t back = 512 * (fines.size() - 1 - j);  // one record a REF cycle, 512 a block
    if (fines[j] == fine_med && back + n <= e.rec.size()) { end = e.rec.size() - back; break; }
  }
  for (std::size_t i = end - n; i < end; ++i) {
    vc += e.rec[i].vc;
    vz += e.rec[i].vz;
    pe += e.rec[i].phase_err;
  }
  std::printf("lock_codes coarse %d band %d ip %d ts %d tz %d fine %d vc %.5f vz %.5f lock %d settled %d "
              "t_lock_us %.3f t_settle_us %.3f pe_ps %.2f\n",
              o.coarse, o.band, o.ip, o.ts, o.tz, fine_med, vc / n, vz / n, o.lock, quiet >= kSettledBlocks,
              (b.t_lock - b.t_start) * 1e6, (e.now() - t_lock) * 1e6, pe / n * 1e12);
  return 0;
}

static std::vector<Record> agree_once(const Params& p, const AgreeStart& a, bool with_step) {
  auto logic = make_verilated_logic();
  Engine e(p, *logic);
  e.in = bench_inputs(p, 16, 0);
  e.in.cal_skip = true;
  e.in.warm = true;
  e.in.retrim_off = true;
  e.in.coarse_set = a.coarse;
  e.in.band_set = a.band;
  e.in.ip_set = a.ip;
  e.in.ts_set = a.ts;
  e.in.tz_set = a.tz;
  e.in.fine_set = a.fine;
  e.in.rst_n = true;
  e.in.start = true;
  e.warm_mask = true;
  e.force_lock_mode = a.lock_mode != 0;
  if (with_step) {
    e.ref_step_from = a.k_step;
    e.ref_step = a.step;
  }
  e.start_state(a.vc, a.vz, a.pe0);
  e.run_until(a.t_end);
  return e.rec;
}

// osc_vc: the VC at which the model's oscillator (OscParams::freq, the table pllsim runs on) gives
//   `freq` at one coarse code and band, by bisection over 0 .. VDD; the bench `agree` starts both
//   sides' loops there and maps the whole deck's VC onto the model's. Prints "osc_vc V"; exits 1 if
//   the band does not reach `freq` within 0 .. VDD.
int osc_vc(const Params& p, int coarse, int band, double freq) {
  double lo = 0, hi = p.vdd;
  if (p.osc.freq(lo, band, coarse) > freq || p.osc.freq(hi, band, coarse) < freq) {
    std::printf("osc_vc: band %d of coarse %d does not reach %.6g Hz within 0 .. %.3f V\n", band, coarse, freq, p.vdd);
    return 1;
  }
  for (int i = 0; i < 60; ++i) {
    const double mid = (lo + hi) / 2;
    (p.osc.freq(mid, band, coarse) < freq ? lo : hi) = mid;
  }
  std::printf("osc_vc %.7f\n", (lo + hi) / 2);
  return 0;
}

int agree_run(const Params& p, const std::string& dir, const AgreeStart& a) {
  // the same start twice, with and without the step: their difference is the model's response to
  // the step alone (the model's own drift from the deck's state, if any, drops out)
  const auto rs = agree_once(p, a, true), rn = agree_once(p, a, false);
  std::ofstream f(dir + "/agree_model.txt");
  if (!f) throw std::runtime_error("cannot write " + dir + "/agree_model.txt");
  f << "# pllsim agree: REF edge index, its time (s), phase error DIV - REF at the detector with the step and "
       "without it (s)\n";
  // the record at REF edge k carries the phase error of the cycle that edge k - 1 began
  for (std::size_t k = 1; k < std::min(rs.size(), rn.size()); ++k) {
    char line[160];
    std::snprintf(line, sizeof line, "%zu %.6e %.6e %.6e\n", k - 1, rs[k - 1].t, rs[k].phase_err, rn[k].phase_err);
    f << line;
  }
  write_wave(dir, "agree_model_wave", rs, 0);
  return 0;
}

}  // namespace pllsim
