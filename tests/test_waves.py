"""Waveform reader"""

from pathlib import Path

import pytest

from postcoil.waves import WaveError, read_wrdata

CASES = Path(__file__).parent / "cases"


def test_reads_two_vectors():
    waves = read_wrdata(CASES / "ramp_ok.txt", ["ramp", "flat"])
    assert list(waves["time"]) == [0, 1e-6, 2e-6, 3e-6]
    assert waves["ramp"][2] == pytest.approx(0.4)
    assert waves["flat"][3] == pytest.approx(1.0)


@pytest.mark.parametrize("name", ["ramp_truncated.txt", "ramp_garbled.txt", "ramp_time_back.txt", "ramp_nan.txt"])
def test_bad_files_fail(name):
    with pytest.raises(WaveError):
        read_wrdata(CASES / name, ["ramp", "flat"])


def test_missing_file_fails():
    with pytest.raises(OSError):
        read_wrdata(CASES / "no_such_file.txt", ["ramp", "flat"])


def test_wrong_vector_count_fails():
    with pytest.raises(WaveError):
        read_wrdata(CASES / "ramp_ok.txt", ["ramp"])
