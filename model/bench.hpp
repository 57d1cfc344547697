// The benches that pllsim runs: `model` (rows lock_time, bw_lock, pm_lock, pm_acq, bw_acq) and
// `logic` (the logic's self-checking bench around the model).
#pragma once
#include <string>
#include <vector>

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

struct BringUp {
  bool locked = false, cal_fail = false;
  double t_start = 0, t_lock = 0;  // s: START, and LOCK's last rise
  LogicOut codes;
  double vc = 0, vz = 0;           // V: the operating point at the end (64-cycle mean)
};
// Reset (8 cycles), START, then run until LOCK has held 2 us, CAL_FAIL, or 600 us. With follow,
// the retrim's probe sizes follow the Ip code on the pins every 250 cycles (follow_ip).
BringUp bring_up(Engine& e, double period, const Params* follow = nullptr);
// The retrim's probe sizes (LogicIn retrim_klo, retrim_khi) for an Ip code, and for the code on the pins.
void retrim_probe(const Params& p, int ip_code, LogicIn& in);
void follow_ip(Engine& e, const Params& p);
void write_wave(const std::string& dir, const std::string& name, const std::vector<Record>& rec, double t_from);

int model_bench(const Params& p, const BenchOpts& o);
int logic_bench(const Params& p, const BenchOpts& o);
// The bench `agree`, model side (model/bench.cpp).
struct AgreeStart {
  int band = 16, coarse = 0, ip = 16, ts = 0x80, tz = 0x80, fine = 256;
  double vc = 0.35, vz = 0.35, pe0 = 0;  // the deck's state at its REF edge taken as t = 0
  double step = 100e-12, t_end = 100e-9;
  long k_step = 5;
  int lock_mode = 0;  // 1: ACQ low throughout (Engine::force_lock_mode), as the deck's ACQ pin
};
int agree_codes(const Params& p);
int lock_codes(const Params& p);  // make lock-codes: the codes of a searched lock at N = 16, fine trim settled
int agree_run(const Params& p, const std::string& dir, const AgreeStart& a);
int osc_vc(const Params& p, int coarse, int band, double freq);  // the model's VC for freq at a band

}  // namespace pllsim
