"""Tests of tunref.goalcheck, the own check standing in for the R10 goal that signoff run cannot bind."""

from pathlib import Path

import pytest

from tunref import goalcheck

CASES = Path(__file__).parent / "cases" / "goalcheck"
CORNERS = ["tt", "ss_cold", "ff_hot"]


def test_corners_from_the_limits():
    root = Path(__file__).resolve().parent.parent
    assert goalcheck.corners(root / goalcheck.LIMITS) == CORNERS


def test_met_at_every_corner():
    assert goalcheck.check(CASES / "met", CORNERS) == {c: 12.5 for c in CORNERS}


def test_over_the_bound_fails():
    with pytest.raises(goalcheck.GoalError, match="ss_cold.*over the bound"):
        goalcheck.check(CASES / "over", CORNERS)


def test_missing_figure_fails():
    with pytest.raises(goalcheck.GoalError, match="prints no residual_3sigma_uv"):
        goalcheck.check(CASES / "missing_figure", CORNERS)


def test_missing_corner_fails():
    with pytest.raises(goalcheck.GoalError, match="no post log"):
        goalcheck.check(CASES / "missing_corner", CORNERS)


def test_missing_build_fails(tmp_path):
    with pytest.raises(goalcheck.GoalError, match="no post log"):
        goalcheck.check(tmp_path, CORNERS)
