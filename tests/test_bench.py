"""Command bench failures"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from postcoil import bench  # noqa: E402
from postcoil.waves import WaveError  # noqa: E402


def test_stopped_simulation_ends_in_one_line():
    def body():
        raise bench.BenchError("loop.sp: ngspice failed (exit 1): doAnalyses: TRAN:  Timestep too small")
    with pytest.raises(SystemExit) as ended:
        bench.main("loop", body)
    message = str(ended.value.code)
    assert message.startswith("loop: failed: loop.sp: ngspice failed")
    assert "\n" not in message


def test_garbled_waves_end_in_one_line():
    def body():
        raise WaveError("loop.txt:12: 3 fields, expected 4")
    with pytest.raises(SystemExit) as ended:
        bench.main("startup", body)
    assert str(ended.value.code) == "startup: failed: loop.txt:12: 3 fields, expected 4"


def test_finished_bench_does_not_exit():
    ran = []
    bench.main("rectstart", lambda: ran.append(True))
    assert ran == [True]


def test_optional_condition(monkeypatch):
    monkeypatch.delenv("SIGNOFF_VRECT_START", raising=False)
    assert bench.optional_condition("vrect_start") is None
    monkeypatch.setenv("SIGNOFF_VRECT_START", "2.75")
    assert bench.optional_condition("vrect_start") == 2.75
    monkeypatch.setenv("SIGNOFF_VRECT_START", "2.75 V")
    with pytest.raises(ValueError):
        bench.optional_condition("vrect_start")
