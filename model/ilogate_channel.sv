// ilogate_channel: real-number model of the Ilogate channel (architecture sections 2 and 5).
//
// Ports as the transistor-level `ilogate` (cells/ilogate.spice), with the analog pins as reals:
//   avdd, dvdd, vss   supplies in volts (the model checks that they are in the specified range)
//   in_p, in_n        the current that leaves the chip at each input pin, in amperes (the PMT
//                     anode draws it out of in_p); a real net holds its value until it changes,
//                     so the model integrates it as piecewise constant
//   iref              the bench reference current into the iref pin, in amperes (10 uA)
//   vth_p, vth_n      the threshold pins in volts; the threshold is vth_p - vth_n
//   clk, rst_n        160 MHz clock and reset, as on the chip
//   hit, hit_win      from the real sequencer (rtl/ilogate_seq.sv), instantiated here
//
// Per path X (A or B), every window:
//   Q_X     = integral of (in_p - in_n) over X's window referred to the pins; the window opens
//             TD_ON_X - WIN_LEAD after the clk edge at which the sequencer raises int_X and closes
//             TD_OFF_X - WIN_LEAD after the edge at which it lowers it (TD: clk edge to the S_int
//             control line's mid-swing; WIN_LEAD: how much earlier the integrator's window,
//             referred to the pins, opens and closes than that line, doc/failures.md F21)
//   V_X     = G_X * Q_X + P_X + n_X + RESIDUE * (V_X,previous - P_X)
//             G_X the conversion gain (V/C), P_X the pedestal (V), n_X a seeded normal draw of
//             sigma ENC * G_X (ENC: the estimated equivalent noise charge, an estimate from .noise,
//             ilogate/noise.py; ngspice's devices are silent in transient), and RESIDUE the fraction
//             of the previous held value (over its pedestal) that the reset between leaves.
//   held_a, held_b hold V_A, V_B from the close of the path's window to the close of its next.
// Comparator: on the rising edge of strobe it compares the path that the mux selects (sel_a) with
// the threshold, dec = (V - (vth_p - vth_n) - TRIP_ERR > 0), TRIP_ERR the trip point's error;
// dec follows DEC_DELAY later and is held until the next strobe (SR latch).
//
// The parameters' defaults are the typical corner (tt: 3.3 V, 27 C), fitted by the model bench on 2026-12-24
// (python3 -m ilogate.model_bench, `signoff sim signoff/ilogate.toml model --corner tt`, drawn preamp
// and integrator extracted); the bench sets them from its own fits at each corner.
`timescale 1ns / 1ps

module ilogate_channel #(
    parameter real G_A       = 9.6794e+10,  // V/C
    parameter real G_B       = 9.6887e+10,  // V/C
    parameter real P_A       = -0.0013802,  // V
    parameter real P_B       = -0.0012182,  // V
    parameter real RESIDUE   = 7.912e-06,  // fraction of the previous held value over its pedestal
    parameter real TRIP_ERR  = -0.0008333,  // V, trip point minus threshold
    parameter real ENC       = 4.983e-15,  // C rms, estimate
    parameter integer SEED   = 1,
    parameter real TD_ON_A   = 1.178,  // ns, clk edge to S_int's mid-swing, opening
    parameter real TD_OFF_A  = 1.089,  // ns, closing
    parameter real TD_ON_B   = 1.191,
    parameter real TD_OFF_B  = 1.098,
    parameter real WIN_LEAD  = 0.26,  // ns, pin-referred window ahead of S_int's line
    parameter real DEC_DELAY = 1.238       // ns, strobe to dec
) (
    input  real  avdd,
    input  real  dvdd,
    input  real  vss,
    input  real  in_p,
    input  real  in_n,
    input  real  iref,
    input  real  vth_p,
    input  real  vth_n,
    input  logic clk,
    input  logic rst_n,
    output logic hit,
    output logic hit_win
);

  // Phases from the real sequencer.
  logic int_a, int_b, rst_a, rst_b, sel_a, strobe, dec;
  ilogate_seq u_seq (
      .clk(clk), .rst_n(rst_n), .dec(dec),
      .int_a(int_a), .int_b(int_b), .rst_a(rst_a), .rst_b(rst_b),
      .sel_a(sel_a), .strobe(strobe), .hit(hit), .hit_win(hit_win));

  // Supply and bias in the specified ranges (avdd 3.0-3.6 V, dvdd 1.08-1.32 V, iref 10 uA): outside
  // them the model has no fit and says so once.
  logic supplied, warned;
  always_comb supplied = (avdd - vss >= 2.95) && (avdd - vss <= 3.65) &&
                         (dvdd - vss >= 1.05) && (dvdd - vss <= 1.35) &&
                         (iref >= 8e-6) && (iref <= 12e-6);

  // Windows referred to the pins.
  logic win_a = 1'b0, win_b = 1'b0;
  always @(int_a)
    if (int_a) win_a <= #(TD_ON_A - WIN_LEAD) 1'b1;
    else win_a <= #(TD_OFF_A - WIN_LEAD) 1'b0;
  always @(int_b)
    if (int_b) win_b <= #(TD_ON_B - WIN_LEAD) 1'b1;
    else win_b <= #(TD_OFF_B - WIN_LEAD) 1'b0;

  // Charge of the open windows: the pin current is piecewise constant between changes.
  real i_now = 0.0, t_last = 0.0, q_a = 0.0, q_b = 0.0;
  logic open_a = 1'b0, open_b = 1'b0;

  task automatic advance;
    real dt;
    dt = ($realtime - t_last) * 1e-9;
    if (open_a) q_a = q_a + i_now * dt;
    if (open_b) q_b = q_b + i_now * dt;
    t_last = $realtime;
  endtask

  always @(in_p or in_n) begin
    advance();
    i_now = in_p - in_n;
  end

  // Held values: V = G * Q + P + n + RESIDUE * (V_previous - P), formed as the window closes.
  real held_a = 0.0, held_b = 0.0;
  real noise_a = 0.0, noise_b = 0.0;
  integer seed = SEED;

  function automatic real draw_normal(input real sigma);
    // $dist_normal gives integers: unit normal in steps of 1e-6.
    draw_normal = sigma * $dist_normal(seed, 0, 1000000) / 1.0e6;
  endfunction

  always @(win_a) begin
    advance();
    open_a = win_a;
    if (win_a) q_a = 0.0;
    else begin
      noise_a = draw_normal(ENC * G_A);
      held_a  = supplied ? G_A * q_a + P_A + noise_a + RESIDUE * (held_a - P_A) : 0.0;
    end
  end

  always @(win_b) begin
    advance();
    open_b = win_b;
    if (win_b) q_b = 0.0;
    else begin
      noise_b = draw_normal(ENC * G_B);
      held_b  = supplied ? G_B * q_b + P_B + noise_b + RESIDUE * (held_b - P_B) : 0.0;
    end
  end

  // Comparator: decides at the strobe's rising edge, holds until the next.
  real v_read = 0.0;
  initial begin
    dec = 1'b0;
    warned = 1'b0;
  end
  always @(posedge strobe) begin
    v_read = sel_a ? held_a : held_b;
    if (!supplied && !warned) begin
      $display("ilogate_channel: supplies or iref outside the fitted range at %0t; held values read 0", $realtime);
      warned = 1'b1;
    end
    dec <= #(DEC_DELAY) supplied && (v_read - (vth_p - vth_n) - TRIP_ERR > 0.0);
  end

endmodule
