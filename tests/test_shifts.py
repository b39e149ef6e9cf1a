# ----------------------------------------------------------------------------
# test_shifts.py  delvto mapping, its route check and mismatch routes
# ----------------------------------------------------------------------------
import dataclasses
import math

import pytest

from onqrit import runner, shifts, tables
from onqrit.errors import OnqritError

from conftest import CASES

OFFSET_LIB = CASES / "delvto_offset_lib.spice"
NFET = "sky130_fd_pr__special_nfet_latch"
PFET = "sky130_fd_pr__special_pfet_latch"

# tt delvto of the stand-in instances, as written in delvto_offset_lib.spice
OFFSET = {NFET: -0.0103, PFET: 0.0071}


def raises(match, call, *args, **kwargs):
    with pytest.raises(OnqritError, match=match):
        call(*args, **kwargs)


def stand_in(model, kind, label):
    return shifts.Probe(model=model, kind=kind, w_um=0.21, l_um=0.15, bin=0, temp_c=25.0, vdd_v=1.8,
                        models=f'.lib "{OFFSET_LIB}" tt', label=label)


def values(kind="nfet", **changes):
    """Output of a mapping deck for a device whose |Vth| moves by 0.99 per volt of delvto (sign by kind)."""
    sign = 1 if kind == "nfet" else -1
    found = {"delvto_base": -0.0103, "vth0_base": 0.5 * sign}
    vth = {"nominal": 0.6, "delvto_up": 0.6 + sign * 0.0297, "delvto_down": 0.6 - sign * 0.0297,
           "vth0_up": 0.6 + sign * 0.0297, "vth0_down": 0.6 - sign * 0.0297}
    for name, route, offset in shifts.SETTINGS:
        found[f"vth_{name}"] = vth[name]
        found[f"read_{name}"] = found[f"{route}_base"] + offset
        found[f"id_{name}"] = 1e-5 * (1 - (vth[name] - 0.6))
    found.update(changes)
    return found


PROBE = shifts.Probe(model=NFET, kind="nfet", w_um=0.21, l_um=0.15, bin=0, temp_c=25.0, vdd_v=1.8,
                     models="* none", label="hand")


# ----------------------------------------------------------------------------
# Kit: delvto against the model copy's vth0, within 0.1 mV
# ----------------------------------------------------------------------------
def test_delvto_moves_vth_as_the_model_copy_does(kit_mapping):
    rows = shifts.by_model(kit_mapping)
    assert set(rows) == {NFET, PFET}
    for row in kit_mapping:
        assert row["route_error_mv"] <= 0.1
        assert row["route"] == shifts.ROUTE_VTH0
        assert row["id_weaker_a"] < row["id_nominal_a"]
    tables.validate(kit_mapping, "device_shift")

    # BSIM3: a positive delvto raises |Vth| of the nfet and lowers that of
    # the pfet, by 0.99 and 0.95 of the shift
    assert rows[NFET]["sign"] == 1 and rows[PFET]["sign"] == -1
    assert rows[NFET]["factor"] == pytest.approx(0.99, abs=0.01)
    assert rows[PFET]["factor"] == pytest.approx(0.95, abs=0.01)
    assert shifts.delvto(rows[PFET], 0.03) == -0.03 and shifts.delvto(rows[NFET], 0.03) == 0.03


def test_kit_sigma_of_vth0_from_its_mismatch_expression(kit_cell):
    loaded, drawn, _, _ = kit_cell
    nfet = shifts.mismatch_route(loaded, NFET, 0.15, 0.21)
    pfet = shifts.mismatch_route(loaded, PFET, 0.15, 0.14)
    assert (nfet.slope_parameter, nfet.slope) == (f"{NFET}__vth0_slope", 5.289e-3)
    assert (pfet.slope_parameter, pfet.slope) == (f"{PFET}__vth0_slope", 5.567e-3)
    assert nfet.sigma(0.15, 0.21) == pytest.approx(5.289e-3 / math.sqrt(0.15 * 0.21), rel=1e-12)
    assert nfet.sigma(0.15, 0.21) == pytest.approx(0.0298, abs=1e-4)
    assert pfet.sigma(0.15, 0.14) == pytest.approx(0.0384, abs=1e-4)

    # The pfet's short bin carries no mismatch term, so it has no known route
    raises("mismatch route is unknown", shifts.mismatch_route, loaded, PFET, 0.05, 0.14)


# ----------------------------------------------------------------------------
# A tt instance that carries its own delvto
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("model, kind", [(NFET, "nfet"), (PFET, "pfet")])
def test_applied_delvto_is_the_tt_offset_plus_the_shift(tmp_path, model, kind):
    probe = stand_in(model, kind, f"offset_{kind}")
    result = runner.run_one(shifts.render(probe), tmp_path)
    assert result.ok, result.reason
    assert result.values["delvto_base"] == pytest.approx(OFFSET[model], abs=1e-12)
    assert result.values["read_delvto_up"] == pytest.approx(OFFSET[model] + shifts.SHIFT_V, abs=1e-12)
    row = shifts.mapping(probe, result.values)
    assert row["delvto_tt_v"] == pytest.approx(OFFSET[model], abs=1e-12)
    assert row["sign"] == (1 if kind == "nfet" else -1)
    assert row["route_error_mv"] <= 0.1


def test_a_plain_replacement_fails_the_read_back(tmp_path):
    probe = stand_in(NFET, "nfet", "offset_plain")
    deck = shifts.render(probe)
    text = deck.text.replace("let applied = delvto_base + 0.03\n", "let applied = 0.03\n")
    assert text != deck.text
    result = runner.run_one(dataclasses.replace(deck, text=text), tmp_path)
    assert result.ok, result.reason
    raises("setting delvto_up applied delvto = 0.0197 V, ngspice read back 0.03 V", shifts.mapping, probe,
           result.values)


def test_route_of_the_stand_in_and_unknown_routes(tmp_path):
    route = shifts.route_of(OFFSET_LIB, PFET, 0.15, 0.21, [OFFSET_LIB], "the test")
    assert (route.slope_parameter, route.slope) == ("onqrit_test_pfet__vth0_slope", 6e-3)
    assert route.sigma(0.15, 0.21) == pytest.approx(6e-3 / math.sqrt(0.15 * 0.21))
    raises("no sigma of vth0", route.sigma, 0.15, 0.0)

    # No mismatch term, a garbled slope, a slope given twice, a slope of 0
    text = OFFSET_LIB.read_text()
    cases = (
        (text.replace("+MC_MM_SWITCH*AGAUSS(0,1.0,1)*(onqrit_test_nfet__vth0_slope/sqrt(l*w*mult))", ""),
         "mismatch route is unknown"),
        (text.replace("onqrit_test_nfet__vth0_slope=5e-3", "onqrit_test_nfet__vth0_slope=5e-3x"),
         "is not a plain number"),
        (text.replace("onqrit_test_nfet__vth0_slope=5e-3", "onqrit_test_nfet__vth0_slope=0"),
         "gives no vth0 mismatch"),
        (text.replace(".param onqrit_test_nfet__vth0_slope=5e-3\n", ""), "no .param gives"),
    )
    for index, (changed, message) in enumerate(cases):
        path = tmp_path / f"changed_{index}.spice"
        path.write_text(changed)
        raises(message, shifts.route_of, path, NFET, 0.15, 0.21, [path], "the test")
    second = tmp_path / "second.spice"
    second.write_text(".param onqrit_test_nfet__vth0_slope=4e-3\n")
    raises("takes 2 values", shifts.route_of, OFFSET_LIB, NFET, 0.15, 0.21, [OFFSET_LIB, second], "the test")


# ----------------------------------------------------------------------------
# Mapping from a deck's output
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("kind", ["nfet", "pfet"])
def test_mapping_measures_sign_and_factor(kind):
    probe = dataclasses.replace(PROBE, kind=kind)
    row = shifts.mapping(probe, values(kind))
    assert row["sign"] == (1 if kind == "nfet" else -1)
    assert row["factor"] == pytest.approx(0.99)
    assert row["route_error_mv"] == pytest.approx(0.0, abs=1e-9)


def test_a_psp_like_pfet_keeps_the_sign_that_it_measures():
    # A model whose positive delvto raises |Vth| for a pfet too gets sign +1
    row = shifts.mapping(dataclasses.replace(PROBE, kind="pfet"), values("nfet"))
    assert row["sign"] == 1
    assert shifts.delvto(row, 0.02) == 0.02


def test_route_error_just_inside_and_just_past_a_tenth_of_a_millivolt():
    inside = values(vth_vth0_up=0.6297 + 0.99e-4)
    assert shifts.mapping(PROBE, inside)["route_error_mv"] == pytest.approx(0.099, abs=1e-6)
    raises("0.1010 mV apart", shifts.mapping, PROBE, values(vth_vth0_down=0.5703 - 1.01e-4))


def test_mapping_refuses_bad_output():
    raises("no vth_delvto_up", shifts.mapping, PROBE, {k: v for k, v in values().items() if k != "vth_delvto_up"})
    raises("no delvto_base", shifts.mapping, PROBE, {k: v for k, v in values().items() if k != "delvto_base"})
    raises("read back", shifts.mapping, PROBE, values(read_vth0_up=0.531))
    raises("leaves \\|Vth\\| unchanged", shifts.mapping, PROBE, values(vth_delvto_up=0.6, vth_delvto_down=0.6,
                                                                       vth_vth0_up=0.6, vth_vth0_down=0.6))
    raises("does not lower \\|Id\\|", shifts.mapping, PROBE, values(id_delvto_up=2e-5))
    raises("no measured delvto sign", shifts.delvto, {"model": NFET}, 0.01)
    raises("neither nfet nor pfet", shifts.render, dataclasses.replace(PROBE, kind="nmos"))


def test_mapping_table_refuses_a_route_error_past_its_bound():
    row = {**shifts.mapping(PROBE, values()), "route": shifts.ROUTE_VTH0, "slope_parameter": "slope",
           "slope_v_um": 5e-3, "extrapolated": False, "flag": "", "run": "abc"}
    tables.validate([row], "device_shift")
    raises("route_error_mv", tables.validate, [{**row, "route_error_mv": 0.11}], "device_shift")
    raises("route", tables.validate, [{**row, "route": "instance delvto"}], "device_shift")
