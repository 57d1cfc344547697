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
// G7, the fractional class (FRAC high): the predicted offset's flags (lockdet_phase) pick the test of
// each cycle, one cycle later than the integer class: WIN_N where the edge is predicted inside
// (PK_WIN), EARLY's sign where it is predicted beyond 3/8 period (PK_SGN, sign PK_POS); ACQ off on
// the 49th read of 48 hits; a wrong sign or a narrow miss where one is predicted inside restarts the
// count; WIN_N low where the edge is predicted outside is a hit; with FRAC low the flags and EARLY
// change nothing. lockdet_phase with mash111 (N = 10.26, 16.5, 19.91, 12 + 1/2^18 and back to
// integer): the flags at every DIV edge against the offset this bench sums from the moduli the MASH
// gave (D[k] = sum of m - N over the modulated counts up to k - 2).
// G7, the fractional class's switch point (R7): once 48 hits are in, ACQ falls at the first read
// whose own cycle's flags say |D| < 3/8 and |S| < 1/16 period (PK_SGN low, PK_POS high), or 64 hits
// later if none comes; lockdet_phase's PK_POS where PK_SGN is low against |S| < 1/16, S the running
// sum of D this bench keeps, within +-1 period, with switch points at every fractional N tried.
// Closes with 'N passed, N failed'; exits non-zero on a failure.
`timescale 1ps/1ps
module tb_lockdet;
  logic clk = 1'b0, rst_n = 1'b1, en = 1'b1, win_n = 1'b0, win_w = 1'b0;
  logic early = 1'b0, frac = 1'b0, pk_win = 1'b1, pk_sgn = 1'b0, pk_pos = 1'b0;
  logic [7:0] acq_cnt = 8'd48, lock_cnt = 8'd16;
  logic [3:0] loss_cnt = 4'd4;
  logic [9:0] hold_cnt = 10'd256, tmo_cnt = 10'd600;
  logic [2:0] ndiv = 3'd1;
  logic acq, lock, sw, slip;
  int passed = 0, failed = 0, switches = 0;

  lockdet dut (.clk(clk), .rst_n(rst_n), .en(en), .win_n(win_n), .win_w(win_w), .early(early),
               .frac(frac), .pk_win(pk_win), .pk_sgn(pk_sgn), .pk_pos(pk_pos),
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

  // Fractional class: the flags of this cycle's DIV edge (set just after REF's rise, as lockdet_phase
  // registers them on the DIV edge), then the window detector's outputs at the falling edge.
  task automatic cycf(input bit n, input bit w, input bit e, input bit pw, input bit ps, input bit pp);
    pk_win = pw; pk_sgn = ps; pk_pos = pp;
    @(negedge clk); win_n = n; win_w = w; early = e;
    @(posedge clk); #1;
  endtask
  // A fractional-class hit of each kind in turn: inside the window (no sign test; a switch point,
  // |S| < 1/16, PK_POS high), both tests, the sign test alone with WIN_N low (the edge predicted
  // outside the window), both signs. cycf_nomid: the same with no switch point (PK_POS low where
  // PK_SGN is low).
  task automatic cycf_hit(input int i);
    case (i % 4)
      0: cycf(1, 1, i[2], 1, 0, 1);
      1: cycf(1, 1, 1, 1, 1, 1);
      2: cycf(0, 1, 0, 0, 1, 0);
      default: cycf(0, 1, 1, 0, 1, 1);
    endcase
  endtask
  task automatic cycf_nomid(input int i);
    if (i % 4 == 0) cycf(1, 1, i[2], 1, 0, 0); else cycf_hit(i);
  endtask
  task automatic untilf(input int max, output int k);
    logic a0, l0;
    a0 = acq; l0 = lock; k = 0;
    while (k < max) begin
      cycf_hit(k); k++;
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

  // lockdet_phase with mash111 on a DIV clock of its own (period 4 ns, phase unrelated to REF).
  logic dclk = 1'b0, mhold = 1'b1;
  logic [4:0]  mnint = 5'd16, mm;
  logic [17:0] mnfrac = '0;
  logic        mheld, q_win, q_sgn, q_pos;
  mash111 u_mash (.clk(dclk), .rst_n(rst_n), .hold(mhold), .nint(mnint), .nfrac(mnfrac), .m(mm), .held(mheld));
  lockdet_phase u_ph (.clk(dclk), .rst_n(rst_n), .held(mheld), .nint(mnint), .nfrac(mnfrac), .m(mm),
                      .pk_win(q_win), .pk_sgn(q_sgn), .pk_pos(q_pos));
  task automatic dtick; #1300 dclk = 1'b1; #2000 dclk = 1'b0; #700; endtask
  // Holds, loads N, releases, and checks the flags after each DIV edge against D summed here from
  // the moduli: the modulus registered at edge i is counted at edge i + 2 (the divider's latency),
  // when that edge's modulation was on (the MASH held or NFRAC = 0 give NINT).
  longint ph_d, ph_m1, ph_m2;            // the offset so far; the last two edges' moduli
  bit     ph_v1, ph_v2, ph_v;             // and whether they were modulated
  int     ph_bad, ph_pos, ph_sgn, ph_win, ph_cnt, ph_mid;
  longint ph_a, ph_max, ph_nfix, ph_s, ph_smax;
  bit     ph_want;
  task automatic phase_case(input logic [4:0] ni, input logic [17:0] nf, input int n);
    mhold = 1'b1; mnint = ni; mnfrac = nf;
    repeat (6) dtick;
    mhold = 1'b0;
    ph_d = 0; ph_nfix = (longint'(ni) <<< 18) + longint'(nf);
    ph_bad = 0; ph_pos = 0; ph_sgn = 0; ph_win = 0; ph_cnt = 0; ph_max = 0; ph_mid = 0; ph_s = 0; ph_smax = 0;
    ph_v1 = 1'b0; ph_v2 = 1'b0; ph_m1 = 0; ph_m2 = 0;
    for (int k = 0; k < n; k++) begin
      ph_v = !mheld && (nf != 0);       // the modulus this edge registers is modulated
      dtick;
      // the modulus registered two edges ago times this edge
      if (ph_v2) ph_d = ph_d + (ph_m2 <<< 18) - ph_nfix;
      ph_m2 = ph_m1; ph_v2 = ph_v1;
      ph_m1 = longint'(mm); ph_v1 = ph_v;
      ph_s = ph_s + ph_d;               // S: the running sum of D since the release
      if (k >= 2) begin
        ph_a = (ph_d < 0) ? -ph_d : ph_d;
        // PK_POS: D's sign where the sign is tested (|D| >= 3/8), else the switch point |S| < 1/16
        ph_want = (ph_a >= 98304) ? (ph_d > 0) : ((ph_s < 0 ? -ph_s : ph_s) < 16384);
        if ((q_win !== (ph_a < 196608)) || (q_sgn !== (ph_a >= 98304)) || (q_pos !== ph_want)) begin
          ph_bad++;
          if (ph_bad < 4) $display("phase N=%0d+%0d/2^18 edge %0d: D=%0d S=%0d, flags win %b sgn %b pos %b", ni, nf, k, ph_d, ph_s, q_win, q_sgn, q_pos);
        end
        if (ph_a < 98304 && ph_want) ph_mid++;
        if ((ph_s < 0 ? -ph_s : ph_s) > ph_smax) ph_smax = (ph_s < 0 ? -ph_s : ph_s);
        if (ph_d > 0) ph_pos++;
        if (ph_a >= 98304) ph_sgn++;
        if (ph_a < 196608) ph_win++;
        ph_cnt++;
        if (ph_a > ph_max) ph_max = ph_a;
      end
    end
    check(ph_bad == 0, $sformatf("lockdet_phase, N = %0d + %0d / 2^18: flags agree with D at %0d of %0d edges", ni, nf, ph_cnt - ph_bad, ph_cnt));
    if (nf != 0) begin
      check(ph_max < 2 * 262144 && ph_sgn > ph_cnt / 10,
            $sformatf("lockdet_phase, N = %0d + %0d / 2^18: D within +-2 periods (max %0d / 2^18), %0d sign tests, %0d window tests of %0d",
                      ni, nf, ph_max, ph_sgn, ph_win, ph_cnt));
      // S = -(e3[k-2] - e3[k-3]): within +-1 period; switch points come (at least one edge in 200)
      check(ph_smax < 262144 && ph_mid > ph_cnt / 200,
            $sformatf("lockdet_phase, N = %0d + %0d / 2^18: S within +-1 period (max %0d / 2^18), %0d switch points in %0d edges",
                      ni, nf, ph_smax, ph_mid, ph_cnt));
    end
    else
      check(ph_max == 0 && ph_win == ph_cnt && ph_sgn == 0, "lockdet_phase, integer N: D = 0, the window test alone");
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


    // G7: the fractional class.
    acq_cnt = 8'd48; lock_cnt = 8'd16; loss_cnt = 4'd4; hold_cnt = 10'd256; tmo_cnt = 10'd600;
    frac = 1'b1;
    reset_dut;
    untilf(200, k);
    check(k == 49 && !acq && !lock, $sformatf("frac: ACQ off on the 49th read of 48 hits of every kind (got %0d)", k));
    untilf(200, k);
    check(k == 16 && lock, $sformatf("frac: LOCK 16 hits later (got %0d)", k));
    reset_dut;
    for (int i = 0; i < 30; i++) cycf_hit(i);
    cycf(1, 1, 0, 1, 1, 1);          // predicted late (REF first), EARLY low: a real error
    cycf_hit(0);
    check(acq, "frac: a wrong sign restarts the acquisition count");
    untilf(200, k);
    // 48 hits are in on read 48; its own cycle is no switch point, the next one is (read 49)
    check(k == 49 && !acq, $sformatf("frac: ACQ off 48 hits after the wrong sign, at the next switch point (got %0d)", k));
    reset_dut;
    for (int i = 0; i < 30; i++) cycf_hit(i);
    cycf(0, 1, 1, 1, 1, 1);          // predicted inside the window, read outside
    untilf(200, k);
    check(k == 49 && !acq, $sformatf("frac: a narrow miss where the edge is predicted inside restarts it (got %0d)", k));
    reset_dut;
    for (int i = 0; i < 30; i++) cycf_hit(i);
    cycf(1, 1, 1, 1, 1, 0);          // predicted early (DIV first), EARLY high
    untilf(200, k);
    check(k == 49 && !acq, $sformatf("frac: a wrong sign the other way restarts it too (got %0d)", k));
    // a loop held at a real error of 3/8 period or more: the edges predicted on the other
    // side of the error read the wrong sign in some cycles, so 48 in a row never come
    reset_dut;
    for (int i = 0; i < 2000; i++)
      if (i % 5 == 4) cycf(1, 1, 1, 1, 1, 0); else cycf_hit(i);
    check(acq && !lock, "frac: a wrong sign every fifth cycle: ACQ never off in 2000 cycles");
    // the switch point (R7): 48 hits with none, then more hits with none: ACQ stays on; the first
    // read whose own cycle's flags give one turns it off
    reset_dut;
    for (int i = 0; i < 60; i++) cycf_nomid(i + 1);
    check(acq && !lock, "frac: 48 hits and 12 more without a switch point: ACQ still on");
    cycf(1, 1, 0, 1, 0, 1);          // a hit at a switch point (|D| < 3/8, |S| < 1/16)
    check(!acq && !lock, "frac: ACQ off on the read of the first switch point after 48 hits");
    // a switch point before the 48th hit does not end the count early
    reset_dut;
    for (int i = 0; i < 47; i++) cycf(1, 1, 0, 1, 0, 1);
    check(acq, "frac: 47 hits at switch points: ACQ still on");
    // none ever: ACQ off 64 hits after the 48th (MID_WAIT)
    reset_dut;
    k = 0;
    while (k < 300 && acq) begin cycf_nomid(k + 1); k++; end
    check(!acq && k == 49 + 64, $sformatf("frac: no switch point: ACQ off on read %0d (expected 113: 48 hits, then 64)", k));
    // the integer class ignores the flags and EARLY
    frac = 1'b0;
    reset_dut;
    k = 0;
    while (k < 200) begin
      pk_win = k[0]; pk_sgn = k[1]; pk_pos = k[2];
      @(negedge clk); win_n = 1'b1; win_w = 1'b1; early = k[3];
      @(posedge clk); #1; k++;
      if (!acq) break;
    end
    check(k == 48, $sformatf("integer class: ACQ off on the 48th hit whatever the flags and EARLY (got %0d)", k));
    pk_win = 1'b1; pk_sgn = 1'b0; pk_pos = 1'b0; early = 1'b0;

    // lockdet_phase with mash111
    phase_case(5'd10, 18'd68157, 3000);   // N = 10.26
    phase_case(5'd16, 18'd131072, 3000);  // N = 16.5
    phase_case(5'd19, 18'd238551, 3000);  // N = 19.91
    phase_case(5'd12, 18'd1, 600);        // N = 12 + 2^-18
    phase_case(5'd12, 18'd0, 200);        // integer: D = 0, the window test alone

    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1, "tb_lockdet failed");
    $finish;
  end
endmodule
