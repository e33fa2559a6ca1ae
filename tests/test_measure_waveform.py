# ==============================================================================
# test_measure_waveform.py   wrdata reader on ngspice and garbled files
# ==============================================================================

import numpy as np
import pytest

from hayline.waveform import read_wrdata

NAMES = ["a", "c", "ivdd"]


def write_lines(path, lines):
    path.write_text("".join(line + "\n" for line in lines))
    return path


# ---- ngspice case ----

def test_case_columns_land_on_their_names(wrdata_case):
    data = read_wrdata(wrdata_case, NAMES)
    assert set(data) == {"time", "a", "c", "ivdd"}
    assert len({data[name].shape for name in data}) == 1
    assert data["time"].size > 100
    assert data["time"][-1] == pytest.approx(3e-9)
    assert np.interp(1.0e-9, data["time"], data["a"]) == pytest.approx(1.8)
    assert np.interp(0.4e-9, data["time"], data["a"]) == pytest.approx(0.0)
    assert np.interp(0.1e-9, data["time"], data["c"]) == pytest.approx(1.8 * (1 - np.exp(-1)), rel=0.01)
    # supply current is (vc - 1.8) / 1k, negative while it delivers
    assert np.allclose(data["ivdd"], (data["c"] - 1.8) / 1e3, atol=1e-9)
    assert data["ivdd"][0] < 0


# ---- bad input ----

def test_missing_file(tmp_path):
    with pytest.raises(ValueError, match="no such"):
        read_wrdata(tmp_path / "absent.txt", NAMES)


def test_truncated_last_row(tmp_path, wrdata_case):
    lines = wrdata_case.read_text().splitlines()
    lines[-1] = lines[-1][:40]
    with pytest.raises(ValueError, match="columns"):
        read_wrdata(write_lines(tmp_path / "cut.txt", lines), NAMES)


def test_wrong_vector_count(wrdata_case):
    with pytest.raises(ValueError, match="columns"):
        read_wrdata(wrdata_case, ["a", "c"])


def test_non_numeric_line(tmp_path, wrdata_case):
    lines = wrdata_case.read_text().splitlines()
    lines[50] = lines[50].replace("e-", "x-", 1)
    with pytest.raises(ValueError, match="non-numeric"):
        read_wrdata(write_lines(tmp_path / "text.txt", lines), NAMES)


def test_time_going_back(tmp_path, wrdata_case):
    lines = wrdata_case.read_text().splitlines()
    lines[10], lines[11] = lines[11], lines[10]
    with pytest.raises(ValueError, match="does not increase"):
        read_wrdata(write_lines(tmp_path / "back.txt", lines), NAMES)


def test_time_repeated(tmp_path, wrdata_case):
    lines = wrdata_case.read_text().splitlines()
    lines.insert(40, lines[40])
    with pytest.raises(ValueError, match="does not increase"):
        read_wrdata(write_lines(tmp_path / "twice.txt", lines), NAMES)


def test_time_columns_disagree(tmp_path, wrdata_case):
    lines = wrdata_case.read_text().splitlines()
    fields = lines[20].split()
    fields[2] = "9.9e-10"
    lines[20] = " ".join(fields)
    with pytest.raises(ValueError, match="differs"):
        read_wrdata(write_lines(tmp_path / "skew.txt", lines), NAMES)


def test_too_few_rows(tmp_path, wrdata_case):
    lines = wrdata_case.read_text().splitlines()[:1]
    with pytest.raises(ValueError, match="rows"):
        read_wrdata(write_lines(tmp_path / "short.txt", lines), NAMES)
    with pytest.raises(ValueError, match="rows"):
        read_wrdata(write_lines(tmp_path / "empty.txt", []), NAMES)


def test_nan_value(tmp_path, wrdata_case):
    lines = wrdata_case.read_text().splitlines()
    fields = lines[30].split()
    fields[3] = "nan"
    lines[30] = " ".join(fields)
    with pytest.raises(ValueError, match="NaN"):
        read_wrdata(write_lines(tmp_path / "nan.txt", lines), NAMES)


def test_bad_names(wrdata_case):
    with pytest.raises(ValueError, match="names"):
        read_wrdata(wrdata_case, ["a", "a", "c"])
    with pytest.raises(ValueError, match="names"):
        read_wrdata(wrdata_case, [])
