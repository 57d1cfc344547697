// pllsim: the ALPCAP loop model's command line.
//   pllsim loop FILE              reads a loop written as plain text (model/looptext.hpp) and
//                                 prints, for each mode, its crossover, closed-loop -3 dB bandwidth
//                                 and phase margin
//   pllsim model PARAMS [WAVEDIR] the bench `model`: searched lock, linear figures after the gain
//                                 trim, lock time of 10 % steps (rows lock_time, bw_*, pm_*)
//   pllsim logic PARAMS [WAVEDIR] the bench `logic`: the logic's self-checking cases around the model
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

static Params load(const std::string& file) {
  std::ifstream in(file);
  if (!in) throw std::runtime_error("cannot read " + file);
  return read_params(in, file);
}

static void usage() {
  std::fprintf(stderr, "usage: pllsim loop FILE | pllsim model PARAMS [WAVEDIR] | pllsim logic PARAMS [WAVEDIR]\n");
}

int main(int argc, char** argv) {
  try {
    const std::string cmd = argc > 1 ? argv[1] : "";
    if (argc == 3 && cmd == "loop") return cmd_loop(argv[2]);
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
