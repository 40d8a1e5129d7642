# Ilogate

Ilogate is analog IP on IHP SG13G2: a dead-time-free gated-integrator channel for a
photomultiplier trigger ASIC. It integrates every 25 ns window of the 40 MHz beam clock: two
integrators take turns behind one pseudo-differential npn preamplifier, so that while one collects
the other is read and reset and no crossing is lost. A multiplexer and a latched comparator decide
each window against a threshold, and a small synthesised sequencer makes the phases. The channel
is specified for a conversion gain of 100 uV/fC within 20%, an equivalent noise charge of 6 fC rms
over a 10 pC range, and 12 mA from a 3.3 V supply (3.0 to 3.6 V, -20 to 85 C), with a 1.2 V logic
supply.

This is the second cut. Every block is transistors of the kit (npn13G2, sg13_hv and sg13_lv MOS,
rppd, cap_cmim, schottky_nbl1); the preamplifier and the integrator (one cell, used twice) are
drawn (layout/, DRC clean in the kit's KLayout deck, LVS-matched) and every bench simulates their
extracted netlists; the bias, mux, comparator and level-ups are still schematics with estimated
wire loads, and the sequencer is the kit's standard cells from Yosys.

## Block diagram

```
              50 ohm, 2 ns            ilogate_core                                            ilogate
 PMT anode ───────────── in_p ─┬─ R_T ─┐          ┌─ integrator A: R_in, S_int, C_f, S_rst ─┐ a_p/a_n
 (dummy line) ────────── in_n ─┼─ R_T ─┴ vrefin   │   two-stage Miller FDA, npn pair       ├──┐
                               ▼                  │                                        │  │ ┌─────┐ m_p/m_n ┌────────────┐
                        ┌──────────────┐ pre_p/n  │                                        │  ├►│ mux ├────────►│ comparator ├─► dec
                        │ preamp: npn  ├──────────┤                                        │  │ └─────┘ vth_p/n►│ SR latch,  │
                        │ pair, R_E,   │          └─ integrator B (identical) ─────────────┘──┘   ▲ sel_a       │ 1.2 V out  │
                        │ hv cascodes, │                                                       strobe ▲        └────────────┘
                        │ R_L          │      bias (10 uA iref): mirrors, vcm replica, vcasc, vrefin regulator
                        └──────────────┘      six level-up drivers (1.2 V -> 3.3 V) for the switches
 clk 160 MHz, rst_n ──► ilogate_seq (rtl/ilogate_seq.sv on sg13g2_stdcell) ──► int_a int_b rst_a rst_b sel_a strobe
                        dec ──► ilogate_seq ──► hit, hit_win (decision of the last closed window and its path)
```

One 50 ns cycle is 8 slots of 6.25 ns: A integrates in slots 0 to 3, holds in 4 and 5 (strobed at
5) and resets in 6 and 7; B does the same 25 ns later. rst_n is sampled on rising clk edges, and the
first edge that samples it high opens A's first window: the user releases rst_n so that this edge
is a beam-clock edge (the beam clock is clk/4). After reset, no strobe and no hit update come before
A's first window has closed.

## Results

From `signoff run` on every configuration in signoff/ in .ci/run on a clean clone of this
repository, 2026-12-24 (typical corner tt: 3.3 V, 27 C, dvdd 1.2 V; the corners ss_cold, ss_hot and
ff_cold of the locked limits). The channel's configuration ends SIGNOFF OPEN (every failure stands
on signoff/pending: vbc_pulses; its three planted faults are caught), the two drawn blocks'
configurations SIGNOFF PASS (the preamp's layout fault caught by LVS). Every channel bench simulates
the drawn preamp's and integrator's extracted netlists (`make pex`: signoff's extraction with
selft=0 put back and each transistor's parallel fingers written as one device, doc/failures.md F27)
with the bias, mux, comparator, level-ups and sequencer as schematics: "extracted" below. The
comparator and comparator_bias benches hold no drawn block. Two-path rows give A then B.

| Row | Limit | Typical (tt) | Worst over corners | View | Status |
|---|---|---|---|---|---|
| function_tt (channel errors) | 0 windows | 0 of 18 | tt only | extracted | met |
| function | 0 windows | 0 | 0 (all four) | extracted | met |
| conversion_gain | 80 to 120 uV/fC | 96.20, 96.83 | 83.07 (ss_hot), 112.4 (ff_cold) | extracted | met |
| inl | 1.0 of allowance | 0.30, 0.56 | 0.84 (ss_cold) | extracted | met |
| inl_stretch (stretch) | 0.5 % | 0.36, 0.60 % | 0.89 % (ss_cold) | extracted | printed, missed |
| noise (estimate) | 6 fC | 4.98 fC | tt only | extracted | met |
| noise_stretch (stretch) | 4 fC | 4.98 fC | tt only | extracted | printed, missed |
| residue | 3 mV | 0.019, 0.052 mV | 0.13 mV (ff_cold) | extracted | met |
| pedestal_mismatch | 12 mV sigma | 7.58 mV (30 samples) | tt only | extracted | met |
| pm_integrate | 60 deg | 71.3, 69.8 | 66.3 (ff_cold) | extracted | met |
| pm_reset | 60 deg | 116.0, 115.7 | 98.3 (ss_hot) | extracted | met |
| pm_common_mode | 60 deg | 72.8, 72.6 | 70.3 (ff_cold) | extracted | met |
| supply_current | 12 mA | 10.61 mA | tt only | extracted | met |
| startup | 0 windows | 0 | 0 (all four) | extracted | met |
| model_agreement | 3 % | 0.64 % | 0.93 % (ss_hot) | model against extracted | met |
| logic_bench, logic_reset | 0 | 0, 0 | no corners | model and RTL (Icarus) | met |
| logic_setup, logic_hold, logic_routed | 0 ns, 0 ns, 0 | - | setup 0.948 ns, hold 0.126 ns, 0 violations (slow and fast Liberty) | routed (ORFS) | met |
| own: overrange_recovery | 0 windows | 0 | 0 (all four) | extracted | met |
| own: vce_channel | 1.5 V | 1.40 V | 1.48 V (ff_cold) | extracted | met |
| own: vce_startup | 1.5 V | 1.38 V | 1.41 V (ss_cold) | extracted | met |
| own: vrefin_dip | 30 mV | 14.7 mV | 16.4 mV (ss_hot) | extracted | met |
| own: residue_charge | 9.9 pC | 10.0 pC | 9.997 pC (ff_cold) | extracted | met |
| own: startup_early_strobes | 0 | 0 | 0 (all four) | extracted | met |
| own: pm_vrefin | 60 deg | 71.1 | 68.5 (ff_cold) | extracted | met |
| own: rppd_noise | 0.9 to 1.1 | 1.00 | tt only | extracted | met |
| own: vbc_op | 0.3 V | 0.05 V | 0.14 V (ss_cold) | extracted | met |
| own: vbc_pulses | 0.3 V | 0.22 V | 0.44 V (ff_cold, F22e) | extracted | pending, out of reach (F22e) |
| own: trip_error | 5 mV | 0.50 mV | 3.50 mV (ff_cold) | schematic | met |
| own: threshold_current | 1 uA | 0.29 uA | 0.40 uA (ss_hot) | schematic | met |
| own: decision_delay | 3 ns | 1.28 ns | 1.92 ns (ss_hot) | schematic | met |
| own: decision_hold | 0 | 0 | 0 (all four) | schematic | met |
| own: model_trip_error | 5 mV | 0.5 mV | 3.5 mV (ff_cold) | schematic (model bench, 3 cases) | met |
| own: pm_cmp_gl | 60 deg | 69.9 | 67.0 (ff_cold) | schematic (comparator_bias bench) | met |
| own: pm_cmp_vbp | 60 deg | 67.3 | 65.4 (ff_cold) | schematic | met |
| own: cmp_bias_ring | 1 mV | under 1e-8 mV | under 1e-8 mV (all four) | schematic | met |
| own: cmp_bias_ramp | 1 mV | 0.005 mV | 0.005 mV (tt) | schematic | met |
| preamp: preamp_current_gain | 0.905 to 1.02 | 0.945 | 0.915 (ss_hot) | extracted | met |
| integrator: integrator_charge_gain | 280 to 390 uV/fC | 331.0 | 300.4 (ss_hot) | extracted | met |

vbc_pulses stays open after four recorded attempts (doc/failures.md F22, F22b to F22e), out of reach
of the comparator's input stage as planned (the analysis in F22e): at ff_cold the signal pair's p
side saturates softly at large held V_d (its fold gives 86 uA against the 80 uA tail); the collector
levels that met it (0.285 V) failed the comparator bench at ss. The comparator's bias is two
reference loops, each with its helper on the reference's own gate and a matched copy driving the
gate line (F32): their phase margins, a kick's ringing and the lines' settling after a supply ramp
are the rows pm_cmp_gl, pm_cmp_vbp, cmp_bias_ring and cmp_bias_ramp (benches/comparator_bias.sp).
The comparator's offset from mismatch is 3.98 mV sigma against the 5 mV of architecture section 3
(`make comparator-offset`, F31, F32).

The drawn blocks (signoff/ilogate_preamp.toml, signoff/ilogate_integrator.toml): zero DRC errors in
the kit's KLayout deck, LVS match, capacitance extraction; the preamp 17,930 um2, the integrator
53,359 um2 (`signoff run`, 2026-12-24); the layout fault (one preamp pair unit on the other side's
collector bus) is caught by LVS, and the channel's circuit fault (B's reset on A's lines) by
function_tt. The second circuit fault, a digit slip in a matched resistor of the comparator's
threshold pair (tests/faults/comparator_retn_digits.patch), moves the model's fitted trip error
from -0.50 to +5.58 mV at tt and is caught by model_trip_error at every corner (8.13 to 8.26 mV,
`signoff run`'s fault check in the CI run above). The logic fault (strobe one slot early,
tests/faults/seq_strobe_one_slot_early.patch) is caught by logic_bench. The gain term by term is in doc/gain.md, the crossing corners in doc/crossings.md (run
outside CI). The channel bench's clk-to-window delay (review C8): 1.13 to 1.14 ns at tt, 1.81 to
1.83 ns at ss_hot, 1.74 to 1.75 ns at ss_cold, 0.78 to 0.79 ns at ff_cold, A and B within 20 ps
(extracted, the `signoff run` above). Referred to the pins, the integrator's window leads the
switch control's mid-swing by 0.2 to 0.44 ns (the pin-to-VG delay, doc/failures.md F21), and a
held value moves by up to about 1.6 mV while the other path's 10 pC pulse rises (F28).
The sequencer goes through the kit's stock OpenROAD flow (ORFS at $FLOW_HOME, platform
ihp-sg13g2) by one script, flow/seqflow.sh, with its configuration flow/config.mk, the SDC
flow/ilogate_seq.sdc and two small hooks for tracks and global routing (flow/make_tracks.tcl,
flow/fastroute.tcl): 160 MHz, both Liberty corners (slow 1.08 V 125 C, fast 1.32 V -40 C) in every
step with 0.1 ns setup and hold margins for the repairs, a 5% derate early and late on cells and
nets, a 60 um square core (the platform's power grid needs about 54 um, doc/failures.md F29). The
bench seqflow runs the whole flow each time in an empty folder (build/seqflow/orfs, or the run's
own folder under signoff) and ilogate/flow_report.py reads its final report's metrics: worst slack
over both corners on the routed design's extracted parasitics, and the detailed router's DRC
violations plus antenna-violating nets. 30 cells and 11 repair buffers; setup slack 0.948 ns
(slow, dec into hit), hold slack 0.126 ns (fast), 0 violations (`signoff sim signoff/ilogate.toml
seqflow`, 2026-12-24, 50 s on one core). Its port budgets are counted from the clk port, not from
the mean clock arrival at the registers (0.12 to 0.25 ns later).
The pedestal bench drives ilogate_core from 1.2 V sources (review V5); on the whole channel with
the same 30 seeds it read 7.58 mV sigma against 7.57, each sample within 0.12 mV (`make
pedestal-channel`, schematic views, 2026-12-24). signoff/pending lists every row and part that is
not met or not built, with its reason; CI prints it. The design failures met on the way are in
doc/failures.md.

### The real-number model

model/ilogate_channel.sv models the channel in its equations (architecture section 5): per path,
the held value V = G * Q + P + n + RESIDUE * (V_previous - P), with Q the pin charge inside the
path's window (the clk edge that the real sequencer, rtl/ilogate_seq.sv, gives plus the fitted
clk-to-switch delay, less a window lead), n a seeded normal draw from the estimated ENC, and the
comparator's decision against the threshold at the strobe with its trip error; hit and hit_win come
from the sequencer. The command bench `model` (ilogate/model_bench.py) fits it at each corner from
its own runs (the noise estimate, three comparator cases, one integrator's reset, a six-window
channel transient: 5 pC windows for the gains, 2 pC windows to check), then runs it in Icarus on
that transient's pin currents. Fitted at each corner (the model bench in the CI run above, drawn
preamp and integrator extracted as the bench reads from its netlist, 2026-12-24):

| Corner | G_A, G_B (uV/fC) | P_A, P_B (mV) | RESIDUE (ppm) | TRIP_ERR (mV) | ENC (fC, estimate) | gain_err_pct (without the noise draw) |
|---|---|---|---|---|---|---|
| tt | 96.79, 96.89 | -1.38, -1.22 | 7.9 | -0.50 | 4.98 | 0.64 (0.46) |
| ss_hot | 83.56, 83.74 | -1.09, -0.92 | -74 | -0.16 | 5.72 | 0.93 (0.72) |
| ss_cold | 90.23, 90.38 | -1.16, -1.00 | -30 | -0.18 | 4.54 | 0.82 (0.66) |
| ff_cold | 112.46, 112.47 | -1.68, -1.51 | 2.8 | -1.50 | 4.50 | 0.45 (0.28) |

The gains are fitted on the same run that the agreement is judged on, so gain_err_pct tests the
model's own windowing of the pin charge, its linearity from 5 to 2 pC, its pedestals and residue
and its noise draw, not an independent prediction of the gain. The window lead (0.26 ns) is not
fitted at each corner: it is the mean of the opening and closing leads found at tt on the schematic
(doc/failures.md F21). `make record` writes doc/pedestal_record.md (10,000 windows of pedestal);
`make linearity-sweep` (doc/model_linearity.md: 200 charges a path to 30 pC) and `make pulse-train`
(doc/model_pulse_train.md: 100,000 windows of seeded pulses) run the same fitted model longer; every
check of both was met (2026-12-24).

## Commands

    make            # builds the sequencer's netlist and the drawn blocks' GDS, runs the channel bench at tt
    make test       # the Python tests, `signoff run` on every configuration in signoff/, then signoff/pending

`make test` is what CI runs (.ci/run installs what it uses first). The project needs `signoff`,
the sign-off command installed on this machine: it runs DRC, LVS and extraction of the drawn
blocks and every bench at every corner of the locked specification, and judges each figure. Its
last line is the verdict, and only **SIGNOFF PASS** is signed off; SIGNOFF OPEN means that
everything that failed stands on signoff/pending. Also needed: ngspice (45), Yosys with
read_slang, KLayout's Python module ($PYTHON_EXE), Magic and Netgen (through signoff), OpenROAD
with the OpenROAD flow scripts at $FLOW_HOME (the seqflow bench), Python 3 with pytest, and the
IHP SG13G2 kit under $PDK_ROOT.

Outside CI:

    make layout            # build/gds/ilogate_preamp.gds and ilogate_integrator.gds (layout/*.py)
    make layout-png        # rewrites doc/layout_ilogate_preamp.png and doc/layout_ilogate_integrator.png
    make pex               # build/pex/*.spice: the drawn blocks' extracted netlists as the benches use them
    make crossings         # the crossing corners (doc/crossings.md)
    make pedestal-channel  # the pedestal row on the whole channel against the core-driven bench
    make comparator-offset # the comparator's input offset from mismatch, 30 fixed seeds at tt
    make supply-blocks     # the avdd and dvdd current of each block at tt (doc/datasheet.md, Supply current)
    make seqflow           # the sequencer through ORFS (the seqflow bench's command): build/seqflow/orfs
    make datasheet-plots   # doc/datasheet_*.png from build/signoff/ilogate (needs matplotlib)
    make record            # fits the model at tt and records 10,000 pedestal windows (doc/pedestal_record.md)
    make linearity-sweep   # the fitted model over 200 charges a path to 30 pC (doc/model_linearity.md)
    make pulse-train       # the fitted model on 100,000 windows of seeded pulses (doc/model_pulse_train.md)

## Bench CPU time

One ngspice thread a run, the drawn blocks extracted (fingers merged, F27), KLU with rshunt 1e12
(the comparator and noise decks select SPARSE 1.3), reltol 1e-3, on this machine: wall time of one
run of the `signoff run signoff/ilogate.toml` of the results above, with up to eight runs sharing
the eight cores, 2026-12-24. Every bench but startup starts from the channel's DC operating point.
The machine ran these about twice as slowly as in the earlier runs: the comparator bench alone at
tt (`signoff sim`, nothing else running) took 2 min 19 s on the commit before the comparator's bias
change and 2 min 22 s after it, against 1 min 9 s in the earlier table with four runs at once.

| Bench | Simulated | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| channel | 22 windows (about 0.6 us) | 10 min 15 s | 10 min 9 s | 10 min 55 s | 9 min 44 s |
| startup | 1 us ramp, then 250 ns | 7 min 23 s | 7 min 46 s | 7 min 34 s | 8 min 26 s |
| linearity | 431 ns | 6 min 58 s | 6 min 27 s | 7 min 17 s | 7 min 39 s |
| residue | 225 ns | 3 min 17 s | 3 min 18 s | 3 min 49 s | 3 min 47 s |
| gain | 131 ns | 2 min 36 s | 2 min 12 s | 2 min 27 s | 2 min 16 s |
| stability | 7 operating points, 18 AC sweeps | 7 min 22 s | 7 min 58 s | 7 min 4 s | 6 min 6 s |
| comparator | 12 cases, 1.5 us | 2 min 59 s | 2 min 51 s | 3 min 5 s | 3 min 5 s |
| comparator_bias | 2 operating points, 4 AC sweeps, 5.1 us from the operating point, 2.5 us from 0 V | 31 s | 33 s | 28 s | 29 s |
| pedestal (30 samples) | 131 ns each | 45 s to 1 min 12 s a sample | tt only | | |
| supply | 125 ns | 2 min 7 s | tt only | | |
| noise (command) | operating points, .noise | 1 min 0 s | tt only | | |
| seqbench (command) | Icarus, 4 reset trials of 48 windows (about 4.8 us) | under 1 s (`sh benches/seqbench.sh`, 2026-12-24) | no corners | | |
| seqflow (command) | ORFS, synthesis to final report | 1 min 56 s | no corners | | |
| comparator_offset (outside CI, `make comparator-offset`) | 6 cases, 42 strobes | 48 s; 30 samples 8 min 40 s at -j 3 (2026-12-24) | tt only | | |
| supply_blocks (command, outside CI, `make supply-blocks`) | 125 ns, SPARSE 1.3 | 1 min 27 s (2026-12-24) | tt only | | |
| model (command) | noise, 3 comparator cases, one integrator's reset, 6 channel windows (about 200 ns), Icarus | 5 min 40 s | 5 min 29 s | 5 min 43 s | 5 min 56 s |

With the extracted netlists as Magic writes them (one instance a finger) and SPARSE 1.3, each run
took three to six times longer (doc/failures.md F25, F27).

The whole of .ci/run (tests, `signoff run` on the three configurations with their five faults, the
pending list) took 42 min 9 s on 8 cores on a clean clone with an empty HOME (2026-12-24, on
f53e196, the comparator's bias change; 32 min 14 s on 6cafff1, which changed only comments and text
since, with the same figures), every bench on the extracted views, with the model, seqbench and
seqflow benches; its figures and verdicts are those of the results table. That is over the
specification's 30-minute aim: the benches ran about twice as slowly as before on this machine
(above), while the comparator_bias bench adds about 30 s a corner. Earlier runs: 23 min 17 s and 20
min 0 s before the comparator's bias change, 22 min 11 s before its offset change, 18 min 56 s
before the model and the logic's benches, 16 min 35 s with schematic views only.

## References

The documents the project grew from, cited by title and section; none is copied here.

- "Microelectronic Design of Pulse Discriminator Circuits for the LHCb Detector" (thesis,
  Universitat de Barcelona, 2008): section 3.5 proposes the interleaved pair of gated integrators
  that take turns on each 25 ns crossing, the technique of this channel; chapter 4 designs its
  preamplifier, integrator and comparator; section 5.1 analyses the noise of a time-variant
  gated integrator (the weighting that ilogate/noise.py applies) and section 5.2 the offsets.
- "Offset on SPD" (slides): offsets of the preamplifier and the integrator from mismatch, the
  subject of the pedestal_mismatch row.
- "Introduction to Electronics in HEP Experiments" (lecture slides): equivalent noise charge after
  shaping.

## Where things are

- cells/: one block a file (ilogate_preamp, ilogate_integrator, ilogate_mux, ilogate_comparator,
  ilogate_levelup, ilogate_bias) and the levels above (ilogate_core, ilogate), each device with the
  reason for its size.
- layout/: one KLayout script a drawn block (ilogate_preamp.py, ilogate_integrator.py), the kit's
  PCells placed by hand with the matching each block needs; the GDS goes to build/gds. The pictures
  doc/layout_ilogate_preamp.png and doc/layout_ilogate_integrator.png are generated by the same
  scripts (`make layout-png`).
- rtl/ilogate_seq.sv and rtl/synth_seq.tcl: the phase sequencer and its Yosys script;
  ilogate/verilog_to_spice.py writes build/seq/ilogate_seq.spice in the kit's pin order.
- benches/: the ngspice decks, with the shared input network and stimulus; the block benches of the
  drawn blocks (preamp_block.sp, integrator_block.sp); outside CI, pedestal_channel.sp,
  comparator_offset.sp (the comparator's offset from mismatch) and supply_blocks.sp (the supply
  current by block).
- flow/: the sequencer's OpenROAD flow (seqflow.sh, config.mk, ilogate_seq.sdc, make_tracks.tcl,
  fastroute.tcl); its outputs go to build/seqflow.
- ilogate/: the noise estimator (noise.py, with the ENC by contributor), the command bench
  noise_bench.py and its runner spicerun.py, the supply-by-block bench (supply_blocks.py), the flow's figures (flow_report.py), the datasheet's plots (datasheet_plots.py);
  tests/ their tests, tests/faults the planted faults (patches applied to a copy).
- signoff/: the channel's configuration (ilogate.toml), the locked limits' copy, the drawn blocks'
  analog configurations (ilogate_preamp.toml, ilogate_integrator.toml) and the pending list;
  signoff/crossings and signoff/checks hold the configurations run outside CI.
- model/: the real-number channel model (ilogate_channel.sv, with rtl/ilogate_seq.sv inside) and the
  testbench that the model bench and `make record` run in Icarus (ilogate_channel_tb.sv);
  ilogate/model_bench.py (the command bench model), modelfit.py (its fits and comparison) and
  model_record.py (the pedestal record), model_linearity.py and model_pulse_train.py (the longer
  sweeps), model_runs.py (their shared Icarus runs).
- doc/datasheet.md (ports, operating conditions, results with their runs, timing, gain terms, ENC
  by contributor, supply current by block, the comparator's offset, areas, plots, the model's
  records), doc/design_review.rst (the plan's reviews and how each case is covered), doc/failures.md,
  doc/gain.md (the gain term by term), doc/crossings.md, doc/pedestal_record.md,
  doc/model_linearity.md and doc/model_pulse_train.md (generated by `make record`, `make
  linearity-sweep` and `make pulse-train`).
