#include "looptext.hpp"

#include <cmath>
#include <cstdlib>
#include <map>
#include <set>
#include <sstream>
#include <stdexcept>

namespace pllsim {

double parse_number(const std::string& s, const std::string& what) {
  if (s.empty()) throw std::runtime_error(what + ": missing number");
  char* end = nullptr;
  const double v = std::strtod(s.c_str(), &end);
  if (end == s.c_str() || *end != '\0' || !std::isfinite(v))
    throw std::runtime_error(what + ": not a number: '" + s + "'");
  return v;
}

LoopText read_loop_text(std::istream& in, const std::string& name) {
  static const std::set<std::string> scalar = {"fref_hz", "n", "kvco_hz_per_v", "rz_ohm",
                                               "cz_f", "cp_f", "sampling_delay"};
  std::map<std::string, std::string> val;
  std::vector<std::pair<std::string, std::vector<std::string>>> modes;
  std::string line;
  int ln = 0;
  while (std::getline(in, line)) {
    ++ln;
    const auto hash = line.find('#');
    if (hash != std::string::npos) line.erase(hash);
    std::istringstream ls(line);
    std::vector<std::string> tok;
    for (std::string t; ls >> t;) tok.push_back(t);
    if (tok.empty()) continue;
    const std::string where = name + ":" + std::to_string(ln);
    if (tok[0] == "mode") {
      if (tok.size() != 5) throw std::runtime_error(where + ": mode needs NAME i1 i2 i3");
      for (const auto& m : modes)
        if (m.first == tok[1]) throw std::runtime_error(where + ": mode " + tok[1] + " twice");
      modes.push_back({tok[1], {tok[2], tok[3], tok[4]}});
      continue;
    }
    if (!scalar.count(tok[0])) throw std::runtime_error(where + ": unknown key '" + tok[0] + "'");
    if (tok.size() != 2) throw std::runtime_error(where + ": " + tok[0] + " needs one value");
    if (val.count(tok[0])) throw std::runtime_error(where + ": " + tok[0] + " twice");
    val[tok[0]] = tok[1];
  }
  for (const auto& k : scalar)
    if (!val.count(k)) throw std::runtime_error(name + ": missing key " + k);
  if (modes.empty()) throw std::runtime_error(name + ": no mode line");
  Loop base;
  base.fref = parse_number(val["fref_hz"], "fref_hz");
  base.n = parse_number(val["n"], "n");
  base.kvco = parse_number(val["kvco_hz_per_v"], "kvco_hz_per_v");
  base.rz = parse_number(val["rz_ohm"], "rz_ohm");
  base.cz = parse_number(val["cz_f"], "cz_f");
  base.cp = parse_number(val["cp_f"], "cp_f");
  if (val["sampling_delay"] == "on") base.sampling_delay = true;
  else if (val["sampling_delay"] == "off") base.sampling_delay = false;
  else throw std::runtime_error(name + ": sampling_delay is on or off");
  if (!(base.fref > 0 && base.n > 0 && base.kvco > 0 && base.rz > 0 && base.cz > 0 && base.cp >= 0))
    throw std::runtime_error(name + ": fref, n, kvco, rz, cz must be positive, cp not negative");
  LoopText out;
  for (const auto& m : modes) {
    Loop lp = base;
    lp.i1 = parse_number(m.second[0], m.first + " i1");
    lp.i2 = parse_number(m.second[1], m.first + " i2");
    lp.i3 = parse_number(m.second[2], m.first + " i3");
    if (!(lp.i1 > 0)) throw std::runtime_error(name + ": mode " + m.first + ": i1 must be positive");
    out.modes.push_back({m.first, lp});
  }
  return out;
}

}  // namespace pllsim
