"""The fitted model's linearity sweep (outside CI: `make linearity-sweep`).

    python3 -m ilogate.model_linearity PARAMS OUT.md OUT.png [--fit-run TEXT]

PARAMS is the model_params.txt that the model bench wrote at tt (ilogate.model_bench). The model
(model/ilogate_channel.sv with rtl/ilogate_seq.sv) runs in Icarus on one pulse train laid out as the
linearity bench lays out its windows (benches/linearity.sp): windows 0 (A) and 1 (B) empty, their
held values the pedestals; then A and B in rising pairs of equal window charge, so that each tail's
spill falls into a window of the other path with a charge of the same size. The window charges run
over POINTS_IN_RANGE steps a path from 0.1 to 10 pC (equal ratios) and POINTS_OVER more on to 30 pC;
each is planned as a 5 ns / 10 ns pulse started 3 ns after its window's clk edge (ilogate.model_runs).

It runs four times: without and with the model's seeded noise draw (ENC 0, and the fitted ENC with
its SEED), each at the two thresholds of the channel bench (0.1 and 0.8 V, benches/channel.sp).

- Gain and INL, as the linearity bench defines them (ilogate.datasheet_plots.inl, the deck's
  arithmetic): Q the pin charge between the window's S_int edges, V the held value less the path's
  pedestal window, g the least-squares slope through the origin over the windows of 0.1 to 10 pC,
  inl_ratio = max |V - gQ| / max(1% of gQ, 1 mV) and inl_pct = max |V - gQ| / gQ in %.
- Clipping: the lowest charge from which every window up to 30 pC falls short of gQ by more than
  its allowance; none if the sweep's last window does not.
- Decisions against the ideal one (ilogate.model_runs.judge): the ideal decision is
  G_X Q + P_X > th on the charge of the model's own window.

The checks (each stated in OUT.md with its result; the command exits 1 after writing OUT.md and
OUT.png if one failed, and 2 with nothing written if the model cannot run):
1. without the noise draw, inl_ratio of each path within the inl row's 1.0;
2. without the noise draw, g of each path within the conversion_gain row's 80 to 120 uV/fC;
3. without the noise draw, every held value is the model's equation on the stimulus' charges
   (G Q + P + RESIDUE (V_previous - P), within 1 uV);
4. in every run, every decision is the comparator's on its own held value (hit and hit_win read
   back right from the sequencer);
5. in every run, no decision differs from the ideal one far from the threshold (beyond
   |TRIP_ERR|, the residue and 6 noise sigmas);
6. in every run, the number of wrong decisions is the one expected from the trip error, the residue
   and the noise draw (exactly without it; within 4 sqrt(expected) + 2 with it).
The INL with the noise draw is recorded against the same limit but not judged: the inl row is
defined on transistor runs, whose devices are silent in transient.
"""

import argparse
import math
import subprocess
import sys
from pathlib import Path

from ilogate import datasheet_plots, modelfit, model_runs

LOW, KNEE, HIGH = 0.1e-12, 10e-12, 30e-12      # C: the inl row's range, and on to the over-range pulse
POINTS_IN_RANGE, POINTS_OVER = 150, 50          # window charges a path (200)
THRESHOLDS = (0.1, 0.8)                         # V, th = vth_p - vth_n: the channel bench's two
INL_LIMIT = 1.0                                 # row inl
INL_STRETCH = 0.5                               # %, row inl_stretch (a stretch row: printed)
GAIN_LIMITS = (80.0, 120.0)                     # uV/fC, row conversion_gain
EQUATION_LIMIT = 1e-6                           # V
WORK = Path("build/record/linearity")


def sweep_charges(low=LOW, knee=KNEE, high=HIGH, in_range=POINTS_IN_RANGE, over=POINTS_OVER):
    """Window charges (C) of one path, rising: in_range at equal ratios from low to knee (both
    included), then over more at equal ratios above knee up to high (included)."""
    if not (0 < low < knee < high) or in_range < 2 or over < 1:
        raise modelfit.ModelError("a sweep needs 0 < low < knee < high, two points in range and one over")
    first = [low * (knee / low) ** (k / (in_range - 1)) for k in range(in_range)]
    return first + [knee * (high / knee) ** (k / over) for k in range(1, over + 1)]


def sweep_targets(charges):
    """Window targets of the train: two empty windows (the pedestals of A and B), then each charge
    on A and on B in turn (None: no pulse)."""
    targets = [None, None]
    for q in charges:
        targets += [q, q]
    return targets


def path_points(held, charges, path, pairs):
    """[(Q in pC, V - pedestal in mV)] of the path's pulsed windows in sweep order (window 2 + 2k
    for A, 3 + 2k for B, k < pairs), the pedestal its empty window 0 or 1; charges are the bench's
    (between the S_int edges)."""
    first = modelfit.PEDESTAL[path]
    return [(charges[w] * 1e12, (held[w] - held[first]) * 1e3)
            for w in (2 + first + 2 * k for k in range(pairs))]


def linearity(points, in_range):
    """The linearity bench's arithmetic on one path's [(q_pc, v_mv)], the first in_range of which
    span the inl row's range. Returns a dict: g (mV/pC = uV/fC), inl_ratio and inl_pct over those
    and the indices of the points where they are (worst_ratio_at, worst_pct_at), rows: deviations
    [(q, v - gq, allowance)] of all points with g, over_ratio: the worst ratio over the points above
    the range, and clip_pc (clipping(), None if none)."""
    try:
        g, _rows, ratio, pct = datasheet_plots.inl(points[:in_range])
    except datasheet_plots.DatasheetError as error:
        raise modelfit.ModelError(str(error)) from None
    rows = [(q, v - g * q, max(0.01 * abs(g * q), 1.0)) for q, v in points]
    over = [abs(d) / a for _, d, a in rows[in_range:]]
    in_rows = range(min(in_range, len(rows)))
    return {"g": g, "inl_ratio": ratio, "inl_pct": pct, "rows": rows,
            "worst_ratio_at": max(in_rows, key=lambda k: abs(rows[k][1]) / rows[k][2]),
            "worst_pct_at": max((k for k in in_rows if rows[k][0] != 0), key=lambda k: abs(rows[k][1] / (g * rows[k][0]))),
            "over_ratio": max(over) if over else None, "clip_pc": clipping(rows)}


def clipping(rows):
    """The lowest charge from which every point falls short of gq by more than its allowance, from
    [(q, v - gq, allowance)] in rising q; None if the last point does not."""
    clip = None
    for q, deviation, allowance in reversed(rows):
        if deviation < -allowance:
            clip = q
        else:
            break
    return clip


def run_sweep(params, work=WORK):
    """Runs the four sweeps; returns (targets, bench charges, model charges, {(noise, th): (held,
    decisions, run params)}) and the run times (s)."""
    import time
    charges = sweep_charges()
    targets = sweep_targets(charges)
    windows = len(targets)
    times, values = model_runs.train_steps(model_runs.planned_pulses(targets, model_runs.model_fractions(params)))
    lines, read = model_runs.stimulus_lines(times, values)
    bench_q = model_runs.window_charges(times, read, [(o, c) for _, o, c in model_runs.model_windows(params, windows, lead=False)])
    model_q = model_runs.window_charges(times, read, [(o, c) for _, o, c in model_runs.model_windows(params, windows)])
    stimulus = model_runs.write_stimulus(Path(work) / "sweep_stimulus.txt", lines)
    runs, seconds = {}, {}
    for noisy in (False, True):
        run_params = params if noisy else {**params, "ENC": 0.0}
        for threshold in THRESHOLDS:
            name = f"sweep_{'noise' if noisy else 'quiet'}_{threshold:g}"
            start = time.monotonic()
            held, decisions = model_runs.run_file(work, run_params, stimulus, windows, name, threshold)
            seconds[(noisy, threshold)] = time.monotonic() - start
            runs[(noisy, threshold)] = (held, decisions, run_params)
    return targets, bench_q, model_q, runs, seconds


def analyse(params, bench_q, model_q, runs, pairs=POINTS_IN_RANGE + POINTS_OVER):
    """The figures and checks of the four runs: (lin {(noisy, path): linearity()}, judged
    {(noisy, th): judge()}, checks [(name, result text, ok)])."""
    lin, judged, checks = {}, {}, []
    for noisy in (False, True):
        held = runs[(noisy, THRESHOLDS[0])][0]
        for other in THRESHOLDS[1:]:
            if any(runs[(noisy, other)][0][w] != held[w] for w in held):
                raise modelfit.ModelError("the held values differ between the two thresholds' runs "
                                          "(the same stimulus and seed)")
        for path in "AB":
            lin[(noisy, path)] = linearity(path_points(held, bench_q, path, pairs), POINTS_IN_RANGE)
        for threshold in THRESHOLDS:
            held_t, decisions, run_params = runs[(noisy, threshold)]
            judged[(noisy, threshold)] = model_runs.judge(run_params, model_q, held_t, decisions, threshold)
    for path in "AB":
        ratio = lin[(False, path)]["inl_ratio"]
        checks.append((f"inl without the noise draw, path {path}", f"{ratio:.4f} of allowance (limit {INL_LIMIT})",
                       ratio <= INL_LIMIT))
    for path in "AB":
        g = lin[(False, path)]["g"]
        checks.append((f"gain without the noise draw, path {path}", f"{g:.3f} uV/fC ({GAIN_LIMITS[0]:g} to {GAIN_LIMITS[1]:g})",
                       GAIN_LIMITS[0] <= g <= GAIN_LIMITS[1]))
    worst = max(judged[(False, th)]["equation"] for th in THRESHOLDS)
    checks.append(("held values are the model's equation (without the noise draw)",
                   f"largest difference {worst * 1e6:.3g} uV (limit {EQUATION_LIMIT * 1e6:g} uV)", worst <= EQUATION_LIMIT))
    for (noisy, threshold), j in judged.items():
        label = f"{'with' if noisy else 'without'} the noise draw, th {threshold:g} V"
        checks.append((f"decisions are the comparator's on the held value, {label}",
                       f"{len(j['comparator'])} of {len(j['distance'])} differ", not j["comparator"]))
        checks.append((f"no wrong decision far from the threshold, {label}",
                       f"{len(j['far_wrong'])} wrong beyond {j['far'] * 1e3:.3f} mV", not j["far_wrong"]))
        expected = sum(j["expected"])
        if noisy:
            ok = model_runs.consistent(len(j["wrong"]), expected)
        else:
            ok = len(j["wrong"]) == round(expected)
        checks.append((f"wrong decisions as expected, {label}",
                       f"{len(j['wrong'])} wrong, {expected:.2f} expected", ok))
    return lin, judged, checks


def write_png(lin, out, footer):
    """Left: the held value less pedestal against Q (no noise draw); right: (V - gQ) over its
    allowance, the inl row's ratio, both paths with and without the noise draw."""
    plt = model_runs.pyplot()
    fig, (left, right) = plt.subplots(1, 2, figsize=(8, 5))
    colours = {"A": "C0", "B": "C1"}
    for (noisy, path), figures in sorted(lin.items()):
        rows = figures["rows"]
        qs = [q for q, _, _ in rows]
        ratios = [d / a for _, d, a in rows]
        if noisy:
            right.plot(qs, ratios, ".", color=colours[path], markersize=2.5, label=f"{path}, noise draw")
        else:
            right.plot(qs, ratios, "-", color=colours[path], linewidth=1.4, label=f"{path}, no noise")
            left.plot(qs, [(figures["g"] * q + d) * 1e-3 for q, d, _ in rows], "-", color=colours[path],
                      label=f"{path}: g = {figures['g']:.2f} uV/fC")
    for limit in (INL_LIMIT, -INL_LIMIT):
        right.axhline(limit, color="0.4", linewidth=0.8, linestyle="--")
    left.set_yscale("log")
    for ax in (left, right):
        ax.axvline(KNEE * 1e12, color="0.6", linestyle=":", linewidth=0.8)
        ax.set_xscale("log")
        ax.set_xlabel("window charge Q between the S_int edges (pC)")
        ax.legend(fontsize=6.5)
    left.set_ylabel("held value less pedestal (V)")
    left.set_title("Held value, no noise draw")
    right.set_ylabel("(V - gQ) / max(1% of gQ, 1 mV)")
    right.set_title("Deviation over its allowance (inl row, limit +-1)")
    model_runs.save_png(fig, out, footer)


def markdown(params, source, fit, lin, judged, checks, seconds, png, bench_q, model_q):
    failed = [name for name, _, ok in checks if not ok]
    verdict = ("All checks met." if not failed else
               f"**{len(failed)} of {len(checks)} checks FAILED:** " + "; ".join(failed) + ".")
    check_rows = "\n".join(f"| {name} | {result} | {model_runs.status(ok)} |" for name, result, ok in checks)
    lin_rows = []
    for (noisy, path), f in sorted(lin.items()):
        clip = "none up to 30 pC" if f["clip_pc"] is None else f"{f['clip_pc']:.3f} pC"
        top_q, top_d, _ = f["rows"][-1]
        lin_rows.append(f"| {path} | {'with' if noisy else 'without'} | {f['g']:.3f} | {params['G_' + path] * 1e-9:.3f} | "
                        f"{f['inl_ratio']:.4f} at {f['rows'][f['worst_ratio_at']][0]:.3g} pC | "
                        f"{f['inl_pct']:.4f} at {f['rows'][f['worst_pct_at']][0]:.3g} pC | {f['over_ratio']:.4f} | {clip} | "
                        f"{(f['g'] * top_q + top_d) * 1e-3:.3f} V at {top_q:.2f} pC |")
    stretch = []
    for path in "AB":
        f = lin[(False, path)]
        k = f["worst_pct_at"]
        w = 2 + modelfit.PEDESTAL[path] + 2 * k
        stretch.append(f"{path} {f['inl_pct']:.3f} % ({'above' if f['inl_pct'] > INL_STRETCH else 'within'} it), worst at "
                       f"{f['rows'][k][0]:.3g} pC (window {w}, whose model window holds "
                       f"{abs(model_q[w] / bench_q[w] - 1) * 100:.2f} % {'less' if model_q[w] < bench_q[w] else 'more'} "
                       f"charge than lies between its S_int edges)")
    dec_rows = []
    for (noisy, threshold), j in judged.items():
        near = sum(1 for d in j["distance"] if abs(d) <= j["far"])
        dec_rows.append(f"| {threshold:g} | {'with' if noisy else 'without'} | {len(j['distance'])} | {near} | "
                        f"{len(j['wrong'])} | {sum(j['expected']):.2f} | {j['far'] * 1e3:.3f} | {len(j['far_wrong'])} |")
    noisy_inl = [f"{path} {lin[(True, path)]['inl_ratio']:.3f}" for path in "AB"]
    above = [path for path in "AB" if lin[(True, path)]["inl_ratio"] > INL_LIMIT]
    run_time = sum(seconds.values())
    return model_runs.header("Linearity sweep of the real-number model", "linearity-sweep",
                             "python3 -m ilogate.model_linearity") + f"""
{verdict}

The model (model/ilogate_channel.sv, with rtl/ilogate_seq.sv) ran in Icarus on one pulse train of
{2 + 2 * (POINTS_IN_RANGE + POINTS_OVER)} windows laid out as the linearity bench lays out its own (benches/linearity.sp): windows 0 (A)
and 1 (B) empty, their held values the pedestals, then A and B in rising pairs of equal window
charge, {POINTS_IN_RANGE} a path from 0.1 to 10 pC (equal ratios) and {POINTS_OVER} more on to 30 pC. The pulses are the
benches' 5 ns / 10 ns double exponential, started 3 ns after their window's clk edge, each sized
so that its window holds the planned charge with the earlier tails; every window's charge is
computed exactly from the stimulus as Icarus reads it. It ran four times, {run_time:.1f} s in all:
without the noise draw (ENC 0) and with it (ENC {params['ENC'] * 1e15:.3f} fC rms, seed {params.get('SEED', 1)}),
each at the channel bench's two thresholds, 0.1 and 0.8 V. The parameters come from one run of
the model bench at the typical corner (`{fit}`; {source}).

## Checks

| Check | Result | Status |
|---|---|---|
{check_rows}

## Gain, INL and clipping

As the linearity bench defines them (benches/linearity.sp; the same arithmetic as
ilogate/datasheet_plots.py): Q is the pin charge between the window's S_int edges, V the held
value less the path's empty window, g the least-squares slope through the origin over the
{POINTS_IN_RANGE} windows of 0.1 to 10 pC, inl_ratio = max |V - gQ| / max(1% of gQ, 1 mV) and inl_pct =
max |V - gQ| / gQ over those windows. "Worst ratio above 10 pC" is |V - gQ| over its allowance for
the {POINTS_OVER} windows from 10 to 30 pC, on the same g. Clipping is the lowest charge from which
every window up to 30 pC falls short of gQ by more than its allowance.

| Path | Noise draw | g (uV/fC) | G fitted (uV/fC) | inl_ratio, at Q | inl_pct (%), at Q | Worst ratio above 10 pC | Clipping | Largest held value |
|---|---|---|---|---|---|---|---|---|
{chr(10).join(lin_rows)}

g differs from the fitted G by {', '.join(f"{(lin[(False, p)]['g'] / (params['G_' + p] * 1e-9) - 1) * 100:+.3f} % on {p}" for p in "AB")}: G is fitted on the
charge of the model's own window, which opens and closes {params['WIN_LEAD']:.2f} ns ahead of the S_int edges
(doc/failures.md F21), and g on the charge between those edges. The same lead sets the
noiseless INL: without the noise draw, inl_pct against the stretch row inl_stretch's {INL_STRETCH} % (printed,
as the project prints its stretch rows) is {'; '.join(stretch)}.

The model has no clipping term: its held value grows as G Q to the sweep's
end, and no transistor bench measures where the channel's held value stops following the charge
(the linearity bench stops at about 10 pC, and the channel bench does not judge the held value of
its 30 pC window). Above 10 pC the model therefore says nothing about the transistors.

With the noise draw, inl_ratio is {', '.join(noisy_inl)} against the row's 1.0{' (above it on path ' + ' and '.join(above) + ')' if above else ''}; this is
recorded, not judged: the inl row is defined on transistor runs, whose devices are silent in
transient, and the draw (sigma {model_runs.noise_sigma(params, 'A') * 1e3:.3f} mV on A) sits against a 1 mV floor over
{POINTS_IN_RANGE} windows and a pedestal taken from a single noisy window, as the bench takes it.

## Decisions

The ideal decision is G_X Q + P_X > th, with Q the charge of the model's own window: an ideal
channel with the model's gain, pedestal and window, no trip error, no residue and no noise. d is
G_X Q + P_X - th. "Near" counts windows within the far limit, |TRIP_ERR| + the largest |residue| + 6
noise sigmas (TRIP_ERR {params['TRIP_ERR'] * 1e3:.4f} mV); beyond it no decision may be wrong. "Expected" is the sum over
the windows of the probability of a wrong decision from the trip error, the residue and the noise
draw (ilogate/model_runs.py: error_probability).

| th (V) | Noise draw | Windows | Near | Wrong | Expected | Far limit (mV) | Wrong beyond it |
|---|---|---|---|---|---|---|---|
{chr(10).join(dec_rows)}

Plot: {Path(png).name} (the held value, and V - gQ over its allowance, against Q; both paths).
"""


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ilogate.model_linearity")
    parser.add_argument("params")
    parser.add_argument("markdown")
    parser.add_argument("png")
    parser.add_argument("--fit-run", help="the fit's command and date (the Makefile's stamp)")
    args = parser.parse_args(argv)
    try:
        params, source = model_runs.read_params(args.params, model_runs.NEEDED)
        fit = model_runs.fit_run(args.params, args.fit_run)
        _targets, bench_q, model_q, runs, seconds = run_sweep(params)
        lin, judged, checks = analyse(params, bench_q, model_q, runs)
        footer = (f"generated by ilogate/model_linearity.py (make linearity-sweep) from {args.params}; fit: {fit}")
        write_png(lin, args.png, footer)
    except (modelfit.ModelError, OSError, subprocess.TimeoutExpired) as error:
        print(f"model linearity sweep failed: {error}", file=sys.stderr)
        return 2
    text = markdown(params, source, fit, lin, judged, checks, seconds, args.png, bench_q, model_q)
    Path(args.markdown).write_text(text)
    print(text)
    failed = [name for name, _, ok in checks if not ok]
    if failed:
        print(f"model linearity sweep: {len(failed)} check(s) failed: {'; '.join(failed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
