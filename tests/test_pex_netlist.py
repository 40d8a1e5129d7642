"""Tests of ilogate.pex_netlist: parallel MOS fingers merged, selft=0 on npns, unread lines fail."""

from pathlib import Path

import pytest

from ilogate import pex_netlist
from ilogate.pex_netlist import NetlistError, number, prepare

CASES = Path(__file__).parent / "cases"


def device(text, name):
    for line in text.splitlines():
        if line.split()[:1] == [name]:
            words = line.split()
            params = dict(word.split("=", 1) for word in words if "=" in word)
            nodes = [word for word in words[1:] if "=" not in word]
            return nodes, params
    raise AssertionError(f"{name} not in the output")


def test_numbers():
    assert number("4.5u") == pytest.approx(4.5e-6)
    assert number("0.3409m") == pytest.approx(3.409e-4)
    assert number("2meg") == pytest.approx(2e6)
    assert number("1e-12") == pytest.approx(1e-12)
    with pytest.raises(NetlistError):
        number("4.5x")


def test_fingers_merge_with_their_sides_the_same_way_round():
    text, fingers, devices = prepare((CASES / "pex_fingers.spice").read_text())
    assert (fingers, devices) == (6, 4)
    nodes, params = device(text, "X0")
    assert nodes[:5] == ["a", "g", "b", "vss", "sg13_hv_nmos"]
    assert number(params["w"]) == pytest.approx(4e-6)
    assert params["ng"] == "2"
    # X1 is written b..a: its source side (as=5p, ps=10u) is on a, X0's drain side (ad=1p, pd=4u)
    assert number(params["ad"]) == pytest.approx(1e-12 + 5e-12)
    assert number(params["as"]) == pytest.approx(2e-12 + 3e-12)
    assert number(params["pd"]) == pytest.approx(4e-6 + 10e-6)
    assert number(params["ps"]) == pytest.approx(6e-6 + 8e-6)
    assert params["l"] == "0.45u"


def test_other_length_gate_or_nets_stay_apart():
    text, _, _ = prepare((CASES / "pex_fingers.spice").read_text())
    assert device(text, "X2")[1]["l"] == "1u"
    assert device(text, "X3")[0][:4] == ["a", "b", "b", "vss"]
    assert "X1 " not in text and "X8 " not in text
    nodes, params = device(text, "X4")
    assert nodes[:4] == ["a", "g", "avdd", "avdd"]
    assert params["ng"] == "2" and number(params["w"]) == pytest.approx(6e-6)
    # the pmos pair's drain (on a) and source (on avdd) keep their own sums
    assert number(params["ad"]) == pytest.approx(3e-12)
    assert number(params["as"]) == pytest.approx(3e-12)


def test_npn_gets_selft_and_the_rest_is_kept():
    text, _, _ = prepare((CASES / "pex_fingers.spice").read_text())
    assert device(text, "X5")[1]["selft"] == "0"
    assert device(text, "X6")[1]["selft"] == "1"
    assert "X7 a vss vss rppd l=25u w=1u b=0" in text
    assert "C0 a vss 1.5f" in text
    assert text.splitlines()[-1] == ".ends blk"


@pytest.mark.parametrize("line", [
    "X0 a g b vss sg13_hv_nmos ad=1p pd=4u as=2p ps=6u l=0.45u",
    "X0 a g b sg13_hv_nmos ad=1p pd=4u as=2p ps=6u w=2u l=0.45u",
    "X0 a g b vss sg13_hv_nmos ad=1p pd=4u as=2q ps=6u w=2u l=0.45u",
    "X0 a g b vss sg13_hv_nmos ad=1p pd=4u ps=6u w=2u l=0.45u",
    "X0 a g b vss sg13_hv_nmos ad=1p pd=4u as=2p ps=6u w=2u l=0.45u m=2",
])
def test_garbled_mos_lines_fail(line):
    with pytest.raises(NetlistError):
        prepare(f".subckt blk a b g vss\n{line}\n.ends blk\n")


def test_continuation_lines_fail():
    with pytest.raises(NetlistError):
        prepare(".subckt blk a b\nX0 a g b vss sg13_hv_nmos\n+ w=2u l=1u\n.ends blk\n")


def test_missing_input_fails(tmp_path):
    assert pex_netlist.main([str(tmp_path / "none.spice"), str(tmp_path / "out.spice")]) == 1
    assert not (tmp_path / "out.spice").exists()
