"""Shared fixtures. A test that needs the kit fails with ``nokit`` when it is absent:
it never passes, and it is never skipped."""
from __future__ import annotations

import os
from pathlib import Path

import pytest

from bulty import kit as kitmod

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
FIXTURES = ROOT / "tests" / "fixtures"
BUILD = ROOT / "build" / "test"


@pytest.fixture(scope="session")
def kit() -> kitmod.Kit:
    """sky130A under $PDK_ROOT; raises NoKit('nokit: ...') when absent."""
    return kitmod.load()


@pytest.fixture(scope="session")
def build_dir() -> Path:
    BUILD.mkdir(parents=True, exist_ok=True)
    return BUILD
