// tb_lockdet: self-checking bench for rtl/lockdet.sv (Icarus, -g2012).
// WIN_N / WIN_W change on REF's falling edge, as the window detector latches them; the checks
// read ACQ / LOCK just after each rising edge. Edge numbers count reads of the inputs.
// Cases: reset state; ACQ off on the 48th hit in a row and LOCK on the 64th; a miss restarts
// either count; loss after 4 in a row outside the wide window (3 do nothing); no loss within 256
// cycles of a mode switch, a run that outlasts the hold-off acts at its end; a burst of misses
// just after the switch does not toggle the mode (R7); EN low returns to acquisition; other counts.
// F11: 4 wide misses within the hold-off drop LOCK alone (ACQ stays off), and LOCK comes back
// after LOCK_CNT hits; no LOCK TMO_CNT cycles after the switch turns ACQ on (on that cycle; 0 selects
// 512). C2: the running count of DIV against REF: one edge a cycle, or a jitter of +-1, keeps lock;
// two extra or two missing DIV edges lose it (past the hold-off) or drop LOCK alone (within it).
// C5: EN low for one cycle in lock clears LOCK and the counts and turns ACQ on; the next switch
// needs ACQ_CNT hits again and starts a new hold-off.
// Closes with 'N passed, N failed'; exits non-zero on a failure.
`timescale 1ps/1ps
module tb_lockdet;
  logic clk = 1'b0, rst_n = 1'b1, en = 1'b1, win_n = 1'b0, win_w = 1'b0;
  logic [7:0] acq_cnt = 8'd48, lock_cnt = 8'd16;
  logic [3:0] loss_cnt = 4'd4;
  logic [9:0] hold_cnt = 10'd256, tmo_cnt = 10'd600;
  logic [2:0] ndiv = 3'd1;
  logic acq, lock, sw, slip;
  int passed = 0, failed = 0, switches = 0;

  lockdet dut (.clk(clk), .rst_n(rst_n), .en(en), .win_n(win_n), .win_w(win_w),
               .acq_cnt(acq_cnt), .lock_cnt(lock_cnt), .loss_cnt(loss_cnt), .hold_cnt(hold_cnt),
               .tmo_cnt(tmo_cnt), .ndiv(ndiv), .acq(acq), .lock(lock), .sw(sw), .slip(slip));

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

  int k, k2, sw0;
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


    // F11 (a): LOCK rises within the hold-off; 4 wide misses there drop LOCK alone.
    acq_cnt = 8'd48; lock_cnt = 8'd16; loss_cnt = 4'd4; hold_cnt = 10'd256;
    reset_dut;
    to_lock("f11a");
    repeat (10) cyc(1, 1);
    repeat (3) cyc(0, 0);
    check(lock && !acq, "f11a: 3 wide misses in the hold-off: still locked");
    cyc(0, 0);
    check(!lock && !acq, "f11a: the 4th wide miss in the hold-off drops LOCK, ACQ stays off");
    until_change(1, 1, 100, k);
    check(lock && !acq && k == 16, $sformatf("f11a: LOCK again 16 hits later (got %0d)", k));

    // F11 (b): inside the wide window, outside the narrow one after the switch: no LOCK, and
    // ACQ turns on again on the TMO_CNT-th cycle after the switch.
    tmo_cnt = 10'd300;
    reset_dut;
    until_change(1, 1, 200, k);
    check(!acq && k == 48, "f11b: switch");
    until_change(0, 1, 1000, k);
    check(acq && !lock && k == 300, $sformatf("f11b: time-out: ACQ on %0d cycles after the switch (expected 300)", k));
    until_change(1, 1, 200, k);
    check(!acq && k == 48, $sformatf("f11b: a new switch after 48 hits (got %0d)", k));
    tmo_cnt = 10'd0;
    reset_dut;
    until_change(1, 1, 200, k);
    until_change(0, 1, 1000, k);
    check(acq && k == 512, $sformatf("f11b: TMO_CNT = 0 selects 512 (got %0d)", k));
    tmo_cnt = 10'd600;

    // C2: running count of DIV against REF.
    reset_dut;
    to_lock("c2");
    repeat (300) cyc(1, 1);
    for (int i = 0; i < 200; i++) begin ndiv = (i % 2) ? 3'd0 : 3'd2; cyc(1, 1); end
    ndiv = 3'd1;
    check(lock && !acq && !slip, "c2: a DIV edge jittering across the sample (0, 2, 0, 2 ...) keeps lock");
    ndiv = 3'd2; cyc(1, 1); ndiv = 3'd1; repeat (20) cyc(1, 1);
    check(lock && !acq, "c2: one extra DIV edge (a single slip): still locked");
    ndiv = 3'd2; cyc(1, 1); ndiv = 3'd1;
    check(!lock && acq, "c2: a second extra DIV edge with both windows hit: LOCK off, ACQ on");
    reset_dut;
    to_lock("c2b");
    repeat (300) cyc(1, 1);
    ndiv = 3'd0; cyc(1, 1); cyc(1, 1); ndiv = 3'd1;
    check(!lock && acq, "c2: two missing DIV edges: LOCK off, ACQ on");
    reset_dut;
    to_lock("c2c");
    ndiv = 3'd0; cyc(1, 1); cyc(1, 1); ndiv = 3'd1;
    check(!lock && !acq && slip, "c2: a wrong count within the hold-off drops LOCK alone");
    until_change(1, 1, 400, k);
    check(acq && !lock && k == 256 - 16 - 2, $sformatf("c2: the wrong count still stands at the hold-off's end: ACQ on there (after %0d more)", k));

    // C5: EN low for one cycle in lock.
    reset_dut;
    to_lock("c5");
    repeat (20) cyc(1, 1);
    @(negedge clk) en = 1'b0;
    @(posedge clk); #1;
    check(acq && !lock, "c5: EN low: LOCK off, ACQ on at once");
    @(negedge clk) begin en = 1'b1; win_n = 1'b0; win_w = 1'b0; end
    to_lock("c5 relock");
    repeat (100) cyc(1, 1);
    until_change(0, 0, 400, k);
    check(!acq && !lock && k == 4, "c5: misses within the new hold-off drop LOCK alone");
    until_change(0, 0, 400, k2);
    check(acq && k + k2 == 256 - 16 - 100, $sformatf("c5: the hold-off runs from the new switch (ACQ on %0d cycles after the misses began)", k + k2));

    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1, "tb_lockdet failed");
    $finish;
  end
endmodule
