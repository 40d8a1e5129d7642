"""The shared pieces of the model's records (ilogate.model_runs): parameters, windows, pulses and
their charges, the testbench's decisions and the judging of decisions; no simulator needed."""

import math
import re
from pathlib import Path

import pytest

from ilogate import modelfit, model_runs

CASES = Path(__file__).parent / "cases"


def full_params():
    return model_runs.read_params(CASES / "model_params_full.txt", model_runs.NEEDED)[0]


def test_all_parameters_of_the_records_are_read():
    params, source = model_runs.read_params(CASES / "model_params_full.txt", model_runs.NEEDED)
    assert params["WIN_LEAD"] == 0.26 and params["SEED"] == 1 and "at tt" in source


def test_a_parameter_that_a_sweep_needs_fails_when_missing():
    with pytest.raises(modelfit.ModelError, match="no WIN_LEAD"):
        model_runs.read_params(CASES / "model_params_no_lead.txt", model_runs.NEEDED)
    # The pedestal record needs fewer and reads the same file.
    assert model_runs.read_params(CASES / "model_params_no_lead.txt")[0]["G_A"] == 9.6794e10


def test_fit_run_names_the_stamp_or_else_the_file():
    assert model_runs.fit_run(CASES / "model_params_full.txt", " signoff sim x, 2026-12-24\n") == "signoff sim x, 2026-12-24"
    named = model_runs.fit_run(CASES / "model_params_full.txt")
    assert "model_params_full.txt" in named and re.search(r", \d{4}-\d\d-\d\d$", named)


def test_mean_sigma_and_the_normal_tail():
    assert model_runs.mean_sigma([1.0, 3.0]) == (pytest.approx(2.0), pytest.approx(math.sqrt(2)))
    with pytest.raises(modelfit.ModelError):
        model_runs.mean_sigma([1.0])
    assert model_runs.normal_tail(0) == pytest.approx(0.5)
    assert model_runs.normal_tail(1) == pytest.approx(0.158655, rel=1e-5)
    assert model_runs.normal_tail(-1) == pytest.approx(1 - 0.158655, rel=1e-5)


def test_model_windows_lead_the_switch_edges_by_win_lead():
    params = full_params()
    lead = model_runs.model_windows(params, 3)
    edges = model_runs.model_windows(params, 3, lead=False)
    assert [p for p, _, _ in lead] == ["A", "B", "A"]
    # Window 1 (B): clk edge TE0 + 25 ns plus TD_ON_B, closing at TE0 + 50 ns plus TD_OFF_B.
    assert edges[1][1] == pytest.approx(modelfit.TE0 + 25e-9 + 1.191e-9)
    assert edges[1][2] == pytest.approx(modelfit.TE0 + 50e-9 + 1.098e-9)
    for (_, o1, c1), (_, o2, c2) in zip(lead, edges):
        assert o2 - o1 == pytest.approx(0.26e-9) and c2 - c1 == pytest.approx(0.26e-9)
    # Icarus rounds the delays to 1 ps: TD_OFF_A - WIN_LEAD = 0.8288 ns is 0.829 ns.
    assert lead[0][2] - modelfit.clk_edge(0, True) == pytest.approx(0.829e-9, abs=1e-18)


def test_a_unit_pulse_holds_its_charge():
    # Kept for 100 ns: 2 e^-10 - e^-20 of the charge is left out (both taus after 100 ns).
    kept = 1 - 2 * math.exp(-10) + math.exp(-20)
    shape = model_runs.pulse_shape()
    assert sum(shape) * model_runs.STEP == pytest.approx(kept, abs=1e-9)
    # The fractions run to the fourth window's closing clk edge, 97 ns after the pulse's start.
    fractions = model_runs.pulse_fractions()
    assert sum(fractions) == pytest.approx(1 - 2 * math.exp(-9.7) + math.exp(-19.4), abs=1e-12)
    # Its own window between clk edges holds the first 22 ns: (10 (1 - e^-2.2) - 5 (1 - e^-4.4)) / 5.
    assert fractions[0] == pytest.approx((10 * (1 - math.exp(-2.2)) - 5 * (1 - math.exp(-4.4))) / 5, abs=1e-12)
    # The model's window closes 0.83 ns later: about 81 % (benches/channel.sp), the rest in the next ones.
    model = model_runs.model_fractions(full_params())
    assert set(model) == {"A", "B"} and len(model["A"]) == model_runs.TAIL_WINDOWS
    assert model["A"][0] == pytest.approx(0.81, abs=0.01) and sum(model["B"]) < 1.0


def test_window_charges_of_hand_made_steps():
    # 1 A from 0 to 2 s, 3 A from 2 to 3 s, then 0: windows cut the steps anywhere.
    times, values = [0.0, 2.0, 3.0], [1.0, 3.0, 0.0]
    charges = model_runs.window_charges(times, values, [(0.5, 1.0), (1.5, 2.5), (-1.0, 10.0), (3.0, 4.0)])
    assert charges == pytest.approx([0.5, 0.5 + 1.5, 5.0, 0.0])
    with pytest.raises(modelfit.ModelError):
        model_runs.window_charges(times, values, [(1.0, 1.0)])


def test_planned_pulses_put_their_charges_into_the_models_windows():
    params = full_params()
    targets = [None, None, 1e-12, 1e-12, None, 5e-12, 30e-12, 0.2e-12, None, None]
    pulses = model_runs.planned_pulses(targets, model_runs.model_fractions(params))
    assert pulses[0] == pulses[1] == pulses[4] == 0.0
    times, values = model_runs.train_steps(pulses)
    lines, read = model_runs.stimulus_lines(times, values)
    assert len(lines) == len(times) and lines[-1].endswith(" 0.000000000e+00 0")
    charges = model_runs.window_charges(times, read, [(o, c) for _, o, c in model_runs.model_windows(params, len(targets))])
    for w in (2, 3, 5, 6):
        assert charges[w] == pytest.approx(targets[w], rel=2e-3), w
    # A window after a pulse holds its tail; one after 30 pC gets no pulse, its tail being more
    # than its 0.2 pC target.
    assert charges[4] > 0.1e-12
    assert pulses[7] == 0.0 and charges[7] > 1e-12
    # A negative pulse is refused.
    with pytest.raises(modelfit.ModelError):
        model_runs.train_steps([0.0, -1e-12])


def test_decisions_are_read_one_strobe_late_with_their_path():
    text = (CASES / "model_strobes.log").read_text()
    assert model_runs.read_decisions(text, 4) == {0: 0, 1: 1, 2: 0, 3: 1}
    with pytest.raises(modelfit.ModelError, match="not the path"):
        model_runs.read_decisions((CASES / "model_strobes_wrong_path.log").read_text(), 2)
    with pytest.raises(modelfit.ModelError, match="no decision"):
        model_runs.read_decisions((CASES / "model_strobes_short.log").read_text(), 4)


def test_error_probability_of_a_window():
    # Without noise: wrong exactly where the comparator's margin and d disagree in sign.
    assert model_runs.error_probability(0.5e-3, 1.3e-3, 0.0) == 0.0
    assert model_runs.error_probability(-0.5e-3, 0.3e-3, 0.0) == 1.0
    # With noise: one sigma of margin on either side is a one-sided tail of 15.9 %.
    assert model_runs.error_probability(1e-3, 1e-3, 1e-3) == pytest.approx(0.158655, rel=1e-5)
    assert model_runs.error_probability(-1e-3, -1e-3, 1e-3) == pytest.approx(0.158655, rel=1e-5)
    # d > 0 but the margin below zero: wrong more often than not.
    assert model_runs.error_probability(0.2e-3, -1e-3, 1e-3) == pytest.approx(1 - 0.158655, rel=1e-5)


def quiet(params):
    return {**params, "ENC": 0.0, "RESIDUE": 0.0, "TRIP_ERR": -1e-3, "G_A": 1e11, "G_B": 1e11, "P_A": 0.0, "P_B": 0.0}


def test_judge_counts_wrong_decisions_near_and_far():
    # 100 uV/fC, no pedestal, trip 1 mV below th = 0.1 V: 0.9995 pC (d = -0.05 mV) decides 1, wrongly.
    params = quiet(full_params())
    charges = [0.5e-12, 0.9995e-12, 1.2e-12, 0.2e-12]
    held = {w: 1e11 * q for w, q in enumerate(charges)}
    decisions = {0: 0, 1: 1, 2: 1, 3: 1}          # window 3 is wrong 80 mV from the threshold
    j = model_runs.judge(params, charges, held, decisions, 0.1)
    assert j["distance"] == pytest.approx([-0.05, -0.05e-3, 0.02, -0.08])
    assert j["wrong"] == [1, 3] and j["far_wrong"] == [3]
    assert j["far"] == pytest.approx(1e-3)
    assert j["comparator"] == [3] and j["equation"] == pytest.approx(0, abs=1e-15)
    assert j["expected"] == [0.0, 1.0, 0.0, 0.0]


def test_residue_terms_follow_each_path():
    params = {**full_params(), "RESIDUE": 0.01, "P_A": 0.0, "P_B": 1.0}
    held = {0: 2.0, 1: 3.0, 2: 5.0, 3: 7.0}
    # A: 0 before its first window, then 0.01 * 2; B: 0.01 * (0 - 1), then 0.01 * (3 - 1).
    assert model_runs.residue_terms(params, held, 4) == pytest.approx([0.0, -0.01, 0.02, 0.02])


def test_by_distance_bins_and_consistency():
    distance = [0.1e-3, -0.3e-3, 2.5e-3, -200e-3, 0.0]
    rows = model_runs.by_distance(distance, wrong=[1, 4], expected=[0.2, 0.6, 0.0, 0.0, 0.5])
    first = rows[0]
    assert first[:4] == (0.0, 0.25, 2, 1) and first[4] == pytest.approx(0.7)
    assert rows[1][:4] == (0.25, 0.5, 1, 1)
    assert rows[-1][1] == math.inf and rows[-1][2] == 1
    assert sum(row[2] for row in rows) == len(distance)
    assert model_runs.consistent(0, 1.0) and model_runs.consistent(130, 134.2)
    assert not model_runs.consistent(10, 50.0) and not model_runs.consistent(3, 0.0)
