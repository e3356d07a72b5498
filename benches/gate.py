#!/usr/bin/env python3
import re
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from viglo import clock_gate, oscillator, sequencer  # noqa: E402
from viglo.spice import SimulationError, bench_main, corner_from_env, preamble, read_wrdata, run, vco_source  # noqa: E402

TARGET = 1.0e9               # Hz, the fastest target has the shortest half period
RATIO = TARGET / sequencer.F_REF
PHASES = 16                  # CKEN phases over one CLK period, for each edge
WINDOW_PERIODS = 10          # whole CLK periods of every CKEN high and low window
EDGE = 50e-12                # s, CKEN's ramp
LEAD_PERIODS = 12            # CLK periods counted with CKEN high before the first fall
STEPS_PER_CYCLE = 100        # pulse widths
FREQUENCY_TOLERANCE = 0.01   # of the target; the two-point prediction lands within 0.1%, a band off by one 4% away
PHASE_GAP = 1.5 / PHASES     # of a period, the largest gap allowed between CKEN phases of one edge
SIGNALS = ["clk", "divck", "cken", "ring", "vbuf"]


def child_cpu():
    return resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime


def enable_points(first_fall, period, vdd, phases=PHASES, periods=WINDOW_PERIODS, edge=EDGE):
    """PWL corners of CKEN and the run's end (s): high until FIRST_FALL, then PHASES low and high windows.

    Every window lasts PERIODS periods and a further 1/(2 PHASES), so each edge lands that much later
    in the period than the one before it, and the falls and the rises each step by 1/PHASES. The
    last high window is as long as the others, so the last start is seen whole.
    """
    if not (period > 0 and first_fall > 0 and 0 < edge < period and phases >= 1 and periods >= 1):
        raise ValueError(f"CKEN needs a positive period, first fall and edge under a period, not "
                         f"{period}, {first_fall}, {edge}")
    window = (periods + 1 / (2 * phases)) * period
    points, level, moment = [(0.0, vdd)], vdd, first_fall
    for _ in range(2 * phases):
        other = 0.0 if level else vdd
        points += [(moment, level), (moment + edge, other)]
        level = other
        moment += window
    return points, moment


def deck(corner, band, vctrl, points, step, stop, name):
    """The oscillator deck of the other oscillator benches, with CKEN driven by a PWL through 1 kohm."""
    circuit = oscillator.CIRCUIT.format(
        supplies=f"vsupply vdd 0 {corner.vdd}", reg_vdd="vdd", enable_vdd="vdd", buffer_rail=oscillator.buffer_rail("vdd"),
        cell_vdd="vdd", vctrl=f"{float(vctrl):.5f}", band_sources=oscillator._band_sources(),
        wire=oscillator.WIRE_RESISTANCE, clk_load=oscillator.CLK_LOAD, divider_load=oscillator.DIVIDER_LOAD)
    corners = " ".join(f"{moment:.5e} {level:.4f}" for moment, level in points)
    driven = ("* CLOCK GATE toggled, CKEN from a logic output\n"
              f"vcken ckendrive 0 pwl({corners})\n"
              "rcken ckendrive cken 1k")
    circuit, count = re.subn(r"^\* CLOCK GATE.*\nrcken .*$", driven, circuit, flags=re.MULTILINE)
    if count != 1:
        raise SimulationError(f"the oscillator deck ties CKEN {count} times, once expected")
    levels = oscillator._bit_levels(band, corner.vdd)
    control = [f"alter vbit{bit} dc={level}" for bit, level in enumerate(levels)]
    control += [f"tran {step:.4g} {stop:.4g} 0 {step:.4g}",
                f"wrdata {name}.txt v(clk) v(divck) v(cken) v(xvco.ring1) v(vbuf)"]
    return ("* clock gate of the vco cell, CKEN toggled against CLK\n"
            + preamble(corner) + circuit
            + ".control\nset num_threads=1\n" + "\n".join(control) + "\nquit\n.endc\n.end\n")


def check_phases(gating, phases=PHASES, gap=PHASE_GAP):
    """Failures of the starting conditions: each edge of CKEN at PHASES phases spread over the period."""
    failures = []
    for label, values in (("falls", gating.fall_phases), ("rises", gating.rise_phases)):
        largest = clock_gate.largest_gap(values)
        if len(values) != phases or largest > gap:
            failures.append(f"CKEN {label} at {len(values)} phases with a largest gap of {largest:.3f} "
                            f"period, {phases} within {gap:.3f} needed")
    return failures


def gate_failures(gating, vdd):
    """Waveform facts of every failure of the gate itself."""
    facts = []
    for pulse in gating.bad_pulses:
        facts.append(f"{'high' if pulse.high else 'low'} CLK pulse at {pulse.start * 1e9:.3f} ns, "
                     f"{(pulse.stop - pulse.start) / gating.period:.3f} period, reaching {pulse.extreme:.3f} V")
    for fall, rise, stops, held in zip(gating.falls, gating.rises, gating.stops, gating.held):
        if not held:
            facts.append(f"CLK not held under {clock_gate.LOW_LEVEL * vdd:.3f} V in the CKEN-low window "
                         f"{fall * 1e9:.3f} to {rise * 1e9:.3f} ns after {stops} rising edges")
    facts += [f"DIVCK edge missing at {moment * 1e9:.3f} ns" for moment in gating.missing_divck]
    facts += [f"extra DIVCK edge at {moment * 1e9:.3f} ns" for moment in gating.extra_divck]
    return facts


def gate_run(corner, band, vctrl, period, name):
    """Figures of one run with CKEN timed on PERIOD (s), and VBUF's mean (V)."""
    first_fall = oscillator.SETTLE + LEAD_PERIODS * period
    points, stop = enable_points(first_fall, period, corner.vdd)
    step = period / STEPS_PER_CYCLE
    run(deck(corner, band, vctrl, points, step, stop + period / 2, name), name, corner.workdir)
    data = read_wrdata(Path(corner.workdir) / f"{name}.txt", SIGNALS)
    vbuf = float(np.mean(data["vbuf"][data["time"] >= oscillator.SETTLE]))
    try:
        gating = clock_gate.gate_figures(
            data["time"], data["clk"], data["divck"], data["ring"], data["cken"], corner.vdd, 0.5 * vbuf,
            oscillator.SETTLE, PHASES)
    except ValueError as garbled:
        raise SimulationError(f"{name} run: {garbled}") from None
    return gating, vbuf


def main():
    corner = corner_from_env()
    print(f"corner {corner.name}, reg schematic, bufreg schematic, vco {vco_source(corner)}, "
          f"{corner.temp:g} C, VDD {corner.vdd:g} V", flush=True)

    # LOCK POINT FOR THE FASTEST TARGET
    spent = child_cpu()
    ring = oscillator.Ring(corner, "gate_points")
    calibration = oscillator.calibrate(corner, TARGET, RATIO, ring=ring)
    vctrl = round(calibration.vctrl, 5)
    point = ring.measure([(calibration.band, vctrl)])[0]
    print(f"band = {calibration.band}")
    print(f"vctrl = {vctrl:.4f}")
    print(f"f_lock_ghz = {point.frequency / 1e9:.4f}")
    print(f"cpu_calibration_s = {child_cpu() - spent:.0f}", flush=True)
    if abs(point.frequency / TARGET - 1) > FREQUENCY_TOLERANCE:
        raise SimulationError(f"the lock point runs at {point.frequency / 1e9:.4f} GHz, "
                              f"{TARGET / 1e9:g} GHz +/- {FREQUENCY_TOLERANCE:.0%} expected")

    # CKEN AT EVERY PHASE, BOTH EDGES
    # The ring's period still moves by about 0.1% after the short count, and 20 periods a cycle
    # of CKEN turn that into a slip of 0.02 period a step. A run whose phases do not cover the
    # period is therefore made again on the mean period that the ring kept while CKEN toggled.
    period = 1 / point.frequency
    for attempt in ("gate", "gate_again"):
        spent = child_cpu()
        gating, vbuf = gate_run(corner, calibration.band, vctrl, period, attempt)
        print(f"cpu_{attempt}_s = {child_cpu() - spent:.0f}", flush=True)
        failures = check_phases(gating)
        if not failures:
            break
        print(f"{attempt} run: CKEN timed on {period * 1e12:.2f} ps while the ring ran at "
              f"{gating.window_period * 1e12:.2f} ps: {'; '.join(failures)}", flush=True)
        period = gating.window_period

    # STARTING CONDITIONS
    print(f"vbuf = {vbuf:.4f}")
    print(f"f_clk_ghz = {gating.running_frequency / 1e9:.4f}")
    print(f"f_ring_ghz = {1 / gating.period / 1e9:.4f}")
    print(f"fall_phase_gap = {clock_gate.largest_gap(gating.fall_phases):.4f}")
    print(f"rise_phase_gap = {clock_gate.largest_gap(gating.rise_phases):.4f}")
    print("window  fall/ns  phase  stop_cycles  held  rise/ns  phase  start_cycles")
    for index in range(PHASES):
        print(f"{index:6d}  {gating.falls[index] * 1e9:7.3f}  {gating.fall_phases[index]:5.3f}  "
              f"{gating.stops[index]:11d}  {int(gating.held[index]):4d}  {gating.rises[index] * 1e9:7.3f}  "
              f"{gating.rise_phases[index]:5.3f}  {gating.starts[index]:12d}")
    if abs(gating.running_frequency / TARGET - 1) > FREQUENCY_TOLERANCE:
        failures.append(f"CLK runs at {gating.running_frequency / 1e9:.4f} GHz before the first CKEN fall, "
                        f"{TARGET / 1e9:g} GHz +/- {FREQUENCY_TOLERANCE:.0%} expected")

    # FIGURES
    for fact in gate_failures(gating, corner.vdd):
        print(f"gate failure: {fact}")
    for label, widths in (("first", gating.first_pulses), ("last", gating.last_pulses)):
        if widths:
            print(f"{label}_pulse_fraction = {min(widths):.4f}")
    print(f"min_pulse_fraction = {gating.min_pulse_fraction:.4f}")
    print(f"stop_cycles = {gating.stop_cycles}")
    print(f"start_cycles = {gating.start_cycles}")
    print(f"partial_pulses = {gating.partial_pulses}")
    print(f"lost_divck_edges = {gating.lost_divck_edges}")
    print(f"held_low = {gating.held_low}")
    print(f"dropped_pulses = {gating.dropped_pulses}", flush=True)
    if failures:
        raise SimulationError("; ".join(failures))


if __name__ == "__main__":
    bench_main(main, "gate")
