"""Tests of the model of errors and noise (tunref.model) and of the `model` bench's fits (tunref.modelbench):
the model's equations against hand-worked cases in tests/cases/model_*.json, garbled parameter files that must
fail with an error naming the parameter, the fits recovering known parameters from synthetic data, and the
reading of a trim run's logs for the budget."""

import copy
import json
import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from tunref import model as mdl  # noqa: E402
from tunref import modelbench as mb  # noqa: E402
from tunref import trim  # noqa: E402

CASES = ROOT / "tests" / "cases"


def _case(name):
    return json.loads((CASES / name).read_text())


# ---- hand-worked cases -----------------------------------------------------------------------------------------
def test_pnp_hand_case():
    case = _case("model_pnp_hand.json")
    q = mdl.Pnp(case["pnp"], "pnp", case["t0_c"])
    for p in case["points"]:
        assert q.is_t(p["temp_c"]) == pytest.approx(p["is"], rel=1e-9)
        assert q.vbe(p["temp_c"], p["ie"]) == pytest.approx(p["vbe"], abs=1e-9)


def test_pnp_terms_switch_off():
    """beta_on=False drops the Ic = Ie / (1 + 1/beta) term: Vbe rises by Vt ln(1.05) at 1/beta 0.05."""
    case = _case("model_pnp_hand.json")
    q = mdl.Pnp(case["pnp"], "pnp", case["t0_c"])
    d = q.vbe(27.0, 1e-6, beta_on=False) - q.vbe(27.0, 1e-6)
    assert d == pytest.approx(mdl.vt(27.0) * math.log(1.05), rel=1e-9)


def test_resistor_hand_case():
    case = _case("model_resistor_hand.json")
    r = mdl.Resistor(case["r"], "r", case["t0_c"])
    assert r.at(case["temp_c"]) == pytest.approx(case["expect_ohm"], rel=1e-12)


def test_core_hand_case():
    case = _case("model_core_hand.json")
    m = mdl.Model(case["params"])
    e = case["expect"]
    s = m.solve(e["temp_c"], e["code"])
    assert s["ib"] == pytest.approx(e["ib"], rel=1e-9)
    assert s["ia"] == pytest.approx(e["ib"], rel=1e-9)          # R2a = R2b + (1 - f) Rnet: Ia = Ib
    assert s["vbe1"] == pytest.approx(e["vbe1"], abs=1e-9)
    assert s["vbg"] == pytest.approx(e["vbg"], abs=1e-9)
    assert s["vref"] == pytest.approx(e["vref"], abs=1e-9)


@pytest.mark.parametrize("temp_c,code,vos", [(-40.0, 5, 0.0), (125.0, 60, 2e-3), (27.0, 32, -1e-3)])
def test_core_solution_meets_its_equations(temp_c, code, vos):
    """(1) to (4) of tunref.model hold at the solution, with an offset too."""
    m = mdl.Model(_case("model_core_hand.json")["params"])
    s = m.solve(temp_c, code, vos)
    f = m.fraction(code)
    r = {k: m.r[k].at(temp_c) for k in m.RESISTORS}
    v1 = m.q.vbe(temp_c, s["ia"] / 4)
    v2 = m.q.vbe(temp_c, s["ib"] / 36)
    assert v1 - v2 - s["ib"] * (r["r1"] + f * r["rnet"]) == pytest.approx(vos, abs=1e-10)
    assert s["ia"] * r["r2a"] == pytest.approx(s["ib"] * (r["r2b"] + (1 - f) * r["rnet"]) - vos, abs=1e-10)
    assert s["vref"] == pytest.approx(s["vbg"] + r["r3"] * (s["vbg"] / r["r4"] + s["ia"] + s["ib"]), abs=1e-12)


def test_offset_reaches_vref_times_inverse_loop_gain():
    m = mdl.Model(_case("model_core_hand.json")["params"])
    g = m.loop_gain_inv(27.0, 32)
    assert g < -1                                              # SA - SB up pulls VREF down
    assert m.vref(27.0, 32, 1e-4) - m.vref(27.0, 32, 0.0) == pytest.approx(g * 1e-4, rel=1e-3)


def test_vref_rises_with_code_and_search_runs_on_model():
    m = mdl.Model(_case("model_core_hand.json")["params"])
    v = [m.vref(27.0, c) for c in range(64)]
    assert all(b > a for a, b in zip(v, v[1:]))
    target = v[20] + 0.3 * (v[21] - v[20])
    step = (v[48] - v[16]) / 32
    if not trim.STEP_NOM_V * (1 - trim.STEP_TOL) <= step <= trim.STEP_NOM_V * (1 + trim.STEP_TOL):
        pytest.skip("the hand case's ladder step %.3f mV lies outside the product search's window" % (step * 1e3))
    assert trim.search(lambda c: m.vref(27.0, c), target_v=target).code == 20


def test_continuous_trim_meets_target():
    m = mdl.Model(_case("model_core_hand.json")["params"])
    target = 0.5 * (m.vref(27.0, 30) + m.vref(27.0, 31))
    c = m.trim_continuous(target, 27.0)
    assert 30 < c < 31
    assert m.vref(27.0, c) == pytest.approx(target, abs=1e-9)


# ---- garbled parameter files -----------------------------------------------------------------------------------
def _garbled_cases():
    return [pytest.param(p.name, id=p.stem) for p in sorted(CASES.glob("model_garbled_*.json"))]


@pytest.mark.parametrize("name", _garbled_cases())
def test_garbled_parameter_file_fails_clearly(name, tmp_path):
    case = _case(name)
    params = copy.deepcopy(_case(case["base"])["params"])
    node = params
    for k in case["path"][:-1]:
        node = node[k]
    if case["delete"]:
        del node[case["path"][-1]]
    else:
        node[case["path"][-1]] = float("nan") if case["value"] == "NaN" else case["value"]
    path = tmp_path / "model_params.json"
    path.write_text(json.dumps(params))
    with pytest.raises(mdl.ModelError) as err:
        mdl.Model.from_file(path)
    for w in case["expect_words"]:
        assert w.lower() in str(err.value).lower()


def test_parameter_file_not_json_fails(tmp_path):
    with pytest.raises(mdl.ModelError) as err:
        mdl.Model.from_file(CASES / "model_garbled_not_json.txt")
    assert "not json" in str(err.value).lower()
    with pytest.raises(mdl.ModelError) as err:
        mdl.Model.from_file(tmp_path / "absent.json")
    assert "cannot read" in str(err.value)


def test_budget_cli_fails_on_garbled_file(tmp_path, capsys):
    p = tmp_path / "p.json"
    p.write_text("[1, 2]")
    assert mdl.main(["--budget", str(p)]) == 1
    assert "not a table" in capsys.readouterr().err


# ---- the bench's fits ------------------------------------------------------------------------------------------
def test_lstsq_exact():
    rows = [[1.0, x, x * x] for x in (-2.0, -1.0, 0.5, 3.0, 4.0)]
    y = [3 - 2 * x + 0.25 * x * x for _, x, _ in rows]
    x, rms = mb.lstsq(rows, y)
    assert x == pytest.approx([3, -2, 0.25], abs=1e-12) and rms < 1e-12
    with pytest.raises(mb.BenchError):
        mb.lstsq([[1.0, 2.0]], [1.0])


def test_fit_resistor_recovers_quadratic():
    temps = [-40.0 + 5 * k for k in range(34)]
    vals = [1000 * (1 + 4e-4 * (t - 27) + 1e-6 * (t - 27) ** 2) for t in temps]
    fit, worst = mb.fit_resistor(temps, vals, 27.0)
    assert fit["r0"] == pytest.approx(1000, rel=1e-12)
    assert fit["tc1"] == pytest.approx(4e-4, rel=1e-9)
    assert fit["tc2"] == pytest.approx(1e-6, rel=1e-7)
    assert worst < 1e-12


def test_fit_pnp_recovers_equations():
    """Synthetic points from a known unit (the model's own equations) give its parameters back."""
    truth = {"is0": 5e-18, "xti": 5.0, "eg": 1.125, "n0": 1.008, "n1": 2e-5, "n2": -4e-8, "rhi0": 70.0,
             "rhi1": 0.4, "rhi2": 0.001, "rb": 73.0, "re": 5.4, "bf0": 15.0, "xtb": 1.8, "kl0": 0.004,
             "kl_a": -2.0, "kl_c": 0.01, "p": -0.45}
    q = mdl.Pnp(truth, "truth", 27.0)
    pts = []
    for t in [-40.0 + 15 * k for k in range(12)]:
        for i in mb.PNP_CURRENTS_A:
            v = q.vbe(t, i)
            ib = i - i / (1 + q.inv_beta(t, i * 0.94))
            for _ in range(40):
                ic = i - ib
                ib = i - i / (1 + q.inv_beta(t, ic))
            ic = i - ib
            vi = v - truth["rb"] * ib - truth["re"] * i
            pts.append((t, i, v, vi, ic, ib))
    fit, quality = mb.fit_pnp(pts, 27.0)
    assert quality["vbe_max_residual_v"] < 2e-6
    assert quality["inv_beta_max_residual"] < 1e-5
    assert fit["xti"] == pytest.approx(5.0, abs=0.01)
    assert fit["eg"] == pytest.approx(1.125, abs=1e-3)
    assert fit["rb"] == pytest.approx(73.0, rel=1e-3)
    assert fit["p"] == pytest.approx(-0.45, abs=0.01)


def test_core_units_counts_emitters(tmp_path):
    net = tmp_path / "cells.spice"
    lines = [".subckt tunref_core VREF SA TTOP TBOT VSS"]
    lines += ["X%d VSS VSS sai sky130_fd_pr__pnp_05v5_W3p40L3p40" % k for k in range(4)]
    lines += ["X%d VSS VSS e2 sky130_fd_pr__pnp_05v5_W3p40L3p40" % k for k in range(4, 40)]
    lines += ["X99 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40", ".ends"]
    net.write_text("\n".join(lines) + "\n")
    assert mb.core_units(net) == (4, 36, "sky130_fd_pr__pnp_05v5_W3p40L3p40")
    net.write_text(".subckt tunref_ota A B\n.ends\n")
    with pytest.raises(mb.BenchError):
        mb.core_units(net)


# ---- the budget and the trim row's logs --------------------------------------------------------------------------
def test_read_trim_logs_takes_last_reading_at_kept_code():
    s = mdl.read_trim_logs(CASES / "model_trim_logs")
    assert len(s) == 2
    assert s[0][-40.0] == pytest.approx(1.2502)                 # the continued reading, not the unsettled one
    assert s[0][125.0] == pytest.approx(1.247) and s[0]["inaccuracy_pct"] == pytest.approx(0.24)
    assert s[1][27.0] == pytest.approx(1.2525)                  # code 31's reading, not code 30's


def test_read_trim_logs_refuses_empty(tmp_path):
    with pytest.raises(mdl.ModelError):
        mdl.read_trim_logs(tmp_path)


def _kit():
    g = {"units": 10, "sigma": 1e-3, "head_fraction": 0.2, "about": "test"}
    return {"pnp_is_sigma": 2.16e-3, "pnp_bf_sigma": 2.49e-2, "pnp_xti": 5.0, "pnp_tnom_c": 30.0,
            "spread_is": 0.0375, "spread_rs": 0.035, "spread_head": 0.025, "tap_fraction_sigma": 1e-3,
            "res_groups": {k: dict(g) for k in ("r1", "r2a", "r2b", "r3", "r4", "rnet")}}


def test_budget_table_rows_and_tied_xti():
    params = copy.deepcopy(_case("model_core_hand.json")["params"])
    params["kit"] = _kit()
    m = mdl.Model(params)
    target = m.vref(27.0, 31.5)
    rows, base = mdl.budget_rows(m, params, target, 27.0, offset_rms_v=10e-6)
    names = [r[1] for r in rows]
    assert any("Is mismatch" in n for n in names) and any("beta mismatch" in n for n in names)
    assert any("offset" in n for n in names)
    q1 = [r for r in rows if "Is mismatch" in r[1] and "Q1" in r[1]][0][3]
    assert abs(q1[1]) > 1e-5                                   # the tied XTI bends VREF(T): the trim leaves it
    text = mdl.budget_table(m, params, target, 27.0, mdl.read_trim_logs(CASES / "model_trim_logs"))
    assert "predicted inaccuracy" in text and "trim row, 2 samples" in text
    assert "=" not in text                                     # the bench prints it: no 'name = value' lines


def test_sample_logs_leave_out_the_nominal_corners(tmp_path):
    # a whole run's trim folder: the nominal corners beside the mismatch samples at tt
    for where in ("tt", "ss_cold", "ff_hot", "tt_sample_1", "tt_sample_2"):
        d = tmp_path / where
        d.mkdir()
        (d / "command.log").write_text("x\n")
    got = [p.parent.name for p in mdl._sample_logs(tmp_path, "command.log")]
    assert got == ["tt_sample_1", "tt_sample_2"]


def test_offset_logs_read_the_post_scripts_figures(tmp_path):
    # signoff run leaves the offset bench's figure in each sample's post.log
    for n, v in ((1, 3.0), (2, 4.0)):
        d = tmp_path / ("tt_sample_%d" % n)
        d.mkdir()
        (d / "run.log").write_text("Total analysis time (seconds) = 60\n")
        (d / "post.log").write_text("residual_uv = %g\n" % v)
    rms, n = mdl.read_offset_logs(tmp_path)
    assert n == 2 and abs(rms - math.sqrt((9 + 16) / 2) * 1e-6) < 1e-12
