"""Detailed-route violation check"""

import pathlib
import re
import sys

TYPE = re.compile(r"violation type: *(\S.*)?$")
SOURCES = re.compile(r"srcs:(.*)$")
BOX = re.compile(r"bbox = \(\s*(-?[\d.]+),\s*(-?[\d.]+)\s*\) - \(\s*(-?[\d.]+),\s*(-?[\d.]+)\s*\) on Layer (\S+)$")
COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
FINISHED = "[INFO DRT-0198] Complete detail routing."


class RouteError(Exception):
    pass


def violations(count):
    return f"{count} violation" + ("" if count == 1 else "s")


def read_report(text):
    """The violations of a -output_drc report, as (type, sources, layer, box) tuples."""
    lines = [(number, line.strip()) for number, line in enumerate(text.splitlines(), 1) if line.strip()]
    found = []
    for start in range(0, len(lines), 3):
        entry = lines[start:start + 3]
        patterns = (TYPE, SOURCES, BOX)
        for position, (number, line) in enumerate(entry):
            if not patterns[position].fullmatch(line):
                raise RouteError(f"line {number} of the report is garbled: {line!r}")
        if len(entry) < 3:
            raise RouteError(f"the report ends inside a violation, after line {entry[-1][0]}")
        kind, sources, box = (patterns[position].fullmatch(line) for position, (_, line) in enumerate(entry))
        found.append((kind[1] or "unnamed", sources[1].strip(), box[5], tuple(float(value) for value in box.groups()[:4])))
    return found


def read_log(text):
    """The violation count after the last detailed-route iteration of an OpenROAD log."""
    end = text.rfind(FINISHED)
    if end < 0:
        raise RouteError("the log holds no finished detailed route")
    counts = COUNT.findall(text[:end])
    if not counts:
        raise RouteError("the log gives no violation count for the detailed route")
    return int(counts[-1])


def check(report, log):
    """Check a -output_drc report against its log; a message for a clean route, RouteError otherwise."""
    report, log = pathlib.Path(report), pathlib.Path(log)
    for what, path in (("report", report), ("log", log)):
        if not path.is_file():
            raise RouteError(f"the detailed-route {what} {path} is missing")
    found = read_report(report.read_text(errors="replace"))
    counted = read_log(log.read_text(errors="replace"))
    if counted != len(found):
        raise RouteError(f"the report lists {violations(len(found))} but the log counts {counted}")
    if found:
        shown = "; ".join(f"{kind} on {layer} at ({box[0]:.3f}, {box[1]:.3f})" for kind, _, layer, box in found[:5])
        raise RouteError(f"{violations(len(found))} after detailed routing: {shown}")
    return f"0 violations in {report}, as the log counts"


def main(arguments):
    if len(arguments) != 2:
        print("usage: route_report.py REPORT LOG", file=sys.stderr)
        return 2
    try:
        print(f"route_report: {check(*arguments)}")
    except RouteError as error:
        print(f"route_report: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
