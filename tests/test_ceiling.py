# ----------------------------------------------------------------------------
# test_ceiling.py  Timestep limits before and after the strike
# ----------------------------------------------------------------------------
import dataclasses

import pytest

from onqrit import montecarlo, runner, strike

from conftest import behavioural_cell

VDD = 1.8
HAND_QCRIT = 0.9 * 2e-15 * VDD

# A regeneration far faster than the write window, as at the nominal supply,
# where breakpoints after the strike force fewer points than the ceiling from
# t = 0
FAST = strike.Timing(write_window=2e-9, tau_a=200e-12, tau_b=50e-12, tau_r=20e-12, node_cap=2e-15, vdd=VDD)

# The nominal supply of the CI study (write window 879 ps, tau_r 38.5 ps),
# its middle supply (1624 ps, 652 ps) and its near-threshold supply
# (16.04 ns, 78.74 ns)
NOMINAL = strike.Timing(write_window=879e-12, tau_a=200e-12, tau_b=50e-12, tau_r=38.5e-12, node_cap=0.78e-15,
                        vdd=1.8)
MIDDLE = strike.Timing(write_window=1624e-12, tau_a=200e-12, tau_b=50e-12, tau_r=652e-12, node_cap=0.69e-15,
                       vdd=1.37)
NEAR = strike.Timing(write_window=16.04e-9, tau_a=200e-12, tau_b=50e-12, tau_r=78.74e-9, node_cap=0.63e-15,
                     vdd=0.94)


def forced_points(timing):
    """The two point counts that ceiling_breakpoints compares, worked by hand."""
    after = timing.settle(strike.RESOLUTION_ABS)
    from_zero = (timing.t0 + after) / (timing.tau_r / 20)
    by_breakpoints = timing.t0 / (timing.write_window / 20) + 4 * after / (timing.tau_r / 20)
    return from_zero, by_breakpoints


# ----------------------------------------------------------------------------
# Choice of the limits
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("timing, breakpoints", [(NOMINAL, True), (MIDDLE, False), (NEAR, False), (FAST, True)])
def test_limits_of_each_supply(timing, breakpoints):
    assert timing.ceiling == pytest.approx(timing.tau_r / 20)
    assert timing.write_step == pytest.approx(timing.write_window / 20)
    assert timing.ceiling_breakpoints is breakpoints
    assert timing.max_step == pytest.approx(timing.write_step if breakpoints else timing.ceiling)
    from_zero, by_breakpoints = forced_points(timing)
    if timing.ceiling < timing.write_step:
        assert (by_breakpoints < from_zero) is breakpoints


def test_ceiling_at_or_above_the_write_step_needs_no_breakpoints():
    # The write step of the near-threshold supply (802 ps) lies under its
    # ceiling (3.94 ns), so the ceiling itself is the maximum step
    assert NEAR.ceiling > NEAR.write_step
    level = dataclasses.replace(NEAR, tau_r=20 * NEAR.write_step)
    assert level.ceiling == pytest.approx(level.write_step) and not level.ceiling_breakpoints
    assert level.max_step == pytest.approx(level.ceiling)


@pytest.mark.parametrize("scale, breakpoints", [(1.01, True), (0.99, False)])
def test_choice_just_either_side_of_equal_counts(scale, breakpoints):
    # A longer write window lengthens the time before the strike, which
    # favours the breakpoints. The window at which both constructions force
    # the same number of points is found by bisection, then taken 1% either
    # way.
    low, high = 1e-12, 200e-9
    for _ in range(200):
        middle = (low + high) / 2
        from_zero, by_breakpoints = forced_points(dataclasses.replace(FAST, write_window=middle))
        low, high = (low, middle) if by_breakpoints < from_zero else (middle, high)
    assert 2e-12 < high < 100e-9
    timing = dataclasses.replace(FAST, write_window=high * scale)
    assert timing.ceiling_breakpoints is breakpoints


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------
PROBE = """\
    let step_count = length(time) - 1
    let steps = time[1, step_count] - time[0, step_count - 1]
    let later = time[1, step_count]
    let largest_after_{case} = vecmax(steps * (later gt {strike_end}))
    let largest_before_{case} = vecmax(steps * (later le {t0}))
    print largest_after_{case} largest_before_{case}
"""


def probed(deck, case, timing):
    """The deck with the largest step before the strike and after it printed by every strike transient.

    The printed names are no outputs of the deck, so the parser passes over
    them and the test reads them from the log.
    """
    lines = []
    for line in deck.text.splitlines():
        if line.startswith(" ") and line.strip() == "destroy all":
            lines += PROBE.format(case=case, strike_end=repr(timing.strike_end), t0=repr(timing.t0)).splitlines()
        lines.append(line)
    return runner.Deck(deck.label + " probe", "\n".join(lines) + "\n", deck.outputs, optional=deck.optional)


def steps_of(folder, case):
    after, before = [], []
    for line in (folder / "ngspice.log").read_text().splitlines():
        name, _, value = line.partition("=")
        if name.strip() == f"largest_after_{case}":
            after.append(float(value))
        if name.strip() == f"largest_before_{case}":
            before.append(float(value))
    return after, before


@pytest.mark.parametrize("timing", [FAST, dataclasses.replace(FAST, tau_r=200e-12)], ids=["breakpoints", "from zero"])
def test_capacitor_cell_under_each_construction(timing, tmp_path):
    drawn, path = behavioural_cell("capacitor_cell")
    case_list = [case for case in strike.cases(drawn.nodes) if case.name == "nmos_q"]
    deck = strike.render(drawn, models="", netlist=str(path), timing=timing, temp_c=25, reltol=1e-4,
                         write_wordline="WL0", case_list=case_list)
    assert ("alter @vceil[pulse] = [ 0 1 " in deck.text) and (f"let ceiling_train = {int(timing.ceiling_breakpoints)}"
                                                            in deck.text)

    # The hand value 0.9 C VDD within 1%, as with the limits of the first decks
    result = runner.run_one(probed(deck, "nmos_q", timing), tmp_path)
    assert result.ok, result.reason
    outcome, = strike.outcomes(result.values, case_list)
    assert outcome.ok and outcome.qcrit == pytest.approx(HAND_QCRIT, rel=0.01)

    # Every transient keeps the ceiling after the strike, the timestep check
    # at half of it; before the strike the write runs at its own step
    after, before = steps_of(tmp_path / result.key, "nmos_q")
    assert len(after) == outcome.transients
    assert max(after[:-2]) <= timing.ceiling * (1 + 1e-9)
    assert max(after[-2:]) <= timing.ceiling / 2 * (1 + 1e-9)
    assert max(before[:-2]) <= timing.max_step * (1 + 1e-9)
    if timing.ceiling_breakpoints:
        assert max(before) > 2 * timing.ceiling


def test_sample_deck_sets_the_limits_of_each_supply(tmp_path):
    # One sample deck with a supply that lays the ceiling by breakpoints and
    # one that does not, so that each supply block must set its own limits
    drawn, path = behavioural_cell("capacitor_cell")
    slow = strike.Timing(write_window=500e-12, tau_a=200e-12, tau_b=50e-12, tau_r=100e-12, node_cap=2e-15, vdd=1.2)
    assert FAST.ceiling_breakpoints and not slow.ceiling_breakpoints
    case_list = [case for case in strike.cases(drawn.nodes) if case.name == "nmos_q"]
    hand = {"mid": 0.9 * 2e-15 * slow.vdd, "nom": HAND_QCRIT}
    deck = montecarlo.render(drawn, models="", netlist=str(path), timings={"mid": slow, "nom": FAST},
                             nominal={point: {"nmos_q": charge} for point, charge in hand.items()}, temp_c=25,
                             reltol=1e-4, write_wordline="WL0", cases=case_list, direct=True)
    for point, timing in (("mid", slow), ("nom", FAST)):
        assert f"let ceiling_train = {int(timing.ceiling_breakpoints)}" in deck.text
        assert f"let max_step = {strike.spice(timing.max_step)}" in deck.text
    result = runner.run_one(deck, tmp_path)
    assert result.ok, result.reason
    for point in ("mid", "nom"):
        assert result.values[f"qcrit_nmos_q_{point}"] == pytest.approx(hand[point], rel=0.01)

        # The direct strikes below and above the hand value hold and upset
        assert [result.values[f"direct_{point}_{index}"] for index in (0, 2)] == [0, 1]
