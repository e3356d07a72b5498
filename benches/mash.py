import os
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from viglo import cosim, mash  # noqa: E402
from viglo.spice import bench_main  # noqa: E402

FRACTION = 13107         # 901.25 MHz with N = 9
SPECTRUM_CYCLES = 1 << 18
INTEGER_CYCLES = 256
RETURN_CYCLES = 256
SETTLE_CYCLES = 64       # pipeline fill before the spectrum
SOURCES = [ROOT / "rtl/viglo_icg.sv", ROOT / "rtl/viglo_mash.sv", ROOT / "tests/tb/viglo_mash_tb.sv"]


class BenchError(RuntimeError):
    pass


def simulate(workdir):
    image = workdir / "mash.vvp"
    cosim.compile_sources(SOURCES, image)
    plusargs = [f"+first_code={FRACTION}", "+second_code=0", f"+third_code={FRACTION}",
                f"+first_cycles={SPECTRUM_CYCLES}", f"+second_cycles={INTEGER_CYCLES}",
                f"+third_cycles={RETURN_CYCLES}"]
    ran = subprocess.run(["vvp", "-n", str(image), *plusargs], cwd=workdir, capture_output=True, text=True)
    if ran.returncode != 0:
        raise BenchError(f"vvp failed: {ran.stderr.strip()}")

    lines = (workdir / "mash.log").read_text().splitlines()
    unknown = [line for line in lines if line.startswith("X")]
    if unknown:
        raise BenchError(f"unknown modulator output: {unknown[:3]}")
    table = np.array([line.split() for line in lines], dtype=np.int64)
    expected = SPECTRUM_CYCLES + INTEGER_CYCLES + RETURN_CYCLES
    if table.shape != (expected, 2):
        raise BenchError(f"log holds {table.shape}, expected ({expected}, 2)")
    return table[:, 0], table[:, 1]


def main():
    # The modulator has no cells, but a command bench reads the netlist that signoff gives it.
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if netlist:
        Path(netlist).read_text()

    workdir = os.environ.get("SIGNOFF_DIR")
    if workdir:
        workdir = Path(workdir)
        workdir.mkdir(parents=True, exist_ok=True)
    else:
        workdir = Path(tempfile.mkdtemp(prefix="mash_"))

    codes, rtl = simulate(workdir)
    model = mash.mash(codes)

    # INTEGER SPAN
    integer = codes == 0
    if not integer.any() or np.any(model[integer] != 0):
        raise BenchError("the model does not clear in integer mode")

    mismatches = int(np.count_nonzero(rtl != model))

    # SPECTRUM
    span = slice(SETTLE_CYCLES, SPECTRUM_CYCLES)
    error, _, _ = mash.psd_error_db(rtl[span], codes[span])

    print(f"mismatches = {mismatches}")
    print(f"psd_error_db = {error:.3f}")


if __name__ == "__main__":
    bench_main(main, "mash")
