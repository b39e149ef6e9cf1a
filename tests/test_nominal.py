# ----------------------------------------------------------------------------
# test_nominal.py  Nominal strike deck on the kit's bitcell at V_NT
# ----------------------------------------------------------------------------
import dataclasses

import pytest

from onqrit import runner, strike, write


V_NT = 0.94


@pytest.fixture(scope="module")
def near_threshold(kit_cell):
    loaded, drawn, netlist, runs = kit_cell
    probe = write.render(drawn, models=strike.models_line(loaded), netlist=netlist, vdd=V_NT,
                         temp_c=loaded.temp_c, reltol=loaded.reltol, write_wordline=loaded.write_wordline)
    measured = runner.run_one(probe, runs)
    assert measured.ok, measured.reason
    timing = strike.timing_measured(write.figures(measured.values, "write", V_NT), V_NT, loaded)
    return loaded, drawn, netlist, runs, timing


def nmos_q(near_threshold, timing=None, **options):
    loaded, drawn, netlist, runs, measured = near_threshold
    case = [strike.Case("nmos_q", drawn.nodes[0], "nmos")]
    deck = strike.render(drawn, models=strike.models_line(loaded), netlist=netlist, timing=timing or measured,
                         temp_c=loaded.temp_c, reltol=loaded.reltol, write_wordline=loaded.write_wordline,
                         case_list=case, **options)
    result = runner.run_one(deck, runs)
    assert result.ok, result.reason
    return strike.outcomes(result.values, case)[0]


@pytest.fixture(scope="module")
def base(near_threshold):
    outcome = nmos_q(near_threshold)
    assert outcome.ok
    return outcome


def test_doubled_window_keeps_qcrit(near_threshold, base):
    doubled = nmos_q(near_threshold, dataclasses.replace(near_threshold[4], window_scale=2.0))
    assert doubled.ok
    resolution = max(strike.RESOLUTION_REL * base.q_hi, strike.RESOLUTION_ABS)
    assert abs(doubled.qcrit - base.qcrit) <= resolution + strike.MARGIN * base.qcrit


def test_probes_within_a_hundredth_percent_are_classified(near_threshold, base, monkeypatch):
    # A bisection to 0.002% brackets Qcrit closely; the deck then probes both
    # ends with the window of the normal resolution and must decide each
    with monkeypatch.context() as patch:
        patch.setattr(strike, "RESOLUTION_REL", 2e-5)
        patch.setattr(strike, "RESOLUTION_ABS", 1e-21)
        fine = nmos_q(near_threshold, bracket=(base.q_lo, base.q_hi))
    assert fine.ok and (fine.q_hi - fine.q_lo) < 1e-4 * fine.q_lo

    close = nmos_q(near_threshold, bracket=(fine.q_lo, fine.q_hi))
    assert close.status == "ok"
    assert (close.q_lo, close.q_hi) == pytest.approx((fine.q_lo, fine.q_hi), rel=1e-9)
    assert close.moves == 0 and close.halvings == 0
