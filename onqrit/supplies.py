# ----------------------------------------------------------------------------
# supplies.py  Supply points from the Vth table and Liberty
# ----------------------------------------------------------------------------
import re
from dataclasses import dataclass
from decimal import ROUND_HALF_UP, Decimal, InvalidOperation
from pathlib import Path

from onqrit import study as studies
from onqrit import tables
from onqrit.errors import OnqritError, read_text

NT_MARGIN_V  = Decimal("0.10")
STEP_V       = Decimal("0.01")
VTH_METHOD   = "constant_current"
VTH_ROLES    = ("pull_down", "pull_up")
RULES = {
    "nt":  "Vth_max + 0.10 V, rounded to 10 mV",
    "mid": "(V_NT + V_NOM) / 2, rounded to 10 mV",
    "nom": "Liberty nom_voltage",
}

_COMMENT = re.compile(r"/\*.*?\*/", re.DOTALL)
_TOKEN = re.compile(
    r"(?P<name>[A-Za-z_]\w*)\s*:\s*(?P<value>\"[^\"\n]*\"|[^;{}\"\n]*)"
    r"|\"[^\"\n]*\""
    r"|(?P<open>\{)|(?P<close>\})"
)


@dataclass(frozen=True)
class Points:
    vth_max: Decimal
    nt: Decimal
    mid: Decimal
    nom: Decimal

    def voltage(self, point):
        return {"nt": self.nt, "mid": self.mid, "nom": self.nom}[point]


# ----------------------------------------------------------------------------
# Liberty
# ----------------------------------------------------------------------------
def nominal_voltage(liberty_path):
    """nom_voltage of the Liberty library group, as an exact Decimal."""
    path = Path(liberty_path)
    text = _COMMENT.sub(" ", read_text(path, "Liberty file"))
    if not re.match(r"\s*library\s*\(", text):
        raise OnqritError(f"Liberty file {path}: does not begin with a library group")

    depth = 0
    found = []
    for match in _TOKEN.finditer(text):
        if match.group("open"):
            depth += 1
        elif match.group("close"):
            depth -= 1
            if depth < 0:
                raise OnqritError(f"Liberty file {path}: unbalanced braces")
        elif depth == 1 and match.group("name") == "nom_voltage":
            found.append(match.group("value").strip())

    if not found:
        raise OnqritError(f"Liberty file {path}: the library group has no nom_voltage")
    if len(found) > 1:
        raise OnqritError(f"Liberty file {path}: nom_voltage is given {len(found)} times")
    text = found[0].strip('"').strip()
    try:
        value = Decimal(text)
    except InvalidOperation:
        value = None
    if value is None or not value.is_finite() or value <= 0:
        raise OnqritError(f"Liberty file {path}: nom_voltage {found[0]!r} is not a positive number")
    return value


# ----------------------------------------------------------------------------
# Points
# ----------------------------------------------------------------------------
def _decimal(value, what):
    if isinstance(value, bool) or value is None:
        raise OnqritError(f"{what} {value!r} is not a number")
    try:
        number = Decimal(str(value))
    except InvalidOperation:
        raise OnqritError(f"{what} {value!r} is not a number") from None
    if not number.is_finite():
        raise OnqritError(f"{what} {value!r} is not finite")
    return number


def round_step(value):
    """Nearest 10 mV, ties away from zero."""
    return value.quantize(STEP_V, rounding=ROUND_HALF_UP)


def _roles(row):
    return set(str(row.get("roles") or "").split())


def _vth_rows(vth_rows, nominal):
    chosen = [row for row in vth_rows if row.get("method") == VTH_METHOD]
    roles = set().union(*(_roles(row) for row in chosen))
    missing = [role for role in VTH_ROLES if role not in roles]
    if missing:
        raise OnqritError(f"Vth table: no {VTH_METHOD} row for {' or '.join(missing)}")
    chosen = [row for row in chosen if _roles(row) & set(VTH_ROLES)]
    for row in chosen:
        where = f"Vth table row {row.get('model')} ({row.get('roles')})"
        vds = abs(_decimal(row.get("vds_v"), f"{where}: vds_v"))
        if vds != nominal:
            raise OnqritError(f"{where}: |Vds| = {vds} V, but the rule needs V_NOM = {nominal} V")
    return chosen


def check_order(vth_max, nt, mid, nom):
    for label, value in (("V_NOM", nom), ("V_NT", nt), ("V_MID", mid)):
        if value <= vth_max:
            raise OnqritError(f"supply points: {label} {value} V is at or below Vth_max {vth_max} V")
    if nt >= mid:
        raise OnqritError(
            f"supply points: V_NT {nt} V is not below V_MID {mid} V (Vth_max {vth_max} V, V_NOM {nom} V)"
        )
    if mid >= nom:
        raise OnqritError(
            f"supply points: V_MID {mid} V is not below V_NOM {nom} V (Vth_max {vth_max} V, V_NT {nt} V)"
        )


def points(vth_rows, v_nom):
    """V_NT, V_MID and V_NOM by the rules, on exact decimal arithmetic."""
    nominal = _decimal(v_nom, "V_NOM")
    if nominal <= 0:
        raise OnqritError(f"V_NOM {v_nom!r} must be positive")
    chosen = _vth_rows(vth_rows, nominal)
    vth_max = max(abs(_decimal(row.get("vth_v"), f"Vth table row {row.get('model')}: vth_v"))
                  for row in chosen)
    nt = round_step(vth_max + NT_MARGIN_V)
    mid = round_step((nt + nominal) / 2)
    check_order(vth_max, nt, mid, nominal)
    return Points(vth_max, nt, mid, nominal)


# ----------------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------------
def table_rows(found, vth_rows, liberty_path, temp_c, simulated):
    """One supplies.csv row per point, in the order nt, mid, nom."""
    low, high = studies.TEMP_RANGE_C
    extrapolated = not low <= temp_c <= high
    chosen = [row for row in vth_rows if row.get("method") == VTH_METHOD and _roles(row) & set(VTH_ROLES)]
    vth_source = "device_vth " + ", ".join(
        f"{row['model']} {row['roles']} {row['vth_v']:.6g} V" for row in chosen
    )
    liberty_source = f"{Path(liberty_path).name} nom_voltage {found.nom}"
    sources = {
        "nt": vth_source,
        "mid": f"{vth_source}, {liberty_source}",
        "nom": liberty_source,
    }
    return [
        {
            "point": point,
            "vdd_v": float(found.voltage(point)),
            "rule": RULES[point],
            "source": sources[point],
            "vth_max_v": float(found.vth_max),
            "temp_c": float(temp_c),
            "simulated": point in simulated,
            "extrapolated": extrapolated,
            "flag": studies.TEMP_REASON if extrapolated else "",
        }
        for point in ("nt", "mid", "nom")
    ]


def write_table(rows, path):
    return tables.write(rows, "supplies", path)


def select(vth_rows, temp_c, nominal):
    """Constant-current rows of the pull-downs and pull-ups that place the supplies.

    They are taken at the drawn length, the study temperature and |Vds| equal
    to the nominal supply; the device table holds every other point too.
    """
    temp = _decimal(temp_c, "study temperature")
    nominal = _decimal(nominal, "V_NOM")
    chosen = [
        row for row in vth_rows
        if row.get("method") == VTH_METHOD and _roles(row) & set(VTH_ROLES)
        and row.get("l_um") == row.get("netlist_l_um")
        and _decimal(row.get("temp_c"), "Vth table temp_c") == temp
        and abs(_decimal(row.get("vds_v"), "Vth table vds_v")) == nominal
    ]
    if not chosen:
        raise OnqritError(f"Vth table: no {VTH_METHOD} row of a pull-down or pull-up at its drawn length, "
                          f"{temp_c} C and |Vds| = {nominal} V")
    return chosen


def stage(study, vth_rows, folder):
    """Supply points of a study from its Vth rows, written as supplies.csv.

    Returns the points, the table rows and the Vth rows that placed them.
    """
    nominal = nominal_voltage(study.liberty)
    chosen = select(vth_rows, study.temp_c, nominal)
    found = points(chosen, nominal)
    rows = table_rows(found, chosen, study.liberty, study.temp_c, study.supplies)
    write_table(rows, Path(folder) / "supplies.csv")
    return found, rows, chosen


# ----------------------------------------------------------------------------
# signoff corner file
# ----------------------------------------------------------------------------
def corner_name(point, vdd, temp_c):
    return f"tt_{point}_{float(vdd):.2f}v_{float(temp_c):g}c".replace(".", "p").replace("-", "m")


def corners_text(rows, vth_rows, run):
    """The signoff corner file, one tt corner per supply point."""
    lines = [
        "# " + "-" * 76,
        "# bitcell.corners.toml  Supply corners of the bitcell signoff",
        "# " + "-" * 76,
        f"# Generated by onqrit supplies.py from run {run}. The points follow from",
        "# the constant-current Vth of that run:",
    ]
    for row in vth_rows:
        lines.append(f"#   {row['model']} {row['roles']} vth_v = {row['vth_v']!r}")
    for row in rows:
        lines += [
            "",
            "[[corner]]",
            f'name    = "{corner_name(row["point"], row["vdd_v"], row["temp_c"])}"',
            'process = "tt"',
            f"vdd     = {row['vdd_v']!r}",
            f"temp    = {row['temp_c']!r}",
        ]
    return "\n".join(lines) + "\n"


def write_corners(rows, vth_rows, run, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(corners_text(rows, vth_rows, run))
    return path
