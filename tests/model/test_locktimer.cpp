// The lock timer on known steps (specification: "the lock timer on a known step").
#include <gtest/gtest.h>

#include <cmath>
#include <sstream>

#include "locktimer.hpp"

using namespace pllsim;

namespace {
// A step at 1 us; the frequency error decays as e0 * exp(-(t - step)/tau); the flag rises at t_flag.
LockWave step_wave(double e0_ppm, double tau, double t_flag, double t_end = 4e-6) {
  LockWave w;
  w.t_step = 1e-6;
  for (double t = 0; t <= t_end + 1e-12; t += 4e-9) {
    LockSample s;
    s.t = t;
    s.ppm = t < w.t_step ? 0 : e0_ppm * std::exp(-(t - w.t_step) / tau);
    s.lock = t < w.t_step || t >= t_flag;
    w.s.push_back(s);
  }
  return w;
}
constexpr double kHold = 500e-9, kGap = 10e-9;
}  // namespace

TEST(LockTimer, KnownStepSetByTheFrequency) {
  // 1e5 ppm falls to 100 ppm after tau ln(1000) = 690.8 ns; the flag rose earlier (at +400 ns)
  const auto w = step_wave(1e5, 100e-9, 1.4e-6);
  const auto r = lock_time(w, 100, kHold, kGap);
  EXPECT_NEAR(r.lock_time, 100e-9 * std::log(1000.0), 4e-9);  // within one sample
  EXPECT_NEAR(r.t_flag, 1.4e-6, 1e-12);
}

TEST(LockTimer, KnownStepSetByTheFlag) {
  const auto w = step_wave(1e5, 100e-9, 1.9e-6);  // flag at +900 ns, later than the frequency
  const auto r = lock_time(w, 100, kHold, kGap);
  EXPECT_NEAR(r.lock_time, 900e-9, 1e-12);
}

TEST(LockTimer, SignOfTheErrorDoesNotMatter) {
  const auto up = lock_time(step_wave(1e5, 100e-9, 1.4e-6), 100, kHold, kGap);
  const auto dn = lock_time(step_wave(-1e5, 100e-9, 1.4e-6), 100, kHold, kGap);
  EXPECT_NEAR(up.lock_time, dn.lock_time, 1e-12);
}

TEST(LockTimer, CatchesAFactorOfTwoInTau) {
  const auto a = lock_time(step_wave(1e5, 100e-9, 1.1e-6), 100, kHold, kGap);
  const auto b = lock_time(step_wave(1e5, 200e-9, 1.1e-6), 100, kHold, kGap);
  EXPECT_NEAR(b.lock_time / a.lock_time, 2.0, 0.02);
}

TEST(LockTimer, FlagThatDropsAgainRestartsTheCount) {
  auto w = step_wave(1e5, 50e-9, 1.2e-6);  // frequency within 100 ppm after 345 ns
  for (auto& s : w.s)
    if (s.t > 1.5e-6 && s.t < 1.6e-6) s.lock = false;  // loses lock once
  const auto r = lock_time(w, 100, kHold, kGap);
  EXPECT_NEAR(r.t_flag, 1.6e-6, 4e-9);
  EXPECT_NEAR(r.lock_time, 600e-9, 4e-9);
}

TEST(LockTimer, WorstOfUnequalValuesInBothOrders) {
  EXPECT_EQ(worst_of({0.7e-6, 1.2e-6}).index, 1u);
  EXPECT_EQ(worst_of({1.2e-6, 0.7e-6}).index, 0u);
  EXPECT_DOUBLE_EQ(worst_of({1.2e-6, 0.7e-6}).value, 1.2e-6);
  EXPECT_DOUBLE_EQ(worst_of({0.7e-6, 1.2e-6}).value, 1.2e-6);
  EXPECT_THROW(worst_of({}), std::runtime_error);
  EXPECT_THROW(worst_of({1e-6, NAN}), std::runtime_error);
}

TEST(LockTimer, TruncatedRunFails) {
  // settles at +690.8 ns = 1.69 us; a run that ends at 2.0 us holds only 310 ns
  EXPECT_THROW(lock_time(step_wave(1e5, 100e-9, 1.1e-6, 2.0e-6), 100, kHold, kGap), std::runtime_error);
  // never settles within the run
  EXPECT_THROW(lock_time(step_wave(1e5, 1e-6, 1.1e-6, 3e-6), 100, kHold, kGap), std::runtime_error);
  // flag low at the end
  auto w = step_wave(1e5, 100e-9, 1.1e-6);
  w.s.back().lock = false;
  EXPECT_THROW(lock_time(w, 100, kHold, kGap), std::runtime_error);
}

TEST(LockTimer, GarbledWaveformFails) {
  auto w = step_wave(1e5, 100e-9, 1.1e-6);
  auto gap = w;
  gap.s.erase(gap.s.begin() + 500, gap.s.begin() + 510);  // a hole of 40 ns
  EXPECT_THROW(lock_time(gap, 100, kHold, kGap), std::runtime_error);
  auto back = w;
  std::swap(back.s[600], back.s[601]);  // out of order
  EXPECT_THROW(lock_time(back, 100, kHold, kGap), std::runtime_error);
  auto nan = w;
  nan.s[700].ppm = NAN;
  EXPECT_THROW(lock_time(nan, 100, kHold, kGap), std::runtime_error);
  auto late = w;
  late.t_step = 9e-6;  // step after the end
  EXPECT_THROW(lock_time(late, 100, kHold, kGap), std::runtime_error);
}

TEST(LockTimer, TextRoundTripAndBrokenFiles) {
  const auto w = step_wave(1e5, 100e-9, 1.4e-6);
  std::ostringstream out;
  write_lock_wave(out, w);
  const std::string text = out.str();
  std::istringstream in(text);
  const auto back = read_lock_wave(in, "wave");
  EXPECT_NEAR(lock_time(back, 100, kHold, kGap).lock_time, lock_time(w, 100, kHold, kGap).lock_time, 1e-12);

  std::istringstream cut(text.substr(0, text.size() / 2));  // truncated: no 'end'
  EXPECT_THROW(read_lock_wave(cut, "cut"), std::runtime_error);
  std::string bad = text;
  bad.replace(bad.find('\n', bad.find("t_ns")) + 1, 1, "x");  // garbled first row
  std::istringstream garbled(bad);
  EXPECT_THROW(read_lock_wave(garbled, "garbled"), std::runtime_error);
  std::istringstream nohead("1.0 0 5\nend\n");
  EXPECT_THROW(read_lock_wave(nohead, "nohead"), std::runtime_error);
}
