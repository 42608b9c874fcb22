"""The sequencer flow's figures: worst setup and hold slack and the routing violations."""
import json
import math
import re
import sys

SLACK_LINE = re.compile(r"^worst slack (max|min) (\S+)\s*$", re.MULTILINE)
LIBERTY_LINE = re.compile(r"^liberty (\S+)\s*$", re.MULTILINE)
ROUTE_METRIC = "detailedroute__route__drc_errors"


class ReportError(RuntimeError):
    """A report is missing, garbled or not the one expected."""


def read_text(path):
    try:
        with open(path, encoding="utf-8") as fh:
            return fh.read()
    except OSError as exc:
        raise ReportError("cannot read %s: %s" % (path, exc.strerror)) from exc
    except UnicodeDecodeError as exc:
        raise ReportError("%s: not a text report" % path) from exc


def worst_slack(text, check, process):
    """Worst slack of one check (max or min) from a timing log of one corner of process ss or ff."""
    if re.search(r"^(Error|\[ERROR)", text, re.MULTILINE):
        raise ReportError("the timing log holds an error")

    libraries = LIBERTY_LINE.findall(text)
    if len(libraries) != 1:
        raise ReportError("the timing log names %d libraries, not one" % len(libraries))
    if "__%s_" % process not in libraries[0]:
        raise ReportError("the timing log's library %s is not of process %s" % (libraries[0], process))

    values = [value for kind, value in SLACK_LINE.findall(text) if kind == check]
    if len(values) != 1:
        raise ReportError("%d lines of worst %s slack, not one" % (len(values), check))
    try:
        slack = float(values[0])
    except ValueError as exc:
        raise ReportError("worst %s slack %r is not a number" % (check, values[0])) from exc
    if not math.isfinite(slack):
        raise ReportError("worst %s slack is %s: no path was timed" % (check, values[0]))
    return slack


def route_violations(metrics_text, drc_text):
    """Violations after detailed routing, from the route step's metrics and its DRC report."""
    try:
        metrics = json.loads(metrics_text)
    except ValueError as exc:
        raise ReportError("the route metrics are not JSON") from exc
    count = metrics.get(ROUTE_METRIC) if isinstance(metrics, dict) else None
    if isinstance(count, bool) or not isinstance(count, int) or count < 0:
        raise ReportError("the route metrics hold no count %s" % ROUTE_METRIC)

    # each violation: a header line, then indented detail lines
    listed = 0
    for number, line in enumerate(drc_text.splitlines(), 1):
        if line.startswith("violation type:"):
            listed += 1
        elif line.strip() and not (listed and line[0].isspace()):
            raise ReportError("DRC report line %d is not part of a violation: %r" % (number, line))
    if listed != count:
        raise ReportError("the DRC report lists %d violations, the metrics %d" % (listed, count))
    return count


def figures(slow_log, fast_log, route_metrics, route_drc):
    return {
        "setup_slack_ns": worst_slack(read_text(slow_log), "max", "ss"),
        "hold_slack_ns": worst_slack(read_text(fast_log), "min", "ff"),
        "route_violations": route_violations(read_text(route_metrics), read_text(route_drc)),
    }


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 4:
        sys.stderr.write("usage: python3 -m fujim.flow_report SLOW_LOG FAST_LOG ROUTE_JSON ROUTE_DRC\n")
        return 2
    try:
        result = figures(*argv)
    except ReportError as exc:
        sys.stderr.write("flow_report: %s\n" % exc)
        return 1
    print("setup_slack_ns = %.3f" % result["setup_slack_ns"])
    print("hold_slack_ns = %.3f" % result["hold_slack_ns"])
    print("route_violations = %d" % result["route_violations"])
    return 0


if __name__ == "__main__":
    sys.exit(main())
