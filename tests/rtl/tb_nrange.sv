// tb_nrange: self-checking Icarus bench of the target check (design review G6) on the whole logic
// (rtl/alpcap_logic.sv) around the behavioural plant (tests/rtl/plant.sv).
// Only a valid N (NINT 10..20, NFRAC = 0 at 20, so that the MASH's -3..+4 stays inside the divider's
// 7..24) may reach the MASH; an invalid target leaves the last valid N in force and N_ERR says why
// (1 NINT < 10, 2 NINT > 20, 3 NINT = 20 with NFRAC).
// Cases, each with NINT 0, 5, 9, 21, 31 and 20 + NFRAC 0.5:
//   start      from reset (no valid N yet), START with the bad N: parked in FAIL with CAL_FAIL,
//              N_ERR the reason, M at its reset 16; also with WARM and CAL_SKIP
//   in_lock    locked at N = 16.5 (manual codes, warm start): CHG with the bad N: N_ERR the reason,
//              LOCK and the LOCKED state held, the MASH never held, and M at every DIV edge equal
//              to a reference MASH 1-1-1 (written here from its equations) that goes on from the
//              modulator's state at the change with the last valid N
//   valid      then CHG to 16.25: N_ERR cleared, the new N taken, relock
//   restart    START low, then high with NINT 21 after a valid N: the loop comes up at the last
//              valid N (16.25), N_ERR 2
// Throughout: M within 7..24 at every DIV edge (this bench's monitor and the plant's M_BAD).
// Closes with 'N passed, N failed'; exits non-zero on a failure.
`timescale 1ps/1ps
module tb_nrange;
  logic ref_clk, div_clk, win_n, win_w, early;
  logic rst_n = 1'b1, start = 1'b0, chg = 1'b0, cal_skip = 1'b0, warm = 1'b0;
  logic [4:0]  nint = 5'd16;
  logic [17:0] nfrac = '0;
  logic [15:0] gain_target = 16'd0;
  logic en, prec, prez, fup, fdn, en3, acq, lock, cal_fail, fine_lim, trim_lim;
  logic [1:0] w, coarse, n_err;
  logic [4:0] band, ip, m;
  logic [7:0] ts, tz;
  logic [8:0] fine;
  logic [3:0] state;

  plant pl (.ref_clk(ref_clk), .div_clk(div_clk), .win_n(win_n), .win_w(win_w), .early(early),
            .en(en), .prec(prec), .prez(prez), .fup(fup), .fdn(fdn), .en3(en3), .acq(acq),
            .w(w), .coarse(coarse), .band(band), .ip(ip), .m(m), .ts(ts), .tz(tz), .fine(fine));

  // manual codes for the plant's 4 GHz: coarse 2, band 15 (1.9 GHz x 1.02^15 x 1.25^2 = 4.00 GHz)
  alpcap_logic dut (
    .ref_clk(ref_clk), .div_clk(div_clk), .rst_n(rst_n), .win_n(win_n), .win_w(win_w),
    .early(early), .start(start), .nint(nint), .nfrac(nfrac), .chg(chg), .acq_cnt(8'd48),
    .lock_cnt(8'd16), .loss_cnt(4'd4), .hold_cnt(10'd256), .tmo_cnt(10'd600),
    .cnt_win(12'd1024), .gain_target(gain_target), .cal_skip(cal_skip), .coarse_set(2'd2),
    .band_set(5'd15), .ip_set(5'd17), .ts_set(8'h83), .tz_set(8'h77), .fine_set(9'd256),
    .span(8'd0), .ramp_cnt(8'd0), .relock_tmo(12'd0), .warm(warm),
    .retrim_off(1'b1), .retrim_klo(8'd22), .retrim_khi(8'd41),
    .en(en), .prec(prec), .prez(prez), .fup(fup), .fdn(fdn), .en3(en3), .acq(acq), .w(w),
    .coarse(coarse), .band(band), .ip(ip), .ts(ts), .tz(tz), .fine(fine), .m(m), .lock(lock),
    .cal_fail(cal_fail), .state(state), .fine_lim(fine_lim), .trim_lim(trim_lim), .n_err(n_err));

  int passed = 0, failed = 0;
  task automatic check(input bit ok, input string what);
    if (ok) passed++;
    else begin failed++; $display("FAIL: %s (state %0d, N_ERR %0d) at %0t ps", what, state, n_err, $time); end
  endtask

  // ---- M at every DIV edge ----------------------------------------------------------------------
  int m_out = 0, m_edges = 0;
  always @(posedge div_clk) begin
    #1;
    m_edges++;
    if (rst_n && (m < 5'd7 || m > 5'd24)) begin
      m_out++;
      if (m_out < 5) $display("M = %0d outside 7..24 at %0t ps", m, $time);
    end
  end

  // ---- a reference MASH 1-1-1 (rtl/mash111.sv's equations, not its code) --------------------------
  //   y[k] = c1[k] + (c2[k] - c2[k-1]) + (c3[k] - 2 c3[k-1] + c3[k-2]), m = NINT + y
  logic [17:0] r_a1, r_a2, r_a3, r_nf;
  logic [4:0]  r_ni;
  logic        r_c2d, r_c3d1, r_c3d2;
  task automatic ref_copy();        // the modulator's state just after a DIV edge
    r_a1 = dut.u_mash.acc1; r_a2 = dut.u_mash.acc2; r_a3 = dut.u_mash.acc3;
    r_c2d = dut.u_mash.c2_d1; r_c3d1 = dut.u_mash.c3_d1; r_c3d2 = dut.u_mash.c3_d2;
    r_nf = dut.u_mash.nfrac_q; r_ni = dut.u_mash.nint_q;
  endtask
  function automatic int ref_step();   // the next modulus; advances the reference state
    logic [18:0] s1, s2, s3;
    int y;
    s1 = {1'b0, r_a1} + {1'b0, r_nf};
    s2 = {1'b0, r_a2} + {1'b0, s1[17:0]};
    s3 = {1'b0, r_a3} + {1'b0, s2[17:0]};
    if (r_nf == '0) return int'(r_ni);
    y = int'(s1[18]) + int'(s2[18]) - int'(r_c2d) + int'(s3[18]) - 2 * int'(r_c3d1) + int'(r_c3d2);
    r_a1 = s1[17:0]; r_a2 = s2[17:0]; r_a3 = s3[17:0];
    r_c3d2 = r_c3d1; r_c3d1 = s3[18]; r_c2d = s2[18];
    return int'(r_ni) + y;
  endfunction

  // ---- tasks ------------------------------------------------------------------------------------
  task automatic cycles(input int n); repeat (n) @(posedge ref_clk); #1; endtask
  task automatic wait_lock(input int max, output int k);
    k = 0; while (!lock && k < max) begin @(posedge ref_clk); #1; k++; end
    if (lock) cycles(2);
  endtask
  task automatic reset_all;
    start = 1'b0; chg = 1'b0;
    @(negedge ref_clk) rst_n = 1'b0;
    cycles(3);
    @(negedge ref_clk) rst_n = 1'b1;
    cycles(3);
  endtask
  task automatic pulse_chg(input int ni, input int nf);
    @(negedge ref_clk); nint = 5'(ni); nfrac = 18'(nf); chg = 1'b1;
    @(negedge ref_clk); chg = 1'b0;
  endtask

  int bad_ni[6] = '{0, 5, 9, 21, 31, 20};
  int bad_nf[6] = '{0, 0, 0, 0, 0, 131072};
  int bad_why[6] = '{1, 1, 1, 2, 2, 3};
  int k, mism, held_seen, st_other, drops, edges, m16;
  string wtag;
  initial begin
    #3000;
    // ---------------------------------------------------------------- START with a bad N
    for (int i = 0; i < 6; i++) begin
      reset_all;
      warm = (i == 4); cal_skip = (i == 4);     // NINT 31 also through the warm start's path
      nint = 5'(bad_ni[i]); nfrac = 18'(bad_nf[i]);
      start = 1'b1;
      m16 = 0; edges = 0;
      wtag = (i == 4) ? " (warm start)" : "";
      repeat (300) begin
        @(posedge ref_clk); #1;
        if (state != 4'd0 && state != 4'd11) m16++;   // any state but OFF and FAIL
      end
      check(state == 4'd11 && cal_fail && n_err == 2'(bad_why[i]) && !lock && en && prec && prez &&
            dut.mash_hold && m == 5'd16 && m16 == 0,
            $sformatf("start: NINT %0d NFRAC %0d%s: parked in FAIL, CAL_FAIL, N_ERR %0d, M 16 (state %0d, N_ERR %0d, M %0d, other states %0d cycles)",
                      bad_ni[i], bad_nf[i], wtag, bad_why[i], state, n_err, m, m16));
      start = 1'b0; warm = 1'b0; cal_skip = 1'b0;
      cycles(3);
    end

    // ---------------------------------------------------------------- lock at 16.5, then bad CHGs
    reset_all;
    warm = 1'b1; cal_skip = 1'b1; nint = 5'd16; nfrac = 18'd131072; start = 1'b1;
    wait_lock(20000, k);
    check(lock && state == 4'd9 && n_err == 2'd0 && w == 2'b01, $sformatf("in_lock: locked at 16.5 on manual codes (%0d cycles)", k));
    cycles(300);
    for (int i = 0; i < 6; i++) begin
      // the reference takes the modulator's state just after a DIV edge, then both run on
      @(posedge div_clk); #1;
      ref_copy();
      check(r_ni == 5'd16 && r_nf == 18'd131072, $sformatf("in_lock: the MASH holds 16.5 before CHG to %0d", bad_ni[i]));
      mism = 0; held_seen = 0; st_other = 0; drops = 0; edges = 0;
      fork
        begin
          @(negedge ref_clk); nint = 5'(bad_ni[i]); nfrac = 18'(bad_nf[i]); chg = 1'b1;
          @(negedge ref_clk); chg = 1'b0;
        end
        begin
          repeat (400) begin
            int want;
            @(posedge div_clk);
            want = ref_step();
            #1;
            edges++;
            if (int'(m) != want) begin mism++; if (mism < 4) $display("M %0d, reference %0d at %0t ps", m, want, $time); end
            if (dut.u_mash.hold_s2) held_seen++;
            if (state != 4'd9) st_other++;
            if (!lock) drops++;
          end
        end
      join
      check(n_err == 2'(bad_why[i]), $sformatf("in_lock: CHG to NINT %0d NFRAC %0d: N_ERR %0d (expected %0d)",
                                               bad_ni[i], bad_nf[i], n_err, bad_why[i]));
      check(mism == 0 && held_seen == 0 && dut.u_mash.nint_q == 5'd16 && dut.u_mash.nfrac_q == 18'd131072,
            $sformatf("in_lock: CHG to NINT %0d: the last valid N's sequence held over %0d DIV edges (%0d differ from the reference, held %0d)",
                      bad_ni[i], edges, mism, held_seen));
      check(st_other == 0 && drops == 0, $sformatf("in_lock: CHG to NINT %0d: LOCKED and LOCK held (%0d cycles not LOCKED, %0d without LOCK)",
                                                   bad_ni[i], st_other, drops));
    end

    // ---------------------------------------------------------------- a valid CHG clears N_ERR
    pulse_chg(16, 65536);                          // 16.25
    cycles(2);
    check(n_err == 2'd0 && !lock, "valid: CHG to 16.25: N_ERR cleared, LOCK cleared (C5)");
    wait_lock(20000, k);
    check(lock && dut.u_mash.nint_q == 5'd16 && dut.u_mash.nfrac_q == 18'd65536,
          $sformatf("valid: 16.25 in the MASH, relock (%0d cycles)", k));

    // ---------------------------------------------------------------- START again with a bad N
    start = 1'b0;
    cycles(4);
    nint = 5'd21; nfrac = '0; start = 1'b1;
    cycles(4);
    check(n_err == 2'd2 && state != 4'd11 && !cal_fail, "restart: START with NINT 21 after a valid N: N_ERR 2, no FAIL");
    wait_lock(20000, k);
    check(lock && dut.u_mash.nint_q == 5'd16 && dut.u_mash.nfrac_q == 18'd65536,
          $sformatf("restart: locked at the last valid N 16.25 (%0d cycles)", k));
    start = 1'b0;
    cycles(4);

    check(m_out == 0 && m_edges > 1000, $sformatf("M within 7..24 at every DIV edge (%0d of %0d outside)", m_out, m_edges));
    check(pl.m_bad == 0, $sformatf("the plant's divider took no M outside 7..24 (%0d)", pl.m_bad));
    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1, "tb_nrange failed");
    $finish;
  end
endmodule
