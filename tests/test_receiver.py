import numpy as np
import pytest

from maastim import MeasurementError
from maastim import receiver

from test_cli import assert_failed, figures, run, write_wrdata

US = 1e-6
VDD = 1.8
HOLD = 2 * US
RISE = 10e-9


# Staircase

def staircase_table(steps=10, rise_at=1.1, fall_at=0.65, high=VDD, low=0.0, snap=0.9,
                    currents=None):
    """Steps of vdd/steps held 2 us, 20 points a step, and an output that switches to high
    at the first step at or above rise_at and to low at the first at or below fall_at.
    Each switching step holds the output at snap for its first 0.5 us, as a Schmitt caught
    near its threshold would. currents maps a step to its supply current, 1 nA elsewhere,
    with a 50 uA snap in the first 0.1 us of every step."""
    count = 2 * steps + 1
    levels = np.concatenate([np.arange(steps + 1), np.arange(steps - 1, -1, -1)]) * VDD / steps
    time, vin, out, mark, idd = [], [], [], [], []
    state = False
    for step, level in enumerate(levels):
        start = step * HOLD
        local = np.linspace(0, HOLD, 20, endpoint=False)
        previous = levels[step - 1] if step else 0.0
        vin.append(previous + (level - previous) * np.clip(local / RISE, 0, 1))
        switched = (not state and level >= rise_at) or (state and level <= fall_at)
        state = state != switched
        target = (high if state else low) if not callable(high) else high(step, state)
        shape = np.full(local.size, target)
        if switched:
            shape[local < 0.5 * US] = snap
        out.append(shape)
        base = (currents or {}).get(step, 1e-9)
        idd.append(np.where(local < 0.1 * US, 50e-6, base))
        time.append(start + local)
        mark.append(np.full(local.size, step))
    columns = {
        "time": np.concatenate(time), "vin": np.concatenate(vin), "out": np.concatenate(out),
        "mark": np.concatenate(mark), "logic": np.full(count * 20, VDD),
        "idd": np.concatenate(idd),
    }
    return columns


def staircase(columns):
    return receiver.staircase(*(columns[name] for name in
                                ("time", "vin", "out", "mark", "logic", "idd")))


def test_staircase_thresholds():
    result = staircase(staircase_table())
    # steps of 0.18 V: high from 1.26 V up, low again from 0.54 V down
    assert result.rise_threshold == pytest.approx(1.17)
    assert result.fall_threshold == pytest.approx(0.63)
    assert result.rail_pct == pytest.approx(0, abs=1e-12)


def test_staircase_snap_is_not_a_steady_level():
    result = staircase(staircase_table(snap=VDD / 2))
    assert result.rail_pct == pytest.approx(0, abs=1e-12)


@pytest.mark.parametrize("high_drop, low_rise", [(0.09, 0.036), (0.036, 0.09)])
def test_staircase_worst_rail(high_drop, low_rise):
    columns = staircase_table(high=VDD - high_drop, low=low_rise)
    result = staircase(columns)
    assert result.rail_pct == pytest.approx(100 * max(high_drop, low_rise) / VDD)


@pytest.mark.parametrize("worst", [3, 17])
def test_staircase_worst_step(worst):
    def level(step, state):
        if step == worst:
            return 0.3 if not state else VDD - 0.3
        return VDD if state else 0.0
    result = staircase(staircase_table(high=level))
    assert result.rail_pct == pytest.approx(100 * 0.3 / VDD)


def test_staircase_currents():
    columns = staircase_table(currents={0: 2e-9, 10: 5e-9, 20: 3e-9, 7: 40e-6, 14: 30e-6})
    result = staircase(columns)
    assert result.idd_low == pytest.approx((2e-9, 3e-9))
    assert result.idd_high == pytest.approx(5e-9)
    assert result.idd_steady == pytest.approx(40e-6)


def test_staircase_inverted_output_fails():
    columns = staircase_table()
    columns["out"] = VDD - columns["out"]
    with pytest.raises(MeasurementError, match="start"):
        staircase(columns)


def test_staircase_chattering_output_fails():
    columns = staircase_table()
    late = (columns["mark"] == 8)
    columns["out"][late] = 0.0
    with pytest.raises(MeasurementError, match="switches 3 times"):
        staircase(columns)


def test_staircase_short_of_the_rail_fails():
    columns = staircase_table()
    columns["vin"] = columns["vin"] * 0.9
    with pytest.raises(MeasurementError, match="not at the rail"):
        staircase(columns)


def test_staircase_skipped_step_fails():
    columns = staircase_table()
    keep = columns["mark"] != 5
    columns = {name: values[keep] for name, values in columns.items()}
    with pytest.raises(MeasurementError, match="one by one"):
        staircase(columns)


def test_staircase_cli(tmp_path):
    write_wrdata(tmp_path / "receiver.dat", staircase_table(currents={0: 2e-9, 10: 5e-9}))
    found = figures(run("clock_receiver", tmp_path))
    assert [name for name, _ in found] == [
        "rail_pct", "vt_rise_v", "vt_fall_v", "hysteresis_v", "idd_low_ua", "idd_low_ua",
        "idd_high_ua", "idd_steady_max_ua",
    ]
    values = [value for _, value in found]
    assert values[1:5] == pytest.approx([1.17, 0.63, 0.54, 0.002])
    assert values[5:7] == pytest.approx([0.001, 0.005])


def test_staircase_cli_fails_without_data(tmp_path):
    assert_failed(run("clock_receiver", tmp_path))


def test_staircase_cli_fails_on_a_garbled_line(tmp_path):
    write_wrdata(tmp_path / "receiver.dat", staircase_table())
    path = tmp_path / "receiver.dat"
    lines = path.read_text().splitlines()
    lines[30] = lines[30].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    assert_failed(run("clock_receiver", tmp_path))


# Glitches

def ramp_clock(time, edges, level=VDD, edge=5e-9):
    """A clock of linear edges centred on the given instants, first edge rising."""
    signal = np.zeros_like(time)
    for number, instant in enumerate(edges):
        step = np.clip((time - instant + edge / 2) / edge, 0, 1)
        signal += level * step if number % 2 == 0 else -level * step
    return signal


EDGES = [2 * US, 2.5 * US, 3 * US, 3.45 * US, 4 * US, 4.55 * US]


def glitch_table(out_edges, extra=()):
    time = np.arange(0, 6 * US, 1e-9)
    clean = ramp_clock(time, EDGES)
    out = ramp_clock(time, sorted(list(out_edges) + list(extra)), edge=1e-9)
    return {"time": time, "clean": clean, "out": out, "logic": np.full(time.size, VDD),
            "idd": np.full(time.size, 1e-6)}


GUARD = 50e-9


def check_edges(columns):
    return receiver.edge_check(
        columns["time"], columns["clean"], columns["out"], VDD / 2, VDD / 2, GUARD
    )


def test_edges_delayed_clock():
    delays = [10e-9, 20e-9] * 3
    result = check_edges(glitch_table([e + d for e, d in zip(EDGES, delays)]))
    assert result.edges == 6
    assert result.wrong == 0
    assert result.early == 0
    assert result.rise_delays == pytest.approx([10e-9] * 3, abs=1e-10)
    assert result.fall_delays == pytest.approx([20e-9] * 3, abs=1e-10)


def test_edges_moved_earlier_count_right():
    # a late notch moves the fall at 3.45 us to 3.3 us, a late pulse the rise at 4 us to 3.9 us
    out = [e + 10e-9 for e in EDGES]
    out[3] = 3.3 * US
    out[4] = 3.9 * US
    result = check_edges(glitch_table(out))
    assert result.wrong == 0
    assert result.early == 2
    assert len(result.rise_delays) == 2 and len(result.fall_delays) == 2


def test_edges_extra_pulse():
    out = [e + 10e-9 for e in EDGES]
    result = check_edges(glitch_table(out, extra=[2.8 * US, 2.85 * US]))
    assert result.wrong == 2


def test_edges_missing_half_period():
    out = [e + 10e-9 for e in EDGES]
    result = check_edges(glitch_table(out[:2] + out[4:]))
    assert result.wrong == 2
    assert len(result.rise_delays) == 2


def test_edges_late_edge_counts_twice():
    # an edge beyond the guard is missing from its own span and extra in the next
    out = [e + 10e-9 for e in EDGES]
    out[3] = EDGES[3] + 0.1 * US
    result = check_edges(glitch_table(out))
    assert result.wrong == 2


def test_edges_before_the_clock():
    out = [e + 10e-9 for e in EDGES]
    result = check_edges(glitch_table(out, extra=[0.5 * US, 0.7 * US]))
    assert result.wrong == 2


def test_edges_after_the_clock():
    out = [e + 10e-9 for e in EDGES]
    result = check_edges(glitch_table(out, extra=[5.2 * US, 5.4 * US]))
    assert result.wrong == 2


def test_edges_without_clock_fails():
    columns = glitch_table([e + 10e-9 for e in EDGES])
    columns["clean"] = np.zeros_like(columns["clean"])
    with pytest.raises(MeasurementError, match="no edges"):
        check_edges(columns)


@pytest.mark.parametrize("order", [1, -1])
def test_glitch_cli_shortest_and_longest(tmp_path, order):
    rise = [5e-9, 10e-9, 25e-9][::order]
    fall = [22e-9, 8e-9, 28e-9][::order]
    delays = [value for pair in zip(rise, fall) for value in pair]
    write_wrdata(tmp_path / "glitch.dat", glitch_table([e + d for e, d in zip(EDGES, delays)]))
    found = figures(run("clock_glitch_block", tmp_path))
    assert [name for name, _ in found] == [
        "wrong_edges", "clock_edges", "early_edges", "delay_rise_us", "delay_rise_us",
        "delay_fall_us", "delay_fall_us", "idd_running_ua",
    ]
    values = [value for _, value in found]
    assert values == pytest.approx([0, 6, 0, 0.005, 0.025, 0.008, 0.028, 1], abs=1e-5)


def test_glitch_cli_fails_without_data(tmp_path):
    assert_failed(run("clock_glitch_block", tmp_path))


def test_glitch_cli_fails_when_out_never_moves(tmp_path):
    columns = glitch_table([])
    write_wrdata(tmp_path / "glitch.dat", columns)
    assert_failed(run("clock_glitch_block", tmp_path))


def test_glitch_cli_fails_on_a_missing_column(tmp_path):
    columns = glitch_table([e + 10e-9 for e in EDGES])
    del columns["clean"]
    write_wrdata(tmp_path / "glitch.dat", columns)
    assert_failed(run("clock_glitch_block", tmp_path))
