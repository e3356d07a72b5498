#!/usr/bin/env python3
import argparse
import pprint
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from viglo import model, sequencer  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "ss", "ff")
RUN_FOLDER = Path("build/signoff/viglo/spec/model")
OUTPUT = ROOT / "viglo" / "model_parameters.py"
SCRIPT = "benches/fit_parameters.py"

# RECORDS OF THE MODEL BENCH, fields in the order printed
RECORDS = {
    "corner": ("name", "vdd", "temp"),
    "constants": ("f_ref", "reference_floor_dbc", "mash_order"),
    "filter": ("r", "c1", "c2"),
    "regulator": ("gain", "pole", "band", "vctrl", "vreg", "ring_current"),
    "oscillator": ("band", "vctrl", "frequency", "vreg", "ring_current"),
    "calibration": ("ratio", "band", "kv", "code", "f_middle", "vctrl"),
    "point": ("role", "band", "vctrl", "frequency", "kv", "code", "stored_kv", "current"),
    "pump_noise_bias": ("code", "vctrl"),
    "pump_noise": ("frequency", "density"),
    "regulator_noise": ("frequency", "density"),
    "detector": ("reset_pulse", "jitter"),
    "ring_lock": ("band", "vctrl", "frequency", "nodes"),
    "ring": ("index", "sensitivity", "white", "flicker"),
}
SINGLE = ("corner", "constants", "filter", "regulator", "pump_noise_bias", "detector", "ring_lock")
INTEGERS = {"mash_order", "band", "ratio", "code", "nodes", "index"}
WORDS = {"name", "role"}
INTEGER = re.compile(r"-?\d+")
NUMBER = re.compile(r"-?(\d+\.\d*|\.\d+|\d+)([eE][-+]?\d+)?")
WORD = re.compile(r"[a-z]+")
FIGURE = re.compile(r"([a-z_0-9]+) = (\S+)")


class LogError(ValueError):
    pass


# Parameter records by kind, and every figure ("name = number") in order, from one command.log
def parse(path):
    records = {kind: [] for kind in RECORDS}
    figures = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        where = f"{path}:{number}"
        words = line.split()
        if words and words[0] == "parameter":
            if len(words) < 2 or words[1] not in RECORDS:
                raise LogError(f"{where}: unknown parameter record: {line!r}")
            kind, fields = words[1], RECORDS[words[1]]
            if words[2::2] != list(fields) or len(words) != 2 + 2 * len(fields):
                raise LogError(f"{where}: {kind} record needs the fields {' '.join(fields)}: {line!r}")
            record = {}
            for key, text in zip(fields, words[3::2]):
                pattern = WORD if key in WORDS else INTEGER if key in INTEGERS else NUMBER
                if not pattern.fullmatch(text):
                    raise LogError(f"{where}: {kind} field {key} is not a {pattern.pattern!r}: {text!r}")
                record[key] = text if key in WORDS else int(text) if key in INTEGERS else float(text)
            records[kind].append(record)
            continue
        figure = FIGURE.fullmatch(line.strip())
        if figure:
            if not NUMBER.fullmatch(figure.group(2)):
                raise LogError(f"{where}: figure {figure.group(1)} is not a number: {line!r}")
            figures.setdefault(figure.group(1), []).append(figure.group(2))
    for kind in SINGLE:
        if len(records[kind]) != 1:
            raise LogError(f"{path}: {len(records[kind])} {kind} records, one expected")
    return records, figures


def lookup(counts, band, vctrl):
    key = (band, round(float(vctrl), 5))
    if key not in counts:
        raise LogError(f"no oscillator count of band {band} at {vctrl:.5f} V in the log")
    return counts[key]


def expect(condition, message):
    if not condition:
        raise LogError(message)


def fit_corner(corner, path):
    records, figures = parse(path)
    heading = records["corner"][0]
    constants = records["constants"][0]
    expect(heading["name"] == corner, f"{path}: log of corner {heading['name']}, not {corner}")
    expect(constants["f_ref"] == model.F_REF, f"{path}: Fref {constants['f_ref']} Hz, the model has {model.F_REF}")
    vdd = heading["vdd"]

    # OSCILLATOR COUNTS AND CALIBRATIONS
    counts = {}
    for record in records["oscillator"]:
        key = (record["band"], round(record["vctrl"], 5))
        expect(key not in counts, f"{path}: band {key[0]} at {key[1]} V counted twice")
        counts[key] = record

    def frequency_at(points):
        return [lookup(counts, band, vctrl)["frequency"] for band, vctrl in points]

    expect(records["calibration"], f"{path}: no calibration record")
    calibrations = {}
    for record in records["calibration"]:
        ratio = record["ratio"]
        expect(ratio not in calibrations, f"{path}: ratio {ratio} calibrated twice")
        found = sequencer.calibrate(frequency_at, ratio * model.F_REF, ratio, vdd)
        for key in ("band", "kv", "code", "f_middle", "vctrl"):
            expect(getattr(found, key) == record[key],
                   f"{path}: calibration at ratio {ratio}: {key} {record[key]!r} printed, {getattr(found, key)!r} "
                   f"from the counts")
        calibrations[ratio] = {key: record[key] for key in ("band", "vctrl", "kv", "code", "f_middle")}

    # BAND CURVES, as the bench fits them
    taps = sorted(sequencer.preset_taps(vdd))
    middle, low_tap, high_tap = sequencer.preset_taps(vdd)
    bands = {}
    for band in sorted({calibration["band"] for calibration in calibrations.values()}):
        frequencies = frequency_at([(band, tap) for tap in taps])
        bands[band] = {
            "curve": [float(value) for value in np.polyfit(taps, frequencies, 2)],
            "kv": sequencer.kv_two_point(*frequency_at([(band, low_tap), (band, high_tap)]), low_tap, high_tap),
            "taps": taps, "frequencies": frequencies}
    for ratio, calibration in calibrations.items():
        expect(bands[calibration["band"]]["kv"] == calibration["kv"],
               f"{path}: stored Kv of ratio {ratio} differs from its band's two taps")

    # OPERATING POINTS OF THE BENCH, checked against its figures
    points = records["point"]
    roles = [point["role"] for point in points]
    expect(roles == ["range"] * (2 * len(calibrations)) + ["integer", "fractional"],
           f"{path}: point roles {roles}, two range points a calibration then integer and fractional expected")
    ranges = points[:-2]
    for name, values in (("kv_ghz_per_v", [f"{point['kv'] / 1e9:.4f}" for point in ranges]),
                         ("icp_ua", [f"{point['current'] * 1e6:.4f}" for point in ranges]),
                         ("n", [f"{point['frequency'] / model.F_REF:.4f}" for point in ranges]),
                         ("r_kohm", [f"{records['filter'][0]['r'] / 1e3:.4f}"] * len(ranges)),
                         ("c1_pf", [f"{records['filter'][0]['c1'] * 1e12:.4f}"] * len(ranges)),
                         ("c2_pf", [f"{records['filter'][0]['c2'] * 1e12:.4f}"] * len(ranges))):
        expect(figures.get(name) == values, f"{path}: {name} printed {figures.get(name)}, records give {values}")
    for point in ranges:
        expect(point["band"] in bands, f"{path}: range point in band {point['band']}, which no calibration chose")
        curve = np.poly1d(bands[point["band"]]["curve"])
        expect(point["frequency"] == float(curve(point["vctrl"])) and point["kv"] == float(curve.deriv()(point["vctrl"])),
               f"{path}: range point band {point['band']} at {point['vctrl']} V is off its band's curve")

    # PUMP
    settings = {}
    for point in points:
        key = (point["code"], f"{point['vctrl']:.5f}")
        if key in settings:
            expect(settings[key]["current"] == point["current"],
                   f"{path}: code {key[0]} at {key[1]} V gave {settings[key]['current']} and {point['current']} A")
            continue
        settings[key] = {"code": point["code"], "vctrl": point["vctrl"], "current": point["current"]}
    settings = list(settings.values())
    codes = np.array([setting["code"] for setting in settings], dtype=float)
    controls = np.array([setting["vctrl"] for setting in settings]) - middle
    currents = np.array([setting["current"] for setting in settings])
    expect(len(set(controls.round(5))) >= 2, f"{path}: pump runs at one VCTRL only, no slope to fit")
    (unit, slope), *_ = np.linalg.lstsq(np.column_stack([codes, codes * controls]), currents, rcond=None)
    error = float(np.max(np.abs(codes * (unit + slope * controls) / currents - 1)))

    # NOISE
    def spectrum(kind):
        data = records[kind]
        spectrum = model.Spectrum([row["frequency"] for row in data], [row["density"] for row in data])
        return {"frequency": spectrum.frequency.tolist(), "density": spectrum.density.tolist()}

    ring = records["ring"]
    expect([row["index"] for row in ring] == list(range(len(ring))) and len(ring) >= 4,
           f"{path}: ring records must be numbered from 0, four or more")
    ring_model = model.Ring([row["sensitivity"] for row in ring], [row["white"] for row in ring],
                            [row["flicker"] for row in ring], records["ring_lock"][0]["nodes"])
    regulator = records["regulator"][0]

    return {
        "vdd": vdd, "temperature": heading["temp"], "f_ref": constants["f_ref"],
        "reference_floor_dbc": constants["reference_floor_dbc"], "mash_order": constants["mash_order"],
        "filter": records["filter"][0],
        "regulator": {"gain": regulator["gain"], "pole": regulator["pole"], "noise": spectrum("regulator_noise"),
                      "load": {key: regulator[key] for key in ("band", "vctrl", "vreg", "ring_current")}},
        "pump": {"settings": settings,
                 "fit": {"unit": float(unit), "slope": float(slope), "vctrl": middle, "worst_error": error},
                 "noise": spectrum("pump_noise"), "noise_bias": records["pump_noise_bias"][0]},
        "detector": records["detector"][0],
        "ring": {"sensitivity": ring_model.sensitivity.tolist(), "white": ring_model.white.tolist(),
                 "flicker": ring_model.flicker.tolist(), "nodes": ring_model.nodes,
                 "lock": {key: records["ring_lock"][0][key] for key in ("band", "vctrl", "frequency")}},
        "calibrations": calibrations,
        "bands": bands,
        "counts": [counts[key] for key in sorted(counts)],
        "bench_points": points,
    }, figures


# The bench's points set up again from the parameters, and with figures, every judged figure again
def check(corner, parameters, figures, with_figures=True):
    points = parameters[corner]["bench_points"]
    found = {"bw_mhz": [], "pm_deg": []}
    for point in points:
        if point["role"] == "range":
            result = model.operating_point(corner, point["frequency"], band=point["band"], parameters=parameters)
        else:
            result = model.operating_point(corner, point["frequency"], fractional=point["role"] == "fractional",
                                           parameters=parameters)
        expect((result.band, result.pump_code, result.pump_current_a) == (point["band"], point["code"], point["current"])
               and abs(result.vctrl_v - point["vctrl"]) < 1e-12 and abs(result.kv_hz_per_v / point["kv"] - 1) < 1e-12,
               f"corner {corner}: the parameters give {result} with {result.pump_current_a} A at the bench's "
               f"{point['role']} point {point}")
        if not with_figures:
            continue
        if point["role"] == "range":
            found["bw_mhz"].append(f"{result.bandwidth_hz / 1e6:.4f}")
            found["pm_deg"].append(f"{result.phase_margin_deg:.3f}")
        elif point["role"] == "integer":
            found["settle_us"] = [f"{result.settling_s * 1e6:.4f}"]
            found["rj_int_ps"] = [f"{result.jitter_s * 1e12:.4f}"]
        else:
            found["rj_frac_ps"] = [f"{result.jitter_s * 1e12:.4f}"]
    if with_figures:
        for name, values in found.items():
            expect(figures.get(name) == values, f"corner {corner}: {name} printed {figures.get(name)}, "
                                                f"the parameters give {values}")


def render(parameters, run):
    if "\n" in run:
        raise ValueError("the run's description must be one line")
    lead = "PARAMETERS = "
    body = pprint.pformat(parameters, width=110 - len(lead), compact=True, sort_dicts=False)
    return (f"# Generated by {SCRIPT} from {run}. Do not edit.\n"
            "# SI units (V, A, ohm, F, Hz, s). Noise densities are one-sided, A^2/Hz at the pump and V^2/Hz at VREG.\n"
            "# The ring's sensitivity is in rad/C, its white noise in A^2/Hz and its flicker as K of K/f in A^2.\n"
            f"{lead}{body.replace(chr(10), chr(10) + ' ' * len(lead))}\n")


def generate(folder, run, corners=CORNERS, checked=True):
    parameters, figures = {}, {}
    for corner in corners:
        path = Path(folder) / corner / "command.log"
        if not path.is_file():
            raise LogError(f"no model bench log at {path}")
        parameters[corner], figures[corner] = fit_corner(corner, path)
    for corner in corners:
        check(corner, parameters, figures[corner], checked)
    return render(parameters, run)


def main():
    parser = argparse.ArgumentParser(description="Model parameters per corner from the model bench's logs.")
    parser.add_argument("folder", nargs="?", default=RUN_FOLDER, type=Path,
                        help="folder holding CORNER/command.log of the model bench")
    parser.add_argument("--run", help="the run, as the file's first line names it")
    parser.add_argument("--output", type=Path, default=OUTPUT)
    arguments = parser.parse_args()
    run = arguments.run or f"the model bench logs in {arguments.folder}"
    try:
        text = generate(arguments.folder, run)
    except (LogError, ValueError) as failure:
        print(f"fit_parameters: {failure}", file=sys.stderr)
        return 1
    arguments.output.write_text(text)
    print(f"wrote {arguments.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
