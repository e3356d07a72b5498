import argparse
import json
import math
import os
import re
import resource
import shutil
import signal
import subprocess
import sys
import tempfile
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches.logic import SOURCES as LOGIC_SOURCES  # noqa: E402
from viglo.spice import bench_main  # noqa: E402

DESIGN = "viglo"
PLATFORM = "sky130hd"
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "viglo_top.sdc"
SESSION_SCRIPT = ROOT / "benches" / "flow_sta.tcl"
SHADOW = ROOT / "tests" / "tb" / "viglo_routed_shadow.sv"
PLOT = ROOT / "doc" / "plots" / "logic_layout.png"

KIT_LIBERTY = "sky130A/libs.ref/sky130_fd_sc_hd/lib"
CORNERS = {"slow": "sky130_fd_sc_hd__ss_100C_1v60.lib", "fast": "sky130_fd_sc_hd__ff_n40C_1v95.lib"}
TYPICAL_LIBERTY = "platforms/sky130hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
KIT_MODELS = ["sky130A/libs.ref/sky130_fd_sc_hd/verilog/primitives.v",
              "sky130A/libs.ref/sky130_fd_sc_hd/verilog/sky130_fd_sc_hd.v"]

# Four threads: the same routed layout as on two (every figure alike). The flow starts late in a
# sign-off run, when the other benches leave cores free, and on a slow host two threads took
# 42 minutes there; four took 21 minutes beside one loop bench and 28 in the CI run of 57f41df
# (84 against 78 CPU minutes).
CORES = int(os.environ.get("VIGLO_FLOW_CORES", "4"))
# Guards against a tool that hangs, well over the slowest flow seen; not a measure of the design.
FLOW_SECONDS = 90 * 60
SESSION_SECONDS = 15 * 60
PLOT_BYTES = 300_000
PLOT_PIXELS = 800              # wide
PLOT_LAYERS = {(235, 4), (68, 20), (69, 20), (70, 20), (71, 20), (72, 20)}   # outline, met1 to met5
POWER_CLOCKS = {"ref_clk": 10.0, "fb": 10.0}   # ns, FB at REF's rate in lock

# ACTIVITY DUMPS: logic bench cases in lock, the routed netlist simulated beside the RTL
DUMP_CASES = {"fractional": "fractional_700_tt", "integer": "integer_900"}
DUMP_CYCLES = 600              # REF cycles
DUMP_SCOPE = "viglo_routed_shadow/routed"
DUMP_SECONDS = 300
ANNOTATED_LEAST = 0.99         # share of the netlist's pins
LOG_TAIL = 30                  # lines
DERATE_EARLY = 0.95            # at most
DERATE_LATE = 1.05             # at least

# Cells with no logic in them, left out of the cell count
PHYSICAL_CELLS = {"Tap cell", "Fill cell", "Endcap cell", "Decap cell", "Antenna cell"}

SECTION_LINE = re.compile(r"VIGLO (BEGIN|END) (\w+)$")
SLACK_LINE = re.compile(r"worst slack (max|min) (\S+)$")
UNCONSTRAINED_LINE = re.compile(r"Warning: There (?:are|is) (\d+) unconstrained endpoints?\.$")
ANNOTATION_LINE = re.compile(r"Found (\d+) (unannotated|partially unannotated) drivers\.$")
UNANNOTATED_LINE = re.compile(r"unannotated (\S+) loads (\d+)$")
DERATE_LINE = re.compile(r"set_timing_derate\s+(.*?)\s*([-+0-9.eE]+)$")
POWER_ROW = re.compile(r"(Sequential|Combinational|Clock|Macro|Pad|Total)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)(?:\s+\S+%)?$")
AREA_LINE = re.compile(r"Design area ([0-9.]+) um\^2 ([0-9.]+)% utilization\.$")
CELL_ROW = re.compile(r"(\S.*?)\s+(\d+)\s+([0-9.]+)$")
ANTENNA_LINE = re.compile(r"\[INFO ANT-000([12])\] Found (\d+) (pin|net) violations\.$")
DRC_LINES = [re.compile(r"violation type: \S.*$"), re.compile(r"srcs:.*$"),
             re.compile(r"bbox = \( [-0-9.]+, [-0-9.]+ \) - \( [-0-9.]+, [-0-9.]+ \) on Layer \S+$")]
DRC_METRIC = "detailedroute__route__drc_errors"
CLOCK_ROW = re.compile(r"(\S+)\s+([0-9.]+)\s+([0-9.]+)\s+([0-9.]+)$")
ACTIVITY_ROW = re.compile(r"(vcd|saif|input|unannotated)\s+(\d+)$")
DUMP_LINE = re.compile(r"INFO (\w+) activity dump of (\d+) REF cycles from ([0-9.]+) ns to ([0-9.]+) ns$")
SHADOW_LINE = re.compile(r"INFO (\w+) routed netlist outputs differ from the RTL in (\d+) of (\d+) REF cycles$")
CASE_END_LINE = re.compile(r"END (\w+) checks (\d+) failures (\d+)$")
VCD_WARNING = re.compile(r"\[WARNING STA-145[0-3]\].*")
POWER_PARTS = ("Sequential", "Combinational", "Clock", "Macro", "Pad")


class BenchError(RuntimeError):
    pass


# REPORT PARSING

def section(text, name):
    """The lines that a session printed between VIGLO BEGIN NAME and VIGLO END NAME."""
    inside, found, lines = False, 0, []
    for line in text.splitlines():
        if match := SECTION_LINE.match(line.strip()):
            if match[2] != name:
                continue
            if match[1] == "BEGIN":
                if inside or found:
                    raise BenchError(f"section {name} starts twice")
                inside = True
            else:
                if not inside:
                    raise BenchError(f"section {name} ends before it starts")
                inside, found = False, found + 1
        elif inside and line.strip():
            lines.append(line.rstrip())
    if inside:
        raise BenchError(f"section {name} has no end")
    if not found:
        raise BenchError(f"no section {name} in the session's output")
    return lines


def worst_slack(lines, kind):
    """Worst slack (ns) of KIND max or min from report_worst_slack lines."""
    values = []
    for line in lines:
        match = SLACK_LINE.match(line.strip())
        if not match:
            raise BenchError(f"unparsed slack line {line!r}")
        if match[1] == kind:
            try:
                values.append(float(match[2]))
            except ValueError:
                raise BenchError(f"unparsed slack {match[2]!r}")
    if len(values) != 1:
        raise BenchError(f"{len(values)} worst {kind} slack lines, one expected")
    if not math.isfinite(values[0]):
        raise BenchError(f"worst {kind} slack is {values[0]}: no path is timed")
    return values[0]


def slack_figures(slack):
    """Each corner's worst setup and hold slack (ns), then the worse of the corners."""
    figures = {}
    for kind, index in (("setup", 0), ("hold", 1)):
        for corner, values in slack.items():
            figures[f"{kind}_slack_{corner}_ns"] = values[index]
    figures["setup_slack_ns"] = min(values[0] for values in slack.values())
    figures["hold_slack_ns"] = min(values[1] for values in slack.values())
    return figures


def unconstrained_endpoints(lines):
    """Count of check_setup -verbose -unconstrained_endpoints; no lines at all is none."""
    if not lines:
        return 0
    match = UNCONSTRAINED_LINE.match(lines[0].strip())
    if not match:
        raise BenchError(f"unparsed unconstrained endpoint line {lines[0]!r}")
    count = int(match[1])
    listed = [line for line in lines[1:] if line.strip()]
    if len(listed) != count:
        raise BenchError(f"{count} unconstrained endpoints announced, {len(listed)} listed")
    return count


def unannotated_drivers(lines):
    """Drivers with loads but no or partial parasitics, from the annotation section."""
    counts, listed, loaded = {}, 0, 0
    for line in lines:
        stripped = line.strip()
        if match := ANNOTATION_LINE.match(stripped):
            counts[match[2]] = int(match[1])
        elif match := UNANNOTATED_LINE.match(stripped):
            listed += 1
            loaded += int(match[2]) > 0
        else:
            raise BenchError(f"unparsed annotation line {line!r}")
    if set(counts) != {"unannotated", "partially unannotated"}:
        raise BenchError("parasitic annotation report is incomplete")
    if listed != counts["unannotated"]:
        raise BenchError(f"{counts['unannotated']} unannotated drivers announced, {listed} listed")
    return loaded + counts["partially unannotated"]


def derate_factors(sdc_text):
    """Smallest early and largest late factor of the set_timing_derate lines in a written SDC."""
    early, late = [], []
    for line in sdc_text.splitlines():
        if not line.startswith("set_timing_derate"):
            continue
        match = DERATE_LINE.match(line.strip())
        if not match:
            raise BenchError(f"unparsed derate line {line!r}")
        options, value = match[1].split(), float(match[2])
        if "-early" in options:
            early.append(value)
        if "-late" in options:
            late.append(value)
    if not early or not late:
        raise BenchError("the session holds no early and late timing derate")
    return min(early), max(late)


def clock_periods(lines):
    """Period (ns) of each clock from report_clock_properties."""
    periods = {}
    for line in lines:
        stripped = line.strip()
        if stripped.startswith("Clock") or set(stripped) == {"-"}:
            continue
        match = CLOCK_ROW.match(stripped)
        if not match:
            raise BenchError(f"unparsed clock line {line!r}")
        periods[match[1]] = float(match[2])
    return periods


def total_power_mw(lines):
    """Total power (mW) from report_power."""
    if not any("(Watts)" in line for line in lines):
        raise BenchError("power report has no unit line (Watts)")
    total = None
    for line in lines:
        match = POWER_ROW.match(line.strip())
        if match and match[1] == "Total":
            if total is not None:
                raise BenchError("power report has two total rows")
            try:
                internal, switching, leakage, total = (float(match[index]) for index in range(2, 6))
            except ValueError:
                raise BenchError(f"unparsed power row {line!r}")
            if abs(internal + switching + leakage - total) > 1e-3 * abs(total) + 1e-12:
                raise BenchError(f"power total row {line!r} does not add up")
    if total is None:
        raise BenchError("power report has no total row")
    if not math.isfinite(total) or total <= 0:
        raise BenchError(f"total power {total} W is not a power")
    return total * 1e3


def power_groups(lines):
    """Total power (mW) of each report_power group and of the whole, checked to add up."""
    if not any("(Watts)" in line for line in lines):
        raise BenchError("power report has no unit line (Watts)")
    groups = {}
    for line in lines:
        match = POWER_ROW.match(line.strip())
        if not match:
            continue
        if match[1] in groups:
            raise BenchError(f"power report has two {match[1]} rows")
        try:
            internal, switching, leakage, total = (float(match[index]) for index in range(2, 6))
        except ValueError:
            raise BenchError(f"unparsed power row {line!r}")
        if abs(internal + switching + leakage - total) > 1e-3 * abs(total) + 1e-12:
            raise BenchError(f"power row {line!r} does not add up")
        groups[match[1]] = total * 1e3
    if missing := [name for name in (*POWER_PARTS, "Total") if name not in groups]:
        raise BenchError(f"power report has no {', '.join(missing)} row")
    total = groups["Total"]
    if not math.isfinite(total) or total <= 0:
        raise BenchError(f"total power {total} mW is not a power")
    if abs(sum(groups[name] for name in POWER_PARTS) - total) > 1e-3 * total:
        raise BenchError(f"power groups add up to {sum(groups[name] for name in POWER_PARTS):.6f} mW, "
                         f"the total row says {total:.6f}")
    return groups


def annotated_share(lines):
    """Share of the netlist's pins that the dump annotated, from report_activity_annotation."""
    counts = {}
    for line in lines:
        match = ACTIVITY_ROW.match(line.strip())
        if not match:
            raise BenchError(f"unparsed activity annotation line {line!r}")
        if match[1] in counts:
            raise BenchError(f"activity annotation has two {match[1]} rows")
        counts[match[1]] = int(match[2])
    if "vcd" not in counts or "unannotated" not in counts:
        raise BenchError("activity annotation has no vcd and unannotated rows")
    return counts["vcd"] / sum(counts.values())


def design_area(lines):
    """Design area (um^2) and utilisation (%) from report_design_area."""
    found = [match for line in lines if (match := AREA_LINE.match(line.strip()))]
    if len(found) != 1:
        raise BenchError(f"{len(found)} design area lines, one expected")
    return float(found[0][1]), float(found[0][2])


def cell_counts(lines):
    """Instance count of each kind from report_cell_usage, checked against its total row."""
    if not lines or not lines[0].strip().startswith("Cell type report:"):
        raise BenchError("cell usage report has no title line")
    counts, total = {}, None
    for line in lines[1:]:
        match = CELL_ROW.match(line.strip())
        if not match:
            raise BenchError(f"unparsed cell usage line {line!r}")
        if match[1] == "Total":
            total = int(match[2])
            break
        counts[match[1]] = int(match[2])
    if total is None:
        raise BenchError("cell usage report has no total row")
    if sum(counts.values()) != total:
        raise BenchError(f"cell usage rows add up to {sum(counts.values())}, total row says {total}")
    return counts


def logic_cells(counts):
    return sum(count for kind, count in counts.items() if kind not in PHYSICAL_CELLS)


def antenna_violations(lines):
    """Nets that break the antenna rule, from check_antennas."""
    found = {}
    for line in lines:
        if match := ANTENNA_LINE.search(line.strip()):
            found[match[3]] = int(match[2])
    if "net" not in found or "pin" not in found:
        raise BenchError("check_antennas printed no net and pin counts")
    return found["net"]


def drc_violations(text):
    """Violations in the detailed router's DRC report, three lines each; an empty report has none."""
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    if len(lines) % 3:
        raise BenchError(f"DRC report has {len(lines)} lines, not three a violation")
    for index, line in enumerate(lines):
        if not DRC_LINES[index % 3].match(line):
            raise BenchError(f"unparsed DRC report line {line!r}")
    return len(lines) // 3


def drc_metric(text):
    """Detailed route DRC errors from the route step's metrics JSON."""
    # The router runs again after antenna repair and writes the key again: the last one holds.
    try:
        value = json.loads(text)[DRC_METRIC]
    except (ValueError, KeyError, TypeError):
        raise BenchError(f"route metrics hold no {DRC_METRIC}")
    if not isinstance(value, int) or value < 0:
        raise BenchError(f"{DRC_METRIC} is {value!r}")
    return value


def dump_window(text, name):
    """Check a case's log with an activity dump: the case passed, the dump closed after DUMP_CYCLES REF
    cycles, and the routed netlist's outputs matched the RTL's throughout. Returns the window (ns)."""
    ends = [match for line in text.splitlines() if (match := CASE_END_LINE.match(line.strip()))]
    if len(ends) != 1 or ends[0][1] != name:
        raise BenchError(f"case {name} did not run to its end")
    if int(ends[0][3]):
        raise BenchError(f"case {name} failed {ends[0][3]} of {ends[0][2]} checks")
    dumps = [match for line in text.splitlines() if (match := DUMP_LINE.match(line.strip()))]
    if len(dumps) != 1 or dumps[0][1] != name:
        raise BenchError(f"case {name} closed no activity dump")
    cycles, start, end = int(dumps[0][2]), float(dumps[0][3]), float(dumps[0][4])
    if cycles != DUMP_CYCLES or abs(end - start - cycles * POWER_CLOCKS["ref_clk"]) > 1e-3:
        raise BenchError(f"case {name} dumped {cycles} REF cycles over {end - start:g} ns, not {DUMP_CYCLES}")
    shadows = [match for line in text.splitlines() if (match := SHADOW_LINE.match(line.strip()))]
    if len(shadows) != 1 or shadows[0][1] != name or int(shadows[0][3]) != cycles:
        raise BenchError(f"case {name} has no comparison of the routed netlist over the dump")
    if int(shadows[0][2]):
        raise BenchError(f"case {name}: the routed netlist's outputs differ from the RTL in {shadows[0][2]} "
                         f"of {cycles} REF cycles")
    return end - start


# TOOL RUNS

def tail(path, lines=LOG_TAIL):
    try:
        return "\n".join(Path(path).read_text(errors="replace").splitlines()[-lines:])
    except OSError:
        return "(no log)"


def run_logged(command, log, cwd, env, seconds, what):
    """Run COMMAND with its output in LOG; a time-out ends its whole process group."""
    with open(log, "w") as output:
        process = subprocess.Popen(command, cwd=cwd, env=env, stdout=output, stderr=subprocess.STDOUT,
                                   stdin=subprocess.DEVNULL, start_new_session=True)
        try:
            status = process.wait(timeout=seconds)
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGTERM)
            try:
                process.wait(timeout=30)
            except subprocess.TimeoutExpired:
                os.killpg(process.pid, signal.SIGKILL)
                process.wait()
            raise BenchError(f"{what} ran past {seconds / 60:g} minutes; last lines of {log}:\n{tail(log)}")
    if status != 0:
        raise BenchError(f"{what} stopped with status {status}; last lines of {log}:\n{tail(log)}")


def tool_environment(rundir):
    # Tools get an empty HOME of their own in the run folder: yosys keeps its history there, and no
    # user setting reaches a run.
    home = rundir / "home"
    home.mkdir(exist_ok=True)
    return dict(os.environ, HOME=str(home))


def run_flow(rundir, flow_home):
    """Synthesis to GDS in RUNDIR/orfs. The flow's own 'make lvs' fails on sky130hd as installed, so it is
    not run."""
    work = rundir / "orfs"
    if work.exists():
        shutil.rmtree(work)
    work.mkdir()
    command = ["make", "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={CONFIG}", f"VIGLO_ROOT={ROOT}",
               f"WORK_HOME={work}", f"NUM_CORES={CORES}"]
    run_logged(command, rundir / "flow.log", work, tool_environment(rundir), FLOW_SECONDS, "the flow")

    results = work / "results" / PLATFORM / DESIGN / "base"
    for name in ("6_final.odb", "6_final.gds", "6_final.v", "1_2_yosys.v"):
        if not (results / name).is_file():
            raise BenchError(f"the flow left no {name} in {results}")
    return work


def cpu_minutes():
    """CPU time of every child process waited for so far."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (usage.ru_utime + usage.ru_stime) / 60


def routed_netlist(work, folder):
    """The flow's final netlist with its module renamed viglo_top_routed, beside the RTL's viglo_top."""
    text = (work / "results" / PLATFORM / DESIGN / "base" / "6_final.v").read_text()
    header = re.compile(r"^module viglo_top\b", re.MULTILINE)
    if len(header.findall(text)) != 1 or "viglo_top_routed" in text:
        raise BenchError("the final netlist does not hold viglo_top exactly once")
    path = folder / "viglo_top_routed.v"
    path.write_text(header.sub("module viglo_top_routed", text))
    return path


def run_dumps(work, rundir, kit):
    """The logic bench's lock cases on the RTL with the routed netlist beside it, each dumping the
    netlist's switching over DUMP_CYCLES REF cycles in lock. Returns each case's dump."""
    folder = rundir / "activity"
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir()
    image = folder / "shadow.vvp"
    command = ["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#1", "-s", "viglo_logic_tb",
               "-s", "viglo_routed_shadow", "-o", str(image), *map(str, LOGIC_SOURCES), str(SHADOW),
               str(routed_netlist(work, folder)), *(str(kit / path) for path in KIT_MODELS)]
    run_logged(command, folder / "compile.log", folder, tool_environment(rundir), DUMP_SECONDS,
               "the netlist's compilation")

    def run(label):
        name = DUMP_CASES[label]
        vcd, log = folder / f"{name}.vcd", folder / f"{name}.log"
        command = ["vvp", "-n", str(image), f"+case={name}", f"+vcd={vcd}", f"+vcd_cycles={DUMP_CYCLES}"]
        run_logged(command, log, folder, tool_environment(rundir), DUMP_SECONDS, f"case {name}")
        dump_window(log.read_text(errors="replace"), name)
        if not vcd.is_file() or not vcd.stat().st_size:
            raise BenchError(f"case {name} wrote no {vcd.name}")
        return vcd

    with ThreadPoolExecutor(len(DUMP_CASES)) as pool:
        return dict(zip(DUMP_CASES, pool.map(run, DUMP_CASES)))


def run_session(name, mode, liberty, work, rundir, flow_home, vcd=None):
    folder = rundir / name
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir()
    env = tool_environment(rundir)
    env.update(FLOW_STA_MODE=mode, FLOW_STA_LIBERTY=str(liberty), FLOW_STA_SDC=str(SDC),
               FLOW_STA_REPORTS=str(folder), FLOW_HOME=str(flow_home),
               FLOW_STA_ODB=str(work / "results" / PLATFORM / DESIGN / "base" / "6_final.odb"))
    if vcd is not None:
        env.update(FLOW_STA_VCD=str(vcd), FLOW_STA_VCD_SCOPE=DUMP_SCOPE)
    log = folder / "session.log"
    command = ["openroad", "-exit", "-no_init", "-no_splash", "-threads", "1", str(SESSION_SCRIPT)]
    run_logged(command, log, folder, env, SESSION_SECONDS, f"the {name} session")
    text = log.read_text(errors="replace")
    if errors := [line for line in text.splitlines() if line.startswith(("[ERROR", "Error:"))]:
        raise BenchError(f"the {name} session reported {errors[0]!r}")

    if unannotated := unannotated_drivers(section(text, "annotation")):
        raise BenchError(f"the {name} session has {unannotated} drivers with no extracted parasitics")
    return text, folder


def timing(corner, text, folder):
    slack = section(text, "slack")
    setup, hold = worst_slack(slack, "max"), worst_slack(slack, "min")
    early, late = derate_factors((folder / "session.sdc").read_text())
    if early > DERATE_EARLY or late < DERATE_LATE:
        raise BenchError(f"{corner}: derate early {early} and late {late} are short of 5%")
    underated = worst_slack(section(text, "underated"), "max")
    if underated <= setup:
        raise BenchError(f"{corner}: worst setup slack {setup} ns does not move without the derate")
    for name in ("setup_paths.rpt", "hold_paths.rpt"):
        if not (folder / name).stat().st_size:
            raise BenchError(f"{corner}: {name} is empty")
    return setup, hold, unconstrained_endpoints(section(text, "unconstrained"))


def activity_power(label, text):
    """Power groups (mW) and annotated share of one dump's session."""
    if warning := VCD_WARNING.search(text):
        raise BenchError(f"{label}: {warning[0]}")
    if (periods := clock_periods(section(text, "clocks"))) != POWER_CLOCKS:
        raise BenchError(f"{label}: power clocks are {periods}, not {POWER_CLOCKS}")
    share = annotated_share(section(text, "activity"))
    if share < ANNOTATED_LEAST:
        raise BenchError(f"{label}: the dump annotated {100 * share:.2f}% of the netlist's pins")
    return power_groups(section(text, "power")), share


def draw_layout(work, rundir, flow_home):
    """Metal 1 to 5 of the final GDS in the platform's colours. The GDS already holds the cells, so the
    .lyt's LEF paths, which count from a DEF's folder, play no part."""
    import klayout.db as db
    import klayout.lay as lay

    gds = work / "results" / PLATFORM / DESIGN / "base" / "6_final.gds"
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    index = view.load_layout(str(gds), True)
    view.load_layer_props(str(flow_home / "platforms" / PLATFORM / f"{PLATFORM}.lyp"), True)
    view.max_hier()
    layers = view.begin_layers()
    while not layers.at_end():
        node = layers.current()
        node.visible = (node.source_layer, node.source_datatype) in PLOT_LAYERS
        layers.next()

    cell = view.cellview(index).cell
    if cell is None or cell.dbbox().empty():
        raise BenchError(f"no top cell with shapes in {gds}")
    box = cell.dbbox()
    margin = 0.02 * max(box.width(), box.height())
    framed = db.DBox(box.left - margin, box.bottom - margin, box.right + margin, box.top + margin)
    height = round(PLOT_PIXELS * framed.height() / framed.width())
    image = rundir / PLOT.name
    view.save_image_with_options(str(image), PLOT_PIXELS, height, 0, 0, 0, framed, False)
    if not image.is_file():
        raise BenchError(f"klayout wrote no image of {gds}")
    if image.stat().st_size > PLOT_BYTES:
        raise BenchError(f"the layout image is {image.stat().st_size} bytes, over {PLOT_BYTES}")
    PLOT.parent.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(image, PLOT)


def arguments():
    parser = argparse.ArgumentParser(description="The logic through the stock flow, then timing, power "
                                     "and violations of the routed layout.")
    parser.add_argument("--out", type=Path, help="run folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--plot", action="store_true", help=f"draw the routed layout into {PLOT.relative_to(ROOT)}")
    return parser.parse_args()


def main():
    options = arguments()

    # The logic has no cells, but a command bench reads the netlist that signoff gives it.
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if netlist:
        Path(netlist).read_text()

    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(name):
            raise BenchError(f"{name} is not set")
    flow_home = Path(os.environ["FLOW_HOME"])
    kit = Path(os.environ["PDK_ROOT"])
    liberty = {corner: kit / KIT_LIBERTY / name for corner, name in CORNERS.items()}
    liberty["typical"] = flow_home / TYPICAL_LIBERTY
    for path in [CONFIG, SDC, SESSION_SCRIPT, SHADOW, *LOGIC_SOURCES, *liberty.values(), flow_home / "Makefile",
                 flow_home / "platforms" / PLATFORM / "rcx_patterns.rules", *(kit / path for path in KIT_MODELS)]:
        if not path.is_file():
            raise BenchError(f"missing {path}")

    if options.out:
        rundir = options.out.resolve()
    elif os.environ.get("SIGNOFF_DIR"):
        rundir = Path(os.environ["SIGNOFF_DIR"]).resolve()
    else:
        rundir = Path(tempfile.mkdtemp(prefix="flow_"))
    rundir.mkdir(parents=True, exist_ok=True)

    # FLOW
    start, cpu_start = time.monotonic(), cpu_minutes()
    work = run_flow(rundir, flow_home)
    minutes, flow_cpu = (time.monotonic() - start) / 60, cpu_minutes() - cpu_start

    # ACTIVITY DUMPS
    dumps = run_dumps(work, rundir, kit)

    # SESSIONS: one corner each, and one a dump at the typical corner
    jobs = [(corner, "timing", liberty[corner], None) for corner in CORNERS]
    jobs += [("typical", "typical", liberty["typical"], None)]
    jobs += [(label, "activity", liberty["typical"], vcd) for label, vcd in dumps.items()]
    with ThreadPoolExecutor(min(len(jobs), CORES)) as pool:
        sessions = dict(zip([job[0] for job in jobs], pool.map(
            lambda job: run_session(*job[:3], work, rundir, flow_home, vcd=job[3]), jobs)))

    slack, unconstrained = {}, 0
    for corner in CORNERS:
        setup, hold, count = timing(corner, *sessions[corner])
        slack[corner] = (setup, hold)
        unconstrained = max(unconstrained, count)

    text = sessions["typical"][0]
    if (periods := clock_periods(section(text, "clocks"))) != POWER_CLOCKS:
        raise BenchError(f"power clocks are {periods}, not {POWER_CLOCKS}")
    default_power = total_power_mw(section(text, "power"))
    area, utilisation = design_area(section(text, "area"))
    cells = logic_cells(cell_counts(section(text, "cells")))
    antennas = antenna_violations(section(text, "antennas"))

    # ROUTING DRC: the router's report, checked against its own metric
    reports = work / "reports" / PLATFORM / DESIGN / "base"
    logs = work / "logs" / PLATFORM / DESIGN / "base"
    for path in (reports / "5_route_drc.rpt", logs / "5_2_route.json"):
        if not path.is_file():
            raise BenchError(f"missing {path}")
    drc = drc_violations((reports / "5_route_drc.rpt").read_text())
    metric = drc_metric((logs / "5_2_route.json").read_text())
    if drc != metric:
        raise BenchError(f"the DRC report lists {drc} violations, the route metrics {metric}")

    activity = {label: activity_power(label, sessions[label][0]) for label in DUMP_CASES}

    if options.plot:
        draw_layout(work, rundir, flow_home)

    # CPU times vary from run to run, so they are no figures.
    print(f"flow ran in {minutes:.1f} minutes and {flow_cpu:.1f} CPU minutes on {CORES} cores, in {work}")
    print(f"bench used {cpu_minutes() - cpu_start:.1f} CPU minutes in all")
    for name, value in slack_figures(slack).items():
        print(f"{name} = {value:.3f}")
    print(f"unconstrained_endpoints = {unconstrained}")
    print(f"drc_violations = {drc}")
    print(f"antenna_violations = {antennas}")
    print(f"violations = {drc + antennas}")
    for label, (groups, share) in activity.items():
        print(f"power_{label}_mw = {groups['Total']:.4f}")
        for part in ("Clock", "Sequential", "Combinational"):
            print(f"power_{label}_{part.lower()}_mw = {groups[part]:.4f}")
        print(f"annotated_{label}_percent = {100 * share:.3f}")
    # The worse of the lock cases; the default activity of 0.1 on every input is kept for comparison.
    print(f"power_mw = {max(groups['Total'] for groups, _ in activity.values()):.4f}")
    print(f"power_default_activity_mw = {default_power:.4f}")
    print(f"cells = {cells}")
    print(f"area_um2 = {area:.1f}")
    print(f"utilisation_percent = {utilisation:.1f}")


if __name__ == "__main__":
    bench_main(main, "flow")
