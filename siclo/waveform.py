import math
import re
from pathlib import Path

import numpy as np

_NUMBER = re.compile(r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?")


class WaveformError(Exception):
    pass


def read_wrdata(path, names):
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise WaveformError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise WaveformError(f"{path}: cannot be read ({error})") from None

    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), start=1)]
    lines = [(number, fields) for number, fields in lines if fields]
    if not lines:
        raise WaveformError(f"{path}: file is empty")

    # HEADER
    header_line, header = lines[0]
    columns = [name.lower() for name in header]
    if columns[0] != "time":
        raise WaveformError(
            f"{path}: the first column is '{header[0]}', not 'time' "
            "(write it with wr_singlescale and wr_vecnames set)"
        )

    if isinstance(names, str):
        names = [names]
    selected = {"time": 0}
    for name in names:
        matches = [index for index, column in enumerate(columns) if column == name.lower()]
        if not matches:
            raise WaveformError(f"{path}: vector '{name}' is not in the header ({' '.join(header)})")
        if len(matches) > 1:
            raise WaveformError(f"{path}: vector '{name}' appears {len(matches)} times in the header")
        selected[name] = matches[0]

    # DATA ROWS
    rows = lines[1:]
    if not rows:
        raise WaveformError(f"{path}: the header is followed by no data rows")

    data = np.empty((len(rows), len(header)))
    for row, (number, fields) in enumerate(rows):
        if len(fields) != len(header):
            raise WaveformError(
                f"{path}: line {number} has {len(fields)} fields, the header has {len(header)} "
                "(truncated or damaged row)"
            )
        for column, token in enumerate(fields):
            if not _NUMBER.fullmatch(token):
                if token.lower().lstrip("+-").startswith(("nan", "inf")):
                    raise WaveformError(f"{path}: line {number}, '{header[column]}' is {token}")
                raise WaveformError(f"{path}: line {number}, '{header[column]}': '{token}' is not a number")
            value = float(token)
            if not math.isfinite(value):
                raise WaveformError(f"{path}: line {number}, '{header[column]}' overflows to {value}")
            data[row, column] = value

    # ngspice always ends a row with a line end, so a missing one means the last row was cut
    # inside a number whose remaining digits still parse.
    if not text.endswith("\n"):
        raise WaveformError(f"{path}: line {rows[-1][0]} has no line end, the file is truncated")

    time = data[:, 0]
    steps = np.flatnonzero(np.diff(time) <= 0)
    if steps.size:
        number = rows[steps[0] + 1][0]
        raise WaveformError(
            f"{path}: time does not increase at line {number} "
            f"({time[steps[0]]:.9g} s, then {time[steps[0] + 1]:.9g} s)"
        )

    return {name: data[:, index].copy() for name, index in selected.items()}
