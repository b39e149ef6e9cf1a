# Onqrit

Onqrit measures the critical charge (Qcrit) of the sky130 SRAM bitcell with ngspice on the kit's own models, for soft-error tools that must trace every value to the run that made it. A study, described by a TOML file under `studies/`, extracts the dual-port cell `sky130_fd_bd_sram__openram_dp_cell` from the macro netlist, sweeps every device of the cell into Id-Vg and Id-Vd tables over length and temperature with its Vth by constant current and by maximum gm, places three supply points from that Vth table, measures the write delays and the regeneration time constant at each, and bisects the charge of a double-exponential strike on each storage node for both hit polarities, 12 cases in all. It then draws the kit's mismatch in one ngspice session per sample and measures, in each, the Qcrit of the study's cases, the write delays, the hold leakage of both states and three direct strikes. The moments of every case and a weighted fit of the upset probability P(Q) follow. Last, the sensitivity stage fits per-transistor coefficients of Qcrit on length and on the shift of each device's |vth0| from two fractional factorial designs per case, one ngspice session each, with a one-factor sweep of the device that restores the struck node and a one-at-a-time check of its coefficients. The sign of each threshold shift through `delvto` is measured per device model in the device stage. The playback stage then judges each case's model on 30 points that the fit never saw, bisected directly in two more sessions, and writes the coefficients of the cases whose worst error lies within 5% of the direct value or 0.05 fC, whichever is larger, to `sensitivity.csv`. The variance split last sets two more sessions per case beside the Monte Carlo: a Vth-only run that replays the threshold shifts of the first full samples through `delvto`, so that each pairs with its full sample and the difference is the effect of `tox`, and an Leff-only run that draws each device's length from the spread of its own kit model. It gives each run's share of the variance, the paired `tox` effect and the ratio of the full to the Vth-only variance with their intervals, checks both runs against the written coefficients, and bisects one Vth-only sample again with its read-back `vth0` written into each model copy. Tables are written as CSV files with JSON schemas under `build/results/RUN/`, with a short report in `build/reports/RUN.md` and its run times beside it in `build/reports/RUN.times.md`. The CI study alone, `studies/sky130_bitcell_ci.toml`, owns the committed outputs named in its `[publish]` table: the signoff corner file `signoff/bitcell.corners.toml` and the report `reports/RUN.md`. It writes them only when run with `--publish`, so every run, CI's among them, leaves the clone as it found it outside `build/`, and signoff compares the committed report with the one just built.

## 1. Set-up

Two commands serve a fresh machine. Both create a virtual environment in `.venv` and install what they need into it. The tests run on one pytest worker per available core (pytest-xdist).

| Command | Does |
|---|---|
| `make study` | installs the package and runs the default study, `studies/sky130_bitcell.toml` |
| `make test` | installs the test dependencies and runs the tests |

## 2. Requirements

The tools below must be on the machine. `.ci/run` checks them and fails with a message when one is missing.

| Tool | Use |
|---|---|
| ngspice 45 or newer, first on PATH | every simulation (Debian's package is older) |
| the sky130A kit under `$PDK_ROOT` | models, the macro netlist and its TT Liberty file |
| Python 3.11 | the package (numpy, scipy, lmfit, matplotlib and jsonschema-rs, installed by `make`) |
| `signoff` | the project's sign-off, `signoff run signoff/bitcell.toml` |

Only a run of `signoff run signoff/bitcell.toml` whose last line is SIGNOFF PASS is signed off. Its corners come from `signoff/bitcell.corners.toml`, which the CI study writes, and its limits from `signoff/bitcell.limits.toml`, a locked copy of the specification's limits that signoff compares with the lock on every run and that is never edited here. Items that are not met yet stand in `signoff/pending`, one row each with its reason.

## 3. Commands

The package runs as `python -m onqrit` inside the environment.

| Command | Does |
|---|---|
| `python -m onqrit study STUDY` | runs a study: cell, device tables and Vth, supplies, write and tau_r, nominal Qcrit, Monte Carlo samples, P(Q) fit, sensitivity coefficients, playback and the written coefficient table, and the variance split |
| `python -m onqrit study STUDY --last-stage nominal` | stops after the named stage (nominal, montecarlo, statistics, sensitivity, playback or variance) |
| `python -m onqrit study STUDY --publish` | a whole run that also copies its report and corner file to the places that the study's `[publish]` table names |
| `python -m onqrit cell STUDY` | stage 1 only, writing `build/cell/NAME/` for the study named NAME |
| `python -m onqrit bench nominal --study STUDY` | the strike bench that signoff runs at each corner |
| `python -m onqrit bench sample --study STUDY` | one of signoff's own mismatch samples, printed as z against the study's samples |
| `python -m onqrit bench rising --study STUDY` | the least rise of the mean Qcrit from one supply to the next, from the study's tables |
| `python -m onqrit bench fit --study STUDY` | the erf fit of the study's samples at the corner's supply, made again, with its worst disagreement |
| `python -m onqrit bench playback --study STUDY` | the worst playback error over bound of the corner's cases, predicted again from the written coefficient table |
| `python -m onqrit pending` | prints `signoff/pending` and fails if an accuracy gate stands on it |

The device tables are read in Python through `onqrit.lookup`: `DrainCurrent` gives |Id| at (|Vgs|, |Vds|) for one device, length and temperature, and `Threshold` gives Vth at (L, temperature) for one device group, method and |Vds|. Both interpolate with scipy and refuse a point outside the table. Plots of every group go to `build/plots/RUN/`.

The method, its limits and its checks are described in `doc/method.rst`, and the review of the design in `doc/design_review.rst`.
