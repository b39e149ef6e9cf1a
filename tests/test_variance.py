# ----------------------------------------------------------------------------
# test_variance.py  sigma_L, shift vectors, the split, its cross-checks and the replay
# ----------------------------------------------------------------------------
import dataclasses
import json
import math
import pickle
import shutil
import subprocess
import sys
from pathlib import Path

import numpy
import pytest

from onqrit import devices, montecarlo, playback, runner, sensitivity, shifts, strike, study, variance
from onqrit.errors import OnqritError

from conftest import CASES, CI_STUDY
from test_sensitivity import FACTORS, NFET, NMOS_Q, PFET, PMOS_Q, raises

ROOT = Path(__file__).resolve().parents[1]
MAPPING = {NFET: {"model": NFET, "sign": 1, "vth0_tt_v": 0.740032},
           PFET: {"model": PFET, "sign": -1, "vth0_tt_v": -0.8784057}}
DEVICES = [item.device for item in FACTORS]
TT_VTH0 = tuple(MAPPING[item.model]["vth0_tt_v"] for item in FACTORS)


# ----------------------------------------------------------------------------
# sigma_L from the kit
# ----------------------------------------------------------------------------
def test_sigma_l_is_read_per_model_from_the_kit(kit_cell):
    loaded, drawn, _, _ = kit_cell
    spreads = variance.length_spreads(loaded, sensitivity.factors(loaded, drawn), "mc")
    nfet, pfet = spreads[NFET], spreads[PFET]
    # 2 x 3.03188 nm x the poly_cd standard deviation of 1.5
    assert nfet.sigma_l_um * 1e3 == pytest.approx(9.09564, rel=1e-9)
    assert round(nfet.sigma_l_um * 1e3, 2) == 9.10
    assert (nfet.term, nfet.parameter, nfet.parameter_sigma) == (f"{NFET}__lint_diff", "poly_cd", 1.5)
    assert nfet.lint_per_unit_m == pytest.approx(-3.03188e-9, rel=1e-12)
    assert pfet.sigma_l_um == 0 and pfet.term == f"{PFET}__lint_diff" and pfet.parameter == ""


def test_a_kit_whose_files_lack_or_garble_the_term_fails(kit_cell):
    loaded, _, _, _ = kit_cell
    model_file = devices.model_file(loaded, NFET)
    raises(f"no .param gives {NFET}__lint_diff", variance.length_spread, model_file, NFET, 0.15, 0.21,
           [CASES / "process_no_lint.spice"], "nokit mc")
    raises("neither a constant nor a coefficient", variance.length_spread, model_file, NFET, 0.15, 0.21,
           [CASES / "process_quadratic_lint.spice"], "nokit mc")
    kit_files = runner.included_files(variance.process_line(loaded, "mc"), ".")
    raises("gives sky130_fd_pr__special_nfet_latch a length mismatch", variance.length_spread, model_file, NFET,
           0.15, 0.21, kit_files, "mc", [CASES / "mismatch_lint_slope.spice"])
    raises("has no section nokit", variance.length_spreads, loaded, FACTORS[:1], "nokit")


def test_a_lint_without_its_term_fails(tmp_path):
    model_file = tmp_path / "nokit.pm3.spice"
    model_file.write_text(f".model {NFET}__model.0 nmos level = 49 lmin = 1e-7 lmax = 2e-7 wmin = 2e-7 wmax = 3e-7\n"
                          "+ lint = 1.5e-8\n")
    raises("not a constant plus one lint_diff term", variance.length_spread, model_file, NFET, 0.15, 0.21,
           [CASES / "process_no_lint.spice"], "nokit mc")


# ----------------------------------------------------------------------------
# Shift vectors
# ----------------------------------------------------------------------------
def test_read_back_shift_keeps_its_sign_and_gives_the_magnitude_change():
    vth0 = list(TT_VTH0)
    vth0[0] -= 0.05     # X9, pfet: vth0 more negative, |vth0| larger
    vth0[2] += 0.02     # X1, nfet: vth0 larger, |vth0| larger
    vth0[3] -= 0.01     # X2, nfet: |vth0| smaller
    sample = variance.vth_sample(3, 100004, tuple(vth0), FACTORS, MAPPING)
    assert sample.signed[:4] == pytest.approx((-0.05, 0.0, 0.02, -0.01), abs=1e-12)
    assert sample.shifts[:4] == pytest.approx((0.05, 0.0, 0.02, -0.01), abs=1e-12)
    assert sample.name == "s0003" and "seed 100004" in sample.source
    # The delvto that replays it is the signed change for both BSIM3 models
    lines, _, _ = sensitivity.point_lines("vth", FACTORS, sensitivity.Point("s0003", "vth", "vth", sample.shifts),
                                          MAPPING)
    assert lines[1].endswith("delvto_base_x9 + -0.05") and lines[3].endswith("delvto_base_x1 + 0.02")


def full_result(index, values=None, ok=True):
    found = {f"vth0_{device.lower()}": value for device, value in zip(DEVICES, TT_VTH0)}
    found.update(values or {})
    return runner.Result(label=f"sample {index}", key=f"k{index}", status="ok" if ok else "failed", values=found,
                         reason="" if ok else "ngspice error")


def test_a_missing_or_garbled_vth0_read_back_fails():
    results = [full_result(0), full_result(1)]
    del results[1].values["vth0_x9"]
    raises(r"full sample 1 .*no vth0_x9", variance.vth_samples, results, 2, [1, 2], FACTORS, MAPPING)
    results = [full_result(0, {"vth0_x4": "0.74v"})]
    raises("vth0_x4 = '0.74v' is not a number", variance.vth_samples, results, 1, [1], FACTORS, MAPPING)
    raises("needs 3 full samples", variance.vth_samples, results, 3, [1, 2, 3], FACTORS, MAPPING)
    found = variance.vth_samples([full_result(0), full_result(1, ok=False)], 2, [1, 2], FACTORS, MAPPING)
    assert found[1] is None and found[0].shifts == (0.0,) * 10


def test_leff_vectors_follow_the_seed_and_keep_the_pull_ups_drawn():
    spreads = {NFET: variance.LengthSpread(NFET, "t", "e", "poly_cd", 1.5, -3.03188e-9, 0.00909564),
               PFET: variance.LengthSpread(PFET, "t", "0.0", "", 0.0, 0.0, 0.0)}
    first = variance.leff_samples(7207, 4000, FACTORS, spreads)
    assert first[:50] == variance.leff_samples(7207, 50, FACTORS, spreads)
    assert first[0].shifts != variance.leff_samples(7208, 1, FACTORS, spreads)[0].shifts
    columns = numpy.array([sample.shifts for sample in first])
    assert numpy.all(columns[:, :2] == 0)
    assert columns[:, 2:].std(axis=0, ddof=1) == pytest.approx(0.00909564 / 0.15, rel=0.05)
    assert abs(numpy.corrcoef(columns[:, 2], columns[:, 3])[0, 1]) < 0.05


def sample_with(shifts, index):
    return variance.Sample(index=index, seed=index + 1, source="hand", shifts=tuple(shifts))


def test_replay_takes_the_first_sample_past_one_sigma_in_both_orders():
    sigma_up, sigma_down = FACTORS[0].sigma_v, FACTORS[2].sigma_v
    small = sample_with([0.9 * sigma_up] + [0.0] * 9, 0)
    large = sample_with([-1.1 * sigma_up] + [0.0] * 9, 1)
    larger = sample_with([1.5 * sigma_up] + [0.0] * 9, 2)
    assert variance.replay_choice([small, None, large, larger], FACTORS, (0,)) is large
    assert variance.replay_choice([larger, large, small], FACTORS, (0,)) is larger
    assert variance.replay_choice([small, None], FACTORS, (0,)) is None
    # Fingers count by their mean: one finger at 1.5 sigma with the other at
    # 0 is 0.75 sigma; both at 1.1 sigma pass
    fingers = sample_with([0, 0, 1.5 * sigma_down, 0.0] + [0.0] * 6, 0)
    both = sample_with([0, 0, 1.1 * sigma_down, 1.1 * sigma_down] + [0.0] * 6, 1)
    assert variance.replay_choice([fingers, both], FACTORS, (2, 3)) is both


# ----------------------------------------------------------------------------
# Split
# ----------------------------------------------------------------------------
def test_paired_interval_against_a_hand_calculation():
    vth = numpy.arange(1.0, 11.0)
    full = vth + numpy.array([0.1, 0.2] * 5)
    # Differences: mean 0.15, sd sqrt(10 x 0.05^2 / 9) = 0.0527046;
    # t(0.975, 9) = 2.2621572; half width 2.2621572 x 0.0527046 / sqrt(10)
    # = 0.0377026, plus the step of 0.01
    found = variance.paired(full, vth, 0.01, 1)
    assert found.mean == pytest.approx(0.15, abs=1e-12) and found.sd == pytest.approx(0.0527046, rel=1e-6)
    assert found.low == pytest.approx(0.15 - 0.0477026, abs=1e-6)
    assert found.high == pytest.approx(0.15 + 0.0477026, abs=1e-6)
    swapped = variance.paired(vth, full, 0.01, 1)
    assert swapped.mean == pytest.approx(-0.15, abs=1e-12) and swapped.high == pytest.approx(-found.low)


def test_bootstrap_of_the_ratio_against_pairs_of_known_ratio():
    vth = numpy.random.default_rng(3).normal(2.0, 0.05, 40)
    # Full = 2 x Vth + c: every resample of pairs has a ratio of exactly 4
    found = variance.paired(2 * vth + 0.3, vth, 0.0, 7)
    assert found.ratio == pytest.approx(4.0, rel=1e-12)
    assert found.ratio_low == pytest.approx(4.0, rel=1e-9) and found.ratio_high == pytest.approx(4.0, rel=1e-9)
    assert variance.paired(vth, 2 * vth + 0.3, 0.0, 7).ratio == pytest.approx(0.25, rel=1e-12)
    # Independent tox noise of sd 0.05 on a Vth-only sd of 0.05: the
    # interval holds the true ratio of 2 and is fixed by the seed
    noise = numpy.random.default_rng(4).normal(0.0, 0.05, 40)
    first = variance.paired(vth + noise, vth, 0.0, 7)
    assert first.ratio_low < 2.0 < first.ratio_high
    assert first == variance.paired(vth + noise, vth, 0.0, 7)


def test_paired_split_refuses_bad_input():
    raises("5 full values and 4 Vth-only values", variance.paired, [1, 2, 3, 4, 5], [1, 2, 3, 4], 0.0, 1)
    raises("every value must be a finite number", variance.paired, [1, 2, float("nan")], [1, 2, 3], 0.0, 1)
    raises("2 pairs", variance.paired, [1, 2], [1, 2], 0.0, 1)
    raises("no spread", variance.paired, [1, 2, 3], [2, 2, 2], 0.0, 1)
    raises("some resamples of 3 pairs have no spread", variance.paired, [1, 2, 4], [1, 2, 3], 0.0, 1)
    raises("resolution step -1", variance.paired, [1, 2, 3], [1, 2, 4], -1.0, 1)


# ----------------------------------------------------------------------------
# Cross-checks
# ----------------------------------------------------------------------------
SIMULATED = numpy.array([1.9, 2.0, 2.1, 2.05, 1.95, 2.2, 1.8, 2.02, 1.98, 2.0])


@pytest.mark.parametrize("ratio, passed", [(1.1999, True), (1.2001, False), (0.8001, True), (0.7999, False)])
def test_cross_check_sigma_just_inside_and_just_past_20_percent(ratio, passed):
    predicted = SIMULATED.mean() + ratio * (SIMULATED - SIMULATED.mean())
    found = variance.cross_check(predicted, SIMULATED)
    assert found.sd_ratio == pytest.approx(ratio, rel=1e-9) and found.correlation == pytest.approx(1.0)
    assert found.passed is passed
    assert ("beyond 20%" in found.reason) is not passed


def with_correlation(target):
    centred = SIMULATED - SIMULATED.mean()
    other = numpy.array([1, -1, 1, -1, 1, -1, 1, -1, 1, -1], dtype=float)
    other -= other.mean()
    other -= centred * (other @ centred) / (centred @ centred)
    other *= numpy.linalg.norm(centred) / numpy.linalg.norm(other)
    return SIMULATED.mean() + target * centred + math.sqrt(1 - target ** 2) * other


@pytest.mark.parametrize("target, passed", [(0.8001, True), (0.7999, False)])
def test_cross_check_correlation_just_inside_and_just_past(target, passed):
    found = variance.cross_check(with_correlation(target), SIMULATED)
    assert found.correlation == pytest.approx(target, abs=1e-9) and found.sd_ratio == pytest.approx(1.0)
    assert found.passed is passed
    assert ("below 0.8" in found.reason) is not passed


def hand_model(b_x9=-2.9):
    vth = dict(zip(DEVICES, (b_x9, 1.6, -0.4, -0.3, 0.45, 0.43, 0.02, -0.01, 0.05, -0.06)))
    length = dict(zip(DEVICES, (-0.78, 0.25, -0.06, -0.05, 0.16, 0.15, 0.01, -0.02, 0.03, -0.04)))
    return playback.Model(point="nt", case="nmos_q", k_fc=2.11, length=length, vth=vth, c_length_fc=2.12,
                          c_vth_fc=2.11)


def test_cross_check_fails_with_the_dominant_coefficient_turned():
    model = hand_model()
    zero = dict.fromkeys(DEVICES, 0.0)
    draws = numpy.random.default_rng(11).normal(0, 1, (50, 10)) * [item.sigma_v for item in FACTORS]
    noise = numpy.random.default_rng(12).normal(0, 0.01, 50)
    simulated = [model.predict(zero, dict(zip(DEVICES, row))) + extra for row, extra in zip(draws, noise)]
    good = variance.cross_check([model.predict(zero, dict(zip(DEVICES, row))) for row in draws], simulated)
    assert good.passed and good.correlation > 0.95
    turned = hand_model(b_x9=2.9)
    bad = variance.cross_check([turned.predict(zero, dict(zip(DEVICES, row))) for row in draws], simulated)
    assert not bad.passed and bad.correlation < 0.8 and "below 0.8" in bad.reason


def test_cross_check_refuses_bad_input():
    raises("3 predictions for 2", variance.cross_check, [1, 2, 3], [1, 2])
    raises("finite", variance.cross_check, [1, 2, None], [1, 2, 3])
    raises("no spread", variance.cross_check, [1, 1, 1], [1, 2, 3])


# ----------------------------------------------------------------------------
# One case judged from made-up outcomes
# ----------------------------------------------------------------------------
def measured(name, qcrit, status="ok"):
    return sensitivity.Measured(point=sensitivity.Point(name, "vth", "vth", ()), status=status,
                                qcrit_fc=qcrit if status == "ok" else None,
                                uncertainty_fc=0.005 if status == "ok" else None, transients=9,
                                reason="" if status == "ok" else f"bisection ended with {status}")


def judged_case(failed=0, model=True, count=50):
    draws = numpy.random.default_rng(5).normal(0, 1, (count, 10)) * [item.sigma_v for item in FACTORS]
    model_found = hand_model()
    zero = dict.fromkeys(DEVICES, 0.0)
    item = variance.CaseResult(point="nt", vdd_v=0.94, case=NMOS_Q, nominal_fc=2.11,
                               model=model_found if model else None,
                               not_written="" if model else "the written coefficient table leaves the case out "
                                                            "(playback missed)")
    vth = [sample_with(row, index) for index, row in enumerate(draws)]
    leff = [sample_with(row / 0.3, index) for index, row in enumerate(draws[::-1])]
    item.samples = {"vth": vth, "leff": leff}
    item.measured = {"vth": {}, "leff": {}}
    for index, sample in enumerate(vth):
        value = model_found.predict(zero, dict(zip(DEVICES, sample.shifts))) + 0.002 * math.sin(index)
        item.measured["vth"][sample.name] = measured(sample.name, value, "ceiling" if index < failed else "ok")
        item.full[index] = value + 0.01 + 0.004 * math.cos(index)
    for index, sample in enumerate(leff):
        value = model_found.predict(dict(zip(DEVICES, sample.shifts)), zero) + 0.002 * math.cos(index)
        item.measured["leff"][sample.name] = measured(sample.name, value)
    item.runs = {"vth": "kv", "leff": "kl"}
    return item


def test_failed_share_just_inside_and_just_past_two_percent():
    inside = judged_case(failed=1)
    variance._judge(inside, FACTORS, 7207)
    assert not [miss for miss in inside.misses if "failed" in miss]
    past = judged_case(failed=2)
    variance._judge(past, FACTORS, 7207)
    assert "nt nmos_q: 2 of 50 vth-only samples failed (4%, more than 2%)" in past.misses


def test_a_case_whose_model_missed_playback_gets_both_runs_and_no_cross_check():
    item = judged_case(model=False)
    variance._judge(item, FACTORS, 7207)
    assert not item.checks and item.paired is not None and not item.misses
    found = variance.Found(factors=FACTORS, spreads={}, seed=7207, count=50, section="mc", cases=[item], results=[])
    row, = variance.split_rows(found)
    assert row["bracket"] == "nominal"
    assert row["vth_check"] == row["leff_check"] == ("not run: the written coefficient table leaves the case out "
                                                     "(playback missed)")
    item.brackets = {run: variance._brackets(item, run, FACTORS) for run in variance.RUNS}
    assert set(item.brackets["vth"].values()) == {(0.6 * 2.11, 1.6 * 2.11, None)}


def test_split_rows_and_tables_of_a_judged_case(tmp_path):
    item = judged_case()
    item.brackets = {run: variance._brackets(item, run, FACTORS) for run in variance.RUNS}
    variance._judge(item, FACTORS, 7207)
    assert set(item.checks) == {"vth", "leff"} and all(check.passed for check in item.checks.values())
    assert item.paired.mean == pytest.approx(0.01, abs=0.002) and not item.misses
    found = variance.Found(factors=FACTORS, spreads={}, seed=7207, count=50, section="mc", cases=[item], results=[])
    variance.write_tables(found, tmp_path)
    from onqrit import tables
    row, = tables.read(tmp_path / "variance_split.csv", "variance_split")
    assert row["share_vth"] + row["share_leff"] == pytest.approx(1.0)
    assert row["replay_status"] == "not run" and row["bracket"] == "prediction"
    samples = tables.read(tmp_path / "variance_samples.csv", "variance_samples")
    assert len(samples) == 100 and {row["run"] for row in samples} == {"vth", "leff"}
    first = samples[0]
    assert first["predicted_fc"] == pytest.approx(first["bracket_low_fc"] / 0.85)


def test_replay_check_holds_one_step_plus_the_margin():
    item = judged_case()
    item.replay_sample = item.samples["vth"][4]
    session = item.measured["vth"]["s0004"].qcrit_fc
    bound = playback.route_bound(session)
    item.replay = measured("s0004", session + 0.999 * bound)
    variance._judge(item, FACTORS, 7207)
    assert item.replay_passed and not item.misses
    item = judged_case()
    item.replay_sample = item.samples["vth"][4]
    item.replay = measured("s0004", session - 1.001 * bound)
    variance._judge(item, FACTORS, 7207)
    assert not item.replay_passed and "replay check at s0004" in item.misses[0]


# ----------------------------------------------------------------------------
# Session output
# ----------------------------------------------------------------------------
def session_values(sample_list, run="vth", **changes):
    found = {}
    bases = {item.device: 0.001 * index for index, item in enumerate(FACTORS)}
    if run == "vth":
        found.update({f"delvto_base_{item.device.lower()}": bases[item.device] for item in FACTORS})
        found.update({f"vth0_tt_{item.device.lower()}": value for item, value in zip(FACTORS, TT_VTH0)})
    for sample in sample_list:
        suffix = f"nmos_q_{sample.name}"
        found.update({f"qcrit_{suffix}": 2e-15, f"q_lo_{suffix}": 1.999e-15, f"q_hi_{suffix}": 2.001e-15,
                      f"status_{suffix}": 0, f"transients_{suffix}": 11, f"reruns_{suffix}": 0,
                      f"deepest_{suffix}": 0, f"moves_{suffix}": 0, f"halvings_{suffix}": 7, f"span_{suffix}": 0.6e-15,
                      f"charge_error_{suffix}": 0.01, f"hold_peak_{suffix}": 0.5, f"upset_peak_{suffix}": 0.4})
        for item, shift in zip(FACTORS, sample.shifts):
            if run == "vth":
                found[f"delvto_{item.device.lower()}_{sample.name}"] = (bases[item.device]
                                                                         + MAPPING[item.model]["sign"] * shift)
            else:
                found[f"length_{item.device.lower()}_{sample.name}"] = item.l_um * (1 + shift) * 1e-6
    found.update(changes)
    return found


def test_garbled_session_output_fails():
    sample_list = [variance.vth_sample(index, index + 1, TT_VTH0, FACTORS, MAPPING) for index in range(3)]
    assert [item.qcrit_fc for item in variance.read_run(session_values(sample_list), FACTORS, "vth", sample_list,
                                                        NMOS_Q, MAPPING, "t")] == pytest.approx([2.0] * 3)
    for name, value in (("qcrit_nmos_q_s0001", None), ("status_nmos_q_s0002", float("nan")),
                        ("delvto_base_x4", "0.0v"), ("vth0_tt_x9", None), ("delvto_x1_s0000", 0.5)):
        garbled = session_values(sample_list)
        if value is None:
            del garbled[name]
        else:
            garbled[name] = value
        with pytest.raises(OnqritError):
            variance.read_run(garbled, FACTORS, "vth", sample_list, NMOS_Q, MAPPING, "t")
    raises("stage 2 read", variance.read_run, session_values(sample_list, vth0_tt_x9=-0.87), FACTORS, "vth",
           sample_list, NMOS_Q, MAPPING, "t")
    leff = [sample_with([0.01] * 10, 0)]
    raises("X9 was set to", variance.read_run, session_values(leff, "leff", length_x9_s0000=0.2e-6), FACTORS,
           "leff", leff, NMOS_Q, MAPPING, "t")


# ----------------------------------------------------------------------------
# Study table
# ----------------------------------------------------------------------------
def study_with(tmp_path, block):
    text = CI_STUDY.read_text()
    start = text.index("[variance]")
    end = text.index("\n\n", start)
    path = tmp_path / "study.toml"
    path.write_text(text[:start] + block + text[end:])
    return path


def test_study_table_of_the_stage(tmp_path):
    loaded = study.load(CI_STUDY)
    assert loaded.variance == study.Variance(samples=50, seed=7207, cases=(("nt", "nmos_q"),), process_section="mc")
    base = 'seed = 7207\ncases = ["nt:nmos_q"]\nprocess_section = "mc"\n'
    for block, message in (
            ("[variance]\nsamples = 49\n" + base, "samples must lie from 50 to 10,000, got 49"),
            ("[variance]\nsamples = 10001\n" + base, "samples must lie from 50 to 10,000, got 10001"),
            ("[variance]\nsamples = 101\n" + base, "more Vth-only samples than the 100 full samples"),
            ("[variance]\nsamples = 50\nseed = 7207\ncases = [\"mid:nmos_q\"]\nprocess_section = \"mc\"\n",
             "not among the \\[sensitivity\\] cases"),
            ("[variance]\nsamples = 50\nseed = 0\ncases = [\"nt:nmos_q\"]\nprocess_section = \"mc\"\n",
             "seed must be a positive integer"),
            ("[variance]\nsamples = 50\n" + base + "extra = 1\n", "unknown keys \\['extra'\\]"),
            ("[variance]\nsamples = 50\nseed = 7207\ncases = [\"nt:nmos_q\"]\nprocess_section = \"mc tt\"\n",
             "one section name")):
        raises(message, study.load, study_with(tmp_path, block))
    text = CI_STUDY.read_text().replace("[playback]\nseed = 5301\n", "")
    path = tmp_path / "no_playback.toml"
    path.write_text(text)
    raises("which the study lacks", study.load, path)


# ----------------------------------------------------------------------------
# Stage on the kit's cell, with the runner's output replaced
# ----------------------------------------------------------------------------
def stage_inputs(loaded, drawn, written=True):
    from test_playback import kit_coefficients

    coefficients = kit_coefficients(loaded, drawn)
    item = playback.CaseResult(point="nt", vdd_v=0.94, case=NMOS_Q, written=written,
                               held_back="" if written else "playback missed")
    item.judged["p00"] = playback.judge(2.1, 2.1)
    replayed = playback.Found(factors=coefficients.factors, seed=5301, cases=[item], results=[])
    tt = {NFET: 0.740032, PFET: -0.8784057}
    results = []
    for index in range(60):
        values = {f"vth0_{factor.device.lower()}": tt[factor.model] + 0.001 * ((index * 7 + position) % 11 - 5)
                  for position, factor in enumerate(coefficients.factors)}
        values["vth0_x9"] = tt[PFET] - (0.05 if index == 3 else 0.0)
        results.append(runner.Result(label=f"sample {index}", key=f"k{index}", status="ok", values=values))
    samples = [{"sample": index, "point": "nt", "case": "nmos_q", "status": "ok", "qcrit_fc": 2.1}
               for index in range(60)]
    found = montecarlo.Found(samples=samples, timing=[], moments=[], results=results)
    nominal = [{"point": "nt", "case": "nmos_q", "status": "ok", "qcrit_fc": 2.11}]
    return coefficients, replayed, found, nominal


def run_stage(kit_cell, monkeypatch, tmp_path, written=True):
    from test_playback import WRITE_ROW

    loaded, drawn, netlist, _ = kit_cell
    loaded = dataclasses.replace(loaded, montecarlo=dataclasses.replace(loaded.montecarlo, samples=60))
    coefficients, replayed, found, nominal = stage_inputs(loaded, drawn, written)
    bins = {model: devices.model_bins(devices.model_file(loaded, model), model) for model in (NFET, PFET)}
    seen = []

    def garbled(deck_list, root, stage_name):
        seen.extend(deck_list)
        return [runner.Result(label=deck.label, key="k", status="ok", values={"qcrit_nmos_q_s0000": 2e-15})
                for deck in deck_list]

    monkeypatch.setattr(variance.runner, "run_all", garbled)
    folder = tmp_path / "results"
    with pytest.raises(OnqritError, match="no delvto_base_x9|no vth0_tt_x9|no length_x9_s0000"):
        split = variance.stage(loaded, drawn, netlist, WRITE_ROW, nominal, found, coefficients, replayed,
                               tmp_path / "runs", bins)
        variance.write_tables(split, folder)
    assert not folder.exists()
    return seen


def test_garbled_session_stops_the_stage_before_any_table(kit_cell, monkeypatch, tmp_path):
    seen = run_stage(kit_cell, monkeypatch, tmp_path)
    # The replay deck first, on sample 3, whose pull-up moved by 0.05 V;
    # then one session of 50 samples per run
    assert [deck.label for deck in seen] == ["variance nt nmos_q replay s0003", "variance nt nmos_q vth",
                                             "variance nt nmos_q leff"]
    replay = seen[0].text
    assert "altermod @xcell.x9:sky130_fd_pr__special_pfet_latch__model.0[vth0] = vth0_set_x9" in replay
    assert "let vth0_set_x9 = -0.9284057" in replay and "delvto" not in replay
    assert all(sum(line.startswith("* Point") for line in deck.text.splitlines()) == 50 for deck in seen[1:])
    # Brackets from the written model: 0.85 and 1.15 of K sum(b dVth) + C
    starts = [line for line in seen[1].text.splitlines() if line.startswith("let q_lo = ") and line != "let q_lo = 0"]
    assert len(starts) == 50


def test_a_case_held_back_by_playback_starts_from_its_nominal_bracket(kit_cell, monkeypatch, tmp_path):
    seen = run_stage(kit_cell, monkeypatch, tmp_path, written=False)
    lows = {line for deck in seen[1:] for line in deck.text.splitlines()
            if line.startswith("let q_lo = ") and line != "let q_lo = 0"}
    assert lows == {f"let q_lo = {0.6 * 2.11e-15:.10g}"}


# ----------------------------------------------------------------------------
# Kit: the replay against the model-copy route, and a mirrored pfet shift
# ----------------------------------------------------------------------------
PATCHED = """
import json, pickle, sys
from onqrit import runner, strike, variance
loaded, drawn, netlist, factor_list, mapping, timing, vth0, bracket, runs = pickle.loads(open(sys.argv[1], "rb").read())
sample = variance.vth_sample(1, 2, vth0, factor_list, mapping)
deck = variance.render_run(drawn, loaded, netlist, strike.Case("nmos_q", "Q", "nmos"), timing, factor_list, "vth",
                           [sample], {sample.name: bracket}, mapping, "mirrored replay")
result = runner.run_one(deck, runs)
found, = variance.read_run(result.values, factor_list, "vth", [sample], strike.Case("nmos_q", "Q", "nmos"), mapping,
                           "mirrored replay")
print(json.dumps({"status": found.status, "qcrit_fc": found.qcrit_fc}))
"""


def test_replay_meets_the_nominal_and_the_model_copies_and_a_mirrored_pfet_misses(kit_cell, kit_nominal,
                                                                                  kit_mapping, tmp_path):
    loaded, drawn, netlist, runs = kit_cell
    _, timing, nominal_run = kit_nominal
    mapping = shifts.by_model(kit_mapping)
    factor_list = sensitivity.factors(loaded, drawn)
    case = NMOS_Q
    nominal = strike.outcomes(nominal_run.values, [case])[0].qcrit * 1e15
    tt = tuple(mapping[factor.model]["vth0_tt_v"] for factor in factor_list)
    zero = variance.vth_sample(0, 1, tt, factor_list, mapping)
    # The pull-up of Q 1.5 sigma stronger in the signed vth0 (less negative),
    # one pull-down finger of Q 1 sigma weaker
    moved = list(tt)
    moved[0] += 1.5 * factor_list[0].sigma_v
    moved[2] += factor_list[2].sigma_v
    shifted = variance.vth_sample(1, 2, tuple(moved), factor_list, mapping)
    bracket = (0.85 * nominal, 1.15 * nominal)
    deck = variance.render_run(drawn, loaded, netlist, case, timing, factor_list, "vth", [zero, shifted],
                               {zero.name: bracket, shifted.name: bracket}, mapping, "replay")
    result = runner.run_one(deck, runs)
    assert result.ok, result.reason
    at_zero, replayed = variance.read_run(result.values, factor_list, "vth", [zero, shifted], case, mapping, "replay")
    assert abs(at_zero.qcrit_fc - nominal) <= strike.resolution_of(nominal * 1e-15) * 1e15

    route_deck = variance.render_replay(drawn, loaded, netlist, case, timing, factor_list, shifted, bracket, "route")
    route_result = runner.run_one(route_deck, runs)
    assert route_result.ok, route_result.reason
    route = variance.read_replay(route_result.values, factor_list, shifted, case, mapping, "route")
    difference, bound, passed, _ = playback.compare_route(replayed, route)
    assert passed, (difference, bound)
    assert replayed.qcrit_fc > nominal + 5 * bound

    # The same chain in a copy whose replay mirrors the pfet shift
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "onqrit", copy / "onqrit", ignore=shutil.ignore_patterns("__pycache__"))
    subprocess.run(["patch", "-s", "-p1", "-d", str(copy), "-i", str(CASES / "replay_pfet_mirror.patch")],
                   check=True)
    arguments = tmp_path / "arguments.pickle"
    arguments.write_bytes(pickle.dumps((loaded, drawn, netlist, factor_list, mapping, timing, tuple(moved), bracket,
                                        runs)))
    output = subprocess.run([sys.executable, "-c", PATCHED, str(arguments)], cwd=copy, capture_output=True,
                            text=True, env={**__import__("os").environ, "PYTHONPATH": str(copy)})
    assert output.returncode == 0, output.stderr
    mirrored = json.loads(output.stdout.strip().splitlines()[-1])
    assert mirrored["status"] == "ok"
    mirrored_point = dataclasses.replace(replayed, qcrit_fc=mirrored["qcrit_fc"])
    difference, bound, passed, reason = playback.compare_route(mirrored_point, route)
    assert not passed and abs(difference) > 10 * bound, (difference, bound)


def test_pending_rows_name_each_case_that_missed_once():
    item = judged_case(failed=2)
    item.replay_sample = item.samples["vth"][4]
    item.replay = measured("s0004", None, "timestep")
    variance._judge(item, FACTORS, 7207)
    clean = judged_case()
    clean.point = "nom"
    variance._judge(clean, FACTORS, 7207)
    found = variance.Found(factors=FACTORS, spreads={}, seed=7207, count=50, section="mc", cases=[item, clean],
                           results=[])
    assert variance.misses(found) == [
        "onqrit:variance:nt_nmos_q  2 of 50 vth-only samples failed (4%, more than 2%); replay check at s0004: the "
        "model-copy deck ended with timestep"]
