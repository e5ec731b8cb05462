"""Tests of the datasheet's table writer (tunref.datasheet): a run folder laid out as signoff leaves it, with
spec/values.csv (tests/cases/datasheet_values.csv, written for this test) and the load bench's post logs."""

import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from tunref import datasheet  # noqa: E402

CASE = ROOT / "tests" / "cases" / "datasheet_values.csv"
# three rows as the configuration writes them; the model row is on the pending list of the test
ROWS = [
    {"name": "accuracy", "figure": "trim.inaccuracy_pct", "max": 0.5, "unit": "%", "samples": 20,
     "about": "trimmed inaccuracy: largest |Vref(T) - 1.25 V|"},
    {"name": "phase_margin", "figure": "loop.pm_deg", "min": 55, "unit": "deg", "about": "loop phase margin"},
    {"name": "model", "figure": "model.max_err_mv", "max": 1, "unit": "mV", "about": "model against transistors"},
    {"name": "noise", "figure": "noise.vn_1k_uv", "max": 1, "unit": "uV/rtHz", "stretch": True,
     "about": "output noise at 1 kHz, an estimate"},
    {"name": "load", "figure": "load.max_load_ua", "min": 2, "unit": "uA", "samples": 1,
     "about": "load range"},
    {"name": "line", "figure": "line.dvref_mv", "max": 1, "unit": "mV", "about": "|Vref| of a row"},
]
PENDING = {"tunref:spec:model"}


def _folder(tmp_path, values=CASE, load=True):
    top = tmp_path / "tunref"
    (top / "spec").mkdir(parents=True)
    if values is not None:
        shutil.copy(values, top / "spec" / "values.csv")
    if load:
        for corner, v in (("tt", 40.5), ("ss_cold", 2.5), ("ff_hot", 60.0)):
            d = top / "spec" / "load" / corner
            d.mkdir(parents=True)
            (d / "post.log").write_text("load: alive\nmax_load_ua = %g\n" % v)
    return top


def test_table_from_values(tmp_path):
    body = datasheet.table(_folder(tmp_path), "test run", ROWS, PENDING)
    assert "from the test run" in body
    # accuracy: typ at tt, min and max over corners and samples
    line = next(x for x in body.splitlines() if x.startswith("| trimmed inaccuracy"))
    assert "| 0.202 | 0.25 | 0.323 | % | at most 0.5 | met |" in line
    assert "tt, ss_cold, ff_hot; 2 samples at tt" in line
    assert "| loop phase margin | tt, ss_cold, ff_hot | 88 | 89.5 | 91 | deg | at least 55 | met |" in body
    assert "| output noise at 1 kHz, an estimate | tt, ss_cold, ff_hot | 1.32 | 1.45 | 1.54 | uV/rtHz |" \
        " at most 1 | missed (stretch) |" in body
    # the model row has no value but is on the pending list: not built
    assert "| model against transistors | - | - | - | - | mV | at most 1 | not built (pending) |" in body
    # a row over samples only takes its bench's nominal figures from the run's logs
    line = next(x for x in body.splitlines() if x.startswith("| load range"))
    assert "| tt, ss_cold, ff_hot; 1 samples at tt | 2.5 | 40.5 | 60 | uA | at least 2 | met |" in line
    # a pipe in a row's words is escaped, not a new column
    assert "| \\|Vref\\| of a row |" in body


def test_a_missing_values_file_fails(tmp_path):
    with pytest.raises(datasheet.SheetError, match="values.csv"):
        datasheet.table(_folder(tmp_path, values=None), "x", ROWS, PENDING)


def test_a_samples_row_without_nominal_logs_keeps_its_samples(tmp_path):
    body = datasheet.table(_folder(tmp_path, load=False), "x", ROWS, PENDING)
    line = next(x for x in body.splitlines() if x.startswith("| load range"))
    assert "| 1 samples at tt | 3 | - | 3 | uA |" in line


def test_markers_must_be_there():
    with pytest.raises(datasheet.SheetError, match="marker"):
        datasheet.splice("no markers here", "body\n", "f.md")
    text = "a\n%s\nold\n%s\nb\n" % (datasheet.BEGIN, datasheet.END)
    assert datasheet.splice(text, "new\n", "f.md") == "a\n%s\nnew\n%s\nb\n" % (datasheet.BEGIN, datasheet.END)


def test_a_row_without_value_fails(tmp_path):
    with pytest.raises(datasheet.SheetError, match="model"):
        datasheet.table(_folder(tmp_path), "x", ROWS, set())


def test_a_rows_bench_conditions_stand_before_part_schematic(tmp_path):
    rows = ROWS + [{"name": "startup", "figure": "startup.t_settle_us", "max": 200, "unit": "us",
                    "about": "time from the start of a 10 us supply ramp; every corner"}]
    body = datasheet.table(_folder(tmp_path), "x", rows, PENDING)
    line = next(x for x in body.splitlines() if x.startswith("| time from the start"))
    assert "| tt; 10 pF, no DC load; part schematic | 60.15 | 60.15 | 60.15 | us | at most 200 | met |" in line
    # a row with no conditions of its own keeps only its corners
    assert "| loop phase margin | tt, ss_cold, ff_hot | 88 |" in body
