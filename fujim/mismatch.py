"""The mismatch record: each fixed-seed sample's VA and VX errors from `make mismatch`'s runs.

    python3 -m fujim.mismatch build/mismatch build/mismatch.csv

Each corner's folder holds signoff's run folders spec/top/CORNER_sample_N, each with the top
bench's command.log.  A sample without its figures is kept in the record as a failure.
"""
import csv
import os
import re
import sys

FIGURES = ("va_err_pct", "vx_err_mv", "function_ok")
SAMPLE = re.compile(r"^(\w+)_sample_(\d+)$")
LINE = re.compile(r"^([a-z_]\w*) = (\S+)$")


class RecordError(ValueError):
    """No sample to record, or a figure line that isn't a number."""


def sample_figures(folder):
    """The figures of one sample's run, or the reason it has none."""
    path = os.path.join(folder, "command.log")
    try:
        with open(path, errors="replace") as fh:
            text = fh.read()
    except OSError:
        return None, "no command.log: the run did not finish"
    values = {}
    for line in text.splitlines():
        m = LINE.match(line)
        if m and m.group(1) in FIGURES:
            try:
                values[m.group(1)] = float(m.group(2))
            except ValueError:
                raise RecordError("%s: %s is not a number" % (path, line)) from None
    missing = [f for f in FIGURES if f not in values]
    if missing:
        return None, "no %s in command.log" % ", ".join(missing)
    return values, ""


def collect(root):
    """One row a sample: corner, sample, the figures (blank for a failure) and a status."""
    rows = []
    for corner in sorted(os.listdir(root)) if os.path.isdir(root) else []:
        runs = os.path.join(root, corner, "spec", "top")
        if not os.path.isdir(runs):
            continue
        for name in os.listdir(runs):
            m = SAMPLE.match(name)
            if not m or m.group(1) != corner:
                continue
            values, reason = sample_figures(os.path.join(runs, name))
            row = {"corner": corner, "sample": int(m.group(2))}
            row.update({f: "" for f in FIGURES} if values is None else values)
            row["status"] = "failed: " + reason if values is None else "ok"
            rows.append(row)
    if not rows:
        raise RecordError("no mismatch sample under %s" % root)
    return sorted(rows, key=lambda r: (r["corner"], r["sample"]))


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        sys.stderr.write("usage: python3 -m fujim.mismatch RUNS_FOLDER OUT.csv\n")
        return 2
    try:
        rows = collect(argv[0])
    except RecordError as exc:
        sys.stderr.write("mismatch: %s\n" % exc)
        return 1
    with open(argv[1], "w", newline="") as fh:
        writer = csv.DictWriter(fh, fieldnames=["corner", "sample"] + list(FIGURES) + ["status"])
        writer.writeheader()
        writer.writerows(rows)
    for r in rows:
        if r["status"] == "ok":
            print("%-8s sample %d  va_err %.3f %%  vx_err %.3f mV  function %d"
                  % (r["corner"], r["sample"], r["va_err_pct"], r["vx_err_mv"], r["function_ok"]))
        else:
            print("%-8s sample %d  %s" % (r["corner"], r["sample"], r["status"]))
    failed = sum(r["status"] != "ok" for r in rows)
    print("%d samples, %d failed; record in %s" % (len(rows), failed, argv[1]))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
