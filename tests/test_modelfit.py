"""The model bench's arithmetic (ilogate.modelfit) and the real-number model in Icarus, on inputs with
known answers and on inputs that must fail."""

import shutil
import subprocess
from pathlib import Path

import pytest

from ilogate import modelfit, model_bench

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent


# --- pin currents and window charge ---------------------------------------------------------

def test_ramp_file_gives_its_charge_and_sign():
    # Leaving in_p: 0 to 2 mA over 10 ns, then 2 mA to 20 ns: 10 pC + 20 pC.
    times, i_p, i_n = modelfit.read_pins(CASES / "model_pins_ramp.txt")
    current = modelfit.leaving(i_p, i_n)
    assert current[-1] == pytest.approx(2e-3)           # leaving the chip counts positive
    assert modelfit.window_charge(times, current, 0, 20e-9) == pytest.approx(30e-12, rel=1e-9)
    assert modelfit.window_charge(times, current, 0, 10e-9) == pytest.approx(10e-12, rel=1e-9)


def test_window_ends_between_points_are_interpolated():
    # From 4.25 ns to 12.75 ns of the ramp: 1/2 * 2e5 A/s * (10n^2 - 4.25n^2) + 2 mA * 2.75 ns.
    times, i_p, i_n = modelfit.read_pins(CASES / "model_pins_ramp.txt")
    current = modelfit.leaving(i_p, i_n)
    slope = 2e-3 / 10e-9
    expected = 0.5 * slope * (10e-9 ** 2 - 4.25e-9 ** 2) + 2e-3 * 2.75e-9
    assert modelfit.window_charge(times, current, 4.25e-9, 12.75e-9) == pytest.approx(expected, rel=1e-9)


def test_a_window_that_closes_before_it_opens_or_leaves_the_data_fails():
    times, i_p, i_n = modelfit.read_pins(CASES / "model_pins_ramp.txt")
    current = modelfit.leaving(i_p, i_n)
    with pytest.raises(modelfit.ModelError, match="close after"):
        modelfit.window_charge(times, current, 10e-9, 5e-9)
    with pytest.raises(modelfit.ModelError, match="outside the data"):
        modelfit.window_charge(times, current, 5e-9, 30e-9)


def test_garbled_and_missing_pin_files_fail(tmp_path):
    with pytest.raises(modelfit.ModelError, match="not a number"):
        modelfit.read_pins(CASES / "model_pins_garbled.txt")
    with pytest.raises(modelfit.ModelError, match="no pin-current file"):
        modelfit.read_pins(CASES / "no_such_pins.txt")
    skewed = tmp_path / "skewed.txt"
    skewed.write_text("0 0 0 0\n1e-9 0 2e-9 0\n")
    with pytest.raises(modelfit.ModelError, match="times differ"):
        modelfit.read_pins(skewed)
    backwards = tmp_path / "backwards.txt"
    backwards.write_text("1e-9 0 1e-9 0\n0 0 0 0\n")
    with pytest.raises(modelfit.ModelError, match="backwards"):
        modelfit.read_pins(backwards)


def test_stimulus_steps_carry_the_trapezoid_charge():
    times, i_p, i_n = modelfit.read_pins(CASES / "model_pins_ramp.txt")
    steps = [tuple(float(x) for x in line.split()) for line in modelfit.stimulus_lines(times, i_p, i_n)]
    charge = sum((t1 - t0) * 1e-9 * (p - n) for (t0, p, n), (t1, _, _) in zip(steps, steps[1:]))
    assert charge == pytest.approx(30e-12, rel=1e-9)
    assert steps[-1][1:] == (0.0, 0.0)


# --- fitted parameters -------------------------------------------------------------------------

def channel_figures(delay_on=1.2e-9, delay_off=1.1e-9):
    figures = {}
    for k in range(modelfit.WINDOWS):
        figures[f"tclk_on_{k}"] = modelfit.clk_edge(k) + 50e-12
        figures[f"tclk_off_{k}"] = modelfit.clk_edge(k, True) + 50e-12
        figures[f"ton_{k}"] = modelfit.clk_edge(k) + delay_on
        figures[f"toff_{k}"] = modelfit.clk_edge(k, True) + delay_off
    return figures


def test_window_delays_are_read_per_path_and_edge():
    delays = modelfit.window_delays(channel_figures(1.2e-9, 1.1e-9))
    assert delays["A"] == pytest.approx((1.2e-9, 1.1e-9))
    assert delays["B"] == pytest.approx((1.2e-9, 1.1e-9))


def test_a_clk_edge_away_from_the_testbench_edge_fails():
    figures = channel_figures()
    figures["tclk_on_2"] += 1e-9
    with pytest.raises(modelfit.ModelError, match="not the clk edge"):
        modelfit.window_delays(figures)
    figures = channel_figures()
    del figures["ton_3"]
    with pytest.raises(modelfit.ModelError, match="printed no"):
        modelfit.window_delays(figures)


def test_fit_recovers_gain_and_pedestal_of_a_constant_current():
    # 0.1 mA leaving in_p throughout: each model window (25 ns long) holds 2.5 pC; A at 1e11 V/C
    # over -1 mV, B at 0.9e11 over +2 mV; the residue term vanishes (window 0 sits at the pedestal).
    times = [k * 1e-9 for k in range(0, 400)]
    current = [1e-4] * len(times)
    figures = channel_figures(1.1e-9, 1.1e-9)
    q = 2.5e-12
    figures.update({"held_0": -1e-3, "held_1": 2e-3, "held_2": 1e11 * q - 1e-3, "held_3": 0.9e11 * q + 2e-3})
    delays = modelfit.window_delays(figures)
    fitted = modelfit.fit(figures, times, current, delays, 0.26e-9, residue=1e-3)
    assert fitted["G_A"] == pytest.approx(1e11, rel=1e-6)
    assert fitted["G_B"] == pytest.approx(0.9e11, rel=1e-6)
    assert fitted["P_A"] == -1e-3 and fitted["P_B"] == 2e-3


def test_residue_fraction_and_a_run_that_held_too_little():
    assert modelfit.residue_fraction(-1e-3, 0.699, -0.993e-3) == pytest.approx(1e-5, rel=1e-6)
    with pytest.raises(modelfit.ModelError, match="too little"):
        modelfit.residue_fraction(0.0, 0.05, 0.0)


def test_trip_error_is_the_mean_signed_error_and_its_worst():
    mean, worst = modelfit.trip_error((CASES / "model_comparator.log").read_text(), 3)
    assert mean == pytest.approx((-0.5e-3 - 1.5e-3 + 3e-3) / 3, abs=1e-9)
    assert worst == pytest.approx(3e-3, abs=1e-9)


def test_trip_error_fails_on_a_wrong_count():
    text = (CASES / "model_comparator.log").read_text()
    with pytest.raises(modelfit.ModelError, match="case lines"):
        modelfit.trip_error(text, 4)


def test_a_trip_beyond_the_search_reads_99_mv():
    text = (CASES / "model_comparator.log").read_text()
    mean, worst = modelfit.trip_error(text.replace("err_mv = 3 ", "err_mv = 99 "), 3)
    assert mean == pytest.approx((-0.5e-3 - 1.5e-3) / 2, abs=1e-9) and worst == pytest.approx(0.099)
    none = text.replace("err_mv = 0.5 ", "err_mv = 99 ").replace("err_mv = 1.5 ", "err_mv = 99 ").replace("err_mv = 3 ", "err_mv = 99 ")
    assert modelfit.trip_error(none, 3) == (None, pytest.approx(0.099))


# --- the comparison --------------------------------------------------------------------------

def held(values):
    return dict(enumerate(values))


def test_gain_error_of_a_known_pair():
    # 4 pC in window 2: transistors 0.4 V over 0, the model 0.404 V over 0: 1%.
    charges = {2: 4e-12}
    errors = modelfit.gain_errors(held([0, 0, 0.4]), held([0, 0, 0.404]), charges, windows=(2,))
    g_t, g_m, err = errors[2]
    assert g_t == pytest.approx(1e11) and g_m == pytest.approx(1.01e11)
    assert err == pytest.approx(1.0)


def test_the_worst_window_is_picked_in_either_order():
    charges = {2: 1e-12, 3: 1e-12}
    trans = held([0, 0, 0.1, 0.1])
    first = modelfit.gain_errors(trans, held([0, 0, 0.102, 0.101]), charges, windows=(2, 3))
    second = modelfit.gain_errors(trans, held([0, 0, 0.101, 0.102]), charges, windows=(2, 3))
    assert modelfit.worst(first) == (2, pytest.approx(2.0))
    assert modelfit.worst(second) == (3, pytest.approx(2.0))


def test_each_path_uses_its_own_pedestal():
    # B's pedestal is 10 mV: the model that reads 0.11 V in window 3 matches 0.1 V over it exactly.
    charges = {3: 1e-12}
    errors = modelfit.gain_errors(held([0, 0.01, 0, 0.11]), held([0, 0.01, 0, 0.11]), charges, windows=(3,))
    assert errors[3][1] == pytest.approx(1e11) and errors[3][2] == pytest.approx(0.0)


def test_model_output_is_read_and_checked():
    text = "\n".join(f"strobe {w + 1} window {w} path {'AB'[w % 2]} held_v {w * 0.1:.9e} hit 0 hit_win 0"
                     for w in range(6))
    assert modelfit.read_model_output(text, 6)[5] == pytest.approx(0.5)
    with pytest.raises(modelfit.ModelError, match="no held value"):
        modelfit.read_model_output(text.rsplit("\n", 1)[0], 6)
    with pytest.raises(modelfit.ModelError, match="read path"):
        modelfit.read_model_output(text.replace("window 2 path A", "window 2 path B"), 6)
    with pytest.raises(modelfit.ModelError):
        modelfit.read_model_output(text.replace("held_v 1.000000000e-01", "held_v nan"), 6)


def test_netlist_views_and_a_missing_cell():
    text = (CASES / "model_netlist.spice").read_text()
    assert modelfit.netlist_views(text, ["ilogate_preamp", "ilogate_integrator"]) == {
        "ilogate_preamp": "extracted", "ilogate_integrator": "schematic"}
    with pytest.raises(modelfit.ModelError, match="defines no ilogate_mux"):
        modelfit.netlist_views(text, ["ilogate_preamp", "ilogate_mux"])


def test_the_comparator_deck_is_cut_and_loses_its_leaf_includes(tmp_path):
    deck = model_bench.comparator_deck(tmp_path, model_bench.CELLS).read_text()
    params = [line for line in deck.splitlines() if line.startswith(".param") and "ncase=" in line]
    assert len(params) == 1 and f"ncase={model_bench.COMPARATOR_CASES} " in params[0] + " "
    includes = [line for line in deck.splitlines() if line.lower().startswith(".include")]
    assert not any("cells/ilogate_" in line for line in includes)
    assert "ncase=12" not in "\n".join(params)


# --- the model itself in Icarus ----------------------------------------------------------------

def run_model(tmp_path, stimulus_lines, windows, **params):
    assert shutil.which("iverilog") and shutil.which("vvp"), "Icarus Verilog is needed"
    stim = tmp_path / "stim.txt"
    stim.write_text("\n".join(stimulus_lines) + "\n")
    base = {"ENC": 0.0, "RESIDUE": 0.0, "P_A": 0.0, "P_B": 0.0, "G_A": 1e11, "G_B": 1e11,
            "TD_ON_A": 1.1, "TD_OFF_A": 1.1, "TD_ON_B": 1.1, "TD_OFF_B": 1.1, "WIN_LEAD": 0.26}
    base.update(params)
    return modelfit.read_model_output(model_bench.run_model(tmp_path, base, stim, windows), windows)


def test_model_holds_gain_times_window_charge_plus_pedestal(tmp_path):
    # 1 uA leaving in_p from 0 on: 25 fC a window; A at 1e11 V/C over -1 mV, B at 0.8e11 over 3 mV.
    held_values = run_model(tmp_path, ["0 1e-6 0"], 6, G_A=1e11, G_B=0.8e11, P_A=-1e-3, P_B=3e-3)
    for w in range(6):
        expected = 1e11 * 25e-15 - 1e-3 if w % 2 == 0 else 0.8e11 * 25e-15 + 3e-3
        assert held_values[w] == pytest.approx(expected, rel=1e-6)


def test_model_window_follows_the_clk_edge_delay_and_lead(tmp_path):
    # 1 mA leaving in_n (negative signal) only from 70 ns to 80 ns: window 1 (B) opens at
    # clk edge 63.75 ns + 1.0 ns - 0.25 ns = 64.5 ns and closes at 89.5 ns: it takes all 10 pC.
    # With TD_ON_B = 7 ns it opens at 70.5 ns and takes 9.5 pC.
    lines = ["0 0 0", "70 0 1e-3", "80 0 0"]
    common = dict(TD_ON_A=1.0, TD_OFF_A=1.0, TD_OFF_B=1.0, WIN_LEAD=0.25)
    full = run_model(tmp_path, lines, 2, TD_ON_B=1.0, **common)
    late = run_model(tmp_path, lines, 2, TD_ON_B=7.0, **common)
    assert full[1] == pytest.approx(-1e11 * 10e-12, rel=1e-6)
    assert late[1] == pytest.approx(-1e11 * 9.5e-12, rel=1e-6)
    assert full[0] == pytest.approx(0.0, abs=1e-12)


def test_model_residue_and_noise(tmp_path):
    # 10 pC in A's first window only (1 mA from 40 to 50 ns): A holds 1 V, then 1 V * RESIDUE.
    lines = ["0 0 0", "40 1e-3 0", "50 0 0"]
    held_values = run_model(tmp_path, lines, 4, RESIDUE=1e-3)
    assert held_values[0] == pytest.approx(1.0, rel=1e-6)
    assert held_values[2] == pytest.approx(1e-3, rel=1e-6)
    noisy = run_model(tmp_path, ["0 0 0"], 4, ENC=5e-15, SEED=3)
    again = run_model(tmp_path, ["0 0 0"], 4, ENC=5e-15, SEED=3)
    assert noisy == again                                   # seeded
    assert 0 < max(abs(v) for v in noisy.values()) < 5 * 5e-15 * 1e11


def test_a_garbled_stimulus_fails(tmp_path):
    with pytest.raises(modelfit.ModelError, match="model's run failed"):
        run_model(tmp_path, ["0 1e-6 0", "10 one 0"], 2)
