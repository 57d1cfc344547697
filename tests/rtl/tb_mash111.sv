// tb_mash111: self-checking bench for rtl/mash111.sv (Icarus, -g2012).
// Checks: no X after reset; modulus = NINT while held; the mean modulus over 2^16 cycles equals N
// (error <= 4 / 2^16) at several NFRAC and NINT; every output within NINT-3 .. NINT+4 and 7..24;
// a constant modulus at NFRAC = 0; a new N clears the accumulators and delays (the fractional to
// integer change gives NINT from the first cycle; reloading the same N repeats the sequence).
// The modulus and the first accumulator change only at DIV's rising edge, never between edges
// (a modulator clocked on the falling edge passed every other check: design review, "Smaller";
// tests/rtl/planted/mash_negedge.patch is such a copy, and tests/rtl/planted.sh shows this check
// failing on it).
// Closes with 'N passed, N failed'; exits non-zero on a failure.
`timescale 1ps/1ps
module tb_mash111;
  localparam int W = 18;
  localparam int K = 1 << 16;      // cycles a mean is taken over
  logic clk = 1'b0, rst_n = 1'b1, hold = 1'b1;
  logic [4:0] nint = 5'd16;
  logic [W-1:0] nfrac = '0;
  logic [4:0] m;
  logic held;
  int passed = 0, failed = 0;

  mash111 dut (.clk(clk), .rst_n(rst_n), .hold(hold), .nint(nint), .nfrac(nfrac), .m(m), .held(held));

  always #2000 clk = ~clk;    // 250 MHz DIV

  // Rising-edge rule: every change of M or ACC1 out of reset lands on a rising edge of DIV.
  realtime t_rise = -1.0;
  int off_edge = 0, changes = 0;
  always @(posedge clk) t_rise = $realtime;
  always @(m or dut.acc1) if (rst_n) begin
    changes++;
    if ($realtime != t_rise) begin
      off_edge++;
      if (off_edge <= 3) $display("modulus or accumulator changed at %0t, not on a rising edge of DIV", $time);
    end
  end

  task automatic check(input bit ok, input string what);
    if (ok) passed++;
    else begin failed++; $display("FAIL: %s", what); end
  endtask

  // The sequencer's protocol: raise HOLD, change N, keep it 3 cycles, release, wait for release.
  task automatic load(input int ni, input int nf);
    @(negedge clk) hold = 1'b1;
    repeat (3) @(negedge clk);
    nint = 5'(ni); nfrac = W'(nf);
    repeat (3) @(negedge clk);
    check(m == 5'(ni), $sformatf("modulus %0d while held with NINT %0d", m, ni));
    hold = 1'b0;
    while (held) @(negedge clk);
  endtask

  // Runs n cycles from a load; returns the sum of (m - NINT) and checks the range every cycle.
  task automatic run(input int ni, input int n, output longint sum, output int lo, output int hi);
    int y;
    sum = 0; lo = 99; hi = -99;
    repeat (n) begin
      @(posedge clk); #1;
      y = int'(m) - ni;
      sum += y;
      if (y < lo) lo = y;
      if (y > hi) hi = y;
    end
  endtask

  longint sum;
  int lo, hi;
  int cases_ni[8] = '{16, 16, 16, 16, 10, 19, 12, 17};
  int cases_nf[8] = '{1, 131072, 65536, 87381, 262143, 12345, 200000, 3};
  int seq1[64];
  bit same;

  initial begin
    #1 rst_n = 1'b0;          // a real falling edge: an initialiser alone would not reset
    #1;
    check(!$isunknown(m) && !$isunknown(held), "no X on m or held in reset");
    check(m == 5'd16 && held, "reset state m = 16, held");
    #5000 rst_n = 1'b1;

    // Integer N: constant modulus from the first cycle.
    load(16, 0);
    run(16, 5000, sum, lo, hi);
    check(lo == 0 && hi == 0, $sformatf("NFRAC = 0, NINT = 16: modulus constant (y in %0d..%0d)", lo, hi));
    load(20, 0);
    run(20, 2000, sum, lo, hi);
    check(lo == 0 && hi == 0, $sformatf("NFRAC = 0, NINT = 20: modulus constant (y in %0d..%0d)", lo, hi));

    // Mean and range at several N.
    foreach (cases_ni[i]) begin
      real err;
      load(cases_ni[i], cases_nf[i]);
      run(cases_ni[i], K, sum, lo, hi);
      err = real'(sum) / real'(K) - real'(cases_nf[i]) / real'(1 << W);   // mean(y) - NFRAC/2^18
      $display("NINT=%0d NFRAC=%0d: mean modulus %0.9f (N = %0.9f), y in %0d..%0d",
               cases_ni[i], cases_nf[i], cases_ni[i] + real'(sum) / K,
               cases_ni[i] + real'(cases_nf[i]) / real'(1 << W), lo, hi);
      check(err * K <= 4.0 && err * K >= -4.0,
            $sformatf("mean of the modulus equals N at NINT=%0d NFRAC=%0d (error %g)", cases_ni[i], cases_nf[i], err));
      check(lo >= -3 && hi <= 4, $sformatf("y within -3..+4 at NFRAC=%0d (%0d..%0d)", cases_nf[i], lo, hi));
      check(cases_ni[i] + lo >= 7 && cases_ni[i] + hi <= 24, "modulus within 7..24");
    end

    // Fractional to integer: accumulators and delays cleared, modulus NINT from the first cycle.
    load(16, 87381);
    run(16, 1000, sum, lo, hi);
    check(dut.acc1 != 0 || dut.acc2 != 0 || dut.acc3 != 0, "accumulators busy before the change");
    load(16, 0);
    check(dut.acc1 == 0 && dut.acc2 == 0 && dut.acc3 == 0 && !dut.c2_d1 && !dut.c3_d1 && !dut.c3_d2,
          "new N clears accumulators and delay registers");
    run(16, 3000, sum, lo, hi);
    check(lo == 0 && hi == 0, $sformatf("fractional to integer: modulus constant 16 (y in %0d..%0d)", lo, hi));

    // Reloading the same fractional N repeats the sequence exactly (state cleared on load).
    load(17, 100001);
    for (int i = 0; i < 64; i++) begin @(posedge clk); #1; seq1[i] = m; end
    run(17, 777, sum, lo, hi);
    load(17, 100001);
    same = 1;
    for (int i = 0; i < 64; i++) begin @(posedge clk); #1; if (m != seq1[i]) same = 0; end
    check(same, "a reload of the same N repeats the sequence from a cleared state");

    // Fractional N only changes the modulus once released; N changes while held are not seen early.
    @(negedge clk) hold = 1'b1;
    repeat (4) @(negedge clk);
    check(m == 5'd17, "modulus = NINT while held");
    nint = 5'd11; nfrac = W'(5);
    repeat (4) @(negedge clk);
    check(m == 5'd11, "new NINT taken while held");
    hold = 1'b0;

    check(changes > 1000 && off_edge == 0,
          $sformatf("M and ACC1 change only on DIV's rising edge (%0d of %0d changes elsewhere)", off_edge, changes));
    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1, "tb_mash111 failed");
    $finish;
  end
endmodule
