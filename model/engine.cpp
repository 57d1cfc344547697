#include "engine.hpp"

#include <algorithm>
#include <cmath>
#include <stdexcept>

namespace pllsim {

static constexpr double kMaxStepOn = 25e-12;    // while a pump conducts: tables re-read this often
static constexpr double kMaxStepOff = 250e-12;  // otherwise (phase quadrature interval)

Engine::Engine(const Params& p, Logic& logic) : p_(p), logic_(logic), f_(p.filt) {
  period_ = 1.0 / p.fref;
  f_.vc = f_.vz = 0;  // power-up: the filter is empty
  // The residual charge a cycle at zero phase error: what the bench measured with VC = VZ = VMID,
  // less what this model's own tables and t_rst give there (nominal codes: Ip 16, trims 0x80).
  const double vm = p.filt.vmid, tr = p.t_rst, T = period_;
  const auto& q = p.pump;
  for (int acq = 0; acq < 2; ++acq) {
    double vc = (q.up1s.at(vm) - q.dn1s.at(vm)) * tr + q.leak_vc.at(vm) * T;
    double vz = (-q.sink3.at(vm) * (tr + p.w_up3) + q.src3.at(vm) * (tr + p.w_dn3)) + q.leak_vz.at(vm) * T;
    if (acq) {
      vc += (q.up1l.at(vm) - q.dn1l.at(vm)) * tr;
      vz += (q.up2.at(vm) - q.dn2.at(vm)) * tr;
    }
    q_res_vc_[acq] = (acq ? p.q_acq_vc : p.q_lock_vc) - vc;
    q_res_vz_[acq] = (acq ? p.q_acq_vz : p.q_lock_vz) - vz;
  }
  logic_.set(in);
  logic_.settle();
  lo_ = read_logic();
}

LogicOut Engine::read_logic() {
  LogicOut o = logic_.out();
  if (warm_mask) {
    if (o.state == 8 || o.state == 9) {
      warm_mask = false;
    } else {
      o.en = true; o.prec = o.prez = o.fup = o.fdn = false; o.en3 = true; o.acq = true; o.lock = false;
      o.cal_fail = false; o.w = in.nfrac ? 1 : 0; o.m = in.nint;
      o.coarse = in.coarse_set; o.band = in.band_set; o.ip = in.ip_set; o.ts = in.ts_set; o.tz = in.tz_set;
      o.fine = in.fine_set;
    }
  }
  if (force_lock_mode) o.acq = false;
  return o;
}

void Engine::start_state(double vc, double vz, double pe0) {
  f_.vc = vc;
  f_.vz = vz;
  lo_ = read_logic();
  build_curve();
  const double f = fosc(vc);
  const int m = load_m(lo_.m);
  const double tc = pe0 - p_.t_div;  // when the divider's count for REF's edge 0 ends
  osc_total_ = 0;
  if (tc >= 0) {
    next_div_at_ = std::max(1e-6, f * tc);
  } else {
    // that count is past: its DIV is on its way (0 < pe0) or has set the detector's DN (pe0 <= 0)
    if (pe0 > 0) div_pending_.push_back(pe0);
    else { q_dn_ = true; t_dn_rise_ = pe0; first_ = -1; }
    next_div_at_ = std::max(1e-6, m - f * (-tc));
  }
}

double Engine::target_hz() const { return (in.nint + in.nfrac / 262144.0) * p_.fref; }

void Engine::build_curve() {
  curve_band_ = lo_.band;
  curve_coarse_ = lo_.coarse;
  curve_osc_ = dist.osc;
  const int coarse = std::min(lo_.coarse, std::max(0, p_.osc.ncoarse() - 1));
  curve_v0_ = -0.1;
  const int n = int((p_.vdd + 0.2) / curve_dv_) + 1;
  curve_.resize(n);
  for (int i = 0; i < n; ++i) {
    // VC stays within the rails; the measured grid's end slopes carry the curve past its ends
    const double v = std::clamp(curve_v0_ + i * curve_dv_, 0.0, p_.vdd);
    curve_[i] = std::max(1e7, p_.osc.freq(v, lo_.band, coarse) * dist.osc);
  }
}

double Engine::fosc(double vc) const {
  double u = (vc - curve_v0_) / curve_dv_;
  u = std::clamp(u, 0.0, double(curve_.size() - 1) - 1e-9);
  const std::size_t i = std::size_t(u);
  const double a = u - i;
  return curve_[i] + a * (curve_[i + 1] - curve_[i]);
}

Engine::Currents Engine::currents(double vc, double vz) const {
  Currents c{0, 0, false};
  if (!lo_.en) return c;
  const auto& q = p_.pump;
  const double s = q.ip(lo_.ip);
  const bool u = up(), d = dn();
  if (u) c.ivc += q.up1s.at(vc) * s;
  if (d) c.ivc -= q.dn1s.at(vc) * s;
  if (lo_.acq) {
    if (u) { c.ivc += q.up1l.at(vc) * s; c.ivz += q.up2.at(vz) * s; }
    if (d) { c.ivc -= q.dn1l.at(vc) * s; c.ivz -= q.dn2.at(vz) * s; }
  }
  if (lo_.en3) {
    const double ks = PumpParams::interp(q.trim_sink, lo_.tz, 1.0) * dist.sink3;
    const double kr = PumpParams::interp(q.trim_src, lo_.ts, 1.0) * dist.src3;
    if (u) c.ivz -= q.sink3.at(vz) * s * ks;
    if (d) c.ivz += q.src3.at(vz) * s * kr;
  }
  c.ivc += q.leak_vc.at(vc) + dist.ivc;
  c.ivz += q.leak_vz.at(vz) + q.fine_current(lo_.fine) + dist.ivz;
  c.active = u || d;
  return c;
}

bool Engine::advance(double t_target) {
  static const double gx[3] = {0.5 - 0.5 * std::sqrt(0.6), 0.5, 0.5 + 0.5 * std::sqrt(0.6)};
  static const double gw[3] = {5.0 / 18, 8.0 / 18, 5.0 / 18};
  if (curve_band_ != lo_.band || curve_coarse_ != lo_.coarse || curve_osc_ != dist.osc) build_curve();
  while (t_ < t_target) {
    const Currents c = currents(f_.vc, f_.vz);
    const double h = std::min(t_target - t_, c.active ? kMaxStepOn : kMaxStepOff);
    auto phase = [&](double tau) {
      double s = 0;
      for (int i = 0; i < 3; ++i) s += gw[i] * fosc(f_.at(gx[i] * tau, c.ivc, c.ivz, lo_.prec, lo_.prez)(0));
      return s * tau;
    };
    // XOR time of the detector's pulses over this step
    if (q_up_ != q_dn_) xor_time_ += h;
    const double dph = phase(h);
    if (osc_total_ + dph < next_div_at_) {
      f_.advance(h, c.ivc, c.ivz, lo_.prec, lo_.prez);
      osc_total_ += dph;
      t_ += h;
      continue;
    }
    // the divider's count ends inside this step: Newton on the phase, from a linear guess
    const double need = next_div_at_ - osc_total_;
    double tau = std::clamp(h * need / dph, 0.0, h);
    for (int it = 0; it < 30; ++it) {
      const double fv = fosc(f_.at(tau, c.ivc, c.ivz, lo_.prec, lo_.prez)(0));
      const double nt = std::clamp(tau - (phase(tau) - need) / fv, 0.0, h);
      const bool done = std::fabs(nt - tau) < 1e-17;
      tau = nt;
      if (done) break;
    }
    if (q_up_ != q_dn_) xor_time_ -= (h - tau);
    f_.advance(tau, c.ivc, c.ivz, lo_.prec, lo_.prez);
    osc_total_ = next_div_at_;
    t_ += tau;
    // the modulus register takes the logic's M for the next count; DIV reaches the PFD t_div later
    next_div_at_ += load_m(lo_.m);
    if (log_div) div_log.push_back({t_, lo_.m});
    div_pending_.push_back(t_ + p_.t_div);
    return true;
  }
  return false;
}

int Engine::load_m(int m) {
  if (m < kMMin || m > kMMax) {
    if (m_bad_ == 0) { m_bad_first_ = m; m_bad_t_ = t_; }
    ++m_bad_;
  }
  return std::max(1, m);
}

void Engine::pulse_residual() {
  // at the end of each detector pulse pair: pump 3's width difference and the switching residue
  const auto& q = p_.pump;
  if (!lo_.en) return;
  const double s = q.ip(lo_.ip);
  double qvz = 0;
  if (lo_.en3) {
    qvz -= q.sink3.at(f_.vz) * s * PumpParams::interp(q.trim_sink, lo_.tz, 1.0) * dist.sink3 * p_.w_up3;
    qvz += q.src3.at(f_.vz) * s * PumpParams::interp(q.trim_src, lo_.ts, 1.0) * dist.src3 * p_.w_dn3;
  }
  const int m = lo_.acq ? 1 : 0;
  f_.add_charge(q_res_vc_[m], qvz + q_res_vz_[m]);
}

void Engine::pfd_reset() {
  q_up_ = q_dn_ = false;
  t_reset_ = 1e99;
  pulse_residual();
}

void Engine::div_arrival() {
  div_pending_.pop_front();
  ++ndiv_;
  logic_.div_clk(true);
  lo_ = read_logic();
  logic_.div_clk(false);
  if (!q_dn_) {
    q_dn_ = true;
    t_dn_rise_ = t_;
    if (first_ == 0) first_ = -1;
    if (q_up_) {
      t_reset_ = t_ + p_.t_rst;
      net_ = t_dn_rise_ - t_up_rise_;
      both_ = true;
    }
  }
}

void Engine::ref_rise() {
  ref_level_ = true;
  // record the cycle that ends here
  Record r{};
  r.t = t_;
  const double fc = (osc_total_ - osc_at_ref_) / period_;
  osc_at_ref_ = osc_total_;
  fwin_.push_back(fc);
  if (fwin_.size() > 16) fwin_.pop_front();
  double fm = 0;
  for (double x : fwin_) fm += x;
  fm /= fwin_.size();
  // the logic: inputs latched by the window detector on REF's fall, then its clock edge
  LogicIn li = in;
  li.win_n = win_n_;
  li.win_w = win_w_;
  li.early = early_;
  logic_.set(li);
  const bool acq_before = lo_.acq;
  logic_.ref_clk(true);
  lo_ = read_logic();
  if (lo_.en && lo_.acq != acq_before) {
    if (lo_.acq) f_.add_charge(p_.dq_on_vc, p_.dq_on_vz);
    else f_.add_charge(p_.dq_off_vc, p_.dq_off_vz);
  }
  r.lock = lo_.lock; r.acq = lo_.acq; r.cal_fail = lo_.cal_fail; r.state = lo_.state;
  r.band = lo_.band; r.coarse = lo_.coarse; r.ip = lo_.ip; r.ts = lo_.ts; r.tz = lo_.tz;
  r.fine = lo_.fine; r.w = lo_.w;
  r.vc = f_.vc; r.vz = f_.vz; r.f_cycle = fc;
  r.ppm = (fm / target_hz() - 1) * 1e6;
  r.phase_err = last_pe_;
  rec.push_back(r);
  // the detector's UP input
  if (!q_up_) {
    q_up_ = true;
    t_up_rise_ = t_;
    if (first_ == 0) first_ = 1;
    if (q_dn_) {
      t_reset_ = t_ + p_.t_rst;
      net_ = t_dn_rise_ - t_up_rise_;
      both_ = true;
    }
  }
}

void Engine::ref_fall() {
  ref_level_ = false;
  // the window detector latches this cycle's result
  const int cls = (lo_.w == 1) ? 1 : 0;
  win_n_ = xor_time_ < p_.win_narrow[cls];
  win_w_ = xor_time_ < p_.win_wide[cls];
  early_ = both_ ? (net_ > p_.early_offset) : (first_ == 1);
  if (both_) last_pe_ = net_;
  xor_time_ = 0;
  first_ = 0;
  both_ = false;
  logic_.set([&] { LogicIn li = in; li.win_n = win_n_; li.win_w = win_w_; li.early = early_; return li; }());
  logic_.ref_clk(false);
  lo_ = read_logic();
}

void Engine::run_until(double t_end) {
  while (t_ < t_end) {
    const double t_rise = k_ref_ * period_ + ref_shift(k_ref_);
    const double t_fall = (k_ref_ - 1) * period_ + period_ / 2 + ref_shift(k_ref_ - 1);
    double t_next = ref_level_ ? t_fall : t_rise;
    int ev = ref_level_ ? 1 : 0;  // 0 rise, 1 fall, 2 reset, 3 DIV
    if (t_reset_ < t_next) { t_next = t_reset_; ev = 2; }
    if (!div_pending_.empty() && div_pending_.front() < t_next) { t_next = div_pending_.front(); ev = 3; }
    if (t_next > t_end) { advance(t_end); if (t_ >= t_end) break; continue; }
    if (advance(t_next)) continue;  // a divider count ended first: look again
    t_ = t_next;
    switch (ev) {
      case 0: ref_rise(); ++k_ref_; break;
      case 1: ref_fall(); break;
      case 2: pfd_reset(); break;
      case 3: div_arrival(); break;
    }
  }
}

}  // namespace pllsim
