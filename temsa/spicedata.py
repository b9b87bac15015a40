# ----------------------------------------------------------------------------
# spicedata.py   reader for ngspice wrdata tables
# ----------------------------------------------------------------------------
import math
from pathlib import Path

import numpy

MIN_ROWS = 3

# Control lines that every deck read here runs before its first wrdata: one
# scale column, a header of vector names, and seven digits.
WRDATA_SETUP = ("set wr_singlescale", "set wr_vecnames", "option numdgt=7")


class SpiceDataError(ValueError):
    pass


def _fail(path, line, message):
    raise SpiceDataError(f"{path}:{line}: {message}")


def _header(path, text):
    names = text.split()
    if not names:
        _fail(path, 1, "header line holds no vector names")
    try:
        float(names[0])
    except ValueError:
        pass
    else:
        _fail(path, 1, "first line is numeric, run ngspice with 'set wr_vecnames'")

    # A repeated name means the scale was written once per vector (no
    # wr_singlescale) or a complex vector was split into real and imaginary
    # columns under one name. Neither comes from a real DC sweep.
    seen = set()
    for name in names:
        key = name.lower()
        if key in seen:
            _fail(path, 1, f"vector '{name}' appears twice, run ngspice with "
                           "'set wr_singlescale' on real data")
        seen.add(key)
    return names


def _row(path, line, text, count):
    fields = text.split()
    if len(fields) != count:
        _fail(path, line, f"{len(fields)} fields, the header names {count}")
    values = []
    for field in fields:
        try:
            value = float(field)
        except ValueError:
            _fail(path, line, f"'{field}' is not a number")
        if not math.isfinite(value):
            _fail(path, line, f"'{field}' is not a finite number")
        values.append(value)
    return values


def read_wrdata(path, names=None):
    path = Path(path)
    if not path.is_file():
        raise SpiceDataError(f"{path}: wrdata file not found")
    lines = path.read_text().splitlines()
    while lines and not lines[-1].strip():
        lines.pop()
    if not lines:
        raise SpiceDataError(f"{path}: wrdata file is empty")

    header = _header(path, lines[0])

    # rows
    rows = []
    for number, text in enumerate(lines[1:], start=2):
        if not text.strip():
            _fail(path, number, "blank line inside the data, only one sweep is supported")
        rows.append(_row(path, number, text, len(header)))
    if len(rows) < MIN_ROWS:
        _fail(path, len(lines), f"{len(rows)} data rows, at least {MIN_ROWS} are needed")

    # An outer sweep restarts the scale with no blank line between blocks, so
    # the scale must run one way only.
    table = numpy.array(rows)
    steps = numpy.diff(table[:, 0])
    if not (numpy.all(steps > 0) or numpy.all(steps < 0)):
        index = int(numpy.argmax(steps * numpy.sign(steps[0]) <= 0))
        _fail(path, index + 3, f"scale '{header[0]}' is not monotonic (nested sweep?)")

    columns = {name: table[:, index].copy() for index, name in enumerate(header)}
    if names is None:
        return columns

    # requested vectors, matched without case as in SPICE
    lookup = {name.lower(): name for name in header}
    selected = {}
    for name in names:
        if name.lower() not in lookup:
            _fail(path, 1, f"no vector '{name}' in the header ({' '.join(header)})")
        selected[name] = columns[lookup[name.lower()]]
    return selected
