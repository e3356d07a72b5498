#!/usr/bin/env python3
import re
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from viglo import clock_gate, oscillator, sequencer  # noqa: E402
from viglo.measure import edge_times  # noqa: E402
from viglo.spice import (SimulationError, bench_main, corner_at, corner_from_env, preamble, read_wrdata, run,  # noqa: E402
                         subcircuit, vco_source)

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

# START-UP
RISE = 50e-9                 # s, REGEN's rise, after the rails are seen at rest
EDGE_REGEN = 1e-9            # s, REGEN's ramp
RUN_AFTER_RISE = 5e-6        # s; VBUF takes about 3 us to reach its level
STARTUP_STEP = 25e-12        # s, largest step, four samples over a 0.1 ns pulse
PULSE_LEVEL = 0.1            # of VDD, a CLK excursion above it is a pulse
REST = 0.1                   # V, VBUF before REGEN rises, far under any threshold of the gate's logic
REST_SHARE = 0.5             # of the VREG at which the ring starts, VREG before REGEN rises
RUNNING_EDGES = 5            # ring cycles within RUNNING_SPAN that mark it running
RUNNING_SPAN = 100e-9        # s
QUIET = 0.1                  # of VDD, CKEN's highest level
SETTLED_WINDOW = 250e-9      # s, four of them end the run
SETTLED_SPREAD = 0.01        # V, VBUF's mean over each of the four windows
VBUF_MATCH = 0.02            # V, VBUF at the end against the toggle case's
RING_MATCH = 0.03            # of the lock point, the ring at the end
STARTUP_SIGNALS = ["clk", "cken", "en", "vreg", "vbuf", "ring", "gated", "gateen"]

# WHOLE-PULSE RANGE
RANGE_RESOLUTION = 0.05e9    # Hz
RANGE_SPREAD = 1.6           # bounds about the estimate of each point
RANGE_STEPS_PER_CYCLE = 60
RANGE_PERIODS = 24
RANGE_SIGNALS = ["clk", "ring"]

# FASTEST LOCK
FAST_OFFSET = 0.1            # V above the accepted range's top

# TAPER STATIC CURRENT
TAPER_TEMP = 125.0
TAPER_VDD = 1.89
TAPER_STEP = 5e-12
TAPER_RUN = 10e-9            # s after SETTLE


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


def circuit(corner, vctrl):
    """The oscillator deck of the other oscillator benches, at one VCTRL."""
    return oscillator.CIRCUIT.format(
        supplies=f"vsupply vdd 0 {corner.vdd}", reg_vdd="vdd", enable_vdd="vdd", buffer_rail=oscillator.buffer_rail("vdd"),
        cell_vdd="vdd", vctrl=f"{float(vctrl):.5f}", band_sources=oscillator._band_sources(),
        wire=oscillator.WIRE_RESISTANCE, clk_load=oscillator.CLK_LOAD, divider_load=oscillator.DIVIDER_LOAD)


def replace_once(text, pattern, lines, what):
    """TEXT with the one match of PATTERN (a line or two) replaced by LINES."""
    text, count = re.subn(pattern, lambda _: lines, text, flags=re.MULTILINE)
    if count != 1:
        raise SimulationError(f"the oscillator deck ties {what} {count} times, once expected")
    return text


def pwl(points):
    return "pwl(" + " ".join(f"{moment:.5e} {level:.4f}" for moment, level in points) + ")"


def bands(band, vdd):
    return [f"alter vbit{bit} dc={level}" for bit, level in enumerate(oscillator._bit_levels(band, vdd))]


def control(lines):
    return ".control\nset num_threads=1\n" + "\n".join(lines) + "\nquit\n.endc\n.end\n"


def deck(corner, band, vctrl, points, step, stop, name):
    """The oscillator deck with CKEN driven by a PWL through 1 kohm."""
    text = replace_once(circuit(corner, vctrl), r"^\* CLOCK GATE.*\nrcken .*$",
                        "* CLOCK GATE toggled, CKEN from a logic output\n"
                        f"vcken ckendrive 0 {pwl(points)}\n"
                        "rcken ckendrive cken 1k", "CKEN")
    lines = bands(band, corner.vdd)
    lines += [f"tran {step:.4g} {stop:.4g} 0 {step:.4g}",
              f"wrdata {name}.txt v(clk) v(divck) v(cken) v(xvco.ring1) v(vbuf)"]
    return "* clock gate of the vco cell, CKEN toggled against CLK\n" + preamble(corner) + text + control(lines)


def startup_deck(corner, band, vctrl, name, rise=RISE, stop=RISE + RUN_AFTER_RISE, step=STARTUP_STEP):
    """Both rails off and CKEN low, then REGEN raised at RISE (s) from a logic output through 1 kohm."""
    text = replace_once(circuit(corner, vctrl), r"^renable \S+ en 10k$",
                        f"venable enabledrive 0 {pwl([(0.0, 0.0), (rise, 0.0), (rise + EDGE_REGEN, corner.vdd)])}\n"
                        "renable enabledrive en 1k", "REGEN")
    text = replace_once(text, r"^\* CLOCK GATE.*\nrcken .*$",
                        "* CLOCK GATE closed, CKEN low from a logic output\n"
                        "vcken ckendrive 0 0\n"
                        "rcken ckendrive cken 1k", "CKEN")
    lines = bands(band, corner.vdd)
    lines += [f"tran {step:.4g} {stop:.4g} 0 {step:.4g}",
              f"wrdata {name}.txt v(clk) v(cken) v(en) v(vring) v(vbuf) v(xvco.ring1) v(xvco.gated) v(xvco.gateen)"]
    return "* clock gate of the vco cell from both rails off, CKEN low\n" + preamble(corner) + text + control(lines)


def range_deck(corner, runs, name):
    """CKEN high, band 0, one transient for each (vctrl, step, stop) in RUNS, writing NAME_K.txt."""
    lines = []
    for index, (vctrl, step, stop) in enumerate(runs):
        lines += ["reset"] + bands(0, corner.vdd) + [f"alter vcontrol dc={float(vctrl):.5f}",
                                                     f"tran {step:.4g} {stop:.4g} 0 {step:.4g}",
                                                     f"wrdata {name}_{index}.txt v(clk) v(xvco.ring1)",
                                                     "destroy all"]
    return ("* whole CLK pulses of the vco cell in band 0, CKEN high\n" + preamble(corner)
            + circuit(corner, runs[0][0]) + control(lines))


def taper_deck(corner, band, vctrl, name, devices):
    """CKEN high; the drain current of each of DEVICES, the fingers of the taper's first PMOS."""
    currents = " ".join(f"@{device}[id]" for device in devices)
    lines = bands(band, corner.vdd)
    lines += [f"save v(xvco.gated) v(xvco.taper1) v(vbuf) {currents}",
              f"tran {TAPER_STEP:.4g} {oscillator.SETTLE + TAPER_RUN:.4g} 0 {TAPER_STEP:.4g}",
              f"wrdata {name}.txt v(xvco.gated) v(xvco.taper1) v(vbuf) {currents}"]
    return ("* static current of the final taper's first pmos\n" + preamble(corner)
            + circuit(corner, vctrl) + control(lines))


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


def toggle_case(corner, band, vctrl, frequency, label):
    """Gating, VBUF's mean and the failures of the starting conditions of one toggle case whose
    ring runs at FREQUENCY (Hz) by its short count."""
    # The ring's period still moves by about 0.1% after the short count, and 20 periods a cycle
    # of CKEN turn that into a slip of 0.02 period a step. A run whose phases do not cover the
    # period is therefore made again on the mean period that the ring kept while CKEN toggled.
    period = 1 / frequency
    for attempt in (label, f"{label}_again"):
        spent = child_cpu()
        gating, vbuf = gate_run(corner, band, vctrl, period, attempt)
        print(f"cpu_{attempt}_s = {child_cpu() - spent:.0f}", flush=True)
        failures = check_phases(gating)
        if not failures:
            break
        print(f"{attempt} run: CKEN timed on {period * 1e12:.2f} ps while the ring ran at "
              f"{gating.window_period * 1e12:.2f} ps: {'; '.join(failures)}", flush=True)
        period = gating.window_period
    if abs(gating.running_frequency / frequency - 1) > FREQUENCY_TOLERANCE:
        failures.append(f"CLK of the {label} case runs at {gating.running_frequency / 1e9:.4f} GHz before the "
                        f"first CKEN fall, {frequency / 1e9:.4f} GHz +/- {FREQUENCY_TOLERANCE:.0%} expected")
    return gating, vbuf, [f"{label} case: {failure}" for failure in failures]


def print_case(gating, vbuf, vdd, suffix):
    print(f"vbuf_{suffix} = {vbuf:.4f}")
    print(f"f_clk_ghz_{suffix} = {gating.running_frequency / 1e9:.4f}")
    print(f"f_ring_ghz_{suffix} = {1 / gating.period / 1e9:.4f}")
    print(f"fall_phase_gap_{suffix} = {clock_gate.largest_gap(gating.fall_phases):.4f}")
    print(f"rise_phase_gap_{suffix} = {clock_gate.largest_gap(gating.rise_phases):.4f}")
    print(f"{suffix} case")
    print("window  fall/ns  phase  stop_cycles  held  rise/ns  phase  start_cycles")
    for index in range(PHASES):
        print(f"{index:6d}  {gating.falls[index] * 1e9:7.3f}  {gating.fall_phases[index]:5.3f}  "
              f"{gating.stops[index]:11d}  {int(gating.held[index]):4d}  {gating.rises[index] * 1e9:7.3f}  "
              f"{gating.rise_phases[index]:5.3f}  {gating.starts[index]:12d}")
    for fact in gate_failures(gating, vdd):
        print(f"gate failure, {suffix} case: {fact}")
    for label, widths in (("first", gating.first_pulses), ("last", gating.last_pulses)):
        if widths:
            print(f"{label}_pulse_fraction_{suffix} = {min(widths):.4f}")
    print(f"min_pulse_fraction_{suffix} = {gating.min_pulse_fraction:.4f}")
    for name in clock_gate.WORST:
        if name != "min_pulse_fraction":
            print(f"{name}_{suffix} = {int(getattr(gating, name))}")


def startup_checks(data, vdd, rise, frequency, vbuf_level):
    """Figures and failed conditions of the start-up run's waveforms (time, clk, cken, en, vreg, vbuf, ring, gated).

    VBUF rests at 0 and VREG under REST_SHARE of the level at which the ring starts, the ring still,
    until REGEN rises at RISE (s), CKEN stays low, and at the end the ring runs at the toggle case's
    FREQUENCY (Hz) and VBUF stands at VBUF_LEVEL (V), flat over the last
    four SETTLED_WINDOWs.
    """
    time = data["time"]
    failures, figures = [], {}
    before = time <= rise
    if not np.any(before) or time[0] > 0 or time[-1] < rise + 4 * SETTLED_WINDOW:
        raise SimulationError(f"the start-up run spans {time[0] * 1e9:.1f} to {time[-1] * 1e9:.1f} ns, "
                              f"too short for REGEN's rise at {rise * 1e9:.1f} ns and the settled windows")

    # STARTING STATE
    # The disabled regulator's pass device leaks VREG up to 0.19 V at ss, 125 C, where the ring
    # starts near 0.57 V, so VREG is judged against the level at which the ring started in this run.
    vreg, ring = data["vreg"], data["ring"]
    rising = time[1:][(ring[:-1] < 0.5 * vreg[:-1]) & (ring[1:] >= 0.5 * vreg[1:])]
    running = [edge for edge, later in zip(rising, rising[RUNNING_EDGES - 1:]) if later - edge <= RUNNING_SPAN]
    figures["vreg_at_rest_v"] = float(np.max(vreg[before]))
    figures["vreg_ring_start_v"] = float(np.interp(running[0], time, vreg)) if running else float("nan")
    figures["ring_edges_at_rest"] = int(np.count_nonzero(rising <= rise))
    if not running or running[0] <= rise:
        failures.append("the ring is not seen to start after REGEN rises")
    elif figures["vreg_at_rest_v"] > REST_SHARE * figures["vreg_ring_start_v"]:
        failures.append(f"VREG reaches {figures['vreg_at_rest_v']:.3f} V before REGEN rises, under {REST_SHARE:g} of "
                        f"the {figures['vreg_ring_start_v']:.3f} V at which the ring starts needed")
    if figures["ring_edges_at_rest"] > 1:
        failures.append(f"the ring makes {figures['ring_edges_at_rest']} cycles before REGEN rises, none expected")
    figures["vbuf_at_rest_v"] = float(np.max(np.abs(data["vbuf"][before])))
    if figures["vbuf_at_rest_v"] > REST:
        failures.append(f"VBUF reaches {figures['vbuf_at_rest_v']:.3f} V before REGEN rises, under {REST} V needed")
    figures["en_at_rest_v"] = float(np.max(data["en"][before]))
    if figures["en_at_rest_v"] > QUIET * vdd:
        failures.append(f"REGEN reaches {figures['en_at_rest_v']:.3f} V before it is raised")
    if np.min(data["en"][time >= rise + 10 * EDGE_REGEN]) < 0.9 * vdd:
        failures.append("REGEN does not stay high after it is raised")
    figures["cken_highest_v"] = float(np.max(data["cken"]))
    if figures["cken_highest_v"] > QUIET * vdd:
        failures.append(f"CKEN reaches {figures['cken_highest_v']:.3f} V, under {QUIET * vdd:.3f} V needed throughout")

    # RING AT THE END
    end = time[-1]
    tail = time >= end - 2 * SETTLED_WINDOW
    try:
        ring_edges = edge_times(time[tail], data["ring"][tail],
                                0.5 * (np.min(data["ring"][tail]) + np.max(data["ring"][tail])), minimum=3)
        figures["f_ring_end_ghz"] = float((ring_edges.size - 1) / (ring_edges[-1] - ring_edges[0])) / 1e9
    except ValueError:
        figures["f_ring_end_ghz"] = 0.0
    # VREG still creeps by a few mV for microseconds as the regulator's bias filter charges, and
    # the ring ran at 0.991 of the lock point 4.5 us after REGEN at tt, so the match is looser here.
    if abs(figures["f_ring_end_ghz"] * 1e9 / frequency - 1) > RING_MATCH:
        failures.append(f"the ring runs at {figures['f_ring_end_ghz']:.4f} GHz at the end, "
                        f"{frequency / 1e9:.4f} GHz +/- {RING_MATCH:.0%} expected")

    # VBUF SETTLED
    means = [oscillator.window_mean(time, data["vbuf"], end - (index + 1) * SETTLED_WINDOW, end - index * SETTLED_WINDOW)
             for index in range(4)]
    figures["vbuf_end"] = means[0]
    figures["vbuf_end_spread_mv"] = (max(means) - min(means)) * 1e3
    if figures["vbuf_end_spread_mv"] > SETTLED_SPREAD * 1e3:
        failures.append(f"VBUF moves by {figures['vbuf_end_spread_mv']:.1f} mV over the last "
                        f"{4 * SETTLED_WINDOW * 1e9:.0f} ns, under {SETTLED_SPREAD * 1e3:g} mV needed")
    if abs(means[0] - vbuf_level) > VBUF_MATCH:
        failures.append(f"VBUF ends at {means[0]:.4f} V, {vbuf_level:.4f} V +/- {VBUF_MATCH * 1e3:g} mV "
                        "of the toggle case expected")
    near = np.flatnonzero(np.abs(data["vbuf"] - means[0]) > SETTLED_SPREAD)
    figures["vbuf_settle_us"] = float((time[near[-1]] - rise) * 1e6) if near.size else 0.0

    # PULSES
    # GATED's peak shows how near the taper came to passing a pulse.
    figures["gated_peak_v"] = float(np.max(data["gated"]))
    # the NAND's enable, which the clear holds low while VBUF rises
    figures["gateen_peak_v"] = float(np.max(data["gateen"]))
    pulses = clock_gate.excursions(time, data["clk"], PULSE_LEVEL * vdd)
    figures["startup_pulses"] = len(pulses)
    return figures, pulses, failures


def startup_case(corner, band, vctrl, frequency, vbuf_level):
    name = "gate_startup"
    run(startup_deck(corner, band, vctrl, name), name, corner.workdir)
    data = read_wrdata(Path(corner.workdir) / f"{name}.txt", STARTUP_SIGNALS)
    try:
        return startup_checks(data, corner.vdd, RISE, frequency, vbuf_level)
    except ValueError as garbled:
        raise SimulationError(f"{name} run: {garbled}") from None


def range_run(corner, vctrls, bounds, name):
    """For each of VCTRLS, a RangePoint or a SimulationError and the frequency (Hz) the run showed, if any.

    One batched run, each point within its BOUNDS (Hz).
    """
    runs = [(vctrl, 1 / (RANGE_STEPS_PER_CYCLE * fastest), oscillator.SETTLE + (RANGE_PERIODS + 2) / slowest)
            for vctrl, (slowest, fastest) in zip(vctrls, bounds)]
    run(range_deck(corner, runs, name), name, corner.workdir)
    results = []
    for index, (vctrl, (slowest, fastest)) in enumerate(zip(vctrls, bounds)):
        data = read_wrdata(Path(corner.workdir) / f"{name}_{index}.txt", RANGE_SIGNALS)
        try:
            point = clock_gate.range_point(vctrl, data["time"], data["clk"], data["ring"], corner.vdd,
                                           oscillator.SETTLE, RANGE_PERIODS)
        except ValueError as garbled:
            results.append((SimulationError(f"{name} point {index} at {vctrl:.4f} V: {garbled}"), None))
            continue
        if not slowest <= point.frequency <= fastest:
            results.append((SimulationError(
                f"{name} point {index} at {vctrl:.4f} V runs at {point.frequency / 1e9:.3f} GHz, "
                f"outside the {slowest / 1e9:.3f} to {fastest / 1e9:.3f} GHz its run resolves"), point.frequency))
            continue
        results.append((point, point.frequency))
    return results


def range_points(corner, estimate, vctrls, name):
    """RangePoints of band 0 at VCTRLS, one batched run within RANGE_SPREAD of ESTIMATE's frequencies.

    The estimate carries the ring's rise with VCTRL on past the regulator's drop-out, where the ring
    stops speeding up. A point that leaves its bounds is run once more, NAME_retry, within the
    oscillator's retry spread of the frequency it showed (or far wider bounds where it gave too few
    cycles for one), and fails if it fails there too.
    """
    bounds = [oscillator.around([estimate(0, vctrl)], RANGE_SPREAD)[0] for vctrl in vctrls]
    first = range_run(corner, vctrls, bounds, name)

    def rerun(failed, wider, retry):
        return [result for result, _ in range_run(corner, [vctrls[index] for index in failed], wider, retry)]

    return oscillator.retry_failed([result for result, _ in first], [shown for _, shown in first], bounds,
                                   rerun, name)


def range_vctrls(vdd):
    """Coarse VCTRLs of the whole-pulse search: Vmid, the window's top, VDD and halfway between the last two."""
    middle = sequencer.preset_taps(vdd)[0]
    top = sequencer.window(vdd)[1]
    return [round(float(vctrl), 4) for vctrl in (middle, top, 0.5 * (top + vdd), vdd)]


def header_at(corner, temp, vdd, name):
    """The corner's process at another temperature and VDD: a copy of its header with .temp changed."""
    return corner_at(corner, temp, name, vdd)


def taper_devices(netlist):
    """ngspice names of the taper's first PMOS in the vco cell of NETLIST, a finger a device.

    The schematic names it XTAPER1P and the extraction numbers its fingers, so each is found by its
    nodes: gate GATED, one end TAPER1 and the other VDD, in either order.
    """
    devices = []
    for line in subcircuit(netlist, "vco").splitlines():
        fields = line.split()
        if len(fields) < 6 or not fields[0].lower().startswith("x"):
            continue
        name, drain, gate, source, _, model = (field.lower() for field in fields[:6])
        if "pfet" in model and gate == "gated" and {drain, source} == {"taper1", "vdd"}:
            devices.append(f"m.xvco.{name}.m{model}")
    if not devices:
        raise SimulationError("no pmos from VDD to TAPER1 under GATED in the vco cell")
    return devices


def taper_case(corner, band, vctrl):
    """Mean and largest static current (A) of XTAPER1P while GATED is high, VBUF's mean and GATED's peak (V)."""
    name = "gate_taper"
    hot = header_at(corner, TAPER_TEMP, TAPER_VDD, name)
    devices = taper_devices(Path(corner.netlist).read_text())
    run(taper_deck(hot, band, vctrl, name, devices), name, corner.workdir)
    fingers = [f"current{index}" for index in range(len(devices))]
    data = read_wrdata(Path(corner.workdir) / f"{name}.txt", ["gated", "taper1", "vbuf", *fingers])
    # BSIM4 gives a finger's current the same sign whichever end the netlist names its drain
    data["current"] = sum(np.abs(data[finger]) for finger in fingers)
    settled = data["time"] >= oscillator.SETTLE
    try:
        mean, largest = clock_gate.plateau_current(data["time"], data["gated"], data["vbuf"], data["taper1"],
                                                   data["current"], oscillator.SETTLE, hot.vdd)
    except ValueError as garbled:
        raise SimulationError(f"{name} run: {garbled}") from None
    return devices, mean, largest, float(np.mean(data["vbuf"][settled])), float(np.max(data["gated"][settled]))


def main():
    corner = corner_from_env()
    print(f"corner {corner.name}, reg schematic, bufreg schematic, vco {vco_source(corner)}, "
          f"{corner.temp:g} C, VDD {corner.vdd:g} V", flush=True)

    # LOCK POINT FOR THE FASTEST TARGET
    spent = child_cpu()
    ring = oscillator.Ring(corner, "gate_points")
    calibration = oscillator.calibrate(corner, TARGET, RATIO, ring=ring)
    band, vctrl = calibration.band, round(calibration.vctrl, 5)
    point = ring.measure([(band, vctrl)])[0]
    print(f"band = {band}")
    print(f"vctrl = {vctrl:.4f}")
    print(f"f_lock_ghz = {point.frequency / 1e9:.4f}")
    print(f"cpu_calibration_s = {child_cpu() - spent:.0f}", flush=True)
    if abs(point.frequency / TARGET - 1) > FREQUENCY_TOLERANCE:
        raise SimulationError(f"the lock point runs at {point.frequency / 1e9:.4f} GHz, "
                              f"{TARGET / 1e9:g} GHz +/- {FREQUENCY_TOLERANCE:.0%} expected")

    # NORMAL CASE, CKEN AT EVERY PHASE
    gating, vbuf, failures = toggle_case(corner, band, vctrl, point.frequency, "gate")
    print_case(gating, vbuf, corner.vdd, "normal")
    cases = {"normal": gating}

    # FASTEST LOCK, THE SAME BAND AT THE ACCEPTED RANGE'S TOP
    fast_vctrl = round(sequencer.accepted_range(corner.vdd)[1] + FAST_OFFSET, 5)
    fast_point = ring.measure([(band, fast_vctrl)])[0]
    print(f"vctrl_fast = {fast_vctrl:.4f}")
    print(f"f_lock_ghz_fast = {fast_point.frequency / 1e9:.4f}", flush=True)
    fast, fast_vbuf, fast_failures = toggle_case(corner, band, fast_vctrl, fast_point.frequency, "gate_fast")
    print_case(fast, fast_vbuf, corner.vdd, "fast")
    cases["fast"] = fast
    failures += fast_failures

    # START-UP FROM BOTH RAILS OFF
    spent = child_cpu()
    startup, pulses, startup_failures = startup_case(corner, band, vctrl, point.frequency, vbuf)
    print(f"cpu_startup_s = {child_cpu() - spent:.0f}")
    for pulse in pulses[:20]:
        print(f"start-up pulse at {pulse.start * 1e9:.3f} ns, {(pulse.stop - pulse.start) * 1e12:.0f} ps "
              f"above {PULSE_LEVEL * corner.vdd:.3f} V, reaching {pulse.extreme:.3f} V")
    if len(pulses) > 20:
        print(f"start-up pulses: {len(pulses) - 20} more, the last at {pulses[-1].start * 1e9:.3f} ns")
    for name, value in startup.items():
        if name != "startup_pulses":
            print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    failures += [f"start-up case: {failure}" for failure in startup_failures]

    # WHOLE-PULSE RANGE IN BAND 0
    spent = child_cpu()
    batches = []

    def evaluate(vctrls):
        batches.append(vctrls)
        return range_points(corner, ring.estimate(), vctrls, f"gate_range_{len(batches)}")

    best, points = clock_gate.whole_pulse_search(evaluate, range_vctrls(corner.vdd), RANGE_RESOLUTION)
    print(f"cpu_range_s = {child_cpu() - spent:.0f}")
    print("range  vctrl/V  f/GHz  shortest  whole")
    for index, entry in enumerate(points):
        print(f"{index:5d}  {entry.vctrl:7.4f}  {entry.frequency / 1e9:5.3f}  {entry.shortest:8.4f}  {int(entry.whole):5d}")
    if all(entry.whole for entry in points):
        print("every point whole, up to VCTRL at VDD")
    print(f"whole_pulse_vctrl = {best.vctrl:.4f}")
    print(f"whole_pulse_ghz = {best.frequency / 1e9:.4f}", flush=True)

    # TAPER STATIC CURRENT
    spent = child_cpu()
    devices, mean, largest, hot_vbuf, gated_peak = taper_case(corner, band, vctrl)
    print(f"cpu_taper_s = {child_cpu() - spent:.0f}")
    print(f"taper devices {' '.join(devices)} at {TAPER_TEMP:g} C, VDD {TAPER_VDD:g} V")
    print(f"taper_vbuf = {hot_vbuf:.4f}")
    print(f"taper_gate_peak_v = {gated_peak:.4f}")
    print(f"taper_static_ua = {mean * 1e6:.3f}")
    print(f"taper_static_peak_ua = {largest * 1e6:.3f}", flush=True)

    # FIGURES, THE WORSE OF THE TWO TOGGLE CASES
    worst = clock_gate.worst_figures(cases)
    print(f"min_pulse_fraction = {worst['min_pulse_fraction']:.4f}")
    for name, value in worst.items():
        if name != "min_pulse_fraction":
            print(f"{name} = {int(value)}")
    print(f"startup_pulses = {startup['startup_pulses']}", flush=True)
    if failures:
        raise SimulationError("; ".join(failures))


if __name__ == "__main__":
    bench_main(main, "gate")
