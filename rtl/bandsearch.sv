// bandsearch: picks the oscillator's coarse code and band for a target N. Clock domain: REF.
//
// Runs with the filter preset (VC = VZ = VMID) and the MASH held at M = NINT (the sequencer's
// job), so that a count of DIV over CNT_WIN REF cycles is f(VMID) / NINT * CNT_WIN / 250 MHz.
// Every trial: set the codes, wait SETTLE cycles, count one window (fcount). The error of a trial
// is E = C * NINT * 2^18 - CNT_WIN * NFIX, in VCO cycles per window times 2^18
// (NFIX = NINT * 2^18 + NFRAC): E > 0 means f(VMID) is above the target.
//   1. Coarse code, band 16: binary over K1..K0 (keep a bit while E <= 0), then the nearer of
//      K and K + 1 by |E|.                                              (2 + 2 counts)
//   2. Band within that coarse code: binary over B4..B0, then the nearer of B and B + 1. (5 + 2)
//   3. The target must lie in the chosen band's range: |E| * 256 <= SPAN * FMID * 2^18, where
//      FMID = C * NINT of the chosen band (VCO cycles per window at VMID) and SPAN is the band's
//      half-span around f(VMID) in 1/256. Else FAIL (no band reaches the target).
// DONE pulses once at the end, with FAIL, the codes and FMID (kept for the same-band test of a
// frequency change).
`timescale 1ps/1ps
module bandsearch (
  input  logic        clk,       // REF
  input  logic        rst_n,
  input  logic        clr,       // high: abandon any run (the sequencer left the state)
  input  logic        go,        // one cycle: start a search (inputs below stable until DONE)
  input  logic [4:0]  nint,
  input  logic [17:0] nfrac,
  input  logic [11:0] cnt_win,
  input  logic [7:0]  span,      // resolved (non-zero)
  output logic        cnt_go,    // to fcount
  input  logic        cnt_done,
  input  logic [15:0] cnt_val,
  output logic [1:0]  coarse,    // trial, then chosen code
  output logic [4:0]  band,
  output logic [20:0] fmid,      // chosen band: VCO cycles per window at VMID
  output logic        busy,
  output logic        done,      // one cycle
  output logic        fail       // with DONE: the target lies outside every band reached
);
  localparam logic [3:0] SETTLE = 4'd8;   // REF cycles after a code change (count pipeline: 4)

  typedef enum logic [2:0] {S_IDLE, S_CSAR, S_CN1, S_CN2, S_BSAR, S_BN1, S_BN2, S_CHK} step_t;
  step_t       step;
  logic [1:0]  ph;          // 0: set codes, 1: settle, 2: counting
  logic [3:0]  tmr;
  logic [2:0]  j;           // bit under trial
  logic [1:0]  k;           // coarse code so far
  logic [4:0]  b;           // band so far
  logic [34:0] tgt;         // CNT_WIN * NFIX
  logic signed [40:0] e1;   // error of the first of two neighbours
  logic [20:0] f1;          // its FMID

  // Error of the count just made.
  logic [20:0]        cn;
  logic signed [40:0] e;
  logic [39:0]        abs_e, abs_e1;
  assign cn     = cnt_val * nint;
  assign e      = $signed({2'b00, cn, 18'd0}) - $signed({6'd0, tgt});
  assign abs_e  = e[40]  ? 40'(-e)  : e[39:0];
  assign abs_e1 = e1[40] ? 40'(-e1) : e1[39:0];

  // Span check of the chosen band (E and FMID of the chosen one in e1, f1).
  logic [47:0] lhs, rhs;
  logic [28:0] sf;
  assign sf  = span * f1;                 // 29-bit product (assignment width)
  assign lhs = {abs_e1, 8'd0};
  assign rhs = {1'b0, sf, 18'd0};

  // Codes under trial in each step.
  logic [1:0] k_try;
  logic [4:0] b_try;
  always_comb begin
    k_try = k; b_try = b;
    case (step)
      S_CSAR: begin k_try = k | ((j == 3'd1) ? 2'd2 : 2'd1); b_try = 5'd16; end
      S_CN1:  begin b_try = 5'd16; end
      S_CN2:  begin k_try = k + 2'd1; b_try = 5'd16; end
      S_BSAR: begin b_try = b | (5'd1 << j); end
      S_BN2:  begin b_try = b + 5'd1; end
      default: ;
    endcase
  end

  assign busy = (step != S_IDLE);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      step <= S_IDLE; ph <= '0; tmr <= '0; j <= '0; k <= '0; b <= 5'd16; tgt <= '0;
      e1 <= '0; f1 <= '0; coarse <= '0; band <= 5'd16; fmid <= '0;
      cnt_go <= 1'b0; done <= 1'b0; fail <= 1'b0;
    end else begin
      cnt_go <= 1'b0; done <= 1'b0;
      if (go) begin
        step <= S_CSAR; ph <= 2'd0; j <= 3'd1; k <= 2'd0; b <= 5'd0; fail <= 1'b0;
        tgt  <= cnt_win * {nint, nfrac};
      end else if (clr) begin
        step <= S_IDLE;
      end else if (step == S_CHK) begin
        // The chosen band is (k, b) with its error in e1.
        coarse <= k; band <= b; fmid <= f1;
        fail   <= lhs > rhs;
        done   <= 1'b1;
        step   <= S_IDLE;
      end else if (step != S_IDLE) begin
        case (ph)
          2'd0: begin coarse <= k_try; band <= b_try; tmr <= SETTLE; ph <= 2'd1; end
          2'd1: if (tmr == 4'd0) begin cnt_go <= 1'b1; ph <= 2'd2; end
                else tmr <= tmr - 4'd1;
          default: if (cnt_done) begin
            ph <= 2'd0;
            case (step)
              S_CSAR: begin
                if (e <= 0) k <= k_try;                // f(VMID) at or below the target: keep
                if (j == 3'd0) step <= S_CN1; else j <= j - 3'd1;
              end
              S_CN1: begin
                e1 <= e; f1 <= cn;
                if (k == 2'd3) step <= S_BSAR; else step <= S_CN2;
                j <= 3'd4;
              end
              S_CN2: begin
                if (abs_e < abs_e1) k <= k + 2'd1;
                step <= S_BSAR; j <= 3'd4;
              end
              S_BSAR: begin
                if (e <= 0) b <= b_try;
                if (j == 3'd0) step <= S_BN1; else j <= j - 3'd1;
              end
              S_BN1: begin
                e1 <= e; f1 <= cn;
                if (b == 5'd31) step <= S_CHK; else step <= S_BN2;
              end
              S_BN2: begin
                if (abs_e < abs_e1) begin b <= b + 5'd1; e1 <= e; f1 <= cn; end
                step <= S_CHK;
              end
              default: step <= S_IDLE;
            endcase
          end
        endcase
      end
    end
endmodule
