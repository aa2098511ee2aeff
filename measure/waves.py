from pathlib import Path

import numpy as np


class MeasureError(Exception):
    pass


def read_table(path, min_rows=2):
    """Columns of an ngspice wrdata file written with wr_vecnames and wr_singlescale; an operating
    point table has one row."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 1 + min_rows:
        raise MeasureError(f"{path}: fewer than {min_rows} rows")
    names = lines[0].split()
    try:
        rows = [[float(word) for word in line.split()] for line in lines[1:]]
    except ValueError as error:
        raise MeasureError(f"{path}: unreadable number ({error})") from None
    if any(len(row) != len(names) for row in rows):
        raise MeasureError(f"{path}: a row does not match the {len(names)} names")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: value that is not finite")
    return {name: data[:, column] for column, name in enumerate(names)}


def column(table, name):
    if name not in table:
        raise MeasureError(f"no column {name}; have {', '.join(table)}")
    return table[name]
