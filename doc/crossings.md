# Crossings of the ranges

The specification's own step before the corners count as closed: each block's shortest bench once
at the crossings that the ranges allow and the four locked corners do not cover. The slow and
cold crossing is the locked ss_cold. Run with `make crossings` (configuration
signoff/crossings/ilogate_crossings.toml, outside CI): the comparator bench (mux, comparator,
level-ups), the stability bench (bias, preamp, both integrators, in integrate and reset) and the
gain bench (the whole channel). Schematic views of every block, ngspice-45, 2026-12-23; every
figure below is from that one run, failures included.

| Corner | Process, avdd, T | rppd, cap_cmim, hbt |
|---|---|---|
| ff_hot_lowv | ff, 3.0 V, 85 C | bcs, bcs, bcs |
| ss_hot_bcs | ss, 3.0 V, 85 C | bcs, bcs, wcs |
| ff_cold_wcs | ff, 3.6 V, -20 C | wcs, wcs, bcs |
| ss_hot_rbcs_cwcs | ss, 3.0 V, 85 C | bcs, wcs, wcs (the gain's lowest by architecture section 5) |

| Row | Limit | ff_hot_lowv | ss_hot_bcs | ff_cold_wcs | ss_hot_rbcs_cwcs |
|---|---|---|---|---|---|
| conversion_gain (A, B) | 80 to 120 uV/fC | 103.9, 104.3 | 101.4, 101.7 | 92.5, 93.0 | 83.1, 83.3 |
| pm_integrate | 60 deg | 69.7 | 67.1 | **no value** | 73.4 |
| pm_reset | 60 deg | 108.3 | 92.1 | **no value** | 96.1 |
| pm_common_mode | 60 deg | 68.7 | 69.0 | **no value** | 71.6 |
| pm_vrefin | 60 deg | 67.0 | 69.1 | **no value** | 72.6 |
| vbc_op | 0.3 V | 0.154 | 0.118 | **no value** | 0.118 |
| trip_error | 5 mV | 2.40 | 2.80 | **99 (missed)**; 0.51 after F22b | 2.80 |
| threshold_current | 1 uA | 0.38 | 0.47 | **1.87 (missed)**; 0.77 after F22b | 0.46 |
| decision_delay | 3 ns | 1.52 | 1.84 | 0.92; 0.90 after F22b | 1.83 |
| decision_hold | 0 | 0 | 0 | 0 | 0 |

Failure at ff_cold_wcs (fast transistors at -20 C and 3.6 V with high rppd and cap_cmim): at the
low end of the stated threshold CM (1.70 V) the comparator's trip point is 8.1 mV off for a 1.1 V
threshold and 4.5 mV for 0.5 V, and three cases decide a 0 above a 1 (0.8, 0.1 and, at the high CM,
0.5 V); up to 1.87 uA flows at a threshold pin. At the high end (1.85 V) every case is within
0.5 mV.

Rerun after the comparator's rework (doc/failures.md F22b): `signoff sim
signoff/crossings/ilogate_crossings.toml comparator --corner ff_cold_wcs`, schematic, 2026-12-24:
trip error 0.51 mV (every case within it, none with a 0 above a 1), 0.77 uA at a threshold pin (its
peak at the strobe's falling edge), decision delay 0.90 ns, no hold error: the comparator's rows are
met there. Only this bench at this corner was rerun; the other columns above are still the first
run's, with the comparator as it was before F22b.

Failure at ff_cold_wcs, stability bench: the operating point of the core (integrators in reset)
did not converge through gmin, source and transient stepping, and the run reached its 20-minute
time-out, so no small-signal row has a value there. A later dev run on the extracted views with
KLU converged in that state (doc/failures.md F26) but is not part of this record. Listed on
signoff/pending (crossing_ff_cold_wcs).

Lowest gain: 83.1 uV/fC at ss_hot_rbcs_cwcs (A), 3.8% inside the lower limit, 0.8% above the 3%
margin of review C3 (82.4), as architecture section 5 expected (about 81 for the first cut).
