// tb_phase_cosim: benches/settle/phase_cosim.sv (the settle bench's divider stand-in with the whole
// logic) on an open loop in Icarus (review G6, the plant's M count). REF at 250 MHz; the phase
// model's clock (each edge, rising or falling, one oscillator period) at N x 250 MHz for the
// run's N (+nint= +nfrac=, the logic's warm start with the manual codes: the MASH runs from TRACK).
// It prints every DIV interval's count range and the stand-in's count of loads outside 7..24
// (phase_cosim's m_bad), then "m_bad = K" and "N passed, N failed". Checks: DIV divides
// (at least 400 intervals), every interval lies in 7..24, and m_bad is 0. tests/model/
// test_phase_cosim.py runs it on the product and on a copy of the logic with a planted MASH bug
// (tests/model/planted/mash_sign_lost.patch), where m_bad must be above 0 and an "Error:" line printed.
`timescale 1ps/1fs
module tb_phase_cosim;
  logic rst_n = 1'b0, ref_clk = 1'b0, osc = 1'b0;
  logic [11:0] dout;
  phase_cosim u (.din({rst_n, ref_clk, osc, 1'b1, 1'b1, 1'b0, 1'b0}), .dout(dout));
  int nint = 16, nfrac = 0;
  real tosc;
  initial begin
    void'($value$plusargs("nint=%d", nint));
    void'($value$plusargs("nfrac=%d", nfrac));
    tosc = 4000.0 / (nint + nfrac / 262144.0);   // ps: one oscillator period
  end
  always #2000 ref_clk = ~ref_clk;
  initial begin #1; forever #(tosc) osc = ~osc; end
  // DIV intervals in oscillator edges
  int edges = 0, n_int = 0, lo = 99, hi = -99, outside = 0;
  logic div_d = 1'b0;
  always @(posedge osc or negedge osc) begin
    edges = edges + 1;
  end
  always @(posedge dout[9]) begin
    if (n_int > 0 || edges > 0) begin
      if (n_int > 0) begin
        lo = (edges < lo) ? edges : lo;
        hi = (edges > hi) ? edges : hi;
        if (edges < 7 || edges > 24) outside = outside + 1;
      end
      n_int = n_int + 1;
    end
    edges = 0;
  end
  int passed = 0, failed = 0;
  task automatic check(input bit ok, input string what);
    if (ok) passed++; else begin failed++; $display("FAIL: %s", what); end
  endtask
  initial begin
    #20000 rst_n = 1'b1;
    #4000000;
    $display("DIV intervals %0d, counts %0d..%0d, %0d outside 7..24", n_int - 1, lo, hi, outside);
    $display("m_bad = %0d", u.m_bad);
    check(n_int > 400, $sformatf("DIV divides (%0d intervals)", n_int - 1));
    check(outside == 0, $sformatf("every DIV interval within 7..24 (%0d outside, %0d..%0d)", outside, lo, hi));
    check(u.m_bad == 0, $sformatf("no M outside 7..24 at a DIV rise (m_bad = %0d)", u.m_bad));
    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end
endmodule
