// The benches that pllsim runs: `model` (rows lock_time, bw_lock, pm_lock, pm_acq, bw_acq) and
// `logic` (the logic's self-checking bench around the model).
#pragma once
#include <string>

#include "engine.hpp"
#include "loop.hpp"
#include "params.hpp"

namespace pllsim {

struct BenchOpts {
  std::string wave_dir;  // where waveforms are written ("" = none)
};

// The inputs a bench gives the logic (registers of a later stage), set with the model.
LogicIn bench_inputs(const Params& p, int nint, uint32_t nfrac);

// The linear loop at an operating point of the event model: pump currents from the tables at VC
// and VZ with the codes the logic holds, KVCO from the oscillator table. side: +1 UP, -1 DN.
Loop linear_loop(const Params& p, const LogicOut& o, double vc, double vz, double n, bool acq, int side);

int model_bench(const Params& p, const BenchOpts& o);
int logic_bench(const Params& p, const BenchOpts& o);

}  // namespace pllsim
