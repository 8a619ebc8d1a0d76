"""Plots for the datasheet from the typical-corner vco and loop bench folders."""

import argparse
import pathlib
import re

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from punvo import blocks, measure, model, spice  # noqa: E402
from punvo.benches import loop  # noqa: E402


def window_levels(deck_path):
    """V_H, V_mid and V_L as the VCO deck set them."""
    text = pathlib.Path(deck_path).read_text()
    levels = []
    for name in ("v_high", "v_mid", "v_low"):
        match = re.search(rf"^\.csparam {name}=(\S+)", text, re.M)
        if not match:
            raise ValueError(f"{deck_path}: no {name}")
        levels.append(float(match.group(1)))
    return levels


def tuning(folder, output, vdd=1.8):
    folder = pathlib.Path(folder)
    levels = window_levels(folder / "vco_bands.sp")
    periods = spice.FIGURE
    printed = {}
    for line in (folder / "vco_bands.log").read_text().splitlines():
        match = periods.match(line)
        if match:
            printed[match.group(1)] = float(match.group(2))
    figure, axes = plt.subplots(figsize=(6, 4.5), dpi=100)
    for code in range(blocks.BANDS):
        if f"per_{code}" not in printed:
            raise ValueError(f"code {code}: no period in the log")
        data = measure.read_wrdata(folder / f"code{code}")
        frequencies, _, running = blocks.analyse_ring(data, printed[f"per_{code}"], vdd)
        if running:
            axes.plot(levels, np.array(frequencies) / 1e6, marker=".", linewidth=0.8, color=plt.cm.viridis(code / 31))
    axes.axhspan(570, 840, color="0.9", zorder=0)
    axes.set_xlabel("V_ctrl (V)")
    axes.set_ylabel("frequency (MHz)")
    axes.set_title("VCO bands, tt 27 °C, schematic (vco bench)", fontsize=10)
    axes.invert_xaxis()
    figure.tight_layout()
    figure.savefig(output)


def lock(folder, output, vdd=1.8):
    folder = pathlib.Path(folder)
    time, reference, feedback, control, _, _, _, enable, _, _ = loop.read_vectors(folder / "settling.data", 9)
    release = measure.crossings(time, enable, vdd / 2, "rise")
    if release.size != 1:
        raise ValueError(f"{folder}: pfd_en rose {release.size} times")
    reference_edges = measure.crossings(time, reference, vdd / 2, "rise")
    reference_edges = reference_edges[reference_edges > release[0]]
    feedback_edges = measure.crossings(time, feedback, vdd / 2, "rise")
    offsets = measure.edge_offsets(reference_edges, feedback_edges)
    model_reference, model_feedback = model.read_edges(folder / "model" / "step_edges.txt")
    model_offsets = measure.edge_offsets(model_reference, model_feedback)[:reference_edges.size]
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6, 4.5), dpi=100)
    top.plot(time * 1e6, control, linewidth=0.6)
    top.axvline(release[0] * 1e6, color="0.6", linewidth=0.6)
    top.set_ylabel("V_ctrl (V)")
    bottom.plot(reference_edges * 1e6, offsets * 1e12, marker=".", markersize=3, linewidth=0.8,
                label="settling run")
    bottom.plot(reference_edges[:model_offsets.size] * 1e6, model_offsets * 1e12, linewidth=0.8,
                label="model, same step")
    bottom.legend(fontsize=8)
    bottom.set_ylabel("fb - ref (ps)")
    bottom.set_yscale("symlog", linthresh=100)
    bottom.set_xlabel("time (us)")
    top.set_title("Lock after PFD release, tt 27 °C (loop bench settling run, model)", fontsize=10)
    figure.tight_layout()
    figure.savefig(output)


def main():
    parser = argparse.ArgumentParser(prog="punvo.plots")
    parser.add_argument("--directory", default="build/characterise")
    parser.add_argument("--output", default="doc")
    options = parser.parse_args()
    tuning(pathlib.Path(options.directory) / "vco" / "tt", pathlib.Path(options.output) / "tuning_tt.png")
    lock(pathlib.Path(options.directory) / "loop" / "tt", pathlib.Path(options.output) / "lock_tt.png")


if __name__ == "__main__":
    main()
