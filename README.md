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

Schematic, from `signoff run signoff/ilogate.toml` in .ci/run on a clean clone of this repository,
2026-12-23 (typical corner tt: 3.3 V, 27 C, dvdd 1.2 V; the corners ss_cold, ss_hot and ff_cold of
the locked limits). The run ended SIGNOFF OPEN: every failure stands on signoff/pending, and the
planted fault was caught (8 windows wrong at tt). Nothing is drawn yet, so no figure is extracted;
every row that the specification judges on an extracted layout stays open on that account too.
Two-path rows give A then B.

| Row | Limit | Typical (tt) | Worst over corners | View | Status |
|---|---|---|---|---|---|
| function_tt (channel errors) | 0 windows | 0 of 18 | tt only | schematic | met |
| function | 0 windows | 0 | 4 (ss_hot) | schematic | pending |
| conversion_gain | 80 to 120 uV/fC | 96.1, 96.3 | 80.8 (ss_hot), 113.8 (ff_cold) | schematic | met on the schematic |
| inl | 1.0 of allowance | 0.55, 0.45 | 0.56 (ss_cold) | schematic | met |
| inl_stretch (stretch) | 0.5 % | 1.03 % | 1.27 % (ss_hot) | schematic | printed, missed |
| noise (estimate) | 6 fC | 4.6 fC | tt only | schematic | met on the schematic |
| noise_stretch (stretch) | 4 fC | 4.6 fC | tt only | schematic | printed, missed |
| residue | 3 mV | 0.09, 0.04 mV | 0.19 mV (ff_cold) | schematic | met on the schematic |
| pedestal_mismatch | 12 mV sigma | 11.4 mV (30 samples) | tt only | schematic | met |
| pm_integrate | 60 deg | 87.0, 88.8 | 70.1 (ff_cold); no value at ss_cold (F9) | schematic | pending |
| pm_reset | 60 deg | 62.5, 67.4 | 45.4 (ff_cold); no value at ss_cold (F9) | schematic | pending |
| pm_common_mode | 60 deg | 111.8, 111.9 | 109.7 (ff_cold); no value at ss_cold (F9) | schematic | pending |
| supply_current | 12 mA | 9.48 mA | tt only | schematic | met |
| startup | 0 windows | 0 | 0 (all four) | schematic | met |
| model_agreement | 3 % | not built | - | - | pending |
| logic_bench, logic_reset | 0 | not built | - | - | pending |
| logic_setup, logic_hold, logic_routed | 0 ns, 0 | not built | - | - | pending |
| own: overrange_recovery | 0 windows | 1 | 2 (ss_hot) | schematic | pending |
| own: vce_channel | 1.5 V | 1.38 V | 1.57 V (ff_cold) | schematic | pending |
| own: vce_startup | 1.5 V | 1.19 V | 1.31 V (ff_cold) | schematic | met |
| own: vrefin_dip | 30 mV | 13.9 mV | 20.3 mV (ss_hot) | schematic | met |
| own: residue_charge | 9.9 pC | 10.0 pC | 10.0 pC (all four) | schematic | met |
| own: startup_early_strobes | 0 | 0 | 0 (all four) | schematic | met |
| own: pm_vrefin | 60 deg | 76.7 | 71.5 (ff_cold); no value at ss_cold (F9) | schematic | pending |
| own: rppd_noise | 0.9 to 1.1 | 1.00 | tt only | schematic | met |

The runs behind the table: benches channel, startup, gain, linearity, residue, pedestal (30
fixed-seed mismatch samples), supply, stability and noise, each at the corners of its row. The
small-signal benches settle 3 us; at ss_cold their first operating point still fails and the
bench stops with no value (doc/failures.md F9). signoff/pending lists every row and part that is not met or not built, with its reason; CI
prints it. The design failures met on the way are in doc/failures.md.

## Commands

    make            # builds the sequencer's netlist and the drawn blocks' GDS, runs the channel bench at tt
    make test       # the Python tests, `signoff run` on every configuration in signoff/, then signoff/pending

`make test` is what CI runs (.ci/run installs what it uses first). The project needs `signoff`,
the sign-off command installed on this machine: it runs DRC, LVS and extraction of the drawn
blocks and every bench at every corner of the locked specification, and judges each figure. Its
last line is the verdict, and only **SIGNOFF PASS** is signed off; SIGNOFF OPEN means that
everything that failed stands on signoff/pending. Also needed: ngspice (45), Yosys with
read_slang, KLayout's Python module ($PYTHON_EXE), Magic and Netgen (through signoff), Python 3
with pytest, and the IHP SG13G2 kit under $PDK_ROOT.

Outside CI:

    make layout            # build/gds/ilogate_preamp.gds and ilogate_integrator.gds (layout/*.py)
    make layout-png        # rewrites doc/layout_ilogate_preamp.png and doc/layout_ilogate_integrator.png
    make crossings         # the crossing corners (doc/crossings.md)
    make pedestal-channel  # the pedestal row on the whole channel against the core-driven bench

## Bench CPU time

One ngspice thread a run, schematic, tt, on this machine (2026-12-23), measured with 1.2 us of
settling before the clock starts; the benches now start the clock at 1 us. Every transient starts
from all nodes at 0 V with a 200 ns supply ramp (doc/failures.md F1); the small-signal benches
settle their circuit in a transient first. Each run is over the 3 minutes that review R8 set for
a whole-channel transient: doc/failures.md F8 lists the cuts to come.

| Bench | Simulated after settling | CPU time (tt) |
|---|---|---|
| channel | 596 ns, 22 windows | 8 min 26 s |
| linearity | 431 ns | 6 min 32 s |
| startup | 1 us ramp, then 250 ns | 4 min 24 s |
| residue | 181 ns | 3 min 44 s |
| gain | 131 ns | 2 min 56 s |
| pedestal (one sample of 30) | 131 ns | 2 min 40 s |
| supply | 125 ns | 2 min 24 s |
| stability (command) | settling, 7 operating points, 18 AC sweeps | 1 min |
| noise (command) | settling, .noise | 36 s |

The whole of .ci/run (tests, `signoff run` with every bench at the corners of its rows and the
planted fault, the pending list) took 36 min 32 s and, run again on the next commit, 31 min 55 s
on 8 cores on a clean clone (2026-12-23; about 225 CPU-minutes): over CI's aim of 30 minutes
(doc/failures.md F8). Ten of those minutes are the stability bench at ss_cold, whose operating
point fails (F9), and seven or eight the planted fault's channel run.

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
  drawn blocks (preamp_block.sp, integrator_block.sp); pedestal_channel.sp (outside CI).
- ilogate/: the noise estimator (noise.py), the command bench noise_bench.py and its runner
  spicerun.py; tests/ their tests, tests/faults the planted faults (patches applied to a copy).
- signoff/: the channel's configuration (ilogate.toml), the locked limits' copy, the drawn blocks'
  analog configurations (ilogate_preamp.toml, ilogate_integrator.toml) and the pending list;
  signoff/crossings and signoff/checks hold the configurations run outside CI.
- doc/design_review.rst (the plan's reviews and how each case is covered), doc/failures.md,
  doc/gain.md (the gain term by term), doc/crossings.md.
