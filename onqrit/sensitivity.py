# ----------------------------------------------------------------------------
# sensitivity.py  Stage 8: per-transistor coefficients on length and Vth
# ----------------------------------------------------------------------------
import math
import re
from dataclasses import dataclass, field

import numpy

from onqrit import decks, design, devices, montecarlo, runner, shifts, strike, tables
from onqrit.cell import COUNTED_ROLES
from onqrit.decks import spice
from onqrit.errors import OnqritError

# Design levels: lengths at 85% and 115% of drawn, shifts of |vth0| at the
# study's number of sigma
LENGTH_STEP    = 0.15
DESIGNS        = ("length", "vth")

# One-factor sweep of the restoring device, 7 steps from -3 to +3; a length
# step is a third of LENGTH_STEP, a threshold step one sigma
SWEEP_LEVELS   = (-3, -2, -1, 0, 1, 2, 3)
SWEEP_SIGMAS   = 3

# One-at-a-time points: the design's own levels of the restoring device, in
# sweep steps (a third of LENGTH_STEP, one sigma)
LENGTH_OAT     = 3
OAT_TOLERANCE  = 0.10

# Read-back tolerances: a length in metres, relative; delvto in volts
LENGTH_READ_REL = 1e-9
DELVTO_READ_V   = 1e-9

_NAME = re.compile(r"^[a-z][a-z0-9_]*$")


# ----------------------------------------------------------------------------
# Factors
# ----------------------------------------------------------------------------
@dataclass(frozen=True)
class Factor:
    """One core device of the cell with its design step in each design."""

    device: str
    role: str
    node: str
    model: str
    kind: str
    l_um: float
    sigma_v: float
    path: str
    w_um: float | None = None

    def step(self, design_name, vth_sigmas):
        return LENGTH_STEP if design_name == "length" else vth_sigmas * self.sigma_v


def core_devices(cell):
    """Core devices by role and node: pull-ups, pull-downs, then access devices."""
    found = []
    for role in ("pull_up", "pull_down", "access"):
        for node in cell.nodes:
            found += sorted(cell.by_role(role, node), key=lambda device: devices._natural(device.name))
    return found


def factors(study, cell, names=None):
    """The design's factors: the cell's 10 core devices, each with its kit sigma of vth0.

    names, when the study gives them, sets the order and must name every
    core device exactly once.
    """
    core = core_devices(cell)
    by_name = {device.name.lower(): device for device in cell.devices}
    if names is not None:
        for name in names:
            if name.lower() not in by_name:
                raise OnqritError(f"sensitivity devices name {name}, which is not a device of {cell.name}")
            if by_name[name.lower()].role not in COUNTED_ROLES:
                raise OnqritError(f"sensitivity devices name {name}, a {by_name[name.lower()].role} of "
                                  f"{cell.name}, which gets no factor")
        if len({name.lower() for name in names}) != len(names):
            raise OnqritError(f"sensitivity devices {list(names)} name a device twice")
        left = sorted({device.name for device in core} - {by_name[name.lower()].name for name in names},
                      key=devices._natural)
        if left:
            raise OnqritError(f"sensitivity devices leave out the core devices {', '.join(left)}")
        core = [by_name[name.lower()] for name in names]
    if len(core) != len(design.LETTERS):
        raise OnqritError(f"cell {cell.name} has {len(core)} core devices, and the design has "
                          f"{len(design.LETTERS)} factors")

    # The kit's expression reads the subcircuit's mult, which stage 1 holds
    # at 1; an m count copies the instance and its one draw, so it does not
    # enter sigma
    found = []
    for device in core:
        route = shifts.mismatch_route(study, device.model, device.l, device.w)
        found.append(Factor(device=device.name, role=device.role, node=device.node, model=device.model,
                            kind=device.kind, l_um=device.l, w_um=device.w, sigma_v=route.sigma(device.l, device.w),
                            path=strike.device_path(device)))
    return tuple(found)


def restoring(factor_list, case):
    """Factors of the restoring device: the struck node's pull-up for an NMOS hit, its pull-downs for a PMOS hit."""
    role = "pull_up" if case.polarity == "nmos" else "pull_down"
    found = [index for index, factor in enumerate(factor_list)
             if factor.role == role and factor.node.lower() == case.node.lower()]
    if not found:
        raise OnqritError(f"case {case.name}: no {role} of {case.node} among the factors")
    return tuple(found)


# ----------------------------------------------------------------------------
# Points
# ----------------------------------------------------------------------------
@dataclass(frozen=True)
class Point:
    """One bisection of a session: shifts per factor, relative for length, volts of |vth0| for vth."""

    name: str
    design: str
    kind: str
    shifts: tuple
    level: int | None = None


def _prefix(design_name):
    return "l" if design_name == "length" else "v"


def oat_level(design_name, vth_sigmas):
    """Sweep step of the one-at-a-time pair: the design's level of the restoring device."""
    if design_name == "length":
        return LENGTH_OAT
    if vth_sigmas not in SWEEP_LEVELS[SWEEP_SIGMAS + 1:]:
        raise OnqritError(f"threshold design at {vth_sigmas} sigma: the one-at-a-time pair needs a whole "
                          f"number of sigma from 1 to {SWEEP_SIGMAS}")
    return int(vth_sigmas)


def level_name(design_name, level):
    return f"{_prefix(design_name)}s{'m' if level < 0 else 'p'}{abs(level)}"


def points(design_name, factor_list, rest, vth_sigmas, swept, matrix=None):
    """Design runs, centre, and the sweep (or the one-at-a-time pair) of the restoring device."""
    if design_name not in DESIGNS:
        raise OnqritError(f"unknown design {design_name!r}, expected one of {DESIGNS}")
    if not (math.isfinite(vth_sigmas) and vth_sigmas > 0):
        raise OnqritError(f"threshold shift of {vth_sigmas} sigma: the design needs a positive shift")
    oat = oat_level(design_name, vth_sigmas)
    matrix = design.matrix() if matrix is None else matrix
    design.check(matrix)
    if matrix.shape[1] != len(factor_list):
        raise OnqritError(f"design has {matrix.shape[1]} factors, the cell {len(factor_list)}")
    steps = numpy.array([factor.step(design_name, vth_sigmas) for factor in factor_list])
    if not numpy.all(steps > 0):
        zero = [factor.device for factor, step in zip(factor_list, steps) if not step > 0]
        raise OnqritError(f"a shift of zero sigma for {', '.join(zero)}: the kit gives no vth0 mismatch")
    prefix = _prefix(design_name)

    found = [Point(f"{prefix}{run:02d}", design_name, "design", tuple(float(value) for value in row * steps))
             for run, row in enumerate(matrix)]
    found.append(Point(f"{prefix}c", design_name, "centre", (0.0,) * len(factor_list)))

    if swept:
        levels = [level for level in SWEEP_LEVELS if level != 0]
        kind = "sweep"
    else:
        levels = [-oat, oat]
        kind = "oat"
    for level in levels:
        vector = [0.0] * len(factor_list)
        for index in rest:
            factor = factor_list[index]
            unit = LENGTH_STEP / SWEEP_SIGMAS if design_name == "length" else factor.sigma_v
            vector[index] = level * unit
        found.append(Point(level_name(design_name, level), design_name, kind, tuple(vector), level))
    return found


def length_flag(factor_list, shift_vector, bins):
    """Extrapolation text of a length point: each device outside its bound bin, with the side."""
    flags = []
    for factor, shift in zip(factor_list, shift_vector):
        length = factor.l_um * (1 + shift)
        side = devices.length_flag(bins[factor.model], factor.l_um, length, factor.w_um)
        if side:
            flags.append(f"{factor.device} {side}")
    return ", ".join(flags)


# ----------------------------------------------------------------------------
# Session deck
# ----------------------------------------------------------------------------
def _base(factor):
    return f"delvto_base_{factor.device.lower()}"


def _read_name(design_name, factor, point):
    kind = "length" if design_name == "length" else "delvto"
    return f"{kind}_{factor.device.lower()}_{point.name}"


def point_lines(design_name, factor_list, point, mapping):
    """alter of every factor at one point, and the read-back lines after its bisection."""
    lines, readback, outputs = [f"* Point {point.name}"], [], []
    for factor, shift in zip(factor_list, point.shifts):
        if design_name == "length":
            lines.append(f"alter @{factor.path}[l] = {spice(factor.l_um * (1 + shift))}")
            target = f"@{factor.path}[l]"
        else:
            applied = shifts.delvto(mapping[factor.model], shift)
            lines.append(f"alter @{factor.path}[delvto] = {_base(factor)} + {spice(applied)}")
            target = f"@{factor.path}[delvto]"
        name = _read_name(design_name, factor, point)
        readback += [f"let {name} = {target}", f"print {name}"]
        outputs.append(name)
    return lines, readback, outputs


def base_lines(factor_list, mapping, label):
    """Read of the delvto that each instance carries in tt, before any point alters it."""
    lines, outputs = ["* delvto that each instance carries in tt"], []
    for factor in factor_list:
        if factor.model not in mapping:
            raise OnqritError(f"{label}: no measured delvto mapping of {factor.model}")
        lines += [f"let {_base(factor)} = @{factor.path}[delvto]", f"print {_base(factor)}"]
        outputs.append(_base(factor))
    return lines, outputs


def session_deck(cell, study, netlist, case, timing, entries, label, setup=(), outputs=(), alters_length=False):
    """One tt session of one case: a bisection after each entry's own control lines.

    entries are (name, lines, readback, read_outputs, bracket), with the
    starting bracket in coulombs; every name that a bisection prints ends
    in _<name>.
    """
    vdd = timing.vdd
    pulse = decks.wordline_pulses(vdd, [(decks.WORDLINE_DELAY, timing.write_window)])
    ports = decks.port_plan(cell, study.write_wordline, vdd, pulse)
    outputs, optional, blocks = list(outputs), [], []
    for name, lines, readback, read_outputs, bracket in entries:
        if not _NAME.match(name):
            raise OnqritError(f"{label}: point name {name!r} is not a lower-case identifier")
        low, high = bracket
        if not (math.isfinite(low) and math.isfinite(high) and 0 < low < high):
            raise OnqritError(f"{label}: point {name}: bracket {low:g} to {high:g} C is no start for a bisection")
        case_text, case_outputs, case_optional = strike.case_blocks(cell, ports, timing, [case], {case.name: bracket},
                                                                    montecarlo.MOVE_LIMIT, suffix=f"_{name}")
        blocks.append("\n".join(list(lines) + case_text + list(readback)))
        outputs += case_outputs + list(read_outputs)
        optional += case_optional

    text = strike.deck_text(cell, ports, timing, models=strike.models_line(study), netlist=netlist,
                            temp_c=study.temp_c, reltol=study.reltol, setup=list(setup), write_delays="",
                            blocks=blocks, readback=[])
    return runner.Deck(label, text, tuple(outputs), alters_length=alters_length, optional=tuple(optional))


def render_session(cell, study, netlist, case, timing, nominal_fc, design_name, factor_list, point_list,
                   mapping, label):
    """One tt session: every point of one design of one case, each bisected from the nominal bracket."""
    if not (math.isfinite(nominal_fc) and nominal_fc > 0):
        raise OnqritError(f"{label}: nominal Qcrit {nominal_fc} fC is no start for the bracket")
    nominal = nominal_fc * 1e-15
    # Bracket and moves of a Monte Carlo sample
    bracket = (montecarlo.BRACKET_LOW * nominal, montecarlo.BRACKET_HIGH * nominal)

    setup, outputs = [], []
    if design_name == "vth":
        setup, outputs = base_lines(factor_list, mapping, label)
    entries = []
    for point in point_list:
        lines, readback, read_outputs = point_lines(design_name, factor_list, point, mapping)
        entries.append((point.name, lines, readback, read_outputs, bracket))
    return session_deck(cell, study, netlist, case, timing, entries, label, setup, outputs,
                        alters_length=design_name == "length")


# ----------------------------------------------------------------------------
# Session results
# ----------------------------------------------------------------------------
@dataclass
class Measured:
    point: Point
    status: str
    qcrit_fc: float | None
    uncertainty_fc: float | None
    transients: int
    reason: str = ""
    flag: str = ""


def number(values, name, label):
    """A finite value of the session's output; a missing or garbled one fails."""
    if name not in values:
        raise OnqritError(f"{label}: no {name} in the session's output")
    value = values[name]
    if not (isinstance(value, (int, float)) and math.isfinite(value)):
        raise OnqritError(f"{label}: {name} = {value!r} is not a number")
    return float(value)


def base_values(values, factor_list, label):
    return {factor.device: number(values, _base(factor), label) for factor in factor_list}


def check_readback(values, design_name, factor_list, point, mapping, bases, label):
    """Every value that a point applied must read back as applied."""
    for factor, shift in zip(factor_list, point.shifts):
        read = number(values, _read_name(design_name, factor, point), label)
        if design_name == "length":
            wanted = factor.l_um * (1 + shift) * 1e-6
            good = math.isclose(read, wanted, rel_tol=LENGTH_READ_REL)
            unit = "m"
        else:
            wanted = bases[factor.device] + shifts.delvto(mapping[factor.model], shift)
            good = abs(read - wanted) <= DELVTO_READ_V
            unit = "V"
        if not good:
            raise OnqritError(f"{label}: point {point.name}: {factor.device} was set to {wanted:.9g} {unit}, "
                              f"ngspice read back {read:.9g} {unit}")


def measured_point(values, case, point, label):
    """Outcome of the bisection of one point; a failed one keeps its status and gets no value."""
    suffix = f"_{point.name}"
    for field_name in strike.CASE_FIELDS:
        number(values, f"{field_name}_{case.name}{suffix}", label)
    outcome, = strike.outcomes(values, [case], suffix)
    good = outcome.ok
    return Measured(point=point, status=outcome.status,
                    qcrit_fc=outcome.qcrit * 1e15 if good else None,
                    uncertainty_fc=outcome.uncertainty * 1e15 if good else None,
                    transients=outcome.transients,
                    reason="" if good else f"bisection ended with {outcome.status}")


def read_session(values, design_name, factor_list, point_list, case, mapping, label):
    """Checked outcome of every point of a finished session.

    A missing or garbled value, or a read-back that differs from the
    applied value, fails the session.
    """
    bases = base_values(values, factor_list, label) if design_name == "vth" else {}
    found = []
    for point in point_list:
        check_readback(values, design_name, factor_list, point, mapping, bases, label)
        found.append(measured_point(values, case, point, label))
    return found


# ----------------------------------------------------------------------------
# Fit and the one-at-a-time check
# ----------------------------------------------------------------------------
@dataclass(frozen=True)
class Fit:
    coefficients: tuple
    k_fc: float
    c_fc: float
    residuals: tuple

    @property
    def residual_max(self):
        return max(abs(value) for value in self.residuals)

    def predict(self, shift_vector):
        return self.k_fc * float(numpy.dot(self.coefficients, shift_vector)) + self.c_fc


def least_squares(shift_matrix, qcrit_fc, k_fc):
    """Ordinary least squares of Qcrit = K sum(c_i x_i) + C; returns the coefficients, C and residuals."""
    shift_matrix = numpy.asarray(shift_matrix, dtype=float)
    qcrit_fc = numpy.asarray(qcrit_fc, dtype=float)
    if shift_matrix.ndim != 2 or qcrit_fc.shape != (shift_matrix.shape[0],):
        raise OnqritError(f"fit: {qcrit_fc.shape[0] if qcrit_fc.ndim else 0} values for a design of shape "
                          f"{shift_matrix.shape}")
    if not (math.isfinite(k_fc) and k_fc > 0):
        raise OnqritError(f"fit: K = {k_fc} fC must be a positive number")
    if not (numpy.all(numpy.isfinite(shift_matrix)) and numpy.all(numpy.isfinite(qcrit_fc))):
        raise OnqritError("fit: a shift or a Qcrit is not a finite number")
    columns = numpy.column_stack([k_fc * shift_matrix, numpy.ones(len(qcrit_fc))])
    if len(qcrit_fc) <= columns.shape[1]:
        raise OnqritError(f"fit: {len(qcrit_fc)} points for {columns.shape[1]} unknowns")
    rank = numpy.linalg.matrix_rank(columns)
    if rank < columns.shape[1]:
        raise OnqritError(f"fit: the design has rank {rank}, below the {columns.shape[1]} unknowns")

    # Normal equations summed by math.fsum, whose sums are exactly rounded, so
    # that an orthogonal design gives the same coefficients on every machine.
    # BLAS sums in an order that follows the machine and its threads, and a
    # contrast that is exactly 0 then came out as +0 on one and -0 on another.
    rows, values = columns.tolist(), qcrit_fc.tolist()
    count = columns.shape[1]
    gram = [[math.fsum(row[i] * row[j] for row in rows) for j in range(count)] for i in range(count)]
    moments = [math.fsum(row[i] * value for row, value in zip(rows, values)) for i in range(count)]
    solution = [float(value) for value in numpy.linalg.solve(numpy.array(gram), numpy.array(moments))]
    residuals = [value - math.fsum(item * term for item, term in zip(row, solution))
                 for row, value in zip(rows, values)]
    return Fit(coefficients=tuple(solution[:-1]), k_fc=float(k_fc), c_fc=solution[-1],
               residuals=tuple(residuals))


def fit_design(measured, k_fc, label):
    """Fit of one design from its design runs and centre; a failed one of them refuses the fit."""
    used = [item for item in measured if item.point.kind in ("design", "centre")]
    failed = [item for item in used if item.status != "ok"]
    if failed:
        names = ", ".join(f"{item.point.name} ({item.status})" for item in failed)
        raise OnqritError(f"{label}: design points failed: {names}, so the case gets no coefficients")
    if not used:
        raise OnqritError(f"{label}: no design point")
    return least_squares([item.point.shifts for item in used], [item.qcrit_fc for item in used], k_fc)


@dataclass(frozen=True)
class OneAtATime:
    difference: float
    fitted: float
    error: float
    passed: bool
    reason: str


def one_at_a_time(low_fc, high_fc, step, fitted, tolerance=OAT_TOLERANCE):
    """Finite difference of the restoring device between -step and +step against the fitted K c.

    Both are in fC per unit of shift. The check passes when they agree
    within tolerance of the fitted value, with the same sign, and the
    weaker device (the positive shift) gives the lower Qcrit.
    """
    values = (low_fc, high_fc, step, fitted)
    if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in values):
        raise OnqritError(f"one-at-a-time check: inputs {values} are not all numbers")
    if step <= 0:
        raise OnqritError(f"one-at-a-time check: step {step} must be positive")
    if fitted == 0:
        raise OnqritError("one-at-a-time check: the fitted coefficient is 0, so no agreement is defined")
    difference = (high_fc - low_fc) / (2 * step)
    error = abs(difference - fitted) / abs(fitted)
    reasons = []
    if difference >= 0:
        reasons.append("weakening the restoring device does not lower Qcrit")
    if (difference > 0) != (fitted > 0) or difference == 0:
        reasons.append("the finite difference and the fit differ in sign")
    if error > tolerance:
        reasons.append(f"the finite difference is {100 * error:.1f}% from the fit, over {100 * tolerance:g}%")
    return OneAtATime(difference=difference, fitted=fitted, error=error, passed=not reasons,
                      reason="; ".join(reasons))


# ----------------------------------------------------------------------------
# Stage
# ----------------------------------------------------------------------------
@dataclass
class CaseResult:
    point: str
    vdd_v: float
    case: strike.Case
    k_fc: float | None
    rest: tuple
    measured: dict = field(default_factory=dict)
    fits: dict = field(default_factory=dict)
    checks: dict = field(default_factory=dict)
    runs: dict = field(default_factory=dict)
    misses: list = field(default_factory=list)


@dataclass
class Found:
    factors: tuple
    vth_sigmas: float
    cases: list
    results: list
    mapping: dict
    temperature_flag: str = ""


def _flags(*reasons):
    return "; ".join(reason for reason in reasons if reason)


def _nominal(qcrit_rows, point, case):
    """Nominal Qcrit of a case, or None when its nominal run failed."""
    for row in qcrit_rows:
        if row["point"] == point and row["case"] == case.name:
            return row["qcrit_fc"] if row["status"] == "ok" else None
    raise OnqritError(f"no nominal Qcrit of {case.name} at {point}: run stage 5 (nominal) first")


def _check_points(point_list, oat):
    names = [point.name for point in point_list]
    if len(set(names)) != len(names):
        raise OnqritError(f"point names {names} repeat")
    if not all(level in [point.level for point in point_list] for level in (-oat, oat)):
        raise OnqritError("the one-at-a-time pair is missing from the points")


def stage(study, cell, netlist, write_rows, qcrit_rows, mapping_rows, root, bins):
    """Stage 8: both designs of every study case, the fits and the one-at-a-time checks."""
    settings = study.sensitivity
    if settings is None:
        raise OnqritError(f"study {study.name} has no [sensitivity] table")
    factor_list = factors(study, cell, settings.devices)
    mapping = shifts.by_model(mapping_rows)
    missing = sorted({factor.model for factor in factor_list} - set(mapping))
    if missing:
        raise OnqritError(f"no measured delvto mapping of {', '.join(missing)}: run stage 2 (devices) first")
    known = {case.name: case for case in strike.cases(cell.nodes)}

    plans, decks_list, skipped = [], [], []
    for point, name in settings.cases:
        if name not in known:
            raise OnqritError(f"sensitivity case {name} is not a case of {cell.name}; cases: {sorted(known)}")
        if point not in write_rows:
            raise OnqritError(f"write table has no row for {point}: run stage 4 (write) first")
        case = known[name]
        k_fc = _nominal(qcrit_rows, point, case)
        rest = restoring(factor_list, case)
        found = CaseResult(point=point, vdd_v=write_rows[point]["vdd_v"], case=case, k_fc=k_fc, rest=rest)
        if k_fc is None:
            found.misses.append(f"{point} {name}: not run, because its nominal case failed, so it has no "
                                f"bracket and no K")
            skipped.append(found)
            continue
        timing = strike.timing_from(write_rows[point], study)
        swept = (point, name) in settings.sweeps
        for design_name in DESIGNS:
            point_list = points(design_name, factor_list, rest, settings.vth_sigmas, swept)
            _check_points(point_list, oat_level(design_name, settings.vth_sigmas))
            label = f"sensitivity {point} {name} {design_name}"
            decks_list.append(render_session(cell, study, netlist, case, timing, k_fc, design_name, factor_list,
                                             point_list, mapping, label))
            plans.append((found, design_name, point_list, label))

    results = runner.run_all(decks_list, root, "sensitivity")

    cases_found = []
    for (found, design_name, point_list, label), result in zip(plans, results):
        if found not in cases_found:
            cases_found.append(found)
        found.runs[design_name] = result.key
        if not result.ok:
            raise OnqritError(f"{label} failed: {result.reason} (run folder {result.folder})")
        measured = read_session(result.values, design_name, factor_list, point_list, found.case, mapping, label)
        if design_name == "length":
            for item in measured:
                item.flag = length_flag(factor_list, item.point.shifts, bins)
        found.measured[design_name] = measured
        _judge(found, design_name, factor_list, settings.vth_sigmas, label)
    order = {key: index for index, key in enumerate(settings.cases)}
    cases_found = sorted(cases_found + skipped, key=lambda item: order[(item.point, item.case.name)])
    return Found(factors=factor_list, vth_sigmas=settings.vth_sigmas, cases=cases_found, results=results,
                 mapping=mapping, temperature_flag=study.flag_reason)


def _judge(found, design_name, factor_list, vth_sigmas, label):
    """Fit of one design of a case and its one-at-a-time check; a failure is a miss of the case."""
    where = f"{found.point} {found.case.name} {design_name}"
    failed = [item for item in found.measured[design_name] if item.status != "ok"]
    for item in failed:
        found.misses.append(f"{where}: point {item.point.name} failed ({item.reason})")
    try:
        fitted = fit_design(found.measured[design_name], found.k_fc, label)
    except OnqritError as error:
        found.misses.append(f"{where}: no coefficients: {error}")
        return
    found.fits[design_name] = fitted

    oat = oat_level(design_name, vth_sigmas)
    by_level = {item.point.level: item for item in found.measured[design_name]
                if item.point.kind in ("sweep", "oat")}
    low, high = by_level[-oat], by_level[oat]
    if low.status != "ok" or high.status != "ok":
        found.misses.append(f"{where}: one-at-a-time check not run, because a point of the pair failed")
        return
    # Per unit of the first finger's shift; fingers of unequal sigma move by
    # their own shifts, so each coefficient is weighted by its shift
    shifted = high.point.shifts
    step = shifted[found.rest[0]]
    change = sum(fitted.coefficients[index] * shifted[index] for index in found.rest)
    check = one_at_a_time(low.qcrit_fc, high.qcrit_fc, step, fitted.k_fc * change / step)
    found.checks[design_name] = check
    if not check.passed:
        names = "+".join(factor_list[index].device for index in found.rest)
        found.misses.append(f"{where}: one-at-a-time check of {names}: {check.reason} "
                            f"(difference {check.difference:.4g}, fit {check.fitted:.4g} fC per unit)")


# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------
def shift_text(factor_list, shift_vector):
    return " ".join(f"{factor.device}={value:.6g}" for factor, value in zip(factor_list, shift_vector))


def fit_rows(found):
    rows = []
    for item in found.cases:
        for design_name in DESIGNS:
            fitted = item.fits.get(design_name)
            if fitted is None:
                continue
            flags = {}
            if design_name == "length":
                for measured in item.measured["length"]:
                    for part in filter(None, measured.flag.split(", ")):
                        device, side = part.split(" ")
                        flags.setdefault(device, set()).add(side)
            for index, factor in enumerate(found.factors):
                sides = sorted(flags.get(factor.device, ()))
                rows.append({
                    "point": item.point, "vdd_v": item.vdd_v, "case": item.case.name,
                    "device": factor.device, "role": factor.role, "node": factor.node, "model": factor.model,
                    "factor": design_name,
                    "step": factor.step(design_name, found.vth_sigmas),
                    "sigma_vth0_v": factor.sigma_v,
                    "coefficient": fitted.coefficients[index],
                    "k_fc": fitted.k_fc, "c_fc": fitted.c_fc, "residual_max_fc": fitted.residual_max,
                    "restoring": index in item.rest,
                    "extrapolated": bool(sides or found.temperature_flag),
                    "flag": _flags(f"length {' and '.join(sides)} bound bin" if sides else "",
                                   found.temperature_flag),
                    "run": item.runs[design_name],
                })
    return rows


def point_rows(found):
    rows = []
    for item in found.cases:
        for design_name in DESIGNS:
            for measured in item.measured.get(design_name, ()):
                rows.append({
                    "point": item.point, "vdd_v": item.vdd_v, "case": item.case.name, "design": design_name,
                    "name": measured.point.name, "kind": measured.point.kind, "level": measured.point.level,
                    "shift": shift_text(found.factors, measured.point.shifts),
                    "status": measured.status, "reason": measured.reason,
                    "qcrit_fc": measured.qcrit_fc, "uncertainty_fc": measured.uncertainty_fc,
                    "transients": measured.transients,
                    "extrapolated": bool(measured.flag or found.temperature_flag),
                    "flag": _flags(measured.flag, found.temperature_flag),
                    "run": item.runs[design_name],
                })
    return rows


def check_rows(found):
    rows = []
    for item in found.cases:
        for design_name in DESIGNS:
            check = item.checks.get(design_name)
            if check is None:
                continue
            rows.append({
                "point": item.point, "vdd_v": item.vdd_v, "case": item.case.name, "design": design_name,
                "devices": " ".join(found.factors[index].device for index in item.rest),
                "difference_fc": check.difference, "fitted_fc": check.fitted, "error_pct": 100 * check.error,
                "bound_pct": 100 * OAT_TOLERANCE, "passed": check.passed, "reason": check.reason,
            })
    return rows


def write_tables(found, folder):
    tables.write(fit_rows(found), "sensitivity_fit", folder / "sensitivity_fit.csv")
    tables.write(point_rows(found), "sensitivity_points", folder / "sensitivity_points.csv")
    checks = check_rows(found)
    if checks:
        tables.write(checks, "sensitivity_oat", folder / "sensitivity_oat.csv")


def misses(found):
    return [miss for item in found.cases for miss in item.misses]


# ----------------------------------------------------------------------------
# Curvature of the restoring device
# ----------------------------------------------------------------------------
def sweep_rows(found):
    """Sweep and one-at-a-time points of each case with the centre, beside the fitted line."""
    rows = []
    for item in found.cases:
        for design_name in DESIGNS:
            fitted = item.fits.get(design_name)
            measured = item.measured.get(design_name, ())
            chosen = [entry for entry in measured if entry.point.kind in ("sweep", "oat", "centre")]
            for entry in sorted(chosen, key=lambda entry: entry.point.level or 0):
                shift = entry.point.shifts[item.rest[0]]
                predicted = fitted.predict(entry.point.shifts) if fitted is not None else None
                rows.append({
                    "point": item.point, "case": item.case.name, "design": design_name,
                    "kind": entry.point.kind, "level": entry.point.level or 0, "shift": shift,
                    "qcrit_fc": entry.qcrit_fc, "predicted_fc": predicted, "status": entry.status,
                })
    return rows


def dominant(found, item):
    """Largest change of Qcrit over the design's half range, for length and for vth: (device, fC) each."""
    largest = {}
    for design_name in DESIGNS:
        fitted = item.fits.get(design_name)
        if fitted is None:
            continue
        changes = [(factor.device, fitted.k_fc * coefficient * factor.step(design_name, found.vth_sigmas))
                   for factor, coefficient in zip(found.factors, fitted.coefficients)]
        largest[design_name] = max(changes, key=lambda change: abs(change[1]))
    return largest
