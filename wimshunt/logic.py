import os
import re
import sys

from wimshunt.measure import MeasureError

# SUMMARY LINES
# Each run of the logic bench ends with its periods and failures, each run of the reset test
# with its unknown outputs. A line that starts like a summary and does not read as one is a
# garbled summary, never a missing one.
BENCH_LINES = {
    "failures": ("failures =", re.compile(r"failures = (\d+)")),
    "periods": ("chopping periods checked:", re.compile(r"chopping periods checked: (\d+)")),
}
RESET_LINES = {
    "unknown": ("reset test:", re.compile(r"reset test: (\d+) unknown outputs in ([1-9]\d*) samples")),
}
VIEWS = (("RTL", "the RTL in Verilator"), ("gate netlist", "the gate netlist in Icarus"))


def read_summary(path, lines):
    """The number on each summary line of a run's log, which must hold each exactly once."""
    if not os.path.isfile(path):
        raise MeasureError(f"missing log {path}")
    found = {}
    with open(path, errors="replace") as handle:
        for number, line in enumerate(handle, start=1):
            line = line.rstrip("\n")
            for name, (start, pattern) in lines.items():
                if not line.startswith(start):
                    continue
                match = pattern.fullmatch(line)
                if match is None:
                    raise MeasureError(f"{path}:{number}: garbled summary line")
                if name in found:
                    raise MeasureError(f"{path}:{number}: second summary line")
                found[name] = int(match.group(1))
    for name, (start, _) in lines.items():
        if name not in found:
            raise MeasureError(f"{path}: no '{start}' line, the run did not end")
    return found


def failure_lines(path):
    with open(path, errors="replace") as handle:
        return [line.rstrip("\n") for line in handle if line.startswith("FAIL")]


def report(bench_rtl, bench_gates, reset_rtl, reset_gates):
    """Lines of make logic: each view's failures, then the figures summed over both views."""
    benches = [read_summary(path, BENCH_LINES) for path in (bench_rtl, bench_gates)]
    resets = [read_summary(path, RESET_LINES) for path in (reset_rtl, reset_gates)]
    lines = []
    for (label, _), path in zip(VIEWS, (bench_rtl, bench_gates)):
        lines += [f"{label}: {line}" for line in failure_lines(path)]
    for (_, words), bench in zip(VIEWS, benches):
        lines.append(f"bench: {bench['failures']} failures in {bench['periods']} chopping periods on {words}")
    lines.append(f"reset test: {resets[0]['unknown']} unknown outputs on the RTL, {resets[1]['unknown']} on the gate netlist")
    lines.append(f"failures = {sum(bench['failures'] for bench in benches)}")
    lines.append(f"unknown_outputs = {sum(reset['unknown'] for reset in resets)}")
    return lines


def main(argv):
    if len(argv) != 4:
        raise MeasureError("usage: python -m wimshunt.logic BENCH_RTL BENCH_GATES RESET_RTL RESET_GATES")
    print("\n".join(report(*argv)))


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except MeasureError as error:
        print(f"logic error: {error}", file=sys.stderr)
        sys.exit(1)
