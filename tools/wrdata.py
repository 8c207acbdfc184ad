import math
from pathlib import Path

import numpy as np


class DataError(ValueError):
    pass


def read_table(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise DataError(f"{path}: cannot read ({error.strerror})") from None
    except UnicodeDecodeError:
        raise DataError(f"{path}: not a text file") from None

    lines = text.splitlines()
    header_index = next((i for i, line in enumerate(lines) if line.strip()), None)
    if header_index is None:
        raise DataError(f"{path}: file is empty")
    names = lines[header_index].split()
    if len(set(names)) != len(names):
        raise DataError(f"{path}: repeated column name in header")

    rows = []
    for number, line in enumerate(lines[header_index + 1:], start=header_index + 2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != len(names):
            raise DataError(f"{path}:{number}: {len(fields)} values, header has {len(names)} columns")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise DataError(f"{path}:{number}: non-numeric value in '{line.strip()}'") from None
        if not all(math.isfinite(value) for value in values):
            raise DataError(f"{path}:{number}: nan or inf value")
        rows.append(values)

    if not rows:
        raise DataError(f"{path}: no data rows")
    table = np.array(rows)
    return names, {name: table[:, i] for i, name in enumerate(names)}


def read_differential(path):
    names, columns = read_table(path)
    for name in ("v(outp)", "v(outn)"):
        if name not in columns:
            raise DataError(f"{path}: no column named {name} (columns: {' '.join(names)})")
    if names[0] in ("v(outp)", "v(outn)"):
        raise DataError(f"{path}: first column must be the scale, found {names[0]}")
    return columns[names[0]], columns["v(outp)"] - columns["v(outn)"]


def read_transient(path):
    time, value = read_differential(path)
    if np.any(np.diff(time) < 0):
        raise DataError(f"{path}: time column decreases")
    return time, value
