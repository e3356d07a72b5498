import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from viglo import mash

ROOT = Path(__file__).resolve().parent.parent
FREF = 100e6


def mash_two_stage(code, cycles):
    """Plain MASH 1-1 (m = 2) for the order check of the spectrum comparison."""
    residue1 = residue2 = 0
    carry1_d1 = carry2_d1 = 0
    output = []
    for _ in range(cycles):
        sum1 = residue1 + code
        carry1, residue1 = sum1 >> mash.BITS, sum1 & (mash.MODULUS - 1)
        sum2 = residue2 + residue1
        carry2, residue2 = sum2 >> mash.BITS, sum2 & (mash.MODULUS - 1)
        output.append(carry1 + carry2 - carry2_d1)
        carry1_d1, carry2_d1 = carry1, carry2
    return np.array(output)


# BIT-TRUE MODEL

def test_integer_code_gives_zero():
    assert not np.any(mash.mash(0, 1000))


def test_average_ratio_is_the_code():
    # A factor of two or a sign error in the model moves the mean far outside these bounds.
    latency = 4
    for code in (1, 13107, 1 << 19, mash.MODULUS - 1):
        y = mash.mash(code, 20000)
        assert y.min() >= mash.Y_MIN and y.max() <= mash.Y_MAX
        edges = np.clip(np.arange(1, y.size + 1) - latency, 0, None)
        drift = np.cumsum(y) - edges * code / mash.MODULUS
        assert np.max(np.abs(drift)) < 3.0, code


def test_half_code_known_sequence():
    # Worked by hand: F = 1/2 is registered at edge 0, the three stages carry together at edge 4
    # and the output register shows 1 + 1 at edge 5. Then 2, -1, 1, 0 repeats, with mean 1/2.
    y = mash.mash(1 << 19, 21)
    assert list(y[:6]) == [0, 0, 0, 0, 0, 2]
    assert list(y[5:21]) == [2, -1, 1, 0] * 4


def test_clear_on_switch_to_zero():
    codes = np.array([13107] * 300 + [0] * 100 + [13107] * 50)
    y = mash.mash(codes)
    assert np.any(y[250:300] != 0)
    assert not np.any(y[300:400])
    # the return starts from an empty pipeline, as from reset
    assert np.array_equal(y[400:], mash.mash(13107, 50))


@pytest.mark.parametrize("bad", [-1, mash.MODULUS, 2.5, [], np.nan])
def test_bad_codes_raise(bad):
    with pytest.raises(ValueError):
        mash.mash(bad, 10) if np.ndim(bad) == 0 else mash.mash(bad)


def test_constant_code_needs_a_length():
    with pytest.raises(ValueError):
        mash.mash(13107)


# PHASE

def test_phase_known_answer():
    assert np.allclose(mash.phase([1, 0, 0, 0], 0), 2 * np.pi * np.ones(4))
    assert np.allclose(mash.phase([0, 0], 1 << 19), [-np.pi, -2 * np.pi])
    assert np.allclose(mash.phase([1, -1], [1 << 19, 1 << 19]), [np.pi, -2 * np.pi])


@pytest.mark.parametrize("y, code", [([5, 0], 0), ([0, 0, 0], [1, 2]), ([], 0), ([0.0, np.nan], 0)])
def test_phase_bad_input_raises(y, code):
    with pytest.raises(ValueError):
        mash.phase(y, code)


# MODEL TERM

def test_noise_term_known_answer():
    # 2 sin(pi/4) = sqrt(2), raised to the fourth power is 4
    assert mash.noise_term(25e6, FREF) == pytest.approx((2 * np.pi) ** 2 / 12 / FREF * 4, rel=1e-12)
    # at Fref/6 the bracket is 1 for every order
    for order in (1, 2, 3):
        assert mash.noise_term(FREF / 6, FREF, order) == pytest.approx((2 * np.pi) ** 2 / 12 / FREF, rel=1e-12)
    assert mash.noise_term(1e6, FREF) < mash.noise_term(2e6, FREF) / 15


def test_noise_term_bad_reference_raises():
    with pytest.raises(ValueError):
        mash.noise_term(1e6, 0)


# SPECTRUM

def test_phase_spectrum_is_two_sided():
    # White phase of variance s2 has the two-sided density s2 / Fref; one-sided would read 3 dB high.
    variance = 0.01
    theta = np.random.default_rng(7).normal(0, np.sqrt(variance), 1 << 17)
    frequency, density = mash.phase_spectrum(theta, FREF)
    level = 10 * np.log10(np.mean(density) / (variance / FREF))
    assert abs(level) < 0.2


@pytest.mark.parametrize("theta", [np.zeros(100), np.full(1 << 14, np.nan)])
def test_phase_spectrum_bad_input_raises(theta):
    with pytest.raises(ValueError):
        mash.phase_spectrum(theta, FREF)


def test_psd_error_of_the_modulator_is_small():
    y = mash.mash(13107, 1 << 17)
    error, signed, frequency = mash.psd_error_db(y[64:], 13107)
    assert error < 1.5
    assert 1e6 <= frequency <= 40e6


def test_psd_error_sees_the_order_and_the_sign():
    y = mash_two_stage(13107, 1 << 17)[64:]
    assert mash.psd_error_db(y, 13107, order=2)[0] < 2.0
    assert mash.psd_error_db(y, 13107)[0] > 10
    # the phase of y + F (sign swapped) ramps, and the low band rises far above the term
    y3 = mash.mash(13107, 1 << 17)[64:]
    theta = 2 * np.pi * np.cumsum(y3 + 13107 / mash.MODULUS)
    frequency, density = mash.phase_spectrum(theta, FREF)
    low = (frequency >= 1e6) & (frequency < 2e6)
    assert np.min(density[low] / mash.noise_term(frequency[low], FREF)) > 10


def test_psd_error_bad_band_raises():
    y = mash.mash(13107, 1 << 14)
    with pytest.raises(ValueError):
        mash.psd_error_db(y, 13107, band=(40e6, 1e6))
    with pytest.raises(ValueError):
        mash.psd_error_db(y, 13107, band=(1e6, 60e6))


# RTL AGAINST THE MODEL

def test_rtl_matches_model(tmp_path):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on PATH")
    image = tmp_path / "mash.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), str(ROOT / "rtl/viglo_icg.sv"), str(ROOT / "rtl/viglo_mash.sv"),
                    str(ROOT / "tests/tb/viglo_mash_tb.sv")], check=True, capture_output=True)
    for first, third in ((13107, 13107), (1, mash.MODULUS - 1), (mash.MODULUS - 1, 1 << 19)):
        subprocess.run(["vvp", "-n", str(image), f"+first_code={first}", "+second_code=0",
                        f"+third_code={third}", "+first_cycles=3000", "+second_cycles=50",
                        "+third_cycles=1000"], cwd=tmp_path, check=True, capture_output=True)
        lines = (tmp_path / "mash.log").read_text().splitlines()
        assert not [line for line in lines if line.startswith("X")]
        table = np.array([line.split() for line in lines], dtype=np.int64)
        assert table.shape == (4050, 2)
        assert np.array_equal(table[:, 1], mash.mash(table[:, 0]))
        assert not np.any(table[3000:3050, 1])


def test_phase_output_is_the_sum_of_y_less_f(tmp_path):
    """The RTL's phase output, one edge ahead, against the full sum of y less F: within the 2/256 of
    an oscillator period that its eight-bit residues leave, through code changes and a clear."""
    image = tmp_path / "phase.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), str(ROOT / "rtl/viglo_icg.sv"), str(ROOT / "rtl/viglo_mash.sv"),
                    str(ROOT / "tests/tb/viglo_mash_phase_tb.sv")], check=True, capture_output=True)
    ran = subprocess.run(["vvp", "-n", str(image)], cwd=tmp_path, check=True, capture_output=True, text=True)
    match = re.search(r"PHASE checked (\d+) worst (\d+)", ran.stdout)
    assert match, ran.stdout
    assert int(match[1]) > 190000
    assert int(match[2]) < 2 * (1 << 20) // 256
