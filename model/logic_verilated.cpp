// rtl/alpcap_logic.sv through Verilator (model/Makefile builds Valpcap_logic from rtl/).
#include <memory>

#include "Valpcap_logic.h"
#include "logic.hpp"
#include "verilated.h"

namespace pllsim {

namespace {
class VerilatedLogic : public Logic {
 public:
  VerilatedLogic() : ctx_(new VerilatedContext), top_(new Valpcap_logic(ctx_.get())) {
    top_->ref_clk = 0;
    top_->div_clk = 0;
    // Power-on: a Verilated register starts at 0, not X, and an asynchronous reset acts only on
    // RST_N's falling edge; the reset synchronisers' outputs start at 0 too, so the DIV domain
    // never saw a reset edge and M read 0 at the first DIV count. So: RST_N high for three edges
    // of each clock (the synchronisers' outputs rise), then low: every register sees its reset.
    top_->rst_n = 1;
    for (int i = 0; i < 3; ++i) {
      top_->ref_clk = 1; top_->div_clk = 1; top_->eval();
      top_->ref_clk = 0; top_->div_clk = 0; top_->eval();
    }
    top_->rst_n = 0;
    top_->eval();
  }
  ~VerilatedLogic() override { top_->final(); }
  void set(const LogicIn& in) override {
    auto& t = *top_;
    t.rst_n = in.rst_n;
    t.win_n = in.win_n;
    t.win_w = in.win_w;
    t.early = in.early;
    t.start = in.start;
    t.nint = in.nint;
    t.nfrac = in.nfrac;
    t.chg = in.chg;
    t.acq_cnt = in.acq_cnt;
    t.lock_cnt = in.lock_cnt;
    t.loss_cnt = in.loss_cnt;
    t.hold_cnt = in.hold_cnt;
    t.tmo_cnt = in.tmo_cnt;
    t.cnt_win = in.cnt_win;
    t.gain_target = in.gain_target;
    t.cal_skip = in.cal_skip;
    t.coarse_set = in.coarse_set;
    t.band_set = in.band_set;
    t.ip_set = in.ip_set;
    t.ts_set = in.ts_set;
    t.tz_set = in.tz_set;
    t.fine_set = in.fine_set;
    t.span = in.span;
    t.ramp_cnt = in.ramp_cnt;
    t.relock_tmo = in.relock_tmo;
    t.warm = in.warm;
    t.retrim_off = in.retrim_off;
    t.retrim_klo = in.retrim_klo;
    t.retrim_khi = in.retrim_khi;
  }
  void ref_clk(bool level) override { top_->ref_clk = level; top_->eval(); }
  void div_clk(bool level) override { top_->div_clk = level; top_->eval(); }
  void settle() override { top_->eval(); }
  LogicOut out() const override {
    const auto& t = *top_;
    LogicOut o;
    o.en = t.en; o.prec = t.prec; o.prez = t.prez; o.fup = t.fup; o.fdn = t.fdn; o.en3 = t.en3;
    o.acq = t.acq; o.w = t.w; o.coarse = t.coarse; o.band = t.band; o.ip = t.ip; o.ts = t.ts;
    o.tz = t.tz; o.fine = t.fine; o.m = t.m; o.lock = t.lock; o.cal_fail = t.cal_fail;
    o.state = t.state; o.fine_lim = t.fine_lim; o.trim_lim = t.trim_lim;
    o.n_err = t.n_err;
    return o;
  }

 private:
  std::unique_ptr<VerilatedContext> ctx_;
  std::unique_ptr<Valpcap_logic> top_;
};
}  // namespace

std::unique_ptr<Logic> make_verilated_logic() { return std::make_unique<VerilatedLogic>(); }

}  // namespace pllsim
