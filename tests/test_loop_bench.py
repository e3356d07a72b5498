import importlib.util

import numpy as np
import pytest

from viglo import cosim, measure, sequencer, settling
from viglo.spice import ROOT, Corner

PORTS = ("REF EN REGEN PRE S0 S1 P0 P1 P2 P3 B0 B1 B2 B3 CKEN I0 I1 I2 I3 I4 I5 I6 CLK FB PHOK WHI WLO VCTRL VREG "
         "VBUF VDD VSS").split()
T_REF = settling.T_REF
CLOCK = 900e6
KV = 1.8e9                   # Hz/V
RIPPLE = 20e-6               # V peak on VREG at 100 MHz
STATIC = -17e-12             # s, FB less REF in lock
RELEASE = 20e-9              # s


@pytest.fixture(scope="module")
def loop():
    spec = importlib.util.spec_from_file_location("loop_bench", ROOT / "benches/loop.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def corner(tmp_path):
    return Corner("tt", 1.8, 27, tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path)


def calibration():
    return sequencer.Calibration(band=5, kv=KV, code=41, f_middle=0.9e9, vctrl=1.16)


def settled(lock=True):
    found = measure.Lock(time_us=1.7, offset=STATIC, drift=1e-12, cycles=400) if lock else None
    return settling.Settling(release=45e-9, first_offset=2e-9, start_frequency=0.91e9, lock=found, failure="",
                             vctrl=1.1612, vzero=1.1608, vreg=1.1251, data={})


# DECK

def test_deck_wires_the_new_ports_and_opens_the_clock_gate(tmp_path, loop):
    image = cosim.build(tmp_path, 9, 0)
    initial = loop.start_state(settled())
    deck = loop.whole_deck(corner(tmp_path), calibration(), image, 1e-9, 40e-9, False, initial, 100e-9, "out.txt")
    nodes = next(line.split()[1:-1] for line in deck.splitlines() if line.startswith("xpll "))
    assert len(nodes) == len(PORTS)
    wiring = dict(zip(PORTS, nodes))
    assert wiring["CKEN"] == "cken" and wiring["VBUF"] == "vbuf"
    assert (wiring["VDD"], wiring["VSS"], wiring["CLK"], wiring["FB"]) == ("vdd", "0", "clk", "fb")
    for prefix, width in (("P", 4), ("B", 4), ("I", 7), ("S", 2)):
        for bit in range(width):
            assert wiring[f"{prefix}{bit}"] == f"{prefix.lower()}{bit}"

    # CKEN high through a register output's resistance; VBUF left to the cell
    assert "vcken ckensource 0 1.8" in deck.splitlines()
    assert "rcken ckensource cken 1000" in deck.splitlines()
    assert sum(" vbuf " in f" {line} " for line in deck.splitlines()) == 1


def test_deck_starts_both_filter_capacitors_where_the_settling_run_ended(tmp_path, loop):
    image = cosim.build(tmp_path, 9, 0)
    initial = loop.start_state(settled())
    deck = loop.whole_deck(corner(tmp_path), calibration(), image, 1e-9, 40e-9, False, initial, 100e-9, "out.txt")
    ic = next(line for line in deck.splitlines() if line.startswith(".ic")).split()[1:]
    assert sorted(ic) == sorted(["v(vctrl)=1.16120", "v(xpll.xcore.xlf.zero)=1.16080", "v(vreg)=1.12510",
                                 "v(xpll.xvco.ring1)=0.00000"])
    record = next(line for line in deck.splitlines() if line.startswith("wrdata")).split()[2:]
    names = [name[2:-1] for name in record]
    assert names == ["ref", "fb", "clk", "vctrl", "xpll.xcore.xlf.zero", "vreg", "en", "vsupply",
                     *[f"v.{tap}" for tap in loop.TAPS.values()]]
    pll = (ROOT / "circuits/pll.spice").read_text().lower()
    for tap in loop.TAPS.values():
        cell = ".subckt pll_core" if ".xcore." in tap else ".subckt pll "
        body = pll.split(cell)[1].split(".ends")[0]
        assert any(line.split()[:1] == [tap.split(".")[-1]] for line in body.splitlines())
    assert loop.SIGNALS == ["ref", "fb", "clk", "vctrl", "zero", "vreg", "en", "isupply"]


def test_deck_takes_the_step_it_is_given(tmp_path, loop):
    image = cosim.build(tmp_path, 9, 0)
    arguments = (corner(tmp_path), calibration(), image, 1e-9, 40e-9, False, {}, 100e-9, "out.txt")
    assert "tran 2e-11 100.000000n 0 2e-11" in loop.whole_deck(*arguments).splitlines()
    assert "tran 5e-12 100.000000n 0 5e-12" in loop.whole_deck(*arguments, 5e-12).splitlines()


# STEADY-STATE RUN ON WAVEFORMS

def ramp_wave(time, edges, width, rise=60e-12, vdd=1.8):
    """Pulses of WIDTH (s) from each rising edge time, with linear edges of RISE (s)."""
    index = np.searchsorted(edges, time + rise / 2, side="right") - 1
    since = time - edges[np.clip(index, 0, None)]
    level = np.clip(0.5 + since / rise, 0, 1) * np.clip(0.5 + (width - since) / rise, 0, 1)
    return np.where(index >= 0, vdd * level, 0.0)


def clock_edges(stop, ripple, tone_dbc=-70.0):
    """CLK edges in lock from 0 to STOP (s), a -70 dBc tone and, with RIPPLE, the ripple of a tail."""
    tone = 2 * 10 ** (tone_dbc / 20) / (2 * np.pi * CLOCK)
    count = np.arange(int(stop * CLOCK) + 2)
    nominal = 0.35e-9 + count / CLOCK
    time = nominal.copy()
    for _ in range(30):
        since = np.clip(time - RELEASE, 0, None)
        angle = 2 * np.pi * settling.F_REF * time
        tail = 300e-12 * np.exp(-since / (11 * T_REF)) * (time > RELEASE)
        time = nominal + tail + tone * np.sin(angle + 0.4) + ripple * tail * np.sin(angle + 1.4)
    return time


def fake_run(stop, release, ripple):
    """Waveforms of a whole-loop run in lock that ends at STOP (s), as simulate() returns them."""
    time = np.arange(0, stop, 10e-12) + 1e-13
    first = release + T_REF / 2 + 0.04e-9
    ref = first + np.arange(-3, int((stop - first) / T_REF) + 1) * T_REF
    enable = release + 0.15e-9
    angle = 2 * np.pi * settling.F_REF * time
    waves = {
        "time": time, "ref": ramp_wave(time, ref, T_REF / 2), "fb": ramp_wave(time, ref + STATIC, 3e-9),
        "clk": ramp_wave(time, clock_edges(stop, ripple), 0.5 / CLOCK, rise=100e-12), "vctrl": np.full_like(time, 1.16),
        "zero": np.full_like(time, 1.16), "en": np.clip((time - enable) / 50e-12 + 0.5, 0, 1) * 1.8,
        "vreg": 1.125 + RIPPLE * np.sin(angle + 0.3) + 5e-3 * np.sin(9 * angle),
        # 3.6 mW over the last 8 REF cycles, 5.4 mW before them
        "isupply": np.where(time < stop - 8.25 * T_REF - 2e-9, -3e-3, -2e-3) - 1e-3 * np.sin(9 * angle),
    }
    # the supply's current shared out over the seven taps, the ring regulator's tap taking half
    for block, share in zip(("pfd", "cp", "vmon", "reg", "bufreg", "vco", "div"), (1, 1, 1, 7, 1, 2, 1)):
        waves[f"tap_{block}"] = -waves["isupply"] * share / 14
    return waves


@pytest.fixture
def simulated(monkeypatch, loop):
    asked = []
    ripple = {"value": 0.0}

    def place_reference(corner, calibration, image, preset, initial, offset, earliest, name, free=None, step=None):
        asked.append(("place", offset, initial, step))
        return 5e-9 - T_REF / 2, RELEASE

    def simulate(corner, calibration, image, ref_delay, release, preset, initial, stop, name, timeout, step=None):
        asked.append((name, stop, step))
        return fake_run(stop, release, ripple["value"])

    monkeypatch.setattr(loop, "place_reference", place_reference)
    monkeypatch.setattr(loop, "simulate", simulate)
    return asked, ripple


def test_steady_run_takes_spur_ripple_and_power_from_its_end(tmp_path, loop, simulated):
    asked, _ = simulated
    figures = loop.steady_run(corner(tmp_path), calibration(), None, settled(), free={})
    assert asked[0] == ("place", STATIC, loop.start_state(settled()), 5e-12)
    assert [entry[0] for entry in asked[1:]] == ["steady_48"]
    assert asked[1][1] == pytest.approx(RELEASE + T_REF / 2 + 48.25 * T_REF)
    assert asked[1][2] == 5e-12

    assert figures["spur"].cycles == 48
    assert figures["windows"] == figures["spur"].windows
    assert figures["windows"].steady
    assert figures["windows"].long_dbc == pytest.approx(-70.0, abs=1.0)
    assert figures["windows"].short_dbc == pytest.approx(-70.0, abs=1.0)
    assert figures["ripple"] == pytest.approx(RIPPLE, rel=0.02)
    # 1.8 GHz/V * 20 uV / 100 MHz = 3.6e-4 rad, a sideband of 1.8e-4
    assert figures["predicted"] == pytest.approx(-74.89, abs=0.2)
    assert figures["power"] == pytest.approx(3.6, abs=1e-3)
    assert figures["blocks"]["reg"] == pytest.approx(1.8, abs=1e-3) and sum(figures["blocks"].values()) == pytest.approx(3.6, abs=1e-3)
    assert list(figures["counts"]) == [9] * 32
    assert figures["first"] == pytest.approx(STATIC, abs=1e-12)
    assert figures["final"] == pytest.approx(STATIC, abs=1e-12)


def test_steady_run_goes_on_while_the_windows_disagree(tmp_path, loop, simulated):
    asked, ripple = simulated
    ripple["value"] = 0.01
    figures = loop.steady_run(corner(tmp_path), calibration(), None, settled(), free={})
    assert [entry[0] for entry in asked[1:]] == ["steady_48", "steady_96"]
    assert [entry[2] for entry in asked[1:]] == [5e-12, 5e-12]
    assert [cycles for cycles, _ in figures["spur"].attempts] == [48, 96]
    assert not figures["spur"].attempts[0][1].steady
    assert figures["windows"].steady
    assert figures["windows"].long_dbc == pytest.approx(-70.0, abs=1.0)
    assert figures["power"] == pytest.approx(3.6, abs=1e-3)


def test_end_checks_fail_on_disagreeing_windows_and_a_wrong_count(loop):
    windows = measure.SpurWindows(long_dbc=-60.0, short_dbc=-66.0, steady=False)
    failures = loop.check_end({"windows": windows, "counts": np.array([9] * 31 + [8])}, "steady-state run")
    assert len(failures) == 2
    assert "differ by more than 3 dB" in failures[0]
    assert "[9" in failures[1] and "9 expected" in failures[1]
    windows = measure.SpurWindows(long_dbc=-70.0, short_dbc=-70.5, steady=True)
    assert loop.check_end({"windows": windows, "counts": np.full(32, 9)}, "steady-state run") == []


def test_the_judged_spur_is_the_longer_window(loop, capsys):
    windows = measure.SpurWindows(long_dbc=-71.234, short_dbc=-69.876, steady=True)
    loop.print_end({"windows": windows, "ripple": 12.5e-6, "predicted": -78.9, "power": 3.9})
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert printed == {"spur_32_dbc": "-71.23", "spur_16_dbc": "-69.88", "spur_dbc": "-71.23",
                       "vreg_ripple_mv": "0.0125", "predicted_spur_dbc": "-78.90", "power_mw": "3.900"}


# REF PLACEMENT

LAG = 0.05e-9                # s, REF source's own delay
RING = 1 / CLOCK


def placement_run(ref_delay, release, stop, fb_after_ref):
    """REF from REF_DELAY, EN rising at RELEASE, FB a fixed time after each REF edge, up to STOP (s)."""
    time = np.arange(0, stop, 10e-12) + 1e-13
    ref = LAG + ref_delay + np.arange(0, int(stop / T_REF) + 1) * T_REF
    enable = release + 0.15e-9
    return {"time": time, "ref": ramp_wave(time, ref, T_REF / 2), "fb": ramp_wave(time, ref + fb_after_ref, 3e-9),
            "en": np.clip((time - enable) / 50e-12 + 0.5, 0, 1) * 1.8}


@pytest.fixture
def free():
    """A free run whose FB edges fall 5.2 ns after its REF edges."""
    return placement_run(0.0, 1.0, 60e-9, 5.2e-9)


def test_placement_runs_again_when_the_divider_starts_a_period_late(tmp_path, loop, monkeypatch, free):
    runs = []

    def simulate(corner, calibration, image, ref_delay, release, preset, initial, stop, name, timeout, step=None):
        runs.append((name, ref_delay, release, stop))
        # the first run with the release counts its first FB edge one ring period later
        late = RING if len(runs) == 1 else 0.0
        return placement_run(ref_delay, release, stop, 2e-9 + late)

    monkeypatch.setattr(loop, "simulate", simulate)
    ref_delay, release = loop.place_reference(corner(tmp_path), calibration(), None, False, {}, 2e-9, 25e-9,
                                              "prerun", free)
    assert [name for name, *_ in runs] == ["prerun_release", "prerun_release_2"]
    first_delay, first_release = runs[0][1], runs[0][2]
    assert runs[1][1] == pytest.approx((first_delay + RING) % T_REF, abs=2e-12)
    assert runs[1][2] == pytest.approx(first_release + RING, abs=2e-12)
    assert ref_delay == pytest.approx(runs[1][1], abs=2e-12)
    assert release == pytest.approx(runs[1][2], abs=2e-12)
    # each run reaches half a REF period past the FB edge it looks for
    assert runs[0][3] == pytest.approx(first_release + T_REF + 2e-9)


def test_placement_that_keeps_moving_fails(tmp_path, loop, monkeypatch, free):
    runs = []

    def simulate(corner, calibration, image, ref_delay, release, preset, initial, stop, name, timeout, step=None):
        runs.append(name)
        return placement_run(ref_delay, release, stop, 2e-9 + (RING if len(runs) % 2 else -RING))

    monkeypatch.setattr(loop, "simulate", simulate)
    with pytest.raises(loop.LoopError, match="still moved REF"):
        loop.place_reference(corner(tmp_path), calibration(), None, False, {}, 2e-9, 25e-9, "prerun", free)
    assert len(runs) == loop.PLACEMENT_RUNS
