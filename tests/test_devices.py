# ----------------------------------------------------------------------------
# test_devices.py  Device sweeps and tables, Vth two ways, length bins
# ----------------------------------------------------------------------------
import dataclasses
import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from onqrit import cell, devices, runner, study, tables
from onqrit.errors import OnqritError

from conftest import computed_once

REPO = Path(__file__).resolve().parents[1]
LEVEL1 = REPO / "tests" / "cases" / "level1_device.sp"
NO_LEAKAGE = REPO / "tests" / "cases" / "level1_no_leakage.sp"
NFET = "sky130_fd_pr__special_nfet_latch"
PFET = "sky130_fd_pr__special_pfet_latch"

# Level-1 test devices, as written in level1_device.sp
VTO = 0.5
KP = {"nfet": 50e-6, "pfet": 35e-6}
LEVEL1_MODEL = {"nfet": "onqrit_level1_nfet", "pfet": "onqrit_level1_pfet"}

# A level-1 model has no bins, so every length lies in this one
ANY_LENGTH = (devices.Bin(0, 0.01, 10.0, 0.0, math.inf),)

# Two ngspice solutions of one bias point each hold to reltol (1e-3)
SHARED_REL = 2e-3

# Three biases of the alter check, as |Vgs| at |Vds| = 1.8 V
BIASES = (("sub", 0.4), ("mid", 0.9), ("on", 1.8))

# meas prints 7 digits. A length 1 nm off moves the on current by about 0.3%.
AGREE_REL = 1e-5


@pytest.fixture(scope="module")
def bitcell():
    return study.load(REPO / "studies" / "sky130_bitcell.toml")


@pytest.fixture(scope="module")
def drawn_cell(bitcell):
    text = cell.extract(bitcell.macro_netlist, bitcell.cell)
    return cell.parse(text, bitcell.cell, bitcell.supply_net, bitcell.ground_net, bitcell.nodes,
                      bitcell.role_counts)


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    return tmp_path_factory.mktemp("runs")


def level1(kind, **changes):
    sweep = devices.Sweep(
        subckt=f"onqrit_level1_{kind}", kind=kind, w_um=0.21, l_um=0.15, vds_v=1.8, vgs_stop_v=1.8,
        temp_c=25.0, models=devices.include_models(LEVEL1), label=f"level1_{kind}",
    )
    return dataclasses.replace(sweep, **changes)


def kit(bitcell, model, w_um, l_um, label, length_um=None):
    kind = "nfet" if model == NFET else "pfet"
    return devices.Sweep(
        subckt=model, kind=kind, w_um=w_um, l_um=l_um, vds_v=1.8, vgs_stop_v=1.8, temp_c=25.0,
        models=devices.kit_models(bitcell), length_um=length_um, points=BIASES, label=label,
    )


def edges(bins):
    return [edge for item in bins for edge in (item.lmin_um, item.lmax_um)]


def raises(match, call, *args):
    with pytest.raises(OnqritError, match=match):
        call(*args)


# ----------------------------------------------------------------------------
# Level-1 device against the closed form
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("kind", ["nfet", "pfet"])
def test_level1_vth(kind, runs):
    kp = KP[kind]
    sweep = level1(kind, points=(("half", 1.0), ("full", 1.8)))
    values, = devices.run([sweep], runs)

    assert abs(values["vth_v"] - (VTO + math.sqrt(2 * 100e-9 / kp))) < 5e-3
    for name, vgs in sweep.points:
        square_law = kp / 2 * 0.21 / 0.15 * (vgs - VTO) ** 2
        assert values[f"id_{name}_a"] == pytest.approx(square_law, rel=1e-4)
    assert devices.constant_current_vth(sweep, runs) == values["vth_v"]


def test_sweep_below_vth_raises(runs):
    # The target current is never reached below VTO, and no value is given
    sweep = level1("nfet", vgs_stop_v=0.4, label="level1_short")
    raises(r"device sweep level1_short: \|Id\| reaches .* at \|Vgs\| = 0.4 V, below 1.4e-07 A",
           devices.constant_current_vth, sweep, runs)


def test_failed_run_raises(runs):
    # A model name that the deck cannot find fails the run itself
    sweep = level1("nfet", subckt="nokit_level1_nfet", label="level1_missing")
    raises(r"device sweep level1_missing failed: ", devices.constant_current_vth, sweep, runs)


def test_sweep_inputs():
    raises("kind", devices.render, dataclasses.replace(level1("nfet"), kind="nmos"))
    raises("outside", devices.render, level1("nfet", points=(("high", 2.0),)))
    raises("repeat", devices.render, level1("nfet", points=(("a", 0.5), ("a", 0.6))))
    raises("length_um", devices.render, level1("nfet", length_um=-0.1))


# ----------------------------------------------------------------------------
# Length read-back
# ----------------------------------------------------------------------------
def test_read_back_values():
    assert devices.check_length({"length_dut": 1.4e-7}, 0.14) == 1.4e-7
    raises("read back 1.5e-07", devices.check_length, {"length_dut": 1.5e-7}, 0.14)
    raises("read back 1.4e-13", devices.check_length, {"length_dut": 1.4e-13}, 0.14)
    raises("no length", devices.check_length, {}, 0.14)
    raises("not a number", devices.check_length, {"length_dut": "0.14u"}, 0.14)
    raises("read back nan", devices.check_length, {"length_dut": math.nan}, 0.14)


def test_read_back_run(runs):
    sweep = level1("nfet", length_um=0.14, label="level1_alter")
    deck = devices.render(sweep)
    assert "alter @m.xdut.monqrit_level1_nfet[l] = 0.14\n" in deck.text
    assert devices.checked(sweep, runner.run_one(deck, runs))["length_dut"] == pytest.approx(1.4e-7)

    # An alter that never took effect reads back the netlist length
    lines = [line for line in deck.text.splitlines() if not line.startswith("alter ")]
    lost = dataclasses.replace(deck, text="\n".join(lines) + "\n")
    raises("requested, ngspice read back 1.5e-07", devices.checked, sweep, runner.run_one(lost, runs))


# ----------------------------------------------------------------------------
# Length bins (DR-10)
# ----------------------------------------------------------------------------
def test_kit_bins(bitcell):
    pfet = devices.model_bins(devices.model_file(bitcell, PFET), PFET)
    assert edges(pfet) == pytest.approx([0.0245, 0.0805, 0.1495, 0.1505])
    nfet = devices.model_bins(devices.model_file(bitcell, NFET), NFET)
    assert edges(nfet) == pytest.approx([0.075, 0.1505])

    assert devices.length_flag(pfet, 0.15, 0.1275) == "below"
    assert devices.length_flag(pfet, 0.15, 0.05) == "below"
    assert devices.length_flag(pfet, 0.15, 0.16) == "above"
    assert devices.length_flag(pfet, 0.15, 0.1505) == ""
    assert devices.length_flag(pfet, 0.05, 0.1275) == "above"
    assert devices.length_flag(nfet, 0.15, 0.1275) == ""
    assert devices.length_flag(nfet, 0.15, 0.1725) == "above"
    assert devices.length_flag(nfet, 0.15, 0.07) == "below"
    raises("no bin", devices.bound_bin, pfet, 0.1275)


def test_bad_model_file(tmp_path):
    raises("not found", devices.model_bins, tmp_path / "absent.pm3.spice", NFET)
    garbled = tmp_path / "garbled.pm3.spice"
    garbled.write_text(f".model {NFET}__model.0 nmos\n+ lmin = 7.5e-08 lmax = wide\n")
    raises("lmax = wide", devices.model_bins, garbled, NFET)
    garbled.write_text(f".model {NFET}__model.0 nmos\n+ lmax = 1.5e-07\n")
    raises("no lmin", devices.model_bins, garbled, NFET)
    raises("no bins", devices.model_bins, garbled, PFET)


@pytest.fixture(scope="module")
def kit_runs(bitcell, tmp_path_factory):
    sweeps = {
        "nfet_alter": kit(bitcell, NFET, 0.21, 0.15, "nfet_l0.15_alter0.14", 0.14),
        "nfet_0.14": kit(bitcell, NFET, 0.21, 0.14, "nfet_l0.14"),
        "nfet_0.15": kit(bitcell, NFET, 0.21, 0.15, "nfet_l0.15"),
        "pfet_below": kit(bitcell, PFET, 0.14, 0.15, "pfet_l0.15_alter0.1275", 0.1275),
        "pfet_above": kit(bitcell, PFET, 0.14, 0.15, "pfet_l0.15_alter0.16", 0.16),
        "pfet_0.15": kit(bitcell, PFET, 0.14, 0.15, "pfet_l0.15"),
    }
    return computed_once(tmp_path_factory, "kit_runs",
                         lambda folder: dict(zip(sweeps, devices.run(list(sweeps.values()), folder))))


def test_alter_matches_netlist_length(kit_runs):
    altered, netlist, drawn = kit_runs["nfet_alter"], kit_runs["nfet_0.14"], kit_runs["nfet_0.15"]
    assert altered["length_dut"] == pytest.approx(0.14e-6, rel=1e-9)
    for name, _ in BIASES:
        key = f"id_{name}_a"
        assert altered[key] == pytest.approx(netlist[key], rel=AGREE_REL)
        assert abs(drawn[key] / netlist[key] - 1) > 100 * AGREE_REL


def test_pull_up_outside_bin_runs(kit_runs):
    # Both runs pass the read-back, and the flag comes from the bins alone
    assert kit_runs["pfet_below"]["length_dut"] == pytest.approx(0.1275e-6, rel=1e-9)
    assert kit_runs["pfet_above"]["length_dut"] == pytest.approx(0.16e-6, rel=1e-9)


# ----------------------------------------------------------------------------
# Device tables
# ----------------------------------------------------------------------------
def made_device(name, kind, role, model=None, w_um=0.21, l_um=0.15):
    core = role in cell.COUNTED_ROLES
    return cell.Device(name=name, model=model or LEVEL1_MODEL[kind], netlist_model=model or LEVEL1_MODEL[kind],
                       kind=kind, pins=("D", "G", "S", "B"), w=w_um, l=l_um, mult=1, role=role,
                       node="Q" if core else "", other="GND" if core else "")


def made_cell(*members):
    return cell.Cell(name="test_cell", ports=(), text="", devices=members, nodes=("Q", "Q_bar"), supply="VDD",
                     ground="GND", access={})


def level1_groups(*members, bins=ANY_LENGTH):
    return devices.device_groups(made_cell(*members), {device.model: bins for device in members})


def level1_deck(path, *members):
    groups = level1_groups(*members)
    deck, = devices.table_decks(groups, devices.include_models(path), (25.0,), 1.8)
    return deck


def select(rows, **wanted):
    return [row for row in rows if all(row[key] == value for key, value in wanted.items())]


@pytest.fixture(scope="module")
def level1_tables(runs):
    groups = level1_groups(made_device("X1", "nfet", "pull_down"), made_device("X8", "pfet", "pull_up"))
    return devices.characterise(groups, devices.include_models(LEVEL1), (25.0,), 1.8, runs)


@pytest.fixture(scope="module")
def level1_run(runs):
    deck = level1_deck(LEVEL1, made_device("X1", "nfet", "pull_down"))
    return deck, runner.run_one(devices.render_table(deck), runs)


def test_level1_vth_two_ways(level1_tables):
    # In the linear region the tangent meets Id = 0 at VTO + |Vds| / 2
    _, rows = level1_tables
    for kind, sign in (("nfet", 1), ("pfet", -1)):
        found = select(rows, kind=kind)
        assert len(found) == 3 * len(devices.LENGTH_FACTORS)
        for row in found:
            if row["method"] == "max_gm":
                assert sign * row["vth_v"] == pytest.approx(VTO, abs=5e-3)
            elif sign * row["vds_v"] == 1.8:
                assert sign * row["vth_v"] == pytest.approx(VTO + math.sqrt(2 * 100e-9 / KP[kind]), abs=5e-3)


def test_max_gm_takes_the_higher_peak():
    vgs = devices.bias_grid(1.8, 0.01)
    knots = [0.0, 0.4, 0.6, 1.0, 1.2, 1.8]
    higher_first = np.interp(vgs, knots, [0, 0, 2e-6, 2e-6, 3e-6, 3e-6])
    higher_second = np.interp(vgs, knots, [0, 0, 1e-6, 1e-6, 3e-6, 3e-6])
    assert devices.max_gm_vth(vgs, higher_first, 0.05, "first") == pytest.approx(0.4 - 0.025, abs=1e-9)
    assert devices.max_gm_vth(vgs, higher_second, 0.05, "second") == pytest.approx(0.9 - 0.025, abs=1e-9)


def test_criterion_never_reached_raises():
    group, = level1_groups(made_device("X1", "nfet", "pull_down"), made_device("X2", "nfet", "pull_down"))
    vgs = devices.bias_grid(1.8, 0.01)
    weak = 1e-12 * np.exp(vgs)
    raises(r"onqrit_level1_nfet \(X1 X2\) at L = 0.1275 um, 25 C, \|Vds\| = 0.05 V: \|Id\| reaches only "
           r"6.05e-12 A by \|Vgs\| = 1.8 V, below the constant-current criterion of 1.647e-07 A, so the "
           r"supply is at or below the constant-current Vth",
           devices.vth_rows, group, 0.1275, 25.0, vgs, weak, weak, 1.8, [])


@pytest.mark.parametrize("first, second, reason", [
    (1.0e-14, 0.9901e-14, ""),
    (0.9901e-14, 1.0e-14, ""),
    (1.0e-14, 0.9899e-14, "gmin 1e-18 and 1e-19 differ by 1.01%"),
    (0.9899e-14, 1.0e-14, "gmin 1e-18 and 1e-19 differ by 1.01%"),
])
def test_gmin_check(first, second, reason):
    assert devices.gmin_reason(first, second) == reason


def test_gmin_rerun_takes_effect(runs):
    # The off current of this device is gmin x |Vds|, so the rerun reads a tenth
    groups = level1_groups(made_device("X10", "nfet", "tap"))
    iv, vth = devices.characterise(groups, devices.include_models(NO_LEAKAGE), (25.0,), 1.8, runs)
    off = [row for row in iv if row["vgs_v"] == 0 and row["vds_v"] > 0]
    assert len(off) == 2 + 180
    assert all(row["status"] == "failed" and row["id_a"] is None
               and row["flag"] == "gmin 1e-18 and 1e-19 differ by 90%" for row in off)
    assert sum(row["status"] == "failed" for row in iv) == len(off)
    assert select(iv, sweep="id_vd", vgs_v=0.0, vds_v=0.0)[0]["id_a"] == 0
    assert len(vth) == 3


def test_kit_tables(kit_tables, kit_runs, tmp_path):
    iv, vth = kit_tables
    nfet = [row["l_um"] for row in select(vth, model=NFET, netlist_l_um=0.15, method="max_gm")]
    assert nfet == [0.1275, 0.135, 0.1425, 0.15, 0.1575, 0.165, 0.1725]
    assert select(vth, model=NFET, netlist_l_um=0.15)[0]["roles"] == "pull_down access"

    # Taps and dummies at their own length, in both tables
    for model, roles, names in ((NFET, "tap", "X10 X11 X14 X15"), (PFET, "dummy", "X12 X13")):
        found = select(vth, model=model, netlist_l_um=0.08)
        assert {(row["roles"], row["devices"], row["l_um"]) for row in found} == {(roles, names, 0.08)}
        assert len(select(iv, model=model, netlist_l_um=0.08)) == 2 * 181 + 19 * 181

    # Length flags by the bin that the netlist length binds
    flags = {(row["model"], row["l_um"]): (row["extrapolated"], row["flag"])
             for row in select(vth, netlist_l_um=0.15)}
    assert flags[PFET, 0.1275] == (True, "length below bound bin 0.1495 to 0.1505 um")
    assert flags[PFET, 0.1725] == (True, "length above bound bin 0.1495 to 0.1505 um")
    assert flags[PFET, 0.15] == (False, "")
    assert flags[NFET, 0.1725] == (True, "length above bound bin 0.075 to 0.1505 um")
    assert flags[NFET, 0.1275] == (False, "")
    below = {row["flag"] for row in select(iv, model=PFET, l_um=0.1275)}
    assert below == {"length below bound bin 0.1495 to 0.1505 um"}

    # Id-Vg and Id-Vd agree where both hold a point (0.1 V grid of |Vgs| at |Vds| = 0.05 V and V_NOM)
    assert all(row["status"] == "ok" for row in iv)
    by_bias = {}
    for row in iv:
        by_bias.setdefault((row["model"], row["l_um"], row["netlist_l_um"], row["vgs_v"], row["vds_v"]),
                           []).append(row["id_a"])
    shared = [values for values in by_bias.values() if len(values) == 2]
    assert len(shared) == 16 * 2 * 19
    assert all(abs(first - second) <= SHARED_REL * max(first, second) for first, second in shared)

    # The supply points rest on this Vth, so the 10 mV table must give the 1 mV value
    fine = (kit_runs["nfet_0.15"], kit_runs["pfet_0.15"])
    for model, values in zip((NFET, PFET), fine):
        row, = [row for row in select(vth, model=model, l_um=0.15, method="constant_current")
                if abs(row["vds_v"]) == 1.8]
        assert abs(abs(row["vth_v"]) - values["vth_v"]) < 1e-4

    devices.write_iv_table(iv, tmp_path / "device_iv.csv")
    path = devices.write_vth_table(vth, tmp_path / "device_vth.csv")
    assert tables.read(path, "device_vth") == vth


def test_hot_rows_are_flagged(bitcell, drawn_cell, runs, tmp_path):
    hot = dataclasses.replace(bitcell, temp_c=150.0)
    iv, vth = devices.stage(hot, drawn_cell, 1.8, runs, temps=(150.0,), models=(PFET,))
    for row in iv + vth:
        assert row["extrapolated"] and study.TEMP_REASON in row["flag"].split("; ")
    assert {row["temp_c"] for row in iv + vth} == {150.0}
    devices.write_vth_table(vth, tmp_path / "device_vth.csv")


def test_temperatures():
    assert devices.table_temperatures(25.0) == (-40.0, 0.0, 25.0, 85.0, 125.0)
    assert devices.table_temperatures(150) == (-40.0, 0.0, 25.0, 85.0, 125.0, 150.0)


# ----------------------------------------------------------------------------
# Bad input of the device tables
# ----------------------------------------------------------------------------
def test_model_missing_from_kit(bitcell, tmp_path):
    nokit = made_cell(made_device("X1", "nfet", "pull_down", model="nokit_fd_pr__special_nfet_latch"))
    raises(r"model file .*nokit_fd_pr__special_nfet_latch.pm3.spice of nokit_fd_pr__special_nfet_latch not found",
           devices.stage, bitcell, nokit, 1.8, tmp_path / "runs")
    assert not (tmp_path / "runs").exists()


def test_missing_section(bitcell, drawn_cell, tmp_path):
    raises(r"model library .*sky130.lib.spice has no section nokit",
           devices.stage, dataclasses.replace(bitcell, section="nokit"), drawn_cell, 1.8, tmp_path / "runs")
    assert not (tmp_path / "runs").exists()


def test_bad_table_inputs(bitcell, drawn_cell, tmp_path):
    raises("has no device of model nokit", devices.stage, bitcell, drawn_cell, 1.8, tmp_path, None, ("nokit",))
    groups = level1_groups(made_device("X1", "nfet", "pull_down"))
    raises("1.75 V is not a whole number of 0.1 V steps", devices.table_decks, groups, "", (25.0,), 1.75)
    raises("temperature nan", devices.table_decks, groups, "", (math.nan,), 1.8)
    assert not any(tmp_path.iterdir())


def damaged(level1_run, tmp_path, name, change):
    """A copy of the run folder with one data file changed, and the run's result pointed at it.

    The result carries no data read by the runner, so that collect reads the
    changed file itself.
    """
    deck, result = level1_run
    folder = tmp_path / "copy"
    shutil.copytree(result.folder, folder)
    path = folder / name
    path.write_text(change(path.read_text()))
    return deck, dataclasses.replace(result, folder=str(folder), data=None), path


def test_truncated_data_file(level1_run, tmp_path):
    def cut(text):
        return text[:len(text) // 2]

    deck, result, path = damaged(level1_run, tmp_path, "dut0_l3_id_vd.dat", cut)
    with pytest.raises(OnqritError, match=rf"data file {path}: \d+ data rows, expected 3439"):
        devices.collect(deck, result)


@pytest.mark.parametrize("old, new, message", [
    ("v-sweep", "v-swept", "header 'v-swept i\\(vdrain0\\)"),
    ("1.000000000000e-02", "1.0000000x0000e-02", "'1.0000000x0000e-02' is not a finite number"),
    ("1.000000000000e-02", "nan", "'nan' is not a finite number"),
    (" 1.000000000000e-02  ", " 1.000000000000e-02  5  ", "line 3 has 5 fields, expected 4"),
])
def test_garbled_data_file(level1_run, tmp_path, old, new, message):
    deck, result, path = damaged(level1_run, tmp_path, "dut0_l0_id_vg_sat.dat", lambda text: text.replace(old, new, 1))
    with pytest.raises(OnqritError, match=rf"data file {path}: .*{message}"):
        devices.collect(deck, result)


def test_bias_off_grid(level1_run, tmp_path):
    # Gate voltage of the second row moved by 2 nV, past the 1 nV grid tolerance
    def shift(text):
        lines = text.splitlines()
        fields = lines[2].split()
        fields[2] = f"{float(fields[2]) + 2e-9:.12e}"
        lines[2] = " ".join(fields)
        return "\n".join(lines) + "\n"

    deck, result, path = damaged(level1_run, tmp_path, "dut0_l0_id_vg_lin.dat", shift)
    with pytest.raises(OnqritError, match=rf"data file {path}: v\(gate0\) is 0.010000002 on line 3, expected 0.01"):
        devices.collect(deck, result)


def test_table_read_back_run(level1_run, runs):
    deck, result = level1_run
    iv, vth = devices.collect(deck, result)
    assert len(vth) == 3 * len(devices.LENGTH_FACTORS)

    # An alter that never took effect reads back the netlist length
    rendered = devices.render_table(deck)
    kept = [line for line in rendered.text.splitlines() if not line.startswith("alter @")]
    lost = dataclasses.replace(rendered, text="\n".join(kept) + "\n")
    raises(r"device_table_onqrit_level1_nfet_25c xdut0: length 0.1275 um was requested, ngspice read back 1.5e-07 m",
           devices.collect, deck, runner.run_one(lost, runs))


def test_data_file_missing(level1_run, tmp_path):
    deck, result, path = damaged(level1_run, tmp_path, "dut0_l6_off.dat", lambda text: text)
    path.unlink()
    raises(rf"data file {path} not found", devices.collect, deck, result)


@pytest.mark.parametrize("table, change, message", [
    ("device_iv", {"status": "failed"}, "0/flag: "),
    ("device_iv", {"status": "failed", "flag": "gmin"}, "0/id_a: 7.6e-15 "),
    ("device_iv", {"id_a": None}, "0/id_a: "),
    ("device_iv", {"extrapolated": True}, "0/flag: "),
    ("device_iv", {"flag": "gmin"}, "0/flag: "),
    ("device_vth", {"method": "max_gm", "vds_v": 1.8}, "0/vds_v: 1.8 "),
    ("device_vth", {"roles": "pull_down tapped"}, "0/roles: "),
])
def test_schema_rules(table, change, message):
    rows = {
        "device_iv": {"model": NFET, "kind": "nfet", "w_um": 0.21, "l_um": 0.15, "netlist_l_um": 0.15,
                      "temp_c": 25.0, "sweep": "id_vg", "vgs_v": 0.0, "vds_v": 0.05, "id_a": 7.6e-15,
                      "status": "ok", "extrapolated": False, "flag": ""},
        "device_vth": {"model": NFET, "kind": "nfet", "roles": "pull_down access", "devices": "X1", "w_um": 0.21,
                       "l_um": 0.15, "netlist_l_um": 0.15, "temp_c": 25.0, "vds_v": 0.05,
                       "method": "max_gm", "vth_v": 0.72, "extrapolated": False, "flag": ""},
    }
    tables.validate([rows[table]], table)
    with pytest.raises(OnqritError, match=f"table {table}: {message}"):
        tables.validate([{**rows[table], **change}], table)
