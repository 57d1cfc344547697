// alpcap_cosim: the logic that acts during the whole-transistor lock run, as one d_cosim top.
// Not for synthesis (a simulation wrapper around the synthesisable lockdet and mash111).
//
// One input vector and one output vector (d_cosim rule). ivlng maps the FIRST node of each
// d_cosim vector to the MOST significant bit:
//   din [5:0] = {rst_n, ref, div, win_n, win_w, early}   d_cosim [rst_n ref div win_n win_w early]
//   dout[6:0] = {acqb, lock, m4b, m3, m2, m1, m0}         d_cosim [acqb lock m4b m3 m2 m1 m0]
// ACQ and M4 leave inverted (ACQB = ~ACQ, M4B = ~M4): d_cosim holds every output at ZERO through
// the operating point and until the Verilog's first output arrives (delay later), so the
// ZERO state must be the safe one: ACQ = 1, LOCK = 0, M = 16. The deck turns ACQB and M4B back
// with XSPICE inverters, which take ONE at the operating point (see benches/cosim_smoke.sp).
// EARLY is taken for the trims to come and not used yet.
//
// Run arguments (plusargs after the .vvp in d_cosim's sim_args; defaults in brackets):
//   +nint=  [16]   +nfrac= [0]          N for the run (NFRAC in units of 2^-18)
//   +nint2= [nint] +nfrac2= [nfrac]     N taken at the second and later releases of RST_N
//   +acq_cnt= [48] +lock_cnt= [16] +loss_cnt= [4] +hold_cnt= [256]
// N is handed to the modulator the way the sequencer does it: HOLD high during reset and for
// HOLD_REF reference cycles after its release (N stable all the while).
// No output is ever X: a 1 ps power-on reset pulse at 1 ps clears every register whatever the
// bench does, and until then (and on any X) the outputs show ACQ = 1, LOCK = 0, M = NINT.
`timescale 1ps/1ps
module alpcap_cosim (
  input  logic [5:0] din,
  output logic [6:0] dout = 7'b0   // d_cosim's own start value; never X, not even in a delta
);
  localparam int HOLD_REF = 4;

  logic rst_n_in, ref_clk, div_clk, win_n, win_w, early;
  assign {rst_n_in, ref_clk, div_clk, win_n, win_w, early} = din;

  // Run arguments (2-state variables: never X).
  int nint = 16, nfrac = 0, nint2, nfrac2;
  int acq_cnt = 48, lock_cnt = 16, loss_cnt = 4, hold_cnt = 256;
  initial begin
    void'($value$plusargs("nint=%d", nint));
    void'($value$plusargs("nfrac=%d", nfrac));
    nint2 = nint; nfrac2 = nfrac;
    void'($value$plusargs("nint2=%d", nint2));
    void'($value$plusargs("nfrac2=%d", nfrac2));
    void'($value$plusargs("acq_cnt=%d", acq_cnt));
    void'($value$plusargs("lock_cnt=%d", lock_cnt));
    void'($value$plusargs("loss_cnt=%d", loss_cnt));
    void'($value$plusargs("hold_cnt=%d", hold_cnt));
    if (nint < 10 || nint > 20 || nfrac < 0 || nfrac >= (1 << 18) || (nint == 20 && nfrac != 0) ||
        nint2 < 10 || nint2 > 20 || nfrac2 < 0 || nfrac2 >= (1 << 18) || (nint2 == 20 && nfrac2 != 0))
      $display("alpcap_cosim: ERROR: N out of range (nint=%0d nfrac=%0d nint2=%0d nfrac2=%0d)",
               nint, nfrac, nint2, nfrac2);
    $display("alpcap_cosim: nint=%0d nfrac=%0d nint2=%0d nfrac2=%0d acq_cnt=%0d lock_cnt=%0d loss_cnt=%0d hold_cnt=%0d",
             nint, nfrac, nint2, nfrac2, acq_cnt, lock_cnt, loss_cnt, hold_cnt);
  end

  // Power-on reset: one clean falling edge at 1 ps, when every process is waiting.
  // The pin is not looked at until the pulse is over (armed): with RST_N already low at time 0, rst_n
  // would otherwise start low and never fall, and no register would be reset
  // (doc/failures/rtl-por-masked.md).
  logic por_n = 1'b1, armed = 1'b0;
  initial begin #1 por_n = 1'b0; #1 begin por_n = 1'b1; armed = 1'b1; end end
  logic rst_n;
  assign rst_n = por_n & (!armed | (rst_n_in !== 1'b0));   // X on the pin counts as released

  // Which N: the first release of RST_N takes (nint, nfrac), later ones (nint2, nfrac2).
  int releases = 0;
  always @(posedge rst_n_in) releases <= releases + 1;
  logic [4:0]  nint_sel;
  logic [17:0] nfrac_sel;
  assign nint_sel  = (releases >= 2) ? 5'(nint2)  : 5'(nint);
  assign nfrac_sel = (releases >= 2) ? 18'(nfrac2) : 18'(nfrac);

  // HOLD: high in reset and for HOLD_REF reference cycles after it (REF domain).
  logic [2:0] hold_cnt_q;
  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n)                  hold_cnt_q <= 3'(HOLD_REF);
    else if (hold_cnt_q != 3'd0) hold_cnt_q <= hold_cnt_q - 3'd1;
  logic hold;
  assign hold = (hold_cnt_q != 3'd0);

  logic acq, lock, sw, held;
  logic [4:0] m;

  lockdet u_lockdet (
    .clk(ref_clk), .rst_n(rst_n), .en(1'b1), .win_n(win_n), .win_w(win_w),
    .acq_cnt(8'(acq_cnt)), .lock_cnt(8'(lock_cnt)), .loss_cnt(4'(loss_cnt)),
    .hold_cnt(10'(hold_cnt)), .acq(acq), .lock(lock), .sw(sw));

  mash111 u_mash (
    .clk(div_clk), .rst_n(rst_n), .hold(hold), .nint(nint_sel), .nfrac(nfrac_sel),
    .m(m), .held(held));

  // Outputs: safe values on any X (ACQ on, LOCK off, M = NINT); ACQ and M4 inverted (above).
  // One process from 2-state run arguments, so that no delta cycle at time 0 shows an X.
  always_comb begin : outputs
    logic       acq_o, lock_o;
    logic [4:0] m_o;
    acq_o  = (acq === 1'b0) ? 1'b0 : 1'b1;
    lock_o = (lock === 1'b1) ? 1'b1 : 1'b0;
    m_o    = $isunknown(m) ? 5'((releases >= 2) ? nint2 : nint) : m;
    dout   = {~acq_o, lock_o, m_o ^ 5'b10000};     // M4 inverted
  end
  // Progress for long loop runs: with +progress=K, a line every K reference cycles (simulation only).
  int progress = 0, ref_count = 0;
  initial void'($value$plusargs("progress=%d", progress));
  always @(posedge ref_clk) begin
    ref_count <= ref_count + 1;
    if (progress > 0 && ref_count % progress == 0)
      $display("alpcap_cosim: t=%0t ps ref=%0d acq=%b lock=%b m=%0d", $time, ref_count, acq, lock, m);
  end
endmodule
