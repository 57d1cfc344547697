// phase_cosim: the d_cosim top of the settling bench (bench settle): the whole logic (rtl/alpcap_cosim.sv,
// warm-started with the bench's codes) and the divider's half of the behavioural phase model of
// oscillator and divider. A bench model, not the IP.
//   din [6:0] = {rst_n, ref, osc, win_n, win_w, early, 1'b0}
//   dout[2:0] = {lock, acqb, div}
// osc is the digital clock of an XSPICE d_osc whose frequency follows VC through the oscillator's
// table measured at the corner (benches/settle/settle.py). This counter stands for the transistor
// divider: DIV rises on the M-th rising edge of osc after the last DIV rise and falls half way; M is
// taken from the MASH at the half-way edge (one fixed point of the output cycle, as the transistor
// divider's modulus register), so a new M from the MASH, which changes it just after DIV rises,
// governs the next division. d_cosim's delay stands for the transistor divider's delay from its
// clock to DIVOUT at the corner (measured by the bench's oscillator deck).
// While rst_n is low the counter is held at zero and DIV low: the bench lets the bias settle from
// power-up with the detector idle, and the first division starts at rst_n's release, so that the
// bench can place REF's first edge against DIV's first edge (the phase error at the start).
`timescale 1ps/1fs
module phase_cosim (
  input  logic [6:0] din,
  output logic [2:0] dout = 3'b0
);
  logic rst_n, ref_clk, osc, win_n, win_w, early;
  assign {rst_n, ref_clk, osc, win_n, win_w, early} = din[6:1];

  logic [15:0] lg;          // {lock, cal_fail, enb, prec, prez, fup, fdn, en3b, acqb, w1, w0, m4b, m3..m0}
  logic div = 1'b0;
  alpcap_cosim u_logic (.din({rst_n, ref_clk, div, win_n, win_w, early}), .dout(lg));

  int nint0 = 16;
  initial void'($value$plusargs("nint=%d", nint0));
  int cnt = 0, m_cur;
  initial m_cur = nint0;
  logic [4:0] m_now;
  assign m_now = lg[4:0] ^ 5'b10000;
  always @(posedge osc) begin
    if (rst_n !== 1'b1) begin
      cnt = 0;
      div = 1'b0;
      m_cur = nint0;
    end else begin
      cnt = cnt + 1;
      if (cnt >= m_cur) begin
        cnt = 0;
        div = 1'b1;
      end else if (cnt == m_cur / 2) begin
        div = 1'b0;
        m_cur = (m_now >= 5'd7 && m_now <= 5'd24) ? int'(m_now) : nint0;
      end
    end
  end
  always_comb dout = {lg[15], lg[7], div};
endmodule
