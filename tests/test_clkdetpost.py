"""Tests of the clkdet bench's figures (tunref.clkdetpost) on synthetic waveforms with known edges."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from tunref import clkdetpost  # noqa: E402
from tunref.measure import BenchFailure  # noqa: E402

VDD = 1.8
US = 1e-6


def square(times, edges, first=0.0, rise=2e-9):
    """A 0/VDD signal sampled at times: starts at first, and each edge time flips it over `rise` seconds."""
    out = []
    for x in times:
        v = first
        for e in edges:
            if x >= e + rise:
                v = VDD - v
            elif x > e:
                v = v + (VDD - 2 * v) * (x - e) / rise
                break
            else:
                break
        out.append(v)
    return out


def clk_edges():
    """CLK at 200 kHz from 2.5 us, stopped LOW after its fall at 20 us until 32 us, stopped HIGH after its rise
    at 47 us until 59 us, running to 75 us."""
    edges = [2.5 * k for k in range(1, 9)]                    # rises at 2.5, 7.5, ..., last fall at 20
    edges += [32 + 2.5 * k for k in range(0, 7)]              # rise at 32, ..., last rise at 47
    edges += [59 + 2.5 * k for k in range(0, 7)]              # fall at 59, ...
    return [e * US for e in edges]


def waveforms(hold_edges_us, ph1_stuck=False):
    ck = clk_edges()
    rises = ck[0::2]
    ph1 = [] if ph1_stuck else [r + 20e-9 for r in rises]
    hold = [h * US for h in hold_edges_us]
    marks = [e + d for e in ck + ph1 + hold for d in (0, 1e-9, 2e-9)]
    times = sorted(set([k * 0.01 * US for k in range(7601)] + marks))
    return times, square(times, ck), square(times, ph1), square(times, hold)


def test_delays_and_the_lower_of_the_two():
    # HOLD rises 5 us after the last fall (stopped LOW) and 6 us after the last rise (stopped HIGH)
    f = clkdetpost.figures(*waveforms([25, 34.5, 53, 64]), VDD)
    assert f["delay_low"] == pytest.approx(5 * US, abs=1e-10)
    assert f["delay_high"] == pytest.approx(6 * US, abs=1e-10)
    assert f["back_low"] == pytest.approx(2.5 * US, abs=1e-10)
    assert f["false_holds"] == 0 and f["ph1_missed"] == 0


def test_the_lower_delay_in_the_other_order(tmp_path, monkeypatch, capsys):
    times, clk, ph1, hold = waveforms([26, 34.5, 51.5, 64])
    _write(tmp_path, times, clk, ph1, hold)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    assert clkdetpost.main() == 0
    out = capsys.readouterr().out
    assert "delay_us = 4.5000" in out


def test_a_hold_while_clk_runs_is_counted_and_the_delay_still_measured(tmp_path, monkeypatch, capsys):
    times, clk, ph1, hold = waveforms([12, 12.6, 25, 34.5, 53, 64])
    assert clkdetpost.figures(times, clk, ph1, hold, VDD)["false_holds"] == 1
    _write(tmp_path, times, clk, ph1, hold)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    assert clkdetpost.main() == 0
    out = capsys.readouterr().out
    assert "false_holds = 1" in out and "delay_us = 5.0000" in out


def test_a_stuck_chopper_voids_the_bench(tmp_path, monkeypatch, capsys):
    times, clk, ph1, hold = waveforms([25, 34.5, 53, 64], ph1_stuck=True)
    _write(tmp_path, times, clk, ph1, hold)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    assert clkdetpost.main() == 1
    assert "delay_us =" not in capsys.readouterr().out


def test_a_hold_that_never_falls_is_a_false_hold():
    f = clkdetpost.figures(*waveforms([25]), VDD)
    assert f["false_holds"] == 2


def test_a_stuck_chopper_refuses_the_delay():
    f = clkdetpost.figures(*waveforms([25, 34.5, 53, 64], ph1_stuck=True), VDD)
    assert f["ph1_missed"] == 10


def test_a_missing_or_garbled_file_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    assert clkdetpost.main() == 1
    (tmp_path / "clkdet.dat").write_text("time v(clk) v(ph1) v(na) v(nb) v(hold)\n0 0 0\n")
    assert clkdetpost.main() == 1
    assert capsys.readouterr().out.count("FAILED") == 2


def test_no_stop_is_a_failure():
    times = [k * 0.1 * US for k in range(500)]
    ck = [2.5 * k * US for k in range(1, 20)]
    with pytest.raises(BenchFailure):
        clkdetpost.figures(times, square(times, ck), square(times, ck[0::2]), [0.0] * len(times), VDD)


def _write(folder, times, clk, ph1, hold):
    with open(folder / "clkdet.dat", "w") as f:
        f.write("time v(clk) v(ph1) v(na) v(nb) v(hold)\n")
        for row in zip(times, clk, ph1, ph1, ph1, hold):
            f.write(" ".join("%.12e" % x for x in row) + "\n")
