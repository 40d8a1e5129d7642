# Ilogate datasheet

Ilogate is analog IP on IHP SG13G2: a dead-time-free gated-integrator channel for a
photomultiplier trigger ASIC. It integrates every 25 ns window of the 40 MHz beam clock: two
integrators take turns behind one pseudo-differential npn preamplifier, so that while one collects
the other is held, read and reset, and no crossing is lost. A multiplexer and a strobed comparator
decide each window against a threshold set from outside, and a small synthesised sequencer
(ilogate_seq, the kit's standard cells) makes the phases from a 160 MHz clock and reports the
decision of the last closed window.

Every figure names the run that made it. Unless a line says
otherwise, "the signoff run" below is `signoff run signoff/ilogate.toml` of 2026-12-24 (README,
Results) with the drawn preamp and integrator extracted (`make pex`: signoff's extraction with
selft=0 put back and parallel fingers merged, doc/failures.md F27) and the bias, mux, comparator,
level-ups and sequencer as schematics; "extracted" in a View column means exactly that mix.
Figures from the cells' headers are design values, not runs, and say so. The model's, the logic
bench's and the OpenROAD flow's rows come from `signoff sim` of their benches, 2026-12-24, as
named in the table; what is still open is listed at the end.

## Ports

### ilogate (the channel with its logic)

| Pin | Dir | Level | Function |
|---|---|---|---|
| avdd | supply | 3.0 to 3.6 V | analog supply: preamp, integrators, bias, mux, comparator, level-up outputs |
| dvdd | supply | 1.08 to 1.32 V | logic supply: ilogate_seq, the level-ups' input stages, the comparator's output latch |
| vss | supply | 0 V | ground |
| in_p | in (current) | DC at vrefin, 1.15 to 1.21 V | PMT anode (the anode draws its current out of in_p); 50 ohm rppd termination to vrefin on chip |
| in_n | in | DC at vrefin | the matched dummy input: same termination, same line and anode capacitance, no source |
| iref | in (current) | about 0.8 V | 10 uA reference into the pin (a diode-connected hv nmos in ilogate_bias) |
| vth_p, vth_n | in (voltage) | CM 1.70 to 1.85 V | threshold th = vth_p - vth_n from -0.2 to 1.1 V; only npn base current flows in (under 1 uA a pin, row threshold_current) |
| clk | in | 0 / dvdd | 160 MHz; one clk period is one slot of 6.25 ns; the 40 MHz beam clock is clk/4 |
| rst_n | in | 0 / dvdd | active-low reset, sampled on rising clk; the first rising edge that samples it high opens A's first window and must be a beam-clock edge |
| hit | out | 0 / dvdd | decision of the last closed window: 1 when its held value exceeded th |
| hit_win | out | 0 / dvdd | the path of that window: 0 A, 1 B |

Subcircuit order (cells/ilogate.spice): `avdd dvdd vss in_p in_n iref vth_p vth_n clk rst_n hit hit_win`.

### ilogate_core (the analog channel alone)

ilogate_core holds the bias, preamp, both integrators, mux, comparator and the six level-ups;
ilogate adds ilogate_seq. Subcircuit order (cells/ilogate_core.spice):
`avdd dvdd vss in_p in_n iref vth_p vth_n int_a int_b rst_a rst_b sel_a strobe dec`.

| Pin | Dir | Level | Function |
|---|---|---|---|
| avdd, dvdd, vss, in_p, in_n, iref, vth_p, vth_n | | | as for ilogate |
| int_a, int_b | in | 0 / dvdd | high: that integrator integrates (S_int closed) |
| rst_a, rst_b | in | 0 / dvdd | high: that integrator is reset (S_rst, S_eq, S_x closed) |
| sel_a | in | 0 / dvdd | high: the mux passes A to the comparator, low: B |
| strobe | in | 0 / dvdd | rising edge: the comparator decides; dec is held in an SR latch until the next rising edge |
| dec | out | 0 / dvdd | the comparator's held decision, 1 when (V_d of the selected path) > th |

Each phase input goes through its own level-up (1.2 V to 3.3 V, complementary outputs) to the
switches. The blocks' own ports are in architecture section 3 and the cells' headers: ilogate_preamp
`in_p in_n vrefin pre_p pre_n vcasc ibp avdd vss`; ilogate_integrator `in_p in_n out_p out_n fo_p
fo_n vcm int int_b rst rst_b ibi avdd vss` (fo_p/fo_n, the FDA outputs, are joined to out_p/out_n at
the core level, the stability bench's loop break); ilogate_mux `a_p a_n b_p b_n sel sel_b m_p m_n
avdd vss`; ilogate_comparator `in_p in_n th_p th_n strobe strobe_b dec ibc avdd dvdd vss`;
ilogate_levelup `a y y_b avdd dvdd vss`; ilogate_bias `iref ibp ibi_a ibi_b ibc vcm vcasc vrefin
avdd vss`.

## Operating conditions

| Quantity | Range | Note |
|---|---|---|
| avdd | 3.0 to 3.6 V (3.3 V typical) | the corners hold 3.0 V slow and 3.6 V fast |
| dvdd | 1.08 to 1.32 V (1.2 V typical) | |
| Temperature | -20 to 85 C | |
| clk | 160 MHz, 1.2 V swing | the benches drive it through 50 ohm with 100 ps edges |
| iref | 10 uA into the pin | the benches: 10 uA source with 1 Mohm |
| Threshold CM, (vth_p + vth_n)/2 | 1.70 to 1.85 V | stated for the comparator's input stage at avdd 3.0 V and -20 C (review V2); the benches drive each pin through 1 kohm |
| Threshold th = vth_p - vth_n | -0.2 to 1.1 V | trip point within 5 mV of th at every corner (row trip_error) |
| Input charge | 0.1 to 10 pC a window, linear (rows inl, conversion_gain); a 30 pC over-range pulse leaves no wrong window after it (row overrange_recovery) | PMT pulses of 5 ns / 10 ns double exponential behind a 50 ohm, 2 ns line with 10 pF at the anode (the benches' input network) |
| Corners judged | tt (3.3 V, 27 C, dvdd 1.2), ss_cold (3.0 V, -20 C, dvdd 1.08, rppd/cmim/hbt wcs), ss_hot (3.0 V, 85 C, wcs), ff_cold (3.6 V, -20 C, dvdd 1.32, bcs) | the locked limits; four more crossings outside CI in doc/crossings.md |

### Phases (architecture section 2)

One 50 ns cycle is 8 slots of 6.25 ns (one clk period each). Every phase line is a register output
of ilogate_seq that changes on a rising clk edge at a slot boundary.

| slot | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| A | integrate | integrate | integrate | integrate | hold | hold, strobe | reset | reset |
| B | hold | hold, strobe | reset | reset | integrate | integrate | integrate | integrate |
| sel_a (mux reads A) | 0 | 0 | 0 | 0 | 1 | 1 | 1 | 1 |

The comparator decides on the rising edge of strobe, 6.25 ns after the window closed; the logic
samples dec at the next slot edge and updates hit and hit_win, 12.5 ns after that window closed.
While rst_n is low both integrators are in reset, neither integrates, strobe is low and hit,
hit_win are 0; no strobe and no hit update come before A's first window has closed (row
startup_early_strobes). Plot: [datasheet_timing.png](datasheet_timing.png).

## Results

The specification's rows and the project's own, from the signoff run (2026-12-24) unless the Run
column says otherwise. Two-path rows give A then B. "Worst" is the worst value over the four corners
with its corner; "tt only" where the row is judged at tt alone.

| Row | Limit | Typical (tt) | Worst, corner | View | Run | Status |
|---|---|---|---|---|---|---|
| function_tt (channel errors) | 0 windows | 0 of 18 | tt only | extracted | signoff run | met |
| function | 0 windows | 0 | 0 (all four) | extracted | signoff run | met |
| conversion_gain | 80 to 120 uV/fC | 96.20, 96.83 | 83.07 (ss_hot), 112.4 (ff_cold) | extracted | signoff run | met |
| inl | 1.0 of allowance | 0.30, 0.56 | 0.84 (ss_cold) | extracted | signoff run | met |
| inl_stretch (stretch) | 0.5 % | 0.36, 0.60 % | 0.89 % (ss_cold) | extracted | signoff run | printed, missed |
| noise (estimate) | 6 fC rms | 4.98 fC | tt only | extracted | signoff run | met |
| noise_stretch (stretch) | 4 fC rms | 4.98 fC | tt only | extracted | signoff run | printed, missed |
| residue | 3 mV | 0.019, 0.052 mV | 0.13 mV (ff_cold) | extracted | signoff run | met |
| pedestal_mismatch | 12 mV sigma | 7.58 mV (30 samples) | tt only | extracted | signoff run | met |
| pm_integrate | 60 deg | 71.3, 69.8 | 66.3 (ff_cold) | extracted | signoff run | met |
| pm_reset | 60 deg | 116.0, 115.7 | 98.3 (ss_hot) | extracted | signoff run | met |
| pm_common_mode | 60 deg | 72.8, 72.6 | 70.3 (ff_cold) | extracted | signoff run | met |
| supply_current | 12 mA | 10.61 mA | tt only | extracted | signoff run | met |
| startup | 0 windows | 0 | 0 (all four) | extracted | signoff run | met |
| model_agreement | 3 % | 0.64 % | 0.93 % (ss_hot) | model against extracted | `signoff sim signoff/ilogate.toml model --corner C`, 2026-12-24 | met |
| logic_bench, logic_reset | 0 | 0, 0 | no corners | model and RTL (Icarus) | `signoff sim signoff/ilogate.toml seqbench`, 2026-12-24 | met |
| logic_setup, logic_hold, logic_routed | 0 ns, 0 ns, 0 | setup 0.948 ns, hold 0.126 ns, 0 violations | slow and fast Liberty, 5% derate | routed (ORFS) | `signoff sim signoff/ilogate.toml seqflow`, 2026-12-24 | met |
| own: overrange_recovery | 0 windows | 0 | 0 (all four) | extracted | signoff run | met |
| own: vce_channel | 1.5 V | 1.40 V | 1.48 V (ff_cold) | extracted | signoff run | met |
| own: vce_startup | 1.5 V | 1.38 V | 1.41 V (ss_cold) | extracted | signoff run | met |
| own: vrefin_dip | 30 mV | 14.7 mV | 16.4 mV (ss_hot) | extracted | signoff run | met |
| own: residue_charge | 9.9 pC (min) | 10.0 pC | 9.997 pC (ff_cold) | extracted | signoff run | met |
| own: startup_early_strobes | 0 | 0 | 0 (all four) | extracted | signoff run | met |
| own: pm_vrefin | 60 deg | 71.1 | 68.5 (ff_cold) | extracted | signoff run | met |
| own: rppd_noise | 0.9 to 1.1 of 4kTR | 1.00 | tt only | extracted | signoff run | met |
| own: vbc_op | 0.3 V | 0.05 V | 0.14 V (ss_cold) | extracted | signoff run | met |
| own: vbc_pulses | 0.3 V | 0.22 V | 0.44 V (ff_cold) | extracted | signoff run | pending, out of reach (F22e) |
| own: trip_error | 5 mV | 0.50 mV | 3.50 mV (ff_cold) | schematic | signoff run | met |
| own: threshold_current | 1 uA | 0.29 uA | 0.40 uA (ss_hot) | schematic | signoff run | met |
| own: decision_delay (strobe to dec) | 3 ns | 1.28 ns | 1.92 ns (ss_hot) | schematic | signoff run | met |
| own: decision_hold | 0 strobes | 0 | 0 (all four) | schematic | same | met |
| own: pm_cmp_gl (comparator's tail-line reference loop) | 60 deg | 69.9 | 67.0 (ff_cold) | schematic | signoff run | met |
| own: pm_cmp_vbp (comparator's fold-line reference loop) | 60 deg | 67.3 | 65.4 (ff_cold) | schematic | same | met |
| own: cmp_bias_ring (4 us after a 20 fC kick into ibc) | 1 mV | under 1e-8 mV | under 1e-8 mV (all four) | schematic | same | met |
| own: cmp_bias_ramp (gl, vbp 1 to 1.5 us after the supply ramp) | 1 mV | 0.005 mV | 0.005 mV (tt) | schematic | same | met |
| preamp: preamp_current_gain | 0.905 to 1.02 | 0.945 | 0.915 (ss_hot) | extracted | `signoff run signoff/ilogate_preamp.toml`, 2026-12-24 | met |
| integrator: integrator_charge_gain | 280 to 390 uV/fC | 331.0 | 300.4 (ss_hot) | extracted | `signoff run signoff/ilogate_integrator.toml`, 2026-12-24 | met |

The channel's configuration ends SIGNOFF OPEN (every failure stands on signoff/pending), the two
drawn blocks' configurations SIGNOFF PASS. The noise row is an estimate from .noise weighted by the
window (ngspice has no periodic noise analysis and its devices are silent in transient), not a
measurement. The model's record of 10,000 windows of pedestal, which the specification asks of the
real-number model, is in the section "Pedestal record of the real-number model" below (`make record`).

## Timing

### Clock to window edge (review C8)

The window edge is the S_int control line's avdd/2 crossing at the switches; it lags the rising clk
edge that opens (or closes) the window by the sequencer's register, the level-up and the wire. The
channel bench (benches/channel.sp) prints window_delay_ns, the largest delay over each path's
windows. Signoff run, extracted, 2026-12-24:

| Corner | A, ns | B, ns |
|---|---|---|
| tt | 1.13 | 1.14 |
| ss_hot | 1.81 | 1.83 |
| ss_cold | 1.74 | 1.75 |
| ff_cold | 0.78 | 0.79 |

A and B agree within 20 ps at every corner. The channel runs behind the timing plot (`signoff sim`,
one a corner, 2026-12-24, extracted) read the same: 1.127 / 1.141 ns (tt), 1.813 / 1.833 (ss_hot),
1.737 / 1.752 (ss_cold), 0.780 / 0.787 (ff_cold), with 0 errors at every corner. A pulse that starts
on the beam-clock edge puts its first 0.8 to 1.8 ns into the previous window of the other path; the
benches launch their pulses to reach the pins 3 ns after the clk edge, after the switch edge at
every corner (doc/failures.md F21).

### Window lead referred to the pins (doc/failures.md F21)

The charge that a window integrates is not exactly the pin charge between its switch edges: the
pin-to-virtual-ground path (0.21 ns in the preamp at ss_hot, about 0.35 ns with R_in and its node)
is slower than S_int's lag behind its control line (about 0.15 ns). Referred to the pins, the
integrator's window opens 0.44 ns and closes 0.20 ns before the control line's edges at ss_hot (0.38
and 0.14 ns at tt): dev runs of the channel deck with one 11.9 pC pulse and with a constant 30 uA
input, schematic, with the level-up before its faster latch, 2026-12-24 (F21, attempt 2); not rerun
on the extracted view. With the delays above, the pin-referred window of a path opens about 0.75 ns
(tt) and 1.37 ns (ss_hot) after its clk edge and closes about 0.99 ns (tt) and 1.61 ns (ss_hot)
after the closing clk edge; this is arithmetic on the two runs, not a run of its own. Charge that
reaches the pins in a window's last 0.2 ns is integrated by the next window (of the other path): it
is moved, not lost (0.46% lost at the hand-overs in the same dev run). Only a steep pulse edge late
in a window makes that large.

### Hold kick (doc/failures.md F28)

A held value moves while the other path takes a pulse: the preamp outputs swing by about 1 V and
reach the holding integrator through its open switches and the wiring beside them. Dev run of the
residue deck at ss_hot, extracted, 2026-12-24: the held value of B moved by up to about 1.6 mV
(16 fC at 100 uV/fC) while A's 10 pC pulse rose, and settled within about 5 ns. The channel's
strobe comes one slot after the window closes, while the other path integrates, so a held value
read at the strobe includes this kick when the other path's window holds a large pulse rising at
that moment. The channel bench's held values include it, within its 5 mV / 20% rule; the residue
bench reads its held values while the other path is quiet.

### Decision

strobe to dec: 1.28 ns (tt) to 1.92 ns (ss_hot), 1 mV or more of overdrive (row decision_delay,
comparator bench, schematic). hit and hit_win change on the clk edge one slot after the strobe.

Input offset from mismatch: **3.98 mV sigma** (40 fC at 100 uV/fC), mean -0.20 mV, against the 5 mV
sigma of architecture section 3 (`make comparator-offset`: benches/comparator_offset.sp, 30 fixed
seeds at tt, the comparator behind the real mux and level-ups with the threshold through 1 kohm a
pin, schematic, 2026-12-24; six cases, thresholds 0.1, 0.5 and 1.1 V at both ends of the threshold
CM, sigma 3.88 to 4.68 mV by case, the 1.1 V cases highest; every case's search bracketed its trip
in every sample, row comparator_offset_searches). doc/failures.md F31 gives its split by device
group, F32 why the by-case figures differ from F31's run.

## Conversion gain, term by term (doc/gain.md)

V_d / Q = A_i x R_L / (R_L + R_in) x (1 / C_f) x (1 - eps) x k, with A_i the preamp's current gain,
R_L / (R_L + R_in) = 1/3 (one rppd unit in both), C_f = 3 pF cap_cmim, eps the loss of the FDA's
finite f_u (6 to 8% at every corner), k the rest. Ratios to tt (schematic runs of 2026-12-23, doc/gain.md):

| Term | ss_hot | tt | ss_cold | ff_cold |
|---|---|---|---|---|
| C_f (cap_cmim +-10%, irreducible) | 0.909 | 1 | 0.909 | 1.111 |
| A_i (preamp) | 0.958 | 1 | 1.023 | 1.040 |
| R_L / (R_L + R_in) | 1 | 1 | 1 | 1 |
| S_int's R_on (outside the sensed loop) | 1 | 1 | 1 | 1 |
| Integrator with C_f taken out (eps, switches) | 0.998 | 1 | 1.000 | 1.001 |
| Rest (input network, edges; by difference) | 0.996 | 1 | 1.004 | 1.004 |

Extracted view (signoff run and the drawn blocks' configurations, 2026-12-24):

| Corner | ss_hot | tt | ss_cold | ff_cold |
|---|---|---|---|---|
| Channel gain (gain bench, A, B), uV/fC | 83.07, 83.69 | 96.20, 96.83 | 89.70, 90.32 | 111.8, 112.4 |
| Ratio to tt (lower path) | 0.864 | 1 | 0.932 | 1.162 |
| Integrator with C_f taken out (block bench), uV/fC | 300.39 | 331.03 | 301.08 | 367.97 |
| Preamp A_i (block bench) | 0.915 | 0.945 | 0.993 | 0.969 |

Sensitivity to f_u: d(gain)/gain = eps x d(f_u)/f_u, so a 10% lower f_u costs about 0.7% of gain.
The lowest gain keeps 0.8% above the 82.4 uV/fC (3% inside the limit) that review C3 asks; at the
crossing ss_hot_rbcs_cwcs (rppd bcs, cap_cmim wcs, outside CI) the gain read 81.8 uV/fC, inside the
80 limit (doc/crossings.md). A pulse's tail alone reads about 3% over its corner's 5 pC gain, and a
window that holds the leading edge of the next pulse reads low (window lead, above). Plot:
[datasheet_gain.png](datasheet_gain.png).

## Noise (estimate)

Equivalent noise charge 4.98 fC rms at tt, 27 C (row noise, signoff run, extracted): 4.95 fC from
the input-referred spectrum weighted by the 25 ns window |sin(pi f T)/(pi f)|^2 from 1 kHz to
1 GHz, and 0.54 fC of reset kT/C on both 3 pF feedback capacitors, added in quadrature
(ilogate/noise.py). Below 1 kHz the window-to-window pedestal tracking is assumed to remove the
noise. The spectrum is taken by .noise at the integrate state's small-signal point with the reset
state's DC point (architecture section 6, noise method); it is an estimate, not a periodic noise
analysis.

### ENC by contributor

The noise bench splits the spectrum's 4.95 fC by device (ngspice's .noise with a summary point
count writes each device's output-noise density; ilogate/noise.py refers each group to the input and
weights it by the window like the whole spectrum, and fails unless the devices add up to the total
output noise and the groups to the spectrum's ENC). Run: `signoff sim signoff/ilogate.toml noise
--corner tt`, 2026-12-24, preamp and integrator extracted. The groups add in quadrature; reset kT/C
(0.54 fC) is apart from them.

| By block | ENC (fC rms) | By device kind | ENC (fC rms) | npn, by mechanism | ENC (fC rms) |
|---|---|---|---|---|---|
| ilogate_preamp | 4.15 | resistors | 4.27 | collector shot | 1.31 |
| ilogate_integrator, the integrating path (A) | 2.70 | MOS | 1.90 | base resistance | 0.86 |
| rest of the channel (vrefin, mux, comparator, logic) | 0.07 | npn | 1.65 | series resistances | 0.40 |
| ilogate_bias | 0.05 | | | base shot | 0.30 |
| ilogate_integrator, the path in reset (B) | 0.03 | | | flicker | 0.07 |
| input line model | 0.005 | | | | |
| quadrature sum | 4.95 | | | | |

Inside the preamp: resistors 3.88 fC, npn 1.47 fC, MOS 0.10 fC. The two 50.1 ohm input
terminations alone give about 2.88 fC by hand (4kT/R into each side, window T/2: a design estimate,
not a run), so the terminations are the largest single contributor, as the plan's budget had it.
The integrator's 2.70 fC is its R_in pair and FDA (the MOS share, 1.90 fC, is almost all there).
The plan's hand budget by contributor (architecture section 5, design values, not runs) was:
terminations 2.75 fC, preamp pair 3.3 fC, R_L + R_in 1.6 fC, FDA 0.9 fC, reset kT/C 0.5 fC, 1/f
above 1 kHz 0.5 fC, root sum 4.7 fC; the run puts less on the npn pair (1.47 fC with its base
resistance) and more on the resistors and the integrator's MOS devices. The stretch row (4 fC)
stays missed: the terminations and the integrator's R_in and FDA together already give about 4 fC.

The plot [datasheet_noise.png](datasheet_noise.png) shows the spectrum, the window's weight, the
estimate accumulated from 1 kHz up to each frequency and the ENC by block and npn mechanism (the
noise bench in the signoff run of .ci/run, 2026-12-24, drawn blocks extracted). The
input-referred density is about 40 pA/sqrt(Hz) from 100 kHz to 100 MHz (184 at 1 kHz); the
estimate reaches 1.0 fC by 1 MHz, 3.0 fC by 10 MHz, 4.17 fC by 32 MHz and 4.55 fC by 0.5 GHz. The
band from 0.5 to 1 GHz adds about 2 fC in quadrature: there the input-referred density rises to
490 pA/sqrt(Hz) at 1 GHz, since it divides the output noise by a loop gain that falls above the
unity-gain frequency (benches/noise.sp); the estimate counts that band up to 1 GHz, where the
deck's sweep ends.

## Supply current

Total at tt (supply bench, average over 100 ns with the clock running and no input; signoff run,
extracted): **10.61 mA from avdd** against 12 mA, and 0.074 mA from the 1.2 V dvdd (the bench's
idvdd_ma, not a row). The architecture's budget was 9.9 mA from avdd (section 5).

By block, from `make supply-blocks` (`signoff sim signoff/checks/ilogate_supply_blocks.toml
supply_blocks --corner tt`, 2026-12-24, the comparator as after doc/failures.md F32, preamp and
integrator extracted): the supply bench's circuit
and transient with a 0 V sense source in each block's supply pins (ilogate/supply_blocks.py), the
same 100 ns average; the command fails unless the blocks add up to the supply sources (they do, to
0.1%). Its avdd total, 10.614 mA, equals the supply bench's.

| Block | avdd (mA, tt) | dvdd (mA, tt) |
|---|---|---|
| ilogate_preamp | 3.997 | |
| ilogate_integrator A | 2.291 | |
| ilogate_integrator B | 2.291 | |
| ilogate_bias (with the vrefin follower) | 1.221 | |
| ilogate_comparator | 0.537 | under 0.001 |
| ilogate_levelup x 6 | 0.277 | 0.025 |
| ilogate_mux | 0.00003 | |
| ilogate_seq | | 0.049 |
| Total (the supply sources) | 10.614 | 0.074 |

The level-ups' 0.28 mA is their dynamic current (six lines switching at 20 to 40 MHz into their
loads, and the crossover current), which the cells' design values (about 10.2 mA in all) left out.

## Area

| Block | Drawn area | Run |
|---|---|---|
| ilogate_preamp | 17,930 um2 | `signoff run signoff/ilogate_preamp.toml`, 2026-12-24: 0 DRC errors (kit KLayout deck), LVS match |
| ilogate_integrator (one; the channel uses two) | 53,359 um2 | `signoff run signoff/ilogate_integrator.toml`, 2026-12-24: 0 DRC errors, LVS match |
| ilogate_bias, ilogate_mux, ilogate_comparator, ilogate_levelup | not drawn | schematics with estimated wire loads |
| ilogate_seq | 100 um x 100 um die, 60 um square core (flow/config.mk) | the kit's stock OpenROAD flow (`make seqflow`, flow/seqflow.sh), routed with no violation; the channel's benches simulate its Yosys netlist |

The drawn blocks, as generated by their layout scripts (`make layout-png`):

![ilogate_preamp layout](layout_ilogate_preamp.png)

![ilogate_integrator layout](layout_ilogate_integrator.png)

## Plots

Made by `make datasheet-plots` (ilogate/datasheet_plots.py) from a run's spec/values.csv and its
benches' logs; each PNG's footer names the run and the files that made it. `make datasheet-plots`
reads build/signoff/ilogate, the output of `signoff run signoff/ilogate.toml`. The committed PNGs
come from the whole signoff run of .ci/run on a clean clone (2026-12-24, the run of the results
table; drawn preamp and integrator extracted), made by

    make datasheet-plots DATASHEET_RUNS=../ci-clone/build/signoff/ilogate \
      DATASHEET_RUN="signoff run signoff/ilogate.toml in .ci/run on a clean clone, 2026-12-24"

![Conversion gain at each corner](datasheet_gain.png)

Conversion gain of both paths at each corner, with the limits and the 3% margins of review C3.

![INL against charge](datasheet_inl.png)

The linearity bench's windows: (V - gQ) over the row's allowance max(1% of gQ, 1 mV), g the
least-squares slope through the origin, each path and corner. The script recomputes g, the worst
ratio and the worst % from the windows that the deck prints; they equal the deck's own figures.

![Noise spectrum and window weight](datasheet_noise.png)

Input-referred noise density, the window's weight |sin(pi f T)/(pi f)|^2 / T^2 and the estimate
accumulated over frequency, with the reset kT/C and the total (an estimate, tt).

![Phase timing](datasheet_timing.png)

The phase slots of architecture section 2, where strobe and the hit update fall, and the
clk-to-window delay of each path at each corner (channel bench).

## Pedestal record of the real-number model

`make record` (doc/pedestal_record.md, generated, 2026-12-24): the model fitted at tt by the model
bench records 10,000 windows with no input. A: -1.388 mV mean, 0.483 mV sigma; B: -1.230 mV, 0.479
mV; A - B: -0.158 mV, 0.678 mV. The spread is the model's estimated noise alone; the pedestal
difference from mismatch is the transistors' row pedestal_mismatch (7.58 mV sigma over 30 samples),
not in the model.

![Pedestal record](pedestal_record.png)

## Longer sweeps of the model

`make record linearity-sweep pulse-train` (2026-12-24) fits the model once with the model bench at
tt (preamp and integrator extracted) and runs it in Icarus; every check of both sweeps is met.

- Linearity (doc/model_linearity.md, generated, with [its plot](model_linearity.png)): 200 window
  charges a path from 0.1 to 30 pC. Without the noise draw: gain 96.77 (A) and 96.88 uV/fC (B),
  INL 0.054 and 0.007 of the inl row's allowance; inl_stretch 0.56 % on A at 0.1 pC, where the
  0.26 ns window lead (doc/failures.md F21) moves 0.58 % of that window's charge. The model has no
  clipping term: it stays linear to 30 pC (2.90 V held), so above 10 pC it says nothing about the
  transistors. With the noise draw the INL reads 1.45 and 2.46 of the allowance, since the bench's
  pedestal comes from one noisy window: a property of the method at 0.48 mV noise against a 1 mV
  floor, not of the gain.
- Pulse train (doc/model_pulse_train.md, generated, with [its plot](model_pulse_train.png)):
  100,000 windows of seeded charges (empties, lone and back-to-back pulses) at thresholds 0.1 and
  0.8 V. Every wrong decision lies within 3.75 mV of the threshold with the noise draw (0.86 mV
  without, where the trip error of -0.83 mV alone moves them); wrong decisions with noise 1,265
  against 1,254 expected (0.1 V) and 1,715 against 1,726 (0.8 V); the noise read back from the held
  values, 0.482 and 0.484 mV, equals ENC times gain. The error rates belong to the train's mix (40%
  of its pulses within 30 fC of a threshold), not to the channel.

## Pending

- vbc_pulses (0.44 V at ff_cold): unmet after four recorded attempts, out of reach of the
  comparator's input stage as planned (doc/failures.md F22 to F22e, the analysis in F22e); it stays
  on signoff/pending, still run and printed.
