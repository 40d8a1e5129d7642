"""The noise estimate on spectra with known answers, and on files that must fail."""

import math
import subprocess
import sys
from pathlib import Path

import pytest

from ilogate import noise

CASES = Path(__file__).parent / "cases"
T = 25e-9


def white(density, f_low=1e3, f_high=1e10, per_decade=20):
    decades = math.log10(f_high / f_low)
    count = int(decades * per_decade) + 1
    return [(f_low * 10 ** (k / per_decade), density) for k in range(count)]


def test_white_spectrum_gives_sqrt_of_s_t_over_2():
    # One-sided white density S integrated over a window T: variance S*T/2 (S = 1e-24 A^2/Hz).
    points = noise.read_spectrum(CASES / "white_1pA.txt")
    variance = noise.integrated_charge_variance(points, T, 1e3, 1e10)
    assert variance == pytest.approx(1e-24 * T / 2, rel=0.01)


def test_white_spectrum_scales_with_density_and_window():
    # Four times the density doubles the charge; twice the window gives sqrt(2) more charge.
    one = math.sqrt(noise.integrated_charge_variance(white(1e-12), T, 1e3, 1e10))
    four = math.sqrt(noise.integrated_charge_variance(white(2e-12), T, 1e3, 1e10))
    long = math.sqrt(noise.integrated_charge_variance(white(1e-12), 2 * T, 1e3, 1e10))
    assert four / one == pytest.approx(2.0, rel=0.01)
    assert long / one == pytest.approx(math.sqrt(2), rel=0.01)


def test_pink_spectrum_below_the_band_is_left_out():
    # A density rising as 1/f below 1 MHz adds almost nothing when the band starts at 10 MHz.
    points = [(f, 1e-12 * max(1.0, math.sqrt(1e6 / f))) for f, _ in white(1)]
    low = noise.integrated_charge_variance(points, T, 1e7, 1e10)
    flat = noise.integrated_charge_variance(white(1e-12), T, 1e7, 1e10)
    assert low == pytest.approx(flat, rel=1e-6)


def test_ktc_of_two_3pf_capacitors_at_300k():
    # sqrt(2kT/C) = 52.5 uV differential; at 100 uV/fC (1e11 V/C) that is 0.525 fC.
    charge = noise.ktc_charge(3e-12, 1e11, 300.0)
    assert charge / 1e-15 == pytest.approx(math.sqrt(2 * 1.380649e-23 * 300 / 3e-12) / 1e11 / 1e-15, rel=1e-9)
    assert charge / 1e-15 == pytest.approx(0.525, abs=0.002)


def test_estimate_adds_in_quadrature_and_labels_an_estimate():
    result = noise.estimate(white(1e-12), T, 1e3, 1e10, 3e-12, 1e11, 27.0)
    assert result["enc_fc"] == pytest.approx(math.hypot(result["enc_spectrum_fc"], result["enc_ktc_fc"]))
    text = noise.report(result, T)
    assert "enc_fc = " in text and "estimate" in text


def test_missing_file_fails():
    with pytest.raises(noise.SpectrumError, match="no spectrum file"):
        noise.read_spectrum(CASES / "does_not_exist.txt")


@pytest.mark.parametrize("name", ["garbled_spectrum.txt", "short_spectrum.txt"])
def test_garbled_file_fails(name):
    with pytest.raises(noise.SpectrumError):
        noise.read_spectrum(CASES / name)


def test_band_outside_the_spectrum_fails():
    with pytest.raises(noise.SpectrumError, match="not inside"):
        noise.integrated_charge_variance(white(1e-12, f_low=1e5), T, 1e3, 1e10)


def test_command_exits_nonzero_on_a_garbled_file():
    done = subprocess.run([sys.executable, "-m", "ilogate.noise", str(CASES / "garbled_spectrum.txt"), "--gain", "1e11"],
                          capture_output=True, text=True, cwd=Path(__file__).parents[1])
    assert done.returncode != 0
    assert "enc_fc" not in done.stdout
    assert "failed" in done.stderr


# ENC by contributor (noise.read_raw, noise.contributions). tests/cases/noise_contrib_three_points_raw.txt
# is written by hand: a white spectrum (1 pA/sqrt(Hz) at the input, 2 uV/sqrt(Hz) at the output)
# split 3/4 into an npn of the preamp (its base and collector shot a half each) and 1/4 into a
# resistor of integrator A.
BLOCKS = [("xc.xpre.", "preamp"), ("xc.xinta.", "integrator_a")]
WHOLE_FC = math.sqrt(1e-24 * T / 2) / 1e-15


def raw_case():
    return noise.read_raw(CASES / "noise_contrib_three_points_raw.txt")


def test_raw_names_keep_their_spaces():
    names, rows = raw_case()
    assert names[3] == "onoise_n.xc.xinta.x7.nr1_body thermal noise"
    assert len(rows) == 3 and rows[2][0] == 1e10


def test_contributions_split_a_white_spectrum_by_power():
    result = noise.contributions(*raw_case(), BLOCKS, T, 1e3, 1e10)
    assert result["spectrum_fc"] == pytest.approx(WHOLE_FC, rel=0.01)
    assert result["block"]["preamp"] == pytest.approx(WHOLE_FC * math.sqrt(0.75), rel=0.01)
    assert result["block"]["integrator_a"] == pytest.approx(WHOLE_FC * math.sqrt(0.25), rel=0.01)
    assert result["kind"] == pytest.approx({"npn": WHOLE_FC * math.sqrt(0.75), "resistor": WHOLE_FC / 2}, rel=0.01)
    assert result["npn"]["base_shot"] == pytest.approx(result["npn"]["collector_shot"], rel=1e-9)
    assert result["sum_fc"] == pytest.approx(result["spectrum_fc"], rel=0.01)
    assert "enc_block_preamp_fc = " in noise.contribution_report(result)


def test_a_device_left_out_of_the_sum_fails():
    names, rows = raw_case()
    rows = [row[:4] + [0.0, 0.0, 0.0] + row[7:] for row in rows]
    with pytest.raises(noise.SpectrumError, match="not the spectrum"):
        noise.contributions(names, rows, BLOCKS, T, 1e3, 1e10)


def test_an_unknown_npn_part_fails():
    names, rows = raw_case()
    names = names[:6] + ["onoise_q.xc.xpre.x1.qnpn13g2_new"] + names[7:]
    with pytest.raises(noise.SpectrumError, match="no known mechanism"):
        noise.contributions(names, rows, BLOCKS, T, 1e3, 1e10)


def test_a_short_rawfile_fails(tmp_path):
    text = (CASES / "noise_contrib_three_points_raw.txt").read_text().splitlines()
    (tmp_path / "short.raw").write_text("\n".join(text[:-3]) + "\n")
    with pytest.raises(noise.SpectrumError, match="values for 8 variables"):
        noise.read_raw(tmp_path / "short.raw")
