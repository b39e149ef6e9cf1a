# ----------------------------------------------------------------------------
# test_playback.py  Unseen points, the model, the gate and the bench
# ----------------------------------------------------------------------------
import dataclasses
from pathlib import Path

import numpy
import pytest

from onqrit import design, pending, playback, sensitivity, study, tables
from onqrit.errors import OnqritError

from conftest import CI_STUDY
from test_sensitivity import FACTORS, MAPPING, NMOS_Q, raises

DEVICES = [item.device for item in FACTORS]
VTH_STEPS = numpy.array([item.sigma_v for item in FACTORS])


# ----------------------------------------------------------------------------
# Points
# ----------------------------------------------------------------------------
def seen_points(swept=True):
    rest = sensitivity.restoring(FACTORS, NMOS_Q)
    return [point for name in sensitivity.DESIGNS for point in sensitivity.points(name, FACTORS, rest, 1.0, swept)]


def test_thirty_points_of_three_kinds_inside_the_design_ranges():
    found = playback.draw(5301, "nt", "nmos_q", FACTORS, 1.0)
    assert [point.name for point in found] == [f"p{index:02d}" for index in range(30)]
    assert [point.kind for point in found] == ["two_level"] * 10 + ["uniform"] * 10 + ["combined"] * 10
    assert [point.design for point in found[:4]] == ["length", "vth", "length", "vth"]
    assert all(point.design == "both" for point in found[20:])
    playback.check_points(found, seen_points(), FACTORS, 1.0)

    designed = {tuple(row) for row in design.matrix()}
    for point in found[:10]:
        vector = numpy.array(point.length) / 0.15 if point.design == "length" else numpy.array(point.vth) / VTH_STEPS
        assert set(numpy.round(vector, 12)) <= {-1.0, 1.0}
        assert tuple(int(value) for value in numpy.round(vector)) not in designed
    for point in found[10:]:
        assert numpy.all(numpy.abs(point.length) <= 0.15) and numpy.all(numpy.abs(point.vth) <= VTH_STEPS)
    assert all(any(point.length) and any(point.vth) for point in found[20:])


def test_points_follow_the_seed_and_the_case():
    first = playback.draw(5301, "nt", "nmos_q", FACTORS, 1.0)
    assert first == playback.draw(5301, "nt", "nmos_q", FACTORS, 1.0)
    assert first != playback.draw(5302, "nt", "nmos_q", FACTORS, 1.0)
    assert first != playback.draw(5301, "nom", "nmos_q", FACTORS, 1.0)


def test_a_design_point_is_refused_as_a_playback_point():
    found = playback.draw(5301, "nt", "nmos_q", FACTORS, 1.0)
    seen = seen_points()
    for design_name, other in (("length", seen[5]), ("vth", seen[39 + 12])):
        assert other.design == design_name and other.kind == "design"
        zero = (0.0,) * 10
        copied = playback.Point("p30", "two_level", design_name, other.shifts if design_name == "length" else zero,
                                other.shifts if design_name == "vth" else zero)
        raises(f"p30 is the {design_name} point {other.name} of the sensitivity stage", playback.check_points,
               found + [copied], seen, FACTORS, 1.0)

    # The centre and a sweep point are refused too; a length point with a
    # threshold shift added is a combined point, which stage 8 never ran
    centre = playback.Point("p30", "uniform", "both", (0.0,) * 10, (0.0,) * 10)
    raises("p30 is the length point lc", playback.check_points, found + [centre], seen, FACTORS, 1.0)
    combined = playback.Point("p30", "combined", "both", seen[5].shifts, (0.001,) + (0.0,) * 9)
    playback.check_points(found + [combined], seen, FACTORS, 1.0)


def test_points_outside_the_design_ranges_or_repeated_fail():
    found = playback.draw(5301, "nt", "nmos_q", FACTORS, 1.0)
    seen = seen_points()
    wide = dataclasses.replace(found[12], length=(0.1501,) + found[12].length[1:])
    raises("length shift 0.1501 of X9 lies outside", playback.check_points, [wide], seen, FACTORS, 1.0)
    deep = dataclasses.replace(found[13], vth=(0.0, 0.0385) + found[13].vth[2:])
    raises("vth shift 0.0385 of X8 lies outside", playback.check_points, [deep], seen, FACTORS, 1.0)
    twice = dataclasses.replace(found[3], name="p30")
    raises("p03 and p30 are the same point", playback.check_points, found + [twice], seen, FACTORS, 1.0)
    raises("no playback point", playback.check_points, [], seen, FACTORS, 1.0)


def test_range_and_sameness_just_inside_and_just_past_their_tolerance():
    found = playback.draw(5301, "nt", "nmos_q", FACTORS, 1.0)
    seen = seen_points()
    inside = dataclasses.replace(found[12], length=(0.15 * (1 + 0.5e-9),) + found[12].length[1:])
    playback.check_points([inside], seen, FACTORS, 1.0)
    past = dataclasses.replace(found[12], length=(0.15 * (1 + 2e-9),) + found[12].length[1:])
    raises("lies outside", playback.check_points, [past], seen, FACTORS, 1.0)

    # A copy of design run l05 moved by half and by twice the tolerance
    run = seen[5]
    near = tuple(value + 0.5e-9 * 0.15 for value in run.shifts)
    far = tuple(value + 2e-9 * 0.15 * (1 if value < 0 else -1) for value in run.shifts)
    zero = (0.0,) * 10
    raises("is the length point l05", playback.check_points,
           [playback.Point("p30", "two_level", "length", near, zero)], seen, FACTORS, 1.0)
    playback.check_points([playback.Point("p30", "two_level", "length", far, zero)], seen, FACTORS, 1.0)


# ----------------------------------------------------------------------------
# Model and gate
# ----------------------------------------------------------------------------
def coefficient_rows(point="nt", case="nmos_q", k_fc=2.0, c_length=2.02, c_vth=1.98, drop=None):
    rows = []
    for factor, intercept, values in (("length", c_length, (-0.8, 0.2)), ("vth", c_vth, (-3.0, 1.5))):
        for index, device in enumerate(DEVICES[:2]):
            if (factor, device) == drop:
                continue
            rows.append({"point": point, "case": case, "device": device, "factor": factor,
                         "coefficient": values[index], "k_fc": k_fc, "c_fc": intercept})
    return rows


def test_model_adds_both_designs_with_the_mean_intercept():
    model = playback.model_of(coefficient_rows(), "nt", "nmos_q")
    zero = {"X9": 0.0, "X8": 0.0}

    # Length alone: 2.0 x (-0.8 x 0.1 + 0.2 x -0.05) + 2.02 = 1.84
    assert model.predict({"X9": 0.1, "X8": -0.05}, zero) == pytest.approx(1.84, abs=1e-12)

    # Threshold alone: 2.0 x (-3.0 x 0.02 + 1.5 x 0.01) + 1.98 = 1.89
    assert model.predict(zero, {"X9": 0.02, "X8": 0.01}) == pytest.approx(1.89, abs=1e-12)

    # Both: the two changes added to the mean of 2.02 and 1.98
    assert model.predict({"X9": 0.1, "X8": -0.05}, {"X9": 0.02, "X8": 0.01}) == pytest.approx(
        2.0 + 2.0 * (-0.09) + 2.0 * (-0.045), abs=1e-12)


def test_a_coefficient_table_that_misses_a_device_fails():
    raises("misses a length or vth coefficient of X8", playback.model_of,
           coefficient_rows(drop=("vth", "X8")), "nt", "nmos_q")
    raises("no row of nmos_q at nom", playback.model_of, coefficient_rows(), "nom", "nmos_q")
    model = playback.model_of(coefficient_rows(), "nt", "nmos_q")
    raises("beyond the model", model.predict, {"X9": 0.1, "X8": 0.0, "X1": 0.0}, {"X9": 0.0, "X8": 0.0})
    rows = coefficient_rows()
    rows[1]["c_fc"] = 2.5
    raises("the length rows give 2 values of C", playback.model_of, rows, "nt", "nmos_q")
    rows = coefficient_rows()
    rows[0]["coefficient"] = float("nan")
    raises("coefficient of X9", playback.model_of, rows, "nt", "nmos_q")


@pytest.mark.parametrize("direct, inside, outside", [
    (2.0, 0.0999, 0.1001),   # 5% of the direct value above 1 fC
    (1.2, 0.0599, 0.0601),
    (0.9, 0.0499, 0.0501),   # 0.05 fC below 1 fC
    (0.5, 0.0499, 0.0501),
])
def test_gate_just_inside_and_just_past_its_bound(direct, inside, outside):
    for sign in (1, -1):
        assert playback.judge(direct + sign * inside, direct).ratio <= 1
        assert playback.judge(direct + sign * outside, direct).ratio > 1


def test_bound_meets_at_one_femtocoulomb():
    assert playback.bound_fc(1.0) == pytest.approx(0.05)
    assert playback.bound_fc(0.99) == pytest.approx(0.05)
    assert playback.bound_fc(1.01) == pytest.approx(0.0505)


def test_worst_point_is_picked_in_both_orders():
    small = playback.judge(2.05, 2.0)
    large = playback.judge(0.54, 0.5)
    assert large.ratio > small.ratio and large.error_fc < small.error_fc
    for judged in ({"p00": small, "p01": large}, {"p00": large, "p01": small}):
        name, found = playback.worst(judged)
        assert found is large and judged[name] is large
    raises("no point to judge", playback.worst, {})
    raises("not positive", playback.judge, 0.1, 0.0)
    raises("not a number", playback.judge, float("nan"), 1.0)


def test_error_histogram_counts_every_point_once():
    item = playback.CaseResult(point="nt", vdd_v=0.94, case=NMOS_Q)
    values = {"p00": (2.0, 1.80), "p01": (2.0, 2.0), "p02": (1.0, 1.049), "p03": (1.0, 1.05), "p04": (1.0, 0.9)}
    for name, (direct, prediction) in values.items():
        item.measured[name] = sensitivity.Measured(point=None, status="ok", qcrit_fc=direct, uncertainty_fc=0.01,
                                                   transients=10)
        item.predictions[name] = prediction
        item.judged[name] = playback.judge(prediction, direct)
    counts, errors = playback.histogram(playback.Found(factors=FACTORS, seed=1, cases=[item], results=[]))
    counts = dict(counts)
    assert sum(counts.values()) == 5
    assert counts["below -5"] == 2 and counts["0 to 1"] == 1 and counts["4 to 5"] == 1
    assert counts["above 5"] == 1


# ----------------------------------------------------------------------------
# Session output
# ----------------------------------------------------------------------------
def session_values(point_list, qcrit=2.0, status=0, **changes):
    found = {}
    bases = {item.device: 0.001 * index for index, item in enumerate(FACTORS)}
    found.update({f"delvto_base_{item.device.lower()}": bases[item.device] for item in FACTORS})
    for point in point_list:
        suffix = f"nmos_q_{point.name}"
        found.update({f"qcrit_{suffix}": qcrit * 1e-15, f"q_lo_{suffix}": qcrit * 0.999e-15,
                      f"q_hi_{suffix}": qcrit * 1.001e-15, f"status_{suffix}": status,
                      f"transients_{suffix}": 11, f"reruns_{suffix}": 0, f"deepest_{suffix}": 0,
                      f"moves_{suffix}": 0, f"halvings_{suffix}": 7, f"span_{suffix}": 0.6e-15,
                      f"charge_error_{suffix}": 0.01, f"hold_peak_{suffix}": 0.5, f"upset_peak_{suffix}": 0.4})
        for item, length, vth in zip(FACTORS, point.length, point.vth):
            found[f"length_{item.device.lower()}_{point.name}"] = item.l_um * (1 + length) * 1e-6
            found[f"delvto_{item.device.lower()}_{point.name}"] = bases[item.device] + MAPPING[item.model]["sign"] * vth
    found.update(changes)
    return found


def test_session_sets_every_length_and_delvto_and_reads_them_back():
    point_list = playback.draw(5301, "nt", "nmos_q", FACTORS, 1.0)[18:22]
    found = playback.read_session(session_values(point_list), FACTORS, point_list, NMOS_Q, MAPPING, "test")
    assert [item.qcrit_fc for item in found] == pytest.approx([2.0] * 4)
    name = point_list[2].name
    raises(f"point {name}: X1 was set to", playback.read_session,
           session_values(point_list, **{f"delvto_x1_{name}": 0.5}), FACTORS, point_list, NMOS_Q, MAPPING, "test")
    raises(f"point {name}: X9 was set to", playback.read_session,
           session_values(point_list, **{f"length_x9_{name}": 0.15e-6}), FACTORS, point_list, NMOS_Q, MAPPING,
           "test")


def test_garbled_playback_output_fails():
    point_list = playback.draw(5301, "nt", "nmos_q", FACTORS, 1.0)[:3]
    good = session_values(point_list)
    for name, value in (("qcrit_nmos_q_p01", None), ("status_nmos_q_p00", float("nan")),
                        ("delvto_base_x4", "0.0v"), ("status_nmos_q_p02", 0.5)):
        garbled = dict(good)
        if value is None:
            del garbled[name]
        else:
            garbled[name] = value
        raises(name, playback.read_session, garbled, FACTORS, point_list, NMOS_Q, MAPPING, "test")


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------
TWO_POINTS = (("uniform", 1), ("combined", 1))


def point_row(name, length, vth, direct, status="ok", point="nt", case="nmos_q", kind="uniform", prediction=None):
    row = {"point": point, "case": case, "name": name, "kind": kind, "status": status,
           "reason": "" if status == "ok" else "x",
           "length_shift": " ".join(f"{device}={value}" for device, value in zip(DEVICES[:2], length)),
           "vth_shift": " ".join(f"{device}={value}" for device, value in zip(DEVICES[:2], vth)),
           "qcrit_fc": direct if status == "ok" else None}
    model = playback.model_of(coefficient_rows(), "nt", "nmos_q")
    row["prediction_fc"] = prediction if prediction is not None else model.predict(
        dict(zip(DEVICES[:2], length)), dict(zip(DEVICES[:2], vth)))
    return row


def written_rows(ratio=0.8, points=2, **changes):
    return [dict(row, playback_ratio=ratio, playback_points=points) for row in coefficient_rows(**changes)]


def hand_table():
    # p00, length alone: prediction 2.0 x (-0.8 x 0.1) + 2.02 = 1.86; direct
    # 1.90, error 0.04 of a bound of 0.095, ratio 0.42105
    # p01, both: 2.0 x (0.2 x 0.1) + 2.0 x (-3.0 x 0.02) + 2.00 = 1.92; direct
    # 2.00, error 0.08 of a bound of 0.1, ratio 0.8
    return [point_row("p00", (0.1, 0.0), (0.0, 0.0), 1.90),
            point_row("p01", (0.0, 0.1), (0.02, 0.0), 2.00, kind="combined")]


def test_bench_figure_against_a_hand_calculation():
    rows = hand_table()
    assert [row["prediction_fc"] for row in rows] == pytest.approx([1.86, 1.92], abs=1e-12)
    for ordered in (rows, rows[::-1]):
        figures = playback.bench_figures(ordered, written_rows(), "nt", set(), ["nmos_q"], TWO_POINTS)
        name, judged = figures["nmos_q"]
        assert name == "p01"
        assert judged.error_fc == pytest.approx(0.08, abs=1e-12)
        assert judged.ratio == pytest.approx(0.8, abs=1e-12)
    judged = {name: playback.judge(prediction, direct)
              for name, prediction, direct in (("p00", 1.86, 1.90), ("p01", 1.92, 2.00))}
    assert judged["p00"].ratio == pytest.approx(0.04 / 0.095, abs=1e-12)


def bench(rows, written=None, point="nt", named=(), expected=("nmos_q",)):
    return playback.bench_figures(rows, written_rows() if written is None else written, point, set(named),
                                  list(expected), TWO_POINTS)


def test_bench_bad_input_fails():
    good = hand_table()
    raises("no playback case to judge at nom", bench, good, point="nom", expected=())
    raises("the pending list names nmos_q at nt, which the written coefficient table holds", bench, good,
           named={("nt", "nmos_q")})
    raises("no playback case to judge at nt", bench, good, written=[], named={("nt", "nmos_q")})
    raises("misses a length or vth coefficient of X9", bench, good, written=written_rows(drop=("length", "X9")))
    garbled = [good[0], dict(good[1], vth_shift="X9=0.0 X8")]
    raises("cannot read the shift entry 'X8'", bench, garbled)
    failed = [good[0], point_row("p01", (0.0, 0.1), (0.02, 0.0), None, status="ceiling", kind="combined")]
    raises("ended with ceiling", bench, failed)
    raises("nmos_q at nt has no row in the written coefficient table", bench, good, written=[])
    raises("holds the points none of nmos_q at nt, not p00 to p01", bench, [])
    other = [dict(row, case="pmos_q") for row in good]
    raises("holds pmos_q at nt, which the study does not name", bench, good + other)


def test_bench_catches_a_table_that_lost_rows_or_figures():
    good = hand_table()
    raises("holds the points \\['p00'\\] of nmos_q at nt, not p00 to p01", bench, good[:1])
    raises("are .* by kind", bench, [good[0], dict(good[1], kind="uniform")])
    raises("the playback table predicts 5.58 fC, the written model 1.86 fC", bench,
           [dict(good[0], prediction_fc=5.58), good[1]])
    raises("a worst ratio of 0.5 over 2 points", bench, good, written=written_rows(ratio=0.5))
    raises("a worst ratio of 0.8 over 30 points", bench, good, written=written_rows(points=30))
    stray = written_rows() + [dict(row, case="nmos_q_bar") for row in written_rows()]
    raises("the written coefficient table holds nmos_q_bar at nt", bench, good, written=stray)


def test_pending_rows_name_playback_cases(tmp_path):
    path = tmp_path / "pending"
    path.write_text("onqrit:playback:nt_nmos_q worst error 0.2 fC at p07\nonqrit:fit:mid_pmos_q x\n")
    assert playback.pending_cases(pending.read(path)) == {("nt", "nmos_q")}


# ----------------------------------------------------------------------------
# Second route
# ----------------------------------------------------------------------------
NETLIST = """* cell
.SUBCKT cell BL BR WL VDD GND
X9 Q Q_bar VDD VDD sky130_fd_pr__special_pfet_latch W=0.14 L=0.15 m=1
X1 GND Q_bar Q GND sky130_fd_pr__special_nfet_latch W=0.21 L=0.15 m=1
X10 GND GND BL GND sky130_fd_pr__special_nfet_latch w=0.21 l=0.08 m=1
.ENDS
"""


def test_route_netlist_writes_the_lengths_on_the_instance_lines():
    text = playback.route_netlist(NETLIST, {"X9": 0.15, "X1": 0.1275})
    assert "X9 Q Q_bar VDD VDD sky130_fd_pr__special_pfet_latch W=0.14 L=0.15 m=1" in text
    assert "X1 GND Q_bar Q GND sky130_fd_pr__special_nfet_latch W=0.21 L=0.1275 m=1" in text
    assert "l=0.08" in text
    raises("no instance line of x7", playback.route_netlist, NETLIST, {"X7": 0.15})


def test_route_comparison_holds_one_step_plus_the_margin():
    def measured(value, status="ok"):
        return sensitivity.Measured(point=None, status=status, qcrit_fc=value, uncertainty_fc=0.01, transients=10)

    # At 2.0 fC: a step of 0.004 fC and a margin of 0.01 fC
    assert playback.route_bound(2.0) == pytest.approx(0.014)
    for sign in (1, -1):
        assert playback.compare_route(measured(2.0), measured(2.0 + sign * 0.0139))[2]
        assert not playback.compare_route(measured(2.0), measured(2.0 + sign * 0.0141))[2]
    assert "the second route ended with timestep" in playback.compare_route(measured(2.0),
                                                                             measured(None, "timestep"))[3]


def test_study_table_of_the_stage(tmp_path):
    assert study.load(CI_STUDY).playback.seed == 5301
    text = CI_STUDY.read_text()
    changes = (
        ("seed = 5301", "seed = 0", "seed must be a positive integer"),
        ("seed = 5301", "seed = 5301\nspread = 2", "unknown keys"),
        ("seed = 5301", "seed = 5.5", "'seed' must be int"),
    )
    for index, (old, new, message) in enumerate(changes):
        path = tmp_path / f"study_{index}.toml"
        path.write_text(text.replace(old, new))
        raises(message, study.load, path)
    start = text.index("[sensitivity]")
    end = text.index("[playback]")
    path = tmp_path / "no_sensitivity.toml"
    path.write_text(text[:start] + text[end:])
    raises("lacks", study.load, path)


def test_written_table_schema_refuses_a_case_over_its_bound(tmp_path):
    row = {"point": "nt", "vdd_v": 0.94, "case": "nmos_q", "device": "X9", "role": "pull_up", "node": "Q",
           "model": "m", "factor": "vth", "step": 0.0384, "sigma_vth0_v": 0.0384, "coefficient": -2.9,
           "k_fc": 2.11, "c_fc": 2.1, "residual_max_fc": 0.02, "restoring": True, "extrapolated": False,
           "flag": "", "run": "abc", "playback_ratio": 0.99, "playback_points": 30}
    tables.write([row], "sensitivity", tmp_path / "sensitivity.csv")
    assert tables.read(tmp_path / "sensitivity.csv", "sensitivity") == [row]
    tables.write([], "sensitivity", tmp_path / "empty.csv")
    assert tables.read(tmp_path / "empty.csv", "sensitivity") == []
    with pytest.raises(OnqritError, match="playback_ratio"):
        tables.write([dict(row, playback_ratio=1.01)], "sensitivity", tmp_path / "over.csv")


def test_vth0_change_raises_the_magnitude_with_the_shift_sign_kept():
    # nfet vth0 0.74 V, pfet -0.878 V: a positive shift weakens both, a
    # negative one strengthens both
    assert playback.vth0_change(0.03, 0.74) == pytest.approx(0.03)
    assert playback.vth0_change(-0.03, 0.74) == pytest.approx(-0.03)
    assert playback.vth0_change(0.0384, -0.878) == pytest.approx(-0.0384)
    assert playback.vth0_change(-0.0384, -0.878) == pytest.approx(0.0384)
    raises("gives no sign", playback.vth0_change, 0.01, 0.0)


# ----------------------------------------------------------------------------
# Gate of a case and the written table
# ----------------------------------------------------------------------------
def judged_case(values, status="ok"):
    """A case whose points p00.. have the (direct, prediction) pairs of values."""
    item = playback.CaseResult(point="nt", vdd_v=0.94, case=NMOS_Q)
    for index, (direct, prediction) in enumerate(values):
        name = f"p{index:02d}"
        point = playback.Point(name, "uniform", "length", (0.0,) * 10, (0.0,) * 10)
        item.points.append(point)
        item.predictions[name] = prediction
        ok = status == "ok" or index > 0
        item.measured[name] = sensitivity.Measured(point=point, status="ok" if ok else status,
                                                   qcrit_fc=direct if ok else None, uncertainty_fc=0.01,
                                                   transients=10, reason="" if ok else f"bisection ended with {status}")
    return item


def test_case_gate_names_the_worst_point_in_both_orders():
    pairs = [(2.0, 2.09), (0.9, 0.951)]
    for values in (pairs, pairs[::-1]):
        item = judged_case(values)
        playback._judge(item)
        assert len(item.misses) == 1
        worst = "p01" if values == pairs else "p00"
        assert f"at {worst}, against its bound of 0.05 fC (ratio 1.020)" in item.misses[0]
    item = judged_case([(2.0, 2.09), (0.9, 0.949)])
    playback._judge(item)
    assert not item.misses and item.worst[0] == "p01"


def test_a_failed_point_misses_the_case_and_gets_no_value():
    item = judged_case([(2.0, 2.01), (2.0, 2.0)], status="timestep")
    playback._judge(item)
    assert "p00 (uniform) failed: bisection ended with timestep" in item.misses[0]
    assert "p00" not in item.judged
    assert "at p01, against its bound of 0.1 fC (ratio 0.000) over the 1 points that converged" in item.misses[1]


def test_only_cases_that_pass_are_written():
    checks = {name: sensitivity.OneAtATime(-1.0, -1.0, 0.0, True, "") for name in sensitivity.DESIGNS}
    cases = [judged_case([(2.0, 2.01)]), judged_case([(2.0, 2.2)]), judged_case([(2.0, 2.01)])]
    for index, item in enumerate(cases):
        item.point = ("nt", "mid", "nom")[index]
        item.model = "model"
        playback._judge(item)
    failed_check = dict(checks, vth=sensitivity.OneAtATime(-1.0, -0.5, 1.0, False, "far"))
    coefficients = sensitivity.Found(factors=FACTORS, vth_sigmas=1.0, results=[], mapping=MAPPING, cases=[
        sensitivity.CaseResult(point=point, vdd_v=1.0, case=NMOS_Q, k_fc=2.0, rest=(0,), checks=found)
        for point, found in (("nt", checks), ("mid", checks), ("nom", failed_check))])
    playback._hold_back(cases, coefficients)
    assert [item.written for item in cases] == [True, False, False]
    assert cases[1].held_back == "playback missed"
    assert cases[2].held_back == "the one-at-a-time check of vth did not pass"


def route_values(point, shift_sign=1, **changes):
    values = {}
    for item, length, vth in zip(FACTORS, point.length, point.vth):
        tt_vth0 = 0.74 if item.kind == "nfet" else -0.878
        device = item.device.lower()
        values[f"vth0_base_{device}"] = tt_vth0
        values[f"vth0_read_{device}"] = tt_vth0 + shift_sign * playback.vth0_change(vth, tt_vth0)
        values[f"length_{device}_route"] = item.l_um * (1 + length) * 1e-6
    suffix = "nmos_q_route"
    values.update({f"qcrit_{suffix}": 2.28e-15, f"q_lo_{suffix}": 2.279e-15, f"q_hi_{suffix}": 2.281e-15,
                   f"status_{suffix}": 0, f"transients_{suffix}": 11, f"reruns_{suffix}": 0,
                   f"deepest_{suffix}": 0, f"moves_{suffix}": 0, f"halvings_{suffix}": 7, f"span_{suffix}": 0.6e-15,
                   f"charge_error_{suffix}": 0.01, f"hold_peak_{suffix}": 0.5, f"upset_peak_{suffix}": 0.4})
    values.update(changes)
    return values


def test_second_route_read_backs():
    point = playback.draw(5301, "nt", "nmos_q", FACTORS, 1.0)[1]
    lengths = {item.device: item.l_um for item in FACTORS}
    mapping = {model: dict(row, vth0_tt_v=0.74 if row["sign"] > 0 else -0.878) for model, row in MAPPING.items()}
    found = playback.read_route(route_values(point), FACTORS, point, lengths, NMOS_Q, mapping, "test")
    assert found.qcrit_fc == pytest.approx(2.28)

    # A mirrored shift, a copy that is not the tt one, a length that the
    # netlist did not give, and a missing value
    raises("X9 vth0 was set to", playback.read_route, route_values(point, shift_sign=-1), FACTORS, point, lengths,
           NMOS_Q, mapping, "test")
    raises("stage 2 read", playback.read_route, route_values(point, vth0_base_x9=-0.9), FACTORS, point, lengths,
           NMOS_Q, mapping, "test")
    raises("X9 has length", playback.read_route, route_values(point, length_x9_route=0.1725e-6), FACTORS, point,
           lengths, NMOS_Q, mapping, "test")
    values = route_values(point)
    del values["vth0_read_x4"]
    raises("no vth0_read_x4", playback.read_route, values, FACTORS, point, lengths, NMOS_Q, mapping, "test")


# ----------------------------------------------------------------------------
# Stage on the kit's cell, with the runner's output replaced
# ----------------------------------------------------------------------------
def kit_coefficients(loaded, drawn):
    """Sensitivity results of one case of the kit's cell with a made-up fit of both designs."""
    factor_list = sensitivity.factors(loaded, drawn)
    mapping = {NFET_MODEL: {"model": NFET_MODEL, "sign": 1, "vth0_tt_v": 0.740032},
               PFET_MODEL: {"model": PFET_MODEL, "sign": -1, "vth0_tt_v": -0.8784057}}
    rest = sensitivity.restoring(factor_list, NMOS_Q)
    item = sensitivity.CaseResult(point="nt", vdd_v=0.94, case=NMOS_Q, k_fc=2.11, rest=rest)
    for design_name in sensitivity.DESIGNS:
        point_list = sensitivity.points(design_name, factor_list, rest, 1.0, swept=False)
        item.measured[design_name] = [sensitivity.Measured(point=point, status="ok", qcrit_fc=2.1,
                                                           uncertainty_fc=0.01, transients=10)
                                      for point in point_list]
        item.fits[design_name] = sensitivity.Fit(coefficients=(-0.8,) + (0.01,) * 9, k_fc=2.11, c_fc=2.15,
                                                 residuals=(0.0,))
        item.runs[design_name] = f"run_{design_name}"
        item.checks[design_name] = sensitivity.OneAtATime(-1.0, -1.0, 0.0, True, "")
    return sensitivity.Found(factors=factor_list, vth_sigmas=1.0, cases=[item], results=[], mapping=mapping)


NFET_MODEL = "sky130_fd_pr__special_nfet_latch"
CORE_ORDER = ("X9", "X8", "X1", "X2", "X5", "X6", "X0", "X3", "X4", "X7")
PFET_MODEL = "sky130_fd_pr__special_pfet_latch"
WRITE_ROW = {"nt": {"vdd_v": 0.94, "write_window_ps": 400.0, "tau_r_ps": 60.0, "node_cap_ff": 1.5}}


def test_garbled_session_stops_the_stage_before_any_table(kit_cell, monkeypatch, tmp_path):
    from onqrit import devices, runner

    loaded, drawn, netlist, _ = kit_cell
    coefficients = kit_coefficients(loaded, drawn)
    bins = {model: devices.model_bins(devices.model_file(loaded, model), model) for model in (NFET_MODEL, PFET_MODEL)}
    seen = []

    def garbled(deck_list, root, stage_name):
        seen.extend(deck_list)
        return [runner.Result(label=deck.label, key="k", status="ok", values={"qcrit_nmos_q_p00": 2e-15})
                for deck in deck_list]

    monkeypatch.setattr(playback.runner, "run_all", garbled)
    folder = tmp_path / "results"
    with pytest.raises(OnqritError, match="playback nt nmos_q a: no delvto_base_x9"):
        found = playback.stage(loaded, drawn, netlist, WRITE_ROW, coefficients, tmp_path / "runs", bins)
        playback.write_tables(found, coefficients, folder)
    assert not folder.exists()

    # Two sessions of 15 points each and the second route, which writes
    # no alter and no delvto
    # The route takes the first combined point, whose lengths the netlist can
    # carry: pull-ups at drawn, the nfets inside their bin
    assert [deck.label for deck in seen] == ["playback nt nmos_q route p20", "playback nt nmos_q a",
                                             "playback nt nmos_q b"]
    assert sum(line.startswith("* Point") for line in seen[1].text.splitlines()) == 15
    route = seen[0].text
    assert "altermod @xcell.x9:sky130_fd_pr__special_pfet_latch__model.0[vth0]" in route
    assert "delvto" not in route and "alter @m." not in route
    point = playback.draw(5301, "nt", "nmos_q", coefficients.factors, 1.0,
                          ranges=playback.netlist_ranges(coefficients.factors, bins))[20]
    lengths = dict(zip(CORE_ORDER, point.length))
    vths = dict(zip(CORE_ORDER, point.vth))
    assert lengths["X9"] == lengths["X8"] == 0
    assert all(-0.15 <= lengths[name] <= 0.1505 / 0.15 - 1 for name in CORE_ORDER[2:])
    assert any(lengths[name] != 0 for name in CORE_ORDER[2:])
    assert vths["X9"] != 0 and vths["X1"] != 0
    netlist_text = (Path(netlist).with_name("route_nmos_q_p20.sp")).read_text()
    assert f"L={lengths['X1'] * 0.15 + 0.15:.10g}"[:8] in netlist_text


def test_a_case_without_a_fit_of_both_designs_is_listed_and_not_run(kit_cell, monkeypatch, tmp_path):
    from onqrit import devices

    loaded, drawn, netlist, _ = kit_cell
    coefficients = kit_coefficients(loaded, drawn)
    del coefficients.cases[0].fits["vth"]
    bins = {model: devices.model_bins(devices.model_file(loaded, model), model) for model in (NFET_MODEL, PFET_MODEL)}
    monkeypatch.setattr(playback.runner, "run_all", lambda deck_list, root, name: [])
    found = playback.stage(loaded, drawn, netlist, WRITE_ROW, coefficients, tmp_path / "runs", bins)
    assert found.route is None and not found.cases[0].points
    assert "playback not run, because the case has no fitted model of both designs" in found.cases[0].misses[0]
    assert not found.cases[0].written


def test_a_route_miss_holds_back_every_case():
    checks = {name: sensitivity.OneAtATime(-1.0, -1.0, 0.0, True, "") for name in sensitivity.DESIGNS}
    cases = [judged_case([(2.0, 2.01)]), judged_case([(2.0, 2.01)])]
    cases[1].point = "nom"
    for item in cases:
        item.model = "model"
        playback._judge(item)
    coefficients = sensitivity.Found(factors=FACTORS, vth_sigmas=1.0, results=[], mapping=MAPPING, cases=[
        sensitivity.CaseResult(point=point, vdd_v=1.0, case=NMOS_Q, k_fc=2.0, rest=(0,), checks=checks)
        for point in ("nt", "nom")])
    route = playback.Route(point="nt", vdd_v=0.94, case="nmos_q", name="p20", session_fc=2.28, route_fc=2.05,
                           difference_fc=-0.23, bound_fc=0.016, passed=False, reason="far", run="k")
    playback._hold_back(cases, coefficients, route)
    assert [item.written for item in cases] == [False, False]
    assert all(item.held_back == "the second route at nt nmos_q p20 missed" for item in cases)
    found = playback.Found(factors=FACTORS, seed=1, cases=cases, results=[], route=route)
    assert playback.misses(found) == ["nt nmos_q: second route at p20: far, so no case is written"]
    playback._hold_back(cases, coefficients, dataclasses.replace(route, passed=True, reason=""))
    assert [item.written for item in cases] == [True, True]


def test_netlist_ranges_follow_the_bound_bin():
    from onqrit import devices

    nfet = (devices.Bin(index=0, lmin_um=0.075, lmax_um=0.1505, wmin_um=0.2095, wmax_um=0.2105),)
    pfet = (devices.Bin(index=0, lmin_um=0.1495, lmax_um=0.1505, wmin_um=0.1395, wmax_um=0.1405),)
    factor_list = (dataclasses.replace(FACTORS[0], w_um=0.14), dataclasses.replace(FACTORS[2], w_um=0.21))
    ranges = playback.netlist_ranges(factor_list, {PFET_MODEL: pfet, NFET_MODEL: nfet})
    assert ranges[0] == (0.0, 0.0)
    assert ranges[1] == pytest.approx((-0.15, 0.1505 / 0.15 - 1), abs=1e-12)

    # A bin a tenth of the design step wide is kept, a narrower one is not
    for width, kept in ((0.015 * 0.15 * 1.001, True), (0.015 * 0.15 * 0.999, False)):
        narrow = (devices.Bin(index=0, lmin_um=0.15 - width / 2, lmax_um=0.15 + width / 2, wmin_um=0.2095,
                              wmax_um=0.2105),)
        found, = playback.netlist_ranges(factor_list[1:], {NFET_MODEL: narrow})
        assert (found != (0.0, 0.0)) == kept


def test_pending_playback_rows_agree_with_the_playback_row_corners():
    # A corner whose every CI case stands on the pending list under
    # playback must be left out of the row, with that row in its reason,
    # and a corner left out must have every case on the list
    import tomllib

    from onqrit import pending as pending_list

    REPO = Path(__file__).resolve().parents[1]
    named = playback.pending_cases(pending_list.read(REPO / "signoff" / "pending"))
    corners = tomllib.loads((REPO / "signoff" / "bitcell.corners.toml").read_text())["corner"]
    row, = [spec for spec in tomllib.loads((REPO / "signoff" / "bitcell.toml").read_text())["spec"]
            if spec["name"] == "playback"]
    cases = study.load(CI_STUDY).sensitivity.cases
    judged = row.get("corners", [corner["name"] for corner in corners])
    for corner in corners:
        point = corner["name"].split("_")[1]
        at_point = [case for found, case in cases if found == point]
        assert at_point, f"no CI case at {corner['name']}"
        every = all((point, case) in named for case in at_point)
        assert (corner["name"] not in judged) == every, corner["name"]
        if every:
            assert all(f"onqrit:playback:{point}_{case}" in row["reason"] for case in at_point)
