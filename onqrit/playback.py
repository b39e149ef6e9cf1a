# ----------------------------------------------------------------------------
# playback.py  Stage 9: the sensitivity model on unseen points
# ----------------------------------------------------------------------------
import math
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy

from onqrit import decks, design, devices, pending, runner, sensitivity, strike, tables
from onqrit.decks import spice
from onqrit.errors import OnqritError, read_text

# Points per kind, in this order, and the two sessions that share them
KINDS          = (("two_level", 10), ("uniform", 10), ("combined", 10))
SESSIONS       = ("a", "b")

# Bracket around the prediction, and the gate
BRACKET_LOW    = 0.85
BRACKET_HIGH   = 1.15
BOUND_REL      = 0.05
BOUND_FC       = 0.05

# Two shift vectors closer than this, relative to the design step, are
# the same point; a shift may pass its design level by as much
SAME_POINT     = 1e-9

# Agreement of a figure of the written tables with the same figure made
# again by the bench
TABLE_REL      = 1e-9

# Draws of a two-level point before the design is taken to be exhausted
DRAW_LIMIT     = 10000

_SHIFT         = re.compile(r"^([A-Za-z][\w.]*)=(\S+)$")


# ----------------------------------------------------------------------------
# Points
# ----------------------------------------------------------------------------
@dataclass(frozen=True)
class Point:
    """One unseen point: relative length shifts and |vth0| shifts in volts, one per factor."""

    name: str
    kind: str
    design: str
    length: tuple
    vth: tuple


def _generator(seed, point, case):
    """PCG64 of the study's seed and the case, so that a case draws the same points in every study."""
    key = tuple(f"{point}:{case}".encode())
    return numpy.random.Generator(numpy.random.PCG64(numpy.random.SeedSequence(seed, spawn_key=key)))


def netlist_ranges(factor_list, bins):
    """Relative length shifts that each factor's netlist can carry: the design range within the bin that its
    drawn length binds. A bin narrower than a tenth of the design step keeps the factor at drawn."""
    found = []
    for factor in factor_list:
        bound = devices.bound_bin(bins[factor.model], factor.l_um, factor.w_um)
        low = max(-sensitivity.LENGTH_STEP, bound.lmin_um / factor.l_um - 1)
        high = min(sensitivity.LENGTH_STEP, bound.lmax_um / factor.l_um - 1)
        found.append((low, high) if high - low >= sensitivity.LENGTH_STEP / 10 else (0.0, 0.0))
    return tuple(found)


def draw(seed, point, case, factor_list, vth_sigmas, matrix=None, ranges=None):
    """The 30 playback points of one case.

    Two-level and uniform points alternate between the length and the
    threshold design, starting with length; combined points draw both.
    With ranges, from netlist_ranges(), the first combined point draws its
    lengths within them, so that a netlist can carry it.
    """
    matrix = design.matrix() if matrix is None else matrix
    design.check(matrix)
    count = len(factor_list)
    if matrix.shape[1] != count:
        raise OnqritError(f"design has {matrix.shape[1]} factors, the cell {count}")
    length_steps = numpy.full(count, sensitivity.LENGTH_STEP)
    vth_steps = numpy.array([factor.step("vth", vth_sigmas) for factor in factor_list])
    designed = {tuple(int(value) for value in row) for row in matrix}
    generator = _generator(seed, point, case)
    zero = (0.0,) * count

    found = []
    for kind, number in KINDS:
        drawn = set()
        for index in range(number):
            design_name = ("length", "vth")[index % 2] if kind != "combined" else "both"
            if kind == "two_level":
                for _ in range(DRAW_LIMIT):
                    signs = tuple(int(value) for value in generator.choice((-1, 1), size=count))
                    if signs not in designed and signs not in drawn:
                        break
                else:
                    raise OnqritError(f"{point} {case}: no two-level point outside the design in {DRAW_LIMIT} draws")
                drawn.add(signs)
                unit = numpy.array(signs, dtype=float)
                lengths = unit if design_name == "length" else numpy.zeros(count)
                vths = unit if design_name == "vth" else numpy.zeros(count)
            else:
                lengths = generator.uniform(-1, 1, count) if design_name != "vth" else numpy.zeros(count)
                vths = generator.uniform(-1, 1, count) if design_name != "length" else numpy.zeros(count)
            if kind == "combined" and index == 0 and ranges is not None:
                low, high = numpy.array(ranges).T
                lengths = (low + (lengths + 1) / 2 * (high - low)) / length_steps
            length = tuple(float(value) for value in lengths * length_steps) if design_name != "vth" else zero
            vth = tuple(float(value) for value in vths * vth_steps) if design_name != "length" else zero
            found.append(Point(f"p{len(found):02d}", kind, design_name, length, vth))
    return found


def _same(left, right, steps):
    return all(abs(a - b) <= SAME_POINT * step for a, b, step in zip(left, right, steps))


def check_points(point_list, seen, factor_list, vth_sigmas):
    """Every point lies inside the design ranges, differs from every other, and is unseen by stage 8.

    seen holds the sensitivity points of the case (design runs, centres,
    sweeps and one-at-a-time pairs); a playback point equal to one of them
    is refused.
    """
    if not point_list:
        raise OnqritError("no playback point")
    count = len(factor_list)
    steps = {"length": [sensitivity.LENGTH_STEP] * count,
             "vth": [factor.step("vth", vth_sigmas) for factor in factor_list]}
    zero = (0.0,) * count
    for point in point_list:
        for design_name, shift_vector in (("length", point.length), ("vth", point.vth)):
            if len(shift_vector) != count:
                raise OnqritError(f"playback point {point.name}: {len(shift_vector)} {design_name} shifts for "
                                  f"{count} factors")
            for factor, shift, step in zip(factor_list, shift_vector, steps[design_name]):
                if not (math.isfinite(shift) and abs(shift) <= step * (1 + SAME_POINT)):
                    raise OnqritError(f"playback point {point.name}: {design_name} shift {shift:.6g} of "
                                      f"{factor.device} lies outside the design range of plus and minus {step:.6g}")
        for other in seen:
            still = "vth" if other.design == "length" else "length"
            moved = point.length if other.design == "length" else point.vth
            unmoved = point.vth if other.design == "length" else point.length
            if _same(moved, other.shifts, steps[other.design]) and _same(unmoved, zero, steps[still]):
                raise OnqritError(f"playback point {point.name} is the {other.design} point {other.name} of the "
                                  f"sensitivity stage, which the fit has seen")
    names = [point.name for point in point_list]
    if len(set(names)) != len(names):
        raise OnqritError(f"playback point names {names} repeat")
    for index, point in enumerate(point_list):
        for other in point_list[index + 1:]:
            if _same(point.length, other.length, steps["length"]) and _same(point.vth, other.vth, steps["vth"]):
                raise OnqritError(f"playback points {point.name} and {other.name} are the same point")


# ----------------------------------------------------------------------------
# Model
# ----------------------------------------------------------------------------
@dataclass(frozen=True)
class Model:
    """The written model of one case: K, a_i, b_i and the intercepts of both designs."""

    point: str
    case: str
    k_fc: float
    length: dict
    vth: dict
    c_length_fc: float
    c_vth_fc: float

    def intercept(self, length, vth):
        """C of the design that moved, and the mean of both when both moved or neither did."""
        moved_length = any(value != 0 for value in length.values())
        moved_vth = any(value != 0 for value in vth.values())
        if moved_length and not moved_vth:
            return self.c_length_fc
        if moved_vth and not moved_length:
            return self.c_vth_fc
        return (self.c_length_fc + self.c_vth_fc) / 2

    def predict(self, length, vth):
        """Qcrit in fC at the shifts given by device: relative length and |vth0| in volts."""
        for name, shifts_given, coefficients in (("length", length, self.length), ("vth", vth, self.vth)):
            if set(shifts_given) != set(coefficients):
                extra = sorted(set(shifts_given) - set(coefficients))
                lacking = sorted(set(coefficients) - set(shifts_given))
                raise OnqritError(f"{self.point} {self.case}: {name} shifts name {extra or 'no other'} devices "
                                  f"beyond the model and lack {lacking or 'none'}")
        change = sum(self.length[device] * value for device, value in length.items())
        change += sum(self.vth[device] * value for device, value in vth.items())
        return self.k_fc * change + self.intercept(length, vth)


def model_of(rows, point, case):
    """Model of one case from coefficient rows (the columns of sensitivity_fit or sensitivity).

    Every device needs exactly one coefficient of each factor, and K and
    each factor's C must be the same on all its rows.
    """
    chosen = [row for row in rows if row["point"] == point and row["case"] == case]
    if not chosen:
        raise OnqritError(f"the coefficient table has no row of {case} at {point}")
    found, intercepts, gains = {"length": {}, "vth": {}}, {"length": set(), "vth": set()}, set()
    for row in chosen:
        factor = row["factor"]
        if factor not in found:
            raise OnqritError(f"{point} {case}: coefficient row of {row['device']} has factor {factor!r}")
        if row["device"] in found[factor]:
            raise OnqritError(f"{point} {case}: two {factor} coefficients of {row['device']}")
        for key in ("coefficient", "k_fc", "c_fc"):
            value = row[key]
            if not (isinstance(value, (int, float)) and math.isfinite(value)):
                raise OnqritError(f"{point} {case}: {key} of {row['device']} ({factor}) is {value!r}")
        found[factor][row["device"]] = float(row["coefficient"])
        intercepts[factor].add(float(row["c_fc"]))
        gains.add(float(row["k_fc"]))
    for factor in found:
        if not found[factor]:
            raise OnqritError(f"{point} {case}: the coefficient table has no {factor} coefficient")
        if len(intercepts[factor]) != 1:
            raise OnqritError(f"{point} {case}: the {factor} rows give {len(intercepts[factor])} values of C")
    lacking = sorted(set(found["length"]) ^ set(found["vth"]))
    if lacking:
        raise OnqritError(f"{point} {case}: the coefficient table misses a length or vth coefficient of "
                          f"{', '.join(lacking)}")
    if len(gains) != 1 or not next(iter(gains)) > 0:
        raise OnqritError(f"{point} {case}: K takes the values {sorted(gains)} fC")
    return Model(point=point, case=case, k_fc=gains.pop(), length=found["length"], vth=found["vth"],
                 c_length_fc=intercepts["length"].pop(), c_vth_fc=intercepts["vth"].pop())


# ----------------------------------------------------------------------------
# Gate
# ----------------------------------------------------------------------------
def bound_fc(direct_fc):
    """Allowed error: 5% of the direct value or 0.05 fC, whichever is larger."""
    return max(BOUND_REL * abs(direct_fc), BOUND_FC)


@dataclass(frozen=True)
class Judged:
    error_fc: float
    bound_fc: float
    ratio: float


def judge(prediction_fc, direct_fc):
    for value in (prediction_fc, direct_fc):
        if not (isinstance(value, (int, float)) and math.isfinite(value)):
            raise OnqritError(f"playback gate: {value!r} is not a number")
    if direct_fc <= 0:
        raise OnqritError(f"playback gate: direct Qcrit {direct_fc} fC is not positive")
    error = abs(prediction_fc - direct_fc)
    bound = bound_fc(direct_fc)
    return Judged(error_fc=error, bound_fc=bound, ratio=error / bound)


def worst(judged):
    """(name, Judged) of the largest ratio; judged maps a point name to its Judged."""
    if not judged:
        raise OnqritError("playback gate: no point to judge")
    name = max(judged, key=lambda key: judged[key].ratio)
    return name, judged[name]


# ----------------------------------------------------------------------------
# Shift text of the tables
# ----------------------------------------------------------------------------
def shift_text(factor_list, shift_vector):
    return " ".join(f"{factor.device}={value:.12g}" for factor, value in zip(factor_list, shift_vector))


def parse_shifts(text, where):
    """{device: shift} from a shift column; a garbled entry fails."""
    found = {}
    for part in str(text).split():
        match = _SHIFT.match(part)
        if not match:
            raise OnqritError(f"{where}: cannot read the shift entry {part!r}")
        try:
            value = float(match.group(2))
        except ValueError:
            raise OnqritError(f"{where}: shift of {match.group(1)} is {match.group(2)!r}, not a number") from None
        if not math.isfinite(value):
            raise OnqritError(f"{where}: shift of {match.group(1)} is {value}")
        if match.group(1) in found:
            raise OnqritError(f"{where}: {match.group(1)} is shifted twice")
        found[match.group(1)] = value
    if not found:
        raise OnqritError(f"{where}: no shift")
    return found


# ----------------------------------------------------------------------------
# Session decks
# ----------------------------------------------------------------------------
def _as_design(point, design_name):
    shift_vector = point.length if design_name == "length" else point.vth
    return sensitivity.Point(point.name, design_name, point.kind, shift_vector)


def render_session(cell, study, netlist, case, timing, factor_list, point_list, predictions, mapping, label):
    """One tt session: every point sets all lengths and all delvto, then bisects from its prediction."""
    setup, outputs = sensitivity.base_lines(factor_list, mapping, label)
    entries = []
    for point in point_list:
        prediction = predictions[point.name] * 1e-15
        lines, readback, read_outputs = [], [], []
        for design_name in sensitivity.DESIGNS:
            more, more_readback, more_outputs = sensitivity.point_lines(design_name, factor_list,
                                                                        _as_design(point, design_name), mapping)
            lines += more if not lines else more[1:]
            readback += more_readback
            read_outputs += more_outputs
        entries.append((point.name, lines, readback, read_outputs,
                        (BRACKET_LOW * prediction, BRACKET_HIGH * prediction)))
    return sensitivity.session_deck(cell, study, netlist, case, timing, entries, label, setup, outputs,
                                    alters_length=True)


def read_session(values, factor_list, point_list, case, mapping, label):
    """Checked outcome of every point of a finished session; a missing or garbled value fails."""
    bases = sensitivity.base_values(values, factor_list, label)
    found = []
    for point in point_list:
        for design_name in sensitivity.DESIGNS:
            sensitivity.check_readback(values, design_name, factor_list, _as_design(point, design_name), mapping,
                                       bases, label)
        found.append(sensitivity.measured_point(values, case, point, label))
    return found


# ----------------------------------------------------------------------------
# Second route: lengths on the instance lines, vth0 in each model copy
# ----------------------------------------------------------------------------
_LENGTH_PARAMETER = re.compile(r"(?<![\w.])(l\s*=\s*)(\S+)", re.IGNORECASE)


def route_netlist(text, lengths):
    """Cell netlist text with each named instance's L= set to its length in um."""
    lines = text.splitlines()
    left = dict((name.lower(), value) for name, value in lengths.items())
    for index, line in enumerate(lines):
        parts = line.split()
        if not parts or parts[0].lower() not in left:
            continue
        changed, count = _LENGTH_PARAMETER.subn(lambda match: match.group(1) + spice(left[parts[0].lower()]), line)
        if count != 1:
            raise OnqritError(f"instance {parts[0]} gives L {count} times in the cell netlist")
        lines[index] = changed
        del left[parts[0].lower()]
    if left:
        raise OnqritError(f"no instance line of {', '.join(sorted(left))} in the cell netlist")
    return "\n".join(lines) + "\n"


def model_copy(study, factor, length_um):
    """ngspice name of the model copy that the instance binds at length_um, which must lie in its bin."""
    bins = devices.model_bins(devices.model_file(study, factor.model), factor.model)
    bound = devices.bound_bin(bins, factor.l_um, factor.w_um)
    if devices.length_flag(bins, factor.l_um, length_um, factor.w_um):
        raise OnqritError(f"{factor.device}: a netlist length of {length_um:.6g} um lies outside the bin that "
                          f"its drawn length binds, so the second route cannot write it")
    return f"{decks.INSTANCE}.{factor.device.lower()}:{factor.model.lower()}__model.{bound.index}"


def vth0_change(shift, tt_vth0):
    """Change of the signed vth0 that raises its magnitude by shift."""
    if not (math.isfinite(tt_vth0) and tt_vth0 != 0):
        raise OnqritError(f"a tt vth0 of {tt_vth0} gives no sign")
    return shift if tt_vth0 > 0 else -shift


def _vth0_names(factor):
    device = factor.device.lower()
    return f"vth0_base_{device}", f"vth0_set_{device}", f"vth0_read_{device}", f"length_{device}_route"


def render_route(cell, study, netlist_path, case, timing, factor_list, point, prediction_fc, mapping, label):
    """The second-route deck of one point: lengths written on the instance lines, each shift written into
    the instance's model copy of vth0 with altermod, and no alter or delvto.

    The shift raises the magnitude of vth0, so it carries the sign of the
    tt vth0 that stage 2 read, not the delvto mapping.
    """
    lengths = {factor.device: factor.l_um * (1 + shift) for factor, shift in zip(factor_list, point.length)}
    text = route_netlist(read_text(netlist_path, "cell netlist"), lengths)
    route_path = Path(netlist_path).with_name(f"route_{case.name}_{point.name}.sp")
    route_path.write_text(text)

    # Every copy is read back after the bisection, so that a copy shared
    # between instances would show the last value written into it
    setup, outputs, readback = ["* Each instance's own model copy of vth0"], [], []
    for factor, shift in zip(factor_list, point.vth):
        copy = model_copy(study, factor, lengths[factor.device])
        base, target, read, length = _vth0_names(factor)
        change = vth0_change(shift, mapping[factor.model]["vth0_tt_v"])
        setup += [f"let {base} = @{copy}[vth0]", f"print {base}",
                  f"let {target} = {base} + {spice(change)}",
                  f"altermod @{copy}[vth0] = {target}"]
        readback += [f"let {read} = @{copy}[vth0]", f"let {length} = @{factor.path}[l]", f"print {read} {length}"]
        outputs += [base, read, length]
    prediction = prediction_fc * 1e-15
    entry = ("route", [], readback, [], (BRACKET_LOW * prediction, BRACKET_HIGH * prediction))
    deck = sensitivity.session_deck(cell, study, str(route_path), case, timing, [entry], label, setup, outputs)
    return deck, lengths


@dataclass
class Route:
    point: str
    vdd_v: float
    case: str
    name: str
    session_fc: float | None
    route_fc: float | None
    difference_fc: float | None
    bound_fc: float | None
    passed: bool
    reason: str
    run: str


def route_bound(qcrit_fc):
    """One resolution step of the bisection plus the timestep margin e, in fC."""
    return strike.resolution_of(qcrit_fc * 1e-15) * 1e15 + strike.MARGIN * qcrit_fc


def read_route(values, factor_list, point, lengths, case, mapping, label):
    """Qcrit of the second route after its read-backs: tt vth0 of each copy, the moved vth0 and each length."""
    for factor, shift in zip(factor_list, point.vth):
        base, _, read, length = _vth0_names(factor)
        base_value = sensitivity.number(values, base, label)
        tt_vth0 = mapping[factor.model]["vth0_tt_v"]
        if abs(base_value - tt_vth0) > sensitivity.DELVTO_READ_V:
            raise OnqritError(f"{label}: the model copy of {factor.device} carries vth0 {base_value:.9g} V, "
                              f"stage 2 read {tt_vth0:.9g} V in tt")
        wanted = base_value + vth0_change(shift, tt_vth0)
        read_value = sensitivity.number(values, read, label)
        if abs(read_value - wanted) > sensitivity.DELVTO_READ_V:
            raise OnqritError(f"{label}: {factor.device} vth0 was set to {wanted:.9g} V, ngspice read back "
                              f"{read_value:.9g} V")
        length_value = sensitivity.number(values, length, label)
        if not math.isclose(length_value, lengths[factor.device] * 1e-6, rel_tol=sensitivity.LENGTH_READ_REL):
            raise OnqritError(f"{label}: {factor.device} has length {length_value:.9g} m, the netlist gives "
                              f"{lengths[factor.device]:.9g} um")
    return sensitivity.measured_point(values, case, sensitivity.Point("route", "both", "route", ()), label)


def compare_route(session, route):
    """(difference, bound, passed, reason) of the two routes' Qcrit, each a Measured."""
    for name, item in (("the session", session), ("the second route", route)):
        if item.status != "ok":
            return None, None, False, f"{name} ended with {item.status}"
    difference = route.qcrit_fc - session.qcrit_fc
    bound = route_bound(session.qcrit_fc)
    passed = abs(difference) <= bound
    reason = "" if passed else (f"the routes differ by {difference:+.4g} fC, more than one resolution step plus "
                                f"e ({bound:.4g} fC)")
    return difference, bound, passed, reason


# ----------------------------------------------------------------------------
# Stage
# ----------------------------------------------------------------------------
@dataclass
class CaseResult:
    point: str
    vdd_v: float
    case: strike.Case
    model: Model | None = None
    points: list = field(default_factory=list)
    predictions: dict = field(default_factory=dict)
    measured: dict = field(default_factory=dict)
    judged: dict = field(default_factory=dict)
    flags: dict = field(default_factory=dict)
    runs: dict = field(default_factory=dict)
    misses: list = field(default_factory=list)
    written: bool = False
    held_back: str = ""

    @property
    def worst(self):
        return worst(self.judged) if self.judged else None


@dataclass
class Found:
    factors: tuple
    seed: int
    cases: list
    results: list
    route: Route | None = None
    temperature_flag: str = ""


def _session_of(index, count):
    return SESSIONS[index * len(SESSIONS) // count]


def _route_choice(plans, bins):
    """First point of the first case that moves lengths and thresholds, every length in the bin of its drawn
    length; failing that, the first point whose lengths a netlist can carry."""
    for moving in (True, False):
        for found, factor_list in plans:
            for point in found.points:
                if moving and not (any(point.length) and any(point.vth)):
                    continue
                if not sensitivity.length_flag(factor_list, point.length, bins):
                    return found, point
    return None, None


def stage(study, cell, netlist, write_rows, coefficients, root, bins):
    """Stage 9: the unseen points of every sensitivity case, bisected directly and judged against the model."""
    if study.playback is None:
        raise OnqritError(f"study {study.name} has no [playback] table")
    factor_list = coefficients.factors
    mapping = coefficients.mapping
    fitted = sensitivity.fit_rows(coefficients)

    plans, decks_list, cases_found = [], [], []
    for item in coefficients.cases:
        found = CaseResult(point=item.point, vdd_v=item.vdd_v, case=item.case)
        cases_found.append(found)
        if len(item.fits) < len(sensitivity.DESIGNS):
            found.misses.append(f"{item.point} {item.case.name}: playback not run, because the case has no "
                                f"fitted model of both designs")
            continue
        found.model = model_of(fitted, item.point, item.case.name)
        found.points = draw(study.playback.seed, item.point, item.case.name, factor_list,
                            coefficients.vth_sigmas, ranges=netlist_ranges(factor_list, bins))
        seen = [measured.point for design_name in sensitivity.DESIGNS for measured in item.measured[design_name]]
        check_points(found.points, seen, factor_list, coefficients.vth_sigmas)
        for point in found.points:
            prediction = found.model.predict(dict(zip((f.device for f in factor_list), point.length)),
                                             dict(zip((f.device for f in factor_list), point.vth)))
            if not (math.isfinite(prediction) and prediction > 0):
                raise OnqritError(f"playback {item.point} {item.case.name}: the model predicts {prediction:g} fC "
                                  f"at {point.name}, which is no start for a bisection")
            found.predictions[point.name] = prediction
            found.flags[point.name] = sensitivity.length_flag(factor_list, point.length, bins)

        timing = strike.timing_from(write_rows[item.point], study)
        for session in SESSIONS:
            chosen = [point for index, point in enumerate(found.points)
                      if _session_of(index, len(found.points)) == session]
            label = f"playback {item.point} {item.case.name} {session}"
            decks_list.append(render_session(cell, study, netlist, item.case, timing, factor_list, chosen,
                                             found.predictions, mapping, label))
            plans.append((found, session, chosen, label))

    # One point of the first case is bisected again by the second route
    route_case, route_point = _route_choice([(found, factor_list) for found in cases_found if found.points], bins)
    route_label, route_decks = None, []
    if route_point is not None:
        route_label = f"playback {route_case.point} {route_case.case.name} route {route_point.name}"
        route_deck, route_lengths = render_route(
            cell, study, netlist, route_case.case, strike.timing_from(write_rows[route_case.point], study),
            factor_list, route_point, route_case.predictions[route_point.name], mapping, route_label)
        route_decks.append(route_deck)

    # The short route deck goes first, so that it shares a round with a
    # session rather than running alone at the end
    results = runner.run_all(route_decks + decks_list, root, "playback")

    for (found, session, chosen, label), result in zip(plans, results[len(route_decks):]):
        found.runs[session] = result.key
        if not result.ok:
            raise OnqritError(f"{label} failed: {result.reason} (run folder {result.folder})")
        for measured in read_session(result.values, factor_list, chosen, found.case, mapping, label):
            found.measured[measured.point.name] = measured
    for found in cases_found:
        if found.points:
            _judge(found)

    route = None
    if route_point is not None:
        result = results[0]
        if not result.ok:
            raise OnqritError(f"{route_label} failed: {result.reason} (run folder {result.folder})")
        measured = read_route(result.values, factor_list, route_point, route_lengths, route_case.case, mapping,
                              route_label)
        session = route_case.measured[route_point.name]
        difference, bound, passed, reason = compare_route(session, measured)
        route = Route(point=route_case.point, vdd_v=route_case.vdd_v, case=route_case.case.name,
                      name=route_point.name, session_fc=session.qcrit_fc, route_fc=measured.qcrit_fc,
                      difference_fc=difference, bound_fc=bound, passed=passed, reason=reason, run=result.key)

    _hold_back(cases_found, coefficients, route)
    return Found(factors=factor_list, seed=study.playback.seed, cases=cases_found, results=results, route=route,
                 temperature_flag=study.flag_reason)


def _judge(found):
    """Gate of one case: every point must converge, and the worst error must lie within its bound."""
    where = f"{found.point} {found.case.name}"
    for point in found.points:
        measured = found.measured[point.name]
        if measured.status != "ok":
            found.misses.append(f"{where}: playback point {point.name} ({point.kind}) failed: {measured.reason}")
            continue
        found.judged[point.name] = judge(found.predictions[point.name], measured.qcrit_fc)
    if not found.judged:
        found.misses.append(f"{where}: no playback point converged")
        return
    name, judged = found.worst
    direct = found.measured[name].qcrit_fc
    figure = (f"worst playback error {judged.error_fc:.4g} fC ({100 * judged.error_fc / direct:.2f}% of "
              f"{direct:.5g} fC) at {name}, against its bound of {judged.bound_fc:.4g} fC (ratio {judged.ratio:.3f})")
    if judged.ratio > 1:
        found.misses.append(f"{where}: {figure}")
    elif len(found.judged) < len(found.points):
        found.misses.append(f"{where}: {figure} over the {len(found.judged)} points that converged")


def _hold_back(cases_found, coefficients, route=None):
    """Which cases the written table holds: playback passed, both one-at-a-time checks passed, and the
    second route agreed, because every case shifts its thresholds the same way."""
    checks = {(item.point, item.case.name): item.checks for item in coefficients.cases}
    for found in cases_found:
        reasons = []
        if route is not None and not route.passed:
            reasons.append(f"the second route at {route.point} {route.case} {route.name} missed")
        if found.model is None:
            reasons.append("no fitted model of both designs")
        elif found.misses:
            reasons.append("playback missed")
        case_checks = checks[(found.point, found.case.name)]
        failed = [name for name in sensitivity.DESIGNS
                  if name not in case_checks or not case_checks[name].passed]
        if failed:
            reasons.append(f"the one-at-a-time check of {' and '.join(failed)} did not pass")
        found.written = not reasons
        found.held_back = "; ".join(reasons)


# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------
def playback_rows(found):
    rows = []
    for item in found.cases:
        for index, point in enumerate(item.points):
            measured = item.measured.get(point.name)
            judged = item.judged.get(point.name)
            flag = item.flags.get(point.name, "")
            rows.append({
                "point": item.point, "vdd_v": item.vdd_v, "case": item.case.name, "name": point.name,
                "kind": point.kind, "design": point.design,
                "length_shift": shift_text(found.factors, point.length),
                "vth_shift": shift_text(found.factors, point.vth),
                "prediction_fc": item.predictions[point.name],
                "status": measured.status if measured else "not run",
                "reason": measured.reason if measured else "",
                "qcrit_fc": measured.qcrit_fc if measured else None,
                "uncertainty_fc": measured.uncertainty_fc if measured else None,
                "error_fc": judged.error_fc if judged else None,
                "bound_fc": judged.bound_fc if judged else None,
                "ratio": judged.ratio if judged else None,
                "transients": measured.transients if measured else 0,
                "session": _session_of(index, len(item.points)),
                "extrapolated": bool(flag or found.temperature_flag),
                "flag": sensitivity._flags(flag, found.temperature_flag),
                "run": item.runs.get(_session_of(index, len(item.points)), ""),
            })
    return rows


def coefficient_rows(found, coefficients):
    """Rows of the written coefficient table: the fitted rows of every case that passed."""
    written = {(item.point, item.case.name): item for item in found.cases if item.written}
    rows = []
    for row in sensitivity.fit_rows(coefficients):
        item = written.get((row["point"], row["case"]))
        if item is None:
            continue
        name, judged = item.worst
        rows.append({**row, "playback_ratio": judged.ratio, "playback_points": len(item.judged)})
    return rows


def route_rows(found):
    route = found.route
    if route is None:
        return []
    return [{"point": route.point, "vdd_v": route.vdd_v, "case": route.case, "name": route.name,
             "session_fc": route.session_fc, "route_fc": route.route_fc, "difference_fc": route.difference_fc,
             "bound_fc": route.bound_fc, "passed": route.passed, "reason": route.reason, "run": route.run}]


def write_tables(found, coefficients, folder):
    folder = Path(folder)
    rows = playback_rows(found)
    if rows:
        tables.write(rows, "playback", folder / "playback.csv")
    tables.write(coefficient_rows(found, coefficients), "sensitivity", folder / "sensitivity.csv")
    routes = route_rows(found)
    if routes:
        tables.write(routes, "playback_route", folder / "playback_route.csv")


def read_points(path):
    return tables.read(path, "playback")


def misses(found):
    found_misses = [miss for item in found.cases for miss in item.misses]
    route = found.route
    if route is not None and not route.passed:
        found_misses.append(f"{route.point} {route.case}: second route at {route.name}: {route.reason}, so no case "
                            f"is written")
    return found_misses


# ----------------------------------------------------------------------------
# Error histogram
# ----------------------------------------------------------------------------
HISTOGRAM_EDGES = (-5, -4, -3, -2, -1, 0, 1, 2, 3, 4, 5)


def histogram(found):
    """Counts of the signed error (prediction - direct) in % of the direct value, in 1% bins from -5% to 5%,
    with one open bin beyond each end."""
    errors = []
    for item in found.cases:
        for name in item.judged:
            direct = item.measured[name].qcrit_fc
            errors.append(100 * (item.predictions[name] - direct) / direct)
    edges = HISTOGRAM_EDGES
    bins = [f"below {edges[0]}"] + [f"{low} to {high}" for low, high in zip(edges, edges[1:])] + [f"above {edges[-1]}"]
    counts = [0] * len(bins)
    for error in errors:
        if error < edges[0]:
            counts[0] += 1
        elif error >= edges[-1]:
            counts[-1] += 1
        else:
            counts[1 + int(numpy.searchsorted(edges, error, side="right")) - 1] += 1
    return list(zip(bins, counts)), errors


# ----------------------------------------------------------------------------
# Bench: the gate recomputed from the written tables
# ----------------------------------------------------------------------------
def pending_cases(rows):
    """(point, case) of every case that the pending list names under playback."""
    return pending.cases_named(rows, "playback")


def bench_figures(point_rows, written_rows, point, named, expected, kinds=KINDS):
    """Worst ratio of each case at point, with the predictions made again from the written table.

    expected are the study's sensitivity cases at point. A case that the
    pending list names is left out and must not stand in the written table.
    Every other one must be written, hold exactly the points p00 to p29 of
    the three kinds (kinds), all converged, and its table figures must equal
    the ones made again here. A point with no case to judge fails.
    """
    at_point = [row for row in point_rows if row["point"] == point]
    listed = {case for found, case in named if found == point}
    unknown = sorted({row["case"] for row in at_point} - set(expected))
    if unknown:
        raise OnqritError(f"the playback table holds {', '.join(unknown)} at {point}, which the study does not name")
    written = {}
    for row in written_rows:
        if row["point"] == point:
            written.setdefault(row["case"], []).append(row)
    stray = sorted(set(written) - set(expected))
    if stray:
        raise OnqritError(f"the written coefficient table holds {', '.join(stray)} at {point}, which the study does "
                          f"not name")
    stale = sorted(set(written) & listed)
    if stale:
        raise OnqritError(f"the pending list names {', '.join(stale)} at {point}, which the written coefficient table "
                          f"holds")
    judged_cases = [case for case in expected if case not in listed]
    if not judged_cases:
        raise OnqritError(f"no playback case to judge at {point}: the study names {list(expected) or 'none'}, the "
                          f"pending list names {sorted(listed)}")

    names = [f"p{index:02d}" for index in range(sum(number for _, number in kinds))]
    figures = {}
    for case in judged_cases:
        rows = [row for row in at_point if row["case"] == case]
        if case not in written:
            raise OnqritError(f"{case} at {point} has no row in the written coefficient table, and the pending list "
                              f"does not name it")
        found_names = sorted(row["name"] for row in rows)
        if found_names != names:
            raise OnqritError(f"the playback table holds the points {found_names or 'none'} of {case} at {point}, "
                              f"not {names[0]} to {names[-1]}")
        counted = {kind: sum(row["kind"] == kind for row in rows) for kind, _ in KINDS}
        if counted != {kind: dict(kinds).get(kind, 0) for kind, _ in KINDS}:
            raise OnqritError(f"the points of {case} at {point} are {counted} by kind, not {dict(kinds)}")
        model = model_of(written[case], point, case)
        judged = {}
        for row in rows:
            where = f"playback {point} {case} {row['name']}"
            if row["status"] != "ok":
                raise OnqritError(f"{where} ended with {row['status']} ({row['reason']}), and the pending list does "
                                  f"not name the case")
            prediction = model.predict(parse_shifts(row["length_shift"], where),
                                       parse_shifts(row["vth_shift"], where))
            if not math.isclose(prediction, row["prediction_fc"], rel_tol=TABLE_REL):
                raise OnqritError(f"{where}: the playback table predicts {row['prediction_fc']:.9g} fC, the written "
                                  f"model {prediction:.9g} fC")
            judged[row["name"]] = judge(prediction, row["qcrit_fc"])
        name, worst_found = worst(judged)
        table = {(row["playback_points"], row["playback_ratio"]) for row in written[case]}
        if len(table) != 1:
            raise OnqritError(f"the written rows of {case} at {point} give {len(table)} playback figures")
        points, ratio = table.pop()
        if points != len(judged) or not math.isclose(ratio, worst_found.ratio, rel_tol=TABLE_REL):
            raise OnqritError(f"the written table gives {case} at {point} a worst ratio of {ratio:.9g} over {points} "
                              f"points, the playback table {worst_found.ratio:.9g} over {len(judged)}")
        figures[case] = (name, worst_found)
    return figures
