// ilogate_channel_tb: drives the real-number model (model/ilogate_channel.sv) with the benches'
// clock, reset and supplies (benches/stimulus.inc: clk rising edges at TC0 + k * 6.25 ns, rst_n
// released half a slot before the first window TE0 = TC0 + 3 slots) and, when +stim=FILE is given,
// the pin currents of a transistor run; prints every strobe's reading.
//
// +stim=FILE   lines "t_ns i_p i_n": from t_ns on, in_p and in_n (current leaving the chip at each
//              pin, A) take these values (written by ilogate.model_bench from the ngspice run)
// +windows=N   run until N windows have been strobed (default 6)
// Output, one line a strobe: "strobe K window W path X held_v V hit H hit_win P", K from 1, window
// W = K - 1 (strobe K closes window K - 1), X the path that the mux reads; hit and hit_win as the
// sequencer shows them at the strobe (the decision of the window before).
// Parameters are those of the model, passed on (iverilog -P).
`timescale 1ns / 1ps

module ilogate_channel_tb;
  parameter real G_A = 9.6794e+10;
  parameter real G_B = 9.6887e+10;
  parameter real P_A = -0.0013802;
  parameter real P_B = -0.0012182;
  parameter real RESIDUE = 7.912e-06;
  parameter real TRIP_ERR = -0.0008333;
  parameter real ENC = 4.983e-15;
  parameter integer SEED = 1;
  parameter real TD_ON_A = 1.178;
  parameter real TD_OFF_A = 1.089;
  parameter real TD_ON_B = 1.191;
  parameter real TD_OFF_B = 1.098;
  parameter real WIN_LEAD = 0.26;
  parameter real DEC_DELAY = 1.238;
  parameter real AVDD = 3.3;
  parameter real DVDD = 1.2;
  parameter real VTHR = 0.1;   // th_p - th_n, V
  parameter real TSLOT = 6.25;
  parameter real TC0 = 20.0;

  real avdd = AVDD, dvdd = DVDD, vss = 0.0, iref = 10e-6;
  real in_p = 0.0, in_n = 0.0;
  real vth_p = 1.775 + VTHR / 2, vth_n = 1.775 - VTHR / 2;
  logic clk = 1'b0, rst_n = 1'b0;
  wire hit, hit_win;

  ilogate_channel #(
      .G_A(G_A), .G_B(G_B), .P_A(P_A), .P_B(P_B), .RESIDUE(RESIDUE), .TRIP_ERR(TRIP_ERR),
      .ENC(ENC), .SEED(SEED), .TD_ON_A(TD_ON_A), .TD_OFF_A(TD_OFF_A), .TD_ON_B(TD_ON_B),
      .TD_OFF_B(TD_OFF_B), .WIN_LEAD(WIN_LEAD), .DEC_DELAY(DEC_DELAY)
  ) dut (
      .avdd(avdd), .dvdd(dvdd), .vss(vss), .in_p(in_p), .in_n(in_n), .iref(iref),
      .vth_p(vth_p), .vth_n(vth_n), .clk(clk), .rst_n(rst_n), .hit(hit), .hit_win(hit_win));

  // clk: rising edges at TC0 + k * TSLOT; rst_n released at TE0 - TSLOT / 2.
  initial begin
    #(TC0);
    forever begin
      clk = 1'b1;
      #(TSLOT / 2);
      clk = 1'b0;
      #(TSLOT / 2);
    end
  end
  initial begin
    #(TC0 + 3 * TSLOT - TSLOT / 2);
    rst_n = 1'b1;
  end

  // Pin currents from the stimulus file.
  string stim;
  integer fd, got;
  real t_next, ip_next, in_next;
  initial begin
    if ($value$plusargs("stim=%s", stim)) begin
      fd = $fopen(stim, "r");
      if (fd == 0) begin
        $display("ERROR: cannot open the stimulus %s", stim);
        $finish(1);
      end
      while (!$feof(fd)) begin
        got = $fscanf(fd, "%f %f %f\n", t_next, ip_next, in_next);
        if (got != 3) begin
          $display("ERROR: garbled stimulus line in %s", stim);
          $finish(1);
        end
        if (t_next > $realtime) #(t_next - $realtime);
        in_p = ip_next;
        in_n = in_next;
      end
      $fclose(fd);
    end
  end

  // One line a strobe.
  integer windows = 6, count = 0;
  initial void'($value$plusargs("windows=%d", windows));
  always @(posedge dut.strobe) begin
    count = count + 1;
    #0;
    $display("strobe %0d window %0d path %s held_v %.9e hit %0d hit_win %0d", count, count - 1,
             dut.sel_a ? "A" : "B", dut.v_read, hit, hit_win);
    if (count >= windows) $finish;
  end
endmodule
