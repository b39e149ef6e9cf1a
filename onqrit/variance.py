# ----------------------------------------------------------------------------
# variance.py  Stage 10: the variance split into a Vth-only and an Leff-only run
# ----------------------------------------------------------------------------
import math
import re
import warnings
from dataclasses import dataclass, field
from pathlib import Path

import numpy
from scipy import stats

from onqrit import devices, montecarlo, playback, runner, sensitivity, shifts, strike, tables
from onqrit.decks import spice
from onqrit.errors import OnqritError, read_text

# The two runs of a case, each in its own tt session
RUNS           = ("vth", "leff")

# Brackets: around the written model's prediction, or around the nominal
# Qcrit for a case that the written table does not hold
BRACKET_LOW    = playback.BRACKET_LOW
BRACKET_HIGH   = playback.BRACKET_HIGH
NOMINAL_LOW    = montecarlo.BRACKET_LOW
NOMINAL_HIGH   = montecarlo.BRACKET_HIGH

# A run with more failed samples than this share is a miss
FAILED_SHARE   = montecarlo.FAILED_SHARE

# Cross-checks of the coefficient models on the simulated shift vectors
SIGMA_REL      = 0.20
CORRELATION    = 0.80

# Intervals of the split
CONFIDENCE     = 0.95
RESAMPLES      = 9999

# The replay check takes the first sample whose restoring device moved by
# more than this many sigma of vth0
REPLAY_SIGMAS  = 1.0

# Leff = L - 2 lint, so a change of lint moves Leff twice
LINT_SIDES     = 2

# Spawn keys of the Leff draw and of the bootstrap, apart from each other
LEFF_KEY       = 1
BOOTSTRAP_KEY  = 2

_NUMBER        = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
_LINT_FORM     = re.compile(rf"^[{{']?\s*({_NUMBER})\s*\+\s*([A-Za-z_]\w*)\s*[}}']?$")
_LINEAR        = re.compile(rf"^'?\s*({_NUMBER})\s*\*\s*([A-Za-z_]\w*)\s*'?$")
_CONSTANT      = re.compile(rf"^'?\s*({_NUMBER})\s*'?$")
_PROCESS       = re.compile(rf"^'?\s*0*\.?0*\s*\+\s*MC_PR_SWITCH\s*\*\s*AGAUSS\s*\(\s*0*\.?0*\s*,\s*({_NUMBER})\s*,"
                            rf"\s*({_NUMBER})\s*\)\s*'?$", re.IGNORECASE)


# ----------------------------------------------------------------------------
# Length spread of each device model, read from the kit
# ----------------------------------------------------------------------------
@dataclass(frozen=True)
class LengthSpread:
    """sigma_L of one model: LINT_SIDES x |d lint / d parameter| x the parameter's sigma."""

    model: str
    term: str
    expression: str
    parameter: str
    parameter_sigma: float
    lint_per_unit_m: float
    sigma_l_um: float


def _one_expression(files, name, reached_by):
    found = shifts.parameter_values(files, name)
    if not found:
        raise OnqritError(f"no .param gives {name} in the files that {reached_by} reaches")
    values = {re.sub(r"\s+", "", text).lower() for text in found.values()}
    if len(values) != 1:
        raise OnqritError(f"{name} takes {len(values)} expressions in {', '.join(sorted(found))}")
    return next(iter(found.values()))


def length_spread(model_file, model, l_um, w_um, process_files, process_section, mismatch_files=()):
    """sigma_L of the bin of model that (l_um, w_um) binds, from the kit's own statistics.

    The bin's lint must be a constant plus one term, which the process
    section gives either as a constant (no spread) or as a coefficient times
    one process parameter drawn by MC_PR_SWITCH*AGAUSS(0,a,s). A model
    whose mismatch files give a non-zero lint_slope has a length mismatch
    that this stage does not replay, and fails.
    """
    bins = devices.model_bins(model_file, model)
    bound = devices.bound_bin(bins, l_um, w_um)
    lint = shifts.bin_expression(model_file, model, bound.index, "lint")
    form = _LINT_FORM.match(lint)
    if not form or not form.group(2).lower().endswith("__lint_diff"):
        raise OnqritError(f"model {model}, bin {bound.index}: lint = {lint} is not a constant plus one lint_diff "
                          f"term, so its length spread is unknown")
    term = form.group(2)
    expression = _one_expression(process_files, term, process_section)
    constant = _CONSTANT.match(expression)
    linear = _LINEAR.match(expression)
    if constant:
        if float(constant.group(1)) != 0:
            raise OnqritError(f"model {model}: {term} = {expression} offsets lint by a constant, which is no spread")
        parameter, sigma, per_unit = "", 0.0, 0.0
    elif linear:
        per_unit = float(linear.group(1))
        parameter = linear.group(2)
        drawn = _one_expression(process_files, parameter, process_section)
        process = _PROCESS.match(drawn)
        if not process:
            raise OnqritError(f"model {model}: {parameter} = {drawn} is not MC_PR_SWITCH*AGAUSS(0,a,s) around 0")
        spread, sigmas = float(process.group(1)), float(process.group(2))
        if not (spread >= 0 and sigmas > 0):
            raise OnqritError(f"model {model}: {parameter} = {drawn} gives no standard deviation")
        sigma = spread / sigmas
    else:
        raise OnqritError(f"model {model}: {term} = {expression} is neither a constant nor a coefficient times one "
                          f"process parameter")

    slope = f"{model}__lint_slope"
    for path, text in shifts.parameter_values(mismatch_files, slope).items():
        value = _CONSTANT.match(text)
        if not value:
            raise OnqritError(f"{path}: {slope} = {text} is not a plain number")
        if float(value.group(1)) != 0:
            raise OnqritError(f"{path}: {slope} = {text} gives {model} a length mismatch, which the Leff-only run "
                              f"does not replay")
    sigma_l = LINT_SIDES * abs(per_unit) * sigma * 1e6
    return LengthSpread(model=model, term=term, expression=expression, parameter=parameter, parameter_sigma=sigma,
                        lint_per_unit_m=per_unit, sigma_l_um=sigma_l)


def process_line(study, section):
    return f'.lib "{study.models}" {section}'


def length_spreads(study, factor_list, section):
    """LengthSpread of each factor's model, by model, read at run time from the kit."""
    sections = {line.split()[1].lower() for line in read_text(study.models, "model library").splitlines()
                if len(line.split()) == 2 and line.split()[0].lower() == ".lib"}
    if section.lower() not in sections:
        raise OnqritError(f"{study.models} has no section {section}, whose process statistics give sigma_L")
    process_files = runner.included_files(process_line(study, section), ".")
    mismatch_files = runner.included_files(shifts.mismatch_section(study), ".")
    found = {}
    for factor in factor_list:
        spread = length_spread(devices.model_file(study, factor.model), factor.model, factor.l_um, factor.w_um,
                               process_files, f".lib {section}", mismatch_files)
        if factor.model in found and found[factor.model] != spread:
            raise OnqritError(f"model {factor.model}: its devices bind bins of different length spreads")
        found[factor.model] = spread
    return found


# ----------------------------------------------------------------------------
# Shift vectors
# ----------------------------------------------------------------------------
@dataclass(frozen=True)
class Sample:
    """One sample of a run: its shifts in the model's terms and where they came from.

    For the Vth-only run, vth0 holds each device's read-back vth0 and signed
    its change of the signed vth0; shifts is the change of |vth0| in volts.
    For the Leff-only run, shifts is the relative change of L.
    """

    index: int
    seed: int
    source: str
    shifts: tuple
    signed: tuple = ()
    vth0: tuple = ()

    @property
    def name(self):
        return f"s{self.index:04d}"


def read_vth0(values, factor_list, label):
    """Read-back vth0 of every factor in one full sample; a missing or garbled one fails."""
    return tuple(sensitivity.number(values, f"vth0_{factor.device.lower()}", label) for factor in factor_list)


def vth_sample(index, seed, vth0, factor_list, mapping):
    """Vth-only sample from a full sample's read-back vth0 and the tt vth0 of each model.

    The change of the signed vth0 is replayed as it is; its change of
    |vth0|, which the b_i read, follows from the sign of the tt vth0.
    """
    signed, magnitudes = [], []
    for factor, value in zip(factor_list, vth0):
        tt_vth0 = mapping[factor.model]["vth0_tt_v"]
        change = value - tt_vth0
        signed.append(change)
        magnitudes.append(playback.vth0_change(change, tt_vth0))
    return Sample(index=index, seed=seed, source=f"full sample {index}, seed {seed}: read-back vth0 less tt vth0",
                  shifts=tuple(magnitudes), signed=tuple(signed), vth0=tuple(vth0))


def vth_samples(results, count, seeds, factor_list, mapping):
    """The first count full samples as Vth-only samples; a full sample whose run failed gives None."""
    if len(results) < count:
        raise OnqritError(f"the Vth-only run needs {count} full samples, the Monte Carlo stage ran {len(results)}")
    found = []
    for index in range(count):
        result = results[index]
        if not result.ok:
            found.append(None)
            continue
        vth0 = read_vth0(result.values, factor_list, f"full sample {index} ({result.folder})")
        found.append(vth_sample(index, seeds[index], vth0, factor_list, mapping))
    return found


def _generator(seed, key):
    return numpy.random.Generator(numpy.random.PCG64(numpy.random.SeedSequence(seed, spawn_key=(key,))))


def leff_samples(seed, count, factor_list, spreads):
    """Leff-only samples: relative L shifts from N(0, sigma_L) of each device's model.

    Every case draws the same vectors, and a device whose model has no
    spread keeps its drawn length while its column is still drawn, so that
    the other columns do not depend on it.
    """
    normal = _generator(seed, LEFF_KEY).standard_normal((count, len(factor_list)))
    sigmas = numpy.array([spreads[factor.model].sigma_l_um / factor.l_um for factor in factor_list])
    return [Sample(index=index, seed=seed, source=f"PCG64 seed {seed}, draw {index}",
                   shifts=tuple(float(value) for value in normal[index] * sigmas))
            for index in range(count)]


def replay_choice(samples, factor_list, rest):
    """First Vth-only sample whose restoring device moved |vth0| by more than REPLAY_SIGMAS sigma.

    The fingers of a pull-down count as one device, moved by their mean.
    """
    sigma = factor_list[rest[0]].sigma_v
    for sample in samples:
        if sample is None:
            continue
        moved = sum(sample.shifts[index] for index in rest) / len(rest)
        if abs(moved) > REPLAY_SIGMAS * sigma:
            return sample
    return None


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------
def _point(run, sample):
    return sensitivity.Point(sample.name, "length" if run == "leff" else "vth", run, sample.shifts)


def _tt_names(factor):
    device = factor.device.lower()
    return f"vth0_tt_{device}", f"vth0_set_{device}", f"vth0_read_{device}"


def render_run(cell, study, netlist, case, timing, factor_list, run, sample_list, brackets, mapping, label):
    """One tt session of a run: each sample sets every factor, reads it back and is bisected.

    The Vth-only session first reads the tt vth0 of every instance's model
    copy, which the shifts were taken against.
    """
    design_name = "length" if run == "leff" else "vth"
    setup, outputs = [], []
    if run == "vth":
        setup, outputs = sensitivity.base_lines(factor_list, mapping, label)
        setup.append("* tt vth0 of each instance's own model copy")
        for factor in factor_list:
            name = _tt_names(factor)[0]
            setup += [f"let {name} = @{playback.model_copy(study, factor, factor.l_um)}[vth0]", f"print {name}"]
            outputs.append(name)
    entries = []
    for sample in sample_list:
        lines, readback, read_outputs = sensitivity.point_lines(design_name, factor_list, _point(run, sample), mapping)
        low, high = brackets[sample.name]
        entries.append((sample.name, lines, readback, read_outputs, (low * 1e-15, high * 1e-15)))
    return sensitivity.session_deck(cell, study, netlist, case, timing, entries, label, setup, outputs,
                                    alters_length=run == "leff")


def render_replay(cell, study, netlist, case, timing, factor_list, sample, bracket, label):
    """The end-to-end check of one Vth-only sample: each instance's model copy gets the sample's read-back
    vth0 by altermod, with no sign conversion and no delvto."""
    setup, outputs, readback = ["* The full sample's read-back vth0 in each instance's own model copy"], [], []
    for factor, value in zip(factor_list, sample.vth0):
        copy = playback.model_copy(study, factor, factor.l_um)
        tt_name, set_name, read_name = _tt_names(factor)
        setup += [f"let {tt_name} = @{copy}[vth0]", f"print {tt_name}",
                  f"let {set_name} = {spice(value)}", f"altermod @{copy}[vth0] = {set_name}"]
        readback += [f"let {read_name} = @{copy}[vth0]", f"print {read_name}"]
        outputs += [tt_name, read_name]
    low, high = bracket
    entry = (sample.name, [], readback, [], (low * 1e-15, high * 1e-15))
    return sensitivity.session_deck(cell, study, netlist, case, timing, [entry], label, setup, outputs)


def check_tt_vth0(values, factor_list, mapping, label):
    """The tt vth0 that each instance read must be the one that its shift was taken against."""
    for factor in factor_list:
        read = sensitivity.number(values, _tt_names(factor)[0], label)
        planned = mapping[factor.model]["vth0_tt_v"]
        if abs(read - planned) > sensitivity.DELVTO_READ_V:
            raise OnqritError(f"{label}: the tt model copy of {factor.device} carries vth0 {read:.9g} V, stage 2 read "
                              f"{planned:.9g} V, so the shift was taken against another value")


def read_run(values, factor_list, run, sample_list, case, mapping, label):
    """Checked outcome of every sample of a finished session; a missing or garbled value fails."""
    design_name = "length" if run == "leff" else "vth"
    bases = {}
    if run == "vth":
        bases = sensitivity.base_values(values, factor_list, label)
        check_tt_vth0(values, factor_list, mapping, label)
    found = []
    for sample in sample_list:
        point = _point(run, sample)
        sensitivity.check_readback(values, design_name, factor_list, point, mapping, bases, label)
        found.append(sensitivity.measured_point(values, case, point, label))
    return found


def read_replay(values, factor_list, sample, case, mapping, label):
    """Qcrit of the replay check after its read-backs: tt vth0 of each copy and the vth0 written into it."""
    check_tt_vth0(values, factor_list, mapping, label)
    for factor, value in zip(factor_list, sample.vth0):
        read = sensitivity.number(values, _tt_names(factor)[2], label)
        if abs(read - value) > sensitivity.DELVTO_READ_V:
            raise OnqritError(f"{label}: {factor.device} vth0 was set to {value:.9g} V, ngspice read back "
                              f"{read:.9g} V")
    return sensitivity.measured_point(values, case, _point("vth", sample), label)


# ----------------------------------------------------------------------------
# Split and cross-checks
# ----------------------------------------------------------------------------
def _finite(values, what):
    values = numpy.asarray(values, dtype=float)
    if values.ndim != 1 or not numpy.all(numpy.isfinite(values)):
        raise OnqritError(f"{what}: every value must be a finite number")
    return values


@dataclass(frozen=True)
class Paired:
    """Mean and standard deviation of full less Vth-only, with the 95% interval widened by one resolution
    step, and the ratio of their variances with its paired bootstrap interval."""

    count: int
    mean: float
    sd: float
    low: float
    high: float
    step: float
    ratio: float
    ratio_low: float
    ratio_high: float


def _variance_ratio(full, vth, axis=-1):
    return numpy.var(full, ddof=1, axis=axis) / numpy.var(vth, ddof=1, axis=axis)


def paired(full, vth, step, seed):
    """Paired tox effect and variance ratio of the same samples in the full and the Vth-only run.

    step is the resolution step in fC by which the prediction-based start
    can move a Vth-only value; it widens the t interval on each side.
    """
    full, vth = _finite(full, "paired split, full run"), _finite(vth, "paired split, Vth-only run")
    if full.shape != vth.shape:
        raise OnqritError(f"paired split: {full.size} full values and {vth.size} Vth-only values")
    if full.size < 3:
        raise OnqritError(f"paired split: {full.size} pairs, at least 3 are needed")
    if not (math.isfinite(step) and step >= 0):
        raise OnqritError(f"paired split: resolution step {step} fC")
    if numpy.var(vth) == 0 or numpy.var(full) == 0:
        raise OnqritError("paired split: a run has no spread, so the variance ratio is not defined")
    difference = full - vth
    count = difference.size
    mean = float(difference.mean())
    sd = float(difference.std(ddof=1))
    half = float(stats.t.ppf(0.5 + CONFIDENCE / 2, count - 1)) * sd / math.sqrt(count) + step
    # A resample with no spread gives a ratio that is not a number, which
    # fails below rather than warning here
    with warnings.catch_warnings(), numpy.errstate(invalid="ignore", divide="ignore"):
        warnings.simplefilter("ignore", stats.DegenerateDataWarning)
        interval = stats.bootstrap((full, vth), _variance_ratio, paired=True, vectorized=True,
                                   confidence_level=CONFIDENCE, n_resamples=RESAMPLES, method="percentile",
                                   rng=_generator(seed, BOOTSTRAP_KEY)).confidence_interval
    if not (math.isfinite(interval.low) and math.isfinite(interval.high)):
        raise OnqritError(f"paired split: the bootstrap interval of the variance ratio is {interval.low} to "
                          f"{interval.high}, because some resamples of {count} pairs have no spread")
    return Paired(count=count, mean=mean, sd=sd, low=mean - half, high=mean + half, step=step,
                  ratio=float(_variance_ratio(full, vth)), ratio_low=float(interval.low),
                  ratio_high=float(interval.high))


@dataclass(frozen=True)
class CrossCheck:
    sd_predicted: float
    sd_simulated: float
    sd_ratio: float
    correlation: float
    passed: bool
    reason: str


def cross_check(predicted, simulated, sigma_rel=SIGMA_REL, correlation=CORRELATION):
    """The model's predictions on the simulated shift vectors against the simulated values: their standard
    deviations must agree within sigma_rel of the simulated one and their correlation reach correlation."""
    predicted = _finite(predicted, "cross-check, predictions")
    simulated = _finite(simulated, "cross-check, simulated values")
    if predicted.shape != simulated.shape:
        raise OnqritError(f"cross-check: {predicted.size} predictions for {simulated.size} simulated values")
    if predicted.size < 3:
        raise OnqritError(f"cross-check: {predicted.size} values, at least 3 are needed")
    sd_predicted = float(predicted.std(ddof=1))
    sd_simulated = float(simulated.std(ddof=1))
    if sd_predicted == 0 or sd_simulated == 0:
        raise OnqritError("cross-check: the predictions or the simulated values have no spread")
    ratio = sd_predicted / sd_simulated
    found = float(numpy.corrcoef(predicted, simulated)[0, 1])
    reasons = []
    if abs(sd_predicted - sd_simulated) > sigma_rel * sd_simulated:
        reasons.append(f"the predicted sigma is {100 * (ratio - 1):+.1f}% from the simulated one, beyond "
                       f"{100 * sigma_rel:g}%")
    if not found >= correlation:
        reasons.append(f"the correlation {found:.3f} is below {correlation:g}")
    return CrossCheck(sd_predicted=sd_predicted, sd_simulated=sd_simulated, sd_ratio=ratio, correlation=found,
                      passed=not reasons, reason="; ".join(reasons))


# ----------------------------------------------------------------------------
# Stage
# ----------------------------------------------------------------------------
@dataclass
class CaseResult:
    point: str
    vdd_v: float
    case: strike.Case
    nominal_fc: float | None
    model: playback.Model | None = None
    not_written: str = ""
    samples: dict = field(default_factory=dict)
    brackets: dict = field(default_factory=dict)
    measured: dict = field(default_factory=dict)
    flags: dict = field(default_factory=dict)
    full: dict = field(default_factory=dict)
    runs: dict = field(default_factory=dict)
    checks: dict = field(default_factory=dict)
    paired: Paired | None = None
    replay_sample: Sample | None = None
    replay: sensitivity.Measured | None = None
    replay_bound: float | None = None
    replay_passed: bool | None = None
    replay_reason: str = ""
    misses: list = field(default_factory=list)

    @property
    def where(self):
        return f"{self.point} {self.case.name}"

    def values(self, run):
        """(sample index, Qcrit) of every converged sample of a run."""
        return [(sample.index, self.measured[run][sample.name].qcrit_fc) for sample in self.samples[run]
                if sample is not None and sample.name in self.measured[run]
                and self.measured[run][sample.name].status == "ok"]

    def failed(self, run):
        return len(self.samples[run]) - len(self.values(run))


@dataclass
class Found:
    factors: tuple
    spreads: dict
    seed: int
    count: int
    section: str
    cases: list
    results: list
    temperature_flag: str = ""


def _full_values(samples, point, case):
    """Qcrit of each passing full sample of a case, by sample index."""
    return {row["sample"]: row["qcrit_fc"] for row in samples
            if row["point"] == point and row["case"] == case and row["status"] == "ok"}


def _brackets(item, run, factor_list):
    """Starting bracket of each sample in fC: from the written model's prediction, or from the nominal Qcrit."""
    devices_named = [factor.device for factor in factor_list]
    zero = dict.fromkeys(devices_named, 0.0)
    found = {}
    for sample in item.samples[run]:
        if sample is None:
            continue
        if item.model is None:
            found[sample.name] = (NOMINAL_LOW * item.nominal_fc, NOMINAL_HIGH * item.nominal_fc, None)
            continue
        moved = dict(zip(devices_named, sample.shifts))
        prediction = item.model.predict(moved, zero) if run == "leff" else item.model.predict(zero, moved)
        if not (math.isfinite(prediction) and prediction > 0):
            raise OnqritError(f"variance {item.where} {run}: the written model predicts {prediction:g} fC at "
                              f"{sample.name}, which is no start for a bisection")
        found[sample.name] = (BRACKET_LOW * prediction, BRACKET_HIGH * prediction, prediction)
    return found


def stage(study, cell, netlist, write_rows, qcrit_rows, montecarlo_found, coefficients, replayed, root, bins):
    """Stage 10: the Vth-only and Leff-only runs of every split case, the split, its cross-checks and the
    end-to-end replay check."""
    settings = study.variance
    if settings is None:
        raise OnqritError(f"study {study.name} has no [variance] table")
    factor_list = coefficients.factors
    mapping = coefficients.mapping
    spreads = length_spreads(study, factor_list, settings.process_section)
    count = settings.samples
    seeds = [study.montecarlo.seed(index) for index in range(study.montecarlo.samples)]
    vth_list = vth_samples(montecarlo_found.results, count, seeds, factor_list, mapping)
    leff_list = leff_samples(settings.seed, count, factor_list, spreads)
    written_rows = playback.coefficient_rows(replayed, coefficients)
    held = {(item.point, item.case.name): item.held_back or "; ".join(item.misses) for item in replayed.cases
            if not item.written}
    known = {case.name: case for case in strike.cases(cell.nodes)}

    plans, decks_list, replay_decks, cases_found = [], [], [], []
    for point, name in settings.cases:
        if point not in write_rows:
            raise OnqritError(f"write table has no row for {point}: run stage 4 (write) first")
        item = CaseResult(point=point, vdd_v=write_rows[point]["vdd_v"], case=known[name],
                          nominal_fc=sensitivity._nominal(qcrit_rows, point, known[name]))
        cases_found.append(item)
        item.full = _full_values(montecarlo_found.samples, point, name)
        if (point, name) in held:
            item.not_written = f"the written coefficient table leaves the case out ({held[(point, name)]})"
        elif any(row["point"] == point and row["case"] == name for row in written_rows):
            item.model = playback.model_of(written_rows, point, name)
        else:
            item.not_written = "the case has no playback, so the written coefficient table does not hold it"
        if item.model is None and item.nominal_fc is None:
            item.misses.append(f"{item.where}: split not run, because the case has neither a written model nor a "
                               f"nominal Qcrit to start its brackets from")
            continue
        item.samples = {"vth": vth_list, "leff": leff_list}
        timing = strike.timing_from(write_rows[point], study)
        for run in RUNS:
            item.brackets[run] = _brackets(item, run, factor_list)
            chosen = [sample for sample in item.samples[run] if sample is not None]
            label = f"variance {point} {name} {run}"
            brackets = {key: value[:2] for key, value in item.brackets[run].items()}
            decks_list.append(render_run(cell, study, netlist, item.case, timing, factor_list, run, chosen,
                                         brackets, mapping, label))
            plans.append((item, run, chosen, label))
            if run == "leff":
                item.flags = {sample.name: sensitivity.length_flag(factor_list, sample.shifts, bins)
                              for sample in chosen}
        rest = sensitivity.restoring(factor_list, item.case)
        item.replay_sample = replay_choice(vth_list, factor_list, rest)
        if item.replay_sample is None:
            item.misses.append(f"{item.where}: replay check not run, because no sample of the first {count} moved "
                               f"the restoring device by more than {REPLAY_SIGMAS:g} sigma of vth0")
        else:
            label = f"variance {point} {name} replay {item.replay_sample.name}"
            replay_decks.append((item, label, render_replay(
                cell, study, netlist, item.case, timing, factor_list, item.replay_sample,
                item.brackets["vth"][item.replay_sample.name][:2], label)))

    # The short replay decks go first, so that they share a round with the
    # sessions rather than running alone at the end
    results = runner.run_all([deck for _, _, deck in replay_decks] + decks_list, root, "variance")
    for (item, run, chosen, label), result in zip(plans, results[len(replay_decks):]):
        item.runs[run] = result.key
        if not result.ok:
            raise OnqritError(f"{label} failed: {result.reason} (run folder {result.folder})")
        item.measured[run] = {measured.point.name: measured
                              for measured in read_run(result.values, factor_list, run, chosen, item.case, mapping,
                                                       label)}
    for (item, label, _), result in zip(replay_decks, results):
        item.runs["replay"] = result.key
        if not result.ok:
            raise OnqritError(f"{label} failed: {result.reason} (run folder {result.folder})")
        item.replay = read_replay(result.values, factor_list, item.replay_sample, item.case, mapping, label)

    for item in cases_found:
        if item.samples:
            _judge(item, factor_list, settings.seed)
    return Found(factors=factor_list, spreads=spreads, seed=settings.seed, count=count,
                 section=settings.process_section, cases=cases_found, results=results,
                 temperature_flag=study.flag_reason)


def _judge(item, factor_list, seed):
    """Failed shares, the split, the cross-checks and the replay check of one case."""
    where = item.where
    for run in RUNS:
        failed = item.failed(run)
        total = len(item.samples[run])
        if failed > FAILED_SHARE * total:
            item.misses.append(f"{where}: {failed} of {total} {run}-only samples failed "
                               f"({100 * failed / total:.3g}%, more than {100 * FAILED_SHARE:g}%)")

    vth = dict(item.values("vth"))
    pairs = sorted(index for index in vth if index in item.full)
    if len(pairs) >= 3 and len(set(vth.values())) > 1:
        step = max(strike.resolution_of(vth[index] * 1e-15) * 1e15 for index in pairs)
        item.paired = paired([item.full[index] for index in pairs], [vth[index] for index in pairs], step, seed)
    else:
        item.misses.append(f"{where}: split not made, because only {len(pairs)} samples converged in both the full "
                           f"and the Vth-only run")

    devices_named = [factor.device for factor in factor_list]
    zero = dict.fromkeys(devices_named, 0.0)
    for run in RUNS:
        if item.model is None:
            continue
        chosen = [sample for sample in item.samples[run] if sample is not None
                  and item.measured[run][sample.name].status == "ok"]
        predicted = [item.model.predict(dict(zip(devices_named, sample.shifts)), zero) if run == "leff"
                     else item.model.predict(zero, dict(zip(devices_named, sample.shifts))) for sample in chosen]
        simulated = [item.measured[run][sample.name].qcrit_fc for sample in chosen]
        try:
            check = cross_check(predicted, simulated)
        except OnqritError as error:
            item.misses.append(f"{where}: {run}-only cross-check could not be made: {error}")
            continue
        item.checks[run] = check
        if not check.passed:
            item.misses.append(f"{where}: {run}-only cross-check: {check.reason} (sigma predicted "
                               f"{check.sd_predicted:.4g} fC, simulated {check.sd_simulated:.4g} fC, correlation "
                               f"{check.correlation:.3f})")

    if item.replay is not None:
        session = item.measured["vth"][item.replay_sample.name]
        difference, bound, passed, reason = playback.compare_route(session, item.replay)
        item.replay_bound = bound
        item.replay_passed = passed
        item.replay_reason = (reason.replace("the second route", "the model-copy deck")
                              .replace("the session", "the Vth-only session")
                              .replace("the routes", "the Vth-only session and the model-copy deck"))
        if not passed:
            item.misses.append(f"{where}: replay check at {item.replay_sample.name}: {item.replay_reason}")


def misses(found):
    """Pending rows of the split: one per case that missed, onqrit:variance:POINT_CASE with every reason."""
    return [f"onqrit:variance:{item.point}_{item.case.name}  "
            + "; ".join(miss.split(": ", 1)[1] for miss in item.misses)
            for item in found.cases if item.misses]


# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------
def _check_columns(check, status_when_missing):
    if check is None:
        return {"status": status_when_missing, "sd_predicted_fc": None, "sd_simulated_fc": None, "sd_ratio": None,
                "correlation": None}
    return {"status": "pass" if check.passed else "miss", "sd_predicted_fc": check.sd_predicted,
            "sd_simulated_fc": check.sd_simulated, "sd_ratio": check.sd_ratio, "correlation": check.correlation}


def _variance(values):
    return float(numpy.var(values, ddof=1)) if len(values) >= 2 else None


def _plain(row):
    """A table row with numpy numbers turned into Python ones."""
    return {key: value.item() if isinstance(value, numpy.generic) else value for key, value in row.items()}


def split_rows(found):
    rows = []
    for item in found.cases:
        if not item.samples:
            continue
        vth = [value for _, value in item.values("vth")]
        leff = [value for _, value in item.values("leff")]
        var_vth, var_leff = _variance(vth), _variance(leff)
        total = (var_vth or 0) + (var_leff or 0)
        pairs = item.paired
        not_run = f"not run: {item.not_written}" if item.model is None else "not run"
        checks = {run: _check_columns(item.checks.get(run), not_run) for run in RUNS}
        replay = item.replay
        session = item.measured["vth"].get(item.replay_sample.name) if item.replay_sample else None
        rows.append({
            "point": item.point, "vdd_v": item.vdd_v, "case": item.case.name, "samples": len(item.samples["vth"]),
            "bracket": "prediction" if item.model is not None else "nominal",
            "vth_passing": len(vth), "leff_passing": len(leff),
            "vth_failed": item.failed("vth"), "leff_failed": item.failed("leff"),
            "mean_vth_fc": float(numpy.mean(vth)) if vth else None,
            "mean_leff_fc": float(numpy.mean(leff)) if leff else None,
            "var_vth_fc2": var_vth, "var_leff_fc2": var_leff,
            "share_vth": var_vth / total if total > 0 and var_vth is not None else None,
            "share_leff": var_leff / total if total > 0 and var_leff is not None else None,
            "pairs": pairs.count if pairs else 0,
            "var_full_fc2": _variance([item.full[index] for index, _ in item.values("vth") if index in item.full]),
            "tox_mean_fc": pairs.mean if pairs else None, "tox_sd_fc": pairs.sd if pairs else None,
            "tox_low_fc": pairs.low if pairs else None, "tox_high_fc": pairs.high if pairs else None,
            "resolution_fc": pairs.step if pairs else None,
            "ratio": pairs.ratio if pairs else None, "ratio_low": pairs.ratio_low if pairs else None,
            "ratio_high": pairs.ratio_high if pairs else None,
            **{f"{run}_check": checks[run]["status"] for run in RUNS},
            **{f"{run}_{key}": checks[run][key] for run in RUNS
               for key in ("sd_predicted_fc", "sd_simulated_fc", "sd_ratio", "correlation")},
            "replay_sample": item.replay_sample.index if item.replay_sample else None,
            "replay_vth_only_fc": session.qcrit_fc if session else None,
            "replay_route_fc": replay.qcrit_fc if replay else None,
            "replay_difference_fc": (replay.qcrit_fc - session.qcrit_fc
                                     if replay and session and replay.status == session.status == "ok" else None),
            "replay_bound_fc": item.replay_bound,
            "replay_status": ("not run" if item.replay_passed is None else "pass" if item.replay_passed else "miss"),
            "misses": "; ".join(miss.split(": ", 1)[1] for miss in item.misses),
            "run_vth": item.runs.get("vth", ""), "run_leff": item.runs.get("leff", ""),
            "run_replay": item.runs.get("replay", ""),
        })
    return [_plain(row) for row in rows]


def sample_rows(found):
    rows = []
    for item in found.cases:
        if not item.samples:
            continue
        for run in RUNS:
            for index, sample in enumerate(item.samples[run]):
                rows.append(_sample_row(found, item, run, index, sample, item.measured[run].get(sample.name)
                                        if sample is not None else None))
        if item.replay_sample is not None:
            rows.append(_sample_row(found, item, "replay", item.replay_sample.index, item.replay_sample, item.replay))
    return rows


def _sample_row(found, item, run, index, sample, measured):
    bracket = item.brackets["vth" if run == "replay" else run].get(sample.name) if sample is not None else None
    flag = item.flags.get(sample.name, "") if sample is not None and run == "leff" else ""
    if sample is None:
        status, reason = "not run", f"full sample {index} failed its run, so it has no read-back vth0"
    else:
        status, reason = measured.status, measured.reason
    return _plain({
        "point": item.point, "vdd_v": item.vdd_v, "case": item.case.name, "run": run, "sample": index,
        "seed": sample.seed if sample is not None else None,
        "source": sample.source if sample is not None else f"full sample {index}",
        "shift": playback.shift_text(found.factors, sample.shifts) if sample is not None else "",
        "predicted_fc": bracket[2] if bracket else None,
        "bracket_low_fc": bracket[0] if bracket else None, "bracket_high_fc": bracket[1] if bracket else None,
        "status": status, "reason": reason,
        "qcrit_fc": measured.qcrit_fc if measured is not None else None,
        "uncertainty_fc": measured.uncertainty_fc if measured is not None else None,
        "full_qcrit_fc": item.full.get(index) if run != "leff" else None,
        "transients": measured.transients if measured is not None else 0,
        "extrapolated": bool(flag or found.temperature_flag),
        "flag": sensitivity._flags(f"outside the bound bin: {flag}" if flag else "", found.temperature_flag),
        "run_key": item.runs.get(run, ""),
    })


def write_tables(found, folder):
    folder = Path(folder)
    tables.write(split_rows(found), "variance_split", folder / "variance_split.csv")
    tables.write(sample_rows(found), "variance_samples", folder / "variance_samples.csv")
