import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from maastim.measure import CARRY_CODES

from test_measure import (
    SUPPLY_LEVELS,
    US,
    bias_case,
    bowed_dac,
    channel_case,
    charge_case,
    charge_left_case,
    commands,
    glitched_dac,
    make_grid,
    settling_case,
)

ROOT = Path(__file__).resolve().parents[1]
LINE = re.compile(r"^([a-z_][a-z0-9_]*) = (\S+)$")


def write_wrdata(path, columns):
    """Write columns the way ngspice wrdata does with wr_singlescale and wr_vecnames."""
    names = list(columns)
    table = np.column_stack([np.asarray(columns[name], dtype=float) for name in names])
    with open(path, "w") as stream:
        stream.write(" " + " ".join(f"{name:<16}" for name in names) + "\n")
        np.savetxt(stream, table, fmt="% .8e", delimiter=" ")


def run(bench, folder, *options, use_env=True):
    env = dict(os.environ)
    env["PYTHONPATH"] = os.pathsep.join(filter(None, [str(ROOT), env.get("PYTHONPATH")]))
    env.pop("SIGNOFF_DIR", None)
    if use_env and folder is not None:
        env["SIGNOFF_DIR"] = str(folder)
    return subprocess.run(
        [sys.executable, "-m", "maastim", bench, *options],
        env=env, capture_output=True, text=True, timeout=60,
    )


def figures(result):
    assert result.returncode == 0, result.stderr
    assert result.stderr == ""
    parsed = []
    for line in result.stdout.splitlines():
        match = LINE.match(line)
        assert match, f"bad output line {line!r}"
        parsed.append((match.group(1), float(match.group(2))))
    return parsed


def check(result, expected, rel=2e-5, abs=1e-9):
    got = figures(result)
    assert [name for name, _ in got] == [name for name, _ in expected]
    for (name, value), (_, want) in zip(got, expected):
        assert value == pytest.approx(want, rel=rel, abs=abs), name


def assert_failed(result):
    assert result.returncode == 1
    assert result.stdout == ""
    assert "error" in result.stderr


# DAC linearity

@pytest.mark.parametrize("worse_in_cat", [True, False])
def test_dnl(tmp_path, worse_in_cat):
    bowed, glitched = bowed_dac(lsb=1.5e-6), glitched_dac(lsb=1.6e-6, glitch=0.5)
    cat, ano = (glitched, bowed) if worse_in_cat else (bowed, glitched)
    order = np.random.default_rng(7).permutation(256)
    write_wrdata(tmp_path / "dnl.dat", {"code": order, "i_cat": cat[order], "i_ano": ano[order]})

    glitch_figures = [("dnl_lsb", 0.5), ("inl_lsb", 0.5)]
    bow_figures = [("dnl_lsb", 254e-4), ("inl_lsb", 127 * 128e-4)]
    if worse_in_cat:
        expected = glitch_figures + bow_figures + [("lsb_cat_ua", 1.6), ("lsb_ano_ua", 1.5)]
    else:
        expected = bow_figures + glitch_figures + [("lsb_cat_ua", 1.5), ("lsb_ano_ua", 1.6)]
    # The carry codes miss the glitch at code 37 by 0.5 LSB and the bow by 2 * 1e-4 * 254
    method = [0.5, 0.0508] if worse_in_cat else [0.0508, 0.5]
    expected += [("carry_method_lsb", value) for value in method]
    check(run("dnl_full", tmp_path), expected)


@pytest.mark.parametrize("fault", ["missing_code", "repeated_code", "flat_ano", "nan"])
def test_dnl_rejects_bad_data(tmp_path, fault):
    code = np.arange(256.0)
    cat, ano = bowed_dac(), glitched_dac()
    if fault == "missing_code":
        code, cat, ano = code[:-1], cat[:-1], ano[:-1]
    elif fault == "repeated_code":
        code[100] = 101
    elif fault == "flat_ano":
        ano = np.full(256, 1e-6)
    write_wrdata(tmp_path / "dnl.dat", {"code": code, "i_cat": cat, "i_ano": ano})
    if fault == "nan":
        path = tmp_path / "dnl.dat"
        lines = path.read_text().splitlines()
        lines[50] = " 4.90000000e+01  NaN  1.0e-05"
        path.write_text("\n".join(lines) + "\n")
    assert_failed(run("dnl_full", tmp_path))


def carry_error_dac(lsb, error):
    """Currents at the carry codes of a DAC whose group 7 is error LSB heavy."""
    weights = np.array([2.0 ** bit for bit in range(8)])
    weights[7] += error
    codes = np.array(CARRY_CODES)
    return 0.2e-6 + lsb * sum(((codes >> bit) & 1) * weights[bit] for bit in range(8))


@pytest.mark.parametrize("worse_in_cat", [True, False])
def test_dnl_from_carries(tmp_path, worse_in_cat):
    code = np.array(CARRY_CODES)
    heavy, light = carry_error_dac(1.5e-6, 0.6), carry_error_dac(1.6e-6, -0.2)
    cat, ano = (heavy, light) if worse_in_cat else (light, heavy)
    order = np.random.default_rng(3).permutation(code.size)
    write_wrdata(tmp_path / "carries.dat", {"code": code[order], "i_cat": cat[order], "i_ano": ano[order]})

    def figures_of(error, lsb):
        endpoint = (255 + error) / 255
        dnl = abs((1 + error) / endpoint - 1)
        inl = abs(127 / endpoint - 127)
        return [("dnl_lsb", dnl), ("inl_lsb", inl)], lsb * endpoint

    heavy_figures, heavy_lsb = figures_of(0.6, 1.5)
    light_figures, light_lsb = figures_of(-0.2, 1.6)
    if worse_in_cat:
        expected = heavy_figures + light_figures + [("lsb_cat_ua", heavy_lsb), ("lsb_ano_ua", light_lsb)]
    else:
        expected = light_figures + heavy_figures + [("lsb_cat_ua", light_lsb), ("lsb_ano_ua", heavy_lsb)]
    check(run("dnl", tmp_path), expected)


@pytest.mark.parametrize("fault", ["missing_code", "extra_code", "nan"])
def test_dnl_from_carries_rejects_bad_data(tmp_path, fault):
    code = np.array(CARRY_CODES, dtype=float)
    cat = carry_error_dac(1.5e-6, 0.0)
    ano = carry_error_dac(1.5e-6, 0.0)
    if fault == "missing_code":
        code, cat, ano = code[:-1], cat[:-1], ano[:-1]
    elif fault == "extra_code":
        code[4] = 9
    elif fault == "nan":
        ano[3] = np.nan
    write_wrdata(tmp_path / "carries.dat", {"code": code, "i_cat": cat, "i_ano": ano})
    assert_failed(run("dnl", tmp_path))


# Output compliance

@pytest.mark.parametrize("worse_in_cat", [True, False])
def test_compliance(tmp_path, worse_in_cat):
    voltage = np.linspace(0.0, 4.5, 91)
    slope = 400e-6 * (1 + 0.002 * (voltage - 2.25))
    droop = 400e-6 * (1 - 0.03 * np.clip(voltage - 4.0, 0, None) / 0.5)
    cat, ano = (droop, slope) if worse_in_cat else (slope, droop)
    write_wrdata(tmp_path / "compliance.dat", {"velec": voltage, "i_cat": cat, "i_ano": ano})
    values = [3.0, 0.45] if worse_in_cat else [0.45, 3.0]
    check(run("compliance", tmp_path), [("flatness_pct", value) for value in values])


def test_compliance_missing_column(tmp_path):
    voltage = np.linspace(0.0, 4.5, 10)
    write_wrdata(tmp_path / "compliance.dat", {"v-sweep": voltage, "i_cat": voltage, "i_ano": voltage})
    assert_failed(run("compliance", tmp_path))


# Settling

def test_settling(tmp_path):
    time, isense, cat, ano, expected = settling_case(400e-6, 380e-6)
    write_wrdata(tmp_path / "settling.dat", {"time": time, "isense": isense, "cat": cat, "ano": ano})
    values = [("settle_us", settle / US) for settle in expected]
    values += [("final_cat_ua", -400.0), ("final_ano_ua", 380.0)]
    check(run("settling", tmp_path), values, rel=1e-4)


def test_settling_rejects_swapped_commands(tmp_path):
    time, isense, cat, ano, _ = settling_case()
    write_wrdata(tmp_path / "settling.dat", {"time": time, "isense": isense, "cat": ano, "ano": cat})
    assert_failed(run("settling", tmp_path))


# Charge balance

def test_charge_balance(tmp_path):
    time, isense, cat, ano, q_cat, q_ano = charge_case()
    write_wrdata(tmp_path / "charge.dat", {"time": time, "isense": isense, "cat": cat, "ano": ano})
    expected = [
        ("imbalance_pct", 100 * abs(q_ano - q_cat) / q_cat),
        ("q_cat_nc", q_cat * 1e9),
        ("q_ano_nc", q_ano * 1e9),
    ]
    check(run("charge_balance", tmp_path), expected)


@pytest.mark.parametrize("fault", ["swapped_sign", "text", "truncated"])
def test_charge_balance_rejects_bad_data(tmp_path, fault):
    time, isense, cat, ano, _, _ = charge_case()
    if fault == "swapped_sign":
        isense = -isense
    path = tmp_path / "charge.dat"
    write_wrdata(path, {"time": time, "isense": isense, "cat": cat, "ano": ano})
    lines = path.read_text().splitlines()
    if fault == "text":
        lines[200] = lines[200].replace("e-", "x-", 1)
    elif fault == "truncated":
        lines[-1] = lines[-1][:20]
    path.write_text("\n".join(lines) + "\n")
    assert_failed(run("charge_balance", tmp_path))


@pytest.mark.parametrize("left", [2.5e-12, -4e-12])
def test_charge_left(tmp_path, left):
    time, vcap, enable = charge_left_case(left=left, capacitance=1e-6)
    write_wrdata(tmp_path / "charge_left.dat", {"time": time, "vcap": vcap, "ren": enable})
    check(run("charge_left", tmp_path, "--capacitance-uf", "1"),
          [("q_left_pc", abs(left) * 1e12), ("q_net_pc", left * 1e12)], abs=1e-4)


@pytest.mark.parametrize("fault", ["no_option", "text", "no_return_edge"])
def test_charge_left_rejects_bad_data(tmp_path, fault):
    time, vcap, enable = charge_left_case()
    if fault == "no_return_edge":
        enable = np.zeros_like(enable)
    path = tmp_path / "charge_left.dat"
    write_wrdata(path, {"time": time, "vcap": vcap, "ren": enable})
    if fault == "text":
        lines = path.read_text().splitlines()
        lines[300] = lines[300].replace("e-", "x-", 1)
        path.write_text("\n".join(lines) + "\n")
    options = [] if fault == "no_option" else ["--capacitance-uf", "1"]
    result = run("charge_left", tmp_path, *options)
    if fault == "no_option":
        assert result.returncode != 0 and result.stdout == ""
    else:
        assert_failed(result)


# Whole channel

def channel_expected(cat_error, ano_error):
    expected = [
        ("charge_error_pct", abs(cat_error)),
        ("charge_error_pct", abs(ano_error)),
        ("charge_error_signed_cat_pct", cat_error),
        ("charge_error_signed_ano_pct", ano_error),
    ]
    for phase in ("standby", "cat", "gap", "ano"):
        for supply in ("idd", "icc"):
            expected.append((f"{supply}_{phase}_ua", SUPPLY_LEVELS[supply][phase] * 1e6))
    return expected


def write_channel_run(folder, code=255, width_us=100.0, cat_error=-2.0, ano_error=1.5, pulse=None):
    time, isense, cat, ano, idd, icc = channel_case(code, width_us * US, cat_error, ano_error)
    write_wrdata(
        folder / "channel.dat",
        {"time": time, "isense": isense, "cat": cat, "ano": ano, "idd": idd, "icc": icc},
    )
    if pulse is None:
        pulse = f"code {code}\nwidth_us {width_us:e}\ngap_us 10\n"
    (folder / "pulse.txt").write_text(pulse)


@pytest.mark.parametrize(
    "code, width_us, cat_error, ano_error",
    [(255, 100.0, -2.0, 1.5), (77, 50.0, 2.5, -1.0)],
)
def test_channel(tmp_path, code, width_us, cat_error, ano_error):
    write_channel_run(tmp_path, code, width_us, cat_error, ano_error)
    check(run("channel", tmp_path), channel_expected(cat_error, ano_error), abs=1e-6)


@pytest.mark.parametrize(
    "pulse",
    ["code 256\nwidth_us 100\ngap_us 10\n", "code 0\nwidth_us 100\ngap_us 10\n",
     "code 255\nwidth_us -5\ngap_us 10\n", "code 77\nwidth_us 10\n",
     "code 77\nwidth_us ten\ngap_us 2\n", "code 77\nwidth_us 10\ngap_us 2\nextra 1\n"],
)
def test_channel_rejects_bad_pulse_file(tmp_path, pulse):
    write_channel_run(tmp_path, pulse=pulse)
    assert_failed(run("channel", tmp_path))


def test_channel_requires_pulse_file(tmp_path):
    write_channel_run(tmp_path)
    (tmp_path / "pulse.txt").unlink()
    result = run("channel", tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""


def test_channel_rejects_missing_supply_column(tmp_path):
    time, isense, cat, ano, idd, _ = channel_case()
    write_wrdata(tmp_path / "channel.dat", {"time": time, "isense": isense, "cat": cat, "ano": ano, "idd": idd})
    (tmp_path / "pulse.txt").write_text("code 255\nwidth_us 100\ngap_us 10\n")
    assert_failed(run("channel", tmp_path))


# Start-up

def write_startup(folder, order, ielec, vbn):
    time = np.linspace(0, 10 * US, len(ielec))
    write_wrdata(folder / f"startup_{order}.dat", {"time": time, "ielec": ielec, "vbn": vbn})


def test_startup(tmp_path):
    write_startup(tmp_path, "vdd_first", [0, 1e-6, -3.25e-6, 2e-6], [0, 0.2, 0.61, 0.6])
    write_startup(tmp_path, "vcc_first", [0, 0.5e-6, 1.5e-6, -1e-6], [0, 0.7, 0.65, 0.6])
    expected = [("peak_ua", 3.25), ("vbn_max_v", 0.61), ("peak_ua", 1.5), ("vbn_max_v", 0.7)]
    check(run("startup", tmp_path), expected)


def test_startup_needs_both_orders(tmp_path):
    write_startup(tmp_path, "vdd_first", [0, 1e-6, -3.25e-6, 2e-6], [0, 0.2, 0.61, 0.6])
    assert_failed(run("startup", tmp_path))


# Standby

def test_standby(tmp_path):
    time, idd, icc, vbn, vcn, total, settle = bias_case(start=5 * US)
    write_wrdata(tmp_path / "standby.dat", {"time": time, "idd": idd, "icc": icc, "vbn": vbn, "vcn": vcn})
    check(run("standby", tmp_path), [("idd_ua", total * 1e6), ("bias_settle_us", settle / US)], rel=1e-4)


# Run folder

def write_small_compliance(folder, droop):
    voltage = np.linspace(0.0, 4.0, 9)
    current = 1e-4 * (1 - droop * (voltage - 2.0) / 2.0)
    write_wrdata(folder / "compliance.dat", {"velec": voltage, "i_cat": current, "i_ano": current})


def test_dir_option_overrides_environment(tmp_path):
    chosen, other = tmp_path / "chosen", tmp_path / "other"
    chosen.mkdir()
    other.mkdir()
    write_small_compliance(chosen, 0.01)
    write_small_compliance(other, 0.02)
    result = run("compliance", other, "--dir", str(chosen))
    check(result, [("flatness_pct", 1.0), ("flatness_pct", 1.0)])


def test_dir_option_alone(tmp_path):
    write_small_compliance(tmp_path, 0.02)
    result = run("compliance", None, "--dir", str(tmp_path))
    check(result, [("flatness_pct", 2.0), ("flatness_pct", 2.0)])


def test_no_run_folder(tmp_path):
    write_small_compliance(tmp_path, 0.01)
    result = run("compliance", tmp_path, use_env=False)
    assert_failed(result)
    assert "SIGNOFF_DIR" in result.stderr


@pytest.mark.parametrize("bench", ["dnl", "compliance", "settling", "charge_balance", "startup", "standby"])
def test_missing_file(tmp_path, bench):
    assert_failed(run(bench, tmp_path))


def test_out_of_order_edges(tmp_path):
    time = make_grid(0, 300 * US, 0.1 * US)
    cat, ano = commands(time, (120 * US, 220 * US, 10 * US, 110 * US))
    isense = np.where((time > 10 * US) & (time < 110 * US), -1e-4, 0.0)
    write_wrdata(tmp_path / "charge.dat", {"time": time, "isense": isense, "cat": cat, "ano": ano})
    result = run("charge_balance", tmp_path)
    assert_failed(result)
    assert "order" in result.stderr


# Pulse train

def train(steps_mv, period=4e-3, first=5e-6, width=200e-6):
    """Blocking-capacitor voltage that jumps by each step during each pulse and holds."""
    time, vcap, cat = [0.0], [0.0], [0.0]
    level = 0.0
    for index, step in enumerate(steps_mv):
        rise = first + index * period
        time += [rise - 10e-9, rise, rise + width, rise + width + 10e-9]
        vcap += [level, level, level + step * 1e-3, level + step * 1e-3]
        cat += [0.0, 1.8, 1.8, 0.0]
        level += step * 1e-3
    time.append(len(steps_mv) * period)
    vcap.append(level)
    cat.append(0.0)
    return {"time": np.array(time), "vcap": np.array(vcap), "cat": np.array(cat)}


@pytest.mark.parametrize("steps, residual, drift", [
    ([0.6, 0.6, 0.6, 0.6], 1.8, 0.6),
    ([-2.0, 0.5, 0.25, 0.1], 1.25, 0.25),
    ([0.1, 0.25, 0.5, -2.0], 0.85, 0.5),
])
def test_pulse_train(tmp_path, steps, residual, drift):
    # baselines are taken before each pulse, so the last step never counts
    write_wrdata(tmp_path / "train.dat", train(steps))
    check(run("pulse_train", tmp_path), [("residual_mv", residual), ("drift_mv", drift)])


@pytest.mark.parametrize("fault", ["two_pulses", "missing_column", "nan"])
def test_pulse_train_rejects_bad_data(tmp_path, fault):
    columns = train([0.6, 0.6] if fault == "two_pulses" else [0.6, 0.6, 0.6])
    if fault == "missing_column":
        del columns["vcap"]
    elif fault == "nan":
        columns["vcap"][3] = np.nan
    write_wrdata(tmp_path / "train.dat", columns)
    assert_failed(run("pulse_train", tmp_path))


# Clock glitches

def glitch_case(charges):
    from test_measure import pulse_train_case

    time, isense, cat, ano = pulse_train_case(charges)
    return {"time": time, "isense": isense, "cat": cat, "ano": ano}


def test_clock_glitch(tmp_path):
    # pulse 1 loses a cycle in its cathodic phase, pulse 3 runs 1 % long in its anodic one
    amplitudes = [(400e-6, 399e-6), (320e-6, 399e-6), (400e-6, 399e-6), (400e-6, 403e-6)]
    write_wrdata(tmp_path / "glitch.dat", glitch_case(amplitudes))
    phase = [100 * abs(c - a) / c for c, a in amplitudes]
    expected = [("pulses", 4)] + [("phase_diff_pct", value) for value in phase]
    expected += [("clean_diff_pct", 20.0), ("clean_diff_pct", 0.0)]
    expected += [("clean_diff_pct", 0.0), ("clean_diff_pct", 0.0)]
    expected += [("edge_diff_pct", 0.0), ("edge_diff_pct", 100 * 4 / 399)]
    for number, (cathodic, anodic) in enumerate(amplitudes):
        expected += [
            (f"q_cat_{number}_nc", cathodic * 5e-6 * 1e9),
            (f"q_ano_{number}_nc", anodic * 5e-6 * 1e9),
        ]
    check(run("clock_glitch", tmp_path), expected, rel=1e-5, abs=1e-6)


@pytest.mark.parametrize("fault", ["three_pulses", "no_isense", "text"])
def test_clock_glitch_rejects_bad_data(tmp_path, fault):
    amplitudes = [(400e-6, 399e-6)] * (3 if fault == "three_pulses" else 4)
    columns = glitch_case(amplitudes)
    if fault == "no_isense":
        columns.pop("isense")
    path = tmp_path / "glitch.dat"
    write_wrdata(path, columns)
    if fault == "text":
        lines = path.read_text().splitlines()
        lines[500] = lines[500].replace("e-", "q-", 1)
        path.write_text("\n".join(lines) + "\n")
    assert_failed(run("clock_glitch", tmp_path))
