#include "params.hpp"

#include <algorithm>
#include <cmath>
#include <set>
#include <sstream>
#include <stdexcept>

#include "looptext.hpp"

namespace pllsim {

double Table1::at(double v) const {
  if (x.empty()) throw std::runtime_error("table: empty");
  if (v <= x.front()) return y.front();
  if (v >= x.back()) return y.back();
  const auto it = std::upper_bound(x.begin(), x.end(), v);
  const std::size_t i = it - x.begin();
  const double u = (v - x[i - 1]) / (x[i] - x[i - 1]);
  return y[i - 1] + u * (y[i] - y[i - 1]);
}

int OscParams::ncoarse() const {
  int n = 0;
  for (const auto& kv : f) n = std::max(n, kv.first.first + 1);
  return n;
}

// Monotone cubic (Fritsch-Carlson) through (x, y), with the end slopes carried on linearly.
static double pchip(const std::vector<double>& x, const std::vector<double>& y, double v) {
  const std::size_t n = x.size();
  if (n < 2) return y.at(0);
  std::vector<double> d(n - 1), m(n);
  for (std::size_t i = 0; i + 1 < n; ++i) d[i] = (y[i + 1] - y[i]) / (x[i + 1] - x[i]);
  m[0] = d[0];
  m[n - 1] = d[n - 2];
  for (std::size_t i = 1; i + 1 < n; ++i) m[i] = (d[i - 1] * d[i] <= 0) ? 0 : (d[i - 1] + d[i]) / 2;
  for (std::size_t i = 0; i + 1 < n; ++i) {
    if (d[i] == 0) { m[i] = m[i + 1] = 0; continue; }
    const double a = m[i] / d[i], b = m[i + 1] / d[i], s = a * a + b * b;
    if (s > 9) { const double t = 3 / std::sqrt(s); m[i] = t * a * d[i]; m[i + 1] = t * b * d[i]; }
  }
  if (v <= x[0]) return y[0] + m[0] * (v - x[0]);
  if (v >= x[n - 1]) return y[n - 1] + m[n - 1] * (v - x[n - 1]);
  const std::size_t i = std::upper_bound(x.begin(), x.end(), v) - x.begin() - 1;
  const double h = x[i + 1] - x[i], t = (v - x[i]) / h, t2 = t * t, t3 = t2 * t;
  return (2 * t3 - 3 * t2 + 1) * y[i] + (t3 - 2 * t2 + t) * h * m[i] + (-2 * t3 + 3 * t2) * y[i + 1] +
         (t3 - t2) * h * m[i + 1];
}

double OscParams::freq(double v, int band, int coarse) const {
  // the measured bands of this coarse code around `band`
  const std::pair<int, int> key(coarse, band);
  auto exact = f.find(key);
  if (exact != f.end()) return std::max(1e6, pchip(vc, exact->second, v));
  const std::vector<double>* lo = nullptr;
  const std::vector<double>* hi = nullptr;
  int blo = -1, bhi = 99;
  for (const auto& kv : f) {
    if (kv.first.first != coarse) continue;
    const int b = kv.first.second;
    if (b < band && b > blo) { blo = b; lo = &kv.second; }
    if (b > band && b < bhi) { bhi = b; hi = &kv.second; }
  }
  if (!lo || !hi) throw std::runtime_error("osc: band " + std::to_string(band) + " of coarse code " +
                                           std::to_string(coarse) + " lies outside the measured bands");
  const double pl = 1.0 / std::max(1e6, pchip(vc, *lo, v)), ph = 1.0 / std::max(1e6, pchip(vc, *hi, v));
  const double u = double(band - blo) / (bhi - blo);
  return 1.0 / (pl + u * (ph - pl));
}

double OscParams::kvco(double v, int band, int coarse) const {
  const double dv = 5e-3;
  return (freq(v + dv, band, coarse) - freq(v - dv, band, coarse)) / (2 * dv);
}

double PumpParams::interp(const std::map<int, double>& m, int code, double dflt) {
  if (m.empty()) return dflt;
  auto hi = m.lower_bound(code);
  if (hi != m.end() && hi->first == code) return hi->second;
  if (hi == m.begin()) return hi->second;
  if (hi == m.end()) return std::prev(hi)->second;
  auto lo = std::prev(hi);
  const double u = double(code - lo->first) / (hi->first - lo->first);
  return lo->second + u * (hi->second - lo->second);
}

double PumpParams::fine_current(int code) const {
  if (fine.empty()) return (code - 256) * fine_step;
  return interp(fine, code, 0.0);
}

static std::vector<double> numbers(const std::vector<std::string>& tok, std::size_t from, const std::string& where) {
  std::vector<double> v;
  for (std::size_t i = from; i < tok.size(); ++i) v.push_back(parse_number(tok[i], where));
  return v;
}

Params read_params(std::istream& in, const std::string& name) {
  Params p;
  std::vector<double> pump_v;
  std::map<std::string, std::vector<double>> pumps;
  std::set<std::string> seen;
  std::string line;
  int ln = 0, frac_lines = 0;
  bool ended = false;
  while (std::getline(in, line)) {
    ++ln;
    const auto hash = line.find('#');
    if (hash != std::string::npos) line.erase(hash);
    std::istringstream ls(line);
    std::vector<std::string> tok;
    for (std::string t; ls >> t;) tok.push_back(t);
    if (tok.empty()) continue;
    const std::string where = name + ":" + std::to_string(ln);
    const std::string& k = tok[0];
    if (ended) throw std::runtime_error(where + ": text after 'end'");
    auto one = [&]() {
      if (tok.size() != 2) throw std::runtime_error(where + ": " + k + " takes one value");
      if (!seen.insert(k).second) throw std::runtime_error(where + ": " + k + " twice");
      return parse_number(tok[1], where + " " + k);
    };
    if (k == "end") { ended = true; continue; }
    if (k == "corner") { if (tok.size() != 2) throw std::runtime_error(where + ": corner NAME"); p.corner = tok[1]; }
    else if (k == "default") {
      if (tok.size() < 3) throw std::runtime_error(where + ": default KEY reason");
      std::string why;
      for (std::size_t i = 2; i < tok.size(); ++i) why += (i > 2 ? " " : "") + tok[i];
      p.defaults.push_back({tok[1], why});
    }
    else if (k == "osc_vc") p.osc.vc = numbers(tok, 1, where);
    else if (k == "osc") {
      if (tok.size() < 4) throw std::runtime_error(where + ": osc COARSE BAND F...");
      const int c = int(parse_number(tok[1], where)), b = int(parse_number(tok[2], where));
      p.osc.f[{c, b}] = numbers(tok, 3, where);
    }
    else if (k == "pump_v") pump_v = numbers(tok, 1, where);
    else if (k == "pump") {
      if (tok.size() < 3) throw std::runtime_error(where + ": pump NAME I...");
      pumps[tok[1]] = numbers(tok, 2, where);
    }
    else if (k == "ip_scale" || k == "trim_sink" || k == "trim_src" || k == "fine") {
      if (tok.size() != 3) throw std::runtime_error(where + ": " + k + " CODE VALUE");
      auto& m = k == "ip_scale" ? p.pump.ip_scale : k == "trim_sink" ? p.pump.trim_sink
              : k == "trim_src" ? p.pump.trim_src : p.pump.fine;
      m[int(parse_number(tok[1], where))] = parse_number(tok[2], where);
    }
    else if (k == "vdd_v") p.vdd = one();
    else if (k == "fref_hz") p.fref = one();
    else if (k == "rz_ohm") p.filt.rz = one();
    else if (k == "cz_f") p.filt.cz = one();
    else if (k == "cp_f") p.filt.cp = one();
    else if (k == "r_prec_ohm") p.filt.r_prec = one();
    else if (k == "r_prez_ohm") p.filt.r_prez = one();
    else if (k == "r_vmid_ohm") p.filt.r_vmid = one();
    else if (k == "vmid_v") p.filt.vmid = one();
    else if (k == "t_rst_s") p.t_rst = one();
    else if (k == "skew_up3_s") p.skew_up3 = one();
    else if (k == "skew_dn3_s") p.skew_dn3 = one();
    else if (k == "w_up3_s") p.w_up3 = one();
    else if (k == "w_dn3_s") p.w_dn3 = one();
    else if (k == "t_div_s") p.t_div = one();
    else if (k == "win_int_narrow_s") p.win_narrow[0] = one();
    else if (k == "win_int_wide_s") p.win_wide[0] = one();
    else if (k == "win_frac_narrow_s") { p.win_narrow[1] = one(); ++frac_lines; }
    else if (k == "win_frac_wide_s") { p.win_wide[1] = one(); ++frac_lines; }
    else if (k == "early_offset_s") p.early_offset = one();
    else if (k == "q_acq_vc_c") p.q_acq_vc = one();
    else if (k == "q_acq_vz_c") p.q_acq_vz = one();
    else if (k == "q_lock_vc_c") p.q_lock_vc = one();
    else if (k == "q_lock_vz_c") p.q_lock_vz = one();
    else if (k == "dq_acq_off_vc_c") p.dq_off_vc = one();
    else if (k == "dq_acq_off_vz_c") p.dq_off_vz = one();
    else if (k == "dq_acq_on_vc_c") p.dq_on_vc = one();
    else if (k == "dq_acq_on_vz_c") p.dq_on_vz = one();
    else if (k == "fine_step_a") p.pump.fine_step = one();
    else throw std::runtime_error(where + ": unknown key '" + k + "'");
  }
  if (!ended) throw std::runtime_error(name + ": truncated (no closing 'end')");
  p.win_frac_measured = frac_lines == 2 && std::none_of(p.defaults.begin(), p.defaults.end(), [](const auto& d) {
    return d.first == "win_frac";
  });
  if (p.osc.vc.size() < 2 || p.osc.f.empty()) throw std::runtime_error(name + ": no oscillator table");
  for (const auto& kv : p.osc.f)
    if (kv.second.size() != p.osc.vc.size())
      throw std::runtime_error(name + ": an oscillator row does not match osc_vc");
  const char* need[] = {"up1s", "dn1s", "up1l", "dn1l", "up2", "dn2", "sink3", "src3", "leak_vc", "leak_vz"};
  Table1* dst[] = {&p.pump.up1s, &p.pump.dn1s, &p.pump.up1l, &p.pump.dn1l, &p.pump.up2, &p.pump.dn2,
                   &p.pump.sink3, &p.pump.src3, &p.pump.leak_vc, &p.pump.leak_vz};
  for (int i = 0; i < 10; ++i) {
    auto it = pumps.find(need[i]);
    if (it == pumps.end()) throw std::runtime_error(name + ": pump table " + need[i] + " missing");
    if (it->second.size() != pump_v.size()) throw std::runtime_error(name + ": pump " + need[i] + " does not match pump_v");
    dst[i]->x = pump_v;
    dst[i]->y = it->second;
  }
  // A leg's current falls to zero with its output at the rail it draws from: the source legs
  // (UP of pumps 1 and 2, pump 3's source) at VDD, the sink legs at VSS. Past the measured grid
  // the tables run linearly to that point, so that no pump drives VC or VZ beyond a rail.
  for (Table1* t : {&p.pump.up1s, &p.pump.up1l, &p.pump.up2, &p.pump.src3})
    if (!t->x.empty() && t->x.back() < p.vdd) { t->x.push_back(p.vdd); t->y.push_back(0); }
  for (Table1* t : {&p.pump.dn1s, &p.pump.dn1l, &p.pump.dn2, &p.pump.sink3})
    if (!t->x.empty() && t->x.front() > 0) { t->x.insert(t->x.begin(), 0.0); t->y.insert(t->y.begin(), 0.0); }
  for (const char* k : {"rz_ohm", "cz_f", "cp_f", "t_rst_s", "vdd_v"})
    if (!seen.count(k)) throw std::runtime_error(name + ": " + k + " missing");
  return p;
}

}  // namespace pllsim
