#!/usr/bin/env python3
import io
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from PIL import Image  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from viglo import oscillator, sequencer  # noqa: E402
from viglo.spice import bench_main, corner_from_env, vco_source  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
POINTS = 7                   # VCTRL values across the control window


def main():
    corner = corner_from_env()
    low, high = sequencer.window(corner.vdd)
    controls = list(np.linspace(low, high, POINTS))

    # CURVES
    estimate = oscillator.window_estimator(corner, "plot_extremes")
    points = [(band, vctrl) for band in range(sequencer.BANDS) for vctrl in controls]
    measured = oscillator.frequencies(corner, points, "plot_curves", estimate.bounds(points))

    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    colours = plt.cm.viridis([band / (sequencer.BANDS - 1) for band in range(sequencer.BANDS)])
    for band in range(sequencer.BANDS):
        curve = np.array(measured[band * POINTS:(band + 1) * POINTS]) / 1e9
        axes.plot(controls, curve, color=colours[band], marker=".", label=f"{band}")
    axes.axhspan(0.7, 1.0, color="0.9", zorder=0)
    axes.axvline(sequencer.preset_taps(corner.vdd)[0], color="0.5", linewidth=0.8, linestyle="--")
    axes.set_xlabel("VCTRL (V)")
    axes.set_ylabel("CLK frequency (GHz)")
    source = vco_source(corner)
    axes.set_title(f"vco bands on CLK, reg schematic, vco {source}, vco_plot run at {corner.name}, "
                   f"{corner.vdd:g} V, {corner.temp:g} C", fontsize=8)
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
    print(f"bands_plotted = {sequencer.BANDS}")


if __name__ == "__main__":
    bench_main(main, "vco_plot")
