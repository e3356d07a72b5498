import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest
from scipy.linalg import expm

from viglo import measure
from viglo.spice import read_wrdata

DECK = Path(__file__).resolve().parent.parent / "benches" / "loop_behavioural.sp"

# the deck's parameters
KV = 1e9                     # Hz/V
F0 = 900e6                   # Hz at VLOCK
VLOCK = 1.05                 # V
PRESET = 0.05                # V above VLOCK at the start
RESISTANCE, C1, C2 = 4.6e3, 96e-12, 5.4e-12
POLE = 1e3 * 3.18e-12        # s, VREG after VCTRL
PERIOD = 10e-9
# Edges are read on the analog REF source and after FB's output bridge, 20 ps apart from where
# the detector sees them (10 ps adc delay, half of the 20 ps dac ramp).
SKEW = 20e-12


def simulate(folder, icp):
    """Waveforms of the behavioural loop with pump current ICP (A)."""
    text = DECK.read_text()
    assert ".param kv=1e9 fvco0=900e6 vlock=1.05 icp=20u ndiv=9" in text
    (folder / DECK.name).write_text(text.replace("icp=20u", f"icp={icp * 1e6:g}u"))
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    result = subprocess.run(["ngspice", "-b", DECK.name], cwd=folder, capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout + result.stderr
    return read_wrdata(folder / "loop_behavioural.txt", ["ref", "fb", "clk", "vctrl"])


def sampled_offsets(icp, first_offset, cycles=590):
    """FB less REF offsets (s) at each REF edge from an exact sampled model of the same loop.

    Each REF cycle the pump moves ICP times the offset as charge onto C2, and the states then
    evolve for one period with the pump off: C2 shares its charge with C1 through R, VREG follows
    VCTRL through its pole, and the offset falls by the oscillator's excess frequency over F0.
    """
    # states: offset, VCTRL, the C1 node and VREG, each voltage less VLOCK
    evolution = np.array([
        [0, 0, 0, -KV / F0],
        [0, -1 / (RESISTANCE * C2), 1 / (RESISTANCE * C2), 0],
        [0, 1 / (RESISTANCE * C1), -1 / (RESISTANCE * C1), 0],
        [0, 1 / POLE, 0, -1 / POLE],
    ])
    step = expm(evolution * PERIOD)
    state = np.array([first_offset, PRESET, PRESET, PRESET])
    offsets = []
    for _ in range(cycles):
        offsets.append(state[0])
        state = state + np.array([0, icp * state[0] / C2, 0, 0])
        state = step @ state
    return np.array(offsets)


def settle_time_us(times, offsets, band=100e-12, final_count=20):
    """REF edge (us) after which every offset stays within BAND of the mean of the last FINAL_COUNT."""
    final = offsets[-final_count:].mean()
    outside = np.flatnonzero(np.abs(offsets - final) > band)
    return times[outside[-1] + 1] * 1e6 if outside.size else times[0] * 1e6


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    results = {}
    for icp in (20e-6, 10e-6):
        data = simulate(tmp_path_factory.mktemp("loop_behavioural"), icp)
        reference = measure.edge_times(data["time"], data["ref"], 0.9)
        feedback = measure.edge_times(data["time"], data["fb"], 0.9)
        times, offsets = measure.offsets_after(reference, feedback, 0.0)
        model = sampled_offsets(icp, offsets[0] - SKEW, offsets.size) + SKEW
        results[icp] = {
            "data": data, "lock": measure.lock_time_us(reference, feedback, 0.0),
            "settle": settle_time_us(times, offsets), "model": settle_time_us(times, model),
        }
    return results


def test_behavioural_loop_settles_where_the_oscillator_gives_900_mhz(runs):
    # the oscillator model gives 900 MHz at 1.05 V, and a type-II loop leaves no static error
    data = runs[20e-6]["data"]
    assert data["vctrl"][-1] == pytest.approx(VLOCK, abs=2e-3)
    clk = measure.edge_times(data["time"], data["clk"], 0.9)
    last = clk[clk > 5e-6]
    assert (len(last) - 1) / (last[-1] - last[0]) == pytest.approx(900e6, rel=1e-4)


def test_settling_matches_the_sampled_model(runs):
    assert runs[20e-6]["settle"] == pytest.approx(runs[20e-6]["model"], rel=0.05)


def test_half_pump_current_settles_otherwise(runs):
    assert runs[10e-6]["settle"] == pytest.approx(runs[10e-6]["model"], rel=0.05)
    assert runs[10e-6]["settle"] != pytest.approx(runs[20e-6]["model"], rel=0.05)


def test_behavioural_loop_locks_after_it_settles(runs):
    assert runs[20e-6]["settle"] < runs[20e-6]["lock"] < 5.0


def test_sampled_model_known_case():
    # With the pump off the offset ramps at the preset's 50 MHz excess: 10 ns * 50/900 a cycle.
    offsets = sampled_offsets(0.0, 0.0, cycles=4)
    assert np.diff(offsets) == pytest.approx(np.full(3, -PERIOD * PRESET * KV / F0), rel=1e-3)


def test_settle_time_of_a_known_decay():
    times = np.arange(300) * PERIOD
    offsets = 25e-12 + 2e-9 * 0.95 ** np.arange(300)
    # 2000 * 0.95**k falls under 100 ps from k = 59
    assert settle_time_us(times, offsets) == pytest.approx(0.59, abs=1e-9)
