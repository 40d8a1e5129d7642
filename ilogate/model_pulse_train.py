"""The fitted model on a long pulse train (outside CI: `make pulse-train`).

    python3 -m ilogate.model_pulse_train PARAMS OUT.md OUT.png [--windows 100000] [--fit-run TEXT]

PARAMS is the model_params.txt that the model bench wrote at tt (ilogate.model_bench). The train
(train_targets, seed TRAIN_SEED) is a run of segments: runs of 1 to 6 empty windows, lone pulses
between two empty windows, and bursts of 2 to 8 pulses back to back (every window, both paths). A pulse's window
charge is drawn from a mixture: near one of the two thresholds (within NEAR_SPREAD of the charge at
which G_X Q + P_X equals it), spread over 0.1 to 10 pC at equal ratios, or over-range, 10 to 30 pC.
The pulses are the benches' 5 ns / 10 ns double exponential started 3 ns after their window's clk
edge and sized so that the model's window holds the planned charge with the earlier tails
(ilogate.model_runs); every window's charge is computed exactly from the stimulus as Icarus reads
it, tails included (an "empty" window right after a pulse holds part of its tail).

The model (model/ilogate_channel.sv with rtl/ilogate_seq.sv) runs in Icarus on the train four
times: without and with its seeded noise draw, each at the channel bench's two thresholds (0.1 and
0.8 V). Each decision is judged against the ideal one, G_X Q + P_X > th on the charge of the model's
window (ilogate.model_runs.judge), and the wrong ones are counted by their distance from the
threshold, d = G_X Q + P_X - th, against the number that the trip error, the residue and the noise
draw predict.

The checks (each stated in OUT.md with its result; the command exits 1 after writing OUT.md and
OUT.png if one failed, and 2 with nothing written if the model cannot run):
1. in every run, every decision is the comparator's on its own held value;
2. in every run, no wrong decision far from the threshold (beyond |TRIP_ERR|, the residue and 6
   noise sigmas);
3. in every run, the wrong decisions in each distance bin as expected (exactly without the noise
   draw; within 4 sqrt(expected) + 2 with it);
4. without the noise draw, every held value is the model's equation on the stimulus' charges
   (within 1 uV); with it, the spread of the held values about the equation is the noise draw's
   sigma ENC G_X on each path (within 5 standard errors of a sample sigma, 5 / sqrt(2 (n - 1))).
"""

import argparse
import math
import random
import subprocess
import sys
import time
from pathlib import Path

from ilogate import modelfit, model_runs

WINDOWS = 100_000
TRAIN_SEED = 1
THRESHOLDS = (0.1, 0.8)          # V, th = vth_p - vth_n: the channel bench's two
LOW, KNEE, HIGH = 0.1e-12, 10e-12, 30e-12
NEAR_SPREAD = 30e-15             # C: a near-threshold charge is within this of the threshold's charge
MIX = (("near", 0.4), ("range", 0.5), ("over", 0.1))
EMPTY_RUNS = (1, 6)
BURSTS = (2, 8)                  # pulses back to back in a burst
P_EMPTY = 0.3                    # chance that a segment is a run of empty windows
P_LONE = 0.3                     # chance that it is a lone pulse between two empty windows (else a burst)
EQUATION_LIMIT = 1e-6            # V
SIGMA_SPREADS = 5                # a sample sigma of n values is judged within 5 / sqrt(2 (n - 1)) of ENC G
RATE_STEP_MV = 0.25              # the plot's bins of d
RATE_SPAN_MV = 4.0
WORK = Path("build/record/pulse_train")


def threshold_charges(params, thresholds=THRESHOLDS):
    """{path: [Q at which G_X Q + P_X equals each threshold]} (C)."""
    return {path: [(th - params[f"P_{path}"]) / params[f"G_{path}"] for th in thresholds] for path in "AB"}


def train_targets(windows, seed, near):
    """(targets, kinds) of a seeded train: targets[w] the window charge to plan (C, None: no pulse),
    kinds[w] 'empty' (no pulse), 'lone' (a pulse with no pulse in the windows on either side) or
    'burst' (a pulse back to back with another). near: {path: [threshold charges]}
    (threshold_charges)."""
    rng = random.Random(seed)
    targets = []

    def pulse():
        path = modelfit.path_of(len(targets))
        pick, u = None, rng.random()
        for name, share in MIX:
            if u < share:
                pick = name
                break
            u -= share
        if pick == "near":
            return rng.choice(near[path]) + rng.uniform(-NEAR_SPREAD, NEAR_SPREAD)
        if pick == "range":
            return LOW * (KNEE / LOW) ** rng.random()
        return rng.uniform(KNEE, HIGH)

    while len(targets) < windows:
        u = rng.random()
        if u < P_EMPTY:
            targets += [None] * rng.randint(*EMPTY_RUNS)
        elif u < P_EMPTY + P_LONE:
            targets.append(None)
            targets.append(pulse())
            targets.append(None)
        else:
            for _ in range(rng.randint(*BURSTS)):
                targets.append(pulse())
    targets = targets[:windows]
    kinds = []
    for w, target in enumerate(targets):
        beside = [targets[k] for k in (w - 1, w + 1) if 0 <= k < windows]
        kinds.append("empty" if target is None else
                     "burst" if any(t is not None for t in beside) else "lone")
    return targets, kinds


def noise_spread(params, charges, held, windows):
    """{path: (mean, sigma)} (V) of the held values less the model's equation without noise,
    G_X Q + P_X + RESIDUE (V_previous - P_X): the noise draws."""
    residue = model_runs.residue_terms(params, held, windows)
    spread = {}
    for path in "AB":
        values = [held[w] - (params[f"G_{path}"] * charges[w] + params[f"P_{path}"] + residue[w])
                  for w in range(windows) if modelfit.path_of(w) == path]
        spread[path] = model_runs.mean_sigma(values)
    return spread


def rate_curve(distance, wrong, expected, step_mv=RATE_STEP_MV, span_mv=RATE_SPAN_MV):
    """[(centre mV, windows, wrong, expected)] in bins of signed d (step_mv wide, from -span_mv to
    +span_mv); windows outside are left out of the curve (they are in by_distance)."""
    bins = round(2 * span_mv / step_mv)
    rows = [[-span_mv + (k + 0.5) * step_mv, 0, 0, 0.0] for k in range(bins)]
    wrong = set(wrong)
    for w, d in enumerate(distance):
        k = math.floor((d * 1e3 + span_mv) / step_mv)
        if 0 <= k < bins:
            rows[k][1] += 1
            rows[k][2] += w in wrong
            rows[k][3] += expected[w]
    return [tuple(row) for row in rows]


def run_train(params, windows, work=WORK):
    """Builds the train, runs the four runs; returns (targets, kinds, model charges, bench charges,
    {(noisy, th): (held, decisions, run params)}, {step: seconds})."""
    seconds = {}
    start = time.monotonic()
    targets, kinds = train_targets(windows, TRAIN_SEED, threshold_charges(params))
    times, values = model_runs.train_steps(model_runs.planned_pulses(targets, model_runs.model_fractions(params)))
    lines, read = model_runs.stimulus_lines(times, values)
    model_q = model_runs.window_charges(times, read, [(o, c) for _, o, c in model_runs.model_windows(params, windows)])
    bench_q = model_runs.window_charges(times, read, [(o, c) for _, o, c in model_runs.model_windows(params, windows, lead=False)])
    stimulus = model_runs.write_stimulus(Path(work) / "train_stimulus.txt", lines)
    seconds["stimulus"] = time.monotonic() - start
    runs = {}
    for noisy in (False, True):
        run_params = params if noisy else {**params, "ENC": 0.0}
        for threshold in THRESHOLDS:
            start = time.monotonic()
            runs[(noisy, threshold)] = (*model_runs.run_file(work, run_params, stimulus, windows,
                                                             f"train_{'noise' if noisy else 'quiet'}_{threshold:g}",
                                                             threshold), run_params)
            seconds[(noisy, threshold)] = time.monotonic() - start
    return targets, kinds, model_q, bench_q, runs, seconds


def analyse(params, model_q, runs, windows):
    """(judged {(noisy, th): judge()}, bins {(noisy, th): by_distance()}, spread, checks)."""
    judged, bins, checks = {}, {}, []
    for (noisy, threshold), (held, decisions, run_params) in runs.items():
        j = model_runs.judge(run_params, model_q, held, decisions, threshold)
        judged[(noisy, threshold)] = j
        bins[(noisy, threshold)] = model_runs.by_distance(j["distance"], j["wrong"], j["expected"])
    for (noisy, threshold), j in judged.items():
        label = f"{'with' if noisy else 'without'} the noise draw, th {threshold:g} V"
        checks.append((f"decisions are the comparator's on the held value, {label}",
                       f"{len(j['comparator'])} of {windows} differ", not j["comparator"]))
        checks.append((f"no wrong decision far from the threshold, {label}",
                       f"{len(j['far_wrong'])} wrong beyond {j['far'] * 1e3:.3f} mV", not j["far_wrong"]))
        off = [(lo, n, e) for lo, _hi, _w, n, e in bins[(noisy, threshold)]
               if not (model_runs.consistent(n, e) if noisy else n == round(e))]
        checks.append((f"wrong decisions by distance as expected, {label}",
                       f"{len(j['wrong'])} wrong, {sum(j['expected']):.1f} expected; "
                       + (f"{len(off)} bin(s) off: " + ", ".join(f"from {lo:g} mV {n} against {e:.1f}" for lo, n, e in off)
                          if off else "every bin within its spread"), not off))
    worst = max(judged[(False, th)]["equation"] for th in THRESHOLDS)
    checks.append(("held values are the model's equation (without the noise draw)",
                   f"largest difference {worst * 1e6:.3g} uV (limit {EQUATION_LIMIT * 1e6:g} uV)", worst <= EQUATION_LIMIT))
    held = runs[(True, THRESHOLDS[0])][0]
    spread = noise_spread(params, model_q, held, windows)
    for path in "AB":
        want = model_runs.noise_sigma(params, path)
        got = spread[path][1]
        tolerance = SIGMA_SPREADS / math.sqrt(2 * (sum(1 for w in range(windows) if modelfit.path_of(w) == path) - 1))
        checks.append((f"noise draw's sigma, path {path}",
                       f"{got * 1e3:.4f} mV against ENC G = {want * 1e3:.4f} mV ({(got / want - 1) * 100:+.2f} %, "
                       f"within {tolerance * 100:.2f} %)", abs(got / want - 1) <= tolerance))
    return judged, bins, spread, checks


def write_png(judged, out, footer):
    """Wrong decisions against signed d near each threshold: the share with the noise draw (dots),
    the expected share (line) and the share without it (steps)."""
    plt = model_runs.pyplot()
    fig, axes = plt.subplots(1, len(THRESHOLDS), figsize=(8, 5), sharey=True)
    for ax, threshold in zip(axes, THRESHOLDS):
        for noisy, style in ((True, "o"), (False, "s")):
            j = judged[(noisy, threshold)]
            curve = [row for row in rate_curve(j["distance"], j["wrong"], j["expected"]) if row[1]]
            xs = [c for c, _, _, _ in curve]
            if noisy:
                ax.plot(xs, [e / n for _, n, _, e in curve], "-", color="C0", linewidth=1, label="expected, noise draw")
                ax.plot(xs, [k / n for _, n, k, _ in curve], style, color="C0", markersize=3.5, label="model, noise draw")
            else:
                ax.step(xs, [k / n for _, n, k, _ in curve], where="mid", color="C3", linewidth=1, label="model, no noise")
        far = judged[(True, threshold)]["far"] * 1e3
        for x in (far, -far):
            ax.axvline(x, color="0.5", linestyle=":", linewidth=0.8)
        ax.set_title(f"th = {threshold:g} V (dotted: the far limit)")
        ax.set_xlabel("d = G Q + P - th (mV)")
        ax.legend(fontsize=6.5)
    axes[0].set_ylabel("share of wrong decisions")
    model_runs.save_png(fig, out, footer)


def markdown(params, source, fit, windows, targets, kinds, model_q, bench_q, judged, bins, spread, checks,
             seconds, png):
    failed = [name for name, _, ok in checks if not ok]
    verdict = ("All checks met." if not failed else
               f"**{len(failed)} of {len(checks)} checks FAILED:** " + "; ".join(failed) + ".")
    check_rows = "\n".join(f"| {name} | {result} | {model_runs.status(ok)} |" for name, result, ok in checks)
    count = {kind: kinds.count(kind) for kind in ("empty", "lone", "burst")}
    pulsed = [q for q in targets if q is not None]
    over = sum(1 for q in model_q if q > KNEE)
    lead = [abs(a - b) for a, b in zip(model_q, bench_q)]
    sigma = {path: model_runs.noise_sigma(params, path) for path in "AB"}
    tables = []
    for threshold in THRESHOLDS:
        quiet, noisy = bins[(False, threshold)], bins[(True, threshold)]
        rows = []
        for (lo, hi, n, k0, e0), (_, _, n1, k1, e1) in zip(quiet, noisy):
            if n != n1:
                raise modelfit.ModelError("the two runs' distance bins hold different windows")
            span = f"{lo:g} to {hi:g}" if math.isfinite(hi) else f"{lo:g} and more"
            in_sigma = f"{lo / (sigma['A'] * 1e3):.2f} to {hi / (sigma['A'] * 1e3):.2f}" if math.isfinite(hi) else \
                f"{lo / (sigma['A'] * 1e3):.2f} and more"
            rate = f"{k1 / n:.3g}" if n else "-"
            rows.append(f"| {span} | {in_sigma} | {n} | {k0} | {e0:.0f} | {k1} | {e1:.1f} | {rate} |")
        tables.append(f"""### Threshold {threshold:g} V

| \\|d\\| (mV) | \\|d\\| in noise sigmas (A) | Windows | Wrong, no noise | Expected | Wrong, noise draw | Expected | Share wrong, noise draw |
|---|---|---|---|---|---|---|---|
""" + "\n".join(rows))
    kind_rows = []
    for kind in ("empty", "lone", "burst"):
        members = [w for w in range(windows) if kinds[w] == kind]
        cells = []
        for threshold in THRESHOLDS:
            j = judged[(True, threshold)]
            wrong = set(j["wrong"])
            cells.append(f"{sum(1 for w in members if w in wrong)} ({sum(j['expected'][w] for w in members):.1f})")
            cells.append(str(sum(1 for w in members if w in set(j["far_wrong"]))))
        kind_rows.append(f"| {kind} | {len(members)} | " + " | ".join(cells) + " |")
    timing = (f"building the train and its charges {seconds['stimulus']:.0f} s, the four Icarus runs "
              + ", ".join(f"{seconds[(n, th)]:.0f} s" for n in (False, True) for th in THRESHOLDS))
    return model_runs.header("Pulse train through the real-number model", "pulse-train",
                             "python3 -m ilogate.model_pulse_train") + f"""
{verdict}

The model (model/ilogate_channel.sv, with rtl/ilogate_seq.sv) ran in Icarus on one seeded pulse
train of {windows} windows (seed {TRAIN_SEED}; {timing}). The parameters come from one run of the model bench at
the typical corner (`{fit}`; {source}). The train is a run of segments: runs of {EMPTY_RUNS[0]} to {EMPTY_RUNS[1]} empty windows,
lone pulses between two empty windows, and bursts of {BURSTS[0]} to {BURSTS[1]} pulses back to back; {count['empty']} windows
were planned empty, {count['lone']} took a pulse with no pulse on either side and {count['burst']} a pulse back to back
with another. Of the {len(pulsed)} pulses, about {MIX[0][1]:.0%} were
planned within {NEAR_SPREAD * 1e15:.0f} fC of the charge at one of the two thresholds, {MIX[1][1]:.0%} over 0.1 to 10 pC at
equal ratios and {MIX[2][1]:.0%} over-range, 10 to 30 pC ({over} windows held more than 10 pC). The pulses are the
benches' 5 ns / 10 ns double exponential started 3 ns after their window's clk edge; every window's
charge is computed exactly from the stimulus as Icarus reads it, tails included, over the model's own
window (which leads the S_int edges by {params['WIN_LEAD']:.2f} ns, doc/failures.md F21: the charge between the
S_int edges differs from it by {max(lead) * 1e15:.1f} fC at most, {sum(lead) / len(lead) * 1e15:.2f} fC on average).

Each run is judged against the ideal decision G_X Q + P_X > th: an ideal channel with the model's
gain, pedestal and window, no trip error (TRIP_ERR {params['TRIP_ERR'] * 1e3:.4f} mV), no residue and no noise (ENC
{params['ENC'] * 1e15:.3f} fC rms, seed {params.get('SEED', 1)}: sigma {sigma['A'] * 1e3:.4f} mV on A, {sigma['B'] * 1e3:.4f} mV on B). d = G_X Q + P_X - th is the
distance from the threshold; "expected" sums each window's probability of a wrong decision from the
trip error, the residue and the noise draw (ilogate/model_runs.py: error_probability). Without the
noise draw a decision is wrong exactly where the trip error and the residue move the trip point
past the charge: where d and d + residue - TRIP_ERR differ in sign. The far limit (|TRIP_ERR| + the largest |residue| + 6 noise sigmas)
is {judged[(True, THRESHOLDS[0])]['far'] * 1e3:.3f} mV with the noise draw and {judged[(False, THRESHOLDS[0])]['far'] * 1e3:.3f} mV without.

## Checks

| Check | Result | Status |
|---|---|---|
{check_rows}

## Wrong decisions by distance from the threshold

{(chr(10) + chr(10)).join(tables)}

By kind of window, with the noise draw (wrong, and in brackets the number expected):

| Kind | Windows | Wrong at 0.1 V | Far wrong at 0.1 V | Wrong at 0.8 V | Far wrong at 0.8 V |
|---|---|---|---|---|---|
{chr(10).join(kind_rows)}

The held values' spread about the model's equation with the noise draw: A {spread['A'][0] * 1e3:+.4f} mV mean,
{spread['A'][1] * 1e3:.4f} mV sigma; B {spread['B'][0] * 1e3:+.4f} mV mean, {spread['B'][1] * 1e3:.4f} mV sigma.

Plot: {Path(png).name} (share of wrong decisions against d near each threshold).
"""


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ilogate.model_pulse_train")
    parser.add_argument("params")
    parser.add_argument("markdown")
    parser.add_argument("png")
    parser.add_argument("--windows", type=int, default=WINDOWS)
    parser.add_argument("--fit-run", help="the fit's command and date (the Makefile's stamp)")
    args = parser.parse_args(argv)
    try:
        if args.windows < 100:
            raise modelfit.ModelError(f"{args.windows} windows are too few for a train")
        params, source = model_runs.read_params(args.params, model_runs.NEEDED)
        fit = model_runs.fit_run(args.params, args.fit_run)
        targets, kinds, model_q, bench_q, runs, seconds = run_train(params, args.windows)
        judged, bins, spread, checks = analyse(params, model_q, runs, args.windows)
        footer = f"generated by ilogate/model_pulse_train.py (make pulse-train) from {args.params}; fit: {fit}"
        write_png(judged, args.png, footer)
        text = markdown(params, source, fit, args.windows, targets, kinds, model_q, bench_q, judged, bins, spread,
                        checks, seconds, args.png)
    except (modelfit.ModelError, OSError, subprocess.TimeoutExpired) as error:
        print(f"model pulse train failed: {error}", file=sys.stderr)
        return 2
    Path(args.markdown).write_text(text)
    print(text)
    failed = [name for name, _, ok in checks if not ok]
    if failed:
        print(f"model pulse train: {len(failed)} check(s) failed: {'; '.join(failed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
