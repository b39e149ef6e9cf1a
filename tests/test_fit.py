# ----------------------------------------------------------------------------
# test_fit.py  Upset-probability fit, direct counts and the fit bench
# ----------------------------------------------------------------------------
import math

import numpy
import pytest
from scipy import stats

from onqrit import bench, fit, montecarlo, tables
from onqrit.errors import OnqritError

TRUE_MU, TRUE_SIGMA = 8.0, 0.6
PLANNING_BOUND_PCT = 3.4


def sample_rows(values, point="nom", case="nmos_q", widen=1.001, **changes):
    rows = [{"sample": index, "point": point, "case": case, "status": "ok", "qcrit_fc": float(value),
             "q_hi_fc": float(value) * widen, "direct_090": None, "direct_100": None, "direct_110": None}
            for index, value in enumerate(values)]
    for row in rows:
        row.update(changes)
    return rows


def gaussian(seed, count=100):
    return TRUE_MU + TRUE_SIGMA * numpy.random.default_rng(seed).standard_normal(count)


# ----------------------------------------------------------------------------
# P(Q) and the fit
# ----------------------------------------------------------------------------
def test_shares_of_a_hand_table():
    # Upper ends 1, 2, 2, 4: below 1.5 lies one bracket, below 2 still one, below 2.5 three
    found = fit.shares_below([4.0, 2.0, 1.0, 2.0], [0.5, 1.0, 1.5, 2.0, 2.5, 4.0, 4.5])
    assert list(found) == [0.0, 0.0, 0.25, 0.25, 0.75, 0.75, 1.0]


def test_levels_span_four_sigma():
    charges = fit.levels(8.0, 0.5)
    assert len(charges) == 81
    assert charges[0] == pytest.approx(6.0) and charges[-1] == pytest.approx(10.0)
    assert charges[40] == pytest.approx(8.0)


def test_model_is_zero_at_zero_charge_and_half_at_mu():
    assert fit.upset_probability(0.0, 8.0, 0.6) == pytest.approx(0.0, abs=1e-15)
    assert fit.upset_probability(8.0, 8.0, 0.6) == pytest.approx(0.5 * math.erf(8 / (math.sqrt(2) * 0.6)))
    # A wide case keeps the second term away from 1
    assert fit.upset_probability(0.0, 1.0, 1.0) == pytest.approx(0.0, abs=1e-15)
    assert fit.upset_probability(1.0, 1.0, 1.0) == pytest.approx(0.5 * math.erf(1 / math.sqrt(2)))


@pytest.mark.parametrize("seed", range(8))
def test_fit_recovers_gaussian_draws(seed):
    # The fit is held to the sample moments within the planning bound; its mu
    # also lies within that bound of the true mean. The sample sigma itself
    # scatters about 7% from the true sigma at N = 100.
    values = gaussian(seed)
    found = fit.fit_case(sample_rows(values))
    assert found.count == 100
    assert found.mean == pytest.approx(numpy.mean(values), rel=1e-12)
    assert found.sigma == pytest.approx(numpy.std(values, ddof=1), rel=1e-12)
    assert found.mu_pct <= PLANNING_BOUND_PCT and found.sigma_pct <= PLANNING_BOUND_PCT
    assert abs(found.mu_fit - TRUE_MU) / TRUE_MU * 100 <= PLANNING_BOUND_PCT
    assert abs(found.sigma_fit - TRUE_SIGMA) / TRUE_SIGMA <= 4 * math.sqrt(1 / (2 * 99))


def test_fit_leaves_out_failed_samples():
    values = gaussian(3, 60)
    rows = sample_rows(values)
    for row in rows[:5]:
        row.update(status="failed", qcrit_fc=None, q_hi_fc=None)
    found = fit.fit_case(rows)
    assert found.count == 55
    assert found.mean == pytest.approx(numpy.mean(values[5:]), rel=1e-12)


# ----------------------------------------------------------------------------
# Agreement bound and the worst case
# ----------------------------------------------------------------------------
def made_fit(mu_fit, sigma_fit, mean=8.0, sigma=0.6):
    return fit.Fit(count=100, mean=mean, sigma=sigma, mu_fit=mu_fit, sigma_fit=sigma_fit, levels=(), shares=(),
                   evaluations=1)


@pytest.mark.parametrize("mu_fit, sigma_fit, agrees", [
    (8.0 * 1.0499, 0.6, True), (8.0 * 1.0501, 0.6, False), (8.0 * 0.9501, 0.6, True), (8.0 * 0.9499, 0.6, False),
    (8.0, 0.6 * 1.0499, True), (8.0, 0.6 * 1.0501, False), (8.0, 0.6 * 0.9501, True), (8.0, 0.6 * 0.9499, False),
])
def test_agreement_bound(mu_fit, sigma_fit, agrees):
    assert made_fit(mu_fit, sigma_fit).agrees is agrees


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_worst_case_in_both_orders(order):
    cases = {"a": made_fit(8.08, 0.6 * 1.01), "b": made_fit(8.04, 0.6 * 1.03)}
    found = fit.worst({name: cases[name] for name in order})
    assert found["mu_pct"][0] == "a" and found["mu_pct"][1] == pytest.approx(1.0)
    assert found["sigma_pct"][0] == "b" and found["sigma_pct"][1] == pytest.approx(3.0)


def test_worst_of_nothing_fails():
    with pytest.raises(OnqritError, match="no case to judge"):
        fit.worst({})


# ----------------------------------------------------------------------------
# Exact binomial region
# ----------------------------------------------------------------------------
def test_region_at_a_tail_charge():
    # P = 1e-3 in 100 trials: three upsets still lie inside, four do not
    low, high = fit.acceptance(100, 1e-3)
    tail = fit.FAMILY_LEVEL / fit.DIRECT_POINTS / 2
    assert low == 0 and high == 3
    assert stats.binom.sf(high, 100, 1e-3) <= tail < stats.binom.sf(high - 1, 100, 1e-3)


def test_region_edges_both_sides():
    low, high = fit.acceptance(100, 0.5)
    tail = fit.FAMILY_LEVEL / fit.DIRECT_POINTS / 2
    assert stats.binom.cdf(low - 1, 100, 0.5) <= tail < stats.binom.cdf(low, 100, 0.5)
    assert stats.binom.sf(high, 100, 0.5) <= tail < stats.binom.sf(high - 1, 100, 0.5)
    assert (low, high) == (100 - high, 100 - low)


def test_direct_counts_just_inside_and_past_the_region():
    # The fitted P at 0.9 x nominal lies in the lower tail
    fitted = made_fit(8.0, 0.6)
    nominal = 8.0
    probability = fit.upset_probability(0.9 * nominal, 8.0, 0.6)
    low, high = fit.acceptance(100, probability)
    for upsets, status in ((high, "ok"), (high + 1, "miss")):
        rows = sample_rows(numpy.full(100, 8.0), direct_100=0, direct_110=1)
        for index, row in enumerate(rows):
            row["direct_090"] = int(index < upsets)
        found = fit.direct_counts(rows, "nom", "nmos_q", fitted, nominal)
        assert found[0]["upsets"] == upsets and found[0]["status"] == status
        assert found[0]["low"] == low and found[0]["high"] == high


def test_direct_counts_leave_out_failed_and_unsettled_samples():
    rows = sample_rows(numpy.full(60, 8.0), direct_090=0, direct_100=1, direct_110=1)
    rows[0].update(status="failed")
    rows[1].update(direct_100=2)
    found = fit.direct_counts(rows, "nom", "nmos_q", made_fit(8.0, 0.6), 8.0)
    assert [row["samples"] for row in found] == [59, 58, 59]
    assert [row["upsets"] for row in found] == [0, 58, 59]
    assert fit.direct_counts(rows, "nom", "nmos_q", None, 8.0)[0]["status"] == "failed"


# ----------------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------------
def test_too_few_passing_samples_fail():
    rows = sample_rows(gaussian(1, 50))
    rows[0].update(status="failed")
    with pytest.raises(OnqritError, match="49 passing samples, fewer than the 50"):
        fit.fit_case(rows)


@pytest.mark.parametrize("change, message", [
    ({"qcrit_fc": "x"}, "no readable qcrit_fc"), ({"q_hi_fc": None}, "no readable"),
    ({"q_hi_fc": 1.0}, "bracket end"), ({"qcrit_fc": float("nan")}, "has qcrit nan"),
])
def test_garbled_sample_fails(change, message):
    rows = sample_rows(gaussian(2))
    rows[7].update(change)
    with pytest.raises(OnqritError, match=message):
        fit.fit_case(rows)


def test_missing_column_fails():
    rows = sample_rows(gaussian(2))
    del rows[3]["q_hi_fc"]
    with pytest.raises(OnqritError, match="sample 3 has no readable"):
        fit.fit_case(rows)


def test_fit_that_lmfit_does_not_converge_fails():
    with pytest.raises(OnqritError, match="lmfit did not converge"):
        fit.fit_case(sample_rows(gaussian(4)), evaluations=2)


def test_samples_table_with_a_garbled_value_fails(tmp_path):
    path = tmp_path / "qcrit_samples.csv"
    header = ",".join(tables.schema("qcrit_samples")["items"]["properties"])
    path.write_text(header + "\n" + "0,100001,nom,1.8,nmos_q,Q,nmos,ok,,eight,8.0,8.01,13,0,0,9,0.01,0,0,1,"
                    + "0" * 20 + "\n")
    with pytest.raises(OnqritError, match="cannot read 'eight'"):
        montecarlo.read_samples(path)
    path.write_text(header.replace(",q_hi_fc", "") + "\n")
    with pytest.raises(OnqritError, match="do not match schema"):
        montecarlo.read_samples(path)


# ----------------------------------------------------------------------------
# Stage rows and the fit bench
# ----------------------------------------------------------------------------
def moment_row(point, case, values):
    found = montecarlo.moments(values)
    return {"point": point, "vdd_v": 1.8, "case": case, "node": "Q", "polarity": case.split("_")[0],
            "samples": len(values), "passing": len(values), "failed": 0, "mean_fc": found["mean"],
            "sigma_fc": found["sigma"], "sigma_over_mu": found["sigma_over_mu"], "skewness": found["skewness"]}


def test_stage_withholds_the_fitted_values_of_a_miss():
    # A lognormal case with a log-sigma of 0.6 fits about 8% below its sample sigma
    normal = gaussian(5)
    skewed = 8.0 * numpy.exp(0.6 * numpy.random.default_rng(6).standard_normal(100))
    rows = sample_rows(normal) + sample_rows(skewed, case="pmos_q")
    nominal = [{"point": "nom", "case": case, "status": "ok", "qcrit_fc": 8.0} for case in ("nmos_q", "pmos_q")]
    found = fit.stage(rows, [moment_row("nom", "nmos_q", normal), moment_row("nom", "pmos_q", skewed)], nominal,
                      "sky130_bitcell_ci-0123abcd")
    good, missed = found.stats
    assert good["fit_status"] == "ok" and good["fit_mu_fc"] is not None
    assert missed["fit_status"] == "miss" and missed["fit_mu_fc"] is None and missed["fit_sigma_fc"] is None
    assert missed["sigma_disagreement_pct"] > fit.AGREEMENT_PCT
    assert fit.misses(found) == [f"onqrit:fit:nom_pmos_q  {missed['reason']}"]
    tables.validate(found.stats, "qcrit_stats")


def test_bench_leaves_out_the_named_cases_and_fails_with_none():
    rows = sample_rows(gaussian(7)) + sample_rows(gaussian(8), case="pmos_q")
    assert set(bench.fit_figures(rows, "nom", set())) == {"nmos_q", "pmos_q"}
    assert set(bench.fit_figures(rows, "nom", {("nom", "pmos_q")})) == {"nmos_q"}
    with pytest.raises(OnqritError, match="no case to judge at nom"):
        bench.fit_figures(rows, "nom", {("nom", "pmos_q"), ("nom", "nmos_q")})
    with pytest.raises(OnqritError, match="no case to judge at nt"):
        bench.fit_figures(rows, "nt", set())


def test_pending_names_of_fit_misses():
    rows = [("onqrit:fit:nom_pmos_q", "reason"), ("onqrit:fit:nt_nmos_q_bar", "reason"),
            ("onqrit:spec:fit", "reason"), ("onqrit:statistics:stage", "reason")]
    assert fit.pending_cases(rows) == {("nom", "pmos_q"), ("nt", "nmos_q_bar")}
