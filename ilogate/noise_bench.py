"""The noise bench: .noise on ilogate_core, then the window-weighted estimate (ilogate.noise).

Run by signoff as a command bench, once a corner, from the project's root:

    python3 -m ilogate.noise_bench benches/noise.sp

It runs the deck in $SIGNOFF_DIR with the corner's model header ($SIGNOFF_HEADER) and
the cells' netlist ($SIGNOFF_NETLIST) (ilogate.spicerun), and hands the input-referred spectrum that
the deck writes (noise_spectrum.txt) to the estimator with the conversion gain and C_f that the
deck prints, and each device's output noise that the deck writes (noise_contrib.raw) to the split by
contributor: the estimate's spectral part by block, by device kind, the preamplifier's by device
kind, and the npns' by mechanism. The deck's own figures (operating-point checks, the termination
check) are passed on. Any ngspice error, a missing figure, a bad spectrum or a split that does not
add up to the whole ends it with a non-zero exit.
"""

import os
import subprocess
import sys
from pathlib import Path

from ilogate import spicerun, noise

# Blocks of ilogate_core by instance path (benches/noise.sp instantiates it as xc); the input line
# is the bench's PMT cable (benches/input_network.inc); the rest (wire resistors, threshold and
# iref sources' resistors, mux, comparator, level-ups) is 'other'.
BLOCKS = [("xc.xpre.", "preamp"), ("xc.xinta.", "integrator_a"), ("xc.xintb.", "integrator_b"),
          ("xc.xbias.", "bias"), ("xline_", "input_line")]


def run(body_path, folder, header, netlist):
    """Settle and analyse the noise deck (ilogate.spicerun); its figures, checked."""
    log = spicerun.run(body_path, folder, header, netlist, "noise")
    values = spicerun.figures(log)
    for needed in ("gain_v_per_c", "cf_farad", "op_ok", "rt_ohm", "rt_noise_v"):
        if needed not in values:
            raise spicerun.BenchError(f"the noise deck printed no {needed}; see {Path(folder) / 'noise_run.log'}")
    if values["op_ok"] != 1:
        raise spicerun.BenchError("the operating point check failed: an input pair is more than 20% off its design current")
    return values


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 -m ilogate.noise_bench BODY.sp", file=sys.stderr)
        return 2
    try:
        folder, header, netlist = spicerun.environment()
        celsius = float(os.environ["SIGNOFF_TEMP"])
    except KeyError as missing:
        print(f"noise bench: {missing} is not set (it runs under signoff)", file=sys.stderr)
        return 2
    except spicerun.BenchError as error:
        print(f"noise bench: {error}", file=sys.stderr)
        return 2
    try:
        values = run(argv[0], folder, header, netlist)
        points = noise.read_spectrum(folder / "noise_spectrum.txt")
        result = noise.estimate(points, 25e-9, 1e3, None, values["cf_farad"], values["gain_v_per_c"], celsius)
        names, rows = noise.read_raw(folder / "noise_contrib.raw")
        split = noise.contributions(names, rows, BLOCKS, 25e-9, 1e3, None)
        if abs(split["spectrum_fc"] - result["enc_spectrum_fc"]) > 0.02 * result["enc_spectrum_fc"]:
            raise noise.SpectrumError(f"the devices' spectrum gives {split['spectrum_fc']:.4g} fC, "
                                      f"inoise_spectrum {result['enc_spectrum_fc']:.4g} fC")
    except (spicerun.BenchError, noise.SpectrumError, ValueError, OSError, subprocess.TimeoutExpired) as error:
        print(f"noise bench failed: {error}", file=sys.stderr)
        return 1
    ratio = values["rt_noise_v"] ** 2 / (4 * noise.BOLTZMANN * (celsius + 273.15) * values["rt_ohm"])
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    print(f"rppd_noise_ratio = {ratio:.4g}")
    print(noise.report(result, 25e-9))
    print(noise.contribution_report(split))
    return 0


if __name__ == "__main__":
    sys.exit(main())
