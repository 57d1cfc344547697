// lockdet: lock detector and acquisition-mode control (design review R7).
// Clock domain: REF, rising edge. Active-low asynchronous reset.
//
// WIN_N / WIN_W are latched by the analog window detector on REF's falling edge and read here on
// REF's rising edge (they describe the last reference cycle).
//   ACQ high, LOCK low after reset (and while EN is low).
//   In acquisition: ACQ_CNT cycles in a row inside the narrow window turn ACQ off (a mode switch).
//     A cycle outside the narrow window restarts the count.
//   After the switch: LOCK_CNT more cycles in a row inside the narrow window raise LOCK
//     (a miss restarts this count too).
//   With ACQ off: LOSS_CNT cycles in a row outside the wide window drop LOCK and turn ACQ back on
//     (a mode switch), but never within HOLD_CNT cycles of the last mode switch; a run of misses
//     that is still going when the hold-off ends acts then.
// A count of 0 behaves as 1. Counts are inputs (registers in the chip).
`timescale 1ps/1ps
module lockdet (
  input  logic       clk,       // REF
  input  logic       rst_n,     // active-low asynchronous reset
  input  logic       en,        // low: back to acquisition, counts cleared (sequencer)
  input  logic       win_n,     // last cycle inside the narrow window
  input  logic       win_w,     // last cycle inside the wide window
  input  logic [7:0] acq_cnt,   // default 48 (>= 3 time constants of the acquisition zero)
  input  logic [7:0] lock_cnt,  // default 16
  input  logic [3:0] loss_cnt,  // default 4
  input  logic [9:0] hold_cnt,  // default 256
  output logic       acq,       // high: acquisition mode
  output logic       lock,      // high: locked
  output logic       sw         // one REF cycle high after each change of ACQ (for the sequencer)
);
  logic [7:0] run_n;    // narrow-window hits in a row (saturates)
  logic [3:0] run_out;  // wide-window misses in a row (saturates)
  logic [9:0] since;    // cycles since the last mode switch (saturates at 1023)

  logic [7:0] run_n_nx;
  logic [3:0] run_out_nx;
  assign run_n_nx   = win_n ? ((run_n == 8'hff) ? run_n : run_n + 8'd1) : 8'd0;
  assign run_out_nx = !win_w ? ((run_out == 4'hf) ? run_out : run_out + 4'd1) : 4'd0;

  logic [7:0] acq_need, lock_need;
  logic [3:0] loss_need;
  assign acq_need  = (acq_cnt  == 8'd0) ? 8'd1 : acq_cnt;
  assign lock_need = (lock_cnt == 8'd0) ? 8'd1 : lock_cnt;
  assign loss_need = (loss_cnt == 4'd0) ? 4'd1 : loss_cnt;

  logic holdoff_over;   // this edge is at least HOLD_CNT cycles after the last switch
  assign holdoff_over = ({1'b0, since} + 11'd1) >= {1'b0, hold_cnt};

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      acq <= 1'b1; lock <= 1'b0; sw <= 1'b0;
      run_n <= '0; run_out <= '0; since <= '0;
    end else if (!en) begin
      acq <= 1'b1; lock <= 1'b0; sw <= 1'b0;
      run_n <= '0; run_out <= '0; since <= '0;
    end else if (acq) begin
      // Acquisition: count narrow-window hits in a row.
      run_out <= '0;
      since   <= (since == 10'h3ff) ? since : since + 10'd1;
      if (run_n_nx >= acq_need) begin
        acq <= 1'b0; sw <= 1'b1; since <= '0; run_n <= '0;
      end else begin
        sw <= 1'b0; run_n <= run_n_nx;
      end
    end else begin
      // Tracking (ACQ off): LOCK after LOCK_CNT more hits; loss after LOSS_CNT wide misses.
      sw      <= 1'b0;
      run_out <= run_out_nx;
      since   <= (since == 10'h3ff) ? since : since + 10'd1;
      if (run_out_nx >= loss_need && holdoff_over) begin
        acq <= 1'b1; lock <= 1'b0; sw <= 1'b1; since <= '0; run_n <= '0; run_out <= '0;
      end else if (!lock) begin
        if (run_n_nx >= lock_need) begin
          lock <= 1'b1; run_n <= '0;
        end else
          run_n <= run_n_nx;
      end
    end
endmodule
