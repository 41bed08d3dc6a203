"""Figures of the two-channel benches: crosstalk on a shared bias and multipolar steering."""

from pathlib import Path

import numpy as np

from . import measure
from .data import MeasurementError, read_table

Figures = list[tuple[str, float]]

UA = 1e6
US = 1e-6

# A's error is judged from this long after each of B's edges
QUIET = 1e-6


def edge_times(time: np.ndarray, *signals: np.ndarray, level: float) -> list[float]:
    """Every crossing of level by any of the signals, in time order."""
    times = []
    for signal in signals:
        times += [when for when, _ in measure.crossings(time, signal, level)]
    return sorted(times)


def crosstalk(time: np.ndarray, victim: np.ndarray, edges: list[float],
              reference_window: tuple[float, float]) -> tuple[float, float, float]:
    """Victim's reference level, its largest error in % from QUIET after each edge to the
    next, and its peak error in % from the first edge on."""
    measure.check_scale(time)
    if not edges:
        raise MeasurementError("the other channel has no edges")
    start, stop = reference_window
    if not (time[0] <= start < stop <= edges[0]):
        raise MeasurementError(
            f"reference window {start / US:.3g} to {stop / US:.3g} us must end before the first "
            f"edge at {edges[0] / US:.3g} us"
        )
    reference = measure.mean_over(time, victim, start, stop)
    if reference == 0:
        raise MeasurementError("the victim channel carries no current")
    error = np.abs(victim / reference - 1) * 100

    worst = 0.0
    bounds = edges + [time[-1]]
    judged = 0
    for begin, end in zip(bounds[:-1], bounds[1:]):
        window = (time >= begin + QUIET) & (time < end)
        if window.any():
            worst = max(worst, float(error[window].max()))
            judged += 1
    if judged == 0:
        raise MeasurementError("no window lasts longer than 1 us after an edge")
    peak = float(error[time >= edges[0]].max())
    return reference, worst, peak


def crosstalk_figures(folder: Path) -> Figures:
    table = read_table(folder / "crosstalk.dat",
                       ["time", "ia", "ib", "b_cat", "b_ano", "b_ret", "b_code"])
    time = table["time"]
    high = float(max(table["b_cat"].max(), table["b_code"].max()))
    edges = edge_times(time, table["b_cat"], table["b_ano"], table["b_ret"], table["b_code"],
                       level=high / 2)
    first = edges[0]
    reference, worst, peak = crosstalk(time, table["ia"], edges, (first - 10 * US, first - 0.5 * US))
    cathodic = measure.crossings(time, table["b_cat"], high / 2)
    if len(cathodic) != 2:
        raise MeasurementError(f"B's cathodic enable crosses {len(cathodic)} times, not twice")
    b_full = measure.final_level(time, table["ib"], cathodic[0][0], cathodic[1][0])
    return [
        ("crosstalk_pct", worst),
        ("crosstalk_peak_pct", peak),
        ("a_ua", abs(reference) * UA),
        ("b_ua", abs(b_full) * UA),
        ("b_edges", float(len(edges))),
    ]


def multipolar_figures(folder: Path, code_a: int = 255, code_b: int = 128) -> Figures:
    """Both channels in the same phases into two electrodes that return to one point: each
    channel's share of the return current against its code's share, and the balance of the
    charge through the return point."""
    table = read_table(folder / "multipolar.dat", ["time", "ia", "ib", "ireturn", "cat", "ano"])
    time = table["time"]
    edges = measure.phase_edges(time, table["cat"], table["ano"])
    phases = {
        "cat": (edges.cat_rise, edges.cat_fall),
        "ano": (edges.ano_rise, edges.ano_fall),
    }
    wanted = code_a / (code_a + code_b)
    figures: Figures = []
    share_errors = []
    for phase, (start, stop) in phases.items():
        a = measure.final_level(time, table["ia"], start, stop)
        b = measure.final_level(time, table["ib"], start, stop)
        total = measure.final_level(time, table["ireturn"], start, stop)
        if a == 0 or b == 0 or (a > 0) != (b > 0):
            raise MeasurementError(
                f"{phase}: both channels must carry current the same way, got {a * UA:.6g} uA "
                f"and {b * UA:.6g} uA"
            )
        share_errors.append(abs(a / (a + b) / wanted - 1) * 100)
        figures += [
            (f"{phase}_a_ua", abs(a) * UA),
            (f"{phase}_b_ua", abs(b) * UA),
            (f"{phase}_return_ua", abs(total) * UA),
        ]
    cathodic, anodic = measure.phase_charges(time, table["ireturn"], edges)
    figures += [
        ("share_error_pct", max(share_errors)),
        ("return_imbalance_pct", measure.imbalance_pct(cathodic, anodic)),
    ]
    return figures


def _window(time: np.ndarray, start: float, stop: float) -> np.ndarray:
    window = (time >= start) & (time <= stop)
    if not window.any():
        raise MeasurementError(f"no samples from {start / US:.6g} to {stop / US:.6g} us")
    return window


def pair_faults_figures(folder: Path) -> Figures:
    """Both channels cathodic while the reference current is lost and restored, then while
    vdd dips: each channel's current 10 us into the loss, during the dip, and 10 us after each."""
    table = read_table(folder / "pair_faults.dat", ["time", "ia", "ib", "cat", "supply", "reference"])
    time, supply, reference = table["time"], table["supply"], table["reference"]
    lost = measure.crossings(time, reference, 0.9 * reference[0])
    if len(lost) != 2 or lost[0][1] or not lost[1][1]:
        raise MeasurementError(f"the reference pin must fall and recover once, found {len(lost)} crossings")
    dip = measure.crossings(time, supply, 0.75 * supply[0])
    if len(dip) != 2 or dip[0][1] or not dip[1][1]:
        raise MeasurementError(f"vdd must dip and recover once, found {len(dip)} crossings")
    (lost_at, _), (back_at, _) = lost
    (dip_at, _), (dip_end, _) = dip

    levels = {}
    worst = {"lost_pct": 0.0, "restored_pct": 0.0, "dip_ua": 0.0, "after_dip_pct": 0.0,
             "dip_overshoot_pct": 0.0}
    for name in ("ia", "ib"):
        current = table[name]
        level = measure.mean_over(time, current, lost_at - 5 * US, lost_at - 0.5 * US)
        if level == 0:
            raise MeasurementError(f"{name} carries no current before the reference is lost")
        levels[name] = level
        ratio = current / level
        error = np.abs(ratio - 1) * 100
        found = {
            "lost_pct": np.abs(ratio)[_window(time, lost_at + 10 * US, back_at)].max() * 100,
            "restored_pct": error[_window(time, back_at + 10 * US, dip_at)].max(),
            "dip_ua": np.abs(current)[_window(time, dip_at + 0.5 * US, dip_end)].max() * UA,
            "after_dip_pct": error[_window(time, dip_end + 10 * US, dip_end + 15 * US)].max(),
            "dip_overshoot_pct": max(0.0, (ratio[_window(time, dip_end, dip_end + 10 * US)].max() - 1) * 100),
        }
        for key, value in found.items():
            worst[key] = max(worst[key], float(value))
    return [("a_ua", abs(levels["ia"]) * UA), ("b_ua", abs(levels["ib"]) * UA)] + list(worst.items())


def pair_match(cathodic: tuple[float, float], anodic: tuple[float, float]) -> Figures:
    """Each channel's full scale in each phase, from the electrode source currents (negative
    while the channel sinks), and each phase's A/B ratio error."""
    figures: Figures = []
    currents: Figures = []
    errors: Figures = []
    for phase, sign, (a, b) in (("cat", -1, cathodic), ("ano", 1, anodic)):
        a, b = sign * a, sign * b
        if a <= 0 or b <= 0:
            raise MeasurementError(
                f"{phase}: both channels must carry current the phase's way, got "
                f"{a * UA:.6g} uA and {b * UA:.6g} uA"
            )
        figures += [(f"{phase}_a_ua", a * UA), (f"{phase}_b_ua", b * UA), (f"{phase}_ratio", a / b)]
        currents += [("fs_ua", a * UA), ("fs_ua", b * UA)]
        errors.append(("ratio_error_pct", abs(a / b - 1) * 100))
    return figures + currents + errors


def pair_match_figures(folder: Path) -> Figures:
    table = read_table(folder / "pair_match.dat", ["phase", "ia", "ib"])
    phases = list(table["phase"])
    if phases != [1.0, 0.0]:
        raise MeasurementError(f"expected a cathodic then an anodic point, got phases {phases}")
    return pair_match((table["ia"][0], table["ib"][0]), (table["ia"][1], table["ib"][1]))
