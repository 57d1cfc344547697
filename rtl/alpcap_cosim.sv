// alpcap_cosim: the whole logic (alpcap_logic) as one d_cosim top for the transistor loop decks.
// Not for synthesis: a simulation wrapper around the synthesisable rtl/alpcap_logic.sv.
//
// One input vector and one output vector (d_cosim rule). ivlng maps the FIRST node of each
// d_cosim vector to the MOST significant bit.
//   din [5:0]  = {rst_n, ref, div, win_n, win_w, early}            (unchanged from the first cut)
//   dout[15:0] = {lock, cal_fail, enb, prec, prez, fup, fdn, en3b, acqb, w1, w0, m4b, m3, m2, m1, m0}
//     dout[15] lock, [14] cal_fail, [13] enb, [12] prec, [11] prez, [10] fup, [9] fdn, [8] en3b,
//     [7] acqb, [6:5] w, [4:0] M4..M0 (M4 inverted).
//   The coarse code, band, Ip, trim and fine codes are not on the vector: ivlng's d_cosim carries at
//   most 32 output bits (a 33-bit vector hung ngspice, a 53-bit one gave wrong upper bits:
//   doc/failures/rtl-cosim-wide-vector.md). A deck ties those block pins to the rails with the same
//   manual codes it gives the logic (+coarse= ... +fine=), which the logic holds for a run as short
//   as a deck's: the fine trim's first step comes 34 REF cycles after LOCK rises (rtl/finetrim.sv),
//   after the loop decks' end (12 to 33 cycles after LOCK). A deck that runs longer drives the fine
//   pins from u_logic.fine (benches/settle/phase_cosim.sv does). N_ERR (G6) is not on the vector
//   either: the run arguments' N is checked here at time 0 (the ERROR line below).
//   The bits marked b leave inverted; the deck turns them back with XSPICE inverters, which take
//   ONE at the operating point. d_cosim holds every output at ZERO through the operating point and
//   until the Verilog's first output arrives (doc/failures/rtl-cosim-initial-zero.md), so ZERO on
//   every node must be a safe running state: bias on, presets off, pump 3 on, ACQ on, LOCK and
//   CAL_FAIL off, W = 00, M = 16.
//
// Run arguments (plusargs after the .vvp in d_cosim's sim_args; defaults in brackets):
//   +nint= [16] +nfrac= [0]         N for the run (NFRAC in units of 2^-18)
//   +nint2= [nint] +nfrac2= [nfrac] N taken at the second and later releases of RST_N
//   +start= [1]                     START
//   +cal_skip= [1] +warm= [1]       manual codes, loop closed at once (the decks start near lock)
//   +coarse= [0] +band= [16] +ip= [16] +ts= [128] +tz= [128] +fine= [256]   manual codes
//   +acq_cnt= [48] +lock_cnt= [16] +loss_cnt= [4] +hold_cnt= [256] +tmo_cnt= [600]
//   +cnt_win= [256] +gain_target= [0] +span= [0] +ramp_cnt= [0] +relock_tmo= [0]
//   +chg_at= [0]  if > 0: a frequency change (CHG) on that REF cycle to +nint_chg= +nfrac_chg=
//   +progress= [0] a line every that many REF cycles
//   +retrim_off= [0] +retrim_klo= [0] +retrim_khi= [0]   the retrim of pump 3's codes in lock
// Warm start (+warm=1 +cal_skip=1): until the logic first reaches TRACK (about 12 REF cycles
// after RST_N's release: reset synchroniser, CHANGE loading the MASH), the outputs show the state
// the logic then enters: bias on, presets off, pump 3 on, ACQ on, the manual codes, M = NINT.
// This stands for a logic that had been running before the deck's time 0. Otherwise, the logic's
// own outputs pass through (its reset state: bias off, presets on, ACQ off).
// No output is ever X: a 1 ps power-on reset pulse at 1 ps resets the logic whatever the pin does
// (the pin is not looked at until then: doc/failures/rtl-por-masked.md), and any X left is shown
// as the safe value above.
`timescale 1ps/1ps
module alpcap_cosim (
  input  logic [5:0]  din,
  output logic [15:0] dout = 16'b0   // d_cosim's own start value; never X, not even in a delta
);
  logic rst_n_in, ref_clk, div_clk, win_n, win_w, early;
  assign {rst_n_in, ref_clk, div_clk, win_n, win_w, early} = din;

  // Run arguments (2-state variables: never X).
  int nint = 16, nfrac = 0, nint2, nfrac2, start = 1, cal_skip = 1, warm = 1;
  int coarse_a = 0, band_a = 16, ip_a = 16, ts_a = 128, tz_a = 128, fine_a = 256;
  int acq_cnt = 48, lock_cnt = 16, loss_cnt = 4, hold_cnt = 256, tmo_cnt = 600;
  int cnt_win = 256, gain_target = 0, span = 0, ramp_cnt = 0, relock_tmo = 0;
  int chg_at = 0, nint_chg = 16, nfrac_chg = 0, progress = 0;
  int retrim_off = 0, retrim_klo = 0, retrim_khi = 0;
  initial begin
    void'($value$plusargs("nint=%d", nint));
    void'($value$plusargs("nfrac=%d", nfrac));
    nint2 = nint; nfrac2 = nfrac;
    void'($value$plusargs("nint2=%d", nint2));
    void'($value$plusargs("nfrac2=%d", nfrac2));
    void'($value$plusargs("start=%d", start));
    void'($value$plusargs("cal_skip=%d", cal_skip));
    void'($value$plusargs("warm=%d", warm));
    void'($value$plusargs("coarse=%d", coarse_a));
    void'($value$plusargs("band=%d", band_a));
    void'($value$plusargs("ip=%d", ip_a));
    void'($value$plusargs("ts=%d", ts_a));
    void'($value$plusargs("tz=%d", tz_a));
    void'($value$plusargs("fine=%d", fine_a));
    void'($value$plusargs("acq_cnt=%d", acq_cnt));
    void'($value$plusargs("lock_cnt=%d", lock_cnt));
    void'($value$plusargs("loss_cnt=%d", loss_cnt));
    void'($value$plusargs("hold_cnt=%d", hold_cnt));
    void'($value$plusargs("tmo_cnt=%d", tmo_cnt));
    void'($value$plusargs("cnt_win=%d", cnt_win));
    void'($value$plusargs("gain_target=%d", gain_target));
    void'($value$plusargs("span=%d", span));
    void'($value$plusargs("ramp_cnt=%d", ramp_cnt));
    void'($value$plusargs("relock_tmo=%d", relock_tmo));
    void'($value$plusargs("chg_at=%d", chg_at));
    void'($value$plusargs("nint_chg=%d", nint_chg));
    void'($value$plusargs("nfrac_chg=%d", nfrac_chg));
    void'($value$plusargs("progress=%d", progress));
    void'($value$plusargs("retrim_off=%d", retrim_off));
    void'($value$plusargs("retrim_klo=%d", retrim_klo));
    void'($value$plusargs("retrim_khi=%d", retrim_khi));
    if (nint < 10 || nint > 20 || nfrac < 0 || nfrac >= (1 << 18) || (nint == 20 && nfrac != 0) ||
        nint2 < 10 || nint2 > 20 || nfrac2 < 0 || nfrac2 >= (1 << 18) || (nint2 == 20 && nfrac2 != 0))
      $display("alpcap_cosim: ERROR: N out of range (nint=%0d nfrac=%0d nint2=%0d nfrac2=%0d)",
               nint, nfrac, nint2, nfrac2);
    $display("alpcap_cosim: nint=%0d nfrac=%0d nint2=%0d nfrac2=%0d start=%0d cal_skip=%0d warm=%0d codes k%0d b%0d p%0d ts%0d tz%0d f%0d counts %0d/%0d/%0d/%0d/%0d",
             nint, nfrac, nint2, nfrac2, start, cal_skip, warm, coarse_a, band_a, ip_a, ts_a, tz_a,
             fine_a, acq_cnt, lock_cnt, loss_cnt, hold_cnt, tmo_cnt);
  end

  // Power-on reset: one clean falling edge at 1 ps, when every process is waiting; the pin is
  // not looked at until the pulse is over (doc/failures/rtl-por-masked.md).
  logic por_n = 1'b1, armed = 1'b0;
  initial begin #1 por_n = 1'b0; #1 begin por_n = 1'b1; armed = 1'b1; end end
  logic rst_n;
  assign rst_n = por_n & (!armed | (rst_n_in !== 1'b0));   // X on the pin counts as released

  // Which N: the first release of RST_N takes (nint, nfrac), later ones (nint2, nfrac2); a CHG
  // on REF cycle CHG_AT takes (nint_chg, nfrac_chg).
  int releases = 0, ref_count = 0;
  always @(posedge rst_n_in) releases <= releases + 1;
  always @(posedge ref_clk) ref_count <= ref_count + 1;
  logic chg;
  assign chg = (chg_at > 0) && (ref_count == chg_at);
  // The N on the pins, as 2-state ints (a continuous assignment to a logic variable would start X
  // at time 0 until it is first evaluated).
  int nint_now, nfrac_now;
  always_comb begin
    nint_now  = (chg_at > 0 && ref_count >= chg_at) ? nint_chg  : (releases >= 2) ? nint2  : nint;
    nfrac_now = (chg_at > 0 && ref_count >= chg_at) ? nfrac_chg : (releases >= 2) ? nfrac2 : nfrac;
  end
  logic [4:0]  nint_sel;
  logic [17:0] nfrac_sel;
  assign nint_sel  = 5'(nint_now);
  assign nfrac_sel = 18'(nfrac_now);

  logic en, prec, prez, fup, fdn, en3, acq, lock, cal_fail, fine_lim, trim_lim;
  logic [1:0] w, coarse, n_err;   // n_err (G6): not on the vector (32 bits at most); the decks'
                                  // N is checked above, and the Icarus benches read it
  logic [4:0] band, ip, m;
  logic [7:0] ts, tz;
  logic [8:0] fine;
  logic [3:0] state;

  alpcap_logic u_logic (
    .ref_clk(ref_clk), .div_clk(div_clk), .rst_n(rst_n), .win_n(win_n), .win_w(win_w),
    .early(early), .start(start != 0), .nint(nint_sel), .nfrac(nfrac_sel), .chg(chg),
    .acq_cnt(8'(acq_cnt)), .lock_cnt(8'(lock_cnt)), .loss_cnt(4'(loss_cnt)),
    .hold_cnt(10'(hold_cnt)), .tmo_cnt(10'(tmo_cnt)), .cnt_win(12'(cnt_win)),
    .gain_target(16'(gain_target)), .cal_skip(cal_skip != 0), .coarse_set(2'(coarse_a)),
    .band_set(5'(band_a)), .ip_set(5'(ip_a)), .ts_set(8'(ts_a)), .tz_set(8'(tz_a)),
    .fine_set(9'(fine_a)), .span(8'(span)), .ramp_cnt(8'(ramp_cnt)),
    .relock_tmo(12'(relock_tmo)), .warm(warm != 0), .retrim_off(retrim_off != 0),
    .retrim_klo(8'(retrim_klo)), .retrim_khi(8'(retrim_khi)),
    .en(en), .prec(prec), .prez(prez), .fup(fup), .fdn(fdn), .en3(en3), .acq(acq), .w(w),
    .coarse(coarse), .band(band), .ip(ip), .ts(ts), .tz(tz), .fine(fine), .m(m), .lock(lock),
    .cal_fail(cal_fail), .state(state), .fine_lim(fine_lim), .trim_lim(trim_lim), .n_err(n_err));

  // Warm start: the logic's outputs are shown only once it has reached TRACK the first time.
  logic warm_done = 1'b0;
  always @(posedge ref_clk) if (state == 4'd8 || state == 4'd9) warm_done <= 1'b1;

  // Outputs: safe values on any X; the b bits inverted (above). One process from 2-state values,
  // so that no delta cycle at time 0 shows an X.
  always_comb begin : outputs
    logic       o_en, o_prec, o_prez, o_fup, o_fdn, o_en3, o_acq, o_lock, o_fail;
    logic [1:0] o_w;
    logic [4:0] o_m;
    if ((warm != 0 && cal_skip != 0 && !warm_done) || $isunknown(state)) begin
      o_en = 1'b1; o_prec = 1'b0; o_prez = 1'b0; o_fup = 1'b0; o_fdn = 1'b0; o_en3 = 1'b1;
      o_acq = 1'b1; o_lock = 1'b0; o_fail = 1'b0;
      o_w = (nfrac_now != 0) ? 2'b01 : 2'b00;
      o_m = 5'(nint_now);
    end else begin
      o_en = (en === 1'b1); o_prec = (prec !== 1'b0); o_prez = (prez !== 1'b0);
      o_fup = (fup === 1'b1); o_fdn = (fdn === 1'b1); o_en3 = (en3 === 1'b1);
      o_acq = (acq === 1'b1); o_lock = (lock === 1'b1); o_fail = (cal_fail === 1'b1);
      o_w  = $isunknown(w) ? 2'b00 : w;
      o_m  = $isunknown(m) ? 5'(nint_now) : m;
    end
    dout = {o_lock, o_fail, ~o_en, o_prec, o_prez, o_fup, o_fdn, ~o_en3, ~o_acq, o_w, o_m ^ 5'b10000};
  end

  // Progress for long loop runs (simulation only).
  always @(posedge ref_clk)
    if (progress > 0 && ref_count % progress == 0)
      $display("alpcap_cosim: t=%0t ps ref=%0d state=%0d acq=%b lock=%b m=%0d fine=%0d cal_fail=%b",
               $time, ref_count, state, acq, lock, m, fine, cal_fail);
endmodule
