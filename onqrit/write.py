# ----------------------------------------------------------------------------
# write.py  Stage 4: write delays and tau_r of the nominal cell
# ----------------------------------------------------------------------------
from pathlib import Path

import numpy

from onqrit import decks, runner, tables
from onqrit.errors import OnqritError

# Write sequence: 1, then 0 and 1, each pulse long enough for V_NT
WRITE_PULSE = 5e-9
WRITE_GAP = 1e-9
WRITE_STEP = 1e-12
WINDOW_FACTOR = 20

# Release from the balance point
PROBE_FREQ = 1e12
RELEASE_OFFSET = 1e-3
RELEASE_AT = 100e-12
GROWTH_LEVELS = (2e-3, 4e-3, 8e-3, 16e-3, 32e-3)
GROWTH_FIT_TOL = 0.05
RELEASE_STOP = 10e-9
RELEASE_STEP = 10e-12
RELEASE_LIMIT = 4


# ----------------------------------------------------------------------------
# Write sequence
# ----------------------------------------------------------------------------
def write_sequence(vdd):
    """Wordline and bitline PWL points of the write 1, write 0, write 1 sequence."""
    period = WRITE_PULSE + 2 * decks.WORDLINE_EDGE + WRITE_GAP
    starts = [decks.WORDLINE_DELAY + index * period for index in range(3)]
    wordline = decks.wordline_pulses(vdd, [(start, WRITE_PULSE) for start in starts])
    levels = (1, 0, 1)
    first, second = [(0.0, vdd * levels[0])], [(0.0, vdd * (1 - levels[0]))]
    for index in (1, 2):
        change = starts[index] - WRITE_GAP / 2
        for points, level in ((first, levels[index]), (second, 1 - levels[index])):
            previous = points[-1][1]
            points += [(change, previous), (change + decks.WORDLINE_EDGE, vdd * level)]
    stop = starts[2] + WRITE_PULSE + 2 * decks.WORDLINE_EDGE + WRITE_GAP
    return wordline, first, second, stop


def write_block(cell, ports, vdd, base_wordline, suffix=""):
    """Control lines that measure write0_delay and write1_delay, then restore the port sources.

    Both names end in suffix.
    """
    wordline, first, second, stop = write_sequence(vdd)
    node_a, node_b = cell.nodes
    return decks.template("write_delays.sp").substitute(
        wordline=ports.wordline, bitline_a=ports.bitlines[node_a], bitline_b=ports.bitlines[node_b],
        write_wordline=decks.pwl(wordline), write_bitline_a=decks.pwl(first),
        write_bitline_b=decks.pwl(second), write_step=decks.spice(WRITE_STEP),
        write_stop=decks.spice(stop), wordline_net=ports.wordline_net,
        node_a=decks.node_vector(node_a), half_vdd=decks.spice(vdd / 2), base_wordline=decks.pwl(base_wordline),
        suffix=suffix,
    )


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------
def growth_name(index):
    return f"growth_{index}"


def render(cell, *, models, netlist, vdd, temp_c, reltol, write_wordline, label="write"):
    base = decks.wordline_pulses(vdd, [])
    ports = decks.port_plan(cell, write_wordline, vdd, base)
    node_a, node_b = (decks.node_vector(node) for node in cell.nodes)
    growth = [f"    meas tran {growth_name(index)} when pair={decks.spice(level)} rise=1 "
              f"from={decks.spice(RELEASE_AT)}" for index, level in enumerate(GROWTH_LEVELS)]
    growth.append("    print " + " ".join(growth_name(index) for index in range(len(GROWTH_LEVELS))))
    text = decks.template("write.sp").substitute(
        models=models, netlist=netlist, temp_c=decks.spice(temp_c), reltol=decks.spice(reltol),
        vdd=decks.spice(vdd), port_sources="\n".join(ports.sources), port_nets=" ".join(ports.nets),
        cell=cell.name, node_a=node_a, node_b=node_b, probe_freq=decks.spice(PROBE_FREQ),
        write_delays=write_block(cell, ports, vdd, base), half_offset=decks.spice(RELEASE_OFFSET / 2),
        release=decks.spice(RELEASE_AT), release_end=decks.spice(RELEASE_AT + 1e-12),
        release_step=decks.spice(RELEASE_STEP), release_stop=decks.spice(RELEASE_STOP),
        release_limit=RELEASE_LIMIT, grown_level=decks.spice(1.5 * GROWTH_LEVELS[-1]),
        growth="\n".join(growth),
    )
    outputs = ("balance_v", "balance_b_v", "node_cap", "write0_delay", "write1_delay", "grown")
    optional = tuple(growth_name(index) for index in range(len(GROWTH_LEVELS)))
    return runner.Deck(label, text, outputs, optional=optional)


# ----------------------------------------------------------------------------
# Regeneration time constant
# ----------------------------------------------------------------------------
def fit_tau_r(times):
    """tau_r from the times at which the pair reaches GROWTH_LEVELS.

    ln(level) is fitted as a line in time; a point off the line by more than
    GROWTH_FIT_TOL in ln fails, because the growth is then not exponential.
    """
    if len(times) != len(GROWTH_LEVELS):
        raise OnqritError(f"tau_r fit needs {len(GROWTH_LEVELS)} crossing times, got {len(times)}")
    times = numpy.asarray(times, dtype=float)
    if not numpy.all(numpy.isfinite(times)) or numpy.any(numpy.diff(times) <= 0):
        raise OnqritError(f"tau_r fit: crossing times {list(times)} do not rise")
    logs = numpy.log(GROWTH_LEVELS)
    slope, intercept = numpy.polyfit(times, logs, 1)
    residual = float(numpy.max(numpy.abs(logs - (slope * times + intercept))))
    if slope <= 0 or residual > GROWTH_FIT_TOL:
        raise OnqritError(f"tau_r fit: growth is not exponential (worst residual {residual:.3g} in ln)")
    return float(1 / slope), residual


# ----------------------------------------------------------------------------
# Stage 4
# ----------------------------------------------------------------------------
def figures(values, where, vdd):
    """Write delays, write window, tau_r and node capacitance of one write deck, in seconds and farads."""
    for name in ("write0_delay", "write1_delay", "node_cap"):
        if values[name] <= 0:
            raise OnqritError(f"{where}: {name} = {values[name]:g} is not positive")
    balance = (values["balance_v"], values["balance_b_v"])
    if abs(balance[0] - balance[1]) > RELEASE_OFFSET / 10 or not all(0 < level < vdd for level in balance):
        raise OnqritError(f"{where}: no balance point between the rails (Q at {balance[0]:.6g} V, "
                          f"Q_bar at {balance[1]:.6g} V)")
    if values["grown"] != 1:
        last = RELEASE_STOP * 10 ** (RELEASE_LIMIT - 1)
        raise OnqritError(f"{where}: the pair released from the balance point did not reach "
                          f"{1.5 * GROWTH_LEVELS[-1] * 1e3:g} mV within {last * 1e9:g} ns")
    times = [values.get(growth_name(index)) for index in range(len(GROWTH_LEVELS))]
    if None in times:
        raise OnqritError(f"{where}: a growth time is missing")
    tau_r, residual = fit_tau_r(times)
    return {
        "write0_delay": values["write0_delay"],
        "write1_delay": values["write1_delay"],
        "write_window": WINDOW_FACTOR * max(values["write0_delay"], values["write1_delay"]),
        "tau_r": tau_r,
        "tau_r_fit_residual": residual,
        "node_cap": values["node_cap"],
        "balance_v": values["balance_v"],
    }


def row(values, *, point, vdd, study, run_key):
    """One write_nominal row from the values of one write deck."""
    found = figures(values, f"write deck at {point}", vdd)
    return {
        "point": point,
        "vdd_v": vdd,
        "temp_c": study.temp_c,
        "write0_delay_ps": round(found["write0_delay"] * 1e12, 6),
        "write1_delay_ps": round(found["write1_delay"] * 1e12, 6),
        "write_window_ps": round(found["write_window"] * 1e12, 6),
        "tau_r_ps": round(found["tau_r"] * 1e12, 6),
        "tau_r_fit_residual": round(found["tau_r_fit_residual"], 6),
        "node_cap_ff": round(found["node_cap"] * 1e15, 6),
        "balance_v": round(found["balance_v"], 9),
        "extrapolated": study.extrapolated,
        "flag": study.flag_reason,
        "run": run_key,
    }


def stage(study, cell, *, models, netlist, supply_rows, root, stage_name="write"):
    """Run the write deck at each supply of the study; returns the table rows."""
    points = {row["point"]: row["vdd_v"] for row in supply_rows}
    wanted = [point for point in ("nt", "mid", "nom") if point in study.supplies]
    found = [render(cell, models=models, netlist=netlist, vdd=points[point], temp_c=study.temp_c,
                    reltol=study.reltol, write_wordline=study.write_wordline, label=f"write {point}")
             for point in wanted]
    results = runner.run_all(found, root, stage_name)
    rows = []
    for point, result in zip(wanted, results):
        if not result.ok:
            raise OnqritError(f"write deck at {point} failed: {result.reason} (see {result.folder})")
        rows.append(row(result.values, point=point, vdd=points[point], study=study, run_key=result.key))
    return rows, results


def write_table(rows, path):
    return tables.write(rows, "write_nominal", path)


def read_table(path):
    path = Path(path)
    if not path.is_file():
        raise OnqritError(f"write table {path} not found: run stage 4 (write) first")
    return {row["point"]: row for row in tables.read(path, "write_nominal")}
