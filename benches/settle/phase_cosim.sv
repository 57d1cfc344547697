// phase_cosim: the d_cosim top of the settling bench (bench settle): the whole logic (rtl/alpcap_cosim.sv,
// warm-started with the bench's codes) and the divider's half of the behavioural phase model of
// oscillator and divider. A bench model, not the IP.
//   din [6:0]  = {rst_n, ref, osc, win_n, win_w, early, 1'b0}
//   dout[11:0] = {lock, acqb, div, fx8..fx0}
// fx = the logic's fine code XOR the preset (+fine=): the deck inverts the bits where the preset has
// a one (XSPICE inverters), so that d_cosim's ZERO before the Verilog's first output, and every
// output until the logic first reaches TRACK (alpcap_cosim's warm start), is the preset code on the
// bias's fine-trim pins; from then on the logic's own fine trim (rtl/finetrim.sv, in LOCKED) drives
// them, as in the product.
// osc is the digital clock of an XSPICE d_osc whose frequency follows VC through the oscillator's
// table measured at the corner, halved (benches/settle/settle.py): each of its edges, rising or
// falling, stands for one rising edge of the oscillator, so that the deck carries one event an
// oscillator period, not two (every event is an analog time point). This counter stands for the
// transistor divider: DIV rises on the M-th oscillator edge after the last DIV rise and falls half
// way; M is taken at DIV's rise, before the MASH changes it there (spice/div.sp's modulus register: the value the
// MASH sets after DIVOUT rise k is loaded at rise k+1 and sets the interval from rise k+1 to k+2, a
// latency of one output cycle; taken at the half-way edge, as before, it set the interval it was taken
// in, a cycle sooner than the transistor divider, which the lock detector's fractional class, which
// predicts each DIV edge's offset from the MASH's moduli, would read as a wrong offset every cycle).
// d_cosim's delay stands for the transistor divider's delay from its clock to DIVOUT at the corner
// (measured by the bench's oscillator deck).
// Review G6: the transistor divider divides by 7 .. 24 only. An M outside that range at a DIV rise
// is counted (m_bad) and each such load prints a line that begins "Error:", which fails the deck
// (benches/model/measure.py's Runner.run and settle.py's run_cosim fail on such a line); the counter
// then divides by NINT so that the run reaches its end and the log shows every such load.
// tests/rtl/phase_cosim_m.sh runs this file with a planted MASH that gives an M outside the range.
// While rst_n is low the counter is held at zero and DIV low: the bench lets the bias settle from
// power-up with the detector idle, and the first division starts at rst_n's release, so that the
// bench can place REF's first edge against DIV's first edge (the phase error at the start).
`timescale 1ps/1fs
module phase_cosim (
  input  logic [6:0] din,
  output logic [11:0] dout = 12'b0
);
  logic rst_n, ref_clk, osc, win_n, win_w, early;
  assign {rst_n, ref_clk, osc, win_n, win_w, early} = din[6:1];

  logic [15:0] lg;          // {lock, cal_fail, enb, prec, prez, fup, fdn, en3b, acqb, w1, w0, m4b, m3..m0}
  logic div = 1'b0;
  alpcap_cosim u_logic (.din({rst_n, ref_clk, div, win_n, win_w, early}), .dout(lg));

  int nint0 = 16;
  initial void'($value$plusargs("nint=%d", nint0));
  int cnt = 0, m_cur, m_bad = 0;
  initial m_cur = nint0;
  logic [4:0] m_now;
  assign m_now = lg[4:0] ^ 5'b10000;
  always @(posedge osc or negedge osc) begin
    if (rst_n !== 1'b1) begin
      cnt = 0;
      div = 1'b0;
      m_cur = nint0;
    end else begin
      cnt = cnt + 1;
      if (cnt >= m_cur) begin
        // the modulus register loads at DIV's rise the M the MASH set after the last rise (read
        // before this rise reaches the MASH), and it divides the interval that starts here
        cnt = 0;
        if (m_now >= 5'd7 && m_now <= 5'd24) m_cur = int'(m_now);
        else begin
          m_bad = m_bad + 1;
          m_cur = nint0;
          $display("Error: phase_cosim: M = %0d outside 7..24 at DIV's rise, t = %0.1f ps (load %0d outside the range)",
                   m_now, $realtime, m_bad);
        end
        div = 1'b1;
      end else if (cnt == m_cur / 2) begin
        div = 1'b0;
      end
    end
  end
  // the fine code on the bias's pins: the preset until the logic first reaches TRACK (or on any X),
  // then the logic's fine trim's code
  int fine_i = 256;
  initial void'($value$plusargs("fine=%d", fine_i));
  logic [8:0] fine_pre, fine_out;
  assign fine_pre = 9'(fine_i);
  assign fine_out = (u_logic.warm_done !== 1'b1 || $isunknown(u_logic.fine)) ? fine_pre : u_logic.fine;
  always @* dout = {lg[15], lg[7], div, fine_out ^ fine_pre};
endmodule
