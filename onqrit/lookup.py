# ----------------------------------------------------------------------------
# lookup.py  Interpolated Id and Vth from the device tables
# ----------------------------------------------------------------------------
import itertools
import math
from pathlib import Path

import numpy as np
from scipy.interpolate import RegularGridInterpolator
from scipy.sparse.linalg import spsolve

from onqrit import tables
from onqrit.errors import OnqritError

# Id over (|Vgs|, |Vds|) is interpolated as ln|Id|, cubic. Against the 10 mV
# id_vg sweeps of the nfet and pfet latch at 25 C (|Vds| 0.05 V and 1.8 V),
# cubic on ln|Id| was off by at most 3.4% (nfet) and 6.3% (pfet), where cubic
# on Id itself was off by orders of magnitude below threshold, because Id
# rises some 15 times per 0.1 V step of |Vgs| there.
# The |Vds| = 0 column carries no current and is left out, so the table
# starts at the first |Vds| step. Vth over (L, temperature) is linear.
ID_METHOD      = "cubic"
VTH_METHOD     = "linear"
MATCH_TOL      = 1e-9
DIGITS         = 9
KINDS          = ("nfet", "pfet")
VTH_METHODS    = ("constant_current", "max_gm")
MIN_POINTS     = {"linear": 2, "cubic": 4}

IV_COLUMNS  = ("model", "kind", "w_um", "l_um", "netlist_l_um", "temp_c", "sweep", "vgs_v", "vds_v",
               "id_a", "status")
VTH_COLUMNS = ("model", "kind", "w_um", "l_um", "netlist_l_um", "temp_c", "vds_v", "method", "vth_v")


# ----------------------------------------------------------------------------
# Grid
# ----------------------------------------------------------------------------
class Grid:
    """Values on a full rectangular grid, interpolated by scipy, never extrapolated.

    An axis that holds a single value is left out of the interpolation, and a
    query must then equal that value. A grid of one point returns its value.
    """

    def __init__(self, label, axes, points, method):
        if method not in MIN_POINTS:
            raise OnqritError(f"{label}: interpolation method {method!r} is not one of {tuple(MIN_POINTS)}")
        self.label = label
        self.axes = axes
        self.method = method
        coordinates = [sorted({key[index] for key in points}) for index in range(len(axes))]
        self.coordinates = coordinates

        missing = [key for key in itertools.product(*coordinates) if key not in points]
        if missing:
            shown = ", ".join(_point(axes, key) for key in missing[:3])
            more = f" and {len(missing) - 3} more" if len(missing) > 3 else ""
            raise OnqritError(f"{label}: grid has no point at {shown}{more}")

        self.free = [index for index, values in enumerate(coordinates) if len(values) > 1]
        self.interpolator = None
        if not self.free:
            self.value = next(iter(points.values()))
            return
        for index in self.free:
            if len(coordinates[index]) < MIN_POINTS[method]:
                name, unit = axes[index]
                raise OnqritError(f"{label}: {method} interpolation needs {MIN_POINTS[method]} values of "
                                  f"{name}, the table has {len(coordinates[index])}")

        positions = [{value: place for place, value in enumerate(values)} for values in coordinates]
        values = np.empty([len(coordinates[index]) for index in self.free])
        for key, value in points.items():
            values[tuple(positions[index][key[index]] for index in self.free)] = value
        # A spline grid is solved directly. scipy's default iterative solver
        # stops at a relative residual of 1e-5, and on the nfet latch table it
        # missed the table's own value by 0.065% at 0.9 V, 0.55 V and by far
        # more below threshold.
        solver = {"solver": spsolve} if method != "linear" else {}
        self.interpolator = RegularGridInterpolator(
            [np.array(coordinates[index]) for index in self.free], values, method=method, bounds_error=True,
            **solver)

    def __call__(self, *query):
        for index, ((name, unit), value) in enumerate(zip(self.axes, query)):
            if not (isinstance(value, (int, float)) and math.isfinite(value)):
                raise OnqritError(f"{self.label}: {name} = {value!r} is not a number")
            low, high = self.coordinates[index][0], self.coordinates[index][-1]
            if index not in self.free:
                if not math.isclose(value, low, rel_tol=0, abs_tol=MATCH_TOL):
                    raise OnqritError(f"{self.label}: {name} = {_show(value)} {unit}, but the table holds "
                                      f"{name} = {_show(low)} {unit} only")
            elif not low <= value <= high:
                raise OnqritError(f"{self.label}: {name} = {_show(value)} {unit} lies outside the table's "
                                  f"range {_show(low)} to {_show(high)} {unit}, and the table is never "
                                  f"extrapolated")
        if self.interpolator is None:
            return float(self.value)
        inside = [query[index] for index in self.free]
        return float(self.interpolator([inside])[0])

    def range(self, index):
        return self.coordinates[index][0], self.coordinates[index][-1]


def _show(value):
    return f"{value:.10g}"


def _point(axes, key):
    return "(" + ", ".join(f"{name} = {_show(value)} {unit}" for (name, unit), value in zip(axes, key)) + ")"


# ----------------------------------------------------------------------------
# Row checks
# ----------------------------------------------------------------------------
def require(rows, columns, table):
    rows = list(rows)
    if not rows:
        raise OnqritError(f"table {table}: no rows")
    for number, row in enumerate(rows):
        if not isinstance(row, dict):
            raise OnqritError(f"table {table}: row {number} is not a mapping")
        missing = [column for column in columns if column not in row]
        if missing:
            raise OnqritError(f"table {table}: row {number} has no column {', '.join(missing)}")
    return rows


def _number(row, column, table):
    value = row[column]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise OnqritError(f"table {table}: {column} = {value!r} is not a number")
    return float(value)


def _same(value, wanted):
    return math.isclose(value, wanted, rel_tol=0, abs_tol=MATCH_TOL)


def _key(value):
    return round(value, DIGITS)


def _kind(rows, label):
    kinds = sorted({row["kind"] for row in rows})
    if len(kinds) != 1 or kinds[0] not in KINDS:
        raise OnqritError(f"{label}: rows of kind {kinds}, expected one of {KINDS}")
    return kinds[0]


def _netlist_length(rows, netlist_l_um, label):
    lengths = sorted({_key(_number(row, "netlist_l_um", label)) for row in rows})
    if netlist_l_um is None:
        if len(lengths) > 1:
            raise OnqritError(f"{label}: rows come from netlist lengths {lengths} um; name one")
        return rows
    return [row for row in rows if _same(_number(row, "netlist_l_um", label), netlist_l_um)]


# ----------------------------------------------------------------------------
# Drain current
# ----------------------------------------------------------------------------
class DrainCurrent:
    """|Id| in A of one device at (|Vgs|, |Vds|) in V, from its id_vd rows.

    flag holds the extrapolation reasons of the rows, empty when there are none.
    """

    AXES = (("|Vgs|", "V"), ("|Vds|", "V"))

    def __init__(self, label, kind, grid, flag=""):
        self.label = label
        self.kind = kind
        self.grid = grid
        self.flag = flag

    @classmethod
    def from_rows(cls, rows, model, w_um, l_um, temp_c, netlist_l_um=None, method=ID_METHOD):
        table = "device_iv"
        rows = require(rows, IV_COLUMNS, table)
        label = f"device_iv {model} W {w_um:g} um L {l_um:g} um at {temp_c:g} C"
        chosen = [row for row in rows
                  if row["model"] == model and row["sweep"] == "id_vd"
                  and _same(_number(row, "w_um", table), w_um)
                  and _same(_number(row, "l_um", table), l_um)
                  and _same(_number(row, "temp_c", table), temp_c)]
        chosen = _netlist_length(chosen, netlist_l_um, label)
        if not chosen:
            raise OnqritError(f"{label}: no id_vd rows")
        kind = _kind(chosen, label)

        points, seen = {}, set()
        for row in chosen:
            vgs, vds = _number(row, "vgs_v", label), _number(row, "vds_v", label)
            where = _point(cls.AXES, (vgs, vds))
            if row["status"] != "ok" or row["id_a"] is None:
                raise OnqritError(f"{label}: point at {where} failed ({row.get('flag') or row['status']}), "
                                  f"so the grid is not built")
            current = _number(row, "id_a", label)
            if min(vgs, vds, current) < 0:
                raise OnqritError(f"{label}: negative value at {where} (Id {current:g} A); the id_vd rows "
                                  f"must hold magnitudes, so the sign conventions are mixed")
            key = (_key(vgs), _key(vds))
            if key in seen:
                raise OnqritError(f"{label}: point at {where} is repeated")
            seen.add(key)
            if _key(vds) == 0:
                continue
            if current <= 0:
                raise OnqritError(f"{label}: Id is {current:g} A at {where}, where ln|Id| is interpolated")
            points[key] = math.log(current)
        flag = "; ".join(sorted({row["flag"] for row in chosen if row.get("flag")}))
        return cls(label, kind, Grid(label, cls.AXES, points, method), flag)

    @classmethod
    def from_results(cls, folder, model, w_um, l_um, temp_c, netlist_l_um=None, method=ID_METHOD):
        rows = tables.read(Path(folder) / "device_iv.csv", "device_iv")
        return cls.from_rows(rows, model, w_um, l_um, temp_c, netlist_l_um, method)

    def __call__(self, vgs_v, vds_v):
        return math.exp(self.grid(vgs_v, vds_v))


# ----------------------------------------------------------------------------
# Threshold voltage
# ----------------------------------------------------------------------------
class Threshold:
    """Vth in V, signed by kind, of one group at (L in um, temperature in C).

    flag(l_um, temp_c) gives the extrapolation reasons of the table points
    that the value is interpolated from, empty when there are none.
    """

    AXES = (("L", "um"), ("temperature", "C"))

    def __init__(self, label, kind, grid, flags=None):
        self.label = label
        self.kind = kind
        self.grid = grid
        self.flags = flags or {}

    @classmethod
    def from_rows(cls, rows, model, w_um, netlist_l_um, method, vds_v):
        table = "device_vth"
        rows = require(rows, VTH_COLUMNS, table)
        if method not in VTH_METHODS:
            raise OnqritError(f"Vth method {method!r} is not one of {VTH_METHODS}")
        label = (f"device_vth {model} W {w_um:g} um netlist L {netlist_l_um:g} um, {method} at "
                 f"|Vds| = {vds_v:g} V")
        chosen = [row for row in rows
                  if row["model"] == model and row["method"] == method
                  and _same(_number(row, "w_um", table), w_um)
                  and _same(_number(row, "netlist_l_um", table), netlist_l_um)
                  and _same(abs(_number(row, "vds_v", table)), abs(vds_v))]
        if not chosen:
            raise OnqritError(f"{label}: no rows")
        kind = _kind(chosen, label)
        sign = 1 if kind == "nfet" else -1

        points, flags = {}, {}
        for row in chosen:
            length, temp = _number(row, "l_um", label), _number(row, "temp_c", label)
            where = _point(cls.AXES, (length, temp))
            if row["vth_v"] is None:
                raise OnqritError(f"{label}: point at {where} has no Vth, so the grid is not built")
            vth, vds = _number(row, "vth_v", label), _number(row, "vds_v", label)
            if sign * vth <= 0 or sign * vds <= 0:
                raise OnqritError(f"{label}: Vth {vth:g} V at Vds {vds:g} V at {where} does not carry the "
                                  f"sign of a {kind}, so the sign conventions are mixed")
            key = (_key(length), _key(temp))
            if key in points:
                raise OnqritError(f"{label}: point at {where} is repeated")
            points[key] = vth
            flags[key] = row.get("flag") or ""
        return cls(label, kind, Grid(label, cls.AXES, points, VTH_METHOD), flags)

    @classmethod
    def from_results(cls, folder, model, w_um, netlist_l_um, method, vds_v):
        rows = tables.read(Path(folder) / "device_vth.csv", "device_vth")
        return cls.from_rows(rows, model, w_um, netlist_l_um, method, vds_v)

    def __call__(self, l_um, temp_c):
        return self.grid(l_um, temp_c)

    def flag(self, l_um, temp_c):
        self.grid(l_um, temp_c)
        corners = []
        for values, wanted in zip(self.grid.coordinates, (l_um, temp_c)):
            below = [value for value in values if value <= wanted + MATCH_TOL]
            above = [value for value in values if value >= wanted - MATCH_TOL]
            corners.append({below[-1], above[0]})
        reasons = {self.flags[(_key(length), _key(temp))] for length in corners[0] for temp in corners[1]}
        return "; ".join(sorted(reason for reason in reasons if reason))
