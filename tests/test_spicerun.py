"""Tests of the command benches' deck runner (ilogate.spicerun); no simulator needed."""

from pathlib import Path

import pytest

from ilogate import spicerun

CASES = Path(__file__).parent / "cases"


def test_split_deck_separates_circuit_and_control_and_makes_includes_absolute():
    title, circuit, control = spicerun.split_deck(CASES / "small_ac.sp")
    assert title.startswith("* small deck")
    assert f'.include "{(CASES / "sub" / "part.inc").resolve()}"' in circuit
    assert "r1 a 0 1k" in circuit
    assert not any(line.strip().lower() in (".control", ".endc", ".end") for line in circuit + control)
    assert control[0].startswith("alter @r1") and control[-1].startswith("ac ")


def test_a_missing_deck_fails():
    with pytest.raises(spicerun.BenchError, match="no bench deck"):
        spicerun.split_deck(CASES / "no_such_deck.sp")


def test_a_deck_without_control_block_fails(tmp_path):
    deck = tmp_path / "plain.sp"
    deck.write_text("* plain\nr1 a 0 1k\n.end\n")
    with pytest.raises(spicerun.BenchError, match="no .control block"):
        spicerun.split_deck(deck)


def test_the_error_scan_ignores_ngspice_batch_note_but_not_a_real_error():
    note = ('Error: incomplete or empty netlist\n       or no ".plot", ".print", or ".fourier" lines in batch mode;\n'
            'no simulations run!\n')
    assert not spicerun.ERROR.search(spicerun.BATCH_NOTE.sub("", note))
    assert spicerun.ERROR.search(spicerun.BATCH_NOTE.sub("", note + "doAnalyses: TRAN:  Timestep too small; time = 1e-9\n"))


def test_figures_take_the_last_value_of_each_name():
    assert spicerun.figures("a = 1\nb = 2.5e-3\na = 3\nnot a figure\n") == {"a": 3.0, "b": 2.5e-3}


def test_environment_outside_signoff_fails(monkeypatch):
    for key in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(key, raising=False)
    with pytest.raises(spicerun.BenchError, match="is not set"):
        spicerun.environment()
