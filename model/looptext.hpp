// A loop written as plain text, so that any loop can be checked against its equations (`pllsim loop FILE`).
//
//   # comment
//   fref_hz        250e6
//   n              16
//   kvco_hz_per_v  2.6e9
//   rz_ohm         4.3e3
//   cz_f           13.2e-12
//   cp_f           0.345e-12
//   sampling_delay on            (on | off: the detector's e^(-sT/2))
//   mode lock  20e-6  0      18e-6   (NAME i1 i2 i3 in A: pump 1 into VC, pump 2 into VZ,
//   mode acq   90e-6  27e-6  18e-6    pump 3 out of VZ; one line for each mode)
//
// Every scalar key appears once, at least one mode; anything else (an unknown key, a number
// with trailing text, a missing value, a repeated key or mode) is an error.
#pragma once
#include <istream>
#include <string>
#include <utility>
#include <vector>

#include "loop.hpp"

namespace pllsim {

struct LoopText {
  std::vector<std::pair<std::string, Loop>> modes;
};

// Throws std::runtime_error with the line number on any error.
LoopText read_loop_text(std::istream& in, const std::string& name = "loop");
// Parses a whole number field; throws on trailing text, empty or non-finite input.
double parse_number(const std::string& s, const std::string& what);

}  // namespace pllsim
