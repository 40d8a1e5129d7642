# Crossings of the ranges

The specification's own step before the corners count as closed: each block's shortest bench once
at the crossings that the ranges allow and the four locked corners do not cover. The slow and cold
crossing is the locked ss_cold. Run with `make crossings` (configuration
signoff/crossings/ilogate_crossings.toml, outside CI): the comparator bench (mux, comparator,
level-ups), the comparator_bias bench (the comparator's bias loops fed from ilogate_bias), the
stability bench (bias, preamp, both integrators, in integrate and reset) and the gain bench (the
whole channel). The stability and gain rows of the first table are from one run of `make
crossings`, 2026-12-24, with the drawn preamp and integrator extracted (fingers merged,
doc/failures.md F27), the reworked comparator (F22b) and the faster level-up (F21); the
comparator's rows are from the runs named under the table; the first run (schematic views,
2026-12-23) and its failures follow it.

| Corner | Process, avdd, T | rppd, cap_cmim, hbt |
|---|---|---|
| ff_hot_lowv | ff, 3.0 V, 85 C | bcs, bcs, bcs |
| ss_hot_bcs | ss, 3.0 V, 85 C | bcs, bcs, wcs |
| ff_cold_wcs | ff, 3.6 V, -20 C | wcs, wcs, bcs |
| ss_hot_rbcs_cwcs | ss, 3.0 V, 85 C | bcs, wcs, wcs (the gain's lowest by architecture section 5) |

| Row | Limit | ff_hot_lowv | ss_hot_bcs | ff_cold_wcs | ss_hot_rbcs_cwcs |
|---|---|---|---|---|---|
| conversion_gain (A, B) | 80 to 120 uV/fC | 102.4, 103.0 | 99.8, 100.5 | 91.4, 92.1 | 81.8, 82.3 |
| pm_integrate (A, B) | 60 deg | 69.7, 68.3 | 67.4, 66.2 | 77.2, 75.7 | 73.4, 72.3 |
| pm_reset (lower) | 60 deg | 105.7 | 88.9 | 180 (no 0 dB crossing) | 93.2 |
| pm_common_mode (lower) | 60 deg | 70.3 | 70.7 | 74.0 | 73.2 |
| pm_vrefin | 60 deg | 67.0 | 69.1 | 70.3 | 72.6 |
| vbc_op | 0.3 V | 0.063 | 0.067 | 0.143 | 0.067 |
| trip_error | 5 mV | 2.50 | 2.53 | 0.50 | 2.53 |
| threshold_current | 1 uA | 0.25 | 0.45 | 0.70 | 0.44 |
| decision_delay | 3 ns | 1.58 | 2.02 | 0.90 | 1.96 |
| decision_hold | 0 | 0 | 0 | 0 | 0 |
| pm_cmp_gl | 60 deg | 66.6 | 67.5 | 72.0 | 70.8 |
| pm_cmp_vbp | 60 deg | 65.7 | 66.7 | 67.9 | 69.2 |
| cmp_bias_ring | 1 mV | under 1e-8 | under 1e-8 | under 1e-8 | under 1e-8 |
| cmp_bias_ramp | 1 mV | 0.0006 | 0.005 | 0.002 | 0.004 |

The comparator's rows above (the comparator bench's four and the comparator_bias bench's four) are
from those two benches run at each crossing with the comparator's bias as it is now, reference
loops with their lines outside them (`signoff sim signoff/crossings/ilogate_crossings.toml BENCH
--corner C`, schematic, 2026-12-24, doc/failures.md F32); `make crossings` runs both.

Every row is met at every crossing. The stability bench's operating point at ff_cold_wcs, which
had not converged in the first run, converges on the extracted netlists with KLU (F26, F27). The
lowest gain, 81.8 uV/fC at ss_hot_rbcs_cwcs (A), is 2.2% inside the lower limit and 0.7% under the
82.4 that review C3 asks of the four locked corners (83.07 at ss_hot there): the corner that
architecture section 5 names as the gain's lowest, with C_f at wcs and rppd at bcs.

## First run (schematic views, 2026-12-23)

| Row | Limit | ff_hot_lowv | ss_hot_bcs | ff_cold_wcs | ss_hot_rbcs_cwcs |
|---|---|---|---|---|---|
| conversion_gain (A, B) | 80 to 120 uV/fC | 103.9, 104.3 | 101.4, 101.7 | 92.5, 93.0 | 83.1, 83.3 |
| pm_integrate | 60 deg | 69.7 | 67.1 | **no value** | 73.4 |
| pm_reset | 60 deg | 108.3 | 92.1 | **no value** | 96.1 |
| pm_common_mode | 60 deg | 68.7 | 69.0 | **no value** | 71.6 |
| pm_vrefin | 60 deg | 67.0 | 69.1 | **no value** | 72.6 |
| vbc_op | 0.3 V | 0.154 | 0.118 | **no value** | 0.118 |
| trip_error | 5 mV | 2.40 | 2.80 | **99 (missed)** | 2.80 |
| threshold_current | 1 uA | 0.38 | 0.47 | **1.87 (missed)** | 0.46 |
| decision_delay | 3 ns | 1.52 | 1.84 | 0.92 | 1.83 |
| decision_hold | 0 | 0 | 0 | 0 | 0 |

Failure at ff_cold_wcs (fast transistors at -20 C and 3.6 V with high rppd and cap_cmim): at the
low end of the stated threshold CM (1.70 V) the comparator's trip point was 8.1 mV off for a 1.1 V
threshold and 4.5 mV for 0.5 V, and three cases decided a 0 above a 1 (0.8, 0.1 and, at the high
CM, 0.5 V); up to 1.87 uA flowed at a threshold pin. At the high end (1.85 V) every case was within
0.5 mV. Mended by the comparator's rework (doc/failures.md F22b); the case stays a run of `make
crossings`.

Failure at ff_cold_wcs, stability bench: the operating point of the core (integrators in reset)
did not converge through gmin, source and transient stepping on the schematic views with SPARSE,
and the run reached its 20-minute time-out, so no small-signal row had a value there.
