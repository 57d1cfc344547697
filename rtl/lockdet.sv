// lockdet: lock detector and acquisition-mode control (design review R7, F11, C2, C5, G7).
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
//   Fractional class (FRAC high, W1 W0 = 01; review G7): the MASH moves each DIV edge by up to +-2
//     oscillator periods (+-0.8 ns near 2.5 GHz), past the analog fractional narrow window (about
//     500 ps) in some cycles of a perfect lock and far inside it in others, so WIN_N alone can
//     neither count a fractional lock near N = 10 nor see hundreds of ps of real error. The logic
//     holds the accumulators: lockdet_phase (below, DIV domain) predicts each DIV edge's offset D
//     (in oscillator periods, from the moduli the MASH gave), and a cycle is a hit when
//       |D| <  3/4 period: WIN_N is high (the edge is predicted well inside the analog window), and
//       |D| >= 3/8 period: EARLY has the sign of D (D > 0: DIV late, REF first, EARLY high).
//     Every cycle meets one test or both. The sign test is a window that follows N: a real error
//     e counts as a miss in the cycles with D between -e and -3/8 period (3/8 of 390 ps = 146 ps at
//     N = 10.26, 77 ps at N = 19.5), so 48 hits in a row need |e| below about 3/8 period, while the
//     loop's own response to the MASH (pllsim at tt, N = 10.26: at most 75 ps in acquisition,
//     17 ps in lock after the prediction) stays inside it. The flags are sampled on REF's falling
//     edge (half a period from the DIV edge in lock, as fcount samples the DIV count) and used
//     one cycle later with WIN_N, WIN_W and EARLY delayed to match; WIN_W (wide) and the running
//     count act as in the integer class. With FRAC low every input reaches the counts as before
//     (the integer class is unchanged: lock_tt and settle's integer case run it in transistors).
//   Fractional class, the switch point (review R7, G7; doc/failures/model-frac-residue.md): in
//     acquisition pump 2 and pump 3 put each cycle's pulse into Cz, so VZ carries the MASH's
//     pattern: a ripple that follows S, the running sum of D (S = -(e3[k-2] - e3[k-3]), within
//     +-1 period, mean zero), some tenths of a mV at tt. When ACQ falls pump 2 stops and VZ keeps
//     the ripple's value of that cycle, off its mean, which the locked loop then removes with
//     tau = Rz 10 Cz: 30 to 65 ppm of frequency error over the 129 cycles after the switch (pllsim
//     at tt). So in the fractional class ACQ falls, once ACQ_CNT hits are in, at the first hit
//     where S lies within 1/16 period of zero and D within 3/8 period (PK_SGN low and PK_POS high:
//     below), or MID_WAIT hits after ACQ_CNT if no such cycle comes (an N whose S never nears zero).
//     The flags are this cycle's (sampled on REF's fall, the DIV edge that ends the last pulse
//     before the switch), not the delayed ones the hit test pairs with WIN_N.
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
  input  logic       early,     // last cycle: REF came first (EARLY, latched with the windows)
  input  logic       frac,      // window class: 1 = fractional (W0), 0 = integer
  input  logic       pk_win,    // lockdet_phase (DIV domain): |D| < 3/4 period
  input  logic       pk_sgn,    // |D| >= 3/8 period
  input  logic       pk_pos,    // |D| >= 3/8: D > 0; |D| < 3/8: |S| < 1/16 period (the switch point)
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

  // Fractional class: the predicted offset's flags, sampled on REF's fall (the DIV edge of this
  // cycle has come by then in lock), then with the window detector's outputs one cycle later.
  logic [2:0] pk_f, pk_r;
  logic       wn_d, ww_d, ea_d;
  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) pk_f <= 3'b100;
    else        pk_f <= {pk_win, pk_sgn, pk_pos};
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin pk_r <= 3'b100; wn_d <= 1'b0; ww_d <= 1'b0; ea_d <= 1'b0; end
    else        begin pk_r <= pk_f; wn_d <= win_n; ww_d <= win_w; ea_d <= early; end
  // the fractional class's switch point: this cycle's flags say |D| < 3/8 and |S| < 1/16 period
  localparam logic [8:0] MID_WAIT = 9'd64;   // hits after ACQ_CNT without one: switch anyway
  logic mid;
  assign mid = !pk_f[1] && pk_f[0];
  logic hit_frac, hit, in_w;
  assign hit_frac = (!pk_r[2] || wn_d) && (!pk_r[1] || (ea_d == pk_r[0]));
  assign hit  = frac ? hit_frac : win_n;
  assign in_w = frac ? ww_d : win_w;

  logic [7:0] run_n_nx;
  logic [3:0] run_out_nx;
  assign run_n_nx   = hit ? ((run_n == 8'hff) ? run_n : run_n + 8'd1) : 8'd0;
  assign run_out_nx = !in_w ? ((run_out == 4'hf) ? run_out : run_out + 4'd1) : 4'd0;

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
      if (run_n_nx >= acq_need && (!frac || mid || {1'b0, run_n_nx} >= {1'b0, acq_need} + MID_WAIT
                                   || run_n_nx == 8'hff)) begin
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

// lockdet_phase: the predicted offset of each DIV edge in the fractional class (review G7).
// Clock domain: DIV (rising edge, as mash111). Active-low asynchronous reset.
//
// The divider loads the modulus on the pins at DIVOUT's rise and divides by it in the count after
// the next (spice/div.sp: the register takes M at C1's rise; pllsim's divider the same), so the
// edge of DIV clock k lies D[k] = sum over i <= k-2 of (m[i] - N) oscillator periods from where a
// divider by N exactly would put it. Only the moduli the MASH modulated count (held or with
// NFRAC = 0 it gives NINT, and D stays 0): then D = -(e3[k-2] - 2 e3[k-3] + e3[k-4]) in the MASH's
// algebra (y = f - third difference of stage 3's residue e3), bounded by +-2 periods and of mean
// zero, so a settled loop centres its phase error on it. PH holds D in 2^-18 periods. N is
// sampled while the MASH is held, as mash111 samples it (the same inputs and condition), and so is
// whether it modulates. The flags for the edge of clock k are registered at that clock:
//   PK_WIN: |D| < 3/4, PK_SGN: |D| >= 3/8, PK_POS: D > 0 where PK_SGN is high (lockdet's
//   fractional class tests the sign only there); where PK_SGN is low, PK_POS says |S| < 1/16
//   period, S the running sum of D since the MASH's release (S = -(e3[k-2] - e3[k-3]): the
//   pattern that pump 2 and pump 3 leave on VZ in acquisition; lockdet's switch point). SA holds S
//   in 2^-18 periods (|S| < 1 period: 22 bits signed hold it with room).
`timescale 1ps/1ps
/* verilator lint_off DECLFILENAME */  // a second module of this block's file
module lockdet_phase (
  input  logic        clk,      // DIV
  input  logic        rst_n,
  input  logic        held,     // mash111's HELD (DIV domain)
  input  logic [4:0]  nint,     // the MASH's N (REF domain, stable while the MASH runs)
  input  logic [17:0] nfrac,
  input  logic [4:0]  m,        // mash111's modulus register
  output logic        pk_win, pk_sgn, pk_pos
);
  localparam logic [21:0] LIM_WIN = 22'd196608;  // 3/4 period in 2^-18
  localparam logic [21:0] LIM_SGN = 22'd98304;   // 3/8 period
  localparam logic [21:0] LIM_MID = 22'd16384;   // 1/16 period (|S| for the switch point)
  logic [4:0]  nint_p, m_d;
  logic [17:0] nfrac_p;
  logic        v, v_d;                 // the modulus of this clock (and the last) was modulated
  logic signed [21:0] ph, ph_nx, y_d;
  logic [21:0] mag;
  logic signed [21:0] sa, sa_nx;
  logic [21:0] smag;
  assign y_d   = $signed({17'd0, m_d}) - $signed({17'd0, nint_p});
  assign ph_nx = v_d ? ph + (y_d <<< 18) - $signed({4'd0, nfrac_p}) : ph;
  assign mag   = ph_nx[21] ? 22'(-ph_nx) : ph_nx;
  assign sa_nx = sa + ph_nx;
  assign smag  = sa_nx[21] ? 22'(-sa_nx) : sa_nx;
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      nint_p <= 5'd16; nfrac_p <= '0; m_d <= 5'd16; v <= 1'b0; v_d <= 1'b0; ph <= '0; sa <= '0;
      pk_win <= 1'b1; pk_sgn <= 1'b0; pk_pos <= 1'b0;
    end else if (held) begin
      nint_p <= nint; nfrac_p <= nfrac; m_d <= m; v <= 1'b0; v_d <= 1'b0; ph <= '0; sa <= '0;
      pk_win <= 1'b1; pk_sgn <= 1'b0; pk_pos <= 1'b0;
    end else begin
      v   <= (nfrac_p != '0);          // mash111's FRAC_ON for the modulus it registers now
      v_d <= v;
      m_d <= m;
      ph  <= ph_nx;
      sa  <= sa_nx;
      pk_win <= mag < LIM_WIN;
      pk_sgn <= mag >= LIM_SGN;
      pk_pos <= (mag >= LIM_SGN) ? (!ph_nx[21] && (ph_nx != '0)) : (smag < LIM_MID);
    end
endmodule
/* verilator lint_on DECLFILENAME */
