# ----------------------------------------------------------------------------
# test_pending.py  Pending list reader and its gate check
# ----------------------------------------------------------------------------
from pathlib import Path

import pytest

from onqrit import pending
from onqrit.errors import OnqritError

REPO = Path(__file__).resolve().parents[1]


def listed(tmp_path, text):
    path = tmp_path / "pending"
    path.write_text(text)
    return path


def test_committed_list_reads_and_holds_no_gate():
    rows = pending.read(REPO / "signoff" / "pending")
    assert rows and all(key.startswith("onqrit:") for key, _ in rows)
    assert pending.gate_rows(rows) == []


@pytest.mark.parametrize("key", [
    "bitcell:spec:fit_mu", "bitcell:spec:fit_sigma", "bitcell:spec:playback", "bitcell:spec:independent_mean",
    "bitcell:spec:independent_sigma",
    "bitcell:spec:playback/tt_nt_0p94v_25c", "bitcell:spec:*", "bitcell:reference", "bitcell:arcs:cell/tt",
])
def test_accuracy_gate_on_the_list_fails(key, tmp_path, capsys):
    path = listed(tmp_path, f"onqrit:write:stage  not built\n{key}  reason\n")
    assert pending.check(path) == 1
    assert f"accuracy gate {key}" in capsys.readouterr().out


@pytest.mark.parametrize("key", ["bitcell:spec:charge", "bitcell:spec:symmetry", "bitcell:faults:x",
                                 "onqrit:spec:fit", "onqrit:spec:playback"])
def test_rows_that_are_no_gate_pass(key, tmp_path):
    assert pending.check(listed(tmp_path, f"{key}  reason\n")) == 0


@pytest.mark.parametrize("text, message", [
    ("onqrit:write:stage\n", "has no reason"),
    ("write stage not built\n", "not a NAME:CHECK key"),
    ("onqrit  not built\n", "not a NAME:CHECK key"),
])
def test_garbled_list_fails(text, message, tmp_path):
    with pytest.raises(OnqritError, match=message):
        pending.read(listed(tmp_path, text))


def test_missing_list_fails(tmp_path):
    with pytest.raises(OnqritError, match="not found"):
        pending.read(tmp_path / "pending")
