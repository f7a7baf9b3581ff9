# =============================================================================
# runlog.py      Tagged records from an ngspice run log
# =============================================================================

import math
import os
import sys


class RecordError(Exception):
    pass


def run_log_path(argv):
    if len(argv) > 1:
        return argv[1]
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise RecordError("no run log given and SIGNOFF_DIR is not set")
    return os.path.join(folder, "run.log")


def read_records(path, tag, fields):
    """Rows of floats from lines 'tag: v1 v2 ...' with exactly len(fields) values."""
    if not os.path.isfile(path):
        raise RecordError(f"run log {path} is missing")
    rows = []
    with open(path, encoding="utf-8", errors="replace") as handle:
        for number, line in enumerate(handle, 1):
            words = line.split()
            if not words or words[0] != tag + ":":
                continue
            values = words[1:]
            if len(values) != len(fields):
                raise RecordError(f"{path}:{number}: '{tag}' needs {len(fields)} values "
                                  f"({' '.join(fields)}), found {len(values)}")
            try:
                row = [float(value) for value in values]
            except ValueError:
                raise RecordError(f"{path}:{number}: '{tag}' has a value that is not a number")
            if not all(math.isfinite(value) for value in row):
                raise RecordError(f"{path}:{number}: '{tag}' has a value that is not finite")
            rows.append(dict(zip(fields, row)))
    return rows


def line_fit(xs, ys):
    """Least-squares slope and intercept."""
    count = len(xs)
    if count < 2:
        raise RecordError("a line fit needs at least two points")
    mean_x = sum(xs) / count
    mean_y = sum(ys) / count
    sxx = sum((x - mean_x) ** 2 for x in xs)
    if sxx == 0:
        raise RecordError("a line fit needs at least two different inputs")
    sxy = sum((x - mean_x) * (y - mean_y) for x, y in zip(xs, ys))
    slope = sxy / sxx
    return slope, mean_y - slope * mean_x


def main(body):
    try:
        body(run_log_path(sys.argv))
    except RecordError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
