// alpcap_logic: the ALPCAP logic's top (synthesisable SystemVerilog).
// FIRST CUT: ports final as agreed (plus the added ports marked "added"); the sequencer, band search
// and trims are not in yet: this version holds the calibration codes at their presets, runs lockdet
// and the MASH, and keeps the loop in PRE while START is low. The full logic replaces it.
//
// Clocks: REF (ref_clk, rising edge) for all but the MASH and the DIV counter, which run on DIVOUT.
// Reset: rst_n asserts asynchronously, releases through a two-flop synchroniser in each domain.
//
// Ports added to the agreed list (a control input of 0 selects the default written beside it):
//   cal_skip, coarse_set, band_set, ip_set, ts_set, tz_set, fine_set   manual codes (no calibration)
//   span        half-span of a band around f(VMID), in 1/256 (0 -> 26, 10.2 %)
//   ramp_cnt    REF cycles of the sink trim's short forced-UP ramp (0 -> 16); the long ramps are 10x
//   relock_tmo  time without LOCK before a new search, in units of 16 REF cycles (0 -> 256)
//   fine_lim    output: the fine trim sits at an end stop (C4: no CAL_FAIL for that)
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
  output logic        fine_lim      // added
);
  // Reset release synchronised in each domain.
  logic rr1, rst_ref_n, dr1, rst_div_n;
  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) {rst_ref_n, rr1} <= 2'b00; else {rst_ref_n, rr1} <= {rr1, 1'b1};
  always_ff @(posedge div_clk or negedge rst_n)
    if (!rst_n) {rst_div_n, dr1} <= 2'b00; else {rst_div_n, dr1} <= {dr1, 1'b1};

  // First cut: START high runs the loop at once with the manual codes.
  logic run, held, sw;
  always_ff @(posedge ref_clk or negedge rst_ref_n)
    if (!rst_ref_n) run <= 1'b0; else run <= start;

  lockdet u_lockdet (
    .clk(ref_clk), .rst_n(rst_ref_n), .en(run), .win_n(win_n), .win_w(win_w),
    .acq_cnt(acq_cnt), .lock_cnt(lock_cnt), .loss_cnt(loss_cnt), .hold_cnt(hold_cnt),
    .acq(acq), .lock(lock), .sw(sw));

  mash111 u_mash (
    .clk(div_clk), .rst_n(rst_div_n), .hold(!run), .nint(nint), .nfrac(nfrac), .m(m), .held(held));

  assign en       = run;
  assign prec     = !run;
  assign prez     = !run;
  assign fup      = 1'b0;
  assign fdn      = 1'b0;
  assign en3      = run;
  assign w        = (nfrac != '0) ? 2'b01 : 2'b00;
  assign coarse   = coarse_set;
  assign band     = band_set;
  assign ip       = ip_set;
  assign ts       = ts_set;
  assign tz       = tz_set;
  assign fine     = fine_set;
  assign cal_fail = 1'b0;
  assign state    = run ? 4'd8 : 4'd0;
  assign fine_lim = 1'b0;

  // Inputs the first cut does not use yet.
  logic unused;
  assign unused = ^{early, chg, tmo_cnt, cnt_win, gain_target, cal_skip, span, ramp_cnt,
                    relock_tmo, held, sw};
endmodule
