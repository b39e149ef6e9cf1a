# ----------------------------------------------------------------------------
# test_write.py  Write deck, tau_r fit and the write table
# ----------------------------------------------------------------------------
import dataclasses
import math
from pathlib import Path

import pytest

from onqrit import decks, runner, strike, write
from onqrit.errors import OnqritError

from conftest import behavioural_cell

VDD = 1.8


@pytest.fixture(scope="module")
def bitcell(kit_cell):
    return kit_cell


def write_deck(bitcell, vdd=VDD):
    loaded, drawn, netlist, _ = bitcell
    return write.render(drawn, models=strike.models_line(loaded), netlist=netlist, vdd=vdd,
                        temp_c=loaded.temp_c, reltol=loaded.reltol, write_wordline=loaded.write_wordline)


# ----------------------------------------------------------------------------
# Write delays against the strike deck's own write
# ----------------------------------------------------------------------------
def test_write_deck_against_strike_deck(bitcell, kit_nominal):
    loaded = bitcell[0]
    alone, timing, struck = kit_nominal
    assert alone.ok, alone.reason
    assert alone.key == runner.run_key(write_deck(bitcell), placeholders=runner.roots(Path(alone.folder).parent))
    found = write.figures(alone.values, "write deck", VDD)
    assert found["write1_delay"] > found["write0_delay"] > 0

    # The strike deck, of every case, measures the same writes with its
    # strike branches and breakpoints in place
    assert timing == strike.timing_measured(found, VDD, loaded)
    assert struck.ok, struck.reason
    for name in ("write0_delay", "write1_delay"):
        assert struck.values[name] == pytest.approx(alone.values[name], rel=0.02)
    assert struck.values["write1_delay"] > struck.values["write0_delay"]


@pytest.mark.parametrize("seed", [4, 9, 12, 13])
def test_write_transient_of_mismatch_samples(bitcell, seed):
    # These tt_mm samples aborted the write transient of the strike deck at
    # 1.8 V with "timestep too small" when its step was 2 ps
    loaded, drawn, netlist, runs = bitcell
    timing = strike.Timing(write_window=0.878e-9, tau_a=loaded.tau_a, tau_b=loaded.tau_b, tau_r=38.5e-12,
                           node_cap=0.78e-15, vdd=VDD)
    deck = strike.render(drawn, models=f'.lib "{loaded.models}" tt_mm\n.option seed={seed}', netlist=netlist,
                         timing=timing, temp_c=loaded.temp_c, reltol=loaded.reltol,
                         write_wordline=loaded.write_wordline, case_list=())
    result = runner.run_one(deck, runs)
    assert result.ok, result.reason
    assert result.values["write1_delay"] > result.values["write0_delay"] > 0


def test_cold_balance_point(bitcell):
    # At -40 C and 1.43 V the untied operating point lands on a stored state
    loaded, drawn, netlist, runs = bitcell
    deck = write.render(drawn, models=strike.models_line(loaded), netlist=netlist, vdd=1.43, temp_c=-40.0,
                        reltol=loaded.reltol, write_wordline=loaded.write_wordline)
    result = runner.run_one(deck, runs)
    assert result.ok, result.reason
    found = write.figures(result.values, "write deck", 1.43)
    assert 0.2 < found["balance_v"] < 1.2 and found["tau_r"] > 0


def test_write_from_the_wrong_state_fails(tmp_path):
    # The first pulse writes 0 as well, so write 0 finds no falling edge. The
    # capacitor cell takes both writes, so the kit is not needed here.
    drawn, path = behavioural_cell("capacitor_cell")
    deck = write.render(drawn, models="", netlist=str(path), vdd=VDD, temp_c=25.0, reltol=1e-4,
                        write_wordline="WL0")
    assert runner.run_one(deck, tmp_path).ok
    _, first, second, _ = write.write_sequence(VDD)
    wrong_first = [(0.0, 0.0), (first[1][0], 0.0)] + first[2:]
    wrong_second = [(0.0, VDD), (second[1][0], VDD)] + second[2:]
    text = deck.text.replace(decks.pwl(first), decks.pwl(wrong_first)).replace(
        decks.pwl(second), decks.pwl(wrong_second))
    assert text != deck.text
    wrong = dataclasses.replace(deck, text=text)
    result = runner.run_one(wrong, tmp_path)
    assert result.status == "failed" and "node_0" in result.reason


# ----------------------------------------------------------------------------
# tau_r fit
# ----------------------------------------------------------------------------
def crossings(tau_r, start=1e-9, bend=0.0):
    return [start + tau_r * math.log(level / 1e-3) * (1 + bend * index ** 2)
            for index, level in enumerate(write.GROWTH_LEVELS)]


def test_fit_recovers_tau_r():
    tau_r, residual = write.fit_tau_r(crossings(40e-12))
    assert tau_r == pytest.approx(40e-12, rel=1e-9) and residual < 1e-9


def test_fit_refuses_growth_that_is_not_exponential():
    # A bend just inside and just past the residual bound
    write.fit_tau_r(crossings(40e-12, bend=0.004))
    with pytest.raises(OnqritError, match="not exponential"):
        write.fit_tau_r(crossings(40e-12, bend=0.006))


@pytest.mark.parametrize("times, message", [
    ([1e-9, 2e-9], "needs 5 crossing times"),
    ([1e-9, 2e-9, 2e-9, 3e-9, 4e-9], "do not rise"),
    ([1e-9, 2e-9, float("nan"), 3e-9, 4e-9], "do not rise"),
])
def test_fit_refuses_bad_times(times, message):
    with pytest.raises(OnqritError, match=message):
        write.fit_tau_r(times)


def deck_values(**changes):
    values = {"write0_delay": 2e-11, "write1_delay": 4e-11, "node_cap": 7e-16, "balance_v": 0.7,
              "balance_b_v": 0.7, "grown": 1,
              **{write.growth_name(index): time for index, time in enumerate(crossings(40e-12))}}
    values.update(changes)
    return values


def test_pair_that_never_grew_fails():
    with pytest.raises(OnqritError, match="did not reach 48 mV within 10000 ns"):
        write.figures(deck_values(grown=0), "write deck", VDD)


@pytest.mark.parametrize("balance_v, balance_b_v, fails", [
    (0.7, 0.7 + 0.9e-4, False), (0.7, 0.7 + 1.1e-4, True), (0.7, 0.7 - 1.1e-4, True),
    (1.8, 1.8, True), (0.0, 0.0, True),
])
def test_balance_point_must_be_found(balance_v, balance_b_v, fails):
    # The tied operating point leaves the nodes within a tenth of the release offset, between the rails
    values = deck_values(balance_v=balance_v, balance_b_v=balance_b_v)
    if fails:
        with pytest.raises(OnqritError, match="no balance point"):
            write.figures(values, "write deck", VDD)
    else:
        write.figures(values, "write deck", VDD)


def test_write_window_is_twenty_slowest_delays():
    assert write.figures(deck_values(), "w", VDD)["write_window"] == pytest.approx(20 * 4e-11)
    assert write.figures(deck_values(write0_delay=5e-11), "w", VDD)["write_window"] == pytest.approx(20 * 5e-11)


# ----------------------------------------------------------------------------
# Write table
# ----------------------------------------------------------------------------
def test_missing_write_table_fails(tmp_path):
    with pytest.raises(OnqritError, match="run stage 4"):
        write.read_table(tmp_path / "write_nominal.csv")
