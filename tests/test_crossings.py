"""Crossing table from bench logs"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

import crossings  # noqa: E402

LOG = """Doing analysis at TEMP = 0.000000 and TNOM = 27.000000
trip_v              =  9.000000e-01
trip_v = 1.0125
core_ua = 1.31
failure: latch does not resolve
Total elapsed time (seconds) = 12.5
"""


def place(tmp_path, monkeypatch, text):
    monkeypatch.setattr(crossings, "OUT", tmp_path)
    folder = tmp_path / "setpoint" / "slow_low" / "spec" / "setpoint" / "slow_low"
    folder.mkdir(parents=True)
    (folder / "run.log").write_text(text)


def test_echoed_figure_wins_over_measure(tmp_path, monkeypatch):
    place(tmp_path, monkeypatch, LOG)
    run = crossings.read_run("setpoint", "slow_low")
    assert run["figures"]["trip_v"] == 1.0125
    assert run["cpu_s"] == 12.5


def test_budget_misses_and_failure_lines(tmp_path, monkeypatch):
    place(tmp_path, monkeypatch, LOG)
    misses = crossings.judge("setpoint", crossings.read_run("setpoint", "slow_low"))
    assert "failure: latch does not resolve" in misses
    assert any(miss.startswith("core_ua 1.31 above") for miss in misses)
    assert not any(miss.startswith("trip_v") for miss in misses)


def test_missing_run(tmp_path, monkeypatch):
    monkeypatch.setattr(crossings, "OUT", tmp_path)
    assert crossings.judge("buck", crossings.read_run("buck", "fast_low")) == ["no run"]
