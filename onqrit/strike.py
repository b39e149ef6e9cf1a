# ----------------------------------------------------------------------------
# strike.py  Strike deck rendering and bisection results
# ----------------------------------------------------------------------------
import math
from dataclasses import dataclass

from onqrit import decks, write
from onqrit.decks import node_vector, spice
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

# Upset predicate and window
FLIP_SHARE = 0.8
MOVE_SHARE = 1e-4
STRIKE_TAUS = 7
WINDOW_MARGIN = 1.5
DOUBLING_LIMIT = 2

# Timestep limits: tau_r / 20 after the strike, and before it the slower
# nominal write delay, one twentieth of the write window
STEP_PER_TAU_R = 20
STEPS_PER_WRITE_WINDOW = 20
BREAKPOINT_POINTS = 4

STATUS = {0: "ok", 1: "ceiling", 2: "floor", 3: "steps", 4: "timestep", 5: "unsettled", 6: "charge"}
CONVERGENCE = ("ceiling", "floor", "steps", "timestep", "unsettled")
POLARITIES = ("nmos", "pmos")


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
    """Times of the strike transients at one supply, in seconds."""

    write_window: float
    tau_a: float
    tau_b: float
    tau_r: float
    node_cap: float
    vdd: float
    window_scale: float = 1.0

    @property
    def wordline_fall(self):
        return decks.WORDLINE_DELAY + decks.WORDLINE_EDGE + self.write_window

    @property
    def t0(self):
        return self.wordline_fall + decks.WORDLINE_EDGE + self.write_window

    @property
    def strike_time(self):
        return STRIKE_TAUS * self.tau_a

    @property
    def strike_end(self):
        return self.t0 + self.strike_time

    @property
    def ceiling(self):
        """Largest step after the strike."""
        return self.tau_r / STEP_PER_TAU_R

    @property
    def write_step(self):
        """Largest step that the write and the settling before the strike need."""
        return self.write_window / STEPS_PER_WRITE_WINDOW

    @property
    def ceiling_breakpoints(self):
        """Whether breakpoints after the strike hold the ceiling, so that the write runs at its own step.

        Each breakpoint cuts the next step to a tenth, so a breakpoint
        interval costs about BREAKPOINT_POINTS time points where a maximum
        step costs one. The breakpoints are used only where they force fewer
        points than the ceiling applied from t = 0, counted over the write,
        the settling and the longest window after the strike.
        """
        if self.ceiling >= self.write_step:
            return False
        after = self.settle(RESOLUTION_ABS)
        from_zero = (self.t0 + after) / self.ceiling
        by_breakpoints = self.t0 / self.write_step + BREAKPOINT_POINTS * after / self.ceiling
        return by_breakpoints < from_zero

    @property
    def max_step(self):
        """Maximum step of the strike transient."""
        return self.write_step if self.ceiling_breakpoints else self.ceiling

    def settle(self, resolution):
        """Regeneration time from one resolution step off the balance point."""
        dv = resolution / self.node_cap
        return WINDOW_MARGIN * self.tau_r * max(1.0, math.log(FLIP_SHARE * self.vdd / dv))

    def stop(self, resolution, doublings=0):
        return self.t0 + (self.strike_time + self.settle(resolution)) * self.window_scale * 2 ** doublings

    def check(self, resolution, doublings=0):
        """Second reading of the pair, for the still-moving test."""
        stop = self.stop(resolution, doublings)
        return stop - (stop - self.strike_end) / 4


def timing_from(row, study):
    """Timing of one supply from its row of the write table."""
    return Timing(write_window=row["write_window_ps"] * 1e-12, tau_a=study.tau_a, tau_b=study.tau_b,
                  tau_r=row["tau_r_ps"] * 1e-12, node_cap=row["node_cap_ff"] * 1e-15, vdd=row["vdd_v"])


def timing_measured(found, vdd, study):
    """Timing from the figures of a write deck that this run made."""
    return Timing(write_window=found["write_window"], tau_a=study.tau_a, tau_b=study.tau_b,
                  tau_r=found["tau_r"], node_cap=found["node_cap"], vdd=vdd)


def break_count(timing):
    """Breakpoint pulses over the strike, four edges of tau_b/10 each."""
    return math.ceil(timing.strike_time / (4 * timing.tau_b / 10))


def peak_current(charge, tau_a, tau_b):
    """I0 of the double exponential that delivers charge."""
    return charge / (tau_a - tau_b)


def cases(nodes):
    return [Case(f"{polarity}_{node.lower()}", node, polarity) for node in nodes for polarity in POLARITIES]


def device_path(device):
    """ngspice path of the transistor inside the kit's wrapper subcircuit."""
    return f"m.{decks.INSTANCE}.{device.name.lower()}.m{device.model.lower()}"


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


CASE_FIELDS = ("qcrit", "q_lo", "q_hi", "status", "transients", "reruns", "deepest", "moves", "halvings",
               "span", "charge_error")

# Hit-side peaks of the struck node in the timestep reruns at q_lo (1 - e)
# and q_hi (1 + e), printed only by a case that reached each rerun
PEAK_FIELDS = ("hold_peak", "upset_peak")


# Ceiling source with no breakpoint inside any window
CEILING_OFF = "0 1 1 1e-12 1e-12 1e-12 4e-12 1"


def common_values(timing):
    """Template values that every case block of one supply shares."""
    break_step = timing.tau_b / 10
    return dict(
        t0=spice(timing.t0), tau_a=spice(timing.tau_a), tau_b=spice(timing.tau_b),
        break_step=spice(break_step), break_period=spice(4 * break_step), break_count=break_count(timing),
        max_step=spice(timing.max_step), ceiling=spice(timing.ceiling), ceiling_off=CEILING_OFF,
        ceiling_train=int(timing.ceiling_breakpoints),
    )


def case_blocks(cell, ports, timing, case_list, brackets, move_limit, suffix=""):
    """Control lines of the bisection of each case at one supply.

    brackets maps a case name to its starting (q_lo, q_hi). Every name that
    a block prints ends in suffix, so that blocks of several supplies can
    share a deck.
    """
    vdd = timing.vdd
    node_a, node_b = cell.nodes
    slots = {node_a: "a", node_b: "b"}
    break_step = timing.tau_b / 10
    pulses = break_count(timing)
    common = common_values(timing)
    case_template = decks.template("strike_case.sp")
    blocks, outputs, optional = [], [], []
    for case in case_list:
        other = node_b if case.node == node_a else node_a
        slot = f"{case.polarity}_{slots[case.node]}"
        name = case.name + suffix
        low, high = brackets[case.name]
        blocks.append(case_template.substitute(
            common,
            case=name,
            write_struck=ports.bitlines[case.node], write_other=ports.bitlines[other],
            write_struck_v=spice(vdd * case.stored), write_other_v=spice(vdd * (1 - case.stored)),
            q_lo=spice(low), q_hi=spice(high),
            resolution_rel=spice(RESOLUTION_REL), resolution_abs=spice(RESOLUTION_ABS),
            step_limit=STEP_LIMIT, move_limit=move_limit, margin=spice(MARGIN),
            half_break_step=spice(break_step / 2), half_break_period=spice(2 * break_step),
            half_break_count=2 * pulses,
            window_margin=spice(WINDOW_MARGIN), tau_r=spice(timing.tau_r), node_cap=spice(timing.node_cap),
            strike_time=spice(timing.strike_time), strike_end=spice(timing.strike_end),
            window_scale=spice(timing.window_scale), doubling_limit=DOUBLING_LIMIT,
            amps_per_coulomb=spice(peak_current(1.0, timing.tau_a, timing.tau_b)),
            strike_source=f"istrike_{slot}", sense_source=f"vsense_{slot}",
            print_step=spice(break_step),
            sign=1 if case.stored else -1, peak="min" if case.stored else "max",
            node=node_vector(case.node), other_node=node_vector(other),
            half_vdd=spice(vdd / 2), flip_level=spice(FLIP_SHARE * vdd), move_level=spice(MOVE_SHARE * vdd),
            charge_bound=spice(CHARGE_BOUND_PCT),
            status_ceiling=1, status_floor=2, status_steps=3, status_timestep=4,
            status_unsettled=5, status_charge=6,
        ))
        outputs += [f"{field}_{name}" for field in CASE_FIELDS]
        optional += [f"{field}_{name}" for field in PEAK_FIELDS]
    return blocks, outputs, optional


def render(cell, *, models, netlist, timing, temp_c, reltol, write_wordline,
           case_list=None, bracket=(START_LO, START_HI), move_limit=NOMINAL_MOVE_LIMIT,
           overrides=None, label="strike"):
    """The strike deck of the cases at one supply (every case by default), as a runner Deck."""
    case_list = cases(cell.nodes) if case_list is None else case_list
    overrides = overrides or {}
    vdd = timing.vdd
    strike_pulse = decks.wordline_pulses(vdd, [(decks.WORDLINE_DELAY, timing.write_window)])
    ports = decks.port_plan(cell, write_wordline, vdd, strike_pulse)
    brackets = {case.name: bracket for case in case_list}
    blocks, outputs, optional = case_blocks(cell, ports, timing, case_list, brackets, move_limit)

    lengths, readback, length_outputs = length_lines(cell, overrides)
    text = deck_text(cell, ports, timing, models=models, netlist=netlist, temp_c=temp_c, reltol=reltol,
                     setup=lengths, write_delays=write.write_block(cell, ports, vdd, strike_pulse),
                     blocks=blocks, readback=readback)
    outputs = ["write0_delay", "write1_delay"] + length_outputs + outputs
    return Deck(label, text, tuple(outputs), alters_length=bool(overrides), optional=tuple(optional))


def deck_text(cell, ports, timing, *, models, netlist, temp_c, reltol, setup, write_delays, blocks, readback):
    """Text of a strike deck at one supply: setup lines, the write delays, the case blocks, then readback."""
    node_a, node_b = cell.nodes
    return decks.template("strike.sp").substitute(
        common_values(timing),
        models=models, netlist=netlist, temp_c=spice(temp_c), reltol=spice(reltol),
        vdd=spice(timing.vdd), port_sources="\n".join(ports.sources), port_nets=" ".join(ports.nets),
        cell=cell.name, node_a=node_vector(node_a), node_b=node_vector(node_b),
        length_overrides="\n".join(setup), write_delays=write_delays,
        cases="\n".join(blocks), length_readback="\n".join(readback),
    )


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
    reruns: int = 0
    deepest: int = 0
    moves: int = 0
    halvings: int = 0
    span: float = 0.0
    hold_peak: float | None = None
    upset_peak: float | None = None

    @property
    def ok(self):
        return self.status == "ok"

    @property
    def uncertainty(self):
        """Half bracket plus the timestep margin."""
        return (self.q_hi - self.q_lo) / 2 + MARGIN * self.qcrit

    @property
    def floor_halvings(self):
        """Fewest halvings from the bracket that halving began with, log2(span / resolution)."""
        resolution = resolution_of(self.q_hi)
        return math.ceil(math.log2(self.span / resolution)) if self.span > resolution else 0


def resolution_of(charge):
    """Bracket width at which the bisection stops, in coulombs."""
    return max(RESOLUTION_REL * charge, RESOLUTION_ABS)


def check_lengths(values, cell, overrides):
    """Every overridden length must read back as requested."""
    for name, length in overrides.items():
        read = values[f"length_{name.lower()}"]
        if not math.isclose(read, length * 1e-6, rel_tol=1e-9):
            raise OnqritError(f"alter of the length of {name} to {length} um read back {read} m")


def outcomes(values, case_list, suffix=""):
    """Outcome per case; the peaks of a failed case are left out."""
    found = []
    for case in case_list:
        name = case.name + suffix
        value = values[f"status_{name}"]
        if value not in STATUS:
            raise OnqritError(f"case {name}: unknown status code {value} in status_{name}")
        code = int(value)
        peaks = {field: None for field in PEAK_FIELDS}
        if STATUS[code] == "ok":
            missing = [field for field in PEAK_FIELDS if f"{field}_{name}" not in values]
            if missing:
                raise OnqritError(f"case {name}: ok, but the deck printed no {', '.join(missing)} "
                                  f"from the timestep reruns")
            peaks = {field: values[f"{field}_{name}"] for field in PEAK_FIELDS}
        found.append(Outcome(
            case=case, status=STATUS[code],
            qcrit=values[f"qcrit_{name}"],
            q_lo=values[f"q_lo_{name}"], q_hi=values[f"q_hi_{name}"],
            transients=int(values[f"transients_{name}"]),
            charge_error_pct=values[f"charge_error_{name}"],
            reruns=int(values[f"reruns_{name}"]), deepest=int(values[f"deepest_{name}"]),
            moves=int(values[f"moves_{name}"]),
            halvings=int(values[f"halvings_{name}"]), span=values[f"span_{name}"],
            **peaks,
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


def models_line(study):
    return f'.lib "{study.models}" {study.section}'


def _femto(charge):
    return float(f"{charge * 1e15:.10g}")


def _volts(level):
    return float(f"{level:.10g}")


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
            "reruns": outcome.reruns,
            "moves": outcome.moves,
            "halvings": outcome.halvings,
            "floor_halvings": outcome.floor_halvings if good else None,
            "charge_error_pct": outcome.charge_error_pct,
            "hold_peak_v": _volts(outcome.hold_peak) if good else None,
            "upset_peak_v": _volts(outcome.upset_peak) if good else None,
            "tau_a_ps": round(study.tau_a * 1e12, 6),
            "tau_b_ps": round(study.tau_b * 1e12, 6),
            "extrapolated": study.extrapolated,
            "flag": study.flag_reason,
            "run": run_key,
        })
    return table
