# ----------------------------------------------------------------------------
# fit.py  Upset-probability fit of the critical charge
# ----------------------------------------------------------------------------
import math
from dataclasses import dataclass
from pathlib import Path

import lmfit
import numpy
from scipy import special, stats

from onqrit import montecarlo, pending, tables
from onqrit.errors import OnqritError

# Levels of P(Q) and the weights of the fit
LEVELS       = 81
SPAN_SIGMAS  = 4.0
P_CLIP       = (0.001, 0.999)
MIN_PASSING  = 50
EVALUATIONS  = 2000

# Agreement of the fit with the sample moments, and of the direct counts
AGREEMENT_PCT = 5.0
FAMILY_LEVEL  = 0.0027
DIRECT_POINTS = 9


def upset_probability(charge, mu, sigma):
    """Equation III.2 of Kou's thesis: P(Q) of a normal Qcrit, zero at Q = 0."""
    scale = math.sqrt(2) * sigma
    return 0.5 * (special.erf((charge - mu) / scale) + special.erf(mu / scale))


@dataclass(frozen=True)
class Fit:
    """Fit of one case, with the moments it is held to."""

    count: int
    mean: float
    sigma: float
    mu_fit: float
    sigma_fit: float
    levels: tuple
    shares: tuple
    evaluations: int

    @property
    def mu_pct(self):
        return disagreement_pct(self.mu_fit, self.mean)

    @property
    def sigma_pct(self):
        return disagreement_pct(self.sigma_fit, self.sigma)

    @property
    def agrees(self):
        return self.mu_pct <= AGREEMENT_PCT and self.sigma_pct <= AGREEMENT_PCT


def disagreement_pct(fitted, sample):
    """|fitted - sample| in % of the sample value."""
    if not (math.isfinite(fitted) and math.isfinite(sample)) or sample <= 0:
        raise OnqritError(f"disagreement of fitted {fitted!r} with sample {sample!r}: not two finite values")
    return 100 * abs(fitted - sample) / sample


# ----------------------------------------------------------------------------
# P(Q) and the fit
# ----------------------------------------------------------------------------
def levels(mean, sigma):
    """The charges at which P(Q) is read: mean plus and minus SPAN_SIGMAS sigma."""
    return numpy.linspace(mean - SPAN_SIGMAS * sigma, mean + SPAN_SIGMAS * sigma, LEVELS)


def shares_below(upper_ends, charges):
    """Share of samples whose final bracket lies wholly below each charge."""
    upper_ends = numpy.sort(numpy.asarray(upper_ends, dtype=float))
    return numpy.searchsorted(upper_ends, numpy.asarray(charges, dtype=float), side="left") / upper_ends.size


def _passing(rows, where):
    """Qcrit and upper bracket ends of the passing rows, with every value checked."""
    values, upper = [], []
    for row in rows:
        if row.get("status") != "ok":
            continue
        try:
            qcrit, q_hi = float(row["qcrit_fc"]), float(row["q_hi_fc"])
        except (KeyError, TypeError, ValueError):
            raise OnqritError(f"{where}: sample {row.get('sample')} has no readable qcrit_fc and q_hi_fc") from None
        if not (math.isfinite(qcrit) and math.isfinite(q_hi) and 0 < qcrit <= q_hi):
            raise OnqritError(f"{where}: sample {row.get('sample')} has qcrit {qcrit} and bracket end {q_hi}")
        values.append(qcrit)
        upper.append(q_hi)
    return values, upper


def fit_case(rows, where="case", evaluations=EVALUATIONS):
    """Weighted least-squares fit of Equation III.2 to the P(Q) of one case's passing samples, in fC."""
    values, upper = _passing(rows, where)
    if len(values) < MIN_PASSING:
        raise OnqritError(f"{where}: {len(values)} passing samples, fewer than the {MIN_PASSING} that a fit needs")
    found = montecarlo.moments(values)
    mean, sigma, count = found["mean"], found["sigma"], found["count"]
    charges = levels(mean, sigma)
    shares = shares_below(upper, charges)

    # Binomial weights from the sample moments, so that no level divides by zero
    expected = numpy.clip(upset_probability(charges, mean, sigma), *P_CLIP)
    weights = 1 / numpy.sqrt(expected * (1 - expected) / count)

    model = lmfit.Model(upset_probability, independent_vars=["charge"])
    parameters = model.make_params(mu=mean, sigma=sigma)
    parameters["sigma"].set(min=0)
    result = model.fit(shares, parameters, charge=charges, weights=weights, max_nfev=evaluations)
    if not result.success:
        raise OnqritError(f"{where}: lmfit did not converge ({result.message})")
    mu_fit, sigma_fit = result.params["mu"].value, result.params["sigma"].value
    if not (math.isfinite(mu_fit) and math.isfinite(sigma_fit) and sigma_fit > 0):
        raise OnqritError(f"{where}: lmfit returned mu {mu_fit} and sigma {sigma_fit}")
    return Fit(count=count, mean=mean, sigma=sigma, mu_fit=mu_fit, sigma_fit=sigma_fit,
               levels=tuple(charges), shares=tuple(shares), evaluations=result.nfev)


def worst(fits):
    """Case and value of the worst mu and sigma disagreement, as {figure: (case, pct)}."""
    if not fits:
        raise OnqritError("no case to judge")
    found = {}
    for figure in ("mu_pct", "sigma_pct"):
        case = max(fits, key=lambda name: getattr(fits[name], figure))
        found[figure] = (case, getattr(fits[case], figure))
    return found


# ----------------------------------------------------------------------------
# Direct counts
# ----------------------------------------------------------------------------
def acceptance(count, probability, level=FAMILY_LEVEL / DIRECT_POINTS):
    """Exact binomial region [low, high] of the upsets in count trials, level split over both tails."""
    if count < 1 or not 0 <= probability <= 1:
        raise OnqritError(f"binomial region of {count} trials at P = {probability!r}")
    distribution = stats.binom(count, probability)
    low = int(distribution.ppf(level / 2))
    high = int(distribution.isf(level / 2))
    return low, high


def direct_counts(sample_rows, point, case, fitted, nominal_qcrit_fc):
    """Upset counts at each direct charge against the region of the fitted P(Q).

    Only samples whose case passed count, and a strike still moving after
    its last window is left out of its charge's count.
    """
    mine = [row for row in sample_rows if row["point"] == point and row["case"] == case and row["status"] == "ok"]
    found = []
    for column, factor in zip(montecarlo.DIRECT_COLUMNS, montecarlo.DIRECT_FACTORS):
        outcomes = [row[column] for row in mine if row[column] in (0, 1)]
        charge = factor * nominal_qcrit_fc
        upsets = sum(outcomes)
        row = {"point": point, "case": case, "factor": factor, "charge_fc": charge, "samples": len(outcomes),
               "upsets": upsets, "fit_p": None, "low": None, "high": None, "status": "ok", "reason": ""}
        if fitted is None:
            row.update(status="failed", reason="no fit to compare with")
        elif not outcomes:
            row.update(status="failed", reason="no direct strike to count")
        else:
            probability = float(upset_probability(charge, fitted.mu_fit, fitted.sigma_fit))
            low, high = acceptance(len(outcomes), probability)
            row.update(fit_p=probability, low=low, high=high)
            if not low <= upsets <= high:
                row.update(status="miss", reason=f"{upsets} upsets of {len(outcomes)} at {charge:.5g} fC, outside "
                                                 f"{low} to {high} for the fitted P = {probability:.4g}")
        found.append(row)
    return found


# ----------------------------------------------------------------------------
# Stage 7
# ----------------------------------------------------------------------------
@dataclass
class Statistics:
    stats: list
    direct: list
    fits: dict


def stage(sample_rows, moment_rows, qcrit_rows, run):
    """Fit every case of the moments table; returns the stats rows, the direct counts and the fits."""
    nominal = {(row["point"], row["case"]): row["qcrit_fc"] for row in qcrit_rows if row["status"] == "ok"}
    stats_rows, direct_rows, fits = [], [], {}
    for moments in moment_rows:
        point, case = moments["point"], moments["case"]
        where = f"case {case} at {point}"
        rows = [row for row in sample_rows if row["point"] == point and row["case"] == case]
        row = {key: moments[key] for key in ("point", "vdd_v", "case", "node", "polarity", "samples", "passing",
                                             "failed", "mean_fc", "sigma_fc", "sigma_over_mu", "skewness")}
        row.update(fit_mu_fc=None, fit_sigma_fc=None, mu_disagreement_pct=None, sigma_disagreement_pct=None,
                   fit_status="ok", reason="", run=run)
        fitted = None
        try:
            fitted = fit_case(rows, where)
        except OnqritError as error:
            row.update(fit_status="failed", reason=str(error))
        if fitted is not None:
            fits[(point, case)] = fitted
            row.update(mu_disagreement_pct=round(fitted.mu_pct, 6), sigma_disagreement_pct=round(fitted.sigma_pct, 6))
            if fitted.agrees:
                row.update(fit_mu_fc=float(f"{fitted.mu_fit:.10g}"), fit_sigma_fc=float(f"{fitted.sigma_fit:.10g}"))
            else:
                row.update(fit_status="miss", reason=miss_reason(fitted))
        stats_rows.append(row)
        if any(sample[montecarlo.DIRECT_COLUMNS[0]] is not None for sample in rows):
            held = fitted if fitted is not None and fitted.agrees else None
            direct_rows += direct_counts(sample_rows, point, case, held, nominal[(point, case)])
    return Statistics(stats_rows, direct_rows, fits)


def miss_reason(fitted):
    return (f"fitted mu {fitted.mu_fit:.5g} fC against mean {fitted.mean:.5g} fC ({fitted.mu_pct:.3g}%), "
            f"fitted sigma {fitted.sigma_fit:.5g} fC against {fitted.sigma:.5g} fC ({fitted.sigma_pct:.3g}%), "
            f"bound {AGREEMENT_PCT:g}%")


def misses(found):
    """Pending rows of the cases whose fit misses, and of the direct counts outside their region."""
    rows = [f"onqrit:fit:{row['point']}_{row['case']}  {row['reason']}"
            for row in found.stats if row["fit_status"] != "ok"]
    rows += [f"onqrit:direct:{row['point']}_{row['case']}_{row['factor']:g}  {row['reason']}"
             for row in found.direct if row["status"] != "ok"]
    return rows


def write_tables(found, folder):
    folder = Path(folder)
    tables.write(found.stats, "qcrit_stats", folder / "qcrit_stats.csv")
    if found.direct:
        tables.write(found.direct, "direct_counts", folder / "direct_counts.csv")


def pending_cases(rows):
    """(point, case) of every fit miss that the pending list names."""
    return pending.cases_named(rows, "fit")

