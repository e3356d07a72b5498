import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from viglo import model

ROOT = Path(__file__).resolve().parent.parent

# Hand-worked third-order loop: zero at wc/4 and pole at 4 wc, so that the crossover sits at
# wc = 4 / (R C1) and the margin is atan(4) - atan(1/4). Icp follows from |L(j wc)| = 1.
R, C1, C2, KV, N = 4e3, 150e-12, 10e-12, 1e9, 9
OMEGA_C = 4 / (R * C1)
ICP = OMEGA_C ** 2 / 4 * N * (C1 + C2) / KV


def third_order():
    return model.Loop(icp=ICP, r=R, c1=C1, c2=C2, kv=KV, n=N, delay=0)


def hand_open_loop(frequency):
    x = 2 * np.pi * frequency / OMEGA_C
    return 0.25 * (1 + 4j * x) / (-x ** 2 * (1 + 0.25j * x))


# LOOP FIGURES

def test_third_order_crossover_and_margin():
    loop = third_order()
    assert ICP == pytest.approx(16e-6)
    assert model.crossover(loop) == pytest.approx(OMEGA_C / (2 * np.pi), rel=1e-6)
    assert model.crossover(loop) == pytest.approx(1.06103e6, rel=1e-5)
    assert model.phase_margin(loop) == pytest.approx(np.degrees(np.arctan(4) - np.arctan(0.25)), abs=1e-3)
    assert model.phase_margin(loop) == pytest.approx(61.93, abs=0.01)


def test_third_order_bandwidth():
    # |1 + L|^2 = 2 |L|^2, solved by hand in x = w / wc, gives x = 1.5356
    assert abs(1 + hand_open_loop(1.5356 * OMEGA_C / (2 * np.pi))) ** 2 == pytest.approx(
        2 * abs(hand_open_loop(1.5356 * OMEGA_C / (2 * np.pi))) ** 2, rel=1e-3)
    assert model.bandwidth(third_order()) == pytest.approx(1.5356 * OMEGA_C / (2 * np.pi), rel=1e-4)


def test_delay_and_regulator_pole_cost_margin():
    loop = model.Loop(icp=ICP, r=R, c1=C1, c2=C2, kv=KV, n=N, regulator_pole=50e6)
    fc = model.crossover(loop)
    lag = np.degrees(2 * np.pi * fc * 5e-9 + np.arctan(fc / 50e6))
    assert model.phase_margin(loop) == pytest.approx(61.93 - lag, abs=0.3)


def test_second_order_bandwidth_closed_form():
    loop = model.Loop(icp=20e-6, r=5e3, c1=100e-12, c2=1e-16, kv=1e9, n=10, delay=0)
    omega_n = np.sqrt(loop.icp * loop.kv / (loop.n * loop.c1))
    zeta = omega_n * loop.r * loop.c1 / 2
    a = 1 + 2 * zeta ** 2
    expected = omega_n * np.sqrt(a + np.sqrt(a ** 2 + 1)) / (2 * np.pi)
    assert model.bandwidth(loop) == pytest.approx(expected, rel=2e-3)


def test_more_pump_current_widens_the_loop():
    narrow = third_order()
    wide = model.Loop(icp=2 * ICP, r=R, c1=C1, c2=C2, kv=KV, n=N, delay=0)
    assert model.bandwidth(wide) > 1.3 * model.bandwidth(narrow)


# STEP SETTLING

def test_second_order_settling_closed_form():
    loop = model.Loop(icp=20e-6, r=2e3, c1=100e-12, c2=1e-16, kv=1e9, n=10, delay=0)
    omega_n = np.sqrt(loop.icp * loop.kv / (loop.n * loop.c1))
    zeta = omega_n * loop.r * loop.c1 / 2
    omega_d = omega_n * np.sqrt(1 - zeta ** 2)
    step = 20e6

    assert zeta == pytest.approx(0.447, abs=0.001)

    # phase error of a type-II second-order loop after a frequency step
    time = np.linspace(0, 10e-6, 400001)
    error = 2 * np.pi * step / omega_d * np.exp(-zeta * omega_n * time) * np.sin(omega_d * time)
    expected = time[np.flatnonzero(np.abs(error) > np.radians(5))[-1]]
    assert expected == pytest.approx(2.9e-6, rel=0.05)
    assert model.settling_time(loop, step) == pytest.approx(expected, rel=0.01)

    _, waveform = model.phase_error_step(loop, step)
    assert waveform.max() == pytest.approx(np.max(error), rel=0.01)


def test_second_order_step_waveforms_closed_form():
    loop = model.Loop(icp=20e-6, r=2e3, c1=100e-12, c2=1e-16, kv=1e9, n=10, delay=0)
    omega_n = np.sqrt(loop.icp * loop.kv / (loop.n * loop.c1))
    decay = omega_n ** 2 * loop.r * loop.c1 / 2
    omega_d = np.sqrt(omega_n ** 2 - decay ** 2)
    step = 20e6

    # 2 pi step / (s^2 + 2 zeta wn s + wn^2) for the phase error, G / s for VCTRL times Kv / step
    time, error = model.phase_error_step(loop, step)
    expected = 2 * np.pi * step / omega_d * np.exp(-decay * time) * np.sin(omega_d * time)
    assert error == pytest.approx(expected, abs=1e-5 * expected.max())
    time, vctrl = model.vctrl_step(loop, step, duration=10e-6)
    expected = 1 - np.exp(-decay * time) * (np.cos(omega_d * time) - decay / omega_d * np.sin(omega_d * time))
    assert vctrl * loop.kv / step == pytest.approx(expected, abs=1e-5)


# The bench's integer loop at tt, with its Pade delay and regulator pole. The figures come from
# the partial fractions of the same polynomials at 60 digits.
BENCH_LOOP = dict(icp=1.0324538e-05, r=4600.754, c1=9.6011431e-11, c2=5.401569e-12, kv=1938572179.4110823, n=9.0,
                  regulator_pole=81502610.0)


def test_eleventh_order_step_against_extended_precision():
    loop = model.Loop(**BENCH_LOOP)
    _, error = model.phase_error_step(loop, 20e6)
    assert error.max() == pytest.approx(11.02550815445653, rel=1e-9)
    assert model.settling_time(loop, 20e6) == pytest.approx(1.772e-6, abs=1e-12)


STEPS = f"""
import hashlib
from viglo import model
loop = model.Loop(**{BENCH_LOOP!r})
_, error = model.phase_error_step(loop, 20e6)
_, vctrl = model.vctrl_step(loop, 20e6, duration=2e-6, phase_cycles=1.2)
print(repr(model.settling_time(loop, 20e6)), hashlib.sha256(error.tobytes() + vctrl.tobytes()).hexdigest())
"""


def test_step_is_the_same_on_one_and_eight_blas_threads():
    outputs = []
    for threads in ("1", "8"):
        environment = os.environ | {"OPENBLAS_NUM_THREADS": threads, "OMP_NUM_THREADS": threads,
                                    "PYTHONPATH": str(ROOT)}
        child = subprocess.run([sys.executable, "-c", STEPS], capture_output=True, text=True, env=environment,
                               cwd=ROOT, timeout=120)
        assert child.returncode == 0, child.stderr
        outputs.append(child.stdout)
    assert outputs[0] == outputs[1]
    assert float(outputs[0].split()[0]) == pytest.approx(1.772e-6, abs=1e-12)


def test_settling_tighter_band_takes_longer():
    loop = third_order()
    assert model.settling_time(loop, 20e6, 2) > model.settling_time(loop, 20e6, 5)


def test_vctrl_step_ends_at_step_over_kv():
    time, vctrl = model.vctrl_step(third_order(), 20e6, duration=10e-6)
    assert vctrl[0] == pytest.approx(0, abs=1e-6)
    assert vctrl[-1] == pytest.approx(20e6 / KV, rel=1e-3)


def test_vctrl_phase_step_adds_and_settles_back():
    loop = third_order()
    time, plain = model.vctrl_step(loop, 20e6, duration=10e-6)
    _, both = model.vctrl_step(loop, 20e6, duration=10e-6, phase_cycles=1.0)
    _, phase = model.vctrl_step(loop, 0.0, duration=10e-6, phase_cycles=1.0)
    assert both == pytest.approx(plain + phase, abs=1e-9)
    assert phase[-1] == pytest.approx(0, abs=1e-5)
    # a late FB pushes VCTRL up first, as a step up in frequency does
    assert phase[time.size // 50] > 0


def test_abandoned_phase_of_a_known_sequence():
    frequency = 880e6
    counts = np.array([9, 8] * 100 + [10])
    edges = np.cumsum(np.concatenate(([0], counts / frequency))) + 1e-6
    # the last 128 periods are 8, 9, ..., 8 (64 eights, 63 nines) and 10; about 8.5 their phase
    # runs -0.5, 0, ..., -0.5 and ends at 1.0, a mean of -31/128
    expected = 1.0 + 31 / 128
    assert model.abandoned_phase(edges, frequency * 1.01, edges[-1], 8.5) == pytest.approx(expected, abs=1e-9)
    assert model.abandoned_phase(edges, frequency, edges[-2], 8.5) == pytest.approx(-0.5 + 32 / 128, abs=1e-9)
    with pytest.raises(ValueError):
        model.abandoned_phase(edges, frequency, edges[-1] + 1e-9, 8.5)
    with pytest.raises(ValueError):
        model.abandoned_phase(edges[:50], frequency, edges[49], 8.5)


def test_cycle_average_removes_ripple():
    time = np.linspace(0, 100e-9, 10001)
    value = 0.5 + 0.1 * np.sin(2 * np.pi * 1e8 * time) + 1e6 * time
    ends, means = model.cycle_average(time, value, 0, 10e-9)
    assert len(ends) == 10
    assert means == pytest.approx(0.5 + 1e6 * (ends - 5e-9), abs=1e-6)


def test_step_times_first_order():
    tau = 1e-6
    time = np.linspace(-1e-6, 20e-6, 21001)
    value = np.where(time > 0, 1 - np.exp(-np.clip(time, 0, None) / tau), 0)
    rise, settle = model.step_times(time, value, 0)
    assert rise == pytest.approx(tau * np.log(9), rel=1e-3)
    assert settle == pytest.approx(tau * np.log(20), rel=1e-3)


def test_step_times_falling_step():
    tau = 1e-6
    time = np.linspace(-1e-6, 20e-6, 21001)
    value = np.where(time > 0, 2 * np.exp(-np.clip(time, 0, None) / tau), 2)
    rise, settle = model.step_times(time, value, 0)
    assert rise == pytest.approx(tau * np.log(9), rel=1e-3)
    assert settle == pytest.approx(tau * np.log(20), rel=1e-3)


def test_step_error_takes_the_larger_difference_in_either_order():
    assert model.step_error_pct([1.1, 2.0], [1.0, 2.0]) == pytest.approx(10)
    assert model.step_error_pct([1.0, 2.6], [1.0, 2.0]) == pytest.approx(30)
    assert model.step_error_pct([1.0, 1.5], [1.0, 2.0]) == pytest.approx(25)


def test_ratio_change_finds_the_first_fb_edge_of_the_new_ratio():
    frequency = 900e6
    counts = [9, 8, 10, 9, 7, 9, 9, 9, 9, 9, 9]
    edges = np.cumsum([0] + [count / frequency for count in counts]) + 1e-6
    assert model.ratio_change(edges, frequency * 1.02, 9) == pytest.approx(edges[5])
    with pytest.raises(ValueError):
        model.ratio_change(edges[:6], frequency, 9)
    with pytest.raises(ValueError):
        model.ratio_change(np.cumsum(np.full(12, 9 / frequency)), frequency, 9)


# NOISE

def test_mash_term_at_two_frequencies():
    loop = third_order()
    sources = model.Sources(temperature=27, fractional=True)
    frequency = np.array([100e6 / 6, 50e6])
    noise = model.noise_by_source(loop, sources, frequency)
    gain = np.abs(hand_open_loop(frequency) / (1 + hand_open_loop(frequency))) ** 2
    # 2 sin(pi f / Fref) is 1 at Fref/6 and 2 at Fref/2
    term = (2 * np.pi) ** 2 / (12 * 100e6) * np.array([1.0, 16.0])
    assert 10 * np.log10(term) == pytest.approx([-74.83, -62.79], abs=0.01)
    assert noise["mash"] == pytest.approx(term * gain, rel=1e-6)


def test_integer_mode_has_no_mash_term():
    noise = model.noise_by_source(third_order(), model.Sources(temperature=27), np.array([1e5, 1e6]))
    assert np.all(noise["mash"] == 0)


def test_reference_floor_in_band_is_raised_by_n_squared():
    noise = model.noise_by_source(third_order(), model.Sources(temperature=27), np.array([1e3, 2e3]))
    assert 10 * np.log10(noise["reference"][0]) == pytest.approx(-150 + 20 * np.log10(N), abs=0.01)


def test_resistor_noise_outside_the_loop_is_kt_r_through_kv():
    # far above the loop, VCTRL sees 4kTR across C1/(C1+C2) and the ring turns it into phase
    loop = model.Loop(icp=ICP, r=R, c1=C1, c2=C2, kv=KV, n=N, delay=0)
    f = 30e6
    noise = model.noise_by_source(loop, model.Sources(temperature=27), np.array([f / 2, f]))["resistor"][1]
    thermal = 4 * model.BOLTZMANN * 300.15 * R
    ratio = abs(C1 / (1j * 2 * np.pi * f * R * C1 * C2 + C1 + C2)) ** 2
    error = abs(1 / (1 + hand_open_loop(f))) ** 2
    assert noise == pytest.approx(thermal * ratio * (KV / f) ** 2 * error / 2, rel=1e-6)


def test_ring_known_answer_and_flicker_weight():
    phases = np.linspace(0, 2 * np.pi, 40, endpoint=False)
    flat = model.Ring(sensitivity=np.full(40, 1 / 100e-15), white=np.full(40, 1e-22), flicker=np.zeros(40))
    expected = 3 * 1e-22 / (2 * (100e-15) ** 2 * (2 * np.pi * 1e6) ** 2)
    assert flat.phase_noise(1e6) == pytest.approx(expected, rel=1e-9)
    sine = model.Ring(sensitivity=np.sin(phases) / 100e-15, white=np.full(40, 1e-22), flicker=np.full(40, 1e-15))
    assert sine.white_weight() == pytest.approx(0.5e-22 / (100e-15) ** 2)
    offset = model.Ring(sensitivity=(0.5 + np.sin(phases)) / 100e-15, white=np.zeros(40), flicker=np.full(40, 1e-15))
    assert offset.flicker_weight() == pytest.approx(0.25e-15 / (100e-15) ** 2)
    assert sine.flicker_weight() < 1e-12 * offset.flicker_weight()


def test_jitter_total_holds_every_source():
    loop = model.Loop(icp=20e-6, r=4.6e3, c1=96e-12, c2=5.4e-12, kv=1e9, n=9, regulator_pole=50e6)
    sources = model.Sources(temperature=27, fractional=True,
                            pump=model.Spectrum([1e3, 1e9], [1e-22, 1e-24]), pump_duty=0.05)
    jitter = model.jitter_by_source(loop, sources, 901.25e6)
    assert jitter["mash"] == pytest.approx(8.5, rel=0.1)
    squares = sum(value ** 2 for name, value in jitter.items() if name not in ("total", "ring", "regulator", "detector"))
    assert jitter["total"] == pytest.approx(np.sqrt(squares), rel=0.02)


def test_gated_pump_noise_keeps_white_times_duty_and_flicker_times_duty_squared():
    frequency = np.array([1e3, 1e5, 1e9])
    white = 1e-23
    spectrum = model.Spectrum(frequency, white * (1 + 1e6 / frequency))
    gated = model.gated(spectrum, 0.1, frequency)
    assert gated[-1] == pytest.approx(0.1 * white * (1 + 1e-3), rel=1e-3)
    assert gated[0] == pytest.approx(0.01 * white * 1e3 + 0.1 * white, rel=1e-2)


def test_pump_duty():
    assert model.pump_duty(250e-12, 100e6) == pytest.approx(0.025)
    fractional = model.pump_duty(250e-12, 100e6, carrier=901.25e6, fraction=13107)
    assert 0.04 < fractional < 0.2


# GARBLED INPUT

@pytest.mark.parametrize("change", [{"r": -4e3}, {"kv": float("nan")}, {"c1": 0}, {"icp": "16u"},
                                    {"regulator_pole": -1.0}, {"delay": -1e-9}])
def test_garbled_loop_raises(change):
    values = dict(icp=ICP, r=R, c1=C1, c2=C2, kv=KV, n=N)
    values.update(change)
    with pytest.raises(ValueError):
        model.Loop(**values)


def test_garbled_spectrum_and_ring_raise():
    with pytest.raises(ValueError):
        model.Spectrum([1e6, 1e3], [1e-20, 1e-20])
    with pytest.raises(ValueError):
        model.Spectrum([1e3, 1e6], [1e-20, 0])
    with pytest.raises(ValueError):
        model.Spectrum([1e3, 1e6], [1e-20, 1e-20])(1e7)
    with pytest.raises(ValueError):
        model.Ring(sensitivity=np.ones(8), white=np.ones(7), flicker=np.ones(8))


def test_flat_step_raises():
    time = np.linspace(0, 1e-6, 101)
    with pytest.raises(ValueError):
        model.step_times(time, np.ones(101), 0.5e-6)
    with pytest.raises(ValueError):
        model.step_error_pct([1.0], [1.0, 2.0])
