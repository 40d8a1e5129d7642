"""The supply-by-block bench's netlist rewrite and its sum check, on hand-written inputs."""

from pathlib import Path

import pytest

from ilogate import spicerun, supply_blocks

CASES = Path(__file__).parent / "cases"


def rewritten():
    return supply_blocks.instrument((CASES / "levels_two_blocks.spice").read_text())


def test_each_block_supply_pin_gets_its_own_sense_source():
    text, senses = rewritten()
    assert "xamp in amp_o avdd_ref avdd_xamp vss amp" in text
    assert "vsa_xamp avdd avdd_xamp 0" in text
    # The continuation line is joined, and both supplies are sensed.
    assert "xcmp amp_o mid avdd_xcmp dvdd_xcmp vss cmp" in text
    assert "vsa_xcmp avdd avdd_xcmp 0" in text and "vsd_xcmp dvdd dvdd_xcmp 0" in text
    assert "vsd_xlogic dvdd dvdd_xlogic 0" in text
    # A resistor instance on avdd is a block of its own here, with its parameters kept.
    assert "xr1 avdd_xr1 amp_o rppd w=1u l=10u" in text
    # 'core' is not one of the levels here, so xcore is sensed as a block.
    assert senses == ["vsa_xcore", "vsd_xcore", "vsd_xlogic", "vsa_xamp", "vsa_xcmp", "vsd_xcmp", "vsa_xr1"]


def test_a_node_that_only_starts_with_avdd_is_left_alone():
    text, _ = rewritten()
    assert "avdd_ref_" not in text and " avdd_ref " in text


def test_an_instance_of_a_level_is_not_sensed(monkeypatch):
    # With 'core' among the levels, xcore keeps its supplies: its blocks are sensed inside it.
    monkeypatch.setitem(supply_blocks.LEVELS, "core", CASES / "levels_two_blocks.spice")
    text, senses = rewritten()
    assert "xcore avdd dvdd vss in mid core" in text
    assert not any(s.endswith("_xcore") for s in senses)


def values(**changes):
    figures = {"iavdd_ma": 10.0, "avdd_bias_ma": 1.0, "avdd_preamp_ma": 4.0, "avdd_integrator_a_ma": 2.25,
               "avdd_integrator_b_ma": 2.25, "avdd_mux_ma": 0.0, "avdd_comparator_ma": 0.3,
               "avdd_levelups_ma": 0.2, "idvdd_ma": 0.07, "dvdd_comparator_ma": 0.0,
               "dvdd_levelups_ma": 0.02, "dvdd_seq_ma": 0.05}
    figures.update(changes)
    return figures


def test_blocks_that_add_up_pass():
    supply_blocks.check("", {}, values())


def test_a_missing_block_current_fails():
    figures = values()
    del figures["avdd_mux_ma"]
    with pytest.raises(spicerun.BenchError, match="avdd_mux_ma"):
        supply_blocks.check("", {}, figures)


def test_blocks_that_do_not_add_up_fail():
    # 0.1 mA unaccounted for out of 10 mA is 1%, over the 0.1% allowed.
    with pytest.raises(spicerun.BenchError, match="avdd"):
        supply_blocks.check("", {}, values(iavdd_ma=10.1))


def test_a_sense_source_the_deck_does_not_measure_fails():
    with pytest.raises(spicerun.BenchError, match="vsa_xamp"):
        supply_blocks.check("i(v.xdut.xcore.vsa_xbias)", {"ilogate_core": ["vsa_xbias", "vsa_xamp"]}, values())
