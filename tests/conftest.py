# ----------------------------------------------------------------------------
# conftest.py  Shared fixtures of the test suite
# ----------------------------------------------------------------------------
from pathlib import Path

import pytest

from onqrit import cell, strike, study

CASES = Path(__file__).parent / "cases"
CI_STUDY = Path(__file__).resolve().parents[1] / "studies" / "sky130_bitcell_ci.toml"
PORTS = ("BL0", "BR0", "BL1", "BR1", "WL0", "WL1", "VDD", "GND")
ACCESS = {"WL0": {"Q": "BL0", "Q_bar": "BR0"}, "WL1": {"Q": "BL1", "Q_bar": "BR1"}}


def behavioural_cell(name):
    """A behavioural test cell of tests/cases, with the bitcell's ports."""
    path = CASES / f"{name}.sp"
    return cell.Cell(name=name, ports=PORTS, text=path.read_text(), devices=(),
                     nodes=("Q", "Q_bar"), supply="VDD", ground="GND", access=ACCESS), path


@pytest.fixture
def timing():
    """Timing of the behavioural test cells at 1.8 V."""
    return strike.Timing(write_window=500e-12, tau_a=200e-12, tau_b=50e-12, tau_r=100e-12,
                         node_cap=2e-15, vdd=1.8)


@pytest.fixture(scope="module")
def kit_cell(tmp_path_factory):
    """The CI study, its cell from stage 1, the cell netlist and a run folder."""
    loaded = study.load(CI_STUDY)
    build = tmp_path_factory.mktemp("build")
    drawn = cell.stage(loaded, build)
    return loaded, drawn, str(cell.netlist_path(loaded, build)), build / "runs"
