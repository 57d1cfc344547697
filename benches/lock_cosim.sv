// lock_cosim: the d_cosim top of the typical-corner loop deck (bench lock_tt): the whole logic
// (rtl/alpcap_cosim.sv, warm-started with the deck's codes) and a check that the codes the logic holds
// stay the codes that the deck ties to the blocks' pins. A bench wrapper, not the IP.
//   din [5:0]  = {rst_n, ref, div, win_n, win_w, early}        (as alpcap_cosim)
//   dout[15:0] = alpcap_cosim's dout, but for bit 14:
//     dout[14] = cal_fail OR moved, where moved is set (and stays set) on the first REF edge after the
//     logic's warm start (alpcap_cosim's warm_done) at which any of its coarse code, band, Ip code,
//     pump-3 trims TS and TZ or fine code differs from its run arguments (+coarse= ... +fine=), or is X.
// The pins carry those run arguments: benches/lock_codes.inc ties each code bit to the rails and
// passes the same codes to the logic (both lines written from one set of codes by benches/model/
// measure.py lock_codes_main). The coarse code, band, Ip, trims and fine code are not on the output
// vector (ivlng's d_cosim carries at most 32 output bits, 37 would be needed), so the deck cannot drive
// the pins from the logic; it reads dout[14] instead and fails lock_flag when the logic's retrim or
// fine trim moved a code that the pins did not follow (review G10). In the product the logic's
// registers drive the pins, so a code that moves moves the pin: the 450 ns run holds no fine-trim
// step (one in 512 locked cycles), so a difference here is a retrim or a fault.
// Bit 14 carries cal_fail as well: with +cal_skip=1 the calibration never runs, and a CAL_FAIL in a
// loop run is itself a failure of that run. The bit is 0 through d_cosim's operating point and until
// the first output (as every bit of alpcap_cosim: a safe running state).
`timescale 1ps/1ps
module lock_cosim (
  input  logic [5:0]  din,
  output logic [15:0] dout = 16'b0
);
  logic [15:0] lg;
  alpcap_cosim u_logic (.din(din), .dout(lg));

  logic ref_clk;
  assign ref_clk = din[4];
  logic moved = 1'b0;
  always @(posedge ref_clk)
    if (u_logic.warm_done === 1'b1 &&
        ({u_logic.coarse, u_logic.band, u_logic.ip, u_logic.ts, u_logic.tz, u_logic.fine} !==
         {2'(u_logic.coarse_a), 5'(u_logic.band_a), 5'(u_logic.ip_a), 8'(u_logic.ts_a),
          8'(u_logic.tz_a), 9'(u_logic.fine_a)}) && !moved) begin
      moved <= 1'b1;
      $display("lock_cosim: t=%0t ps: the logic's codes moved from the pins': k%0d b%0d p%0d ts%0d tz%0d f%0d",
               $time, u_logic.coarse, u_logic.band, u_logic.ip, u_logic.ts, u_logic.tz, u_logic.fine);
    end
  always @* dout = {lg[15], lg[14] | moved, lg[13:0]};
endmodule
