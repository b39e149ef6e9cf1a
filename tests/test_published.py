# ----------------------------------------------------------------------------
# test_published.py  Committed report, corner file and document run names
# ----------------------------------------------------------------------------
import re
import shlex
import shutil
import tomllib
from pathlib import Path

import pytest

from onqrit import cli, flow, runner, study

REPO = Path(__file__).resolve().parents[1]
RUN = re.compile(r"\bsky130_bitcell[a-z0-9_]*-[0-9a-f]{8}\b")
DOCUMENTS = ("README.md", "doc/method.rst")
HEADER = re.compile(r"code digest (?P<code>\w+)\) from study \S+ \(digest (?P<study>\w+)\), "
                    r"ngspice (?P<ngspice>\d+), kit fingerprint (?P<kit>\w+)\.")


def bench_study():
    """The study that the signoff bench runs, from its command line."""
    config = tomllib.loads((REPO / "signoff" / "bitcell.toml").read_text())
    words = shlex.split(config["bench"][0]["command"])
    return REPO / words[words.index("--study") + 1]


def present_run(path):
    loaded = study.load(path)
    return flow.run_name(loaded, flow.kit_fingerprint(loaded), flow.code_digest(), runner.ngspice_version())


@pytest.fixture(scope="module")
def current_run():
    return present_run(bench_study())


@pytest.fixture(scope="module")
def present_runs():
    return {present_run(path) for path in sorted((REPO / "studies").glob("*.toml"))}


# ----------------------------------------------------------------------------
# Ownership of the committed outputs
# ----------------------------------------------------------------------------
def test_only_the_bench_study_publishes():
    owners = []
    for path in sorted((REPO / "studies").glob("*.toml")):
        loaded = study.load(path)
        if loaded.publish_corners or loaded.publish_reports:
            owners.append((path, loaded.publish_corners, loaded.publish_reports))
    assert owners == [(bench_study(), Path("signoff/bitcell.corners.toml"), Path("reports"))]
    assert study.load(REPO / cli.DEFAULT_STUDY).publish_reports is None


# ----------------------------------------------------------------------------
# Every committed figure names the run of the present code
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("path", [None, REPO / cli.DEFAULT_STUDY], ids=["ci", "default"])
def test_committed_report_is_of_the_present_run(path):
    # The CI study publishes its report; one run of the default study is
    # committed beside it
    path = path or bench_study()
    loaded = study.load(path)
    reports = sorted((REPO / "reports").glob(f"{loaded.name}-*.md"))
    assert len(reports) == 1, f"reports/ holds {[report.name for report in reports]}, not one report of {path.name}"
    header = HEADER.search(reports[0].read_text())
    assert header, f"{reports[0].name} has no header line naming its digests"

    # Each part of the run name apart, so that a miss says what moved
    assert header["kit"] == flow.kit_fingerprint(loaded), "the committed report was made on another kit"
    assert header["ngspice"] == str(runner.ngspice_version()), "the committed report was made by another ngspice"
    assert header["study"] == loaded.digest, f"{path.name} changed: run it again and commit its report"
    assert header["code"] == flow.code_digest(), f"the code changed: run {path.name} again and commit its report"
    assert reports[0].stem == present_run(path)


def test_reports_hold_the_two_studies_alone():
    names = {study.load(path).name for path in (bench_study(), REPO / cli.DEFAULT_STUDY)}
    found = {report.stem.rsplit("-", 1)[0] for report in (REPO / "reports").glob("*.md")}
    assert found == names


def test_corner_file_names_the_present_run(current_run):
    corners = (REPO / "signoff" / "bitcell.corners.toml").read_text()
    assert RUN.findall(corners) == [current_run]


@pytest.mark.parametrize("document", DOCUMENTS)
def test_documents_name_present_runs(document, present_runs):
    # The design review keeps the runs of its findings, so it is not listed
    named = set(RUN.findall((REPO / document).read_text()))
    assert named <= present_runs, f"{document} names {sorted(named - present_runs)}"


def test_kit_fingerprint_is_the_same_at_another_kit_path(tmp_path, monkeypatch):
    loaded = study.load(bench_study())
    link = tmp_path / "kits"
    link.symlink_to(loaded.pdk_root, target_is_directory=True)
    monkeypatch.setenv("PDK_ROOT", str(link))
    moved = study.load(bench_study())
    assert str(moved.macro_netlist).startswith(str(link))
    assert flow.kit_fingerprint(moved) == flow.kit_fingerprint(loaded)


def test_misses_of_the_committed_report_stand_on_the_pending_list():
    from onqrit import pending
    report, = sorted((REPO / "reports").glob(f"{study.load(bench_study()).name}-*.md"))
    text = report.read_text()
    misses = text[re.search(r"^## \d+\. Misses$", text, re.MULTILINE).start():]
    kinds = ("onqrit:montecarlo:failed:", "onqrit:fit:", "onqrit:direct:", "onqrit:variance:")
    named = re.findall(r"^((?:" + "|".join(kinds) + r")\S+)", misses, re.MULTILINE)
    listed = {key for key, _ in pending.read(REPO / "signoff" / "pending")}
    assert set(named) <= listed, f"misses of {report.name} not on signoff/pending: {sorted(set(named) - listed)}"
    stale = {key for key in listed if key.startswith(kinds)} - set(named)
    assert not stale, f"signoff/pending names misses that {report.name} does not: {sorted(stale)}"


# ----------------------------------------------------------------------------
# Code digest over the package's source files alone
# ----------------------------------------------------------------------------
@pytest.fixture
def package_copy(tmp_path):
    copy = tmp_path / "onqrit"
    shutil.copytree(Path(flow.__file__).parent, copy, ignore=shutil.ignore_patterns("__pycache__"))
    return copy


@pytest.mark.parametrize("stray", ["notes.txt", ".#flow.py", "flow.py~", "decks/old/strike.sp", "decks/strike.sp.orig",
                                   "schemas/draft/qcrit_nominal.json", "__pycache__/flow.cpython-311.pyc",
                                   "build/results.json"])
def test_stray_file_leaves_the_code_digest(stray, package_copy):
    before = flow.code_digest(package_copy)
    assert before == flow.code_digest()
    path = package_copy / stray
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("stray\n")
    assert flow.code_digest(package_copy) == before


@pytest.mark.parametrize("source", ["decks/strike_case.sp", "schemas/qcrit_nominal.json", "strike.py"])
def test_changed_source_moves_the_code_digest(source, package_copy):
    before = flow.code_digest(package_copy)
    path = package_copy / source
    path.write_text(path.read_text() + "\n")
    assert flow.code_digest(package_copy) != before


def test_source_files_are_the_shipped_ones():
    package = Path(flow.__file__).parent
    names = {path.relative_to(package).as_posix() for path in flow.source_files()}
    assert {"flow.py", "runner.py", "decks/strike.sp", "decks/strike_case.sp", "schemas/qcrit_nominal.json"} <= names
    assert all(name.endswith((".py", ".sp", ".json")) for name in names)
