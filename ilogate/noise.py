"""Equivalent noise charge of the gated integrator, estimated from an ngspice .noise spectrum.

ngspice has no periodic noise analysis, and its devices make no noise in a transient. The channel
integrates each 25 ns window and is reset between windows, so its noise is estimated as follows:

    ENC^2 = integral from f_low to f_high of S_i(f) * |H_T(f)|^2 df  +  ENC_kTC^2

    H_T(f)   = sin(pi f T) / (pi f)            charge of a window of length T per unit current
    S_i(f)   one-sided input-referred current noise density at the PMT source (A^2/Hz), taken
             by .noise at the integrate state's small-signal point
    ENC_kTC  = sqrt(2 k T_K / C_f) / G         the reset switches' kT/C on both feedback capacitors,
             sampled when reset opens, referred to the input by the conversion gain G (V/C)

Below f_low the window-to-window pedestal tracking is assumed to remove the noise (stated with every
result). Every figure that this module prints is an estimate and says so.

ENC by contributor: with a summary point count, .noise also keeps each device's output density
(onoise_<device>) and its parts (onoise_<device>_<part>); their squares add up to the output
spectrum. A group of devices (a block, a device kind, a noise mechanism of the npns) is referred to
the input by the same factor as the whole, |inoise / onoise|, and weighted by the same window, so
the groups' variances add up to the spectrum's (checked to 2% by contributions()).
"""

import argparse
import math
import sys
from pathlib import Path

BOLTZMANN = 1.380649e-23
ELECTRON = 1.602176634e-19
FEMTO = 1e-15


class SpectrumError(Exception):
    """A spectrum file that is missing, empty or not two columns of finite numbers."""


def read_spectrum(path):
    """[(f in Hz, input-referred density in A/sqrt(Hz))] from an ngspice wrdata file.

    wrdata writes one 'f value' pair per vector on each line; only the first two columns are read,
    and the frequencies must rise. Anything else is an error, never a skipped line.
    """
    path = Path(path)
    if not path.is_file():
        raise SpectrumError(f"no spectrum file at {path}")
    points = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            f, value = float(words[0]), float(words[1])
        except (ValueError, IndexError):
            raise SpectrumError(f"{path}:{number}: not two numbers: {line.strip()[:60]!r}") from None
        if not (math.isfinite(f) and math.isfinite(value)) or f <= 0 or value < 0:
            raise SpectrumError(f"{path}:{number}: frequency or density out of range: {line.strip()[:60]!r}")
        if points and f <= points[-1][0]:
            raise SpectrumError(f"{path}:{number}: frequencies do not rise")
        points.append((f, value))
    if len(points) < 10:
        raise SpectrumError(f"{path}: {len(points)} points, a spectrum needs at least 10")
    return points


def window_weight(f, window):
    """|H_T(f)|^2 = (sin(pi f T) / (pi f))^2, in s^2."""
    x = math.pi * f
    return (math.sin(x * window) / x) ** 2


def _bracket_average(lo, hi, window):
    """Average of the window weight over [lo, hi] (it oscillates faster than the spectrum's grid)."""
    if hi - lo < 1 / (4 * window):
        return 0.5 * (window_weight(lo, window) + window_weight(hi, window))
    steps = 16 + int(8 * (hi - lo) * window)
    total = 0.0
    for k in range(steps):
        f = lo + (k + 0.5) * (hi - lo) / steps
        total += window_weight(f, window)
    return total / steps


def integrated_charge_variance(points, window, f_low, f_high):
    """integral S_i |H_T|^2 df in C^2, from f_low to f_high, the density interpolated in log-log.

    Between two spectrum points the density is taken as a power law and the window weight as its
    average over the interval, which is exact for a white spectrum where the weight's nulls are
    closer than the grid.
    """
    if not points[0][0] <= f_low < f_high <= points[-1][0]:
        raise SpectrumError(f"the band {f_low:g} to {f_high:g} Hz is not inside the spectrum "
                            f"({points[0][0]:g} to {points[-1][0]:g} Hz)")
    total = 0.0
    for (f1, a1), (f2, a2) in zip(points, points[1:]):
        lo, hi = max(f1, f_low), min(f2, f_high)
        if hi <= lo:
            continue
        # Power law between the points, on the density squared.
        s1, s2 = a1 * a1, a2 * a2
        if s1 > 0 and s2 > 0:
            slope = math.log(s2 / s1) / math.log(f2 / f1)
            density = lambda f: s1 * (f / f1) ** slope  # noqa: E731
        else:
            density = lambda f: s1 + (s2 - s1) * (f - f1) / (f2 - f1)  # noqa: E731
        pieces = max(1, min(64, int(math.ceil(math.log(hi / lo) / math.log(1.02)))))
        edges = [lo * (hi / lo) ** (k / pieces) for k in range(pieces + 1)]
        for a, b in zip(edges, edges[1:]):
            mid = math.sqrt(a * b)
            total += density(mid) * _bracket_average(a, b, window) * (b - a)
    return total


def ktc_charge(feedback_farad, gain_v_per_c, kelvin):
    """Input-referred rms charge (C) of kT/C sampled on both feedback capacitors at reset."""
    if feedback_farad <= 0 or gain_v_per_c <= 0 or kelvin <= 0:
        raise ValueError("kT/C needs a positive capacitance, gain and temperature")
    return math.sqrt(2 * BOLTZMANN * kelvin / feedback_farad) / gain_v_per_c


def estimate(points, window=25e-9, f_low=1e3, f_high=None, feedback_farad=3e-12, gain_v_per_c=1e11, celsius=27.0):
    """{'enc_fc', 'enc_spectrum_fc', 'enc_ktc_fc', 'f_low', 'f_high'}: the estimate's parts, in fC rms."""
    f_high = f_high or points[-1][0]
    spectral = math.sqrt(integrated_charge_variance(points, window, f_low, f_high))
    ktc = ktc_charge(feedback_farad, gain_v_per_c, celsius + 273.15)
    return {"enc_fc": math.hypot(spectral, ktc) / FEMTO, "enc_spectrum_fc": spectral / FEMTO,
            "enc_ktc_fc": ktc / FEMTO, "f_low": f_low, "f_high": f_high}


def report(result, window):
    """Lines 'name = number' for signoff, each figure labelled an estimate."""
    return "\n".join([
        f"* noise estimate: window {window * 1e9:g} ns, band {result['f_low']:g} Hz to {result['f_high']:g} Hz "
        "(below the band the pedestal tracking is assumed to remove the noise), plus reset kT/C",
        f"enc_spectrum_fc = {result['enc_spectrum_fc']:.4g}",
        f"enc_ktc_fc = {result['enc_ktc_fc']:.4g}",
        f"enc_fc = {result['enc_fc']:.4g}",
        "* enc_fc is an estimate from .noise, not a periodic noise analysis",
    ])


def read_raw(path):
    """(names, rows) of an ngspice ASCII rawfile of one real plot: rows[k] holds point k's values.

    Names are read between tabs (a part's name may hold spaces: 'nr1_body thermal noise'); the
    header's counts must match the values found, and every value must be a finite number.
    """
    path = Path(path)
    if not path.is_file():
        raise SpectrumError(f"no rawfile at {path}")
    lines = path.read_text(errors="replace").splitlines()
    counts = {}
    for line in lines[:12]:
        for key in ("No. Variables", "No. Points"):
            if line.startswith(key + ":"):
                counts[key] = int(line.split(":", 1)[1])
    try:
        nvars, npoints = counts["No. Variables"], counts["No. Points"]
        first = lines.index("Variables:") + 1
        values_at = lines.index("Values:")
    except (KeyError, ValueError):
        raise SpectrumError(f"{path}: not an ASCII rawfile (no variable or point count, or no Values:)") from None
    names = []
    for line in lines[first:first + nvars]:
        fields = line.split("\t")
        if len(fields) < 4 or fields[1] != str(len(names)):
            raise SpectrumError(f"{path}: unread variable line {line[:60]!r}")
        names.append(fields[2])
    numbers = []
    for line in lines[values_at + 1:]:
        words = line.split()
        if not words:
            continue
        try:
            value = float(words[-1])
        except ValueError:
            raise SpectrumError(f"{path}: unread value line {line[:60]!r}") from None
        if not math.isfinite(value):
            raise SpectrumError(f"{path}: a value that is not a finite number: {line[:60]!r}")
        numbers.append(value)
    if len(names) != nvars or len(numbers) != nvars * npoints:
        raise SpectrumError(f"{path}: {len(names)} names and {len(numbers)} values for {nvars} variables "
                            f"at {npoints} points")
    return names, [numbers[k * nvars:(k + 1) * nvars] for k in range(npoints)]


# Parts of an npn's noise (VBIC, the kit's npn13G2), by the suffix that ngspice gives each part.
NPN_MECHANISMS = {"ib": "base_shot", "ibep": "base_shot", "ic": "collector_shot", "iccp": "collector_shot",
                  "rb": "base_resistance", "rbi": "base_resistance", "rbp": "base_resistance",
                  "rc": "series_resistance", "rci": "series_resistance", "re": "series_resistance",
                  "rs": "series_resistance", "1overf": "flicker", "1overfbe": "flicker", "1overfbep": "flicker"}


def device_kind(device):
    """'npn', 'mos', 'resistor' or 'diode' of a device output vector (onoise_q.xc.xpre.x1.qnpn13g2)."""
    body = device[len("onoise_"):]
    letter, model = body[0], body.rsplit(".", 1)[-1]
    if letter == "q":
        return "npn"
    if letter == "d":
        return "diode"
    if letter == "r":
        return "resistor"
    if letter == "n" and model.startswith("nsg13_"):
        return "mos"
    if letter == "n" and model == "nr1":
        return "resistor"
    raise SpectrumError(f"device {device!r}: no known kind")


def device_path(device):
    """The device's instance path: 'xc.xpre.x1.qnpn13g2' of onoise_q.xc.xpre.x1.qnpn13g2, 'riref' of onoise_riref."""
    body = device[len("onoise_"):]
    return body.split(".", 1)[1] if "." in body else body


def split_devices(names):
    """({device: index}, {device: [(part, index)]}): the device totals and each one's parts.

    A vector onoise_X is a part of onoise_Y when X is Y followed by '_' or ' ' and more. A device
    total must occur once; the spectra (inoise_spectrum, onoise_spectrum) are neither.
    """
    present = set(names)
    devices, parts = {}, {}
    for index, name in enumerate(names):
        if not name.startswith("onoise_") or name == "onoise_spectrum":
            continue
        owner = next((name[:k] for k in range(len(name) - 1, len("onoise_"), -1)
                      if name[k] in "_ " and name[:k] in present and name[:k] != "onoise_spectrum"), None)
        if owner is None:
            if name in devices:
                raise SpectrumError(f"device vector {name!r} occurs twice")
            devices[name] = index
        else:
            parts.setdefault(owner, []).append((name[len(owner) + 1:], index))
    if not devices:
        raise SpectrumError("no device vectors (was .noise run with a summary point count?)")
    return devices, parts


def contributions(names, rows, groups, window=25e-9, f_low=1e3, f_high=None):
    """{'block': {...}, 'kind': {...}, 'npn': {...}, 'preamp_kind': ..., 'sum_fc', 'spectrum_fc'} in fC rms.

    groups: [(instance path prefix, block name)], the first match wins, 'other' for the rest. Each
    group's output power is the sum of its devices' squares, referred to the input by |inoise /
    onoise| at each frequency, and weighted by the window like the whole spectrum. The device squares
    must add up to onoise_spectrum (1e-6) and the groups' charge variances to the spectrum's (2%).
    """
    where = {name: k for k, name in enumerate(names)}
    for needed in ("frequency", "inoise_spectrum", "onoise_spectrum"):
        if needed not in where:
            raise SpectrumError(f"the rawfile holds no {needed}")
    devices, parts = split_devices(names)
    freq = [row[where["frequency"]] for row in rows]
    ratio2 = [(row[where["inoise_spectrum"]] / row[where["onoise_spectrum"]]) ** 2 for row in rows]
    f_high = f_high or freq[-1]

    def charge(powers):
        points = [(f, math.sqrt(p * r)) for f, p, r in zip(freq, powers, ratio2)]
        return math.sqrt(integrated_charge_variance(points, window, f_low, f_high)) / FEMTO

    tables = {"block": {}, "kind": {}, "npn": {}, "preamp_kind": {}}
    total = [0.0] * len(rows)
    for device, index in devices.items():
        path, kind = device_path(device), device_kind(device)
        block = next((name for prefix, name in groups if path.startswith(prefix)), "other")
        power = [row[index] ** 2 for row in rows]
        total = [a + b for a, b in zip(total, power)]
        keys = [("block", block), ("kind", kind)] + ([("preamp_kind", kind)] if block == "preamp" else [])
        for table, key in keys:
            acc = tables[table].setdefault(key, [0.0] * len(rows))
            tables[table][key] = [a + b for a, b in zip(acc, power)]
        if kind == "npn":
            for part, pindex in parts.get(device, []):
                if part not in NPN_MECHANISMS:
                    raise SpectrumError(f"npn noise part {part!r} of {device} has no known mechanism")
                acc = tables["npn"].setdefault(NPN_MECHANISMS[part], [0.0] * len(rows))
                tables["npn"][NPN_MECHANISMS[part]] = [a + row[pindex] ** 2 for a, row in zip(acc, rows)]
    for f, row, power in zip(freq, rows, total):
        spectrum = row[where["onoise_spectrum"]] ** 2
        if abs(power - spectrum) > 1e-6 * spectrum:
            raise SpectrumError(f"at {f:g} Hz the devices' output noise ({power:.4g} V^2/Hz) is not the "
                                f"spectrum's ({spectrum:.4g} V^2/Hz): a device vector was not read")
    result = {table: {key: charge(powers) for key, powers in sorted(entries.items())}
              for table, entries in tables.items()}
    result["sum_fc"] = math.sqrt(sum(v * v for v in result["block"].values()))
    result["spectrum_fc"] = charge(total)
    if abs(result["sum_fc"] - result["spectrum_fc"]) > 0.02 * result["spectrum_fc"]:
        raise SpectrumError(f"the blocks' charges add up to {result['sum_fc']:.4g} fC in quadrature, "
                            f"the spectrum gives {result['spectrum_fc']:.4g} fC")
    return result


def contribution_report(result):
    """Lines 'name = number' for signoff: the spectrum's ENC by block, device kind and npn mechanism."""
    lines = ["* noise estimate by contributor (window-weighted like enc_spectrum_fc; the groups add in "
             "quadrature; reset kT/C is enc_ktc_fc)"]
    for table, prefix in (("block", "enc_block"), ("kind", "enc_kind"), ("preamp_kind", "enc_preamp"),
                          ("npn", "enc_npn")):
        for key, value in result[table].items():
            lines.append(f"{prefix}_{key}_fc = {value:.4g}")
    lines.append(f"enc_blocks_rss_fc = {result['sum_fc']:.4g}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="ENC estimate of the gated integrator from a .noise spectrum")
    parser.add_argument("spectrum", help="ngspice wrdata file: frequency, input-referred density in A/sqrt(Hz)")
    parser.add_argument("--window", type=float, default=25e-9, help="integration window, s")
    parser.add_argument("--f-low", type=float, default=1e3, help="lowest frequency counted, Hz")
    parser.add_argument("--f-high", type=float, default=None, help="highest frequency counted, Hz (default: the spectrum's last)")
    parser.add_argument("--cf", type=float, default=3e-12, help="feedback capacitance, F")
    parser.add_argument("--gain", type=float, required=True, help="conversion gain, V/C")
    parser.add_argument("--celsius", type=float, default=27.0)
    args = parser.parse_args(argv)
    try:
        points = read_spectrum(args.spectrum)
        result = estimate(points, args.window, args.f_low, args.f_high, args.cf, args.gain, args.celsius)
    except (SpectrumError, ValueError) as error:
        print(f"noise estimate failed: {error}", file=sys.stderr)
        return 1
    print(report(result, args.window))
    return 0


if __name__ == "__main__":
    sys.exit(main())
