// The event engine on the plan's loop with the logic held still (a stub with fixed outputs):
// the static phase error that a known current needs, in each mode, from the charge balance
// t_e = -I T / (net pump current into the filter per unit of phase error), and the locked frequency.
#include <gtest/gtest.h>

#include <cmath>

#include "engine.hpp"
#include "logic.hpp"
#include "params.hpp"

using namespace pllsim;

namespace {

class FixedLogic : public Logic {
 public:
  LogicOut o;
  void set(const LogicIn&) override {}
  void ref_clk(bool) override {}
  void div_clk(bool) override {}
  void settle() override {}
  LogicOut out() const override { return o; }
};

Params plan() {
  Params p;
  p.corner = "test";
  p.osc.vc = {0.1, 0.2, 0.3, 0.4, 0.5, 0.6};
  for (int b : {0, 16, 31}) {
    const double fm = b == 0 ? 2.3e9 : b == 16 ? 4.0e9 : 6.0e9;
    std::vector<double> f;
    for (double v : p.osc.vc) f.push_back(fm * (1 + 0.65 * (v - 0.35)));  // 2.6 GHz/V at 4 GHz
    p.osc.f[{0, b}] = f;
  }
  auto flat = [](double i) { Table1 t; t.x = {0.0, 0.7}; t.y = {i, i}; return t; };
  p.pump.up1s = p.pump.dn1s = flat(20e-6);
  p.pump.up1l = p.pump.dn1l = flat(70e-6);
  p.pump.up2 = p.pump.dn2 = flat(27e-6);
  p.pump.sink3 = p.pump.src3 = flat(18e-6);
  p.pump.leak_vc = p.pump.leak_vz = flat(0);
  p.filt.r_prec = p.filt.r_prez = 200;
  return p;
}

// Runs the fixed loop at N = 16 with a current into VZ; returns the mean phase error (DIV after REF)
// and the mean frequency over the last 2000 cycles.
void run(bool acq, double ivz, double& pe, double& f) {
  const Params p = plan();
  FixedLogic lg;
  lg.o.en = true; lg.o.en3 = true; lg.o.acq = acq; lg.o.band = 16; lg.o.ip = 16; lg.o.m = 16;
  Engine e(p, lg);
  e.set_filter(0.35, 0.35);
  e.dist.ivz = ivz;
  e.run_until(acq ? 12e-6 : 40e-6);  // lock mode's integral tail: Rz 10 Cz = 0.57 us
  pe = f = 0;
  const std::size_t n = 2000, k = e.rec.size();
  for (std::size_t i = k - n; i < k; ++i) { pe += e.rec[i].phase_err; f += e.rec[i].f_cycle; }
  pe /= n;
  f /= n;
}

}  // namespace

TEST(Engine, LockModeStaticErrorFromAKnownCurrent) {
  // 10 nA into VZ against Iup1 - Isink3 = 2 uA: -I T / 2 uA = -20 ps (DIV early: DN first)
  double pe, f;
  run(false, 10e-9, pe, f);
  EXPECT_NEAR(pe, -20e-12, 0.5e-12);
  EXPECT_NEAR(f / 4e9 - 1, 0, 1e-6);
  run(false, -10e-9, pe, f);
  EXPECT_NEAR(pe, +20e-12, 0.5e-12);
}

TEST(Engine, AcquisitionStaticErrorFromAKnownCurrent) {
  // acquisition: 90 + 27 - 18 = 99 uA a unit of phase error: 100 nA needs -4.04 ps
  double pe, f;
  run(true, 100e-9, pe, f);
  EXPECT_NEAR(pe, -100e-9 * 4e-9 / 99e-6, 0.2e-12);
  EXPECT_NEAR(f / 4e9 - 1, 0, 1e-6);
}

// Review G6: a modulus outside the transistor divider's 7 .. 24 is counted at every divider count
// that loads it (the engine divides by max(1, M) to go on), and one inside is never counted. A
// logic stuck at M = 6 (or 25) for 1 us at 4 GHz loads it about 4000 / M times; 7, 24 and 16 load
// nothing outside. Both ends and both sides of each.
TEST(Engine, CountsEveryModulusOutsideTheDividersRange) {
  const Params p = plan();
  for (int m : {6, 25, 0, 7, 24, 16}) {
    FixedLogic lg;
    lg.o.en = true; lg.o.en3 = true; lg.o.acq = true; lg.o.band = 16; lg.o.ip = 16; lg.o.m = m;
    Engine e(p, lg);
    e.set_filter(0.35, 0.35);
    e.run_until(1e-6);
    const bool bad = m < 7 || m > 24;
    if (bad) {
      // every count loads the same M: the engine's count equals the number of divider counts
      EXPECT_GT(e.m_outside(), 100) << "M = " << m;
      EXPECT_NEAR(double(e.m_outside()), double(e.div_edges()), 2.0) << "M = " << m;
      EXPECT_EQ(e.m_outside_first(), m);
    } else {
      EXPECT_EQ(e.m_outside(), 0) << "M = " << m;
      EXPECT_GT(e.div_edges(), 100) << "M = " << m;
    }
  }
}

// The count starts at the first bad load, not before: M = 16 for 0.5 us, then 5.
TEST(Engine, CountsFromTheFirstBadModulusOn) {
  const Params p = plan();
  FixedLogic lg;
  lg.o.en = true; lg.o.en3 = true; lg.o.acq = true; lg.o.band = 16; lg.o.ip = 16; lg.o.m = 16;
  Engine e(p, lg);
  e.set_filter(0.35, 0.35);
  e.run_until(0.5e-6);
  EXPECT_EQ(e.m_outside(), 0);
  lg.o.m = 5;
  e.run_until(1.0e-6);
  EXPECT_GT(e.m_outside(), 100);
  EXPECT_EQ(e.m_outside_first(), 5);
  EXPECT_GE(e.m_outside_first_t(), 0.5e-6);
  EXPECT_LT(e.m_outside_first_t(), 0.52e-6);
}
