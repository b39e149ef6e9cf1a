# ----------------------------------------------------------------------------
# devices.py  Device sweeps, constant-current Vth and length bins
# ----------------------------------------------------------------------------
import math
import re
from dataclasses import dataclass
from pathlib import Path

from onqrit import decks, runner, tables
from onqrit.decks import spice
from onqrit.errors import OnqritError
from onqrit.runner import Deck

VTH_CURRENT_A  = 100e-9
VGS_STEP_V     = 0.001
GMIN           = 1e-18
SCALE          = 1e-6
READ_BACK_REL  = 1e-9
LENGTH_TOL_UM  = 1e-6
INSTANCE       = "xdut"
KINDS          = ("nfet", "pfet")
VTH_ROLES      = ("pull_down", "pull_up")
MODEL_FOLDER   = "libs.ref/sky130_fd_pr/spice"

_POINT_NAME = re.compile(r"^[a-z][a-z0-9_]*$")


@dataclass(frozen=True)
class Sweep:
    """One Id-Vg sweep of one device at a fixed |Vds|.

    Voltages are magnitudes, and lengths and widths are in um. l_um is the
    netlist length. length_um, when given, is applied by alter after parsing,
    and the Vth current then uses it. dvth_v is a change of |Vth|, applied
    through delvto. points are (name, |Vgs|) pairs at which |Id| is printed
    as id_<name>_a.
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
    dvth_v: float = 0.0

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


def delvto(kind, dvth_v):
    """delvto that changes |Vth| by dvth_v.

    delvto adds to the signed vth0, which is negative for a pfet, so a pfet
    takes the opposite sign. A positive dvth_v weakens either kind.
    """
    if kind not in KINDS:
        raise OnqritError(f"kind {kind!r} is neither nfet nor pfet")
    return dvth_v if kind == "nfet" else -dvth_v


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
    if sweep.dvth_v:
        alter += f"\n* Threshold shift\nalter @{path}[delvto] = {spice(delvto(sweep.kind, sweep.dvth_v))}\n"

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
def check_length(values, length_um, label="device"):
    """The read-back length must equal the requested one, in metres."""
    if "length_dut" not in values:
        raise OnqritError(f"device sweep {label}: no length read back")
    text = values["length_dut"]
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
# Vth table
# ----------------------------------------------------------------------------
def _natural(name):
    return [int(part) if part.isdigit() else part.lower() for part in re.split(r"(\d+)", name)]


def vth_table(study, cell, vdd_nominal, root):
    """Constant-current Vth of each pull-down and pull-up model at drawn W and L."""
    vdd = float(vdd_nominal)
    groups = {}
    for device in cell.devices:
        if device.role in VTH_ROLES:
            key = (device.role, device.model, device.kind, device.w, device.l)
            groups.setdefault(key, []).append(device.name)
    missing = [role for role in VTH_ROLES if role not in {key[0] for key in groups}]
    if missing:
        raise OnqritError(f"cell {cell.name}: no {' or '.join(missing)} device for the Vth table")

    keys = sorted(groups, key=lambda key: (VTH_ROLES.index(key[0]), key[1], key[3], key[4]))
    models = kit_models(study)
    sweeps = [
        Sweep(subckt=model, kind=kind, w_um=w, l_um=l, vds_v=vdd, vgs_stop_v=vdd, temp_c=study.temp_c,
              models=models, label=f"vth_{role}_{model}_w{spice(w)}_l{spice(l)}")
        for role, model, kind, w, l in keys
    ]
    found = run(sweeps, root, "devices")

    rows = []
    for (role, model, kind, w, l), values in zip(keys, found):
        sign = 1 if kind == "nfet" else -1
        rows.append({
            "model": model,
            "kind": kind,
            "role": role,
            "devices": " ".join(sorted(groups[(role, model, kind, w, l)], key=_natural)),
            "w_um": w,
            "l_um": l,
            "temp_c": float(study.temp_c),
            "vds_v": sign * vdd,
            "method": "constant_current",
            "vth_v": sign * values["vth_v"],
            "extrapolated": study.extrapolated,
            "flag": study.flag_reason,
        })
    return rows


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


def length_flag(bins, netlist_l_um, new_l_um):
    """'' inside the bin that the netlist length binds, else 'below' or 'above'."""
    bound = bound_bin(bins, netlist_l_um)
    if new_l_um < bound.lmin_um - LENGTH_TOL_UM:
        return "below"
    if new_l_um > bound.lmax_um + LENGTH_TOL_UM:
        return "above"
    return ""
