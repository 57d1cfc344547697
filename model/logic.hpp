// The logic as pllsim sees it: rtl/alpcap_logic.sv's ports (shared by the logic and the model;
// the ports may grow, never shrink). pllsim drives the clocks from its events and reads
// the outputs after each edge. The Verilated top is the only implementation used by the benches.
#pragma once
#include <cstdint>
#include <memory>

namespace pllsim {

struct LogicIn {
  bool rst_n = false;
  bool win_n = false, win_w = false, early = false;
  bool start = false;
  int nint = 16;
  uint32_t nfrac = 0;
  bool chg = false;
  int acq_cnt = 48, lock_cnt = 16, loss_cnt = 4, hold_cnt = 256, tmo_cnt = 0;
  int cnt_win = 256, gain_target = 0;
  // added with the logic's cal_skip port (0 selects the default written in rtl/alpcap_logic.sv)
  bool cal_skip = false;
  int coarse_set = 0, band_set = 16, ip_set = 16, ts_set = 0x80, tz_set = 0x80, fine_set = 256;
  int span = 0, ramp_cnt = 0, relock_tmo = 0;
  bool warm = false;                     // with cal_skip: START closes the loop at once
  bool retrim_off = false;
  int retrim_klo = 0, retrim_khi = 0;    // pump 3's retrim in lock: probe sizes in fine steps
};

struct LogicOut {
  bool en = false, prec = false, prez = false, fup = false, fdn = false, en3 = false, acq = false;
  int w = 0, coarse = 0, band = 0, ip = 16, ts = 0x80, tz = 0x80, fine = 256, m = 16;
  bool lock = false, cal_fail = false;
  int state = 0;
  bool fine_lim = false, trim_lim = false;
  int n_err = 0;  // the last target refused (G6): 0 none, 1 NINT < 10, 2 NINT > 20, 3 NINT 20 with NFRAC
};

class Logic {
 public:
  virtual ~Logic() = default;
  virtual void set(const LogicIn& in) = 0;   // inputs, applied at the next edge
  virtual void ref_clk(bool level) = 0;      // drives ref_clk and evaluates
  virtual void div_clk(bool level) = 0;
  virtual void settle() = 0;                 // evaluates with the clocks unchanged (asynchronous reset)
  virtual LogicOut out() const = 0;
};

std::unique_ptr<Logic> make_verilated_logic();

}  // namespace pllsim
