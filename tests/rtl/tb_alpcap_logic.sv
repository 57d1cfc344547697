// tb_alpcap_logic: self-checking Icarus bench of the whole logic (rtl/alpcap_logic.sv) around the
// behavioural plant (tests/rtl/plant.sv). Cases:
//   reset        every output known one REF cycle into reset, and the reset values
//   bringup      N = 16: band search (nearest band of the chosen coarse code, target inside its
//                span), gain trim (Ip code against the plant's gain), sink and source trims (the
//                plant's pump-3 offsets cancelled to a code step), lock, fine trim to the plant's
//                static error
//   drift        R4: the static error drifts by 10 ps in lock; the fine trim follows
//   chg_in       C5: 16 -> 16.5 in the band: LOCK falls at once, ACQ on, the MASH loaded while
//                held, same band, fractional class, relock
//   chg_int      C6: 16.5 -> 16: integer class, modulus constant 16, relock
//   chg_out      16 -> 19.3: outside the band's span: a new search, another band, relock
//   loss         a 3 ns phase step in lock: LOCK and ACQ drop, relock without a new search
//   relock_tmo   a static error outside the windows: no LOCK; the relock time-out starts a new
//                search (PRE), which locks once the error is gone
//   cal_band     N = 10 with the lowest band above the target's span: CAL_FAIL, parked in PRE;
//                a new target (CHG) then locks
//   cal_trim     pump 3's sink 70 % of Ip too strong: the sink trim's end stop: CAL_FAIL
//   cal_gain     the plant's pump current at 0.3: the Ip code's end stop: CAL_FAIL
//   skip         CAL_SKIP: the manual codes on the pins, no search, lock
//   warm         WARM with CAL_SKIP: the loop closed within a few cycles of START, no preset
//   bad_n        NINT = 21 at START with no valid N since reset: CAL_FAIL, N_ERR 2 (tb_nrange has
//                the target check's cases, G6)
//   off          START low: bias off, presets on, LOCK low
// Throughout: no X on an output after reset; no M outside 7..24 reaches the plant's divider; FUP/FDN never high with the loop closed; the MASH's
// N registers change only while the DIV domain holds the MASH.
// Closes with 'N passed, N failed'; exits non-zero on a failure.
`timescale 1ps/1ps
module tb_alpcap_logic;
  logic ref_clk, div_clk, win_n, win_w, early;
  logic rst_n = 1'b1, start = 1'b0, chg = 1'b0, cal_skip = 1'b0;
  logic [4:0]  nint = 5'd16;
  logic [17:0] nfrac = '0;
  logic [7:0]  acq_cnt = 8'd48, lock_cnt = 8'd16;
  logic [3:0]  loss_cnt = 4'd4;
  logic [9:0]  hold_cnt = 10'd256, tmo_cnt = 10'd600;
  logic [11:0] cnt_win = 12'd1024;
  logic [15:0] gain_target;
  logic [1:0]  coarse_set = 2'd1;
  logic [4:0]  band_set = 5'd20, ip_set = 5'd17;
  logic [7:0]  ts_set = 8'h83, tz_set = 8'h77, span = 8'd0, ramp_cnt = 8'd0;
  logic [8:0]  fine_set = 9'd250;
  logic [11:0] relock_tmo = 12'd0;
  logic        warm = 1'b0;
  // retrim probes for the plant: narrow window 25 ps, 0.8 ps a fine step at D = 0.1 Ip, so a
  // probe of K steps reaches the window at D = 0.1 x 0.8 K / 25: K = 22 <-> 0.07, 41 <-> 0.13
  logic        retrim_off = 1'b0;
  logic [7:0]  retrim_klo = 8'd22, retrim_khi = 8'd41;
  logic en, prec, prez, fup, fdn, en3, acq, lock, cal_fail, fine_lim, trim_lim;
  logic [1:0] w, coarse, n_err;
  logic [4:0] band, ip, m;
  logic [7:0] ts, tz;
  logic [8:0] fine;
  logic [3:0] state;

  plant pl (.ref_clk(ref_clk), .div_clk(div_clk), .win_n(win_n), .win_w(win_w), .early(early),
            .en(en), .prec(prec), .prez(prez), .fup(fup), .fdn(fdn), .en3(en3), .acq(acq),
            .w(w), .coarse(coarse), .band(band), .ip(ip), .m(m), .ts(ts), .tz(tz), .fine(fine));

  alpcap_logic dut (
    .ref_clk(ref_clk), .div_clk(div_clk), .rst_n(rst_n), .win_n(win_n), .win_w(win_w),
    .early(early), .start(start), .nint(nint), .nfrac(nfrac), .chg(chg), .acq_cnt(acq_cnt),
    .lock_cnt(lock_cnt), .loss_cnt(loss_cnt), .hold_cnt(hold_cnt), .tmo_cnt(tmo_cnt),
    .cnt_win(cnt_win), .gain_target(gain_target), .cal_skip(cal_skip), .coarse_set(coarse_set),
    .band_set(band_set), .ip_set(ip_set), .ts_set(ts_set), .tz_set(tz_set), .fine_set(fine_set),
    .span(span), .ramp_cnt(ramp_cnt), .relock_tmo(relock_tmo), .warm(warm),
    .retrim_off(retrim_off), .retrim_klo(retrim_klo), .retrim_khi(retrim_khi),
    .en(en), .prec(prec), .prez(prez), .fup(fup), .fdn(fdn), .en3(en3), .acq(acq), .w(w),
    .coarse(coarse), .band(band), .ip(ip), .ts(ts), .tz(tz), .fine(fine), .m(m), .lock(lock),
    .cal_fail(cal_fail), .state(state), .fine_lim(fine_lim), .trim_lim(trim_lim), .n_err(n_err));

  int passed = 0, failed = 0, xs = 0, force_closed = 0, mash_unheld = 0, hold_missing = 0;
  int lock_drops = 0;
  bit watch = 0;
  task automatic check(input bit ok, input string what);
    if (ok) passed++;
    else begin failed++; $display("FAIL: %s (state %0d) at %0t ps", what, state, $time); end
  endtask

  // ---- continuous checks ------------------------------------------------------------------------
  wire [52:0] outs = {en, prec, prez, fup, fdn, en3, acq, w, coarse, band, ip, ts, tz, fine, m,
                      lock, cal_fail, state, fine_lim};
  always @(posedge ref_clk) if (watch) begin
    if ($isunknown(outs)) begin xs++; if (xs < 5) $display("X on outputs %b at %0t", outs, $time); end
    if ((state == 4'd8 || state == 4'd9) && (fup || fdn) && dut.u_seq.state == state) force_closed++;
    // Presets on with nothing to measure: pump 1's legs held against each other (FUP = FDN = 1),
    // in BIAS, PRE, BAND, LOAD, FAIL and in the trims' BASE and preset phases.
    if (en && prec && prez && !(fup && fdn) &&
        (state == 4'd1 || state == 4'd2 || state == 4'd3 || state == 4'd7 || state == 4'd11 ||
         state == 4'd4 || state == 4'd5 || state == 4'd6)) begin
      hold_missing++; if (hold_missing < 3) $display("presets on without the hold at %0t (state %0d)", $time, state);
    end
  end
  always @(negedge lock) if (watch) begin
    lock_drops++;
    $display("LOCK fell at %0t ps (state %0d, retrim phase %0d side %0d, fine %0d)", $time, state,
             dut.u_retrim.ph, dut.u_retrim.side, fine);
  end
  // The MASH's N (REF registers) may change only while the DIV domain holds the modulator.
  always @(dut.mash_nint or dut.mash_nfrac)
    if (watch && rst_n && !dut.u_mash.hold_s2) begin
      mash_unheld++; $display("MASH N changed while not held at %0t", $time);
    end

  // ---- tasks -----------------------------------------------------------------------------------
  task automatic cycles(input int n); repeat (n) @(posedge ref_clk); #1; endtask
  task automatic wait_state(input int s, input int max, output int k);
    k = 0; while (state != 4'(s) && k < max) begin @(posedge ref_clk); #1; k++; end
  endtask
  task automatic wait_lock(input int max, output int k);
    k = 0; while (!lock && k < max) begin @(posedge ref_clk); #1; k++; end
    if (lock) cycles(2);        // STATE follows LOCK one REF cycle later (registered)
  endtask
  task automatic pulse_chg(input int ni, input int nf);
    @(negedge ref_clk); nint = 5'(ni); nfrac = 18'(nf); chg = 1'b1;
    @(negedge ref_clk); chg = 1'b0;
  endtask
  function automatic real fmid(input int k, input int b);
    return pl.F0 * (pl.RB ** real'(b)) * (pl.RK ** real'(k));
  endfunction
  // Gain target for the plant's nominal loop at a frequency: the DIV count difference at M = N of
  // a forced UP at Ip = 20 uA (code 16): f KV Rz Ip / N over CNT_WIN REF cycles.
  function automatic int gtarget(input real fvco, input real n);
    return int'(fvco * pl.KV * pl.RZ * 20e-6 / n * real'(cnt_win) * 4e-9);
  endfunction
  task automatic reset_all;
    start = 1'b0; chg = 1'b0;
    @(negedge ref_clk) rst_n = 1'b0;
    cycles(3);
    @(negedge ref_clk) rst_n = 1'b1;
    cycles(3);
  endtask
  // Band check: the target lies within the chosen band's span and no band of that coarse code
  // is nearer (0.5 % slack for count quantisation).
  task automatic check_band(input string tag, input real ft);
    real fc, best;
    fc = fmid(coarse, band); best = 1e20;
    for (int b = 0; b < 32; b++) if ($abs(fmid(coarse, b) - ft) < best) best = $abs(fmid(coarse, b) - ft);
    $display("%s: coarse %0d band %0d f(VMID) %.4f GHz, target %.4f GHz", tag, coarse, band, fc / 1e9, ft / 1e9);
    check($abs(fc / ft - 1.0) <= 26.0 / 256.0, $sformatf("%s: target within the band's span", tag));
    check($abs(fc - ft) <= best + 0.005 * ft, $sformatf("%s: nearest band of the coarse code", tag));
  endtask

  int k, k2, b0, c0, ip_exp;
  real ft, iup1, is3, idn1, isrc3, ipv, tobs;
  initial begin
    gain_target = 16'(gtarget(4.0e9, 16.0));
    #3000;
    // ---------------------------------------------------------------- reset
    @(negedge ref_clk) rst_n = 1'b0;
    @(posedge ref_clk); #1;
    watch = 1;
    check(!$isunknown(outs), "reset: no X on any output one REF cycle into reset");
    check(!en && prec && prez && !fup && !fdn && !en3 && !acq && !lock && !cal_fail && state == 0,
          "reset: bias off, presets on, nothing forced, ACQ and LOCK low, state OFF");
    check(band == 5'd16 && ip == 5'd16 && ts == 8'h80 && tz == 8'h80 && fine == 9'd256 && m == 5'd16,
          "reset: codes at their presets, M = 16");
    cycles(3);
    @(negedge ref_clk) rst_n = 1'b1;
    cycles(5);

    // ---------------------------------------------------------------- bring-up at N = 16
    pl.GIP = 0.8; pl.MS3 = 0.05; pl.MR3 = -0.03; pl.MU1 = 0.01; pl.MD1 = -0.01;
    start = 1'b1;
    wait_state(3, 2000, k);
    check(state == 3 && en && prec && prez, $sformatf("bringup: BIAS, PRE, then BAND with bias on and presets (%0d cycles)", k));
    wait_state(4, 40000, k);
    check(state == 4, "bringup: band search done, gain trim");
    check_band("bringup", 4.0e9);
    b0 = band; c0 = coarse;
    wait_state(8, 80000, k);
    check(state == 8 && !cal_fail, "bringup: trims done, TRACK");
    // Gain: Ip code within one step of the plant's need at this band's gain, by the trim's rule
    // (keep a bit while (C1 - C0) x 24 <= GAIN_TARGET x N) on the plant's own voltages:
    //   BASE (both presets, the HOLD at code 16): VC0 = 0.35 + RHC Ip16 (MU1 - MD1), pump 1's
    //     legs' mismatch through PREC's holding impedance (the offset the first formula left out);
    //   KICK (PREZ, FUP, pump 3 at the null code TZ0): VC1 = 0.35 + RHZ (Iup1 - Isink3) + RZ Iup1.
    // (C1 - C0) x 24 = f(VMID) KV (VC1 - VC0) CNT_WIN T; the code is the largest that keeps it.
    ip_exp = 0;
    for (int p = 0; p < 32; p++) begin
      real ipp, vc0, vc1;
      ipp = 20e-6 * (1.045 ** (real'(p) - 16.0)) * pl.GIP;
      vc0 = 0.35 + pl.RHC * 20e-6 * pl.GIP * (pl.MU1 - pl.MD1);
      vc1 = 0.35 + pl.RHZ * ipp * ((1.0 + pl.MU1) - (0.9 + pl.MS3 + 0.0047 * (real'(dut.u_trim.tz0) - 128.0)))
                 + pl.RZ * ipp * (1.0 + pl.MU1);
      if (fmid(coarse, band) * pl.KV * (vc1 - vc0) * real'(cnt_win) * 4e-9 <= real'(gain_target) * 16.0) ip_exp = p;
    end
    $display("bringup: ip %0d (expected %0d), tz 0x%0h, ts 0x%0h", ip, ip_exp, tz, ts);
    check(ip >= ip_exp - 1 && ip <= ip_exp + 1, "bringup: Ip code within a step of the gain target");
    ipv = 20e-6 * (1.045 ** (real'(ip) - 16.0)) * pl.GIP;
    iup1 = ipv * (1.0 + pl.MU1); idn1 = ipv * (1.0 + pl.MD1);
    is3 = ipv * (0.9 + pl.MS3 + 0.0047 * (real'(tz) - 128.0));
    isrc3 = ipv * (0.9 + pl.MR3 + 0.0047 * (real'(ts) - 128.0));
    $display("bringup: (Iup1 - Isink3)/Ip = %.4f, (Idn1 - Isrc3)/Ip = %.4f", (iup1 - is3) / ipv, (idn1 - isrc3) / ipv);
    check($abs((iup1 - is3) / ipv - 0.101) <= 0.01, "bringup: sink trim: Iup1 - Isink3 = Iup1 / 10 within 0.01 Ip");
    check($abs((idn1 - isrc3) - (iup1 - is3)) / ipv <= 0.01, "bringup: source trim: Idn1 - Isrc3 = Iup1 - Isink3 within 0.01 Ip");
    check(!prec && !prez && en3 && acq, "bringup: TRACK: presets open, pump 3 on, ACQ on");
    wait_lock(20000, k);
    check(lock && state == 9 && !acq, $sformatf("bringup: LOCK (%0d cycles after TRACK), ACQ off", k));
    // Fine trim: static error 20 ps, 0.8 ps a step.
    cycles(512 * 36);
    tobs = pl.TST0 - pl.FSTEP * (real'(dut.fine_base) - 256.0);
    $display("bringup: fine %0d, static error left %.2f ps", fine, tobs);
    check($abs(tobs) <= 2.0 * pl.FSTEP && lock, "bringup: fine trim cancels the static error to 2 steps, lock held");

    // ---------------------------------------------------------------- R4: drifting offset
    for (int i = 0; i < 10; i++) begin pl.TST0 = pl.TST0 + 1.0; cycles(1024); end
    cycles(512 * 6);
    tobs = pl.TST0 - pl.FSTEP * (real'(dut.fine_base) - 256.0);
    $display("drift: static error 30 ps before trim, fine %0d, left %.2f ps", fine, tobs);
    check($abs(tobs) <= 2.0 * pl.FSTEP && lock, "drift: the fine trim follows a 10 ps drift, lock held");

    // ---------------------------------------------------------------- C5: change in band
    pulse_chg(16, 131072);                     // 16.5: +3.1 %
    cycles(2);
    check(!lock && acq, "chg_in: LOCK off and ACQ on within 2 cycles of CHG (C5)");
    wait_state(8, 200, k);
    check(state == 8 && band == 5'(b0) && coarse == 2'(c0), "chg_in: same band, back in TRACK after the MASH load");
    check(w == 2'b01, "chg_in: fractional window class");
    wait_lock(20000, k);
    check(lock, $sformatf("chg_in: relock at 16.5 (%0d cycles)", k));
    cycles(100);

    // ---------------------------------------------------------------- C6: fractional to integer
    pulse_chg(16, 0);
    wait_state(8, 200, k);
    check(w == 2'b00, "chg_int: integer class");
    begin
      bit same;
      same = 1;
      repeat (200) begin @(posedge div_clk); #1; if (m != 5'd16) same = 0; end
      check(same, "chg_int: modulus 16 on every DIV edge after the change (C6)");
    end
    wait_lock(20000, k);
    check(lock, $sformatf("chg_int: relock at 16 (%0d cycles)", k));

    // ---------------------------------------------------------------- change out of the band
    pulse_chg(19, 78643);                      // 19.3: +20.6 %
    wait_state(3, 1400, k);    // PRE lasts 1024 cycles (rtl/seq.sv)
    check(state == 3, "chg_out: outside the band's span: a new search");
    wait_state(8, 120000, k);
    check_band("chg_out", 19.3 * 250e6);
    check(band != 5'(b0) || coarse != 2'(c0), "chg_out: another band");
    wait_lock(20000, k);
    check(lock, "chg_out: relock at 19.3");
    cycles(200);

    // ---------------------------------------------------------------- loss of lock
    pl.KICK_PS = 3000.0;
    k2 = 0;
    wait_state(8, 600, k);
    check(!lock, $sformatf("loss: a 3 ns phase step drops LOCK (%0d cycles)", k));
    begin
      bit pre_seen; pre_seen = 0;
      k = 0;
      while (!lock && k < 20000) begin @(posedge ref_clk); #1; k++; if (state == 2) pre_seen = 1; end
      check(lock && !pre_seen, $sformatf("loss: relock without a new search (%0d cycles)", k));
    end
    pl.KICK_PS = 0.0;
    wait_state(8, 600, k);
    wait_lock(20000, k);

    // ---------------------------------------------------------------- relock time-out
    relock_tmo = 12'd200;                       // 3200 cycles
    pl.TST0 = 2000.0;                          // outside both windows (fractional class here)
    wait_state(2, 12000, k);
    check(state == 2, $sformatf("relock_tmo: no LOCK: a new search after the time-out (%0d cycles)", k));
    pl.TST0 = 20.0;
    wait_lock(150000, k);
    check(lock && state == 9, "relock_tmo: locks after the new search");
    relock_tmo = 12'd0;

    // ---------------------------------------------------------------- CAL_FAIL: no band reaches
    reset_all;
    pl.F0 = 2.9e9;                             // lowest band 2.9 GHz: 2.5 GHz is 14 % below it
    nint = 5'd10; nfrac = '0; start = 1'b1;
    wait_state(11, 60000, k);
    check(state == 11 && cal_fail, $sformatf("cal_band: N = 10 below every band: CAL_FAIL (%0d cycles)", k));
    cycles(10);
    check(en && prec && prez && fup && fdn && !lock && !acq, "cal_band: parked in PRE, bias on, pump 1 held");
    check(band == 5'd0 && coarse == 2'd0, "cal_band: the search ended at the lowest band");
    pulse_chg(13, 0);
    cycles(4);
    check(!cal_fail, "cal_band: a new target clears CAL_FAIL");
    wait_lock(150000, k);
    check(lock, "cal_band: the new target (3.25 GHz) locks");
    // ---------------------------------------------------------------- C1: warming after the trim
    // Pump 3's legs gain 9 % of Ip against pump 1's: both differences fall to about 0.01 Ip. The
    // retrim (rtl/retrim.sv) must bring both back into 0.05 .. 0.15 Ip in lock, LOCK held.
    // The fine trim first settles (warming is slow against it), then pump 3 warms in 9 steps.
    cycles(30000);
    $display("c1: fine %0d before the warming", dut.fine_base);
    k2 = lock_drops;
    for (int i = 0; i < 9; i++) begin pl.MS3 = pl.MS3 + 0.01; pl.MR3 = pl.MR3 + 0.01; cycles(500); end
    ipv = 20e-6 * (1.045 ** (real'(ip) - 16.0)) * pl.GIP;
    $display("c1: before: D_UP %.4f, D_DN %.4f of Ip (tz 0x%0h, ts 0x%0h)",
             (1.0 + pl.MU1) - (0.9 + pl.MS3 + 0.0047 * (real'(tz) - 128.0)),
             (1.0 + pl.MD1) - (0.9 + pl.MR3 + 0.0047 * (real'(ts) - 128.0)), tz, ts);
    cycles(60000);
    begin
      real dup, ddn;
      dup = (1.0 + pl.MU1) - (0.9 + pl.MS3 + 0.0047 * (real'(tz) - 128.0));
      ddn = (1.0 + pl.MD1) - (0.9 + pl.MR3 + 0.0047 * (real'(ts) - 128.0));
      $display("c1: after 60000 cycles: D_UP %.4f, D_DN %.4f of Ip (tz 0x%0h, ts 0x%0h), lock drops %0d",
               dup, ddn, tz, ts, lock_drops - k2);
      check(dup >= 0.05 && dup <= 0.15 && ddn >= 0.05 && ddn <= 0.15,
            "c1: retrim in lock brings both differences into 0.05 .. 0.15 Ip");
      check(lock && lock_drops == k2 && state == 9, "c1: LOCK held through the retrim");
    end
    // and a difference too strong (the codes carried from hot to cold): both at about 0.19 Ip
    pl.MS3 = pl.MS3 - 0.14; pl.MR3 = pl.MR3 - 0.14;
    k2 = lock_drops;
    cycles(60000);
    begin
      real dup, ddn;
      dup = (1.0 + pl.MU1) - (0.9 + pl.MS3 + 0.0047 * (real'(tz) - 128.0));
      ddn = (1.0 + pl.MD1) - (0.9 + pl.MR3 + 0.0047 * (real'(ts) - 128.0));
      $display("c1: strong: D_UP %.4f, D_DN %.4f of Ip, lock drops %0d", dup, ddn, lock_drops - k2);
      check(dup >= 0.05 && dup <= 0.15 && ddn >= 0.05 && ddn <= 0.15,
            "c1: retrim in lock brings too strong differences back into 0.05 .. 0.15 Ip");
      check(lock && lock_drops == k2, "c1: LOCK held through the retrim (strong)");
    end
    pl.MS3 = 0.05; pl.MR3 = -0.03;

    pl.F0 = 1.9e9;

    // ---------------------------------------------------------------- CAL_FAIL: trim end stop
    reset_all;
    pl.MS3 = 0.7; nint = 5'd16; nfrac = '0; start = 1'b1;
    wait_state(11, 120000, k);
    check(state == 11 && cal_fail && dut.tr_why == 2'd2, "cal_trim: sink trim at its end stop: CAL_FAIL (sink)");
    pl.MS3 = 0.05;

    // ---------------------------------------------------------------- CAL_FAIL: Ip code end stop
    reset_all;
    pl.GIP = 0.3; start = 1'b1;
    wait_state(11, 120000, k);
    check(state == 11 && cal_fail && dut.tr_why == 2'd1, "cal_gain: Ip code at its end stop: CAL_FAIL (gain)");
    pl.GIP = 0.8;

    // ---------------------------------------------------------------- manual codes
    reset_all;
    cal_skip = 1'b1; start = 1'b1;
    wait_state(8, 4000, k);    // PRE and LOAD, 1024 cycles each
    check(state == 8 && coarse == coarse_set && band == band_set && ip == ip_set && ts == ts_set &&
          tz == tz_set && fine == fine_set, "skip: the manual codes on the pins, TRACK without a search");
    // Band 20 of coarse 1 is 3.5 GHz against the 4.0 GHz target: outside the band; use a reachable set.
    start = 1'b0; cycles(4);
    coarse_set = 2'd2; band_set = 5'd15; start = 1'b1;
    wait_lock(20000, k);
    check(lock, $sformatf("skip: locks on manual codes (%0d cycles)", k));

    // ---------------------------------------------------------------- warm start
    reset_all;
    warm = 1'b1; nint = 5'd16; nfrac = 18'd65536; start = 1'b1;
    begin
      int pre_on; pre_on = 0; k = 0;
      @(posedge ref_clk); #1;
      @(posedge ref_clk); #1;     // the outputs leave their reset values one cycle after the state
      while (state != 4'd8 && k < 100) begin @(posedge ref_clk); #1; k++; if (prec || prez || !en) pre_on++; end
      check(state == 8 && pre_on == 0 && acq && en3, $sformatf("warm: TRACK %0d cycles after START, bias on and presets off all along", k + 2));
    end
    check(w == 2'b01 && coarse == coarse_set && band == band_set && fine == fine_set, "warm: manual codes, fractional class");
    wait_lock(20000, k);
    check(lock, $sformatf("warm: locks at 16.25 (%0d cycles)", k));
    warm = 1'b0; cal_skip = 1'b0; nfrac = '0;

    // ---------------------------------------------------------------- out-of-range N
    reset_all;
    nint = 5'd21; start = 1'b1;
    wait_state(11, 2000, k);
    check(state == 11 && cal_fail && n_err == 2'd2 && m == 5'd16, "bad_n: NINT = 21: CAL_FAIL, N_ERR 2 (above 20), M 16");
    nint = 5'd16;

    // ---------------------------------------------------------------- START low
    start = 1'b0;
    cycles(3);
    check(state == 0 && !en && prec && prez && !lock && !cal_fail && !acq, "off: START low: bias off, presets on");

    check(xs == 0, $sformatf("no X on any output after reset (%0d)", xs));
    check(force_closed == 0, $sformatf("FUP/FDN never high with the loop closed (%0d)", force_closed));
    check(mash_unheld == 0, $sformatf("MASH N changed only while held (%0d)", mash_unheld));
    check(pl.m_bad == 0, $sformatf("the plant's divider took no M outside 7..24 (%0d)", pl.m_bad));
    check(hold_missing == 0, $sformatf("presets never on without FUP = FDN = 1 while the bias is on (%0d)", hold_missing));
    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1, "tb_alpcap_logic failed");
    $finish;
  end
endmodule
