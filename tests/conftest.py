"""Shared fixtures."""

from pathlib import Path

import pytest

LEAF_CELLS = ["ring", "prop_bank", "fine_bank", "band_bank", "pfd", "div2", "divcount", "iref", "outbuf"]


@pytest.fixture
def cells(tmp_path):
    """The leaf cells in one netlist, as the sign-off hands them to a bench."""
    path = tmp_path / "cells.spice"
    root = Path(__file__).resolve().parent.parent
    path.write_text("\n".join((root / "spice" / f"{name}.sp").read_text() for name in LEAF_CELLS))
    return str(path)
