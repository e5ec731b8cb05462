"""Tests of the trim-code search (tunref.trim): synthetic VREF(code) ladders and VREF(T) sweeps in tests/cases/
with a known best code or known figures, and garbled sweeps that must be refused (review R8, R12). The ladder
cases carry the target they were written for (target_v: 1.25194 V, the first cut's 1.250 V + 1.94 mV); the
search takes any target. The
command-line main is run end to end against tests/fake_ngspice.py, a stand-in simulator."""

import json
import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from tunref import trim  # noqa: E402

CASES = ROOT / "tests" / "cases"


def _load(prefix):
    out = []
    for p in sorted(CASES.glob("trim_*.json")):
        d = json.loads(p.read_text())
        if prefix == "sweep" and "vref_by_temp" in d or prefix == "ladder" and "vref_27c_by_code" in d:
            out.append(pytest.param(d, id=d["name"]))
    return out


def _num(x):
    return float("nan") if x == "nan" else x


class Ladder:
    """vref_at(code) over a case's table; a code missing from the table raises KeyError. Counts reads."""

    def __init__(self, case):
        self.table = {int(c): _num(v) for c, v in case["vref_27c_by_code"].items()}
        self.reads = []

    def __call__(self, code):
        self.reads.append(code)
        return self.table[code]


REFUSAL_WORDS = {
    "outside": "outside",
    "slope": "slope",
    "monotonic": "monotonic",
    "nan": "nan",
    "incomplete": "incomplete",
}


@pytest.mark.parametrize("case", _load("ladder"))
def test_ladder_case(case):
    ladder = Ladder(case)
    target = case.get("target_v", trim.TARGET_V)
    expect = case["expect"]
    if "code" in expect:
        # the case's known best code must be what a full sweep says (guards the data file itself)
        full = {c: v for c, v in ladder.table.items() if isinstance(v, float) and math.isfinite(v)}
        assert len(full) == 64
        assert min(full, key=lambda c: abs(full[c] - target)) == expect["code"]
        result = trim.search(ladder, target_v=target)
        assert result.code == expect["code"]
        assert result.vref_v == ladder.table[result.code]
        assert len(set(ladder.reads)) <= 4          # two probes, the code and one neighbour
        assert len(ladder.reads) == len(set(ladder.reads))   # each code read once
    else:
        with pytest.raises(trim.TrimError) as err:
            trim.search(ladder, target_v=target)
        assert REFUSAL_WORDS[expect["refuse"]] in str(err.value).lower()


def test_confirm_step_changes_the_code():
    """R12: in the bump case the line through the probes alone would pick 33; the confirm step keeps 32."""
    case = json.loads((CASES / "trim_confirm_neighbour.json").read_text())
    ladder = Ladder(case)
    v16, v48 = ladder.table[16], ladder.table[48]
    line_code = int(math.floor(16 + (case["target_v"] - v16) / ((v48 - v16) / 32) + 0.5))
    assert line_code == 33
    assert trim.search(ladder, target_v=case["target_v"]).code == 32


def test_none_reading_is_refused():
    with pytest.raises(trim.TrimError, match="incomplete"):
        trim.search(lambda code: None)


def test_non_number_reading_is_refused():
    with pytest.raises(trim.TrimError, match="not a number"):
        trim.search(lambda code: "1.25 V")


def test_slope_limits_are_thirty_percent():
    for step, ok in ((0.85e-3, True), (0.83e-3, False), (1.55e-3, True), (1.57e-3, False)):
        def ladder(code, step=step):
            return trim.TARGET_V - 0.1e-3 + step * (code - 32)
        if ok:
            assert trim.search(ladder).code == 32
        else:
            with pytest.raises(trim.TrimError, match="slope"):
                trim.search(ladder)


def test_target_constant_is_documented_offset():
    assert trim.TARGET_V == pytest.approx(1.250 + trim.TRIM_OFFSET_V)
    assert 2.0e-3 <= trim.TRIM_OFFSET_V <= 3.5e-3


@pytest.mark.parametrize("case", _load("sweep"))
def test_sweep_case(case):
    temps = [-40.0, 0.0, 27.0, 40.0, 85.0, 125.0]
    data = {float(t): _num(v) for t, v in case["vref_by_temp"].items()}
    expect = case["expect"]
    if "refuse" in expect:
        with pytest.raises(trim.TrimError) as err:
            trim.figures(data, temps)
        assert REFUSAL_WORDS[expect["refuse"]] in str(err.value).lower()
    else:
        inacc, drift = trim.figures(data, temps)
        assert inacc == pytest.approx(expect["inaccuracy_pct"], rel=1e-9)
        assert drift == pytest.approx(expect["drift_ppm"], rel=1e-9)


# ---- the command-line main, against a stand-in simulator ----------------------------------------------------
def _run_main(tmp_path, mode="ok", drop=None, drawn=trim.DRAWN):
    fake = tmp_path / "ngspice"
    fake.write_text("#!/bin/sh\nexec %s %s \"$@\"\n" % (sys.executable, ROOT / "tests" / "fake_ngspice.py"))
    fake.chmod(0o755)
    header = tmp_path / "header.spice"
    header.write_text("* header stand-in\n.temp 27\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* leaf cells stand-in\n" + "".join(
        ".subckt %s A B\n.ends %s\n" % (c, c) for c in drawn))
    env = dict(os.environ)
    env.update({
        "PATH": "%s:%s" % (tmp_path, env.get("PATH", "")),
        "PYTHONDONTWRITEBYTECODE": "1",
        "FAKE_MODE": mode,
        "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_DIR": str(tmp_path / "run"),
        "SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "1.8", "SIGNOFF_TEMP": "27", "SIGNOFF_SEED": "1",
        "SIGNOFF_T_TRIM": "27", "SIGNOFF_T_MIN": "-40", "SIGNOFF_T_MAX": "125", "SIGNOFF_VREF_NOM": "1.25",
        "SIGNOFF_F_CLK": "200000.0", "SIGNOFF_C_LOAD": "1e-11",
    })
    if drop:
        del env[drop]
    return subprocess.run([sys.executable, "-m", "tunref.trim"], cwd=str(ROOT), env=env, capture_output=True,
                          text=True, timeout=300)


def _figures(stdout):
    import re
    return dict(re.findall(r"(?m)^\s*([A-Za-z_][A-Za-z0-9_.]*)\s*=\s*([-+0-9.eE]+)\s*$", stdout))


def test_main_prints_three_figures(tmp_path):
    r = _run_main(tmp_path)
    assert r.returncode == 0, r.stdout + r.stderr
    figs = _figures(r.stdout)
    assert set(figs) == {"inaccuracy_pct", "drift_ppm", "code"}
    assert int(figs["code"]) == 32          # the fake reads 1.2522 V at 32, 1.2534 at 33; target 1.25268
    # the fake's VREF(T) at code 32: a 5.4 mV bow peaking at 30 C
    assert 0.05 < float(figs["inaccuracy_pct"]) < 0.3
    assert 5 < float(figs["drift_ppm"]) < 30
    # the first reading starts cold (uic, supply ramp); every later one warm, from an .ic state and no uic
    cold = (tmp_path / "run" / "trim_c16_t27.sp").read_text()
    assert "uic" in cold and "pwl(0 0" in cold and ".ic" not in cold
    deck = (tmp_path / "run" / "trim_c32_tm40.sp").read_text()
    assert "option temp=-40" in deck and "uic" not in deck and "set num_threads=1" in deck
    assert ".include %s" % (tmp_path / "run" / "trim_c32_tm40.ic") in deck
    ic = (tmp_path / "run" / "trim_c32_tm40.ic").read_text()
    assert ".ic v(xdut.xclk.cq) = 1.8" in ic        # the clock generator keeps its state
    assert ".ic v(vdd)" not in ic                     # source nodes are the deck's
    assert "xdut VDD 0 CLK T0 T1 T2 T3 T4 T5 VREF HOLD tunref" in deck
    assert ".include %s" % (ROOT / "spice" / "tunref.spice") in deck
    lines = [l for l in deck.splitlines() if l.startswith(".include")]
    assert lines[0].endswith("header.spice") and lines[1].endswith("cells.spice")
    assert not (tmp_path / "run" / "trim_c32_t0.sp").exists()   # four temperatures: -40, 27, 30 (peak), 125
    assert (tmp_path / "run" / "trim_c32_t30.sp").exists()


def test_main_refuses_netlist_without_drawn_block(tmp_path):
    # review R22: the search trims the drawn blocks; a netlist without one of them is refused before any run
    r = _run_main(tmp_path, drawn=("tunref_core", "tunref_chop"))
    assert r.returncode != 0
    assert "lacks tunref_ota" in r.stdout
    assert _figures(r.stdout) == {}
    assert not list((tmp_path / "run").glob("*.sp")) if (tmp_path / "run").exists() else True


def test_main_deck_sets_bits(tmp_path):
    r = _run_main(tmp_path)
    assert r.returncode == 0
    deck = (tmp_path / "run" / "trim_c48_t27.sp").read_text()    # 48 = T5 and T4
    for k, level in enumerate((0, 0, 0, 0, 1, 1)):
        assert "bt%d T%dS 0 v=v(VDD)*%d\n" % (k, k, level) in deck
        assert "rt%d T%dS T%d 10k\n" % (k, k, k) in deck


def test_main_deck_drives_clk_through_source_impedance(tmp_path):
    # the bench clock convention (benches/fixture.inc): 2 ns edges, half the period high, 1 kOhm into CLK; the
    # cold clock starts at the ramp's end, the warm one high and falling a quarter period in
    r = _run_main(tmp_path)
    assert r.returncode == 0, r.stdout + r.stderr
    cold = (tmp_path / "run" / "trim_c16_t27.sp").read_text()
    warm = (tmp_path / "run" / "trim_c48_t27.sp").read_text()
    assert "vclkn CLKN 0 pulse(0 1 1e-05 2e-09 2e-09 2.498e-06 5e-06)\n" in cold
    assert "vclkn CLKN 0 pulse(1 0 1.25e-06 2e-09 2e-09 2.498e-06 5e-06)\n" in warm
    for deck in (cold, warm):
        assert "bclk CLKS 0 v=v(VDD)*v(CLKN)\n" in deck and "rclk CLKS CLK 1k\n" in deck
        assert "wrdata" in deck and "v(hold) v(clk)" in deck


@pytest.mark.parametrize("mode,words", [
    ("dead", "reference dead"),
    ("stuck", "not toggling"),
    ("unsettled", "not settled"),
    ("wrongtemp", "ran at"),
    ("crash", "ngspice"),
    ("hold", "missing-clock hold fired"),
])
def test_main_fails_without_figures(tmp_path, mode, words):
    r = _run_main(tmp_path, mode=mode)
    assert r.returncode != 0
    assert words in r.stdout
    assert _figures(r.stdout) == {}


def test_main_fails_on_missing_environment(tmp_path):
    r = _run_main(tmp_path, drop="SIGNOFF_VDD")
    assert r.returncode != 0
    assert "SIGNOFF_VDD" in r.stdout
    assert _figures(r.stdout) == {}
