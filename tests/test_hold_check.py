"""Tests of the missing-clock hold check (design review R24): a transient bench's post script and the trim search
refuse their figure when HOLD rises above VDD/2 while CLK runs. Synthetic waveforms written as the decks write
them (wrdata with wr_singlescale and wr_vecnames)."""

import math
import os
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from tunref import benchpost  # noqa: E402
from tunref.measure import BenchFailure, check_hold  # noqa: E402

VDD = 1.8
F_CLK = 200e3
DT = 50e-9


def _clk(t, duty=0.5, stop=None):
    """The bench clock at the pin: 0..VDD, high for duty/f_clk from each rise, rises from 2.5 us."""
    if t < 2.5e-6 or (stop is not None and t >= stop):
        return 0.0
    return VDD if ((t - 2.5e-6) * F_CLK) % 1.0 < duty else 0.0


def _wave(t_stop, hold_pulse=None, clk_stop=None, duty=0.5):
    """Columns of a running reference: VREF 1.25 V with a 10 uV chopping square, PH1 at 100 kHz, SA - SB 5 uV,
    CLK at 200 kHz; HOLD at 0 except over hold_pulse = (start, end)."""
    n = int(round(t_stop / DT))
    cols = {k: [] for k in ("time", "v(vref)", "v(xdut.ph1)", "v(xdut.sa)", "v(xdut.sb)", "v(hold)", "v(clk)")}
    for i in range(n + 1):
        t = i * DT
        ph = ((t - 2.5e-6) * F_CLK / 2) % 1.0 < 0.5      # no PH1 edge on a window's edge
        cols["time"].append(t)
        cols["v(vref)"].append(1.25 + (5e-6 if ph else -5e-6))
        cols["v(xdut.ph1)"].append(VDD if ph else 0.0)
        cols["v(xdut.sa)"].append(0.7 + 5e-6)
        cols["v(xdut.sb)"].append(0.7)
        high = hold_pulse is not None and hold_pulse[0] <= t < hold_pulse[1]
        cols["v(hold)"].append(VDD if high else 0.0)
        cols["v(clk)"].append(_clk(t, duty, clk_stop))
    return cols


def _write(path, cols):
    names = list(cols)
    with open(path, "w") as f:
        f.write(" ".join(names) + "\n")
        for row in zip(*(cols[k] for k in names)):
            f.write(" ".join("%.12e" % x for x in row) + "\n")


@pytest.fixture
def rundir(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    for k, v in {"VDD": VDD, "F_CLK": F_CLK, "T_RAMP": 10e-6, "VDD_MIN": 1.7, "VDD_MAX": 1.9}.items():
        monkeypatch.setenv("SIGNOFF_" + k, str(v))
    return tmp_path


def _ripple(rundir, capsys, cols):
    _write(rundir / "ripple.dat", cols)
    rc = benchpost.main(["ripple", "--t0", "200e-6", "--periods", "4"])
    return rc, capsys.readouterr().out


def test_ripple_without_hold_gives_its_figures(rundir, capsys):
    rc, out = _ripple(rundir, capsys, _wave(245e-6))
    assert rc == 0, out
    assert "vref_pp_mv = 0.0100" in out
    assert "residual_3sigma_uv = 5.000" in out


@pytest.mark.parametrize("pulse", [(100e-6, 100.4e-6), (37e-6, 37.3e-6), (244e-6, 245e-6)])
def test_ripple_refuses_when_hold_rises_while_clk_runs(rundir, capsys, pulse):
    # a rise anywhere after start-up, outside the measuring window too, voids the figure
    rc, out = _ripple(rundir, capsys, _wave(245e-6, hold_pulse=pulse))
    assert rc == 1
    assert "FAILED" in out and "missing-clock hold fired" in out
    assert "vref_pp_mv" not in out and "residual_3sigma_uv" not in out


def test_hold_during_the_supply_ramp_is_not_judged(rundir, capsys):
    # before one clock period after the 10 us ramp CLK is not yet at full swing: the check starts at 15 us
    rc, out = _ripple(rundir, capsys, _wave(245e-6, hold_pulse=(0.0, 6e-6)))
    assert rc == 0, out


def test_startup_vos_refuses_on_either_copy(rundir, capsys):
    cols = _wave(255e-6)
    base = {"time": cols["time"], "v(clk)": cols["v(clk)"]}
    base.update({"v(vrefp)": cols["v(vref)"], "v(vrefn)": cols["v(vref)"], "v(xpos.ph1)": cols["v(xdut.ph1)"],
                 "v(xneg.ph1)": cols["v(xdut.ph1)"], "v(holdp)": cols["v(hold)"],
                 "v(holdn)": [VDD if 120e-6 <= t < 121e-6 else 0.0 for t in cols["time"]]})
    _write(rundir / "startup.dat", base)
    rc = benchpost.main(["startup", "--t0", "210e-6", "--periods", "4", "--copies", "pos,neg"])
    out = capsys.readouterr().out
    assert rc == 1 and "v(holdn)" in out and "t_settle_us" not in out


def _cols(**kw):
    c = _wave(60e-6, **kw)
    return c["time"], c["v(hold)"], c["v(clk)"]


def test_check_hold_counts_rises_and_names_the_first():
    t, hold, clk = _cols()
    hold = [VDD if (20e-6 <= x < 20.5e-6 or 40e-6 <= x < 40.5e-6) else 0.0 for x in t]
    with pytest.raises(BenchFailure, match=r"2 times .* first at 20\.0[05]0 us"):
        check_hold(t, hold, clk, VDD, 15e-6, 60e-6, 1 / F_CLK)


def test_check_hold_passes_a_low_hold_at_either_duty():
    for duty in (0.4, 0.6):
        t, hold, clk = _cols(duty=duty)
        check_hold(t, hold, clk, VDD, 15e-6, 60e-6, 1 / F_CLK)


def test_check_hold_refuses_a_stopped_clock():
    # with CLK stopped the hold is meant to fire: the check cannot judge it and says so
    t, hold, clk = _cols(clk_stop=30e-6)
    with pytest.raises(BenchFailure, match="CLK not running"):
        check_hold(t, hold, clk, VDD, 15e-6, 60e-6, 1 / F_CLK)


def test_check_hold_threshold_is_half_the_supply():
    t, hold, clk = _cols()
    check_hold(t, [0.89 if x > 30e-6 else 0.0 for x in t], clk, VDD, 15e-6, 60e-6, 1 / F_CLK)
    with pytest.raises(BenchFailure, match="1 times"):
        check_hold(t, [0.91 if x > 30e-6 else 0.0 for x in t], clk, VDD, 15e-6, 60e-6, 1 / F_CLK)
