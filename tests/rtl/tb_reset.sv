// tb_reset: reset test of the whole logic (rtl/alpcap_logic.sv) in Icarus; bench `reset` of
// signoff/alpcap.toml (tests/rtl/reset.sh). It counts the output bits that are ever unknown (X or
// Z) where they are sampled, and prints unknown_outputs = N (the row reset_unknown: max 0).
// Phases (outputs sampled as written):
//   A  time 0: every input X, no clock; RST_N falls at 1 ns: outputs at 2 ns (asynchronous reset)
//   B  REF and DIV running, every other input still X, RST_N low: every REF edge, 40 cycles
//   C  inputs defined (START low), RST_N released: every REF edge, 200 cycles
//   D  START high with the behavioural plant: bias, PRE, band search, trims: every REF edge, 6000 cycles
//   E  RST_N low in the middle of the calibration (DIV domain busy): at once, then every edge
//   F  released with CAL_SKIP: to TRACK and LOCK: every REF edge, 4000 cycles
//   G  RST_N low with DIV stopped (no DIV edge in reset): every REF edge, 40 cycles
// Besides the figure it checks the reset values (bias off, presets on, codes at presets, M = 16,
// state OFF) and closes with 'N passed, N failed'. Exits non-zero only when it can't finish.
`timescale 1ps/1ps
module tb_reset;
  logic pl_ref, pl_div, pl_wn, pl_ww, pl_early;
  logic xin = 1'b1;          // every input but the clocks X
  logic clk_on = 1'b0;       // clocks reach the logic
  logic rst_n = 1'bx;
  logic start = 1'b0, chg = 1'b0, cal_skip = 1'b0;
  logic [4:0] nint = 5'd16;

  wire ref_clk = clk_on ? pl_ref : 1'b0;
  wire div_clk = clk_on ? pl_div : 1'b0;
  wire win_n = xin ? 1'bx : pl_wn;
  wire win_w = xin ? 1'bx : pl_ww;
  wire early = xin ? 1'bx : pl_early;

  logic en, prec, prez, fup, fdn, en3, acq, lock, cal_fail, fine_lim, trim_lim;
  logic [1:0] w, coarse, n_err;
  logic [4:0] band, ip, m;
  logic [7:0] ts, tz;
  logic [8:0] fine;
  logic [3:0] state;

  plant pl (.ref_clk(pl_ref), .div_clk(pl_div), .win_n(pl_wn), .win_w(pl_ww), .early(pl_early),
            .en(en), .prec(prec), .prez(prez), .fup(fup), .fdn(fdn), .en3(en3), .acq(acq),
            .w(w), .coarse(coarse), .band(band), .ip(ip), .m(m), .ts(ts), .tz(tz), .fine(fine));

  alpcap_logic dut (
    .ref_clk(ref_clk), .div_clk(div_clk), .rst_n(rst_n), .win_n(win_n), .win_w(win_w),
    .early(early), .start(xin ? 1'bx : start), .nint(xin ? 5'bx : nint),
    .nfrac(xin ? 18'bx : 18'd0), .chg(xin ? 1'bx : chg),
    .acq_cnt(xin ? 8'bx : 8'd48), .lock_cnt(xin ? 8'bx : 8'd16), .loss_cnt(xin ? 4'bx : 4'd4),
    .hold_cnt(xin ? 10'bx : 10'd256), .tmo_cnt(xin ? 10'bx : 10'd600),
    .cnt_win(xin ? 12'bx : 12'd256), .gain_target(xin ? 16'bx : 16'd18),
    .cal_skip(xin ? 1'bx : cal_skip), .coarse_set(xin ? 2'bx : 2'd2), .band_set(xin ? 5'bx : 5'd15),
    .ip_set(xin ? 5'bx : 5'd16), .ts_set(xin ? 8'bx : 8'h80), .tz_set(xin ? 8'bx : 8'h80),
    .fine_set(xin ? 9'bx : 9'd256), .span(xin ? 8'bx : 8'd0), .ramp_cnt(xin ? 8'bx : 8'd0),
    .relock_tmo(xin ? 12'bx : 12'd0), .warm(xin ? 1'bx : 1'b0),
    .retrim_off(xin ? 1'bx : 1'b0), .retrim_klo(xin ? 8'bx : 8'd0), .retrim_khi(xin ? 8'bx : 8'd0),
    .en(en), .prec(prec), .prez(prez), .fup(fup), .fdn(fdn), .en3(en3), .acq(acq), .w(w),
    .coarse(coarse), .band(band), .ip(ip), .ts(ts), .tz(tz), .fine(fine), .m(m), .lock(lock),
    .cal_fail(cal_fail), .state(state), .fine_lim(fine_lim), .trim_lim(trim_lim), .n_err(n_err));

  wire [55:0] outs = {en, prec, prez, fup, fdn, en3, acq, w, coarse, band, ip, ts, tz, fine, m,
                      lock, cal_fail, state, fine_lim, trim_lim, n_err};
  logic [55:0] ever_unknown = '0;     // bits seen X or Z at a sample
  int samples = 0, passed = 0, failed = 0;

  task automatic sample(input string phase);
    samples++;
    for (int i = 0; i < 56; i++)
      if (outs[i] !== 1'b0 && outs[i] !== 1'b1) begin
        if (!ever_unknown[i]) $display("unknown output bit %0d in phase %s at %0t ps: %b", i, phase, $time, outs);
        ever_unknown[i] = 1'b1;
      end
  endtask
  task automatic edges(input int n, input string phase);
    repeat (n) begin @(posedge pl_ref); #1 sample(phase); end
  endtask
  task automatic check(input bit ok, input string what);
    if (ok) passed++;
    else begin failed++; $display("FAIL: %s at %0t ps", what, $time); end
  endtask
  task automatic check_reset_values(input string phase);
    check(!en && prec && prez && !fup && !fdn && !en3 && !acq && !lock && !cal_fail &&
          coarse == 2'd0 && band == 5'd16 && ip == 5'd16 && ts == 8'h80 && tz == 8'h80 &&
          fine == 9'd256 && m == 5'd16 && state == 4'd0 && w == 2'b00 && !fine_lim && !trim_lim &&
          n_err == 2'd0,
          $sformatf("%s: reset values", phase));
  endtask

  int n_unknown;
  initial begin
    // A
    #1000 rst_n = 1'b0;
    #1000 sample("A");
    check_reset_values("A");
    // B
    clk_on = 1'b1;
    edges(40, "B");
    check_reset_values("B");
    // C
    xin = 1'b0; start = 1'b0;
    @(negedge pl_ref) rst_n = 1'b1;
    edges(200, "C");
    check(state == 4'd0 && !en, "C: START low: OFF");
    // D
    start = 1'b1;
    edges(6000, "D");
    check(state >= 4'd3 && state <= 4'd6, $sformatf("D: calibrating (state %0d)", state));
    // E
    @(negedge pl_ref) rst_n = 1'b0;
    #1 sample("E");
    check_reset_values("E");
    edges(20, "E");
    // F
    cal_skip = 1'b1;
    @(negedge pl_ref) rst_n = 1'b1;
    edges(4000, "F");
    check(lock && state == 4'd9, "F: locked on the manual codes");
    // G
    pl.DIV_DEAD = 1;
    @(negedge pl_ref) rst_n = 1'b0;
    edges(40, "G");
    check_reset_values("G");

    n_unknown = $countones(ever_unknown);
    $display("sample_points = %0d", samples);
    $display("unknown_outputs = %0d", n_unknown);
    check(n_unknown == 0, "no output bit unknown at any sample");
    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end
endmodule
