// pllsim: the ALPCAP loop model's command line.
//   pllsim loop FILE              reads a loop written as plain text (model/looptext.hpp) and
//                                 prints, for each mode, its crossover, closed-loop -3 dB bandwidth
//                                 and phase margin
//   pllsim ring FILE              the ring oscillator's power for a first jitter estimate (F12)
//   pllsim model PARAMS [WAVEDIR] the bench `model`: searched lock, linear figures after the gain
//                                 trim, lock time of 10 % steps (rows lock_time, bw_*, pm_*)
//   pllsim logic PARAMS [WAVEDIR] the bench `logic`: the logic's self-checking cases around the model
//   pllsim agree-codes PARAMS     the bench `agree`: the codes (a searched lock at N = 16)
//   pllsim lock-codes PARAMS      make lock-codes: the codes of a searched lock at N = 16 after the fine
//                                 trim settles in lock (benches/lock_codes.inc)
//   pllsim agree-run PARAMS DIR START   the bench `agree`: the model's phase step from the deck's state
//   pllsim osc-vc PARAMS COARSE BAND FREQ   the bench `agree`: the VC where the model's oscillator gives FREQ
// PARAMS is the parameter file that benches/model/measure.py writes (model/params.hpp).
#include <cstdio>
#include <fstream>
#include <stdexcept>
#include <string>

#include "bench.hpp"
#include "loop.hpp"
#include "looptext.hpp"
#include "params.hpp"

using namespace pllsim;

static int cmd_loop(const std::string& file) {
  std::ifstream in(file);
  if (!in) throw std::runtime_error("cannot read " + file);
  const auto t = read_loop_text(in, file);
  for (const auto& m : t.modes) {
    const auto r = analyse(m.second);
    std::printf("%s: crossover %.4g MHz, -3 dB %.4g MHz, phase margin %.2f deg "
                "(zero %.4g MHz, pole %.4g MHz, peaking %.2f dB, 1 + A - B = %.4g%s, sampling delay %s)\n",
                m.first.c_str(), r.crossover_hz / 1e6, r.bw3db_hz / 1e6, r.pm_deg, r.zero_hz / 1e6,
                r.pole_hz / 1e6, r.peaking_db, 1 + (m.second.i2 - m.second.i3) / m.second.i1,
                r.integral_reversed ? ", INTEGRAL PATH REVERSED" : "",
                m.second.sampling_delay ? "on" : "off");
    std::printf("%s_crossover_mhz = %.6g\n%s_bw3db_mhz = %.6g\n%s_pm_deg = %.6g\n", m.first.c_str(),
                r.crossover_hz / 1e6, m.first.c_str(), r.bw3db_hz / 1e6, m.first.c_str(), r.pm_deg);
  }
  return 0;
}

// The ring's power for a first jitter estimate (F12): for each mode of the loop text, the
// oscillator's share of the integrated jitter (10 kHz to 125 MHz) at a ring figure of merit of
// -155 and -160 dBc/Hz, and the power that keeps it at the 2 ps budget.
static int cmd_ring(const std::string& file) {
  std::ifstream in(file);
  if (!in) throw std::runtime_error("cannot read " + file);
  const auto t = read_loop_text(in, file);
  for (const auto& m : t.modes) {
    const double f0 = m.second.n * m.second.fref;
    for (double fom : {-155.0, -160.0}) {
      const double p1 = 1e-3;
      const double j1 = vco_jitter_s(m.second, ring_l1mhz_dbc(fom, f0, p1), f0, 1e4, 125e6);
      const double p2ps = p1 * (j1 / 2e-12) * (j1 / 2e-12);  // jitter^2 goes as 1/P
      std::printf("%s: f0 %.4g GHz, FoM %.0f dBc/Hz: %.3f ps at 1 mW, %.3f ps at 0.22 mW, %.3f ps at 3.5 mW; "
                  "2 ps needs %.3f mW (estimate: 1/f^2 region only, no flicker)\n",
                  m.first.c_str(), f0 / 1e9, fom, j1 * 1e12, j1 * 1e12 * std::sqrt(1e-3 / 0.22e-3),
                  j1 * 1e12 * std::sqrt(1e-3 / 3.5e-3), p2ps * 1e3);
    }
  }
  return 0;
}

static Params load(const std::string& file) {
  std::ifstream in(file);
  if (!in) throw std::runtime_error("cannot read " + file);
  return read_params(in, file);
}

static void usage() {
  std::fprintf(stderr, "usage: pllsim loop FILE | pllsim ring FILE | pllsim model PARAMS [WAVEDIR] | pllsim logic PARAMS [WAVEDIR] | pllsim agree-codes PARAMS | pllsim lock-codes PARAMS | pllsim agree-run PARAMS DIR START | pllsim osc-vc PARAMS COARSE BAND FREQ\n");
}

int main(int argc, char** argv) {
  try {
    const std::string cmd = argc > 1 ? argv[1] : "";
    if (argc == 3 && cmd == "loop") return cmd_loop(argv[2]);
    if (argc == 3 && cmd == "ring") return cmd_ring(argv[2]);
    if (argc == 3 && cmd == "agree-codes") return agree_codes(load(argv[2]));
    if (argc == 3 && cmd == "lock-codes") return lock_codes(load(argv[2]));
    if (argc == 6 && cmd == "osc-vc") return osc_vc(load(argv[2]), std::stoi(argv[3]), std::stoi(argv[4]), std::stod(argv[5]));
    if (argc == 5 && cmd == "agree-run") {
      // START: "key value" lines: band coarse ip ts tz fine vc vz pe0 step k_step t_end [lock_mode]
      std::ifstream in(argv[4]);
      if (!in) throw std::runtime_error(std::string("cannot read ") + argv[4]);
      AgreeStart a;
      std::string k;
      double v;
      int n = 0;
      while (in >> k >> v) {
        ++n;
        if (k == "band") a.band = int(v); else if (k == "coarse") a.coarse = int(v);
        else if (k == "ip") a.ip = int(v); else if (k == "ts") a.ts = int(v);
        else if (k == "tz") a.tz = int(v); else if (k == "fine") a.fine = int(v);
        else if (k == "vc") a.vc = v; else if (k == "vz") a.vz = v; else if (k == "pe0") a.pe0 = v;
        else if (k == "step") a.step = v; else if (k == "k_step") a.k_step = long(v);
        else if (k == "t_end") a.t_end = v;
        else if (k == "lock_mode") a.lock_mode = int(v);
        else throw std::runtime_error("agree-run: unknown key " + k);
      }
      // the 12 keys, and lock_mode (optional: 0, acquisition as the logic gives it)
      if (n != 12 && n != 13) throw std::runtime_error("agree-run: START needs 12 keys (13 with lock_mode), read " + std::to_string(n));
      return agree_run(load(argv[2]), argv[3], a);
    }
    if ((argc == 3 || argc == 4) && (cmd == "model" || cmd == "logic")) {
      BenchOpts o;
      if (argc == 4) o.wave_dir = argv[3];
      const Params p = load(argv[2]);
      return cmd == "model" ? model_bench(p, o) : logic_bench(p, o);
    }
    usage();
    return 2;
  } catch (const std::exception& e) {
    std::fprintf(stderr, "pllsim: %s\n", e.what());
    return 1;
  }
}
