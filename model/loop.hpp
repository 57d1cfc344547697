// Linear figures of the charge-pump loop (plan: "Loop budget"; review R9).
//
// Pump 1 drives VC, pumps 2 and 3 drive VZ; the filter is Rz from VC to VZ, Cz at VZ, Cp at VC.
// With a phase error phi (rad) the pumps deliver on average i1*phi/2pi into VC and
// (i2 - i3)*phi/2pi into VZ, so that the transimpedance seen from pump 1 is
//     Z(s) = (s Cz Rz + 1 + k) / (s (s Cp Cz Rz + Cp + Cz)),   k = (i2 - i3) / i1.
// Open loop (output phase over divided phase):  L(s) = i1 Z(s) KVCO / (N s) * e^(-s T/2),
// with KVCO in Hz/V and the detector's sample-and-hold delay e^(-sT/2), T = 1/fref, when asked.
// Two bandwidths (R9): the crossover |L(j w)| = 1, and the closed-loop -3 dB frequency of the
// reference-to-output phase transfer N L/(1+L), where |L/(1+L)| first falls below 1/sqrt(2).
#pragma once
#include <complex>
#include <string>

namespace pllsim {

struct Loop {
  double fref = 250e6;    // reference, Hz
  double n = 16;          // division ratio
  double kvco = 2.6e9;    // oscillator gain, Hz/V
  double i1 = 20e-6;      // pump 1 into VC (A, per 2 pi of phase error)
  double i2 = 0;          // pump 2 into VZ (A), same sense as pump 1
  double i3 = 18e-6;      // pump 3 out of VZ (A), against pump 1
  double rz = 4.3e3, cz = 13.2e-12, cp = 0.345e-12;  // filter (ohm, F)
  bool sampling_delay = true;  // e^(-sT/2)
};

struct LoopFigures {
  double crossover_hz = 0;  // |L| = 1
  double pm_deg = 0;        // 180 + arg L at the crossover (negated when the integral path is reversed)
  double bw3db_hz = 0;      // closed-loop -3 dB of the reference-to-output phase transfer
  double peaking_db = 0;    // largest |L/(1+L)| in dB below the -3 dB frequency
  double zero_hz = 0, pole_hz = 0;
  bool integral_reversed = false;  // 1 + k <= 0: the integral path has lost its sign
};

// Filter transimpedance from pump 1's current into VC, per unit pump-1 current.
std::complex<double> filter_z(const Loop& lp, double f_hz);
std::complex<double> open_loop(const Loop& lp, double f_hz);
// Phase of L in degrees, unwrapped (-180 from the two integrators, plus zero, pole and delay).
double open_loop_phase_deg(const Loop& lp, double f_hz);
// Throws std::runtime_error when a figure can't be found (no crossover between 1 Hz and fref/2,
// or a closed loop that never falls 3 dB below fref/2).
LoopFigures analyse(const Loop& lp);

}  // namespace pllsim
