# ----------------------------------------------------------------------------
# test_macros.py  The bitcell of every sky130 SRAM macro netlist
# ----------------------------------------------------------------------------
import re
from decimal import Decimal
from pathlib import Path

import pytest

from onqrit import cell, runner, strike, study, supplies, tables, write
from onqrit.errors import OnqritError

REPO = Path(__file__).resolve().parents[1]
STUDIES = REPO / "studies"
BITCELL = "sky130_fd_bd_sram__openram_dp_cell"
DEFAULT = "sky130_sram_1kbyte_1rw1r_32x256_8"
LOWER_CASE = "sram_1rw1r_32_256_8_sky130"
LEGACY = "sky130_fd_pr__special_pfet_pass"
CURRENT = "sky130_fd_pr__special_pfet_latch"
KIT_MODELS = "sky130A/libs.ref/sky130_fd_pr/spice"
V_NOM = 1.8

# Study file, port 1 taps and dummies of each macro
UPPER_TAPS = ["X10", "X11", "X14", "X15"]
MACROS = {
    DEFAULT:                             ("sky130_bitcell.toml", UPPER_TAPS, ["X12", "X13"]),
    "sky130_sram_1kbyte_1rw1r_8x1024_8": ("sky130_bitcell_8x1024.toml", UPPER_TAPS, ["X12", "X13"]),
    "sky130_sram_2kbyte_1rw1r_32x512_8": ("sky130_bitcell_32x512.toml", UPPER_TAPS, ["X12", "X13"]),
    LOWER_CASE:                          ("sky130_bitcell_1rw1r_32x256.toml", [], ["X10", "X11", "X12", "X14"]),
}


def load(macro):
    loaded = study.load(STUDIES / MACROS[macro][0])
    assert loaded.macro_netlist.name == f"{macro}.spice"
    return loaded


def lower_case_text():
    loaded = load(LOWER_CASE)
    return cell.extract(loaded.macro_netlist, loaded.cell), loaded


def parse_lower_case(text, loaded):
    return cell.parse(text, loaded.cell, loaded.supply_net, loaded.ground_net, loaded.nodes, loaded.role_counts)


def names(devices):
    return sorted(device.name for device in devices)


def statements(path):
    return [line for line in Path(path).read_text().splitlines() if line.strip() and not line.startswith("*")]


# ----------------------------------------------------------------------------
# Stage 1 on every macro
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("macro", sorted(MACROS))
def test_stage_reads_every_macro(macro, tmp_path):
    loaded = load(macro)
    _, taps, dummies = MACROS[macro]
    drawn = cell.stage(loaded, tmp_path)

    for node in ("Q", "Q_bar"):
        assert len(drawn.by_role("pull_down", node)) == 2
        assert len(drawn.by_role("pull_up", node)) == 1
        assert len(drawn.by_role("access", node)) == 2
    assert names(drawn.by_role("tap")) == taps
    assert names(drawn.by_role("dummy")) == dummies
    assert {wordline.lower() for wordline in drawn.access} == {"wl0", "wl1"}

    netlist = cell.netlist_path(loaded, tmp_path)
    rows = tables.read(netlist.parent / "devices.csv", "devices")
    assert [row["device"] for row in rows] == [device.name for device in drawn.devices]
    assert LEGACY not in " ".join(statements(netlist)).lower()
    assert all(row["model"] != LEGACY for row in rows)

    legacy = sorted(row["device"] for row in rows if row["netlist_model"] == LEGACY)
    assert all(row["model"] == row["netlist_model"] for row in rows if row["device"] not in legacy)
    if macro == LOWER_CASE:
        assert legacy == ["X10", "X11"]
        assert all(row["model"] == CURRENT and row["kind"] == "pfet" for row in rows if row["device"] in legacy)
        assert f"* Legacy model {LEGACY} written as {CURRENT} (X10 X11)" in netlist.read_text()
    else:
        assert legacy == []
        assert "Legacy model" not in netlist.read_text()


def test_written_lower_case_cell_parses_again(tmp_path):
    # The signoff bench parses the written netlist, which then names no legacy model
    loaded = load(LOWER_CASE)
    drawn = cell.stage(loaded, tmp_path)
    written = cell.netlist_path(loaded, tmp_path).read_text()
    again = parse_lower_case(written[written.lower().index(".subckt"):], loaded)
    assert [(device.name, device.role, device.model) for device in again.devices] == [
        (device.name, device.role, device.model) for device in drawn.devices
    ]
    assert all(device.netlist_model == device.model for device in again.devices)
    assert cell.renamed(again) == {}


# ----------------------------------------------------------------------------
# The kit's own statements behind the table and the mult rule
# ----------------------------------------------------------------------------
def subcircuit(path, name):
    text = cell.extract(path, name)
    return cell._statements(text)[1:-1]


@pytest.mark.parametrize("legacy, current", sorted(cell.LEGACY_MODELS.items()))
def test_kit_keeps_legacy_wrapper(legacy, current):
    path = study.pdk_root() / KIT_MODELS / f"{current}.pm3.spice"
    assert path.is_file(), f"kit model file {path} not found"
    body = subcircuit(path, legacy)
    instances = [line for line in body if line[0].lower() == "x"]
    assert len(instances) == 1 and instances[0].split()[-1] == current
    assert re.search(rf'"{legacy.removeprefix("sky130_fd_pr__")}" was incorrect nomenclature',
                     path.read_text())


@pytest.mark.parametrize("model", ["sky130_fd_pr__special_nfet_latch", CURRENT])
def test_kit_latch_reads_mult_in_mismatch_only(model):
    path = study.pdk_root() / KIT_MODELS / f"{model}.pm3.spice"
    body = subcircuit(path, model)
    device, = [line for line in body if line[0].lower() == "m"]
    assert not re.search(r"\b(mult|m)\s*=", device, re.IGNORECASE)

    found = 0
    for line in body:
        if line.lower().startswith(".param"):
            continue
        bare = len(re.findall(r"(?<![\w])mult(?![\w])", line))
        assert bare == line.count("sqrt(l*w*mult)"), line
        found += bare
    assert found > 0


# ----------------------------------------------------------------------------
# Refused and unknown names
# ----------------------------------------------------------------------------
def test_mult_above_one_is_refused():
    text, loaded = lower_case_text()
    line = "X1 gnd Q_bar Q gnd sky130_fd_pr__special_nfet_latch W=0.21 L=0.15 m=1 mult=1"
    assert line in text
    with pytest.raises(OnqritError, match=r"device line 'X1 .*': mult=2 is refused, because the kit's latch "
                                          r"models read mult only in their mismatch terms"):
        parse_lower_case(text.replace(line, line.replace("mult=1", "mult=2")), loaded)


def test_unknown_legacy_name_is_left_as_written():
    text, loaded = lower_case_text()
    unknown = "sky130_fd_pr__special_pmos_pass"
    drawn = parse_lower_case(text.replace(LEGACY, unknown), loaded)
    x10, = [device for device in drawn.devices if device.name == "X10"]
    assert (x10.model, x10.netlist_model, x10.kind) == (unknown, unknown, "pfet")
    assert drawn.text.count(unknown) == 2 and CURRENT + " L=0.08" not in drawn.text
    assert cell.renamed(drawn) == {}


def test_legacy_name_outside_model_position_is_refused():
    text, loaded = lower_case_text()
    line = "X12 bl1 gnd bl1 gnd sky130_fd_pr__special_nfet_latch W=0.21 L=0.08 m=1 mult=1"
    assert line in text
    with pytest.raises(OnqritError, match="legacy model names .* occur 3 times, but 2 devices use them"):
        parse_lower_case(text.replace(line, line.replace("bl1", LEGACY, 1)), loaded)


# ----------------------------------------------------------------------------
# Nominal strike deck at V_NOM
# ----------------------------------------------------------------------------
def nominal(macro, runs):
    loaded = load(macro)
    assert supplies.nominal_voltage(loaded.liberty) == Decimal(str(V_NOM))
    drawn = cell.stage(loaded, runs)
    netlist = str(cell.netlist_path(loaded, runs))
    models = strike.models_line(loaded)

    probe = write.render(drawn, models=models, netlist=netlist, vdd=V_NOM, temp_c=loaded.temp_c,
                         reltol=loaded.reltol, write_wordline=loaded.write_wordline)
    measured = runner.run_one(probe, runs / "runs")
    assert measured.ok, measured.reason
    timing = strike.timing_measured(write.figures(measured.values, "write", V_NOM), V_NOM, loaded)

    case_list = strike.cases(drawn.nodes)
    deck = strike.render(drawn, models=models, netlist=netlist, timing=timing, temp_c=loaded.temp_c,
                         reltol=loaded.reltol, write_wordline=loaded.write_wordline, case_list=case_list)
    result = runner.run_one(deck, runs / "runs")
    assert result.ok, result.reason
    return {outcome.case.name: outcome for outcome in strike.outcomes(result.values, case_list)}


# Fields of the default macro's study that its write and strike decks read
DECK_FIELDS = ("pdk_root", "pdk", "models", "section", "macro_netlist", "liberty", "cell", "supply_net",
               "ground_net", "nodes", "write_wordline", "role_counts", "temp_c", "tau_a", "tau_b", "reltol")


@pytest.fixture(scope="module")
def default_nominal(kit_cell, kit_nominal):
    # The CI study draws the default macro's bitcell too, and its decks at
    # V_NOM are shared with test_write.py
    loaded, drawn = kit_cell[:2]
    assert all(getattr(loaded, name) == getattr(load(DEFAULT), name) for name in DECK_FIELDS)
    assert supplies.nominal_voltage(loaded.liberty) == Decimal(str(V_NOM))
    measured, _, result = kit_nominal
    assert measured.ok, measured.reason
    assert result.ok, result.reason
    case_list = strike.cases(drawn.nodes)
    return {outcome.case.name: outcome for outcome in strike.outcomes(result.values, case_list)}


def test_lower_case_macro_matches_default_qcrit(default_nominal, tmp_path):
    found = nominal(LOWER_CASE, tmp_path)
    assert sorted(found) == sorted(default_nominal) == ["nmos_q", "nmos_q_bar", "pmos_q", "pmos_q_bar"]

    # Both cores are the same devices, and the port 1 taps or dummies sit on
    # bitlines held at the supply. Each Qcrit is the middle of a bracket no
    # wider than the bisection resolution (0.2% of the upper end), and the
    # two decks step differently, which the timestep margin of 0.5% covers.
    for name, base in default_nominal.items():
        outcome = found[name]
        assert base.ok and outcome.ok, (name, base.status, outcome.status)
        resolution = max(strike.RESOLUTION_REL * base.q_hi, strike.RESOLUTION_ABS)
        assert abs(outcome.qcrit - base.qcrit) <= resolution + strike.MARGIN * base.qcrit, name
