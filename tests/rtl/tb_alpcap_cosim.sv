// tb_alpcap_cosim: the d_cosim top on its own (Icarus, -g2012), as the decks run it (warm start).
// Run with +nint=16 +nfrac=0 +nint2=16 +nfrac2=131072 +coarse=2 +band=15 +ip=17 +ts=130 +tz=120 +fine=260.
// Checks: no X or Z on the output vector at any time, from time 0 (RST_N held X for a while);
// all zeros decode as the safe running state; the manual codes and M = NINT from the first output;
// bias on, presets off and ACQ on all through the warm start; ACQ off on the 48th hit after the
// logic reaches TRACK and LOCK on the 16th after that; M = NINT at NFRAC = 0 and a mean of
// NINT + 1/2 at NFRAC = 2^17 after a second reset (the +nint2/+nfrac2 path).
// Closes with 'N passed, N failed'; exits non-zero on a failure.
`timescale 1ps/1ps
module tb_alpcap_cosim;
  logic rst_n = 1'bx, ref_clk = 1'b0, div_clk = 1'b0, win_n = 1'b0, win_w = 1'b1, early = 1'b0;
  logic [52:0] dout;
  int passed = 0, failed = 0, xseen = 0;

  alpcap_cosim dut (.din({rst_n, ref_clk, div_clk, win_n, win_w, early}), .dout(dout));

  // Decoded (the deck's inverters). ZERO_VEC decodes an all-zeros vector instead (what d_cosim
  // shows through the operating point, before the Verilog's first output).
  logic zero_vec = 1'b0;
  wire [52:0] v = zero_vec ? 53'b0 : dout;
  wire lock = v[52], cal_fail = v[51], en = ~v[50], prec = v[49], prez = v[48];
  wire fup = v[47], fdn = v[46], en3 = ~v[45], acq = ~v[44];
  wire [1:0] w = v[43:42], coarse = v[41:40];
  wire [4:0] band = v[39:35] ^ 5'b10000, ip = v[34:30] ^ 5'b10000;
  wire [7:0] ts = v[29:22] ^ 8'h80, tz = v[21:14] ^ 8'h80;
  wire [8:0] fine = v[13:5] ^ 9'h100;
  wire [4:0] m = v[4:0] ^ 5'b10000;

  always #2000 ref_clk = ~ref_clk;
  initial #1000 forever #2000 div_clk = ~div_clk;
  always @(dout) if ($isunknown(dout)) begin xseen++; $display("X on dout = %b at %0t", dout, $time); end

  task automatic check(input bit ok, input string what);
    if (ok) passed++;
    else begin failed++; $display("FAIL: %s at %0t", what, $time); end
  endtask

  int k, k0, sum, bad;
  initial begin
    #0;
    check(!$isunknown(dout), "no X at time 0");
    zero_vec = 1'b1;
    #1;
    check(en && !prec && !prez && en3 && acq && !lock && !cal_fail && w == 2'b00 && coarse == 2'd0 &&
          band == 5'd16 && ip == 5'd16 && ts == 8'h80 && tz == 8'h80 && fine == 9'd256 && m == 5'd16,
          "all zeros decode as the safe running state");
    zero_vec = 1'b0;
    #499;
    check(en && !prec && !prez && acq && !lock && coarse == 2'd2 && band == 5'd15 && ip == 5'd17 &&
          ts == 8'd130 && tz == 8'd120 && fine == 9'd260 && m == 5'd16,
          "warm start: manual codes, M = NINT, bias on, presets off, ACQ on before any reset");
    #20000 rst_n = 1'b0;
    #5000 rst_n = 1'b1;
    // WIN_N high from here on (changes on REF's falling edge).
    @(negedge ref_clk) win_n = 1'b1;
    bad = 0; k = 0;
    while (dut.state != 4'd8) begin
      @(posedge ref_clk); #1 k++;
      if (!en || prec || prez || !acq || lock) bad++;
    end
    check(bad == 0, "warm start: bias on, presets off, ACQ on, LOCK off until TRACK");
    $display("TRACK %0d REF edges after the reset's release", k);
    check(k <= 20, $sformatf("warm start: TRACK within 20 REF cycles (%0d)", k));
    k0 = k; k = 0;
    while (acq && k < 200) begin @(posedge ref_clk); #1 k++; end
    // The lock detector runs from the sequencer's TRACK, one REF cycle before the registered STATE
    // shows it: ACQ falls on the 48th hit, the 47th edge after STATE = 8.
    check(!acq && k == 47, $sformatf("ACQ off on the 48th hit in TRACK (got %0d edges after STATE = 8)", k));
    while (!lock && k < 200) begin @(posedge ref_clk); #1 k++; end
    check(lock && k - 47 == 16, $sformatf("LOCK 16 hits after ACQ off (got %0d)", k - 47));
    check(m == 5'd16 && !cal_fail && en3, "M = 16 at NFRAC = 0, no CAL_FAIL, pump 3 on");
    // Second reset: N = 16 + 2^17 / 2^18.
    @(negedge ref_clk) begin rst_n = 1'b0; win_n = 1'b0; end
    #5000 rst_n = 1'b1;
    while (dut.state != 4'd8) @(posedge ref_clk);
    repeat (10) @(posedge div_clk);
    sum = 0;
    repeat (64) begin @(negedge div_clk); sum += m; end
    check(sum == 64 * 16 + 32, $sformatf("mean M = 16.5 at NFRAC = 2^17 (got %0.3f)", sum / 64.0));
    check(w == 2'b01, "fractional class at NFRAC = 2^17");
    check(xseen == 0, $sformatf("no X on the outputs at any time (%0d X events)", xseen));
    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1, "tb_alpcap_cosim failed");
    $finish;
  end
endmodule
