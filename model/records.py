# ---------------------------------------------------------------------------
# records.py    readers of ngspice wrdata records and run logs
# ---------------------------------------------------------------------------
import math
import os
import re

import numpy as np

FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)$")


class RecordError(Exception):
    pass


def read_table(path, names, scale="frequency"):
    """Columns of a wrdata record written with wr_vecnames and wr_singlescale.

    A vector that is complex takes two columns under the same name and is
    returned complex. Every name asked for must be present.
    """
    if not os.path.isfile(path):
        raise RecordError(f"no record at {path}")
    with open(path, encoding="utf-8", errors="replace") as handle:
        lines = [line.split() for line in handle if line.strip()]
    if len(lines) < 3:
        raise RecordError(f"{path}: fewer than two data rows")
    header = [name.lower() for name in lines[0]]
    if header[0] != scale:
        raise RecordError(f"{path}: first column is {header[0]}, not {scale}")
    try:
        data = np.array([[float(value) for value in row] for row in lines[1:]])
    except ValueError:
        raise RecordError(f"{path}: a data row holds text") from None
    if data.ndim != 2 or data.shape[1] != len(header):
        raise RecordError(f"{path}: rows do not match the {len(header)} columns of the header")
    if not np.all(np.isfinite(data)):
        raise RecordError(f"{path}: record holds nan or inf")
    frequency = data[:, 0]
    if np.any(np.diff(frequency) <= 0):
        raise RecordError(f"{path}: {scale} does not increase")

    columns = {}
    index = 1
    while index < len(header):
        name = header[index]
        if index + 1 < len(header) and header[index + 1] == name:
            columns[name] = data[:, index] + 1j * data[:, index + 1]
            index += 2
        else:
            columns[name] = data[:, index]
            index += 1
    result = {}
    for name in names:
        key = name.lower()
        if key not in columns:
            raise RecordError(f"{path}: no column {name}")
        result[name] = columns[key]
    return frequency, result


def read_figures(path):
    """Cases of a run log: each 'case NAME' line opens a dict of figures."""
    if not os.path.isfile(path):
        raise RecordError(f"no log at {path}")
    cases = {}
    current = None
    with open(path, encoding="utf-8", errors="replace") as handle:
        for line in handle:
            line = line.strip()
            if line.startswith("case "):
                current = cases.setdefault(line[5:].strip(), {})
                continue
            match = FIGURE.match(line)
            if match and current is not None:
                try:
                    value = float(match.group(2))
                except ValueError:
                    raise RecordError(f"{path}: {match.group(1)} is not a number") from None
                if not math.isfinite(value):
                    raise RecordError(f"{path}: {match.group(1)} is {value}")
                current[match.group(1)] = value
    return cases


def check_log(path):
    """Fail on an ngspice error or a transient operating point."""
    if not os.path.isfile(path):
        raise RecordError(f"no log at {path}")
    with open(path, encoding="utf-8", errors="replace") as handle:
        text = handle.read()
    for line in text.splitlines():
        lower = line.lower().strip()
        if lower.startswith("error") or "fatal" in lower or "aborted" in lower:
            raise RecordError(f"{path}: {line.strip()}")
        if "transient op" in lower:
            raise RecordError(f"{path}: an operating point took the transient fallback")
        if "no such vector" in lower or "singular matrix" in lower:
            raise RecordError(f"{path}: {line.strip()}")
    return text
