# ----------------------------------------------------------------------------
# test_nominal.py  Nominal strike deck on the kit's bitcell
# ----------------------------------------------------------------------------
import dataclasses
from pathlib import Path

import pytest

from onqrit import cell, runner, strike, study

REPO = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="module")
def bitcell(tmp_path_factory):
    loaded = study.load(REPO / "studies" / "sky130_bitcell_ci.toml")
    build = tmp_path_factory.mktemp("build")
    drawn = cell.stage(loaded, build)
    return loaded, drawn, build / "cell" / f"{drawn.name}.sp", build / "runs"


def nominal(bitcell, timing):
    loaded, drawn, netlist, runs = bitcell
    deck = strike.render(drawn, models=strike.models_line(loaded), netlist=str(netlist), vdd=1.8,
                         temp_c=loaded.temp_c, reltol=loaded.reltol, timing=timing,
                         write_wordline=loaded.write_wordline)
    result = runner.run_one(deck, runs)
    assert result.ok, result.reason
    return {outcome.case.name: outcome for outcome in strike.outcomes(result.values, strike.cases(drawn.nodes))}


def test_doubled_settling_allowance_changes_no_qcrit(bitcell):
    base = strike.timing(bitcell[0])
    doubled = dataclasses.replace(base, settle=2 * base.settle)
    first, second = nominal(bitcell, base), nominal(bitcell, doubled)
    for name, outcome in first.items():
        other = second[name]
        assert outcome.ok and other.ok
        # Same bracket, or overlapping brackets within one resolution step
        assert other.q_lo <= outcome.q_hi and outcome.q_lo <= other.q_hi
        assert other.qcrit == pytest.approx(outcome.qcrit, rel=strike.RESOLUTION_REL)
