#!/usr/bin/env python3
# Generates doc/plots/vco_tuning.png, the tuning curves of the 16 bands at the corner that signoff sets.
import io
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from PIL import Image  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import vco as bench  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
FRACTIONS = [0.444, 0.5, 0.556, 0.611, 0.667, 0.722]
SEARCH = [bench.SEARCH["low"], bench.SEARCH["low"], bench.SEARCH["mid"], bench.SEARCH["mid"],
          bench.SEARCH["high"], bench.SEARCH["high"]]


def main():
    corner = bench.corner_from_env()
    vdd = corner.vdd
    controls = [fraction * vdd for fraction in FRACTIONS]

    # COARSE SEARCH
    search = []
    for band in (0, 15):
        for index, (tstop, tmax) in enumerate(SEARCH):
            search.append((f"plot_search_{band}_{index}", band, controls[index], vdd, tstop, tmax))
    bench.run(bench.deck(corner, search), "plot_search", corner.workdir)
    coarse = {(item[1], index % len(FRACTIONS)): bench.frequency(corner.workdir, item[0], 2, 3)
              for index, item in enumerate(search)}

    # CURVES
    points = []
    for band in bench.BANDS:
        for index, control in enumerate(controls):
            fast, slow = 1 / coarse[(0, index)], 1 / coarse[(15, index)]
            period = fast + (slow - fast) * band / 15
            tmax = period / bench.STEPS_PER_CYCLE
            tstop = bench.SETTLE + period * (bench.SKIP_CYCLES + bench.CYCLES)
            points.append((f"plot_{band}_{index}", band, control, vdd, tstop, tmax))
    bench.run(bench.deck(corner, points), "plot_curves", corner.workdir)

    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    colours = plt.cm.viridis([band / 15 for band in bench.BANDS])
    for band in bench.BANDS:
        names = [item[0] for item in points if item[1] == band]
        frequencies = [bench.frequency(corner.workdir, name, bench.SKIP_CYCLES, bench.MIN_CYCLES,
                                       start=bench.SETTLE) / 1e9 for name in names]
        axes.plot(controls, frequencies, color=colours[band], marker=".", label=f"{band}")
    axes.axhspan(0.7, 1.0, color="0.9", zorder=0)
    axes.set_xlabel("VCTRL (V)")
    axes.set_ylabel("ring frequency (GHz)")
    axes.set_title(f"vco bands, reg and vco schematic, {corner.name}, {vdd:g} V, {corner.temp:g} C", fontsize=9)
    axes.legend(title="band", fontsize=6, title_fontsize=7, ncol=2, loc="upper left")
    axes.grid(alpha=0.3)
    figure.tight_layout()
    output = ROOT / "doc" / "plots" / "vco_tuning.png"
    output.parent.mkdir(parents=True, exist_ok=True)
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png")
    buffer.seek(0)

    # A 64-colour palette keeps the file near 20 kB.
    Image.open(buffer).convert("RGB").quantize(64).save(output, optimize=True)
    print(f"wrote {output}")


if __name__ == "__main__":
    try:
        main()
    except bench.SimulationError as error:
        print(f"vco plot failed: {error}", file=sys.stderr)
        sys.exit(1)
