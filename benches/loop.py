"""Closed loop in integer mode at 900 MHz: the settling run, then the whole loop on transistors from its end."""

import argparse
import os
import resource
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from viglo import cosim, measure, oscillator, settling
from viglo.spice import ROOT, SimulationError, bench_main, corner_from_env, read_wrdata, run, vco_source

N, F = 9, 0
TARGET = 900e6
RATIO = N + F / 2**20
T_REF = settling.T_REF
CLK_LOAD = "200f"
STEP = 20e-12                # s, 50 points a cycle at 1 GHz
SPUR_STEP = 5e-12            # s, 200 points a cycle at 1 GHz, as for jitter
KICK = "xpll.xvco.ring1"
FILTER_NODE = "xpll.xcore.xlf.zero"

IN_LOCK_ERROR = 200e-12      # s, REF ahead of its FB edge by this much more than in lock
IN_LOCK_START = 25e-9        # s, earliest first REF edge of a transistor run from the settling run's end
PLACEMENT_RUNS = 3           # runs with the release that place REF against its FB edge, at most
IN_LOCK_CYCLES = 10
COUNT_CYCLES = 8             # the last REF cycles of the ten-cycle run whose CLK edges are counted
POWER_CYCLES = 8             # the last REF cycles of a run for power
SIGNALS = ["ref", "fb", "clk", "vctrl", "zero", "vreg", "en", "isupply"]
# each block's supply tap in the pll, as the deck records it
TAPS = {"pfd": "xpll.xcore.vtap_pfd", "cp": "xpll.xcore.vtap_cp", "vmon": "xpll.xcore.vtap_vmon",
        "reg": "xpll.xcore.vtap_reg", "bufreg": "xpll.vtap_bufreg", "vco": "xpll.vtap_vco", "div": "xpll.vtap_div"}


class LoopError(SimulationError):
    pass


def child_cpu():
    return resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime


def report(name, value, digits=4):
    print(f"{name} = {value:.{digits}f}", flush=True)


# WHOLE LOOP ON TRANSISTORS

DECK = """\
* whole loop on transistors, integer mode N = {n}
{head}{static}

* RATIO from the modulator and ratio register, through kit buffers
{cosim}
{ratio_buffers}

* LOOP
xpll ref en regen pre s0 s1 p0 p1 p2 p3 b0 b1 b2 b3 cken i0 i1 i2 i3 i4 i5 i6 clk fb phok whi wlo vctrl vreg vbuf vdd 0 pll
cload clk 0 {clk_load}

.ic {initial}
* reltol of 3e-3 cuts Newton iterations by a third; edge times still resolve to about 1 ps.
* KLU took about 30% less CPU than the default solver on a 30 ns trial of this deck.
.options method=trap reltol=3e-3 klu
.save v(ref) v(fb) v(clk) v(vctrl) v({filter_node}) v(vreg) v(en) i(vsupply) {taps}
.control
set num_threads=1
tran {step} {stop} 0 {step}
wrdata {data} v(ref) v(fb) v(clk) v(vctrl) v({filter_node}) v(vreg) v(en) i(vsupply) {taps}
quit
.endc
.end
"""


def static_sources(corner, band, code):
    lines = [settling.static_bits("s", 0, 2, corner.vdd)]
    lines.append(settling.static_bits("b", band, 4, corner.vdd))
    lines.append(settling.static_bits("i", code, 7, corner.vdd))

    # clock gate open, so spur and power include it
    lines.append(f"vcken ckensource 0 {corner.vdd}")
    lines.append(f"rcken ckensource cken {settling.REGISTER_RESISTANCE:g}")
    return "\n".join(lines)


def whole_deck(corner, calibration, image, ref_delay, release, preset, initial, stop, data, step=STEP):
    """The pll on transistors; PRESET holds VCTRL at Vmid through vmon until the release."""
    lines = cosim.deck_lines(image, ref="ref", fb="fb", en="en", p=[f"pd{bit}" for bit in range(4)], vdd=corner.vdd)
    buffers = "\n".join(f"xpbuf{bit} pd{bit} 0 0 vddl vddl p{bit} sky130_fd_sc_hd__buf_1" for bit in range(4))
    return DECK.format(
        n=N, head=settling.head(corner, ref_delay, release, preset),
        static=static_sources(corner, calibration.band, calibration.code), cosim="\n".join(lines),
        ratio_buffers=buffers, clk_load=CLK_LOAD, filter_node=FILTER_NODE,
        initial=" ".join(f"v({node})={value:.5f}" for node, value in initial.items()),
        step=f"{step:g}", stop=settling.seconds(stop), data=data,
        taps=" ".join(f"i(v.{tap})" for tap in TAPS.values()))


def simulate(corner, calibration, image, ref_delay, release, preset, initial, stop, name, timeout, step=STEP):
    deck = whole_deck(corner, calibration, image, ref_delay, release, preset, initial, stop, f"{name}.txt", step)
    run(deck, name, corner.workdir, timeout=timeout)
    return read_wrdata(corner.workdir / f"{name}.txt", SIGNALS + [f"tap_{block}" for block in TAPS])


def free_run(corner, calibration, image, preset, initial, stop, name, step=STEP):
    """The loop with the detector off until STOP (s): FB edges to place REF on, from the oscillator alone."""
    return simulate(corner, calibration, image, 0.0, 1.0, preset, initial, stop, name, 1800, step)


def free_frequency(data, vdd, settle=10e-9):
    """CLK frequency (Hz) of a free run, N times its FB rate after the ring has started."""
    fb = measure.edge_times(data["time"], data["fb"], vdd / 2)
    fb = fb[fb > settle]
    if fb.size < 2:
        raise LoopError(f"fewer than two FB edges after {settle * 1e9:g} ns in the free run")
    return N * (fb.size - 1) / (fb[-1] - fb[0])


def place_reference(corner, calibration, image, preset, initial, offset, earliest, name, free=None, step=STEP):
    """REF delay and release so that the first REF edge after release leads its FB edge by OFFSET.

    A free run (the detector off) gives the FB edges; FREE is one made already from the same start,
    at least earliest + offset + 2 REF periods long. The release is the falling REF edge half a
    period before, as in the settling run, and a second short run with the release corrects the
    placement for what the release itself does to that FB edge. That run takes the STEP of the run
    being placed: the ring runs about 0.07% slower at 20 ps than at 5 ps, 17 ps over 25 ns.
    """
    stop = earliest + offset + 2 * T_REF
    data = free if free is not None else free_run(corner, calibration, image, preset, initial, stop, name, step)
    if data["time"][-1] < stop - 1e-12:
        raise LoopError(f"the free run ends at {data['time'][-1] * 1e9:.1f} ns, {stop * 1e9:.1f} ns needed")
    half = corner.vdd / 2
    ref = measure.edge_times(data["time"], data["ref"], half)
    fb = measure.edge_times(data["time"], data["fb"], half)
    lag = float(np.median(ref - np.arange(ref.size) * T_REF))
    later = fb[fb > earliest + offset]
    if later.size == 0:
        raise LoopError(f"no FB edge after {earliest * 1e9:g} ns in the placement run {name}")
    first = later[0] - offset
    ref_delay, release = (first - lag) % T_REF, first - lag - T_REF / 2

    # CORRECTION FOR THE RELEASE ITSELF
    # The divider starts from whatever state the first REF edges leave in it, so a run with REF
    # moved can count its first FB edge one ring period later or earlier than the free run. Each
    # run reaches half a REF period past the FB edge sought, and a correction of more than the
    # settling run's tolerance is run again at the corrected placement.
    for attempt in range(PLACEMENT_RUNS):
        run_name = f"{name}_release" if attempt == 0 else f"{name}_release_{attempt + 1}"
        data = simulate(corner, calibration, image, ref_delay, release, preset, initial,
                        release + T_REF + offset, run_name, 1800, step)
        ref = measure.edge_times(data["time"], data["ref"], half)
        fb = measure.edge_times(data["time"], data["fb"], half)
        enable = measure.edge_times(data["time"], data["en"], half, minimum=1)
        shift = measure.first_offset(ref, fb, enable[0]) - offset
        ref_delay, release = (ref_delay + shift) % T_REF, release + shift
        if abs(shift) <= settling.PHASE_TOLERANCE:
            return ref_delay, release
    raise LoopError(f"the placement run {name} still moved REF by {shift * 1e9:.3f} ns after "
                    f"{PLACEMENT_RUNS} runs with the release")


def run_edges(data, vdd):
    """REF edges from the release on, FB and CLK edges, and the release (s) of a whole-loop run."""
    half = vdd / 2
    enable = measure.edge_times(data["time"], data["en"], half, minimum=1)
    ref = measure.edge_times(data["time"], data["ref"], half)
    fb = measure.edge_times(data["time"], data["fb"], half)
    clk = measure.edge_times(data["time"], data["clk"], half)
    return ref[ref > enable[0]], fb, clk, float(enable[0])


def end_figures(data, ref, clk, vdd, kv):
    """CLK count, spur windows, VREG ripple and power over the end of a whole-loop run.

    The run ends at its last REF edge. Spur, ripple and count take the last SPUR_CYCLES REF cycles,
    power the last POWER_CYCLES, and the spur that the ripple predicts uses the calibration's KV.
    """
    stop = ref[-1]
    windows = measure.spur_windows(clk[clk <= stop], settling.F_REF)
    counts = measure.edges_per_cycle(ref, clk[clk <= stop + T_REF / 4], measure.SPUR_CYCLES)
    ripple = measure.tone_amplitude(data["time"], data["vreg"], settling.F_REF, measure.SPUR_CYCLES, stop)
    supply = np.full_like(data["time"], vdd)
    power = measure.supply_power_mw(data["time"], supply, data["isupply"], settling.F_REF, POWER_CYCLES, stop)
    # a tap's current flows into its block, the supply source's out of its positive terminal
    blocks = {block: measure.supply_power_mw(data["time"], supply, -data[f"tap_{block}"], settling.F_REF,
                                             POWER_CYCLES, stop)
              for block in TAPS}
    return {"windows": windows, "counts": counts, "ripple": ripple, "power": power, "blocks": blocks,
            "predicted": measure.ripple_spur_dbc(kv, ripple, settling.F_REF)}


def start_state(settled):
    """Node voltages of the settling run's end: VCTRL on C2, C1 behind the zero, and VREG."""
    return {"vctrl": settled.vctrl, FILTER_NODE: settled.vzero, "vreg": settled.vreg, KICK: 0.0}


def in_lock_run(corner, calibration, image, settled, free):
    """Ten REF cycles of the whole loop from the settling run's final state, REF a little early."""
    initial = start_state(settled)
    offset = settled.lock.offset + IN_LOCK_ERROR if settled.lock else IN_LOCK_ERROR
    ref_delay, release = place_reference(
        corner, calibration, image, False, initial, offset, IN_LOCK_START, "transistor_prerun", free)
    first = release + T_REF / 2
    stop = first + IN_LOCK_CYCLES * T_REF + T_REF / 4
    data = simulate(corner, calibration, image, ref_delay, release, False, initial, stop, "transistor", 1800)

    ref, fb, clk, enable = run_edges(data, corner.vdd)
    error = measure.first_offset(ref, fb, enable)
    settled_offset = settled.lock.offset if settled.lock else 0.0
    correction = measure.step_across(data["time"], data["vctrl"], ref[0] - 0.3e-9, ref[1] - 0.3e-9)
    counts = measure.edges_per_cycle(ref, clk[clk <= ref[-1] + T_REF / 4], COUNT_CYCLES)
    return {"error": error, "asked": error - settled_offset, "correction": correction, "counts": counts}


def steady_run(corner, calibration, image, settled, free):
    """The whole loop from the settling run's steady state, as long as its spur needs.

    REF leads FB by the settling run's static offset and nothing more. Each run of
    measure.SPUR_RUN_CYCLES starts from the same placement; a longer one follows only when the
    spur windows of the shorter disagree. The loop repeats itself every REF cycle in lock, and so
    do the errors of its time steps and of edge times interpolated between them. At a 20 ps step
    they read the spur 4 to 7 dB above a 5 ps run, which a 2.5 ps run matched within 0.5 dB, so
    these runs take the step for jitter.
    """
    initial = start_state(settled)
    offset = settled.lock.offset
    ref_delay, release = place_reference(
        corner, calibration, image, False, initial, offset, IN_LOCK_START, "steady_prerun", free, SPUR_STEP)
    first = release + T_REF / 2

    def run(cycles):
        stop = first + cycles * T_REF + T_REF / 4
        data = simulate(corner, calibration, image, ref_delay, release, False, initial, stop, f"steady_{cycles}",
                        6 * 3600, SPUR_STEP)
        ref, fb, clk, enable = run_edges(data, corner.vdd)
        if ref.size != cycles + 1:
            raise LoopError(f"{ref.size} REF edges after release in the run of {cycles} REF cycles")
        return clk[clk <= ref[-1]], (data, ref, fb, clk, enable)

    spur = measure.steady_spur(run, reference=settling.F_REF)
    data, ref, fb, clk, enable = spur.result
    figures = end_figures(data, ref, clk, corner.vdd, calibration.kv)
    _, offsets = measure.offsets_after(ref, fb, enable)
    final = float(np.mean(offsets[-measure.SPUR_CHECK_CYCLES:]))
    figures.update(spur=spur, first=offsets[0], offset=offset, final=final, span=float(np.ptp(offsets)))
    return figures


def full_run(corner, calibration, image, run_after=settling.RUN_AFTER_RELEASE):
    """The whole loop from the sequencer's release to RUN_AFTER (s) later, on transistors."""
    initial = {KICK: 0.0}
    ref_delay, release = place_reference(
        corner, calibration, image, True, initial, settling.PHASE_ERROR, settling.FIRST_REFERENCE, "full_prerun")
    stop = release + run_after + T_REF / 2
    data = simulate(corner, calibration, image, ref_delay, release, True, initial, stop, "full", 6 * 3600)
    setup = settling.Setup(n=N, fraction=F, code=calibration.code, ref_delay=ref_delay, release=release, stop=stop)
    return settling.evaluate(data, setup, corner.vdd), data


# PLOT

def plot(data, release, lock_us, title, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    time = (data["time"] - release) * 1e6
    figure, axis = plt.subplots(figsize=(6, 3.2), dpi=100)
    axis.plot(time, data["vctrl"], linewidth=0.4, color="lightsteelblue", label="VCTRL")

    # mean over each REF cycle, which hides the pump's ripple
    cycle = np.floor((data["time"] - release) / T_REF).astype(int)
    weight = np.gradient(data["time"])
    whole = cycle >= 0
    counts = np.bincount(cycle[whole], weights=weight[whole])
    sums = np.bincount(cycle[whole], weights=(data["vctrl"] * weight)[whole])
    kept = counts > 0
    centres = (np.flatnonzero(kept) + 0.5) * T_REF * 1e6
    axis.plot(centres, sums[kept] / counts[kept], linewidth=1.0, color="navy", label="mean over a REF cycle")

    if lock_us is not None:
        axis.axvline(lock_us, color="gray", linestyle="--", linewidth=0.8, label=f"lock, {lock_us:.2f} us")
    axis.set_xlabel("time from release (us)")
    axis.set_ylabel("VCTRL (V)")
    axis.legend(fontsize=7, loc="lower right")
    axis.set_title(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(path)


# BENCH

def print_settling(result, label):
    print(f"{label}:", flush=True)
    report("start_error_mhz", (result.start_frequency - TARGET) / 1e6, 2)
    report("first_offset_ns", result.first_offset * 1e9, 4)
    if result.lock:
        report("lock_us", result.lock.time_us)
        report("static_offset_ps", result.lock.offset * 1e12, 1)
    else:
        print(f"no lock: {result.failure}", flush=True)
    report("final_vctrl_v", result.vctrl)
    report("final_vzero_v", result.vzero)
    report("final_vreg_v", result.vreg)


def print_counts(counts, name="clk_edges_per_ref"):
    if counts.min() == counts.max():
        print(f"{name} = {int(counts[0])}", flush=True)
    else:
        print(f"CLK edges per REF cycle: {counts.tolist()}", flush=True)


def print_end(figures):
    windows = figures["windows"]
    report("spur_32_dbc", windows.long_dbc, 2)
    report("spur_16_dbc", windows.short_dbc, 2)
    report("spur_dbc", windows.long_dbc, 2)
    report("vreg_ripple_mv", figures["ripple"] * 1e3, 4)
    report("predicted_spur_dbc", figures["predicted"], 2)
    report("power_mw", figures["power"], 3)
    for block, power in figures.get("blocks", {}).items():
        report(f"power_{block}_mw", power, 3)


def check_end(figures, label):
    failures = []
    windows = figures["windows"]
    if not windows.steady:
        failures.append(f"{label}: spur over the last {measure.SPUR_CYCLES} REF cycles {windows.long_dbc:.2f} dBc "
                        f"and over the last {measure.SPUR_CHECK_CYCLES} {windows.short_dbc:.2f} dBc differ by more "
                        f"than {measure.SPUR_AGREEMENT:g} dB")
    if np.any(figures["counts"] != N):
        failures.append(f"{label}: CLK edges per REF cycle {figures['counts'].tolist()}, {N} expected")
    return failures


def check_start(result):
    if abs(result.first_offset - settling.PHASE_ERROR) > settling.PHASE_TOLERANCE:
        return (f"first REF edge after release leads FB by {result.first_offset * 1e9:.4f} ns, "
                f"{settling.PHASE_ERROR * 1e9:g} ns +/- {settling.PHASE_TOLERANCE * 1e12:g} ps expected")
    return ""


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--full", action="store_true", help="the whole loop on transistors from release to lock")
    arguments = parser.parse_args()
    # The loop-full make target goes through this bench's entry, so it asks by environment.
    full = arguments.full or os.environ.get("VIGLO_LOOP_RUN") == "full"
    corner = corner_from_env()
    failures = []

    # CALIBRATION on this corner's short oscillator runs
    spent = child_cpu()
    calibration = oscillator.calibrate(corner, TARGET, RATIO)
    cells = f"reg schematic, vco {vco_source(corner)}"
    print(f"calibration (reg and vco on transistors, {cells}, {corner.name}):", flush=True)
    print(f"band = {calibration.band}", flush=True)
    report("kv_ghz_per_v", calibration.kv / 1e9)
    print(f"pump_code = {calibration.code}", flush=True)
    report("predicted_vctrl_v", calibration.vctrl)
    report("cpu_calibration_s", child_cpu() - spent, 0)
    image = cosim.build(corner.workdir, n=N, f=F)

    if full:
        # A shorter run can show a lock that comes early, never rule one out.
        run_after = float(os.environ.get("VIGLO_LOOP_AFTER_US", settling.RUN_AFTER_RELEASE * 1e6)) * 1e-6
        spent = child_cpu()
        result, data = full_run(corner, calibration, image, run_after)
        print_settling(result, f"whole loop on transistors ({cells}, every other block schematic), "
                                f"{run_after * 1e6:g} us from release")
        ref, _, clk, _ = run_edges(data, corner.vdd)
        if ref.size > measure.SPUR_CYCLES:
            print(f"the last {measure.SPUR_CYCLES} REF cycles of the run, at a {STEP * 1e12:g} ps step:", flush=True)
            figures = end_figures(data, ref, clk, corner.vdd, calibration.kv)
            print_counts(figures["counts"])
            print_end(figures)
            failures += check_end(figures, "whole loop")
        else:
            print(f"{ref.size - 1} REF cycles after release, too few for the spur", flush=True)
        report("cpu_full_s", child_cpu() - spent, 0)
        plot(data, result.release, result.lock.time_us if result.lock else None,
             f"Whole loop on transistors at {corner.name}, band {calibration.band}: {cells}",
             corner.workdir / "lock_transient_full.png")
        failures.append(check_start(result))
        if result.lock is None:
            failures.append(f"no lock: {result.failure}")
        failures = [failure for failure in failures if failure]
        if failures:
            raise LoopError("; ".join(failures))
        return

    # SETTLING RUN
    spent = child_cpu()
    fit = settling.fit_oscillator(corner, calibration, N)
    report("cpu_fit_s", child_cpu() - spent, 0)
    spent = child_cpu()
    settled = settling.settle(corner, fit, N, F, calibration.code, check=False)
    print_settling(settled, f"settling run (pll_core on transistors, schematic, oscillator and divider "
                            f"fitted at {corner.name} from runs of the {vco_source(corner)} oscillator)")
    report("cpu_settling_s", child_cpu() - spent, 0)
    plot(settled.data, settled.release, settled.lock.time_us if settled.lock else None,
         f"Settling run at {corner.name}, band {calibration.band}: pll_core schematic, fitted oscillator",
         corner.workdir / "lock_transient.png")
    failures.append(check_start(settled))
    if settled.lock is None:
        failures.append(f"settling run: no lock: {settled.failure}")

    # WHOLE LOOP FROM THE SETTLING RUN'S END, detector off: REF placement for both runs
    spent = child_cpu()
    static = settled.lock.offset if settled.lock else 0.0
    stop = IN_LOCK_START + static + IN_LOCK_ERROR + 2 * T_REF
    free = free_run(corner, calibration, image, False, start_state(settled), stop, "free", SPUR_STEP)
    print(f"whole loop on transistors ({cells}, every other block schematic) from the settling run's "
          "final VCTRL, C1 and VREG, detector off:", flush=True)
    report("free_running_error_mhz", (free_frequency(free, corner.vdd) - TARGET) / 1e6, 3)

    # TEN REF CYCLES WITH A PHASE ERROR, and beside it the steady-state run for spur and power
    # Both start from the settling run's end and take their REF placement from the free run, and
    # neither needs the other, so they run side by side, one ngspice run each.
    with ThreadPoolExecutor(1) as pool:
        steady_job = pool.submit(steady_run, corner, calibration, image, settled, free) if settled.lock else None
        result = in_lock_run(corner, calibration, image, settled, free)
        print(f"whole loop on transistors, ten REF cycles, REF {IN_LOCK_ERROR * 1e12:.0f} ps further ahead than "
              "in lock:", flush=True)
        print_counts(result["counts"])
        report("phase_error_ps", result["asked"] * 1e12, 1)
        report("correction_mv", result["correction"] * 1e3, 4)
        right = np.sign(result["correction"]) == np.sign(result["asked"])
        print(f"correction_sign = {1 if right else -1}", flush=True)
        if np.any(result["counts"] != N):
            failures.append(f"CLK edges per REF cycle {result['counts'].tolist()}, {N} expected")
        if abs(result["asked"] - IN_LOCK_ERROR) > settling.PHASE_TOLERANCE:
            failures.append(f"ten-cycle run: REF ahead of its lock offset by {result['asked'] * 1e12:.1f} ps, "
                            f"{IN_LOCK_ERROR * 1e12:.0f} ps +/- {settling.PHASE_TOLERANCE * 1e12:g} ps expected")
        if not right:
            failures.append(f"VCTRL moved {result['correction'] * 1e3:.3f} mV for a phase error of "
                            f"{result['asked'] * 1e12:.0f} ps (FB late is positive)")
        steady = steady_job.result() if steady_job else None

    # STEADY STATE: spur and power
    if steady is not None:
        print("whole loop on transistors from the settling run's steady state, REF at its static offset:",
              flush=True)
        for cycles, windows in steady["spur"].attempts:
            print(f"run of {cycles} REF cycles: {windows.long_dbc:.2f} dBc over the last {measure.SPUR_CYCLES}, "
                  f"{windows.short_dbc:.2f} dBc over the last {measure.SPUR_CHECK_CYCLES}, "
                  f"{'within' if windows.steady else 'not within'} {measure.SPUR_AGREEMENT:g} dB", flush=True)
        print(f"steady_run_cycles = {steady['spur'].cycles}", flush=True)
        report("steady_first_offset_ps", steady["first"] * 1e12, 1)
        report("steady_final_offset_ps", steady["final"] * 1e12, 1)
        report("steady_offset_span_ps", steady["span"] * 1e12, 1)
        print_counts(steady["counts"], "steady_clk_edges_per_ref")
        print_end(steady)
        failures += check_end(steady, "steady-state run")
        if abs(steady["first"] - steady["offset"]) > settling.PHASE_TOLERANCE:
            failures.append(
                f"steady-state run: first REF edge after release at {steady['first'] * 1e12:.1f} ps from FB, "
                f"{steady['offset'] * 1e12:.1f} ps +/- {settling.PHASE_TOLERANCE * 1e12:g} ps expected")
    else:
        failures.append("no steady state to start the spur and power run from")
    # the free run, the ten-cycle runs and the steady-state runs together
    report("cpu_whole_loop_s", child_cpu() - spent, 0)
    report("cpu_total_s", child_cpu(), 0)

    failures = [failure for failure in failures if failure]
    if failures:
        raise LoopError("; ".join(failures))


if __name__ == "__main__":
    sys.path.insert(0, str(ROOT))
    bench_main(main, "loop")
