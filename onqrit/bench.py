# ----------------------------------------------------------------------------
# bench.py  Benches that signoff runs on the CI study
# ----------------------------------------------------------------------------
import math
import os
import re
from pathlib import Path

from onqrit import cell, fit, flow, montecarlo, pending, playback, runner, strike, study, tables, write
from onqrit.errors import OnqritError

BENCHES = ("nominal", "sample", "rising", "fit", "playback")
PENDING = Path("signoff/pending")
RUN_LINE = re.compile(r"from run (\S+?)\.?\s")


# ----------------------------------------------------------------------------
# Environment and the study's own tables
# ----------------------------------------------------------------------------
def _environment(name):
    value = os.environ.get(name, "")
    if not value:
        raise OnqritError(f"{name} is not set: benches run under signoff")
    return value


def _corner():
    try:
        return float(_environment("SIGNOFF_VDD")), float(_environment("SIGNOFF_TEMP"))
    except ValueError:
        raise OnqritError("SIGNOFF_VDD and SIGNOFF_TEMP must be numbers") from None


def results_folder(loaded, build=Path("build")):
    """Tables of the study's run: the run named in its published corner file, else the present run."""
    if loaded.publish_corners:
        corners = Path(loaded.publish_corners)
        if not corners.is_file():
            raise OnqritError(f"corner file {corners} not found: run the study {loaded.path} first")
        match = RUN_LINE.search(corners.read_text())
        if not match:
            raise OnqritError(f"corner file {corners} names no run")
        name = match.group(1)
    else:
        name = flow.present_run(loaded)
    folder = build / "results" / name
    if not folder.is_dir():
        raise OnqritError(f"tables of run {name} not found in {folder}: run the study {loaded.path} first")
    return folder


def _drawn(loaded, netlist):
    """The cell from the netlist that stage 1 wrote, which signoff's netlist must reach."""
    written = cell.netlist_path(loaded).resolve()
    if written not in runner.included_files(f'.include "{netlist}"', "."):
        raise OnqritError(f"signoff's netlist {netlist} does not reach the study's cell netlist {written}")
    source = cell.source_of(written)
    if source != str(loaded.macro_netlist):
        raise OnqritError(f"cell netlist {written} was extracted from {source}, not from {loaded.macro_netlist}: "
                          f"run stage 1 of {loaded.path} again")
    text = written.read_text()
    return cell.parse(text[text.lower().index(".subckt"):], loaded.cell, loaded.supply_net,
                      loaded.ground_net, loaded.nodes, loaded.role_counts)


def _simulation(loaded):
    """signoff's models line, netlist, run folder, corner and the study's cell, for a bench that simulates."""
    header = _environment("SIGNOFF_HEADER")
    netlist = _environment("SIGNOFF_NETLIST")
    folder = Path(_environment("SIGNOFF_DIR"))
    vdd, temp_c = _corner()
    return f'.include "{header}"', netlist, folder, vdd, temp_c, _drawn(loaded, netlist)


def _point(write_rows, vdd):
    """Supply point of the study whose VDD is the corner's."""
    found = [point for point, row in write_rows.items() if math.isclose(row["vdd_v"], vdd, abs_tol=1e-9)]
    if not found:
        raise OnqritError(f"no supply point of the study lies at {vdd:g} V; points: "
                          + ", ".join(f"{point} {row['vdd_v']:g} V" for point, row in write_rows.items()))
    return found[0]


# ----------------------------------------------------------------------------
# nominal: charge, convergence and symmetry of the nominal cell
# ----------------------------------------------------------------------------
def nominal(loaded):
    models, netlist, folder, vdd, temp_c, drawn = _simulation(loaded)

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
# sample: one mismatch sample of signoff's own, as z against the study
# ----------------------------------------------------------------------------
def z_score(qcrit_fc, sample_rows, point, case):
    """(Qcrit - m) / s with m and s the moments of the study's passing samples of that case."""
    passing = [row["qcrit_fc"] for row in sample_rows
               if row["point"] == point and row["case"] == case and row["status"] == "ok"]
    least = study.SAMPLES_RANGE[0]
    if len(passing) < least:
        raise OnqritError(f"the study has {len(passing)} passing samples of {case} at {point}, fewer than {least}")
    found = montecarlo.moments(passing)
    return (qcrit_fc - found["mean"]) / found["sigma"], found


def sample(loaded):
    models, netlist, folder, vdd, temp_c, drawn = _simulation(loaded)
    results = results_folder(loaded)
    write_rows = write.read_table(results / "write_nominal.csv")
    point = _point(write_rows, vdd)
    hit = montecarlo.direct_case(drawn)
    charges = montecarlo.nominal_charges(tables.read(results / "qcrit_nominal.csv", "qcrit_nominal"), [point])
    if hit.name not in charges[point]:
        raise OnqritError(f"the study has no nominal Qcrit of {hit.name} at {point}")
    nominal_qcrit = charges[point][hit.name]
    sample_rows = montecarlo.read_samples(results / "qcrit_samples.csv")

    # One parse: the window comes from the study's write table at this supply
    timing = strike.timing_from(write_rows[point], loaded)
    deck = strike.render(drawn, models=models, netlist=netlist, timing=timing, temp_c=temp_c,
                         reltol=loaded.reltol, write_wordline=loaded.write_wordline, case_list=[hit],
                         bracket=(montecarlo.BRACKET_LOW * nominal_qcrit, montecarlo.BRACKET_HIGH * nominal_qcrit),
                         move_limit=montecarlo.MOVE_LIMIT, label="bench sample")
    result = runner.run_all([deck], folder / "runs", "bench sample")[0]
    if not result.ok:
        raise OnqritError(f"bench sample: {result.reason} (see {result.folder})")
    outcome, = strike.outcomes(result.values, [hit])
    if not outcome.ok:
        raise OnqritError(f"bench sample: case {hit.name} at {point} failed: {outcome.status}")
    qcrit_fc = outcome.qcrit * 1e15
    z, found = z_score(qcrit_fc, sample_rows, point, hit.name)
    print(f"# study samples of {hit.name} at {point}: mean {found['mean']:.6g} fC, sigma {found['sigma']:.6g} fC, "
          f"{found['count']} passing")
    print(f"qcrit_fc = {qcrit_fc:.6g}")
    print(f"z = {z:.6g}")
    return 0


# ----------------------------------------------------------------------------
# rising: mean Qcrit rises with the supply
# ----------------------------------------------------------------------------
def rises(moment_rows):
    """Rise of the mean Qcrit from each supply point to the next, per case, in fC.

    Returns {(case, polarity, lower point, upper point): rise}. Every case
    needs a mean at every point, and both polarities must be present.
    """
    order = [point for point in ("nt", "mid", "nom") if any(row["point"] == point for row in moment_rows)]
    if len(order) < 2:
        raise OnqritError(f"the moments table holds the supply points {order}, fewer than two")
    found = {}
    for case in sorted({row["case"] for row in moment_rows}):
        rows = {row["point"]: row for row in moment_rows if row["case"] == case}
        lacking = [point for point in order if rows.get(point, {}).get("mean_fc") is None]
        if lacking:
            raise OnqritError(f"case {case} has no mean Qcrit at {', '.join(lacking)}")
        polarity = rows[order[0]]["polarity"]
        for lower, upper in zip(order, order[1:]):
            found[(case, polarity, lower, upper)] = rows[upper]["mean_fc"] - rows[lower]["mean_fc"]
    absent = [polarity for polarity in strike.POLARITIES if polarity not in {key[1] for key in found}]
    if absent:
        raise OnqritError(f"the moments table has no case of polarity {', '.join(absent)}")
    return found


def least_rise(found):
    """Least rise per polarity and over all, in fC."""
    figures = {}
    for (_, polarity, _, _), rise in found.items():
        figures[polarity] = min(rise, figures.get(polarity, rise))
    return figures, min(figures.values())



def rising(loaded):
    results = results_folder(loaded)
    found = rises(tables.read(results / "qcrit_moments.csv", "qcrit_moments"))
    for (case, _, lower, upper), rise in found.items():
        print(f"# {case}: mean Qcrit rises by {rise:.6g} fC from {lower} to {upper}")
    per_polarity, least = least_rise(found)
    for polarity, rise in per_polarity.items():
        print(f"rising_{polarity}_fc = {rise:.6g}")
    print(f"rising_fc = {least:.6g}")
    return 0


# ----------------------------------------------------------------------------
# fit: the erf fit of the study's samples at this supply, made again
# ----------------------------------------------------------------------------
def fit_figures(sample_rows, point, named):
    """Fit of every case at point that the pending list does not name; returns the fits by case.

    A case named there is a model that misses and is left out. A point whose
    every case is named, or that has none, leaves nothing to judge and fails.
    """
    cases = sorted({row["case"] for row in sample_rows if row["point"] == point})
    judged = [case for case in cases if (point, case) not in named]
    if not judged:
        raise OnqritError(f"no case to judge at {point}: the samples table holds {cases or 'none'}, "
                          f"the pending list names {sorted(case for found, case in named if found == point)}")
    return {case: fit.fit_case([row for row in sample_rows if row["point"] == point and row["case"] == case],
                               f"case {case} at {point}")
            for case in judged}


def fit_bench(loaded):
    vdd, _ = _corner()
    results = results_folder(loaded)
    point = _point(write.read_table(results / "write_nominal.csv"), vdd)
    named = fit.pending_cases(pending.read(PENDING))
    fits = fit_figures(montecarlo.read_samples(results / "qcrit_samples.csv"), point, named)
    for case, found in fits.items():
        print(f"# {case} at {point}: mean {found.mean:.6g} fC, fitted mu {found.mu_fit:.6g} fC, "
              f"sigma {found.sigma:.6g} fC, fitted sigma {found.sigma_fit:.6g} fC, {found.count} samples")
        print(f"fit_mu_pct_{case} = {found.mu_pct:.6g}")
        print(f"fit_sigma_pct_{case} = {found.sigma_pct:.6g}")
    worst = fit.worst(fits)
    print(f"fit_mu_pct = {worst['mu_pct'][1]:.6g}")
    print(f"fit_sigma_pct = {worst['sigma_pct'][1]:.6g}")
    return 0


# ----------------------------------------------------------------------------
# playback: the playback gate, recomputed from the written tables
# ----------------------------------------------------------------------------
def playback_bench(loaded):
    vdd, _ = _corner()
    results = results_folder(loaded)
    point = _point(write.read_table(results / "write_nominal.csv"), vdd)
    named = playback.pending_cases(pending.read(PENDING))
    if loaded.sensitivity is None:
        raise OnqritError(f"study {loaded.path} has no [sensitivity] table, so no case has a playback")
    expected = [case for found, case in loaded.sensitivity.cases if found == point]
    figures = playback.bench_figures(playback.read_points(results / "playback.csv"),
                                     tables.read(results / "sensitivity.csv", "sensitivity"), point, named, expected)
    for found, case in sorted(named):
        if found == point:
            print(f"# {case} at {point} is named on the pending list and left out")
    for case, (name, judged) in figures.items():
        print(f"# {case} at {point}: worst error {judged.error_fc:.6g} fC at {name}, bound {judged.bound_fc:.6g} fC")
        print(f"playback_ratio_{case} = {judged.ratio:.6g}")
    print(f"playback_ratio = {max(judged.ratio for _, judged in figures.values()):.6g}")
    return 0


def run(name, path):
    if name not in BENCHES:
        raise OnqritError(f"unknown bench {name}; benches: {', '.join(BENCHES)}")
    loaded = study.load(path)
    return {"nominal": nominal, "sample": sample, "rising": rising, "fit": fit_bench,
            "playback": playback_bench}[name](loaded)
