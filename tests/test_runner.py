# ----------------------------------------------------------------------------
# test_runner.py  Runner output rules, cache key and failures
# ----------------------------------------------------------------------------
import concurrent.futures
import json
import os
import stat

import pytest

from onqrit import runner
from onqrit.errors import OnqritError

DIVIDER = """* Onqrit runner test deck
.include "{include}"
V1 in 0 1
Xdiv in out divider
.control
op
let ratio = v(out)
print ratio
.endc
.end
"""

HALF = """.subckt divider in out
R1 in out 1k
R2 out 0 1k
.ends
"""


def divider_deck(tmp_path, body=HALF):
    include = tmp_path / "divider.sp"
    include.write_text(body)
    return runner.Deck("divider", DIVIDER.format(include=include), ("ratio",))


# ----------------------------------------------------------------------------
# Output lines
# ----------------------------------------------------------------------------
def test_values_are_read_from_name_value_lines():
    log = "Circuit: test\nratio = 5.000000e-01\nnoise = not a figure\n"
    assert runner.parse_output(log, ("ratio",)) == {"ratio": 0.5}


@pytest.mark.parametrize("log, message", [
    ("other = 1\n", "missing output ratio"),
    ("ratio = 0.5V\n", "unparsable"),
    ("ratio = nan\n", "not finite"),
    ("ratio = 0.5\nratio = 0.6\n", "twice"),
    ("ratio = 0.5\nError: singular matrix\n", "ngspice error"),
    ("ratio = 0.5\n meas tran x when v(a)=2 rise=1 failed!\n", "ngspice error"),
    ("ratio = 0.5\ntran simulation(s) aborted\n", "ngspice error"),
    ("Warning from checkvalid: vector x is not available or has zero length.\nratio = 1\n", "ngspice error"),
])
def test_faulty_logs_fail(log, message):
    with pytest.raises(ValueError, match=message):
        runner.parse_output(log, ("ratio",))


def test_no_model_line_only_after_a_length_alter():
    log = "Error: no model available for w=  2.1000000e-07 l=  1.4000000e-01.\nratio = 0.5\n"
    assert runner.parse_output(log, ("ratio",), alters_length=True) == {"ratio": 0.5}
    with pytest.raises(ValueError, match="ngspice error"):
        runner.parse_output(log, ("ratio",), alters_length=False)
    other = "Error: no such vector l\nratio = 0.5\n"
    with pytest.raises(ValueError, match="ngspice error"):
        runner.parse_output(other, ("ratio",), alters_length=True)


# ----------------------------------------------------------------------------
# Runs and the cache
# ----------------------------------------------------------------------------
def test_run_and_cache(tmp_path):
    deck = divider_deck(tmp_path)
    first = runner.run_one(deck, tmp_path / "runs")
    assert first.ok and not first.cached
    assert first.values["ratio"] == pytest.approx(0.5)
    second = runner.run_one(deck, tmp_path / "runs")
    assert second.ok and second.cached and second.values == first.values


def test_cached_log_is_read_by_the_present_parser(tmp_path, monkeypatch):
    deck = divider_deck(tmp_path)
    first = runner.run_one(deck, tmp_path / "runs")
    log = tmp_path / "runs" / first.key / "ngspice.log"

    # A parser that now refuses a line of the old log runs the deck again
    with monkeypatch.context() as patch:
        patch.setattr(runner, "ERROR_LINE", runner.re.compile(r"^ratio = "))
        again = runner.run_one(deck, tmp_path / "runs")
    assert not again.cached and again.status == "failed"

    # A log whose value no longer matches the record is no cache hit either
    runner.run_one(deck, tmp_path / "runs")
    log.write_text(log.read_text().replace("ratio = 5", "ratio = 6"))
    changed = runner.run_one(deck, tmp_path / "runs")
    assert not changed.cached and changed.values["ratio"] == pytest.approx(0.5)

    # A run folder that lost its log is run again
    log.unlink()
    assert not runner.run_one(deck, tmp_path / "runs").cached


def test_data_files_are_required(tmp_path):
    deck = divider_deck(tmp_path)
    written = runner.Deck("divider_data", deck.text.replace("print ratio", "print ratio\nwrdata ratio.dat ratio"),
                          ("ratio",), files=("ratio.dat",))
    first = runner.run_one(written, tmp_path / "runs")
    data = tmp_path / "runs" / first.key / "ratio.dat"
    assert first.ok and data.is_file()
    assert runner.run_one(written, tmp_path / "runs").cached

    # A cached result whose data file is gone is run again
    data.unlink()
    again = runner.run_one(written, tmp_path / "runs")
    assert again.ok and not again.cached and data.is_file()

    # A deck that never writes its data file fails
    unwritten = runner.Deck("divider_nodata", deck.text, ("ratio",), files=("ratio.dat",))
    lost = runner.run_one(unwritten, tmp_path / "runs")
    assert lost.status == "failed" and lost.reason == "data file ratio.dat not written"


def test_changed_include_reruns_the_deck(tmp_path):
    deck = divider_deck(tmp_path)
    first = runner.run_one(deck, tmp_path / "runs")
    (tmp_path / "divider.sp").write_text(HALF.replace("R2 out 0 1k", "R2 out 0 3k"))
    second = runner.run_one(deck, tmp_path / "runs")
    assert second.key != first.key and not second.cached
    assert second.values["ratio"] == pytest.approx(0.75)


def test_key_covers_lib_sections(tmp_path):
    library = tmp_path / "models.lib"
    used, unused = tmp_path / "used.sp", tmp_path / "unused.sp"
    used.write_text("* used\n")
    unused.write_text("* unused\n")
    library.write_text(f'.lib fast\n.include "{unused}"\n.endl fast\n.lib typical\n.include "used.sp"\n.endl typical\n')
    found = runner.included_files(f'.lib "{library}" typical\n', tmp_path)
    assert found == sorted([library.resolve(), used.resolve()])


def test_missing_include_fails(tmp_path):
    with pytest.raises(OnqritError, match="not a file"):
        runner.included_files('.include "nowhere.sp"\n', tmp_path)


def test_failed_run_is_not_cached_as_ok(tmp_path):
    deck = runner.Deck("bad", DIVIDER.format(include=tmp_path / "divider.sp"), ("missing_name",))
    (tmp_path / "divider.sp").write_text(HALF)
    first = runner.run_one(deck, tmp_path / "runs")
    assert first.status == "failed" and "missing output" in first.reason
    record = json.loads((tmp_path / "runs" / first.key / "result.json").read_text())
    assert record["status"] == "failed" and record["values"] == {}
    second = runner.run_one(deck, tmp_path / "runs")
    assert not second.cached and second.status == "failed"


def test_nonzero_exit_fails(tmp_path):
    fake = tmp_path / "ngspice"
    fake.write_text("#!/bin/sh\nif [ \"$1\" = -v ]; then echo 'ngspice-45'; exit 0; fi\necho 'ratio = 0.5'\nexit 3\n")
    fake.chmod(fake.stat().st_mode | stat.S_IEXEC)
    os.environ["ONQRIT_NGSPICE"] = str(fake)
    try:
        result = runner.run_one(divider_deck(tmp_path), tmp_path / "runs")
    finally:
        del os.environ["ONQRIT_NGSPICE"]
    assert result.status == "failed" and result.reason == "ngspice exit 3"


@pytest.mark.parametrize("script, message", [
    (None, "not found"),
    ("#!/bin/sh\necho 'ngspice-44 : Circuit level simulation program'\n", "ngspice 44 found"),
    ("#!/bin/sh\necho 'no version here'\n", "cannot read"),
])
def test_ngspice_missing_or_old_fails(script, message, tmp_path, monkeypatch):
    fake = tmp_path / "ngspice_fake"
    if script is not None:
        fake.write_text(script)
        fake.chmod(fake.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("ONQRIT_NGSPICE", str(fake))
    with pytest.raises(OnqritError, match=message):
        runner.ngspice_version()


# ----------------------------------------------------------------------------
# Garbled or missing cache records
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("record", ['{"label": "divider", "status": "ok", "val', "[1, 2]", '{"status": "ok"}', None],
                         ids=["cut short", "no object", "no values", "missing"])
def test_garbled_or_missing_record_is_simulated_again(record, tmp_path, capsys):
    deck = divider_deck(tmp_path)
    first = runner.run_one(deck, tmp_path / "runs")
    result_file = tmp_path / "runs" / first.key / "result.json"
    if record is None:
        result_file.unlink()
    else:
        result_file.write_text(record)
    again = runner.run_one(deck, tmp_path / "runs")
    assert again.ok and not again.cached and again.values == first.values
    assert json.loads(result_file.read_text())["status"] == "ok"
    assert runner.run_one(deck, tmp_path / "runs").cached
    if record is not None:
        assert "garbled" in capsys.readouterr().err


def read_ratio(folder):
    """Reader of the divider's data file: the value on its one line."""
    text = (folder / "ratio.dat").read_text().split()
    if len(text) != 2:
        raise ValueError(f"ratio.dat holds {len(text)} fields, not 2")
    return float(text[1])


def test_garbled_data_file_is_simulated_again(tmp_path, capsys):
    deck = divider_deck(tmp_path)
    written = runner.Deck("divider_data", deck.text.replace("print ratio", "print ratio\nwrdata ratio.dat ratio"),
                          ("ratio",), files=("ratio.dat",), reader=read_ratio)
    first = runner.run_one(written, tmp_path / "runs")
    assert first.ok and first.data == pytest.approx(0.5)
    data = tmp_path / "runs" / first.key / "ratio.dat"
    data.write_text(data.read_text()[:3])
    again = runner.run_one(written, tmp_path / "runs")
    assert again.ok and not again.cached and again.data == pytest.approx(0.5)
    assert "ratio.dat holds 1 fields, not 2" in capsys.readouterr().err
    assert runner.run_one(written, tmp_path / "runs").cached


def test_fresh_run_whose_data_file_does_not_read_fails(tmp_path):
    deck = divider_deck(tmp_path)
    written = runner.Deck("divider_text", deck.text.replace("print ratio", "print ratio\necho garbled > ratio.dat"),
                          ("ratio",), files=("ratio.dat",), reader=read_ratio)
    result = runner.run_one(written, tmp_path / "runs")
    assert result.status == "failed" and "not 2" in result.reason and result.data is None


def test_two_runs_of_one_key_at_once_simulate_it_once(tmp_path):
    deck = divider_deck(tmp_path)
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        found = list(pool.map(lambda _: runner.run_one(deck, tmp_path / "runs"), range(2)))
    assert sorted(result.cached for result in found) == [False, True]
    assert found[0].values == found[1].values


# ----------------------------------------------------------------------------
# Keys that do not depend on where the clone or the kit lies
# ----------------------------------------------------------------------------
def clone_deck(clone, body=HALF):
    """The divider deck of one clone, its netlist under the clone's build folder."""
    netlist = clone / "build" / "cell" / "divider.sp"
    netlist.parent.mkdir(parents=True, exist_ok=True)
    netlist.write_text(body)
    return runner.Deck("divider", DIVIDER.format(include=netlist), ("ratio",))


def test_same_deck_in_two_clones_gets_one_key(tmp_path, monkeypatch):
    keys = []
    for name in ("first", "second/deeper"):
        clone = tmp_path / name
        deck = clone_deck(clone)
        monkeypatch.chdir(tmp_path)
        keys.append(runner.run_key(deck, placeholders=runner.roots(clone / "build" / "runs")))
    assert keys[0] == keys[1]

    # A run made in the first clone is a cache hit for the second, when both
    # share one run folder
    shared = tmp_path / "shared" / "runs"
    found = [runner.run_one(clone_deck(tmp_path / name), shared,
                            placeholders=runner.roots(tmp_path / name / "build" / "runs"))
             for name in ("first", "second")]
    first, second = found
    assert second.key == first.key and second.cached


def test_changed_included_file_moves_the_portable_key(tmp_path):
    clone = tmp_path / "clone"
    placeholders = runner.roots(clone / "build" / "runs")
    before = runner.run_key(clone_deck(clone), placeholders=placeholders)
    after = runner.run_key(clone_deck(clone, HALF.replace("R2 out 0 1k", "R2 out 0 3k")), placeholders=placeholders)
    assert before != after


def test_kit_at_another_place_keeps_the_key(tmp_path, monkeypatch):
    kit = tmp_path / "kit"
    kit.mkdir()
    (kit / "divider.sp").write_text(HALF)
    link = tmp_path / "elsewhere"
    link.symlink_to(kit, target_is_directory=True)
    keys = []
    for root in (kit, link):
        monkeypatch.setenv("PDK_ROOT", str(root))
        deck = runner.Deck("divider", DIVIDER.format(include=root / "divider.sp"), ("ratio",))
        keys.append(runner.run_key(deck, placeholders=runner.roots(tmp_path / "build" / "runs")))
    assert keys[0] == keys[1]


def test_clones_on_either_side_of_the_kit_get_one_key(tmp_path, monkeypatch):
    """A clone whose path sorts before the kit's and one that sorts after it hash their files in one order."""
    kit = tmp_path / "m_kit"
    kit.mkdir()
    (kit / "models.sp").write_text("* models of the kit\n")
    monkeypatch.setenv("PDK_ROOT", str(kit))
    keys = []
    for name in ("a_clone", "z_clone"):
        clone = tmp_path / name
        netlist = clone / "build" / "cell" / "divider.sp"
        netlist.parent.mkdir(parents=True)
        netlist.write_text(HALF)
        text = DIVIDER.format(include=netlist).replace(".include", f'.include "{kit / "models.sp"}"\n.include', 1)
        deck = runner.Deck("divider", text, ("ratio",))
        monkeypatch.chdir(clone)
        keys.append(runner.run_key(deck, placeholders=runner.roots(clone / "build" / "runs")))
    assert keys[0] == keys[1]


def test_placeholder_takes_whole_folder_names_only(tmp_path):
    clone = str(tmp_path / "clone")
    placeholders = ((clone, "$BUILD"),)
    assert runner.portable(f'.include "{clone}/cell/x.sp"', placeholders) == '.include "$BUILD/cell/x.sp"'
    assert runner.portable(f'.include "{clone}2/cell/x.sp"', placeholders) == f'.include "{clone}2/cell/x.sp"'
    assert runner.portable(clone, placeholders) == "$BUILD"
