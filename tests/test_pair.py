import numpy as np
import pytest

from maastim import MeasurementError, pair

US = 1e-6


def victim_with_kicks(kick_pct, decay_us):
    """A steady -400 uA with a decaying kick after edges at 30 and 40 us."""
    time = np.linspace(0, 60 * US, 6001)
    current = np.full_like(time, -400e-6)
    for edge in (30 * US, 40 * US):
        after = time >= edge
        current[after] *= 1 + kick_pct / 100 * np.exp(-(time[after] - edge) / (decay_us * US))
    return time, current


def test_crosstalk_judges_from_one_microsecond_after_each_edge():
    time, current = victim_with_kicks(10.0, 0.25)
    reference, worst, peak = pair.crosstalk(time, current, [30 * US, 40 * US], (20 * US, 29 * US))
    assert reference == pytest.approx(-400e-6)
    assert worst == pytest.approx(10 * np.exp(-4), rel=1e-2)
    assert peak == pytest.approx(10, rel=1e-3)


def test_crosstalk_needs_a_reference_before_the_first_edge():
    time, current = victim_with_kicks(10.0, 0.25)
    with pytest.raises(MeasurementError):
        pair.crosstalk(time, current, [30 * US], (25 * US, 31 * US))


def test_crosstalk_needs_an_edge():
    time, current = victim_with_kicks(0.0, 0.25)
    with pytest.raises(MeasurementError):
        pair.crosstalk(time, current, [], (20 * US, 29 * US))


def write_multipolar(folder, b_share=128 / 383, anodic_scale=1.0):
    time = np.linspace(0, 56 * US, 5601)
    cat = np.where((time > 4 * US) & (time < 24 * US), 1.8, 0.0)
    ano = np.where((time > 29 * US) & (time < 49 * US), 1.8, 0.0)
    total = 600e-6 * (ano / 1.8 * anodic_scale - cat / 1.8)
    ib = total * b_share
    ia = total - ib
    table = np.column_stack([time, ia, ib, total, cat, ano])
    np.savetxt(folder / "multipolar.dat", table, header="time ia ib ireturn cat ano", comments="")
    return folder


def test_multipolar_share_and_return_balance(tmp_path):
    figures = dict(pair.multipolar_figures(write_multipolar(tmp_path, anodic_scale=1.01)))
    assert figures["cat_return_ua"] == pytest.approx(600, rel=1e-2)
    assert figures["share_error_pct"] == pytest.approx(0, abs=1e-9)
    assert figures["return_imbalance_pct"] == pytest.approx(1, rel=1e-2)


def test_multipolar_share_error(tmp_path):
    figures = dict(pair.multipolar_figures(write_multipolar(tmp_path, b_share=0.34)))
    wanted = 255 / 383
    assert figures["share_error_pct"] == pytest.approx(abs(0.66 / wanted - 1) * 100)
