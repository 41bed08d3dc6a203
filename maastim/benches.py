"""Figures of each bench, computed from the files in a run folder."""

from pathlib import Path

import numpy as np

from . import measure
from .data import read_table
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


def settling(folder: Path) -> Figures:
    table = read_table(folder / "settling.dat", ["time", "isense", "cat", "ano"])
    edges = measure.phase_edges(table["time"], table["cat"], table["ano"])
    result = measure.settling(table["time"], table["isense"], edges)
    figures = [("settle_us", settle / US) for settle in result.times]
    figures += [
        ("final_cat_ua", result.finals[0] * UA),
        ("final_ano_ua", result.finals[2] * UA),
    ]
    return figures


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


def channel(folder: Path, code: int, width_us: float) -> Figures:
    programmed = measure.programmed_charge(code, width_us * US)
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
