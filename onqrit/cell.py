# ----------------------------------------------------------------------------
# cell.py  Bitcell extraction and device roles by connectivity
# ----------------------------------------------------------------------------
import re
from dataclasses import dataclass
from pathlib import Path

from onqrit import tables
from onqrit.errors import OnqritError, read_text

COUNTED_ROLES = ("pull_down", "pull_up", "access")
SOURCE_LINE = "* Source: "
ROLES = COUNTED_ROLES + ("tap", "dummy")

_INLINE_COMMENT = re.compile(r"(^|[\s,])[$;].*$")
_KIND = re.compile(r"(?<![a-z])([np])(?:fet|mos)(?![a-z])")

# Legacy model names and the kit's current name. The kit keeps
# special_pfet_pass only as a wrapper that writes its parameters before the
# subcircuit name, which ngspice 45 does not parse, so stage 1 writes the
# current name into the cell netlist.
LEGACY_MODELS = {
    "sky130_fd_pr__special_pfet_pass": "sky130_fd_pr__special_pfet_latch",
}


@dataclass(frozen=True)
class Device:
    name: str
    model: str
    netlist_model: str
    kind: str
    pins: tuple
    w: float
    l: float
    mult: int
    role: str
    node: str
    other: str


@dataclass(frozen=True)
class Cell:
    name: str
    ports: tuple
    text: str
    devices: tuple
    nodes: tuple
    supply: str
    ground: str
    access: dict

    def by_role(self, role, node=None):
        if role not in ROLES:
            raise OnqritError(f"unknown device role '{role}', expected one of {ROLES}")
        wanted = None if node is None else node.lower()
        return [
            device for device in self.devices
            if device.role == role and (wanted is None or device.node.lower() == wanted)
        ]


# ----------------------------------------------------------------------------
# Netlist text
# ----------------------------------------------------------------------------
def _statements(text):
    """Statements with comments removed and continuation lines joined."""
    statements = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        line = _INLINE_COMMENT.sub("", line).strip()
        if not line:
            continue
        if line.startswith("+"):
            if not statements:
                raise OnqritError(f"continuation line with no statement above it: '{raw.strip()}'")
            statements[-1] = statements[-1] + " " + line[1:].strip()
        else:
            statements.append(line)
    return statements


def _keyword(line):
    words = line.split(None, 2)
    return (words[0].lower() if words else ""), (words[1] if len(words) > 1 else "")


def extract(netlist_path, cell_name):
    path = Path(netlist_path)
    text = read_text(path, "netlist")

    lines = text.splitlines(keepends=True)
    found = []
    depth = 0
    start = None
    for index, line in enumerate(lines):
        keyword, name = _keyword(line)
        if keyword == ".subckt":
            if depth == 0 and name.lower() == cell_name.lower():
                start = index
            depth += 1
        elif keyword == ".ends" and depth > 0:
            depth -= 1
            if depth == 0 and start is not None:
                found.append("".join(lines[start:index + 1]))
                start = None

    if start is not None:
        raise OnqritError(f"netlist {path}: subcircuit {cell_name} has no .ends")
    if not found:
        raise OnqritError(f"netlist {path}: subcircuit {cell_name} not found")
    if len(found) > 1:
        raise OnqritError(f"netlist {path}: subcircuit {cell_name} is defined {len(found)} times")
    return found[0]


# ----------------------------------------------------------------------------
# Device lines
# ----------------------------------------------------------------------------
def _kind(model, where):
    kinds = set(_KIND.findall(model.lower()))
    if len(kinds) != 1:
        raise OnqritError(f"{where}: model {model} is neither an nfet nor a pfet")
    return "nfet" if kinds == {"n"} else "pfet"


def _number(params, key, where):
    if key not in params:
        raise OnqritError(f"{where}: no {key.upper()}= value")
    text = params[key]
    try:
        value = float(text)
    except ValueError:
        raise OnqritError(f"{where}: {key.upper()}={text} is not a plain number") from None
    if not value > 0 or value == float("inf"):
        raise OnqritError(f"{where}: {key.upper()}={text} must be positive")
    return value


def _device(line, cell_name):
    tokens = re.sub(r"\s*=\s*", "=", line).split()
    name = tokens[0]
    where = f"cell {cell_name}: device line '{line}'"

    positional = []
    params = {}
    for token in tokens[1:]:
        if token.lower() == "params:":
            continue
        if "=" in token:
            key, _, value = token.partition("=")
            if not key or not value or key.lower() in params:
                raise OnqritError(f"{where}: cannot read parameter '{token}'")
            params[key.lower()] = value
        elif params:
            raise OnqritError(f"{where}: '{token}' follows the parameters")
        else:
            positional.append(token)
    if len(positional) != 5:
        raise OnqritError(
            f"{where}: expected drain, gate, source, body and model, found {len(positional)} names"
        )

    written = positional[4]
    model = LEGACY_MODELS.get(written.lower(), written)
    mult = _number(params, "m", where) if "m" in params else 1.0
    if mult != int(mult):
        raise OnqritError(f"{where}: m={params['m']} is not a whole number")

    # The kit's latch subcircuits read mult only in their mismatch terms
    # (sqrt(l*w*mult)), so another value would scale the mismatch of the
    # device without adding devices.
    if "mult" in params and _number(params, "mult", where) != 1:
        raise OnqritError(
            f"{where}: mult={params['mult']} is refused, because the kit's latch models read mult only "
            f"in their mismatch terms (sqrt(l*w*mult)) and never as a device count; write a count as m="
        )
    return {
        "name": name,
        "model": model,
        "netlist_model": written,
        "kind": _kind(model, where),
        "pins": tuple(positional[:4]),
        "w": _number(params, "w", where),
        "l": _number(params, "l", where),
        "mult": int(mult),
    }


def _current_names(text, found, cell_name):
    """Cell text with the legacy model names of LEGACY_MODELS replaced."""
    legacy = {device["netlist_model"].lower(): device["model"]
              for device in found if device["netlist_model"] != device["model"]}
    if not legacy:
        return text
    pattern = re.compile(r"(?<![\w.])(" + "|".join(map(re.escape, legacy)) + r")(?![\w.])", re.IGNORECASE)

    lines, replaced = [], 0
    for line in text.splitlines(keepends=True):
        if not line.lstrip().startswith("*"):
            comment = _INLINE_COMMENT.search(line)
            cut = comment.start() if comment else len(line.rstrip("\r\n"))
            body, count = pattern.subn(lambda match: legacy[match.group(1).lower()], line[:cut])
            line = body + line[cut:]
            replaced += count
        lines.append(line)

    # Each legacy name must stand only in the model position of its devices
    expected = sum(device["netlist_model"] != device["model"] for device in found)
    if replaced != expected:
        raise OnqritError(
            f"cell {cell_name}: legacy model names {sorted(legacy)} occur {replaced} times, "
            f"but {expected} devices use them"
        )
    return "".join(lines)


def renamed(cell):
    """Legacy model renames of a cell, as (netlist name, current name) and device names."""
    found = {}
    for device in cell.devices:
        if device.netlist_model != device.model:
            found.setdefault((device.netlist_model, device.model), []).append(device.name)
    return found


# ----------------------------------------------------------------------------
# Roles by connectivity
# ----------------------------------------------------------------------------
def parse(text, cell_name, supply, ground, nodes, counts):
    statements = _statements(text)
    keyword, name = _keyword(statements[0]) if statements else ("", "")
    if keyword != ".subckt" or name.lower() != cell_name.lower():
        raise OnqritError(f"cell {cell_name}: text does not begin with .subckt {cell_name}")
    if _keyword(statements[-1])[0] != ".ends":
        raise OnqritError(f"cell {cell_name}: text does not end with .ends")

    ports = []
    for token in statements[0].split()[2:]:
        if "=" in token or token.lower() == "params:":
            break
        ports.append(token)

    # Device lines
    found = []
    names = set()
    for line in statements[1:-1]:
        letter = line[0].lower()
        if letter in "xm":
            device = _device(line, name)
            if device["name"].lower() in names:
                raise OnqritError(f"cell {name}: device {device['name']} is written twice")
            names.add(device["name"].lower())
            found.append(device)
        elif letter == ".":
            raise OnqritError(f"cell {name}: control line '{line}' inside the subcircuit is not supported")
        else:
            raise OnqritError(f"cell {name}: element line '{line}' is not a transistor")

    # Net spelling
    spelling = {}
    for net in ports:
        spelling.setdefault(net.lower(), net)
    for device in found:
        for net in device["pins"]:
            spelling.setdefault(net.lower(), net)
    port_keys = {net.lower() for net in ports}

    # Rails and storage nodes
    rails = {}
    for label, net in (("supply", supply), ("ground", ground)):
        if net.lower() not in spelling:
            raise OnqritError(f"cell {name}: {label} net {net} does not occur in the cell")
        rails[label] = net.lower()
    if rails["supply"] == rails["ground"]:
        raise OnqritError(f"cell {name}: supply and ground are the same net {supply}")

    if len(nodes) != 2 or nodes[0].lower() == nodes[1].lower():
        raise OnqritError(f"cell {name}: two distinct storage nodes are needed, got {list(nodes)}")
    node_keys = []
    for node in nodes:
        key = node.lower()
        if key in rails.values():
            raise OnqritError(f"cell {name}: storage node {node} is a rail")
        if key in port_keys:
            raise OnqritError(f"cell {name}: storage node {node} is a port, not an internal net")
        if key not in spelling:
            raise OnqritError(f"cell {name}: storage node {node} does not occur in the cell")
        node_keys.append(key)

    # Roles
    devices = []
    access = {}
    for device in found:
        drain, gate, source, _ = (pin.lower() for pin in device["pins"])
        where = f"cell {name}: device {device['name']}"
        role, node, other = _role(
            drain, gate, source, node_keys, rails, port_keys, device["kind"], spelling, where
        )

        if role == "access":
            wordline = access.setdefault(spelling[gate], {})
            bitline = wordline.setdefault(spelling[node], spelling[other])
            if bitline != spelling[other]:
                raise OnqritError(
                    f"{where}: wordline {spelling[gate]} joins {spelling[node]} to both {bitline} and {spelling[other]}"
                )
        devices.append(Device(
            role=role,
            node=spelling[node] if node else "",
            other=spelling[other] if other else "",
            **device,
        ))

    cell = Cell(
        name=name,
        ports=tuple(ports),
        text=_current_names(text, found, name),
        devices=tuple(devices),
        nodes=tuple(spelling[key] for key in node_keys),
        supply=spelling[rails["supply"]],
        ground=spelling[rails["ground"]],
        access=access,
    )
    _check_counts(cell, counts)
    return cell


def _role(drain, gate, source, node_keys, rails, port_keys, kind, spelling, where):
    if drain == source:
        return "dummy", "", ""

    touched = [key for key in node_keys if key in (drain, source)]
    if not touched:
        if gate in rails.values():
            return "tap", "", ""
        raise OnqritError(f"{where} touches no storage node and its gate {spelling[gate]} is not on a rail")
    if len(touched) == 2:
        raise OnqritError(f"{where} joins both storage nodes")

    node = touched[0]
    other = source if drain == node else drain
    opposite = node_keys[1] if node == node_keys[0] else node_keys[0]

    if other in (rails["ground"], rails["supply"]):
        if other == rails["ground"]:
            role, wanted = "pull_down", ("nfet", "an nfet")
        else:
            role, wanted = "pull_up", ("pfet", "a pfet")
        if kind != wanted[0]:
            raise OnqritError(f"{where} is a {role} of {spelling[node]} and must be {wanted[1]}, not a {kind}")
        if gate != opposite:
            raise OnqritError(
                f"{where} is a {role} of {spelling[node]} with its gate on {spelling[gate]}, "
                f"not on {spelling[opposite]}, so the latch is not cross-coupled"
            )
        return role, node, other

    if other not in port_keys:
        raise OnqritError(
            f"{where} joins {spelling[node]} to the internal net {spelling[other]}, which is neither a rail nor a port"
        )
    if gate not in port_keys or gate in rails.values():
        raise OnqritError(
            f"{where} is an access device of {spelling[node]} whose gate {spelling[gate]} is not a wordline port"
        )
    return "access", node, other


def _check_counts(cell, counts):
    unknown = sorted(set(counts) - set(COUNTED_ROLES))
    if unknown:
        raise OnqritError(f"cell {cell.name}: unknown roles {unknown} in the role counts")
    faults = []
    for node in cell.nodes:
        for role in COUNTED_ROLES:
            if role not in counts:
                raise OnqritError(f"cell {cell.name}: no count given for role {role}")
            found = len(cell.by_role(role, node))
            if found != counts[role]:
                faults.append(f"storage node {node} has {found} {role} devices, expected {counts[role]}")
    if faults:
        raise OnqritError(f"cell {cell.name}: " + "; ".join(faults))


# ----------------------------------------------------------------------------
# Outputs
# ----------------------------------------------------------------------------
def _rows(cell):
    return [
        {
            "cell": cell.name,
            "device": device.name,
            "model": device.model,
            "netlist_model": device.netlist_model,
            "kind": device.kind,
            "w_um": device.w,
            "l_um": device.l,
            "mult": device.mult,
            "role": device.role,
            "node": device.node,
            "other": device.other,
        }
        for device in cell.devices
    ]


def write(cell, folder, *, source=None):
    folder = Path(folder)
    netlist = folder / f"{cell.name}.sp"

    # Table first, so a table the schema refuses leaves no netlist either
    tables.write(_rows(cell), "devices", folder / "devices.csv")

    header = f"* {cell.name}, stage 1 of onqrit\n"
    if source is not None:
        header += f"{SOURCE_LINE}{source}\n"
    for (legacy, current), names in renamed(cell).items():
        header += f"* Legacy model {legacy} written as {current} ({' '.join(names)})\n"
    text = cell.text if cell.text.endswith("\n") else cell.text + "\n"
    netlist.write_text(header + text)
    return netlist


def folder(study, build_dir=Path("build")):
    """Cell folder of one study, so that studies of other macros never share a netlist."""
    return Path(build_dir) / "cell" / study.name


def netlist_path(study, build_dir=Path("build")):
    return folder(study, build_dir) / f"{study.cell}.sp"


def source_of(netlist):
    """Macro netlist named in the header that stage 1 wrote."""
    for line in read_text(netlist, "cell netlist").splitlines():
        if line.startswith(SOURCE_LINE):
            return line[len(SOURCE_LINE):].strip()
        if not line.startswith("*"):
            break
    raise OnqritError(f"cell netlist {netlist} has no '{SOURCE_LINE.strip()}' header line from stage 1")


def stage(study, build_dir=Path("build")):
    folder = netlist_path(study, build_dir).parent

    # Outputs of an earlier run go first, so a failed stage leaves none behind
    if folder.is_dir():
        for stale in [folder / "devices.csv", *folder.glob("*.sp")]:
            stale.unlink(missing_ok=True)

    text = extract(study.macro_netlist, study.cell)
    cell = parse(text, study.cell, study.supply_net, study.ground_net, study.nodes, study.role_counts)
    if study.write_wordline.lower() not in {wordline.lower() for wordline in cell.access}:
        raise OnqritError(
            f"cell {cell.name}: write wordline {study.write_wordline} gates no access device "
            f"(wordlines {sorted(cell.access)})"
        )
    write(cell, folder, source=study.macro_netlist)
    return cell
