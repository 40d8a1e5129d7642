Design review of the plan
=========================

The plan of record (the blocks, levels and budgets that the README and cells/ follow) was reviewed before
design work by reviewers who had only the requirements and the plan. They worked concrete cases
through it (headroom, range, stability and start-up at the worst corner with real loads, the
logic's sequences, CPU time) and reported faults with their failing cases. The first table keeps
that round in the project's terms, with the bench, row or test of this repository that covers
each finding. The second table keeps a later reading of the plan (no simulation) and how each of
its cases stands.

First round (R1 to R8)
----------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 28 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The 50 ohm terminations return the PMT current into vrefin; a soft vrefin dips tens of mV
       on a 5 pC pulse, in_n's line then carries charge, and a deck that counted only in_p's pin
       current read the gain 8 to 23% high and the function 22 to 37% off.
     - blocks conversion_gain, inl, function
     - A window's charge is the integral of i(in_p) - i(in_n) at the pins, between the window's
       switch edges; in_n gets the same line and anode capacitance; vrefin is a low-impedance
       regulator (at most 10 ohm to 50 MHz at 3 mA, at most 1 mA quiescent).
     - benches/input_network.inc (pin ammeters vq_p, vq_n); gain, linearity, channel, startup
       benches measure charge that way; residue prints vrefin_dip_mv (own row vrefin_dip, at most
       30 mV): 14.7 mV at tt, 16.4 mV at ss_hot, extracted, 2026-12-24.
   * - R2
     - At ff_cold vcm reaches 2.5 to 2.6 V and the mux outputs 3.2 V, outside a 1.2 to 2.4 V
       comparator range; an undegenerated comparator is fully steered by a 0.5 V threshold, so
       tail mismatch decides.
     - blocks function, startup at ff_cold
     - Comparator signal inputs over 0.95 to 3.25 V at CM vcm; threshold inputs at a bench CM of
       1.5 +/- 0.3 V; subtraction linear to 1.1 V of threshold.
     - channel bench (thresholds 0.1 V and 0.8 V) at every corner: rows function_tt, function.
   * - R3
     - The noise budget took each input's source as a noiseless 50 ohm; the open 2 ns line with
       10 pF is high-impedance where the 25 ns window weighs, so the terminations give 2.75 fC.
     - degrades margin
     - The noise estimate uses the transient benches' input network (one include file).
     - noise bench (benches/noise.sp includes benches/input_network.inc); its rppd check prints
       rppd_noise_ratio.
   * - R4
     - An undegenerated npn pair slews at about 2 V_T omega_u (146 V/us at 450 MHz), not 200; a
       20 to 40 pC over-range pulse rails the outputs and the next window may open while the
       amplifier still slews.
     - degrades margin (residue); over-range untested
     - Slew budgeted as 2 V_T omega_u; the channel bench records a 30 pC pulse and the windows
       after it.
     - residue row (0.019 and 0.052 mV at tt, at most 0.13 mV at ff_cold, extracted); channel
       bench overrange_errors (own row overrange_recovery): 0 at every corner (doc/failures.md
       F21).
   * - R5
     - From 0 V, in reset (VG = out), the input pair can stay off with the outputs held low: a
       second stable state; an off pair sees V_CE of about 2 V (kit limit 1.6 V).
     - blocks startup
     - No stable state with the input pair off (a start-up pull-up on each amplifier output and a
       current-mode CM loop); AC and noise decks check their operating point; no npn above
       1.5 V V_CE in any state.
     - startup row (from all nodes at 0 V, first A and B windows counted); vce_max_v in channel and
       startup (own rows, at most 1.5 V; 1.40 V and 1.38 V at tt, at most 1.48 V and 1.41 V,
       met since the comparator's bias loops settle, F32); V_BE checks of every pair in the
       stability and noise benches. The DC point now
       converges from scratch at every corner (F11, F13); only the startup bench starts from 0 V.
   * - R6
     - dec was to be sampled on the edge that drops strobe; a latch that precharges on that edge
       changes dec 0.25 to 0.3 ns later at ff_cold, against 0.05 to 0.2 ns of clock delay.
     - degrades margin, possible function failure at ff_cold
     - The comparator holds dec in an SR latch until the next strobe; the logic samples it one
       slot after the strobe edge.
     - channel bench at ff_cold (row function); logic bench (benches/seqbench.sv, row logic_bench):
       hit read one slot after each strobe, 0 failures (clean-clone CI, 2026-12-24).
   * - R7
     - The kit draws 10% sigma of npn area per instance whatever Nx is; one instance per side gives
       28 mV sigma between paths against 12.
     - blocks pedestal_mismatch
     - At least 16 separate instances per side in the preamp and integrator input pairs, no m=;
       common-centroid when drawn.
     - pedestal_mismatch row (30 fixed-seed samples): 7.57 mV sigma at tt, schematic, clean-clone
       CI run, 2026-12-24 (11.4 mV on the first cut).
   * - R8
     - About 30 whole-channel transients and 30 mismatch runs a landing at up to 3 min each fill
       most of CI's 30 minutes; the 3 minutes were untimed.
     - degrades margin (CI time)
     - A simulated-time budget per bench; the first whole-channel run timed; CPU time per bench
       reported.
     - README, table of bench CPU times; CI run time recorded there (16 min 35 s on a clean clone,
       2026-12-24). A whole-channel run still takes 5 to 8 minutes (doc/failures.md F8, F14).

Second reading of the plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 28 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The logic gets only clk and rst_n, and the beam clock is clk/4: the clk edge at which rst_n
       is released fixes the window phase. Released one clk later than intended, every window
       opens 6.25 ns after its beam edge and 22% of a 5/10 ns pulse goes to the previous crossing.
     - function for users; no bench can see it
     - Specified at the sequencer and the top level: rst_n is sampled on rising clk edges; the
       first rising edge that samples it high opens A's first window and must be a beam-clock edge.
     - every whole-channel bench releases rst_n half a slot before that edge; the logic bench
       (benches/seqbench.sv, row logic_bench) releases it at each of the four beam phases and checks
       that the first edge that samples it high opens A's window: 0 failures (clean-clone CI,
       2026-12-24).
   * - S2
     - vrefin is held by a feedback regulator whose phase margin no row checked; a ringing vrefin is
       common to both inputs and passes gain, residue and function.
     - could ship a marginal regulator
     - Own row: phase margin of the vrefin loop, 60 degrees or more at every corner, with both
       input networks connected, at rest and sourcing 3 mA.
     - stability bench, pm_vrefin_deg (own row pm_vrefin): 71.1 deg at tt, 68.5 deg at ff_cold
       (the lower of rest and 3 mA), extracted preamp and integrator, clean-clone CI, 2026-12-24.
   * - S3
     - The pulse is timed from the clk edge but the switches move later; with 1 ns of delay the
       first 2.5 pC of the residue bench's 4 ns pulse would go into the other integrator while the
       pin charge over the clk window still reads 10 pC.
     - residue could pass on a smaller charge
     - Windows are measured between the edges of the S_int control lines at avdd/2 at the switches;
       the residue pulse reaches the pins 3 ns after the clk edge (1.5 ns split the pulse at ss_hot, doc/failures.md F10); the bench prints the charge
       that the tested window received.
     - residue bench, q_tested_pc (own row residue_charge, at least 9.9 pC): 10.0 pC at tt, at
       least 9.997 pC at every corner (extracted, clean-clone CI, 2026-12-24); gain, linearity,
       channel and startup measure every window between its switch edges, and their pulses now
       reach the pins 3 ns after the clk edge too (doc/failures.md F21, attempt 3).
   * - S4
     - After reset, B is strobed and reported in slot 1-2 although it has integrated nothing: with
       a negative pedestal and a negative threshold, a false hit after every reset.
     - false trigger after reset
     - ilogate_seq makes no strobe and no hit update until A's first window has closed.
     - startup bench, early_strobes (own row startup_early_strobes): 0 at every corner; the logic
       bench's negative-threshold trial (-0.1 V from reset): no hit before A's first window is
       decided, 0 failures (row logic_bench, clean-clone CI, 2026-12-24).

Review of the first cut (C1 to C8)
----------------------------------

The first cut was reviewed with its runs (the failing case of each finding is the review's). The
figures in the last column come from `signoff run signoff/ilogate.toml`, 2026-12-24, with the drawn
preamp and integrator extracted (the other blocks as schematics), unless marked otherwise; the
README's results table names the view of each row.

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 28 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - Both npn pairs ran with the base-collector junction forward-biased (FDA +0.38 to +0.52 V,
       preamp +0.28 to +0.37 V); no DC point at ss_cold and no small-signal rows there.
     - blocks pm_* at ss_cold; CI time
     - Preamp cascode gate at vrefin + V_GS - 50 mV; FDA cascode gates at avdd; comparator
       collectors on fixed levels; selft=0 on the small npns (doc/failures.md F11, F13). `op` from
       scratch at every corner; every bench but startup starts from it.
     - own row vbc_op (stability bench, every corner): 0.05 to 0.14 V, met; every pm_* row has a
       value at ss_cold (pm_reset 106.6 deg there). own row vbc_pulses (linearity bench): the
       comparator's signal pair reaches 0.44 V at ff_cold (0.22 V at tt), open after three
       attempts (F22, F22b to F22d); every other npn at most 0.16 V.
   * - C2
     - The comparator decided 10 pC windows (0.817 V) against 0.8 V as 0 at ss_hot; its resistive
       subtraction drew signal current from the threshold source.
     - blocks function
     - Two identical degenerated npn pairs (signal, threshold) summed crosswise; stated threshold
       CM 1.70 to 1.85 V; the channel bench judges decisions against the held value it measured
       and lists those within 5 mV (doc/failures.md F18, F19, F20).
     - comparator bench (benches/comparator.sp, `signoff sim` at each corner, 2026-12-24), own
       rows trip_error (0.50 mV at tt, at most 3.5 mV at ff_cold), threshold_current (at most 0.40
       uA), decision_delay (at most 1.92 ns), decision_hold (0), every corner, met after the rework
       of F22b; channel bench near_threshold (0 windows at every corner). Crossing ff_cold_wcs:
       doc/crossings.md.
   * - C3
     - Gain 80.8 uV/fC at ss_hot (77 to 79 on sub-pC windows), 113.8 at ff_cold.
     - blocks function at ss_hot; conversion_gain extracted
     - Term-by-term breakdown (doc/gain.md); Kelvin sense takes S_int's R_on out, constant-g_m FDA
       keeps eps flat; the preamp's A_i spread (-4.2 / +4.0%) is the price of the vcm window (F12).
     - conversion_gain at every corner, extracted: 83.07 (ss_hot) to 112.4 uV/fC (ff_cold),
       inside 82.4 to 116.4 (doc/gain.md); function 0 windows at every corner since the benches'
       pulses reach the pins after the switch edge (F21, attempt 3).
   * - C4
     - Reset-state phase margin 45.4 deg at ff_cold; no value at ss_cold.
     - blocks pm_reset
     - S_x across the first stage's outputs in reset (reset loop gain about 8 dB), C_c kept for the
       integrating f_u (F16).
     - pm_reset at every corner, extracted: 98.3 (ss_hot) to 141.7 deg (ff_cold), met;
       pm_integrate at least 66.3 deg (ff_cold) with C_c 2.8 pF (F27).
   * - C5
     - After 30 pC, A's next window held 0.35 V for 0.04 V of charge; V_CE 1.57 V at ff_cold.
     - a 3x over-range pulse costs the next crossing
     - S_rst, S_eq and S_x in reset: no slewing (F4, F16).
     - own rows overrange_recovery (0 windows at every corner) and vce_channel (1.40 to 1.48 V,
       met), channel bench, extracted.
   * - C6
     - Pedestal A - B 11.4 mV sigma over 30 samples; FDA loads as large as the npn pair.
     - pedestal_mismatch may fail extracted
     - 32 + 32 npn pair in the FDA, loads sized with it (integrator rework).
     - pedestal_mismatch, 30 fixed-seed samples, tt: 7.58 mV sigma (extracted preamp and
       integrator), met.
   * - C7
     - CI 37 min 47 s; a minute of each transient was settling from 0 V.
     - CI over its aim
     - DC point (C1); reltol 1e-3; only startup starts from 0 V; pedestal bench on ilogate_core
       (F14); the extracted blocks with each transistor's fingers merged, KLU (F27).
     - README, bench CPU table and CI time (extracted views).
   * - C8
     - The window edge lags the clk edge by 0.5 ns (tt) to 2.05 ns (ss_hot).
     - degrades the function for users
     - A datasheet figure, equal for int_a and int_b; sizing of the level-up tried, no gain on both
       edges.
     - channel bench window_delay_ns (A then B), extracted: 1.13 to 1.14 ns (tt), 1.81 to 1.83
       (ss_hot), 1.74 to 1.75 (ss_cold), 0.78 to 0.79 (ff_cold), A and B within 20 ps, after the
       level-up's latch was made faster (F21); the benches' pulses reach the pins 3 ns after the
       clk edge; doc/datasheet.md (first cut) tabulates it and plots it (datasheet_timing.png).

Review of the revised plan (V1 to V5)
-------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 28 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - Under the 4 ns 10 pC pulse the preamp pair reaches V_BC 0.4 to 0.6 V; a rule judged only at
       operating points never sees it.
     - degrades margin
     - V_BC at most 0.3 V through the 5/10 ns pulses up to 10 pC.
     - own row vbc_pulses (linearity bench): preamp pair at most 0.10 V, FDA pairs at most 0.10 V,
       vrefin follower at most 0.16 V; the comparator's signal pair up to 0.44 V (ff_cold), open
       after three attempts (F22, F22b to F22d).
   * - V2
     - No single high-impedance pair covers a 1.1 V threshold at a CM of 1.5 V over the range.
     - blocks the trip-point row at ss_cold
     - Stated threshold CM 1.70 to 1.85 V; two identical degenerated npn pairs.
     - trip_error at both CM ends, every corner: at most 3.5 mV (ff_cold), every case with one
       trip point (comparator bench, 2026-12-24).
   * - V3
     - Buying reset margin with C_c would cut the integrating f_u and the gain at ss_hot.
     - blocks conversion_gain at ss_hot
     - The reset state is compensated alone (S_x); d(gain)/gain = eps d(f_u)/f_u (doc/gain.md).
     - pm_reset and conversion_gain at every corner, met.
   * - V4
     - The 16-instance FDA pair alone gave 7.1 mV sigma between paths.
     - degrades margin
     - 32 instances a side.
     - pedestal_mismatch: 7.58 mV sigma over 30 samples at tt (extracted preamp and integrator).
   * - V5
     - Settling took about a minute of each run; the pedestal row's 30 runs carried the
       sequencer's 350 transistors.
     - degrades the 30-minute aim
     - DC start; the pedestal bench drives ilogate_core from 1.2 V sources through the level-ups;
       shown equal at tt to the whole channel's (benches/pedestal_channel.sp, `make
       pedestal-channel`: 7.58 against 7.57 mV sigma, at most 0.12 mV apart sample by sample;
       doc/failures.md F14).
     - CI time and the per-bench CPU table in the README.

Later finding (B1)
------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 28 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - Comparator helper loops at -6 to +1 deg: a kick rang on; 7.5 mV under threshold read 1
       (ss_cold).
     - blocks trip_error
     - Helpers drive only their references' gates; matched copies drive the lines (F32).
     - comparator_bias bench: pm_cmp_gl, pm_cmp_vbp, cmp_bias_ring, cmp_bias_ramp.
