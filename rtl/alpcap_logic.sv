// alpcap_logic: the ALPCAP logic's top (synthesisable SystemVerilog). rtl/README.md describes the
// sequence, every state and count, and what each output does in each state.
//
// Blocks (one a file): seq (sequencer), bandsearch, trim (gain, sink and source codes, loop open),
// finetrim (in lock, from EARLY), retrim (pump 3's codes in lock), lockdet (ACQ, LOCK), fcount (REF side of the DIV counter),
// divcnt and mash111 (DIV domain), sync2 and rstsync (crossings).
// Clocks: REF (ref_clk, rising edge) for all but divcnt and mash111, which run on DIVOUT. The DIV
// domain reaches REF only through synchronisers: the edge count as Gray code (fcount), the MASH's
// HELD through sync2. NINT/NFRAC reach the DIV domain only while the MASH is held (seq).
// Reset: rst_n asserts asynchronously and releases through rstsync in each domain.
//
// Ports added to the agreed list (a control input of 0 selects the default written beside it;
// the register block of a later stage drives them):
//   cal_skip, coarse_set, band_set, ip_set, ts_set, tz_set, fine_set
//               manual codes: with CAL_SKIP high, PRE goes straight to LOAD with these codes (no band
//               search, no trims); the fine trim starts from FINE_SET and still runs in lock.
//   span        half-span of a band around f(VMID), in 1/256 (0 -> 26, 10.2 %): the band search
//               fails when the target lies outside it, and a frequency change stays in the band
//               when the new target lies inside it.
//   ramp_cnt    L, REF cycles of the sink trim's short forced-UP ramp (0 -> 16); the long ramps
//               are 10 L.
//   relock_tmo  REF cycles / 16 without LOCK in TRACK before a new search (0 -> 256: 16.4 us).
//   warm        with CAL_SKIP: START goes straight to the closed loop (CHANGE loads the MASH, then
//               TRACK): no bias wait, no PRE, for an analog side that is already up and near lock
//               (a restart after the logic's clock was gated; the transistor decks start so).
//   fine_lim    output: the fine trim sits at an end stop (C4: no CAL_FAIL for that).
//   retrim_off  1 stops the retrim of pump 3's codes in lock (retrim.sv, C1); 0 runs it.
//   retrim_klo, retrim_khi  probe sizes in fine-trim steps (0 -> 23 and 43: the plan's 20 ps
//               narrow window, LSB = Ip/65536, T = 4 ns, D = 0.07 and 0.13 Ip; set with the model
//               from the measured window and fine step).
//   trim_lim    output: the retrim's last correction reached a code's end stop.
//   n_err       output (G6): why the last target that START or CHG offered was refused (0: it was
//               taken; 1 NINT < 10, 2 NINT > 20, 3 NINT = 20 with NFRAC); the N in force stays,
//               and at START with no valid N since reset the loop parks in FAIL (CAL_FAIL).
// TMO_CNT of 0 selects 512.
`timescale 1ps/1ps
module alpcap_logic (
  input  logic        ref_clk,      // REF, 250 MHz, rising edge
  input  logic        div_clk,      // DIVOUT, rising edge (MASH and DIV counter only)
  input  logic        rst_n,        // SoC reset, active low
  input  logic        win_n, win_w, early,  // window detector, latched on REF's fall
  input  logic        start,        // level: high runs bring-up and holds lock; low parks
  input  logic [4:0]  nint,         // 10..20
  input  logic [17:0] nfrac,        // N = nint + nfrac / 2^18
  input  logic        chg,          // one REF cycle high: nint/nfrac are a new target
  input  logic [7:0]  acq_cnt,      // 48
  input  logic [7:0]  lock_cnt,     // 16
  input  logic [3:0]  loss_cnt,     // 4
  input  logic [9:0]  hold_cnt,     // 256
  input  logic [9:0]  tmo_cnt,      // F11 time-out after the switch (0 -> 512)
  input  logic [11:0] cnt_win,      // REF cycles of one frequency count
  input  logic [15:0] gain_target,  // gain trim's target DIV count difference at M = N
  input  logic        cal_skip,     // added: 1 = use the *_set codes, no search or trims
  input  logic [1:0]  coarse_set,   // added
  input  logic [4:0]  band_set,     // added
  input  logic [4:0]  ip_set,       // added
  input  logic [7:0]  ts_set,       // added
  input  logic [7:0]  tz_set,       // added
  input  logic [8:0]  fine_set,     // added
  input  logic [7:0]  span,         // added (0 -> 26)
  input  logic [7:0]  ramp_cnt,     // added (0 -> 16)
  input  logic [11:0] relock_tmo,   // added (0 -> 256, x16 REF cycles)
  input  logic        warm,         // added: with cal_skip, START closes the loop at once
  input  logic        retrim_off,   // added: 1 = no retrim of pump 3's codes in lock
  input  logic [7:0]  retrim_klo,   // added (0 -> 23)
  input  logic [7:0]  retrim_khi,   // added (0 -> 43)
  output logic        en,
  output logic        prec, prez,
  output logic        fup, fdn,
  output logic        en3,
  output logic        acq,
  output logic [1:0]  w,
  output logic [1:0]  coarse,
  output logic [4:0]  band,
  output logic [4:0]  ip,
  output logic [7:0]  ts, tz,
  output logic [8:0]  fine,
  output logic [4:0]  m,
  output logic        lock, cal_fail,
  output logic [3:0]  state,
  output logic        fine_lim,     // added
  output logic        trim_lim,     // added
  output logic [1:0]  n_err         // added: the last target refused (G6): 0 none, 1 NINT < 10,
                                    // 2 NINT > 20, 3 NINT = 20 with NFRAC; the N in force stays
);
  // ---- resets -------------------------------------------------------------------------------
  logic rst_ref_n, rst_div_n;
  rstsync u_rs_ref (.clk(ref_clk), .rst_n(rst_n), .rst_sync_n(rst_ref_n));
  rstsync u_rs_div (.clk(div_clk), .rst_n(rst_n), .rst_sync_n(rst_div_n));

  // ---- defaults of the added controls -----------------------------------------------------------
  logic [7:0]  span_r, ramp_r;
  logic [11:0] relock_r;
  assign span_r   = (span == 8'd0) ? 8'd26 : span;
  assign ramp_r   = (ramp_cnt == 8'd0) ? 8'd16 : ramp_cnt;
  assign relock_r = (relock_tmo == 12'd0) ? 12'd256 : relock_tmo;
  logic [7:0]  klo_r, khi_r;
  assign klo_r    = (retrim_klo == 8'd0) ? 8'd23 : retrim_klo;
  assign khi_r    = (retrim_khi == 8'd0) ? 8'd43 : retrim_khi;

  // ---- DIV domain ---------------------------------------------------------------------------
  logic [15:0] gray_div;
  logic        mash_hold, held_div, held;
  logic [4:0]  mash_nint;
  logic [17:0] mash_nfrac;
  divcnt u_divcnt (.clk(div_clk), .rst_n(rst_div_n), .gray(gray_div));
  mash111 u_mash (.clk(div_clk), .rst_n(rst_div_n), .hold(mash_hold), .nint(mash_nint),
                  .nfrac(mash_nfrac), .m(m), .held(held_div));

  // ---- crossings into REF -------------------------------------------------------------------
  sync2 #(.RST(1'b1)) u_sync_held (.clk(ref_clk), .rst_n(rst_ref_n), .d(held_div), .q(held));
  logic        cnt_go, cnt_done;
  logic [15:0] cnt_val;
  logic [2:0]  ndiv;
  fcount u_fcount (.clk(ref_clk), .rst_n(rst_ref_n), .gray_div(gray_div), .go(cnt_go),
                   .cnt_win(cnt_win), .ndiv(ndiv), .done(cnt_done), .val(cnt_val));

  // ---- REF domain ---------------------------------------------------------------------------
  logic        ld_en, ld_acq, ld_sw, ld_slip;
  logic        pk_win, pk_sgn, pk_pos;     // the predicted DIV offset's flags (DIV domain)
  lockdet_phase u_ldphase (.clk(div_clk), .rst_n(rst_div_n), .held(held_div), .nint(mash_nint),
                           .nfrac(mash_nfrac), .m(m), .pk_win(pk_win), .pk_sgn(pk_sgn), .pk_pos(pk_pos));
  lockdet u_lockdet (
    .clk(ref_clk), .rst_n(rst_ref_n), .en(ld_en), .win_n(win_n), .win_w(win_w), .early(early),
    .frac(w == 2'b01), .pk_win(pk_win), .pk_sgn(pk_sgn), .pk_pos(pk_pos), .ndiv(ndiv),
    .acq_cnt(acq_cnt), .lock_cnt(lock_cnt), .loss_cnt(loss_cnt), .hold_cnt(hold_cnt),
    .tmo_cnt(tmo_cnt), .acq(ld_acq), .lock(lock), .sw(ld_sw), .slip(ld_slip));

  logic        bs_go, bs_clr, bs_cnt_go, bs_busy, bs_done, bs_fail;
  logic [1:0]  bs_coarse;
  logic [4:0]  bs_band;
  logic [20:0] bs_fmid;
  logic [4:0]  tnint;
  logic [17:0] tnfrac;
  bandsearch u_bs (
    .clk(ref_clk), .rst_n(rst_ref_n), .clr(bs_clr), .go(bs_go), .nint(tnint), .nfrac(tnfrac),
    .cnt_win(cnt_win), .span(span_r), .cnt_go(bs_cnt_go), .cnt_done(cnt_done), .cnt_val(cnt_val),
    .coarse(bs_coarse), .band(bs_band), .fmid(bs_fmid), .busy(bs_busy), .done(bs_done),
    .fail(bs_fail));

  logic        tr_go, tr_clr, tr_cnt_go, tr_prec, tr_prez, tr_fup, tr_fdn, tr_en3;
  logic        tr_busy, tr_done, tr_fail;
  logic [1:0]  tr_msel, tr_phase, tr_why;
  logic [4:0]  tr_ip;
  logic [7:0]  tr_ts, tr_tz;
  trim u_trim (
    .clk(ref_clk), .rst_n(rst_ref_n), .clr(tr_clr), .go(tr_go), .nint(tnint), .nfrac(tnfrac),
    .gain_target(gain_target), .ramp(ramp_r), .cnt_go(tr_cnt_go), .cnt_done(cnt_done),
    .cnt_val(cnt_val), .prec(tr_prec), .prez(tr_prez), .fup(tr_fup), .fdn(tr_fdn), .en3(tr_en3),
    .msel(tr_msel), .ip(tr_ip), .ts(tr_ts), .tz(tr_tz), .phase(tr_phase), .busy(tr_busy),
    .done(tr_done), .fail(tr_fail), .why(tr_why));
  assign cnt_go = bs_cnt_go | tr_cnt_go;

  logic        ft_run, ft_load, rt_busy, rt_tz_wr, rt_ts_wr;
  logic [8:0]  ft_init, fine_base;
  logic [7:0]  rt_tz, rt_ts;
  logic [2:0]  ft_gear;
  // the fast walk after a LOAD only in the integer window class (finetrim.sv, G3)
  finetrim u_fine (.clk(ref_clk), .rst_n(rst_ref_n), .run(ft_run && !rt_busy), .fast(w == 2'b00),
                   .load(ft_load), .init(ft_init), .early(early), .fine(fine_base), .lim(fine_lim),
                   .gear(ft_gear));
  // pump 3's codes in lock (C1): probes of the fine code in the integer class
  retrim u_retrim (.clk(ref_clk), .rst_n(rst_ref_n), .run(ft_run && (w == 2'b00) && !retrim_off),
                   .win_n(win_n), .k_lo(klo_r), .k_hi(khi_r), .fine_in(fine_base), .tz_in(tz),
                   .ts_in(ts), .fine_out(fine), .busy(rt_busy), .tz_wr(rt_tz_wr), .ts_wr(rt_ts_wr),
                   .tz_new(rt_tz), .ts_new(rt_ts), .lim(trim_lim));

  logic acq_ok;
  logic [4:0] ip_seq;       // the sequencer's Ip code; gainhold steps it with N after a change (G8)
  seq u_seq (
    .clk(ref_clk), .rst_n(rst_ref_n), .start(start), .nint(nint), .nfrac(nfrac), .chg(chg),
    .cal_skip(cal_skip), .warm(warm), .coarse_set(coarse_set), .band_set(band_set), .ip_set(ip_set),
    .ts_set(ts_set), .tz_set(tz_set), .fine_set(fine_set), .span(span_r), .relock(relock_r),
    .cnt_win(cnt_win), .ndiv(ndiv), .held(held), .ld_lock(lock),
    .rt_tz_wr(rt_tz_wr), .rt_ts_wr(rt_ts_wr), .rt_tz(rt_tz), .rt_ts(rt_ts),
    .bs_go(bs_go), .bs_clr(bs_clr), .bs_done(bs_done), .bs_fail(bs_fail), .bs_coarse(bs_coarse),
    .bs_band(bs_band), .bs_fmid(bs_fmid),
    .tr_go(tr_go), .tr_clr(tr_clr), .tr_done(tr_done), .tr_fail(tr_fail), .tr_prec(tr_prec),
    .tr_prez(tr_prez), .tr_fup(tr_fup), .tr_fdn(tr_fdn), .tr_en3(tr_en3), .tr_msel(tr_msel),
    .tr_ip(tr_ip), .tr_ts(tr_ts), .tr_tz(tr_tz), .tr_phase(tr_phase),
    .ft_run(ft_run), .ft_load(ft_load), .ft_init(ft_init), .ld_en(ld_en),
    .mash_hold(mash_hold), .mash_nint(mash_nint), .mash_nfrac(mash_nfrac),
    .tnint(tnint), .tnfrac(tnfrac),
    .en(en), .prec(prec), .prez(prez), .fup(fup), .fdn(fdn), .en3(en3), .acq_ok(acq_ok),
    .w(w), .coarse(coarse), .band(band), .ip(ip_seq), .ts(ts), .tz(tz), .cal_fail(cal_fail),
    .n_err(n_err), .state(state));

  gainhold u_gain (.clk(ref_clk), .rst_n(rst_ref_n), .state(state), .tnint(tnint), .tnfrac(tnfrac),
                   .ip_in(ip_seq), .ip(ip));

  // ACQ: the lock detector's, allowed by the sequencer (off while calibrating: pump 1's large leg
  // and pump 2 stay off with the loop open). Both are flip-flops; they never change on one edge
  // in opposite senses (ACQ_OK rises in LOAD, where the lock detector is cleared and holds ACQ high).
  assign acq = ld_acq & acq_ok;

  // Observed by the benches only (hierarchical names), unused here.
  logic unused;
  assign unused = ^{ld_sw, ld_slip, bs_busy, tr_busy, tr_why, ft_gear};
endmodule
