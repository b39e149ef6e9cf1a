# ----------------------------------------------------------------------------
# test_cli.py  Command line: bad input and a whole study out of range
# ----------------------------------------------------------------------------
import csv
import os
import subprocess
import sys
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[1]
CI_STUDY = REPO / "studies" / "sky130_bitcell_ci.toml"


def onqrit(arguments, tmp_path, **environment):
    env = dict(os.environ, PYTHONPATH=str(REPO))
    for key, value in environment.items():
        if value is None:
            env.pop(key, None)
        else:
            env[key] = value
    return subprocess.run([sys.executable, "-m", "onqrit", *arguments], cwd=tmp_path, env=env,
                          capture_output=True, text=True, timeout=600)


def study_file(tmp_path, old=None, new=None):
    text = CI_STUDY.read_text()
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
    done = onqrit(["cell", str(study_file(tmp_path))], tmp_path, **environment)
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
])
def test_bad_study(old, new, message, tmp_path):
    done = onqrit(["cell", str(study_file(tmp_path, old, new))], tmp_path)
    assert done.returncode == 2 and message in done.stderr


LIBERTY = 'liberty = "libs.ref/sky130_sram_macros/lib/sky130_sram_1kbyte_1rw1r_32x256_8_TT_1p8V_25C.lib"'
CASES = REPO / "tests" / "cases"


@pytest.mark.parametrize("liberty, message", [
    ("liberty_no_nominal.lib", "has no nom_voltage"),
    ("liberty_low_nominal.lib", "so the supply is at or below the constant-current Vth"),
])
def test_bad_supply_inputs(liberty, message, tmp_path):
    # An absolute path in the study file takes the Liberty file from outside the kit
    path = study_file(tmp_path, LIBERTY, f'liberty = "{CASES / liberty}"')
    done = onqrit(["study", str(path)], tmp_path)
    assert done.returncode == 2 and message in done.stderr


def test_missing_study_file(tmp_path):
    done = onqrit(["study", str(tmp_path / "none.toml")], tmp_path)
    assert done.returncode == 2 and "not found" in done.stderr


def test_ngspice_missing(tmp_path):
    done = onqrit(["study", str(study_file(tmp_path))], tmp_path, ONQRIT_NGSPICE=str(tmp_path / "nongspice"))
    assert done.returncode == 2 and "ngspice" in done.stderr and "not found" in done.stderr


def test_bench_outside_signoff(tmp_path):
    done = onqrit(["bench", "nominal", "--study", str(study_file(tmp_path))], tmp_path,
                  SIGNOFF_HEADER=None)
    assert done.returncode == 2 and "SIGNOFF_HEADER is not set" in done.stderr


# ----------------------------------------------------------------------------
# A temperature outside -40 to 125 C is run and flagged
# ----------------------------------------------------------------------------
def test_hot_study_flags_every_row(tmp_path):
    path = study_file(tmp_path, "temp_c = 25", "temp_c = 150")
    path.write_text(path.read_text().replace('supplies = ["nt", "mid", "nom"]', 'supplies = ["nom"]'))
    done = onqrit(["study", str(path)], tmp_path)
    assert done.returncode == 0, done.stderr
    tables = list((tmp_path / "build" / "results").glob("*/*.csv"))
    assert {table.name for table in tables} == {"device_vth.csv", "supplies.csv", "write_nominal.csv",
                                                "qcrit_nominal.csv"}
    for table in tables:
        with table.open() as handle:
            rows = list(csv.DictReader(handle))
        assert rows
        for row in rows:
            assert row["extrapolated"] == "true" and row["flag"] == "temperature outside -40 to 125 C"
            assert float(row["temp_c"]) == 150
    assert list((tmp_path / "reports").glob("*.md"))
