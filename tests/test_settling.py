import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from viglo import cosim, measure, settling
from viglo.spice import ROOT, Corner, read_wrdata

FREQUENCY = 0.9e9            # Hz at 1.1 V in the test tables
FIT = settling.OscillatorFit(
    band=7, vreg=(1.0, 1.1, 1.2), frequency=(0.8e9, 0.9e9, 1.05e9), current=(1e-3, 1.2e-3, 1.5e-3),
    divider_delay=150e-12, fb_edge=60e-12, capacitance=40e-12)


@pytest.fixture(scope="module", autouse=True)
def tools():
    for tool in ("iverilog", "vvp", "ngspice"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on PATH")


def divider_run(workdir, setup, control="1.1", stop=400e-9):
    """The oscillator model at a fixed control into the divider in logic; FB rising edge times."""
    image = None if settling.fixed_ratio(setup) else settling.build_logic(workdir, setup)
    step = 1.0 if setup.step is None else setup.step - 5e-9
    deck = "\n".join([
        "oscillator model into the divider in logic",
        f"vcontrol control 0 {control}",
        "aoscillator control divck oscillator",
        ".model oscillator d_osc(cntl_array=[1.0 1.1 1.2] freq_array=[0.8e9 0.9e9 1.05e9] duty_cycle=0.5"
        " init_phase=0 rise_delay=10p fall_delay=10p)",
        "vref ref 0 pulse(0 1.8 3n 100p 100p 4.9n 10n)",
        "ven en 0 0",
        f"vstep stepsource 0 pwl(0 0 {step * 1e9:.4f}n 0 {step * 1e9 + 0.05:.4f}n 1.8)",
        settling.divider_lines(setup, image, 1.8, 150e-12),
        "aout [fb_d] [fb] out",
        ".model out dac_bridge(out_low=0 out_high=1.8 t_rise=60p t_fall=60p)",
        "rload fb 0 100k",
        ".control",
        "set num_threads=1",
        f"tran 100p {stop * 1e9:g}n",
        "wrdata fb.txt v(fb)",
        ".endc",
        ".end",
    ])
    (workdir / "deck.sp").write_text(deck + "\n")
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=workdir, capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "error" not in (result.stdout + result.stderr).lower()
    data = read_wrdata(workdir / "fb.txt", ["fb"])
    return measure.edge_times(data["time"], data["fb"], 0.9)


# DIVIDER IN LOGIC

@pytest.mark.parametrize("n", [7, 9, 10])
def test_divider_model_counts_the_ratio(tmp_path, n):
    fb = divider_run(tmp_path, settling.Setup(n=n))
    assert np.diff(fb[5:]) == pytest.approx(np.full(fb.size - 6, n / FREQUENCY), abs=0.01e-12)


@pytest.mark.parametrize("n", [7, 10])
def test_modulator_path_counts_the_same_integer_ratio(tmp_path, n):
    # a step to the same ratio keeps the modulator and ratio register in the path
    fb = divider_run(tmp_path, settling.Setup(n=n, step=300e-9, n_after=n, fraction_after=0))
    assert np.diff(fb[5:]) == pytest.approx(np.full(fb.size - 6, n / FREQUENCY), abs=0.01e-12)


def test_fixed_ratio_uses_the_native_counter():
    assert "d_fdiv(div_factor=9 " in settling.divider_lines(settling.Setup(n=9), None, 1.8, 1e-10)
    lines = settling.divider_lines(settling.Setup(n=9, fraction=5), Path("logic.vvp"), 1.8, 1e-10)
    assert "d_cosim" in lines and "d_fdiv" not in lines


def test_divider_model_follows_the_control(tmp_path):
    fb = divider_run(tmp_path, settling.Setup(n=9), control="1.15")
    assert np.diff(fb[5:]) == pytest.approx(np.full(fb.size - 6, 9 / 0.975e9), abs=0.5e-12)


def test_ratio_steps_on_the_reference_edge(tmp_path):
    setup = settling.Setup(n=9, step=203e-9, n_after=10, fraction_after=0)
    fb = divider_run(tmp_path, setup)
    periods = np.diff(fb)
    assert periods[5:15] == pytest.approx(np.full(10, 9 / FREQUENCY), abs=0.01e-12)
    assert periods[-10:] == pytest.approx(np.full(10, 10 / FREQUENCY), abs=0.01e-12)
    # the first long period starts within three REF cycles of the step edge
    change = fb[np.flatnonzero(periods > 10.5e-9)[0]]
    assert 203e-9 < change < 233e-9


def test_fractional_ratio_averages_n_plus_f(tmp_path):
    # 825 MHz at 1.025 V divided by 8.25 keeps FB on REF on average, as in lock
    fb = divider_run(tmp_path, settling.Setup(n=8, fraction=1 << 18), control="1.025", stop=1.2e-6)
    late = fb[fb > 200e-9]
    assert (late[-1] - late[0]) / (late.size - 1) == pytest.approx(10e-9, rel=5e-3)
    assert np.ptp(np.diff(late)) > 2 / 825e6


def test_logic_refuses_a_ratio_out_of_range(tmp_path):
    with pytest.raises(cosim.CosimError):
        settling.build_logic(tmp_path, settling.Setup(n=11))
    with pytest.raises(cosim.CosimError):
        settling.build_logic(tmp_path, settling.Setup(n=9, step=1e-6, n_after=9, fraction_after=1 << 20))


# OSCILLATOR MODEL

def test_model_frequency_between_and_beyond_the_points():
    assert FIT.frequency_at(1.05) == pytest.approx(0.85e9)
    assert FIT.frequency_at(1.15) == pytest.approx(0.975e9)
    assert FIT.frequency_at(0.9) == pytest.approx(0.7e9)
    assert FIT.frequency_at(1.3) == pytest.approx(1.2e9)


def corner(tmp_path):
    return Corner(name="tt", vdd=1.8, temp=27, header=tmp_path / "header.spice", netlist=tmp_path / "cells.spice",
                  workdir=tmp_path)


def test_deck_carries_the_fit_and_the_code(tmp_path):
    setup = settling.Setup(n=9, code=37, ref_delay=3e-9, release=40e-9, stop=100e-9)
    text = settling.deck(corner(tmp_path), FIT, setup, tmp_path / "logic.vvp", "out.txt")
    assert "cntl_array=[1.00000 1.10000 1.20000] freq_array=[8.000000e+08 9.000000e+08 1.050000e+09]" in text
    assert "pwl(v(vreg), 1.00000, 1.000000e-03, 1.10000, 1.200000e-03, 1.20000, 1.500000e-03)" in text
    # code 37 is 0100101, I0 first
    levels = [line.split()[-1] for line in text.splitlines() if line.startswith("vi")]
    assert levels == ["1.8", "0", "1.8", "0", "0", "1.8", "0"]
    assert "rise_delay=1.4000e-10" in text
    assert "cring vreg 0 4.0000e-11" in text
    assert "pwl(0 0 40.100000n 0 40.150000n 1.8)" in text


def test_deck_records_the_integrating_capacitor(tmp_path):
    text = settling.deck(corner(tmp_path), FIT, settling.Setup(), tmp_path / "logic.vvp", "out.txt")
    record = next(line for line in text.splitlines() if line.startswith("wrdata"))
    assert record.split()[2:] == [f"v({name})" for name in ("ref", "fb", "vctrl", "xcore.xlf.zero", "vreg", "en")]
    assert settling.SIGNALS == ["ref", "fb", "vctrl", "zero", "vreg", "en"]

    # xcore.xlf.zero is C1's node: the filter instance in pll_core, and C1 from zero to VSS in lf
    core = (ROOT / "circuits/pll.spice").read_text().lower().split(".subckt pll_core")[1].split(".ends")[0]
    assert any(line.split()[0] == "xlf" and line.split()[-1] == "lf" for line in core.splitlines() if line.strip())
    filter_lines = (ROOT / "circuits/lf.spice").read_text().splitlines()
    assert any(line.split()[:3] == ["XC1", "zero", "VSS"] for line in filter_lines if line.strip())


def test_deck_reloads_the_code_on_the_step_edge(tmp_path):
    setup = settling.Setup(n=8, fraction=838861, code=30, step=2e-6, n_after=9, fraction_after=0, code_after=31,
                           release=40e-9, stop=3e-6)
    text = settling.deck(corner(tmp_path), FIT, setup, tmp_path / "logic.vvp", "out.txt")
    assert "vi0 isource0 0 pwl(0 0 2000.100000n 0 2000.150000n 1.8)" in text
    assert "vi1 isource1 0 pwl(0 1.8 2000.100000n 1.8 2000.150000n 1.8)" in text
    assert "vstep stepsource 0 pwl(0 0 1995.000000n 0 1995.050000n 1.8)" in text


def test_deck_refuses_a_code_out_of_range(tmp_path):
    for code in (15, 128):
        with pytest.raises(settling.SettlingError):
            settling.deck(corner(tmp_path), FIT, settling.Setup(code=code), tmp_path / "logic.vvp", "out.txt")


# START AND LOCK FROM WAVEFORMS

def square(time, edges, width, vdd=1.8, rise=50e-12):
    """Pulses of WIDTH (s) from each rising edge time, with linear edges of RISE (s)."""
    index = np.searchsorted(edges, time + rise / 2, side="right") - 1
    since = time - edges[np.clip(index, 0, None)]
    level = np.clip(0.5 + since / rise, 0, 1) * np.clip(0.5 + (width - since) / rise, 0, 1)
    return np.where(index >= 0, vdd * level, 0.0)


def waveforms(offset_ps, start_frequency=910e6, release=44e-9, stop=6.0e-6):
    time = np.arange(0, stop, 20e-12) + 1e-13
    ref = 9e-9 + np.arange(int(stop / 10e-9)) * 10e-9
    before = 11e-9 + np.arange(4) * 9 / start_frequency
    after = ref[ref > release] + offset_ps(np.arange(np.count_nonzero(ref > release))) * 1e-12
    fb = np.concatenate([before[before < after[0] - 5e-9], after])
    return {
        "time": time, "ref": square(time, ref, 5e-9), "fb": square(time, fb, 4e-9),
        "en": np.where(time > release, 1.8, 0.0), "vctrl": np.full_like(time, 1.15),
        "zero": 1.147 + 0.01 * np.exp(-time / 1e-6), "vreg": np.full_like(time, 1.13),
    }


def test_evaluate_reads_start_and_lock():
    data = waveforms(lambda cycle: 30 + 2000 * 0.9 ** cycle)
    result = settling.evaluate(data, settling.Setup(n=9), 1.8)
    assert result.release == pytest.approx(44e-9, abs=30e-12)
    assert result.first_offset == pytest.approx(2.03e-9, abs=1e-12)
    assert result.start_frequency == pytest.approx(910e6, rel=1e-4)
    assert result.lock.time_us == pytest.approx(0.475, abs=1e-3)
    assert result.lock.offset == pytest.approx(30e-12, abs=1e-12)
    assert result.vctrl == pytest.approx(1.15)
    assert result.vreg == pytest.approx(1.13)
    # the integrating capacitor over the last 20 REF cycles, 10 mV decaying from the start
    assert result.vzero == pytest.approx(1.147 + 0.01 * np.exp(-5.9), abs=2e-5)


def test_evaluate_reports_no_lock_without_raising():
    data = waveforms(lambda cycle: 2000 * 0.999 ** cycle)
    result = settling.evaluate(data, settling.Setup(n=9), 1.8)
    assert result.lock is None
    assert "no lock" in result.failure


def test_evaluate_refuses_a_second_release():
    data = waveforms(lambda cycle: 30 + 2000 * 0.9 ** cycle)
    data["en"] = np.where((data["time"] > 44e-9) & (data["time"] < 1e-6) | (data["time"] > 2e-6), 1.8, 0.0)
    with pytest.raises(settling.SettlingError):
        settling.evaluate(data, settling.Setup(n=9), 1.8)
