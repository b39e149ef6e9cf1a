# ----------------------------------------------------------------------------
# nominal.py  Stage 5: nominal critical charge per supply
# ----------------------------------------------------------------------------
from onqrit import runner, strike
from onqrit.errors import OnqritError


def stage(loaded, drawn, netlist, write_rows, root, overrides=None):
    """One strike deck per supply point; returns table rows, outcomes and results."""
    overrides = strike.length_overrides(drawn) if overrides is None else overrides
    case_list = strike.cases(drawn.nodes)
    points = [point for point in ("nt", "mid", "nom") if point in loaded.supplies]
    missing = [point for point in points if point not in write_rows]
    if missing:
        raise OnqritError(f"write table has no row for {', '.join(missing)}: run stage 4 (write) first")
    decks = [strike.render(drawn, models=strike.models_line(loaded), netlist=netlist,
                           timing=strike.timing_from(write_rows[point], loaded),
                           temp_c=loaded.temp_c, reltol=loaded.reltol, write_wordline=loaded.write_wordline,
                           case_list=case_list, overrides=overrides, label=f"nominal {point}")
             for point in points]
    results = runner.run_all(decks, root, "nominal")

    table, found = [], {}
    for point, result in zip(points, results):
        if not result.ok:
            raise OnqritError(f"nominal deck at {point} failed: {result.reason} (see {result.folder})")
        strike.check_lengths(result.values, drawn, overrides)
        found[point] = strike.outcomes(result.values, case_list)
        table += strike.rows(found[point], point=point, vdd=write_rows[point]["vdd_v"], study=loaded,
                             run_key=result.key)
    return table, found, results
