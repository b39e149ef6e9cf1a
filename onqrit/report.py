# ----------------------------------------------------------------------------
# report.py  Short committed report of one study run
# ----------------------------------------------------------------------------
import math
from pathlib import Path

import statistics

from onqrit import design, fit, montecarlo, playback, runner, sensitivity, shifts, variance


def _number(value, digits=4):
    return "" if value is None else f"{value:.{digits}g}"


REPORT_TEMP_C = 25.0
MAX_GM = "max_gm"
CONSTANT_CURRENT = "constant_current"


def _group(row):
    return (row["model"], row["w_um"], row["netlist_l_um"])


def _columns(vth_rows):
    """(method, |Vds|) pairs of the table, constant current first, low |Vds| first."""
    found = {(row["method"], abs(row["vds_v"])) for row in vth_rows}
    return sorted(found, key=lambda pair: (pair[0] != CONSTANT_CURRENT, pair[1]))


def _label(method, vds):
    return f"{'Constant current' if method == CONSTANT_CURRENT else 'Max gm'} at {vds:g} V"


def device_lines(vth_rows):
    """Vth at 25 C per length, and the spread of each Vth over length and temperature."""
    columns = _columns(vth_rows)
    lines = [
        "",
        "## 2. Device Vth",
        "",
        f"The table gives the Vth of every device group at {REPORT_TEMP_C:g} C for each length, by the constant "
        "current of 100 nA x W/L and by the maximum of gm, at the |Vds| named in the column. A pfet's values are "
        "negative. A flag marks a length outside the bin that the netlist length binds.",
        "",
        "| Model | W (um) | Netlist L (um) | L (um) | " + " | ".join(f"{_label(*pair)} (V)" for pair in columns)
        + " | Flag |",
        "|---|---|---|---|" + "---|" * len(columns) + "---|",
    ]
    values = {(_group(row), row["l_um"], row["temp_c"], row["method"], abs(row["vds_v"])): row for row in vth_rows}
    groups = sorted({_group(row) for row in vth_rows})
    for group in groups:
        lengths = sorted({row["l_um"] for row in vth_rows if _group(row) == group})
        for length in lengths:
            found = [values.get((group, length, REPORT_TEMP_C, *pair)) for pair in columns]
            flags = sorted({row["flag"] for row in found if row and row["flag"]})
            lines.append(f"| {group[0]} | {group[1]:g} | {group[2]:g} | {length:g} | "
                         + " | ".join(_number(row["vth_v"]) if row else "" for row in found)
                         + f" | {'; '.join(flags)} |")

    lines += [
        "",
        f"The spread below is the range of each Vth over the lengths at {REPORT_TEMP_C:g} C and over the "
        "temperatures at the netlist length, in mV, taken over the rows without an extrapolation flag. The "
        "flagged rows are left out of it and counted in the last column. A group with one length has no spread "
        "over length.",
        "",
        "| Model | W (um) | Netlist L (um) | Vth | Over length (mV) | Over temperature (mV) | Temperatures (C) "
        "| Flagged rows left out |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for group in groups:
        for method, vds in columns:
            chosen = [row for row in vth_rows
                      if _group(row) == group and row["method"] == method and abs(row["vds_v"]) == vds]
            if not chosen:
                continue
            plain = [row for row in chosen if not row["extrapolated"]]
            by_length = [row["vth_v"] for row in plain if row["temp_c"] == REPORT_TEMP_C]
            by_temp = [row["vth_v"] for row in plain if row["l_um"] == group[2]]
            temps = sorted({row["temp_c"] for row in plain if row["l_um"] == group[2]})
            spread = [_number(1e3 * (max(values) - min(values)), 3) if len(values) > 1 else ""
                      for values in (by_length, by_temp)]
            shown = f"{temps[0]:g} to {temps[-1]:g}" if temps else ""
            lines.append(f"| {group[0]} | {group[1]:g} | {group[2]:g} | {_label(method, vds)} | {spread[0]} | "
                         f"{spread[1]} | {shown} | {len(chosen) - len(plain)} |")
    return lines


def _spread(values, digits=4):
    """Mean, standard deviation, least and greatest, as table cells."""
    if not values:
        return "| | | | "
    sigma = statistics.stdev(values) if len(values) > 1 else None
    return (f"{_number(statistics.fmean(values), digits)} | {_number(sigma, 3)} | {_number(min(values), digits)} | "
            f"{_number(max(values), digits)} ")


def montecarlo_lines(found, manifest, leakage_rows):
    """Moments per case, failures, direct strikes, write and leakage spread, and the stage's cost."""
    lines = [
        "",
        "## 7. Monte Carlo critical charge",
        "",
        f"Each sample draws the kit's mismatch through its tt_mm section with its own seed "
        f"({min(manifest['seeds'])} to {max(manifest['seeds'])}). The table gives the moments of Qcrit over the "
        "passing samples of each case, with the standard deviation over N - 1 and the adjusted skewness G1. "
        "A failed sample case has no value and is left out of the moments.",
        "",
        "| Point | VDD (V) | Case | Passing | Failed | Mean (fC) | Sigma (fC) | Sigma/mu | Skewness |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for row in found.moments:
        lines.append(f"| {row['point']} | {row['vdd_v']:.2f} | {row['case']} | {row['passing']} | {row['failed']} | "
                     f"{_number(row['mean_fc'], 5)} | {_number(row['sigma_fc'], 4)} | "
                     f"{_number(row['sigma_over_mu'], 4)} | {_number(row['skewness'], 3)} |")

    failed = [row for row in found.samples if row["status"] != "ok"]
    lines += ["", "Failed sample cases, by reason:", ""]
    if failed:
        reasons = {}
        for row in failed:
            key = (row["point"], row["case"], row["reason"].split(":")[0])
            reasons[key] = reasons.get(key, 0) + 1
        lines += ["| Point | Case | Reason | Count |", "|---|---|---|---|"]
        lines += [f"| {point} | {case} | {reason} | {count} |" for (point, case, reason), count in sorted(reasons.items())]
    else:
        lines.append("None.")

    lines += [
        "",
        "Window doublings per supply point: the sample cases whose window was doubled at least once, and those "
        "that failed as unsettled after the second doubling.",
        "",
        "| Point | Sample cases | Doubled | Unsettled |",
        "|---|---|---|---|",
    ]
    for point in _points(found.samples):
        rows = [row for row in found.samples if row["point"] == point]
        doubled = sum(1 for row in rows if (row["doublings"] or 0) > 0)
        unsettled = sum(1 for row in rows if row["reason"].startswith("unsettled"))
        lines.append(f"| {point} | {len(rows)} | {doubled} | {unsettled} |")

    lines += [
        "",
        "Direct strikes of the NMOS hit on Q at 0.9, 1.0 and 1.1 times its nominal Qcrit, counted over the "
        "samples whose deck ran: upsets, and strikes still moving after the last window.",
        "",
        "| Point | Samples | Upsets at 0.9 | Upsets at 1.0 | Upsets at 1.1 | Unsettled |",
        "|---|---|---|---|---|---|",
    ]
    for point in _points(found.samples):
        columns = montecarlo.DIRECT_COLUMNS
        rows = [row for row in found.samples if row["point"] == point and row[columns[0]] is not None]
        counts = [sum(1 for row in rows if row[column] == 1) for column in columns]
        stuck = sum(1 for row in rows for column in columns if row[column] == 2)
        lines.append(f"| {point} | {len(rows)} | {counts[0]} | {counts[1]} | {counts[2]} | {stuck} |")

    lines += [
        "",
        "## 8. Write delays and hold leakage of the samples",
        "",
        "Each cell gives the mean, standard deviation, least and greatest value over the samples whose figures "
        "passed. Leakage is the power of the supply, the four bitlines and the two hold sources with both storage "
        "nodes held at the rails, at gmin 1e-18, which its rerun at 1e-19 matched within 1%. The core figure "
        "leaves out the port 1 taps.",
        "",
        "| Point | Figure | Mean | Sigma | Least | Greatest |",
        "|---|---|---|---|---|---|",
    ]
    figures = (("write0_delay_ps", "write-0 delay (ps)"), ("write1_delay_ps", "write-1 delay (ps)"),
               ("leak_q1_total_pw", "leakage Q = 1, total (pW)"), ("leak_q1_core_pw", "leakage Q = 1, core (pW)"),
               ("leak_q0_total_pw", "leakage Q = 0, total (pW)"), ("leak_q0_core_pw", "leakage Q = 0, core (pW)"))
    for point in _points(found.timing):
        rows = [row for row in found.timing if row["point"] == point]
        for column, label in figures:
            values = [row[column] for row in rows if row[column] is not None]
            lines.append(f"| {point} | {label} | {_spread(values)}|")
    failed = [row for row in found.timing if row["status"] != "ok"]
    if failed:
        lines += ["", "Samples whose write or leakage figures failed:", ""]
        lines += [f"- sample {row['sample']} at {row['point']}: {row['reason']}" for row in failed]

    lines += [
        "",
        "The hold leakage of the nominal cell (section tt, no mismatch) is checked against the sum of the off "
        "currents of the device tables at the same biases and gmin, taps included, with the fixed 1e-14 A of "
        "each reverse-biased junction of a device at Vds = 0. The bound is 25%.",
        "",
        "| Point | State | Cell total (fW) | Table total (fW) | Total (%) | Cell core (fW) | Table core (fW) "
        "| Core (%) | Status |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for row in leakage_rows:
        lines.append(f"| {row['point']} | {row['state']} | {_number(row['cell_total_w'] * 1e15, 6)} | "
                     f"{_number(row['device_total_w'] * 1e15, 6)} | {row['total_pct']:+.3f} | "
                     f"{_number(row['cell_core_w'] * 1e15, 6)} | {_number(row['device_core_w'] * 1e15, 6)} | "
                     f"{row['core_pct']:+.3f} | {row['status']} |")

    transients = [row["transients"] for row in found.samples if row["transients"] is not None]
    lines += [
        "",
        "## 9. Transients of the Monte Carlo stage",
        "",
        f"The stage ran {len(found.results)} sample decks. Each sample case costs its bracket moves, its halvings, "
        "two timestep reruns and any window doublings. The figure reads mean, standard deviation, least and "
        "greatest.",
        "",
        "| Figure | Value |",
        "|---|---|",
        f"| Transients per sample case | {_spread(transients, 3).replace(' | ', ', ').strip()} |",
    ]
    return lines


def montecarlo_cost_lines(found, manifest):
    """Run now or from the cache, loading and wall time of the sample decks, which change from run to run."""
    ran = [result for result in found.results if not result.cached]
    loading = [runner.load_seconds(result.folder) for result in found.results]
    loading = [value for value in loading if value is not None]
    return [
        "",
        "## 2. Cost of the Monte Carlo stage",
        "",
        "The figures below come from the runs of this stage. A run taken from the cache counts with the times "
        "of the run that made it. Each spread reads mean, standard deviation, least and greatest.",
        "",
        "| Figure | Value |",
        "|---|---|",
        f"| Sample decks (run now, from the cache) | {len(found.results)} ({len(ran)}, {len(found.results) - len(ran)}) |",
        f"| Netlist loading per deck (s) | {_spread(loading, 3).replace(' | ', ', ').strip()} |",
        f"| Seconds per sample deck | {_spread([result.seconds for result in found.results], 3).replace(' | ', ', ').strip()} |",
        f"| Stage wall time (s) | {manifest['stage_seconds'].get('montecarlo', '')} |",
    ]


def fit_lines(found):
    """Fitted mu and sigma against the sample moments, and the direct counts against the fit."""
    lines = [
        "",
        "## 10. Upset-probability fit",
        "",
        f"P(Q) is the share of passing samples whose final bracket lies wholly below Q, on {fit.LEVELS} levels over "
        f"the mean plus and minus {fit.SPAN_SIGMAS:g} sigma. lmfit fits Equation III.2 of Kou's thesis to it by "
        "least squares with binomial weights from the sample moments. A fit more than "
        f"{fit.AGREEMENT_PCT:g}% from the sample mean or sigma is a miss, and its fitted values are not written.",
        "",
        "| Point | VDD (V) | Case | Passing | Mean (fC) | Fitted mu (fC) | mu (%) | Sigma (fC) | Fitted sigma (fC) "
        "| Sigma (%) | Sigma/mu | Status |",
        "|---|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for row in found.stats:
        lines.append(f"| {row['point']} | {row['vdd_v']:.2f} | {row['case']} | {row['passing']} | "
                     f"{_number(row['mean_fc'], 5)} | {_number(row['fit_mu_fc'], 5)} | "
                     f"{_number(row['mu_disagreement_pct'], 3)} | {_number(row['sigma_fc'], 4)} | "
                     f"{_number(row['fit_sigma_fc'], 4)} | {_number(row['sigma_disagreement_pct'], 3)} | "
                     f"{_number(row['sigma_over_mu'], 4)} | {row['fit_status']} |")
    if found.direct:
        lines += [
            "",
            "The direct strikes of every passing sample are counted against the exact binomial region of the "
            f"fitted P(Q) at their charge, at a family-wise level of {100 * fit.FAMILY_LEVEL:g}% over the "
            f"{fit.DIRECT_POINTS} points.",
            "",
            "| Point | Case | Charge (x nominal) | Charge (fC) | Samples | Upsets | Fitted P | Region | Status |",
            "|---|---|---|---|---|---|---|---|---|",
        ]
        for row in found.direct:
            region = "" if row["low"] is None else f"{row['low']} to {row['high']}"
            lines.append(f"| {row['point']} | {row['case']} | {row['factor']:g} | {_number(row['charge_fc'], 5)} | "
                         f"{row['samples']} | {row['upsets']} | {_number(row['fit_p'], 3)} | {region} | "
                         f"{row['status']} |")
    return lines


def sensitivity_lines(found, shift_rows, name):
    """Coefficients of every case, the delvto mapping, the one-at-a-time check and the sweeps."""
    generators = ", ".join(f"{letter} = {word}" for letter, word in design.GENERATORS.items())
    lines = [
        "",
        "## 11. Sensitivity coefficients",
        "",
        "Each case is fitted as Qcrit = K sum(a_i dL_i) + C on length and Qcrit = K sum(b_i dVth_i) + C on "
        "threshold, with K its nominal Qcrit, dL_i the relative change of length and dVth_i the change of the "
        "magnitude of the model's vth0 in volts, so a positive shift weakens a device of either kind. The "
        f"designs are the 2^(10-5) fractional factorial of resolution {design.resolution()} ({generators}) at "
        f"{100 * (1 - sensitivity.LENGTH_STEP):g}% and {100 * (1 + sensitivity.LENGTH_STEP):g}% of drawn length "
        f"and at plus and minus {found.vth_sigmas:g} sigma_vth0, each with its centre point, fitted by ordinary "
        "least squares. Every point is bisected in a tt session from "
        f"{montecarlo.BRACKET_LOW:g} and {montecarlo.BRACKET_HIGH:g} times the nominal Qcrit of its case.",
        "",
        "The kit draws the mismatch of these models into each instance's own model copy of vth0. The table "
        "below gives each model's route, the kit's slope of that draw, and the measured mapping of delvto onto "
        "the magnitude of the constant-current Vth at |Vds| = 0.05 V, from delvto of plus and minus "
        f"{shifts.SHIFT_V * 1e3:g} mV. Every shift is applied as delvto with that sign, added to the delvto that "
        "the instance carries in tt, and read back. The route error is the largest difference of |Vth| between "
        "delvto and the same move of the model copy's vth0.",
        "",
        "| Model | Kind | Route | Slope (V um) | \\|Vth\\| (V) | Sign | Factor | Route error (mV) | Run |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for row in shift_rows:
        lines.append(f"| {row['model']} | {row['kind']} | {row['route']} | {row['slope_v_um']:g} | "
                     f"{row['vth_v']:.4f} | {row['sign']:+d} | {row['factor']:.4f} | "
                     f"{row['route_error_mv']:.4f} | {row['run']} |")

    lines += [
        "",
        "The factors are the core devices below, found by role. sigma_vth0 is the kit's slope divided by "
        "sqrt(L W mult), evaluated at run time.",
        "",
        "| Device | Role | Node | Model | sigma_vth0 (mV) |",
        "|---|---|---|---|---|",
    ]
    for factor in found.factors:
        lines.append(f"| {factor.device} | {factor.role} | {factor.node} | {factor.model} | "
                     f"{factor.sigma_v * 1e3:.2f} |")

    for item in found.cases:
        where = f"{item.case.name} at {item.point} ({item.vdd_v:.2f} V)"
        lines += ["", f"### {where}", ""]
        if len(item.fits) < len(sensitivity.DESIGNS):
            left = ", ".join(name for name in sensitivity.DESIGNS if name not in item.fits)
            lines += [f"No coefficients of the {left} design, because a design point failed.", ""]
        if not item.fits:
            continue
        length, vth = item.fits.get("length"), item.fits.get("vth")
        parts = [f"K = {_number(item.k_fc, 5)} fC"]
        if length:
            parts.append(f"C = {_number(length.c_fc, 5)} fC on length (largest residual "
                         f"{_number(length.residual_max, 3)} fC, run {item.runs['length']})")
        if vth:
            parts.append(f"C = {_number(vth.c_fc, 5)} fC on threshold (largest residual "
                         f"{_number(vth.residual_max, 3)} fC, run {item.runs['vth']})")
        lines += [", ".join(parts) + ". The change columns give K c_i times the design step, in fC.", "",
                  "| Device | Role | a_i | Change on L (fC) | b_i (1/V) | Change on Vth (fC) | Restoring |",
                  "|---|---|---|---|---|---|---|"]
        for index, factor in enumerate(found.factors):
            cells = []
            for fitted, design_name in ((length, "length"), (vth, "vth")):
                if fitted is None:
                    cells += ["", ""]
                    continue
                coefficient = fitted.coefficients[index]
                cells += [f"{coefficient:.4f}",
                          f"{fitted.k_fc * coefficient * factor.step(design_name, found.vth_sigmas):+.4f}"]
            lines.append(f"| {factor.device} | {factor.role} | {' | '.join(cells)} | "
                         f"{'yes' if index in item.rest else ''} |")

    flagged = {}
    for row in sensitivity.fit_rows(found):
        if row["extrapolated"]:
            flagged.setdefault(row["flag"], set()).add(row["device"])
    if flagged:
        groups = "; ".join(f"{', '.join(sorted(names))} ({flag})" for flag, names in sorted(flagged.items()))
        lines += ["", "A length outside the bin that the netlist length binds is model extrapolation. These length "
                  f"coefficients rest on such points and are flagged in sensitivity_fit.csv: {groups}."]
    lines += [
        "",
        "The one-at-a-time check moves the restoring device alone (both fingers of a pull-down together) to its "
        f"two design levels ({100 * sensitivity.LENGTH_STEP:g}% of length, {found.vth_sigmas:g} sigma_vth0). Its "
        "finite difference must agree with the fitted K a_i or K b_i, fingers summed, "
        f"within {100 * sensitivity.OAT_TOLERANCE:g}% with the same sign, and the weaker device must give the "
        "lower Qcrit. Both columns are in fC per unit of shift (per relative length, per volt).",
        "",
        "| Point | Case | Design | Devices | Difference | Fit | Error (%) | Status |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for row in sensitivity.check_rows(found):
        lines.append(f"| {row['point']} | {row['case']} | {row['design']} | {row['devices']} | "
                     f"{row['difference_fc']:.4f} | {row['fitted_fc']:.4f} | {row['error_pct']:.2f} | "
                     f"{'pass' if row['passed'] else 'miss: ' + row['reason']} |")

    sweeps = [row for row in sensitivity.sweep_rows(found) if row["kind"] in ("sweep", "centre")]
    swept = sorted({(row["point"], row["case"]) for row in sweeps if row["kind"] == "sweep"})
    if swept:
        lines += [
            "",
            "The curvature sweeps move the restoring device alone over 7 steps, from -3 to +3 sigma_vth0 and from "
            f"{100 * (1 - sensitivity.LENGTH_STEP):g}% to {100 * (1 + sensitivity.LENGTH_STEP):g}% of its length. "
            f"The fitted column is the linear model at the same point. Plots are in build/plots/{name}/.",
            "",
            "| Point | Case | Design | Step | Shift | Qcrit (fC) | Fitted (fC) | Difference (%) |",
            "|---|---|---|---|---|---|---|---|",
        ]
        for row in sweeps:
            if (row["point"], row["case"]) not in swept:
                continue
            shift = f"{row['shift']:+.3f}" if row["design"] == "length" else f"{row['shift'] * 1e3:+.2f} mV"
            difference = (100 * (row["qcrit_fc"] - row["predicted_fc"]) / row["predicted_fc"]
                          if row["qcrit_fc"] is not None and row["predicted_fc"] else None)
            lines.append(f"| {row['point']} | {row['case']} | {row['design']} | {row['level']:+d} | {shift} | "
                         f"{_number(row['qcrit_fc'], 5)} | {_number(row['predicted_fc'], 5)} | "
                         f"{_number(difference, 3)} |")

    shares = []
    for row in shift_rows:
        sigmas = {factor.sigma_v for factor in found.factors if factor.model == row["model"]}
        shares += [found.vth_sigmas * sigma / row["vth_v"] for sigma in sigmas]
    share = (f"{100 * min(shares):.1f}% to {100 * max(shares):.1f}%" if len(set(shares)) > 1
             else f"{100 * shares[0]:.1f}%") if shares else "an unmeasured share"
    lines += [
        "",
        "Section III of Ding, Luo and Xie (Impact of Process Variation on Soft Error Vulnerability for Nanometer "
        "VLSI Circuits) found gate length the most important source on a 6T cell at plus and minus 15% of length "
        "against 13% of Vth, and a negative length coefficient for the device that restores the flip. The table "
        "below sets this study's cases beside those findings. The threshold design here moves each device by "
        f"{found.vth_sigmas:g} sigma_vth0, {share} of its |Vth| at |Vds| = 0.05 V, so the two ranges are not "
        "the paper's.",
        "",
        "| Point | Case | Largest on L (fC) | Largest on Vth (fC) | Dominant | Restoring a_i | Paper |",
        "|---|---|---|---|---|---|---|",
    ]
    for item in found.cases:
        largest = sensitivity.dominant(found, item)
        if len(largest) < len(sensitivity.DESIGNS):
            continue
        (l_device, l_change), (v_device, v_change) = largest["length"], largest["vth"]
        dominant = "length" if abs(l_change) > abs(v_change) else "threshold"
        restoring = sum(item.fits["length"].coefficients[index] for index in item.rest)
        agrees = dominant == "length" and restoring < 0
        notes = []
        if dominant != "length":
            notes.append("threshold dominates, unlike the paper")
        notes.append("restoring a_i negative, as in the paper" if restoring < 0
                     else "restoring a_i not negative, unlike the paper")
        lines.append(f"| {item.point} | {item.case.name} | {l_device} {l_change:+.4f} | {v_device} {v_change:+.4f} | "
                     f"{dominant} | {restoring:+.4f} | {'agrees' if agrees else 'differs'}: {', '.join(notes)} |")
    return lines


def playback_lines(found, name):
    """Playback of every case by kind, the gate, the error histogram and the second route."""
    lines = [
        "",
        "## 12. Playback",
        "",
        f"Each case is judged on 30 points that the fit never saw, drawn with PCG64 from seed {found.seed} and the "
        "case's name: 10 two-level points outside the fractional design, 10 points with every factor uniform in its "
        "design range, each kind alternating between the length and the threshold design, and 10 combined points "
        "that draw both. A one-design point is predicted by its design's model. A combined point adds the two "
        "models with one intercept, the mean of the two fitted C. Each point sets every length and every delvto, "
        "reads them back, and is bisected in one of two tt sessions per case from "
        f"{playback.BRACKET_LOW:g} and {playback.BRACKET_HIGH:g} times its prediction. The gate holds the worst "
        f"error of a case to {100 * playback.BOUND_REL:g}% of the direct value or {playback.BOUND_FC:g} fC, "
        "whichever is larger. The ratio is the error divided by that bound.",
        "",
        "| Point | Case | Converged | Worst point | Kind | Predicted (fC) | Direct (fC) | Error (%) | Ratio | "
        "Written | Runs |",
        "|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for item in found.cases:
        runs = ", ".join(item.runs[session] for session in playback.SESSIONS if session in item.runs)
        if item.worst is None:
            lines.append(f"| {item.point} | {item.case.name} | 0 of {len(item.points)} | | | | | | | no | {runs} |")
            continue
        point_name, judged = item.worst
        direct = item.measured[point_name].qcrit_fc
        kind = next(point.kind for point in item.points if point.name == point_name)
        lines.append(f"| {item.point} | {item.case.name} | {len(item.judged)} of {len(item.points)} | {point_name} | "
                     f"{kind} | {item.predictions[point_name]:.5g} | {direct:.5g} | "
                     f"{100 * judged.error_fc / direct:.2f} | {judged.ratio:.3f} | "
                     f"{'yes' if item.written else 'no: ' + item.held_back} | {runs} |")

    for item in found.cases:
        if not item.judged:
            continue
        lines += ["", f"The points of {item.case.name} at {item.point} ({item.vdd_v:.2f} V) give the errors below "
                  "by kind, in % of the direct value, signed as prediction less direct.", "",
                  "| Kind | Design | Points | Mean error (%) | Least (%) | Greatest (%) | Worst ratio |",
                  "|---|---|---|---|---|---|---|"]
        for kind, _ in playback.KINDS:
            for design_name in ("length", "vth", "both"):
                names = [point.name for point in item.points
                         if point.kind == kind and point.design == design_name and point.name in item.judged]
                if not names:
                    continue
                errors = [100 * (item.predictions[point] - item.measured[point].qcrit_fc)
                          / item.measured[point].qcrit_fc for point in names]
                lines.append(f"| {kind} | {design_name} | {len(names)} | {sum(errors) / len(errors):+.2f} | "
                             f"{min(errors):+.2f} | {max(errors):+.2f} | "
                             f"{max(item.judged[point].ratio for point in names):.3f} |")

    counts, errors = playback.histogram(found)
    if errors:
        lines += ["", f"The error histogram of all {len(errors)} converged points is below, in % of the direct "
                  f"value, signed as prediction less direct. The plot is in build/plots/{name}/.", "",
                  "| Error (%) | Points |", "|---|---|"]
        lines += [f"| {label} | {count} |" for label, count in counts]

    route = found.route
    if route is not None:
        lines += [
            "",
            f"The second route bisects point {route.name} of {route.case} at {route.point} again in a deck whose "
            "instance lines carry the point's lengths and whose model copies carry its shifts in vth0 (altermod), "
            "with no alter of a device and no delvto. The first combined point of each case draws its lengths "
            "inside the bins that the drawn lengths bind, and a device whose bin is narrower than a tenth of the "
            "design step keeps its drawn length, so that a netlist can carry the point. The two values must agree "
            "within one resolution step plus the timestep margin e.",
            "",
            "| Point | Case | Playback point | Session (fC) | Second route (fC) | Difference (fC) | Bound (fC) | "
            "Status | Run |",
            "|---|---|---|---|---|---|---|---|---|",
            f"| {route.point} | {route.case} | {route.name} | {_number(route.session_fc, 6)} | "
            f"{_number(route.route_fc, 6)} | {_number(route.difference_fc, 3)} | {_number(route.bound_fc, 3)} | "
            f"{'pass' if route.passed else 'miss: ' + route.reason} | {route.run} |",
        ]
    written = [f"{item.case.name} at {item.point}" for item in found.cases if item.written]
    held = [f"{item.case.name} at {item.point} ({item.held_back})" for item in found.cases if not item.written]
    lines += ["", "sensitivity.csv holds the coefficients of " + (", ".join(written) if written else "no case") + "."]
    if held:
        lines += [f"It leaves out {', '.join(held)}."]
    return lines


# Thesis figures of Chapter III.B, Tables 5 to 8: sigma/mu in % of the
# Vth-only and the Leff-only run at 0.50 V and 1.05 V
THESIS_SPLIT = (("0.50 V", "NMOS hit", 1.05, 0.35), ("0.50 V", "PMOS hit", 1.67, 1.08),
                ("1.05 V", "NMOS hit", 0.63, 0.39), ("1.05 V", "PMOS hit", 0.60, 0.58))
THESIS = ("Impact of Process Variations on Soft Error Sensitivity of 32-nm VLSI Circuits in Near-Threshold Region, "
          "Chapter III.B, Tables 5 to 8")


def variance_lines(found, name):
    """Stage 10: sigma_L per model, the split per case, the paired tox effect, the cross-checks, the replay check
    and the comparison with the thesis."""
    lines = [
        "",
        "## 13. Variance split",
        "",
        f"Each split case runs two tt sessions of {found.count} samples. The Vth-only run replays the first "
        f"{found.count} full Monte Carlo samples: each core device's shift is the vth0 that the full sample read "
        "back from the device's model copy less the tt vth0 of the same instance, which the session reads before "
        "it moves anything. The shift is a change of the signed vth0 and is applied as it is, as the instance's tt "
        "delvto plus the shift turned into delvto by the measured mapping of section 11, and read back. Sample n "
        "of this run is sample n of the full run with its tox mismatch left out, and with the vth0 mismatch of the "
        "non-core devices (taps and drain-only devices) left out too. The Leff-only run draws each core device's "
        f"length from N(0, sigma_L) of its model with PCG64 from seed {found.seed}, the same vectors for every "
        "case, applied by alter and read back. Every sample is bisected from "
        f"{variance.BRACKET_LOW:g} and {variance.BRACKET_HIGH:g} times the Qcrit that the written coefficient "
        "table predicts for its shift vector, and a case that the table does not hold starts from "
        f"{variance.NOMINAL_LOW:g} and {variance.NOMINAL_HIGH:g} times its nominal Qcrit.",
        "",
        f"sigma_L of each model is read at run time from the kit: the bin's lint term and its expression in the "
        f"process statistics of section {found.section}, times the standard deviation of the process parameter, "
        f"times {variance.LINT_SIDES}, because Leff is L less twice lint.",
        "",
        "| Model | lint term | Expression | Parameter | Parameter sigma | sigma_L (nm) |",
        "|---|---|---|---|---|---|",
    ]
    for model, spread in sorted(found.spreads.items()):
        lines.append(f"| {model} | {spread.term} | {spread.expression} | {spread.parameter or 'none'} | "
                     f"{spread.parameter_sigma:g} | {1e3 * spread.sigma_l_um:.3f} |")
    lines += [
        "",
        "The kit has no length mismatch for these devices (their lint_slope is 0), so applying a model's process "
        "spread of length to each transistor independently is an assumption of the project. The kit gives the "
        "pull-ups (sky130_fd_pr__special_pfet_latch) no length spread, so they keep their drawn length in the "
        "Leff-only run.",
    ]

    rows = variance.split_rows(found)
    if rows:
        lines += [
            "",
            "The table gives each run's mean, sigma (N - 1) and variance, and each one's share of the sum of the two "
            "variances, beside the full run's variance over the samples that converged in both it and the "
            "Vth-only run.",
            "",
            "| Point | Case | Run | Passing | Failed | Mean (fC) | Sigma (fC) | Sigma/mu (%) | Variance (fC^2) | "
            "Share | Runs |",
            "|---|---|---|---|---|---|---|---|---|---|---|",
        ]
        for row in rows:
            for run, label in (("vth", "Vth-only"), ("leff", "Leff-only")):
                variance_value, mean = row[f"var_{run}_fc2"], row[f"mean_{run}_fc"]
                sigma = math.sqrt(variance_value) if variance_value is not None else None
                lines.append(f"| {row['point']} | {row['case']} | {label} | {row[f'{run}_passing']} | "
                             f"{row[f'{run}_failed']} | {_number(mean, 5)} | {_number(sigma, 3)} | "
                             f"{_number(100 * sigma / mean if sigma is not None and mean else None, 3)} | "
                             f"{_number(variance_value, 3)} | {_number(row[f'share_{run}'], 3)} | "
                             f"{row[f'run_{run}']} |")
            full = row["var_full_fc2"]
            lines.append(f"| {row['point']} | {row['case']} | full, paired samples | {row['pairs']} | | | "
                         f"{_number(math.sqrt(full) if full is not None else None, 3)} | | {_number(full, 3)} | | |")
        lines += [
            "",
            "The paired tox effect is the full less the Vth-only Qcrit of the same sample. Its 95% t interval is "
            "widened on each side by one resolution step, by which the prediction-based start can move a Vth-only "
            "value. The variance ratio is the full over the Vth-only variance of the same samples, with a paired "
            f"percentile bootstrap interval of {variance.RESAMPLES} resamples (scipy, seed {found.seed}).",
            "",
            "| Point | Case | Pairs | Mean (fC) | SD (fC) | 95% interval (fC) | Step (fC) | Variance ratio | "
            "95% interval |",
            "|---|---|---|---|---|---|---|---|---|",
        ]
        for row in rows:
            if row["tox_mean_fc"] is None:
                lines.append(f"| {row['point']} | {row['case']} | {row['pairs']} | not made | | | | | |")
                continue
            lines.append(f"| {row['point']} | {row['case']} | {row['pairs']} | {row['tox_mean_fc']:+.4f} | "
                         f"{row['tox_sd_fc']:.4f} | {row['tox_low_fc']:+.4f} to {row['tox_high_fc']:+.4f} | "
                         f"{row['resolution_fc']:.4f} | {row['ratio']:.3f} | {row['ratio_low']:.3f} to "
                         f"{row['ratio_high']:.3f} |")
        lines += [
            "",
            "The cross-checks evaluate the written b_i model on the Vth-only shift vectors and the a_i model on the "
            "Leff-only vectors. The standard deviation of the predictions must agree with that of the simulated "
            f"values within {100 * variance.SIGMA_REL:g}%, and their correlation must be at least "
            f"{variance.CORRELATION:g}.",
            "",
            "| Point | Case | Run | Sigma predicted (fC) | Sigma simulated (fC) | Ratio | Correlation | Status |",
            "|---|---|---|---|---|---|---|---|",
        ]
        for row in rows:
            for run, label in (("vth", "Vth-only"), ("leff", "Leff-only")):
                lines.append(f"| {row['point']} | {row['case']} | {label} | "
                             f"{_number(row[f'{run}_sd_predicted_fc'], 4)} | {_number(row[f'{run}_sd_simulated_fc'], 4)} | "
                             f"{_number(row[f'{run}_sd_ratio'], 4)} | {_number(row[f'{run}_correlation'], 4)} | "
                             f"{row[f'{run}_check']} |")
        lines += [
            "",
            "The replay check bisects the first Vth-only sample whose restoring device moved |vth0| by more than "
            f"{variance.REPLAY_SIGMAS:g} sigma (the mean of a pull-down's fingers) again, in a tt deck in which every "
            "core instance's own model copy has the full sample's read-back vth0 written into it by altermod, with "
            "no sign conversion and no delvto. The two values must agree within one resolution step plus the "
            "timestep margin e.",
            "",
            "| Point | Case | Sample | Vth-only (fC) | Model copies (fC) | Difference (fC) | Bound (fC) | Status | "
            "Run |",
            "|---|---|---|---|---|---|---|---|---|",
        ]
        for row in rows:
            sample = "" if row["replay_sample"] is None else f"s{row['replay_sample']:04d}"
            lines.append(f"| {row['point']} | {row['case']} | {sample} | {_number(row['replay_vth_only_fc'], 6)} | "
                         f"{_number(row['replay_route_fc'], 6)} | {_number(row['replay_difference_fc'], 3)} | "
                         f"{_number(row['replay_bound_fc'], 3)} | {row['replay_status']} | {row['run_replay']} |")

        lines += ["", f"The thesis ({THESIS}) finds that Vth variation spreads Qcrit more than Leff variation at both "
                  "its supplies, on a 32 nm cell with its own spreads:", "",
                  "| Supply | Hit | Vth-only sigma/mu (%) | Leff-only sigma/mu (%) |", "|---|---|---|---|"]
        lines += [f"| {supply} | {hit} | {vth:.2f} | {leff:.2f} |" for supply, hit, vth, leff in THESIS_SPLIT]
        found_lines = []
        for row in rows:
            if row["var_vth_fc2"] is None or row["var_leff_fc2"] is None:
                continue
            larger = "Vth" if row["var_vth_fc2"] > row["var_leff_fc2"] else "Leff"
            agrees = "as the thesis finds" if larger == "Vth" else "unlike the thesis"
            found_lines.append(f"- {row['case']} at {row['point']} ({row['vdd_v']:.2f} V): the Vth-only run holds "
                               f"{100 * row['share_vth']:.1f}% of the summed variance and the Leff-only run "
                               f"{100 * row['share_leff']:.1f}%, so {larger} variation dominates, {agrees}.")
        if found_lines:
            lines += ["", "This run finds:", "", *found_lines]
    return lines


def _points(rows):
    return [point for point in ("nt", "mid", "nom") if any(row["point"] == point for row in rows)]


def text(name, manifest, supply_rows, write_rows, qcrit_rows, vth_rows=(), samples=None, leakage_rows=None,
         statistics=None, shift_rows=(), coefficients=None, replayed=None, split=None):
    lines = [
        f"# Onqrit run {name}",
        "",
        f"Generated by onqrit {manifest['onqrit']} (report.py, code digest {manifest['code_digest']}) "
        f"from study {manifest['study']} (digest {manifest['study_digest']}), ngspice {manifest['ngspice']}, "
        f"kit fingerprint {manifest['kit_fingerprint']}. Tables are in build/results/{name}/.",
        "",
        "## 1. Supplies",
        "",
        "The supply points below come from the macro's Liberty header and the project's own Vth table.",
        "",
        "| Point | VDD (V) | Rule | Simulated |",
        "|---|---|---|---|",
    ]
    for row in supply_rows:
        lines.append(f"| {row['point']} | {row['vdd_v']:.2f} | {row['rule']} | "
                     f"{'yes' if row['simulated'] else 'no'} |")

    if vth_rows:
        lines += device_lines(vth_rows)

    lines += [
        "",
        "## 3. Write and regeneration",
        "",
        "Each write delay runs from the wordline crossing VDD/2 to Q crossing VDD/2, after the opposite "
        "state was written. tau_r is fitted to the growth of the pair released 1 mV from the balance point.",
        "",
        "| Point | VDD (V) | Write 0 (ps) | Write 1 (ps) | Write window (ps) | tau_r (ps) | Node C (fF) | Run |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for row in write_rows:
        lines.append(f"| {row['point']} | {row['vdd_v']:.2f} | {row['write0_delay_ps']:.4g} | "
                     f"{row['write1_delay_ps']:.4g} | {row['write_window_ps']:.4g} | {row['tau_r_ps']:.4g} | "
                     f"{row['node_cap_ff']:.4g} | {row['run']} |")

    lines += [
        "",
        "## 4. Nominal critical charge",
        "",
        "Each value below is the middle of the final bisection bracket. The uncertainty is the half "
        "bracket plus the timestep margin.",
        "",
        "| Point | VDD (V) | Temp (C) | Case | Status | Qcrit (fC) | Uncertainty (fC) | Charge error (%) | Run |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for row in qcrit_rows:
        lines.append(
            f"| {row['point']} | {row['vdd_v']:.2f} | {row['temp_c']:g} | {row['case']} | {row['status']} | "
            f"{_number(row['qcrit_fc'], 5)} | {_number(row['uncertainty_fc'], 2)} | "
            f"{_number(row['charge_error_pct'], 2)} | {row['run']} |")
        if row["flag"]:
            lines.append(f"| | | | | flag: {row['flag']} | | | | |")

    lines += [
        "",
        "## 5. Struck node peaks at the timestep check",
        "",
        "The hold peak comes from the timestep check's run at q_lo (1 - e) and the upset peak from its run at "
        "q_hi (1 + e), each as the hit-side extreme of the struck node from the strike to the end of the window, "
        "which is the minimum for an NMOS hit and the maximum for a PMOS hit.",
        "",
        "| Point | VDD (V) | Case | Status | Hold peak (V) | Upset peak (V) | Run |",
        "|---|---|---|---|---|---|---|",
    ]
    for row in qcrit_rows:
        lines.append(f"| {row['point']} | {row['vdd_v']:.2f} | {row['case']} | {row['status']} | "
                     f"{_number(row['hold_peak_v'])} | {_number(row['upset_peak_v'])} | {row['run']} |")

    lines += [
        "",
        "## 6. Transients per case",
        "",
        "Each case costs its bracket moves, its halvings, two timestep reruns and any window doublings. "
        "The floor is the halvings that the bracket at the start of halving needs, log2(span / resolution), "
        "after the one parse that the deck shares among its cases.",
        "",
        "| Point | Case | Transients | Moves | Halvings | Floor | Reruns |",
        "|---|---|---|---|---|---|---|",
    ]
    for row in qcrit_rows:
        lines.append(f"| {row['point']} | {row['case']} | {row['transients']} | {row['moves']} | "
                     f"{row['halvings']} | {'' if row['floor_halvings'] is None else row['floor_halvings']} | "
                     f"{row['reruns']} |")

    if samples is not None:
        lines += montecarlo_lines(samples, manifest, leakage_rows or [])

    if statistics is not None:
        lines += fit_lines(statistics)

    if coefficients is not None:
        lines += sensitivity_lines(coefficients, shift_rows, name)

    if replayed is not None:
        lines += playback_lines(replayed, name)

    if split is not None:
        lines += variance_lines(split, name)

    misses = [row for row in qcrit_rows if row["status"] != "ok"]
    lines += ["", "## 14. Misses", ""]
    if misses:
        lines.append("The nominal cases below failed and have no value.")
        lines.append("")
        lines += [f"- {row['point']} {row['case']}: {row['status']}" for row in misses]
    else:
        lines.append("No nominal case failed.")
    for row in leakage_rows or []:
        if row["status"] != "ok":
            lines += ["", f"- leakage cross-check: {row['reason']}"]
    stages = (
        (samples, montecarlo.misses, "Cases with more than 2% failed samples stand in signoff/pending as below.",
         "No Monte Carlo case failed in more than 2% of its samples."),
        (statistics, fit.misses, "The fits and direct counts below miss and stand in signoff/pending.",
         "Every fit agrees with its sample moments, and every direct count lies in its region."),
        (coefficients, sensitivity.misses, "The sensitivity points and checks below miss and stand in "
         "signoff/pending.", "Every sensitivity point converged, and every one-at-a-time check passed."),
        (replayed, playback.misses, "The playback cases below miss, are left out of sensitivity.csv and stand in "
         "signoff/pending.", "Every playback point converged, every case met the playback gate, and the second "
         "route agreed."),
        (split, variance.misses, "The split runs and checks below miss and stand in signoff/pending.",
         "No split run failed in more than 2% of its samples, and every cross-check that ran and every replay "
         "check passed."),
    )
    for found, listed, some, none in stages:
        if found is not None:
            missed = listed(found)
            lines += ["", some if missed else none]
            if missed:
                lines += ["", "```", *missed, "```"]

    lines += ["", f"Run times and the cost of each stage change from run to run, so they are written beside this "
              f"report as {name}.times.md under build/reports/, and the stage times in the run's manifest."]
    return "\n".join(lines) + "\n"


def times_text(name, manifest, qcrit_rows, results, samples=None, coefficients=None, replayed=None, split=None):
    """Run times of one study run: stage times, the Monte Carlo cost and the time of each deck."""
    lines = [
        f"# Onqrit run times of {name}",
        "",
        "These figures change from run to run and are kept out of the run's report.",
        "",
        "## 1. Stage times",
        "",
        "The table gives the wall time of each stage that ran, in seconds.",
        "",
        "| Stage | Seconds |",
        "|---|---|",
    ]
    lines += [f"| {stage} | {seconds} |" for stage, seconds in manifest.get("stage_seconds", {}).items()]
    lines.append(f"| whole study | {manifest.get('seconds', '')} |")
    if samples is not None:
        lines += montecarlo_cost_lines(samples, manifest)

    lines += ["", "## 3. Deck times", "",
              "The table gives the wall time of each deck, its netlist loading time and, for a strike deck, the "
              "mean time of one strike transient after loading, with the deck's own write transient spread over "
              "them. A deck taken from the cache shows the times of the run that made it.", "",
              "| Deck | Run folder | Cached | Seconds | Loading (s) | Transients | Per transient (s) |",
              "|---|---|---|---|---|---|---|"]
    counts = {}
    for row in qcrit_rows:
        counts[row["run"]] = counts.get(row["run"], 0) + row["transients"]
    if coefficients is not None:
        for row in sensitivity.point_rows(coefficients):
            counts[row["run"]] = counts.get(row["run"], 0) + row["transients"]
    if replayed is not None:
        for row in playback.playback_rows(replayed):
            counts[row["run"]] = counts.get(row["run"], 0) + row["transients"]
    if split is not None:
        for row in variance.sample_rows(split):
            counts[row["run_key"]] = counts.get(row["run_key"], 0) + row["transients"]
    for result in results:
        loading = runner.load_seconds(result.folder)
        transients = counts.get(result.key)
        each = (result.seconds - loading) / transients if transients and loading is not None else None
        lines.append(f"| {result.label} | build/runs/{result.key} | {'yes' if result.cached else 'no'} | "
                     f"{result.seconds:.1f} | {_number(loading, 3)} | {transients or ''} | {_number(each, 3)} |")
    return "\n".join(lines) + "\n"


def study_reports(folder, study_name):
    """Reports and run-time files of one study in folder, whatever their run."""
    return [path for path in Path(folder).glob(f"{study_name}-*.md")
            if path.name.split(".")[0].rsplit("-", 1)[0] == study_name]


def write(name, manifest, supply_rows, write_rows, qcrit_rows, results, folder, vth_rows=(), samples=None,
          leakage_rows=None, statistics=None, shift_rows=(), coefficients=None, replayed=None, split=None):
    """Write the run's report and its run times into folder; returns both paths.

    Earlier reports of the same study in folder are removed first, so that
    it holds one report per study, the one of the latest run.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for stale in study_reports(folder, name.rsplit("-", 1)[0]):
        stale.unlink()
    path = folder / f"{name}.md"
    path.write_text(text(name, manifest, supply_rows, write_rows, qcrit_rows, vth_rows, samples, leakage_rows,
                         statistics, shift_rows, coefficients, replayed, split))
    times = folder / f"{name}.times.md"
    times.write_text(times_text(name, manifest, qcrit_rows, results, samples, coefficients, replayed, split))
    return path, times
