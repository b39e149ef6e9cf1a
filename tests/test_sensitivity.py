# ----------------------------------------------------------------------------
# test_sensitivity.py  Factors, design points, sessions, fit and OAT check
# ----------------------------------------------------------------------------
import dataclasses
import math

import numpy
import pytest

from onqrit import design, devices, sensitivity, strike, study, tables
from onqrit.errors import OnqritError

from conftest import CI_STUDY

NFET = "sky130_fd_pr__special_nfet_latch"
PFET = "sky130_fd_pr__special_pfet_latch"
CORE = ("X9", "X8", "X1", "X2", "X5", "X6", "X0", "X3", "X4", "X7")
MAPPING = {NFET: {"model": NFET, "sign": 1}, PFET: {"model": PFET, "sign": -1}}
NMOS_Q = strike.Case("nmos_q", "Q", "nmos")
PMOS_Q = strike.Case("pmos_q", "Q", "pmos")

# Known coefficients of a synthetic case, one per factor, all different
TRUE_A = numpy.array([-0.78, 0.25, -0.06, -0.05, 0.16, 0.15, 0.01, -0.02, 0.03, -0.04])
TRUE_B = numpy.array([-2.9, 1.6, -0.4, -0.3, 0.45, 0.43, 0.02, -0.01, 0.05, -0.06])
K_FC = 2.11
C_FC = 2.15


def raises(match, call, *args, **kwargs):
    with pytest.raises(OnqritError, match=match):
        call(*args, **kwargs)


def factor(name, role, node, model=NFET, sigma=0.0298):
    return sensitivity.Factor(device=name, role=role, node=node, model=model,
                              kind="nfet" if model == NFET else "pfet", l_um=0.15, sigma_v=sigma,
                              path=f"m.xcell.{name.lower()}.m{model}")


FACTORS = (
    factor("X9", "pull_up", "Q", PFET, 0.0384), factor("X8", "pull_up", "Q_bar", PFET, 0.0384),
    factor("X1", "pull_down", "Q"), factor("X2", "pull_down", "Q"),
    factor("X5", "pull_down", "Q_bar"), factor("X6", "pull_down", "Q_bar"),
    factor("X0", "access", "Q"), factor("X3", "access", "Q"),
    factor("X4", "access", "Q_bar"), factor("X7", "access", "Q_bar"),
)


# ----------------------------------------------------------------------------
# Factors of the kit's cell
# ----------------------------------------------------------------------------
def test_factors_are_the_ten_core_devices_with_the_kit_sigma(kit_cell):
    loaded, drawn, _, _ = kit_cell
    found = sensitivity.factors(loaded, drawn)
    assert tuple(item.device for item in found) == CORE
    assert all(item.role in ("pull_up", "pull_down", "access") for item in found)
    sigma = {item.device: item.sigma_v for item in found}
    assert sigma["X9"] == pytest.approx(5.567e-3 / math.sqrt(0.14 * 0.15), rel=1e-12)
    assert sigma["X1"] == pytest.approx(5.289e-3 / math.sqrt(0.21 * 0.15), rel=1e-12)
    assert sensitivity.restoring(found, NMOS_Q) == (0,)
    assert [found[index].device for index in sensitivity.restoring(found, PMOS_Q)] == ["X1", "X2"]


def test_a_study_that_names_another_device_fails(kit_cell):
    loaded, drawn, _, _ = kit_cell
    order = list(reversed(CORE))
    assert [item.device for item in sensitivity.factors(loaded, drawn, order)] == order
    raises("devices name X99, which is not a device of", sensitivity.factors, loaded, drawn, order[:-1] + ["X99"])
    raises("a dummy of .* gets no factor|a tap of .* gets no factor", sensitivity.factors, loaded, drawn,
           order[:-1] + ["X12"])
    raises("leave out the core devices X7", sensitivity.factors, loaded, drawn, [name for name in order if name != "X7"])
    raises("name a device twice", sensitivity.factors, loaded, drawn, order + ["X9"])


def test_study_table_of_the_stage(tmp_path):
    text = CI_STUDY.read_text()
    assert study.load(CI_STUDY).sensitivity.cases == (("nt", "nmos_q"), ("nom", "nmos_q"), ("mid", "pmos_q"))
    changes = (
        ("vth_sigmas = 1.0", "vth_sigmas = 0.0", "a shift of zero sigma"),
        ("vth_sigmas = 1.0", "vth_sigmas = 1.5", "must be 1, 2 or 3"),
        ('sweeps     = ["nt:nmos_q"]', 'sweeps     = ["mid:nmos_q"]', "are not among the cases"),
        ('"nom:nmos_q", "mid:pmos_q"]', '"nom:nmos_q", "mid:nmos_x"]', "is not 'point:case'"),
        ('"nom:nmos_q", "mid:pmos_q"]', '"nom:nmos_q", "nom:nmos_q"]', "names a case twice"),
        ("vth_sigmas = 1.0", "vth_sigmas = 1.0\nspread = 2", "unknown keys"),
    )
    for index, (old, new, message) in enumerate(changes):
        assert old in text
        path = tmp_path / f"study_{index}.toml"
        path.write_text(text.replace(old, new))
        raises(message, study.load, path)


# ----------------------------------------------------------------------------
# Design points
# ----------------------------------------------------------------------------
def test_points_of_both_designs():
    rest = sensitivity.restoring(FACTORS, NMOS_Q)
    length = sensitivity.points("length", FACTORS, rest, 1.0, swept=True)
    assert len(length) == 32 + 1 + 6
    design_rows = numpy.array([point.shifts for point in length if point.kind == "design"])
    assert numpy.array_equal(design_rows, 0.15 * design.matrix())
    assert [point.name for point in length if point.kind == "centre"] == ["lc"]
    sweep = {point.level: point.shifts for point in length if point.kind == "sweep"}
    assert sweep[3][0] == pytest.approx(0.15) and sweep[-1][0] == pytest.approx(-0.05)
    assert all(value == 0 for point in sweep.values() for value in point[1:])

    vth = sensitivity.points("vth", FACTORS, sensitivity.restoring(FACTORS, PMOS_Q), 1.0, swept=False)
    assert len(vth) == 32 + 1 + 2
    oat = {point.level: point.shifts for point in vth if point.kind == "oat"}
    assert set(oat) == {-1, 1}
    assert oat[1][2] == oat[1][3] == pytest.approx(0.0298) and oat[1][0] == 0
    design_rows = numpy.array([point.shifts for point in vth if point.kind == "design"])
    assert numpy.allclose(design_rows[:, 0], 0.0384 * design.matrix()[:, 0])


def test_a_shift_of_zero_sigma_fails():
    rest = (0,)
    raises("a positive shift", sensitivity.points, "vth", FACTORS, rest, 0.0, swept=False)
    flat = (dataclasses.replace(FACTORS[0], sigma_v=0.0),) + FACTORS[1:]
    raises("a shift of zero sigma for X9", sensitivity.points, "vth", flat, rest, 1.0, swept=False)
    raises("unknown design", sensitivity.points, "width", FACTORS, rest, 1.0, swept=False)


def test_a_design_with_a_wrong_generator_is_refused():
    wrong = design.matrix({**design.GENERATORS, "F": "AB"})
    raises("aliased", sensitivity.points, "length", FACTORS, (0,), 1.0, False, wrong)


# ----------------------------------------------------------------------------
# Session deck and its output
# ----------------------------------------------------------------------------
def session_values(design_name, point_list, qcrit=2.0, status=0, **changes):
    """Output that a session deck prints for every point, with its read-backs."""
    found = {}
    bases = {item.device: 0.001 * index for index, item in enumerate(FACTORS)}
    if design_name == "vth":
        found.update({f"delvto_base_{item.device.lower()}": bases[item.device] for item in FACTORS})
    for point in point_list:
        suffix = f"nmos_q_{point.name}"
        found.update({f"qcrit_{suffix}": qcrit * 1e-15, f"q_lo_{suffix}": qcrit * 0.999e-15,
                      f"q_hi_{suffix}": qcrit * 1.001e-15, f"status_{suffix}": status,
                      f"transients_{suffix}": 13, f"reruns_{suffix}": 0, f"deepest_{suffix}": 0,
                      f"moves_{suffix}": 0, f"halvings_{suffix}": 9, f"span_{suffix}": 1e-15,
                      f"charge_error_{suffix}": 0.01, f"hold_peak_{suffix}": 0.5, f"upset_peak_{suffix}": 0.4})
        for item, shift in zip(FACTORS, point.shifts):
            if design_name == "length":
                found[f"length_{item.device.lower()}_{point.name}"] = item.l_um * (1 + shift) * 1e-6
            else:
                found[f"delvto_{item.device.lower()}_{point.name}"] = (bases[item.device]
                                                                      + MAPPING[item.model]["sign"] * shift)
    found.update(changes)
    return found


def test_session_lines_add_the_shift_to_the_tt_delvto():
    point = sensitivity.Point("v05", "vth", "design", tuple(0.01 * (index + 1) for index in range(10)))
    lines, readback, outputs = sensitivity.point_lines("vth", FACTORS, point, MAPPING)
    assert lines[1] == "alter @m.xcell.x9.msky130_fd_pr__special_pfet_latch[delvto] = delvto_base_x9 + -0.01"
    assert lines[3] == "alter @m.xcell.x1.msky130_fd_pr__special_nfet_latch[delvto] = delvto_base_x1 + 0.03"
    assert outputs[0] == "delvto_x9_v05"
    lines, _, _ = sensitivity.point_lines("length", FACTORS, point, MAPPING)
    assert lines[1] == "alter @m.xcell.x9.msky130_fd_pr__special_pfet_latch[l] = 0.1515"


def test_read_session_checks_every_read_back():
    rest = (0,)
    for design_name in sensitivity.DESIGNS:
        point_list = sensitivity.points(design_name, FACTORS, rest, 1.0, swept=False)
        found = sensitivity.read_session(session_values(design_name, point_list), design_name, FACTORS,
                                         point_list, NMOS_Q, MAPPING, "test")
        assert len(found) == 35 and all(item.qcrit_fc == pytest.approx(2.0) for item in found)

    # A plain replacement reads back the shift alone, without the tt offset
    point_list = sensitivity.points("vth", FACTORS, rest, 1.0, swept=False)
    first = point_list[0]
    plain = session_values("vth", point_list, **{"delvto_x1_v00": -0.0298})
    raises("point v00: X1 was set to", sensitivity.read_session, plain, "vth", FACTORS, point_list, NMOS_Q,
           MAPPING, "test")
    assert first.shifts[2] == pytest.approx(-0.0298)

    # A length that ngspice did not take
    point_list = sensitivity.points("length", FACTORS, rest, 1.0, swept=False)
    wrong = session_values("length", point_list, **{"length_x9_l03": 0.15e-6})
    raises("point l03: X9 was set to", sensitivity.read_session, wrong, "length", FACTORS, point_list, NMOS_Q,
           MAPPING, "test")


def test_garbled_session_output_fails():
    point_list = sensitivity.points("length", FACTORS, (0,), 1.0, swept=False)
    good = session_values("length", point_list)
    for name, value in (("qcrit_nmos_q_l07", None), ("status_nmos_q_lc", float("nan")),
                        ("length_x3_l31", "0.15u"), ("status_nmos_q_l05", 0.7)):
        garbled = dict(good)
        if value is None:
            del garbled[name]
        else:
            garbled[name] = value
        raises(f"{name}", sensitivity.read_session, garbled, "length", FACTORS, point_list, NMOS_Q, MAPPING, "test")


def test_a_failed_point_has_its_reason_and_no_value():
    point_list = sensitivity.points("length", FACTORS, (0,), 1.0, swept=False)
    found = sensitivity.read_session(session_values("length", point_list, status=1), "length", FACTORS,
                                     point_list, NMOS_Q, MAPPING, "test")
    assert all(item.status == "ceiling" and item.qcrit_fc is None and item.reason for item in found)
    raises("design points failed: l00 \\(ceiling\\)", sensitivity.fit_design, found, K_FC, "test")


# ----------------------------------------------------------------------------
# Least squares
# ----------------------------------------------------------------------------
def synthetic(true, steps, noise=0.0, seed=7):
    shifts_matrix = numpy.vstack([design.matrix() * steps, numpy.zeros(10)])
    qcrit = K_FC * shifts_matrix @ true + C_FC
    if noise:
        qcrit = qcrit + numpy.random.default_rng(seed).normal(0.0, noise, len(qcrit))
    return shifts_matrix, qcrit


@pytest.mark.parametrize("true, steps", [(TRUE_A, 0.15), (TRUE_B, numpy.array([0.0384] * 2 + [0.0298] * 8))])
def test_fit_recovers_known_coefficients_exactly(true, steps):
    shifts_matrix, qcrit = synthetic(true, steps)
    found = sensitivity.least_squares(shifts_matrix, qcrit, K_FC)
    assert numpy.allclose(found.coefficients, true, rtol=0, atol=1e-12)
    assert found.c_fc == pytest.approx(C_FC, abs=1e-12)
    assert found.residual_max < 1e-12
    assert found.predict(shifts_matrix[5]) == pytest.approx(qcrit[5], abs=1e-12)


def test_fit_is_exact_to_the_bit_in_any_row_order():
    # Values on a bisection grid fitted with the rows in two orders give the
    # same coefficients to the bit, as two machines must
    steps = numpy.array([0.0384] * 2 + [0.0298] * 8)
    shifts_matrix, qcrit = synthetic(TRUE_B, steps, noise=0.01)
    qcrit = numpy.round(qcrit * 2 ** 12) / 2 ** 12
    forward = sensitivity.least_squares(shifts_matrix, qcrit, K_FC)
    order = numpy.random.default_rng(3).permutation(len(qcrit))
    shuffled = sensitivity.least_squares(shifts_matrix[order], qcrit[order], K_FC)
    assert forward.coefficients == shuffled.coefficients and forward.c_fc == shuffled.c_fc

    # A factor whose high and low runs give equal sums has a coefficient of
    # exactly +0
    flat = numpy.full(33, 2.0)
    flat[:32] += 0.25 * (design.matrix()[:, 0] == 1)
    found = sensitivity.least_squares(shifts_matrix, flat, K_FC)
    assert found.coefficients[2] == 0.0 and math.copysign(1.0, found.coefficients[2]) == 1.0


def test_fit_with_noise_lies_within_its_bound():
    # Noise of 0.01 fC on 33 points: each coefficient has a standard error of
    # 0.01 / (K sqrt(32) step), and four of those is the bound
    noise = 0.01
    shifts_matrix, qcrit = synthetic(TRUE_A, 0.15, noise=noise)
    found = sensitivity.least_squares(shifts_matrix, qcrit, K_FC)
    bound = 4 * noise / (K_FC * math.sqrt(32) * 0.15)
    assert numpy.max(numpy.abs(numpy.array(found.coefficients) - TRUE_A)) < bound
    assert found.c_fc == pytest.approx(C_FC, abs=4 * noise / math.sqrt(33))
    assert 0 < found.residual_max < 5 * noise


def test_fit_refuses_bad_input():
    shifts_matrix, qcrit = synthetic(TRUE_A, 0.15)
    raises("values for a design", sensitivity.least_squares, shifts_matrix, qcrit[:-1], K_FC)
    raises("K = 0", sensitivity.least_squares, shifts_matrix, qcrit, 0.0)
    raises("not a finite number", sensitivity.least_squares, shifts_matrix, numpy.append(qcrit[:-1], numpy.nan), K_FC)
    raises("points for 11 unknowns", sensitivity.least_squares, shifts_matrix[:11], qcrit[:11], K_FC)
    aliased = shifts_matrix.copy()
    aliased[:, 9] = aliased[:, 8]
    raises("rank", sensitivity.least_squares, aliased, qcrit, K_FC)


# ----------------------------------------------------------------------------
# One-at-a-time check
# ----------------------------------------------------------------------------
def test_one_at_a_time_just_inside_and_just_past_ten_percent():
    # fitted -1.0 fC per unit: a difference of -1.099 passes, -1.101 misses,
    # and so do -0.901 and -0.899 on the other side
    step = 0.15
    for difference, passed in ((-1.099, True), (-1.101, False), (-0.901, True), (-0.899, False)):
        check = sensitivity.one_at_a_time(2.0 - difference * step, 2.0 + difference * step, step, -1.0)
        assert check.difference == pytest.approx(difference)
        assert check.passed is passed, check
    assert "10.1% from the fit" in sensitivity.one_at_a_time(2.0 + 1.101 * step, 2.0 - 1.101 * step, step,
                                                             -1.0).reason


def test_one_at_a_time_with_the_sign_turned():
    # Low and high given in both orders: only the weaker device lower passes
    step = 0.0384
    good = sensitivity.one_at_a_time(2.3, 1.9, step, -5.2)
    turned = sensitivity.one_at_a_time(1.9, 2.3, step, -5.2)
    assert good.passed and not turned.passed
    assert "differ in sign" in turned.reason and "does not lower Qcrit" in turned.reason

    # A fit and a difference that agree but both say that weakening raises Qcrit
    both = sensitivity.one_at_a_time(1.9, 2.3, step, 5.2)
    assert not both.passed and both.reason == "weakening the restoring device does not lower Qcrit"


def test_one_at_a_time_refuses_bad_input():
    raises("not all numbers", sensitivity.one_at_a_time, None, 2.0, 0.15, -1.0)
    raises("not all numbers", sensitivity.one_at_a_time, 2.0, math.nan, 0.15, -1.0)
    raises("step -0.15 must be positive", sensitivity.one_at_a_time, 2.1, 2.0, -0.15, -1.0)
    raises("fitted coefficient is 0", sensitivity.one_at_a_time, 2.1, 2.0, 0.15, 0.0)


# ----------------------------------------------------------------------------
# Judgement and tables of a synthetic case
# ----------------------------------------------------------------------------
def measured_case(true, design_name, rest, curve=0.0, failed=()):
    """Measured points of a case whose Qcrit is the linear model plus curve times the restoring shift squared."""
    point_list = sensitivity.points(design_name, FACTORS, rest, 1.0, swept=True)
    found = []
    for point in point_list:
        vector = numpy.array(point.shifts)
        value = K_FC * vector @ true + C_FC + curve * sum(vector[index] for index in rest) ** 2
        status = "ceiling" if point.name in failed else "ok"
        found.append(sensitivity.Measured(point=point, status=status,
                                          qcrit_fc=None if status != "ok" else float(value),
                                          uncertainty_fc=None if status != "ok" else 0.01, transients=13,
                                          reason="" if status == "ok" else "bisection ended with ceiling"))
    return found


def judged(failed=(), curve=0.0, case=NMOS_Q, bent=0.0):
    """A judged synthetic case; bent moves the upper one-at-a-time point of the vth design by that many fC."""
    rest = sensitivity.restoring(FACTORS, case)
    item = sensitivity.CaseResult(point="nt", vdd_v=0.94, case=case, k_fc=K_FC, rest=rest,
                                  runs={"length": "run_l", "vth": "run_v"})
    for design_name, true in (("length", TRUE_A), ("vth", TRUE_B)):
        item.measured[design_name] = measured_case(true, design_name, rest, curve,
                                                   failed if design_name == "length" else ())
        if design_name == "vth":
            for entry in item.measured["vth"]:
                if entry.point.level == sensitivity.oat_level("vth", 1.0):
                    entry.qcrit_fc += bent
        sensitivity._judge(item, design_name, FACTORS, 1.0, "test")
    return sensitivity.Found(factors=FACTORS, vth_sigmas=1.0, cases=[item], results=[], mapping=MAPPING)


def test_a_linear_case_passes_and_its_tables_validate():
    found = judged()
    item = found.cases[0]
    assert numpy.allclose(item.fits["length"].coefficients, TRUE_A, atol=1e-9)
    assert all(check.passed for check in item.checks.values())
    assert sensitivity.misses(found) == []
    fits = sensitivity.fit_rows(found)
    assert len(fits) == 20 and {row["factor"] for row in fits} == {"length", "vth"}
    tables.validate(fits, "sensitivity_fit")
    tables.validate(sensitivity.point_rows(found), "sensitivity_points")
    tables.validate(sensitivity.check_rows(found), "sensitivity_oat")
    assert sensitivity.dominant(found, item)["length"][0] == "X9"

    # A square term of the restoring pair is even, so neither the fit's
    # slope nor the difference between its two levels moves
    found = judged(curve=400.0, case=PMOS_Q)
    assert all(check.passed for check in found.cases[0].checks.values())


def test_a_case_with_a_failed_design_point_gets_no_coefficients():
    found = judged(failed=("l04",))
    item = found.cases[0]
    assert "length" not in item.fits and "vth" in item.fits
    assert any("no coefficients" in miss and "l04 (ceiling)" in miss for miss in sensitivity.misses(found))
    assert {row["factor"] for row in sensitivity.fit_rows(found)} == {"vth"}
    rows = [row for row in sensitivity.point_rows(found) if row["name"] == "l04"]
    assert rows[0]["qcrit_fc"] is None and rows[0]["reason"]
    tables.validate(sensitivity.point_rows(found), "sensitivity_points")


def test_a_bent_restoring_device_is_a_listed_miss_of_the_check():
    # fitted K (b_1 + b_2) = 2.11 x -0.7 = -1.477 fC per volt over 2 x 29.8 mV:
    # the upper point 0.02 fC low bends the difference by 0.34 fC/V, 23%
    found = judged(case=PMOS_Q, bent=-0.02)
    check = found.cases[0].checks["vth"]
    assert not check.passed and check.error == pytest.approx(0.02 / (2 * 0.0298) / 1.477, rel=1e-3)
    assert any("one-at-a-time check of X1+X2" in miss for miss in sensitivity.misses(found))
    assert found.cases[0].checks["length"].passed


def test_fingers_of_unequal_sigma_are_weighted_by_their_own_shifts():
    # The pull-down fingers of Q with sigmas of 29.8 and 20 mV: a linear case
    # passes only when each finger's coefficient is taken at its own shift
    global FACTORS
    kept = FACTORS
    try:
        FACTORS = kept[:3] + (dataclasses.replace(kept[3], sigma_v=0.020),) + kept[4:]
        found = judged(case=PMOS_Q)
        check = found.cases[0].checks["vth"]
        assert check.passed and check.error < 1e-9
        expected = K_FC * (TRUE_B[2] * 0.0298 + TRUE_B[3] * 0.020) / 0.0298
        assert check.fitted == pytest.approx(expected, rel=1e-9)
    finally:
        FACTORS = kept


def test_a_case_whose_nominal_failed_is_listed_and_the_rest_run(kit_cell, tmp_path):
    loaded, drawn, netlist, _ = kit_cell
    qcrit_rows = [{"point": "nt", "case": "nmos_q", "status": "timestep", "qcrit_fc": None}]
    assert sensitivity._nominal(qcrit_rows, "nt", NMOS_Q) is None
    raises("no nominal Qcrit of pmos_q at nt", sensitivity._nominal, qcrit_rows, "nt", PMOS_Q)

    settings = study.Sensitivity(cases=(("nt", "nmos_q"),), sweeps=(), vth_sigmas=1.0)
    found = sensitivity.stage(dataclasses.replace(loaded, sensitivity=settings), drawn, netlist,
                              {"nt": {"vdd_v": 0.94}}, qcrit_rows, list(MAPPING.values()), tmp_path, bins={})
    assert found.results == [] and len(found.cases) == 1 and not found.cases[0].fits
    assert sensitivity.misses(found) == ["nt nmos_q: not run, because its nominal case failed, so it has no "
                                         "bracket and no K"]
    assert sensitivity.fit_rows(found) == [] and sensitivity.point_rows(found) == []


def test_the_length_flag_finds_the_bound_bin_by_width_too():
    # Two bins of one length range, told apart by width alone
    bins = (devices.Bin(0, 0.1, 0.2, 0.1, 0.5), devices.Bin(1, 0.1, 0.2, 0.5, 1.0))
    raises("lies in 2 bins", devices.length_flag, bins, 0.15, 0.17)
    flagged = (dataclasses.replace(FACTORS[0], model="wide", w_um=0.7),)
    assert sensitivity.length_flag(flagged, (0.5,), {"wide": bins}) == "X9 above"
    assert sensitivity.length_flag(flagged, (0.1,), {"wide": bins}) == ""
