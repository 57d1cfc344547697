// The blocks' parameters at one corner, as the bench `model` measures them (benches/model/measure.py
// writes params.txt; each value's source is named in it). A value the benches don't measure yet
// is a plan default, listed under `default` lines with its reason, and printed by pllsim.
//
// params.txt, one item a line ('#' starts a comment):
//   corner NAME | vdd_v V | fref_hz F | KEY VALUE            (scalars, SI units, below)
//   osc_vc V0 V1 ...                     the oscillator table's VC grid
//   osc COARSE BAND F0 F1 ...            Hz at each grid point (a few bands; pllsim interpolates
//                                        the period linearly in the band code between them)
//   pump_v V0 V1 ...                     the pump tables' voltage grid
//   pump NAME I0 I1 ...                  A at each grid point, NAME: up1s dn1s up1l dn1l up2 dn2
//                                        sink3 src3 (magnitudes), leak_vc leak_vz (into the node)
//   ip_scale CODE RATIO | trim_sink CODE RATIO | trim_src CODE RATIO   at VMID, to code 16 / 0x80
//   fine CODE AMPS                       the fine trim's current into VZ at VMID
//   default KEY reason...                a plan value standing in for a measurement
#pragma once
#include <istream>
#include <map>
#include <string>
#include <utility>
#include <vector>

#include "rc.hpp"

namespace pllsim {

struct Table1 {
  std::vector<double> x, y;
  double at(double v) const;  // linear between points, the end value beyond
};

struct OscParams {
  std::vector<double> vc;                          // grid
  std::map<std::pair<int, int>, std::vector<double>> f;  // (coarse, band) -> Hz on the grid
  int ncoarse() const;
  // Frequency at vc for a band and coarse code: monotone cubic in VC on each measured band, period
  // linear in the band code between measured bands.
  double freq(double vc, int band, int coarse) const;
  double kvco(double vc, int band, int coarse) const;  // Hz/V, central difference
};

struct PumpParams {
  Table1 up1s, dn1s, up1l, dn1l, up2, dn2, sink3, src3, leak_vc, leak_vz;
  std::map<int, double> ip_scale, trim_sink, trim_src, fine;  // code -> ratio (or A for fine)
  double fine_step = 0.5e-9;  // A a code, used when `fine` is empty (plan)
  static double interp(const std::map<int, double>& m, int code, double dflt);
  double ip(int code) const { return interp(ip_scale, code, 1.0); }
  double fine_current(int code) const;
};

struct Params {
  std::string corner = "plan";
  double vdd = 0.7, fref = 250e6;
  FilterValues filt;
  OscParams osc;
  PumpParams pump;
  double t_rst = 25e-12, skew_up3 = 0, skew_dn3 = 0, w_up3 = 0, w_dn3 = 0, t_div = 40e-12;
  double win_narrow[2] = {20e-12, 500e-12}, win_wide[2] = {100e-12, 1.6e-9};  // integer, fractional
  double early_offset = 0;
  // both fractional windows read from the file and not under a `default win_frac` line: the bench
  // `model` measured them at the corner (review G7); pllsim model refuses a file without them
  bool win_frac_measured = false;
  double q_acq_vc = 0, q_acq_vz = 0, q_lock_vc = 0, q_lock_vz = 0;  // net charge a cycle at zero error
  double dq_off_vc = 0, dq_off_vz = 0, dq_on_vc = 0, dq_on_vz = 0;  // at ACQ falling / rising
  std::vector<std::pair<std::string, std::string>> defaults;         // key, reason
};

Params read_params(std::istream& in, const std::string& name);

}  // namespace pllsim
