# ----------------------------------------------------------------------------
# conftest.py  Shared fixtures of the test suite
# ----------------------------------------------------------------------------
import contextlib
import fcntl
import os
import pickle
from pathlib import Path

import pytest

from onqrit import cell, devices, runner, shifts, strike, study, write

CASES = Path(__file__).parent / "cases"
CI_STUDY = Path(__file__).resolve().parents[1] / "studies" / "sky130_bitcell_ci.toml"
PORTS = ("BL0", "BR0", "BL1", "BR1", "WL0", "WL1", "VDD", "GND")
ACCESS = {"WL0": {"Q": "BL0", "Q_bar": "BR0"}, "WL1": {"Q": "BL1", "Q_bar": "BR1"}}
KIT_VDD = 1.8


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


# ----------------------------------------------------------------------------
# Values computed once for every xdist worker
# ----------------------------------------------------------------------------
def shared_folder(tmp_path_factory):
    """Folder of this session's pytest tmp folder that every xdist worker sees."""
    base = tmp_path_factory.getbasetemp()
    root = base.parent if "PYTEST_XDIST_WORKER" in os.environ else base
    folder = root / "shared"
    folder.mkdir(exist_ok=True)
    return folder


@contextlib.contextmanager
def held(folder, name):
    with open(folder / f"{name}.lock", "a") as handle:
        fcntl.flock(handle, fcntl.LOCK_EX)
        try:
            yield
        finally:
            fcntl.flock(handle, fcntl.LOCK_UN)


def computed_once(tmp_path_factory, name, compute):
    """compute(folder) in the first worker that asks; every later caller reads its value.

    The kit takes some 5 s to load in each ngspice run, so a fixture that
    several workers need runs its decks and reads their output once. The
    lock is held while the value is computed, so a second worker waits and
    then reads the saved value.
    """
    folder = shared_folder(tmp_path_factory)
    saved = folder / f"{name}.pickle"
    with held(folder, name):
        if saved.is_file():
            return pickle.loads(saved.read_bytes())
        value = compute(folder / name)
        saved.write_bytes(pickle.dumps(value))
        return value


# ----------------------------------------------------------------------------
# CI study on the kit's bitcell
# ----------------------------------------------------------------------------
@pytest.fixture(scope="session")
def kit_cell(tmp_path_factory):
    """The CI study, its cell from stage 1, the cell netlist and a run folder.

    Every worker gets the same netlist path and run folder, so equal decks of
    two tests share one cached run, and the runner's lock on a run folder makes
    a second worker wait for a deck that the first is running.
    """
    def build(folder):
        loaded = study.load(CI_STUDY)
        drawn = cell.stage(loaded, folder)
        return loaded, drawn, str(cell.netlist_path(loaded, folder)), folder / "runs"

    return computed_once(tmp_path_factory, "kit_cell", build)


@pytest.fixture(scope="session")
def kit_tables(kit_cell, tmp_path_factory):
    """Device table and Vth rows of the kit cell at 25 C and 1.8 V, from stage 2's own decks."""
    loaded, drawn, _, runs = kit_cell
    return computed_once(tmp_path_factory, "kit_tables",
                         lambda folder: devices.stage(loaded, drawn, KIT_VDD, runs, temps=(25.0,)))


@pytest.fixture(scope="session")
def kit_nominal(kit_cell, tmp_path_factory):
    """Write deck of the kit cell at 1.8 V, its timing and the strike deck of every case."""
    loaded, drawn, netlist, runs = kit_cell
    models = strike.models_line(loaded)

    def run(folder):
        probe = write.render(drawn, models=models, netlist=netlist, vdd=KIT_VDD, temp_c=loaded.temp_c,
                             reltol=loaded.reltol, write_wordline=loaded.write_wordline)
        measured = runner.run_one(probe, runs)
        if not measured.ok:
            return measured, None, None
        timing = strike.timing_measured(write.figures(measured.values, "write", KIT_VDD), KIT_VDD, loaded)
        deck = strike.render(drawn, models=models, netlist=netlist, timing=timing, temp_c=loaded.temp_c,
                             reltol=loaded.reltol, write_wordline=loaded.write_wordline,
                             case_list=strike.cases(drawn.nodes))
        return measured, timing, runner.run_one(deck, runs)

    return computed_once(tmp_path_factory, "kit_nominal", run)


@pytest.fixture(scope="session")
def kit_mapping(kit_cell, tmp_path_factory):
    """delvto mapping rows of the kit cell's core models at 1.8 V, from stage 2's own decks."""
    loaded, drawn, _, runs = kit_cell
    return computed_once(tmp_path_factory, "kit_mapping", lambda folder: shifts.stage(loaded, drawn, KIT_VDD, runs))
