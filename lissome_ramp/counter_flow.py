# ----------------------------------------------------------------------------
# counter_flow.py    stock-flow run and timing of the gated counter
# ----------------------------------------------------------------------------
import os
import re
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "flow" / "lr_counter"
STAGE = Path("sky130hd") / "lr_counter" / "base"
CORNERS = ("slow", "fast")
NUM_CORES = 2

# Beyond this a slack means that no path was timed
UNTIMED_NS = 1e6

TIMING_FIGURES = ("setup_slack_ns", "hold_slack_ns", "cells", "flip_flops", "core_area_um2")


class FlowError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Reports
# ----------------------------------------------------------------------------
def read(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"{path}: missing")
    return path.read_text(errors="replace")


def timing_figures(text, source="timing log"):
    """The figures that timing.tcl prints, each exactly once and finite."""
    found = {}
    for line in text.splitlines():
        words = line.split("=")
        name = words[0].strip()
        if name not in TIMING_FIGURES:
            continue
        if len(words) != 2:
            raise FlowError(f"{source}: unparsed line {line.strip()!r}")
        try:
            value = float(words[1])
        except ValueError:
            raise FlowError(f"{source}: unparsed line {line.strip()!r}") from None
        if name in found:
            raise FlowError(f"{source}: {name} printed twice")
        if not abs(value) < UNTIMED_NS:
            raise FlowError(f"{source}: {name} = {words[1].strip()}, so no path was timed")
        found[name] = value
    missing = [name for name in TIMING_FIGURES if name not in found]
    if missing:
        raise FlowError(f"{source}: no {', '.join(missing)}")
    found["slack_ns"] = min(found["setup_slack_ns"], found["hold_slack_ns"])
    return found


def last_count(text, pattern, source):
    counts = re.findall(pattern, text, re.MULTILINE)
    if not counts:
        raise FlowError(f"{source}: no line matches {pattern!r}")
    return int(counts[-1])


def route_violations(text, source="route log"):
    """Detailed-route DRC violations left after the last iteration."""
    return last_count(text, r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?\s*$", source)


def antenna_violations(text, source="route log"):
    """Nets that break the antenna rule in the check after detailed routing."""
    return last_count(text, r"^\[INFO ANT-0002\] Found (\d+) net violations\.?\s*$", source)


def drc_errors(text, source="KLayout report"):
    """Markers in a KLayout report database."""
    try:
        database = ElementTree.fromstring(text)
    except ElementTree.ParseError as error:
        raise FlowError(f"{source}: {error}") from None
    items = database.find("items")
    if database.tag != "report-database" or items is None:
        raise FlowError(f"{source}: not a KLayout report database")
    return len(items.findall("item"))


# ----------------------------------------------------------------------------
# Flow
# ----------------------------------------------------------------------------
def make_command(work, *targets):
    return ["make", "-f", str(Path(os.environ["FLOW_HOME"]) / "Makefile"),
            f"DESIGN_CONFIG={DESIGN / 'config.mk'}", f"WORK_HOME={work}",
            f"NUM_CORES={NUM_CORES}", *targets]


def flow_environment(**settings):
    # A make that calls this script passes its flags down; the flow must not see them.
    environment = {name: value for name, value in os.environ.items()
                   if name not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    environment.update(settings)
    return environment


def run(command, log, **settings):
    with open(log, "w") as handle:
        status = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT,
                                env=flow_environment(**settings)).returncode
    if status:
        raise FlowError(f"{' '.join(command[:3])} ... exited {status}; see {log}")


def liberty(work, corner):
    variable = f"{corner.upper()}_LIB_FILES"
    output = subprocess.run(make_command(work, "-s", f"print-{variable}"), capture_output=True,
                            text=True, env=flow_environment()).stdout
    files = re.findall(rf"^{variable}: (.*)$", output, re.MULTILINE)
    if len(files) != 1 or len(files[0].split()) != 1:
        raise FlowError(f"config.mk gives no single {variable}")
    return Path(files[0].strip())


def time_corner(work, corner, odb, spef):
    log = work / f"timing_{corner}.log"
    run(["openroad", "-no_init", "-no_splash", "-exit", str(DESIGN / "timing.tcl")], log,
        COUNTER_LIBERTY=str(liberty(work, corner)), COUNTER_ODB=str(odb),
        COUNTER_SPEF=str(spef) if spef else "", COUNTER_SDC=str(DESIGN / "constraint.sdc"))
    return timing_figures(read(log), log)


def work_folder():
    if os.environ.get("SIGNOFF_DIR"):
        return Path(os.environ["SIGNOFF_DIR"]) / "flow"
    return ROOT / "build" / "counter_flow"


def main():
    if not os.environ.get("FLOW_HOME"):
        print("counter_flow: FLOW_HOME is not set", file=sys.stderr)
        return 2
    work = work_folder()
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    results = work / "results" / STAGE

    try:
        run(make_command(work), work / "flow.log")
        run(make_command(work, "drc"), work / "drc.log")

        spef = results / "6_final.spef"
        if not spef.is_file():
            spef = None
        figures = {corner: time_corner(work, corner, results / "6_final.odb", spef) for corner in CORNERS}

        route_log = read(work / "logs" / STAGE / "5_2_route.log")
        route = route_violations(route_log)
        antenna = antenna_violations(route_log)
        klayout = drc_errors(read(work / "reports" / STAGE / "6_drc.lyrdb"))
    except FlowError as error:
        print(f"counter_flow: {error}", file=sys.stderr)
        return 1

    print(f"counter_flow: {work}, parasitics {'extracted by OpenRCX' if spef else 'estimated from placement'}")
    for corner in CORNERS:
        for name in ("setup_slack", "hold_slack", "slack"):
            print(f"{name}_{corner}_ns = {figures[corner][name + '_ns']:.4f}")
    print(f"route_drc_violations = {route}")
    print(f"antenna_violations = {antenna}")
    print(f"klayout_drc_errors = {klayout}")
    print(f"violations = {route + antenna + klayout}")
    for name in ("cells", "flip_flops"):
        print(f"{name} = {figures['slow'][name]:.0f}")
    print(f"core_area_um2 = {figures['slow']['core_area_um2']:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
