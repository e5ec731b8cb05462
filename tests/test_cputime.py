"""Tests of the CPU table (tunref.cputime): run folders laid out as signoff run leaves them, with ngspice's
'Total analysis time' lines in deck logs and the trim bench's own sum in its command log."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from tunref import cputime  # noqa: E402


def _log(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)


def test_sums_per_bench_and_fault(tmp_path, capsys):
    top = tmp_path / "tunref"
    _log(top / "spec" / "offset" / "tt_sample_1" / "run.log", "x\nTotal analysis time (seconds) = 10.5\n")
    _log(top / "spec" / "offset" / "tt_sample_2" / "run.log", "Total analysis time (seconds) = 9.5\n")
    _log(top / "spec" / "trim" / "tt" / "command.log",
         "trim: ngspice analysis CPU time 120.0 s over 14 runs (for the CPU table of make test)\ncode = 32\n")
    _log(top / "faults" / "notch_switches_closed" / "spec" / "ripple" / "tt" / "run.log",
         "Total analysis time (seconds) = 30\n")
    assert cputime.main([str(top)]) == 0
    out = capsys.readouterr().out
    assert "| tunref | offset | 2 | 20 | 0.3 |" in out
    assert "| tunref | trim | 1 | 120 | 2.0 |" in out
    assert "| tunref | fault notch_switches_closed: ripple | 1 | 30 | 0.5 |" in out
    assert "| all | all benches | 4 | 170 | 2.8 |" in out


def test_a_log_without_a_figure_fails(tmp_path, capsys):
    top = tmp_path / "tunref"
    _log(top / "spec" / "idd" / "tt" / "run.log", "Total analysis time (seconds) = 3\n")
    _log(top / "spec" / "line" / "tt" / "run.log", "ngspice crashed\n")
    assert cputime.main([str(top)]) == 1
    assert "no CPU figure in the log of" in capsys.readouterr().out


def test_a_missing_run_folder_fails(tmp_path, capsys):
    assert cputime.main([str(tmp_path / "nothing")]) == 1
    assert "did not run" in capsys.readouterr().out


def test_a_command_bench_of_other_tools(tmp_path, capsys):
    top = tmp_path / "tunref"
    _log(top / "spec" / "flow" / "tt" / "command.log",
         "flow: CPU time 150.0 s over 1 runs (for the CPU table of make test)\nsetup_slack_ns = 1\n")
    _log(top / "spec" / "model" / "tt" / "command.log",
         "model: ngspice analysis CPU time 60.0 s over 9 runs (for the CPU table of make test)\n")
    assert cputime.main([str(top)]) == 0
    out = capsys.readouterr().out
    assert "| tunref | flow | 1 | 150 | 2.5 |" in out
    assert "| tunref | model | 1 | 60 | 1.0 |" in out
