# ----------------------------------------------------------------------------
# cli.py  Command line of the study and the signoff benches
# ----------------------------------------------------------------------------
import argparse
import hashlib
import json
import os
import sys
import time
from pathlib import Path

from onqrit import __version__, cell, devices, pending, plots, report, runner, strike, study, supplies, tables, write
from onqrit.errors import OnqritError

DEFAULT_STUDY = "studies/sky130_bitcell.toml"
CORNER_FILE = "bitcell.corners.toml"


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
    files += [loaded.macro_netlist, loaded.liberty]
    digest = hashlib.sha256()
    for path in files:
        path = Path(path).resolve()
        name = path.relative_to(root) if path.is_relative_to(root) else path
        digest.update(f"{name}\n".encode())
        digest.update(path.read_bytes())
    return digest.hexdigest()[:12]


def code_digest():
    """Hash of the package's modules, deck templates and schemas."""
    package = Path(__file__).parent
    digest = hashlib.sha256(__version__.encode())
    for path in sorted(package.rglob("*")):
        if path.suffix in (".py", ".sp", ".json"):
            digest.update(f"{path.relative_to(package)}\n".encode())
            digest.update(path.read_bytes())
    return digest.hexdigest()[:12]


def run_name(loaded, fingerprint, code, version):
    digest = hashlib.sha256(f"{loaded.digest} {code} {fingerprint} ngspice-{version}".encode()).hexdigest()[:8]
    return f"{loaded.name}-{digest}"


# ----------------------------------------------------------------------------
# Study
# ----------------------------------------------------------------------------
def nominal_stage(loaded, drawn, netlist, write_rows, root, overrides=None):
    """Stage 5: one strike deck per supply point; returns table rows, outcomes and results."""
    overrides = strike.length_overrides(drawn) if overrides is None else overrides
    case_list = strike.cases(drawn.nodes)
    points = [point for point in ("nt", "mid", "nom") if point in loaded.supplies]
    missing = [point for point in points if point not in write_rows]
    if missing:
        raise OnqritError(f"write table has no row for {', '.join(missing)}: run stage 4 (write) first")
    decks = [strike.render(drawn, models=strike.models_line(loaded), netlist=netlist,
                           timing=strike.timing_from(write_rows[point], loaded),
                           temp_c=loaded.temp_c, reltol=loaded.reltol, write_wordline=loaded.write_wordline,
                           case_list=case_list, overrides=overrides, label=f"nominal {point}")
             for point in points]
    results = runner.run_all(decks, root, "nominal")

    table, found = [], {}
    for point, result in zip(points, results):
        if not result.ok:
            raise OnqritError(f"nominal deck at {point} failed: {result.reason} (see {result.folder})")
        strike.check_lengths(result.values, drawn, overrides)
        found[point] = strike.outcomes(result.values, case_list)
        table += strike.rows(found[point], point=point, vdd=write_rows[point]["vdd_v"], study=loaded,
                             run_key=result.key)
    return table, found, results


def run_study(path, build):
    started = time.monotonic()
    loaded = study.load(path)
    version = runner.ngspice_version()
    fingerprint = kit_fingerprint(loaded)
    code = code_digest()
    name = run_name(loaded, fingerprint, code, version)
    results_dir = build / "results" / name
    root = build / "runs"
    manifest = {"run": name, "study": str(loaded.path), "study_digest": loaded.digest,
                "onqrit": __version__, "code_digest": code, "ngspice": version, "kit_fingerprint": fingerprint,
                "seeds": [], "decks": {}, "stages": {}}
    print(f"onqrit: study {loaded.name}, run {name}", file=sys.stderr)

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
    manifest["decks"].update({result.label: result.key for result in write_results})
    manifest["stages"]["write"] = "ok"
    timed("write")

    # Stage 5, nominal critical charge
    table, found, results = nominal_stage(loaded, drawn, str(netlist),
                                          write.read_table(results_dir / "write_nominal.csv"), root)
    tables.write(table, "qcrit_nominal", results_dir / "qcrit_nominal.csv")
    manifest["decks"].update({result.label: result.key for result in results})
    failed = [f"{row['point']} {row['case']}" for row in table if row["status"] != "ok"]
    manifest["stages"]["nominal"] = "ok" if not failed else f"failed cases: {', '.join(failed)}"
    timed("nominal")

    manifest["seconds"] = round(time.monotonic() - started, 1)
    (results_dir / "manifest.json").write_text(json.dumps(manifest, indent=1) + "\n")
    reports = loaded.publish_reports or build / "reports"
    written = report.write(name, manifest, supply_rows, write_rows, table, write_results + results, reports,
                           vth_rows=vth_rows)

    # Committed outputs last, so that a stage that fails leaves them as they were
    if loaded.publish_corners:
        supplies.write_corners(supply_rows, placing, name, loaded.publish_corners)
    print(f"onqrit: tables in {results_dir}, report {written}", file=sys.stderr)
    return 0 if not failed and not points_failed else 1


# ----------------------------------------------------------------------------
# signoff bench
# ----------------------------------------------------------------------------
def _environment(name):
    value = os.environ.get(name, "")
    if not value:
        raise OnqritError(f"{name} is not set: benches run under signoff")
    return value


def run_bench(name, path):
    if name != "nominal":
        raise OnqritError(f"unknown bench {name}; benches: nominal")
    loaded = study.load(path)
    header = _environment("SIGNOFF_HEADER")
    netlist = _environment("SIGNOFF_NETLIST")
    folder = Path(_environment("SIGNOFF_DIR"))
    try:
        vdd = float(_environment("SIGNOFF_VDD"))
        temp_c = float(_environment("SIGNOFF_TEMP"))
    except ValueError:
        raise OnqritError("SIGNOFF_VDD and SIGNOFF_TEMP must be numbers") from None

    # Roles come from the netlist that stage 1 wrote, which signoff includes,
    # and it must be the one of this study's macro
    written = cell.netlist_path(loaded).resolve()
    if written not in runner.included_files(f'.include "{netlist}"', "."):
        raise OnqritError(f"signoff's netlist {netlist} does not reach the study's cell netlist {written}")
    source = cell.source_of(written)
    if source != str(loaded.macro_netlist):
        raise OnqritError(f"cell netlist {written} was extracted from {source}, not from {loaded.macro_netlist}: "
                          f"run stage 1 of {loaded.path} again")
    text = written.read_text()
    drawn = cell.parse(text[text.lower().index(".subckt"):], loaded.cell, loaded.supply_net,
                       loaded.ground_net, loaded.nodes, loaded.role_counts)
    models = f'.include "{header}"'

    # Write deck at this corner, for the window, then the strike deck
    probe = write.render(drawn, models=models, netlist=netlist, vdd=vdd, temp_c=temp_c, reltol=loaded.reltol,
                         write_wordline=loaded.write_wordline, label="bench write")
    measured = runner.run_all([probe], folder / "runs", "bench write")[0]
    if not measured.ok:
        raise OnqritError(f"bench write: {measured.reason} (see {measured.folder})")
    timing = strike.timing_measured(write.figures(measured.values, "bench write", vdd), vdd, loaded)

    overrides = strike.length_overrides(drawn)
    case_list = strike.cases(drawn.nodes)
    deck = strike.render(drawn, models=models, netlist=netlist, timing=timing, temp_c=temp_c,
                         reltol=loaded.reltol, write_wordline=loaded.write_wordline, case_list=case_list,
                         overrides=overrides, label="bench nominal")
    result = runner.run_all([deck], folder / "runs", "bench nominal")[0]
    if not result.ok:
        raise OnqritError(f"bench nominal: {result.reason} (see {result.folder})")
    strike.check_lengths(result.values, drawn, overrides)
    found = strike.outcomes(result.values, case_list)

    for outcome in found:
        if not outcome.ok:
            print(f"# case {outcome.case.name} failed: {outcome.status}")
    for figure, value in strike.bench_figures(found).items():
        print(f"{figure} = {value:.6g}")
    return 0


# ----------------------------------------------------------------------------
# Entry
# ----------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(prog="onqrit", description="Critical charge of SRAM bitcells")
    commands = parser.add_subparsers(dest="command", required=True)
    run = commands.add_parser("study", help="run a study")
    run.add_argument("study", nargs="?", default=DEFAULT_STUDY)
    run.add_argument("--build", default="build")
    bench = commands.add_parser("bench", help="run a signoff bench")
    bench.add_argument("name")
    bench.add_argument("--study", default=DEFAULT_STUDY)
    stage1 = commands.add_parser("cell", help="stage 1 only: extract the cell")
    stage1.add_argument("study", nargs="?", default=DEFAULT_STUDY)
    stage1.add_argument("--build", default="build")
    listed = commands.add_parser("pending", help="print the pending list and fail on an accuracy gate")
    listed.add_argument("path", nargs="?", default="signoff/pending")
    arguments = parser.parse_args(argv)

    try:
        if arguments.command == "study":
            return run_study(arguments.study, Path(arguments.build))
        if arguments.command == "bench":
            return run_bench(arguments.name, arguments.study)
        if arguments.command == "pending":
            return 1 if pending.check(arguments.path) else 0
        cell.stage(study.load(arguments.study), Path(arguments.build))
        return 0
    except OnqritError as error:
        print(f"onqrit: error: {error}", file=sys.stderr)
        return 2
