"""Running ngspice decks for the benches, at the corner that signoff sets."""

import os
import re
import subprocess
import sys
import threading
import dataclasses
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\n"


class SimulationError(RuntimeError):
    pass


@dataclass
class Corner:
    name: str
    vdd: float
    temp: float
    header: Path
    netlist: Path
    workdir: Path


def corner_from_env():
    """The corner, model header, cell netlist and run folder that signoff gives a command bench."""
    try:
        return Corner(
            name=os.environ["SIGNOFF_CORNER"],
            vdd=float(os.environ["SIGNOFF_VDD"]),
            temp=float(os.environ["SIGNOFF_TEMP"]),
            header=Path(os.environ["SIGNOFF_HEADER"]),
            netlist=Path(os.environ["SIGNOFF_NETLIST"]),
            workdir=Path(os.environ["SIGNOFF_DIR"]),
        )
    except KeyError as missing:
        raise SimulationError(f"not run by signoff: {missing} is not set") from None


def vco_source(corner):
    """How the oscillator is simulated: 'extracted' where signoff gives the drawn cell's extraction."""
    return "extracted" if "* vco, extracted by Magic" in Path(corner.netlist).read_text() else "schematic"


def corner_at(corner, temp, name, vdd=None):
    """The corner's process and passives at TEMP (and VDD if given), in a run folder NAME of its own.

    The model header is copied with its .temp line changed.
    """
    text = Path(corner.header).read_text()
    text, count = re.subn(r"^\.temp\s+\S+", f".temp {temp:g}", text, flags=re.MULTILINE | re.IGNORECASE)
    if count != 1:
        raise SimulationError(f"{corner.header} holds {count} .temp lines, one expected")
    workdir = Path(corner.workdir) / name
    workdir.mkdir(parents=True, exist_ok=True)
    path = workdir / "header.spice"
    path.write_text(text)
    return dataclasses.replace(corner, header=path, temp=temp, vdd=corner.vdd if vdd is None else vdd,
                               workdir=workdir)


def subcircuit(netlist, name):
    """Text of the subcircuit NAME in NETLIST, from its .subckt line to its .ends."""
    found = re.search(rf"^\.subckt\s+{re.escape(name)}\s.*?^\.ends", netlist,
                      re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if found is None:
        raise SimulationError(f"no {name} cell in the netlist")
    return found.group(0)


def preamble(corner, *includes):
    """Model header, cells and extra includes, as the first lines of a deck."""
    lines = [f".include {corner.header}", f".include {corner.netlist}"]
    lines += [f".include {Path(name).resolve()}" for name in includes]
    lines.append(f".param vdd={corner.vdd}")
    return "\n".join(lines) + "\n"


# A co-simulated model that never started leaves only a warning and Icarus's complaint in the log.
COSIM_FAILURE = re.compile(r".*(unable to open input file|mismatched xspice/co-simulator (input|output) counts)",
                           re.IGNORECASE)
ERROR_PATTERN = re.compile(
    r"^(error|.*fatal|.*simulation\(s\) aborted|.*timestep too small|.*singular matrix"
    r"|.*could not find a valid modelname|.*unknown subckt|.*measure .* failed"
    rf"|{COSIM_FAILURE.pattern})",
    re.IGNORECASE,
)


def log_errors(log):
    """Lines of an ngspice log that void the run."""
    return [line.strip() for line in log.splitlines() if ERROR_PATTERN.match(line.strip())]


def run(deck, name, workdir, timeout=1800):
    """Write DECK as NAME.sp in WORKDIR, run ngspice in batch mode on one thread, return its log.

    Any error line, a failed measure or a non-zero exit raises SimulationError, so a bench never
    reads a stale or missing value. A co-simulated model that did not start stops the run at once,
    because ngspice then waits on it until the time-out.
    """
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    # A bench may run two decks at once in one folder, so the file is swapped in whole, never
    # seen half written.
    init = workdir / f".spiceinit.{os.getpid()}.{threading.get_ident()}"
    init.write_text(SPICEINIT)
    os.replace(init, workdir / ".spiceinit")
    deck_path = workdir / f"{name}.sp"
    log_path = workdir / f"{name}.log"
    deck_path.write_text(deck)

    process = subprocess.Popen(["ngspice", "-b", deck_path.name], cwd=workdir, text=True,
                               stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
    expired = threading.Event()

    def expire():
        expired.set()
        process.kill()

    timer = threading.Timer(timeout, expire)
    timer.start()
    lines, unstarted = [], None
    try:
        for line in process.stdout:
            lines.append(line)
            if unstarted is None and COSIM_FAILURE.match(line.strip()):
                unstarted = line.strip()
                process.kill()
        process.wait()
    finally:
        timer.cancel()
        process.stdout.close()
    timed_out = expired.is_set() and unstarted is None
    log = "".join(lines)
    log_path.write_text(log)

    if unstarted is not None:
        raise SimulationError(f"{name}: the co-simulated logic did not start ({unstarted}; log in {log_path})")
    if timed_out:
        raise SimulationError(f"{name}: ngspice did not finish in {timeout} s")
    bad = log_errors(log)
    if process.returncode != 0 or bad:
        detail = "; ".join(bad[:5]) or f"exit code {process.returncode}"
        raise SimulationError(f"{name}: {detail} (log in {log_path})")
    return log


def measures(log, *names):
    """Values printed by ngspice as 'name = value' for each of NAMES; a missing one raises."""
    values = {}
    for name in names:
        found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*([-+0-9.eE]+)", log, re.MULTILINE | re.IGNORECASE)
        if not found:
            raise SimulationError(f"measure {name} is missing from the log")
        values[name] = float(found[-1])
    return values


def read_wrdata(path, names):
    """Columns of an ngspice 'wrdata' file: a time column before each vector, as NAMES lists them."""
    path = Path(path)
    if not path.exists():
        raise SimulationError(f"{path} was not written")
    table = np.loadtxt(path, ndmin=2)
    if table.shape[1] != 2 * len(names):
        raise SimulationError(f"{path} has {table.shape[1]} columns, {2 * len(names)} expected")
    # ngspice repeats a time point at breakpoints and digital events; keep the last sample of each.
    keep = np.append(np.diff(table[:, 0]) > 0, True)
    data = {"time": table[keep, 0]}
    for index, name in enumerate(names):
        data[name] = table[keep, 2 * index + 1]
    return data


def bench_main(main, name):
    """Run a command bench's MAIN; any failure ends it non-zero, so signoff never takes a stale figure."""
    try:
        main()
    except Exception as failure:
        message = str(failure).replace(" = ", "=")
        print(f"{name} bench failed: {message}", file=sys.stderr)
        sys.exit(1)
