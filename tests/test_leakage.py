# ----------------------------------------------------------------------------
# test_leakage.py  Hold leakage of the device tables against the cell
# ----------------------------------------------------------------------------
import dataclasses
import math

import pytest

from onqrit import leakage, montecarlo, runner, strike
from onqrit.errors import OnqritError


NFET = "sky130_fd_pr__special_nfet_latch"
PFET = "sky130_fd_pr__special_pfet_latch"
POINTS = ("nt", "mid", "nom")

# Supply, write window and tau_r of the CI study's points; the leakage does
# not depend on the last two
SUPPLIES = {"nt": (0.94, 16.04e-9, 78.7e-9), "mid": (1.37, 1.624e-9, 652e-12), "nom": (1.8, 0.879e-9, 38.5e-12)}
STATES = ("q1", "q0")
VDD = 1.8
SATURATION = leakage.JUNCTION_SATURATION_A
EXACT_REL = 1e-12

# Made-up off currents of the four device groups of the kit cell
CURRENTS = {(NFET, 0.15): 5e-14, (PFET, 0.15): 1e-14, (NFET, 0.08): 9e-14, (PFET, 0.08): 2e-14}
WIDTHS = {NFET: 0.21, PFET: 0.14}

# Devices with two reverse junctions and no channel current in each state
JUNCTION_DEVICES = {"q1": ("X0", "X3", "X12"), "q0": ("X4", "X7", "X13")}


def row(model, length, vds, current, sweep="id_vd", vgs=0.0, **changes):
    found = {"model": model, "kind": "nfet" if model == NFET else "pfet", "w_um": WIDTHS[model], "l_um": length,
             "netlist_l_um": length, "temp_c": 25.0, "sweep": sweep, "vgs_v": vgs, "vds_v": vds, "id_a": current,
             "status": "ok", "extrapolated": False, "flag": ""}
    found.update(changes)
    return found


def table_rows(vdd=VDD):
    found = []
    for (model, length), current in CURRENTS.items():
        found += [row(model, length, 0.05, current / 4), row(model, length, vdd, current)]
    return found


def by_hand(vdd=VDD):
    """Total and core of either state: four off nfets, one pfet, four taps and six junctions.

    The pfet dummies sit at Vds = 0, so their own table current never counts.
    """
    core = vdd * (4 * CURRENTS[(NFET, 0.15)] + CURRENTS[(PFET, 0.15)] + 6 * SATURATION)
    return core + vdd * 4 * CURRENTS[(NFET, 0.08)], core


def made_up(total_w, core_w):
    taps = leakage.DeviceLeakage("X10", "tap", (leakage.Term("table", "BL1 to GND", total_w - core_w, 1.0),))
    others = leakage.DeviceLeakage("X1", "pull_down", (leakage.Term("table", "Q to GND", core_w, 1.0),))
    return leakage.Leakage("q1", 1.0, 25.0, (others, taps))


def deck_values(pair=VDD, total=1e-12, core=5e-13):
    name = "q1_nom"
    return {f"pair_{name}": pair, f"pair_19_{name}": pair, f"total_18_{name}": total, f"core_18_{name}": core,
            f"total_19_{name}": total, f"core_19_{name}": core}


# ----------------------------------------------------------------------------
# CI study and one run of the leakage-only deck
# ----------------------------------------------------------------------------
@pytest.fixture(scope="module")
def study_rows(kit_cell, kit_tables):
    """Device table rows of the kit cell at the study temperature, from stage 2's own decks."""
    assert kit_cell[0].temp_c == 25.0
    iv_rows, _ = kit_tables
    return iv_rows


@pytest.fixture(scope="module")
def hold_run(kit_cell):
    """The leakage-only sample deck on section tt, no mismatch, at the three supplies of the CI study."""
    loaded, drawn, netlist, runs = kit_cell
    timings = {point: strike.Timing(write_window=window, tau_a=loaded.tau_a, tau_b=loaded.tau_b, tau_r=tau_r,
                                    node_cap=0.7e-15, vdd=vdd)
               for point, (vdd, window, tau_r) in SUPPLIES.items()}
    deck = montecarlo.render(drawn, models=strike.models_line(loaded), netlist=netlist, timings=timings,
                             nominal={}, temp_c=loaded.temp_c, reltol=loaded.reltol,
                             write_wordline=loaded.write_wordline, cases=[], direct=False, label="leakage")
    result = runner.run_one(deck, runs)
    assert result.ok, result.reason
    return result.values, {point: timing.vdd for point, timing in timings.items()}


# One test for every supply and state, so that a parallel run parses the deck
# on one worker only
def test_device_sum_agrees_with_the_cell(kit_cell, study_rows, hold_run):
    loaded, drawn = kit_cell[:2]
    values, supplies = hold_run
    misses = []
    for point in POINTS:
        for state in STATES:
            found = leakage.device_sum(study_rows, drawn, state, supplies[point], loaded.temp_c)
            try:
                leakage.cross_check(found, leakage.cell_figures(values, point, state, supplies[point]))
            except OnqritError as error:
                misses.append(f"{state} at {point}: {error}")
    assert not misses, "\n".join(misses)


# ----------------------------------------------------------------------------
# Device sum by hand
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("state", STATES)
def test_device_sum_by_hand(state, kit_cell):
    found = leakage.device_sum(table_rows(), kit_cell[1], state, VDD, 25.0)
    total, core = by_hand()
    assert math.isclose(found.total_w, total, rel_tol=EXACT_REL)
    assert math.isclose(found.core_w, core, rel_tol=EXACT_REL)

    junctions = {device.name: len(device.terms) for device in found.devices
                 if any(term.source == "junction" for term in device.terms)}
    assert junctions == {name: 2 for name in JUNCTION_DEVICES[state]}
    assert [device.name for device in found.devices] == [device.name for device in kit_cell[1].devices]


@pytest.mark.parametrize("first, second", [(("id_vd", 5e-14), ("id_vg", 6e-14)), (("id_vd", 6e-14), ("id_vg", 5e-14)),
                                           (("id_vg", 6e-14), ("id_vd", 5e-14)), (("id_vg", 5e-14), ("id_vd", 6e-14))])
def test_larger_of_two_sweeps_at_one_bias(first, second, kit_cell):
    rows = [found for found in table_rows() if (found["model"], found["l_um"], found["vds_v"]) != (NFET, 0.15, VDD)]
    rows += [row(NFET, 0.15, VDD, current, sweep=sweep) for sweep, current in (first, second)]
    found = leakage.device_sum(rows, kit_cell[1], "q1", VDD, 25.0)
    pull_down, = [device for device in found.devices if device.name == "X1"]
    assert pull_down.terms[0].current_a == 6e-14


# ----------------------------------------------------------------------------
# Bound
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("ratio", [1.2499, 0.7501])
def test_disagreement_just_inside_the_bound(ratio):
    found = leakage.cross_check(made_up(ratio * 1e-12, ratio * 4e-13), {"total": 1e-12, "core": 4e-13})
    assert found == pytest.approx({"total": 100 * (ratio - 1), "core": 100 * (ratio - 1)}, rel=1e-9)


@pytest.mark.parametrize("total_ratio, core_ratio, figure", [
    (1.2501, 1.0, "total"), (0.7499, 1.0, "total"), (1.0, 1.2501, "core"), (1.0, 0.7499, "core"),
])
def test_disagreement_just_past_the_bound(total_ratio, core_ratio, figure):
    with pytest.raises(OnqritError, match=rf"misses the 25% bound: {figure} "):
        leakage.cross_check(made_up(total_ratio * 1e-12, core_ratio * 4e-13), {"total": 1e-12, "core": 4e-13})


# ----------------------------------------------------------------------------
# Missing and garbled input
# ----------------------------------------------------------------------------
def drop_group(model, length):
    return [found for found in table_rows() if (found["model"], found["l_um"]) != (model, length)]


def change(model, length, **changes):
    return [dict(found, **changes) if (found["model"], found["l_um"], found["vds_v"]) == (model, length, VDD)
            else found for found in table_rows()]


@pytest.mark.parametrize("rows, message", [
    ([], "no rows"),
    ([{key: value for key, value in found.items() if key != "id_a"} for found in table_rows()], "no column id_a"),
    ([dict(found, temp_c=85.0) for found in table_rows()], r"no rows at 25 C"),
    ([dict(found, temp_c="25") for found in table_rows()], "temp_c = '25' is not a number"),
    (drop_group(PFET, 0.15), "no rows for device X8"),
    (change(NFET, 0.15, id_a=None, status="failed", flag="gmin 1e-18 and 1e-19 differ by 3%"), "differ by 3%"),
    (change(NFET, 0.15, id_a="5e-14"), "id_a = '5e-14' is not a number"),
    (change(NFET, 0.15, id_a=-5e-14), "holds magnitudes"),
    (change(NFET, 0.15, kind="pfet"), "of kind 'pfet', device X4 of kind 'nfet'"),
    (change(NFET, 0.15, sweep="off"), "has sweep 'off'"),
    (change(PFET, 0.15, w_um=[0.14]), "are garbled"),
    (table_rows() + [row(NFET, 0.15, VDD, 5e-14)], "the id_vd sweep holds .* twice"),
])
def test_table_input_that_fails(rows, message, kit_cell):
    with pytest.raises(OnqritError, match=message):
        leakage.device_sum(rows, kit_cell[1], "q1", VDD, 25.0)


def test_supply_off_the_table_grid_fails(kit_cell):
    with pytest.raises(OnqritError, match=r"no row holds \|Vgs\| = 0 V, \|Vds\| = 1.37 V"):
        leakage.device_sum(table_rows(), kit_cell[1], "q1", 1.37, 25.0)


def replaced(drawn, name, pin, net):
    changed = tuple(dataclasses.replace(device, pins=tuple(net if index == pin else found
                                                           for index, found in enumerate(device.pins)))
                    if device.name == name else device for device in drawn.devices)
    return dataclasses.replace(drawn, devices=changed)


@pytest.mark.parametrize("name, pin, net, state, message", [
    ("X4", 0, "floating", "q1", "net floating has no voltage"),
    ("X4", 3, "VDD", "q1", "body VDD at 1.8 V is not on its source Q_bar"),
    ("X12", 3, "GND", "q0", "junction of Q_bar to the body GND is forward-biased"),
])
def test_cell_that_fails(name, pin, net, state, message, kit_cell):
    with pytest.raises(OnqritError, match=message):
        leakage.device_sum(table_rows(), replaced(kit_cell[1], name, pin, net), state, VDD, 25.0)


@pytest.mark.parametrize("state, vdd, message", [
    ("q2", VDD, "hold state 'q2'"), ("q1", 0.0, "hold supply 0.0"), ("q1", math.nan, "hold supply nan"),
])
def test_state_and_supply_that_fail(state, vdd, message, kit_cell):
    with pytest.raises(OnqritError, match=message):
        leakage.device_sum(table_rows(), kit_cell[1], state, vdd, 25.0)


@pytest.mark.parametrize("values, message", [
    ({}, "hold no pair_q1_nom"),
    (deck_values(pair=-VDD), "held pair was -1.8 V"),
    (deck_values(total=-1e-12), "not positive"),
])
def test_cell_figure_that_fails(values, message):
    with pytest.raises(OnqritError, match=message):
        leakage.cell_figures(values, "nom", "q1", VDD)


@pytest.mark.parametrize("device_w, cell_w, message", [
    (1e-12, 0.0, "cell figure 0.0 W"), (1e-12, math.inf, "cell figure inf W"), (None, 1e-12, "device sum None W"),
])
def test_disagreement_of_garbled_figures_fails(device_w, cell_w, message):
    with pytest.raises(OnqritError, match=message):
        leakage.disagreement_pct(device_w, cell_w)


def test_cell_figures_without_core_fail():
    with pytest.raises(OnqritError, match="no core figure"):
        leakage.cross_check(made_up(1e-12, 4e-13), {"total": 1e-12})
