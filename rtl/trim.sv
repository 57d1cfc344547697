// trim: the open-loop trims after the band search: gain (Ip DAC), pump-3 sink and source codes.
// Clock domain: REF. Every figure is a count of DIV over CNT_WIN REF cycles (fcount); pump 1's
// large leg and pump 2 stay off (ACQ low, the sequencer's job), so pump 1 means its small leg Ip.
//
// While a forced UP runs, the PFD's DN side still pulses from REF against DIV; the modulus is set
// to 24 (MSEL = 1) so that DIV is slower than REF and each DN pulse lasts only t_rst. While a
// forced DN runs the modulus is 7 (MSEL = 2) for the same reason. The MASH is held throughout.
//
// Measurements (controls as the outputs below; SETTLE = 8, PRESET = 1024 REF cycles). Wherever the
// presets hold VC or VZ and nothing is forced, pump 1's two legs are held on against each other
// (FUP = FDN = 1, EN3 = 0: the HOLD), so the detector's own pulses can't pull the held nodes away
// from VMID through the switches' resistance (doc/failures/model-band-search-pumps-on.md):
//   BASE  VC, VZ preset to VMID (PREC = PREZ = 1), HOLD, PRESET cycles first         -> C0
//   KICK  VZ held (PREZ = 1), VC free, FUP with EN3 at the null code TZ0 (below):
//         pump 1 sources Iup1 into VC, pump 3 draws Isink3 = Iup1 out of VZ, so the current in
//         the VZ switch and VMID's source is Iup1 - Isink3 = 0 and VC = VMID + Iup1 Rz exactly:
//         the holding impedance drops out (doc/failures/model-gain-kick-through-prez.md)  -> C1
//   ramp kinds: PRESET cycles with both presets on (HOLD), then both released and a forced ramp,
//     then a HOLD with FUP = FDN = 1 and EN3 = 0 (pump 1's two legs cancel: VC and VZ keep the
//     ramp's charge, less pump 1's own UP/DN mismatch, which is the same for every ramp and cancels
//     in each comparison below), SETTLE, then the count:
//       H  no ramp                                                              -> CH
//       A  FUP with EN3 on, 10 L cycles  (charge (Iup1 - Isink3) * 10 L T)        -> CA
//       B  FUP with EN3 off, L cycles    (charge Iup1 * L T)                      -> CB
//       C  FDN with EN3 on, 10 L cycles  (charge -(Idn1 - Isrc3) * 10 L T)        -> CC
//     L = RAMP_CNT (resolved non-zero).
// Steps:
//   0. Null code (for the kick): CH, then binary over TZ (more sink, lower CA): keep a bit while
//      CA >= CH, i.e. Isink3 = Iup1 (pump 3's sink DAC reaches 1.35 Ip; every pump leg follows
//      the Ip code from one reference, spice/bias.sp, so TZ0 holds at every Ip code tried).
//   1. Gain (R6, C3): C0, then binary over the Ip code P4..P0 with TZ = TZ0: keep a bit while
//      (C1 - C0) * 24 <= GAIN_TARGET * N (both in VCO cycles a window: C1 - C0 is counted at
//      M = 24, GAIN_TARGET is the count difference at M = N). So Ip Rz KVCO / N is held.
//   2. Sink (TZ): CH, CB, then binary over TZ (more sink, lower CA): keep a bit while CA >= CB,
//      i.e. Iup1 - Isink3 = Iup1 / 10 (0.1 Ip, the lever's difference).
//   3. Source (TS): CA at the chosen TZ, then binary over TS (more source, higher CC): keep a bit
//      while CC <= 2 CH - CA, i.e. Idn1 - Isrc3 = Iup1 - Isink3.
// End stops (R5, F7): after each binary search the chosen code is measured again; a code at 0 or
// at full scale whose figure still lies beyond the target by more than a tolerance (gain: 1/32
// of the target; sink and source: 1/16 of CB - CH, about 1.3 code steps) fails the calibration,
// and so does a forced UP that moves nothing (CB <= CH), or a null code at 0 or 255 (WHY = gain).
// FAIL comes with DONE; WHY names the step.
`timescale 1ps/1ps
module trim (
  input  logic        clk,       // REF
  input  logic        rst_n,
  input  logic        clr,       // high: abandon any run (the sequencer left the state)
  input  logic        go,        // one cycle: start (inputs below stable until DONE)
  input  logic [4:0]  nint,
  input  logic [17:0] nfrac,
  input  logic [15:0] gain_target,
  input  logic [7:0]  ramp,      // L, resolved (non-zero)
  output logic        cnt_go,    // to fcount
  input  logic        cnt_done,
  input  logic [15:0] cnt_val,
  output logic        prec, prez, fup, fdn, en3,
  output logic [1:0]  msel,      // modulus wanted: 0 = NINT, 1 = 24, 2 = 7
  output logic [4:0]  ip,
  output logic [7:0]  ts, tz,
  output logic [1:0]  phase,     // 0 gain, 1 sink, 2 source (for the sequencer's STATE)
  output logic        busy,
  output logic        done,      // one cycle
  output logic        fail,      // with DONE, held until the next GO
  output logic [1:0]  why        // 1 gain, 2 sink, 3 source
);
  localparam logic [11:0] SETTLE = 12'd8;
  localparam logic [11:0] PRESET = 12'd1024;  // 4.1 us: Cz back to VMID through the switches (seq.sv)

  typedef enum logic [3:0] {T_IDLE, N_H, N_TRY, G_BASE, G_TRY, G_FIN, S_H, S_B, S_TRY, S_FIN, R_TRY, R_FIN} step_t;
  typedef enum logic [2:0] {K_BASE, K_KICK, K_H, K_A, K_B, K_C} kind_t;
  typedef enum logic [1:0] {MP_PRE, MP_RAMP, MP_SET, MP_CNT} mp_t;

  step_t step;
  kind_t mk;
  mp_t   mp;
  logic [11:0] tmr;
  logic [2:0]  j;
  logic [4:0]  ip_q;
  logic [7:0]  ts_q, tz_q, tz0;   // tz0: the null code of the kick (step 0)
  logic signed [17:0] c0, ch, cb, ca;

  // Trial codes.
  logic [4:0] ip_try;
  logic [7:0] tz_try, ts_try;
  assign ip_try = ip_q | (5'd1 << j);
  assign tz_try = tz_q | (8'd1 << j);
  assign ts_try = ts_q | (8'd1 << j);
  always_comb begin
    ip = ip_q; tz = tz_q; ts = ts_q;
    if (step == G_TRY) ip = ip_try;
    if (step == N_TRY || step == S_TRY) tz = tz_try;
    if (step == G_BASE || step == G_TRY || step == G_FIN) tz = tz0;
    if (step == R_TRY) ts = ts_try;
  end

  // Controls of the measurement under way.
  always_comb begin
    prec = 1'b0; prez = 1'b0; fup = 1'b0; fdn = 1'b0; en3 = 1'b0; msel = 2'd1;
    if (step != T_IDLE)
      case (mk)
        K_BASE: begin prec = 1'b1; prez = 1'b1; fup = 1'b1; fdn = 1'b1; end   // HOLD at VMID
        K_KICK: begin prez = 1'b1; fup = 1'b1; en3 = 1'b1; end                // pump 3 at TZ0
        default:
          case (mp)
            MP_PRE:  begin prec = 1'b1; prez = 1'b1; fup = 1'b1; fdn = 1'b1; msel = (mk == K_C) ? 2'd2 : 2'd1; end
            MP_RAMP: begin
              fup  = (mk != K_C);
              fdn  = (mk == K_C);
              en3  = (mk != K_B);
              msel = (mk == K_C) ? 2'd2 : 2'd1;
            end
            default: begin fup = 1'b1; fdn = 1'b1; end   // HOLD
          endcase
      endcase
  end

  // Figures of the count just made.
  logic signed [17:0] c, dl, tgt_c, tol_s;
  logic [21:0] dl24;            // (C1 - C0) * 24, 0 when negative
  logic [38:0] gprod;
  logic [20:0] gt, tol_g;
  assign c     = $signed({2'b00, cnt_val});
  assign dl    = c - c0;
  assign dl24  = dl[17] ? 22'd0 : 22'(dl[16:0]) * 22'd24;
  assign gprod = gain_target * {nint, nfrac};
  assign gt    = 21'(gprod >> 18);
  assign tol_g = gt >> 5;
  assign tgt_c = (ch <<< 1) - ca;
  assign tol_s = ((cb - ch) >>> 4) > 18'sd1 ? ((cb - ch) >>> 4) : 18'sd1;

  logic [11:0] ramp_len;        // ramp of the kind under way, in REF cycles
  assign ramp_len = (mk == K_B) ? {4'd0, ramp} : 12'(ramp) * 12'd10;

  assign busy  = (step != T_IDLE);
  assign phase = (step == N_H || step == N_TRY || step == G_BASE || step == G_TRY || step == G_FIN) ? 2'd0 :
                 (step == S_H || step == S_B || step == S_TRY || step == S_FIN) ? 2'd1 : 2'd2;

  // Start a measurement of kind k (next cycle on).
  task automatic meas(input kind_t k);
    mk <= k;
    // BASE waits PRESET cycles too: it follows the null code's last ramp, which leaves VC and VZ up
    // to 50 mV off VMID, and the presets need about 4 us to pull them back (with 8 cycles the count
    // C0 read low and the gain trim chose Ip about 1.5 times too low: doc/failures/rtl-gain-base-settle.md)
    if (k == K_KICK) begin mp <= MP_SET; tmr <= SETTLE - 12'd1; end
    else             begin mp <= MP_PRE; tmr <= PRESET - 12'd1; end
  endtask

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      step <= T_IDLE; mk <= K_BASE; mp <= MP_SET; tmr <= '0; j <= '0;
      ip_q <= 5'd16; ts_q <= 8'h80; tz_q <= 8'h80; tz0 <= 8'h80;
      c0 <= '0; ch <= '0; cb <= '0; ca <= '0;
      cnt_go <= 1'b0; done <= 1'b0; fail <= 1'b0; why <= '0;
    end else begin
      cnt_go <= 1'b0; done <= 1'b0;
      if (go) begin
        step <= N_H; ip_q <= 5'd16; ts_q <= 8'h80; tz_q <= 8'h80; tz0 <= 8'h80; fail <= 1'b0; why <= '0;
        meas(K_H);
      end else if (clr) begin
        step <= T_IDLE;
      end else if (step != T_IDLE) begin
        case (mp)
          MP_PRE:  if (tmr != 12'd0) tmr <= tmr - 12'd1;
                   else if (mk == K_H || mk == K_BASE) begin mp <= MP_SET; tmr <= SETTLE - 12'd1; end
                   else begin mp <= MP_RAMP; tmr <= ramp_len - 12'd1; end
          MP_RAMP: if (tmr != 12'd0) tmr <= tmr - 12'd1;
                   else begin mp <= MP_SET; tmr <= SETTLE - 12'd1; end
          MP_SET:  if (tmr != 12'd0) tmr <= tmr - 12'd1;
                   else begin mp <= MP_CNT; cnt_go <= 1'b1; end
          default: if (cnt_done) begin
            case (step)
              N_H: begin ch <= c; step <= N_TRY; j <= 3'd7; tz_q <= 8'd0; meas(K_A); end
              N_TRY: begin
                if (c >= ch) tz_q <= tz_try;
                if (j == 3'd0) begin
                  // the null code; every trial kept (or none) means no code reaches Isink3 = Iup1
                  tz0 <= (c >= ch) ? tz_try : tz_q;
                  if (((c >= ch) ? tz_try : tz_q) == 8'hff || ((c >= ch) ? tz_try : tz_q) == 8'h00) begin
                    fail <= 1'b1; why <= 2'd1; done <= 1'b1; step <= T_IDLE;
                  end else begin step <= G_BASE; meas(K_BASE); end
                end else begin j <= j - 3'd1; meas(K_A); end
              end
              G_BASE: begin c0 <= c; step <= G_TRY; j <= 3'd4; ip_q <= 5'd0; meas(K_KICK); end
              G_TRY: begin
                if (dl24 <= 22'(gt)) ip_q <= ip_try;
                if (j == 3'd0) step <= G_FIN; else j <= j - 3'd1;
                meas(K_KICK);
              end
              G_FIN: begin
                if ((ip_q == 5'd31 && dl24 + 22'(tol_g) < 22'(gt)) ||
                    (ip_q == 5'd0  && dl24 > 22'(gt) + 22'(tol_g))) begin
                  fail <= 1'b1; why <= 2'd1; done <= 1'b1; step <= T_IDLE;
                end else begin step <= S_H; meas(K_H); end
              end
              S_H: begin ch <= c; step <= S_B; meas(K_B); end
              S_B: begin
                cb <= c;
                if (c <= ch) begin fail <= 1'b1; why <= 2'd2; done <= 1'b1; step <= T_IDLE; end
                else begin step <= S_TRY; j <= 3'd7; tz_q <= 8'd0; meas(K_A); end
              end
              S_TRY: begin
                if (c >= cb) tz_q <= tz_try;
                if (j == 3'd0) step <= S_FIN; else j <= j - 3'd1;
                meas(K_A);
              end
              S_FIN: begin
                ca <= c;
                if ((tz_q == 8'hff && c > cb + tol_s) || (tz_q == 8'h00 && c + tol_s < cb)) begin
                  fail <= 1'b1; why <= 2'd2; done <= 1'b1; step <= T_IDLE;
                end else begin step <= R_TRY; j <= 3'd7; ts_q <= 8'd0; meas(K_C); end
              end
              R_TRY: begin
                if (c <= tgt_c) ts_q <= ts_try;
                if (j == 3'd0) step <= R_FIN; else j <= j - 3'd1;
                meas(K_C);
              end
              R_FIN: begin
                if ((ts_q == 8'hff && c + tol_s < tgt_c) || (ts_q == 8'h00 && c > tgt_c + tol_s)) begin
                  fail <= 1'b1; why <= 2'd3;
                end
                done <= 1'b1; step <= T_IDLE;
              end
              default: step <= T_IDLE;
            endcase
          end
        endcase
      end
    end
endmodule

// gainhold: the gain held over a change of N within the band (review G8). Clock domain: REF.
//
// The gain trim sets the Ip code so that Ip Rz KVCO / N meets its target at the N it was made at
// (N_CAL), with the kick at VMID. A change of N within the band (CHANGE, C5) keeps the band and moves
// VC along it, and the loop's gain follows Ip KVCO(VC) / N. Two factors therefore step the code:
//   IP = IP_CAL + round(G(N) - G(N_CAL) + H(G(N) - G(N_CAL))),  G(N) = ln N / ln r,
// r = 1.0410, the Ip DAC's mean ratio a code (bench model at tt: code 0 to 31 span 0.518 to 1.802
// of code 16: 3.48 = r^31), so G(N) - G(N_CAL) is the move in codes of ln N, and
//   H(d) = ln(KVCO(f_VMID) / KVCO(f_VMID r^d)) / ln r
// is the oscillator's gain along its band: the ring tuned through a resistor (spice/vco.sp, G1) is
// steepest near VMID and flatter towards both ends of the usable VC, so a 10 % step's end needs
// more Ip than 1 / N alone gives (the locked crossover fell to 0.91 MHz at tt at the same-band
// span's lower edge without H, doc/failures/loop-vcr-span-edge-gain.md). G is a table of 16 G(n)
// at n = 10..21, interpolated linearly in the fraction (ln's curvature between two integers leaves
// at most 0.03 of a code); H is a table of 13 points at d = -6..+6 codes, interpolated linearly,
// ends held. H's values are fixed, one set for every corner: the mean over every band and coarse
// code of the ring's curve as the model bench measured it at tt (tools/kvco_shape.py on its
// params.txt; the run is named at h_tab). N_CAL follows the target in every state but TRACK,
// LOCKED and CHANGE (the calibration, the manual codes' LOAD and any new search take it), so the
// codes of a calibration, and the pins during it, are those of the trim alone; the stepped code
// reaches the pins only after a change of N, from a flip-flop (the select is a flip-flop too, and
// both change on one edge while IP_IN stands still).
`timescale 1ps/1ps
/* verilator lint_off DECLFILENAME */  // a second module of this block's file
module gainhold (
  input  logic        clk,       // REF
  input  logic        rst_n,
  input  logic [3:0]  state,     // the sequencer's STATE (registered)
  input  logic [4:0]  tnint,     // the target N (sequencer)
  input  logic [17:0] tnfrac,
  input  logic [4:0]  ip_in,     // the sequencer's Ip code
  output logic [4:0]  ip         // to the pins
);
  // 16 G(n) - 16 G(10), n = 10..21 (16 / ln 1.0410 = 398.6 a unit of ln)
  function automatic logic [8:0] g_tab(input logic [4:0] n);
    case (n)
      5'd10: g_tab = 9'd0;   5'd11: g_tab = 9'd38;  5'd12: g_tab = 9'd72;  5'd13: g_tab = 9'd104;
      5'd14: g_tab = 9'd134; 5'd15: g_tab = 9'd161; 5'd16: g_tab = 9'd187; 5'd17: g_tab = 9'd211;
      5'd18: g_tab = 9'd234; 5'd19: g_tab = 9'd255; 5'd20: g_tab = 9'd276; 5'd21: g_tab = 9'd295;
      default: g_tab = (n < 5'd10) ? 9'd0 : 9'd295;   // outside 10..21: the ends (the sequencer refuses such N)
    endcase
  endfunction
  function automatic logic [9:0] g16(input logic [4:0] n, input logic [17:0] f);
    logic [8:0]  a, b;
    logic [23:0] p;
    a = g_tab(n);
    b = g_tab(n + 5'd1);
    p = 24'(b - a) * 24'(f);
    g16 = {1'b0, a} + 10'(p >> 18);
  endfunction

  // H at d16 = -96, -80, .., +96 (sixteenths of a code), from
  // tools/kvco_shape.py on the model bench's params.txt at tt (bench model, tt, schematic, the ring
  // of spice/vco.sp with the osc deck's VC levels over the usable VC, 2026-12-21; the mean of 12 bands)
  function automatic logic signed [10:0] h_pt(input logic [3:0] i);
    case (i)
      4'd0: h_pt = 11'sd152; 4'd1: h_pt = 11'sd169; 4'd2: h_pt = 11'sd164; 4'd3: h_pt = 11'sd130;
      4'd4: h_pt = 11'sd73; 4'd5: h_pt = 11'sd22; 4'd6: h_pt = 11'sd0; 4'd7: h_pt = 11'sd1;
      4'd8: h_pt = 11'sd27; 4'd9: h_pt = 11'sd45; 4'd10: h_pt = 11'sd52; 4'd11: h_pt = 11'sd49;
      4'd12: h_pt = 11'sd26;
      default: h_pt = 11'sd0;
    endcase
  endfunction
  function automatic logic signed [10:0] h16(input logic signed [10:0] d);
    logic signed [11:0] u;
    logic [3:0]         i;
    logic signed [15:0] p;
    u = 12'(d) + 12'sd96;
    if (u <= 12'sd0) h16 = h_pt(4'd0);
    else if (u >= 12'sd192) h16 = h_pt(4'd12);
    else begin
      i = u[7:4];
      p = 16'(h_pt(i + 4'd1) - h_pt(i)) * $signed({12'd0, u[3:0]});
      h16 = h_pt(i) + 11'(p >>> 4);
    end
  endfunction

  logic [4:0]  ncal_i;
  logic [17:0] ncal_f;
  logic        track;
  assign track = (state == 4'd8) || (state == 4'd9) || (state == 4'd10);
  logic signed [10:0] d16;
  logic signed [11:0] t16;
  logic signed [6:0]  dcode;
  logic signed [7:0]  sum;
  assign d16   = $signed({1'b0, g16(tnint, tnfrac)}) - $signed({1'b0, g16(ncal_i, ncal_f)});
  assign t16   = 12'(d16) + 12'(h16(d16));
  assign dcode = 7'((t16 + 12'sd8) >>> 4);
  assign sum   = $signed({3'b000, ip_in}) + 8'(dcode);

  logic       step_q;
  logic [4:0] ip_q;
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin ncal_i <= 5'd16; ncal_f <= '0; step_q <= 1'b0; ip_q <= 5'd16; end
    else begin
      if (!track) begin ncal_i <= tnint; ncal_f <= tnfrac; end
      step_q <= track && (dcode != 7'sd0);
      ip_q   <= (sum < 8'sd0) ? 5'd0 : (sum > 8'sd31) ? 5'd31 : sum[4:0];
    end
  assign ip = step_q ? ip_q : ip_in;
endmodule
/* verilator lint_on DECLFILENAME */
