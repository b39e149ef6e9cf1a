# ----------------------------------------------------------------------------
# decks.py  Deck templates, numbers and port sources of the cell
# ----------------------------------------------------------------------------
import string
from dataclasses import dataclass
from importlib import resources

from onqrit.errors import OnqritError

INSTANCE = "xcell"

# Write on port 0
WORDLINE_DELAY = 50e-12
WORDLINE_EDGE = 10e-12


def template(name):
    return string.Template(resources.files("onqrit").joinpath("decks", name).read_text())


def spice(value):
    return f"{value:.10g}"


def pwl(points):
    return " ".join(f"{spice(time)} {spice(value)}" for time, value in points)


def node_vector(node):
    return f"{INSTANCE}.{node.lower()}"


def source(port):
    return f"vport_{port.lower()}"


def wordline_pulses(vdd, pulses):
    """PWL points of the write wordline: (rise start, high time) per pulse."""
    points = [(0.0, 0.0)]
    for start, width in pulses:
        points += [(start, 0.0), (start + WORDLINE_EDGE, vdd),
                   (start + WORDLINE_EDGE + width, vdd), (start + 2 * WORDLINE_EDGE + width, 0.0)]
    return points


@dataclass(frozen=True)
class Ports:
    """Sources and nets around the cell instance."""

    sources: list
    nets: list
    wordline: str
    wordline_net: str
    bitlines: dict
    driven: tuple = ()
    held_high: tuple = ()


def port_plan(cell, write_wordline, vdd, wordline_points):
    """Port sources: the write wordline and its bitlines as PWL, the rest fixed.

    The write bitlines start at 0 and the caller sets them with alter.
    """
    supply, ground = cell.supply.lower(), cell.ground.lower()
    wordlines = {name.lower(): name for name in cell.access}
    if write_wordline.lower() not in wordlines:
        raise OnqritError(f"cell {cell.name}: write wordline {write_wordline} gates no access device")
    write_port = wordlines[write_wordline.lower()]
    write_bitlines = dict(cell.access[write_port])
    write_nets = {line.lower() for line in write_bitlines.values()}
    bitlines = {line.lower() for port in cell.access.values() for line in port.values()}

    sources, nets, driven, held_high = [], [], [], []
    for port in cell.ports:
        net = port.lower()
        if net == supply:
            nets.append("vdd")
            continue
        if net == ground:
            nets.append("0")
            continue
        if net == write_port.lower():
            value = f"pwl({pwl(wordline_points)})"
        elif net in write_nets:
            value = "pwl(0 0 1 0)"
        elif net in wordlines:
            value = "0"
        elif net in bitlines:
            value = spice(vdd)
            held_high.append(source(port))
        else:
            raise OnqritError(f"cell {cell.name}: port {port} is no rail, wordline or bitline")
        sources.append(f"{source(port).capitalize()} port_{net} 0 {value}")
        nets.append(f"port_{net}")
        driven.append((source(port), f"port_{net}"))
    return Ports(sources, nets, source(write_port), f"port_{write_port.lower()}",
                 {node: source(line) for node, line in write_bitlines.items()}, tuple(driven), tuple(held_high))
