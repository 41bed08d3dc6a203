"""Reader for the tables that the ngspice benches write with wrdata."""

import math
from collections.abc import Iterable
from pathlib import Path

import numpy as np


class MeasurementError(ValueError):
    """Bench data that no figure may be computed from."""


def read_text(path: Path) -> str:
    """A bench file's whole text, or a MeasurementError that names it."""
    try:
        return path.read_text()
    except FileNotFoundError:
        raise MeasurementError(f"{path}: file not found") from None
    except (OSError, UnicodeDecodeError) as error:
        raise MeasurementError(f"{path}: cannot read the file ({error})") from None


def read_table(path, columns: Iterable[str]) -> dict[str, np.ndarray]:
    """Return the named columns of a wrdata file (written with wr_vecnames) as float arrays."""
    path = Path(path)
    columns = list(columns)

    text = read_text(path)

    # skip blank lines
    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1) if line.strip()]
    if not lines:
        raise MeasurementError(f"{path}: file is empty")

    # header
    names = lines[0][1]
    missing = [name for name in columns if name not in names]
    if missing:
        raise MeasurementError(
            f"{path}: no column named {', '.join(missing)} (header has {' '.join(names)})"
        )
    repeated = [name for name in columns if names.count(name) > 1]
    if repeated:
        raise MeasurementError(f"{path}: column {', '.join(repeated)} appears more than once")

    # rows
    rows = []
    for number, fields in lines[1:]:
        if len(fields) != len(names):
            raise MeasurementError(
                f"{path}:{number}: {len(fields)} fields where the header has {len(names)}"
            )
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            bad = next(field for field in fields if not _is_number(field))
            raise MeasurementError(f"{path}:{number}: '{bad}' is not a number") from None
    if len(rows) < 2:
        raise MeasurementError(f"{path}: {len(rows)} data rows, at least 2 are needed")

    table = np.array(rows, dtype=float)
    bad_rows, bad_columns = np.nonzero(~np.isfinite(table))
    if bad_rows.size:
        number = lines[1 + bad_rows[0]][0]
        raise MeasurementError(
            f"{path}:{number}: {names[bad_columns[0]]} is {table[bad_rows[0], bad_columns[0]]}"
        )

    return {name: table[:, names.index(name)].copy() for name in columns}


def _is_number(field: str) -> bool:
    try:
        float(field)
    except ValueError:
        return False
    return True


def check_finite(figures) -> None:
    """Fail on any non-finite figure, which means bad data, before any figure is printed."""
    for name, value in figures:
        if not math.isfinite(value):
            raise MeasurementError(f"{name} came out as {value}")


def print_figures(figures) -> None:
    """The 'name = number' lines that signoff reads."""
    for name, value in figures:
        print(f"{name} = {value:.6g}")
