# ----------------------------------------------------------------------------
# devices.py  Device tables, Vth two ways and length bins
# ----------------------------------------------------------------------------
import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from onqrit import decks, runner, tables
from onqrit.cell import COUNTED_ROLES, ROLES
from onqrit.decks import spice
from onqrit.errors import OnqritError, read_text
from onqrit.runner import Deck
from onqrit.study import TEMP_RANGE_C, TEMP_REASON

VTH_CURRENT_A  = 100e-9
VGS_STEP_V     = 0.001
GMIN           = 1e-18
GMIN_CHECK     = 1e-19
GMIN_REL       = 0.01
ABSTOL_A       = 1e-20
SCALE          = 1e-6
READ_BACK_REL  = 1e-9
LENGTH_TOL_UM  = 1e-6
GRID_TOL_V     = 1e-9
INSTANCE       = "xdut"
KINDS          = ("nfet", "pfet")
MODEL_FOLDER   = "libs.ref/sky130_fd_pr/spice"

# Device tables
TABLE_TEMPS_C  = (-40.0, 0.0, 25.0, 85.0, 125.0)
LENGTH_FACTORS = (0.85, 0.90, 0.95, 1.00, 1.05, 1.10, 1.15)
VDS_LINEAR_V   = 0.05
FINE_STEP_V    = 0.01
COARSE_STEP_V  = 0.1
SWEEP_FILES    = ("id_vg_lin", "id_vg_sat", "id_vd", "off")

_POINT_NAME = re.compile(r"^[a-z][a-z0-9_]*$")


@dataclass(frozen=True)
class Sweep:
    """One Id-Vg sweep of one device at a fixed |Vds|.

    Voltages are magnitudes, and lengths and widths are in um. l_um is the
    netlist length. length_um, when given, is applied by alter after parsing,
    and the Vth current then uses it. points are (name, |Vgs|) pairs at which
    |Id| is printed as id_<name>_a.
    """

    subckt: str
    kind: str
    w_um: float
    l_um: float
    vds_v: float
    vgs_stop_v: float
    temp_c: float
    models: str
    length_um: float | None = None
    points: tuple = ()
    label: str = "device"

    @property
    def run_length_um(self):
        return self.l_um if self.length_um is None else self.length_um

    @property
    def target_a(self):
        """Drain current that defines the constant-current Vth."""
        return VTH_CURRENT_A * self.w_um / self.run_length_um

    @property
    def device_path(self):
        """ngspice path of the transistor inside the kit's wrapper subcircuit."""
        return f"m.{INSTANCE}.m{self.subckt.lower()}"


@dataclass(frozen=True)
class Bin:
    index: int
    lmin_um: float
    lmax_um: float
    wmin_um: float
    wmax_um: float


# ----------------------------------------------------------------------------
# Model lines
# ----------------------------------------------------------------------------
def kit_models(study):
    return f'.lib "{Path(study.models).resolve()}" {study.section}'


def include_models(path):
    path = Path(path).resolve()
    if not path.is_file():
        raise OnqritError(f"model file {path} not found")
    return f'.include "{path}"'


def model_file(study, model):
    """The kit's model file of one device, found under PDK_ROOT at run time."""
    path = Path(study.pdk_root) / study.pdk / MODEL_FOLDER / f"{model}.pm3.spice"
    if not path.is_file():
        raise OnqritError(f"model file {path} of {model} not found (check PDK_ROOT={study.pdk_root})")
    return path


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------
def _check(sweep):
    where = f"device sweep {sweep.label}"
    if sweep.kind not in KINDS:
        raise OnqritError(f"{where}: kind {sweep.kind!r} is neither nfet nor pfet")
    if not (isinstance(sweep.temp_c, (int, float)) and math.isfinite(sweep.temp_c)):
        raise OnqritError(f"{where}: temperature {sweep.temp_c!r} is not a number")
    for name in ("w_um", "l_um", "vds_v", "vgs_stop_v"):
        value = getattr(sweep, name)
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise OnqritError(f"{where}: {name} must be a positive number, got {value!r}")
    if sweep.length_um is not None and not (math.isfinite(sweep.length_um) and sweep.length_um > 0):
        raise OnqritError(f"{where}: length_um must be a positive number, got {sweep.length_um!r}")
    names = [name for name, _ in sweep.points]
    if len(set(names)) != len(names):
        raise OnqritError(f"{where}: point names {names} repeat")
    for name, vgs in sweep.points:
        if not _POINT_NAME.match(name):
            raise OnqritError(f"{where}: point name {name!r} is not a lower-case identifier")
        if not 0 <= vgs <= sweep.vgs_stop_v:
            raise OnqritError(f"{where}: point {name} at |Vgs| = {vgs} V lies outside 0 to {sweep.vgs_stop_v} V")


def point_output(name):
    return f"id_{name}_a"


def render(sweep):
    """The device sweep deck of one sweep, as a runner Deck."""
    _check(sweep)
    sign = 1 if sweep.kind == "nfet" else -1
    path = sweep.device_path

    alter = ""
    if sweep.length_um is not None:
        alter = f"\n* Length change\nalter @{path}[l] = {spice(sweep.length_um)}\n"

    lines = ["", "* Current at named points"] if sweep.points else []
    for name, vgs in sweep.points:
        lines += [f"meas dc id_at_{name} find id_abs at={spice(sign * vgs)}",
                  f"let {point_output(name)} = id_at_{name}",
                  f"print {point_output(name)}"]

    text = decks.template("device_sweep.sp").substitute(
        models=sweep.models, temp_c=spice(sweep.temp_c), gmin=spice(GMIN),
        vds=spice(sign * sweep.vds_v), subckt=sweep.subckt, w=spice(sweep.w_um), l=spice(sweep.l_um),
        length_alter=alter,
        vgs_stop=spice(sign * (sweep.vgs_stop_v + VGS_STEP_V)), vgs_step=spice(sign * VGS_STEP_V),
        target_current=spice(sweep.target_a),
        points="\n".join(lines + [""]) if lines else "", device=path,
    )
    outputs = ("id_top", *(point_output(name) for name, _ in sweep.points), "length_dut")
    return Deck(sweep.label, text, outputs, alters_length=sweep.length_um is not None, optional=("vth_v",))


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
def check_length(values, length_um, label="device", name="length_dut"):
    """The read-back length must equal the requested one, in metres."""
    if name not in values:
        raise OnqritError(f"device sweep {label}: no length read back")
    text = values[name]
    try:
        read = float(text)
    except (TypeError, ValueError):
        raise OnqritError(f"device sweep {label}: length read back as {text!r}, not a number") from None
    if not (math.isfinite(read) and math.isclose(read, length_um * SCALE, rel_tol=READ_BACK_REL)):
        raise OnqritError(
            f"device sweep {label}: length {length_um} um was requested, ngspice read back {read!r} m"
        )
    return read


def checked(sweep, result):
    """Values of one finished run, after the run status and the length read-back."""
    if not result.ok:
        raise OnqritError(f"device sweep {result.label} failed: {result.reason} (run folder {result.folder})")
    check_length(result.values, sweep.run_length_um, result.label)
    if "vth_v" not in result.values:
        raise OnqritError(
            f"device sweep {result.label}: |Id| reaches {result.values['id_top']:.4g} A at |Vgs| = "
            f"{sweep.vgs_stop_v:g} V, below {sweep.target_a:.4g} A, so the supply is at or below the "
            f"constant-current Vth")
    return dict(result.values)


def run(sweeps, root, stage="devices"):
    """Run the sweeps in one run folder each under root, values in sweep order."""
    decks = [render(sweep) for sweep in sweeps]
    results = runner.run_all(decks, root, stage)
    return [checked(sweep, result) for sweep, result in zip(sweeps, results)]


def constant_current_vth(sweep, root):
    """|Vgs| in volts at which |Id| = 100 nA x W/L."""
    values, = run([sweep], root)
    return values["vth_v"]


# ----------------------------------------------------------------------------
# Device groups
# ----------------------------------------------------------------------------
def _natural(name):
    return [int(part) if part.isdigit() else part.lower() for part in re.split(r"(\d+)", name)]


@dataclass(frozen=True)
class Group:
    """Devices of the cell that share a model, a width and a netlist length.

    l_um is the netlist length. A group that holds a core role is swept over
    LENGTH_FACTORS of it, a group of taps and dummies at l_um alone.
    """

    model: str
    kind: str
    w_um: float
    l_um: float
    roles: tuple
    devices: tuple
    bins: tuple

    @property
    def core(self):
        return any(role in COUNTED_ROLES for role in self.roles)

    @property
    def lengths(self):
        if not self.core:
            return (self.l_um,)
        return tuple(round(self.l_um * factor, 9) for factor in LENGTH_FACTORS)

    def length_reason(self, length_um):
        side = length_flag(self.bins, self.l_um, length_um)
        if not side:
            return ""
        bound = bound_bin(self.bins, self.l_um)
        return f"length {side} bound bin {bound.lmin_um:g} to {bound.lmax_um:g} um"


def device_groups(cell, bins, models=None):
    """Groups of the cell's devices by model, W and netlist L; bins by model."""
    found = {}
    for device in cell.devices:
        if models is None or device.model in models:
            found.setdefault((device.model, device.w, device.l), []).append(device)
    if not found:
        raise OnqritError(f"cell {cell.name}: no devices to sweep")

    groups = []
    for (model, w, l), members in found.items():
        kinds = {device.kind for device in members}
        if len(kinds) != 1:
            raise OnqritError(f"cell {cell.name}: model {model} is used as both nfet and pfet")
        if model not in bins:
            raise OnqritError(f"cell {cell.name}: no length bins of model {model}")
        bound_bin(bins[model], l)
        present = {device.role for device in members}
        groups.append(Group(
            model=model, kind=kinds.pop(), w_um=w, l_um=l,
            roles=tuple(role for role in ROLES if role in present),
            devices=tuple(sorted((device.name for device in members), key=_natural)),
            bins=tuple(bins[model]),
        ))
    return tuple(sorted(groups, key=lambda group: (ROLES.index(group.roles[0]), group.model, group.l_um,
                                                  group.w_um)))


def check_section(study):
    """The study's model library must hold its section."""
    path = Path(study.models)
    for line in read_text(path, "model library").splitlines():
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".lib" and words[1].lower() == study.section.lower():
            return
    raise OnqritError(f"model library {path} has no section {study.section}")


def table_temperatures(study_temp_c):
    return tuple(sorted(set(TABLE_TEMPS_C) | {float(study_temp_c)}))


def temperature_reason(temp_c):
    low, high = TEMP_RANGE_C
    return "" if low <= temp_c <= high else TEMP_REASON


# ----------------------------------------------------------------------------
# Table deck
# ----------------------------------------------------------------------------
def bias_grid(stop_v, step_v):
    """0 to stop_v in steps of step_v, which must divide it."""
    count = round(stop_v / step_v)
    if count < 1 or abs(count * step_v - stop_v) > GRID_TOL_V:
        raise OnqritError(f"nominal supply {stop_v:g} V is not a whole number of {step_v:g} V steps")
    return np.array([round(index * step_v, 10) for index in range(count + 1)])


def data_file(group_index, length_index, sweep):
    return f"dut{group_index}_l{length_index}_{sweep}.dat"


def length_output(group_index, length_index):
    return f"length_dut{group_index}_l{length_index}"


@dataclass(frozen=True)
class TableDeck:
    """Every group of one model at one temperature, in one ngspice session."""

    model: str
    kind: str
    temp_c: float
    groups: tuple
    models: str
    vdd: float

    @property
    def sign(self):
        return 1 if self.kind == "nfet" else -1

    @property
    def label(self):
        return f"device_table_{self.model}_{spice(self.temp_c)}c"

    @property
    def fine(self):
        return bias_grid(self.vdd, FINE_STEP_V)

    @property
    def coarse(self):
        return bias_grid(self.vdd, COARSE_STEP_V)


def table_decks(groups, models, temps, vdd_nominal):
    """One deck per model and temperature."""
    vdd = float(vdd_nominal)
    bias_grid(vdd, COARSE_STEP_V)
    if not vdd > VDS_LINEAR_V:
        raise OnqritError(f"nominal supply {vdd:g} V is not above the linear |Vds| of {VDS_LINEAR_V:g} V")
    for temp in temps:
        if not (isinstance(temp, (int, float)) and math.isfinite(temp)):
            raise OnqritError(f"device table temperature {temp!r} is not a number")
    found = []
    for name in dict.fromkeys(group.model for group in groups):
        members = tuple(group for group in groups if group.model == name)
        for temp in sorted({float(temp) for temp in temps}):
            found.append(TableDeck(model=name, kind=members[0].kind, temp_c=temp, groups=members, models=models,
                                   vdd=vdd))
    return found


def _length_block(deck, index, group, length_index, length_um):
    sign, vdd = deck.sign, deck.vdd
    path = f"m.{INSTANCE}{index}.m{group.model.lower()}"
    drain, gate = f"vdrain{index}", f"vgate{index}"
    vectors = f"i({drain}) v(gate{index}) v(drain{index})"
    fine = f"0 {spice(sign * vdd)} {spice(sign * FINE_STEP_V)}"
    coarse = f"0 {spice(sign * vdd)} {spice(sign * COARSE_STEP_V)}"

    def write(sweep):
        return f"wrdata {data_file(index, length_index, sweep)} {vectors}"

    lines = [f"* {INSTANCE}{index} at L = {spice(length_um)} um"]
    if group.core:
        lines.append(f"alter @{path}[l] = {spice(length_um)}")
    # ngspice restores a swept source after its sweep, so the gate is back at
    # 0 V for the off currents, which the data file shows
    lines += [
        f"alter {drain} dc = {spice(sign * VDS_LINEAR_V)}",
        f"dc {gate} {fine}",
        write("id_vg_lin"),
        f"let {length_output(index, length_index)} = @{path}[l]",
        f"print {length_output(index, length_index)}",
        f"alter {drain} dc = {spice(sign * vdd)}",
        f"dc {gate} {fine}",
        write("id_vg_sat"),
        f"dc {drain} {fine} {gate} {coarse}",
        write("id_vd"),
        f"option gmin={spice(GMIN_CHECK)}",
        f"dc {drain} {fine}",
        write("off"),
        f"option gmin={spice(GMIN)}",
    ]
    return lines


def render_table(deck):
    """The device table deck, as a runner Deck."""
    instances, sweeps, outputs, files = [], [], [], []
    for index, group in enumerate(deck.groups):
        instances += [
            f"Vdrain{index} drain{index} 0 0",
            f"Vgate{index} gate{index} 0 0",
            f"{INSTANCE}{index} drain{index} gate{index} 0 0 {group.model} "
            f"w={spice(group.w_um)} l={spice(group.l_um)}",
        ]
        for length_index, length_um in enumerate(group.lengths):
            sweeps += _length_block(deck, index, group, length_index, length_um) + [""]
            outputs.append(length_output(index, length_index))
            files += [data_file(index, length_index, sweep) for sweep in SWEEP_FILES]

    text = decks.template("device_table.sp").substitute(
        models=deck.models, temp_c=spice(deck.temp_c), gmin=spice(GMIN), abstol=spice(ABSTOL_A),
        gmin_check=spice(GMIN_CHECK),
        instances="\n".join(instances), sweeps="\n".join(sweeps).rstrip(),
    )
    return Deck(deck.label, text, tuple(outputs), alters_length=any(group.core for group in deck.groups),
                files=tuple(files), reader=lambda folder: read_sweeps(deck, folder))


# ----------------------------------------------------------------------------
# Data files
# ----------------------------------------------------------------------------
_NUMBER = re.compile(r"^[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?$")


def read_data(path, header, expected):
    """Columns of one wrdata file, by header name.

    The header must be exactly header, and expected gives the bias columns
    with the values that they must hold, within GRID_TOL_V, row by row.
    """
    path = Path(path)
    where = f"data file {path}"
    if not path.is_file():
        raise OnqritError(f"{where} not found")
    lines = path.read_text(errors="replace").splitlines()
    if not lines:
        raise OnqritError(f"{where} is empty")
    names = lines[0].split()
    if names != list(header):
        raise OnqritError(f"{where}: header {' '.join(names)!r} is not {' '.join(header)!r}")

    count = len(next(iter(expected.values())))
    if len(lines) - 1 != count:
        raise OnqritError(f"{where}: {len(lines) - 1} data rows, expected {count}")
    values = np.empty((count, len(header)))
    for row, line in enumerate(lines[1:]):
        fields = line.split()
        if len(fields) != len(header):
            raise OnqritError(f"{where}: line {row + 2} has {len(fields)} fields, expected {len(header)}")
        for column, text in enumerate(fields):
            if not _NUMBER.match(text):
                raise OnqritError(f"{where}: line {row + 2}: {text!r} is not a finite number")
            values[row, column] = float(text)
    if not np.all(np.isfinite(values)):
        raise OnqritError(f"{where}: a value is not finite")

    columns = {name: values[:, index] for index, name in enumerate(header)}
    for name, grid in expected.items():
        error = np.abs(columns[name] - grid)
        if error.max() > GRID_TOL_V:
            row = int(np.argmax(error))
            raise OnqritError(f"{where}: {name} is {float(columns[name][row])!r} on line {row + 2}, "
                              f"expected {float(grid[row])!r}")
    return columns


def _sweep_data(deck, folder, index, length_index):
    """Signed currents of the four sweeps of one length, by sweep."""
    sign, fine, coarse = deck.sign, deck.fine, deck.coarse
    current, gate, drain = f"i(vdrain{index})", f"v(gate{index})", f"v(drain{index})"
    header = ("v-sweep", current, gate, drain)
    grids = {
        "id_vg_lin": (fine, fine, np.full_like(fine, VDS_LINEAR_V)),
        "id_vg_sat": (fine, fine, np.full_like(fine, deck.vdd)),
        "id_vd":     (np.tile(fine, coarse.size), np.repeat(coarse, fine.size), np.tile(fine, coarse.size)),
        "off":       (fine, np.zeros_like(fine), fine),
    }
    found = {}
    for sweep, (scale, gate_grid, drain_grid) in grids.items():
        expected = {"v-sweep": sign * scale, gate: sign * gate_grid, drain: sign * drain_grid}
        columns = read_data(Path(folder) / data_file(index, length_index, sweep), header, expected)
        found[sweep] = columns[current]
    return found


def read_sweeps(deck, folder):
    """Signed currents of every sweep of the deck, by group and length index."""
    return {(index, length_index): _sweep_data(deck, folder, index, length_index)
            for index, group in enumerate(deck.groups) for length_index in range(len(group.lengths))}


# ----------------------------------------------------------------------------
# gmin check
# ----------------------------------------------------------------------------
def gmin_reason(first, second):
    """'' when an off current at gmin 1e-18 and 1e-19 agrees within 1%, else why not."""
    largest = max(abs(first), abs(second))
    difference = abs(first - second)
    if difference <= GMIN_REL * largest:
        return ""
    return f"gmin {GMIN:g} and {GMIN_CHECK:g} differ by {100 * difference / largest:.4g}%"


# ----------------------------------------------------------------------------
# Vth
# ----------------------------------------------------------------------------
def crossing_vth(vgs, current, target_a, where):
    """|Vgs| of the first crossing of target_a, log|Id| linear between grid points."""
    vgs = np.asarray(vgs, dtype=float)
    current = np.abs(np.asarray(current, dtype=float))
    above = np.flatnonzero(current >= target_a)
    if above.size == 0:
        raise OnqritError(
            f"{where}: |Id| reaches only {np.nanmax(current):.4g} A by |Vgs| = {vgs[-1]:g} V, below the "
            f"constant-current criterion of {target_a:.4g} A, so the supply is at or below the "
            f"constant-current Vth")
    index = int(above[0])
    if index == 0:
        raise OnqritError(f"{where}: |Id| is {current[0]:.4g} A at |Vgs| = {vgs[0]:g} V, already at the "
                          f"constant-current criterion of {target_a:.4g} A")
    low, high = current[index - 1], current[index]
    if not low > 0:
        raise OnqritError(f"{where}: no positive |Id| at |Vgs| = {vgs[index - 1]:g} V below the crossing")
    fraction = (math.log(target_a) - math.log(low)) / (math.log(high) - math.log(low))
    return float(vgs[index - 1] + fraction * (vgs[index] - vgs[index - 1]))


def max_gm_vth(vgs, current, vds_v, where):
    """Tangent at the maximum gm extrapolated to Id = 0, less |Vds| / 2."""
    vgs = np.asarray(vgs, dtype=float)
    current = np.abs(np.asarray(current, dtype=float))
    gm = np.gradient(current, vgs)
    if not np.any(np.isfinite(gm)):
        raise OnqritError(f"{where}: no gm to take the maximum of")
    index = int(np.nanargmax(gm))
    if not gm[index] > 0:
        raise OnqritError(f"{where}: gm never rises above 0")
    return float(vgs[index] - current[index] / gm[index] - vds_v / 2)


def _where(group, length_um, temp_c, vds_v):
    return (f"{group.model} ({' '.join(group.devices)}) at L = {length_um:g} um, {temp_c:g} C, "
            f"|Vds| = {vds_v:g} V")


def vth_rows(group, length_um, temp_c, vgs, linear, saturated, vdd, flags):
    """Constant-current Vth at both |Vds| and max-gm Vth at the linear one."""
    sign = 1 if group.kind == "nfet" else -1
    target = VTH_CURRENT_A * group.w_um / length_um
    at_linear = _where(group, length_um, temp_c, VDS_LINEAR_V)
    at_supply = _where(group, length_um, temp_c, vdd)
    found = [
        (VDS_LINEAR_V, "constant_current", crossing_vth(vgs, linear, target, at_linear)),
        (VDS_LINEAR_V, "max_gm",           max_gm_vth(vgs, linear, VDS_LINEAR_V, at_linear)),
        (vdd,          "constant_current", crossing_vth(vgs, saturated, target, at_supply)),
    ]
    return [{
        "model": group.model,
        "kind": group.kind,
        "roles": " ".join(group.roles),
        "devices": " ".join(group.devices),
        "w_um": group.w_um,
        "l_um": length_um,
        "netlist_l_um": group.l_um,
        "temp_c": temp_c,
        "vds_v": sign * vds,
        "method": method,
        "vth_v": sign * vth,
        "extrapolated": bool(flags),
        "flag": "; ".join(flags),
    } for vds, method, vth in found]


# ----------------------------------------------------------------------------
# Table rows
# ----------------------------------------------------------------------------
def _iv_rows(group, length_um, temp_c, sweep, vgs, vds, current, off, flags):
    """Rows of one sweep; off currents that fail the gmin check get no value."""
    rows = []
    for gate, drain, value, check in zip(vgs, vds, current, off):
        reason = gmin_reason(value, check) if check is not None else ""
        rows.append({
            "model": group.model,
            "kind": group.kind,
            "w_um": group.w_um,
            "l_um": length_um,
            "netlist_l_um": group.l_um,
            "temp_c": temp_c,
            "sweep": sweep,
            "vgs_v": float(gate),
            "vds_v": float(drain),
            "id_a": None if reason else abs(float(value)),
            "status": "failed" if reason else "ok",
            "extrapolated": bool(flags),
            "flag": "; ".join(flags + ([reason] if reason else [])),
        })
    return rows


def _off_checks(vgs, vds, off):
    """The gmin 1e-19 current of every off point, None elsewhere."""
    positions = np.rint(np.asarray(vds) / FINE_STEP_V).astype(int)
    return [off[position] if gate == 0 and position > 0 else None
            for gate, position in zip(vgs, positions)]


def collect(deck, result):
    """Table rows of one finished deck, after the read-back of every length."""
    if not result.ok:
        raise OnqritError(f"device table {deck.label} failed: {result.reason} (run folder {result.folder})")
    fine, coarse, vdd = deck.fine, deck.coarse, deck.vdd
    sweeps = result.data if result.data is not None else read_sweeps(deck, result.folder)
    iv, vth = [], []
    for index, group in enumerate(deck.groups):
        for length_index, length_um in enumerate(group.lengths):
            check_length(result.values, length_um, f"{deck.label} {INSTANCE}{index}",
                         length_output(index, length_index))
            data = sweeps[(index, length_index)]
            flags = [reason for reason in (group.length_reason(length_um), temperature_reason(deck.temp_c))
                     if reason]

            biases = {
                "id_vg_lin": ("id_vg", fine, np.full_like(fine, VDS_LINEAR_V)),
                "id_vg_sat": ("id_vg", fine, np.full_like(fine, vdd)),
                "id_vd":     ("id_vd", np.repeat(coarse, fine.size), np.tile(fine, coarse.size)),
            }
            curves = {}
            for name, (sweep, vgs, vds) in biases.items():
                checks = _off_checks(vgs, vds, data["off"])
                rows = _iv_rows(group, length_um, deck.temp_c, sweep, vgs, vds, data[name], checks, flags)
                iv += rows
                curves[name] = [math.nan if row["id_a"] is None else row["id_a"] for row in rows]
            vth += vth_rows(group, length_um, deck.temp_c, fine, curves["id_vg_lin"], curves["id_vg_sat"],
                            vdd, flags)
    return iv, vth


def characterise(groups, models, temps, vdd_nominal, root, runs=None):
    """Device table and Vth rows of every group, by group, length and temperature.

    The runner results are added to runs when a list is given, for the manifest.
    """
    table = table_decks(groups, models, temps, vdd_nominal)
    results = runner.run_all([render_table(deck) for deck in table], root, "devices")
    if runs is not None:
        runs += results
    iv, vth = [], []
    for deck, result in zip(table, results):
        found_iv, found_vth = collect(deck, result)
        iv += found_iv
        vth += found_vth

    order = {(group.model, group.w_um, group.l_um): index for index, group in enumerate(groups)}

    def key(row):
        return order[(row["model"], row["w_um"], row["netlist_l_um"])], row["l_um"], row["temp_c"]

    return sorted(iv, key=key), sorted(vth, key=key)


def stage(study, cell, vdd_nominal, root, temps=None, models=None, runs=None):
    """Stage 2: device table and Vth rows of every device group of the cell."""
    check_section(study)
    names = sorted({device.model for device in cell.devices})
    if models is not None:
        unknown = sorted(set(models) - set(names))
        if unknown:
            raise OnqritError(f"cell {cell.name} has no device of model {', '.join(unknown)}")
        names = [name for name in names if name in models]
    bins = {name: model_bins(model_file(study, name), name) for name in names}
    groups = device_groups(cell, bins, names)
    temps = table_temperatures(study.temp_c) if temps is None else tuple(temps)
    return characterise(groups, kit_models(study), temps, vdd_nominal, root, runs)


def write_iv_table(rows, path):
    return tables.write(rows, "device_iv", path)


def write_vth_table(rows, path):
    return tables.write(rows, "device_vth", path)


# ----------------------------------------------------------------------------
# Length bins
# ----------------------------------------------------------------------------
def _model_statements(text):
    statements = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if statements:
                statements[-1] += " " + line[1:].strip()
            continue
        statements.append(line)
    return statements


def _bin_value(statement, key, where, default=None):
    found = re.findall(rf"(?<![\w.]){key}\s*=\s*(\S+)", statement, re.IGNORECASE)
    if not found:
        if default is None:
            raise OnqritError(f"{where}: no {key}")
        return default
    if len(found) > 1:
        raise OnqritError(f"{where}: {key} is given {len(found)} times")
    try:
        value = float(found[0])
    except ValueError:
        raise OnqritError(f"{where}: {key} = {found[0]} is not a plain number") from None
    if not math.isfinite(value) or value < 0:
        raise OnqritError(f"{where}: {key} = {found[0]} out of range")
    return value / SCALE


def model_bins(model_file, model):
    """Length and width range of every bin <model>__model.N, in um, by lmin."""
    path = Path(model_file)
    if not path.is_file():
        raise OnqritError(f"model file {path} not found")
    head = re.compile(rf"^\.model\s+{re.escape(model)}__model\.(\d+)\s", re.IGNORECASE)
    bins = []
    for statement in _model_statements(path.read_text(errors="replace")):
        match = head.match(statement)
        if not match:
            continue
        where = f"model file {path}: bin {model}__model.{match.group(1)}"
        bins.append(Bin(
            index=int(match.group(1)),
            lmin_um=_bin_value(statement, "lmin", where),
            lmax_um=_bin_value(statement, "lmax", where),
            wmin_um=_bin_value(statement, "wmin", where, 0.0),
            wmax_um=_bin_value(statement, "wmax", where, math.inf),
        ))
    if not bins:
        raise OnqritError(f"model file {path}: no bins of {model}")
    indices = [item.index for item in bins]
    if len(set(indices)) != len(indices):
        raise OnqritError(f"model file {path}: a bin of {model} is defined twice")
    for item in bins:
        if item.lmin_um >= item.lmax_um:
            raise OnqritError(f"model file {path}: bin {item.index} of {model} has lmin at or above lmax")
    return sorted(bins, key=lambda item: item.lmin_um)


def _inside(value, low, high):
    return low - LENGTH_TOL_UM <= value <= high + LENGTH_TOL_UM


def bound_bin(bins, netlist_l_um, netlist_w_um=None):
    """The bin that a netlist length binds when ngspice parses the instance."""
    found = [
        item for item in bins
        if _inside(netlist_l_um, item.lmin_um, item.lmax_um)
        and (netlist_w_um is None or _inside(netlist_w_um, item.wmin_um, item.wmax_um))
    ]
    ranges = ", ".join(f"{item.lmin_um:g} to {item.lmax_um:g} um" for item in bins)
    if not found:
        raise OnqritError(f"netlist length {netlist_l_um} um lies in no bin ({ranges}), so it does not parse")
    if len(found) > 1:
        raise OnqritError(f"netlist length {netlist_l_um} um lies in {len(found)} bins ({ranges})")
    return found[0]


def length_flag(bins, netlist_l_um, new_l_um, netlist_w_um=None):
    """'' inside the bin that the netlist length (and width, when given) binds, else 'below' or 'above'."""
    bound = bound_bin(bins, netlist_l_um, netlist_w_um)
    if new_l_um < bound.lmin_um - LENGTH_TOL_UM:
        return "below"
    if new_l_um > bound.lmax_um + LENGTH_TOL_UM:
        return "above"
    return ""
