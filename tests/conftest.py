"""Fixtures shared by the sizer tests."""

import json
import os
from pathlib import Path

import pytest

from sawless_sizer import sizing
from sawless_sizer.lookup import Tables

ROOT = Path(__file__).resolve().parents[1]
TABLES = ROOT / "build" / "tables"
POINT = ROOT / "tests" / "cases" / "rauch_2m_point.json"
JOBS = os.cpu_count() or 1


@pytest.fixture(scope="session")
def tables():
    assert (TABLES / "index.json").is_file(), f"{TABLES} is not built, run make tables first"
    return Tables(TABLES)


@pytest.fixture(scope="session")
def point():
    return json.loads(POINT.read_text())


@pytest.fixture(scope="session")
def predicted(point, tables):
    """Rows by corner name, and the context, of the committed design point."""
    print("\npredicting the committed design point at the 21 study corners")
    rows, context = sizing.predict(point, tables, jobs=JOBS)
    return {row["corner"]: row for row in rows}, context
