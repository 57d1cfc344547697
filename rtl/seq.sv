// seq: the start-up sequencer of ALPCAP. Clock domain: REF, rising edge.
//
// States (STATE output; rtl/README.md has what every output does in each):
//   0 OFF     START low: bias off, VC and VZ preset, the MASH held. Codes kept.
//   1 BIAS    bias on, BIAS_WAIT cycles for it to settle.
//   2 PRE     VC = VZ = VMID (PREC = PREZ = 1); the MASH held and loaded with M = NINT
//             (N reaches the DIV domain only while the MASH is held); PRE_WAIT cycles.
//   3 BAND    band search (bandsearch), loop open, filter preset.
//   4..6      GAIN, SINK, SOURCE: the open-loop trims (trim), the modulus as the trim asks.
//   7 LOAD    filter preset again (PRESET_WAIT cycles), pump 3 on, ACQ on; the MASH loaded with
//             the target N, then released; then the presets open.
//   8 TRACK   loop closed; lockdet runs (ACQ, LOCK); a relock time-out starts a new search.
//   9 LOCKED  LOCK high; the fine trim runs (finetrim), and pump 3's codes are retrimmed (retrim).
//  10 CHANGE  a new N in the chosen band (C5): lockdet cleared (LOCK off, ACQ on, counts and
//             hold-off cleared), the MASH held, loaded and released, then TRACK.
//  11 FAIL    CAL_FAIL: the loop parked in PRE (bias on, presets on, MASH held).
// Transitions: START low -> OFF from anywhere. OFF -> BIAS on START (the target N is taken);
// with WARM and CAL_SKIP, OFF -> CHANGE instead (manual codes, loop closed at once, no bias wait
// and no PRE: the analog side is already up and near lock).
// Targets (G6): START and every CHG check the pins' N (NINT 10..20, NFRAC = 0 at 20); an invalid
// one is never taken: the N in force stays (and so the MASH's sequence), N_ERR says why, and a CHG
// with it changes nothing else. START with an invalid N and no valid one since reset -> FAIL.
// BIAS -> PRE. PRE -> BAND (or LOAD with CAL_SKIP: the *_SET codes, no search and no trims).
// BAND -> GAIN (FAIL if no band reaches the target).
// SOURCE -> LOAD (FAIL at a trim's end stop). LOAD -> TRACK. TRACK <-> LOCKED with LOCK.
// TRACK -> PRE after RELOCK x 16 cycles without LOCK (a new search, codes trimmed afresh);
// the RETRIES-th time in a row -> FAIL instead. CHG in TRACK/LOCKED/CHANGE -> CHANGE, which goes
// on to PRE when the target lies outside the chosen band's measured range (|f_target - FMID| >
// SPAN/256 FMID). CHG in PRE..LOAD restarts at PRE with the new target; CHG in FAIL retries from
// PRE; CHG in BIAS takes the target for the coming PRE.
// Every output is registered here (one REF cycle after the state), so the analog blocks see
// flip-flop outputs only.
`timescale 1ps/1ps
module seq (
  input  logic        clk,          // REF
  input  logic        rst_n,
  input  logic        start,
  input  logic [4:0]  nint,
  input  logic [17:0] nfrac,
  input  logic        chg,
  input  logic        cal_skip,
  input  logic        warm,         // with CAL_SKIP: START goes straight to the closed loop
  input  logic [1:0]  coarse_set,
  input  logic [4:0]  band_set, ip_set,
  input  logic [7:0]  ts_set, tz_set,
  input  logic [8:0]  fine_set,
  input  logic [7:0]  span,         // resolved (non-zero)
  input  logic [11:0] relock,       // resolved (non-zero), units of 16 REF cycles
  input  logic [11:0] cnt_win,
  input  logic [2:0]  ndiv,         // DIV edges in the last REF cycle (fcount)
  input  logic        held,         // the MASH is held (synchronised to REF)
  input  logic        ld_lock,
  // pump 3's codes retrimmed in lock (retrim, C1)
  input  logic        rt_tz_wr, rt_ts_wr,
  input  logic [7:0]  rt_tz, rt_ts,
  // band search
  output logic        bs_go, bs_clr,
  input  logic        bs_done, bs_fail,
  input  logic [1:0]  bs_coarse,
  input  logic [4:0]  bs_band,
  input  logic [20:0] bs_fmid,
  // trims
  output logic        tr_go, tr_clr,
  input  logic        tr_done, tr_fail,
  input  logic        tr_prec, tr_prez, tr_fup, tr_fdn, tr_en3,
  input  logic [1:0]  tr_msel,
  input  logic [4:0]  tr_ip,
  input  logic [7:0]  tr_ts, tr_tz,
  input  logic [1:0]  tr_phase,
  // fine trim, lock detector, MASH
  output logic        ft_run, ft_load,
  output logic [8:0]  ft_init,
  output logic        ld_en,
  output logic        mash_hold,
  output logic [4:0]  mash_nint,
  output logic [17:0] mash_nfrac,
  output logic [4:0]  tnint,        // the target N (for the trims' gain target)
  output logic [17:0] tnfrac,
  // to the pins (registered)
  output logic        en, prec, prez, fup, fdn, en3, acq_ok,
  output logic [1:0]  w,
  output logic [1:0]  coarse,
  output logic [4:0]  band, ip,
  output logic [7:0]  ts, tz,
  output logic        cal_fail,
  output logic [1:0]  n_err,        // why the last target taken was refused (G6): 0 none,
                                    // 1 NINT < 10, 2 NINT > 20, 3 NINT = 20 with NFRAC
  output logic [3:0]  state
);
  localparam logic [15:0] BIAS_WAIT   = 16'd128;  // 512 ns: bias and VMID settle
  // VC and VZ reach VMID through the preset switches and VMID's source: Cz (13.2 pF) through
  // 10.7 + 17.5 kohm is a 0.38 us time constant at tt, and the filter's settling bench (lf_settle)
  // gives 2.7 us at ss; 64 and 32 cycles left Cz 0.13 V away (pllsim, doc/failures/rtl-preset-wait.md).
  localparam logic [15:0] PRE_WAIT    = 16'd1024; // 4.1 us: VC, VZ to VMID through the presets
  localparam logic [15:0] PRESET_WAIT = 16'd1024; // 4.1 us: back to VMID after the trims' ramps
  localparam logic [7:0]  HS_TMO      = 8'd255;   // MASH hand-shake time-out (DIV absent)
  localparam logic [1:0]  RETRIES     = 2'd3;     // relock time-outs in a row before FAIL

  typedef enum logic [3:0] {
    ST_OFF = 4'd0, ST_BIAS = 4'd1, ST_PRE = 4'd2, ST_BAND = 4'd3, ST_TRIM = 4'd4,
    ST_LOAD = 4'd7, ST_TRACK = 4'd8, ST_LOCKED = 4'd9, ST_CHANGE = 4'd10, ST_FAIL = 4'd11
  } st_t;
  st_t st;
  logic [1:0]  sub;          // sub-step of PRE, LOAD, CHANGE
  logic [15:0] tmr;          // state timer (also the relock timer in TRACK)
  logic [7:0]  hto;          // hand-shake time-out
  logic [1:0]  retries;
  logic [1:0]  coarse_q;
  logic [4:0]  band_q, ip_q;
  logic [7:0]  ts_q, tz_q;
  logic [20:0] fmid_q;       // chosen band's FMID; 0 = no measured range (manual codes)

  // ---- the target N (G6) -----------------------------------------------------------------------
  // A target is checked where START or CHG takes it: only a valid N reaches TNINT/TNFRAC (and so
  // the MASH): NINT 10..20, and 20 only with NFRAC = 0, so that the MASH's -3..+4 keeps M inside
  // the divider's 7..24. An invalid target leaves the last valid N in force and sets N_ERR to the
  // reason (cleared by the next valid target); at START with no valid N taken since reset the loop
  // parks in FAIL (CAL_FAIL), M staying at its reset value 16.
  logic [1:0] why_in;        // the pins' target: 0 valid, else the reason
  assign why_in = (nint < 5'd10) ? 2'd1 : (nint > 5'd20) ? 2'd2 :
                  (nint == 5'd20 && nfrac != '0) ? 2'd3 : 2'd0;
  logic have_n;              // a valid target has been taken since reset

  // Same-band test of a new target (registered products, valid one cycle after the target).
  logic [34:0] p_tgt;        // CNT_WIN * NFIX
  logic [28:0] p_span;       // SPAN * FMID
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin p_tgt <= '0; p_span <= '0; end
    else begin p_tgt <= cnt_win * {tnint, tnfrac}; p_span <= span * fmid_q; end
  logic signed [40:0] e_chg;
  logic [39:0] abs_chg;
  logic in_band;
  assign e_chg   = $signed({2'b00, fmid_q, 18'd0}) - $signed({6'd0, p_tgt});
  assign abs_chg = e_chg[40] ? 40'(-e_chg) : e_chg[39:0];
  assign in_band = cal_skip || (fmid_q == '0) || ({abs_chg, 8'd0} <= {1'b0, p_span, 18'd0});

  // ---- the MASH's N: written only while the MASH is held (HELD seen in the REF domain) ----------
  logic [4:0]  want_nint;
  assign want_nint = (st == ST_TRIM && tr_msel == 2'd1) ? 5'd24 :
                     (st == ST_TRIM && tr_msel == 2'd2) ? 5'd7  : tnint;
  logic       same;
  logic [2:0] age;           // REF cycles since the last write (saturates)
  logic [2:0] nd;            // DIV edges counted since then, after the count pipeline (saturates)
  logic       mash_ready;    // held, N in place and sampled by at least 3 DIV edges
  assign same       = (mash_nint == want_nint) && (mash_nfrac == tnfrac);
  assign mash_ready = held && same && (age >= 3'd4) && (nd >= 3'd3);
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin mash_nint <= 5'd16; mash_nfrac <= '0; age <= '0; nd <= '0; end
    else if (mash_hold && held && !same) begin
      mash_nint <= want_nint; mash_nfrac <= tnfrac; age <= '0; nd <= '0;
    end else begin
      age <= (age == 3'd7) ? age : age + 3'd1;
      if (age >= 3'd4) nd <= (4'(nd) + 4'(ndiv) > 4'd7) ? 3'd7 : nd + ndiv;
    end

  // ---- state machine ------------------------------------------------------------------------
  logic hs_to;
  assign hs_to = (hto == HS_TMO);
  logic [15:0] relock_cyc;
  assign relock_cyc = {relock, 4'd0};

  // CHG with a valid target acts as it always did; CHG with an invalid one changes nothing but
  // N_ERR (the state, its timers and the MASH go on with the N in force).
  logic chg_ok;
  assign chg_ok = chg && (why_in == 2'd0);
  task automatic take();     // only where the pins' target is valid
    tnint <= nint; tnfrac <= nfrac; have_n <= 1'b1;
  endtask

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      st <= ST_OFF; sub <= '0; tmr <= '0; hto <= '0; retries <= '0;
      tnint <= 5'd16; tnfrac <= '0; mash_hold <= 1'b1; have_n <= 1'b0; n_err <= 2'd0;
      coarse_q <= 2'd0; band_q <= 5'd16; ip_q <= 5'd16; ts_q <= 8'h80; tz_q <= 8'h80; fmid_q <= '0;
      bs_go <= 1'b0; tr_go <= 1'b0; ft_load <= 1'b0; ft_init <= 9'd256;
    end else begin
      bs_go <= 1'b0; tr_go <= 1'b0; ft_load <= 1'b0;
      hto <= hs_to ? hto : hto + 8'd1;
      // In LOCKED the retrim steps pump 3's codes (it runs only there; the states below that
      // load codes never see a write).
      if (rt_tz_wr) tz_q <= rt_tz;
      if (rt_ts_wr) ts_q <= rt_ts;
      if (start && st != ST_OFF && chg) n_err <= why_in;   // every CHG is checked (START: below)
      if (!start) begin
        st <= ST_OFF; mash_hold <= 1'b1;
      end else case (st)
        ST_OFF: begin
          retries <= '0; n_err <= why_in;
          if (why_in == 2'd0) take();
          if (why_in != 2'd0 && !have_n) begin
            // No valid N since reset: parked (bias on, presets on, MASH held at its reset N).
            st <= ST_FAIL; mash_hold <= 1'b1;
          end else if (warm && cal_skip) begin
            // Warm start: the analog side is biased and near lock already; manual codes, the
            // loop closed at once (CHANGE loads the MASH, then TRACK).
            coarse_q <= coarse_set; band_q <= band_set; ip_q <= ip_set;
            ts_q <= ts_set; tz_q <= tz_set; fmid_q <= '0;
            ft_load <= 1'b1; ft_init <= fine_set;
            st <= ST_CHANGE; sub <= 2'd0; mash_hold <= 1'b1;
          end else begin
            st <= ST_BIAS; tmr <= BIAS_WAIT;
          end
        end
        ST_BIAS: begin
          if (chg_ok) take();
          if (tmr != '0) tmr <= tmr - 16'd1;
          else begin st <= ST_PRE; sub <= '0; tmr <= PRE_WAIT; hto <= '0; mash_hold <= 1'b1; end
        end
        ST_PRE: begin
          if (tmr != '0) tmr <= tmr - 16'd1;
          if (chg_ok) begin
            take(); tmr <= PRE_WAIT; hto <= '0;
          end else if (tmr == '0 && (mash_ready || hs_to)) begin
            if (cal_skip) begin
              coarse_q <= coarse_set; band_q <= band_set; ip_q <= ip_set;
              ts_q <= ts_set; tz_q <= tz_set; fmid_q <= '0;
              ft_load <= 1'b1; ft_init <= fine_set;
              st <= ST_LOAD; sub <= '0; tmr <= PRESET_WAIT; hto <= '0;
            end else begin
              ft_load <= 1'b1; ft_init <= 9'd256;
              st <= ST_BAND; bs_go <= 1'b1;
            end
          end
        end
        ST_BAND: begin
          if (chg_ok) begin
            take(); st <= ST_PRE; tmr <= PRE_WAIT; hto <= '0;
          end else if (bs_done) begin
            // The searched codes are kept on a failure too (the bring-up code reports them).
            coarse_q <= bs_coarse; band_q <= bs_band; fmid_q <= bs_fail ? '0 : bs_fmid;
            if (bs_fail) st <= ST_FAIL;
            else begin st <= ST_TRIM; tr_go <= 1'b1; end
          end
        end
        ST_TRIM: begin
          if (chg_ok) begin
            take(); st <= ST_PRE; tmr <= PRE_WAIT; hto <= '0;
          end else if (tr_done) begin
            ip_q <= tr_ip; ts_q <= tr_ts; tz_q <= tr_tz;
            if (tr_fail) st <= ST_FAIL;
            else begin st <= ST_LOAD; sub <= '0; tmr <= PRESET_WAIT; hto <= '0; end
          end
        end
        ST_LOAD: begin
          if (tmr != '0) tmr <= tmr - 16'd1;
          if (chg_ok) begin
            take(); st <= ST_PRE; tmr <= PRE_WAIT; hto <= '0;
          end else if (sub == 2'd0) begin
            // N in place, presets settled: release the MASH.
            if (tmr == '0 && (mash_ready || hs_to)) begin mash_hold <= 1'b0; sub <= 2'd1; hto <= '0; end
          end else if (!held || hs_to) begin
            st <= ST_TRACK; tmr <= '0;
          end
        end
        ST_TRACK, ST_LOCKED: begin
          if (chg_ok) begin
            take(); st <= ST_CHANGE; sub <= '0;
          end else if (ld_lock) begin
            st <= ST_LOCKED; tmr <= '0; retries <= '0;
          end else if (tmr + 16'd1 >= relock_cyc) begin
            // No LOCK for RELOCK x 16 cycles: a new search, or FAIL after RETRIES of them.
            if (retries + 2'd1 >= RETRIES) st <= ST_FAIL;
            else begin
              retries <= retries + 2'd1;
              st <= ST_PRE; tmr <= PRE_WAIT; hto <= '0; mash_hold <= 1'b1;
            end
          end else begin
            st <= ST_TRACK; tmr <= tmr + 16'd1;
          end
        end
        ST_CHANGE: begin
          if (chg_ok) begin
            take(); sub <= '0;
          end else case (sub)
            2'd0: sub <= 2'd1;                         // products of the new target settle
            2'd1: begin
              if (!in_band) begin
                st <= ST_PRE; tmr <= PRE_WAIT; hto <= '0; mash_hold <= 1'b1;
              end else begin sub <= 2'd2; mash_hold <= 1'b1; hto <= '0; end
            end
            2'd2: if (mash_ready || hs_to) begin mash_hold <= 1'b0; sub <= 2'd3; hto <= '0; end
            default: if (!held || hs_to) begin st <= ST_TRACK; tmr <= '0; end
          endcase
        end
        default: begin   // ST_FAIL: parked in PRE until START falls or a new target comes
          mash_hold <= 1'b1;
          if (chg_ok) begin
            take(); retries <= '0;
            st <= ST_PRE; tmr <= PRE_WAIT; hto <= '0;
          end
        end
      endcase
    end

  assign bs_clr = (st != ST_BAND);
  assign tr_clr = (st != ST_TRIM);
  assign ft_run = (st == ST_LOCKED);
  assign ld_en  = (st == ST_TRACK || st == ST_LOCKED);

  // ---- outputs, registered --------------------------------------------------------------------
  logic o_en, o_prec, o_prez, o_fup, o_fdn, o_en3, o_acq, o_fail;
  always_comb begin
    o_en = 1'b1; o_prec = 1'b1; o_prez = 1'b1; o_fup = 1'b0; o_fdn = 1'b0; o_en3 = 1'b0;
    o_acq = 1'b0; o_fail = 1'b0;
    // Wherever the presets hold VC and VZ with nothing to measure (BIAS, PRE, BAND, LOAD, FAIL),
    // FUP = FDN = 1 holds each pump's two legs on against each other: the detector's own pulses
    // (the loop is open, so one side is wide every cycle) would otherwise drive Ip through the
    // switches' resistance and move VC off VMID while the band search counts
    // (doc/failures/model-band-search-pumps-on.md). The window detector then sees no net pulse.
    case (st)
      ST_OFF:  o_en = 1'b0;
      ST_TRIM: begin o_prec = tr_prec; o_prez = tr_prez; o_fup = tr_fup; o_fdn = tr_fdn; o_en3 = tr_en3; end
      ST_LOAD: begin o_en3 = 1'b1; o_acq = 1'b1; o_fup = 1'b1; o_fdn = 1'b1; end
      ST_BIAS, ST_PRE, ST_BAND: begin o_fup = 1'b1; o_fdn = 1'b1; end
      ST_TRACK, ST_LOCKED, ST_CHANGE: begin o_prec = 1'b0; o_prez = 1'b0; o_en3 = 1'b1; o_acq = 1'b1; end
      ST_FAIL: begin o_fail = 1'b1; o_fup = 1'b1; o_fdn = 1'b1; end
      default: ;
    endcase
  end
  logic [3:0] o_state;
  assign o_state = (st == ST_TRIM) ? 4'd4 + {2'd0, tr_phase} : st;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      en <= 1'b0; prec <= 1'b1; prez <= 1'b1; fup <= 1'b0; fdn <= 1'b0; en3 <= 1'b0; acq_ok <= 1'b0;
      w <= 2'b00; coarse <= 2'd0; band <= 5'd16; ip <= 5'd16; ts <= 8'h80; tz <= 8'h80;
      cal_fail <= 1'b0; state <= 4'd0;
    end else begin
      en <= o_en; prec <= o_prec; prez <= o_prez; fup <= o_fup; fdn <= o_fdn; en3 <= o_en3;
      acq_ok <= o_acq; cal_fail <= o_fail; state <= o_state;
      w      <= (mash_nfrac != '0) ? 2'b01 : 2'b00;
      coarse <= (st == ST_BAND) ? bs_coarse : coarse_q;
      band   <= (st == ST_BAND) ? bs_band   : band_q;
      ip     <= (st == ST_TRIM) ? tr_ip : ip_q;
      ts     <= (st == ST_TRIM) ? tr_ts : ts_q;
      tz     <= (st == ST_TRIM) ? tr_tz : tz_q;
    end
endmodule
