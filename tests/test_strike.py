# ----------------------------------------------------------------------------
# test_strike.py  Strike deck, bisection and charge check
# ----------------------------------------------------------------------------
import dataclasses
import math

import numpy
import pytest

from onqrit import runner, strike, tables
from onqrit.errors import OnqritError

from conftest import behavioural_cell

VDD = 1.8
CAPACITANCE = 2e-15
HAND_QCRIT = 0.9 * CAPACITANCE * VDD

# Series cell
NODE_CAP = 1e-15
STORE_CAP = 1e-15
SERIES_RESISTANCE = 2e6
SERIES_QCRIT = 0.9 * (NODE_CAP + STORE_CAP) * VDD


def run(cell_name, timing, tmp_path, case_names, models="", **options):
    drawn, path = behavioural_cell(cell_name)
    case_list = [case for case in strike.cases(drawn.nodes) if case.name in case_names]
    deck = strike.render(drawn, models=models, netlist=str(path), timing=timing, temp_c=25, reltol=1e-4,
                         write_wordline="WL0", case_list=case_list, **options)
    result = runner.run_one(deck, tmp_path)
    assert result.ok, result.reason
    return {outcome.case.name: outcome for outcome in strike.outcomes(result.values, case_list)}


# ----------------------------------------------------------------------------
# Bisection against the hand value 0.9 C VDD
# ----------------------------------------------------------------------------
@pytest.fixture(scope="module")
def capacitor_runs(tmp_path_factory):
    # The hits on Q share one run folder, so the second test takes the cached run
    return tmp_path_factory.mktemp("capacitor")


def test_capacitor_cell_gives_hand_qcrit(timing, capacitor_runs):
    found = run("capacitor_cell", timing, capacitor_runs, {"nmos_q", "pmos_q"})
    for outcome in found.values():
        assert outcome.ok
        assert outcome.qcrit == pytest.approx(HAND_QCRIT, rel=0.01)
        assert outcome.q_lo < HAND_QCRIT < outcome.q_hi
        assert outcome.q_hi - outcome.q_lo < strike.RESOLUTION_REL * outcome.q_hi


def test_capacitor_cell_gives_hand_peaks(timing, capacitor_runs):
    found = run("capacitor_cell", timing, capacitor_runs, {"nmos_q", "pmos_q"})
    tolerance = 0.01 * VDD

    # An NMOS hit takes q from the stored 1, a PMOS hit brings q onto the stored 0
    lowered = found["nmos_q"]
    assert lowered.hold_peak == pytest.approx(VDD - lowered.q_lo * (1 - strike.MARGIN) / CAPACITANCE,
                                              abs=tolerance)
    assert lowered.upset_peak == pytest.approx(VDD - lowered.q_hi * (1 + strike.MARGIN) / CAPACITANCE,
                                               abs=tolerance)

    raised = found["pmos_q"]
    assert raised.hold_peak == pytest.approx(raised.q_lo * (1 - strike.MARGIN) / CAPACITANCE, abs=tolerance)
    assert raised.upset_peak == pytest.approx(raised.q_hi * (1 + strike.MARGIN) / CAPACITANCE, abs=tolerance)


def test_node_that_never_flips_fails_with_ceiling(timing, tmp_path):
    # Q_bar of the test cell is an ideal source, so no charge can upset it
    found = run("capacitor_cell", timing, tmp_path, {"pmos_q_bar"})
    outcome = found["pmos_q_bar"]
    assert outcome.status == "ceiling"
    assert outcome.q_hi == pytest.approx(strike.START_HI * 2 ** strike.NOMINAL_MOVE_LIMIT)
    study = type("Study", (), {"temp_c": 25.0, "tau_a": 2e-10, "tau_b": 5e-11,
                               "extrapolated": False, "flag_reason": ""})()
    rows = strike.rows([outcome], point="nom", vdd=VDD, study=study, run_key="0" * 20)
    assert rows[0]["status"] == "ceiling" and rows[0]["qcrit_fc"] is None
    assert outcome.hold_peak is None and outcome.upset_peak is None
    assert rows[0]["hold_peak_v"] is None and rows[0]["upset_peak_v"] is None
    tables.validate(rows, "qcrit_nominal")


def test_pair_still_moving_is_unsettled(timing, tmp_path):
    found = run("drift_cell", timing, tmp_path, {"nmos_q"})
    assert found["nmos_q"].status == "unsettled"


# ----------------------------------------------------------------------------
# Hit-side peaks against the series cell's closed form
# ----------------------------------------------------------------------------
def series_peak(charge, polarity, timing):
    """Hand peak of V(Q) on the series cell after a strike of charge.

    With s = V(Q) - V(store) and tau = R C1 C2 / (C1 + C2), an NMOS hit gives
    ds/dt = -i/C1 - s/tau, so s = -(I0 / C1) (g(tau_a) - g(tau_b)), where
    g(a) = a tau (exp(-t/a) - exp(-t/tau)) / (a - tau) is exp(-t/a)
    convolved with exp(-t/tau). The total charge
    C1 V(Q) + C2 V(store) = (C1 + C2) V0 - q(t) then gives
    V(Q) = ((C1 + C2) V0 - q(t) + C2 s) / (C1 + C2). A PMOS hit reverses
    the current and starts from V0 = 0.
    """
    total = NODE_CAP + STORE_CAP
    tau = SERIES_RESISTANCE * NODE_CAP * STORE_CAP / total
    tau_a, tau_b = timing.tau_a, timing.tau_b
    peak_current = charge / (tau_a - tau_b)
    time = numpy.linspace(0.0, 5e-9, 100_000)

    def spread(constant):
        return constant * tau * (numpy.exp(-time / constant) - numpy.exp(-time / tau)) / (constant - tau)

    delivered = peak_current * (tau_a * (1 - numpy.exp(-time / tau_a)) - tau_b * (1 - numpy.exp(-time / tau_b)))
    split = peak_current / NODE_CAP * (spread(tau_a) - spread(tau_b))
    if polarity == "nmos":
        return float(numpy.min(VDD - (delivered + STORE_CAP * split) / total))
    return float(numpy.max((delivered + STORE_CAP * split) / total))


def test_series_cell_gives_hand_peaks(timing, tmp_path):
    # The store charges through 2 MOhm, so the write and its settling get
    # 20 ns each, and tau_r of 2 ns ends the window well after the 1 ns of sharing
    series = dataclasses.replace(timing, write_window=20e-9, tau_r=2e-9)
    found = run("series_cell", series, tmp_path, {"nmos_q", "pmos_q"})
    tolerance = 0.01 * VDD
    for name, outcome in found.items():
        assert outcome.ok, name
        assert outcome.qcrit == pytest.approx(SERIES_QCRIT, rel=0.01)

        reruns = ((outcome.q_lo * (1 - strike.MARGIN), outcome.hold_peak),
                  (outcome.q_hi * (1 + strike.MARGIN), outcome.upset_peak))
        for charge, measured in reruns:
            hand = series_peak(charge, outcome.case.polarity, series)
            assert measured == pytest.approx(hand, abs=tolerance)

            # The peak must stand clear of the end value V0 -/+ q / (C1 + C2),
            # so that a deck reporting the end value fails
            swing = charge / (NODE_CAP + STORE_CAP)
            end = VDD - swing if outcome.case.polarity == "nmos" else swing
            assert abs(hand - end) > 10 * tolerance


# ----------------------------------------------------------------------------
# Window doublings
# ----------------------------------------------------------------------------
STALL_BRACKET = (0.1e-15, 0.4e-15)


@pytest.fixture
def stall_timing(timing):
    # Below 0.5 fC the resolution is the fixed 0.001 fC, so every probe of the
    # stall cell has the same window
    return dataclasses.replace(timing, node_cap=0.2e-15)


def stall(stall_timing, tmp_path, drift_stop):
    found = run("stall_cell", stall_timing, tmp_path, {"nmos_q"}, models=f".param drift_stop={drift_stop:.6g}",
                bracket=STALL_BRACKET)
    return found["nmos_q"]


def test_window_doubling_limits(stall_timing, tmp_path):
    resolution = strike.RESOLUTION_ABS
    checks = [stall_timing.check(resolution, doublings) for doublings in (0, 1, 2)]
    inside = stall(stall_timing, tmp_path, checks[0] - 50e-12)
    assert inside.status == "ok" and inside.reruns == 0 and inside.deepest == 0

    # Just past the second reading of each window: one more doubling
    once = stall(stall_timing, tmp_path, checks[0] + 100e-12)
    assert once.status == "ok" and once.reruns > 0 and once.deepest == 1
    twice = stall(stall_timing, tmp_path, checks[1] + 100e-12)
    assert twice.status == "ok" and twice.reruns > once.reruns and twice.deepest == 2

    # Past the last doubling the case fails
    beyond = stall(stall_timing, tmp_path, checks[2] + 100e-12)
    assert beyond.status == "unsettled"


def test_window_formula():
    timing = strike.Timing(write_window=1e-9, tau_a=200e-12, tau_b=50e-12, tau_r=80e-9, node_cap=0.63e-15, vdd=0.94)
    resolution = 0.002 * 2.1e-15
    settle = 1.5 * 80e-9 * math.log(0.8 * 0.94 * 0.63e-15 / resolution)
    assert timing.t0 == pytest.approx(50e-12 + 2 * 10e-12 + 2e-9)
    assert timing.stop(resolution) == pytest.approx(timing.t0 + 1.4e-9 + settle)
    assert timing.stop(resolution, 2) == pytest.approx(timing.t0 + 4 * (1.4e-9 + settle))
    assert timing.check(resolution) == pytest.approx(timing.stop(resolution) - settle / 4)
    assert timing.max_step == pytest.approx(4e-9)
    # A step so coarse that the pair starts past the flip level keeps 1.5 tau_r
    assert timing.settle(1e-12) == pytest.approx(1.5 * 80e-9)


# ----------------------------------------------------------------------------
# Charge check against the requested charge
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("scale, status", [(1.011, "charge"), (0.989, "charge"),
                                           (1.009, "ok"), (0.991, "ok")])
def test_charge_check_compares_with_requested_charge(scale, status, timing, tmp_path, monkeypatch):
    exact = strike.peak_current
    monkeypatch.setattr(strike, "peak_current", lambda charge, a, b: scale * exact(charge, a, b))
    found = run("capacitor_cell", timing, tmp_path, {"nmos_q"})
    outcome = found["nmos_q"]
    assert outcome.status == status
    assert outcome.charge_error_pct == pytest.approx(100 * abs(scale - 1), abs=0.01)


# ----------------------------------------------------------------------------
# Timestep check with its margin e
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("shift, status", [(0.004, "ok"), (-0.004, "ok"),
                                           (0.008, "timestep"), (-0.008, "timestep")])
def test_timestep_check_margin(shift, status, timing, tmp_path):
    # The test cell takes extra_gain x 1 fF x 1 V from Q per breakpoint edge,
    # two edges per pulse. The check runs twice the pulses, so halving the
    # step limits lowers Qcrit by the shift.
    edges = 2 * strike.break_count(timing)
    gain = shift * HAND_QCRIT / (edges * (1 + shift)) / 1e-15
    found = run("timestep_cell", timing, tmp_path, {"nmos_q"}, models=f".param extra_gain={gain:.9g}")
    outcome = found["nmos_q"]
    assert outcome.status == status
    assert outcome.qcrit == pytest.approx(HAND_QCRIT / (1 + shift), rel=0.003)


# ----------------------------------------------------------------------------
# Results
# ----------------------------------------------------------------------------
def _outcome(name, qcrit, status="ok"):
    node, polarity = ("Q_bar", name[:4]) if name.endswith("bar") else ("Q", name[:4])
    return strike.Outcome(strike.Case(name, node, polarity), status, qcrit, qcrit, qcrit, 10, 0.0)


@pytest.mark.parametrize("first, second", [(10.0, 10.2), (10.2, 10.0)])
def test_symmetry_takes_worst_polarity_in_either_order(first, second):
    found = [_outcome("nmos_q", first), _outcome("nmos_q_bar", second),
             _outcome("pmos_q", 50.0), _outcome("pmos_q_bar", 50.1)]
    figures = strike.symmetry_pct(found)
    assert figures["nmos"] == pytest.approx(2.0)
    assert figures["pmos"] == pytest.approx(0.2)


def test_symmetry_leaves_out_a_polarity_with_a_failed_case():
    found = [_outcome("nmos_q", 10.0), _outcome("nmos_q_bar", 10.3),
             _outcome("pmos_q", 50.0), _outcome("pmos_q_bar", 50.0, status="ceiling")]
    assert strike.symmetry_pct(found) == {"nmos": pytest.approx(3.0)}


@pytest.mark.parametrize("errors", [(0.2, 0.7), (0.7, 0.2)])
def test_bench_takes_worst_charge_error_in_either_order(errors):
    found = [dataclasses.replace(_outcome("nmos_q", 10.0), charge_error_pct=errors[0]),
             dataclasses.replace(_outcome("nmos_q_bar", 10.0), charge_error_pct=errors[1]),
             _outcome("pmos_q", 50.0, status="ceiling"), _outcome("pmos_q_bar", 50.0, status="charge")]
    figures = strike.bench_figures(found)
    assert figures["charge_error_pct"] == 0.7
    assert figures["failed_cases"] == 1
    assert figures["symmetry_pct"] == 0.0 and "symmetry_pmos_pct" not in figures
    assert set(figures) == {"charge_error_pct", "failed_cases", "qcrit_nmos_q_fc", "qcrit_nmos_q_bar_fc",
                            "symmetry_nmos_pct", "symmetry_pct"}


def test_unknown_status_code_fails():
    case = strike.Case("nmos_q", "Q", "nmos")
    values = {"status_nmos_q": 9, "qcrit_nmos_q": 1e-15, "q_lo_nmos_q": 1e-15, "q_hi_nmos_q": 1e-15,
              "transients_nmos_q": 3, "charge_error_nmos_q": 0.0}
    with pytest.raises(OnqritError, match="status code 9"):
        strike.outcomes(values, [case])


def test_missing_case_output_fails():
    with pytest.raises(KeyError):
        strike.outcomes({}, [strike.Case("nmos_q", "Q", "nmos")])


def _case_values(status, **peaks):
    values = {f"{field}_nmos_q": 1.0 for field in strike.CASE_FIELDS}
    values["status_nmos_q"] = status
    values.update({f"{field}_nmos_q": level for field, level in peaks.items()})
    return values


def test_ok_case_without_either_peak_fails():
    case = strike.Case("nmos_q", "Q", "nmos")
    with pytest.raises(OnqritError, match="no upset_peak"):
        strike.outcomes(_case_values(0, hold_peak=0.7), [case])
    with pytest.raises(OnqritError, match="no hold_peak"):
        strike.outcomes(_case_values(0, upset_peak=-0.01), [case])
    outcome, = strike.outcomes(_case_values(0, hold_peak=0.7, upset_peak=-0.01), [case])
    assert (outcome.hold_peak, outcome.upset_peak) == (0.7, -0.01)


def test_failed_case_drops_its_peaks():
    # A case that fails at the timestep check has run both reruns and printed their peaks
    case = strike.Case("nmos_q", "Q", "nmos")
    outcome, = strike.outcomes(_case_values(4, hold_peak=0.7, upset_peak=-0.01), [case])
    assert outcome.status == "timestep" and outcome.hold_peak is None and outcome.upset_peak is None


def test_ok_row_needs_peaks():
    study = type("Study", (), {"temp_c": 25.0, "tau_a": 2e-10, "tau_b": 5e-11,
                               "extrapolated": False, "flag_reason": ""})()
    outcome = dataclasses.replace(_outcome("nmos_q", 3e-15), hold_peak=0.7, upset_peak=-0.01)
    rows = strike.rows([outcome], point="nom", vdd=VDD, study=study, run_key="0" * 20)
    tables.validate(rows, "qcrit_nominal")
    rows[0]["upset_peak_v"] = None
    with pytest.raises(OnqritError, match="upset_peak_v"):
        tables.validate(rows, "qcrit_nominal")


def test_length_read_back_must_match(timing):
    device = type("Device", (), {"name": "X1", "model": "sky130_fd_pr__special_nfet_latch"})()
    drawn = type("Cell", (), {"name": "c", "devices": (device,)})()
    strike.check_lengths({"length_x1": 0.3e-6}, drawn, {"X1": 0.3})
    with pytest.raises(OnqritError, match="read back"):
        strike.check_lengths({"length_x1": 0.3e-12}, drawn, {"X1": 0.3})
    with pytest.raises(OnqritError, match="not a device"):
        strike.length_lines(drawn, {"X7": 0.3})
