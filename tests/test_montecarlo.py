# ----------------------------------------------------------------------------
# test_montecarlo.py  Sample deck, direct rule, moments and stage 6 tables
# ----------------------------------------------------------------------------
import math

import numpy
import pytest

from onqrit import bench, devices, montecarlo, runner, strike, tables, write
from onqrit.errors import OnqritError
from onqrit.runner import Result

from conftest import computed_once

V_NOM = 1.8
CASE_NAMES = ("nmos_q", "pmos_q")


# ----------------------------------------------------------------------------
# Sample deck on the kit cell
# ----------------------------------------------------------------------------
def nominal_timing(loaded):
    """Strike timing of the nominal cell at 1.8 V, from the CI study's write stage."""
    return strike.Timing(write_window=0.879e-9, tau_a=loaded.tau_a, tau_b=loaded.tau_b, tau_r=38.5e-12,
                         node_cap=0.7814e-15, vdd=V_NOM)


def leakage_deck(kit_cell, models, label):
    """A sample deck with its writes and leakage alone, at 1.8 V."""
    loaded, drawn, netlist, _ = kit_cell
    return montecarlo.render(drawn, models=models, netlist=netlist, timings={"nom": nominal_timing(loaded)},
                             nominal={}, temp_c=loaded.temp_c, reltol=loaded.reltol,
                             write_wordline=loaded.write_wordline, cases=[], direct=False,
                             device_models=montecarlo.device_models(loaded, drawn), label=label)


@pytest.fixture(scope="module")
def seeded(kit_cell, tmp_path_factory):
    """Seed 7 run twice in two folders and once more from the cache, and seed 8 once."""
    loaded = kit_cell[0]
    deck = leakage_deck(kit_cell, montecarlo.models_line(loaded, 7), "seed 7")
    other = leakage_deck(kit_cell, montecarlo.models_line(loaded, 8), "seed 8")

    def run(folder):
        first, second = folder / "first", folder / "second"
        return {
            "fresh": runner.run_one(deck, first),
            "again": runner.run_one(deck, second),
            "cached": runner.run_one(deck, first),
            "other": runner.run_one(other, second),
        }

    return computed_once(tmp_path_factory, "seeded", run)


def test_same_seed_gives_the_same_sample(seeded):
    fresh, again, cached = seeded["fresh"], seeded["again"], seeded["cached"]
    assert fresh.ok and again.ok and cached.ok, (fresh.reason, again.reason)
    assert not fresh.cached and not again.cached and cached.cached
    assert again.values == fresh.values
    assert cached.values == fresh.values


def drawing_bins(loaded, drawn):
    """Devices whose bound bin draws vth0 through AGAUSS, read from the kit's model file."""
    drawing = set()
    for device in drawn.devices:
        path = devices.model_file(loaded, device.model)
        bound = devices.bound_bin(devices.model_bins(path, device.model), device.l, device.w)
        text = path.read_text().lower()
        start = text.index(f".model {device.model.lower()}__model.{bound.index} ")
        end = text.find(".model", start + 1)
        statement = text[start:end if end > 0 else None]
        vth0 = next(line for line in statement.splitlines() if line.replace(" ", "").startswith("+vth0="))
        if "agauss" in vth0:
            drawing.add(device.name)
    return drawing


def test_two_seeds_draw_other_devices(seeded, kit_cell):
    loaded, drawn = kit_cell[:2]
    fresh, other = seeded["fresh"], seeded["other"]
    assert other.ok, other.reason
    drawing = drawing_bins(loaded, drawn)

    # The kit's pfet latch bin of 0.0245 to 0.0805 um has no mismatch term, so
    # the two drain-only pfet dummies draw nothing
    assert set(device.name for device in drawn.devices) - drawing == {"X12", "X13"}
    for device in drawn.devices:
        name = device.name.lower()
        for parameter in montecarlo.MISMATCH_PARAMETERS:
            first, second = fresh.values[f"{parameter}_{name}"], other.values[f"{parameter}_{name}"]
            assert (first != second) is (device.name in drawing), (device.name, parameter)

    # Every core device draws its own vth0
    shifts = [fresh.values[f"vth0_{device.name.lower()}"] for device in drawn.devices if device.name in drawing]
    assert len(set(shifts)) == len(shifts)


def test_sample_leakage_passes_its_gmin_rerun(seeded):
    values = seeded["fresh"].values
    for state, level in montecarlo.STATES:
        held = montecarlo.leakage(values, "nom", state, level, V_NOM)
        assert held["status"] == "ok", held["reason"]
        assert 0 < held["core"] < held["total"] < 10e-12


def test_sample_write_delays_against_the_write_deck(seeded, kit_cell):
    # The write deck alone, with the same section and seed, is a second simulation of the same cell
    loaded, drawn, netlist, runs = kit_cell
    alone = write.render(drawn, models=montecarlo.models_line(loaded, 7), netlist=netlist, vdd=V_NOM,
                         temp_c=loaded.temp_c, reltol=loaded.reltol, write_wordline=loaded.write_wordline,
                         label="write seed 7")
    result = runner.run_one(alone, runs)
    assert result.ok, result.reason
    sample = seeded["fresh"].values
    for name in ("write0_delay", "write1_delay"):
        assert sample[f"{name}_nom"] == pytest.approx(result.values[name], rel=0.02)
    assert sample["write1_delay_nom"] > sample["write0_delay_nom"]


# ----------------------------------------------------------------------------
# Leakage and the gmin rerun
# ----------------------------------------------------------------------------
def leakage_values(total=1e-12, core=0.6e-12, total_19=None, core_19=None, pair=1.8, state="q1", point="nom"):
    name = f"{state}_{point}"
    return {f"pair_{name}": pair, f"pair_19_{name}": pair, f"total_18_{name}": total, f"core_18_{name}": core,
            f"total_19_{name}": total if total_19 is None else total_19,
            f"core_19_{name}": core if core_19 is None else core_19}


@pytest.mark.parametrize("first, second, agrees", [
    (1.0099, 1.0, True), (1.0101, 1.0, False), (0.9901, 1.0, True), (0.9899, 1.0, False),
])
def test_gmin_rerun_bound(first, second, agrees):
    assert montecarlo.gmin_agrees(first, second) is agrees


def test_leakage_figures_and_failures():
    held = montecarlo.leakage(leakage_values(), "nom", "q1", 1, V_NOM)
    assert held["status"] == "ok" and held["total"] == 1e-12 and held["core"] == 0.6e-12

    # The core figure just past 1%, on either side of its rerun
    for rerun in (0.6e-12 / 1.0102, 0.6e-12 / 0.9898):
        held = montecarlo.leakage(leakage_values(core_19=rerun), "nom", "q1", 1, V_NOM)
        assert held["status"] == "failed" and held["reason"].startswith("gmin: core")

    held = montecarlo.leakage(leakage_values(pair=0.8 * V_NOM - 1e-3), "nom", "q1", 1, V_NOM)
    assert held["status"] == "failed" and held["reason"].startswith("state")
    held = montecarlo.leakage(leakage_values(total=-1e-15, total_19=-1e-15), "nom", "q1", 1, V_NOM)
    assert held["status"] == "failed" and held["reason"].startswith("sign")
    with pytest.raises(KeyError):
        montecarlo.leakage({}, "nom", "q1", 1, V_NOM)


# ----------------------------------------------------------------------------
# Direct strikes against the sample's bracket
# ----------------------------------------------------------------------------
Q_LO, Q_HI = 8.00e-15, 8.02e-15
ABOVE = Q_HI * (1 + strike.MARGIN)
BELOW = Q_LO * (1 - strike.MARGIN)


@pytest.mark.parametrize("outcome, charge, verdict", [
    (1, ABOVE * 1.0001, ""), (0, ABOVE * 1.0001, "direct"), (2, ABOVE * 1.0001, "direct"),
    (0, BELOW * 0.9999, ""), (1, BELOW * 0.9999, "direct"), (2, BELOW * 0.9999, "direct"),
    (0, ABOVE * 0.9999, ""), (2, ABOVE * 0.9999, ""), (1, BELOW * 1.0001, ""), (2, BELOW * 1.0001, ""),
    (0, (Q_LO + Q_HI) / 2, ""), (1, (Q_LO + Q_HI) / 2, ""),
])
def test_direct_rule(outcome, charge, verdict):
    found = montecarlo.direct_verdict(outcome, charge, Q_LO, Q_HI)
    assert found.split(":")[0] == verdict


def test_direct_rule_refuses_an_unknown_outcome():
    with pytest.raises(OnqritError, match="outcome 3"):
        montecarlo.direct_verdict(3, Q_HI, Q_LO, Q_HI)


# ----------------------------------------------------------------------------
# Moments and the failed share
# ----------------------------------------------------------------------------
def test_moments_of_a_hand_table():
    # Mean 4, squared deviations 9 4 1 0 36, cubed -27 -8 -1 0 216
    found = montecarlo.moments([1.0, 2.0, 3.0, 4.0, 10.0])
    assert found["count"] == 5
    assert found["mean"] == pytest.approx(4.0, rel=1e-12)
    assert found["sigma"] == pytest.approx(math.sqrt(50 / 4), rel=1e-12)
    assert found["sigma_over_mu"] == pytest.approx(math.sqrt(50 / 4) / 4, rel=1e-12)
    g1 = (180 / 5) / (50 / 5) ** 1.5
    assert found["skewness"] == pytest.approx(g1 * math.sqrt(5 * 4) / 3, rel=1e-12)
    mirrored = montecarlo.moments([-10.0, -4.0, -3.0, -2.0, -1.0])
    assert mirrored["skewness"] == pytest.approx(-found["skewness"], rel=1e-12)


@pytest.mark.parametrize("values, message", [
    ([1.0, 2.0], "at least 3"), ([1.0, float("nan"), 2.0], "not finite"), ([2.0, 2.0, 2.0], "spread is zero"),
])
def test_moments_refuse_bad_input(values, message):
    with pytest.raises(OnqritError, match=message):
        montecarlo.moments(values)


@pytest.mark.parametrize("failed, total, miss", [(2, 100, False), (3, 100, True), (1, 50, False), (2, 99, True)])
def test_failed_share_bound(failed, total, miss):
    assert montecarlo.failed_miss(failed, total) is miss


# ----------------------------------------------------------------------------
# Stage 6 rows from made-up deck values
# ----------------------------------------------------------------------------


def case_values(values, case, point, qcrit, status=0):
    name = f"{case}_{point}"
    values.update({f"qcrit_{name}": qcrit, f"q_lo_{name}": qcrit * 0.999, f"q_hi_{name}": qcrit * 1.001,
                   f"status_{name}": status, f"transients_{name}": 13, f"reruns_{name}": 0, f"deepest_{name}": 0,
                   f"moves_{name}": 0, f"halvings_{name}": 9, f"span_{name}": qcrit, f"charge_error_{name}": 0.01,
                   f"hold_peak_{name}": 0.7, f"upset_peak_{name}": -0.01})


def sample_values(qcrit_nmos, qcrit_pmos, direct=None, status=0, nominal_nmos=8e-15):
    """Deck values of one sample at 1.8 V; the direct strikes agree with qcrit_nmos unless given."""
    if direct is None:
        direct = tuple(int(factor * nominal_nmos > qcrit_nmos) for factor in montecarlo.DIRECT_FACTORS)
    values = {"write0_delay_nom": 18e-12, "write1_delay_nom": 44e-12}
    case_values(values, "nmos_q", "nom", qcrit_nmos, status)
    case_values(values, "pmos_q", "nom", qcrit_pmos)
    for index, outcome in enumerate(direct):
        name = montecarlo.direct_name("nom", index)
        values.update({f"direct_{name}": outcome, f"direct_transients_{name}": 1,
                       f"direct_charge_error_{name}": 0.03})
    for state, _ in montecarlo.STATES:
        values.update(leakage_values(state=state))
    return values


def collect(results, nominal_nmos=8e-15):
    from onqrit.study import MonteCarlo
    settings = MonteCarlo(seed_base=100001, samples=len(results), cases=CASE_NAMES)
    cases = [strike.Case("nmos_q", "Q", "nmos"), strike.Case("pmos_q", "Q", "pmos")]
    nominal = {"nom": {"nmos_q": nominal_nmos, "pmos_q": 56e-15}}
    return montecarlo.collect(results, settings, ["nom"], cases, cases[0], nominal, {"nom": V_NOM},
                              "sky130_bitcell_ci-0123abcd")


def result(values, status="ok", reason=""):
    return Result("sample", "0123456789abcdef0123", status, values, reason, "build/runs/x")


def test_collect_lists_failed_and_garbled_samples():
    rng = numpy.random.default_rng(5)
    results = [result(sample_values(8e-15 * (1 + 0.03 * rng.standard_normal()), 56e-15 * (1 + 0.02 * rng.standard_normal())))
               for _ in range(6)]
    results.append(result({}, "failed", "ngspice exit 1"))
    garbled = sample_values(8e-15, 56e-15)
    garbled["status_pmos_q_nom"] = 9
    results.append(result(garbled))
    missing = sample_values(8e-15, 56e-15)
    del missing["total_18_q0_nom"]
    results.append(result(missing))
    found = collect(results)

    rows = {(row["sample"], row["case"]): row for row in found.samples}
    assert rows[(6, "nmos_q")]["reason"].startswith("run: ngspice exit 1")
    assert rows[(7, "pmos_q")]["reason"].startswith("garbled: case pmos_q_nom: unknown status code 9")
    assert rows[(8, "nmos_q")]["reason"].startswith("garbled")
    for sample in (6, 7, 8):
        for case in CASE_NAMES:
            assert rows[(sample, case)]["status"] == "failed" and rows[(sample, case)]["qcrit_fc"] is None
    timing = {row["sample"]: row for row in found.timing}
    assert timing[6]["status"] == "failed" and timing[6]["leak_q1_total_pw"] is None

    # Moments over the six passing samples only, and three failed of nine is a miss
    moments = {row["case"]: row for row in found.moments}
    passing = [rows[(sample, "nmos_q")]["qcrit_fc"] for sample in range(6)]
    assert moments["nmos_q"]["passing"] == 6 and moments["nmos_q"]["failed"] == 3
    assert moments["nmos_q"]["mean_fc"] == pytest.approx(numpy.mean(passing), rel=1e-9)
    assert moments["nmos_q"]["sigma_fc"] == pytest.approx(numpy.std(passing, ddof=1), rel=1e-9)
    assert moments["nmos_q"]["miss"]
    assert montecarlo.misses(found)[0].startswith("onqrit:montecarlo:failed:nom_nmos_q  3 of 9 samples")

    # The tables take these rows, and a failed row keeps no value
    for name, rows_of in (("qcrit_samples", found.samples), ("cell_timing", found.timing),
                          ("qcrit_moments", found.moments)):
        tables.validate(rows_of, name)


def test_collect_fails_a_sample_whose_direct_strike_disagrees():
    # The sample's bracket lies near 8.4 fC; 1.1 x 8 = 8.8 fC must upset, 0.9 x 8 = 7.2 fC must hold
    found = collect([result(sample_values(8.4e-15, 56e-15, direct=(0, 0, 1))),
                     result(sample_values(8.4e-15, 56e-15, direct=(0, 0, 0))),
                     result(sample_values(8.4e-15, 56e-15, direct=(1, 0, 1))),
                     result(sample_values(8.4e-15, 56e-15, direct=(0, 1, 1)))])
    # A contradiction fails every case of its sample, with the reason that names it
    for case in CASE_NAMES:
        rows = [row for row in found.samples if row["case"] == case]
        assert [row["status"] for row in rows] == ["ok", "failed", "failed", "failed"]
        assert all(row["reason"].startswith("direct") and row["reason"].endswith("(nmos_q at nom)")
                   for row in rows[1:])
    nmos = [row for row in found.samples if row["case"] == "nmos_q"]
    assert [row["direct_110"] for row in nmos] == [1, 0, 1, 1]


def test_collect_fails_a_sample_whose_direct_strike_missed_its_charge():
    values = sample_values(8.4e-15, 56e-15)
    values["direct_charge_error_nom_2"] = 1.01
    found = collect([result(values)])
    assert all(row["reason"].startswith("direct: the strike at 1.1 x nominal missed its charge")
               for row in found.samples)


def test_collect_fails_a_bisection_that_failed():
    found = collect([result(sample_values(8.4e-15, 56e-15, status=1))])
    row = next(row for row in found.samples if row["case"] == "nmos_q")
    assert row["status"] == "failed" and row["reason"] == "ceiling" and row["qcrit_fc"] is None


# ----------------------------------------------------------------------------
# Benches: z against the study's moments, and the least rise
# ----------------------------------------------------------------------------
def samples_table(values, point="nom", case="nmos_q"):
    return [{"point": point, "case": case, "status": "ok", "qcrit_fc": value} for value in values]


def test_z_spread_follows_the_study_spread():
    rng = numpy.random.default_rng(11)
    study = 8.0 + 0.3 * rng.standard_normal(100)
    drawn = 8.0 + 0.3 * rng.standard_normal(60)
    mean = study.mean()
    spreads = {}
    for scale in (1.0, 2.0, 0.5):
        scaled = samples_table(mean + scale * (study - mean))
        z = [bench.z_score(value, scaled, "nom", "nmos_q")[0] for value in drawn]
        spreads[scale] = numpy.std(z, ddof=1)
    assert 0.71 <= spreads[1.0] <= 1.41
    assert spreads[2.0] == pytest.approx(spreads[1.0] / 2, rel=1e-9) and spreads[2.0] < 0.71
    assert spreads[0.5] == pytest.approx(spreads[1.0] * 2, rel=1e-9) and spreads[0.5] > 1.41


def test_z_needs_enough_study_samples():
    with pytest.raises(OnqritError, match="49 passing samples"):
        bench.z_score(8.0, samples_table(numpy.linspace(7, 9, 49)), "nom", "nmos_q")
    with pytest.raises(OnqritError, match="0 passing samples"):
        bench.z_score(8.0, samples_table(numpy.linspace(7, 9, 60)), "nt", "nmos_q")


def moment_row(point, case, mean):
    return {"point": point, "case": case, "polarity": case.split("_")[0], "mean_fc": mean}


@pytest.mark.parametrize("low, high", [(4.0, 5.0), (5.0, 4.0)])
def test_least_rise_in_both_orders(low, high):
    rows = [moment_row("nt", "nmos_q", 2.0), moment_row("mid", "nmos_q", 2.0 + low),
            moment_row("nom", "nmos_q", 2.0 + low + high),
            moment_row("nt", "pmos_q", 15.0), moment_row("mid", "pmos_q", 38.0), moment_row("nom", "pmos_q", 56.0)]
    per_polarity, least = bench.least_rise(bench.rises(rows))
    assert per_polarity["nmos"] == 4.0 and per_polarity["pmos"] == 18.0 and least == 4.0


def test_a_falling_mean_gives_a_negative_rise():
    rows = [moment_row("nt", "nmos_q", 2.0), moment_row("mid", "nmos_q", 1.9), moment_row("nom", "nmos_q", 8.0),
            moment_row("nt", "pmos_q", 15.0), moment_row("mid", "pmos_q", 38.0), moment_row("nom", "pmos_q", 56.0)]
    _, least = bench.least_rise(bench.rises(rows))
    assert least == pytest.approx(-0.1)


@pytest.mark.parametrize("rows, message", [
    ([moment_row("nom", "nmos_q", 8.0)], "fewer than two"),
    ([moment_row("nt", "nmos_q", 2.0), moment_row("nom", "nmos_q", None),
      moment_row("nt", "pmos_q", 15.0), moment_row("nom", "pmos_q", 56.0)], "no mean Qcrit at nom"),
    ([moment_row("nt", "nmos_q", 2.0), moment_row("nom", "nmos_q", 8.0)], "no case of polarity pmos"),
])
def test_rise_refuses_incomplete_tables(rows, message):
    with pytest.raises(OnqritError, match=message):
        bench.rises(rows)


# ----------------------------------------------------------------------------
# The study's seeds against signoff's, and the study's tables
# ----------------------------------------------------------------------------
def test_study_seeds_lie_apart_from_signoffs(kit_cell):
    # signoff seeds its samples 1, 2, ..., so a study seed among them would
    # make the independent rows draw the study's own cells
    import tomllib
    from pathlib import Path
    repo = Path(__file__).resolve().parents[1]
    config = tomllib.loads((repo / "signoff" / "bitcell.toml").read_text())
    rows = [row for name in config["include"] for row in tomllib.loads((repo / name).read_text()).get("spec", [])]
    largest = max(row.get("samples", 0) for row in rows + config.get("spec", []))
    assert largest == 60
    settings = kit_cell[0].montecarlo
    assert settings.seed(0) > largest


def test_bench_finds_the_run_of_the_corner_file(tmp_path, monkeypatch, kit_cell):
    import dataclasses
    loaded = kit_cell[0]
    monkeypatch.chdir(tmp_path)
    corners = tmp_path / "corners.toml"
    moved = dataclasses.replace(loaded, publish_corners=corners)
    with pytest.raises(OnqritError, match="corner file .* not found"):
        bench.results_folder(moved)
    corners.write_text("# Generated by onqrit supplies.py\n")
    with pytest.raises(OnqritError, match="names no run"):
        bench.results_folder(moved)
    corners.write_text("# Generated by onqrit supplies.py from run sky130_bitcell_ci-0123abcd. The points\n")
    with pytest.raises(OnqritError, match="tables of run sky130_bitcell_ci-0123abcd not found"):
        bench.results_folder(moved)
    (tmp_path / "build" / "results" / "sky130_bitcell_ci-0123abcd").mkdir(parents=True)
    assert bench.results_folder(moved).name == "sky130_bitcell_ci-0123abcd"


def test_tables_read_back_as_written(tmp_path):
    found = collect([result(sample_values(8.4e-15, 56e-15)), result({}, "failed", "ngspice exit 1"),
                     result(sample_values(8.2e-15, 55e-15)), result(sample_values(8.6e-15, 57e-15))])
    montecarlo.write_tables(found, tmp_path)
    assert montecarlo.read_samples(tmp_path / "qcrit_samples.csv") == found.samples
    assert tables.read(tmp_path / "cell_timing.csv", "cell_timing") == found.timing
    assert tables.read(tmp_path / "qcrit_moments.csv", "qcrit_moments") == found.moments
