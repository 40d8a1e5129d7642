// seqbench: self-checking bench of the phase sequencer (rtl/ilogate_seq.sv) inside the channel's
// real-number model (model/ilogate_channel.sv), in Icarus (iverilog -g2012). Rows logic_bench
// (seqbench.failures) and logic_reset (seqbench.unknown_outputs); run by benches/seqbench.sh.
//
// Clock 160 MHz (6.25 ns slots); the beam clock is clk/4, counted here from the bench's first clk
// edge (beam phase 0 = every fourth rising edge). Four trials, one for each beam phase p: rst_n is
// asserted for 5 to 8 slots, then released on a falling clk edge so that the first rising edge that
// samples it high is a phase-p edge. Each trial then runs 24 cycles (48 windows) of a seeded
// back-to-back pulse train: every window gets a 4 ns rectangle reaching the pins 3 ns after its clk
// edge, of 0 to 12 pC (one window in four empty), and the threshold changes every 8 windows among
// 0.1, 0.3, 0.8 V. Trial 3 starts with a threshold of -0.1 V (second review case 4).
//
// Checks, each failure counted once per edge:
//  1. Slot table (architecture section 2), at every rising edge, with k the slot that the outputs
//     show (0 at the first edge that samples rst_n high): int_a = k <= 3, int_b = k >= 4,
//     rst_a = k >= 6, rst_b = k in {2, 3}, sel_a = k >= 4, strobe = k in {1, 5} once A's first
//     window has closed (k has reached 4 since the release), none before; in reset int_a = int_b =
//     sel_a = strobe = hit = hit_win = 0 and rst_a = rst_b = 1. Invariants: never both S_int
//     closed, never reset and integrate on one path, strobe only on the path in its second hold slot
//     (one slot after its window closed).
//  2. Release (second review case 1): the first rising edge that samples rst_n high raises int_a.
//  3. Decisions: at each strobe the model's held value of the selected path against the threshold
//     gives the expected decision (unjudged within 5 mV of the threshold, counted in near); one
//     slot later hit must equal it and hit_win must name that path (0: A, 1: B).
//  4. Negative threshold after reset (case 4): no strobe and hit = 0 until A's first window has
//     closed and its strobe slot has ended.
// unknown_outputs: the outputs (hit, hit_win and the six phase lines) that read X or Z at any clk
// edge after rst_n was first asserted.
`timescale 1ns / 1ps

module seqbench;
  localparam real TCLK = 6.25;

  logic clk = 1'b0;
  logic rst_n = 1'b1;
  real avdd = 3.3, dvdd = 1.2, vss = 0.0, iref = 10e-6;
  real in_p = 0.0, in_n = 0.0, vth_p = 1.825, vth_n = 1.725;
  wire hit, hit_win;

  ilogate_channel dut (
      .avdd(avdd), .dvdd(dvdd), .vss(vss), .in_p(in_p), .in_n(in_n), .iref(iref),
      .vth_p(vth_p), .vth_n(vth_n), .clk(clk), .rst_n(rst_n), .hit(hit), .hit_win(hit_win));

  always #(TCLK / 2) clk = ~clk;

  integer failures = 0, judged = 0, near = 0, edges = 0;
  integer unknown_mask = 0;
  logic   reset_seen = 1'b0;
  integer nclk = 0;          // rising clk edges since time 0; beam phase = nclk % 4
  integer k = 7;             // slot the outputs show
  logic   released = 1'b0;   // rst_n seen high at a rising edge since the last reset
  logic   primed = 1'b0;     // A's first window has closed since the last release
  logic   first_edge = 1'b0; // this edge is the first that sampled rst_n high
  logic   neg_case = 1'b0;   // trial with a negative threshold right after reset
  logic   decided = 1'b0;    // A's first decision has been reported since the last release
  logic   pend = 1'b0;       // a decision waits to be read at this edge (one slot after its strobe)
  logic   pend_next = 1'b0;  // a strobe rose at this edge
  logic   pend_dec, pend_win, pend_near;
  logic   strobe_q = 1'b0;

  task automatic fail(input string what);
    failures = failures + 1;
    if (failures <= 20) $display("FAIL at %0.3f ns (slot %0d): %s", $realtime, k, what);
  endtask

  function automatic integer unknown_bits();
    unknown_bits = 0;
    if ($isunknown(hit))          unknown_bits |= 1;
    if ($isunknown(hit_win))      unknown_bits |= 2;
    if ($isunknown(dut.int_a))    unknown_bits |= 4;
    if ($isunknown(dut.int_b))    unknown_bits |= 8;
    if ($isunknown(dut.rst_a))    unknown_bits |= 16;
    if ($isunknown(dut.rst_b))    unknown_bits |= 32;
    if ($isunknown(dut.sel_a))    unknown_bits |= 64;
    if ($isunknown(dut.strobe))   unknown_bits |= 128;
  endfunction

  always @(negedge rst_n) reset_seen = 1'b1;

  // Sample just after each rising edge, once the registers have moved.
  always @(posedge clk) begin
    logic was_int_a;
    was_int_a = dut.int_a;
    nclk = nclk + 1;
    first_edge = rst_n && !released;
    #0.01;
    // Nothing is judged before rst_n was first asserted (the registers start unknown).
    if (!reset_seen) begin
    end else if (!rst_n) begin
      edges = edges + 1;
      unknown_mask |= unknown_bits();
      k = 7; released = 1'b0; primed = 1'b0; decided = 1'b0; pend = 1'b0; pend_next = 1'b0;
      if (dut.int_a !== 1'b0 || dut.int_b !== 1'b0 || dut.sel_a !== 1'b0 || dut.strobe !== 1'b0)
        fail("a phase line is active in reset");
      if (dut.rst_a !== 1'b1 || dut.rst_b !== 1'b1) fail("an integrator is not held in reset");
      if (hit !== 1'b0 || hit_win !== 1'b0) fail("hit or hit_win not 0 in reset");
    end else begin
      edges = edges + 1;
      unknown_mask |= unknown_bits();
      if (first_edge) begin
        k = 0; released = 1'b1;
        if (!(dut.int_a === 1'b1 && was_int_a === 1'b0))
          fail("the first edge that samples rst_n high did not open A's window");
      end else k = (k + 1) % 8;
      if (k == 4) primed = 1'b1;
      // 1. slot table
      if (dut.int_a !== (k <= 3)) fail("int_a off the slot table");
      if (dut.int_b !== (k >= 4)) fail("int_b off the slot table");
      if (dut.rst_a !== (k >= 6)) fail("rst_a off the slot table");
      if (dut.rst_b !== (k == 2 || k == 3)) fail("rst_b off the slot table");
      if (dut.sel_a !== (k >= 4)) fail("sel_a off the slot table");
      if (dut.strobe !== (primed && (k == 1 || k == 5))) fail("strobe off the slot table");
      if (dut.int_a === 1'b1 && dut.int_b === 1'b1) fail("both S_int closed");
      if ((dut.rst_a === 1'b1 && dut.int_a === 1'b1) || (dut.rst_b === 1'b1 && dut.int_b === 1'b1))
        fail("reset during integrate");
      if (dut.strobe === 1'b1 && !((k == 5 && dut.sel_a === 1'b1 && dut.int_a === 1'b0 && dut.rst_a === 1'b0) ||
                                   (k == 1 && dut.sel_a === 1'b0 && dut.int_b === 1'b0 && dut.rst_b === 1'b0)))
        fail("strobe not on the selected path's second hold slot");
      // 4. negative threshold: nothing reported before A's first strobe slot has ended
      if (primed && k == 6) decided = 1'b1;
      if (neg_case && !decided && hit !== 1'b0)
        fail("hit before A's first window was decided (negative threshold)");
      // 3. the decision read one slot after its strobe
      if (pend) begin
        pend = 1'b0;
        if (hit_win !== pend_win) fail("hit_win names the wrong path");
        if (!pend_near) begin
          judged = judged + 1;
          if (hit !== pend_dec) fail("hit differs from the held value against the threshold");
        end
      end
      pend = pend_next;
      pend_next = 1'b0;
    end
  end

  // At each strobe: the expected decision from the model's held value of the selected path.
  always @(posedge dut.strobe) begin
    real v, th;
    v  = dut.sel_a ? dut.held_a : dut.held_b;
    th = vth_p - vth_n;
    pend_dec  = (v > th);
    pend_win  = !dut.sel_a;
    pend_near = (v - th < 0.005) && (th - v < 0.005);
    if (pend_near) near = near + 1;
    pend_next = 1'b1;
  end

  // Seeded pulse train: one 4 ns rectangle a window, 3 ns after its clk edge at the pins.
  integer seed = 11;
  task automatic window_pulse(input real q);
    #(3.0);
    in_p = q / 4e-9;
    #(4.0);
    in_p = 0.0;
    #(TCLK * 4 - 7.0);
  endtask

  task automatic set_threshold(input real th);
    vth_p = 1.775 + th / 2;
    vth_n = 1.775 - th / 2;
  endtask

  integer trial, w, n, r;
  real thr [0:2];
  initial begin
    thr[0] = 0.1; thr[1] = 0.3; thr[2] = 0.8;
    set_threshold(0.1);
    for (trial = 0; trial < 4; trial = trial + 1) begin
      // assert rst_n asynchronously between edges, hold it 5 to 8 slots
      @(negedge clk); #(1.0);
      rst_n = 1'b0;
      neg_case = (trial == 3);
      if (neg_case) set_threshold(-0.1);
      n = 5 + trial;
      repeat (n) @(negedge clk);
      // release on a falling edge so that the next rising edge has beam phase `trial`
      while ((nclk + 1) % 4 != trial) @(negedge clk);
      rst_n = 1'b1;
      @(posedge clk);
      for (w = 0; w < 48; w = w + 1) begin
        if (w % 8 == 0 && !(neg_case && w < 8)) set_threshold(thr[(w / 8 + trial) % 3]);
        r = $unsigned($random(seed)) % 4;
        window_pulse(r == 0 ? 0.0 : (($unsigned($random(seed)) % 1200) / 100.0) * 1e-12);
      end
      neg_case = 1'b0;
    end
    repeat (10) @(posedge clk);
    $display("seqbench: %0d edges, %0d decisions judged, %0d within 5 mV of the threshold (not judged)", edges, judged, near);
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", $countones(unknown_mask));
    $finish;
  end
endmodule
