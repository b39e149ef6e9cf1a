# ----------------------------------------------------------------------------
# test_cell.py  Stage 1 cell extraction and device roles
# ----------------------------------------------------------------------------
import dataclasses
from pathlib import Path

import pytest

from onqrit import cell, study, tables
from onqrit.errors import OnqritError

REPO = Path(__file__).resolve().parents[1]
CASES = REPO / "tests" / "cases"
MACRO = "sky130A/libs.ref/sky130_sram_macros/spice/sky130_sram_1kbyte_1rw1r_32x256_8.spice"
BITCELL = "sky130_fd_bd_sram__openram_dp_cell"
COUNTS = {"pull_down": 2, "pull_up": 1, "access": 2}
SINGLE = {"pull_down": 1, "pull_up": 1, "access": 1}


@pytest.fixture(scope="module")
def kit_text():
    # A missing kit fails here, through study.pdk_root(), rather than skipping
    netlist = study.pdk_root() / MACRO
    assert netlist.is_file(), f"kit netlist {netlist} not found"
    return cell.extract(netlist, BITCELL)


@pytest.fixture(scope="module")
def kit_cell(kit_text):
    return cell.parse(kit_text, BITCELL, "VDD", "GND", ("Q", "Q_bar"), COUNTS)


def mixed_text():
    return cell.extract(CASES / "mixed_orientation_cell.sp", "MIXED_LATCH")


def names(devices):
    return sorted(device.name for device in devices)


# ----------------------------------------------------------------------------
# Kit bitcell
# ----------------------------------------------------------------------------
def test_kit_roles(kit_cell):
    assert kit_cell.nodes == ("Q", "Q_bar")
    assert (kit_cell.supply, kit_cell.ground) == ("VDD", "GND")
    assert kit_cell.ports == ("BL0", "BR0", "BL1", "BR1", "WL0", "WL1", "VDD", "GND")
    assert names(kit_cell.by_role("pull_down", "Q")) == ["X1", "X2"]
    assert names(kit_cell.by_role("pull_down", "Q_bar")) == ["X5", "X6"]
    assert names(kit_cell.by_role("pull_up", "Q")) == ["X9"]
    assert names(kit_cell.by_role("pull_up", "Q_bar")) == ["X8"]
    assert names(kit_cell.by_role("access", "Q")) == ["X0", "X3"]
    assert names(kit_cell.by_role("access", "Q_bar")) == ["X4", "X7"]
    assert names(kit_cell.by_role("tap")) == ["X10", "X11", "X14", "X15"]
    assert names(kit_cell.by_role("dummy")) == ["X12", "X13"]
    assert kit_cell.access == {"WL0": {"Q": "BL0", "Q_bar": "BR0"}, "WL1": {"Q": "BL1", "Q_bar": "BR1"}}


def test_kit_device_values(kit_cell):
    x1, = [device for device in kit_cell.devices if device.name == "X1"]
    assert x1.pins == ("GND", "Q_bar", "Q", "GND")
    assert (x1.kind, x1.w, x1.l, x1.mult, x1.other) == ("nfet", 0.21, 0.15, 1, "GND")
    x10, = [device for device in kit_cell.devices if device.name == "X10"]
    assert (x10.w, x10.l, x10.node, x10.other) == (0.21, 0.08, "", "")
    assert [device.name for device in kit_cell.devices][:2] == ["X0", "X4"]


def test_kit_stage(tmp_path):
    bitcell = study.load(REPO / "studies" / "sky130_bitcell.toml")
    result = cell.stage(bitcell, tmp_path)
    folder = tmp_path / "cell" / bitcell.name
    assert cell.netlist_path(bitcell, tmp_path) == folder / f"{BITCELL}.sp"
    assert cell.source_of(folder / f"{BITCELL}.sp") == str(bitcell.macro_netlist)
    assert len(tables.read(folder / "devices.csv", "devices")) == len(result.devices) == 16


def test_studies_keep_their_own_cell(tmp_path):
    # Two studies of other macros in one build leave two netlists, each naming its source
    first = study.load(REPO / "studies" / "sky130_bitcell.toml")
    second = study.load(REPO / "studies" / "sky130_bitcell_1rw1r_32x256.toml")
    cell.stage(first, tmp_path)
    cell.stage(second, tmp_path)
    assert cell.source_of(cell.netlist_path(first, tmp_path)) == str(first.macro_netlist)
    assert cell.source_of(cell.netlist_path(second, tmp_path)) == str(second.macro_netlist)

    bare = tmp_path / "bare.sp"
    bare.write_text(cell.netlist_path(first, tmp_path).read_text().split("\n", 2)[2])
    with pytest.raises(OnqritError, match="has no '\\* Source:' header line"):
        cell.source_of(bare)


def test_wrong_count(kit_text):
    counts = dict(COUNTS, pull_down=3)
    with pytest.raises(OnqritError) as error:
        cell.parse(kit_text, BITCELL, "VDD", "GND", ("Q", "Q_bar"), counts)
    message = str(error.value)
    assert f"cell {BITCELL}:" in message
    assert "storage node Q has 2 pull_down devices, expected 3" in message
    assert "storage node Q_bar has 2 pull_down devices, expected 3" in message


# ----------------------------------------------------------------------------
# Mixed orientation, other rail names
# ----------------------------------------------------------------------------
def test_mixed_orientation():
    latch = cell.parse(mixed_text(), "mixed_latch", "vpwr", "vgnd", ("q", "qb"), SINGLE)
    assert latch.name == "mixed_latch" and latch.ports == ("BL", "BLB", "WL", "VPWR", "VGND")
    assert latch.text.startswith(".subckt mixed_latch") and latch.text.endswith(".ends mixed_latch\n")
    assert latch.nodes == ("Q", "QB")
    assert (latch.supply, latch.ground) == ("VPWR", "VGND")
    roles = {device.name: (device.role, device.node, device.other) for device in latch.devices}
    assert roles == {
        "Xpd_q": ("pull_down", "Q", "VGND"),
        "Mpd_qb": ("pull_down", "QB", "VGND"),
        "xpu_q": ("pull_up", "Q", "VPWR"),
        "mpu_qb": ("pull_up", "QB", "VPWR"),
        "Xpg_q": ("access", "Q", "BL"),
        "Xpg_qb": ("access", "QB", "BLB"),
    }
    assert latch.access == {"WL": {"Q": "BL", "QB": "BLB"}}
    mpu_qb, = latch.by_role("pull_up", "qb")
    assert (mpu_qb.pins, mpu_qb.kind, mpu_qb.w) == (("qb", "q", "Vpwr", "VPWR"), "pfet", 0.42)
    assert latch.by_role("access", "Q")[0].mult == 2


# ----------------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------------
def test_missing_netlist(tmp_path):
    with pytest.raises(OnqritError, match="netlist .*absent.spice not found"):
        cell.extract(tmp_path / "absent.spice", BITCELL)


def test_cell_not_in_netlist():
    with pytest.raises(OnqritError, match="subcircuit nokit_cell not found"):
        cell.extract(CASES / "mixed_orientation_cell.sp", "nokit_cell")


def test_node_not_in_cell():
    with pytest.raises(OnqritError, match="storage node Qx does not occur in the cell"):
        cell.parse(mixed_text(), "mixed_latch", "VPWR", "VGND", ("Q", "Qx"), SINGLE)


def test_node_is_port():
    with pytest.raises(OnqritError, match="storage node BL is a port, not an internal net"):
        cell.parse(mixed_text(), "mixed_latch", "VPWR", "VGND", ("Q", "BL"), SINGLE)


BAD_LINES = [
    ("Xbad Q QB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15", "expected drain, gate, source, body and model, found 3 names"),
    ("Xbad Q WL BL VGND sky130_fd_pr__nfet_01v8 w=wide l=0.15", "W=wide is not a plain number"),
    ("Xbad Q WL QB VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15", "device Xbad joins both storage nodes"),
    ("Xbad Q WL BL VGND sky130_fd_pr__res_generic_po w=0.42 l=0.15", "neither an nfet nor a pfet"),
    ("Xbad BL WL BLB VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15", "touches no storage node and its gate WL"),
    ("Xbad Q QB VGND VGND sky130_fd_pr__pfet_01v8 w=0.42 l=0.15", "pull_down of Q and must be an nfet"),
    ("Xbad Q Q VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15", "with its gate on Q, not on QB"),
    ("Xbad Q VGND BL VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15", "gate VGND is not a wordline port"),
    ("R1 Q VGND 1k", "element line 'R1 Q VGND 1k' is not a transistor"),
    ("Xbad Q WL BL VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 mult=2", "mult=2 is refused, because"),
    ("Xbad Q WL BL VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 mult=one", "MULT=one is not a plain number"),
]


@pytest.mark.parametrize("line, message", BAD_LINES)
def test_bad_device_line(line, message):
    text = mixed_text().replace(".ends", line + "\n.ends")
    with pytest.raises(OnqritError, match="cell mixed_latch: .*" + message):
        cell.parse(text, "mixed_latch", "VPWR", "VGND", ("Q", "QB"), SINGLE)


# ----------------------------------------------------------------------------
# Outputs
# ----------------------------------------------------------------------------
def test_write(tmp_path):
    latch = cell.parse(mixed_text(), "mixed_latch", "VPWR", "VGND", ("Q", "QB"), SINGLE)
    netlist = cell.write(latch, tmp_path)
    assert netlist == tmp_path / "mixed_latch.sp"
    assert latch.text in netlist.read_text()
    rows = tables.read(tmp_path / "devices.csv", "devices")
    assert [row["role"] for row in rows] == ["pull_down"] * 2 + ["pull_up"] * 2 + ["access"] * 2
    assert rows[0] == {
        "cell": "mixed_latch", "device": "Xpd_q", "model": "sky130_fd_pr__nfet_01v8",
        "netlist_model": "sky130_fd_pr__nfet_01v8", "kind": "nfet",
        "w_um": 0.42, "l_um": 0.15, "mult": 1, "role": "pull_down", "node": "Q", "other": "VGND",
    }
    assert "Legacy model" not in netlist.read_text()


def test_legacy_model_renamed(tmp_path):
    legacy, current = "SKY130_FD_PR__SPECIAL_PFET_PASS", "sky130_fd_pr__special_pfet_latch"
    dummy = "Xdummy Q WL Q VPWR {} w=0.14 l=0.08 mult=1 $ was sky130_fd_pr__special_pfet_pass"
    text = mixed_text().replace(".ends", dummy.format(legacy) + "\n.ends")
    latch = cell.parse(text, "mixed_latch", "VPWR", "VGND", ("Q", "QB"), SINGLE)

    # The inline comment keeps the legacy name and is not counted as a use
    assert dummy.format(current) in latch.text
    assert cell.renamed(latch) == {(legacy, current): ["Xdummy"]}

    netlist = cell.write(latch, tmp_path)
    assert f"* Legacy model {legacy} written as {current} (Xdummy)\n" in netlist.read_text()
    row = tables.read(tmp_path / "devices.csv", "devices")[-1]
    assert (row["device"], row["model"], row["netlist_model"], row["role"]) == ("Xdummy", current, legacy, "dummy")


def test_write_refuses_garbled_row(tmp_path):
    latch = cell.parse(mixed_text(), "mixed_latch", "VPWR", "VGND", ("Q", "QB"), SINGLE)
    garbled = dataclasses.replace(latch.devices[0], role="driver")
    latch = dataclasses.replace(latch, devices=(garbled,) + latch.devices[1:])
    with pytest.raises(OnqritError, match='table devices: 0/role: "driver" is not one of'):
        cell.write(latch, tmp_path / "cell")
    assert not (tmp_path / "cell").exists()
