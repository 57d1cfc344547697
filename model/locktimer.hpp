// The lock timer (rows lock_time, R2, R7): the time from a frequency step to the point after which
// the lock flag stays high and the output frequency stays within a limit (100 ppm) to the end of
// the run. A run that ends too soon after that point, or a waveform that is out of order, has a
// gap or does not parse, is an error, never a figure.
#pragma once
#include <istream>
#include <string>
#include <vector>

namespace pllsim {

struct LockSample {
  double t = 0;       // s
  bool lock = false;  // the lock flag
  double ppm = 0;     // output frequency error, ppm (averaged by the writer; sign kept)
};

struct LockWave {
  double t_step = 0;  // s: when the new frequency was asked for
  std::vector<LockSample> s;
};

struct LockTime {
  double t_flag = 0;    // s: from here on the flag stays high
  double t_ppm = 0;     // s: from here on |ppm| <= limit
  double lock_time = 0; // s: max(t_flag, t_ppm) - t_step
  double held = 0;      // s: how long the run went on after max(t_flag, t_ppm)
};

// min_hold: the run must go on at least this long after the settling point (else "truncated");
// max_gap: the largest allowed spacing of samples.
LockTime lock_time(const LockWave& w, double ppm_limit, double min_hold, double max_gap);

// The worst (largest) lock time of several cases and its index; throws on an empty list.
struct Worst {
  double value;
  std::size_t index;
};
Worst worst_of(const std::vector<double>& v);

// The frequency error of a run in fractional mode (rows lock_time; review G7): each REF cycle's mean
// oscillator frequency f_cycle[i] (Hz), read as a weighted mean over `len` cycles centred on cycle i,
// with Hann weights w_j = sin^2(pi (j + 1) / (len + 1)), j = 0 .. len - 1, against `target`, in ppm.
// Why: in fractional mode each cycle's pulse (the MASH's -3..+4 moduli, +-2 oscillator periods of
// phase) kicks the oscillator's phase through the proportional path, so f_cycle swings by about
// 0.2 % from cycle to cycle with a mean of zero. A rectangular mean of L cycles keeps the kicks at
// its two ends whole: up to 2 kick / (L N) (pllsim at tt, 11.4 -> 10.26: 35 ppm rms, peaks of
// 115 ppm over 64 cycles, 9 ppm rms over 256). Weights that fall smoothly to zero at both ends pass
// almost nothing of a modulation much faster than the window (the MASH's lies above the loop's
// few MHz; the window's response there falls as 1/f^3): 1.9 ppm rms, 5 ppm peaks over 128 cycles
// (512 ns) on the same run, while a settling frequency is still read within about a quarter of the
// window. Result: ppm[k] for cycle first + k; cycles nearer than len / 2 to either end get no value.
// Throws on len < 2, a target that is not positive, fewer cycles than len (truncated), or a value
// that is not a finite positive frequency (garbled).
struct FreqError {
  std::size_t first = 0;
  std::vector<double> ppm;
};
FreqError freq_error_ppm(const std::vector<double>& f_cycle, double target, int len);

// Text form, written by pllsim and readable from any simulator's output:
//   # any comment lines
//   locktimer 1
//   step_ns 1000.0
//   t_ns lock ppm
//   1004.0 0 -9.9e4
//   ...
//   end
// A missing header, a row that does not parse, or no closing 'end' (a truncated file) throws.
LockWave read_lock_wave(std::istream& in, const std::string& name);
void write_lock_wave(std::ostream& out, const LockWave& w);

}  // namespace pllsim
