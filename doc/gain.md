# Conversion gain, term by term (review C3)

The channel's gain is

    V_d / Q = A_i x R_L / (R_L + R_in) x (1 / C_f) x (1 - eps) x k

with A_i the preamplifier's current gain (pin current to differential collector current,
R_T / (R_E + r_e + 1/g_m) for the pair), R_L / (R_L + R_in) the current division between the
preamplifier's loads and the integrator's input resistors, C_f the feedback capacitor, eps the
loss from the FDA's finite f_u, eps = 1 / (omega_u (R_L + R_in) C_f), and k the rest (the pin
current that the input network and base currents take, switch charge, window edges). The table
gives each term at each corner as a ratio to its value at tt.

| Term | How it is set | ss_hot | tt | ss_cold | ff_cold |
|---|---|---|---|---|---|
| C_f (cap_cmim, +-10%) | kit corner, irreducible | 0.909 | 1 | 0.909 | 1.111 |
| A_i (preamp) | 0.903 / 0.942 / 0.964 / 0.980 | 0.958 | 1 | 1.023 | 1.040 |
| R_L / (R_L + R_in) | 1/3, same rppd unit (2.4 kohm) in both | 1 | 1 | 1 | 1 |
| S_int's R_on in R_in | outside the sensed loop (Kelvin sense, S_a) | 1 | 1 | 1 | 1 |
| Integrator with C_f taken out: eps and switches | constant-g_m FDA, eps 6 to 8% at every corner | 0.998 | 1 | 1.000 | 1.001 |
| Rest (by difference) | input network, edges | 0.996 | 1 | 1.004 | 1.004 |
| Channel gain (gain bench), uV/fC | both paths | 84.42, 84.44 | 97.51, 97.93 | 91.05, 91.08 | 113.17, 113.64 |
| Ratio to tt (lower path) | | 0.866 | 1 | 0.934 | 1.161 |

Runs behind the figures (2026-12-23, schematic, ngspice-45):

- Channel gain: the gain bench in `signoff run signoff/ilogate.toml` of the clean-clone CI run
  (a 5 pC window on each path, charge measured at the pins between the S_int edges).
- A_i: a dev deck of ilogate_bias and ilogate_preamp alone (op, then an AC current into in_p with
  pre_p and pre_n held at vcm by ideal sources; A_i = |i(pre_p) - i(pre_n)| / i(in_p) at 1 MHz).
  This run came before selft=0 was put on the preamp pair; that change moved the channel's gain by
  -0.3 to -0.4% at every corner (gain bench before and after), so the ratios stand.
  The term moves because the preamp's current is PTAT/R plus V_BE/R (doc/failures.md F12):
  g_m R_E is then not constant; the price of keeping avdd - vcm inside the integrators' headroom.
- Integrator with C_f taken out: the integrator block bench (benches/integrator_block.sp, the block
  from ideal sources, `signoff run signoff/ilogate_integrator.toml`), its charge gain times the
  corner's C_f (3.0 pF, +10% at wcs, -10% at bcs): 332.09, 301.33, 301.96 and 369.25 uV/fC at tt,
  ss_hot, ss_cold and ff_cold on the schematic; the extracted view reads 0.2 to 0.4% lower at
  every corner (331.08 at tt, 300.51 at ss_hot).
- Rest: the channel ratio divided by the other terms.

Sensitivity to f_u: d(gain)/gain = eps x d(f_u)/f_u, so with eps near 7% a 10% lower integrating
f_u costs 0.7% of gain. The reset state is compensated alone (S_x across the first stage's
outputs in reset, doc/failures.md F16), so C_c and the integrating f_u are those of the gain.

Margins: every term but C_f's spreads within -4.2% / +4.0% (A_i) and -0.6% / +0.5% (the rest). The gain
keeps 3% inside both limits (82.4 to 116.4 uV/fC) on the schematic: 84.42 at ss_hot (lowest),
113.64 at ff_cold (highest); on the extracted preamp and integrator the gain read 97.47 and 97.95
at tt (gain bench, dev run with the kit's self-heating still on the extracted npns). A pulse's
tail alone reads about 3% over its corner's 5 pC gain; a window that holds the leading edge of the
next pulse reads low, since the integrator's window referred to the pins closes 0.2 ns before the
control line's edge (61 uV/fC on 150 fC of leading edge at ss_hot, dev run): doc/failures.md F21.
After the faster level-up (F21, attempt 2) the gain bench reads 84.45 / 84.70 (ss_hot), 97.52 /
97.98 (tt), 91.08 / 91.32 (ss_cold) and 113.12 / 113.66 uV/fC (ff_cold), 2026-12-24.

Extracted view (2026-12-24, `signoff run signoff/ilogate.toml`, the drawn preamp and integrator
extracted, fingers merged, C_c 2.8 pF: doc/failures.md F27; the gain bench's pulses reach the pins
3 ns after the clk edge, after the switch edge at every corner: F21, attempt 3), A and B:

| Corner | ss_hot | tt | ss_cold | ff_cold |
|---|---|---|---|---|
| Channel gain (gain bench), uV/fC | 83.07, 83.69 | 96.20, 96.83 | 89.70, 90.32 | 111.8, 112.4 |
| Ratio to tt (lower path) | 0.864 | 1 | 0.932 | 1.162 |
| Integrator with C_f taken out (block bench, extracted), uV/fC | 300.39 | 331.03 | 301.08 | 367.97 |
| Preamp A_i (block bench, extracted) | 0.915 | 0.945 | 0.993 | 0.969 |

Against the schematic figures above the channel reads 1.3% lower at tt and 1.6% lower at ss_hot.
Three changes came together and were not separated by runs: the extracted blocks (the integrator
block alone reads 0.3% lower extracted), C_c 2.8 pF for the extracted integrate-state margin (eps
x 1.12, about -0.5% by the sensitivity above; the ss_hot gain bench read 84.15 extracted with 2.5
pF and 83.42 with 2.8 pF before the pulse timing moved) and the gain bench's later pulses. The
lowest, 83.07 uV/fC at ss_hot, stays 0.8% above the 82.4 of the 3% margin; the highest, 112.4 at
ff_cold, 3.4% under 116.4.
