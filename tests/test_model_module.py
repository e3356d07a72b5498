import re
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

from viglo import model

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "model_parameters"
sys.path.insert(0, str(ROOT / "benches"))
import fit_parameters  # noqa: E402

FRACTIONAL_HZ = (9 + 13107 / 2 ** 20) * 100e6    # 901.25 MHz, nearest 20-bit code

# FIGURES OF THE MODEL BENCH, as printed by signoff sim signoff/viglo.toml model in the CI run of
# 49440a5, whose logs are the cases. A range point is (band, output frequency in Hz, bw_mhz,
# pm_deg), its frequency given in full from the parameter records.
FIGURES = {
    "tt": {
        "range": [
            (8, 700002966.1998354, "2.5242", "60.133"),
            (8, 833861047.3786763, "2.5509", "60.099"),
            (6, 700384491.9868761, "2.4566", "60.210"),
            (6, 938045422.8597273, "2.5413", "60.111"),
            (4, 721627984.3233278, "2.4233", "60.244"),
            (4, 1000516188.3089693, "2.5673", "60.077"),
            (3, 798262905.8233426, "2.5082", "60.152"),
            (3, 1000002212.4510043, "2.4882", "60.175"),
        ],
        "settle_us": "1.7725",
        "rj_int_ps": "4.5325",
        "rj_frac_ps": "10.1065",
    },
    "ss": {
        "range": [
            (4, 700107676.7390794, "2.5445", "59.313"),
            (4, 777828393.019348, "2.5698", "59.229"),
            (2, 700648920.1258492, "2.4283", "59.684"),
            (2, 944411260.9877706, "2.5407", "59.326"),
            (1, 759234407.6567756, "2.4191", "59.712"),
            (1, 1000325756.5302719, "2.5268", "59.371"),
            (0, 868597870.4776466, "2.4592", "59.588"),
            (0, 1000019319.8250957, "2.5055", "59.440"),
        ],
        "settle_us": "2.5590",
        "rj_int_ps": "5.7025",
        "rj_frac_ps": "9.0658",
    },
    "ff": {
        "range": [
            (15, 700018994.1472383, "2.5234", "59.182"),
            (15, 900869799.0583546, "2.5317", "59.189"),
            (13, 700093805.0420334, "2.5205", "59.179"),
            (13, 964421231.909195, "2.5301", "59.188"),
            (10, 710077216.3573861, "2.5127", "59.172"),
            (10, 1000090206.5516343, "2.5499", "59.204"),
            (8, 797577994.8773072, "2.5033", "59.163"),
            (8, 1000000409.1923287, "2.5334", "59.191"),
        ],
        "settle_us": "1.0980",
        "rj_int_ps": "3.5954",
        "rj_frac_ps": "11.9800",
    },
}

# BENCH FIGURES FROM THE PARAMETER FILE ALONE

@pytest.mark.parametrize("corner", FIGURES)
def test_bandwidth_and_margin_at_the_bench_points(corner):
    points = [model.operating_point(corner, frequency, band=band) for band, frequency, _, _ in FIGURES[corner]["range"]]
    assert [f"{point.bandwidth_hz / 1e6:.4f}" for point in points] == [bw for _, _, bw, _ in FIGURES[corner]["range"]]
    assert [f"{point.phase_margin_deg:.3f}" for point in points] == [pm for _, _, _, pm in FIGURES[corner]["range"]]


@pytest.mark.parametrize("corner", FIGURES)
def test_jitter_at_900_mhz(corner):
    integer = model.operating_point(corner, 900e6, fractional=False)
    fractional = model.operating_point(corner, FRACTIONAL_HZ, fractional=True)
    assert f"{integer.jitter_s * 1e12:.4f}" == FIGURES[corner]["rj_int_ps"]
    assert f"{fractional.jitter_s * 1e12:.4f}" == FIGURES[corner]["rj_frac_ps"]


@pytest.mark.parametrize("corner", FIGURES)
def test_settling_at_900_mhz(corner):
    point = model.operating_point(corner, 900e6, fractional=False)
    assert f"{point.settling_s * 1e6:.4f}" == FIGURES[corner]["settle_us"]


# OPERATING POINTS

def test_integer_point_takes_the_pump_run_and_the_calibration():
    point = model.operating_point("tt", 900e6)
    assert not point.fractional and point.fraction_code == 0
    assert point.loop.n == 9 and not point.pump_current_fitted
    assert (point.band, point.pump_code) == (4, 33)
    assert point.jitter_by_source_s["mash"] < 1e-18
    assert np.all(np.isneginf(point.noise_dbc_hz["mash"]))


def test_fractional_point_between_the_bench_points():
    point = model.operating_point("ss", 850e6)
    assert point.fractional and point.fraction_code == 1 << 19
    assert point.pump_current_fitted
    assert 2e6 < point.bandwidth_hz < 3e6 and point.phase_margin_deg > 55
    assert set(point.noise_dbc_hz) == set(model.SOURCE_NAMES) | {"total"}
    assert point.noise_dbc_hz["total"].shape == point.noise_frequency_hz.shape
    assert point.jitter_s == pytest.approx(np.sqrt(sum(
        value ** 2 for name, value in point.jitter_by_source_s.items() if name != "total")), rel=1e-2)


def test_every_target_of_the_output_range_has_a_point():
    for corner in FIGURES:
        for frequency in np.linspace(0.7e9, 1.0e9, 13):
            point = model.operating_point(corner, frequency)
            assert point.kv_hz_per_v > 0 and point.pump_current_a > 0


@pytest.mark.parametrize("arguments, message", [
    (("tt", 901.25e6, False), "integer mode"),
    (("tt", 900e6, True), "no fractional part"),
    (("tt", 600e6), "no calibration at ratio 6"),
    (("xx", 900e6), "no fitted parameters"),
])
def test_refused_points(arguments, message):
    with pytest.raises(ValueError, match=message):
        model.operating_point(*arguments)


def test_band_must_reach_the_target():
    with pytest.raises(ValueError, match="band 8 was not calibrated"):
        model.operating_point("ss", 800e6, band=8)
    with pytest.raises(ValueError, match="in the accepted range"):
        model.operating_point("tt", 950e6, band=8)


# PARAMETER FILE AND ITS GENERATOR

def committed_run():
    first = (ROOT / "viglo" / "model_parameters.py").read_text().splitlines()[0]
    found = re.fullmatch(r"# Generated by benches/fit_parameters\.py from (.+)\. Do not edit\.", first)
    assert found, first
    return found.group(1)


def test_generator_gives_the_committed_file_again():
    text = fit_parameters.generate(CASES, committed_run(), checked=False)
    assert text == (ROOT / "viglo" / "model_parameters.py").read_text()


def copy_cases(folder, corner="tt", change=None):
    shutil.copytree(CASES, folder)
    if change:
        path = folder / corner / "command.log"
        lines = path.read_text().splitlines()
        lines = change(lines)
        path.write_text("\n".join(lines) + "\n")
    return folder


def without(prefix):
    def change(lines):
        index = next(index for index, line in enumerate(lines) if line.startswith(prefix))
        return lines[:index] + lines[index + 1:]
    return change


def replaced(prefix, old, new):
    def change(lines):
        index = next(index for index, line in enumerate(lines) if line.startswith(prefix))
        assert old in lines[index]
        return lines[:index] + [lines[index].replace(old, new, 1)] + lines[index + 1:]
    return change


@pytest.mark.parametrize("change, message", [
    (without("parameter filter "), "0 filter records"),
    (without("parameter detector "), "0 detector records"),
    (without("parameter calibration ratio 9 "), "point roles"),
    (without("parameter point role range "), "point roles"),
    (without("parameter ring index 7 "), "ring records"),
    (without("parameter oscillator band 4 vctrl 1.252 "), "no oscillator count of band 4"),
    (without("icp_ua = "), "icp_ua printed"),
    (replaced("parameter filter ", "4600.754", "4600.7x4"), "field r is not"),
    (replaced("parameter filter ", "4600.754", "nan"), "field r is not"),
    (replaced("parameter filter ", "c1 ", "c3 "), "filter record needs the fields"),
    (replaced("parameter ring index 3 ", "flicker ", "flicker 1.0 "), "ring record needs the fields"),
    (replaced("parameter pump_noise ", "pump_noise", "pump_noize"), "unknown parameter record"),
    (replaced("parameter point role integer ", "code 33", "code 3.3"), "field code is not"),
    (replaced("parameter point role integer ", "kv 1940870966.3498363", "kv 1940870966.3"), "integer point"),
    (replaced("parameter point role fractional ", "vctrl 1.153384357725878", "vctrl 1.15338"),
     "fractional point"),
    (replaced("parameter point role range ", "current 1.0324527500000001e-05", "current 1.1e-05"), "icp_ua printed"),
    (replaced("parameter calibration ratio 9 ", "code 33", "code 34"), "code 34 printed"),
    (replaced("icp_ua = ", "10.3245", "1O.3245"), "figure icp_ua is not a number"),
])
def test_generator_fails_on_a_missing_or_garbled_line(tmp_path, change, message):
    folder = copy_cases(tmp_path / "run", change=change)
    with pytest.raises(fit_parameters.LogError, match=message):
        fit_parameters.generate(folder, "a test", checked=False)


def test_generator_fails_on_a_missing_figure_or_log(tmp_path):
    folder = copy_cases(tmp_path / "figure", change=without("bw_mhz = "))
    with pytest.raises(fit_parameters.LogError, match="bw_mhz printed"):
        fit_parameters.generate(folder, "a test")
    folder = copy_cases(tmp_path / "log")
    (folder / "ss" / "command.log").unlink()
    with pytest.raises(fit_parameters.LogError, match="no model bench log"):
        fit_parameters.generate(folder, "a test", checked=False)


def test_generator_script_exits_non_zero_and_writes_nothing(tmp_path, monkeypatch, capsys):
    folder = copy_cases(tmp_path / "run", change=without("parameter filter "))
    output = tmp_path / "parameters.py"
    monkeypatch.setattr(sys, "argv", ["fit_parameters.py", str(folder), "--output", str(output)])
    assert fit_parameters.main() == 1
    assert "0 filter records" in capsys.readouterr().err
    assert not output.exists()
