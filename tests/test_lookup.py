# ----------------------------------------------------------------------------
# test_lookup.py  Id and Vth interpolation against hand values and ngspice
# ----------------------------------------------------------------------------
import math
from pathlib import Path

import pytest

from onqrit import lookup, plots, runner, tables
from onqrit.decks import spice
from onqrit.errors import OnqritError
from onqrit.runner import Deck

from conftest import computed_once

REPO = Path(__file__).resolve().parents[1]
NFET = "sky130_fd_pr__special_nfet_latch"
VDD = 1.8

# Small tables on uneven grids. A bilinear function is reproduced exactly by
# linear and by not-a-knot cubic interpolation, so the expected values below
# are hand calculations. Id is interpolated as ln|Id|, so its table is the
# exponential of a bilinear function, and its |Vds| = 0 column is left out.
VGS = (0.0, 0.5, 1.0, 1.5)
VDS = (0.0, 0.2, 0.4, 0.5, 0.8)
LENGTHS = (0.10, 0.15, 0.20)
TEMPS = (-40.0, 25.0, 125.0)
EXACT_REL = 1e-12


def current(vgs, vds):
    return 1e-9 * math.exp(2 * vgs + 3 * vds + 4 * vgs * vds)


def threshold(length, temp):
    return 0.4 + length - 0.001 * temp + 0.01 * length * temp


def iv_rows(lengths=(0.15,)):
    return [{"model": "m", "kind": "nfet", "w_um": 0.21, "l_um": length, "netlist_l_um": 0.15, "temp_c": 25.0,
             "sweep": "id_vd", "vgs_v": vgs, "vds_v": vds, "id_a": current(vgs, vds), "status": "ok",
             "extrapolated": False, "flag": ""}
            for length in lengths for vgs in VGS for vds in VDS]


def vth_rows(kind="nfet", lengths=LENGTHS, netlist_l_um=0.15):
    sign = 1 if kind == "nfet" else -1
    return [{"model": "m", "kind": kind, "roles": "pull_down", "devices": "X1", "w_um": 0.21, "l_um": length,
             "netlist_l_um": netlist_l_um, "temp_c": temp, "vds_v": sign * VDD, "method": "constant_current",
             "vth_v": sign * threshold(length, temp), "extrapolated": False, "flag": ""}
            for length in lengths for temp in TEMPS]


def drain(rows, method="cubic"):
    return lookup.DrainCurrent.from_rows(rows, "m", 0.21, 0.15, 25.0, method=method)


def vth(rows, netlist_l_um=0.15):
    return lookup.Threshold.from_rows(rows, "m", 0.21, netlist_l_um, "constant_current", VDD)


# ----------------------------------------------------------------------------
# Hand calculations
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("method", ["linear", "cubic"])
@pytest.mark.parametrize("vgs, vds, expected", [
    (0.25, 0.3, 1e-9 * math.exp(0.5 + 0.9 + 0.3)),
    (1.25, 0.65, 1e-9 * math.exp(2.5 + 1.95 + 3.25)),
])
def test_current_off_grid(method, vgs, vds, expected):
    assert math.isclose(drain(iv_rows(), method)(vgs, vds), expected, rel_tol=EXACT_REL)


@pytest.mark.parametrize("kind, sign", [("nfet", 1), ("pfet", -1)])
@pytest.mark.parametrize("length, temp, expected", [
    (0.125, -7.5, 0.523125),
    (0.175, 105.0, 0.65375),
])
def test_vth_off_grid(kind, sign, length, temp, expected):
    assert math.isclose(vth(vth_rows(kind))(length, temp), sign * expected, rel_tol=EXACT_REL)


@pytest.mark.parametrize("vgs, vds, axis", [
    (-1e-6, 0.4, r"\|Vgs\| = -1e-06 V lies outside the table's range 0 to 1.5 V"),
    (1.500001, 0.4, r"\|Vgs\| = 1.500001 V lies outside the table's range 0 to 1.5 V"),
    (0.7, 0.199999, r"\|Vds\| = 0.199999 V lies outside the table's range 0.2 to 0.8 V"),
    (0.7, 0.800001, r"\|Vds\| = 0.800001 V lies outside the table's range 0.2 to 0.8 V"),
])
def test_current_outside(vgs, vds, axis):
    table = drain(iv_rows())
    assert table(1.5, 0.8) == pytest.approx(current(1.5, 0.8), rel=EXACT_REL)
    with pytest.raises(OnqritError, match=axis):
        table(vgs, vds)


@pytest.mark.parametrize("length, temp, axis", [
    (0.0999999, 25.0, r"L = 0.0999999 um lies outside the table's range 0.1 to 0.2 um"),
    (0.2000001, 25.0, r"L = 0.2000001 um lies outside"),
    (0.15, -40.001, r"temperature = -40.001 C lies outside the table's range -40 to 125 C"),
    (0.15, 125.001, r"temperature = 125.001 C lies outside"),
])
def test_vth_outside(length, temp, axis):
    with pytest.raises(OnqritError, match=axis):
        vth(vth_rows())(length, temp)


def test_single_length():
    table = vth(vth_rows(lengths=(0.08,), netlist_l_um=0.08), netlist_l_um=0.08)
    assert math.isclose(table(0.08, 0.0), threshold(0.08, 0.0), rel_tol=EXACT_REL)
    assert math.isclose(table(0.08, 75.0), threshold(0.08, 75.0), rel_tol=EXACT_REL)
    with pytest.raises(OnqritError, match="L = 0.09 um, but the table holds L = 0.08 um only"):
        table(0.09, 25.0)


def test_results_folder(tmp_path):
    tables.write(iv_rows(), "device_iv", tmp_path / "device_iv.csv")
    tables.write(vth_rows(), "device_vth", tmp_path / "device_vth.csv")
    current_table = lookup.DrainCurrent.from_results(tmp_path, "m", 0.21, 0.15, 25.0)
    vth_table = lookup.Threshold.from_results(tmp_path, "m", 0.21, 0.15, "constant_current", VDD)
    assert math.isclose(current_table(0.25, 0.3), current(0.25, 0.3), rel_tol=EXACT_REL)
    assert math.isclose(vth_table(0.125, -7.5), 0.523125, rel_tol=EXACT_REL)


# ----------------------------------------------------------------------------
# Grids that must not build
# ----------------------------------------------------------------------------
def failed(rows):
    rows[6].update(id_a=None, status="failed", flag="no convergence")
    return rows


def missing(rows):
    del rows[6]
    return rows


def repeated(rows):
    return rows + [dict(rows[6])]


def mixed(rows):
    rows[6]["vgs_v"] = -rows[6]["vgs_v"]
    return rows


def garbled(rows):
    del rows[3]["id_a"]
    return rows


@pytest.mark.parametrize("change, match", [
    (failed, r"point at \(\|Vgs\| = 0.5 V, \|Vds\| = 0.2 V\) failed \(no convergence\)"),
    (missing, r"grid has no point at \(\|Vgs\| = 0.5 V, \|Vds\| = 0.2 V\)"),
    (repeated, "is repeated"),
    (mixed, "sign conventions are mixed"),
    (garbled, "row 3 has no column id_a"),
])
def test_current_bad_grid(change, match):
    with pytest.raises(OnqritError, match=match):
        drain(change(iv_rows()))


def test_vth_bad_grid():
    rows = vth_rows("pfet")
    rows[4]["vth_v"] = -rows[4]["vth_v"]
    with pytest.raises(OnqritError, match="sign conventions are mixed"):
        vth(rows)
    rows = vth_rows()
    del rows[4]
    with pytest.raises(OnqritError, match=r"grid has no point at \(L = 0.15 um, temperature = 25 C\)"):
        vth(rows)
    with pytest.raises(OnqritError, match="no column vth_v"):
        vth([{key: value for key, value in row.items() if key != "vth_v"} for row in vth_rows()])


def test_cubic_needs_four_values():
    rows = [row for row in iv_rows() if row["vgs_v"] < 1.2]
    with pytest.raises(OnqritError, match=r"cubic interpolation needs 4 values of \|Vgs\|, the table has 3"):
        drain(rows)
    assert math.isclose(drain(rows, "linear")(0.25, 0.3), current(0.25, 0.3), rel_tol=EXACT_REL)


def test_flags_of_the_points_used():
    rows = vth_rows()
    for row in rows:
        if row["l_um"] == 0.10:
            row.update(extrapolated=True, flag="length below bound bin 0.1495 to 0.1505 um")
        if row["temp_c"] == 125.0:
            row.update(extrapolated=True, flag="temperature outside -40 to 125 C")
    table = vth(rows)
    assert table.flag(0.125, 25.0) == "length below bound bin 0.1495 to 0.1505 um"
    assert table.flag(0.15, 25.0) == ""
    assert table.flag(0.175, 0.0) == ""
    assert table.flag(0.175, 100.0) == "temperature outside -40 to 125 C"
    assert table.flag(0.11, 100.0) == ("length below bound bin 0.1495 to 0.1505 um; "
                                       "temperature outside -40 to 125 C")
    with pytest.raises(OnqritError, match="lies outside"):
        table.flag(0.25, 25.0)
    flagged = [dict(row, extrapolated=True, flag="length above bound bin 0.075 to 0.1505 um") for row in iv_rows()]
    assert drain(flagged).flag == "length above bound bin 0.075 to 0.1505 um"
    assert drain(iv_rows()).flag == ""


# ----------------------------------------------------------------------------
# Plots
# ----------------------------------------------------------------------------
def test_plots(tmp_path):
    rows = iv_rows(lengths=(0.1275, 0.15, 0.1725))
    rows += [dict(row, sweep="id_vg", vds_v=vds) for row in rows if row["vds_v"] == 0.0 for vds in (0.05, VDD)]
    written = plots.write(rows, vth_rows(), tmp_path / "plots")
    assert len(written) == 4
    assert all(path.parent == tmp_path / "plots" and path.stat().st_size > 0 for path in written)
    with pytest.raises(OnqritError, match="table device_iv: no rows"):
        plots.write([], vth_rows(), tmp_path / "empty")
    with pytest.raises(OnqritError, match="outside build/"):
        plots.write(rows, vth_rows(), REPO / "reports")


# ----------------------------------------------------------------------------
# Against a direct ngspice operating point
# ----------------------------------------------------------------------------
# Cubic on ln|Id| was off by +0.034% at the first bias and -0.0022% at the
# second, and linear by -3.2% and -0.16%. A direct operating point and the
# stage's own sweep agree to 0.0015% at a grid point (0.9 V, 0.55 V). The
# bound holds the cubic error and fails linear interpolation.
DIRECT_REL = 5e-4
BIASES = ((0.95, 0.555), (1.75, 1.795))

# Against every point of the 10 mV id_vg sweeps at the drawn length and 25 C,
# cubic on ln|Id| over the 0.1 V |Vgs| steps was off by at most 3.4% on the
# nfet latch and 6.3% on the pfet latch (at |Vgs| 0.04 V, |Vds| 0.05 V), and
# by at most 1.8% and 4.0% from |Vgs| 0.1 V up.
SWEEP_REL = 0.07
PFET = "sky130_fd_pr__special_pfet_latch"

OP_DECK = """\
* Onqrit direct operating points of one device
.lib "{models}" tt
.temp 25
.options gmin=1e-18
Vd d 0 0
Vg g 0 0
Xdut d g 0 0 {model} w=0.21 l=0.15
.control
set num_threads=1
set numdgt=12
{points}.endc
.end
"""

# One operating point per bias, so that the kit loads once for all of them
OP_POINT = """\
alter vd dc = {vds}
alter vg dc = {vgs}
op
let id_{index}_a = -i(vd)
print id_{index}_a
"""


@pytest.fixture(scope="module")
def latch(kit_cell, kit_tables, tmp_path_factory):
    """Stage 2 rows of the nfet and pfet latch at 25 C."""
    loaded, drawn = kit_cell[:2]
    assert {device.model for device in drawn.devices} == {NFET, PFET}
    iv, vth = kit_tables
    return loaded, iv, vth, tmp_path_factory.mktemp("runs")


@pytest.fixture(scope="module")
def direct_currents(latch, tmp_path_factory):
    """|Id| of the nfet latch at every bias of BIASES, from ngspice's own operating point."""
    loaded = latch[0]
    points = "".join(OP_POINT.format(index=index, vgs=spice(vgs), vds=spice(vds))
                     for index, (vgs, vds) in enumerate(BIASES))
    text = OP_DECK.format(models=loaded.models, model=NFET, points=points)
    outputs = tuple(f"id_{index}_a" for index in range(len(BIASES)))
    result = computed_once(tmp_path_factory, "direct_currents",
                           lambda folder: runner.run_one(Deck("op", text, outputs), folder))
    assert result.ok, result.reason
    return {bias: result.values[name] for bias, name in zip(BIASES, outputs)}


@pytest.mark.parametrize("vgs, vds", BIASES)
def test_current_against_ngspice(latch, direct_currents, vgs, vds):
    _, iv, _, _ = latch
    direct = direct_currents[vgs, vds]

    table = lookup.DrainCurrent.from_rows(iv, NFET, 0.21, 0.15, 25.0, netlist_l_um=0.15)
    assert abs(table(vgs, vds) / direct - 1) < DIRECT_REL


@pytest.mark.parametrize("model, w_um", [(NFET, 0.21), (PFET, 0.14)])
def test_current_against_the_gate_sweeps(latch, model, w_um):
    _, iv, _, _ = latch
    table = lookup.DrainCurrent.from_rows(iv, model, w_um, 0.15, 25.0, netlist_l_um=0.15)
    points = [row for row in iv if row["model"] == model and row["sweep"] == "id_vg"
              and row["l_um"] == row["netlist_l_um"] == 0.15]
    assert len(points) == 2 * 181
    errors = [table(row["vgs_v"], row["vds_v"]) / row["id_a"] - 1 for row in points]
    assert max(abs(error) for error in errors) < SWEEP_REL


def test_stage_tables(latch, tmp_path):
    _, iv, vth, _ = latch
    drawn = [row for row in vth if row["netlist_l_um"] == 0.15 and row["l_um"] == 0.15
             and row["method"] == "constant_current" and row["vds_v"] == VDD]
    table = lookup.Threshold.from_rows(vth, NFET, 0.21, 0.15, "constant_current", VDD)
    assert table(0.15, 25.0) == drawn[0]["vth_v"]
    with pytest.raises(OnqritError, match="table holds temperature = 25 C only"):
        table(0.15, 85.0)
    tap = lookup.Threshold.from_rows(vth, NFET, 0.21, 0.08, "constant_current", VDD)
    assert 0 < tap(0.08, 25.0) < VDD

    written = plots.write(iv, vth, tmp_path)
    assert len(written) == 4 * 4
    assert all(path.stat().st_size > 0 for path in written)
