"""DNL and INL of the channel model fitted to each mismatch sample of the dnl bench."""

import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import measure, model
from .data import MeasurementError, read_table

PHASES = ("cat", "ano")
# the bench's reference current over the 8 reference units
UNIT = 12.549e-6 / 8
SAMPLE_FOLDER = re.compile(r"_sample_(\d+)$")


def sample_folders(run: Path) -> dict[int, Path]:
    """Run folders of the dnl bench's mismatch samples under one signoff sim --out folder."""
    found = {}
    for folder in sorted((Path(run) / "spec" / "dnl").glob("*_sample_*")):
        match = SAMPLE_FOLDER.search(folder.name)
        if match and folder.is_dir():
            number = int(match.group(1))
            if number in found:
                raise MeasurementError(f"{run}: sample {number} has two run folders")
            found[number] = folder
    return found


def read_carries(path: Path) -> dict[str, np.ndarray]:
    return read_table(path, ["code", "i_cat", "i_ano"])


def fit(carries: dict[str, np.ndarray]) -> dict[str, float]:
    return model.sample_parameters(carries["code"], carries["i_cat"], carries["i_ano"], UNIT)


@dataclass(frozen=True)
class Result:
    """One sample: the model's DNL (codes 1..255) and INL (codes 0..255) in each phase,
    and its largest distance from the bench at the carry codes, in LSB."""
    dnl: dict[str, np.ndarray]
    inl: dict[str, np.ndarray]
    carry_error: dict[str, float]


def evaluate(sweep: dict[str, np.ndarray], carries: dict[str, np.ndarray]) -> Result:
    """Linearity of the model's sweep of every code, checked against the bench's carry codes."""
    currents = measure.order_by_code(sweep["code"], sweep["i_cat"], sweep["i_ano"])
    dnl, inl, error = {}, {}, {}
    for phase, current in zip(PHASES, currents):
        result = measure.linearity(current, phase)
        dnl[phase], inl[phase] = result.dnl, result.inl
        bench = measure.pick_codes(carries["code"], carries[f"i_{phase}"], measure.CARRY_CODES)
        error[phase] = max(abs(current[code] - value) for code, value in bench.items()) / result.lsb
    return Result(dnl, inl, error)


@dataclass(frozen=True)
class Spread:
    mean: np.ndarray
    sd: np.ndarray
    low: np.ndarray
    high: np.ndarray


def spread(rows: list[np.ndarray]) -> Spread:
    """Mean, standard deviation (0 for one sample), lowest and highest value at each code."""
    if not rows:
        raise MeasurementError("no samples to take a spread over")
    table = np.vstack(rows)
    sd = table.std(axis=0, ddof=1) if len(rows) > 1 else np.zeros(table.shape[1])
    return Spread(table.mean(axis=0), sd, table.min(axis=0), table.max(axis=0))


def worst(rows: list[np.ndarray]) -> tuple[int, float]:
    """Index of the row with the largest magnitude anywhere, and that magnitude.
    The first such row wins a tie."""
    if not rows:
        raise MeasurementError("no samples to pick the worst from")
    peaks = [float(np.max(np.abs(row))) for row in rows]
    index = int(np.argmax(peaks))
    return index, peaks[index]
