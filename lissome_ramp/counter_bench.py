# ----------------------------------------------------------------------------
# counter_bench.py    gated counter's testbench and reset test in Icarus
# ----------------------------------------------------------------------------
"""Usage: python3 -m lissome_ramp.counter_bench [DIRECTORY]

Run by signoff as the command bench `counter_bench`, from the project's root.
Works in DIRECTORY, or $SIGNOFF_DIR, and prints its figures as
`name = number`.
"""
import os
import re
import subprocess
import sys
from pathlib import Path

from .model import Converter, ParameterError, load_parameters

RTL = Path("rtl/lr_counter.sv")
TESTBENCH = Path("bench/counter/lr_counter_tb.sv")
RESET_TEST = Path("bench/counter/lr_counter_reset_tb.sv")
CASES = Path("tests/cases")

# the testbench's time unit
UNIT_S = 10e-15

MODEL_CORNERS = ("tt", "ss_cold", "ff_hot")
MODEL_UA = (2, 10, 50, 100)
MODEL_GATE = 10
MODEL_CODES = 4

FULL_SCALE_HZ = 13e6
NO_CHANGE = -1


class CounterError(RuntimeError):
    pass


def model_file(corner, folder=CASES):
    return folder / f"counter_model_{corner}.json"


# ----------------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------------
def case_line(name, period_s, jitter_s, gate_log2, codes, change_to=NO_CHANGE, reset_mid=False):
    """One line of the testbench's case file, times in its 10 fs unit."""
    if not period_s > 0 or jitter_s < 0:
        raise CounterError(f"{name}: period {period_s!r} s and jitter {jitter_s!r} s are not usable")
    return (f"{name} {round(period_s / UNIT_S)} {round(jitter_s / UNIT_S)} {gate_log2} {codes} "
            f"{change_to} {int(reset_mid)}")


def model_cases(folder=CASES):
    """The model's period and rms jitter at each corner and input."""
    lines = []
    for corner in MODEL_CORNERS:
        try:
            converter = Converter(load_parameters(model_file(corner, folder)))
            periods = [converter.period(ua * 1e-6) for ua in MODEL_UA]
        except ParameterError as error:
            raise CounterError(str(error)) from None
        for ua, period in zip(MODEL_UA, periods):
            lines.append(case_line(f"{corner}_{ua}ua", period.period_s, converter.period_jitter(period),
                                   MODEL_GATE, MODEL_CODES))
    return lines


def all_cases(folder=CASES):
    lines = model_cases(folder)

    # gate settings, a change and a reset mid-gate, on the typical 100 uA train
    typical = Converter(load_parameters(model_file("tt", folder)))
    period = typical.period(100e-6)
    period_s, jitter_s = period.period_s, typical.period_jitter(period)
    lines += [
        case_line("gate_0", period_s, jitter_s, 0, 3),
        case_line("gate_7", period_s, jitter_s, 7, 3),
        case_line("gate_31", period_s, jitter_s, 31, 1),
        case_line("gate_19_13mhz", 1 / FULL_SCALE_HZ, jitter_s * period_s * FULL_SCALE_HZ, 19, 1),
        case_line("change_8_to_10", period_s, jitter_s, 8, 4, change_to=10),
        case_line("reset_mid_gate", period_s, jitter_s, 9, 4, reset_mid=True),
    ]
    return lines


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
def simulate(sources, folder, name, arguments=()):
    binary = folder / f"{name}.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(binary)] + [str(source) for source in sources],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise CounterError(f"iverilog failed on {name}: {(compiled.stderr or compiled.stdout).strip()}")
    result = subprocess.run(["vvp", "-n", str(binary)] + list(arguments), capture_output=True, text=True)
    output = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(output)
    if result.returncode != 0:
        raise CounterError(f"vvp failed on {name} with exit status {result.returncode}")
    return output


CASE_PATTERN = re.compile(r"case (\S+) codes (\d+) differ (\d+) failures (\d+)$")
CODE_PATTERN = re.compile(r"code (\S+) (\d+)$")
TESTBENCH_SUMMARY = re.compile(r"summary codes (\d+) differ (\d+) unknown (\d+) failures (\d+)$")
RESET_SUMMARY = re.compile(r"summary codes (\d+) unknown (\d+) failures (\d+)$")


def _known(line):
    return line.startswith("FAIL ") or re.match(r"\S+:\d+: \$finish called at", line) or not line.strip()


def _summary(output, pattern, names, what, lines=()):
    """The one summary line of a run as a dict of names; every other line is
    a FAIL, vvp's $finish line or one that a (pattern, handler) of lines takes."""
    summaries = []
    for line in output.splitlines():
        for line_pattern, handler in lines:
            if match := line_pattern.match(line):
                handler(match)
                break
        else:
            if match := pattern.match(line):
                summaries.append(tuple(map(int, match.groups())))
            elif not _known(line):
                raise CounterError(f"unread {what} line: {line!r}")
    if not summaries:
        raise CounterError(f"the {what} printed no summary")
    if len(summaries) > 1:
        raise CounterError(f"the {what} printed {len(summaries)} summaries")
    return dict(zip(names, summaries[0]))


def parse_testbench(output, names):
    """Case lines, code lines and the summary of the testbench."""
    cases, codes = [], []
    figures = _summary(output, TESTBENCH_SUMMARY, ("codes", "differ", "unknown", "failures"), "testbench", (
        (CODE_PATTERN, lambda match: codes.append(int(match.group(2)))),
        (CASE_PATTERN, lambda match: cases.append((match.group(1), *map(int, match.groups()[1:])))),
    ))
    ran = [case[0] for case in cases]
    if ran != list(names):
        raise CounterError(f"the testbench ran cases {ran}, not {list(names)}")
    if len(codes) != figures["codes"]:
        raise CounterError(f"the testbench printed {len(codes)} codes and counted {figures['codes']}")
    figures["largest"] = max(codes, default=0)
    return cases, figures


def parse_reset(output):
    return _summary(output, RESET_SUMMARY, ("codes", "unknown", "failures"), "reset test")


def run(folder, root=Path(".")):
    folder.mkdir(parents=True, exist_ok=True)
    lines = all_cases(root / CASES)
    case_file = folder / "counter_cases.txt"
    case_file.write_text("\n".join(lines) + "\n")

    output = simulate([root / RTL, root / TESTBENCH], folder, "lr_counter_tb", [f"+cases={case_file}"])
    cases, bench = parse_testbench(output, [line.split()[0] for line in lines])
    reset = parse_reset(simulate([root / RTL, root / RESET_TEST], folder, "lr_counter_reset_tb"))

    for name, codes, differ, failures in cases:
        print(f"case {name}: {codes} codes, {differ} differ, {failures} failures")
    for line in output.splitlines():
        if line.startswith("FAIL "):
            print(line)
    return {
        "failures": bench["failures"] + reset["failures"],
        "codes_differ": bench["differ"],
        "unknown_outputs": bench["unknown"] + reset["unknown"],
        "codes": bench["codes"],
        "largest_code": bench["largest"],
        "cases": len(cases),
        "reset_codes": reset["codes"],
        "reset_failures": reset["failures"],
    }


def main():
    folder = Path(sys.argv[1]) if len(sys.argv) > 1 else Path(os.environ.get("SIGNOFF_DIR", "build/counter_bench"))
    try:
        figures = run(folder)
    except (CounterError, ParameterError, OSError) as error:
        print(f"counter_bench: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
