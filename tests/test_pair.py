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


def write_pair_faults(folder, lost_level=0.02, dip_current=0.0):
    time = np.linspace(0, 85 * US, 8501)
    reference = np.where((time > 14 * US) & (time < 34 * US), 0.5, 0.85)
    supply = np.where((time > 54 * US) & (time < 58 * US), 0.9, 1.8)
    cat = np.where((time > 4 * US) & (time < 74 * US), 1.8, 0.0)
    scale = np.ones_like(time)
    scale[(time > 24 * US) & (time < 34 * US)] = lost_level
    scale[(time > 54 * US) & (time < 58 * US)] = dip_current
    scale[(time >= 58 * US) & (time < 59 * US)] = 1.5
    ia = -400e-6 * scale
    ib = -200e-6 * scale
    table = np.column_stack([time, ia, ib, cat, supply, reference])
    np.savetxt(folder / "pair_faults.dat", table, header="time ia ib cat supply reference", comments="")
    return folder


def test_pair_faults_figures(tmp_path):
    figures = dict(pair.pair_faults_figures(write_pair_faults(tmp_path)))
    assert figures["a_ua"] == pytest.approx(400)
    assert figures["b_ua"] == pytest.approx(200)
    assert figures["lost_pct"] == pytest.approx(2)
    assert figures["restored_pct"] == pytest.approx(0, abs=1e-9)
    assert figures["dip_ua"] == pytest.approx(0, abs=1e-9)
    assert figures["after_dip_pct"] == pytest.approx(0, abs=1e-9)
    assert figures["dip_overshoot_pct"] == pytest.approx(50)


def test_pair_faults_needs_the_reference_to_fall(tmp_path):
    folder = write_pair_faults(tmp_path)
    table = np.loadtxt(folder / "pair_faults.dat", skiprows=1)
    table[:, 5] = 0.85
    np.savetxt(folder / "pair_faults.dat", table, header="time ia ib cat supply reference", comments="")
    with pytest.raises(MeasurementError):
        pair.pair_faults_figures(folder)


def test_pair_match_full_scale_and_ratio_in_each_phase():
    figures = pair.pair_match((-400e-6, -396e-6), (402e-6, 398e-6))
    named = dict((name, value) for name, value in figures if name.endswith(("_ua", "_ratio")))
    assert named["cat_a_ua"] == pytest.approx(400)
    assert named["cat_b_ua"] == pytest.approx(396)
    assert named["ano_a_ua"] == pytest.approx(402)
    assert named["cat_ratio"] == pytest.approx(400 / 396)
    assert [value for name, value in figures if name == "fs_ua"] == pytest.approx([400, 396, 402, 398])
    errors = [value for name, value in figures if name == "ratio_error_pct"]
    assert errors == pytest.approx([100 * (400 / 396 - 1), 100 * (402 / 398 - 1)])


def test_pair_match_ratio_error_either_way_round():
    high_a = pair.pair_match((-404e-6, -400e-6), (400e-6, 400e-6))
    high_b = pair.pair_match((-400e-6, -404e-6), (400e-6, 400e-6))
    errors_a = [value for name, value in high_a if name == "ratio_error_pct"]
    errors_b = [value for name, value in high_b if name == "ratio_error_pct"]
    assert errors_a[0] == pytest.approx(1.0)
    assert errors_b[0] == pytest.approx(100 * (1 - 400 / 404))
    assert errors_a[1] == errors_b[1] == pytest.approx(0)


def test_pair_match_needs_each_phase_the_right_way():
    with pytest.raises(MeasurementError):
        pair.pair_match((400e-6, -400e-6), (400e-6, 400e-6))
    with pytest.raises(MeasurementError):
        pair.pair_match((-400e-6, -400e-6), (400e-6, -1e-9))


def write_pair_match(folder, phases=(1, 0), columns="phase ia ib"):
    rows = [f"{phase} {-400e-6 if phase else 401e-6} {-399e-6 if phase else 402e-6}" for phase in phases]
    (folder / "pair_match.dat").write_text(columns + "\n" + "\n".join(rows) + "\n")
    return folder


def test_pair_match_figures_from_the_bench_file(tmp_path):
    figures = dict(pair.pair_match_figures(write_pair_match(tmp_path)))
    assert figures["cat_b_ua"] == pytest.approx(399)
    assert figures["ano_ratio"] == pytest.approx(401 / 402)


@pytest.mark.parametrize("phases, columns", [((0, 1), "phase ia ib"), ((1,), "phase ia ib"),
                                             ((1, 0), "phase ia ic")])
def test_pair_match_figures_refuse_a_garbled_file(tmp_path, phases, columns):
    with pytest.raises(MeasurementError):
        pair.pair_match_figures(write_pair_match(tmp_path, phases, columns))


def test_pair_match_figures_need_the_file(tmp_path):
    with pytest.raises(MeasurementError):
        pair.pair_match_figures(tmp_path)
