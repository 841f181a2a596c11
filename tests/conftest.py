# ======================================================================
# conftest.py   charge pump device data and sizing table for the tests
# ======================================================================

import json
from pathlib import Path

import pytest

from spinel.blocks.charge_pump import sizing

CASES = Path(__file__).resolve().parent / "cases" / "charge_pump"


@pytest.fixture(scope="module")
def data():
    # device data measured by sizing.load_or_measure at the eleven corners
    return json.loads((CASES / "device_data.json").read_text())["corners"]


@pytest.fixture(scope="module")
def table(data):
    return sizing.size(data)
