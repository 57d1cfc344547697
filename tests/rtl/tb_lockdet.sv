// tb_lockdet: self-checking bench for rtl/lockdet.sv (Icarus, -g2012).
// WIN_N / WIN_W change on REF's falling edge, as the window detector latches them; the checks
// read ACQ / LOCK just after each rising edge. Edge numbers count reads of the inputs.
// Cases: reset state; ACQ off on the 48th hit in a row and LOCK on the 64th; a miss restarts
// either count; loss after 4 in a row outside the wide window (3 do nothing); no loss within 256
// cycles of a mode switch, a run that outlasts the hold-off acts at its end; a burst of misses
// just after the switch does not toggle the mode (R7); EN low returns to acquisition; other counts.
// Closes with 'N passed, N failed'; exits non-zero on a failure.
`timescale 1ps/1ps
module tb_lockdet;
  logic clk = 1'b0, rst_n = 1'b1, en = 1'b1, win_n = 1'b0, win_w = 1'b0;
  logic [7:0] acq_cnt = 8'd48, lock_cnt = 8'd16;
  logic [3:0] loss_cnt = 4'd4;
  logic [9:0] hold_cnt = 10'd256;
  logic acq, lock, sw;
  int passed = 0, failed = 0, switches = 0;

  lockdet dut (.clk(clk), .rst_n(rst_n), .en(en), .win_n(win_n), .win_w(win_w),
               .acq_cnt(acq_cnt), .lock_cnt(lock_cnt), .loss_cnt(loss_cnt), .hold_cnt(hold_cnt),
               .acq(acq), .lock(lock), .sw(sw));

  always #2000 clk = ~clk;    // 250 MHz REF
  always @(posedge clk) #1 if (sw) switches++;

  task automatic check(input bit ok, input string what);
    if (ok) passed++;
    else begin failed++; $display("FAIL: %s (acq=%b lock=%b) at %0t", what, acq, lock, $time); end
  endtask

  // One reference cycle: set the windows at the falling edge, read after the next rising edge.
  task automatic cyc(input bit n, input bit w);
    @(negedge clk); win_n = n; win_w = w;
    @(posedge clk); #1;
  endtask

  // Runs cycles with the given windows until ACQ/LOCK change or max cycles; returns the count.
  task automatic until_change(input bit n, input bit w, input int max, output int k);
    logic a0, l0;
    a0 = acq; l0 = lock; k = 0;
    while (k < max) begin
      cyc(n, w); k++;
      if (acq != a0 || lock != l0) return;
    end
  endtask

  task automatic reset_dut;
    @(negedge clk); rst_n = 1'b0; win_n = 1'b0; win_w = 1'b0;
    #100 rst_n = 1'b1;
  endtask

  // From reset to LOCK with hits only; checks the edges where ACQ falls and LOCK rises.
  task automatic to_lock(input string tag);
    int k;
    until_change(1, 1, 200, k);
    check(k == 48 && !acq && !lock, $sformatf("%s: ACQ off on the 48th hit (got %0d)", tag, k));
    until_change(1, 1, 200, k);
    check(k == 16 && !acq && lock, $sformatf("%s: LOCK on 16 hits later (got %0d)", tag, k));
  endtask

  int k, sw0;
  initial begin
    #1 rst_n = 1'b0;           // a real falling edge
    #1;
    check(acq === 1'b1 && lock === 1'b0 && sw === 1'b0, "reset: ACQ high, LOCK low, no X");
    #100 rst_n = 1'b1;

    // 48 / 16.
    to_lock("plain");

    // A miss restarts the acquisition count.
    reset_dut;
    repeat (30) cyc(1, 1);
    cyc(0, 1);
    check(acq && !lock, "still acquiring after 30 hits and a miss");
    until_change(1, 1, 200, k);
    check(k == 48 && !acq, $sformatf("miss restarts: ACQ off 48 hits after the miss (got %0d)", k));
    // ... and the lock count.
    repeat (10) cyc(1, 1);
    cyc(0, 1);
    until_change(1, 1, 200, k);
    check(k == 16 && lock, $sformatf("miss restarts the lock count (got %0d)", k));

    // Loss of lock: past the hold-off, 3 misses do nothing, 4 drop LOCK and turn ACQ on.
    repeat (300) cyc(1, 1);
    repeat (3) cyc(0, 0);
    check(!acq && lock, "3 cycles outside the wide window: still locked");
    cyc(1, 1);
    repeat (3) cyc(0, 0);
    check(!acq && lock, "3 misses, a hit, 3 misses: still locked");
    cyc(0, 0);
    check(acq && !lock, "4 in a row outside the wide window: LOCK off, ACQ on");
    // Outside the narrow window but inside the wide one: no loss.
    reset_dut;
    to_lock("relock");
    repeat (300) cyc(1, 1);
    repeat (20) cyc(0, 1);
    check(!acq && lock, "outside narrow, inside wide: locked");

    // Hold-off: misses from the 5th cycle after the switch to the 300th. No loss before the
    // 256th cycle after the switch; the run still going then drops lock at the 256th.
    reset_dut;
    until_change(1, 1, 200, k);
    check(k == 48 && !acq, "ACQ off (hold-off case)");
    repeat (4) cyc(1, 1);
    until_change(0, 0, 400, k);
    check(acq && k == 256 - 4, $sformatf("loss waits for the hold-off: ACQ on at cycle %0d after the switch (expected 256)", k + 4));

    // R7: a burst of misses just after the switch (the phase error grows as the gain drops)
    // must not toggle the mode; the loop settles and locks.
    reset_dut;
    sw0 = switches;
    until_change(1, 1, 200, k);
    repeat (40) cyc(0, 0);
    repeat (100) cyc(0, 1);
    check(!acq && !lock, "burst after the switch: ACQ stays off, not yet locked");
    until_change(1, 1, 200, k);
    check(lock && k == 16 && !acq, $sformatf("burst after the switch: LOCK 16 hits after it settles (got %0d)", k));
    repeat (400) cyc(1, 1);
    check(switches - sw0 == 1, $sformatf("one mode switch, no toggling (got %0d)", switches - sw0));

    // EN low: back to acquisition, counts cleared.
    @(negedge clk) begin en = 1'b0; win_n = 1'b0; win_w = 1'b0; end
    @(posedge clk); #1;
    check(acq && !lock, "EN low: ACQ on, LOCK off");
    @(negedge clk) en = 1'b1;
    to_lock("after EN");

    // Other counts (registers): ACQ 5, LOCK 3, LOSS 2, HOLD 10.
    acq_cnt = 8'd5; lock_cnt = 8'd3; loss_cnt = 4'd2; hold_cnt = 10'd10;
    reset_dut;
    until_change(1, 1, 200, k);
    check(k == 5 && !acq, $sformatf("ACQ_CNT = 5 (got %0d)", k));
    until_change(1, 1, 200, k);
    check(k == 3 && lock, $sformatf("LOCK_CNT = 3 (got %0d)", k));
    repeat (10) cyc(1, 1);
    until_change(0, 0, 20, k);
    check(k == 2 && acq && !lock, $sformatf("LOSS_CNT = 2 (got %0d)", k));

    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1, "tb_lockdet failed");
    $finish;
  end
endmodule
