"""The model bench: fits the real-number channel model from short runs and compares it with the transistors.

Run by signoff as a command bench, once a corner, from the project's root:

    python3 -m ilogate.model_bench

Each run goes through the corner's model header ($SIGNOFF_HEADER) and the cells' netlist
($SIGNOFF_NETLIST) in $SIGNOFF_DIR (ilogate.spicerun), one ngspice run at a time:

1. noise: benches/noise.sp and the window-weighted estimate (ilogate.noise), as the noise bench
   makes it: ENC, an estimate.
2. comparator: benches/comparator.sp cut to its first three cases (thresholds -0.2, 1.1 and 0 V, all
   at the lower threshold common mode tcm_lo; the deck's case lines label the third tcm_hi, since
   their label assumes all twelve cases): TRIP_ERR, the mean signed trip error, and DEC_DELAY;
   trip_err_worst_mv, the largest |error|, 99 when a trip lies beyond the search's +-7 mV (the
   comparator deck's convention).
3. residue: benches/model_residue.sp, one integrator alone: RESIDUE.
4. channel: benches/model_channel.sp, the whole channel over six windows: the pedestals (windows 0,
   1), the gains (windows 2, 3, 5 pC, over the model's own windows), the clk-to-window delays, and
   the pin currents.
Then the model (model/ilogate_channel.sv with rtl/ilogate_seq.sv, model/ilogate_channel_tb.sv) runs
in Icarus on the channel run's pin currents with the fitted parameters, and gain_err_pct is the
largest |G_model - G_transistors| / G_transistors over the pulsed windows 2 to 5 of both paths,
each gain (V_window - V_pedestal) / Q, with Q the pin charge between the window's S_int edges in
the transistor run (the gain bench's definition); windows 4 and 5 (2 pC) are not used in the fit.
The model's window lead (WIN_LEAD) is not fitted here: it is the value found at tt on the schematic
(doc/failures.md F21, the mean of its opening 0.38 ns and closing 0.14 ns).

It prints the view of every block that it simulated, read from $SIGNOFF_NETLIST, writes the fitted
parameters to $SIGNOFF_DIR/model_params.txt (NAME = VALUE, the Icarus parameters) and exits
non-zero if any simulation fails or any figure is missing or unreadable.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

from ilogate import modelfit, noise, noise_bench, spicerun

ROOT = Path(__file__).resolve().parent.parent
CELLS = ("ilogate_bias", "ilogate_preamp", "ilogate_integrator", "ilogate_mux", "ilogate_comparator",
         "ilogate_levelup", "ilogate_seq")
MODEL_SOURCES = ("model/ilogate_channel_tb.sv", "model/ilogate_channel.sv", "rtl/ilogate_seq.sv")
WIN_LEAD = 0.26e-9
COMPARATOR_CASES = 3


def comparator_deck(folder, leaf_cells):
    """benches/comparator.sp with ncase = COMPARATOR_CASES, without its includes of leaf cells
    (the netlist has them), written to the run's folder."""
    source = ROOT / "benches" / "comparator.sp"
    text = source.read_text()
    text, count = re.subn(r"(?im)^(\.param\b.*\bncase=)12\b", rf"\g<1>{COMPARATOR_CASES}", text)
    if count != 1:
        raise modelfit.ModelError("benches/comparator.sp has no '.param ... ncase=12' line to cut")
    lines = []
    for line in text.splitlines():
        match = re.match(r"(?i)^\.include\s+(\S+)", line)
        if match:
            target = (source.parent / match[1].strip("\"'")).resolve()
            if target.stem in leaf_cells:
                continue
            line = f'.include "{target}"'
        lines.append(line)
    deck = Path(folder) / "model_comparator.sp"
    deck.write_text("\n".join(lines) + "\n")
    return deck


def needed(values, names, run):
    for name in names:
        if name not in values:
            raise modelfit.ModelError(f"the {run} run printed no {name}")
    return [values[name] for name in names]


def run_model(folder, params, stimulus, windows, name="model"):
    """Compiles and runs the model's testbench in Icarus; returns its output (logs NAME_*.log)."""
    folder = Path(folder)
    binary = folder / f"{name}_tb.vvp"
    overrides = [f"-Pilogate_channel_tb.{key}={value:.12g}" if isinstance(value, float)
                 else f"-Pilogate_channel_tb.{key}={value}" for key, value in params.items()]
    compile_ = subprocess.run(["iverilog", "-g2012", "-o", str(binary), *overrides,
                               *[str(ROOT / s) for s in MODEL_SOURCES]],
                              stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, timeout=300)
    (folder / f"{name}_iverilog.log").write_text(compile_.stdout)
    if compile_.returncode != 0:
        raise modelfit.ModelError(f"iverilog failed; see {folder / (name + '_iverilog.log')}")
    done = subprocess.run(["vvp", "-n", str(binary), f"+stim={stimulus}", f"+windows={windows}"],
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, timeout=600)
    (folder / f"{name}_vvp.log").write_text(done.stdout)
    if done.returncode != 0 or "ERROR" in done.stdout:
        raise modelfit.ModelError(f"the model's run failed (exit {done.returncode}); see {folder / (name + '_vvp.log')}")
    return done.stdout


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv:
        print("usage: python3 -m ilogate.model_bench", file=sys.stderr)
        return 2
    try:
        folder, header, netlist = spicerun.environment()
        celsius = float(os.environ["SIGNOFF_TEMP"])
        avdd = float(os.environ["SIGNOFF_VDD"])
        dvdd = float(os.environ["SIGNOFF_DVDD"])
        seed = int(os.environ.get("SIGNOFF_SEED") or 1)  # empty outside mismatch runs
        corner = os.environ.get("SIGNOFF_CORNER", "?")
    except (KeyError, ValueError) as missing:
        print(f"model bench: {missing} is not set (it runs under signoff)", file=sys.stderr)
        return 2
    except spicerun.BenchError as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 2
    try:
        views = modelfit.netlist_views(Path(netlist).read_text(), CELLS)
        print("model bench at " + corner + ", views fitted: " +
              ", ".join(f"{cell} {view}" for cell, view in views.items()) + f" (read from {netlist})")

        # 1. noise estimate
        values = noise_bench.run(ROOT / "benches" / "noise.sp", folder, header, netlist)
        points = noise.read_spectrum(folder / "noise_spectrum.txt")
        enc = noise.estimate(points, 25e-9, 1e3, None, values["cf_farad"], values["gain_v_per_c"], celsius)["enc_fc"]

        # 2. comparator, three cases
        log = spicerun.run(comparator_deck(folder, CELLS), folder, header, netlist, "model_comparator")
        trip, trip_worst = modelfit.trip_error(log, COMPARATOR_CASES)
        if trip is None or trip_worst >= 0.099:
            print("comparator: a case's trip lies beyond the search's +-7 mV (trip_err_worst_mv = 99); "
                  "TRIP_ERR is the mean of the cases found" + (", none: 0" if trip is None else ""))
            trip = trip or 0.0
        (dec_delay,) = needed(spicerun.figures(log), ["dec_delay_ns"], "comparator")
        model_dec_delay = dec_delay
        if dec_delay >= 99:
            # The comparator deck's flag for a wrong or moving decision (it follows a trip beyond the
            # search's range): printed as read; the model's dec then follows the strobe by 3 ns.
            print("comparator: dec_delay_ns = 99, a wrong or moving decision (the comparator deck's "
                  "convention); the model's DEC_DELAY is set to 3 ns")
            model_dec_delay = 3.0
        elif not 0 < dec_delay < 6.25:
            raise modelfit.ModelError(f"the comparator run's dec_delay_ns = {dec_delay} is not a decision")

        # 3. residue, one integrator
        log = spicerun.run(ROOT / "benches" / "model_residue.sp", folder, header, netlist, "model_residue")
        residue = modelfit.residue_fraction(*needed(spicerun.figures(log), ["res_ped_v", "res_held_v", "res_next_v"], "residue"))

        # 4. the channel
        log = spicerun.run(ROOT / "benches" / "model_channel.sp", folder, header, netlist, "model_channel")
        figures = spicerun.figures(log)
        held = {w: v for w, v in zip(range(modelfit.WINDOWS),
                                      needed(figures, [f"held_{w}" for w in range(modelfit.WINDOWS)], "channel"))}
        times, i_p, i_n = modelfit.read_pins(folder / "model_pins.txt")
        current = modelfit.leaving(i_p, i_n)
        delays = modelfit.window_delays(figures)
        fitted = modelfit.fit(figures, times, current, delays, WIN_LEAD, residue)
        charges = {w: modelfit.window_charge(times, current, figures[f"ton_{w}"], figures[f"toff_{w}"])
                   for w in range(modelfit.WINDOWS)}

        params = {"G_A": fitted["G_A"], "G_B": fitted["G_B"], "P_A": fitted["P_A"], "P_B": fitted["P_B"],
                  "RESIDUE": residue, "TRIP_ERR": trip, "ENC": enc * 1e-15, "SEED": seed,
                  "TD_ON_A": delays["A"][0] * 1e9, "TD_OFF_A": delays["A"][1] * 1e9,
                  "TD_ON_B": delays["B"][0] * 1e9, "TD_OFF_B": delays["B"][1] * 1e9,
                  "WIN_LEAD": WIN_LEAD * 1e9, "DEC_DELAY": model_dec_delay, "AVDD": avdd, "DVDD": dvdd}
        (folder / "model_params.txt").write_text(
            f"# model parameters fitted by python3 -m ilogate.model_bench at {corner}; views: " +
            ", ".join(f"{c} {v}" for c, v in views.items()) + "\n" +
            "".join(f"{name} = {value!r}\n" for name, value in params.items()))

        # 5. the model on the same pin currents
        stimulus = folder / "model_stimulus.txt"
        stimulus.write_text("\n".join(modelfit.stimulus_lines(times, i_p, i_n)) + "\n")
        model = modelfit.read_model_output(run_model(folder, params, stimulus, modelfit.WINDOWS), modelfit.WINDOWS)
        errors = modelfit.gain_errors(held, model, charges)
        window, gain_err = modelfit.worst(errors)
        # The same without the noise draw: the model's systematic part (printed, not judged).
        quiet = modelfit.read_model_output(run_model(folder, {**params, "ENC": 0.0}, stimulus, modelfit.WINDOWS, "model_quiet"),
                                           modelfit.WINDOWS)
        _, quiet_err = modelfit.worst(modelfit.gain_errors(held, quiet, charges))
    except (spicerun.BenchError, modelfit.ModelError, noise.SpectrumError, ValueError, OSError,
            subprocess.TimeoutExpired) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        return 1

    for path in "AB":
        print(f"g_{path.lower()}_uv_fc = {params['G_' + path] * 1e-9:.6g}")
        print(f"ped_{path.lower()}_mv = {params['P_' + path] * 1e3:.6g}")
        print(f"td_on_{path.lower()}_ns = {params['TD_ON_' + path]:.4g}")
        print(f"td_off_{path.lower()}_ns = {params['TD_OFF_' + path]:.4g}")
    print(f"residue_ppm = {residue * 1e6:.4g}")
    print(f"trip_err_mv = {trip * 1e3:.4g}")
    print(f"trip_err_worst_mv = {trip_worst * 1e3:.4g}")
    print(f"dec_delay_ns = {dec_delay:.4g}")
    print(f"enc_fc = {enc:.4g}")
    print("enc_fc is an estimate (.noise weighted by the 25 ns window, plus the reset switches' kT/C); "
          "the model draws n from it with a fixed seed")
    for w, (g_t, g_m, err) in errors.items():
        print(f"window {w} ({modelfit.path_of(w)}, Q {charges[w] * 1e12:.4f} pC{', fit' if w in modelfit.FIT.values() else ', check'}): "
              f"transistors {g_t * 1e-9:.4f} uV/fC, model {g_m * 1e-9:.4f} uV/fC, {err:.3f} %")
    print(f"worst window: {window}")
    print(f"gain_err_noiseless_pct = {quiet_err:.4g}")
    print(f"gain_err_pct = {gain_err:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
