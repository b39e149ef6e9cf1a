# ----------------------------------------------------------------------------
# study.py  Study file reader and its checks
# ----------------------------------------------------------------------------
import hashlib
import os
import tomllib
from dataclasses import dataclass
from pathlib import Path

from onqrit.errors import OnqritError

TEMP_RANGE_C = (-40.0, 125.0)
TEMP_REASON = "temperature outside -40 to 125 C"
SUPPLY_POINTS = ("nt", "mid", "nom")
ROLES = ("pull_down", "pull_up", "access")
POLARITIES = ("nmos", "pmos")
SAMPLES_RANGE = (50, 10_000)
SEED_MAX = 2 ** 31 - 1


@dataclass(frozen=True)
class MonteCarlo:
    """Mismatch samples of stage 6: sample n runs with seed seed_base + n."""

    seed_base: int
    samples: int
    cases: tuple

    def seed(self, sample):
        return self.seed_base + sample


@dataclass(frozen=True)
class Sensitivity:
    """Cases of stage 8 as (supply point, case), those with the curvature sweeps, and the Vth level."""

    cases: tuple
    sweeps: tuple
    vth_sigmas: float
    devices: tuple | None = None


@dataclass(frozen=True)
class Playback:
    """Seed of the unseen points of stage 9, drawn for every case of stage 8."""

    seed: int


@dataclass(frozen=True)
class Variance:
    """Stage 10: sample count of both runs, the seed of the Leff-only draw, the split cases, and the kit section
    that holds the process statistics from which sigma_L is read."""

    samples: int
    seed: int
    cases: tuple
    process_section: str


@dataclass(frozen=True)
class Study:
    path: Path
    name: str
    digest: str
    pdk_root: Path
    pdk: str
    models: Path
    section: str
    macro_netlist: Path
    liberty: Path
    cell: str
    supply_net: str
    ground_net: str
    nodes: tuple
    write_wordline: str
    role_counts: dict
    temp_c: float
    tau_a: float
    tau_b: float
    reltol: float
    supplies: tuple
    montecarlo: MonteCarlo | None = None
    sensitivity: Sensitivity | None = None
    playback: Playback | None = None
    variance: Variance | None = None
    publish_corners: Path | None = None
    publish_reports: Path | None = None

    @property
    def extrapolated(self):
        low, high = TEMP_RANGE_C
        return not low <= self.temp_c <= high

    @property
    def flag_reason(self):
        return TEMP_REASON if self.extrapolated else ""


# ----------------------------------------------------------------------------
# Field access
# ----------------------------------------------------------------------------
def _get(table, key, kind, where):
    if key not in table:
        raise OnqritError(f"{where}: missing key '{key}'")
    value = table[key]
    if kind is float and isinstance(value, int) and not isinstance(value, bool):
        value = float(value)
    if not isinstance(value, kind) or isinstance(value, bool):
        raise OnqritError(f"{where}: '{key}' must be {kind.__name__}, got {value!r}")
    return value


def _section(data, key, where):
    table = data.get(key)
    if not isinstance(table, dict):
        raise OnqritError(f"{where}: missing table [{key}]")
    return table


def pdk_root():
    """The kit root from $PDK_ROOT, which must be set and exist."""
    value = os.environ.get("PDK_ROOT", "")
    if not value:
        raise OnqritError("PDK_ROOT is not set: point it at the folder that holds sky130A")
    root = Path(value)
    if not root.is_dir():
        raise OnqritError(f"PDK_ROOT={value} is not a folder")
    return root


# ----------------------------------------------------------------------------
# Study file
# ----------------------------------------------------------------------------
def load(path):
    path = Path(path)
    if not path.is_file():
        raise OnqritError(f"study file {path} not found")
    raw = path.read_bytes()
    try:
        data = tomllib.loads(raw.decode("utf-8"))
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise OnqritError(f"{path}: not a TOML file ({error})") from None
    where = str(path)

    kit = _section(data, "kit", where)
    macro = _section(data, "macro", where)
    cell = _section(data, "cell", where)
    strike = _section(data, "strike", where)
    method = _section(data, "method", where)
    conditions = _section(data, "conditions", where)

    root = pdk_root()
    pdk = _get(kit, "pdk", str, where)
    kit_dir = root / pdk
    if not kit_dir.is_dir():
        raise OnqritError(f"PDK_ROOT={root} has no kit folder {pdk}")
    models = kit_dir / _get(kit, "models", str, where)
    netlist = kit_dir / _get(macro, "netlist", str, where)
    liberty = kit_dir / _get(macro, "liberty", str, where)
    for label, file in (("model library", models), ("macro netlist", netlist), ("macro Liberty file", liberty)):
        if not file.is_file():
            raise OnqritError(f"{label} {file} not found (check PDK_ROOT={root})")

    nodes = _get(cell, "nodes", list, where)
    if len(nodes) != 2 or not all(isinstance(node, str) for node in nodes):
        raise OnqritError(f"{where}: [cell] nodes must name the two storage nodes")
    roles = _section(cell, "roles", where)
    counts = {role: _get(roles, role, int, where + " [cell.roles]") for role in ROLES}

    tau_a = _get(strike, "tau_a_ps", float, where) * 1e-12
    tau_b = _get(strike, "tau_b_ps", float, where) * 1e-12
    if tau_a <= 0 or tau_b <= 0:
        raise OnqritError(f"{where}: tau_a_ps and tau_b_ps must be positive")
    if tau_b >= tau_a:
        raise OnqritError(f"{where}: tau_b_ps ({tau_b * 1e12:g}) must be below tau_a_ps ({tau_a * 1e12:g})")

    supplies = tuple(_get(method, "supplies", list, where))
    unknown = [point for point in supplies if point not in SUPPLY_POINTS]
    if not supplies or unknown:
        raise OnqritError(f"{where}: supplies must be taken from {SUPPLY_POINTS}, got {list(supplies)}")

    reltol = _get(method, "reltol", float, where)
    if not 0 < reltol < 1e-2:
        raise OnqritError(f"{where}: reltol {reltol} out of range")

    montecarlo = _montecarlo(_section(data, "montecarlo", where), nodes, where + " [montecarlo]")
    sensitivity = None
    if "sensitivity" in data:
        sensitivity = _sensitivity(_section(data, "sensitivity", where), nodes, supplies,
                                   where + " [sensitivity]")
    playback = None
    if "playback" in data:
        if sensitivity is None:
            raise OnqritError(f"{where}: [playback] judges the coefficients of [sensitivity], which the study lacks")
        playback = _playback(_section(data, "playback", where), where + " [playback]")
    variance = None
    if "variance" in data:
        if playback is None:
            raise OnqritError(f"{where}: [variance] brackets its samples from the coefficient table that [playback] "
                              f"writes, which the study lacks")
        variance = _variance(_section(data, "variance", where), nodes, supplies, montecarlo, sensitivity,
                             where + " [variance]")

    # Committed outputs, which only the study that owns them names
    publish = data.get("publish", {})
    if not isinstance(publish, dict):
        raise OnqritError(f"{where}: publish must be a table")
    unknown = sorted(set(publish) - {"corners", "reports"})
    if unknown:
        raise OnqritError(f"{where}: [publish] has unknown keys {unknown}")
    published = {key: _relative(_get(publish, key, str, where + " [publish]"), where)
                 for key in ("corners", "reports") if key in publish}

    return Study(
        path=path,
        name=_get(data, "name", str, where),
        digest=hashlib.sha256(raw).hexdigest()[:12],
        pdk_root=root,
        pdk=pdk,
        models=models,
        section=_get(kit, "section", str, where),
        macro_netlist=netlist,
        liberty=liberty,
        cell=_get(cell, "name", str, where),
        supply_net=_get(cell, "supply", str, where),
        ground_net=_get(cell, "ground", str, where),
        nodes=tuple(nodes),
        write_wordline=_get(cell, "write_wordline", str, where),
        role_counts=counts,
        temp_c=_get(conditions, "temp_c", float, where),
        tau_a=tau_a,
        tau_b=tau_b,
        reltol=reltol,
        supplies=supplies,
        montecarlo=montecarlo,
        sensitivity=sensitivity,
        playback=playback,
        variance=variance,
        publish_corners=published.get("corners"),
        publish_reports=published.get("reports"),
    )


def _relative(text, where):
    """A path inside the project, relative to its root, outside build/."""
    path = Path(text)
    if path.is_absolute() or ".." in path.parts or not path.parts:
        raise OnqritError(f"{where}: [publish] path {text!r} must be relative and inside the project")
    if path.parts[0] == "build":
        raise OnqritError(f"{where}: [publish] path {text!r} lies in build/, where every study writes anyway")
    return path


def case_names(nodes):
    """Names of the cell's cases, both polarities on each storage node."""
    return [f"{polarity}_{node.lower()}" for node in nodes for polarity in POLARITIES]


def _montecarlo(table, nodes, where):
    """Seeds, sample count and cases of stage 6."""
    unknown = sorted(set(table) - {"seed_base", "samples", "cases"})
    if unknown:
        raise OnqritError(f"{where}: unknown keys {unknown}")
    seed_base = _get(table, "seed_base", int, where)
    if seed_base < 1:
        raise OnqritError(f"{where}: seed_base must be a positive integer, got {seed_base}")
    samples = _get(table, "samples", int, where)
    low, high = SAMPLES_RANGE
    if not low <= samples <= high:
        raise OnqritError(f"{where}: samples must lie from {low} to {high:,}, got {samples}")
    if seed_base + samples - 1 > SEED_MAX:
        raise OnqritError(f"{where}: seed_base + samples - 1 exceeds ngspice's largest seed {SEED_MAX}")
    names = _get(table, "cases", list, where)
    known = case_names(nodes)
    wrong = [name for name in names if name not in known]
    if not names or wrong or len(set(names)) != len(names):
        raise OnqritError(f"{where}: cases must be distinct names from {known}, got {names}")
    if known[0] not in names:
        raise OnqritError(f"{where}: cases must hold {known[0]}, whose bracket the direct strikes check")
    return MonteCarlo(seed_base=seed_base, samples=samples, cases=tuple(names))


def _case_pairs(names, known, supplies, key, where):
    """Entries 'point:case' as (point, case) pairs, each known and distinct."""
    pairs = []
    for name in names:
        parts = name.split(":") if isinstance(name, str) else []
        if len(parts) != 2 or parts[0] not in supplies or parts[1] not in known:
            raise OnqritError(f"{where}: {key} entry {name!r} is not 'point:case' with a point from "
                              f"{list(supplies)} and a case from {known}")
        pairs.append(tuple(parts))
    if len(set(pairs)) != len(pairs):
        raise OnqritError(f"{where}: {key} names a case twice")
    return tuple(pairs)


def _sensitivity(table, nodes, supplies, where):
    """Cases, sweeps, Vth level and optional factor order of stage 8."""
    unknown = sorted(set(table) - {"cases", "sweeps", "vth_sigmas", "devices"})
    if unknown:
        raise OnqritError(f"{where}: unknown keys {unknown}")
    known = case_names(nodes)
    cases = _case_pairs(_get(table, "cases", list, where), known, supplies, "cases", where)
    if not cases:
        raise OnqritError(f"{where}: cases is empty")
    sweeps = _case_pairs(_get(table, "sweeps", list, where), known, supplies, "sweeps", where)
    outside = [f"{point}:{case}" for point, case in sweeps if (point, case) not in cases]
    if outside:
        raise OnqritError(f"{where}: sweeps {outside} are not among the cases")
    sigmas = _get(table, "vth_sigmas", float, where)
    if sigmas <= 0:
        raise OnqritError(f"{where}: vth_sigmas = {sigmas:g}, and a shift of zero sigma moves no device")
    if sigmas not in (1, 2, 3):
        raise OnqritError(f"{where}: vth_sigmas must be 1, 2 or 3, the steps of the curvature sweep that "
                          f"hold the one-at-a-time pair, got {sigmas:g}")
    devices = None
    if "devices" in table:
        devices = tuple(_get(table, "devices", list, where))
        if not all(isinstance(name, str) and name for name in devices):
            raise OnqritError(f"{where}: devices must be instance names")
    return Sensitivity(cases=cases, sweeps=sweeps, vth_sigmas=sigmas, devices=devices)


def _playback(table, where):
    """Seed of the playback points of stage 9."""
    unknown = sorted(set(table) - {"seed"})
    if unknown:
        raise OnqritError(f"{where}: unknown keys {unknown}")
    return Playback(seed=_seed(table, where))


def _seed(table, where):
    """A numpy seed of the study: a positive integer below 2^63."""
    seed = _get(table, "seed", int, where)
    if not 0 < seed < 2 ** 63:
        raise OnqritError(f"{where}: seed must be a positive integer below 2^63, got {seed}")
    return seed


def _variance(table, nodes, supplies, montecarlo, sensitivity, where):
    """Sample count, seed, cases and process section of stage 10."""
    unknown = sorted(set(table) - {"samples", "seed", "cases", "process_section"})
    if unknown:
        raise OnqritError(f"{where}: unknown keys {unknown}")
    samples = _get(table, "samples", int, where)
    low, high = SAMPLES_RANGE
    if not low <= samples <= high:
        raise OnqritError(f"{where}: samples must lie from {low} to {high:,}, got {samples}")
    if samples > montecarlo.samples:
        raise OnqritError(f"{where}: samples = {samples}, more Vth-only samples than the {montecarlo.samples} full "
                          f"samples of [montecarlo] that they replay")
    seed = _seed(table, where)
    cases = _case_pairs(_get(table, "cases", list, where), case_names(nodes), supplies, "cases", where)
    if not cases:
        raise OnqritError(f"{where}: cases is empty")
    outside = [f"{point}:{case}" for point, case in cases if (point, case) not in sensitivity.cases]
    if outside:
        raise OnqritError(f"{where}: cases {outside} are not among the [sensitivity] cases, whose coefficients "
                          f"bracket and cross-check the split")
    unpaired = sorted({case for _, case in cases if case not in montecarlo.cases})
    if unpaired:
        raise OnqritError(f"{where}: cases {unpaired} are not among the [montecarlo] cases, so the Vth-only run "
                          f"would have no full sample to pair with")
    section = _get(table, "process_section", str, where)
    if not section.strip() or section.split()[0] != section:
        raise OnqritError(f"{where}: process_section must be one section name of the kit's library, got {section!r}")
    return Variance(samples=samples, seed=seed, cases=cases, process_section=section)
