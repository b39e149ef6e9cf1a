# ----------------------------------------------------------------------------
# test_publish.py  Committed outputs, run times and one study per cell folder
# ----------------------------------------------------------------------------
import os
import subprocess
import sys
import time
from pathlib import Path

import pytest

from onqrit import flow, report, runner, study
from onqrit.errors import OnqritError

REPO = Path(__file__).resolve().parents[1]
CI_STUDY = REPO / "studies" / "sky130_bitcell_ci.toml"
DEFAULT_STUDY = REPO / "studies" / "sky130_bitcell.toml"

MANIFEST = {"onqrit": "0.1.0", "code_digest": "c0de", "study": "studies/s.toml", "study_digest": "5d",
            "ngspice": 45, "kit_fingerprint": "k1", "stage_seconds": {"cell": 0.4, "write": 31.7}, "seconds": 987.6}


def onqrit(arguments, cwd):
    environment = dict(os.environ, PYTHONPATH=str(REPO))
    return subprocess.run([sys.executable, "-m", "onqrit", *arguments], cwd=cwd, env=environment,
                          capture_output=True, text=True, timeout=300)


# ----------------------------------------------------------------------------
# Report and run times
# ----------------------------------------------------------------------------
def test_report_leaves_run_times_to_their_own_file(tmp_path):
    result = runner.Result("write nom", "d7657496", "ok", {}, "", str(tmp_path), False, 123.45)
    old = tmp_path / "reports"
    old.mkdir()
    for name in ("ci-00000000.md", "ci-00000000.times.md", "ci_other-00000000.md", "cix-1.md"):
        (old / name).write_text("earlier\n")

    written, times = report.write("ci-11111111", MANIFEST, [], [], [], [result], old)
    assert (written.name, times.name) == ("ci-11111111.md", "ci-11111111.times.md")

    # The report names its digests and no time; the times name both stages
    text = written.read_text()
    assert "code digest c0de" in text and "ci-11111111.times.md" in text
    for figure in ("123.4", "987.6", "31.7", "Seconds", "cached"):
        assert figure not in text
    timed = times.read_text()
    for figure in ("| write nom | build/runs/d7657496 | no | 123.5 |", "| write | 31.7 |", "| whole study | 987.6 |"):
        assert figure in timed

    # Earlier reports of the same study are gone, those of others are kept
    assert sorted(path.name for path in old.iterdir()) == ["ci-11111111.md", "ci-11111111.times.md",
                                                           "ci_other-00000000.md", "cix-1.md"]


def test_publish_copies_the_report_and_the_corner_file(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    (tmp_path / "study.toml").write_text(CI_STUDY.read_text())
    loaded = study.load(tmp_path / "study.toml")
    built = tmp_path / "build" / "reports"
    built.mkdir(parents=True)
    report_path = built / f"{loaded.name}-22222222.md"
    report_path.write_text("report\n")
    (built / f"{loaded.name}-22222222.times.md").write_text("times\n")
    corners = tmp_path / "build" / "results" / "run" / "bitcell.corners.toml"
    corners.parent.mkdir(parents=True)
    corners.write_text("corners\n")
    committed = tmp_path / "reports"
    committed.mkdir()
    for name in (f"{loaded.name}-11111111.md", "sky130_bitcell-33333333.md"):
        (committed / name).write_text("earlier\n")

    written = flow.publish(loaded, f"{loaded.name}-22222222", report_path, corners)
    assert written == [Path("reports") / report_path.name, Path("signoff/bitcell.corners.toml")]
    assert {path.name for path in committed.iterdir()} == {f"{loaded.name}-22222222.md", "sky130_bitcell-33333333.md"}
    assert (committed / report_path.name).read_text() == "report\n"
    assert (tmp_path / "signoff" / "bitcell.corners.toml").read_text() == "corners\n"


@pytest.mark.parametrize("source, arguments, message", [
    (DEFAULT_STUDY, ["--publish"], "has no [publish] table"),
    (CI_STUDY, ["--publish", "--last-stage", "nominal"], "writes the outputs of a whole run"),
])
def test_publish_refused(source, arguments, message, tmp_path):
    (tmp_path / "study.toml").write_text(source.read_text())
    done = onqrit(["study", "study.toml", *arguments], tmp_path)
    assert done.returncode == 2 and message in done.stderr
    assert sorted(path.name for path in tmp_path.iterdir()) == ["study.toml"]


# ----------------------------------------------------------------------------
# One study per cell folder
# ----------------------------------------------------------------------------
HOLDER = """\
import sys, time
from pathlib import Path
from onqrit import flow, study
held = flow.hold_cell_folder(study.load(sys.argv[1]), Path(sys.argv[2]))
print("held", flush=True)
time.sleep(120)
"""


@pytest.fixture
def held(tmp_path):
    """A second process that holds the CI study's cell folder under tmp_path/build."""
    process = subprocess.Popen([sys.executable, "-c", HOLDER, str(CI_STUDY), str(tmp_path / "build")],
                               env=dict(os.environ, PYTHONPATH=str(REPO)), stdout=subprocess.PIPE, text=True)
    assert process.stdout.readline().strip() == "held"
    yield process
    process.kill()
    process.wait()


def test_second_study_of_one_name_fails_at_once(held, tmp_path):
    started = time.monotonic()
    done = onqrit(["study", str(CI_STUDY), "--build", str(tmp_path / "build")], tmp_path)
    assert done.returncode == 2
    assert f"study sky130_bitcell_ci is already running in {tmp_path / 'build'} (pid {held.pid}, study file" \
        in done.stderr
    assert time.monotonic() - started < 60
    assert not (tmp_path / "build" / "cell" / "sky130_bitcell_ci").exists()
    assert not (tmp_path / "build" / "runs").exists()

    # Stage 1 alone waits for nobody either
    done = onqrit(["cell", str(CI_STUDY), "--build", str(tmp_path / "build")], tmp_path)
    assert done.returncode == 2 and f"pid {held.pid}" in done.stderr


def test_cell_folder_is_free_again_when_the_holder_ends(held, tmp_path):
    loaded = study.load(CI_STUDY)
    with pytest.raises(OnqritError, match=f"pid {held.pid}"):
        flow.hold_cell_folder(loaded, tmp_path / "build")
    held.kill()
    held.wait()
    with flow.hold_cell_folder(loaded, tmp_path / "build") as mine:
        assert f"pid {os.getpid()}" in Path(mine.name).read_text()


def test_studies_of_two_names_run_side_by_side(held, tmp_path):
    other = study.load(DEFAULT_STUDY)
    with flow.hold_cell_folder(other, tmp_path / "build"):
        pass
