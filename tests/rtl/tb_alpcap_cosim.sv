// tb_alpcap_cosim: the d_cosim top on its own (Icarus, -g2012).
// Checks: no X or Z on the output vector at any time, reset or not (from time 0, including a
// stretch with RST_N held X); the output senses (ACQB and M4B inverted); ACQ off on the 48th
// hit and LOCK on the 64th; M = NINT at NFRAC = 0 and a mean of NINT + 1/2 at NFRAC = 2^17 after
// a second reset (the +nint2/+nfrac2 path). Run with +nint=16 +nfrac=0 +nint2=16 +nfrac2=131072.
// Closes with 'N passed, N failed'; exits non-zero on a failure.
`timescale 1ps/1ps
module tb_alpcap_cosim;
  logic rst_n = 1'bx, ref_clk = 1'b0, div_clk = 1'b0, win_n = 1'b0, win_w = 1'b1, early = 1'b0;
  logic [6:0] dout;
  int passed = 0, failed = 0, xseen = 0;

  alpcap_cosim dut (.din({rst_n, ref_clk, div_clk, win_n, win_w, early}), .dout(dout));

  wire acq = ~dout[6];
  wire lock = dout[5];
  wire [4:0] m = {~dout[4], dout[3:0]};

  always #2000 ref_clk = ~ref_clk;
  initial #1000 forever #2000 div_clk = ~div_clk;
  always @(dout) if ($isunknown(dout)) begin xseen++; $display("X on dout = %b at %0t", dout, $time); end

  task automatic check(input bit ok, input string what);
    if (ok) passed++;
    else begin failed++; $display("FAIL: %s at %0t", what, $time); end
  endtask

  int k, sum;
  realtime t_acq, t_lock;
  initial begin
    #0;
    check(!$isunknown(dout), "no X at time 0");
    #500;
    check(acq === 1'b1 && lock === 1'b0 && m == 5'd16, "ACQ 1, LOCK 0, M 16 before any reset");
    #20000 rst_n = 1'b0;
    #5000 rst_n = 1'b1;
    // WIN_N high from here on (changes on REF's falling edge).
    @(negedge ref_clk) win_n = 1'b1;
    k = 0;
    while (acq) begin @(posedge ref_clk); #1 k++; end
    check(k == 48, $sformatf("ACQ off on the 48th hit (got %0d)", k));
    while (!lock) begin @(posedge ref_clk); #1 k++; end
    check(k == 64, $sformatf("LOCK on the 64th hit (got %0d)", k));
    check(m == 5'd16, "M = 16 at NFRAC = 0");
    // Second reset: N = 16 + 2^17 / 2^18.
    @(negedge ref_clk) begin rst_n = 1'b0; win_n = 1'b0; end
    #5000 rst_n = 1'b1;
    repeat (10) @(posedge div_clk);
    sum = 0;
    repeat (64) begin @(negedge div_clk); sum += m; end
    check(sum == 64 * 16 + 32, $sformatf("mean M = 16.5 at NFRAC = 2^17 (got %0.3f)", sum / 64.0));
    check(xseen == 0, $sformatf("no X on the outputs at any time (%0d X events)", xseen));
    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1, "tb_alpcap_cosim failed");
    $finish;
  end
endmodule
