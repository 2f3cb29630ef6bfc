from pathlib import Path

import numpy as np
import pytest

from siclo.waveform import WaveformError, read_wrdata

CASES = Path(__file__).parent / "cases"
GOOD = CASES / "wrdata_good.txt"


def write(tmp_path, text, name="wave.txt"):
    path = tmp_path / name
    path.write_text(text)
    return path


def failure(path, names=("v(fb)",)):
    with pytest.raises(WaveformError) as caught:
        read_wrdata(path, list(names))
    message = str(caught.value)
    assert str(path) in message
    return message


# GOOD FILE

def test_reads_requested_vectors():
    waves = read_wrdata(GOOD, ["v(xcore.mid)", "i(vsupply)"])

    assert set(waves) == {"time", "v(xcore.mid)", "i(vsupply)"}
    assert np.allclose(waves["time"], np.arange(7) * 1e-10, rtol=0, atol=1e-22)
    assert waves["v(xcore.mid)"][3] == pytest.approx(6.11171408e-01, rel=1e-12)
    assert waves["i(vsupply)"][1] == pytest.approx(-1.64069698e-03, rel=1e-12)
    assert waves["i(vsupply)"][-1] == pytest.approx(-7.88215284e-04, rel=1e-12)


def test_names_match_without_case():
    waves = read_wrdata(GOOD, ["V(FB)", "I(vSupply)"])

    assert waves["V(FB)"][4] == pytest.approx(4.49894785e-01, rel=1e-12)
    assert waves["I(vSupply)"][4] == pytest.approx(-1.03183794e-03, rel=1e-12)


def test_time_alone():
    waves = read_wrdata(GOOD, [])

    assert list(waves) == ["time"]
    assert waves["time"].size == 7


# MISSING OR EMPTY INPUT

def test_missing_file(tmp_path):
    assert "no such file" in failure(tmp_path / "absent.txt")


@pytest.mark.parametrize("text", ["", "\n  \n"])
def test_empty_file(tmp_path, text):
    assert "empty" in failure(write(tmp_path, text))


def test_header_without_time(tmp_path):
    path = write(tmp_path, " v(fb) time\n 0.0 0.0\n 1.0 1e-9\n")

    assert "'v(fb)', not 'time'" in failure(path)


def test_missing_column():
    message = failure(CASES / "wrdata_no_supply.txt", ["v(fb)", "i(vsupply)"])

    assert "'i(vsupply)' is not in the header" in message


def test_header_without_rows(tmp_path):
    path = write(tmp_path, " time v(fb)\n")

    assert "no data rows" in failure(path)


# TRUNCATED OR GARBLED INPUT

def test_truncated_last_row():
    message = failure(CASES / "wrdata_truncated.txt")

    assert "line 8 has 4 fields, the header has 5" in message


def test_row_with_missing_field(tmp_path):
    path = write(tmp_path, " time v(fb) v(ref)\n 0.0 0.1 0.2\n 1e-9 0.3\n 2e-9 0.4 0.5\n")

    assert "line 3 has 2 fields, the header has 3" in failure(path)


def test_last_row_cut_inside_a_number(tmp_path):
    path = write(tmp_path, " time v(fb)\n 0.0 0.1\n 1e-9 1.2")

    assert "line 3 has no line end, the file is truncated" in failure(path)


def test_garbled_token():
    message = failure(CASES / "wrdata_garbled.txt")

    assert "line 6, 'v(fb)': '4.49894785e-O1' is not a number" in message


@pytest.mark.parametrize("token", ["nan", "-nan", "inf", "-Infinity"])
def test_nan_and_inf(tmp_path, token):
    path = write(tmp_path, f" time v(fb)\n 0.0 0.1\n 1e-9 {token}\n")

    assert f"line 3, 'v(fb)' is {token}" in failure(path)


def test_overflowing_number(tmp_path):
    path = write(tmp_path, " time v(fb)\n 0.0 0.1\n 1e-9 1e999\n")

    assert "line 3, 'v(fb)' overflows to inf" in failure(path)


@pytest.mark.parametrize("times", [("1e-9", "1e-9"), ("2e-9", "1e-9")])
def test_time_not_increasing(tmp_path, times):
    path = write(tmp_path, f" time v(fb)\n 0.0 0.1\n {times[0]} 0.2\n {times[1]} 0.3\n")

    assert "time does not increase at line 4" in failure(path)
