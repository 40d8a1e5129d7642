"""The datasheet plots' readers and INL arithmetic (ilogate.datasheet_plots); no plotting library needed."""

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from ilogate import datasheet_plots as ds

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parents[1]


def test_values_are_read_in_order_with_both_paths():
    rows = ds.read_values(CASES / "values_two_corners.csv")
    table = ds.values_by_row(rows)
    assert table["conversion_gain"]["tt"] == [96.2, 96.8]
    assert table["conversion_gain"]["ss_hot"] == [83.1, 83.7]
    assert table["supply_current"]["tt"] == [10.57]
    assert rows[0]["unit"] == "uV/fC" and rows[0]["netlist"] == "extracted"


@pytest.mark.parametrize("name, message", [
    ("values_garbled.csv", "not a number"),
    ("values_short_line.csv", "not 5 fields"),
    ("values_wrong_header.csv", "header"),
    ("no_such_values.csv", "no values file"),
])
def test_garbled_or_missing_values_fail(name, message):
    with pytest.raises(ds.DatasheetError, match=message):
        ds.read_values(CASES / name)


def test_a_value_that_is_not_finite_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\nnoise,tt,nan,fC,extracted\n")
    with pytest.raises(ds.DatasheetError, match="not finite"):
        ds.read_values(path)


def test_linearity_tables_of_both_paths_are_read_past_the_padding():
    a, b = ds.read_linearity(CASES / "linearity_two_paths.log")
    assert len(a) == len(b) == 7
    # First and last windows of each path: pC and mV, in the deck's order.
    assert a[0] == pytest.approx((0.09615636, 9.282197))
    assert a[-1] == pytest.approx((11.30371, 1087.59018))
    assert b[0] == pytest.approx((0.1177151, 11.432282))


def test_the_inl_of_the_logged_windows_equals_what_the_deck_printed():
    # The deck printed, at tt (signoff sim linearity, 2026-12-24): g 96.3457 / 96.5756 uV/fC,
    # inl_ratio 0.29960 / 0.55516, inl_pct 0.36435 / 0.59744.
    a, b = ds.read_linearity(CASES / "linearity_two_paths.log")
    for points, g_deck, ratio_deck, pct_deck in ((a, 96.345714678, 0.29960057, 0.36435253),
                                                 (b, 96.575614101, 0.55515682, 0.59744134)):
        g, rows, ratio, pct = ds.inl(points)
        assert g == pytest.approx(g_deck, rel=1e-6)
        assert ratio == pytest.approx(ratio_deck, rel=1e-4)
        assert pct == pytest.approx(pct_deck, rel=1e-4)


def test_inl_on_a_known_line_with_one_bent_point():
    # 100 mV/pC through the origin, except 5 pC reading 2% high: the slope moves a little, the worst
    # deviation is at 5 pC with its sign, and the small windows get the 1 mV floor.
    points = [(0.1, 10.0), (1.0, 100.0), (5.0, 510.0), (10.0, 1000.0)]
    g, rows, ratio, pct = ds.inl(points)
    expected_g = (0.1 * 10 + 1 * 100 + 5 * 510 + 10 * 1000) / (0.01 + 1 + 25 + 100)
    assert g == pytest.approx(expected_g)
    deviations = {q: d for q, d, _ in rows}
    assert deviations[5.0] == pytest.approx(510 - 5 * expected_g)
    assert deviations[5.0] > 0 and deviations[10.0] < 0
    allowances = {q: a for q, _, a in rows}
    assert allowances[0.1] == 1.0 and allowances[10.0] == pytest.approx(0.01 * 10 * expected_g)
    assert ratio == pytest.approx(abs(deviations[5.0]) / (0.05 * expected_g))
    # A straight line gives zero whatever its slope; doubling every reading doubles g only.
    g2, _, ratio2, _ = ds.inl([(q, 2 * v) for q, v in points])
    assert g2 == pytest.approx(2 * g) and ratio2 == pytest.approx(ratio)
    assert ds.inl([(q, 80 * q) for q in (0.1, 1, 10)])[2] == pytest.approx(0, abs=1e-12)


@pytest.mark.parametrize("name", ["linearity_one_path.log", "linearity_garbled.log", "no_such_linearity.log"])
def test_garbled_or_missing_linearity_fails(name):
    with pytest.raises(ds.DatasheetError):
        ds.read_linearity(CASES / name)


def test_window_delays_are_a_then_b():
    assert ds.window_delays(CASES / "channel_delays.log") == (1.13, 1.145)


@pytest.mark.parametrize("name", ["channel_one_delay.log", "no_such_channel.log"])
def test_a_channel_log_without_both_delays_fails(name):
    with pytest.raises(ds.DatasheetError):
        ds.window_delays(CASES / name)


def test_the_view_comes_from_the_runs_netlist(tmp_path):
    folder = tmp_path / "run"
    (folder / "spec" / "gain" / "tt").mkdir(parents=True)
    shutil.copy(CASES / "values_two_corners.csv", folder / "spec" / "values.csv")
    cells = folder / "spec" / "gain" / "tt" / "cells.spice"
    cells.write_text("* ilogate_preamp, extracted by the project\n.subckt ilogate_preamp a\n.ends\n"
                     "* ilogate_bias\n.subckt ilogate_bias a\n.ends\n")
    run = ds.Run([folder])
    assert run.view("gain") == "preamp extracted"
    cells.write_text("* ilogate_bias\n.subckt ilogate_bias a\n.ends\n")
    assert run.view("gain") == "schematic"


def test_a_place_given_by_two_folders_fails(tmp_path):
    for name in ("one", "two"):
        (tmp_path / name / "spec").mkdir(parents=True)
        shutil.copy(CASES / "values_two_corners.csv", tmp_path / name / "spec" / "values.csv")
    with pytest.raises(ds.DatasheetError, match="also in another folder"):
        ds.Run([tmp_path / "one", tmp_path / "two"])


def test_command_exits_nonzero_on_a_folder_without_values(tmp_path):
    done = subprocess.run([sys.executable, "-m", "ilogate.datasheet_plots", str(tmp_path), "--out", str(tmp_path)],
                          capture_output=True, text=True, cwd=ROOT)
    assert done.returncode != 0
    assert "no values file" in done.stderr
