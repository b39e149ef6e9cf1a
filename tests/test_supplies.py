# ----------------------------------------------------------------------------
# test_supplies.py  Supply points, Liberty nominal and the supply table
# ----------------------------------------------------------------------------
import tomllib
from decimal import ROUND_HALF_UP, Decimal
from pathlib import Path

import pytest

from onqrit import study, supplies, tables
from onqrit.errors import OnqritError

REPO = Path(__file__).resolve().parents[1]
CASES = REPO / "tests" / "cases"
NFET = "sky130_fd_pr__special_nfet_latch"
PFET = "sky130_fd_pr__special_pfet_latch"


def vth_rows(pull_down, pull_up, vds=1.8, temp_c=25.0):
    flag = "" if -40 <= temp_c <= 125 else study.TEMP_REASON
    common = {"method": "constant_current", "temp_c": temp_c, "extrapolated": bool(flag), "flag": flag}
    return [
        dict(common, model=NFET, kind="nfet", roles="pull_down access", devices="X0 X1 X2 X3 X4 X5 X6 X7",
             w_um=0.21, l_um=0.15, netlist_l_um=0.15, vds_v=vds, vth_v=pull_down),
        dict(common, model=PFET, kind="pfet", roles="pull_up", devices="X8 X9",
             w_um=0.14, l_um=0.15, netlist_l_um=0.15, vds_v=-vds, vth_v=pull_up),
    ]


def by_hand(pull_down, pull_up, nominal):
    step = Decimal("0.01")
    vth_max = max(abs(Decimal(str(pull_down))), abs(Decimal(str(pull_up))))
    nt = (vth_max + Decimal("0.10")).quantize(step, rounding=ROUND_HALF_UP)
    mid = ((nt + Decimal(nominal)) / 2).quantize(step, rounding=ROUND_HALF_UP)
    return nt, mid


def volts(found):
    return (found.nt, found.mid, found.nom)


# ----------------------------------------------------------------------------
# Points
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("pull_down, pull_up, nt, mid", [
    (0.5738383, -0.8444376, "0.94", "1.37"),
    (0.5738383, -0.8449999, "0.94", "1.37"),   # 0.9449999 rounds down
    (0.5738383, -0.845, "0.95", "1.38"),       # 0.945 and 1.375 are half steps
    (0.5738383, -0.8450001, "0.95", "1.38"),
    (0.5738383, -0.8349999, "0.93", "1.37"),   # 1.365 is a half step
])
def test_points(pull_down, pull_up, nt, mid):
    found = supplies.points(vth_rows(pull_down, pull_up), "1.8")
    assert volts(found) == (Decimal(nt), Decimal(mid), Decimal("1.8"))
    assert (found.nt, found.mid) == by_hand(pull_down, pull_up, "1.8")


def test_larger_magnitude_wins():
    # The pfet Vth is negative, so a signed maximum would pick the wrong row
    assert supplies.points(vth_rows(0.6, -0.8), "1.8").vth_max == Decimal("0.8")
    assert supplies.points(vth_rows(0.8, -0.6), "1.8").vth_max == Decimal("0.8")
    assert supplies.points(vth_rows(0.85, -0.84), "1.8").nt == Decimal("0.95")
    assert supplies.points(vth_rows(0.84, -0.85), "1.8").nt == Decimal("0.95")


def test_order_limits():
    assert volts(supplies.points(vth_rows(0.5, -1.68), "1.8"))[:2] == (Decimal("1.78"), Decimal("1.79"))
    with pytest.raises(OnqritError, match="V_MID 1.80 V is not below V_NOM 1.8 V"):
        supplies.points(vth_rows(0.5, -1.69), "1.8")
    with pytest.raises(OnqritError, match="V_NT 1.80 V is not below V_MID 1.80 V"):
        supplies.points(vth_rows(0.5, -1.70), "1.8")
    with pytest.raises(OnqritError, match="V_NT 1.85 V is not below V_MID 1.83 V"):
        supplies.points(vth_rows(1.75, -0.5), "1.8")
    with pytest.raises(OnqritError, match="at or below Vth_max"):
        supplies.check_order(Decimal("0.95"), Decimal("0.95"), Decimal("1.38"), Decimal("1.8"))


def test_bad_vth_rows():
    rows = vth_rows(0.57, -0.84)
    with pytest.raises(OnqritError, match="no constant_current row for pull_up"):
        supplies.points(rows[:1], "1.8")
    with pytest.raises(OnqritError, match="Vds"):
        supplies.points(vth_rows(0.57, -0.84, vds=0.05), "1.8")
    with pytest.raises(OnqritError, match="vth_v 'garbled' is not a number"):
        supplies.points([rows[0], dict(rows[1], vth_v="garbled")], "1.8")
    with pytest.raises(OnqritError, match="vth_v None is not a number"):
        supplies.points([rows[0], dict(rows[1], vth_v=None)], "1.8")
    with pytest.raises(OnqritError, match=r"row sky130_fd_pr__special_pfet_latch \(pull_up\): \|Vds\|"):
        supplies.points([rows[0], dict(rows[1], vds_v=-0.05)], "1.8")


# ----------------------------------------------------------------------------
# Liberty nominal
# ----------------------------------------------------------------------------
def test_nominal_voltage():
    assert supplies.nominal_voltage(CASES / "liberty_nominal.lib") == Decimal("1.2")


@pytest.mark.parametrize("name, message", [
    ("liberty_no_nominal.lib", "has no nom_voltage"),
    ("liberty_garbled_nominal.lib", "'1.8.0' is not a positive number"),
    ("absent.lib", "not found"),
])
def test_bad_liberty(name, message):
    path = CASES / name
    with pytest.raises(OnqritError, match=message) as error:
        supplies.nominal_voltage(path)
    assert str(path) in str(error.value)


def test_kit_liberty():
    bitcell = study.load(REPO / "studies" / "sky130_bitcell.toml")
    assert supplies.nominal_voltage(bitcell.liberty) == Decimal("1.8")


# ----------------------------------------------------------------------------
# Supply table
# ----------------------------------------------------------------------------
def test_table(tmp_path):
    rows = vth_rows(0.5738383, -0.8444376)
    found = supplies.points(rows, Decimal("1.8"))
    table = supplies.table_rows(found, rows, "macro_TT_1p8V_25C.lib", 25.0, ("nom",))
    assert [(row["point"], row["vdd_v"], row["simulated"]) for row in table] == [
        ("nt", 0.94, False), ("mid", 1.37, False), ("nom", 1.8, True)]
    assert table[2]["source"] == "macro_TT_1p8V_25C.lib nom_voltage 1.8"
    assert PFET in table[0]["source"] and "-0.844438" in table[0]["source"]
    assert all(row["vth_max_v"] == 0.8444376 and not row["extrapolated"] for row in table)

    path = supplies.write_table(table, tmp_path / "supplies.csv")
    assert tables.read(path, "supplies") == table
    with pytest.raises(OnqritError, match="table supplies"):
        supplies.write_table(table[::-1], tmp_path / "reversed.csv")


def test_table_hot(tmp_path):
    rows = vth_rows(0.52, -0.78, temp_c=150.0)
    table = supplies.table_rows(supplies.points(rows, "1.8"), rows, "macro.lib", 150.0, ("nom",))
    assert all(row["extrapolated"] and row["flag"] == study.TEMP_REASON for row in table)
    assert tables.read(supplies.write_table(table, tmp_path / "supplies.csv"), "supplies") == table


def test_stage(tmp_path):
    bitcell = study.load(REPO / "studies" / "sky130_bitcell.toml")
    found, table, placing = supplies.stage(bitcell, vth_rows(0.5738383, -0.8444376), tmp_path)
    assert volts(found) == (Decimal("0.94"), Decimal("1.37"), Decimal("1.8"))
    assert [row["vth_v"] for row in placing] == [0.5738383, -0.8444376]
    assert (tmp_path / "supplies.csv").is_file()
    with pytest.raises(OnqritError, match="no constant_current row of a pull-down or pull-up"):
        supplies.stage(bitcell, vth_rows(0.57, -0.84, temp_c=85.0), tmp_path)


def test_selection_of_the_device_table():
    # Only the drawn length at the study temperature and |Vds| = V_NOM places the points
    rows = vth_rows(0.5738383, -0.8444376)
    others = [
        dict(rows[1], l_um=0.1275, vth_v=-0.9),
        dict(rows[1], temp_c=-40.0, vth_v=-0.95),
        dict(rows[1], vds_v=-0.05, vth_v=-0.92),
        dict(rows[1], method="max_gm", vds_v=-0.05, vth_v=-0.93),
        dict(rows[0], roles="tap", netlist_l_um=0.08, l_um=0.08, vth_v=0.99),
    ]
    for table in (rows + others, others + rows):
        chosen = supplies.select(table, 25.0, Decimal("1.8"))
        assert sorted(row["vth_v"] for row in chosen) == [-0.8444376, 0.5738383]
        assert supplies.points(chosen, "1.8").nt == Decimal("0.94")


# ----------------------------------------------------------------------------
# signoff corner file
# ----------------------------------------------------------------------------
def test_corner_file_text():
    rows = vth_rows(0.5738383, -0.8444376)
    table = supplies.table_rows(supplies.points(rows, Decimal("1.8")), rows, "macro.lib", 25.0,
                                ("nt", "mid", "nom"))
    text = supplies.corners_text(table, rows, "sky130_bitcell_ci-0123abcd")
    assert "Generated by onqrit supplies.py from run sky130_bitcell_ci-0123abcd" in text
    corners = tomllib.loads(text)["corner"]
    assert [(corner["name"], corner["vdd"], corner["process"]) for corner in corners] == [
        ("tt_nt_0p94v_25c", 0.94, "tt"), ("tt_mid_1p37v_25c", 1.37, "tt"), ("tt_nom_1p80v_25c", 1.8, "tt")]


def test_committed_corner_file_recomputed_from_its_vth_table():
    # The points are worked out here from the Vth values in the file's header,
    # in decimal, with the rules of the supply table
    path = REPO / "signoff" / "bitcell.corners.toml"
    text = path.read_text()
    vth = [Decimal(line.split("=")[1].strip()) for line in text.splitlines() if "vth_v =" in line]
    assert len(vth) == 2
    vth_max = max(abs(value) for value in vth)
    nt = (vth_max + Decimal("0.10")).quantize(Decimal("0.01"), rounding=ROUND_HALF_UP)
    nom = Decimal("1.8")
    mid = ((nt + nom) / 2).quantize(Decimal("0.01"), rounding=ROUND_HALF_UP)
    corners = tomllib.loads(text)["corner"]
    assert [Decimal(repr(corner["vdd"])) for corner in corners] == [nt, mid, nom]
    assert all(corner["temp"] == 25 and corner["process"] == "tt" for corner in corners)
