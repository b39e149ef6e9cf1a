# ----------------------------------------------------------------------------
# test_junction.py  Junction diodes of a device with no areas
# ----------------------------------------------------------------------------
import math
import re
import string
from pathlib import Path

import pytest

from onqrit import devices, runner, study

from conftest import computed_once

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


# One operating point per forward bias, so that the kit loads once for both
FORWARD_V = (0.6, 0.765)
PROBE = """\
alter vdrain dc = {drain}
op
let junction_{index}_a = @m.xdut.msky130_fd_pr__special_pfet_latch[ibd]
let drain_{index}_a = -i(vdrain)
print junction_{index}_a drain_{index}_a
"""


@pytest.fixture(scope="module")
def bitcell():
    return study.load(REPO / "studies" / "sky130_bitcell.toml")


@pytest.fixture(scope="module")
def probed(bitcell, tmp_path_factory):
    """Junction and drain current of the probe at every forward bias."""
    probes = "".join(PROBE.format(index=index, drain=1.8 + forward_v) for index, forward_v in enumerate(FORWARD_V))
    text = string.Template((REPO / "tests" / "cases" / "junction_probe.sp").read_text()).substitute(
        models=devices.kit_models(bitcell), probes=probes.rstrip())
    outputs = tuple(f"{name}_{index}_a" for index in range(len(FORWARD_V)) for name in ("junction", "drain"))
    result = computed_once(tmp_path_factory, "junction_probe",
                           lambda folder: runner.run_one(runner.Deck("junction", text, outputs), folder))
    assert result.ok, result.reason
    return {forward_v: (result.values[f"junction_{index}_a"], result.values[f"drain_{index}_a"])
            for index, forward_v in enumerate(FORWARD_V)}


@pytest.mark.parametrize("forward_v", FORWARD_V)
def test_drain_junction_of_a_netlist_device(forward_v, bitcell, probed):
    # The macro netlist gives no AD, AS, PD or PS, so the drain junction has
    # no capacitance but still conducts, as a diode of 1e-14 A
    nj = emission_coefficient(devices.model_file(bitcell, PFET))
    junction_a, drain_a = probed[forward_v]

    thermal_v = BOLTZMANN * 298.15 / CHARGE
    expected = FALLBACK_SATURATION_A * math.exp(forward_v / (nj * thermal_v))
    assert junction_a == pytest.approx(expected, rel=0.02)
    assert drain_a >= junction_a
