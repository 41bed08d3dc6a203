"""Figures of the clock receiver's staircase and glitch benches."""

from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .data import MeasurementError, read_table
from .measure import US, check_scale, crossings, mean_over

UA = 1e6


# Staircase

@dataclass(frozen=True)
class Staircase:
    rail_pct: float
    rise_threshold: float
    fall_threshold: float
    idd_low: tuple[float, float]
    idd_high: float
    idd_steady: float


def step_ends(mark: np.ndarray) -> np.ndarray:
    """Index of the last sample of each step, the steps numbered 0, 1, 2 ... by mark."""
    steps = np.round(mark)
    if np.any(np.abs(mark - steps) > 0.01):
        raise MeasurementError("mark holds a value that is not a step number")
    if steps[0] != 0 or np.any(np.diff(steps) < 0) or np.any(np.diff(steps) > 1):
        raise MeasurementError("mark does not count the steps up from 0 one by one")
    count = int(steps[-1]) + 1
    ends = np.searchsorted(steps, np.arange(count), side="right") - 1
    return ends


def _switch(level: np.ndarray, start: int, stop: int, rising: bool, vin: np.ndarray) -> float:
    """Input level half-way between the last step before the output switched and the first
    step after, over the steps start..stop of one sweep."""
    high = level[start:stop + 1]
    before, after = (False, True) if rising else (True, False)
    direction = "up" if rising else "down"
    if high[0] != before or high[-1] != after:
        raise MeasurementError(
            f"output is {'high' if high[0] else 'low'} at the start and "
            f"{'high' if high[-1] else 'low'} at the end of the {direction} sweep"
        )
    changes = np.flatnonzero(high[1:] != high[:-1])
    if changes.size != 1:
        raise MeasurementError(f"output switches {changes.size} times in the {direction} sweep")
    step = start + int(changes[0])
    return float((vin[step] + vin[step + 1]) / 2)


def staircase(time, vin, out, mark, logic, idd, settle=1 * US) -> Staircase:
    """Output at the end of every step of a sweep from 0 to vdd and back, the input level
    where it switched on the way up and down, the supply current over the last settle of
    the first, the top and the last step, and the highest at the end of any step."""
    check_scale(time)
    ends = step_ends(mark)
    if ends.size < 5 or ends.size % 2 == 0:
        raise MeasurementError(f"{ends.size} steps, expected an odd number of at least 5")
    top = ends.size // 2
    supply = logic[ends]
    if np.any(supply <= 0):
        raise MeasurementError("vdd is not positive at the end of a step")

    # ends of the sweep at the rails
    rails = {0: 0.0, top: 1.0, ends.size - 1: 0.0}
    for step, share in rails.items():
        if abs(vin[ends[step]] - share * supply[step]) > 0.01 * supply[step]:
            raise MeasurementError(
                f"input is {vin[ends[step]]:.4g} V at the end of step {step}, not at the rail"
            )
    rising = vin[ends[1:top + 1]] > vin[ends[:top]]
    falling = vin[ends[top + 1:]] < vin[ends[top:-1]]
    if not (rising.all() and falling.all()):
        raise MeasurementError("input does not rise to the top step and fall back")

    level = out[ends]
    distance = np.minimum(np.abs(level), np.abs(supply - level))
    rail_pct = float(100 * np.max(distance / supply))
    high = level > supply / 2
    rise = _switch(high, 0, top, True, vin[ends])
    fall = _switch(high, top, ends.size - 1, False, vin[ends])

    currents = []
    starts = np.concatenate([[0], ends[:-1] + 1])
    for step in range(ends.size):
        stop = time[ends[step]]
        start = stop - settle
        if start < time[starts[step]]:
            raise MeasurementError(f"step {step} is shorter than {settle / US:.6g} us")
        currents.append(mean_over(time, idd, start, stop))
    return Staircase(
        rail_pct, rise, fall, (currents[0], currents[-1]), currents[top], max(currents)
    )


def staircase_figures(folder: Path):
    table = read_table(folder / "receiver.dat", ["time", "vin", "out", "mark", "logic", "idd"])
    result = staircase(
        table["time"], table["vin"], table["out"], table["mark"], table["logic"], table["idd"]
    )
    return [
        ("rail_pct", result.rail_pct),
        ("vt_rise_v", result.rise_threshold),
        ("vt_fall_v", result.fall_threshold),
        ("hysteresis_v", result.rise_threshold - result.fall_threshold),
        ("idd_low_ua", result.idd_low[0] * UA),
        ("idd_low_ua", result.idd_low[1] * UA),
        ("idd_high_ua", result.idd_high * UA),
        ("idd_steady_max_ua", result.idd_steady * UA),
    ]


# Glitches

@dataclass(frozen=True)
class EdgeCheck:
    edges: int
    wrong: int
    early: int
    rise_delays: list[float]
    fall_delays: list[float]


def edge_check(time, clean, out, level_clean, level_out, guard) -> EdgeCheck:
    """Edges of out against the clean clock. Each clean edge owns the span from guard after
    the clean edge before it to guard after itself, and exactly one out edge, of its own
    sense, must fall in that span; a glitch may move it earlier but not add or drop one.
    Each edge missing, extra or of the wrong sense counts once, as does an out edge before
    the first span. Delays are kept for out edges that follow their clean edge."""
    check_scale(time)
    if guard <= 0:
        raise MeasurementError("the guard time must be positive")
    expected = crossings(time, clean, level_clean)
    if not expected:
        raise MeasurementError("the clean clock has no edges")
    found = crossings(time, out, level_out)

    wrong = 0
    early = 0
    delays = {True: [], False: []}
    starts = [float(time[0]) - 1] + [instant + guard for instant, _ in expected[:-1]]
    wrong += sum(1 for instant, _ in found if instant <= starts[0])
    for (edge, rising), start in zip(expected, starts):
        stop = edge + guard
        inside = [(instant, sense) for instant, sense in found if start < instant <= stop]
        same = [instant for instant, sense in inside if sense == rising]
        wrong += abs(len(same) - 1) + (len(inside) - len(same))
        if len(same) == 1:
            if same[0] >= edge:
                delays[rising].append(same[0] - edge)
            else:
                early += 1
    last = expected[-1][0] + guard
    wrong += sum(1 for instant, _ in found if instant > last)
    return EdgeCheck(len(expected), wrong, early, delays[True], delays[False])


# Longest delay from an input edge to clk_int that the check accepts
EDGE_GUARD = 50e-9


def glitch_figures(folder: Path):
    table = read_table(folder / "glitch.dat", ["time", "clean", "out", "logic", "idd"])
    time, logic = table["time"], table["logic"]
    if np.any(logic <= 0):
        raise MeasurementError("vdd is not positive")
    half = float(np.min(logic)) / 2
    result = edge_check(time, table["clean"], table["out"], half, half, EDGE_GUARD)
    figures = [
        ("wrong_edges", float(result.wrong)),
        ("clock_edges", float(result.edges)),
        ("early_edges", float(result.early)),
    ]
    for name, delays in (("delay_rise_us", result.rise_delays),
                         ("delay_fall_us", result.fall_delays)):
        if not delays:
            raise MeasurementError(f"no edge gave {name}")
        figures += [(name, min(delays) / US), (name, max(delays) / US)]
    running = mean_over(time, table["idd"], float(time[0]), float(time[-1]))
    figures.append(("idd_running_ua", running * UA))
    return figures
