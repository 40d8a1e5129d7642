"""Fits the real-number channel model (model/ilogate_channel.sv) and compares it with the transistors.

The arithmetic of the model bench (ilogate.model_bench), kept apart so that it is tested without a
simulator:

- read_pins: the pin currents that benches/model_channel.sp writes (ngspice wrdata: time, i(vq_p),
  time, i(vq_n); current into the chip at each pin).
- window_charge: the charge of (i_p - i_n) leaving the chip between two times (trapezoid, with the
  current interpolated at both ends), the gain bench's definition of a window's charge.
- fit: the model's parameters from the channel run's figures and the block runs' figures.
- stimulus_lines: the same currents as the piecewise-constant steps that the Icarus testbench drives.
- read_model_output: the held values that the testbench prints.
- gain_errors: the conversion gain of the model against the transistors, window by window.
- netlist_views: which view of each block a netlist holds (extracted or schematic).
"""

import math
import re
from pathlib import Path

# benches/stimulus.inc: clk rising edges at TC0 + k * TSLOT, window w opens at TE0 + w * TWIN.
TC0 = 20e-9
TSLOT = 6.25e-9
TE0 = TC0 + 3 * TSLOT
TWIN = 4 * TSLOT
WINDOWS = 6                 # benches/model_channel.sp: windows 0 to 5, A on even, B on odd
PEDESTAL = {"A": 0, "B": 1}
FIT = {"A": 2, "B": 3}      # 5 pC windows: the gains are fitted here
CHECK = (2, 3, 4, 5)        # pulsed windows on which the gains are compared (4, 5: 2 pC, not fitted)


class ModelError(Exception):
    pass


def path_of(window):
    return "A" if window % 2 == 0 else "B"


def read_pins(path):
    """(times, i_p, i_n) from an ngspice wrdata file of i(vq_p) and i(vq_n); any fault fails."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"no pin-current file at {path}")
    times, i_p, i_n = [], [], []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split()
        try:
            values = [float(f) for f in fields]
        except ValueError:
            raise ModelError(f"{path}:{number}: not a number in {line.strip()!r}") from None
        if len(values) != 4 or not all(math.isfinite(v) for v in values):
            raise ModelError(f"{path}:{number}: expected four finite columns (time, i_p, time, i_n)")
        if values[0] != values[2]:
            raise ModelError(f"{path}:{number}: the two columns' times differ")
        if times and values[0] < times[-1]:
            raise ModelError(f"{path}:{number}: time runs backwards")
        times.append(values[0])
        i_p.append(values[1])
        i_n.append(values[3])
    if len(times) < 2:
        raise ModelError(f"{path} holds fewer than two time points")
    return times, i_p, i_n


def leaving(i_p, i_n):
    """i_p - i_n with each the current that leaves the chip, from ammeters that read it entering."""
    return [n - p for p, n in zip(i_p, i_n)]


def _interp(times, values, t):
    if t <= times[0]:
        return values[0]
    if t >= times[-1]:
        return values[-1]
    lo, hi = 0, len(times) - 1
    while hi - lo > 1:
        mid = (lo + hi) // 2
        if times[mid] <= t:
            lo = mid
        else:
            hi = mid
    span = times[hi] - times[lo]
    if span <= 0:
        return values[hi]
    return values[lo] + (values[hi] - values[lo]) * (t - times[lo]) / span


def window_charge(times, current, t_open, t_close):
    """Integral of current from t_open to t_close (trapezoid on the points, interpolated at the ends)."""
    if not t_open < t_close:
        raise ModelError(f"a window must close after it opens ({t_open} to {t_close})")
    if t_open < times[0] or t_close > times[-1]:
        raise ModelError(f"the window {t_open} to {t_close} is outside the data ({times[0]} to {times[-1]})")
    points = [(t_open, _interp(times, current, t_open))]
    points += [(t, i) for t, i in zip(times, current) if t_open < t < t_close]
    points.append((t_close, _interp(times, current, t_close)))
    return sum((t1 - t0) * (i0 + i1) / 2 for (t0, i0), (t1, i1) in zip(points, points[1:]))


def clk_edge(window, closing=False):
    """Nominal time of the clk edge that opens (or closes) a window: the testbench's edge."""
    return TE0 + (window + (1 if closing else 0)) * TWIN


def window_delays(figures):
    """Per path, the mean delay (s) from the clk edge to S_int's line at avdd/2, opening and closing."""
    delays = {}
    for path in "AB":
        on, off = [], []
        for k in range(WINDOWS):
            if path_of(k) != path:
                continue
            for name in (f"ton_{k}", f"toff_{k}", f"tclk_on_{k}", f"tclk_off_{k}"):
                if name not in figures:
                    raise ModelError(f"the channel run printed no {name}")
            # The clk pin must cross where the testbench puts its edges (50 ps into a 100 ps edge).
            for name, nominal in ((f"tclk_on_{k}", clk_edge(k)), (f"tclk_off_{k}", clk_edge(k, True))):
                if abs(figures[name] - nominal) > 0.3e-9:
                    raise ModelError(f"{name} = {figures[name]:.4g} s is not the clk edge at {nominal:.4g} s")
            on.append(figures[f"ton_{k}"] - clk_edge(k))
            off.append(figures[f"toff_{k}"] - clk_edge(k, True))
        delays[path] = (sum(on) / len(on), sum(off) / len(off))
        for value in delays[path]:
            if not 0 < value < 5e-9:
                raise ModelError(f"path {path}: a clk-to-window delay of {value:.3g} s is outside 0 to 5 ns")
    return delays


def model_window(window, delays, lead):
    """The model's window of a path, referred to the pins (s)."""
    on, off = delays[path_of(window)]
    return clk_edge(window) + on - lead, clk_edge(window, True) + off - lead


def residue_fraction(ped, held, nxt):
    """What a reset leaves, as a fraction of the held value over the pedestal."""
    if abs(held - ped) < 0.1:
        raise ModelError(f"the residue run held {held - ped:.4g} V over its pedestal, too little to fit a fraction")
    return (nxt - ped) / (held - ped)


CASE = re.compile(r"^case\s+(\d+)\s+tcm_v = (\S+) vth_v = (\S+) trip_v = (\S+) err_mv = (\S+)", re.M)


def trip_error(log, cases):
    """(mean signed trip error over the cases whose trip the search found, or None if none; worst
    |error|) in volts, from the comparator run's case lines. A case whose trip lies beyond the search's
    range reads err_mv = 99 in the deck (benches/comparator.sp), and the worst is then 0.099 V, as
    that deck reports it."""
    found = CASE.findall(log)
    if len(found) != cases:
        raise ModelError(f"the comparator run printed {len(found)} case lines, not {cases}")
    errors, worst = [], 0.0
    for case, _tcm, vth, trip, err_mv in found:
        if float(err_mv) >= 99:
            worst = 0.099
            continue
        errors.append(float(trip) - float(vth))
        worst = max(worst, abs(errors[-1]))
    return (sum(errors) / len(errors) if errors else None), worst


def fit(figures, times, current, delays, lead, residue):
    """The model's gains and pedestals (V/C, V) from the channel run.

    P_X is the held value of X's empty window; G_X = (V - P_X - RESIDUE (V_prev - P_X)) / Q over
    the model's own window of X's 5 pC window (V_prev the pedestal window before it)."""
    params = {}
    for path in "AB":
        ped = figures.get(f"held_{PEDESTAL[path]}")
        held = figures.get(f"held_{FIT[path]}")
        before = figures.get(f"held_{FIT[path] - 2}")
        if ped is None or held is None or before is None:
            raise ModelError(f"the channel run printed no held value for path {path}")
        charge = window_charge(times, current, *model_window(FIT[path], delays, lead))
        if charge < 1e-12:
            raise ModelError(f"path {path}'s fit window holds {charge:.3g} C, not a pulse")
        params[f"P_{path}"] = ped
        params[f"G_{path}"] = (held - ped - residue * (before - ped)) / charge
    return params


def stimulus_lines(times, i_p, i_n):
    """Piecewise-constant steps 't_ns i_p i_n' (current leaving at each pin): each step is the mean
    of the interval's two end points, so that the testbench integrates the trapezoid rule's charge."""
    lines = []
    for k in range(len(times) - 1):
        if times[k + 1] <= times[k]:
            continue
        lines.append(f"{times[k] * 1e9:.6f} {-(i_p[k] + i_p[k + 1]) / 2:.9e} {-(i_n[k] + i_n[k + 1]) / 2:.9e}")
    lines.append(f"{times[-1] * 1e9:.6f} 0 0")
    return lines


STROBE = re.compile(r"^strobe (\d+) window (\d+) path ([AB]) held_v (\S+) hit (\d) hit_win (\d)$", re.M)


def read_model_output(text, windows):
    """{window: held value (V)} from the testbench's strobe lines; the path must be the window's."""
    held = {}
    for _k, window, path, value, _hit, _win in STROBE.findall(text):
        window = int(window)
        if path != path_of(window):
            raise ModelError(f"the model read path {path} for window {window}")
        try:
            held[window] = float(value)
        except ValueError:
            raise ModelError(f"the model printed {value!r} for window {window}") from None
        if not math.isfinite(held[window]):
            raise ModelError(f"the model held {value} in window {window}")
    missing = [w for w in range(windows) if w not in held]
    if missing:
        raise ModelError(f"the model printed no held value for windows {missing}")
    return held


def gain_errors(transistor, model, charges, windows=CHECK):
    """{window: (gain of the transistors, gain of the model, |difference| / transistors' in %)}.

    Each gain is (V_window - V_pedestal of its path) / Q_window, with Q_window the pin charge between
    the window's S_int edges in the transistor run (the gain bench's definition), for both."""
    result = {}
    for w in windows:
        ped = PEDESTAL[path_of(w)]
        q = charges[w]
        if q <= 0:
            raise ModelError(f"window {w} holds no charge ({q:.3g} C)")
        g_t = (transistor[w] - transistor[ped]) / q
        g_m = (model[w] - model[ped]) / q
        if g_t <= 0:
            raise ModelError(f"the transistors' gain in window {w} is {g_t:.3g} V/C")
        result[w] = (g_t, g_m, abs(g_m - g_t) / g_t * 100)
    return result


def worst(errors):
    """The window with the largest error and that error (%)."""
    if not errors:
        raise ModelError("no window to compare")
    window = max(errors, key=lambda w: errors[w][2])
    return window, errors[window][2]


SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.M | re.I)


def netlist_views(text, cells):
    """{cell: 'extracted' or 'schematic'} from a netlist whose comment line before each .subckt says
    '* CELL, extracted ...' for an extracted block (signoff's $SIGNOFF_NETLIST)."""
    views = {}
    lines = text.splitlines()
    for number, line in enumerate(lines):
        match = SUBCKT.match(line)
        if not match or match[1] not in cells:
            continue
        above = " ".join(lines[max(0, number - 3):number]).lower()
        views[match[1]] = "extracted" if f"{match[1].lower()}, extracted" in above else "schematic"
    missing = [c for c in cells if c not in views]
    if missing:
        raise ModelError(f"the netlist defines no {', '.join(missing)}")
    return views
