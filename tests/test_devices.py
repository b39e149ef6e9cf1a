# ----------------------------------------------------------------------------
# test_devices.py  Device sweep deck, constant-current Vth and length bins
# ----------------------------------------------------------------------------
import dataclasses
import math
from pathlib import Path

import pytest

from onqrit import cell, devices, runner, study, supplies, tables
from onqrit.errors import OnqritError

REPO = Path(__file__).resolve().parents[1]
LEVEL1 = REPO / "tests" / "cases" / "level1_device.sp"
NFET = "sky130_fd_pr__special_nfet_latch"
PFET = "sky130_fd_pr__special_pfet_latch"

# Level-1 test devices, as written in level1_device.sp
VTO = 0.5
KP = {"nfet": 50e-6, "pfet": 35e-6}

# Three biases of the alter check, as |Vgs| at |Vds| = 1.8 V
BIASES = (("sub", 0.4), ("mid", 0.9), ("on", 1.8))

# meas prints 7 digits. A length 1 nm off moves the on current by about 0.3%.
AGREE_REL = 1e-5


@pytest.fixture(scope="module")
def bitcell():
    return study.load(REPO / "studies" / "sky130_bitcell.toml")


@pytest.fixture(scope="module")
def kit_cell(bitcell):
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
def kit_runs(bitcell, runs):
    sweeps = {
        "nfet_alter": kit(bitcell, NFET, 0.21, 0.15, "nfet_l0.15_alter0.14", 0.14),
        "nfet_0.14": kit(bitcell, NFET, 0.21, 0.14, "nfet_l0.14"),
        "nfet_0.15": kit(bitcell, NFET, 0.21, 0.15, "nfet_l0.15"),
        "pfet_below": kit(bitcell, PFET, 0.14, 0.15, "pfet_l0.15_alter0.1275", 0.1275),
        "pfet_above": kit(bitcell, PFET, 0.14, 0.15, "pfet_l0.15_alter0.16", 0.16),
    }
    return dict(zip(sweeps, devices.run(list(sweeps.values()), runs)))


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
# Vth table
# ----------------------------------------------------------------------------
def test_vth_table(bitcell, kit_cell, runs, tmp_path):
    rows = devices.vth_table(bitcell, kit_cell, 1.8, runs)
    assert [(row["role"], row["model"], row["w_um"], row["l_um"]) for row in rows] == [
        ("pull_down", NFET, 0.21, 0.15), ("pull_up", PFET, 0.14, 0.15)]
    assert rows[0]["devices"] == "X1 X2 X5 X6"
    assert rows[1]["devices"] == "X8 X9"
    assert rows[0]["vth_v"] > 0 > rows[1]["vth_v"]
    assert (rows[0]["vds_v"], rows[1]["vds_v"]) == (1.8, -1.8)
    assert all(row["extrapolated"] is False and row["flag"] == "" for row in rows)

    path = devices.write_vth_table(rows, tmp_path / "device_vth.csv")
    assert tables.read(path, "device_vth") == rows


def test_vth_table_hot(bitcell, kit_cell, runs, tmp_path):
    hot = dataclasses.replace(bitcell, temp_c=150.0)
    rows = devices.vth_table(hot, kit_cell, 1.8, runs)
    assert all(row["extrapolated"] and row["flag"] == study.TEMP_REASON for row in rows)
    devices.write_vth_table(rows, tmp_path / "device_vth.csv")

    found = supplies.points(rows, 1.8)
    supply_rows = supplies.table_rows(found, rows, hot.liberty, hot.temp_c, hot.supplies)
    assert all(row["extrapolated"] and row["flag"] == study.TEMP_REASON for row in supply_rows)
    supplies.write_table(supply_rows, tmp_path / "supplies.csv")


# ----------------------------------------------------------------------------
# Sign of a threshold shift
# ----------------------------------------------------------------------------
def test_delvto_sign():
    assert devices.delvto("nfet", 0.038) == 0.038
    assert devices.delvto("pfet", 0.038) == -0.038
    raises("neither nfet nor pfet", devices.delvto, "nmos", 0.038)


@pytest.mark.parametrize("model, w_um", [(NFET, 0.21), (PFET, 0.14)])
def test_positive_dvth_weakens_either_kind(bitcell, runs, model, w_um):
    # At |Vgs| = |Vds| = 0.94 V, where the pull-up is about 0.1 V above Vth
    found = {}
    for shift in (-0.038, 0.0, 0.038):
        sweep = dataclasses.replace(kit(bitcell, model, w_um, 0.15, f"shift_{model}_{shift:+g}"),
                                    vds_v=0.94, vgs_stop_v=0.94, points=(("on", 0.94),), dvth_v=shift)
        found[shift] = devices.run([sweep], runs)[0]
    currents = [found[shift]["id_on_a"] for shift in (0.038, 0.0, -0.038)]
    assert currents[0] < currents[1] < currents[2]
    vth = [found[shift]["vth_v"] for shift in (-0.038, 0.0, 0.038)]
    assert vth[1] - vth[0] == pytest.approx(0.038, abs=0.01) and vth[2] - vth[1] == pytest.approx(0.038, abs=0.01)
