# ----------------------------------------------------------------------------
# plot_mirror_gain.py    mirror current gain against frequency
# ----------------------------------------------------------------------------
"""Plots the mirror_ac gain tables of the schematic and extracted mirror.

Usage: python3 scripts/plot_mirror_gain.py --corners tt,ss_cold --extracted FOLDER --schematic FOLDER OUT.png

Each FOLDER holds one mirror_ac run folder a corner, with its mirror_ac.dat.
"""
import argparse
from pathlib import Path

import matplotlib.pyplot as plt
from matplotlib.lines import Line2D

from datasheet import RunError, corner_colors, mirror_netlist, run_main, save
from lissome_ramp.waveform import read_table

STYLES = {"extracted": "-", "schematic": "--"}


def gain_tables(folder, corners, netlist):
    """Frequency and gain (dB) of each corner, checked against the netlist asked for."""
    tables = {}
    for corner in corners:
        run = folder / corner
        found = mirror_netlist(run)
        if found != netlist:
            raise RunError(f"{run}: simulated the {found} mirror, given as {netlist}")
        tables[corner] = read_table(run / "mirror_ac.dat", ("frequency", "gain_db"))
    return tables


def main():
    parser = argparse.ArgumentParser(description="mirror current gain of mirror_ac runs")
    parser.add_argument("--corners", required=True)
    parser.add_argument("--extracted", required=True, type=Path)
    parser.add_argument("--schematic", required=True, type=Path)
    parser.add_argument("output")
    args = parser.parse_args()

    corners = args.corners.split(",")
    tables = {netlist: gain_tables(getattr(args, netlist), corners, netlist) for netlist in STYLES}
    colors = corner_colors(corners)

    # Whole sweep above, the passband in detail below
    figure, (whole, detail) = plt.subplots(2, 1, figsize=(5, 4.8), sharex=True, height_ratios=(3, 2))
    for netlist, style in STYLES.items():
        for corner, table in tables[netlist].items():
            for axis in (whole, detail):
                axis.semilogx(table["frequency"], table["gain_db"], style, linewidth=1, color=colors[corner])
    whole.set_ylabel("gain (dB)")
    detail.set_ylabel("gain (dB)")
    detail.set_ylim(-3.5, 1)
    detail.set_xlabel("frequency (Hz)")
    for axis in (whole, detail):
        axis.grid(alpha=0.3, which="both")

    handles = [Line2D([], [], color=colors[corner], label=corner) for corner in corners]
    handles += [Line2D([], [], color="black", linestyle=style, label=netlist) for netlist, style in STYLES.items()]
    whole.legend(handles=handles, fontsize=7, loc="lower left")
    whole.set_title("lr_mirror current gain at 50 uA, mirror_ac", fontsize=10)
    figure.tight_layout()

    note = (f"mirror_ac at {', '.join(corners)}, extracted mirror in {args.extracted}, "
            f"schematic mirror in {args.schematic}")
    save(figure, args.output, __file__, note)
    plt.close(figure)


if __name__ == "__main__":
    run_main(main)
