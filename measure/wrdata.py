import math
import os
import sys
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    pass


def run_folder(argv):
    if len(argv) > 2:
        raise MeasureError("expected at most one argument, the run folder")
    if len(argv) == 2:
        return Path(argv[1])
    return Path(os.environ.get("SIGNOFF_DIR", "."))


def _is_number(token):
    try:
        float(token)
    except ValueError:
        return False
    return True


def vector_key(name):
    """A vector name as written in either netlist of a block.

    In an extracted netlist the inner nets of a drawn cell are flat, so v(xcore.xout.oa) of
    the schematic is written v(xcore.xout_oa).
    """
    name = name.lower()
    if "(" in name and name.endswith(")"):
        kind, inner = name[:-1].split("(", 1)
        return f"{kind}({inner.replace('.', '_')})"
    return name


def read(path, names, min_rows=10):
    """Read a wrdata file into a dict keyed by 'time' and the expected vector names.

    Both layouts are accepted: a time column before every vector (the default)
    or one time column (wr_singlescale), each with or without the wr_vecnames header.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: file is missing")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines()]
    lines = [(number, tokens) for number, tokens in enumerate(lines, 1) if tokens]
    if not lines:
        raise MeasureError(f"{path}: file is empty")

    header = None
    if not all(_is_number(token) for token in lines[0][1]):
        header = [token.lower() for token in lines[0][1]]
        lines = lines[1:]

    width = len(lines[0][1]) if lines else 0
    rows = []
    for number, tokens in lines:
        if len(tokens) != width or not all(_is_number(token) for token in tokens):
            raise MeasureError(f"{path}: line {number} is garbled")
        rows.append([float(token) for token in tokens])
    if len(rows) < min_rows:
        raise MeasureError(f"{path}: only {len(rows)} data rows")
    data = np.array(rows)

    # column layout
    count = len(names)
    if width == count + 1:
        time_columns, value_columns = [0], list(range(1, count + 1))
    elif width == 2 * count:
        time_columns, value_columns = list(range(0, width, 2)), list(range(1, width, 2))
    else:
        raise MeasureError(f"{path}: {width} columns, expected {count} vectors")
    if header is not None:
        expected = ["time"] * len(time_columns) + [vector_key(name) for name in names]
        found = [header[i] for i in time_columns + value_columns] if len(header) == width else header
        if [vector_key(name) for name in found] != expected:
            raise MeasureError(f"{path}: columns {' '.join(header)}, expected {' '.join(names)}")
    for column in time_columns[1:]:
        if not np.array_equal(data[:, column], data[:, 0]):
            raise MeasureError(f"{path}: time columns differ")

    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: contains NaN or infinite values")
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{path}: time is not increasing")

    result = {"time": time}
    for name, column in zip(names, value_columns):
        result[name] = data[:, column]
    return result


def report(figures):
    for name, value in figures:
        if not math.isfinite(value):
            raise MeasureError(f"{name} is not a number")
    for name, value in figures:
        print(f"{name} = {value:.6g}")


def main(program, measure, argv=None):
    argv = sys.argv if argv is None else argv
    try:
        report(measure(run_folder(argv)))
    except MeasureError as error:
        sys.exit(f"{program}: error: {error}")
