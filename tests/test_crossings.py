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
Total analysis time (seconds) = 12.5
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


def test_trip_outside_window_both_ways(tmp_path, monkeypatch):
    place(tmp_path, monkeypatch, "trip_v = 0.85\ncore_ua = 0.55\n")
    low = crossings.judge("setpoint", crossings.read_run("setpoint", "slow_low"))
    assert low == ["trip_v 0.85 below 0.9"]
    (tmp_path / "setpoint" / "slow_low" / "spec" / "setpoint" / "slow_low" / "run.log").write_text(
        "trip_v = 1.15\ncore_ua = 2.2\n")
    high = crossings.judge("setpoint", crossings.read_run("setpoint", "slow_low"))
    assert high == ["trip_v 1.15 above 1.1", "core_ua 2.2 above 1.1"]


def test_truncated_log_misses_its_figures(tmp_path, monkeypatch):
    place(tmp_path, monkeypatch, "Doing analysis at TEMP = 0.000000\ntrip_v = 1.01\n")
    misses = crossings.judge("setpoint", crossings.read_run("setpoint", "slow_low"))
    assert misses == ["no core_ua"]


def test_garbled_figure_is_not_read(tmp_path, monkeypatch):
    place(tmp_path, monkeypatch, "trip_v = 1.0x1\ncore_ua = nan\n")
    misses = crossings.judge("setpoint", crossings.read_run("setpoint", "slow_low"))
    assert "no trip_v" in misses
    assert "no core_ua" in misses
