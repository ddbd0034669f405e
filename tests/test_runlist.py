"""Run list of a sign-off run"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

import runlist  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "runlist"


def test_deck_log_sums_transients_and_takes_analysis_time():
    simulated, cpu = runlist.from_log(CASES / "deck" / "run.log")
    assert simulated == pytest.approx(4.0)
    assert cpu == pytest.approx(15.2939)


def test_stopped_deck_has_no_report():
    assert runlist.from_log(CASES / "stopped" / "run.log") is None


def test_command_bench_sums_its_runs():
    simulated, cpu = runlist.from_python(CASES / "python")
    assert simulated == pytest.approx(51.0)
    assert cpu == pytest.approx(1302.0)


def test_garbled_run_list_fails():
    with pytest.raises(ValueError):
        runlist.from_python(CASES / "garbled")
