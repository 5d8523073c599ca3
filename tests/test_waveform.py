"""wrdata reader tests"""

from pathlib import Path

import numpy as np
import pytest

from assaysense.waveform import WaveformError, read_wrdata

CASES = Path(__file__).parent / "cases"


def test_reads_named_columns():
    wave = read_wrdata(CASES / "ramp.txt")
    assert wave.names == ["time", "v(a)", "v(b)"]
    np.testing.assert_allclose(wave.time, [0.0, 1e-9, 2e-9])
    np.testing.assert_allclose(wave["v(b)"], [1.8, 0.9, 0.0])
    assert wave.end == pytest.approx(2e-9)


def test_bare_node_name_finds_voltage():
    wave = read_wrdata(CASES / "ramp.txt")
    np.testing.assert_allclose(wave["a"], [0.0, 1.8, 1.8])
    np.testing.assert_allclose(wave["V(A)"], wave["v(a)"])
    assert "b" in wave
    assert "c" not in wave


def test_missing_column_names_the_columns():
    wave = read_wrdata(CASES / "ramp.txt")
    with pytest.raises(WaveformError, match="no column 'dout'.*v\\(a\\)"):
        wave["dout"]


def test_missing_file_fails(tmp_path):
    with pytest.raises(WaveformError, match="cannot read"):
        read_wrdata(tmp_path / "absent.txt")


@pytest.mark.parametrize("case, message", [
    ("empty.txt", "empty file"),
    ("garbled.txt", "not a number"),
    ("short_row.txt", "2 fields where the header has 3"),
    ("no_header.txt", "not time"),
    ("nan.txt", "nan or inf"),
    ("backwards.txt", "time runs backwards"),
    ("two_scales.txt", "repeated column names"),
])
def test_bad_file_fails(case, message):
    with pytest.raises(WaveformError, match=message):
        read_wrdata(CASES / case)


def test_header_only_fails(tmp_path):
    path = tmp_path / "header.txt"
    path.write_text(" time v(a)\n 0 0\n")
    with pytest.raises(WaveformError, match="fewer than two data rows"):
        read_wrdata(path)
