"""Figures of the sequencer's OpenROAD run, read from the metrics files that its steps write."""

import json
import math
from pathlib import Path

from .data import MeasurementError, read_text

CORNERS = ("slow", "fast")

# the flow's own worst slack over all corners must agree with ours, to a picosecond
AGREEMENT_NS = 1e-3


class Metrics:
    def __init__(self, path: Path):
        self.path = path
        text = read_text(path)
        try:
            self.values = json.loads(text)
        except json.JSONDecodeError as error:
            raise MeasurementError(f"{path}: not JSON ({error})") from None
        if not isinstance(self.values, dict):
            raise MeasurementError(f"{path}: no table of metrics")

    def number(self, key: str) -> float:
        if key not in self.values:
            raise MeasurementError(f"{self.path}: no metric {key}")
        value = self.values[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise MeasurementError(f"{self.path}: {key} is {value!r}, not a number")
        return float(value)

    def count(self, key: str) -> int:
        value = self.number(key)
        if value < 0 or value != int(value):
            raise MeasurementError(f"{self.path}: {key} is {value:g}, not a count")
        return int(value)


def worst_slack(final: Metrics, check: str) -> tuple[float, list[tuple[str, float]]]:
    by_corner = [(corner, final.number(f"finish__timing__{check}__ws__corner:{corner}"))
                 for corner in CORNERS]
    worst = min(slack for _, slack in by_corner)
    overall = final.number(f"finish__timing__{check}__ws")
    if abs(overall - worst) > AGREEMENT_NS:
        raise MeasurementError(
            f"{final.path}: {check} slack {overall:g} ns over all corners, but {worst:g} ns "
            f"at the worst of {', '.join(CORNERS)}"
        )
    return worst, by_corner


def figures(folder: Path) -> list[tuple[str, float]]:
    """Worst setup and hold slack over both corners, and the routed layout's violations."""
    final = Metrics(folder / "6_report.json")
    route = Metrics(folder / "5_2_route.json")

    setup, setup_corners = worst_slack(final, "setup")
    hold, hold_corners = worst_slack(final, "hold")
    violations = (
        route.count("detailedroute__route__drc_errors")
        + route.count("detailedroute__antenna__violating__nets")
        + final.count("finish__route__net__unrouted")
    )

    result = [("setup_slack_ns", setup), ("hold_slack_ns", hold), ("violations", violations)]
    result += [(f"setup_slack_{corner}_ns", slack) for corner, slack in setup_corners]
    result += [(f"hold_slack_{corner}_ns", slack) for corner, slack in hold_corners]
    return result
