# ----------------------------------------------------------------------------
# plot_sweep.py    I-to-f curve and residual plot
# ----------------------------------------------------------------------------
"""Plots the I-to-f curve of one conv_sweep run and its best-fit residual.

Usage: python3 scripts/plot_sweep.py RUN_DIRECTORY OUTPUT.png

RUN_DIRECTORY holds the sweep tables of one corner, for example
build/signoff/lissome_ramp.sim.conv_sweep/spec/conv_sweep/tt after `make sweep`.
"""
import sys
from pathlib import Path

import matplotlib.pyplot as plt
import numpy as np

from datasheet import drawn_netlists, run_main, save
from lissome_ramp.figures import fit_residual_pct
from lissome_ramp.post import LINE_UA, sweep_point


def main(directory, output):
    directory = Path(directory)
    netlist = drawn_netlists(directory)
    rows = [sweep_point(directory / f"sweep_{index}.dat") for index in range(1, len(LINE_UA) + 1)]
    current = np.array([row[2] for row in rows]) * 1e6
    frequency = np.array([row[1] for row in rows]) / 1e6
    slope, offset, residual = fit_residual_pct(current, frequency)

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(5, 4.5), sharex=True, height_ratios=(2, 1))
    top.plot(current, frequency, "o-", color="tab:blue")
    top.plot(current, slope * current + offset, "--", color="gray", linewidth=0.8)
    top.set_ylabel("f (MHz)")
    top.grid(alpha=0.3)
    bottom.plot(current, residual, "o-", color="tab:red")
    bottom.axhline(0, color="gray", linewidth=0.8)
    bottom.set_xlabel("input current (uA)")
    bottom.set_ylabel("residual (% FS)")
    bottom.grid(alpha=0.3)
    figure.suptitle(f"lissome-ramp I-to-f, conv_sweep at {directory.name}\n{netlist}", fontsize=10)
    figure.tight_layout()
    save(figure, output, __file__, f"conv_sweep at {directory.name}, {netlist}, run in {directory}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        print(__doc__.strip().splitlines()[2], file=sys.stderr)
        sys.exit(2)
    run_main(lambda: main(sys.argv[1], sys.argv[2]))
