# Design failures

Each failure met while building Ilogate: symptom, cause, fix, and the run that showed it. Runs are
ngspice-45 on the IHP SG13G2 kit of this machine, schematic (no layout yet), typical corner unless
named.

## F1. No DC operating point of the whole core

- Symptom: `op` of ilogate_core (and the operating point that starts a transient) fails after
  dynamic gmin, true gmin, source stepping and ngspice's transient stepping, 'timestep too small'
  at an npn (bias xq1r, preamp or FDA input pair); every whole-channel bench ended without data.
  Blocks alone converge (bias, bias + preamp, bias + preamp + one integrator integrating); one
  integrator in reset converges only by source stepping, and with the other blocks not at all.
  Dev runs, 2026-12-23, tt.
- Cause: not found in full. Removing the integrators' start-up pull-ups lets gmin stepping of a
  lone integrator converge (they make a fold in the gmin continuation); the kit's npn self-heating
  is not the cause (selft = 0 fails as well). A solution exists: a transient from 0 V settles to it.
- Fix (benches, not circuit): every transient starts from all nodes at 0 V (uic) with a 200 ns
  supply ramp and settles with the clock stopped and rst_n low until 1 us (benches/stimulus.inc;
  1.2 us in the first runs);
  each bench thus also starts the channel up. The AC and noise benches settle the same circuit in a
  transient of 3 us (F9), write its node voltages and use them as .nodeset (ilogate/acbench.py); `op` then
  converges in one step. Still open: a DC point from scratch, which later work on the FDA's start-up
  network should give.

- Update (2026-12-23, second cut): `op` of ilogate_core and of ilogate from scratch converges at
  the four locked corners once every npn of the signal path is forward-active (F11) and the kit's
  thermal node is left out of the small npns (F13); every bench but startup now starts from it.

## F2. Lossless transmission line stalls the transient

- Symptom: with the first-cut input network (ngspice T elements for the 2 ns, 50 ohm cables), the
  power-up transient stopped at 82 to 240 ns with 'timestep too small' at the pin ammeters
  (vq_p, vq_n), at vdvdd or at an FDA npn, whatever the tolerances (reltol 1e-3, abstol, gmin,
  maxord, trap, KLU, rshunt all tried). Dev runs of the core alone and of the whole channel,
  2026-12-23, tt.
- Cause: the T element's breakpoint handling while the preamplifier's inputs move during power-up;
  the same runs with the lines replaced by resistors complete.
- Fix: the cable is a 20-section LC ladder (5 nH, 2 pF; 2 ns, 50 ohm, flat to about 1 GHz) in
  benches/input_network.inc. Every bench now completes its power-up at tt.

## F3. PMT pulses of the wrong sign

- Symptom: the first channel run at tt (2026-12-23) measured -10.0 pC windows and held values of
  -0.98 V; no window crossed its threshold, so the decisions were all 0 and right only by accident.
- Cause: the pulse sources were written from vss into far_p, pushing current into in_p; the PMT
  anode draws current out of it.
- Fix: the sources run from far_p to vss (all benches). The magnitude confirmed the gain:
  0.98 V / 10.04 pC = 98 uV/fC, the plan's typical value.

## F4. Integrator does not recover from a 30 pC over-range pulse within a reset

- Symptom: channel bench at tt, 2026-12-23: after 30 pC in window 18 (A holds 2.27 V), A's next
  window (20, 0.38 pC of the pulse's tail) holds 0.35 V where 0.04 V is due; overrange_errors = 1.
  With C_c = 2.3 pF (before F6) the excess was 0.16 V.
- Cause: when S_rst closes, each VG takes the opposite output, so the FDA sees 2.3 V of
  differential input; its undegenerated npn pair is fully switched and the outputs slew at
  I_tail / C_c (0.4 mA / 3 pF, about 130 V/us), which for 1.1 V a side takes most of the 12.5 ns
  reset before any settling (review R4 foresaw the slew limit).
- Status: open, on signoff/pending (own row overrange_recovery). Fixes to try in the integrator's
  rework: an equalising switch across the outputs during reset, an output clamp near the linear
  range, or a degenerated first stage.

- Update (second cut): fixed in the reworked integrator (F16): rst closes S_rst across each C_f,
  S_eq across the outputs and S_x across the first stage's outputs x_p/x_n, so C_f and C_c lose
  their differential charge through switches and nothing slews; overrange_recovery and
  vce_channel are judged at every corner (README results table).

## F5. FDA input pair in soft saturation

- Symptom: at tt the FDA's npn collectors sit at 1.70 V under bases at 2.08 V (base-collector
  forward biased by 0.38 V); the preamp's by 0.27 V. Dev operating-point runs, 2026-12-23.
- Cause: the first stage has 1.2 V between avdd and vcm for the pmos load, the nmos cascode and the
  npn; the cascode's body effect (source at 1.7 V) takes 1.2 V of V_GS.
- Status: not fixed in this first cut; the pair works (the gain is 98 uV/fC), but its base current
  and speed suffer. Listed for the integrator's rework.

- Update (second cut): fixed with the levels (F11): the FDA's nmos cascode gates sit at avdd, so
  each npn collector is avdd - V_GS above its base (V_BC at most 0, -0.14 to -0.13 V at ff_cold).

## F6. Reset-state phase margin under 60 degrees

- Symptom: stability bench at tt, 2026-12-23, C_c = 2.3 pF: pm_reset 57.5 deg on A (61.7 on B),
  unity gain at 0.88 GHz; row pm_reset missed.
- Cause: in reset the feedback factor is one, so the loop crosses over near the FDA's own f_u,
  close to its output pole; A, which the mux does not load, crosses highest.
- Fix: C_c = 3.0 pF (cells/ilogate_integrator.spice): 62.5 deg (A), 67.4 (B) in reset and 87 deg
  integrating at tt. Tried and rejected: R_z 1.0 kohm (10.9 deg: the zero moves below crossover and
  the loop crosses again at 1.6 GHz), R_z 0.4 kohm (33.9 deg), C_c 2.7 pF with R_z 0.5 kohm
  (70.7 deg but the integrating f_u falls to 0.34 GHz, against 0.4 GHz needed for the gain).

- Update (second cut): the reset state has its own compensation (F16): S_x across x_p/x_n leaves
  the reset loop about 8 dB of gain, so it crosses far below the FDA's output pole; C_c is 2.5 pF
  for the integrating f_u (review V3). pm_reset is judged at every corner.

## F7. The comparator loads the threshold pins with the signal

- Symptom: channel bench at tt, 2026-12-23: th_p - th_n at the pins reads 0.079 V while the bench
  sets 0.100 V, when the held signal is 0.98 V.
- Cause: the comparator subtracts through 25 kohm rppd arms that join each signal input to a
  threshold input; the signal drives current into the bench's 1 kohm threshold sources.
- Status: the benches judge each decision against the threshold that the source sets (the user's
  threshold), so a shifted decision counts as an error; none did at tt. Open for the comparator's
  rework: buffer the threshold or take it through a high-impedance input.

- Update (second cut): rebuilt with two identical degenerated npn pairs, one on the signal and
  one on the threshold (F18); the threshold pins carry only base current.

## F8. Whole-channel runs over the 3 minutes of review R8

- Symptom: the first whole-channel run (channel bench, tt, 2026-12-23) took 7 min 40 s of CPU;
  with the later benches: startup 4.4 min, linearity 6.5 min, residue 3.7 min, gain 2.9 min,
  supply 2.4 min, and each pedestal sample 2.7 min (80 min for the 30 samples).
- Cause: every transient spends about a minute settling from 0 V (F1), and the sequencer's
  standard cells (about 350 PSP transistors) cost as much as the analog core once the clock runs.
- Status: open. The benches keep the windows that the rows need (the channel bench 22, of which 18
  are judged); the cuts to make, in order: a DC operating point from scratch (F1) to drop the
  settling, a faster bias start-up (the preamp's 408-finger tail mirror charges from 10 uA), and
  a shorter pedestal bench. The clock now starts at 1 us instead of 1.2 us (the startup bench,
  whose clock starts 50 ns after a 1 us ramp, meets its row at all four corners). The whole of
  .ci/run took 36 min 32 s, then 31 min 55 s, on 8 cores on a clean clone (2026-12-23), over the
  30-minute aim.

## F9. No DC point at ss_cold even from the settled transient

- Symptom: the stability bench at ss_cold (signoff run, 2026-12-23) never finished: its first `op`,
  started from the node voltages of a transient settled for 1.2 us and then 3 us, failed through
  gmin, source and transient stepping ('the temperature limiting function received NaN' in the
  kit's npn model), about 2 minutes each, for each of its seven operating points. At ff_cold the
  same `op` failed after 1.2 us of settling and converged by source stepping after 2.5 us.
- Cause: as F1; not found. Leaving the npn thermal nodes out of the .nodeset lines or raising the
  iteration limit did not help.
- Fix (bench): the small-signal benches settle 3 us, and stop at the first operating point that
  does not converge (a NaN check after each `op`), so that the run fails in minutes with no value
  rather than running out of time. The rows stand on signoff/pending with their tt and ff_cold
  figures.

## F10. The residue bench's pulse arrived before the switch edge at the slow corners

- Symptom: signoff run, 2026-12-23: residue 12.8 mV at ss_hot and 9.8 mV at ss_cold on path B,
  and residue_charge 9.59 pC (ss_hot); tt and ff_cold met.
- Cause: the bench launched the 4 ns pulse to reach the pins 1.5 ns after the clk edge, but at
  ss_hot the S_int control line crosses mid-supply 2.05 ns after it; A's pulse began while B's
  window was still open, so B's pedestal window took 0.13 pC (12.8 mV) and A's pulse lost part of
  its charge (second review case 3, seen on the bench itself).
- Fix: the pulse reaches the pins 3 ns after the clk edge (benches/residue.sp). Residue at ss_hot
  0.019 mV, 10.0 pC in the tested window (signoff sim residue --corner ss_hot, 2026-12-23).

## F11. Forward-biased base-collector junctions in the first cut (review C1)

- Symptom: ilogate_core settled 2 us: FDA V_BC +0.38 V (tt) to +0.52 V (ss_cold), preamp +0.28 to
  +0.37 V; no DC point at ss_cold and no small-signal rows there (F1, F9).
- Cause: the FDA's cascode gate followed the pair's emitter, so V_CE stayed near 0.45 V while V_BE
  rose cold; the plan put the preamp collectors under its bases.
- Fix: the preamp's cascode gate is vrefin + V_GS(replica) - 50 mV (collectors 45 to 90 mV under
  the bases); the FDA's nmos cascode gates are at avdd (collector = avdd - V_GS, above vcm); the
  comparator's collectors sit on fixed levels above each pair's tail (F18). Own rows vbc_op
  (stability bench's operating points) and vbc_pulses (linearity bench's pulses) at every corner;
  then `op` from scratch converges at every corner (stability bench, signoff sim, 2026-12-23).

## F12. A PTAT preamp current moved vcm out of the integrators' headroom

- Symptom: with the preamp current PTAT/R (g_m R_E fixed, current gain flat within 0.74%), vcm ran
  from 1.51 V (ss_hot) to 2.61 V (ff_cold): at ff_cold the FDA pair's V_BC reached +0.09 V at DC and
  0.44 V in transients, at ss_hot an npn V_CE 1.6 V. Dev runs of the core, 2026-12-23.
- Cause: the drop I_C R_L is then V_T ln 8 x R_L/R_P, proportional to T (-18% to +23% over
  -20 to 85 C), while the integrators' folded cascode needs avdd - vcm within 1.10 to 1.32 V.
- Fix: ibp is the sum of a PTAT/R part (47%) and a V_BE/R part (53%), both scaling as 1/R_rppd
  (cells/ilogate_bias.spice): avdd - vcm is 1.13 V (ss_cold) to 1.29 V (ss_hot). The price is the
  preamp's current gain: 0.903 (ss_hot), 0.942 (tt), 0.980 (ff_cold), which doc/gain.md carries.

## F13. The kit's npn thermal node gives NaN at the first Newton steps

- Symptom: pedestal bench, one of 30 mismatch samples; the whole-channel pedestal bench
  (benches/pedestal_channel.sp), sample 27 of 30: 'temperature limiting function received NaN' and
  no operating point; stability bench at ff_cold (signoff sim, 2026-12-23): the operating
  point with vrefin sourcing 1 mA failed through gmin, source and transient stepping.
- Cause: the HBT model's self-heating node (rth about 11 kK/W) is driven to NaN by the large first
  Newton steps of a DC solution, as in F9.
- Fix: selft=0 on every npn of the channel: the Nx=1 devices run at most 30 uA (under 0.35 K of
  self-heating), the preamp pair's Nx=2 devices at most 0.1 mW and the vrefin follower's about
  0.2 mW (about 1 K). The same ff_cold operating points then converge in one gmin pass (dev run of
  the stability bench's deck), and the whole channel's operating point of mismatch sample 27,
  which failed through every stepping with the preamp's thermal nodes in, converges in under a
  minute (dev runs, 2026-12-23).

## F14. Whole-channel benches still over the CPU aim

- Symptom: channel bench about 15 minutes at tt with reltol 1e-4 (dev run, 2026-12-23), CI well
  over 30 minutes with the corners added.
- Cause: tolerance: at reltol 1e-4 ngspice took 2.3 times the steps of reltol 1e-3, with a gain
  difference of at most 0.01% between the two (dev profile of the gain bench at tt).
- Fix: `reltol=1e-3 method=gear` in signoff/ilogate.toml (spice options); selft=0 (F13) gave
  about 13% more. Every bench but startup starts from the DC point (no settling), and the pedestal
  bench drives ilogate_core from 1.2 V phase sources (review V5). CPU times: README bench table.
- Pedestal, core against whole channel: benches/pedestal_channel.sp is the same bench on ilogate
  with its sequencer (`make pedestal-channel`, outside CI). On the cells of the clean-clone CI run
  (2026-12-24), with the same 30 seeds at tt: 7.58 mV sigma on the whole channel against 7.57 mV
  from benches/pedestal.sp (the CI's figure); sample by sample the two differ by at most 0.12 mV
  (mean -0.003 mV). An earlier whole-channel run lost sample 27 to F13.

## F15. Integrator rework: gain spread from S_int and the operating point over temperature

- Symptom (integrator alone in a harness with ideal preamp sources, 2026-12-23): the gain moved
  with S_int's R_on (which changes about 3 times over corners, inside R_in), and the FDA's
  integrating f_u and phase margin moved with T and the rppd corner.
- Cause: R_on in series with R_in; tail and loads from a fixed current, so g_m1 followed T.
- Fix: Kelvin sense (the FDA's bases see the R_in end through S_a while integrating, so R_on
  carries no signal current in the sensed loop) and an internal Delta-V_BE/R cell for every FDA
  current (g_m R_rppd fixed): the integrator's gain, normalised to its C_f, spreads +-0.8% over
  the four corners in the harness.

## F16. Integrator rework: reset, over-range and the common mode after it

- Symptom (harness, 2026-12-23): with S_rst alone, a reset after 30 pC slewed the outputs for most
  of the 12.5 ns (F4); the hold state took a CM kick from S_int's charge; with R_z = 1 kohm the
  loop crossed 0 dB a second time; after an over-range window the CM loop's fold devices went to
  triode and the CM took longer than a reset to return; with a 20 um reset switch the reset
  residue at ss_hot exceeded 1 mV.
- Fix: S_eq across the outputs and S_x across x_p/x_n on rst (charge removed through switches,
  reset loop gain about 8 dB); a dummy half-switch on each side of S_int; R_z = 0.3 kohm; fold
  current headroom for the CMFB; 40 um reset switches. Harness: PM at least 66 deg integrating,
  100 deg in reset, 69 deg CM; residues under 1 mV, also after 30 pC.

## F17. Preamp and bias rework

- Symptom (bias and preamp alone, 2026-12-23): with a constant preamp current the current gain
  moved -7% / +5% over corners; the PTAT cell took microseconds to start; the vrefin follower's
  npn reached V_CE 1.82 V during the supply ramp; vrefin's output impedance was 15 ohm at 50 MHz;
  the input pair saturated at start-up.
- Fix: a Delta-V_BE/R cell with R_P made of the preamp's R_E unit (then F12); start-up trickles
  and 0.3 pF kick capacitors; a gate clamp on the follower's cascode (V_CE at most about 1.1 V in
  every state); R_Y and the 400 pF decoupling with a 6 ohm series resistor (at most 10 ohm to
  50 MHz, PM at least 68 deg); the cascode gate from a replica (F11).

## F18. A comparator whose collectors followed its bases

- Symptom: comparator bench, ss_hot, 2026-12-23: trip error 8.8 mV for a 1.1 V threshold at the
  low threshold CM, up to 6 uA into the threshold pins after each mux step, and V_CE 1.63 V in the
  signal pair during the startup bench's power-up at tt.
- Cause: the pmos cascodes of the folds took their gates from emitter-resistor taps, so a 1.1 V
  mux step moved each signal collector by about 0.3 V, swung the first-stage output by 0.4 V,
  drove the threshold side's cascodes into triode and saturated stage 2.
- Fix: cascode gates on fixed levels above each pair's own tail, anti-parallel Schottky clamps on
  the first-stage output, narrow loads, stage 2 at twice the current, 1 pF on the fold-cascode gate
  line (cells/ilogate_comparator.spice). Comparator bench: trip error 0.5 mV (tt), 1.6 (ss_cold),
  2.4 (ss_hot), 0.5 (ff_cold); threshold pin current at most 0.93 uA.

## F19. The comparator bench's first strobe followed no mux step

- Symptom: comparator bench at ss_hot (signoff sim, 2026-12-23): trip_err_mv 99, the first case
  (threshold -0.2 V at CM 1.7 V) having a 0 decided 1.2 mV above a 1.
- Cause: sel started low, so the run's first strobe read B without the A-to-B mux step that
  precedes every strobe in the channel; the other strobes of that case followed a 1.1 V step and
  saw its settling tail (about 0.5 mV at the input at ss_hot), the first did not.
- Fix (bench): sel starts high and falls at the first slot, so every strobe follows a mux step;
  trip error 2.4 mV at ss_hot.

## F20. The comparator decided wrong for 0.2 us after power-up

- Symptom: startup bench at tt (signoff sim, 2026-12-23): 3 windows wrong (held values of 5 to
  42 mV decided 1 against a 0.1 V threshold) in the first 200 ns after the clock starts; a dev run
  of the comparator bench with the supplies ramping over 1 us: trip point 21 mV low for 0.5 us
  after the ramp.
- Cause: the fold-gate line vbp (about 14 pF of pmos gates) is pulled down at power-up by its beta
  helper and comes back up only through the helper's bleed, about 0.8 uA: vbp crept up 32 mV over
  0.8 us, the fold currents and the first stage's output level with it.
- Fix: the bleed is 4 uA (xmphl 10u/7u): trip point within 0.1 mV of the threshold from the first
  case after the ramp (same dev run), startup 0 windows wrong at all four corners (signoff sim
  startup, 2026-12-23). Since then the comparator bench at ss_cold has one case (1.1 V at the
  1.85 V CM) that decides a 0 0.5 mV above a 1 (figure 99; before, 1.59 mV): open on
  signoff/pending. Tried and rejected: a bigger bleed on the tail gate line gl as well
  (trip errors of 5 to 117 mV in the comparator bench: the gl helper loop needs its small bleed).

## F21. Sub-pC tail windows read 21% under the nominal gain at ss_hot

- Symptom: channel bench at ss_hot (signoff sim, 2026-12-23): window 17 (0.51 pC, the tail of
  window 15's pulse) holds 40.0 mV, 78.7 uV/fC against 84 to 88 on the other windows and 100
  nominal: 0.6 mV past the 20% allowance, one error (row function); window 20 (0.48 pC, the tail of
  the 30 pC pulse) the same, 78.9 uV/fC (row overrange_recovery: it is the same effect, not a
  recovery failure). tt, ss_cold and ff_cold have no error.
- Cause: the gain at ss_hot is 15.6% under nominal (C_f +10% and the preamp's current gain -4%:
  doc/gain.md), and windows whose pin current is only the decaying tail of an earlier pulse read a
  further 5 to 7% low. The likely reason (an analysis, not yet checked by a run): the integrator's
  effective window (the pmos S_int conducts only once its
  gate is about |V_T| under vcm) is shorter than the pin window that the bench measures between
  the control line's avdd/2 crossings, and a tail window's current is highest at its start.
- Status: open (first attempt). Both rows stand on signoff/pending with these figures. To try:
  sharper S_int control edges or a switch whose threshold sits at mid-swing, and a flatter A_i.

### Attempt 2 (2026-12-24): cause found by runs; faster level-up

- Symptom, rerun before any change (channel bench, ss_hot, signoff sim, schematic, 2026-12-24,
  build/sim/tail_ch_ss_hot_base): errors 1, window 17 (0.507 pC) holds 40.1 mV over B's
  pedestal against 50.7 +- 10.1 mV; overrange_errors 1, window 20 (0.483 pC) 38.0 mV against
  48.3 +- 9.7; clk-to-window delay 2.14 ns (A), 2.16 ns (B).
- What these windows hold: the bench's pulses reach the pins 0.5 ns after their clk edge, the
  switch edge comes 2.14 ns after it at ss_hot, so the first 1.64 ns of every pulse is counted in
  the window before it. Window 17 is 0.15 pC of window 15's tail plus about 0.36 pC of the leading
  edge of window 18's 30 pC pulse; window 20 is 0.37 pC of tail plus 0.15 pC of window 21's
  leading edge; window 1 (B's pedestal) is 0.147 pC of window 2's leading edge, so the bench's
  ped_b is -5.89 mV where A's is -0.006 mV.
- Dev runs (build/dev, not committed: the bench's run.sp at ss_hot with one 11.9 pC pulse in
  window 3 (B) at the bench's timing, 0 V ammeters between the preamp outputs and each
  integrator's R_in; and the same deck with a constant 30 uA input; both 2026-12-24):
  - A pure tail does not read low. Window 4 (A, 1.57 pC, first tail) reads 87.8 uV/fC, window 5
    (B, 0.134 pC, second tail, nothing else in it) 87.7, the pulse's own window 84.5, the
    constant input 85.05 on both paths. Window 2 (A), which holds only the pulse's leading edge
    (150.3 fC at the pins), reads 61.0 uV/fC: 28% of that charge is missing.
  - Where it goes: A's R_in carries 26.7 fC inside the window and 12.6 fC in the 3 ns after A's
    edge (much of that only charges the ri_ node); C_f holds 30.3 fC (9.17 mV x 3.3 pF) of the
    42.1 fC that the constant-input ratio gives; the rest is integrated by B in window 3. Over
    windows 2 to 5 the held values give 84.66 uV/fC against 85.05 with a constant input: the
    charge is moved to the next window, not lost (0.46% lost at the hand-overs).
  - Effective window referred to the pins (held values fitted to the pin charge of windows
    shifted at each end, rms 0.07 mV): it opens 0.44 ns and closes 0.20 ns before the bench's
    edges (tt: 0.38 and 0.14 ns, same deck at tt).
  - Terms: the preamp's differential output follows the pin current by 0.21 ns at ss_hot (10%
    and 50% points of the pulse's rise; 0.23 ns at tt), the output pole of R_L || R_in with the
    pre node's capacitance; R_in into the ri_ node adds more (not separated by these runs). S_int itself stops conducting
    about 0.15 ns after sint_a's avdd/2 crossing (its gate sint_a_b lags sint_a by 0.13 ns on that
    edge) and B's starts about 0.1 ns before sint_b's crossing: A and B overlap by about 0.15 ns
    (both conduct, the total rises from 8.4 to 13.7 uA), with no gap into R_L alone. Charge
    sharing on ri_ at closing is under 0.6 fC (constant input). vcm dips 0.43 V at every
    hand-over (gate-to-well coupling of the switches); 10 pF on vcm made window 2 read 58.2
    instead of 61.0 uV/fC: not the cause.
- Cause: the first attempt's hypothesis is refuted: S_int's window is longer than the pin window,
  not shorter. The integrator's window referred to the pins closes 0.2 ns before the bench's edge
  because the pin-to-VG path (0.21 ns in the preamp, about 0.35 ns with R_in and the ri_ node by
  difference) is slower than S_int's lag behind its control line (about 0.15 ns), so the charge that reaches the pins in a window's last 0.2 ns is
  integrated by the next window. Only a steep pulse edge late in a window makes that large, which
  the 2.14 ns clk-to-window delay at ss_hot puts into windows 1, 17 and 20 (at tt the delay is
  1.25 ns and the gain 97.5, so nothing fails). A superposition model of the bench (the pin
  current of the 11.9 pC pulse scaled to each bench pulse, held value = 84 uV/fC x pin charge in
  the shifted windows, the bench's rule with its pedestals) gives window 17 9.8 mV off against
  9.5 allowed and finds the row met for a closing lead of at most 0.1 ns at any delay, or for a
  delay of at most 1.45 ns with the present lead.
- Fix (undrawn, ilogate_levelup): latch pull-downs 20u (was 6u) against 2u cross pull-ups (was
  0.8u), each pull-down driven by its own 3u/6u lv inverter (one more lv stage): the level-up
  takes 1.41 to 1.54 ns at ss_hot (was 1.73 to 1.90; its input from a buffer, its switch loads,
  dev run at all four corners, output edges unchanged), with sint_a_b still lagging sint_a by
  0.13 ns where S_int opens.
- Runs (channel bench, signoff sim, schematic, 2026-12-24):
  - ss_hot (build/sim/tail_ch_ss_hot_lu1): clk-to-window 1.85 / 1.87 ns; overrange_errors 0
    (window 20, 0.432 pC: 34.9 mV against 43.2 +- 8.6); errors 1: window 17 (0.357 pC) holds
    28.4 mV over B's pedestal against 35.7 +- 7.1 mV, 0.13 mV outside.
  - tt (build/sim/tail_ch_tt_lu1): errors 0, overrange_errors 0, 1.16 / 1.17 ns, V_CE 1.38 V.
  - ff_cold (build/sim/tail_ch_ff_cold_lu1): errors 0, overrange_errors 0, 0.80 / 0.81 ns,
    V_CE 1.37 V.
  - ss_cold (build/sim/tail_ch_ss_cold_lu1): errors 0, overrange_errors 0, 1.76 / 1.78 ns,
    V_CE 1.39 V.
  - Gain bench (signoff sim, schematic, 2026-12-24, build/sim/tail_gain_CORNER_lu1), A and B:
    84.45 / 84.70 uV/fC (ss_hot), 97.52 / 97.98 (tt), 91.08 / 91.32 (ss_cold), 113.12 / 113.66
    (ff_cold): within 0.3% of doc/gain.md's figures, inside 82.4 to 116.4. Residue bench at ss_hot
    (build/sim/tail_res_ss_hot_lu1): 0.002 / 0.006 mV, vrefin dip 16.4 mV, 9.999 pC tested; at tt
    (build/sim/tail_res_tt_lu1): 0.002 / 0.068 mV, 14.7 mV, 9.997 pC. Startup bench at ss_hot
    (build/sim/tail_startup_ss_hot_lu1): 0 windows, 0 early strobes, V_CE 1.45 V. Not rerun with
    this level-up: supply, comparator, linearity, stability, noise, pedestal.
- Status: overrange_recovery met at every corner; function still 1 window at ss_hot (0.13 mV),
  on signoff/pending. What would close it (evidence above; the first two are drawn blocks, not
  edited here): a faster preamp output (the pre node's capacitance, chiefly the 800 um cascode
  drains, sets the 0.21 ns); S_int opening later relative to its control line inside the
  integrator; a clk-to-window delay of at most about 1.45 ns at ss_hot (this cell's topology
  gave no more than 0.45 ns in the dev sweeps). Delaying sint_a_b against sint_a on purpose would
  close the row but moves the switch away from the line that defines the window edge; it is left
  to the architecture's owner.

### Attempt 3 (2026-12-24): pulses after the switch edge at every corner; extracted view

- Symptom: the channel, gain, linearity and startup benches launched each pulse to reach the pins
  0.5 ns after its clk edge, "the typical delay" of an earlier cut; the switch edge now comes
  0.81 (ff_cold) to 1.87 ns (ss_hot) after the clk edge, so at every corner each pulse put its
  leading edge into the window before its own. Attempt 2 shows what that does: the window holding
  a steep leading edge reads it as if its edge were 0.2 to 0.44 ns earlier (the pin-to-VG delay),
  and the window without a pulse of its own that gives a path's pedestal (channel window 1, gain
  and linearity window 1, startup window 3) is read with charge in it: the bench's B pedestal at
  ss_hot was -5.89 mV (channel) and +2.4 mV (gain, extracted) where A's was about -1.1 mV.
- Cause: a stale launch time in the benches, not a property that a row judges: the architecture's
  windows take a pulse in its own window with its tail spilling into the next; a pulse split at the
  window's leading edge turns a 0.2 ns delay into a gain error of the split charge.
- Fix (benches): every pulse reaches the pins 3 ns after its window's clk edge, after the switch
  edge at every corner, as in the residue bench (a beam clock phased to open the window just before
  the crossing). About 81% of a pulse's charge then falls in its own window (84% before); the
  channel bench's large pulses are 12.4 pC (10 pC in the window, was 11.9), window 5 takes 2.5 pC
  (was 3) and window 6 0.3 pC (was 0.4), so that every window stays at least 25% from its
  threshold at the nominal gain and at least 20 mV from it at each corner's gain; the startup
  bench's large pulses are 12.4 pC; the linearity bench keeps its charges (its top windows still
  hold about 11.4 pC with the spill).
- Runs (signoff sim, extracted preamp and integrator, C_c 2.8 pF, 2026-12-24): channel at ss_hot
  0 errors, 0 overrange errors, 0 windows within 5 mV of the threshold, window 17 0.191 pC
  holding 17 mV; tt and ff_cold 0 and 0; gain at ss_hot 83.07 and 83.69 uV/fC; linearity at
  ss_hot inl 0.53 of allowance, inl_stretch 0.59% (1.23% with the split pedestal windows).
  Rows function and overrange_recovery met; the window's lead referred to the pins (0.2 to 0.44
  ns) stays a property of the channel, for the datasheet.

## F22. The comparator's pairs leave forward-active range outside the decision

- Symptom: linearity bench (signoff sim, 2026-12-23): vbc_max_v 0.449 V (tt), 0.357 (ss_hot), 0.433
  (ss_cold), 0.565 (ff_cold), all in the comparator: its signal pair's n side and stage 2's b side;
  every other npn of the signal path stays at or under 0.16 V. The largest value (ff_cold) comes
  right after the mux switches from a path holding 1.27 V to one in reset (V_d about 0), with
  m_p at 2.70 V. Startup bench at ss_cold: V_CE 1.58 V (signal pair, n side) during power-up
  (1.45 V or less at the other corners). At the crossing ff_cold_wcs the trip point is 8.1 mV off at
  the low threshold CM and a threshold pin carries 1.87 uA (doc/crossings.md).
- Cause: each pair's collectors sit on fixed levels above its own tail (F18), while its emitters
  swing over I_T R_E / 2 = 1.2 V so that the pair stays linear past a 1.1 V threshold; V_CE then
  spans 1.2 V across full steering, more than the 1.0 V between V_BE - 0.3 V and 1.5 V, and at
  fast, cold corners the n side's balanced V_BC is already near 0.3 V.
- Status: open (first attempt on these rows). The rows vbc_pulses and vce_startup stand on
  signoff/pending with these figures. To try: levels that follow the pair's emitter common mode
  through a slow (filtered) path, so the kickback of F18 stays out while the DC range narrows; or
  less degeneration with a threshold path that needs less range.

## F23. Integrator layout: first DRC run and unequal wiring

- Symptom: the first full DRC run of layout/ilogate_integrator.py (kit KLayout deck, 2026-12-23):
  155 errors in six rules (NW.e1 24, pSD.b 88, NBL.b/NBL.c 9, Act.b 30, M3.b 4); earlier, on a scratch
  cell, via pads under the minimum area (M2.d, M4.d), a Via1 stacked on the kit npn's own, and a
  dummy's strap 0.18 um from the emitter metal (M1.b). With fixed track order, vs_n carried 171 fF
  against 132 fF on vs_p and coln 152 against 104 fF on colp (extraction).
- Cause: well margin around the ntaps, npn pitch 7.0 um, tap groups of different nets too close
  on nBuLay, tap columns near the npn ring, a vss track by vs_n; the kit's npn cell already holds
  the emitter's Via1; fixed inner/outer track order along the 4-row pair array.
- Fix: well margin 0.8 um, npn pitch 7.2 um, 4.0 um between tap groups, taps moved out, the vss
  track moved; 0.39 um via pads; emitter reached by Via2 from its Metal2; the strap beside the bar
  ends; track order alternating by row (vs_p/vs_n 153/151 fF, colp/coln 119/137 fF). Second run:
  0 DRC errors, LVS match. The extracted block's pedestal is -1.1 to -1.5 mV (schematic about 0):
  both integrators are the same cell, so the row pedestal_mismatch sees only their difference.

## F24. Preamp layout: thick-oxide spacing and wire resistance in series with R_T

- Symptom: first DRC run of layout/ilogate_preamp.py: 5 TGO.b errors; a trial extraction with
  parasitics "rc" read the block's current gain 1.10 to 1.21 (against about 0.95).
- Cause: the kit's hv nmos cell draws ThickGateOx 0.52 um past its Activ (the ties were placed for
  0.27 um); vrefin left each R_T through a small corner via stack, 11.4 ohm in series with 50 ohm,
  which the default "c" extraction does not show.
- Fix: ties 0.9 um from the device Activ; both R_T heads widened with full via arrays and one
  Metal4 plate for vrefin: with "rc" the gain reads 0.926 to 1.003 (+1.1% over "c"). Runs:
  `signoff run signoff/ilogate_preamp.toml`, 2026-12-23: 0 DRC errors, LVS match, the row met at
  every corner on the extracted view.
- Left open: Magic writes the npns without selft=0, so the extracted preamp simulates with the
  kit's self-heating node (F13); the block row reads 0.1 to 0.3% lower extracted than schematic.

## F25. The extracted blocks made every bench three to six times slower

- Symptom: the first `make signoff` with the preamp and the integrator extracted (2026-12-23):
  gain at tt 9 min (1.3 min on the schematic), linearity 27 min (4 min), residue 13 min (2 min), a
  pedestal sample 3 to 4 min (about 1); the run was stopped.
- Cause: the extracted netlists add about 1,300 capacitors, many between nets, and SPARSE 1.3
  spent most of each iteration reordering and factoring (ngspice rusage of the gain deck's first
  60 ns: 70 s for the operating point, 23 s of it reordering; 172 s for 588 time points). The
  kit's self-heating nodes, which the extraction puts back on every npn (F24), cost only 12% of
  it (same deck with selft=0 added).
- Fix: `klu` in the configuration's spice options: the same deck took 18 s for the operating
  point and 62 s for the 60 ns; the schematic gain bench 30% less time with gain figures equal to
  1e-6 (dev runs, 2026-12-23). The noise bench selects SPARSE itself (KLU breaks .noise).

## F26. The extracted blocks lost selft=0, and with it the DC point

- Symptom: `make signoff` with the drawn blocks extracted (2026-12-23): the stability bench's
  operating point failed at ss_cold (integrators in reset), at ss_hot (integrating) and at ff_cold
  (vrefin sourcing 1 mA), each through gmin, source and transient stepping, with the kit's
  'temperature limiting function received NaN'; the schematic runs of the same corners converge.
- Cause: Magic writes each npn with its size only, so the extracted netlists simulate every npn of
  the preamp and the integrators with the kit's self-heating node (F13, F24).
- Fix: `make pex` writes build/pex/CELL.spice, signoff's extraction with selft=0 added to every
  npn line (the schematics' setting), and signoff/ilogate.toml points the drawn cells' `extracted`
  key at it; signoff checks it against the schematic as it does its own. With that, KLU (F25) still
  stopped the ss_cold operating point on singular-matrix steps (xc.xintb.xfda_da, the comparator's
  latch), and SPARSE 1.3 had not finished it after 400 s; `rshunt=1e12` in the spice options
  (1 pA a volt from every node to ground) lets KLU converge in 2,162 iterations (dev runs of the
  stability deck's first operating point, 2026-12-23).

## F22b. Comparator attempt 1: the n side's level, stage 2's collectors, the threshold levels' decoupling

- Symptom (F22, and a look at the waveforms): a dev rerun of the linearity deck at ff_cold with the
  comparator's inner nodes saved (2026-12-24) put the 0.565 V at the instant of every mux switch, not
  after a large V_d: the integrator that leaves reset on that clock edge moves both of its outputs
  up by ~0.29 V for ~0.15 ns while the mux still passes it, so m_p and m_n rise together (V_d stays
  0) and the signal pair's n side, whose fixed collector sat at V_BC 0.21 V for V_d = 0, goes to
  0.56 V (its collector also dips 60 mV as the pair's current rises before the tail follows). Every
  window shows it (0.52 to 0.56 V). The 0.47 V on the p side comes from V_d = 1.35 V (held 1.29 V
  and overshoot) with the p cascode near the end of its current; the 0.41 V in stage 2 from its
  cascodes dropping 0.23 V when one side takes all 90 uA while o sits at the Schottky clamp.
  DC sweeps of the comparator alone (2026-12-24) showed the n side at V_BC 0.32 V for V_d = -0.2 V at
  ff_cold, the p side 0.34 V at V_d = 1.3 V, and V_CE up to 1.40 V (p side, V_d = -0.2 V, ss_cold):
  the level pair sits 0.1 to 0.2 V lower at ff_cold than at ss_cold (pmos |V_GS| 0.83 against 0.95 V,
  rppd bcs against wcs).
  Startup at ss_cold: the bias lines are not settled 0.2 us after the ramp (vbp 0.1 V low, so the folds
  run ~25% high and o with them; the cascodes go into triode and the collectors follow o).
  Crossing ff_cold_wcs: the 1.87 uA comes at the strobe's falling edge (dev run of the comparator
  deck there), a common-mode current out of both threshold pins; the likely path is the latch's reset
  through stage 2 into o, the threshold cascodes' C_gd into their level nodes, which were decoupled
  to the threshold pair's tail, and the tail through C_be into the threshold bases (with those
  capacitors moved to vss the peak fell from 1.02 to 0.77 uA in dev runs with the other changes).
- Changes (cells/ilogate_comparator.spice): n-side level 0.12 V higher for both pairs (xr2s/xr2t 230u
  to 322u, xr1s/xr1t 477u to 385u, so the p-side level is unchanged); stage 2's cascodes 20u and a
  replica at six times their density, which lifts c2 about 0.2 V (V_BC -0.1 V balanced, at most
  0.05 V with o clamped, V_CE at most 1.3 V in DC); the threshold pair's level capacitors to vss
  instead of its tail. Tried on the way and dropped: unequal fold currents for the p and n sides
  (p 96, n 76 uA; a dev run at tt stopped with 'timestep too small', ss_hot had cases up to 4.3 mV and
  a 99), and an emitter resistor under the stage-2 replica (the same lift; the crossing run stopped
  with 'timestep too small' at xqr2).
- Runs (signoff sim, schematic, 2026-12-24): comparator trip_err_mv 0.54 (tt), 0.54 (ss_cold), 2.76
  (ss_hot), 1.50 (ff_cold), ith_max_ua 0.32, 0.42, 0.41, 0.33; the crossing ff_cold_wcs 0.51 mV and
  0.77 uA. linearity vbc_max_v 0.334 (tt), 0.204 (ss_cold), 0.118 (ss_hot), 0.466 (ff_cold), inl as
  before (0.28 of allowance at tt, 0.46 at ss_cold; inl_pct 0.30 % at tt). startup vce_max_v 1.433 (tt),
  1.556 (ss_cold), 1.448 (ss_hot), 1.406 (ff_cold), 0 windows wrong. stability vbc_max_v 0.049
  (tt), 0.140 (ss_cold), 0.062 (ss_hot), 0.105 (ff_cold), phase margins as before (67.6 deg and up).
  channel: 0 windows wrong at tt, ss_cold and ff_cold, 1 at ss_hot (the tail window of F21, as
  before); vce_max_v 1.389 (tt), 1.479 (ss_cold, signal pair n side; 1.39 before), 1.420 (ss_hot),
  1.486 V (ff_cold, stage 2 b side): met, with less margin than before.
- Status: trip_error met at every corner (the ss_cold case with a 0 above a 1 is gone) and the
  crossing's comparator rows are met. vbc_pulses still missed at tt (0.334 V, n side at the mux switch)
  and ff_cold (0.466 V p side at V_d 1.35 V, 0.456 V n side at the mux switch). vce_startup still
  missed at ss_cold (1.556 V).

## F22c. Comparator attempt 2: collector levels that follow the input common mode

- Symptom: the ~0.3 V common-mode step of F22b, ~0.15 ns long, at every mux switch (integrator leaving
  reset while the mux still reads it); the fixed levels of F18 do not follow it.
- Tried (dev runs of the comparator bench's deck with a 0.3 V, 0.1/0.15 ns common-mode pulse added to
  the path that the mux leaves, build/dev, not committed, 2026-12-24; the unchanged comparator there:
  n side V_BC 0.52 V, trip error 3.5 mV with the pulse, 0.5 mV without, ff_cold):
  - level nodes gp_s/gn_s decoupled to in_p and in_n (2 x 0.25 pF each) instead of the tail: without
    the pulse, trip error 2.5 mV and 1.25 uA at a threshold pin (over the 1 uA row), ff_cold;
  - the same and the tail coupled to in_p and in_n (2 x 0.25 pF): trip error 8.1 mV without the pulse
    (likely the tail node, 8 k from the emitters, settling in ~7 ns with the added capacitance);
  - level nodes and the signal collectors coupled to in_p and in_n (8 x 0.1 pF): n side V_BC 0.22 V
    with the pulse, but trip errors of 5.5 mV and three cases with a 0 above a 1 without it: 0.2 pF
    more on each collector slows the stage-1 path that the comment on xmgsp keeps at ~20 fF;
  - 0.4 pF from each input to vss (a filter at m, before the bases): the run with the short pulse
    stopped with 'timestep too small'; not pursued (it loads the integrators through the mux at
    every switch). The first dev runs of this list held the pulse to the end of the run by mistake;
    only their figures without the pulse are quoted here.
  The first two variants were built on the cell before F22b (0.5 mV without the pulse), the third
  on F22b's first version (0.5 to 1.5 mV without the pulse in F22b's runs).
- Status: not adopted. A collector level that follows a 0.15 ns common-mode step must move its
  collector's charge in that time, through the cascode (into o, as in F18) or through a coupling
  capacitor (slowing stage 1). The step itself comes from the integrator's reset switches and the
  sequencer's timing, outside this cell. Row vbc_pulses stays open with the figures of F22b
  (0.334 V tt, 0.466 V ff_cold).

## F22d. Comparator attempt 3: the bias lines after the supply ramp (vce_startup)

- Symptom: startup bench at ss_cold (dev reruns with the comparator's nodes saved), 0.2 us after the
  ramp: the tail gate line gl still 40 mV high (its bleed is ~2 uA into tens of pF of tail gates),
  so the pmos reference's sink runs high and pulls the fold gate line vbp 0.1 V low; vbp comes back
  only through its ~4 uA bleed (~15 pF). The folds, the level strings and o run high, the cascodes
  go into triode, and the n-side collector sits at o (2.0 to 2.4 V): V_CE 1.556 V (F22b's cell)
  when a pulse takes m_n low.
- Tried (2026-12-24):
  - vbp bleed 20u/7u (~8 uA): signoff sim startup ss_cold vce_max_v 1.455 V, 0 windows wrong; but
    signoff sim comparator ff_cold gave no value ('timestep too small' at 927 ns), the crossing
    ff_cold_wcs 1.04 uA at a threshold pin, and a dev run at ff_cold one case with a 0 above a 1
    (the history effect of F20 again; in these runs vbp crept by ~2 mV per 30 ns inside a case,
    likely the slow return of the helper loop after each case change);
  - bleed 15u/7u: dev run at ff_cold_wcs, one case with a 0 above a 1;
  - pull-ups that act only far from the operating point (dev runs of the startup deck at ss_cold,
    F22b's cell plus these): an nmos 20u/1u from avdd to vbp gated by vbpd, with a pmos 4u/1u from
    gl to vss gated by ibc: 1.578 V (vbp came back no faster; the nmos, its source near 1.7 V, is
    likely held off by its body effect at V_GS 1.25 V); the pmos alone at 40u/1u: gl recovers
    faster, but vbp and the level strings still lag, and the collectors sat higher: 1.705 V.
- Status: not adopted; the cell keeps the 10u/7u bleed. vce_startup stays open at 1.556 V
  (ss_cold); 1.433 (tt), 1.448 (ss_hot), 1.406 V (ff_cold) are met. To try: a vbp line that recovers
  as fast as it falls without a larger standing helper current (a symmetric helper), or a start-up
  circuit that holds the folds off until gl has settled.

## F22e. Comparator attempt 4, and why vbc_pulses and vce_startup stand out of reach of this input stage

- Symptom, looked at again (dev runs: `signoff sim signoff/ilogate.toml BENCH --corner C` with a
  variant copied into cells/, ngspice on copies of their run decks with the comparator's nodes
  saved, DC sweeps of the comparator alone; schematic comparator, drawn blocks extracted,
  2026-12-24, on the comparator before F31): the n side's spike at each mux switch now stays at
  0.225 V at ff_cold (F22b's levels). The 0.44 V at ff_cold is the signal pair's p side, 1.57 ns
  after the mux moves onto a path holding V_d = 1.31 V (11.9 pC): c_sp falls from 2.80 to 2.62 V
  and has come back to only 2.68 V 4 ns later. In DC at ff_cold the p side's V_BC is 0.297 V at
  V_d 1.1 V and 0.339 V at 1.3 V. Start-up at ss_cold: after the ramp both bias-line loops sit
  saturated (the ibc node at 0.15 V with gl at 0.96 V against 0.93 V in DC; vbpd at 2.79 V with vbp
  at 1.72 to 1.78 V against 1.83 V) and recover only through their 2 and 4 uA bleeds; o runs to
  1.7 to 2.4 V, the n-side cascodes go into triode and the collectors follow o.
- Cause: the folds give 86 uA against the pair's 80 uA tail, so at V_d above about 1.15 V the on
  side takes nearly all of its fold's current, its cascode is left with a few uA, and its collector
  falls into soft saturation and slews back slowly; and the collector levels sit 0.1 to 0.2 V lower
  at ff than at ss (the cascodes' pmos |V_GS|, F22b).
- Tried (figures: V_BC of the p side at V_d 1.3 V, ff_cold, DC unless said):
  - folds 260u (100 uA) with loads 1.2u x 46.8u: 0.280 V; folds 276u, loads 39.7u: 0.261 V;
  - the p-side level 0.1 V higher (xr1s/xr1t 385u to 462u): 0.251 V, but V_CE 1.499 V at ss_cold
    (p side, V_d -0.2 V); both together: 0.192 V;
  - "v4": folds 260u, loads 1.2u x 44.5u, xr1s/xr1t 485u, xr2s/xr2t 299u (p level +0.1 V, n level
    -0.03 V), signoff sim: vbc_max_v 0.285 V at ff_cold (met), 0.181 at tt, 0.093 at ss_hot, gains and
    INL unchanged; but linearity at ss_cold stopped with 'timestep too small' at node clk, the
    comparator bench read 99 (a trip outside its search) at ss_hot (five cases at the threshold CM
    1.85 V) and at ss_cold (one case), and the startup bench gave V_CE 1.600 V (ff_cold) and 1.575 V
    (ss_cold) on the p side, worse than before (1.41 and 1.53 V);
  - for start-up: pmos clamps on o (V_CE 1.445 V at ss_cold in a deck copy, but 2 wrong windows at
    tt and 1 at ss_hot in the startup bench: each o pinned at its own level loses the difference);
    helpers that pull vbp up and gl down when their loops saturate: a relaxation oscillation of
    about 170 ns at the first sizing (V_CE 1.83 V), and with weaker ones 1.50 to 1.65 V at ss_cold,
    up to 2.1 V at ff_cold from the gl/ibc loop's overshoot; v4 with clamps and helpers: one wrong
    window at three corners.
  Not adopted; the cell is as before (then F31 changed only its loads' area).
- Analysis: the two rows pull the signal pair's collectors in opposite directions. vbc_pulses at
  ff_cold needs about 0.1 V more V_CB on the p side at large V_d (a higher p level or a larger fold
  margin); vce_startup at ss_cold needs the collectors no higher while the bias lines lag the ramp,
  and the start-up excursion is larger than that 0.1 V. With fixed levels the pair's V_CE must stay
  inside about 0.95 V (V_BC at most 0.3 V needs V_C - V_E of at least V_BE - 0.3, about 0.55 V; V_CE
  at most 1.5 V), while the degenerated pair's emitters move over I_T R_E / 2 = 1.2 V across the
  range that a 1.1 V threshold asks (F22), and the level itself moves 0.1 to 0.2 V between ff and
  ss. Meeting both needs bias lines that settle fast and stably after the ramp (a damped start-up
  of gl and vbp, checked for stability at every corner; the helpers above were not) and then the
  v4 levels with their comparator failures at ss mended, or an input stage with less linear range
  (a capacitive threshold subtraction, review R2, instead of the degenerated pair): a redesign of
  the comparator's bias and input stage, beyond its sizes. The two rows stay open on
  signoff/pending with their best figures, measured and printed in every run. (signoff's
  out_of_reach key takes one record file an attempt; these attempts are recorded here, in this
  file, so the rows carry no such key: in the CI run of 2026-12-24 with the key naming sections
  of this file, signoff reported "there is no file" for each entry.)

## F27. The extracted blocks in every bench: one instance a finger, a stalled solver, a thin margin

- Symptom: the first `signoff run signoff/ilogate.toml` with the drawn blocks' extracted netlists,
  KLU and rshunt (2026-12-24, before the fixes below): at ss_cold the stability bench's operating
  point with vrefin sourcing 1 mA failed (NaN, 'timestep too small' in the bias cell's xqa), and
  the deck went on: its NaN test, evaluated on the empty plot that a failed op leaves, was not
  true, so it would have read the previous plot's values; stability runs that converged took 10 to
  12 minutes (2.5 on the schematic); the comparator bench, which holds no drawn block, had not
  finished after 10 minutes at any corner.
- Cause: Magic writes every finger of a transistor as an instance of its own: 376 MOS instances in
  the integrator (46 drawn devices) and 492 in the preamp (4), each PSP instance with its own
  internal nodes; every operating point from scratch then took about 2,000 Newton iterations
  through gmin stepping (dev runs of the stability deck, 2026-12-24), and each of the stability
  bench's 18 AC sweeps makes one. The comparator deck's transient stalls under KLU (not analysed
  further: it runs under a minute with SPARSE).
- Fix: ilogate/pex_netlist.py (`make pex`) writes each group of parallel fingers (same model,
  gate, bulk, L and diffusion nets) as one device with ng = their count and the sums of W, AS, AD,
  PS and PD, the reduction that LVS makes before it compares; every capacitor and net stays as
  extracted, and selft=0 goes on every npn as before (F26). Run times with it (signoff sim,
  extracted, 2026-12-24): gain at tt 55 s (136 s unmerged), residue at ss_hot 69 s, stability at
  ss_cold 132 s with every operating point converged. The stability and noise decks now set opok
  to 0 in the const plot before each op and stop unless the op's own vectors read a number. The
  comparator deck selects SPARSE itself (tt: 42 s, trip error 0.52 mV as before).
- The same first run read pm_integrate 60.07 deg at ff_cold on the extracted view (path B; A
  61.7; tt 64.0 and 65.5), against 67.6 and 71.3 on the schematic: the layout's capacitance on the
  FDA's nodes. Dev runs of that run's ff_cold stability deck with one device changed in the
  extracted integrator: R_z 0.35 kohm 61.1 deg, R_z 0.39 kohm 58.7 deg (a larger R_z raises f_u
  here), C_c 2.8 pF 66.3 deg (f_u 378 to 350 MHz). Fix: C_c 2.8 pF (43.5 um square) in the
  schematic and the layout: `signoff run signoff/ilogate_integrator.toml` 0 DRC errors, LVS match,
  block row met; pm_integrate 66.3 deg at ff_cold and 69.8 at tt; the gain at ss_hot is 83.42
  uV/fC on the extracted view (84.15 with 2.5 pF, eps x 1.12), 1.2% inside the issue's 82.4.

- After the comparator's rework (F22b) met the faster level-up (F21), the comparator bench stopped
  at tt on "timestep too small" at the 1.70-to-1.85 V threshold step (xqsp1, `signoff run`,
  2026-12-24); without rshunt it ran at tt and stopped at ff_cold instead (xqtp1); with the
  earlier level-up it ran. Dev runs of both failing decks passed with any of reltol 5e-4, gmin
  1e-11 or a 0.1 ns largest step; the deck now takes steps of at most 0.1 ns.

## F28. A held value moves while the other path takes a pulse

- Symptom: the residue bench on the extracted view read 1.40 mV for B at ss_hot and 2.25 mV at
  ff_cold (A 0.08 mV): B's pedestal read +0.31 mV in window 1 against -1.09 mV in window 5
  (`signoff run`, 2026-12-24).
- Cause: a dev run of that deck at ss_hot with both paths' outputs written every 0.2 ns: B's held
  value is read at its strobe, one slot after window 1 closes, while A integrates window 2's 10 pC
  pulse, and through that pulse B's held value reads -1.49, +0.82, -1.64, -1.00 and -1.12 mV at
  2.5 ns steps, back to -1.05 mV after it. The preamp outputs swing by about 1 V with the pulse and
  reach the holding integrator through its open S_int and S_a and the wiring beside them; the FDA
  holding B settles the kick within about 5 ns.
- Fix (bench): the residue bench reads every held value while the other path's window is quiet
  (pulses in windows 3 and 4, residue in windows 5 and 6): 0.004 and 0.008 mV at ss_hot
  (signoff sim, extracted, 2026-12-24). The kick itself stays a property of the channel: up to
  about 1.6 mV (16 fC) on a held value strobed while the other path's 10 pC pulse is rising. The
  channel bench's held values include it, within its 5 mV / 20% rule.

## F29. The sequencer's first floorplan was too narrow for the platform's power grid

- Symptom: the first ORFS run of ilogate_seq (flow/config.mk with CORE_UTILIZATION 30, 2026-12-24)
  stopped at floorplan step 2_4 (pdn): "[ERROR PDN-0185] Insufficient width (48.96 um) to add straps
  on layer TopMetal1 in grid "grid" with total strap width 40.0 um and offset 13.6 um".
- Cause: the sequencer is 30 cells (731 um2 after synthesis), so 30% utilisation gives a core about
  49 um wide; the platform's pdn.tcl puts TopMetal1 and TopMetal2 straps at a 13.6 um offset inside
  rings 4.5 um off the core, and needs a core about 54 um wide or more.
- Fix: DIE_AREA 0 0 100 100 and CORE_AREA 20 20 80 80 (a 60 um square core, about 20% used) in
  flow/config.mk; the flow then ran to its final report: setup slack 0.948 ns, hold slack 0.126 ns,
  0 routing violations (`signoff sim signoff/ilogate.toml seqflow --out build/sim/seqflow`,
  2026-12-24). A grid of its own would allow a smaller block; the platform's is kept as it is.

## F30. The supply-by-block bench had no operating point under KLU; a test case lost to .gitignore

- Symptom: the first run of the supply-by-block bench (`make supply-blocks`, signoff sim at tt,
  2026-12-24) stopped before its transient: "Warning: singular matrix: check node
  xdut.xcore.xintb.ri_n", dynamic and true gmin stepping and source stepping failed, "Transient op
  failed". The supply bench, the same circuit without the 0 V sense sources, converges at once
  (dynamic gmin stepping). Its second run failed the bench's own check: the rewrite had also put a
  sense into ilogate's xcore, which the deck does not measure. Separately, a fresh checkout failed 5
  tests of tests/test_noise.py: their hand-written rawfile case had never been committed, since
  .gitignore keeps out *.raw (waveforms).
- Cause: the sense sources add a branch row a block, and KLU's ordering with them led gmin stepping
  into a singular matrix at an integrator input node; the design's point itself is unchanged (the
  same deck under Sparse 1.3 finds it). The rewrite treated the core instance like a block.
- Fix: benches/supply_blocks.sp runs under `.options sparse`, as the noise and comparator decks do;
  the rewrite leaves an instance of a level (xcore) as it is. Run (signoff sim
  signoff/checks/ilogate_supply_blocks.toml supply_blocks --corner tt, preamp and integrator
  extracted, 2026-12-24): iavdd 10.568 mA, as the supply bench's 10.568 mA, and the blocks add up to
  it. The rawfile case is now tests/cases/noise_contrib_three_points_raw.txt, written again by hand
  from the tests' own description (three points, the same 3/4 npn and 1/4 resistor split).

## F31. The comparator's offset from mismatch over its budget

- Symptom: `make comparator-offset` (benches/comparator_offset.sp, 30 fixed seeds at tt, the
  comparator behind the real mux and level-ups, 2026-12-24): 6.53 mV sigma (mean -0.17 mV) against
  architecture section 3's 5 mV sigma; every sample's trip bracketed (largest 14.5 mV) in the deck's
  +-31 mV search. The comparator bench's +-7 mV search had missed 6 of 30 samples for this reason.
- Cause: a split by device group (dev runs of the deck's first case with the kit's per-instance
  mismatch switch mm_ok left on in one group only, 30 seeds each; the groups' variances add up to
  44.7 mV^2 against 42.6 with all on): the stage-1 loads xrla/xrlb 5.29 mV, stage 2's npn 2.31,
  stage 1's npn 2.27, the folds 1.93, the latch 1.30, the emitter resistors 0.76, the rest under
  0.5. The loads were narrow rppd (1.2u x 57u, 68 um2, about 0.22% sigma) for a fast o node, and
  stage 1's gain is only about 0.76 (R_E holds its linear range to 1.2 V), so 1.14 V across a load
  times its mismatch reaches the input almost undivided.
- Tried: one 3u x 142u resistor a side (area x6.2): every comparator row met, but the trip error
  at ss_cold rose from 0.52 to 3.42 mV, since the kit's rppd puts half of its capacitance at each
  end (about 18 fF more on o) and stage 1 settles short after the mux step; 2.4u x 113.8u (x4):
  1.46 mV at ss_cold, less area.
- Fix: each load four 3u x 35.3u rppd segments in series (426 um2, 12.3 k), so that o carries only
  half of the top segment's capacitance. `make comparator-offset`: 3.92 mV sigma, mean +0.17 mV
  (4.19 mV with another 30 seeds). Comparator bench (signoff sim, schematic, 2026-12-24): trip
  error 0.50 (tt), 3.53 (ss_hot), 1.46 (ss_cold), 3.50 mV (ff_cold); threshold current at most
  0.40 uA (0.73 at the crossing ff_cold_wcs); decision delay at most 1.91 ns (2.06 at ss_hot_bcs);
  no hold failure. Channel (tt, ff_cold), linearity (ff_cold; vbc_pulses 0.438 V, was 0.440), supply
  (10.568 mA), startup (ss_cold), pedestal (7.58 mV), model (tt) and stability (ff_cold) benches
  gave their previous figures.

## F32. The comparator's bias helper loops oscillated

- Symptom: benches/comparator_bias.sp (the comparator fed from ilogate_bias, behind the mux and the
  sel and strobe level-ups with the core's wire loads; `signoff sim ... comparator_bias`, schematic,
  2026-12-24): the tail-line loop (ibc, helper xmh, gl, reference xmb) had a phase margin of -4.6
  deg at tt (-4.9 ss_cold, -3.3 ss_hot, -5.6 ff_cold), the fold-line loop (vbpd, xmph, vbp, xmpd)
  -0.4 deg (+0.5, +0.5, -0.9), both with 51 to 55 dB of DC gain and unity gain at 2.7 to 6 MHz. A
  20 fC kick into ibc from the operating point grew into a limit cycle: 4 us later 1.1 to 1.5 V
  peak-to-peak on ibc, 14 to 17 mV on gl, 43 to 69 mV on vbp at the four corners. 1 to 1.5 us after
  a 1 us supply ramp gl or vbp was still 26 to 71 mV from its operating point. The run that found
  the fault (the same circuit, held values stepped by 1.5 mV around the threshold after the kick;
  not one of the project's benches) decided a V_d 7.5 mV below the threshold as 1 at ss_cold, and
  its decisions around the threshold were not monotone.
- Cause: neither loop had a dominant pole. ibc and vbpd are high-impedance nodes (the reference's
  and the bias mirror's output resistances, tens of fF), and each helper was a source follower on a
  small bleed (0.75 uA on gl, 3.9 uA on vbp, operating points at tt) driving the whole gate line
  (~39 pF of tail gates on gl, ~22 pF of fold gates on vbp): the line pole at ~0.1 MHz (gl) and
  ~0.5 MHz (vbp) lay close to the drain's, far under the unity gain. No bench had seen it: the
  comparator and channel benches start from the DC point and last at most 1.5 us, the comparator
  benches fed ibc from an ideal 10 uA source, the startup bench ends 0.25 us after its ramp, and
  the stability bench broke only the integrators' and vrefin's loops. F20 and F22d had enlarged or
  tried to enlarge the bleeds against the symptoms (F22e saw both loops saturate after the ramp).
- Tried (dev runs of the comparator_bias deck on copies of the cell, 2026-12-24):
  - a capacitor at ibc, helpers unchanged: 1, 5, 20 pF gave 7, 18, 37 deg at tt (the line pole at
    ~0.1 MHz); with a 4u/1u bleed, 1 and 5 pF gave 23 and 55 deg;
  - the line still inside the loop, helpers and bleeds at ~21 uA, 2 pF at ibc and vbpd: 44 to 48
    deg; 4 pF: 60 to 64 deg, but with the capacitors to vss (ibc) and avdd (vbpd) each stage waited
    for the one before it to charge 4 pF at 10 uA, and vbp came down from avdd only ~1 us after the
    ramp (0.2 V off at 2 us at ss_cold); with them the other way round, gl overshot by 0.2 V and vbp
    by -0.45 V at the end of the ramp, and both were within a few mV only ~1.5 us later;
  - the line behind a resistor from the helper's output (1 to 4 kohm): a lag-lead in the loop, -21
    to +26 deg (gl loop) and 30 to 57 deg (vbp loop);
  - helpers on the references' own gates and matched copies driving the lines (the fix below) with
    copies at the loop helpers' ~5 uA: stable (68 to 76 deg with 2 pF on each drain), but the lines
    followed only through ~0.12 mS, vbp 28 to 89 mV off 1 to 1.5 us after the ramp; with the 1 pF
    on vbpd to avdd, vbp came down from avdd only after vbpd had discharged it, and the first stage's
    output was still 1.3 V low 0.1 us after the ramp at ss_cold.
- Fix (cells/ilogate_comparator.spice): each loop's helper drives only its reference's own gate
  (xmh onto g0, xmb's ~2 pF; xmph onto vbp0, xmpd's ~0.6 pF) with a ~5 uA bleed, which puts the
  loop's second pole at ~9 and ~14 MHz; the reference's drain carries the dominant pole (cap_cmim
  2 pF on ibc, 1 pF on vbpd, both to vss, so that both rise from below at power-up); a matched copy
  of each helper at four times its current, with four copies of its bleed (~20 uA), drives the line
  outside the loop (gl = g0 and vbp = vbp0 at the operating point, to their mismatch), ~0.5 and
  ~0.35 mS into the lines. The comparator's avdd current rises by ~46 uA (two ~20 uA line drivers).
- Runs (signoff sim, schematic comparator, drawn preamp and integrator extracted, 2026-12-24):
  comparator_bias: phase margin 69.9 (tt), 72.6 (ss_cold), 72.3 (ss_hot), 67.0 deg (ff_cold) for
  the gl loop and 67.3, 68.9, 69.1, 65.4 deg for the vbp loop (unity gain 1.6 to 2.5 and 2.5 to
  3.8 MHz); the kick leaves under 1e-8 mV 4 us later; gl and vbp within 0.005 mV of their operating
  point 1 to 1.5 us after the ramp; at the four crossings 66.6 deg and more, 65.7 deg and more.
  comparator: trip error 0.50 (tt), 1.46 (ss_cold), 1.54 (ss_hot, was 3.53), 3.50 mV (ff_cold);
  decision delay 1.28, 1.36, 1.92, 0.90 ns; threshold current at most 0.40 uA; no hold failure;
  quiescent 523 uA at tt. startup: 0 windows wrong at every corner, vce_max_v 1.378 (tt), 1.414
  (ss_cold, was 1.53), 1.302 (ss_hot), 1.413 V (ff_cold): row vce_startup is met. linearity:
  vbc_pulses 0.220 (tt), 0.195 (ss_cold), 0.087 (ss_hot), 0.438 V (ff_cold, the p side at large
  V_d of F22e; still open), inl as before. channel: 0 windows wrong and 0 over-range errors at every
  corner, vce_channel 1.396 to 1.477 V. stability: every row as before, vbc_op 0.05 to 0.14 V.
  model: agreement 0.45 to 0.93 %, model_trip_error at most 3.5 mV (ff_cold), the fitted
  parameters as before at every corner. supply: 10.614 mA at tt (was 10.568); `make supply-blocks`:
  the comparator 0.537 mA (was 0.491). `make comparator-offset`: 3.98 mV sigma, mean -0.20 mV,
  3.88 to 4.68 mV by case (F31's run: 3.92, +0.17, 3.83 to 4.04). Six new devices (the line
  drivers, their bleeds, the two capacitors) stand ahead of the rest of the cell, so the later
  devices most likely take other draws than in F31's run: with the mismatch of the eight helper,
  bleed and driver MOS switched off (the kit's mm_ok=0, dev run of the same 30 seeds) the samples
  read 4.43 mV, higher, so the difference lies in the draws, not in these devices. In the
  comparator bench at tt, a 5 mV source in series with either line driver (gl or vbp 5 mV off its
  reference gate: about 3 and 5 times the copies' offset sigma, ~1.6 and ~1 mV by the kit's V_T
  mismatch coefficients) moved no trip point of the 12 cases (resolution 1 mV, dev run).
