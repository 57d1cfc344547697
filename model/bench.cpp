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
// The gain trim's target, Ip Rz KVCO / N as the kick reads it. The plan's 13.75 MHz (20 uA x 11 kohm
// GHz/V / 16) puts the locked crossover at 2.2 MHz in the plan's table; with the ring tuned through a
// resistor (G1) the model bench read 1.62 MHz at the calibration at tt with it (bench model, tt,
// schematic, 2026-12-21): the kick reads high (C3: VZ's offset left by pump 3's null code, pending
// model-kick-vz-offset) and reads the ring's gain on the chord above VMID, where it is steepest. At
// 18.7 MHz (2.2 MHz at tt) the same bench gave locked crossovers of 2.17 to 3.11 MHz over every
// step's end at tt, ss and ff, and acquisition -3 dB bandwidths up to 24.56 MHz at ss (limit 25);
// the register is set with the model between the two rows' limits: 18.7 x 0.84 = 15.7 MHz puts the
// least locked crossover and the greatest acquisition bandwidth 21 % and 18 % inside their limits.
static constexpr double kGainHz = 15.7e6;

// Pump 3's retrim in lock (rtl/retrim.sv): a probe of K fine steps reaches the narrow window's edge
// W_N when the pulsed difference is D = K LSB T / W_N; K for D = 0.07 and 0.13 of Ip at the Ip code
// in use. The bias's fine LSB follows the Ip code (Ip / 65536), so on silicon one pair of K holds at
// every code; pllsim's fine step is a fixed current, so the benches size K for the code on the pins
// (follow_ip), as the register block would be written after the gain trim. A shut narrow window
// gives no probe: the retrim is switched off.
void retrim_probe(const Params& p, int ip_code, LogicIn& in) {
  const double lsb = std::fabs(p.pump.fine_current(257) - p.pump.fine_current(256));
  const double ipc = p.pump.up1s.at(p.filt.vmid) * p.pump.ip(ip_code);
  const double wn = p.win_narrow[0], T = 1.0 / p.fref;
  if (wn > 0 && lsb > 0 && ipc > 0) {
    in.retrim_klo = std::clamp(int(std::lround(wn * 0.07 * ipc / (T * lsb))), 1, 255);
    in.retrim_khi = std::clamp(int(std::lround(wn * 0.13 * ipc / (T * lsb))), 1, 255);
  } else {
    in.retrim_off = true;
  }
}

void follow_ip(Engine& e, const Params& p) {
  if (!e.in.retrim_off) retrim_probe(p, e.out().ip, e.in);
}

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
  retrim_probe(p, 16, in);  // the reset code; the benches re-size it for the code in use (follow_ip)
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

BringUp bring_up(Engine& e, double period, const Params* follow) {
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
    if (follow) follow_ip(e, *follow);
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

// Review G6: every divider count of a run loads an M within 7 .. 24 (Engine::m_outside). Prints each
// run that loaded one outside, with the count, the first M and its time, and adds the count to
// m_outside_total; the benches fail on a total above zero (no figures for the rows).
static long m_outside_total = 0;
static bool m_outside_report(const Engine& e, const std::string& run) {
  if (e.m_outside() == 0) return true;
  std::printf("%s: %ld divider counts loaded M outside %d..%d (the first M %d at %.3f us): the divider "
              "can't divide by it\n",
              run.c_str(), e.m_outside(), Engine::kMMin, Engine::kMMax, e.m_outside_first(), e.m_outside_first_t() * 1e6);
  m_outside_total += e.m_outside();
  return false;
}
// The closing line of a bench's G6 check: the total over its runs; false (the bench exits 1) above 0.
static bool m_outside_ok(const std::string& bench) {
  std::printf("%s: divider counts with M outside %d..%d over every run: %ld%s\n", bench.c_str(), Engine::kMMin,
              Engine::kMMax, m_outside_total, m_outside_total ? " (the bench fails)" : "");
  return m_outside_total == 0;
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

// The steps of the lock-time row (review G7): chains of steps within one band, each from the lock
// the step before left (the first from a searched lock at n0), each to n1 or (edge = +1 / -1) to the
// chosen band's same-band span's upper or lower edge (n1 then follows from the calibration).
struct StepCase {
  std::string name;
  double n1;
  int edge = 0;
};
struct Chain {
  double n0;
  std::vector<StepCase> steps;
};

struct StepResult {
  bool ok = false;
  double lock_time = 0;
  std::string why;
  BringUp b;
  double n1 = 0;                 // the target (an edge case's from its band)
  LogicOut end;                  // the codes at the run's end
  double vc_end = 0, vz_end = 0; // V: means over the last 64 cycles
  double t_acq_off = -1;         // s after the step: ACQ's first fall (-1: none)
  double residue_ppm = NAN;      // f(VZ) against the target over the 16 cycles before that fall
  double t_lock = -1;            // s after the step: LOCK's first rise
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

// Lock time's frequency error: the Hann-weighted mean over kFreqWin REF cycles centred on each
// cycle (model/locktimer.hpp, freq_error_ppm: why the window is long against the MASH's modulation).
static constexpr int kFreqWin = 129;  // 516 ns
static constexpr double kStepRun = 6e-6;

// The same-band span's edge (edge = +1 upper, -1 lower) of the band a lock chose, as N within
// 10 .. 20 (NAN where it lies outside): fm (1 +- 0.97 SPAN / 256), fm the oscillator's mean
// frequency over the band search's counts of the chosen band (the logic's FMID; f(VMID) of the
// model's table reads 0.7 % above it at tt: VMID's source and the held pumps leave VC 5 mV low),
// so the target lies inside the logic's test.
static double span_edge_n(const Params& p, double fm, int edge) {
  const double n = fm * (1 + edge * 0.97 * measured_span(p) / 256.0) / p.fref;
  const NValue v = n_of(n);
  if (!(fm > 0) || v.nint < 10 || v.nint > 20 || (v.nint == 20 && v.nfrac != 0)) return NAN;
  return v.n();
}

// The chosen band's f(VMID) as the band search counted it: the mean over the search's counts with
// the chosen codes on the pins (state BAND, presets on).
static double band_frequency(const std::vector<Record>& rec, const LogicOut& c) {
  double f = 0;
  int n = 0;
  for (const auto& r : rec)
    if (r.state == 3 && r.band == c.band && r.coarse == c.coarse) { f += r.f_cycle; ++n; }
  return n >= 512 ? f / n : NAN;
}

struct ChainResult {
  BringUp b;
  std::string why;             // why the searched lock failed ("" if it held)
  std::vector<StepResult> steps;
};

ChainResult run_chain(const Params& p, const Chain& c, const BenchOpts& o, bool manual) {
  ChainResult cr;
  auto logic = make_verilated_logic();
  Engine e(p, *logic);
  const double T = 1.0 / p.fref;
  const NValue a = n_of(c.n0);
  const std::string tag = std::string(manual ? "manual_" : "step_") + c.steps.front().name;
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
  cr.b = bring_up(e, T, &p);
  // the calibration as the logic ran it, for the first chain (the bench's log shows each count's codes)
  if (cr.b.locked && !manual && c.steps.front().name == "16_to_17.6") print_cal_trace(c.steps.front().name, e.rec);
  if (!cr.b.locked) {
    cr.why = cr.b.cal_fail ? "calibration failed (CAL_FAIL) at the start frequency"
                           : "no lock within the bring-up's time";
    print_cal_trace(std::string(manual ? "manual_" : "") + c.steps.front().name, e.rec);
    write_wave(o.wave_dir, tag, e.rec, 0);
    m_outside_report(e, tag);
    return cr;
  }
  const double t_first = e.now();
  const double fm = band_frequency(e.rec, cr.b.codes);
  for (const auto& sc : c.steps) {
    StepResult r;
    r.b = cr.b;
    r.n1 = sc.edge ? span_edge_n(p, fm, sc.edge) : sc.n1;
    if (std::isnan(r.n1)) {
      r.why = "the span's edge lies outside N = 10 .. 20";
      cr.steps.push_back(r);
      continue;
    }
    const NValue b = n_of(r.n1);
    const double t_step = e.now();
    const std::size_t k_step = e.rec.size();
    e.in.nint = b.nint;
    e.in.nfrac = b.nfrac;
    e.in.chg = true;
    e.run_until(t_step + T);
    e.in.chg = false;
    // in 1 us pieces, the retrim's probes sized for the Ip code on the pins after each (follow_ip)
    while (e.now() < t_step + kStepRun - 1e-12) {
      e.run_until(std::min(e.now() + 1e-6, t_step + kStepRun));
      follow_ip(e, p);
    }
    const double target = b.n() * p.fref;
    // the codes and operating point at the step's end; ACQ's first fall and LOCK's first rise after
    // the step, and the residue the integral path still holds at that fall (review R7)
    r.end = e.out();
    const std::size_t n64 = std::min<std::size_t>(64, e.rec.size() - k_step);
    for (std::size_t i = e.rec.size() - n64; i < e.rec.size(); ++i) { r.vc_end += e.rec[i].vc; r.vz_end += e.rec[i].vz; }
    r.vc_end /= n64;
    r.vz_end /= n64;
    // the residue at ACQ's fall (review R7): the frequency error the locked loop starts from, read
    // as the lock time reads it (freq_error_ppm, kFreqWin cycles) over the kFreqWin cycles from the
    // fall. (Not f(VZ): in fractional mode pump 2's and pump 3's unequal currents over the MASH's
    // pulses set a mean current through Rz, so VZ settles a few tenths of a mV apart in the two
    // modes while the oscillator runs at the target: pllsim at tt, 11.4 -> 10.26: VZ 0.27664 V at
    // the switch, 0.27669 V settled, frequency within 19 ppm from 70 ns after the switch on.)
    for (std::size_t i = k_step + 1; i < e.rec.size(); ++i) {
      if (r.t_acq_off < 0 && e.rec[i - 1].acq && !e.rec[i].acq && e.rec[i].state >= 8) {
        r.t_acq_off = e.rec[i].t - t_step;
        if (i + kFreqWin < e.rec.size()) {
          std::vector<double> fa;
          for (std::size_t j = i + 1; j <= i + kFreqWin; ++j) fa.push_back(e.rec[j].f_cycle);
          r.residue_ppm = freq_error_ppm(fa, target, kFreqWin).ppm.at(0);
        }
      }
      if (r.t_lock < 0 && e.rec[i].lock) r.t_lock = e.rec[i].t - t_step;
    }
    // The frequency error against the new target (freq_error_ppm), from 100 ns before the step.
    std::vector<double> fc;
    std::size_t i0 = 0;
    while (i0 < e.rec.size() && e.rec[i0].t < t_step - 100e-9 - kFreqWin * T) ++i0;
    for (std::size_t i = i0; i < e.rec.size(); ++i) fc.push_back(e.rec[i].f_cycle);
    LockWave w;
    w.t_step = t_step;
    try {
      const auto fe = freq_error_ppm(fc, target, kFreqWin);
      for (std::size_t k = 0; k < fe.ppm.size(); ++k) {
        const auto& rr = e.rec[i0 + fe.first + k];
        if (rr.t < t_step - 100e-9) continue;
        w.s.push_back({rr.t, rr.lock, fe.ppm[k]});
      }
      const auto lt = lock_time(w, 100.0, 1e-6, 1.5 * T);
      r.ok = true;
      r.lock_time = lt.lock_time;
    } catch (const std::exception& ex) {
      r.why = ex.what();
    }
    cr.steps.push_back(r);
  }
  write_wave(o.wave_dir, tag, e.rec, t_first - 2e-6);
  m_outside_report(e, tag);
  return cr;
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
// Steps of 10 % within one band (R2, R7, G7): up and down near N = 10, 16 and 20, integer and
// fractional, and to the same-band span's edges (the chosen band's f(VMID) +- 0.97 SPAN / 256) from
// the searched locks at 10, 16 and 20; each chain starts from a searched lock, and each step from the
// lock the one before left. The loop's linear figures at the calibration's point and at every
// step's end (the codes then on the pins, VC and VZ over its last 64 cycles, the new N), both sides,
// under the rows' names: signoff takes the worst (G8).
static bool step_cases(const Params& p, const BenchOpts& o, bool manual, std::vector<std::string>& failed) {
  const std::vector<Chain> chains = {
      {16.0, {{"16_to_17.6", 17.6}, {"17.6_to_16", 16.0}, {"16_to_14.4", 14.4}, {"14.4_to_16", 16.0},
              {"16_to_upper_edge", 0, +1}, {"upper_edge_to_16", 16.0}, {"16_to_lower_edge", 0, -1},
              {"lower_edge_to_16", 16.0}}},
      {10.0, {{"10_to_11", 11.0}, {"11_to_10", 10.0}, {"10_to_upper_edge", 0, +1}, {"upper_edge_to_10", 10.0}}},
      {11.4, {{"11.4_to_10.26", 10.26}, {"10.26_to_11.286", 11.286}}},
      {12.0, {{"12_to_10.8", 10.8}, {"10.8_to_12", 12.0}}},
      {11.2, {{"11.2_to_10.08", 10.08}, {"10.08_to_11.2", 11.2}}},
      {16.3, {{"16.3_to_17.93", 17.93}, {"17.93_to_16.3", 16.3}}},
      {16.7, {{"16.7_to_15.03", 15.03}, {"15.03_to_16.7", 16.7}}},
      {20.0, {{"20_to_18", 18.0}, {"18_to_20", 20.0}, {"20_to_lower_edge", 0, -1}, {"lower_edge_to_20", 20.0}}},
      {18.2, {{"18.2_to_20", 20.0}, {"20_to_18.2", 18.2}}},
      {19.7, {{"19.7_to_17.73", 17.73}, {"17.73_to_19.7", 19.7}}},
      {18.1, {{"18.1_to_19.91", 19.91}, {"19.91_to_18.1", 18.1}}},
  };
  const std::string sfx = manual ? "_manual" : "";
  std::vector<double> times;
  std::vector<std::string> names;
  double worst_res = 0;
  std::string worst_res_name;
  bool ok = true;
  for (const auto& c : chains) {
    const auto cr = run_chain(p, c, o, manual);
    const std::string first = c.steps.front().name + sfx;
    std::printf("chain from N %.4f (%s): band %d, coarse %d, Ip code %d, TS 0x%02X, TZ 0x%02X, fine %d, %s; "
                "VC %.4f V, VZ %.4f V\n",
                c.n0, first.c_str(), cr.b.codes.band, cr.b.codes.coarse, cr.b.codes.ip, cr.b.codes.ts, cr.b.codes.tz,
                cr.b.codes.fine, manual ? "lock_tt's preset codes (CAL_SKIP)" : "searched lock", cr.b.vc, cr.b.vz);
    if (!cr.b.locked) {
      std::printf("chain %s: NO LOCK: %s\n", first.c_str(), cr.why.c_str());
      failed.push_back(first + ": " + cr.why);
      ok = false;
      continue;
    }
    std::printf("chain %s: LOCK %.2f us after START\n", first.c_str(), (cr.b.t_lock - cr.b.t_start) * 1e6);
    // the loop at the lock's operating point, with the codes the logic holds (after the gain trim)
    for (int side : {+1, -1}) {
      const char* sd = side > 0 ? "UP" : "DN";
      print_loop("bw_lock", "lock", sd, linear_loop(p, cr.b.codes, cr.b.vc, cr.b.vz, c.n0, false, side), sfx);
      print_loop("bw_acq", "acq", sd, linear_loop(p, cr.b.codes, cr.b.vc, cr.b.vz, c.n0, true, side), sfx);
    }
    for (std::size_t k = 0; k < c.steps.size(); ++k) {
      const auto& r = cr.steps[k];
      const std::string name = c.steps[k].name + sfx;
      if (r.n1 == 0 || std::isnan(r.n1)) {
        std::printf("step %s: no figure: %s\n", name.c_str(), r.why.c_str());
        failed.push_back(name + ": " + r.why);
        ok = false;
        continue;
      }
      std::printf("step %s: to %.4f GHz (N %.6f); end: band %d, coarse %d, Ip code %d, TS 0x%02X, TZ 0x%02X, "
                  "fine %d, LOCK %d; VC %.4f V, VZ %.4f V\n",
                  name.c_str(), r.n1 * p.fref / 1e9, r.n1, r.end.band, r.end.coarse, r.end.ip, r.end.ts, r.end.tz,
                  r.end.fine, r.end.lock, r.vc_end, r.vz_end);
      if (r.t_acq_off >= 0)
        std::printf("step %s: ACQ off %.4f us after the step, residue %+.2f ppm (the frequency over the %d cycles "
                    "from it), LOCK %.4f us after the step\n",
                    name.c_str(), r.t_acq_off * 1e6, r.residue_ppm, kFreqWin, r.t_lock * 1e6);
      else
        std::printf("step %s: ACQ never turned off after the step\n", name.c_str());
      if (r.t_acq_off >= 0 && std::fabs(r.residue_ppm) >= std::fabs(worst_res)) {
        worst_res = r.residue_ppm;
        worst_res_name = name;
      }
      // the loop at the step's end (a step that ends unlocked has no figure: its lock time fails below)
      for (int side : {+1, -1}) {
        if (!r.end.lock) break;
        const char* sd = side > 0 ? "UP" : "DN";
        print_loop("bw_lock", "lock", sd, linear_loop(p, r.end, r.vc_end, r.vz_end, r.n1, false, side), sfx);
        print_loop("bw_acq", "acq", sd, linear_loop(p, r.end, r.vc_end, r.vz_end, r.n1, true, side), sfx);
      }
      if (!r.ok) {
        std::printf("step %s: lock time not found: %s\n", name.c_str(), r.why.c_str());
        failed.push_back(name + ": " + r.why);
        ok = false;
        continue;
      }
      std::printf("step %s: lock time %.4f us (to LOCK held and within 100 ppm, %d-cycle centred Hann mean)\n",
                  name.c_str(), r.lock_time * 1e6, kFreqWin);
      times.push_back(r.lock_time);
      names.push_back(name);
    }
  }
  if (!worst_res_name.empty())
    std::printf("residue at the ACQ switch%s: worst %+.2f ppm (step %s; R7 asks under 30)\n", sfx.c_str(), worst_res,
                worst_res_name.c_str());
  if (ok) {
    const auto w = worst_of(times);
    std::printf("lock_time%s: worst case %s of %zu steps\n", sfx.c_str(), names[w.index].c_str(), times.size());
    std::printf("lock_time%s_us = %.6g\n", sfx.c_str(), w.value * 1e6);
  }
  return ok;
}

// A loop held at a static phase error of about 300 ps in fractional mode (review G7): LOCK must
// never rise (nor ACQ fall). From a searched lock at n0, the step to n1 with a constant current into
// VC that the acquisition loop can only hold with a mean error e = I T / (i1 + i2 - i3): I for
// +-300 ps from the currents at the start's codes, scaled by n1 / n0, from the step on, then, four
// cycles after the change, from the currents at the Ip code the logic's gain hold put on the pins
// (it follows N and the oscillator's gain along the band, G8: scaled by n1 / n0 alone, the current
// held only 226 ps at tt once the code followed the gain too).
// Prints the mean phase error it held (the last 2 us) and whether LOCK rose or ACQ fell; returns
// false when either did.
static bool offset_case(const Params& p, double n0, double n1, double e_target, const BenchOpts& o) {
  auto logic = make_verilated_logic();
  Engine e(p, *logic);
  const double T = 1.0 / p.fref;
  const NValue a = n_of(n0), b = n_of(n1);
  e.in = bench_inputs(p, a.nint, a.nfrac);
  e.in.span = measured_span(p);
  const auto bu = bring_up(e, T, &p);
  char name[64];
  std::snprintf(name, sizeof name, "offset_%g_to_%g_%+.0fps", n0, n1, e_target * 1e12);
  if (!bu.locked) {
    std::printf("%s: NO LOCK at the start (%s)\n", name, bu.cal_fail ? "CAL_FAIL" : "no lock");
    m_outside_report(e, name);
    return false;
  }
  const Loop acq = linear_loop(p, bu.codes, bu.vc, bu.vz, n0, true, +1);
  const double i = e_target * (acq.i1 + acq.i2 - acq.i3) / T * (n1 / n0);
  const double t_step = e.now();
  const std::size_t k0 = e.rec.size();
  e.dist.ivc = -i;  // a current out of VC slows the oscillator: DIV late, REF first (error > 0)
  e.in.nint = b.nint;
  e.in.nfrac = b.nfrac;
  e.in.chg = true;
  e.run_until(t_step + T);
  e.in.chg = false;
  e.run_until(t_step + 4 * T);
  LogicOut now = bu.codes;
  now.ip = e.rec.back().ip;
  const Loop acq1 = linear_loop(p, now, bu.vc, bu.vz, n1, true, +1);
  const double i1 = e_target * (acq1.i1 + acq1.i2 - acq1.i3) / T;
  e.dist.ivc = -i1;
  e.run_until(t_step + 10e-6);
  write_wave(o.wave_dir, name, e.rec, t_step - 1e-6);
  m_outside_report(e, name);
  bool lock = false, acq_off = false;
  double pe = 0;
  int n = 0;
  for (std::size_t k = k0 + 2; k < e.rec.size(); ++k) {
    lock = lock || e.rec[k].lock;
    acq_off = acq_off || (!e.rec[k].acq && e.rec[k].state >= 8);
    if (e.rec[k].t > e.now() - 2e-6) { pe += e.rec[k].phase_err; ++n; }
  }
  std::printf("%s: %.3g uA out of VC from the step on, %.3g uA from 4 cycles after it (Ip code %d); mean phase "
              "error %+.1f ps over the last 2 us (aimed at %+.0f); over 10 us LOCK %s, ACQ %s\n",
              name, i * 1e6, i1 * 1e6, now.ip, pe / n * 1e12, e_target * 1e12, lock ? "ROSE" : "never rose",
              acq_off ? "FELL" : "never fell");
  return !lock && !acq_off;
}

int model_bench(const Params& p, const BenchOpts& o) {
  std::printf("pllsim model bench, corner %s: VDD %.3f V, Rz %.4g ohm, Cz %.4g pF, Cp %.4g pF, Rprec %.4g ohm, "
              "Rprez %.4g ohm, t_rst %.2f ps, windows %.1f / %.1f ps, EARLY offset %.2f ps\n",
              p.corner.c_str(), p.vdd, p.filt.rz, p.filt.cz * 1e12, p.filt.cp * 1e12, p.filt.r_prec, p.filt.r_prez,
              p.t_rst * 1e12, p.win_narrow[0] * 1e12, p.win_wide[0] * 1e12, p.early_offset * 1e12);
  for (const auto& d : p.defaults) std::printf("plan default (not measured): %s: %s\n", d.first.c_str(), d.second.c_str());
  // the fractional windows must come from the bench's own detector deck at the corner (review G7)
  if (!p.win_frac_measured) {
    std::printf("model bench: the parameter file has no measured fractional windows (win_frac_narrow_s and "
                "win_frac_wide_s from the detector deck's W0 ladder): no figures\n");
    return 1;
  }
  std::printf("fractional windows (detector deck, W0 high): narrow %.1f ps, wide %.1f ps\n", p.win_narrow[1] * 1e12,
              p.win_wide[1] * 1e12);
  std::printf("same-band span: %d / 256 (%.1f %%) of f(VMID), from the measured bands over VC 0.2 V .. VDD - 0.2 V\n",
              measured_span(p), measured_span(p) / 2.56);
  // Steps of 10 % within one band from a searched lock (R2, R7).
  std::vector<std::string> failed;
  if (step_cases(p, o, false, failed)) {
    // G7: the fractional class never raises LOCK on a static error of about 300 ps
    bool held_off = true;
    for (const auto& c : std::vector<std::pair<double, double>>{{11.4, 10.26}, {18.1, 19.91}})
      for (double e : {300e-12, -300e-12}) held_off = offset_case(p, c.first, c.second, e, o) && held_off;
    if (!m_outside_ok("model bench")) return 1;
    if (!held_off) {
      std::printf("offset cases: LOCK rose or ACQ fell on a static error of 300 ps: the rows get no lock time\n");
      return 1;
    }
    return 0;
  }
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
  return m_outside_ok("model bench") ? 0 : 1;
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
    const auto b = bring_up(e, T, &p);
    if (!m_outside_report(e, "agree_codes")) return 1;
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
  const auto b = bring_up(e, T, &p);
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
    follow_ip(e, p);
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
  if (!m_outside_report(e, "lock_codes")) return 1;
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
  if (!m_outside_report(e, with_step ? "agree_run" : "agree_run without the step"))
    throw std::runtime_error("agree-run: a divider count loaded M outside 7..24");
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
