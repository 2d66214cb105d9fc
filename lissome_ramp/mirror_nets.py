# ----------------------------------------------------------------------------
# mirror_nets.py    mirror bandwidth with each extracted net's capacitance removed
# ----------------------------------------------------------------------------
"""Usage: python3 -m lissome_ramp.mirror_nets

Run by signoff as the command bench `mirror_nets`, from the project's root,
with SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST set. Runs
bench/mirror_ac.spice on the extracted mirror, on its schematic, without the
n-well capacitor of vb and with each net's capacitors removed in turn, and
prints bw_mhz of each. bench/mirror_nets_op.spice then reads the gate
capacitance and gm at each gate node of the schematic, and the wells'
body capacitance on vb.
"""
import re
import sys
from pathlib import Path

from .extract import ExtractError, si_number
from .model_bench import BenchError, command_bench_paths, inline, run_deck, spiceinit

CELL = "lr_mirror"
DECK = Path("bench") / "mirror_ac.spice"
GATE_DECK = Path("bench") / "mirror_nets_op.spice"
GATE_FIGURES = ("gate_iin_pf", "gate_n3_pf", "gm_m0_us", "gm_m6_us", "body_vb_pf")
SCHEMATIC = Path("spice") / "lr_mirror.spice"
WELL = ("vb", "vss")


def _print(name, value):
    print(f"{name} = {value:.6g}")


def _label(net):
    return re.sub(r"[^A-Za-z0-9]", "_", net)


# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------
def subcircuit(lines, name):
    """First and last line index of the .subckt NAME ... .ends block."""
    start = None
    for index, line in enumerate(lines):
        words = line.split()
        if not words:
            continue
        if start is None and words[0].lower() == ".subckt" and len(words) > 1 and words[1] == name:
            start = index
        elif start is not None and words[0].lower() == ".ends":
            return start, index
    if start is None:
        raise BenchError(f"no .subckt {name} in the netlist")
    raise BenchError(f".subckt {name} has no .ends")


def capacitors(lines, name=CELL):
    """(line index, first net, second net, farads) of each capacitor of NAME."""
    start, end = subcircuit(lines, name)
    found = []
    for index in range(start + 1, end):
        words = lines[index].split()
        if not words or words[0][0] not in "cC":
            continue
        if len(words) != 4:
            raise BenchError(f"capacitor line {index + 1} has {len(words)} fields: {lines[index].strip()!r}")
        try:
            farads = si_number(words[3])
        except ExtractError as error:
            raise BenchError(f"capacitor line {index + 1}: {error}") from None
        found.append((index, words[1], words[2], farads))
    return found


def net_capacitance(caps):
    """Total capacitance on each net, every capacitor counted at both ends."""
    totals = {}
    for _, first, second, farads in caps:
        for net in (first, second):
            totals[net] = totals.get(net, 0.0) + farads
    return totals


def without(lines, drop):
    return [line for index, line in enumerate(lines) if index not in drop]


def with_schematic(lines, schematic_lines, name=CELL):
    """The netlist with NAME replaced by its schematic subcircuit."""
    start, end = subcircuit(lines, name)
    first, last = subcircuit(schematic_lines, name)
    return lines[:start] + schematic_lines[first:last + 1] + lines[end + 1:]


def cases(lines, schematic_lines):
    """Named netlists: the extraction, the schematic, the vb well alone
    removed, then each net's capacitors removed, nets in order of size."""
    caps = capacitors(lines)
    if not caps:
        raise BenchError(f"{CELL} holds no extracted capacitance; mirror_nets needs the extracted "
                         "netlist, so it cannot run with --schematic")
    totals = net_capacitance(caps)

    named = [("extracted", lines), ("schematic", with_schematic(lines, schematic_lines))]
    well = [(index, farads) for index, first, second, farads in caps if {first, second} == set(WELL)]
    if not well:
        raise BenchError(f"no capacitor between {WELL[0]} and {WELL[1]} in {CELL}")
    named.append(("without_vb_well", without(lines, {index for index, _ in well})))
    for net in sorted(totals, key=lambda net: -totals[net]):
        drop = {index for index, first, second, _ in caps if net in (first, second)}
        named.append((f"without_{_label(net)}", without(lines, drop)))
    return named, totals, sum(farads for _, farads in well)


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
def figure(log, name):
    values = re.findall(rf"^{name} = (\S+)\s*$", Path(log).read_text(), re.MULTILINE)
    if len(values) != 1:
        raise BenchError(f"{log}: {len(values)} {name} lines, expected one")
    try:
        return float(values[0])
    except ValueError:
        raise BenchError(f"{log}: {name} is not a number: {values[0]!r}") from None


def bandwidth(log):
    return figure(log, "bw_mhz")


def assemble(deck, folder, stem, header, cells, root):
    """DECK with the header and the cells included after its title line."""
    body = inline(root / deck, root).splitlines()
    path = folder / f"{stem}.deck"
    path.write_text("\n".join([body[0], f".include {header}", f".include {cells}"] + body[1:]) + "\n")
    return path


def run(folder, root, header, netlist):
    spiceinit(folder)
    lines = netlist.read_text().splitlines()
    schematic_lines = (root / SCHEMATIC).read_text().splitlines()
    named, totals, well = cases(lines, schematic_lines)

    results = {}
    for case, case_lines in named:
        cells = folder / f"cells_{case}.spice"
        cells.write_text("\n".join(case_lines) + "\n")
        deck = assemble(DECK, folder, f"mirror_ac_{case}", header, cells, root)
        run_deck(deck, folder)
        results[case] = bandwidth(deck.with_suffix(".log"))

    # device capacitance by name, on the schematic
    deck = assemble(GATE_DECK, folder, "mirror_nets_op", header, folder / "cells_schematic.spice", root)
    run_deck(deck, folder)
    gates = {name: figure(deck.with_suffix(".log"), name) for name in GATE_FIGURES}

    for case, value in results.items():
        _print(f"bw_{case}_mhz", value)
    for case, value in results.items():
        if case != "extracted":
            _print(f"bw_rise_{case}_mhz", value - results["extracted"])
    for name, value in gates.items():
        _print(name, value)
    _print("cap_vb_well_ff", well * 1e15)
    for net, farads in sorted(totals.items(), key=lambda item: -item[1]):
        _print(f"cap_{_label(net)}_ff", farads * 1e15)
    return results


def main():
    try:
        folder, header, netlist = command_bench_paths()
    except KeyError as missing:
        print(f"mirror_nets: {missing.args[0]} is not set", file=sys.stderr)
        return 2
    except BenchError as error:
        print(f"mirror_nets: {error}", file=sys.stderr)
        return 1
    try:
        run(folder, Path.cwd(), header, netlist)
    except (BenchError, OSError) as error:
        print(f"mirror_nets: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
