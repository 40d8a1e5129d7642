"""Records pedestal windows with the fitted real-number model (outside CI: `make record`).

    python3 -m ilogate.model_record PARAMS OUT.md OUT.png [--windows 10000] [--fit-run TEXT]

PARAMS is the model_params.txt that the model bench wrote (ilogate.model_bench, NAME = VALUE lines
and a first comment line that names its corner and views). The model (model/ilogate_channel.sv)
runs in Icarus with no input for the given number of windows (A and B in turn), and the held value
of every window at its strobe gives the mean and sigma of each path's pedestal and of A - B (each
A window with the B window after it). OUT.md says that it is generated, by what and from which
fit (--fit-run: the fit's command and date, which the Makefile's stamp holds); OUT.png is a
histogram of the three. The shared pieces are in ilogate/model_runs.py.
"""

import argparse
import sys
from pathlib import Path

from ilogate import modelfit, model_bench, model_runs

read_params = model_runs.read_params


def statistics(held, windows):
    """Mean and sigma (V) of A's, B's and A - B's held values; A is window 0, 2, ...; A - B pairs
    each A window with the B window after it."""
    a = [held[w] for w in range(0, windows, 2)]
    b = [held[w] for w in range(1, windows, 2)]
    diff = [x - y for x, y in zip(a, b)]
    result = {}
    for name, values in (("A", a), ("B", b), ("A - B", diff)):
        if len(values) < 2:
            raise modelfit.ModelError("too few windows for a sigma")
        result[name] = (*model_runs.mean_sigma(values), values)
    return result


def write_png(stats, path, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, axes = plt.subplots(1, 3, figsize=(10, 3), dpi=80)
    for ax, (name, (mean, sigma, values)) in zip(axes, stats.items()):
        ax.hist([v * 1e3 for v in values], bins=50, color="0.4")
        ax.set_title(f"{name}: {mean * 1e3:.3f} mV, sigma {sigma * 1e3:.3f} mV", fontsize=9)
        ax.set_xlabel("held value (mV)", fontsize=8)
        ax.tick_params(labelsize=7)
    fig.suptitle(title, fontsize=9)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ilogate.model_record")
    parser.add_argument("params")
    parser.add_argument("markdown")
    parser.add_argument("png")
    parser.add_argument("--windows", type=int, default=10000)
    parser.add_argument("--fit-run", help="the fit's command and date (the Makefile's stamp)")
    args = parser.parse_args(argv)
    try:
        params, source = read_params(args.params)
        fit = model_runs.fit_run(args.params, args.fit_run)
        work = Path("build/record")
        work.mkdir(parents=True, exist_ok=True)
        stim = work / "no_input.txt"
        stim.write_text("0 0 0\n")
        held = modelfit.read_model_output(model_bench.run_model(work, params, stim, args.windows, "record"),
                                          args.windows)
        stats = statistics(held, args.windows)
    except (modelfit.ModelError, OSError) as error:
        print(f"model record failed: {error}", file=sys.stderr)
        return 1
    expected = {p: params["ENC"] * params[f"G_{p}"] for p in "AB"}
    title = f"Pedestal of {args.windows} windows, real-number model fitted at tt (noise an estimate)"
    write_png(stats, args.png, title)
    rows = [f"| {name} | {mean * 1e3:.4f} | {sigma * 1e3:.4f} |" for name, (mean, sigma, _) in stats.items()]
    text = model_runs.header("Pedestal record of the real-number model", "record",
                             "python3 -m ilogate.model_record") + f"""
The model (model/ilogate_channel.sv, with rtl/ilogate_seq.sv) ran in Icarus for {args.windows} windows with
no input ({args.windows // 2} on each path, taking turns), each held value read at its strobe. Its
parameters come from one run of the model bench at the typical corner (`{fit}`; {source}):

| Parameter | Value |
|---|---|
| G_A, G_B | {params['G_A'] * 1e-9:.3f}, {params['G_B'] * 1e-9:.3f} uV/fC |
| P_A, P_B | {params['P_A'] * 1e3:.4f}, {params['P_B'] * 1e3:.4f} mV |
| ENC (an estimate from .noise, ilogate/noise.py) | {params['ENC'] * 1e15:.3f} fC rms |
| RESIDUE | {params['RESIDUE'] * 1e6:.3g} ppm of the held value |
| TRIP_ERR | {params.get('TRIP_ERR', 0.0) * 1e3:.3f} mV |
| window delays A (open, close), B (open, close); lead | {params.get('TD_ON_A', float('nan')):.3f}, {params.get('TD_OFF_A', float('nan')):.3f}; {params.get('TD_ON_B', float('nan')):.3f}, {params.get('TD_OFF_B', float('nan')):.3f}; {params.get('WIN_LEAD', float('nan')):.2f} ns |
| noise seed | {params.get('SEED', 1)} |

| Held value | Mean (mV) | Sigma (mV) |
|---|---|---|
{chr(10).join(rows)}

The spread is the model's noise term alone, drawn from the estimated ENC: sigma of each path is
ENC x G ({expected['A'] * 1e3:.3f} and {expected['B'] * 1e3:.3f} mV expected), and of A - B about
sqrt(2) times that. The means are the two pedestals of the typical corner without mismatch: the
pedestal difference from mismatch (row pedestal_mismatch, a sigma over 30 transistor samples) is not
in the model, which is fitted on the nominal circuit. ngspice's devices are silent in transient, so
no transistor run gives this spread to compare with. Histogram: {Path(args.png).name}.
"""
    Path(args.markdown).write_text(text)
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
