// tb_alpcap_cosim: the d_cosim top on its own (Icarus, -g2012), as the decks run it (warm start).
// Run with +nint=16 +nfrac=0 +nint2=16 +nfrac2=131072 +coarse=2 +band=15 +ip=17 +ts=130 +tz=120 +fine=260.
// Checks: no X or Z on the output vector at any time, from time 0 (RST_N held X for a while);
// all zeros decode as the safe running state; M = NINT from the first output and the manual codes
// held by the logic (read inside the wrapper: the codes are not on the 16-bit vector);
// bias on, presets off and ACQ on all through the warm start; ACQ off on the 48th hit after the
// logic reaches TRACK and LOCK on the 16th after that; M = NINT at NFRAC = 0 and a mean of
// NINT + 1/2 at NFRAC = 2^17 after a second reset (the +nint2/+nfrac2 path).
// Closes with 'N passed, N failed'; exits non-zero on a failure.
`timescale 1ps/1ps
module tb_alpcap_cosim;
  logic rst_n = 1'bx, ref_clk = 1'b0, div_clk = 1'b0, win_n = 1'b0, win_w = 1'b1, early = 1'b0;
  logic [15:0] dout;
  int passed = 0, failed = 0, xseen = 0;

  alpcap_cosim dut (.din({rst_n, ref_clk, div_clk, win_n, win_w, early}), .dout(dout));

  // Decoded (the deck's inverters). ZERO_VEC decodes an all-zeros vector instead (what d_cosim
  // shows through the operating point, before the Verilog's first output).
  logic zero_vec = 1'b0;
  wire [15:0] v = zero_vec ? 16'b0 : dout;
  wire lock = v[15], cal_fail = v[14], en = ~v[13], prec = v[12], prez = v[11];
  wire fup = v[10], fdn = v[9], en3 = ~v[8], acq = ~v[7];
  wire [1:0] w = v[6:5];
  wire [4:0] m = v[4:0] ^ 5'b10000;
  // The codes: the logic's own outputs inside the wrapper (the deck ties the same codes to the
  // blocks); before the logic leaves reset they read its reset codes, so they are checked once
  // the warm start has shown the manual codes' state.
  wire [1:0] coarse = dut.coarse;
  wire [4:0] band = dut.band, ip = dut.ip;
  wire [7:0] ts = dut.ts, tz = dut.tz;
  wire [8:0] fine = dut.fine;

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
    check(en && !prec && !prez && en3 && acq && !lock && !cal_fail && w == 2'b00 && m == 5'd16,
          "all zeros decode as the safe running state");
    zero_vec = 1'b0;
    #499;
    check(en && !prec && !prez && acq && !lock && m == 5'd16,
          "warm start: M = NINT, bias on, presets off, ACQ on before any reset");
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
    check(coarse == 2'd2 && band == 5'd15 && ip == 5'd17 && ts == 8'd130 && tz == 8'd120 && fine == 9'd260,
          "the logic holds the manual codes in TRACK");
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
