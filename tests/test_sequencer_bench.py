from pathlib import Path

import pytest

from bedeit import sequencer_bench
from bedeit.errors import MeasurementError

CASES = Path(__file__).parent / "cases"


def read(name):
    return (CASES / name).read_text()


# SUMMARY LINE
def test_passing_log():
    assert sequencer_bench.parse_summary(read("sequencer_vvp_pass.log")) == {"failures": 0, "cycles": 57687500}


def test_failures_are_counted():
    assert sequencer_bench.parse_summary(read("sequencer_vvp_fail.log"))["failures"] == 14


@pytest.mark.parametrize("name", [
    "sequencer_vvp_no_summary.log",
    "sequencer_vvp_garbled.log",
    "sequencer_vvp_no_finish.log",
    "sequencer_vvp_two_summaries.log",
])
def test_bad_log_is_refused(name):
    with pytest.raises(MeasurementError):
        sequencer_bench.parse_summary(read(name))


def test_empty_log_is_refused():
    with pytest.raises(MeasurementError):
        sequencer_bench.parse_summary("")


# RUNNER
@pytest.mark.parametrize("testbench", ["sequencer_no_summary_tb.sv", "sequencer_syntax_error_tb.sv"])
def test_broken_testbench_prints_no_figure(testbench, tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(sequencer_bench, "ROOT", CASES)
    monkeypatch.setattr(sequencer_bench, "SOURCES", [testbench])
    assert sequencer_bench.main(["--out", str(tmp_path)]) == 1
    assert "=" not in capsys.readouterr().out


def test_relative_work_folder(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(sequencer_bench, "ROOT", CASES)
    monkeypatch.setattr(sequencer_bench, "SOURCES", ["sequencer_summary_tb.sv"])
    monkeypatch.chdir(tmp_path)
    assert sequencer_bench.main(["--out", "run"]) == 0
    assert capsys.readouterr().out.splitlines() == ["failures = 2", "cycles = 40"]


def test_no_work_folder(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert sequencer_bench.main([]) == 2
    assert capsys.readouterr().out == ""
