# ----------------------------------------------------------------------------
# montecarlo.py  Stage 6: mismatch samples of the bitcell
# ----------------------------------------------------------------------------
import math
from dataclasses import dataclass
from pathlib import Path

import numpy

from onqrit import decks, devices, runner, shifts, strike, tables, write
from onqrit.decks import node_vector, spice
from onqrit.errors import OnqritError

# Sample bracket and search
BRACKET_LOW  = 0.6
BRACKET_HIGH = 1.6
MOVE_LIMIT   = 5

# Direct strikes of the NMOS hit on the first node
DIRECT_FACTORS  = (0.9, 1.0, 1.1)
DIRECT_COLUMNS  = ("direct_090", "direct_100", "direct_110")
DIRECT_OUTCOMES = {0: "hold", 1: "upset", 2: "unsettled"}

# Leakage operating points
LEAKAGE_GMIN   = (1e-18, 1e-19)
TRANSIENT_GMIN = 1e-12
GMIN_TOLERANCE = 0.01
STATES         = (("q1", 1), ("q0", 0))

# Read-back of the mismatch that each device drew
MISMATCH_PARAMETERS = ("vth0", "tox")

# Statistics
FAILED_SHARE = 0.02


def models_line(study, seed):
    """The kit's mismatch section and the sample's seed."""
    return f"{shifts.mismatch_section(study)}\n.option seed={seed}"


def direct_name(point, index):
    return f"{point}_{index}"


def case_list(cell, names):
    """Cases of the cell named in the study, in the cell's own order."""
    known = {case.name: case for case in strike.cases(cell.nodes)}
    unknown = [name for name in names if name not in known]
    if unknown:
        raise OnqritError(f"Monte Carlo cases {unknown} are not cases of {cell.name}; cases: {sorted(known)}")
    return [case for name, case in known.items() if name in names]


def direct_case(cell):
    """The NMOS hit on the first storage node, which the direct strikes repeat."""
    return strike.cases(cell.nodes)[0]


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------
def _power(ports):
    """Power that the supply, every port source and both hold sources deliver."""
    terms = ["v(vdd) * i(vsupply)", "v(hold_a) * i(vhold_a)", "v(hold_b) * i(vhold_b)"]
    terms += [f"v({net}) * i({name})" for name, net in ports.driven]
    return " + ".join(terms)


def _leakage_block(cell, ports, vdd, point, state, level):
    node_a, node_b = cell.nodes
    taps = cell.by_role("tap")
    write_sources = sorted(set(ports.bitlines.values()))
    return decks.template("sample_leakage.sp").substitute(
        name=f"{state}_{point}",
        bitlines_high="\n".join(f"alter @{name}[pwl] = [ 0 {spice(vdd)} 1 {spice(vdd)} ]" for name in write_sources),
        bitlines_back="\n".join(f"alter @{name}[pwl] = [ 0 0 1 0 ]" for name in write_sources),
        wordline=ports.wordline,
        hold_a=spice(vdd * level), hold_b=spice(vdd * (1 - level)),
        sign=1 if level else -1,
        node_a=node_vector(node_a), node_b=node_vector(node_b),
        power=_power(ports),
        taps_off="\n".join(f"alter @{strike.device_path(device)}[m] = 0" for device in taps),
        taps_on="\n".join(f"alter @{strike.device_path(device)}[m] = 1" for device in taps),
        transient_gmin=spice(TRANSIENT_GMIN), gmin=spice(LEAKAGE_GMIN[0]), gmin_rerun=spice(LEAKAGE_GMIN[1]),
    )


LEAKAGE_FIELDS = ("pair", "pair_19", "total_18", "core_18", "total_19", "core_19")
DIRECT_FIELDS = ("direct", "direct_transients", "direct_charge_error")


def _direct_block(cell, ports, timing, name, charge):
    node_a, node_b = cell.nodes
    return decks.template("sample_direct.sp").substitute(
        strike.common_values(timing),
        name=name, charge=spice(charge), vdd=spice(timing.vdd),
        write_struck=ports.bitlines[node_a], write_other=ports.bitlines[node_b],
        resolution_rel=spice(strike.RESOLUTION_REL), resolution_abs=spice(strike.RESOLUTION_ABS),
        flip_level=spice(strike.FLIP_SHARE * timing.vdd), move_level=spice(strike.MOVE_SHARE * timing.vdd),
        half_vdd=spice(timing.vdd / 2), node_cap=spice(timing.node_cap),
        window_margin=spice(strike.WINDOW_MARGIN), tau_r=spice(timing.tau_r),
        strike_time=spice(timing.strike_time), strike_end=spice(timing.strike_end),
        window_scale=spice(timing.window_scale), doubling_limit=strike.DOUBLING_LIMIT,
        amps_per_coulomb=spice(strike.peak_current(1.0, timing.tau_a, timing.tau_b)),
        print_step=spice(timing.tau_b / 10),
        node=node_vector(node_a), other_node=node_vector(node_b),
    )


def device_models(study, cell):
    """ngspice name of the model instance that each device of the cell binds, by device name.

    Each instance of the kit's wrapper gets its own copy of the bin that its
    netlist length binds, which holds the instance's mismatch draw.
    """
    found = {}
    for device in cell.devices:
        bins = devices.model_bins(devices.model_file(study, device.model), device.model)
        bound = devices.bound_bin(bins, device.l, device.w)
        found[device.name] = f"{decks.INSTANCE}.{device.name.lower()}:{device.model.lower()}__model.{bound.index}"
    return found


def parameter_lines(models):
    """Read-back of vth0 and tox of every device, as vth0_<device> and tox_<device>."""
    lines, outputs = [], []
    for name, model in sorted(models.items()):
        for parameter in MISMATCH_PARAMETERS:
            label = f"{parameter}_{name.lower()}"
            lines += [f"let {label} = @{model}[{parameter}]", f"print {label}"]
            outputs.append(label)
    return lines, outputs


def render(cell, *, models, netlist, timings, nominal, temp_c, reltol, write_wordline, cases, direct=True,
           device_models=None, label="sample"):
    """One sample deck over every supply point of timings.

    timings maps a supply point to its strike Timing and nominal maps it to
    the nominal Qcrit of each case, in coulombs. Without direct the deck
    leaves out the direct strikes. device_models, from device_models(),
    adds the read-back of each device's vth0 and tox.
    """
    points = list(timings)
    first = timings[points[0]]
    base = decks.wordline_pulses(first.vdd, [(decks.WORDLINE_DELAY, first.write_window)])
    ports = decks.port_plan(cell, write_wordline, first.vdd, base)
    hit = [direct_case(cell)] if direct else []

    blocks, outputs, optional = [], [], []
    for point in points:
        timing = timings[point]
        vdd = timing.vdd
        suffix = f"_{point}"
        pulse = decks.wordline_pulses(vdd, [(decks.WORDLINE_DELAY, timing.write_window)])
        missing = [case.name for case in cases + hit if case.name not in nominal.get(point, {})]
        if missing:
            raise OnqritError(f"no nominal Qcrit of {', '.join(sorted(set(missing)))} at {point}: "
                              f"run stage 5 (nominal) first")
        brackets = {case.name: (BRACKET_LOW * nominal[point][case.name], BRACKET_HIGH * nominal[point][case.name])
                    for case in cases}
        case_text, case_outputs, case_optional = strike.case_blocks(cell, ports, timing, cases, brackets,
                                                                    MOVE_LIMIT, suffix)
        direct_text = []
        for index, factor in enumerate(DIRECT_FACTORS if direct else ()):
            name = direct_name(point, index)
            direct_text.append(_direct_block(cell, ports, timing, name, factor * nominal[point][hit[0].name]))
            outputs += [f"{field}_{name}" for field in DIRECT_FIELDS]
        leakage_text = []
        for state, level in STATES:
            leakage_text.append(_leakage_block(cell, ports, vdd, point, state, level))
            outputs += [f"{field}_{state}_{point}" for field in LEAKAGE_FIELDS]
        blocks.append(decks.template("sample_supply.sp").substitute(
            strike.common_values(timing),
            point=point, vdd=spice(vdd),
            fixed_ports="\n".join(f"alter @{name}[dc] = {spice(vdd)}" for name in ports.held_high),
            wordline=ports.wordline, strike_wordline=decks.pwl(pulse),
            write_delays=write.write_block(cell, ports, vdd, pulse, suffix),
            cases="\n".join(case_text), direct="\n".join(direct_text), leakage="\n".join(leakage_text),
        ))
        outputs += [f"write0_delay{suffix}", f"write1_delay{suffix}"] + case_outputs
        optional += case_optional

    parameters, parameter_outputs = parameter_lines(device_models or {})
    node_a, node_b = cell.nodes
    text = decks.template("sample.sp").substitute(
        strike.common_values(first),
        models=models, netlist=netlist, temp_c=spice(temp_c), reltol=spice(reltol),
        vdd=spice(first.vdd), port_sources="\n".join(ports.sources), port_nets=" ".join(ports.nets),
        cell=cell.name, node_a=node_vector(node_a), node_b=node_vector(node_b),
        supplies="\n".join(blocks), parameters="\n".join(parameters),
    )
    return runner.Deck(label, text, tuple(outputs + parameter_outputs), optional=tuple(optional))


# ----------------------------------------------------------------------------
# Results of one sample
# ----------------------------------------------------------------------------
def gmin_agrees(first, second, tolerance=GMIN_TOLERANCE):
    """Whether a figure at gmin 1e-18 agrees with its rerun at 1e-19."""
    return abs(first - second) <= tolerance * abs(second)


def leakage(values, point, state, level, vdd):
    """Hold leakage of one state: total and core in W, or the reason it failed."""
    name = f"{state}_{point}"
    pair = min(values[f"pair_{name}"], values[f"pair_19_{name}"])
    found = {"total": values[f"total_18_{name}"], "core": values[f"core_18_{name}"],
             "total_19": values[f"total_19_{name}"], "core_19": values[f"core_19_{name}"]}
    if pair < strike.FLIP_SHARE * vdd:
        return {**found, "status": "failed",
                "reason": f"state: the held pair was {pair:.4g} V, below {strike.FLIP_SHARE:g} VDD"}
    for figure in ("total", "core"):
        first, second = found[figure], found[f"{figure}_19"]
        if first <= 0 or second <= 0:
            return {**found, "status": "failed", "reason": f"sign: {figure} leakage {first:.4g} W is not positive"}
        if not gmin_agrees(first, second):
            return {**found, "status": "failed",
                    "reason": f"gmin: {figure} leakage {first:.5g} W at gmin 1e-18 and {second:.5g} W at 1e-19 "
                              f"differ by more than {100 * GMIN_TOLERANCE:g}%"}
    return {**found, "status": "ok", "reason": ""}


def direct_verdict(outcome, charge, q_lo, q_hi, margin=strike.MARGIN):
    """Reason that a direct strike contradicts the sample's bracket, or ''.

    Only a charge outside the bracket widened by margin on each side is
    compared: above q_hi (1 + margin) it must upset, below q_lo (1 - margin)
    it must hold.
    """
    if outcome not in DIRECT_OUTCOMES:
        raise OnqritError(f"direct strike outcome {outcome} is none of {sorted(DIRECT_OUTCOMES)}")
    if charge > q_hi * (1 + margin) and DIRECT_OUTCOMES[outcome] != "upset":
        return (f"direct: {DIRECT_OUTCOMES[outcome]} at {charge * 1e15:.5g} fC, above the bracket end "
                f"{q_hi * 1e15:.5g} fC")
    if charge < q_lo * (1 - margin) and DIRECT_OUTCOMES[outcome] != "hold":
        return (f"direct: {DIRECT_OUTCOMES[outcome]} at {charge * 1e15:.5g} fC, below the bracket end "
                f"{q_lo * 1e15:.5g} fC")
    return ""


@dataclass(frozen=True)
class SampleCase:
    """One case of one sample at one supply."""

    point: str
    case: strike.Case
    status: str
    reason: str
    outcome: strike.Outcome | None = None
    direct: tuple = ()


def sample_cases(values, points, cases, nominal, hit=None):
    """Every case of one sample from its deck's values.

    hit is the case that the direct strikes repeat. A direct strike that
    contradicts the bracket of hit fails every case of the sample that
    passed, with the reason that names it.
    """
    found, contradictions = [], []
    for point in points:
        for outcome in strike.outcomes(values, cases, f"_{point}"):
            status, reason = ("ok", "") if outcome.ok else ("failed", outcome.status)
            directs = ()
            if hit is not None and outcome.case == hit:
                directs = tuple(int(values[f"direct_{direct_name(point, index)}"])
                                for index in range(len(DIRECT_FACTORS)))
                if outcome.ok:
                    contradiction = _direct_reason(values, point, outcome, nominal[point][hit.name])
                    if contradiction:
                        contradictions.append(f"{contradiction} ({hit.name} at {point})")
            found.append(SampleCase(point, outcome.case, status, reason, outcome, directs))
    if contradictions:
        found = [SampleCase(item.point, item.case, "failed", contradictions[0], item.outcome, item.direct)
                 if item.status == "ok" else item for item in found]
    return found


def _direct_reason(values, point, outcome, nominal_qcrit):
    for index, factor in enumerate(DIRECT_FACTORS):
        name = direct_name(point, index)
        error = values[f"direct_charge_error_{name}"]
        if error > strike.CHARGE_BOUND_PCT:
            return f"direct: the strike at {factor:g} x nominal missed its charge by {error:.3g}%"
        reason = direct_verdict(int(values[f"direct_{name}"]), factor * nominal_qcrit, outcome.q_lo, outcome.q_hi)
        if reason:
            return reason
    return ""


# ----------------------------------------------------------------------------
# Moments
# ----------------------------------------------------------------------------
def moments(values):
    """Mean, standard deviation (N - 1), sigma/mu and skewness of a sample.

    The skewness is the adjusted Fisher-Pearson coefficient G1, which needs
    three values and a non-zero spread.
    """
    values = numpy.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < 3:
        raise OnqritError(f"moments need at least 3 values, got {values.size}")
    if not numpy.all(numpy.isfinite(values)):
        raise OnqritError("moments: a value is not finite")
    count = values.size
    mean = float(values.mean())
    sigma = float(values.std(ddof=1))
    if sigma == 0:
        raise OnqritError("moments: every value is the same, so the spread is zero")
    central = values - mean
    g1 = float(numpy.mean(central ** 3) / numpy.mean(central ** 2) ** 1.5)
    skewness = g1 * math.sqrt(count * (count - 1)) / (count - 2)
    return {"count": count, "mean": mean, "sigma": sigma, "sigma_over_mu": sigma / mean, "skewness": skewness}


def failed_miss(failed, total, share=FAILED_SHARE):
    """Whether a case failed in more than share of its samples."""
    if total <= 0:
        raise OnqritError("a case with no samples has no failed share")
    return failed > share * total


# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------
def _femto(charge):
    return float(f"{charge * 1e15:.10g}")


def _pico(value):
    return float(f"{value * 1e12:.8g}")


def sample_rows(sample, seed, found, vdds, run_key):
    """qcrit_samples rows of one sample; a failed case carries its reason and no value."""
    rows = []
    for item in found:
        good = item.status == "ok"
        outcome = item.outcome
        directs = dict(zip(DIRECT_COLUMNS, item.direct or (None,) * len(DIRECT_COLUMNS)))
        rows.append({
            "sample": sample,
            "seed": seed,
            "point": item.point,
            "vdd_v": vdds[item.point],
            "case": item.case.name,
            "node": item.case.node,
            "polarity": item.case.polarity,
            "status": item.status,
            "reason": item.reason,
            "qcrit_fc": _femto(outcome.qcrit) if good else None,
            "q_lo_fc": _femto(outcome.q_lo) if good else None,
            "q_hi_fc": _femto(outcome.q_hi) if good else None,
            "transients": outcome.transients if outcome else None,
            "doublings": outcome.reruns if outcome else None,
            "moves": outcome.moves if outcome else None,
            "halvings": outcome.halvings if outcome else None,
            "charge_error_pct": outcome.charge_error_pct if outcome else None,
            **directs,
            "run": run_key,
        })
    return rows


def failed_rows(sample, seed, points, cases, vdds, reason, run_key):
    """qcrit_samples rows of a sample whose deck failed: every case, no value."""
    found = [SampleCase(point, case, "failed", reason) for point in points for case in cases]
    return sample_rows(sample, seed, found, vdds, run_key)


def timing_rows(sample, seed, values, points, vdds, run_key, failure=""):
    """cell_timing rows of one sample, one per supply point."""
    rows = []
    for point in points:
        vdd = vdds[point]
        row = {"sample": sample, "seed": seed, "point": point, "vdd_v": vdd, "status": "ok", "reason": "",
               "write0_delay_ps": None, "write1_delay_ps": None, "run": run_key}
        for state, _ in STATES:
            row.update({f"leak_{state}_total_pw": None, f"leak_{state}_core_pw": None})
        if failure:
            row.update(status="failed", reason=failure)
            rows.append(row)
            continue
        row["write0_delay_ps"] = _pico(values[f"write0_delay_{point}"])
        row["write1_delay_ps"] = _pico(values[f"write1_delay_{point}"])
        reasons = []
        for state, level in STATES:
            held = leakage(values, point, state, level, vdd)
            if held["status"] != "ok":
                reasons.append(f"{state} {held['reason']}")
                continue
            row[f"leak_{state}_total_pw"] = _pico(held["total"])
            row[f"leak_{state}_core_pw"] = _pico(held["core"])
        if reasons:
            row.update(status="failed", reason="; ".join(reasons))
        rows.append(row)
    return rows


def moment_rows(samples, points, cases, vdds, run_key):
    """qcrit_moments rows, one per supply point and case, over the passing samples."""
    rows = []
    for point in points:
        for case in cases:
            mine = [row for row in samples if row["point"] == point and row["case"] == case.name]
            passing = [row["qcrit_fc"] for row in mine if row["status"] == "ok"]
            failed = len(mine) - len(passing)
            row = {"point": point, "vdd_v": vdds[point], "case": case.name, "node": case.node,
                   "polarity": case.polarity, "samples": len(mine), "passing": len(passing), "failed": failed,
                   "failed_pct": round(100 * failed / len(mine), 6) if mine else None,
                   "miss": failed_miss(failed, len(mine)) if mine else True,
                   "mean_fc": None, "sigma_fc": None, "sigma_over_mu": None, "skewness": None, "run": run_key}
            if len(passing) >= 3 and len(set(passing)) > 1:
                found = moments(passing)
                row.update(mean_fc=float(f"{found['mean']:.10g}"), sigma_fc=float(f"{found['sigma']:.10g}"),
                           sigma_over_mu=float(f"{found['sigma_over_mu']:.10g}"),
                           skewness=float(f"{found['skewness']:.10g}"))
            rows.append(row)
    return rows


# ----------------------------------------------------------------------------
# Stage 6
# ----------------------------------------------------------------------------
def nominal_charges(qcrit_rows, points):
    """Nominal Qcrit per supply point and case, in coulombs, from the passing rows of stage 5."""
    found = {point: {} for point in points}
    for row in qcrit_rows:
        if row["point"] in found and row["status"] == "ok":
            found[row["point"]][row["case"]] = row["qcrit_fc"] * 1e-15
    return found


@dataclass
class Found:
    """Rows of stage 6 and the runs that made them."""

    samples: list
    timing: list
    moments: list
    results: list


def stage(loaded, drawn, *, netlist, write_rows, qcrit_rows, root, run):
    """Run every sample deck of the study and return its rows."""
    settings = loaded.montecarlo
    points = [point for point in ("nt", "mid", "nom") if point in loaded.supplies]
    missing = [point for point in points if point not in write_rows]
    if missing:
        raise OnqritError(f"write table has no row for {', '.join(missing)}: run stage 4 (write) first")
    timings = {point: strike.timing_from(write_rows[point], loaded) for point in points}
    vdds = {point: write_rows[point]["vdd_v"] for point in points}
    nominal = nominal_charges(qcrit_rows, points)
    cases = case_list(drawn, settings.cases)
    hit = direct_case(drawn)
    if hit not in cases:
        raise OnqritError(f"Monte Carlo cases must hold {hit.name}, whose bracket the direct strikes check")

    bound = device_models(loaded, drawn)
    sample_decks = [render(drawn, models=models_line(loaded, settings.seed(sample)), netlist=netlist,
                           timings=timings, nominal=nominal, temp_c=loaded.temp_c, reltol=loaded.reltol,
                           write_wordline=loaded.write_wordline, cases=cases, device_models=bound,
                           label=f"sample {sample}")
                    for sample in range(settings.samples)]
    results = runner.run_all(sample_decks, root, "montecarlo")
    return collect(results, settings, points, cases, hit, nominal, vdds, run)


def collect(results, settings, points, cases, hit, nominal, vdds, run):
    """Rows of every sample; a failed or garbled run lists its cases with the reason and no value."""
    samples, timing = [], []
    for sample, result in enumerate(results):
        seed = settings.seed(sample)
        failure = "" if result.ok else f"run: {result.reason} (see {result.folder})"
        if not failure:
            try:
                found = sample_cases(result.values, points, cases, nominal, hit)
                rows = timing_rows(sample, seed, result.values, points, vdds, result.key)
            except (OnqritError, KeyError, ValueError) as error:
                failure = f"garbled: {error} (see {result.folder})"
        if failure:
            samples += failed_rows(sample, seed, points, cases, vdds, failure, result.key)
            timing += timing_rows(sample, seed, {}, points, vdds, result.key, failure)
            continue
        samples += sample_rows(sample, seed, found, vdds, result.key)
        timing += rows
    return Found(samples, timing, moment_rows(samples, points, cases, vdds, run), results)


def misses(found):
    """Pending rows of the cases with more than FAILED_SHARE of failed samples."""
    return [f"onqrit:montecarlo:failed:{row['point']}_{row['case']}  {row['failed']} of {row['samples']} samples "
            f"failed ({row['failed_pct']:.3g}%, more than {100 * FAILED_SHARE:g}%)"
            for row in found.moments if row["miss"]]


def write_tables(found, folder):
    folder = Path(folder)
    tables.write(found.samples, "qcrit_samples", folder / "qcrit_samples.csv")
    tables.write(found.timing, "cell_timing", folder / "cell_timing.csv")
    tables.write(found.moments, "qcrit_moments", folder / "qcrit_moments.csv")


def read_samples(path):
    path = Path(path)
    if not path.is_file():
        raise OnqritError(f"samples table {path} not found: run stage 6 (montecarlo) first")
    return tables.read(path, "qcrit_samples")
