# ----------------------------------------------------------------------------
# test_junction.py  Junction diodes of a device with no areas
# ----------------------------------------------------------------------------
import math
import re
import string
from pathlib import Path

import pytest

from onqrit import devices, runner, study

REPO = Path(__file__).resolve().parents[1]
PFET = "sky130_fd_pr__special_pfet_latch"

# ngspice's BSIM3 gives a junction with zero area and zero perimeter a fixed
# saturation current instead of one scaled by the device
FALLBACK_SATURATION_A = 1e-14
BOLTZMANN = 1.38064852e-23
CHARGE = 1.6021766208e-19


def emission_coefficient(model_file):
    found = set(re.findall(r"^\+\s*nj\s*=\s*([0-9.eE+-]+)", Path(model_file).read_text(), re.MULTILINE))
    assert len(found) == 1, f"nj of {model_file}: {sorted(found)}"
    return float(found.pop())


@pytest.mark.parametrize("forward_v", [0.6, 0.765])
def test_drain_junction_of_a_netlist_device(forward_v, tmp_path):
    # The macro netlist gives no AD, AS, PD or PS, so the drain junction has
    # no capacitance but still conducts, as a diode of 1e-14 A
    bitcell = study.load(REPO / "studies" / "sky130_bitcell.toml")
    nj = emission_coefficient(devices.model_file(bitcell, PFET))
    text = string.Template((REPO / "tests" / "cases" / "junction_probe.sp").read_text()).substitute(
        models=devices.kit_models(bitcell), drain=1.8 + forward_v)
    result = runner.run_one(runner.Deck(f"junction {forward_v}", text, ("junction_a", "drain_a")), tmp_path)
    assert result.ok, result.reason

    thermal_v = BOLTZMANN * 298.15 / CHARGE
    expected = FALLBACK_SATURATION_A * math.exp(forward_v / (nj * thermal_v))
    assert result.values["junction_a"] == pytest.approx(expected, rel=0.02)
    assert result.values["drain_a"] >= result.values["junction_a"]
