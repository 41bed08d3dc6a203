import numpy as np
import pytest

from maastim import MeasurementError, read_table

GOOD = """\
 time             v(out)           isense
 0.00000000e+00  1.00000000e+00 -1.00000000e-06
 1.00000000e-06  1.50000000e+00 -2.50000000e-06
 2.00000000e-06  1.75000000e+00  3.00000000e-06
"""


def write(tmp_path, text, name="bench.dat"):
    path = tmp_path / name
    path.write_text(text)
    return path


def test_reads_named_columns(tmp_path):
    table = read_table(write(tmp_path, GOOD), ["isense", "time"])
    assert list(table) == ["isense", "time"]
    assert np.array_equal(table["time"], [0.0, 1e-6, 2e-6])
    assert np.array_equal(table["isense"], [-1e-6, -2.5e-6, 3e-6])


def test_skips_blank_lines(tmp_path):
    table = read_table(write(tmp_path, GOOD.replace("\n 1.0", "\n\n 1.0") + "\n\n"), ["v(out)"])
    assert np.array_equal(table["v(out)"], [1.0, 1.5, 1.75])


def test_error_is_a_value_error():
    assert issubclass(MeasurementError, ValueError)


def reason(caught, tmp_path):
    # test folder names carry the test name and parameters, so leave the path out
    return str(caught.value).replace(str(tmp_path), "")


def test_missing_file(tmp_path):
    with pytest.raises(MeasurementError) as caught:
        read_table(tmp_path / "none.dat", ["time"])
    assert "not found" in reason(caught, tmp_path)


@pytest.mark.parametrize("text", ["", "\n  \n"])
def test_empty_file(tmp_path, text):
    with pytest.raises(MeasurementError) as caught:
        read_table(write(tmp_path, text), ["time"])
    assert "empty" in reason(caught, tmp_path)


def test_missing_column(tmp_path):
    with pytest.raises(MeasurementError) as caught:
        read_table(write(tmp_path, GOOD), ["time", "icc"])
    assert "no column named icc" in reason(caught, tmp_path)


def test_repeated_column(tmp_path):
    text = GOOD.replace("isense", "time")
    with pytest.raises(MeasurementError) as caught:
        read_table(write(tmp_path, text), ["time"])
    assert "more than once" in reason(caught, tmp_path)


@pytest.mark.parametrize(
    "line, message",
    [
        (" 3.00000000e-06  1.80000000e+00", "2 fields"),
        (" 3.00000000e-06  1.80000000e+00  1.0e-06  4.0", "4 fields"),
        (" 3.00000000e-06  1.8O000000e+00  1.0e-06", "not a number"),
        (" 3.00000000e-06  1.80000000e+00  1.0e-06,", "not a number"),
        (" 3.00000000e-06  nan  1.0e-06", "nan"),
        (" 3.00000000e-06  1.80000000e+00  -inf", "inf"),
    ],
)
def test_garbled_row(tmp_path, line, message):
    path = write(tmp_path, GOOD + line + "\n" + " 4.0e-06 1.9 1.0e-06\n")
    with pytest.raises(MeasurementError) as caught:
        read_table(path, ["time"])
    assert reason(caught, tmp_path).startswith("/bench.dat:5:")
    assert message in reason(caught, tmp_path)


@pytest.mark.parametrize("rows", [0, 1])
def test_too_few_rows(tmp_path, rows):
    text = "".join(GOOD.splitlines(keepends=True)[: 1 + rows])
    with pytest.raises(MeasurementError) as caught:
        read_table(write(tmp_path, text), ["time"])
    assert "at least 2" in reason(caught, tmp_path)


def test_undecodable_file(tmp_path):
    path = tmp_path / "bench.dat"
    path.write_bytes(b"time x\n\xff\xfe 1 2\n")
    with pytest.raises(MeasurementError):
        read_table(path, ["time"])
