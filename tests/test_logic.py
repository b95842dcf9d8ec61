import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"
sys.path.insert(0, str(ROOT / "tools"))
import logic  # noqa: E402


# SUMMARY READER
def test_known_summary():
    figures = logic.read_summary((CASES / "logic_summary.log").read_text(), planned=517)
    assert figures == {"checks": 517, "failures": 2, "x_after_reset": 1}


def test_garbled_summary_fails():
    with pytest.raises(logic.LogicError, match="garbled"):
        logic.read_summary((CASES / "logic_summary_garbled.log").read_text())


def test_missing_summary_fails():
    with pytest.raises(logic.LogicError, match="no summary"):
        logic.read_summary((CASES / "logic_no_summary.log").read_text())


def test_repeated_summary_fails():
    text = (CASES / "logic_summary.log").read_text()
    with pytest.raises(logic.LogicError):
        logic.read_summary(text + text)


def test_fewer_checks_than_planned_fail():
    text = (CASES / "logic_summary.log").read_text()
    assert logic.read_summary(text, planned=517)["checks"] == 517
    with pytest.raises(logic.LogicError, match="planned"):
        logic.read_summary(text, planned=518)


# BENCH
def test_bench_passes(tmp_path):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, str(ROOT / "tools/logic.py")], cwd=ROOT, env=environment,
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stderr
    assert result.stdout.split("\n")[:3] == [f"checks = {logic.PLANNED_CHECKS}", "failures = 0", "x_after_reset = 0"]


def test_missing_run_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert logic.main([]) == 1


def mutated(tmp_path, source, old, new):
    text = (ROOT / source).read_text()
    assert text.count(old) == 1, f"{old!r} not found once in {source}"
    copy = tmp_path / Path(source).name
    copy.write_text(text.replace(old, new))
    return copy


def figures(tmp_path, **sources):
    log = logic.simulate(tmp_path / "run", **sources)
    return logic.read_summary(log), log


def test_bench_catches_wrong_row(tmp_path):
    model = mutated(tmp_path, logic.MODEL, "word[row];", "word[row ^ 4'd1];")
    found, log = figures(tmp_path, model=model)
    assert found["failures"] >= 100, log[-2000:]
    assert "read of row" in log


def test_bench_catches_q_without_read(tmp_path):
    # Idle cycles read the latched address as well.
    model = mutated(tmp_path, logic.MODEL, "if (rd_q === 1'b1 && wr_q === 1'b0)", "if (wr_q === 1'b0)")
    found, log = figures(tmp_path, model=model)
    assert found["failures"] >= 50, log[-2000:]
    assert "no read" in log


def test_bench_catches_one_stage_synchronizer(tmp_path):
    sequencer = mutated(tmp_path, logic.SEQUENCER, "sync_rstn <= sync_first;", "sync_rstn <= 1'b1;")
    found, log = figures(tmp_path, sequencer=sequencer)
    assert found["failures"] > 0, log[-2000:]


def test_parameters_by_long_absolute_path(tmp_path):
    folder = tmp_path / ("parameters_in_a_folder_with_a_long_name_" * 3)
    folder.mkdir()
    parameters = folder / "typical.params"
    parameters.write_text((ROOT / logic.PARAMETERS).read_text())
    found, log = figures(tmp_path, parameters=str(parameters))
    assert (found["failures"], found["x_after_reset"]) == (0, 0), log[-2000:]


def test_missing_parameter_fails(tmp_path):
    lines = (ROOT / logic.PARAMETERS).read_text().splitlines(keepends=True)
    kept = [line for line in lines if not line.startswith("tau_ns ")]
    assert len(kept) == len(lines) - 1
    parameters = tmp_path / "typical.params"
    parameters.write_text("".join(kept))
    with pytest.raises(logic.LogicError, match="vvp failed"):
        logic.simulate(tmp_path / "run", parameters=parameters)


def test_compile_error_fails(tmp_path):
    sequencer = mutated(tmp_path, logic.SEQUENCER, "endmodule", "")
    with pytest.raises(logic.LogicError, match="iverilog failed"):
        logic.simulate(tmp_path / "run", sequencer=sequencer)
