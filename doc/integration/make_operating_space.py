#!/usr/bin/env python3
import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
DEFAULT_RUN = ROOT / "build" / "signoff" / "viglo" / "spec" / "vco_temp"
DEFAULT_OUTPUT = ROOT / "doc" / "integration" / "operating_space.md"
SCRIPT = "doc/integration/make_operating_space.py"

VMID = 0.64                   # of VDD, the control window's middle
REGISTERS = ROOT / "rtl" / "viglo_regs.sv"

CORNERS = ("tt", "ss", "ff")
TEMPERATURES = ("-40", "125")
SUPPLIES = ("1.71", "1.89")
CONDITIONS = tuple((corner, temp, vdd) for corner in CORNERS for temp in TEMPERATURES for vdd in SUPPLIES)
TARGETS = ("0.70", "0.80", "0.90", "1.00")
HEADROOM_ROWS = 5            # three 27 C targets and the central band's accepted-range ends

NUMBER = r"-?\d+(?:\.\d+)?"
FIRST_LINE = re.compile(
    r"corner (?P<corner>\w+), reg (?P<reg>schematic|extracted), vco (?P<vco>schematic|extracted), "
    rf"VDD (?P<vdd>{NUMBER}) V, (?P<temp>{NUMBER}) C, "
    rf"window (?P<window_low>{NUMBER}) to (?P<window_high>{NUMBER}) V, "
    rf"accepted (?P<accepted_low>{NUMBER}) to (?P<accepted_high>{NUMBER}) V")
COVERAGE_HEADER = "target/GHz  band  kv/(GHz/V)  code  vctrl/V  margin/mV  rule"
COVERAGE_ROW = re.compile(
    rf"(?P<target>\d+\.\d\d) +(?P<band>\d+) +(?P<kv>\d+\.\d+) +(?P<code>\d+|-) +(?P<vctrl>\d+\.\d+) +"
    rf"(?P<margin>-?\d+\.\d) +(?P<rule>placed|refused, .+)")
COVERAGE_NOT_PLACED = re.compile(r"(?P<target>\d+\.\d\d) +refused, (?P<reason>.+)")
HEADROOM_HEADER = "target/GHz  band  vctrl_27C/V  vctrl/V  drift/mV  headroom/mV"
HEADROOM_ROW = re.compile(
    rf"(?P<target>\d+\.\d+) +(?P<band>\d+) +(?P<vctrl_27>\d+\.\d+) +(?P<vctrl>\d+\.\d+) +"
    rf"(?P<drift>-?\d+\.\d) +(?P<headroom>-?\d+\.\d)")
FIGURE = re.compile(rf"(?P<name>[a-z_0-9]+) = (?P<value>{NUMBER})")


class LogError(ValueError):
    """A vco_temp log that cannot be read as the bench prints it."""


@dataclass(frozen=True)
class Placement:
    target: str              # GHz, as printed
    band: str | None
    kv: str | None           # GHz/V
    code: str | None
    vctrl: str | None        # V
    margin: str | None       # mV
    rule: str


@dataclass(frozen=True)
class Condition:
    corner: str
    temp: str
    vdd: str
    reg: str
    vco: str
    window: tuple[str, str]
    accepted: tuple[str, str]
    placements: tuple[Placement, ...]
    headroom_mv: str
    drift_max_mv: str
    targets_refused: int
    accept_margin_mv: str | None


def folder_name(corner, temp, vdd):
    return f"{corner}_temp_{temp}_vdd_{vdd}"


def parse_log(path, corner, temp, vdd):
    """One condition's command.log, every line accounted for."""
    path = Path(path)
    if not path.is_file():
        raise LogError(f"{path}: missing, so condition {corner}, {temp} C, {vdd} V has no log")
    lines = [(number, line.strip()) for number, line in enumerate(path.read_text().splitlines(), 1)
             if line.strip()]
    position = 0

    def fail(number, message):
        raise LogError(f"{path}:{number}: {message}")

    def take(description):
        nonlocal position
        if position >= len(lines):
            raise LogError(f"{path}: ends before {description}")
        position += 1
        return lines[position - 1]

    for number, line in lines:
        if "bench failed" in line:
            fail(number, f"the bench failed: {line}")

    # CONDITION
    number, line = take("the condition line")
    match = FIRST_LINE.fullmatch(line)
    if not match:
        fail(number, f"unparsed condition line: {line!r}")
    if (match["corner"], float(match["temp"]), float(match["vdd"])) != (corner, float(temp), float(vdd)):
        fail(number, f"log is for {match['corner']}, {match['temp']} C, {match['vdd']} V, "
                     f"not {corner}, {temp} C, {vdd} V")

    # CALIBRATION AT THIS CONDITION
    number, line = take("the calibration table")
    if line != COVERAGE_HEADER:
        fail(number, f"calibration table header expected, found {line!r}")
    placements = []
    for target in TARGETS:
        number, line = take(f"the {target} GHz row")
        row = COVERAGE_ROW.fullmatch(line)
        not_placed = COVERAGE_NOT_PLACED.fullmatch(line)
        if row:
            code = None if row["code"] == "-" else row["code"]
            placement = Placement(row["target"], row["band"], row["kv"], code, row["vctrl"],
                                  row["margin"], row["rule"])
            if (code is None) != (row["rule"] != "placed"):
                fail(number, f"a placed target needs a pump code and a refused one has none: {line!r}")
        elif not_placed:
            placement = Placement(not_placed["target"], None, None, None, None, None,
                                  f"refused, {not_placed['reason']}")
        else:
            fail(number, f"unparsed calibration row: {line!r}")
        if placement.target != target:
            fail(number, f"row for {target} GHz expected, found {placement.target} GHz")
        placements.append(placement)

    # HEADROOM OF THE 27 C BANDS
    number, line = take("the headroom table")
    if line != HEADROOM_HEADER:
        fail(number, f"headroom table header expected, found {line!r}")
    drifts, headrooms = [], []
    for index in range(HEADROOM_ROWS):
        number, line = take(f"headroom row {index + 1}")
        row = HEADROOM_ROW.fullmatch(line)
        if not row:
            fail(number, f"unparsed headroom row: {line!r}")
        drifts.append(float(row["drift"]))
        headrooms.append(float(row["headroom"]))

    # FIGURES
    figures = {}
    while position < len(lines):
        number, line = take("a figure")
        figure = FIGURE.fullmatch(line)
        if not figure:
            fail(number, f"unparsed line: {line!r}")
        if figure["name"] in figures:
            fail(number, f"{figure['name']} printed twice")
        figures[figure["name"]] = (number, figure["value"])

    expected = {f"drift_mv_{index}" for index in range(HEADROOM_ROWS)}
    expected |= {"drift_max_mv", "headroom_mv", "targets_refused"}
    margins = [float(placement.margin) for placement in placements if placement.margin is not None]
    if margins:
        expected.add("accept_margin_mv")
    if set(figures) != expected:
        raise LogError(f"{path}: figures {sorted(figures)} printed, {sorted(expected)} expected")

    # The figures must agree with the tables they summarise, or the tables were misread.
    def check(name, value, tolerance):
        number, printed = figures[name]
        if abs(float(printed) - value) > tolerance:
            fail(number, f"{name} = {printed} disagrees with the table ({value:g})")

    for index, drift in enumerate(drifts):
        check(f"drift_mv_{index}", drift, 0.051)
    check("drift_max_mv", max(abs(drift) for drift in drifts), 0.051)
    check("headroom_mv", min(headrooms), 0.051)
    refused = sum(placement.rule != "placed" for placement in placements)
    check("targets_refused", refused, 0)
    if margins:
        check("accept_margin_mv", min(margins), 0.051)

    # The accepted range is printed to the mV, so a margin may differ from it by half of that.
    low, high = float(match["accepted_low"]), float(match["accepted_high"])
    for placement in placements:
        if placement.margin is not None:
            vctrl = float(placement.vctrl)
            expected_margin = min(vctrl - low, high - vctrl) * 1e3
            if abs(float(placement.margin) - expected_margin) > 0.6:
                raise LogError(f"{path}: margin {placement.margin} mV at {placement.target} GHz disagrees "
                               f"with VCTRL {placement.vctrl} V in the accepted {low} to {high} V")

    return Condition(
        corner=corner, temp=temp, vdd=vdd, reg=match["reg"], vco=match["vco"],
        window=(match["window_low"], match["window_high"]),
        accepted=(match["accepted_low"], match["accepted_high"]),
        placements=tuple(placements),
        headroom_mv=figures["headroom_mv"][1],
        drift_max_mv=figures["drift_max_mv"][1],
        targets_refused=refused,
        accept_margin_mv=figures["accept_margin_mv"][1] if margins else None)


def parse_run(folder, conditions=CONDITIONS):
    """Every condition's log in a run's vco_temp folder."""
    folder = Path(folder)
    if not folder.is_dir():
        raise LogError(f"{folder}: no such run folder")
    return [parse_log(folder / folder_name(*condition) / "command.log", *condition)
            for condition in conditions]


def cell(value, unit=""):
    return "-" if value is None else f"{value}{unit}"


def accept_reset(path=REGISTERS):
    """The reset value of LIMITS.ACCEPT as the register block declares it."""
    found = re.findall(r"ACCEPT_RESET\s*=\s*8'd(\d+)\s*;", Path(path).read_text())
    if len(found) != 1:
        raise LogError(f"{path}: no single declaration of ACCEPT_RESET")
    return int(found[0])


ACCEPT_RESET = accept_reset()


def register_margin(vctrl, vdd):
    """mV of VCTRL inside the logic's reset range, ACCEPT x VDD/1024 about Vmid, or None."""
    if vctrl is None:
        return None
    vdd = float(vdd)
    return f"{(ACCEPT_RESET / 1024 * vdd - abs(float(vctrl) - VMID * vdd)) * 1e3:.1f}"


def render(conditions, run):
    netlists = {(condition.reg, condition.vco) for condition in conditions}
    if len(netlists) != 1:
        raise LogError(f"the logs disagree on the netlists simulated: {sorted(netlists)}")
    reg, vco = netlists.pop()
    vco = "extracted from its layout" if vco == "extracted" else vco

    lines = [
        "# Operating space",
        "",
        f"Generated by {SCRIPT} from the logs of the vco_temp bench in {run}, "
        f"with the regulator {reg} and the oscillator {vco}, as each log states. "
        "This file must not be edited by hand. It is written again by `make operating-space`, with RUN "
        "naming the run and VCO_TEMP its vco_temp folder.",
        "",
        "At each condition the sequencer's rule is applied to the oscillator's own short runs at that "
        "temperature and supply: the band search at Vmid (band 0 is the fastest), the two-tap Kv, the pump "
        "code and the predicted lock point on VCTRL. The margin is the distance of the predicted VCTRL from "
        "the nearer end of the accepted range, negative outside it. The bench's accepted range is the "
        "control window less 0.1 V of guard and 60 mV of drift at each end. The logic's own range is "
        f"ACCEPT x VDD/1024 about Vmid, which with the reset value ACCEPT = {ACCEPT_RESET} is the same at "
        "1.71 V and narrower at 1.8 and 1.89 V; its column gives the margin to it, computed here from the "
        "predicted VCTRL. Each condition uses the corner's process and passives at the temperature and "
        "supply named.",
        "",
        "The headroom is the least distance from the nearer end of the control window of the VCTRL that "
        "the bands chosen at 27 C need at the condition (for 0.7, 0.85 and 1.0 GHz, and for the ends of "
        "the accepted range in the band chosen for 0.85 GHz). The drift is the largest change of that VCTRL "
        "from its value at 27 C.",
        "",
        "## Conditions",
        "",
        "| Corner | Temperature | VDD | Control window | Accepted range | Targets refused | Least margin | "
        "Headroom | Largest drift |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for condition in conditions:
        lines.append(
            f"| {condition.corner} | {condition.temp} C | {condition.vdd} V | "
            f"{condition.window[0]} to {condition.window[1]} V | "
            f"{condition.accepted[0]} to {condition.accepted[1]} V | {condition.targets_refused} | "
            f"{cell(condition.accept_margin_mv, ' mV')} | {condition.headroom_mv} mV | "
            f"{condition.drift_max_mv} mV |")

    lines += [
        "",
        "## Calibration by target",
        "",
        "| Corner | Temperature | VDD | Target | Band | Kv | Pump code | Predicted VCTRL | Margin | "
        f"Margin at ACCEPT = {ACCEPT_RESET} | Rule |",
        "|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for condition in conditions:
        for placement in condition.placements:
            lines.append(
                f"| {condition.corner} | {condition.temp} C | {condition.vdd} V | {placement.target} GHz | "
                f"{cell(placement.band)} | {cell(placement.kv, ' GHz/V')} | {cell(placement.code)} | "
                f"{cell(placement.vctrl, ' V')} | {cell(placement.margin, ' mV')} | "
                f"{cell(register_margin(placement.vctrl, condition.vdd), ' mV')} | {placement.rule} |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Operating space from the vco_temp bench's logs of one run.")
    parser.add_argument("folder", nargs="?", default=DEFAULT_RUN, type=Path,
                        help="the run's vco_temp folder, one subfolder per condition")
    parser.add_argument("--run", required=True, help="the run, as the document's header names it")
    parser.add_argument("--output", default=DEFAULT_OUTPUT, type=Path)
    arguments = parser.parse_args(argv)
    if not arguments.run.strip():
        parser.error("--run must name the run")

    try:
        text = render(parse_run(arguments.folder), arguments.run.strip())
    except LogError as failure:
        print(f"operating space not written: {failure}", file=sys.stderr)
        return 1
    arguments.output.parent.mkdir(parents=True, exist_ok=True)
    arguments.output.write_text(text)
    print(f"wrote {arguments.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
