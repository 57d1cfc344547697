// The loop's two bandwidths and its phase margin on loops with a known answer (review R9).
#include <gtest/gtest.h>

#include <cmath>
#include <sstream>

#include "loop.hpp"
#include "looptext.hpp"

using namespace pllsim;

namespace {
constexpr double kPi = 3.14159265358979323846;

// Cp = 0 and no sampling delay: L(s) = K (1 + s tau) / s^2, a type-II loop with closed forms.
struct TypeTwo {
  double K, tau;
  double wc() const { return std::sqrt((K * K * tau * tau + std::sqrt(std::pow(K * tau, 4) + 4 * K * K)) / 2); }
  double pm_deg() const { return std::atan(wc() * tau) * 180 / kPi; }
  double w3db() const {
    const double wn = std::sqrt(K), z = tau * wn / 2, a = 1 + 2 * z * z;
    return wn * std::sqrt(a + std::sqrt(a * a + 1));
  }
};

Loop locked_no_cp() {
  Loop lp;
  lp.cp = 0;
  lp.sampling_delay = false;
  lp.i1 = 20e-6; lp.i2 = 0; lp.i3 = 18e-6;  // 1 + k = 0.1
  lp.kvco = 2.6e9; lp.n = 16; lp.rz = 4.3e3; lp.cz = 13.2e-12;
  return lp;
}

TypeTwo closed_form(const Loop& lp) {
  const double onek = 1 + (lp.i2 - lp.i3) / lp.i1;
  return {lp.i1 * lp.kvco * onek / (lp.n * lp.cz), lp.cz * lp.rz / onek};
}
}  // namespace

TEST(Loop, CrossoverAndMarginOfATypeTwoLoop) {
  const Loop lp = locked_no_cp();
  const auto ref = closed_form(lp);
  const auto r = analyse(lp);
  EXPECT_NEAR(r.crossover_hz, ref.wc() / (2 * kPi), 1e-4 * r.crossover_hz);
  EXPECT_NEAR(r.pm_deg, ref.pm_deg(), 0.01);
}

TEST(Loop, MinusThreeDbOfATypeTwoLoop) {
  const Loop lp = locked_no_cp();
  const auto r = analyse(lp);
  const double want = closed_form(lp).w3db() / (2 * kPi);
  EXPECT_NEAR(r.bw3db_hz, want, 1e-3 * want);
  // the two meanings differ, and the test can tell them apart
  EXPECT_GT(std::fabs(r.bw3db_hz - r.crossover_hz), 0.05 * r.crossover_hz);
}

TEST(Loop, AcquisitionModeTypeTwo) {
  Loop lp = locked_no_cp();
  lp.i1 = 90e-6; lp.i2 = 27e-6; lp.i3 = 18e-6;  // 1 + k = 1.1
  const auto ref = closed_form(lp);
  const auto r = analyse(lp);
  EXPECT_NEAR(r.crossover_hz, ref.wc() / (2 * kPi), 1e-4 * r.crossover_hz);
  EXPECT_NEAR(r.bw3db_hz, ref.w3db() / (2 * kPi), 1e-3 * r.bw3db_hz);
  EXPECT_NEAR(r.pm_deg, ref.pm_deg(), 0.01);
}

TEST(Loop, SamplingDelayTakesPhaseNotMagnitude) {
  Loop lp = locked_no_cp();
  const auto a = analyse(lp);
  lp.sampling_delay = true;
  const auto b = analyse(lp);
  EXPECT_NEAR(b.crossover_hz, a.crossover_hz, 1e-6 * a.crossover_hz);
  const double lag = 2 * kPi * a.crossover_hz / (2 * lp.fref) * 180 / kPi;  // w T / 2
  EXPECT_NEAR(a.pm_deg - b.pm_deg, lag, 1e-3);
  EXPECT_GT(lag, 1.0);  // large enough to be seen at this loop's crossover
}

TEST(Loop, PoleOfCpLowersTheMargin) {
  Loop lp = locked_no_cp();
  const auto a = analyse(lp);
  lp.cp = 0.345e-12;
  const auto b = analyse(lp);
  const double wp = (lp.cp + lp.cz) / (lp.rz * lp.cp * lp.cz);
  EXPECT_NEAR(b.pole_hz, wp / (2 * kPi), 1e-9 * b.pole_hz);
  // the pole's phase at the (nearly unchanged) crossover
  const double expect = std::atan(2 * kPi * b.crossover_hz / wp) * 180 / kPi;
  const auto ref = closed_form(lp);
  EXPECT_NEAR(std::atan(2 * kPi * b.crossover_hz * ref.tau) * 180 / kPi - b.pm_deg, expect, 0.01);
  EXPECT_LT(b.pm_deg, a.pm_deg);
}

TEST(Loop, ReversedIntegralPathIsFlagged) {
  Loop lp = locked_no_cp();
  lp.i3 = 21e-6;  // pump 3 above pump 1: 1 + k < 0
  const auto r = analyse(lp);
  EXPECT_TRUE(r.integral_reversed);
  EXPECT_LT(r.pm_deg, 0);
}

// The plan's budget table (architecture, "Loop budget", N = 16) as a regression: crossover 2.2 and
// 10.2 MHz, -3 dB 2.57 and 16.1 MHz, margins 80 and 60.5 deg, rounded as the plan prints them.
TEST(Loop, PlanBudgetTable) {
  Loop lk;  // defaults: the plan's lock mode with the sampling delay
  const auto l = analyse(lk);
  EXPECT_NEAR(l.crossover_hz / 1e6, 2.2, 0.05);
  EXPECT_NEAR(l.bw3db_hz / 1e6, 2.57, 0.005);
  EXPECT_NEAR(l.pm_deg, 80, 0.5);
  Loop aq;
  aq.i1 = 90e-6; aq.i2 = 27e-6; aq.i3 = 18e-6;
  const auto a = analyse(aq);
  EXPECT_NEAR(a.crossover_hz / 1e6, 10.2, 0.05);
  EXPECT_NEAR(a.bw3db_hz / 1e6, 16.1, 0.05);
  EXPECT_NEAR(a.pm_deg, 60.5, 0.05);
}

TEST(LoopText, ReadsAWholeLoop) {
  std::istringstream in(
      "# plan budget\nfref_hz 250e6\nn 16\nkvco_hz_per_v 2.6e9\nrz_ohm 4.3e3\ncz_f 13.2e-12\n"
      "cp_f 0.345e-12\nsampling_delay off\nmode lock 20e-6 0 18e-6\nmode acq 90e-6 27e-6 18e-6\n");
  const auto t = read_loop_text(in);
  ASSERT_EQ(t.modes.size(), 2u);
  EXPECT_EQ(t.modes[1].first, "acq");
  EXPECT_DOUBLE_EQ(t.modes[1].second.i2, 27e-6);
  EXPECT_FALSE(t.modes[0].second.sampling_delay);
}

TEST(LoopText, RefusesBrokenInput) {
  const std::string good =
      "fref_hz 250e6\nn 16\nkvco_hz_per_v 2.6e9\nrz_ohm 4.3e3\ncz_f 13.2e-12\ncp_f 0.345e-12\n"
      "sampling_delay on\nmode lock 20e-6 0 18e-6\n";
  auto fails = [](const std::string& s) {
    std::istringstream in(s);
    EXPECT_THROW(read_loop_text(in), std::runtime_error) << s;
  };
  fails(good.substr(0, good.size() / 2));                           // truncated
  fails("fref_hz 250e6x\n" + good.substr(good.find('\n') + 1));     // garbled number
  fails(good + "rz_ohm 5e3\n");                                     // key twice
  fails(good + "rq_ohm 5e3\n");                                     // unknown key
  fails("fref_hz 250e6\nn 16\nkvco_hz_per_v 2.6e9\nrz_ohm 4.3e3\ncz_f 13.2e-12\ncp_f 0.345e-12\nsampling_delay on\n");  // no mode
  fails(good + "mode acq 90e-6 27e-6\n");                           // short mode line
  fails(good.substr(0, good.find("sampling_delay")) + "sampling_delay yes\nmode lock 20e-6 0 18e-6\n");
}
