"""Figures of each bench, computed from the files in a run folder."""

from pathlib import Path

import numpy as np

from . import measure
from .data import MeasurementError, read_table
from .measure import US

Figures = list[tuple[str, float]]

UA = 1e6
NC = 1e9
PC = 1e12


def _linearity_figures(cat, ano) -> Figures:
    figures = []
    results = {}
    for phase, current in (("cat", cat), ("ano", ano)):
        result = measure.linearity(current, phase)
        results[phase] = result
        figures += [("dnl_lsb", result.worst_dnl), ("inl_lsb", result.worst_inl)]
    figures += [
        ("lsb_cat_ua", results["cat"].lsb * UA),
        ("lsb_ano_ua", results["ano"].lsb * UA),
    ]
    return figures


def dnl(folder: Path) -> Figures:
    """DNL from the steps across each carry, INL from the single-bit codes by superposition."""
    table = read_table(folder / "carries.dat", ["code", "i_cat", "i_ano"])
    figures = []
    lsbs = []
    for phase in ("cat", "ano"):
        current = measure.pick_codes(table["code"], table[f"i_{phase}"], measure.CARRY_CODES)
        lsb, steps = measure.carry_dnl(current, phase)
        groups = np.array([current[code] for code in measure.GROUP_CODES])
        inl = measure.linearity(measure.superpose(groups), phase).worst_inl
        figures += [("dnl_lsb", float(np.max(np.abs(steps)))), ("inl_lsb", inl)]
        lsbs.append(lsb)
    figures += [("lsb_cat_ua", lsbs[0] * UA), ("lsb_ano_ua", lsbs[1] * UA)]
    return figures


def dnl_full(folder: Path) -> Figures:
    """Linearity from a sweep of every code, and how far the carry-code method is from it."""
    table = read_table(folder / "dnl.dat", ["code", "i_cat", "i_ano"])
    cat, ano = measure.order_by_code(table["code"], table["i_cat"], table["i_ano"])
    figures = _linearity_figures(cat, ano)
    figures += [
        ("carry_method_lsb", measure.carry_method_error_lsb(cat)),
        ("carry_method_lsb", measure.carry_method_error_lsb(ano)),
    ]
    return figures


def compliance(folder: Path) -> Figures:
    table = read_table(folder / "compliance.dat", ["velec", "i_cat", "i_ano"])
    return [
        ("flatness_pct", measure.flatness_pct(table["velec"], table["i_cat"])),
        ("flatness_pct", measure.flatness_pct(table["velec"], table["i_ano"])),
    ]


def _window(mark: np.ndarray, value: int) -> np.ndarray:
    """The longest run of points at one mark value; points caught on a mark edge drop out."""
    inside = np.abs(mark - value) < 0.01
    edges = np.diff(np.concatenate([[0], inside.astype(int), [0]]))
    starts, stops = np.flatnonzero(edges == 1), np.flatnonzero(edges == -1)
    if starts.size == 0:
        raise MeasurementError(f"monitor.dat: no window {value}")
    longest = int(np.argmax(stops - starts))
    window = np.zeros_like(inside)
    window[starts[longest]:stops[longest]] = True
    if window.sum() < 2:
        raise MeasurementError(f"monitor.dat: window {value} holds fewer than 2 points")
    return window


def compliance_monitor(folder: Path) -> Figures:
    """Margins of each compliance flag against the swing edge and the 1 % droop point, and
    the time each flag takes to settle after its phase is switched on."""
    columns = ["time", "velec", "ielec", "mark", "flag_cat", "flag_ano", "logic", "supply",
               "cat_g", "ano_g", "pu_g"]
    table = read_table(folder / "monitor.dat", columns)
    time = table["time"]
    figures = []
    settles = []
    labelled = []
    phases = (
        ("cat", (5, 1, 2, 6), 1.0, -1.05, ["cat_g"], ["ano_g"], "flag_ano"),
        ("ano", (7, 3, 4, 8), -1.0, 1.05, ["ano_g", "pu_g"], ["cat_g"], "flag_cat"),
    )
    for phase, marks, sign, edge, driven, idle, other in phases:
        start_mid, reference, ramp, start_past = (_window(table["mark"], mark) for mark in marks)
        flag = table[f"flag_{phase}"]
        threshold = table["logic"] / 2

        # A shifter latch left half-way voids the phase; the gates get 0.5 us to switch.
        switched = np.zeros_like(start_mid)
        for window in (start_mid, start_past):
            switched |= window & (time >= time[window][0] + 0.5 * US)
        steady = switched | reference | ramp
        supply = table["supply"]
        for gate in driven:
            if np.any(table[gate][steady] < 0.9 * supply[steady]):
                raise MeasurementError(f"monitor.dat: {gate} is not at vcc in the {phase} phase")
        for gate in idle:
            if np.any(table[gate][steady] > 0.1 * supply[steady]):
                raise MeasurementError(f"monitor.dat: {gate} is not off in the {phase} phase")
        if np.any(table[other][steady] > threshold[steady]):
            raise MeasurementError(f"monitor.dat: {other} goes high in the {phase} phase")
        if np.any(flag[reference] > threshold[reference]):
            raise MeasurementError(f"monitor.dat: flag_{phase} is high at mid-rail")

        current = sign * table["ielec"]
        swing = float(np.mean(supply[ramp])) / 2 + edge
        result = measure.monitor_margins(
            table["velec"][ramp], current[ramp], float(np.mean(current[reference])), swing,
            flag[ramp], float(np.min(table["logic"][ramp])),
        )
        low, high = (
            measure.flag_settle(time[window], flag[window], float(np.min(threshold[window])), past)
            for window, past in ((start_mid, False), (start_past, True))
        )
        figures += [
            ("swing_margin_v", result.swing_margin),
            ("droop_margin_v", result.droop_margin),
        ]
        settles += [("flag_settle_us", low / US), ("flag_settle_us", high / US)]
        labelled += [
            (f"swing_margin_{phase}_v", result.swing_margin),
            (f"droop_margin_{phase}_v", result.droop_margin),
            (f"trip_{phase}_v", result.trip),
            (f"droop_{phase}_v", result.droop),
            (f"settle_low_{phase}_us", low / US),
            (f"settle_high_{phase}_us", high / US),
        ]
    return figures + settles + labelled


def settling(folder: Path) -> Figures:
    table = read_table(folder / "settling.dat", ["time", "isense", "cat", "ano"])
    edges, anodic_first = measure.pulse_edges(table["time"], table["cat"], table["ano"])
    ordered = measure.in_time_order(edges, anodic_first)
    result = measure.settling(table["time"], table["isense"], ordered)
    first, second = result.finals[0], result.finals[2]
    cat_final, ano_final = (second, first) if anodic_first else (first, second)
    if not (cat_final < 0 < ano_final):
        raise MeasurementError(
            f"the cathodic phase must sink and the anodic phase source, got {cat_final * UA:.6g} uA "
            f"and {ano_final * UA:.6g} uA"
        )
    figures = [("settle_us", settle / US) for settle in result.times]
    figures += [
        ("final_cat_ua", cat_final * UA),
        ("final_ano_ua", ano_final * UA),
    ]
    return figures


def asymmetric(folder: Path) -> Figures:
    """Charge balance of a pulse whose anodic phase runs at a quarter of the current for four
    times as long, in either order, and the quarter ratio from the settled phase currents."""
    table = read_table(folder / "asymmetric.dat", ["time", "isense", "cat", "ano"])
    time, isense = table["time"], table["isense"]
    edges, anodic_first = measure.pulse_edges(time, table["cat"], table["ano"])
    cathodic, anodic = measure.phase_charges(time, isense, edges, anodic_first)
    cat_final = -measure.final_level(time, isense, edges.cat_rise, edges.cat_fall)
    ano_final = measure.final_level(time, isense, edges.ano_rise, edges.ano_fall)
    return [
        ("imbalance_pct", measure.imbalance_pct(cathodic, anodic)),
        ("quarter_error_pct", measure.ratio_error_pct(cat_final, ano_final, 0.25)),
        ("q_cat_nc", cathodic * NC),
        ("q_ano_nc", anodic * NC),
        ("anodic_first", float(anodic_first)),
    ]


def charge_balance(folder: Path) -> Figures:
    table = read_table(folder / "charge.dat", ["time", "isense", "cat", "ano"])
    edges = measure.phase_edges(table["time"], table["cat"], table["ano"])
    cathodic, anodic = measure.phase_charges(table["time"], table["isense"], edges)
    return [
        ("imbalance_pct", measure.imbalance_pct(cathodic, anodic)),
        ("q_cat_nc", cathodic * NC),
        ("q_ano_nc", anodic * NC),
    ]


def charge_left(folder: Path, capacitance_uf: float) -> Figures:
    table = read_table(folder / "charge_left.dat", ["time", "vcap", "ren"])
    left = measure.charge_left(table["time"], table["vcap"], table["ren"], capacitance_uf * 1e-6)
    return [("q_left_pc", abs(left) * PC), ("q_net_pc", left * PC)]


PULSE_KEYS = ("code", "width_us", "gap_us")


def read_pulse(folder: Path) -> dict[str, float]:
    """Code, phase width and gap that the channel deck ran, from its pulse.txt."""
    path = folder / "pulse.txt"
    if not path.exists():
        raise MeasurementError(f"{path}: missing")
    values = {}
    for line in path.read_text().splitlines():
        fields = line.split()
        if len(fields) != 2 or fields[0] not in PULSE_KEYS:
            raise MeasurementError(f"{path}: unreadable line {line!r}")
        try:
            values[fields[0]] = float(fields[1])
        except ValueError:
            raise MeasurementError(f"{path}: unreadable line {line!r}") from None
    if set(values) != set(PULSE_KEYS):
        raise MeasurementError(f"{path}: one of {', '.join(PULSE_KEYS)} missing")
    code = values["code"]
    if code != int(code) or not 1 <= code <= 255 or values["width_us"] <= 0 or values["gap_us"] < 0:
        raise MeasurementError(f"{path}: code, width or gap out of range")
    return values


def channel(folder: Path) -> Figures:
    pulse = read_pulse(folder)
    programmed = measure.programmed_charge(int(pulse["code"]), pulse["width_us"] * US)
    table = read_table(folder / "channel.dat", ["time", "isense", "cat", "ano", "idd", "icc"])
    time = table["time"]
    edges = measure.phase_edges(time, table["cat"], table["ano"])
    charges = measure.phase_charges(time, table["isense"], edges)
    windows = measure.supply_windows(time, edges)

    errors = [100 * (charge - programmed) / programmed for charge in charges]
    figures = [("charge_error_pct", abs(error)) for error in errors]
    figures += [
        ("charge_error_signed_cat_pct", errors[0]),
        ("charge_error_signed_ano_pct", errors[1]),
    ]
    for phase, (start, stop) in windows.items():
        for supply in ("idd", "icc"):
            mean = measure.mean_over(time, table[supply], start, stop)
            figures.append((f"{supply}_{phase}_ua", mean * UA))
    return figures


# Pulse 0 of the clock_glitch bench is clean, pulses 1 and 2 carry glitches in each phase
# and pulse 3 runs on a clock with slow edges.
GLITCH_PULSES = 4
GLITCHED = (1, 2)
SLOW_EDGES = 3


def clock_glitch(folder: Path) -> Figures:
    """Each pulse's cathodic against anodic charge, and each glitched or slow-edged phase
    against the same phase of the clean pulse, in percent."""
    table = read_table(folder / "glitch.dat", ["time", "isense", "cat", "ano"])
    time = table["time"]
    parts = measure.split_pulses(time, table["cat"], table["ano"])
    if len(parts) != GLITCH_PULSES:
        raise MeasurementError(f"glitch.dat: {len(parts)} pulses, {GLITCH_PULSES} expected")
    charges = []
    for part in parts:
        edges = measure.phase_edges(time[part], table["cat"][part], table["ano"][part])
        charges.append(measure.phase_charges(time[part], table["isense"][part], edges))

    clean = charges[0]
    figures = [("pulses", float(len(parts)))]
    figures += [
        ("phase_diff_pct", measure.imbalance_pct(cathodic, anodic)) for cathodic, anodic in charges
    ]
    for pulse in GLITCHED:
        figures += [
            ("clean_diff_pct", 100 * abs(charges[pulse][phase] - clean[phase]) / clean[phase])
            for phase in (0, 1)
        ]
    figures += [
        ("edge_diff_pct", 100 * abs(charges[SLOW_EDGES][phase] - clean[phase]) / clean[phase])
        for phase in (0, 1)
    ]
    for pulse, (cathodic, anodic) in enumerate(charges):
        figures += [(f"q_cat_{pulse}_nc", cathodic * NC), (f"q_ano_{pulse}_nc", anodic * NC)]
    return figures


def startup(folder: Path) -> Figures:
    figures = []
    for order in ("vdd_first", "vcc_first"):
        table = read_table(folder / f"startup_{order}.dat", ["time", "ielec", "vbn"])
        figures += [
            ("peak_ua", float(abs(table["ielec"]).max()) * UA),
            ("vbn_max_v", float(table["vbn"].max())),
        ]
    return figures


def standby(folder: Path) -> Figures:
    table = read_table(folder / "standby.dat", ["time", "idd", "icc", "vbn", "vcn"])
    time = table["time"]
    total = measure.standby_current(time, table["idd"] + table["icc"])
    settle = max(
        measure.bias_settle(time, table["vbn"], "vbn"),
        measure.bias_settle(time, table["vcn"], "vcn"),
    )
    return [("idd_ua", total * UA), ("bias_settle_us", settle / US)]


def pulse_train(folder: Path) -> Figures:
    table = read_table(folder / "train.dat", ["time", "vcap", "cat"])
    baselines = measure.pulse_baselines(table["time"], table["vcap"], table["cat"])
    residual, drift = measure.train_drift(baselines)
    return [("residual_mv", residual * 1e3), ("drift_mv", drift * 1e3)]
