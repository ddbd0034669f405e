"""Verdict of signoff sim's row lines"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

import simulate  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "simulate"


def test_missed_row_passes_only_while_pending():
    output = (CASES / "loop_tt.out").read_text()
    failed, unmeasured, waived = simulate.verdict(output, {"loop_settled", "loop_settled_full_load"})
    assert (failed, unmeasured, waived) == ([], [], ["loop_settled", "loop_settled_full_load"])
    failed, _, waived = simulate.verdict(output, {"loop_settled"})
    assert failed == ["loop_settled_full_load"] and waived == ["loop_settled"]


def test_row_without_figure_is_not_measured():
    output = "row efficiency, not measured: the bench loop failed\nrow ripple, met on the schematic: 60 mV\n"
    assert simulate.verdict(output, {"efficiency"}) == ([], ["efficiency"], [])


def test_output_without_rows_fails():
    with pytest.raises(ValueError):
        simulate.verdict("loop tt: 1 of 1 runs failed: ngspice stopped\n", set())
    with pytest.raises(ValueError):
        simulate.verdict("row ripple, exploded on the schematic: 60 mV\n", set())


def test_pending_keys_name_spec_rows_only(tmp_path):
    listed = tmp_path / "pending"
    listed.write_text("# reasons\npostcoilregulator:spec:cold_start  77 us\nmodel  not built\n"
                      "core:lvs  tool: a note\n")
    assert simulate.pending_rows(listed) == {"cold_start"}
