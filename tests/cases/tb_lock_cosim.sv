// tb_lock_cosim: test bench of benches/lock_cosim.sv (lock_tt's d_cosim top) in Icarus, -g2012.
// Test input of tests/model/test_lock_cosim.py, run with +nint=16 +coarse=1 +band=22 +ip=12 +ts=130
// +tz=129 +fine=263 (+plant=N picks a case). Checks: the output vector equals alpcap_cosim's but for
// bit 14; bit 14 stays 0 through the warm start, ACQ off and LOCK (the logic's codes stay its run
// arguments: what lock_tt runs); planted cases (forces on the logic's code nets, applied here, never
// in the product): +plant=1 TS one step up after LOCK, +plant=2 the fine code X, +plant=3 the band
// moved for a single REF cycle: bit 14 rises on the next REF edge and stays high after the force is
// released. Closes with 'N passed, N failed'; exits non-zero on a failure.
`timescale 1ps/1ps
module tb_lock_cosim;
  logic rst_n = 1'b0, ref_clk = 1'b0, div_clk = 1'b0, win_n = 1'b1, win_w = 1'b1, early = 1'b0;
  logic [15:0] dout, ref_out;
  int passed = 0, failed = 0, plant = 0;

  lock_cosim dut (.din({rst_n, ref_clk, div_clk, win_n, win_w, early}), .dout(dout));
  alpcap_cosim twin (.din({rst_n, ref_clk, div_clk, win_n, win_w, early}), .dout(ref_out));

  always #2000 ref_clk = ~ref_clk;
  initial #1000 forever #2000 div_clk = ~div_clk;

  task automatic check(input bit ok, input string what);
    if (ok) passed++;
    else begin failed++; $display("FAIL: %s at %0t", what, $time); end
  endtask

  int k, mism;
  initial begin
    void'($value$plusargs("plant=%d", plant));
    #2000000 rst_n = 1'b1;           // RST_N released at 2 ns, as the decks do
    mism = 0;
    // 80 REF cycles: warm start, 48 narrow hits to ACQ off, 16 more to LOCK
    for (k = 0; k < 80; k++) begin
      @(posedge ref_clk); #100;
      if ({dout[15], dout[13:0]} !== {ref_out[15], ref_out[13:0]}) mism++;
      if (dout[14] !== ref_out[14]) mism++;
    end
    check(mism == 0, "the vector equals alpcap_cosim's while the codes stay (bit 14 included)");
    check(dout[15] === 1'b1, "LOCK high after 80 cycles of narrow hits");
    check(dut.u_logic.warm_done === 1'b1, "warm start done");
    check(dout[14] === 1'b0, "bit 14 low with the codes unmoved");
    case (plant)
      1: force dut.u_logic.ts = 8'd131;
      2: force dut.u_logic.fine = 9'bx;
      3: force dut.u_logic.band = 5'd21;
      default: ;
    endcase
    @(posedge ref_clk); #100;
    case (plant)
      1: release dut.u_logic.ts;
      2: release dut.u_logic.fine;
      3: release dut.u_logic.band;
      default: ;
    endcase
    for (k = 0; k < 20; k++) @(posedge ref_clk);
    #100;
    if (plant == 0) check(dout[14] === 1'b0, "bit 14 low after 100 cycles, nothing planted");
    else check(dout[14] === 1'b1, $sformatf("bit 14 high and held after planted case %0d", plant));
    check(dout[15] === ref_out[15] && dout[13:0] === ref_out[13:0], "the other bits unchanged");
    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1, "tb_lock_cosim failed");
    $finish;
  end
endmodule
