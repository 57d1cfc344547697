// lockdet: lock detector and acquisition-mode control (design review R7, F11, C2, C5).
// Clock domain: REF, rising edge. Active-low asynchronous reset.
//
// WIN_N / WIN_W are latched by the analog window detector on REF's falling edge and read here on
// REF's rising edge (they describe the last reference cycle).
//   ACQ high, LOCK low after reset and while EN is low (the sequencer drops EN for one cycle or
//     more when a new N takes effect: LOCK and every count cleared, ACQ on, hold-off cancelled, C5).
//   In acquisition: ACQ_CNT cycles in a row inside the narrow window turn ACQ off (a mode switch).
//     A cycle outside the narrow window restarts the count.
//   After the switch: LOCK_CNT more cycles in a row inside the narrow window raise LOCK
//     (a miss restarts this count too).
//   A loss event: LOSS_CNT cycles in a row outside the wide window, or a wrong running count of
//     DIV against REF (below). With ACQ off, a loss event
//       - HOLD_CNT or more cycles after the last mode switch: drops LOCK and turns ACQ on (a switch);
//       - within HOLD_CNT cycles of it: drops LOCK alone, ACQ stays off (F11); a loss that still
//         stands when the hold-off ends acts then.
//   Time-out (F11): if LOCK is low TMO_CNT cycles after the switch to ACQ off, ACQ turns on again.
//   Running count (C2): while ACQ is off, D += NDIV - 1 each cycle (NDIV = DIV edges in the last REF
//     cycle, sampled half a period from REF's rising edge, so exact in lock); |D| >= 2 is a wrong
//     count (the loop slipped twice, or runs at the wrong frequency). D is cleared at each switch.
//     It acts in both window classes (the fractional class needs it, C2; in the integer class
//     the wide window would see the same slip first).
// Counts of 0 behave as 1, except TMO_CNT: 0 selects 512. TMO_CNT should exceed LOCK_CNT plus
// the locked loop's settling, else LOCK can never rise before the time-out.
// Counts are inputs (registers in the chip).
`timescale 1ps/1ps
module lockdet (
  input  logic       clk,       // REF
  input  logic       rst_n,     // active-low asynchronous reset
  input  logic       en,        // low: back to acquisition, counts cleared (sequencer)
  input  logic       win_n,     // last cycle inside the narrow window
  input  logic       win_w,     // last cycle inside the wide window
  input  logic [2:0] ndiv,      // DIV edges in the last REF cycle (fcount)
  input  logic [7:0] acq_cnt,   // default 48 (>= 3 time constants of the acquisition zero)
  input  logic [7:0] lock_cnt,  // default 16
  input  logic [3:0] loss_cnt,  // default 4
  input  logic [9:0] hold_cnt,  // default 256
  input  logic [9:0] tmo_cnt,   // F11 time-out after the switch; 0 selects 512
  output logic       acq,       // high: acquisition mode
  output logic       lock,      // high: locked
  output logic       sw,        // one REF cycle high after each change of ACQ
  output logic       slip       // the running count of DIV against REF is wrong (C2), ACQ off
);
  logic [7:0] run_n;    // narrow-window hits in a row (saturates)
  logic [3:0] run_out;  // wide-window misses in a row (saturates)
  logic [9:0] since;    // cycles since the last mode switch (saturates at 1023)
  logic signed [3:0] drun;  // running count of DIV edges less REF edges, ACQ off (saturates +-7)

  logic [7:0] run_n_nx;
  logic [3:0] run_out_nx;
  assign run_n_nx   = win_n ? ((run_n == 8'hff) ? run_n : run_n + 8'd1) : 8'd0;
  assign run_out_nx = !win_w ? ((run_out == 4'hf) ? run_out : run_out + 4'd1) : 4'd0;

  logic signed [4:0] drun_sum;
  logic signed [3:0] drun_nx;
  assign drun_sum = 5'(drun) + $signed({2'b00, ndiv}) - 5'sd1;
  assign drun_nx  = (drun_sum > 5'sd7) ? 4'sd7 : (drun_sum < -5'sd7) ? -4'sd7 : drun_sum[3:0];
  assign slip     = !acq && (drun >= 4'sd2 || drun <= -4'sd2);

  logic [7:0] acq_need, lock_need;
  logic [3:0] loss_need;
  logic [9:0] tmo_need;
  assign acq_need  = (acq_cnt  == 8'd0) ? 8'd1 : acq_cnt;
  assign lock_need = (lock_cnt == 8'd0) ? 8'd1 : lock_cnt;
  assign loss_need = (loss_cnt == 4'd0) ? 4'd1 : loss_cnt;
  assign tmo_need  = (tmo_cnt  == 10'd0) ? 10'd512 : tmo_cnt;

  logic [10:0] since_nx;     // this edge's count of cycles since the last switch
  assign since_nx = {1'b0, since} + 11'd1;
  logic holdoff_over, timed_out, loss;
  assign holdoff_over = since_nx >= {1'b0, hold_cnt};
  assign timed_out    = since_nx >= {1'b0, tmo_need};
  assign loss         = (run_out_nx >= loss_need) || drun_nx >= 4'sd2 || drun_nx <= -4'sd2;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      acq <= 1'b1; lock <= 1'b0; sw <= 1'b0;
      run_n <= '0; run_out <= '0; since <= '0; drun <= '0;
    end else if (!en) begin
      acq <= 1'b1; lock <= 1'b0; sw <= 1'b0;
      run_n <= '0; run_out <= '0; since <= '0; drun <= '0;
    end else if (acq) begin
      // Acquisition: count narrow-window hits in a row.
      run_out <= '0;
      drun    <= '0;
      since   <= (since == 10'h3ff) ? since : since + 10'd1;
      if (run_n_nx >= acq_need) begin
        acq <= 1'b0; sw <= 1'b1; since <= '0; run_n <= '0;
      end else begin
        sw <= 1'b0; run_n <= run_n_nx;
      end
    end else begin
      // Tracking (ACQ off).
      sw      <= 1'b0;
      run_out <= run_out_nx;
      drun    <= drun_nx;
      since   <= (since == 10'h3ff) ? since : since + 10'd1;
      if (loss && holdoff_over) begin
        // Loss of lock: back to acquisition.
        acq <= 1'b1; lock <= 1'b0; sw <= 1'b1; since <= '0; run_n <= '0; run_out <= '0; drun <= '0;
      end else if (loss) begin
        // Within the hold-off: LOCK drops alone; the lock count starts again (F11).
        lock <= 1'b0; run_n <= '0;
      end else if (!lock && timed_out) begin
        // No LOCK in TMO_CNT cycles after the switch: acquisition again (F11).
        acq <= 1'b1; sw <= 1'b1; since <= '0; run_n <= '0; run_out <= '0; drun <= '0;
      end else if (!lock) begin
        if (run_n_nx >= lock_need) begin
          lock <= 1'b1; run_n <= '0;
        end else
          run_n <= run_n_nx;
      end
    end
endmodule
