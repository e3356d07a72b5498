"""The modulator and ratio register as an Icarus model inside ngspice (XSPICE d_cosim)."""

import os
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "rtl/viglo_icg.sv", ROOT / "rtl/viglo_mash.sv", ROOT / "rtl/viglo_ratio.sv", ROOT / "rtl/viglo_cosim.sv"]

BRIDGE_DELAY = "20p"   # adc_bridge rise and fall delay
EDGE_TIME = "30p"      # dac_bridge output edges
LOGIC_DELAY = "50p"    # d_cosim output delay, 1 ns unless set


class CosimError(RuntimeError):
    pass


def check_ratio(n, f):
    """Refuse an integer part outside 7 to 10 or a fraction that is not a 20-bit code."""
    if isinstance(n, bool) or not isinstance(n, int) or not 7 <= n <= 10:
        raise CosimError(f"N must be an integer from 7 to 10, not {n!r}")
    if isinstance(f, bool) or not isinstance(f, int) or not 0 <= f < 1 << 20:
        raise CosimError(f"F must be a 20-bit code, not {f!r}")


def compile_sources(sources, image, top=None, parameters=None):
    """Compile SOURCES with Icarus into IMAGE, with TOP and its PARAMETERS if given; return IMAGE."""
    if shutil.which("iverilog") is None:
        raise CosimError("iverilog is not on PATH")
    command = ["iverilog", "-g2012"]
    if top is not None:
        command += ["-s", top, *[f"-P{top}.{key}={value}" for key, value in (parameters or {}).items()]]
    command += ["-o", str(image), *map(str, sources)]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0 or not Path(image).is_file():
        raise CosimError(f"iverilog failed: {result.stderr.strip()}")
    return image


def build_module(workdir, top, parameters, name):
    """Compile TOP of the co-simulation sources with PARAMETERS into WORKDIR/NAME; return the image."""
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    return compile_sources(SOURCES, workdir / name, top, parameters)


def build(workdir, n, f):
    """Compile viglo_cosim for integer part N and 20-bit fraction F; return the vvp image."""
    check_ratio(n, f)
    return build_module(workdir, "viglo_cosim", {"N": n, "FRACTION": f}, f"viglo_cosim_n{n}_f{f}.vvp")


def image_argument(image, run_folder=None):
    """IMAGE as d_cosim's sim_args take it, relative to RUN_FOLDER (by default the image's own).

    ngspice lowercases sim_args, so an absolute path through a folder with a capital letter is
    not found, and the logic never starts.
    """
    image = Path(image).resolve()
    folder = image.parent if run_folder is None else Path(run_folder).resolve()
    relative = os.path.relpath(image, folder)
    if relative != relative.lower():
        raise CosimError(f"{relative} from {folder} holds a capital letter, which ngspice lowercases in sim_args")
    return relative


def _level(vdd, scale=1.0):
    if isinstance(vdd, str):
        return f"{{{vdd}*{scale:g}}}" if scale != 1.0 else f"{{{vdd}}}"
    return f"{float(vdd) * scale:g}"


def deck_lines(image, ref, fb, en, p, reset=None, vdd="vdd", name="cosim", reset_time=2e-9, run_folder=None):
    """XSPICE lines that put the compiled model between analog nodes.

    REF, FB, EN and RESET (active low) are the analog input nodes, P the four output nodes in the
    order P0 P1 P2 P3. VDD is a number or the name of a .param. With RESET None a source holds
    the logic in reset until RESET_TIME (s). RUN_FOLDER is where ngspice will run, the image's
    own folder unless given. Returns a list of deck lines.
    """
    image = Path(image)
    if not image.is_file():
        raise CosimError(f"{image} does not exist; build it first")
    if len(p) != 4 or len(set(p)) != 4:
        raise CosimError("P needs four distinct node names, P0 first")
    nodes = [ref, fb, en, *p] + ([reset] if reset is not None else [])
    if any(not isinstance(node, str) or not node or any(c.isspace() for c in node) for node in nodes):
        raise CosimError("node names must be non-empty words")

    high = _level(vdd)
    lines = [f"* {name}: modulator and ratio register, Icarus in d_cosim"]
    if reset is None:
        reset = f"{name}_reset"
        lines.append(f"v{name}_reset {reset} 0 pwl(0 0 {reset_time:g} 0 {reset_time + 50e-12:g} {high})")
    digital = [f"{name}_d_{label}" for label in ("ref", "fb", "en", "rst")]
    outputs = [f"{name}_d_p{bit}" for bit in (3, 2, 1, 0)]

    lines += [
        f"a{name}_in [{ref} {fb} {en} {reset}] [{' '.join(digital)}] {name}_adc",
        f".model {name}_adc adc_bridge(in_low={_level(vdd, 0.5)} in_high={_level(vdd, 0.5)}"
        f" rise_delay={BRIDGE_DELAY} fall_delay={BRIDGE_DELAY})",
        f"a{name} [{' '.join(digital)}] [{' '.join(outputs)}] {name}_logic",
        f".model {name}_logic d_cosim simulation=\"ivlng\" delay={LOGIC_DELAY}"
        f" sim_args=[\"{image_argument(image, run_folder)}\"]",
        f"a{name}_out [{' '.join(outputs)}] [{p[3]} {p[2]} {p[1]} {p[0]}] {name}_dac",
        f".model {name}_dac dac_bridge(out_low=0 out_high={high} out_undef={_level(vdd, 0.5)}"
        f" t_rise={EDGE_TIME} t_fall={EDGE_TIME})",
    ]
    return lines
