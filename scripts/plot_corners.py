# ----------------------------------------------------------------------------
# plot_corners.py    I-to-f curves and residuals at every corner
# ----------------------------------------------------------------------------
"""Plots the conv_sweep runs of several corners on one axis.

Usage: python3 scripts/plot_corners.py FOLDER --corners tt,ss_cold --curve OUT.png --residual OUT.png

FOLDER holds one conv_sweep run folder a corner, for example
build/signoff/lissome_ramp.sim.conv_sweep/spec/conv_sweep after
`signoff sim signoff/lissome_ramp.toml conv_sweep --corner tt,ss_cold`.
"""
import argparse
from pathlib import Path

import matplotlib.pyplot as plt
import numpy as np

from datasheet import RunError, corner_colors, one_netlist, run_main, save
from lissome_ramp.figures import fit_residual_pct
from lissome_ramp.post import LINE_UA, sweep_point


def corner_sweep(run):
    """Input current (uA), frequency (MHz) and residual (% FS) of one run."""
    currents, frequencies = [], []
    for index in range(1, len(LINE_UA) + 1):
        path = run / f"sweep_{index}.dat"
        count, frequency, current, _ = sweep_point(path)
        if count < 2:
            raise RunError(f"{path}: {count} output pulses, so no frequency")
        currents.append(current * 1e6)
        frequencies.append(frequency / 1e6)
    currents, frequencies = np.array(currents), np.array(frequencies)
    _, _, residual = fit_residual_pct(currents, frequencies)
    return currents, frequencies, residual


def main():
    parser = argparse.ArgumentParser(description="I-to-f curves and residuals of conv_sweep runs")
    parser.add_argument("folder", type=Path)
    parser.add_argument("--corners", required=True)
    parser.add_argument("--curve", required=True)
    parser.add_argument("--residual", required=True)
    args = parser.parse_args()

    corners = args.corners.split(",")
    runs = [args.folder / corner for corner in corners]
    netlist = one_netlist(runs)
    sweeps = {corner: corner_sweep(run) for corner, run in zip(corners, runs)}
    for corner, (current, frequency, residual) in sweeps.items():
        print(f"{corner}: {frequency[0]:.4g} to {frequency[-1]:.4g} MHz, "
              f"worst residual {np.max(np.abs(residual)):.3g}% FS")

    colors = corner_colors(corners)
    note = f"conv_sweep at {', '.join(corners)}, {netlist}, runs in {args.folder}"

    plot(sweeps, 1, colors, "f (MHz)", f"lissome-ramp I-to-f, conv_sweep\n{netlist}", args.curve, note)
    plot(sweeps, 2, colors, "residual from best-fit line (% FS)",
         f"lissome-ramp nonlinearity, conv_sweep\n{netlist}", args.residual, note, zero_line=True)


def plot(sweeps, column, colors, label, title, path, note, zero_line=False):
    """One curve a corner of the sweep's column 1 (frequency) or 2 (residual)."""
    figure, axis = plt.subplots(figsize=(5, 3.6))
    for corner, curves in sweeps.items():
        axis.plot(curves[0], curves[column], "o-", markersize=3, color=colors[corner], label=corner)
    if zero_line:
        axis.axhline(0, color="gray", linewidth=0.8)
    axis.set_xlabel("input current (uA)")
    axis.set_ylabel(label)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=8)
    axis.set_title(title, fontsize=10)
    figure.tight_layout()
    save(figure, path, __file__, note)
    plt.close(figure)

if __name__ == "__main__":
    run_main(main)
