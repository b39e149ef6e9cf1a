# ----------------------------------------------------------------------------
# test_tables.py  CSV writer and the column rule of every schema
# ----------------------------------------------------------------------------
import csv
from importlib import resources

import pytest

from onqrit import tables
from onqrit.errors import OnqritError

SCHEMAS = sorted(path.name[:-len(".json")] for path in resources.files("onqrit").joinpath("schemas").iterdir()
                 if path.name.endswith(".json"))

# One row of the write table, with a value of each kind that the writer formats
WRITE_ROW = {"point": "nom", "vdd_v": 1.8, "temp_c": 25.0, "write0_delay_ps": 18.03, "write1_delay_ps": 43.95,
             "write_window_ps": 879.0, "tau_r_ps": 38.5, "tau_r_fit_residual": 0.001, "node_cap_ff": 0.7814,
             "balance_v": 0.715, "extrapolated": False, "flag": "", "run": "6488ab2a23017a8a3321"}


@pytest.mark.parametrize("name", SCHEMAS)
def test_every_schema_refuses_an_unnamed_column(name):
    # The writer drops no column, because no table with one more column passes
    assert tables.schema(name)["items"]["additionalProperties"] is False


def test_write_table_row_by_row(tmp_path):
    hot = {**WRITE_ROW, "point": "nt", "vdd_v": 0.94, "temp_c": 150.0, "extrapolated": True,
           "flag": "temperature outside -40 to 125 C"}
    path = tables.write([WRITE_ROW, hot], "write_nominal", tmp_path / "write_nominal.csv")
    lines = path.read_text().splitlines()
    assert lines[0] == ",".join(tables.schema("write_nominal")["items"]["properties"])
    assert lines[1] == "nom,1.8,25.0,18.03,43.95,879.0,38.5,0.001,0.7814,0.715,false,,6488ab2a23017a8a3321"
    assert lines[2].endswith(",true,temperature outside -40 to 125 C,6488ab2a23017a8a3321")
    with path.open(newline="") as handle:
        assert len(list(csv.DictReader(handle))) == 2
    assert tables.read(path, "write_nominal") == [WRITE_ROW, hot]


def test_row_with_an_unnamed_column_is_not_written(tmp_path):
    path = tmp_path / "write_nominal.csv"
    with pytest.raises(OnqritError, match="write_nominal"):
        tables.write([{**WRITE_ROW, "nokit_column": 1}], "write_nominal", path)
    assert not path.exists()
