"""Reading the tables that the benches write with ngspice's wrdata.

A deck writes after ``set wr_singlescale`` and ``set wr_vecnames``: the first
line names the columns, separated by blanks, and every further line is one
point of blank-separated floats. The first column is the analysis scale
(``time`` or ``frequency``) for a sweep; after an ``op`` it is an arbitrary
vector, which is dropped. Columns are found by name, case-insensitively.

Anything that is not exactly such a table raises DataError: a missing or empty
file, a line with the wrong number of fields or a field that is not a number,
a NaN or infinite value, too few points, a scale that does not rise strictly,
and a missing or repeated column name.
"""

from __future__ import annotations

import math
from pathlib import Path

import numpy as np


class DataError(ValueError):
    """The data that a bench wrote is missing or unusable."""


class Table:
    """Named columns of equal length, read from one file."""

    def __init__(self, path: Path, names: list[str], rows: np.ndarray):
        self.path = Path(path)
        self.names = names
        self.rows = rows

    def __len__(self) -> int:
        return self.rows.shape[0]

    def has(self, name: str) -> bool:
        return name.lower() in self.names

    def col(self, name: str) -> np.ndarray:
        """The column called ``name``; DataError if it is absent or repeated."""
        key = name.lower()
        hits = [i for i, n in enumerate(self.names) if n == key]
        if not hits:
            raise DataError(f"{self.path.name}: no column '{name}' (has {' '.join(self.names)})")
        if len(hits) > 1:
            raise DataError(f"{self.path.name}: column '{name}' appears {len(hits)} times")
        return self.rows[:, hits[0]]

    def value(self, name: str) -> float:
        """The single value of column ``name`` in a one-point table."""
        return float(self.col(name)[0])


def read_table(path: str | Path) -> Table:
    """Read a wrdata file: a header of names, then rows of finite floats."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise DataError(f"{path.name}: file not found") from None
    except (OSError, UnicodeDecodeError) as err:
        raise DataError(f"{path.name}: cannot read ({err})") from None
    lines = [(n, line) for n, line in enumerate(text.splitlines(), start=1) if line.strip()]
    if not lines:
        raise DataError(f"{path.name}: empty file")
    names = [name.lower() for name in lines[0][1].split()]
    for name in names:
        if _is_number(name):
            raise DataError(f"{path.name}: line {lines[0][0]}: header expected, found the number {name}")
    rows = []
    for n, line in lines[1:]:
        fields = line.split()
        if len(fields) != len(names):
            raise DataError(f"{path.name}: line {n}: {len(fields)} fields for {len(names)} columns")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise DataError(f"{path.name}: line {n}: not a number in '{line.strip()}'") from None
        if not all(math.isfinite(x) for x in row):
            raise DataError(f"{path.name}: line {n}: NaN or infinite value")
        rows.append(row)
    if not rows:
        raise DataError(f"{path.name}: header only, no data")
    return Table(path, names, np.array(rows, dtype=float))


STOP_TOL = 1e-6   # relative: how far a record's last point may lie from the deck's stop


def read_sweep(path: str | Path, scale: str, min_points: int = 2, stop: float | None = None) -> Table:
    """Read a tran or ac table whose first column is ``scale``.

    The scale must rise strictly and, for ``frequency``, be positive (the
    measurements interpolate in log frequency). With ``stop`` (the deck's
    tran stop time or ac stop frequency) the record must end there, to
    STOP_TOL: ngspice writes what it has of a run that it gave up, and a
    record cut short must not pass for a whole one.
    """
    table = read_table(path)
    if table.names[0] != scale:
        raise DataError(f"{table.path.name}: first column is '{table.names[0]}', expected '{scale}'")
    if len(table) < min_points:
        raise DataError(f"{table.path.name}: {len(table)} points, at least {min_points} needed")
    x = table.rows[:, 0]
    if np.any(np.diff(x) <= 0):
        i = int(np.argmax(np.diff(x) <= 0))
        raise DataError(f"{table.path.name}: {scale} does not rise after point {i + 1} ({x[i]:g}, {x[i + 1]:g})")
    if scale == "frequency" and x[0] <= 0:
        raise DataError(f"{table.path.name}: frequency starts at {x[0]:g}, must be positive")
    if stop is not None and not abs(x[-1] - stop) <= STOP_TOL * abs(stop):
        unit, factor = ("us", 1e6) if scale == "time" else ("Hz", 1.0)
        raise DataError(f"{table.path.name}: record ends at {x[-1] * factor:.6g} {unit}, "
                        f"the deck stops at {stop * factor:.6g} {unit}")
    return table


def read_point(path: str | Path) -> Table:
    """Read an op table: exactly one row; its first column is dropped."""
    table = read_table(path)
    if len(table) != 1:
        raise DataError(f"{table.path.name}: {len(table)} rows, an op table has one")
    return Table(table.path, table.names[1:], table.rows[:, 1:])


def write_table(path: str | Path, columns: dict[str, np.ndarray]) -> None:
    """Write columns in the same format, the first column first (the scale)."""
    names = list(columns)
    data = np.column_stack([np.asarray(columns[n], dtype=float) for n in names])
    lines = [" ".join(f"{n:<15}" for n in names)]
    lines += [" ".join(f"{x: .8e}" for x in row) for row in data]
    Path(path).write_text("\n".join(lines) + "\n")


def _is_number(text: str) -> bool:
    try:
        float(text)
    except ValueError:
        return False
    return True
