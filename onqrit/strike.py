# ----------------------------------------------------------------------------
# strike.py  Strike deck rendering and bisection results
# ----------------------------------------------------------------------------
import math
import string
from dataclasses import dataclass
from importlib import resources

from onqrit.errors import OnqritError
from onqrit.runner import Deck

# Bisection limits
START_LO = 0.1e-15
START_HI = 1.6e-15
NOMINAL_MOVE_LIMIT = 8
STEP_LIMIT = 40
RESOLUTION_REL = 0.002
RESOLUTION_ABS = 0.001e-15
MARGIN = 0.005
CHARGE_BOUND_PCT = 1.0

# Upset predicate
FLIP_SHARE = 0.8
MOVE_SHARE = 1e-4
STRIKE_TAUS = 7

# Write on port 0
WORDLINE_DELAY = 50e-12
WORDLINE_EDGE = 10e-12

STATUS = {0: "ok", 1: "ceiling", 2: "floor", 3: "steps", 4: "timestep", 5: "unsettled", 6: "charge"}
CONVERGENCE = ("ceiling", "floor", "steps", "timestep", "unsettled")
POLARITIES = ("nmos", "pmos")
INSTANCE = "xcell"


@dataclass(frozen=True)
class Case:
    name: str
    node: str
    polarity: str

    @property
    def stored(self):
        """Level that the struck node holds before the hit."""
        return 1 if self.polarity == "nmos" else 0


@dataclass(frozen=True)
class Timing:
    """Times of one strike transient at one supply, in seconds."""

    write_window: float
    settle: float
    tau_a: float
    tau_b: float
    max_step: float

    @property
    def wordline_fall(self):
        return WORDLINE_DELAY + WORDLINE_EDGE + self.write_window

    @property
    def t0(self):
        return self.wordline_fall + WORDLINE_EDGE + self.write_window

    @property
    def strike_end(self):
        return self.t0 + STRIKE_TAUS * self.tau_a

    @property
    def stop(self):
        return self.strike_end + self.settle

    @property
    def check(self):
        """Second reading of the pair, for the still-moving test."""
        return self.stop - self.settle / 4


def break_count(timing):
    """Breakpoint pulses over the strike, four edges of tau_b/10 each."""
    return math.ceil(STRIKE_TAUS * timing.tau_a / (4 * timing.tau_b / 10))


def peak_current(charge, tau_a, tau_b):
    """I0 of the double exponential that delivers charge."""
    return charge / (tau_a - tau_b)


def cases(nodes):
    return [Case(f"{polarity}_{node.lower()}", node, polarity) for node in nodes for polarity in POLARITIES]


def node_vector(node):
    return f"{INSTANCE}.{node.lower()}"


def device_path(device):
    """ngspice path of the transistor inside the kit's wrapper subcircuit."""
    return f"m.{INSTANCE}.{device.name.lower()}.m{device.model.lower()}"


def _template(name):
    return string.Template(resources.files("onqrit").joinpath("decks", name).read_text())


def _spice(value):
    return f"{value:.6g}"


# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------
def port_plan(cell, write_wordline, vdd, timing):
    """Source lines, instance nets and the write bitline of each storage node."""
    supply, ground = cell.supply.lower(), cell.ground.lower()
    wordlines = {name.lower(): name for name in cell.access}
    if write_wordline.lower() not in wordlines:
        raise OnqritError(f"cell {cell.name}: write wordline {write_wordline} gates no access device")
    write_port = wordlines[write_wordline.lower()]
    write_bitlines = {node: bitline for node, bitline in cell.access[write_port].items()}
    bitlines = {line.lower() for port in cell.access.values() for line in port.values()}

    sources, nets = [], []
    for port in cell.ports:
        net = port.lower()
        if net == supply:
            nets.append("vdd")
        elif net == ground:
            nets.append("0")
        elif net == write_port.lower():
            rise = WORDLINE_DELAY + WORDLINE_EDGE
            pwl = (f"0 0 {_spice(WORDLINE_DELAY)} 0 {_spice(rise)} {_spice(vdd)} "
                   f"{_spice(timing.wordline_fall)} {_spice(vdd)} "
                   f"{_spice(timing.wordline_fall + WORDLINE_EDGE)} 0")
            sources.append(f"Vport_{net} port_{net} 0 pwl({pwl})")
            nets.append(f"port_{net}")
        elif net in wordlines:
            sources.append(f"Vport_{net} port_{net} 0 0")
            nets.append(f"port_{net}")
        elif net in bitlines:
            sources.append(f"Vport_{net} port_{net} 0 {_spice(vdd)}")
            nets.append(f"port_{net}")
        else:
            raise OnqritError(f"cell {cell.name}: port {port} is no rail, wordline or bitline")
    return sources, nets, write_bitlines


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------
def length_lines(cell, overrides):
    """alter of each overridden length, and its read-back under length_<device>.

    The read-back follows the analyses, because @dev[l] reads 0 before the
    first one.
    """
    lines, readback, outputs = [], [], []
    devices = {device.name: device for device in cell.devices}
    for name, length in sorted(overrides.items()):
        if name not in devices:
            raise OnqritError(f"length override names {name}, which is not a device of {cell.name}")
        path = device_path(devices[name])
        label = f"length_{name.lower()}"
        lines.append(f"alter @{path}[l] = {length:.6g}")
        readback += [f"let {label} = @{path}[l]", f"print {label}"]
        outputs.append(label)
    return lines, readback, outputs


def render(cell, *, models, netlist, vdd, temp_c, reltol, timing, write_wordline,
           case_list=None, bracket=(START_LO, START_HI), move_limit=NOMINAL_MOVE_LIMIT,
           overrides=None, label="strike"):
    """The strike deck of every case at one supply, as a runner Deck."""
    case_list = case_list or cases(cell.nodes)
    overrides = overrides or {}
    sources, nets, write_bitlines = port_plan(cell, write_wordline, vdd, timing)
    node_a, node_b = cell.nodes
    slots = {node_a: "a", node_b: "b"}

    break_step = timing.tau_b / 10
    pulses = break_count(timing)
    amps_per_coulomb = peak_current(1.0, timing.tau_a, timing.tau_b)

    case_template = _template("strike_case.sp")
    blocks, outputs = [], []
    for case in case_list:
        other = node_b if case.node == node_a else node_a
        slot = f"{case.polarity}_{slots[case.node]}"
        blocks.append(case_template.substitute(
            case=case.name,
            write_struck=f"vport_{write_bitlines[case.node].lower()}",
            write_other=f"vport_{write_bitlines[other].lower()}",
            write_struck_v=_spice(vdd * case.stored),
            write_other_v=_spice(vdd * (1 - case.stored)),
            q_lo=_spice(bracket[0]), q_hi=_spice(bracket[1]),
            resolution_rel=_spice(RESOLUTION_REL), resolution_abs=_spice(RESOLUTION_ABS),
            step_limit=STEP_LIMIT, move_limit=move_limit, margin=_spice(MARGIN),
            max_step=_spice(timing.max_step),
            t0=_spice(timing.t0), tau_a=_spice(timing.tau_a), tau_b=_spice(timing.tau_b),
            half_break_step=_spice(break_step / 2), half_break_period=_spice(2 * break_step),
            half_break_count=2 * pulses,
            break_step=_spice(break_step), break_period=_spice(4 * break_step), break_count=pulses,
            amps_per_coulomb=_spice(amps_per_coulomb),
            strike_source=f"istrike_{slot}", sense_source=f"vsense_{slot}",
            print_step=_spice(break_step), stop_time=_spice(timing.stop), check_time=_spice(timing.check),
            sign=1 if case.stored else -1,
            node=node_vector(case.node), other_node=node_vector(other),
            half_vdd=_spice(vdd / 2), flip_level=_spice(FLIP_SHARE * vdd), move_level=_spice(MOVE_SHARE * vdd),
            charge_bound=_spice(CHARGE_BOUND_PCT),
            status_ceiling=1, status_floor=2, status_steps=3, status_timestep=4,
            status_unsettled=5, status_charge=6,
        ))
        outputs += [f"{field}_{case.name}" for field in
                    ("qcrit", "q_lo", "q_hi", "status", "transients", "charge_error")]

    lengths, readback, length_outputs = length_lines(cell, overrides)
    text = _template("strike.sp").substitute(
        models=models, netlist=netlist, temp_c=_spice(temp_c), reltol=_spice(reltol),
        vdd=_spice(vdd), port_sources="\n".join(sources), port_nets=" ".join(nets), cell=cell.name,
        node_a=node_vector(node_a), node_b=node_vector(node_b),
        t0=_spice(timing.t0), tau_a=_spice(timing.tau_a), tau_b=_spice(timing.tau_b),
        break_step=_spice(break_step), break_period=_spice(4 * break_step), break_count=pulses,
        max_step=_spice(timing.max_step),
        length_overrides="\n".join(lengths), cases="\n".join(blocks), length_readback="\n".join(readback),
    )
    return Deck(label, text, tuple(length_outputs + outputs), alters_length=bool(overrides))


# ----------------------------------------------------------------------------
# Results
# ----------------------------------------------------------------------------
@dataclass(frozen=True)
class Outcome:
    case: Case
    status: str
    qcrit: float
    q_lo: float
    q_hi: float
    transients: int
    charge_error_pct: float

    @property
    def ok(self):
        return self.status == "ok"

    @property
    def uncertainty(self):
        """Half bracket plus the timestep margin."""
        return (self.q_hi - self.q_lo) / 2 + MARGIN * self.qcrit


def check_lengths(values, cell, overrides):
    """Every overridden length must read back as requested."""
    for name, length in overrides.items():
        read = values[f"length_{name.lower()}"]
        if not math.isclose(read, length * 1e-6, rel_tol=1e-9):
            raise OnqritError(f"alter of the length of {name} to {length} um read back {read} m")


def outcomes(values, case_list):
    found = []
    for case in case_list:
        code = int(values[f"status_{case.name}"])
        if code not in STATUS:
            raise OnqritError(f"case {case.name}: unknown status code {code}")
        found.append(Outcome(
            case=case, status=STATUS[code],
            qcrit=values[f"qcrit_{case.name}"],
            q_lo=values[f"q_lo_{case.name}"], q_hi=values[f"q_hi_{case.name}"],
            transients=int(values[f"transients_{case.name}"]),
            charge_error_pct=values[f"charge_error_{case.name}"],
        ))
    return found


def bench_figures(found):
    """Figures of the signoff bench, as name and value."""
    figures = {
        "charge_error_pct": max(outcome.charge_error_pct for outcome in found),
        "failed_cases": sum(outcome.status in CONVERGENCE for outcome in found),
    }
    for outcome in found:
        if outcome.ok:
            figures[f"qcrit_{outcome.case.name}_fc"] = outcome.qcrit * 1e15
    symmetry = symmetry_pct(found)
    for polarity, figure in symmetry.items():
        figures[f"symmetry_{polarity}_pct"] = figure
    if symmetry:
        figures["symmetry_pct"] = max(symmetry.values())
    return figures


def symmetry_pct(found):
    """Difference of Q and Q_bar per polarity, % of the smaller.

    A polarity with a failed case has no figure; the failure itself is the
    converged row's.
    """
    figures = {}
    for polarity in POLARITIES:
        pair = [outcome for outcome in found if outcome.case.polarity == polarity]
        if len(pair) == 2 and all(outcome.ok for outcome in pair):
            small, large = sorted(outcome.qcrit for outcome in pair)
            figures[polarity] = 100 * (large - small) / small
    return figures


# ----------------------------------------------------------------------------
# Stage 5, nominal critical charge
# ----------------------------------------------------------------------------
def length_overrides(cell):
    """Lengths that the nominal stage alters, in um; the drawn cell needs none."""
    return {}


def timing(study):
    return Timing(write_window=study.write_window, settle=study.settle_allowance,
                  tau_a=study.tau_a, tau_b=study.tau_b, max_step=study.settle_allowance / 100)


def models_line(study):
    return f'.lib "{study.models}" {study.section}'


def _femto(charge):
    return float(f"{charge * 1e15:.10g}")


def rows(outcomes_found, *, point, vdd, study, run_key):
    """qcrit_nominal rows; a failed case carries its reason and no value."""
    table = []
    for outcome in outcomes_found:
        good = outcome.ok
        table.append({
            "point": point,
            "vdd_v": vdd,
            "temp_c": study.temp_c,
            "case": outcome.case.name,
            "node": outcome.case.node,
            "polarity": outcome.case.polarity,
            "status": outcome.status,
            "qcrit_fc": _femto(outcome.qcrit) if good else None,
            "q_lo_fc": _femto(outcome.q_lo) if good else None,
            "q_hi_fc": _femto(outcome.q_hi) if good else None,
            "uncertainty_fc": _femto(outcome.uncertainty) if good else None,
            "transients": outcome.transients,
            "charge_error_pct": outcome.charge_error_pct,
            "tau_a_ps": round(study.tau_a * 1e12, 6),
            "tau_b_ps": round(study.tau_b * 1e12, 6),
            "extrapolated": study.extrapolated,
            "flag": study.flag_reason,
            "run": run_key,
        })
    return table
