import numpy as np
import pytest

from maastim import MeasurementError
from maastim import measure

from test_cli import figures, run, write_wrdata

UA = 1e-6
VDD = 1.8


def sweep(swing, trip, droop, outward, step=0.01, span=1.0):
    """Electrode stepped outward from 0.1 V inside the swing edge, a flag that switches at
    trip and a phase current that falls linearly by 2 % over 0.1 V from droop on."""
    distance = np.arange(-0.1, span + step / 2, step)
    voltage = swing + outward * distance
    flag = VDD * np.clip((outward * (voltage - trip)) / step + 0.5, 0, 1)
    past = np.clip(outward * (voltage - droop), 0, None)
    current = 400 * UA * (1 - 0.2 * past)
    return voltage, current, flag


@pytest.mark.parametrize("outward, swing, trip, droop", [
    (-1, 1.2, 1.13, 1.07),
    (1, 3.3, 3.77, 4.0),
])
def test_known_margins(outward, swing, trip, droop):
    voltage, current, flag = sweep(swing, trip, droop, outward)
    result = measure.monitor_margins(voltage, current, 400 * UA, swing, flag, VDD)
    assert result.trip == pytest.approx(trip, abs=1e-9)
    assert result.droop == pytest.approx(droop + outward * 0.05, abs=1e-9)
    assert result.swing_margin == pytest.approx(outward * (trip - swing), abs=1e-9)
    assert result.droop_margin == pytest.approx(abs(droop - trip) + 0.05, abs=1e-9)


def test_trip_past_droop_is_negative():
    voltage, current, flag = sweep(1.2, 0.95, 1.07, -1)
    result = measure.monitor_margins(voltage, current, 400 * UA, 1.2, flag, VDD)
    assert result.droop_margin == pytest.approx(-0.07, abs=1e-9)
    assert result.swing_margin > 0


def test_trip_inside_swing_is_negative():
    voltage, current, flag = sweep(1.2, 1.25, 1.07, -1)
    result = measure.monitor_margins(voltage, current, 400 * UA, 1.2, flag, VDD)
    assert result.swing_margin == pytest.approx(-0.05, abs=1e-9)


def test_flag_high_from_the_start_fails():
    voltage, current, flag = sweep(1.2, 1.35, 1.07, -1)
    with pytest.raises(MeasurementError, match="already high"):
        measure.monitor_margins(voltage, current, 400 * UA, 1.2, flag, VDD)


def test_flag_that_never_rises_fails():
    voltage, current, _ = sweep(1.2, 1.13, 1.07, -1)
    with pytest.raises(MeasurementError, match="never rises"):
        measure.monitor_margins(voltage, current, 400 * UA, 1.2, np.zeros_like(voltage), VDD)


def test_chattering_flag_fails():
    voltage, current, flag = sweep(1.2, 1.13, 1.07, -1)
    flag[-3] = 0
    with pytest.raises(MeasurementError, match="falls again"):
        measure.monitor_margins(voltage, current, 400 * UA, 1.2, flag, VDD)


def test_current_without_droop_fails():
    voltage, _, flag = sweep(1.2, 1.13, 1.07, -1)
    current = np.full_like(voltage, 400 * UA)
    with pytest.raises(MeasurementError, match="never falls"):
        measure.monitor_margins(voltage, current, 400 * UA, 1.2, flag, VDD)


def bench_table(cat=(1.2, 1.13, 1.07), ano=(3.3, 3.77, 4.0), vcc=4.5, glitch=0.2e-6):
    """Columns as the deck writes them, 0.1 us a point. Each phase is switched on at
    mid-rail with a flag glitch of the given length, held for the reference current,
    ramped, and switched on again past the droop point with the flag rising after 0.3 us."""
    parts = []
    for first, sign, (swing, trip, droop), outward in ((5, 1, cat, -1), (7, -1, ano, 1)):
        reference, ramp, past = {5: (1, 2, 6), 7: (3, 4, 8)}[first]
        voltage, current, flag = sweep(swing, trip, droop, outward)
        on = np.full(40, vcc / 2)
        parts.append((first, on, np.full(40, 400 * UA),
                      np.where(np.arange(40) * 1e-7 < glitch, VDD, 0.0), sign))
        parts.append((reference, np.full(10, vcc / 2), np.full(10, 400 * UA), np.zeros(10), sign))
        parts.append((ramp, voltage, current, flag, sign))
        parts.append((past, np.full(30, voltage[-1]), np.full(30, current[-1]),
                      np.where(np.arange(30) < 3, 0.0, VDD), sign))
    columns = {
        "velec": np.concatenate([part[1] for part in parts]),
        "ielec": np.concatenate([part[4] * part[2] for part in parts]),
        "mark": np.concatenate([np.full(part[1].size, part[0]) for part in parts]),
    }
    size = columns["velec"].size
    cathodic = np.concatenate([np.full(part[1].size, part[4] > 0) for part in parts])
    flag = np.concatenate([part[3] for part in parts])
    columns["flag_cat"] = np.where(cathodic, flag, 0)
    columns["flag_ano"] = np.where(cathodic, 0, flag)
    columns["logic"] = np.full(size, VDD)
    columns["supply"] = np.full(size, vcc)
    columns["cat_g"] = np.where(cathodic, vcc, 0)
    columns["ano_g"] = np.where(cathodic, 0, vcc)
    columns["pu_g"] = np.where(cathodic, 0, vcc)
    return {"time": np.arange(size) * 1e-7, **columns}


def test_cli_prints_both_phases(tmp_path):
    write_wrdata(tmp_path / "monitor.dat", bench_table())
    found = figures(run("compliance_monitor", tmp_path))
    names = [name for name, _ in found]
    assert names[:8] == ["swing_margin_v", "droop_margin_v"] * 2 + ["flag_settle_us"] * 4
    values = dict(found[8:])
    assert values["swing_margin_cat_v"] == pytest.approx(0.07, abs=1e-6)
    assert values["droop_margin_cat_v"] == pytest.approx(0.11, abs=1e-6)
    assert values["swing_margin_ano_v"] == pytest.approx(0.47, abs=1e-6)
    assert values["droop_margin_ano_v"] == pytest.approx(0.28, abs=1e-6)
    assert values["settle_low_cat_us"] == pytest.approx(0.15, abs=1e-6)
    assert values["settle_high_cat_us"] == pytest.approx(0.25, abs=1e-6)


def test_flag_settle_known_answers():
    time = np.arange(10) * 1e-7
    rising = np.where(time > 2.5e-7, VDD, 0.0)
    assert measure.flag_settle(time, rising, VDD / 2, True) == pytest.approx(2.5e-7)
    assert measure.flag_settle(time, rising, VDD / 2, False) == pytest.approx(9e-7)
    assert measure.flag_settle(time, np.zeros(10), VDD / 2, False) == 0


def test_cli_reports_a_glitch_that_outlasts_its_window(tmp_path):
    write_wrdata(tmp_path / "monitor.dat", bench_table(glitch=1e-5))
    values = dict(figures(run("compliance_monitor", tmp_path))[8:])
    assert values["settle_low_cat_us"] == pytest.approx(3.9, abs=1e-6)


def test_cli_fails_without_the_data(tmp_path):
    result = run("compliance_monitor", tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "monitor.dat" in result.stderr


def test_cli_fails_on_a_garbled_line(tmp_path):
    write_wrdata(tmp_path / "monitor.dat", bench_table())
    lines = (tmp_path / "monitor.dat").read_text().splitlines()
    lines[7] = lines[7].replace("e", "x", 1)
    (tmp_path / "monitor.dat").write_text("\n".join(lines) + "\n")
    result = run("compliance_monitor", tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""


@pytest.mark.parametrize("column, window", [
    ("flag_ano", 2),
    ("cat_g", 2),
    ("ano_g", 2),
    ("pu_g", 4),
    ("ano_g", 6),
])
def test_cli_fails_on_a_bad_phase(tmp_path, column, window):
    table = bench_table()
    ramp = table["mark"] == window
    table[column] = np.where(ramp, VDD if column == "flag_ano" else 2.0, table[column])
    write_wrdata(tmp_path / "monitor.dat", table)
    result = run("compliance_monitor", tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
