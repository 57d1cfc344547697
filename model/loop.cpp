#include "loop.hpp"

#include <cmath>
#include <stdexcept>

namespace pllsim {

static constexpr double kPi = 3.14159265358979323846;

static void check(const Loop& lp) {
  if (!(lp.fref > 0 && lp.n > 0 && lp.kvco > 0 && lp.i1 > 0 && lp.rz > 0 && lp.cz > 0 && lp.cp >= 0))
    throw std::runtime_error("loop: fref, n, kvco, i1, rz, cz must be positive and cp not negative");
}

std::complex<double> filter_z(const Loop& lp, double f_hz) {
  const std::complex<double> s(0.0, 2 * kPi * f_hz);
  const double k = (lp.i2 - lp.i3) / lp.i1;
  return (s * lp.cz * lp.rz + 1.0 + k) / (s * (s * lp.cp * lp.cz * lp.rz + lp.cp + lp.cz));
}

std::complex<double> open_loop(const Loop& lp, double f_hz) {
  const double w = 2 * kPi * f_hz;
  const std::complex<double> s(0.0, w);
  std::complex<double> l = lp.i1 * filter_z(lp, f_hz) * lp.kvco / (lp.n * s);
  if (lp.sampling_delay) l *= std::exp(-s / (2 * lp.fref));
  return l;
}

double open_loop_phase_deg(const Loop& lp, double f_hz) {
  const double w = 2 * kPi * f_hz;
  const double k = (lp.i2 - lp.i3) / lp.i1;
  // numerator (1 + k) + j w Cz Rz: its angle runs 0..90 deg for 1 + k > 0, 90..180 for 1 + k < 0
  const double ph_zero = std::atan2(w * lp.cz * lp.rz, 1.0 + k);
  const double ctot = lp.cp + lp.cz;
  const double ph_pole = std::atan2(w * lp.cp * lp.cz * lp.rz, ctot);
  double ph = -kPi + ph_zero - ph_pole;
  if (lp.sampling_delay) ph -= w / (2 * lp.fref);
  return ph * 180.0 / kPi;
}

LoopFigures analyse(const Loop& lp) {
  check(lp);
  LoopFigures r;
  const double k = (lp.i2 - lp.i3) / lp.i1;
  r.integral_reversed = (1.0 + k) <= 0;
  r.zero_hz = std::fabs(1.0 + k) / (2 * kPi * lp.rz * lp.cz);
  r.pole_hz = lp.cp > 0 ? (lp.cp + lp.cz) / (2 * kPi * lp.rz * lp.cp * lp.cz) : INFINITY;

  // Crossover: |L| falls monotonically with frequency (two integrators, one zero, one pole).
  double lo = 1.0, hi = lp.fref / 2;
  if (std::abs(open_loop(lp, lo)) < 1.0 || std::abs(open_loop(lp, hi)) > 1.0)
    throw std::runtime_error("loop: no crossover between 1 Hz and fref/2");
  for (int i = 0; i < 200; ++i) {
    const double mid = std::sqrt(lo * hi);
    (std::abs(open_loop(lp, mid)) > 1.0 ? lo : hi) = mid;
  }
  r.crossover_hz = std::sqrt(lo * hi);
  r.pm_deg = 180.0 + open_loop_phase_deg(lp, r.crossover_hz);
  // With 1 + k <= 0 the feedback is positive at low frequency and a closed-loop pole lies in the
  // right half-plane whatever the phase at the crossover: the margin is given negated, so that no
  // lower limit can pass such a loop.
  if (r.integral_reversed) r.pm_deg = -std::fabs(r.pm_deg);

  // Closed loop -3 dB: scan upward on a log grid to the first point below 1/sqrt(2), then bisect.
  auto tmag = [&](double f) {
    const auto l = open_loop(lp, f);
    return std::abs(l / (1.0 + l));
  };
  const double lim = 1.0 / std::sqrt(2.0);
  double f = 1.0, prev = 1.0, peak = tmag(1.0);
  const double step = std::pow(10.0, 1.0 / 400);
  bool found = false;
  while (f < lp.fref / 2) {
    prev = f;
    f *= step;
    const double m = tmag(f);
    if (m < lim) { found = true; break; }
    if (m > peak) peak = m;
  }
  if (!found) throw std::runtime_error("loop: closed loop does not fall 3 dB below fref/2");
  lo = prev; hi = f;
  for (int i = 0; i < 100; ++i) {
    const double mid = std::sqrt(lo * hi);
    (tmag(mid) >= lim ? lo : hi) = mid;
  }
  r.bw3db_hz = std::sqrt(lo * hi);
  r.peaking_db = 20 * std::log10(peak);
  return r;
}

}  // namespace pllsim
