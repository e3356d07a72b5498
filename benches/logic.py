import os
import re
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from viglo import cosim  # noqa: E402
from viglo.spice import bench_main  # noqa: E402

SOURCES = [ROOT / "rtl" / name for name in
           ("viglo_icg.sv", "viglo_mash.sv", "viglo_ratio.sv", "viglo_seq.sv", "viglo_lock.sv", "viglo_regs.sv",
            "viglo_top.sv")] + [ROOT / "tests/tb/viglo_logic_tb.sv"]

# Case names as the testbench knows them. The first is the reset test of viglo_top.
CASES = [
    "reset",
    "integer_900",
    "fractional_slip",
    "fractional_fast_slip",
    "static_error",
    "fractional_700_tt",
    "fractional_700_ss_cold",
    "fractional_700_ss_hot",
    "fractional_700_ff",
    "steps",
    "steps_700",
    "guard",
    "kv_settling",
    "code_floor",
    "fractional_to_integer",
    "window_restart",
    "out_of_band",
    "calibration_causes",
    "bad_writes",
    "step_pending",
    "count_loss",
    "integer_1000_ss_cold",
    "ratio_restart",
    "overrides",
    "clock_free",
    "step_lead_slow",
    "step_lead_fast",
]
# The cold start whose pull-in loses FB edges before LOCKED first rises, with a row of its own.
FIRST_LOCK_CASE = "integer_1000_ss_cold"
CASE_SECONDS = 300
PARALLEL = 2

CASE_LINE = re.compile(r"CASE (\w+)$")
CHECK_LINE = re.compile(r"CHECK (\w+) (PASS|FAIL) (.*)$")
INFO_LINE = re.compile(r"INFO (\w+) .*$")
UNKNOWN_LINE = re.compile(r"UNKNOWN (\d+)$")
END_LINE = re.compile(r"END (\w+) checks (\d+) failures (\d+)$")


class BenchError(RuntimeError):
    pass


def compile_testbench(workdir):
    image = workdir / "logic.vvp"
    cosim.compile_sources(SOURCES, image)
    return image


def run_case(image, workdir, name):
    try:
        ran = subprocess.run(["vvp", "-n", str(image), f"+case={name}"], cwd=workdir, capture_output=True,
                             text=True, timeout=CASE_SECONDS)
    except subprocess.TimeoutExpired:
        raise BenchError(f"case {name} ran past {CASE_SECONDS} s")
    if ran.returncode != 0:
        raise BenchError(f"vvp failed in case {name}: {ran.stderr.strip()[-400:]}")
    (workdir / f"{name}.log").write_text(ran.stdout)
    return parse(name, ran.stdout)


def parse(name, text):
    """Failed checks, unknown output bits and their texts from one case's log; any other line fails."""
    misses, unknown, started, ended = [], None, False, False
    checks = 0
    for line in text.splitlines():
        if match := CASE_LINE.match(line):
            if started or match[1] != name:
                raise BenchError(f"case {name}: unexpected start line {line!r}")
            started = True
        elif match := CHECK_LINE.match(line):
            if match[1] != name or not started or ended:
                raise BenchError(f"case {name}: stray check line {line!r}")
            checks += 1
            if match[2] == "FAIL":
                misses.append(match[3])
        elif INFO_LINE.match(line):
            continue
        elif match := UNKNOWN_LINE.match(line):
            if unknown is not None:
                raise BenchError(f"case {name}: two reset counts")
            unknown = int(match[1])
        elif match := END_LINE.match(line):
            if match[1] != name or not started or ended:
                raise BenchError(f"case {name}: stray end line {line!r}")
            if int(match[2]) != checks or int(match[3]) != len(misses):
                raise BenchError(f"case {name}: end line {line!r} disagrees with the {checks} checks read")
            ended = True
        else:
            raise BenchError(f"case {name}: unparsed line {line!r}")
    if not started or not ended:
        raise BenchError(f"case {name} did not run to its end")
    if checks == 0:
        raise BenchError(f"case {name} made no check")
    return misses, unknown


def main():
    # The logic has no cells, but a command bench reads the netlist that signoff gives it.
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if netlist:
        Path(netlist).read_text()

    workdir = os.environ.get("SIGNOFF_DIR")
    if workdir:
        workdir = Path(workdir).resolve()
        workdir.mkdir(parents=True, exist_ok=True)
    else:
        workdir = Path(tempfile.mkdtemp(prefix="logic_"))

    image = compile_testbench(workdir)
    with ThreadPoolExecutor(PARALLEL) as pool:
        results = list(pool.map(lambda name: run_case(image, workdir, name), CASES))

    failures = 0
    unknown = None
    for name, (misses, reset_unknown) in zip(CASES, results):
        failures += len(misses)
        for text in misses:
            print(f"miss: {name}: {text.replace(' = ', '=')}")
        if reset_unknown is not None:
            unknown = reset_unknown
    if unknown is None:
        raise BenchError("the reset case gave no count of unknown outputs")

    print(f"failures = {failures}")
    print(f"first_lock_failures = {len(results[CASES.index(FIRST_LOCK_CASE)][0])}")
    print(f"cases = {len(CASES)}")
    print(f"unknown_outputs = {unknown}")


if __name__ == "__main__":
    bench_main(main, "logic")
