"""Table accuracy study summary."""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("table_accuracy", ROOT / "studies" / "table_accuracy.py")
study = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(study)


@pytest.mark.parametrize("errors", [[0.01, -0.05, 0.002], [-0.05, 0.01, 0.002]])
def test_largest_error_in_either_order(errors):
    figures = study.summary(errors)
    assert figures["largest"] == pytest.approx(0.05)
    assert figures["median"] == pytest.approx(0.01)
    assert figures["above_2pct"] == pytest.approx(1 / 3)


def test_just_past_two_percent_counts():
    assert study.summary([0.0201, 0.0199])["above_2pct"] == pytest.approx(0.5)


@pytest.mark.parametrize("errors", [[], [0.01, float("nan")]])
def test_missing_or_garbled_errors_fail(errors):
    with pytest.raises(ValueError):
        study.summary(errors)
