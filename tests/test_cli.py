# ----------------------------------------------------------------------------
# test_cli.py  Command line: bad input and a whole study out of range
# ----------------------------------------------------------------------------
import contextlib
import csv
import io
import os
import shutil
import subprocess
import sys
from pathlib import Path
from unittest import mock

import pytest

from onqrit import cli

REPO = Path(__file__).resolve().parents[1]
CI_STUDY = REPO / "studies" / "sky130_bitcell_ci.toml"
TEMP_REASON = "temperature outside -40 to 125 C"
MACRO = "sky130_sram_1kbyte_1rw1r_32x256_8.spice"
DEFAULT_STUDY = REPO / "studies" / "sky130_bitcell.toml"


def onqrit(arguments, tmp_path, **environment):
    env = dict(os.environ, PYTHONPATH=str(REPO))
    for key, value in environment.items():
        if value is None:
            env.pop(key, None)
        else:
            env[key] = value
    return subprocess.run([sys.executable, "-m", "onqrit", *arguments], cwd=tmp_path, env=env,
                          capture_output=True, text=True, timeout=600)


def onqrit_in_process(arguments, tmp_path, **environment):
    """The command line in this worker's own interpreter, with the exit status and stderr of onqrit().

    A new interpreter takes some 2 s to import the package, which is most of
    a check that fails on its input.
    """
    errors = io.StringIO()
    with mock.patch.dict(os.environ), contextlib.chdir(tmp_path), contextlib.redirect_stderr(errors):
        for key, value in environment.items():
            if value is None:
                os.environ.pop(key, None)
            else:
                os.environ[key] = value
        status = cli.main(arguments)
    return subprocess.CompletedProcess(arguments, status, "", errors.getvalue())


def study_file(tmp_path, old=None, new=None, source=CI_STUDY):
    text = source.read_text()
    if old is not None:
        assert old in text
        text = text.replace(old, new)
    path = tmp_path / "study.toml"
    path.write_text(text)
    return path


# ----------------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("environment, message", [
    ({"PDK_ROOT": None}, "PDK_ROOT is not set"),
    ({"PDK_ROOT": "nokit"}, "is not a folder"),
])
def test_bad_pdk_root(environment, message, tmp_path):
    if environment["PDK_ROOT"] is not None:
        environment = {"PDK_ROOT": str(tmp_path / environment["PDK_ROOT"])}
    done = onqrit_in_process(["cell", str(study_file(tmp_path))], tmp_path, **environment)
    assert done.returncode == 2 and message in done.stderr


@pytest.mark.parametrize("old, new, message", [
    ("sky130_sram_1kbyte_1rw1r_32x256_8.spice", "nokit_macro.spice", "macro netlist"),
    ('name           = "sky130_fd_bd_sram__openram_dp_cell"', 'name = "nokit_cell"',
     "subcircuit nokit_cell not found"),
    ("tau_b_ps = 50", "tau_b_ps = 200", "must be below tau_a_ps"),
    ("tau_b_ps = 50", "tau_b_ps = 250", "must be below tau_a_ps"),
    ("tau_b_ps = 50", "tau_b_ps = 0", "must be positive"),
    ("tau_a_ps = 200", "tau_a_ps = -200", "must be positive"),
    ('supplies = ["nt", "mid", "nom"]', 'supplies = ["low"]', "supplies must be taken"),
    ('reports = "reports"', 'reports = "/tmp/reports"', "must be relative and inside the project"),
    ('reports = "reports"', 'reports = "../reports"', "must be relative and inside the project"),
    ('reports = "reports"', 'reports = "build/reports"', "lies in build/"),
    ('reports = "reports"', 'report = "reports"', "unknown keys ['report']"),
    ('reports = "reports"', 'reports = 1', "'reports' must be str"),
    ("samples   = 100", "samples   = 49", "samples must lie from 50 to 10,000, got 49"),
    ("samples   = 100", "samples   = 10001", "samples must lie from 50 to 10,000, got 10001"),
    ("samples   = 100", "samples   = 100.0", "'samples' must be int"),
    ("seed_base = 100001\n", "", "missing key 'seed_base'"),
    ("seed_base = 100001", "seed_base = 0", "seed_base must be a positive integer"),
    ("seed_base = 100001", "seed_base = 2147483600", "exceeds ngspice's largest seed"),
    ('cases     = ["nmos_q", "pmos_q"]', 'cases     = ["nmos_q", "nokit_q"]', "cases must be distinct names"),
    ('cases     = ["nmos_q", "pmos_q"]', 'cases     = ["nmos_q", "nmos_q"]', "cases must be distinct names"),
    ('cases     = ["nmos_q", "pmos_q"]', 'cases     = ["pmos_q"]', "cases must hold nmos_q"),
    ("[montecarlo]", "[monte_carlo]", "missing table [montecarlo]"),
    ("cases     =", "seeds = 1\ncases     =", "unknown keys ['seeds']"),
])
def test_bad_study(old, new, message, tmp_path):
    done = onqrit_in_process(["cell", str(study_file(tmp_path, old, new))], tmp_path)
    assert done.returncode == 2 and message in done.stderr


LIBERTY = 'liberty = "libs.ref/sky130_sram_macros/lib/sky130_sram_1kbyte_1rw1r_32x256_8_TT_1p8V_25C.lib"'
MODELS = 'models  = "libs.tech/combined/sky130.lib.spice"'
CASES = REPO / "tests" / "cases"
STAND_INS = f'models = "{CASES / "level1_latch_lib.spice"}"'


@pytest.mark.parametrize("liberty, message", [
    ("liberty_no_nominal.lib", "has no nom_voltage"),
    ("liberty_low_nominal.lib", "so the supply is at or below the constant-current Vth"),
])
def test_bad_supply_inputs(liberty, message, tmp_path):
    # Absolute paths in the study file take the Liberty file and the model
    # library from outside the kit. The level-1 stand-ins load in a fraction
    # of the kit's 5 s per deck, and the check of the supply needs no more.
    path = study_file(tmp_path, LIBERTY, f'liberty = "{CASES / liberty}"')
    text = path.read_text()
    assert MODELS in text
    path.write_text(text.replace(MODELS, STAND_INS))
    done = onqrit_in_process(["study", str(path)], tmp_path)
    assert done.returncode == 2 and message in done.stderr


def test_model_missing_from_the_kit(tmp_path):
    # The kit's cell with its pfets renamed, written at run time so that no kit file is kept here
    macro = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.ref" / "sky130_sram_macros" / "spice" / MACRO
    text = macro.read_text()
    start = text.index(".SUBCKT sky130_fd_bd_sram__openram_dp_cell ")
    cell = text[start:text.index(".ENDS", start) + len(".ENDS")]
    nokit = tmp_path / "nokit_macro.spice"
    nokit.write_text(cell.replace("sky130_fd_pr__special_pfet_latch", "nokit_fd_pr__special_pfet_latch") + "\n")

    path = study_file(tmp_path, f"libs.ref/sky130_sram_macros/spice/{MACRO}", str(nokit))
    done = onqrit_in_process(["study", str(path)], tmp_path)
    assert done.returncode == 2
    assert "nokit_fd_pr__special_pfet_latch.pm3.spice of nokit_fd_pr__special_pfet_latch not found" in done.stderr
    assert not list((tmp_path / "build").glob("results/*/*.csv"))


def test_missing_study_file(tmp_path):
    # One check of bad input goes through python -m onqrit, as a user runs it
    done = onqrit(["study", str(tmp_path / "none.toml")], tmp_path)
    assert done.returncode == 2 and "not found" in done.stderr


def test_ngspice_missing(tmp_path):
    done = onqrit_in_process(["study", str(study_file(tmp_path))], tmp_path,
                             ONQRIT_NGSPICE=str(tmp_path / "nongspice"))
    assert done.returncode == 2 and "ngspice" in done.stderr and "not found" in done.stderr


def test_bench_refuses_another_cell(tmp_path):
    path = study_file(tmp_path)
    assert onqrit_in_process(["cell", str(path)], tmp_path).returncode == 0
    written = tmp_path / "build" / "cell" / "sky130_bitcell_ci" / "sky130_fd_bd_sram__openram_dp_cell.sp"
    header = tmp_path / "header.spice"
    header.write_text("* models\n")
    cells = tmp_path / "cells.spice"
    environment = dict(SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(cells), SIGNOFF_DIR=str(tmp_path / "bench"),
                       SIGNOFF_VDD="1.8", SIGNOFF_TEMP="25")

    # signoff's netlist must reach the study's own cell netlist
    other = tmp_path / "other.sp"
    other.write_text(written.read_text())
    cells.write_text(f'.include "{other}"\n')
    done = onqrit_in_process(["bench", "nominal", "--study", str(path)], tmp_path, **environment)
    assert done.returncode == 2 and "does not reach the study's cell netlist" in done.stderr

    # and that netlist must come from the study's macro
    cells.write_text(f'.include "{written}"\n')
    written.write_text(written.read_text().replace("sky130_sram_1kbyte_1rw1r_32x256_8.spice",
                                                   "sram_1rw1r_32_256_8_sky130.spice"))
    done = onqrit_in_process(["bench", "nominal", "--study", str(path)], tmp_path, **environment)
    assert done.returncode == 2 and "was extracted from" in done.stderr and "run stage 1" in done.stderr


def test_bench_outside_signoff(tmp_path):
    done = onqrit_in_process(["bench", "nominal", "--study", str(study_file(tmp_path))], tmp_path,
                             SIGNOFF_HEADER=None)
    assert done.returncode == 2 and "SIGNOFF_HEADER is not set" in done.stderr


# ----------------------------------------------------------------------------
# A temperature outside -40 to 125 C is run and flagged
# ----------------------------------------------------------------------------
def test_hot_study_flags_every_row(tmp_path):
    # The study runs on the level-1 stand-ins for the latch devices, which take
    # a fraction of the kit's time. The flags, the publishing and the cache do
    # not depend on the models.
    path = study_file(tmp_path, "temp_c = 25", "temp_c = 150", source=DEFAULT_STUDY)
    text = path.read_text()
    assert MODELS in text
    # The level-1 stand-ins take no delvto, so the sensitivity stage and its
    # mapping are left out with the table
    text = text[:text.index("[sensitivity]")]
    path.write_text(text.replace('supplies = ["nt", "mid", "nom"]', 'supplies = ["nom"]').replace(MODELS, STAND_INS))
    done = onqrit(["study", str(path), "--last-stage", "nominal"], tmp_path)
    assert done.returncode == 0, done.stderr
    tables = list((tmp_path / "build" / "results").glob("*/*.csv"))
    assert {table.name for table in tables} == {"device_iv.csv", "device_vth.csv", "supplies.csv",
                                                "write_nominal.csv", "qcrit_nominal.csv"}
    for table in tables:
        with table.open() as handle:
            rows = list(csv.DictReader(handle))
        if table.name.startswith("device_"):
            # The device tables also hold the five temperatures of the kit's range
            assert {float(row["temp_c"]) for row in rows} == {-40, 0, 25, 85, 125, 150}
            hot = [row for row in rows if float(row["temp_c"]) == 150]
            assert all(TEMP_REASON not in row["flag"] for row in rows if float(row["temp_c"]) != 150)
        else:
            hot = rows
            assert all(float(row["temp_c"]) == 150 for row in rows)
        assert hot
        for row in hot:
            assert row["extrapolated"] == "true" and TEMP_REASON in row["flag"].split("; ")

    # A study without [publish] writes under build/ alone
    assert sorted(entry.name for entry in tmp_path.iterdir()) == ["build", "study.toml"]
    results, = (tmp_path / "build" / "results").iterdir()
    assert sorted(report.name for report in (tmp_path / "build" / "reports").iterdir()) == [
        f"{results.name}.md", f"{results.name}.times.md"]
    assert (results / "bitcell.corners.toml").is_file()

    # With [publish] but no --publish, the committed outputs are left as they
    # are. The runs come from the cache but for a truncated sweep output,
    # which is simulated again, and the study writes its tables.
    data = sorted((tmp_path / "build" / "runs").glob("*/dut0_l0_id_vd.dat"))[0]
    whole = data.read_text()
    data.write_text(whole[:1000])
    owner = tmp_path / "owner"
    owner.mkdir()
    (owner / "study.toml").write_text(path.read_text()
                                      + '\n[publish]\ncorners = "signoff/corners.toml"\nreports = "reports"\n')
    done = onqrit(["study", "study.toml", "--build", str(tmp_path / "build"), "--last-stage", "nominal"], owner)
    assert done.returncode == 0, done.stderr
    assert ", 0 cached" not in done.stderr
    assert "committed outputs of" in done.stderr and "left as they are" in done.stderr
    assert sorted(entry.name for entry in owner.iterdir()) == ["study.toml"]
    assert len(list((tmp_path / "build" / "reports").glob("*.times.md"))) == 1

    assert f"cached run {data.parent} of" in done.stderr and "is garbled" in done.stderr
    assert "expected 3439" in done.stderr
    assert data.read_text() == whole
    owned, = [folder for folder in (tmp_path / "build" / "results").iterdir() if folder != results]
    assert {table.name for table in owned.glob("*.csv")} == {
        "device_iv.csv", "device_vth.csv", "supplies.csv", "write_nominal.csv", "qcrit_nominal.csv"}
