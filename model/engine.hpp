// pllsim's event-driven loop (plan: "Model and benches").
//
// Events: REF's rising and falling edges (fixed), the divider's edges (found where the oscillator's
// phase, the integral of f(VC, band, coarse) over time, reaches the modulus), the PFD's reset
// t_rst after its second input, and the arrivals of DIV at the PFD t_div after the divider's count.
// Between events every pump current is held at its value from its table against its output voltage
// (re-read every 25 ps while a pump conducts), and the filter is solved exactly (model/rc.hpp).
//
// The detector: UP rises on REF, DN on DIV; both fall t_rst after the later one. Pump 3 follows UP
// and DN (its pulses differ in width by the measured w_up3, w_dn3, added as charge at each pulse's
// end). FUP/FDN force UP/DN. The window detector measures the time UP XOR DN and which input came
// first, against the class's narrow and wide windows and EARLY's offset, latched on REF's fall and
// read by the logic on REF's rise. The pumps' measured net charge a cycle at zero phase error
// (beyond what the tables and t_rst give) is added at each reset, and the charge each pump leaves
// at a mode change is added when ACQ changes.
#pragma once
#include <deque>
#include <vector>

#include "logic.hpp"
#include "params.hpp"
#include "rc.hpp"

namespace pllsim {

struct Record {            // one a REF cycle, taken at its rising edge
  double t;                // s
  bool lock, acq, cal_fail;
  int state, band, coarse, ip, ts, tz, fine, w;
  double vc, vz;           // V
  double f_cycle;          // Hz: the oscillator's mean frequency over the last REF cycle
  double ppm;              // its mean over the last 16 cycles against the target, ppm
  double phase_err;        // s: DIV's edge after REF's in the last cycle that had both (0 if none)
};

struct Disturb {           // what a logic-bench case changes on the way
  double ivz = 0;          // A into VZ (a drifting offset, R4)
  double ivc = 0;          // A into VC
  double sink3 = 1, src3 = 1;  // scale of pump 3's legs (warming after the trim, C1)
  double osc = 1;          // scale of the oscillator's frequency
};

class Engine {
 public:
  Engine(const Params& p, Logic& logic);
  LogicIn in;              // the bench's inputs to the logic, applied at each REF edge
  Disturb dist;
  void run_until(double t_end);
  void set_filter(double vc, double vz) { f_.vc = vc; f_.vz = vz; }
  double now() const { return t_; }
  const LogicOut& out() const { return lo_; }
  double target_hz() const;
  const Filter& filter() const { return f_; }
  std::vector<Record> rec;
  long div_edges() const { return ndiv_; }
  // A phase step of the reference (the bench `agree`): REF's edges from index ref_step_from on
  // come ref_step seconds later.
  long ref_step_from = -1;
  double ref_step = 0;
  // A warm start as rtl/alpcap_cosim.sv shows it to the transistor decks: until the logic first
  // reaches TRACK, its outputs read as the running state it then enters (bias on, presets off,
  // pump 3 on, ACQ on, the manual codes, M = NINT). Set before the first edge.
  bool warm_mask = false;
  // ACQ read as low whatever the logic gives (the bench agree's lock-mode run, whose deck drives the
  // ACQ pin low from the release of its hold): the pumps in lock mode throughout, no mode change.
  bool force_lock_mode = false;
  // Starts the run (at t = 0, before the first edge) from another simulator's state: VC, VZ and
  // the phase error pe0 of REF's edge at t = 0 (DIV's arrival at the detector less REF's).
  void start_state(double vc, double vz, double pe0);
  bool log_div = false;                      // keep each divider count's time and modulus
  std::vector<std::pair<double, int>> div_log;
  // The transistor divider divides by 7 .. 24 only (spice/div.sp's 2/3 chain with its range
  // extension). A modulus outside that range loaded at a divider count is counted here (review G6:
  // no plant hides an invalid M); this model then divides by max(1, M) so that the run can go on,
  // and every bench that runs an Engine fails on a count above zero (m_outside_report).
  static constexpr int kMMin = 7, kMMax = 24;
  long m_outside() const { return m_bad_; }
  int m_outside_first() const { return m_bad_first_; }     // the first such M
  double m_outside_first_t() const { return m_bad_t_; }    // s: when it was loaded

 private:
  struct Currents { double ivc, ivz; bool active; };
  Currents currents(double vc, double vz) const;
  double fosc(double vc) const;
  void build_curve();
  // advances towards t_target; stops early at a divider count (returns true then)
  bool advance(double t_target);
  void ref_rise();
  void ref_fall();
  void pfd_reset();
  void div_arrival();
  void pulse_residual();
  LogicOut read_logic();
  double ref_shift(long k) const { return (ref_step_from >= 0 && k >= ref_step_from) ? ref_step : 0.0; }
  bool up() const { return q_up_ || lo_.fup; }
  bool dn() const { return q_dn_ || lo_.fdn; }

  const Params& p_;
  Logic& logic_;
  Filter f_;
  LogicOut lo_;
  double t_ = 0, period_;
  long k_ref_ = 0;         // index of the next REF rising edge
  bool ref_level_ = false;
  // detector
  bool q_up_ = false, q_dn_ = false;
  double t_up_rise_ = 0, t_dn_rise_ = 0, t_reset_ = 1e99;
  double xor_time_ = 0, t_xor_mark_ = 0;
  int first_ = 0;          // +1 UP came first this cycle, -1 DN, 0 none yet
  double net_ = 0;         // DN's rise minus UP's, when both rose this cycle
  bool both_ = false;
  bool win_n_ = false, win_w_ = false, early_ = false;  // latched on REF's fall
  double last_pe_ = 0;
  // divider
  double osc_total_ = 0, next_div_at_ = 16, osc_at_ref_ = 0;
  std::deque<double> div_pending_;
  long ndiv_ = 0;
  long m_bad_ = 0;         // divider counts loaded with M outside kMMin .. kMMax
  int m_bad_first_ = 0;
  double m_bad_t_ = 0;
  int load_m(int m);       // counts an M outside the range, returns max(1, M)
  // residual charge a cycle at zero phase error, by mode (0 lock, 1 acquisition)
  double q_res_vc_[2] = {0, 0}, q_res_vz_[2] = {0, 0};
  // the current band's f(VC) on a 1 mV grid
  int curve_band_ = -1, curve_coarse_ = -1;
  double curve_osc_ = 0;
  double curve_v0_ = 0, curve_dv_ = 1e-3;
  std::vector<double> curve_;
  std::deque<double> fwin_;
};

}  // namespace pllsim
