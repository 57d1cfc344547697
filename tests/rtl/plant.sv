// plant: a behavioural stand-in for the analog loop around alpcap_logic, for the Icarus benches
// only (not the model: pllsim is the loop's model). Time steps of 125 ps.
// It makes REF (250 MHz) and DIV, and reads back the window results; knobs are variables that the
// bench sets by hierarchical name.
//   Oscillator: f = F0 * RB^band * RK^coarse * (1 + KV (VC - 0.35)), VC clipped to 0.1..0.6 V.
//   Open loop (a preset on or a force on): one filter node VZ on C = 13.5 pF; VC = VZ + Rz I1
//     (pump 1's current through Rz); presets tie VZ (PREZ) and VC (PREC) to 0.35 V through the
//     holding impedance of the switch and VMID's source (RHZ, RHC: the first-cut filter's 10.7 and
//     21 kohm switches and the bias's 17.5 kohm VMID ladder), so a current into a held node moves
//     it. With nothing forced and the bias on, the detector's own pulses drive pump 1 (and pump 3
//     with EN3): UP all the time while DIV is slower than REF, else DN. Pump 1:
//     Iup1 = Ip (1 + MU1), Idn1 = Ip (1 + MD1), Ip = 20 uA * 1.045^(ip - 16) * GIP; pump 3 on EN3:
//     sink (on UP) Ip (0.9 + MS3 + 0.0047 (tz - 128)), source (on DN) Ip (0.9 + MR3 + 0.0047 (ts - 128)).
//     With a force on, the detector's other side is not modelled (the trims' modulus choice keeps
//     it to t_rst, rtl/trim.sv).
//   Closed loop (no preset, no force): the k-th DIV edge is paired with the k-th REF edge (a PFD
//     that never loses count); E = t_div - t_ref, and a type-II update each REF cycle moves VZ
//     (clipped to 0.15..0.55 V, the usable range). The window detector sees E + TST, where
//     TST = (TST0 - FSTEP * (fine - 256)) x 0.1 / D is the static error that the fine trim cancels:
//     a charge error is balanced by the pulsed difference D of the side it leans to (D_UP =
//     (Iup1 - Isink3) / Ip for TST > 0, D_DN = (Idn1 - Isrc3) / Ip below; at least 0.005), so
//     FSTEP is the error a fine step makes at D = 0.1 (C1: a weak difference magnifies it).
//     Windows: integer class 25 / 125 ps, fractional 600 / 1600 ps; EARLY = (E + TST > 0).
//   KICK_PS: the bench adds a phase error (ps) to the DIV edges from that time on (loss of lock): a
//     change of KICK_PS delays the oscillator's phase by that much once, so every later DIV edge,
//     the one the detector sees and the one that clocks the MASH, comes that much later. (Adding it
//     to the detector's copy alone left the MASH clocked 3 ns before the edge the detector pairs
//     with REF, a cycle early: the lock detector's fractional class, which predicts each edge's
//     offset from the MASH, then never relocked at N = 19.3.)
//   Divider: each DIV edge loads the logic's M as it is (no clamp); an M outside the divider's
//   7..24 is counted in M_BAD (G6), which the benches check.
`timescale 1ps/1ps
module plant (
  output logic       ref_clk,
  output logic       div_clk,
  output logic       win_n, win_w, early,
  input  logic       en, prec, prez, fup, fdn, en3, acq,
  input  logic [1:0] w, coarse,
  input  logic [4:0] band, ip, m,
  input  logic [7:0] ts, tz,
  input  logic [8:0] fine
);
  real F0 = 1.9e9, RB = 1.02, RK = 1.25, KV = 0.8;
  real C = 13.5e-12, RZ = 4.3e3, GIP = 1.0, MU1 = 0.0, MD1 = 0.0, MS3 = 0.0, MR3 = 0.0;
  real TST0 = 20.0, FSTEP = 0.8;          // ps, ps per fine step
  real KP = 6.25e7, KI = 1.2e6;            // V per s of E (proportional), V per s of E per cycle
  real KICK_PS = 0.0, kick_done = 0.0;
  real RHZ = 28.2e3, RHC = 38.5e3;         // holding impedance of VZ and VC to VMID, ohm
  bit  DIV_DEAD = 0;                       // the bench stops the divider
  int  m_bad = 0;                          // DIV edges that took an M outside 7..24 (G6)

  localparam real DT = 125e-12;            // s
  real vz = 0.35, vc = 0.35, vint = 0.35, phi = 0.0, phi_next = 16.0, f = 4e9;
  real tnow = 0.0;
  real t_div[0:15];                        // times of DIV edges by index (ring)
  longint n_div = 0, n_ref = 0;
  bit closed = 0;
  real e_last = 0.0;                       // s, last paired error
  int  step_i = 0, div_hi = 0;

  function automatic real ipc();
    return 20e-6 * (1.045 ** (real'(ip) - 16.0)) * GIP;
  endfunction

  initial begin
    ref_clk = 1'b0; div_clk = 1'b0; win_n = 1'b0; win_w = 1'b0; early = 1'b0;
    forever begin
      real i1, i3, ipv, fa, dphi, te, vclip;
      bit now_closed;
      #125;
      tnow = tnow + DT;
      step_i = step_i + 1;
      // REF: rising at step 0 of each 32, falling at step 16.
      if (step_i % 32 == 0) ref_clk = 1'b1;
      if (step_i % 32 == 16) ref_clk = 1'b0;
      if (div_hi > 0) begin div_hi = div_hi - 1; if (div_hi == 0) div_clk = 1'b0; end

      ipv = ipc();
      now_closed = !prec && !prez && !fup && !fdn;
      if (now_closed && !closed) begin
        // Loop closes: pair edges from here, integrator from the present VZ.
        n_div = 0; n_ref = 0; vint = vz;
      end
      closed = now_closed;

      if (!closed) begin
        bit up_on, dn_on;
        up_on = fup; dn_on = fdn;
        if (!fup && !fdn) begin     // the detector's own pulses, loop open
          if (f / real'((m == 5'd0) ? 5'd1 : m) < 250e6) up_on = 1'b1; else dn_on = 1'b1;
        end
        if (!en) begin up_on = 1'b0; dn_on = 1'b0; end
        i1 = (up_on ? ipv * (1.0 + MU1) : 0.0) - (dn_on ? ipv * (1.0 + MD1) : 0.0);
        i3 = 0.0;
        if (en3) i3 = (dn_on ? ipv * (0.9 + MR3 + 0.0047 * (real'(ts) - 128.0)) : 0.0)
                    - (up_on ? ipv * (0.9 + MS3 + 0.0047 * (real'(tz) - 128.0)) : 0.0);
        if (prec && prez) begin vz = 0.35 + RHZ * i3; vc = 0.35 + RHC * i1; end
        else if (prez)    begin vz = 0.35 + RHZ * (i1 + i3); vc = vz + RZ * i1; end
        else if (prec)    begin vc = 0.35 + RHC * (i1 + i3); vz = vc; end
        else              begin vz = vz + (i1 + i3) * DT / C; vc = vz + RZ * i1; end
        vint = vz;
      end else begin
        vc = vz;
      end
      vclip = (vc < 0.1) ? 0.1 : (vc > 0.6) ? 0.6 : vc;
      f = F0 * (RB ** real'(band)) * (RK ** real'(coarse)) * (1.0 + KV * (vclip - 0.35));

      // Oscillator phase and DIV edges (a kick delays the phase once).
      if (KICK_PS != kick_done) begin phi = phi - (KICK_PS - kick_done) * 1e-12 * f; kick_done = KICK_PS; end
      dphi = f * DT;
      if (!DIV_DEAD && phi + dphi >= phi_next) begin
        fa = (phi_next - phi) / f;                       // time into this step of the edge
        n_div = n_div + 1;
        t_div[n_div % 16] = tnow - DT + fa;
        // the modulus as the logic gives it (no clamp): one outside the divider's 7..24 is
        // counted (M_BAD, every bench checks it is 0); 0 divides by 1 so that time goes on
        if (m < 5'd7 || m > 5'd24) m_bad = m_bad + 1;
        phi_next = phi_next + real'((m == 5'd0) ? 5'd1 : m);
        div_clk = 1'b1; div_hi = 3;
      end
      phi = phi + dphi;

      // REF rising edge: count it (closed loop pairing).
      if (step_i % 32 == 0) n_ref = n_ref + 1;
      // REF falling edge: the window detector's result of the pair around the last rising edge.
      if (step_i % 32 == 16) begin
        real t_r;
        t_r = tnow - 2e-9;
        if (closed && n_ref > 0) begin
          if (n_div >= n_ref && n_div - n_ref < 16) te = t_div[n_ref % 16] - t_r;
          else if (n_div >= n_ref) te = -4e-9 * real'(n_div - n_ref);
          else te = 2e-9 + 4e-9 * real'(n_ref - n_div - 1);
        end else te = 4e-9;
        e_last = te;
        begin
          real tobs, nw, ww, ec;
          begin
            real u, dup, ddn;
            u   = TST0 - FSTEP * (real'(fine) - 256.0);
            dup = (1.0 + MU1) - (0.9 + MS3 + 0.0047 * (real'(tz) - 128.0));
            ddn = (1.0 + MD1) - (0.9 + MR3 + 0.0047 * (real'(ts) - 128.0));
            if (dup < 0.005) dup = 0.005;
            if (ddn < 0.005) ddn = 0.005;
            tobs = te * 1e12 + u * 0.1 / ((u > 0.0) ? dup : ddn);   // ps
          end
          nw = (w == 2'b01) ? 600.0 : 25.0;
          ww = (w == 2'b01) ? 1600.0 : 125.0;
          win_n = (tobs < nw) && (tobs > -nw);
          win_w = (tobs < ww) && (tobs > -ww);
          early = (tobs > 0.0);
          // Type-II update (lock mode slower: 0.3 of the acquisition gains).
          if (closed) begin
            ec = (te > 4e-9) ? 4e-9 : (te < -4e-9) ? -4e-9 : te;
            vint = vint + (acq ? 1.0 : 0.3) * KI * ec;
            if (vint > 0.55) vint = 0.55;
            if (vint < 0.15) vint = 0.15;
            vz = vint + (acq ? 1.0 : 0.3) * KP * ec;
            if (vz > 0.55) vz = 0.55;
            if (vz < 0.15) vz = 0.15;
          end
        end
      end
    end
  end
endmodule
