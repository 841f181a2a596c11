# ======================================================================
# test_install.py   the checkout imports its own package
# ======================================================================

import sys
from pathlib import Path

import spinel

ROOT = Path(__file__).resolve().parents[1]


def test_spinel_comes_from_this_checkout():
    assert Path(spinel.__file__).resolve().parent == ROOT / "spinel"


def test_tests_run_in_the_checkouts_environment():
    assert Path(sys.prefix).resolve() == ROOT / ".venv"
