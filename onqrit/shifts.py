# ----------------------------------------------------------------------------
# shifts.py  Threshold shifts: delvto mapping and mismatch routes
# ----------------------------------------------------------------------------
import math
import re
from dataclasses import dataclass

from onqrit import decks, devices, runner, tables
from onqrit.decks import spice
from onqrit.errors import OnqritError, read_text

# Settings of the mapping deck, in volts of delvto or of vth0
SHIFT_V        = 0.03
ROUTE_TOL_V    = 1e-4
READ_BACK_TOL  = 1e-9
SETTINGS       = (("nominal", "delvto", 0.0), ("delvto_up", "delvto", SHIFT_V),
                  ("delvto_down", "delvto", -SHIFT_V), ("vth0_up", "vth0", SHIFT_V),
                  ("vth0_down", "vth0", -SHIFT_V))

# The kit's mismatch term of vth0 in a model copy:
# MC_MM_SWITCH*AGAUSS(0,1.0,1)*(slope/sqrt(l*w*mult)), with any number of
# parentheses around the quotient
ROUTE_VTH0     = "model vth0"
_AGAUSS_TERM   = re.compile(r"MC_MM_SWITCH\s*\*\s*AGAUSS\s*\(\s*0\s*,\s*1(?:\.0*)?\s*,\s*1\s*\)\s*\*\s*\(+\s*"
                            r"([A-Za-z_]\w*)\s*/\s*sqrt\s*\(\s*l\s*\*\s*w\s*\*\s*mult\s*\)\s*\)+", re.IGNORECASE)
_ASSIGNMENT    = re.compile(r"([A-Za-z_]\w*)\s*=")


# ----------------------------------------------------------------------------
# Mismatch route and sigma of vth0
# ----------------------------------------------------------------------------
@dataclass(frozen=True)
class Route:
    """Where a model draws its vth0 mismatch, and the kit's slope of it."""

    model: str
    route: str
    slope_parameter: str
    slope: float

    def sigma(self, l_um, w_um, mult=1):
        """sigma of vth0 in volts: the kit's slope / sqrt(l w mult), l and w in um."""
        area = l_um * w_um * mult
        if not (math.isfinite(area) and area > 0):
            raise OnqritError(f"{self.model}: no sigma of vth0 for l = {l_um} um, w = {w_um} um, mult = {mult}")
        return self.slope / math.sqrt(area)


def mismatch_section(study):
    section = study.section if study.section.endswith("_mm") else f"{study.section}_mm"
    return f'.lib "{study.models}" {section}'


def bin_expression(model_file, model, index, key):
    """The one value that bin <model>__model.<index> of model_file gives to key: a braced or quoted expression,
    or a plain token."""
    head = re.compile(rf"^\.model\s+{re.escape(model)}__model\.{index}\s", re.IGNORECASE)
    for statement in devices._model_statements(read_text(model_file, "model file")):
        if head.match(statement):
            found = re.findall(rf"(?<![\w.]){re.escape(key)}\s*=\s*(\{{[^}}]*\}}|'[^']*'|\S+)", statement,
                               re.IGNORECASE)
            if len(found) != 1:
                raise OnqritError(f"model file {model_file}: bin {model}__model.{index} gives {key} "
                                  f"{len(found)} times")
            return found[0]
    raise OnqritError(f"model file {model_file}: no bin {model}__model.{index}")


def parameter_values(files, name):
    """Every expression that a .param statement of the files gives to name, by file; the last one of a file
    stands, as in ngspice."""
    found = {}
    for path in files:
        text = read_text(path, "kit file")
        if name.lower() not in text.lower():
            continue
        for statement in devices._model_statements(text):
            if not statement.lower().startswith(".param"):
                continue
            body = statement[len(".param"):]
            marks = list(_ASSIGNMENT.finditer(body))
            for index, mark in enumerate(marks):
                if mark.group(1).lower() != name.lower():
                    continue
                end = marks[index + 1].start() if index + 1 < len(marks) else len(body)
                found[str(path)] = body[mark.end():end].strip()
    return found


def mismatch_route(study, model, l_um, w_um):
    """Route and slope of the vth0 mismatch of the kit model's bin that (l_um, w_um) binds."""
    files = runner.included_files(mismatch_section(study), ".")
    return route_of(devices.model_file(study, model), model, l_um, w_um, files, mismatch_section(study))


def route_of(model_file, model, l_um, w_um, files, reached_by):
    """Route and slope of the vth0 mismatch in model_file, the slope's .param taken from files.

    A model whose vth0 carries no term of the kit's model-copy form has no
    known route, and that fails.
    """
    bins = devices.model_bins(model_file, model)
    bound = devices.bound_bin(bins, l_um, w_um)
    expression = bin_expression(model_file, model, bound.index, "vth0")
    terms = _AGAUSS_TERM.findall(expression)
    if len(terms) != 1:
        raise OnqritError(f"model {model}, bin {bound.index}: vth0 = {expression} holds {len(terms)} mismatch "
                          f"terms of the form MC_MM_SWITCH*AGAUSS(0,1.0,1)*(slope/sqrt(l*w*mult)), so its "
                          f"mismatch route is unknown")
    slope_parameter = terms[0]
    values = parameter_values(files, slope_parameter)
    if not values:
        raise OnqritError(f"model {model}: no .param gives {slope_parameter} in the files that {reached_by} "
                          f"reaches")
    numbers = set()
    for path, text in values.items():
        try:
            numbers.add(float(text))
        except ValueError:
            raise OnqritError(f"{path}: {slope_parameter} = {text} is not a plain number") from None
    if len(numbers) != 1:
        raise OnqritError(f"model {model}: {slope_parameter} takes {len(numbers)} values in "
                          f"{', '.join(sorted(values))}")
    slope = numbers.pop()
    if not (math.isfinite(slope) and slope > 0):
        raise OnqritError(f"model {model}: {slope_parameter} = {slope} gives no vth0 mismatch")
    return Route(model=model, route=ROUTE_VTH0, slope_parameter=slope_parameter, slope=slope)


# ----------------------------------------------------------------------------
# Mapping deck: delvto and the model copy's vth0 at plus and minus 30 mV
# ----------------------------------------------------------------------------
@dataclass(frozen=True)
class Probe:
    """One device model at its cell width and netlist length."""

    model: str
    kind: str
    w_um: float
    l_um: float
    bin: int
    temp_c: float
    vdd_v: float
    models: str
    label: str = "shift"

    @property
    def device_path(self):
        return f"m.{devices.INSTANCE}.m{self.model.lower()}"

    @property
    def model_copy(self):
        return f"{devices.INSTANCE}:{self.model.lower()}__model.{self.bin}"

    @property
    def target_a(self):
        return devices.VTH_CURRENT_A * self.w_um / self.l_um


def render(probe):
    """The mapping deck of one device model, as a runner Deck."""
    if probe.kind not in devices.KINDS:
        raise OnqritError(f"shift probe {probe.label}: kind {probe.kind!r} is neither nfet nor pfet")
    sign = 1 if probe.kind == "nfet" else -1
    setting = decks.template("device_shift_setting.sp")
    blocks, outputs = [], []
    for name, route, offset in SETTINGS:
        target = f"@{probe.device_path}[delvto]" if route == "delvto" else f"@{probe.model_copy}[vth0]"
        blocks.append(setting.substitute(
            name=name, base=f"{route}_base", offset=spice(offset),
            alter="alter" if route == "delvto" else "altermod", target=target,
            vgs_stop=spice(sign * (probe.vdd_v + devices.VGS_STEP_V)), vgs_step=spice(sign * devices.VGS_STEP_V),
            target_current=spice(probe.target_a), vgs_top=spice(sign * probe.vdd_v),
        ))
        outputs += [f"vth_{name}", f"id_{name}", f"read_{name}"]
    text = decks.template("device_shift.sp").substitute(
        models=probe.models, temp_c=spice(probe.temp_c), gmin=spice(devices.GMIN),
        vds=spice(sign * devices.VDS_LINEAR_V), subckt=probe.model, w=spice(probe.w_um), l=spice(probe.l_um),
        device=probe.device_path, model_copy=probe.model_copy, settings="\n".join(blocks),
    )
    return runner.Deck(probe.label, text, ("delvto_base", "vth0_base", *outputs))


def mapping(probe, values):
    """Measured mapping of delvto onto |Vth| of one model, with the route check.

    Raises when a value is missing, a setting read back another value, the
    two routes disagree by more than ROUTE_TOL_V, or the shift that raises
    |vth0| does not lower the current.
    """
    where = f"shift probe {probe.label} ({probe.model})"
    missing = [name for name in ("delvto_base", "vth0_base") if name not in values]
    missing += [f"vth_{name}" for name, _, _ in SETTINGS if f"vth_{name}" not in values]
    missing += [f"{field}_{name}" for name, _, _ in SETTINGS for field in ("id", "read")
                if f"{field}_{name}" not in values]
    if missing:
        raise OnqritError(f"{where}: no {', '.join(missing)} in the run's output")
    for name, route, offset in SETTINGS:
        expected = values[f"{route}_base"] + offset
        read = values[f"read_{name}"]
        if not math.isclose(read, expected, rel_tol=0, abs_tol=READ_BACK_TOL):
            raise OnqritError(f"{where}: setting {name} applied {route} = {expected:.9g} V, "
                              f"ngspice read back {read:.9g} V")

    vth = {name: values[f"vth_{name}"] for name, _, _ in SETTINGS}
    slope = (vth["delvto_up"] - vth["delvto_down"]) / (2 * SHIFT_V)
    if slope == 0:
        raise OnqritError(f"{where}: delvto of plus and minus {SHIFT_V * 1e3:g} mV leaves |Vth| unchanged")
    sign = 1 if slope > 0 else -1
    route_error = max(abs(vth["delvto_up"] - vth["vth0_up"]), abs(vth["delvto_down"] - vth["vth0_down"]))
    if route_error > ROUTE_TOL_V:
        raise OnqritError(f"{where}: delvto and the model copy's vth0 give |Vth| {route_error * 1e3:.4f} mV "
                          f"apart, more than {ROUTE_TOL_V * 1e3:g} mV")

    # The setting that raises |vth0| must lower the current
    weaker = "delvto_up" if sign > 0 else "delvto_down"
    if not values[f"id_{weaker}"] < values["id_nominal"]:
        raise OnqritError(f"{where}: delvto of {sign * SHIFT_V * 1e3:+g} mV raises |Vth| but does not lower |Id| "
                          f"at |Vgs| = {probe.vdd_v:g} V")
    return {
        "model": probe.model, "kind": probe.kind, "w_um": probe.w_um, "l_um": probe.l_um,
        "temp_c": probe.temp_c, "vds_v": devices.VDS_LINEAR_V * (1 if probe.kind == "nfet" else -1),
        "delvto_tt_v": values["delvto_base"], "vth0_tt_v": values["vth0_base"],
        "vth_v": vth["nominal"],
        "vth_delvto_up_v": vth["delvto_up"], "vth_delvto_down_v": vth["delvto_down"],
        "vth_vth0_up_v": vth["vth0_up"], "vth_vth0_down_v": vth["vth0_down"],
        "sign": sign, "factor": abs(slope), "route_error_mv": route_error * 1e3,
        "id_nominal_a": values["id_nominal"], "id_weaker_a": values[f"id_{weaker}"],
    }


def probes(study, cell, vdd_v, models=None):
    """One probe per model of the cell's core devices, at its cell width and length."""
    found = {}
    for device in cell.devices:
        if device.role not in devices.COUNTED_ROLES:
            continue
        key = (device.model, device.w, device.l)
        if key in found:
            continue
        bins = devices.model_bins(devices.model_file(study, device.model), device.model)
        bound = devices.bound_bin(bins, device.l, device.w)
        found[key] = Probe(model=device.model, kind=device.kind, w_um=device.w, l_um=device.l, bin=bound.index,
                           temp_c=study.temp_c, vdd_v=vdd_v, models=models or devices.kit_models(study),
                           label=f"shift_{device.model.split('__')[-1]}_{len(found)}")
    if not found:
        raise OnqritError(f"cell {cell.name}: no core device to map")
    return list(found.values())


def stage(study, cell, vdd_v, root, runs=None):
    """Measured delvto mapping and mismatch route of every core model, one row each."""
    checks = probes(study, cell, vdd_v)
    routes = {probe.model: mismatch_route(study, probe.model, probe.l_um, probe.w_um) for probe in checks}
    results = runner.run_all([render(probe) for probe in checks], root, "shifts")
    if runs is not None:
        runs += results
    rows = []
    for probe, result in zip(checks, results):
        if not result.ok:
            raise OnqritError(f"shift probe {result.label} failed: {result.reason} (run folder {result.folder})")
        row = mapping(probe, result.values)
        route = routes[probe.model]
        row.update(route=route.route, slope_parameter=route.slope_parameter, slope_v_um=route.slope,
                   extrapolated=study.extrapolated, flag=study.flag_reason, run=result.key)
        rows.append(row)
    return rows


def write_table(rows, path):
    return tables.write(rows, "device_shift", path)


def by_model(rows):
    return {row["model"]: row for row in rows}


def delvto(row, dvth_v):
    """delvto that raises |vth0| by dvth_v, from the measured sign of the model's row."""
    if row.get("sign") not in (1, -1):
        raise OnqritError(f"model {row.get('model')}: no measured delvto sign")
    return row["sign"] * dvth_v
