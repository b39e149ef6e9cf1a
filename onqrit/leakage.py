# ----------------------------------------------------------------------------
# leakage.py  Hold leakage from the device tables
# ----------------------------------------------------------------------------
import math
from dataclasses import dataclass

from onqrit import lookup, montecarlo, runner, strike
from onqrit.errors import OnqritError

# A device table row holds the body on the source, so its current is the
# channel and the drain junction together. A device whose body is elsewhere
# must sit at Vds = 0 in hold, where it carries no channel current and each
# of its two diffusions adds one junction at its reverse bias to the body.
# The macro netlist gives no junction areas, so ngspice's BSIM3 gives every
# junction a fixed saturation current of 1e-14 A. The reverse bias of a held
# state is the supply, so each such junction carries that current in full.
JUNCTION_SATURATION_A = 1e-14
AGREEMENT_PCT         = 25.0
BIAS_TOL_V            = 1e-9
DIGITS                = 9
TABLE                 = "device_iv"
SWEEPS                = ("id_vg", "id_vd")
SIZES                 = ("w_um", "l_um", "netlist_l_um")
FIGURES               = ("total", "core")


@dataclass(frozen=True)
class Term:
    """One current of a device in the held state and the voltage it falls across.

    source is "table" for a device table row, which holds the channel and the
    drain junction, or "junction" for one junction at its reverse bias.
    """

    source: str
    path: str
    current_a: float
    drop_v: float
    flag: str = ""

    @property
    def power_w(self):
        return self.current_a * self.drop_v


@dataclass(frozen=True)
class DeviceLeakage:
    """Terms of one device; a device that leaks nothing in the state has none."""

    name: str
    role: str
    terms: tuple

    @property
    def power_w(self):
        return math.fsum(term.power_w for term in self.terms)


@dataclass(frozen=True)
class Leakage:
    """Hold leakage of one state and supply as the sum over every device of the cell."""

    state: str
    vdd_v: float
    temp_c: float
    devices: tuple

    @property
    def total_w(self):
        return math.fsum(device.power_w for device in self.devices)

    @property
    def core_w(self):
        return math.fsum(device.power_w for device in self.devices if device.role != "tap")


def _finite(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def _same(value, wanted):
    return math.isclose(value, wanted, rel_tol=0, abs_tol=BIAS_TOL_V)


def _key(value):
    return round(value, DIGITS)


# ----------------------------------------------------------------------------
# Held state
# ----------------------------------------------------------------------------
def hold_voltages(cell, state, vdd_v):
    """Voltage of every net in one held state: bitlines at VDD, wordlines at 0."""
    levels = dict(montecarlo.STATES)
    if state not in levels:
        raise OnqritError(f"hold state {state!r} is none of {sorted(levels)}")
    if not (_finite(vdd_v) and vdd_v > 0):
        raise OnqritError(f"hold supply {vdd_v!r} is not a positive number of volts")
    high, low = cell.nodes if levels[state] else tuple(reversed(cell.nodes))

    voltages = {}
    for wordline, lines in cell.access.items():
        voltages[wordline.lower()] = 0.0
        for bitline in lines.values():
            voltages[bitline.lower()] = float(vdd_v)
    voltages.update({cell.supply.lower(): float(vdd_v), cell.ground.lower(): 0.0,
                     high.lower(): float(vdd_v), low.lower(): 0.0})
    return voltages


# ----------------------------------------------------------------------------
# Device table
# ----------------------------------------------------------------------------
def _number(row, column, where):
    value = row[column]
    if not _finite(value):
        raise OnqritError(f"table {TABLE}: {where}: {column} = {value!r} is not a number")
    return float(value)


class _Rows:
    """Rows of one temperature, by model, W, L and netlist L."""

    def __init__(self, rows, temp_c):
        if not _finite(temp_c):
            raise OnqritError(f"hold leakage temperature {temp_c!r} is not a number")
        rows = lookup.require(rows, lookup.IV_COLUMNS, TABLE)
        self.temp_c = float(temp_c)
        found = {}
        for number, row in enumerate(rows):
            if _same(_number(row, "temp_c", f"row {number}"), self.temp_c):
                key = (row["model"], *(row[column] for column in SIZES))
                try:
                    found.setdefault(key, []).append((f"row {number}", row))
                except TypeError:
                    raise OnqritError(f"table {TABLE}: row {number}: model and sizes {key!r} are garbled") from None
        if not found:
            raise OnqritError(f"table {TABLE}: no rows at {self.temp_c:g} C")

        # Sizes match to 9 digits
        self.groups = {}
        for (model, *sizes), members in found.items():
            where, row = members[0]
            key = (model, *(_key(_number(row, column, where)) for column in SIZES))
            self.groups.setdefault(key, []).extend(members)

    def current(self, device, vgs_v, vds_v):
        """|Id| of one device at (|Vgs|, |Vds|) and the flag of its row.

        Where both sweeps hold the bias (|Vgs| = 0 at the nominal supply) the
        larger current is taken.
        """
        label = f"{TABLE} {device.model} W {device.w:g} um L {device.l:g} um at {self.temp_c:g} C"
        group = self.groups.get((device.model, _key(device.w), _key(device.l), _key(device.l)))
        if not group:
            raise OnqritError(f"{label}: no rows for device {device.name}")

        found = {}
        for where, row in group:
            if row["kind"] != device.kind:
                raise OnqritError(f"{label}: {where} is of kind {row['kind']!r}, device {device.name} of "
                                  f"kind {device.kind!r}")
            if row["sweep"] not in SWEEPS:
                raise OnqritError(f"{label}: {where} has sweep {row['sweep']!r}, expected one of {SWEEPS}")
            if not (_same(_number(row, "vgs_v", where), vgs_v) and _same(_number(row, "vds_v", where), vds_v)):
                continue
            if row["sweep"] in found:
                raise OnqritError(f"{label}: the {row['sweep']} sweep holds |Vgs| = {vgs_v:g} V, "
                                  f"|Vds| = {vds_v:g} V twice")
            if row["status"] != "ok" or row["id_a"] is None:
                raise OnqritError(f"{label}: {where} at |Vgs| = {vgs_v:g} V, |Vds| = {vds_v:g} V failed "
                                  f"({row.get('flag') or row['status']})")
            current = _number(row, "id_a", where)
            if current < 0:
                raise OnqritError(f"{label}: {where} holds Id = {current:g} A, but the table holds magnitudes")
            found[row["sweep"]] = (current, row.get("flag") or "")
        if not found:
            raise OnqritError(f"{label}: no row holds |Vgs| = {vgs_v:g} V, |Vds| = {vds_v:g} V, the bias of "
                              f"device {device.name}")
        return max(found.values(), key=lambda pair: pair[0])


# ----------------------------------------------------------------------------
# Device sum
# ----------------------------------------------------------------------------
def _voltage(voltages, device, net):
    if net.lower() not in voltages:
        raise OnqritError(f"device {device.name}: net {net} has no voltage in the held state")
    return voltages[net.lower()]


def _path(sign, start, end):
    """Nets in the direction of the current, which a pfet carries the other way."""
    return f"{start} to {end}" if sign > 0 else f"{end} to {start}"


def device_terms(device, voltages, table):
    """Channel and junction terms of one device at the voltages of the held state."""
    drain_net, _, source_net, body_net = device.pins
    drain, gate, source, body = (_voltage(voltages, device, net) for net in device.pins)
    sign = 1 if device.kind == "nfet" else -1

    # Junctions alone at Vds = 0
    if _same(drain, source):
        terms = []
        for net, level in ((drain_net, drain), (source_net, source)):
            reverse = sign * (level - body)
            if reverse < -BIAS_TOL_V:
                raise OnqritError(f"device {device.name}: the junction of {net} to the body {body_net} is "
                                  f"forward-biased by {-reverse:g} V, which is no held state")
            if reverse > BIAS_TOL_V:
                terms.append(Term("junction", _path(sign, net, body_net),
                                  device.mult * JUNCTION_SATURATION_A, reverse))
        return terms

    # Channel and drain junction from the table. Source and drain go by
    # voltage, so low is the lower side of an nfet and the upper of a pfet.
    (low_net, low), (high_net, high) = sorted(((drain_net, drain), (source_net, source)),
                                              key=lambda pair: sign * pair[1])
    if not _same(body, low):
        raise OnqritError(f"device {device.name}: body {body_net} at {body:g} V is not on its source {low_net} "
                          f"at {low:g} V while |Vds| = {abs(high - low):g} V, and the device table holds the "
                          f"body on the source")
    vds = abs(high - low)
    current, flag = table.current(device, sign * (gate - low), vds)
    return [Term("table", _path(sign, high_net, low_net), device.mult * current, vds, flag)]


def device_sum(rows, cell, state, vdd_v, temp_c):
    """Hold leakage of one state and supply from the device_iv rows, taps included."""
    voltages = hold_voltages(cell, state, vdd_v)
    table = _Rows(rows, temp_c)
    found = tuple(DeviceLeakage(device.name, device.role, tuple(device_terms(device, voltages, table)))
                  for device in cell.devices)
    return Leakage(state, float(vdd_v), float(temp_c), found)


# ----------------------------------------------------------------------------
# Cross-check against the sample deck
# ----------------------------------------------------------------------------
def cell_figures(values, point, state, vdd_v):
    """Total and core hold leakage in W from the values of a sample deck, gmin 1e-18."""
    levels = dict(montecarlo.STATES)
    if state not in levels:
        raise OnqritError(f"hold state {state!r} is none of {sorted(levels)}")
    try:
        found = montecarlo.leakage(values, point, state, levels[state], vdd_v)
    except KeyError as error:
        raise OnqritError(f"sample deck values hold no {error.args[0]}") from None
    if found["status"] != "ok":
        raise OnqritError(f"cell hold leakage {state} at {point} failed: {found['reason']}")
    return {figure: found[figure] for figure in FIGURES}


def disagreement_pct(device_w, cell_w):
    """Device sum against the cell's own figure, in % of the cell figure."""
    for label, value in (("device sum", device_w), ("cell figure", cell_w)):
        if not (_finite(value) and value > 0):
            raise OnqritError(f"hold leakage {label} {value!r} W is not a positive number")
    return 100 * (device_w - cell_w) / cell_w


def cross_check(leakage, cell_w):
    """Disagreement in % of total and core; raises if either lies beyond the bound."""
    missing = [figure for figure in FIGURES if figure not in cell_w]
    if missing:
        raise OnqritError(f"cell hold leakage has no {', '.join(missing)} figure")
    found = {figure: disagreement_pct(getattr(leakage, f"{figure}_w"), cell_w[figure]) for figure in FIGURES}
    misses = [f"{figure} {getattr(leakage, f'{figure}_w'):.5g} W from the device table against "
              f"{cell_w[figure]:.5g} W from the cell, {found[figure]:+.3g}%"
              for figure in FIGURES if abs(found[figure]) > AGREEMENT_PCT]
    if misses:
        raise OnqritError(f"hold leakage {leakage.state} at {leakage.vdd_v:g} V misses the {AGREEMENT_PCT:g}% "
                          f"bound: " + "; ".join(misses))
    return found


# ----------------------------------------------------------------------------
# Cross-check of a study
# ----------------------------------------------------------------------------
def check_stage(study, cell, *, netlist, write_rows, iv_rows, root):
    """Nominal cell (no mismatch) against the device tables at every supply point and state.

    Returns one row per point and state, and the run. A disagreement past the
    bound is a row with status miss and its reason, never a lost figure.
    """
    points = [point for point in ("nt", "mid", "nom") if point in write_rows]
    timings = {point: strike.timing_from(write_rows[point], study) for point in points}
    deck = montecarlo.render(cell, models=strike.models_line(study), netlist=netlist, timings=timings, nominal={},
                             temp_c=study.temp_c, reltol=study.reltol, write_wordline=study.write_wordline,
                             cases=[], direct=False, label="nominal leakage")
    result = runner.run_all([deck], root, "leakage")[0]
    if not result.ok:
        raise OnqritError(f"nominal leakage deck failed: {result.reason} (see {result.folder})")
    rows = []
    for point in points:
        vdd = timings[point].vdd
        for state, _ in montecarlo.STATES:
            found = device_sum(iv_rows, cell, state, vdd, study.temp_c)
            cell_w = cell_figures(result.values, point, state, vdd)
            row = {"point": point, "vdd_v": vdd, "state": state, "device_total_w": found.total_w,
                   "cell_total_w": cell_w["total"], "device_core_w": found.core_w, "cell_core_w": cell_w["core"],
                   "total_pct": disagreement_pct(found.total_w, cell_w["total"]),
                   "core_pct": disagreement_pct(found.core_w, cell_w["core"]), "status": "ok", "reason": ""}
            try:
                cross_check(found, cell_w)
            except OnqritError as error:
                row.update(status="miss", reason=str(error))
            rows.append(row)
    return rows, result
