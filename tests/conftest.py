# ----------------------------------------------------------------------------
# conftest.py  Shared fixtures of the test suite
# ----------------------------------------------------------------------------
from pathlib import Path

import pytest

from onqrit import cell, strike

CASES = Path(__file__).parent / "cases"
PORTS = ("BL0", "BR0", "BL1", "BR1", "WL0", "WL1", "VDD", "GND")
ACCESS = {"WL0": {"Q": "BL0", "Q_bar": "BR0"}, "WL1": {"Q": "BL1", "Q_bar": "BR1"}}


def behavioural_cell(name):
    """A behavioural test cell of tests/cases, with the bitcell's ports."""
    path = CASES / f"{name}.sp"
    return cell.Cell(name=name, ports=PORTS, text=path.read_text(), devices=(),
                     nodes=("Q", "Q_bar"), supply="VDD", ground="GND", access=ACCESS), path


@pytest.fixture
def timing():
    return strike.Timing(write_window=500e-12, settle=2e-9, tau_a=200e-12, tau_b=50e-12, max_step=20e-12)
