# ----------------------------------------------------------------------------
# plots.py  Device curve and Vth plots of one run
# ----------------------------------------------------------------------------
import math
from pathlib import Path

import numpy
from matplotlib import colormaps
from matplotlib.backends.backend_agg import FigureCanvasAgg
from matplotlib.figure import Figure

from onqrit.decks import spice
from onqrit.errors import OnqritError
from onqrit.lookup import IV_COLUMNS, VTH_COLUMNS, require

REPOSITORY = Path(__file__).resolve().parents[1]
BUILD      = REPOSITORY / "build"
PLOT_TEMP  = 25.0
DIGITS     = 9
SIZE_IN    = (6.4, 4.8)
DPI        = 120


def _key(value):
    return round(float(value), DIGITS)


def _group(row):
    return row["model"], _key(row["w_um"]), _key(row["netlist_l_um"])


def _name(group):
    model, w_um, l_um = group
    return f"{model}_w{spice(w_um)}_l{spice(l_um)}"


def _figure(title, xlabel, ylabel):
    figure = Figure(figsize=SIZE_IN)
    FigureCanvasAgg(figure)
    axes = figure.add_subplot()
    axes.set_title(title, fontsize=9)
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.grid(True, which="both", alpha=0.3)
    return figure, axes


def _save(figure, axes, path, written):
    axes.legend(fontsize=6, ncol=2)
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    written.append(path)


def _colours(count):
    shades = colormaps["viridis"]
    return [shades(index / max(count - 1, 1) * 0.9) for index in range(count)]


def _folder(folder):
    folder = Path(folder).resolve()
    if folder.is_relative_to(REPOSITORY) and not folder.is_relative_to(BUILD):
        raise OnqritError(f"plot folder {folder} lies in the repository outside build/")
    folder.mkdir(parents=True, exist_ok=True)
    return folder


# ----------------------------------------------------------------------------
# Plots of one group
# ----------------------------------------------------------------------------
def _curves(rows, line_key, x_column):
    """(x, |Id|) per line key, ok points only, sorted by x."""
    lines = {}
    for row in rows:
        if row["status"] == "ok" and row["id_a"] is not None:
            lines.setdefault(line_key(row), []).append((row[x_column], row["id_a"]))
    return {key: sorted(points) for key, points in sorted(lines.items())}


def _id_vg(group, rows, path, written):
    figure, axes = _figure(f"{_name(group)}  Id-Vg at {PLOT_TEMP:g} C", "|Vgs| (V)", "|Id| (A)")
    vds_top = max(row["vds_v"] for row in rows)
    lengths = sorted({_key(row["l_um"]) for row in rows})
    colours = dict(zip(lengths, _colours(len(lengths))))
    for (length, vds), points in _curves(rows, lambda row: (_key(row["l_um"]), _key(row["vds_v"])),
                                         "vgs_v").items():
        positive = [(vgs, current) for vgs, current in points if current > 0]
        if not positive:
            continue
        x, y = zip(*positive)
        axes.semilogy(x, y, color=colours[length], linestyle="-" if vds == vds_top else "--",
                      label=f"L {length:g} um, |Vds| {vds:g} V")
    _save(figure, axes, path, written)


def _id_vd(group, rows, path, written):
    figure, axes = _figure(f"{_name(group)}  Id-Vd at L {group[2]:g} um, {PLOT_TEMP:g} C",
                           "|Vds| (V)", "|Id| (uA)")
    curves = _curves(rows, lambda row: _key(row["vgs_v"]), "vds_v")
    for colour, (vgs, points) in zip(_colours(len(curves)), curves.items()):
        x, y = zip(*points)
        axes.plot(x, [current * 1e6 for current in y], color=colour, label=f"|Vgs| {vgs:g} V")
    _save(figure, axes, path, written)


def _vth(group, rows, across, lines, path, written):
    axis = {"l_um": "L (um)", "temp_c": "temperature (C)"}
    legend = {"l_um": "L {:g} um", "temp_c": "{:g} C"}
    vds = max(abs(row["vds_v"]) for row in rows)
    figure, axes = _figure(f"{_name(group)}  constant-current Vth at |Vds| {vds:g} V", axis[across], "|Vth| (V)")
    series = {}
    for row in rows:
        if math.isclose(abs(row["vds_v"]), vds, rel_tol=0, abs_tol=1e-9):
            series.setdefault(_key(row[lines]), []).append((row[across], abs(row["vth_v"])))
    for colour, (value, points) in zip(_colours(len(series)), sorted(series.items())):
        x, y = zip(*sorted(points))
        axes.plot(x, y, color=colour, marker="o", label=legend[lines].format(value))
    _save(figure, axes, path, written)


# ----------------------------------------------------------------------------
# All groups
# ----------------------------------------------------------------------------
def write(iv_rows, vth_rows, folder):
    """Id-Vg, Id-Vd and Vth plots of every group as PNG files in folder; returns their paths."""
    iv_rows = require(iv_rows, IV_COLUMNS, "device_iv")
    vth_rows = require(vth_rows, VTH_COLUMNS, "device_vth")
    folder = _folder(folder)

    at_temp = [row for row in iv_rows if math.isclose(row["temp_c"], PLOT_TEMP, rel_tol=0, abs_tol=1e-9)]
    written = []
    for group in sorted({_group(row) for row in iv_rows}):
        name = _name(group)
        curves = [row for row in at_temp if _group(row) == group]
        id_vg = [row for row in curves if row["sweep"] == "id_vg"]
        id_vd = [row for row in curves if row["sweep"] == "id_vd" and _key(row["l_um"]) == group[2]]
        vth = [row for row in vth_rows if _group(row) == group and row["method"] == "constant_current"]
        for label, found in ((f"Id-Vg rows at {PLOT_TEMP:g} C", id_vg),
                             (f"Id-Vd rows at the drawn length and {PLOT_TEMP:g} C", id_vd),
                             ("constant-current Vth rows", vth)):
            if not found:
                raise OnqritError(f"plots: group {name} has no {label}")

        _id_vg(group, id_vg, folder / f"{name}_id_vg.png", written)
        _id_vd(group, id_vd, folder / f"{name}_id_vd.png", written)
        _vth(group, vth, "l_um", "temp_c", folder / f"{name}_vth_l.png", written)
        _vth(group, vth, "temp_c", "l_um", folder / f"{name}_vth_temp.png", written)
    return written


# ----------------------------------------------------------------------------
# Mismatch samples
# ----------------------------------------------------------------------------
def _histogram(values, title, xlabel, path, written):
    figure, axes = _figure(title, xlabel, "samples")
    axes.hist(values, bins=max(5, int(math.sqrt(len(values)))), color=_colours(1)[0], label=f"{len(values)} samples")
    _save(figure, axes, path, written)


def write_samples(found, folder):
    """Histograms of Qcrit per case, and of write delays and leakage per supply point; returns their paths."""
    folder = _folder(folder)
    written = []
    for row in found.moments:
        values = [sample["qcrit_fc"] for sample in found.samples
                  if sample["point"] == row["point"] and sample["case"] == row["case"] and sample["status"] == "ok"]
        if values:
            _histogram(values, f"Qcrit of {row['case']} at {row['vdd_v']:g} V", "Qcrit (fC)",
                       folder / f"qcrit_{row['point']}_{row['case']}.png", written)
    columns = (("write0_delay_ps", "write-0 delay (ps)"), ("write1_delay_ps", "write-1 delay (ps)"),
               ("leak_q1_total_pw", "leakage, Q = 1, total (pW)"), ("leak_q0_total_pw", "leakage, Q = 0, total (pW)"))
    for point in sorted({row["point"] for row in found.timing}):
        rows = [row for row in found.timing if row["point"] == point and row["status"] == "ok"]
        for column, label in columns:
            values = [row[column] for row in rows]
            if values:
                _histogram(values, f"{label} at {point}", label, folder / f"{column}_{point}.png", written)
    return written


# ----------------------------------------------------------------------------
# Upset probability
# ----------------------------------------------------------------------------
def write_fits(found, folder):
    """P(Q) of every fitted case with its fit, and the direct counts; returns the paths."""
    from onqrit import fit

    folder = _folder(folder)
    written = []
    for (point, case), fitted in sorted(found.fits.items()):
        figure, axes = _figure(f"P(Q) of {case} at {point}", "Q (fC)", "upset probability")
        axes.step(fitted.levels, fitted.shares, where="post", color=_colours(1)[0],
                  label=f"{fitted.count} samples")
        charges = fitted.levels
        axes.plot(charges, fit.upset_probability(numpy.asarray(charges), fitted.mu_fit, fitted.sigma_fit), color="black",
                  label=f"fit, mu {fitted.mu_fit:.4g} fC, sigma {fitted.sigma_fit:.3g} fC")
        counted = [row for row in found.direct if row["point"] == point and row["case"] == case and row["samples"]]
        if counted:
            axes.plot([row["charge_fc"] for row in counted], [row["upsets"] / row["samples"] for row in counted],
                      "o", color="tab:red", label="direct strikes")
        _save(figure, axes, folder / f"upset_probability_{point}_{case}.png", written)
    return written


# ----------------------------------------------------------------------------
# Sensitivity sweeps
# ----------------------------------------------------------------------------
def write_sweeps(found, folder):
    """Qcrit over the sweep of each swept case's restoring device, with the fitted line; returns the paths."""
    from onqrit import sensitivity

    folder = _folder(folder)
    written = []
    rows = sensitivity.sweep_rows(found)
    units = {"length": ("relative change of length", 1.0), "vth": ("change of |vth0| (mV)", 1e3)}
    for item in found.cases:
        for design_name, (label, scale) in units.items():
            chosen = [row for row in rows if (row["point"], row["case"], row["design"]) ==
                      (item.point, item.case.name, design_name) and row["kind"] in ("sweep", "centre")]
            if not any(row["kind"] == "sweep" for row in chosen):
                continue
            devices = "+".join(found.factors[index].device for index in item.rest)
            figure, axes = _figure(f"{item.case.name} at {item.point}: sweep of {devices}", label, "Qcrit (fC)")
            passing = [row for row in chosen if row["qcrit_fc"] is not None]
            axes.plot([row["shift"] * scale for row in passing], [row["qcrit_fc"] for row in passing], "o",
                      color=_colours(1)[0], label="ngspice")
            fitted = [row for row in chosen if row["predicted_fc"] is not None]
            if fitted:
                axes.plot([row["shift"] * scale for row in fitted], [row["predicted_fc"] for row in fitted], "-",
                          color="black", label="fitted model")
            _save(figure, axes, folder / f"sweep_{design_name}_{item.point}_{item.case.name}.png", written)
    return written


def write_playback(found, folder):
    """Error histogram of every playback point, and prediction against direct value per case; returns the paths."""
    from onqrit import playback

    folder = _folder(folder)
    written = []
    counts, errors = playback.histogram(found)
    if errors:
        figure, axes = _figure("Playback error of every converged point", "(prediction - direct) / direct (%)",
                               "points")
        edges = playback.HISTOGRAM_EDGES
        low, high = min(edges[0], math.floor(min(errors))), max(edges[-1], math.ceil(max(errors)))
        axes.hist(errors, bins=numpy.arange(low, high + 1), color=_colours(1)[0], label="points")
        for index, limit in enumerate((-100 * playback.BOUND_REL, 100 * playback.BOUND_REL)):
            axes.axvline(limit, color="black", linestyle="--",
                         label=f"{100 * playback.BOUND_REL:g}% of the direct value" if index else None)
        _save(figure, axes, folder / "playback_error.png", written)

    kinds = [kind for kind, _ in playback.KINDS]
    colours = dict(zip(kinds, _colours(len(kinds))))
    for item in found.cases:
        if not item.judged:
            continue
        figure, axes = _figure(f"{item.case.name} at {item.point}: playback", "direct Qcrit (fC)",
                               "predicted Qcrit (fC)")
        for kind in kinds:
            names = [point.name for point in item.points if point.kind == kind and point.name in item.judged]
            axes.plot([item.measured[name].qcrit_fc for name in names], [item.predictions[name] for name in names],
                      "o", color=colours[kind], label=kind.replace("_", "-"))
        values = [item.measured[name].qcrit_fc for name in item.judged]
        line = numpy.linspace(min(values), max(values), 2)
        axes.plot(line, line, "-", color="black", label="equal")
        _save(figure, axes, folder / f"playback_{item.point}_{item.case.name}.png", written)
    return written
