#include "locktimer.hpp"

#include <cmath>
#include <iomanip>
#include <sstream>
#include <stdexcept>

#include "looptext.hpp"

namespace pllsim {

LockTime lock_time(const LockWave& w, double ppm_limit, double min_hold, double max_gap) {
  const auto& s = w.s;
  if (s.size() < 2) throw std::runtime_error("locktimer: fewer than two samples");
  for (std::size_t i = 0; i < s.size(); ++i) {
    if (!std::isfinite(s[i].t) || !std::isfinite(s[i].ppm))
      throw std::runtime_error("locktimer: a sample is not a finite number");
    if (i > 0 && !(s[i].t > s[i - 1].t)) throw std::runtime_error("locktimer: time does not increase");
    if (i > 0 && s[i].t - s[i - 1].t > max_gap) throw std::runtime_error("locktimer: gap in the samples");
  }
  if (!std::isfinite(w.t_step) || w.t_step < s.front().t || w.t_step > s.back().t)
    throw std::runtime_error("locktimer: the step lies outside the waveform");
  // Walk back from the end: the earliest sample after the step from which the condition holds.
  auto settle = [&](auto ok) -> double {
    if (!ok(s.back())) return NAN;
    double t = s.back().t;
    for (std::size_t i = s.size(); i-- > 0;) {
      if (s[i].t < w.t_step || !ok(s[i])) break;
      t = s[i].t;
    }
    return t;
  };
  LockTime r;
  r.t_flag = settle([](const LockSample& x) { return x.lock; });
  if (std::isnan(r.t_flag)) throw std::runtime_error("locktimer: the lock flag is low at the end of the run");
  r.t_ppm = settle([&](const LockSample& x) { return std::fabs(x.ppm) <= ppm_limit; });
  if (std::isnan(r.t_ppm)) throw std::runtime_error("locktimer: the frequency is off by more than the limit at the end");
  const double t_set = std::max(r.t_flag, r.t_ppm);
  r.held = s.back().t - t_set;
  if (r.held < min_hold) {
    std::ostringstream m;
    m << "locktimer: truncated: the run ends " << r.held * 1e9 << " ns after settling, needs "
      << min_hold * 1e9 << " ns";
    throw std::runtime_error(m.str());
  }
  r.lock_time = t_set - w.t_step;
  return r;
}

Worst worst_of(const std::vector<double>& v) {
  if (v.empty()) throw std::runtime_error("worst_of: no values");
  Worst w{v[0], 0};
  for (std::size_t i = 1; i < v.size(); ++i) {
    if (!std::isfinite(v[i])) throw std::runtime_error("worst_of: a value is not finite");
    if (v[i] > w.value) w = {v[i], i};
  }
  if (!std::isfinite(w.value)) throw std::runtime_error("worst_of: a value is not finite");
  return w;
}

FreqError freq_error_ppm(const std::vector<double>& f, double target, int len) {
  if (len < 2) throw std::runtime_error("freq_error_ppm: the window needs at least two cycles");
  if (!(target > 0) || !std::isfinite(target)) throw std::runtime_error("freq_error_ppm: the target is not a positive frequency");
  if (f.size() < std::size_t(len)) throw std::runtime_error("freq_error_ppm: truncated: fewer cycles than the window");
  for (double x : f)
    if (!std::isfinite(x) || !(x > 0)) throw std::runtime_error("freq_error_ppm: a cycle's frequency is not a finite positive number");
  const double pi = std::acos(-1.0);
  std::vector<double> w(len);
  double sw = 0;
  for (int j = 0; j < len; ++j) sw += (w[j] = std::pow(std::sin(pi * (j + 1) / (len + 1)), 2));
  for (auto& x : w) x /= sw;
  FreqError r;
  r.first = std::size_t(len / 2);
  for (std::size_t i = 0; i + len <= f.size(); ++i) {
    double m = 0;
    for (int j = 0; j < len; ++j) m += w[j] * f[i + j];
    r.ppm.push_back((m / target - 1) * 1e6);
  }
  return r;
}

LockWave read_lock_wave(std::istream& in, const std::string& name) {
  LockWave w;
  std::string line;
  int ln = 0, stage = 0;  // 0: want 'locktimer 1', 1: 'step_ns', 2: column line, 3: rows
  bool ended = false;
  while (std::getline(in, line)) {
    ++ln;
    const std::string where = name + ":" + std::to_string(ln);
    if (line.empty() || line[0] == '#') continue;
    if (ended) throw std::runtime_error(where + ": text after 'end'");
    std::istringstream ls(line);
    std::vector<std::string> tok;
    for (std::string t; ls >> t;) tok.push_back(t);
    if (tok.empty()) continue;
    if (stage == 0) {
      if (tok.size() != 2 || tok[0] != "locktimer" || tok[1] != "1")
        throw std::runtime_error(where + ": expected 'locktimer 1'");
      stage = 1;
    } else if (stage == 1) {
      if (tok.size() != 2 || tok[0] != "step_ns") throw std::runtime_error(where + ": expected 'step_ns T'");
      w.t_step = parse_number(tok[1], where + " step_ns") * 1e-9;
      stage = 2;
    } else if (stage == 2) {
      if (tok.size() != 3 || tok[0] != "t_ns" || tok[1] != "lock" || tok[2] != "ppm")
        throw std::runtime_error(where + ": expected 't_ns lock ppm'");
      stage = 3;
    } else if (tok.size() == 1 && tok[0] == "end") {
      ended = true;
    } else {
      if (tok.size() != 3) throw std::runtime_error(where + ": a row has three fields");
      LockSample x;
      x.t = parse_number(tok[0], where + " t_ns") * 1e-9;
      if (tok[1] != "0" && tok[1] != "1") throw std::runtime_error(where + ": lock is 0 or 1");
      x.lock = tok[1] == "1";
      x.ppm = parse_number(tok[2], where + " ppm");
      w.s.push_back(x);
    }
  }
  if (!ended) throw std::runtime_error(name + ": truncated (no closing 'end')");
  return w;
}

void write_lock_wave(std::ostream& out, const LockWave& w) {
  out << "locktimer 1\nstep_ns " << std::setprecision(12) << w.t_step * 1e9 << "\nt_ns lock ppm\n";
  for (const auto& x : w.s) out << x.t * 1e9 << ' ' << (x.lock ? 1 : 0) << ' ' << x.ppm << '\n';
  out << "end\n";
}

}  // namespace pllsim
