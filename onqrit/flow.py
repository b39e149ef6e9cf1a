# ----------------------------------------------------------------------------
# flow.py  One study, stage by stage, and its run name
# ----------------------------------------------------------------------------
import fcntl
import hashlib
import json
import os
import shutil
import sys
import time
from pathlib import Path

from onqrit import __version__, cell, devices, fit, leakage, montecarlo, nominal, playback, plots, report, runner
from onqrit import sensitivity, shifts, strike, study
from onqrit import supplies, tables, variance, write
from onqrit.errors import OnqritError

CORNER_FILE = "bitcell.corners.toml"
STAGES = ("cell", "devices", "supplies", "write", "nominal", "montecarlo", "statistics", "sensitivity", "playback",
          "variance")


# ----------------------------------------------------------------------------
# Run naming
# ----------------------------------------------------------------------------
def kit_fingerprint(loaded):
    """Hash of every model file the study reaches, the macro netlist and Liberty.

    Paths count relative to PDK_ROOT, so the same kit at another place or
    behind a link gives the same fingerprint.
    """
    root = Path(loaded.pdk_root).resolve()
    files = runner.included_files(strike.models_line(loaded), ".")
    files += runner.included_files(montecarlo.models_line(loaded, 1), ".")
    if loaded.variance is not None:
        files += runner.included_files(variance.process_line(loaded, loaded.variance.process_section), ".")
    files += [loaded.macro_netlist, loaded.liberty]
    digest = hashlib.sha256()
    for path in sorted(set(Path(path).resolve() for path in files)):
        name = path.relative_to(root) if path.is_relative_to(root) else path
        digest.update(f"{name}\n".encode())
        digest.update(path.read_bytes())
    return digest.hexdigest()[:12]


# Source files of the package: modules, deck templates and schemas
SOURCES = ("*.py", "decks/*.sp", "schemas/*.json")


def source_files(package=None):
    """The package's source files; names that no module could carry, such as an editor's .#flow.py, are left out."""
    package = Path(package or Path(__file__).parent)
    found = set()
    for pattern in SOURCES:
        for path in package.glob(pattern):
            if path.is_file() and path.stem.replace("-", "_").isidentifier():
                found.add(path)
    return sorted(found, key=lambda path: path.relative_to(package).as_posix())


def code_digest(package=None):
    """Hash of the package's source files and version."""
    package = Path(package or Path(__file__).parent)
    digest = hashlib.sha256(__version__.encode())
    for path in source_files(package):
        digest.update(f"{path.relative_to(package).as_posix()}\n".encode())
        digest.update(path.read_bytes())
    return digest.hexdigest()[:12]


def run_name(loaded, fingerprint, code, version):
    digest = hashlib.sha256(f"{loaded.digest} {code} {fingerprint} ngspice-{version}".encode()).hexdigest()[:8]
    return f"{loaded.name}-{digest}"


def present_run(loaded):
    """Run name of the study with the present code, kit and ngspice."""
    return run_name(loaded, kit_fingerprint(loaded), code_digest(), runner.ngspice_version())


# ----------------------------------------------------------------------------
# One study at a time per cell folder
# ----------------------------------------------------------------------------
def hold_cell_folder(loaded, build):
    """Lock the study's cell folder for this process, or fail naming the study that holds it.

    The lock is an advisory lock on an open file, so it ends with the
    process however that ends. The open file is returned and must be kept.
    """
    folder = cell.folder(loaded, build)
    folder.parent.mkdir(parents=True, exist_ok=True)
    path = folder.parent / f"{loaded.name}.lock"
    handle = open(path, "a+")
    try:
        fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
    except BlockingIOError:
        handle.seek(0)
        holder = handle.read().strip() or "a process that has not yet written its name"
        handle.close()
        raise OnqritError(f"study {loaded.name} is already running in {build} ({holder}), and both would write "
                          f"{folder}: wait for it to end, or give this one another --build folder") from None
    handle.seek(0)
    handle.truncate()
    handle.write(f"pid {os.getpid()}, study file {loaded.path}, started {time.strftime('%Y-%m-%d %H:%M:%S')}\n")
    handle.flush()
    return handle


def shown_path(path):
    """A study path as the report gives it: relative to the working folder, or its name alone outside it."""
    path, here = Path(path).resolve(), Path.cwd().resolve()
    return path.relative_to(here).as_posix() if path.is_relative_to(here) else path.name


# ----------------------------------------------------------------------------
# Committed outputs
# ----------------------------------------------------------------------------
def publish(loaded, name, report_path, corner_path):
    """Copy the report and corner file of a whole run to the places that the study's [publish] names.

    Earlier reports of the same study in the report folder are removed, so
    that it holds the present run's report alone.
    """
    written = []
    if loaded.publish_reports:
        folder = Path(loaded.publish_reports)
        folder.mkdir(parents=True, exist_ok=True)
        for stale in report.study_reports(folder, loaded.name):
            stale.unlink()
        shutil.copyfile(report_path, folder / report_path.name)
        written.append(folder / report_path.name)
    if loaded.publish_corners:
        target = Path(loaded.publish_corners)
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(corner_path, target)
        written.append(target)
    return written


# ----------------------------------------------------------------------------
# Study
# ----------------------------------------------------------------------------
def run_study(path, build, last_stage=STAGES[-1], publishing=False):
    """Every stage of the study up to last_stage; returns the exit status.

    With publishing, a whole run that passed every stage also copies its
    report and corner file to the places that the study's [publish] names.
    """
    started = time.monotonic()
    loaded = study.load(path)
    if publishing and not (loaded.publish_reports or loaded.publish_corners):
        raise OnqritError(f"study {loaded.path} has no [publish] table, so --publish has nothing to write")
    if publishing and last_stage != STAGES[-1]:
        raise OnqritError(f"--publish writes the outputs of a whole run; --last-stage {last_stage} stops early")
    lock = hold_cell_folder(loaded, build)
    try:
        return _run_stages(loaded, build, last_stage, publishing, started)
    finally:
        lock.close()


def _run_stages(loaded, build, last_stage, publishing, started):
    version = runner.ngspice_version()
    fingerprint = kit_fingerprint(loaded)
    code = code_digest()
    name = run_name(loaded, fingerprint, code, version)
    results_dir = build / "results" / name
    root = build / "runs"
    settings = loaded.montecarlo
    manifest = {"run": name, "study": shown_path(loaded.path), "study_digest": loaded.digest,
                "onqrit": __version__, "code_digest": code, "ngspice": version, "kit_fingerprint": fingerprint,
                "seeds": [], "decks": {}, "stages": {}, "last_stage": last_stage}
    print(f"onqrit: study {loaded.name}, run {name}", file=sys.stderr)
    wanted = STAGES[:STAGES.index(last_stage) + 1]

    manifest["stage_seconds"] = seconds = {}
    mark = time.monotonic()

    def timed(stage_name):
        nonlocal mark
        now = time.monotonic()
        seconds[stage_name] = round(now - mark, 1)
        mark = now

    # Stage 1, cell
    drawn = cell.stage(loaded, build)
    netlist = cell.netlist_path(loaded, build).resolve()
    manifest["stages"]["cell"] = "ok"
    timed("cell")

    # Stage 2, device tables and Vth
    v_nom = supplies.nominal_voltage(loaded.liberty)
    device_runs = []
    iv_rows, vth_rows = devices.stage(loaded, drawn, v_nom, root, runs=device_runs)
    manifest["decks"].update({result.label: result.key for result in device_runs})
    devices.write_iv_table(iv_rows, results_dir / "device_iv.csv")
    devices.write_vth_table(vth_rows, results_dir / "device_vth.csv")

    # The delvto mapping serves the threshold shifts of stage 8 alone
    shift_runs, shift_rows = [], []
    if loaded.sensitivity is not None:
        shift_rows = shifts.stage(loaded, drawn, float(v_nom), root, runs=shift_runs)
        manifest["decks"].update({result.label: result.key for result in shift_runs})
        shifts.write_table(shift_rows, results_dir / "device_shift.csv")
    drawings = plots.write(iv_rows, vth_rows, build / "plots" / name)
    points_failed = [row for row in iv_rows if row["status"] != "ok"]
    manifest["stages"]["devices"] = "ok" if not points_failed else f"failed points: {len(points_failed)}"
    timed("devices")
    print(f"onqrit: devices: {len(iv_rows)} bias points, {len(vth_rows)} Vth values, "
          f"{len(points_failed)} failed, {len(drawings)} plots in {build / 'plots' / name}", file=sys.stderr)

    # Stage 3, supplies
    _, supply_rows, placing = supplies.stage(loaded, vth_rows, results_dir)
    supplies.write_corners(supply_rows, placing, name, results_dir / CORNER_FILE)
    manifest["stages"]["supplies"] = "ok"
    timed("supplies")

    # Stage 4, write delays and tau_r
    write_rows, write_results = write.stage(loaded, drawn, models=strike.models_line(loaded), netlist=str(netlist),
                                            supply_rows=supply_rows, root=root)
    write.write_table(write_rows, results_dir / "write_nominal.csv")
    write_points = {row["point"]: row for row in write_rows}
    manifest["decks"].update({result.label: result.key for result in write_results})
    manifest["stages"]["write"] = "ok"
    timed("write")

    # Stage 5, nominal critical charge
    table, _, results = nominal.stage(loaded, drawn, str(netlist), write_points, root)
    tables.write(table, "qcrit_nominal", results_dir / "qcrit_nominal.csv")
    manifest["decks"].update({result.label: result.key for result in results})
    failed = [f"{row['point']} {row['case']}" for row in table if row["status"] != "ok"]
    manifest["stages"]["nominal"] = "ok" if not failed else f"failed cases: {', '.join(failed)}"
    timed("nominal")

    # Stage 6, mismatch samples, and the hold leakage of the nominal cell
    # against the device tables
    found, held = None, None
    if "montecarlo" in wanted and not failed:
        held, held_run = leakage.check_stage(loaded, drawn, netlist=str(netlist), write_rows=write_points,
                                             iv_rows=iv_rows, root=root)
        manifest["decks"][held_run.label] = held_run.key
        for row in held:
            if row["status"] != "ok":
                print(f"onqrit: miss: {row['reason']}", file=sys.stderr)
        found = montecarlo.stage(loaded, drawn, netlist=str(netlist), write_rows=write_points, qcrit_rows=table,
                                 root=root, run=name)
        montecarlo.write_tables(found, results_dir)
        manifest["seeds"] = [settings.seed(sample) for sample in range(settings.samples)]
        manifest["decks"].update({result.label: result.key for result in found.results})
        drawings = plots.write_samples(found, build / "plots" / name)
        missed = montecarlo.misses(found)
        manifest["stages"]["montecarlo"] = "ok" if not missed else f"misses: {len(missed)}"
        timed("montecarlo")
        print(f"onqrit: montecarlo: {settings.samples} samples, "
              f"{sum(row['status'] != 'ok' for row in found.samples)} failed sample cases, "
              f"{len(drawings)} plots", file=sys.stderr)
        for row in missed:
            print(f"onqrit: miss: {row}", file=sys.stderr)
    elif "montecarlo" in wanted:
        manifest["stages"]["montecarlo"] = "not run: a nominal case failed"

    # Stage 7, upset-probability fit
    statistics = None
    if "statistics" in wanted and found is not None:
        statistics = fit.stage(found.samples, found.moments, table, name)
        fit.write_tables(statistics, results_dir)
        drawings = plots.write_fits(statistics, build / "plots" / name)
        missed = fit.misses(statistics)
        manifest["stages"]["statistics"] = "ok" if not missed else f"misses: {len(missed)}"
        timed("statistics")
        print(f"onqrit: statistics: {len(statistics.stats)} cases fitted, {len(drawings)} plots", file=sys.stderr)
        for row in missed:
            print(f"onqrit: miss: {row}", file=sys.stderr)

    # Stage 8, per-transistor coefficients on length and Vth
    coefficients = None
    bins = {model: devices.model_bins(devices.model_file(loaded, model), model)
            for model in sorted({device.model for device in drawn.devices})}
    if "sensitivity" in wanted and loaded.sensitivity is None:
        manifest["stages"]["sensitivity"] = "not run: the study has no [sensitivity] table"
    elif "sensitivity" in wanted:
        coefficients = sensitivity.stage(loaded, drawn, str(netlist), write_points, table, shift_rows, root, bins)
        sensitivity.write_tables(coefficients, results_dir)
        manifest["decks"].update({result.label: result.key for result in coefficients.results})
        drawings = plots.write_sweeps(coefficients, build / "plots" / name)
        missed = sensitivity.misses(coefficients)
        manifest["stages"]["sensitivity"] = "ok" if not missed else f"misses: {len(missed)}"
        timed("sensitivity")
        print(f"onqrit: sensitivity: {len(coefficients.cases)} cases, "
              f"{sum(len(item.fits) for item in coefficients.cases)} fits, {len(drawings)} plots", file=sys.stderr)
        for row in missed:
            print(f"onqrit: miss: {row}", file=sys.stderr)

    # Stage 9, the model on unseen points and the written coefficient table
    replayed = None
    if "playback" in wanted and loaded.playback is None:
        manifest["stages"]["playback"] = "not run: the study has no [playback] table"
    elif "playback" in wanted and coefficients is None:
        manifest["stages"]["playback"] = "not run: the sensitivity stage did not run"
    elif "playback" in wanted:
        replayed = playback.stage(loaded, drawn, str(netlist), write_points, coefficients, root, bins)
        playback.write_tables(replayed, coefficients, results_dir)
        manifest["decks"].update({result.label: result.key for result in replayed.results})
        drawings = plots.write_playback(replayed, build / "plots" / name)
        missed = playback.misses(replayed)
        manifest["stages"]["playback"] = "ok" if not missed else f"misses: {len(missed)}"
        timed("playback")
        print(f"onqrit: playback: {sum(len(item.points) for item in replayed.cases)} points of "
              f"{len(replayed.cases)} cases, {sum(item.written for item in replayed.cases)} cases written to "
              f"sensitivity.csv, {len(drawings)} plots", file=sys.stderr)
        for row in missed:
            print(f"onqrit: miss: {row}", file=sys.stderr)

    # Stage 10, the Vth-only and Leff-only runs and the variance split
    split = None
    if "variance" in wanted and loaded.variance is None:
        manifest["stages"]["variance"] = "not run: the study has no [variance] table"
    elif "variance" in wanted and (replayed is None or found is None):
        manifest["stages"]["variance"] = "not run: the Monte Carlo or the playback stage did not run"
    elif "variance" in wanted:
        split = variance.stage(loaded, drawn, str(netlist), write_points, table, found, coefficients, replayed, root,
                               bins)
        variance.write_tables(split, results_dir)
        manifest["seeds_variance"] = {"leff": split.seed, "vth": manifest["seeds"][:split.count]}
        manifest["decks"].update({result.label: result.key for result in split.results})
        missed = variance.misses(split)
        manifest["stages"]["variance"] = "ok" if not missed else f"misses: {len(missed)}"
        timed("variance")
        print(f"onqrit: variance: {len(split.cases)} cases, {split.count} samples in each of the Vth-only and the "
              f"Leff-only run", file=sys.stderr)
        for row in missed:
            print(f"onqrit: miss: {row}", file=sys.stderr)

    manifest["seconds"] = round(time.monotonic() - started, 1)
    (results_dir / "manifest.json").write_text(json.dumps(manifest, indent=1) + "\n")
    sessions = list(coefficients.results) if coefficients is not None else []
    sessions += list(replayed.results) if replayed is not None else []
    sessions += list(split.results) if split is not None else []
    written, times = report.write(name, manifest, supply_rows, write_rows, table,
                                  write_results + results + shift_runs + sessions,
                                  build / "reports", vth_rows=vth_rows, samples=found, leakage_rows=held,
                                  statistics=statistics, shift_rows=shift_rows, coefficients=coefficients,
                                  replayed=replayed, split=split)
    print(f"onqrit: tables in {results_dir}, report {written}, run times {times}", file=sys.stderr)
    status = 0 if not failed and not points_failed else 1

    # Committed outputs last, and only when asked, so that a stage that fails
    # leaves them as they were
    if publishing and status == 0:
        for target in publish(loaded, name, written, results_dir / CORNER_FILE):
            print(f"onqrit: published {target}", file=sys.stderr)
    elif publishing:
        print(f"onqrit: nothing published, because a stage of {loaded.name} failed", file=sys.stderr)
    elif loaded.publish_reports or loaded.publish_corners:
        print(f"onqrit: committed outputs of {loaded.name} left as they are (--publish writes them)",
              file=sys.stderr)
    return status
