// The lock timer on known steps (specification: "the lock timer on a known step").
#include <gtest/gtest.h>

#include <cmath>
#include <cstdint>
#include <vector>
#include <algorithm>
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

// The fractional-mode frequency error (freq_error_ppm) on a known waveform: an oscillator at
// target (1 + a) whose phase carries, each REF cycle, a proportional kick kappa times the offset a
// MASH 1-1-1 gives its divider (N = 10.26, phase in oscillator periods; the kicks have mean zero),
// as pllsim's f_cycle is made: the oscillator's cycles in each REF period times fref.
namespace {
constexpr double kFref = 250e6, kN = 10.26;
std::vector<double> mash_wave(double a_ppm, double kappa, int n) {
  const uint32_t F = uint32_t(std::lround((kN - 10) * 262144.0)), M = 1u << 18;
  uint32_t e1 = 0, e2 = 0, e3 = 0;
  int c2d = 0, c3d = 0, c3dd = 0;
  double d = 0, ph_prev = 0;
  std::vector<double> f;
  for (int k = 0; k < n + 1; ++k) {
    const uint32_t s1 = e1 + F, s2 = e2 + (s1 % M), s3 = e3 + (s2 % M);
    const int c1 = s1 >= M, c2 = s2 >= M, c3 = s3 >= M;
    e1 = s1 % M; e2 = s2 % M; e3 = s3 % M;
    const int y = c1 + c2 - c2d + c3 - 2 * c3d + c3dd;
    c2d = c2; c3dd = c3d; c3d = c3;
    d += y - double(F) / M;                                  // the divider's offset, periods
    const double ph = k * kN * (1 + a_ppm * 1e-6) + kappa * d;  // the oscillator's phase at REF edge k
    if (k > 0) f.push_back((ph - ph_prev) * kFref);
    ph_prev = ph;
  }
  return f;
}
}  // namespace

TEST(FreqError, KnownOffsetThroughTheModulation) {
  const double target = kN * kFref;
  const auto f = mash_wave(40, 0.05, 2000);
  const auto r = freq_error_ppm(f, target, 129);
  EXPECT_EQ(r.first, 64u);
  EXPECT_EQ(r.ppm.size(), f.size() - 128);
  double worst = 0;
  for (double x : r.ppm) worst = std::max(worst, std::fabs(x - 40));
  EXPECT_LT(worst, 5.0);  // the kicks (about 0.2 % a cycle) read as at most a few ppm
  // a rectangular mean of 64 cycles reads the same kicks as tens of ppm (why the Hann window)
  double rect_worst = 0;
  for (std::size_t i = 0; i + 64 <= f.size(); ++i) {
    double m = 0;
    for (std::size_t j = i; j < i + 64; ++j) m += f[j];
    rect_worst = std::max(rect_worst, std::fabs((m / 64 / target - 1) * 1e6 - 40));
  }
  EXPECT_GT(rect_worst, 20.0);
}

TEST(FreqError, FactorTwoAndSignCaught) {
  const double target = kN * kFref;
  const auto a = freq_error_ppm(mash_wave(40, 0.05, 1000), target, 129);
  const auto b = freq_error_ppm(mash_wave(80, 0.05, 1000), target, 129);
  const auto c = freq_error_ppm(mash_wave(-40, 0.05, 1000), target, 129);
  EXPECT_NEAR(b.ppm[400] / a.ppm[400], 2.0, 0.2);
  EXPECT_NEAR(c.ppm[400], -40, 5);
  EXPECT_NEAR(a.ppm[400], 40, 5);
}

TEST(FreqError, CentredOnTheCycle) {
  // a frequency step at cycle 500: the centred window reads half of it at the step
  std::vector<double> f(1000, 1e9);
  for (std::size_t i = 500; i < f.size(); ++i) f[i] = 1e9 * (1 + 1e-3);
  const auto r = freq_error_ppm(f, 1e9, 129);
  EXPECT_NEAR(r.ppm[500 - r.first], 500, 10);
  EXPECT_NEAR(r.ppm[400 - r.first], 0, 1e-6);
  EXPECT_NEAR(r.ppm[600 - r.first], 1000, 1e-6);
}

TEST(FreqError, TruncatedOrGarbledInputFails) {
  const double target = kN * kFref;
  auto f = mash_wave(40, 0.05, 500);
  EXPECT_THROW(freq_error_ppm(std::vector<double>(f.begin(), f.begin() + 100), target, 129), std::runtime_error);
  EXPECT_THROW(freq_error_ppm(f, target, 1), std::runtime_error);
  EXPECT_THROW(freq_error_ppm(f, 0, 129), std::runtime_error);
  auto g = f;
  g[200] = NAN;
  EXPECT_THROW(freq_error_ppm(g, target, 129), std::runtime_error);
  g = f;
  g[300] = -1;
  EXPECT_THROW(freq_error_ppm(g, target, 129), std::runtime_error);
}
