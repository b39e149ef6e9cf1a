.. ---------------------------------------------------------------------------
.. design_review.rst  Review findings of the Onqrit design and their cover
.. ---------------------------------------------------------------------------

.. Magnitudes such as |Vgs| are written as in the field, so each one is
   defined here as its own text.

.. |Vgs| replace:: \|Vgs\|
.. |Vds| replace:: \|Vds\|
.. |Id| replace:: \|Id\|
.. |Vth| replace:: \|Vth\|
.. |vth0| replace:: \|vth0\|

=========================
Onqrit design review
=========================

1. Findings of the architecture review
======================================

The architecture review (revision 1 to revision 2) found DR-01 to DR-12. The table gives each
finding with its failing case, the fix that revision 2 carries, and the test or run that covers
it. A finding whose part is not built yet names the pending row that holds it.

====== ======== ============================================= =========================================== ===============================================
No.    Severity Failing case                                  Fix                                         Covered by
====== ======== ============================================= =========================================== ===============================================
DR-01  high     charge checked against I0 (tau_a - tau_b)     the deck gets the requested charge apart    ``test_strike.py::test_charge_check_compares_``
                compared I0 with itself, so I0 x 1000 passed  from the peak current and checks the        ``with_requested_charge`` (1.1% fails on either
                                                              integral against it                         side, 0.9% passes); fault ``charge_scale``
                                                                                                          fails spec row ``charge`` in ``signoff run``
DR-02  high     a Vth design at +/-3 sigma pushes the         +/-1 sigma design, curvature sweep over     the sweep of the CI case at V_NT, section 11
                pull-up into weak inversion at V_NT           +/-3 sigma                                  of the CI report; not built:
                                                                                                          ``onqrit:spec:playback``
DR-03  medium   a write from the wrong start state gave no    the write transient writes the opposite     ``test_write.py::test_write_deck_against_strike``
                edge or a short delay                         state first; a write stage feeds the rest   ``_deck`` (2%, write-1 above write-0),
                                                                                                          ``test_write_from_the_wrong_state_fails`` and
                                                                                                          ``test_montecarlo.py::test_sample_write_``
                                                                                                          ``delays_against_the_write_deck`` (seed 7)
DR-04  medium   the capacitor hand check expected C VDD / 2   the test cell mirrors Q_bar = VDD - V(Q),   ``test_strike.py::test_capacitor_cell_gives_``
                while the predicate asks for 0.8 VDD          so Qcrit = 0.9 C VDD; a stopped pair is     ``hand_qcrit`` on ``tests/cases/capacitor_cell``
                                                              not upset                                   ``.sp`` (3.2406 fC against 3.24 fC, both hits,
                                                                                                          in that test's deck on commit 0bd163d)
DR-05  medium   the leakage cross-check left out the four     the 0.08 um devices are swept and summed    device half: ``test_devices.py::test_kit_``
                port 1 taps                                                                               ``tables`` (the 0.08 um taps and dummies in
                                                                                                          both tables) and run
                                                                                                          ``sky130_bitcell_ci-aee169e5``; leakage half:
                                                                                                          ``test_leakage.py::test_device_sum_agrees_``
                                                                                                          ``with_the_cell`` (within 0.04% at three
                                                                                                          supplies and both states)
DR-06  high     every V_NT case ended unsettled in a          tau_r per supply sizes the window           spec row ``converged`` at the V_NT corner;
                window of a few ns                                                                        ``test_nominal.py`` (window doubled, probes
                                                                                                          within 0.002% of Qcrit decided);
                                                                                                          ``test_strike.py::test_window_doubling_limits``
DR-07  high     the role rule found no pull-down on           unordered source and drain, rails from the  ``test_cell.py::test_kit_roles`` (2, 1, 2 per
                ``X1 GND Q_bar Q GND``                        study file, counts asserted                 node), ``test_mixed_orientation``,
                                                                                                          ``test_wrong_count``; fault ``pulldown_length``
                                                                                                          fails spec row ``symmetry`` (45.0%)
DR-08  high     the cache key left out included files and     the key hashes every included file, the     ``test_runner.py::test_changed_include_reruns_``
                the runner version                            ngspice version and the runner version      ``the_deck`` and ``test_key_covers_lib_sections``
DR-09  high     the timestep check without a margin failed    reruns at (1 - e) and (1 + e), e = 0.5%,    ``test_strike.py::test_timestep_check_margin``
                8 to 16% of correct cases                     reltol set explicitly                       on ``tests/cases/timestep_cell.sp`` (0.4%
                                                                                                          passes, 0.8% fails, both sides)
DR-10  medium   pull-up lengths in the bin gap were           flags from the bound bin, either side       ``test_devices.py::test_kit_bins`` (0.1275 um
                unflagged extrapolation                                                                   below), ``test_pull_up_outside_bin_runs``,
                                                                                                          ``test_alter_matches_netlist_length``
DR-11  medium   the CI budget undercounted the bisection      direct counts in the sample deck, CI        the CI time measured on 2 cores, section 4;
                and the signoff samples                       subset sized by a measured run              the Monte Carlo subset is ``onqrit:ci:profile``
DR-12  high     default gmin gave 49.8 pW of leakage where    gmin 1e-18 with a rerun at 1e-19            ``test_montecarlo.py::test_gmin_rerun_bound``
                the converged figure was 1.19 pW                                                          (0.99% and 1.01%, both sides),
                                                                                                          ``test_leakage_figures_and_failures``
====== ======== ============================================= =========================================== ===============================================

2. Findings of the project's own review
=======================================

Two fresh readings of the architecture and of the project's changes worked concrete cases through
them with their own ngspice runs. The first (P-01 to P-06) followed the nominal strike bench, the
second (P-07 to P-10) the write stage, the tau_r window and the three supply corners. The table
gives each finding with its fix and the test or run that covers it. Figures from run
``sky130_bitcell_ci-0647fb2b`` are named so.

====== ======== ============================================= =========================================== ===============================================
No.    Severity Failing case                                  Fix                                         Covered by
====== ======== ============================================= =========================================== ===============================================
P-01   high     at 1.8 V the PMOS-hit Qcrit of Q and Q_bar    the nominal run moves its upper end at      run ``sky130_bitcell_ci-0647fb2b``: both PMOS cases ok at 56.15 fC
                is 56.15 fC, above the nominal ceiling of     most 8 times (409.6 fC); sample brackets    after 6 moves; ``test_node_that_never_flips_``
                1.6 fC x 2^5 = 51.2 fC, so both cases failed  keep 5 moves                                ``fails_with_ceiling``; fault
                ``ceiling`` on a correct build                                                            ``strike_polarity`` still fails every case
P-02   high     ``@dev[l]`` reads 0 before the first          the read-back follows the analyses          fault ``pulldown_length`` caught by ``symmetry``
                analysis, so every length override failed                                                 in ``signoff run``; ``test_devices.py::``
                its read-back and the bench exited non-zero                                               ``test_read_back_run``
P-03   medium   at 0.94 V, 1.550 fC, the pair moved from      a pair counts as stopped only within        ``test_strike.py::test_pair_still_moving_is_``
                -18.2 mV to -20.1 mV over the last quarter    1e-4 VDD over the last quarter of the time  ``unsettled`` on ``tests/cases/drift_cell.sp``
                of the window, under the band of 0.01 VDD,    after the strike; any other undecided pair
                so a latch still heading for an upset was     is rerun with a doubled window
                read as a hold
P-04   medium   the bench ran the fixed nominal window at     the corner file and the tau_r window        ``signoff run`` at the three corners, 0 cases
                every corner, and at 0.94 V all four cases    landed together; the bench measures tau_r   failed; ``test_nominal.py``
                ended unsettled                               at its own corner
P-05   low      a write window of 500 ps is 11 times the      the write window is 20 times the slower     ``write_nominal.csv`` of run ``sky130_bitcell_ci-0647fb2b``
                write-1 delay of 43.8 ps at 1.8 V             write delay of the write table
P-06   low      the symmetry figure was withheld when any     a figure per polarity whose two cases       ``test_strike.py::test_symmetry_leaves_out_a_``
                case failed, so a fault aimed at symmetry     passed; failed cases stay the converged     ``polarity_with_a_failed_case``
                could be credited by another failure          row's
P-07   high     the write transient of the strike deck        the write transient runs at a 1 ps step;    ``test_write.py::test_write_transient_of_``
                aborted with "timestep too small" at the      in a one-off run of the code of commit      ``mismatch_samples`` (seeds 4, 9, 12 and 13 at
                second wordline rise in 4 of 16 tt_mm         ebcc3d3 (32 tt_mm seeds and 16 delvto       1.8 V)
                samples at 1.8 V with its 2 ps step, and the  points at +/-1 sigma at each supply, not
                                                              kept), all 144 write transients completed
                runner then lost every case of the deck
P-08   medium   at -40 C and 1.40, 1.43 and 1.50 V the        the operating point ties Q and Q_bar        ``test_write.py::test_cold_balance_point``
                operating point of the write deck landed on   through a closed switch; the capacitance    (tau_r 2.26 ns at 1.43 V in a one-off run
                                                                                                          of that test's deck); ``test_balance_``
                a stored state, so the balance point, the     is taken at that point; a point more than   ``point_must_be_found``
                node capacitance and tau_r were wrong or      0.1 mV apart or outside the rails fails
                the stage failed
P-09   medium   tau_r was fitted to V(Q) - V(Q_bar), not to   the fit takes the magnitude of the pair     ``test_write.py::test_fit_recovers_tau_r`` and
                its offset from the balance point, which      less its balance offset                     ``test_fit_refuses_growth_that_is_not_``
                fails or misleads on an asymmetric cell                                                   ``exponential``
P-10   low      the budget gave the cost of a V_NT transient  the report gives loading time and the       run ``sky130_bitcell_ci-0647fb2b``, section 6 of its report;
                only, while a V_NOM transient with the        time per transient of each strike deck      section 4 below
                tau_r / 20 step ceiling costs about twice
====== ======== ============================================= =========================================== ===============================================

3. Cases of the second review of the plan
==========================================

A second review of the plan, made by reading alone, gave three cases. Each was run in the shortest
simulation that could show it. The table gives the outcome.

====== ================================================= ================================================ =====================
No.    Case                                              Run and finding                                  Status
====== ================================================= ================================================ =====================
1      a plus shift of a pull-up's Vth through           pfet latch at |Vgs| = |Vds| = 0.94 V, a one-off  fixed: dVth is the
       ``delvto`` makes it stronger, so b_i of the       operating-point deck not kept: delvto +38 mV     change of |vth0|, and
       pull-ups would ship with the wrong sense          raised |Id| from 313 nA to 494 nA, so the case   stage 2 measures the
                                                         holds                                            sign of ``delvto``
                                                                                                          per model
                                                                                                          (``test_shifts.py::``
                                                                                                          ``test_delvto_moves_``
                                                                                                          ``vth_as_the_model_``
                                                                                                          ``copy_does``, pfet
                                                                                                          sign -1); the b_i
                                                                                                          fit is stage 8
2      no check compares the Monte Carlo sigma or the    no run can show a missing check; the plan        rows
       Leff-only sigma with anything independent         holds no such check                              ``independent_mean``
                                                                                                          and ``independent_``
                                                                                                          ``sigma`` against
                                                                                                          signoff's own draw;
                                                                                                          not built:
                                                                                                          ``onqrit:variance:``
                                                                                                          ``leff_sigma_check``
3      100 samples of the four V_NT cases at 1 s per     one-off tt_mm sample decks at 0.94 V on the      wrong: 100 samples
       transient take 6,200 core-seconds, so CI cannot   code of commit ebcc3d3 (seeds 1 and 2, two       cost about 400
       end within 60 minutes                             cases each, not kept) took 6.3 to 6.7 s on one   core-seconds of V_NT
                                                         core, 4.5 s of it loading, so 0.074 s per
                                                         transient
                                                         with the tau_r window, not 1 s                   transients; the
                                                                                                          sample stage was
                                                                                                          timed first
                                                                                                          (section 8)
====== ================================================= ================================================ =====================

4. Findings of the review of the committed outputs, legacy names and node peaks
================================================================================

A fresh reading of the specification and of the changed plan worked concrete cases through it,
with its own ngspice runs on copies of the project, and stopped at five faults. The plan gave the
committed corner file and report to the CI study alone, mapped the kit's legacy pfet name in
stage 1, measured the extremes of the struck node just above Qcrit and ran the tests on every core.
The table gives each finding with its fix and the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 8 36 30 30

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - P-11
     - high
     - The kit fingerprint hashed absolute paths, so the same kit behind a link or in another folder
       gave another run name, and the test of the committed report could never pass on such a
       machine.
     - Kit files are hashed by their path relative to ``$PDK_ROOT``. The test names the part that
       moved (kit, ngspice, study file or code).
     - ``test_published.py::test_kit_fingerprint_is_the_same_at_another_kit_path`` and
       ``test_committed_report_is_of_the_present_run``
   * - P-12
     - medium
     - The run name left out the ngspice release, a cached result was trusted without the present
       parser, and the corner file was published at stage 3, before a later stage could fail.
     - The run name holds the ngspice release. A cached result is parsed again from its log and
       rerun if it no longer reads the same. The corner file is published after every stage, and
       ``.ci/run`` fails when the CI study writes another corner file than the committed one.
     - ``test_runner.py::test_cached_log_is_read_by_the_present_parser``; the ``git diff`` step of
       ``.ci/run``
   * - P-13
     - high
     - Every study wrote ``build/cell/<cell>.sp``, so after a study of another macro signoff judged
       that macro's cell under the CI corners with no warning.
     - Each study writes ``build/cell/NAME/``, signoff's netlist names the CI study's folder, and the
       bench refuses a netlist that signoff's does not reach or whose ``* Source:`` line names
       another macro.
     - ``test_cell.py::test_studies_keep_their_own_cell``,
       ``test_cli.py::test_bench_refuses_another_cell``
   * - P-14
     - medium
     - On the lone capacitor cell the node moves one way only, so a deck that reported the values
       at t0 and at the end of the window passed the hand check of the extremes.
     - A series cell (1 fF, 2 MOhm, 1 fF, Q_bar mirrored) whose node swings past the rail and
       comes back, checked against the closed-form peak of the two-capacitor network. The planted
       end-value bug fails it (-0.73 V expected, 0.19 V reported), in a copy of the project.
     - ``test_strike.py::test_series_cell_gives_hand_peaks``
   * - P-15
     - medium
     - One of the two extremes of the run above Qcrit was the stored level at t0 in every case, and
       the swing past the far rail in that run comes only after the node has crossed VDD/2, so it
       cannot show whether a clamp would move Qcrit.
     - Both timestep reruns record the hit-side peak (``hold_peak_v`` at q_lo (1 - e),
       ``upset_peak_v`` at q_hi (1 + e)). At V_NT the holding node already dips 51 mV below
       ground.
     - run ``sky130_bitcell_ci-975af3c5``, section 8 of the method datasheet

The reading also found that the premise "no junction diodes" was wrong. ngspice's BSIM3 gives a
junction with no area and no perimeter a fixed saturation current of 1e-14 A, and at the node peak
of the PMOS hit at 1.8 V the pull-up's drain junction carried 30.6 uA beside 37.0 uA in its channel
(a one-off operating point, not kept). ``test_junction.py`` holds the diode law, and section 1 of
the method datasheet states it.

Two cases were seen and left as they are. Two studies with the same name that run at once in one
clone share a cell folder and can race on it. A stray file inside ``onqrit/`` enters the code
digest, so a run name made with it differs from a clean clone's, which the test of the committed
report then shows in CI.

5. Findings of the review of the device tables
==============================================

A fresh reading of the specification and of the plan of stage 2 worked concrete cases through it
with eight ngspice runs of its own, and found four faults. Two further faults were found while the
stage was built. The table gives each finding with its fix and the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 8 36 30 30

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - P-16
     - high
     - In hold, X0, X3 and the drain-only dummy X12 sit at Vds = 0 with two reverse-biased junctions
       each, and with no areas every junction carries ngspice's fixed 1e-14 A. A table with body
       on source holds no such point, so a sum of table currents gave 60% of the cell's hold
       leakage at -40 C and 73% at 0 C, against a bound of 25%.
     - The leakage cross-check must add the junction currents. The datasheet states that off
       currents near 1e-14 A are mostly junction current.
     - ``test_leakage.py::test_device_sum_by_hand`` (the six junction devices of each state) and
       ``test_device_sum_agrees_with_the_cell``; ``test_junction.py`` holds the diode law. Without
       the junction terms the core figure missed by -34.8% at V_NT (a one-off evaluation).
   * - P-17
     - high
     - Linear or cubic interpolation of Id over the 0.1 V steps of |Vgs| was off by 54% to 111%
       below threshold (nfet latch at 0.35 V, 25 C).
     - Cubic on ln|Id|, from |Vds| = 10 mV, with its bounds measured and stated.
     - ``test_lookup.py::test_current_against_the_gate_sweeps`` (7% over every 10 mV point,
       worst 6.3%) and ``test_current_against_ngspice`` (0.05%)
   * - P-18
     - medium
     - Validating some 300,000 rows with the pure-Python jsonschema took 60 to 83 s a write, more
       than the ten decks of the stage.
     - Tables are validated by ``jsonschema-rs`` (5.2 s for the device table).
     - the stage time of run ``sky130_bitcell_ci-aee169e5`` (section 6)
   * - P-19
     - medium
     - A Vth look-up inside the table between two flagged pull-up lengths returned a plain number,
       and the reported spread mixed flagged and unflagged rows.
     - The look-up gives the flags of the table points that it used, and the spread leaves
       flagged rows out and counts them.
     - ``test_lookup.py::test_flags_of_the_points_used``, ``test_report.py``
   * - P-20
     - medium
     - At ngspice's default abstol of 1 pA the drain sweeps accepted off currents of a few fA
       before they had converged. Points shared by Id-Vg and Id-Vd differed by up to 4.6%, and 16
       points per deck failed the gmin check for that reason, not for gmin.
     - The table deck runs at abstol 1e-20 A. No gmin check fails at the five temperatures.
     - ``test_devices.py::test_kit_tables`` (shared points within 0.2%), run
       ``sky130_bitcell_ci-aee169e5`` (0 failed points)
   * - P-21
     - low
     - The supply points move if the Vth of the table departs from the 1 mV sweep, and V_NT lies
       0.55 mV below its rounding edge.
     - The constant-current Vth interpolates ln|Id| at 10 mV. It gives 0.5738548 V and
       -0.8444534 V against 0.5738383 V and -0.8444376 V, and the points stay at 0.94 V and
       1.37 V.
     - ``test_devices.py::test_kit_tables`` (0.1 mV)

The reading also noted that section 2.2 of the architecture characterises the pull-up at 0.15 um
only, while section 3.5 sweeps it from 85% to 115%. The stage sweeps every length and flags the six
outside the pull-up's bin.

6. Findings of the review of revision 3
=======================================

Revision 3 of the architecture changed the Monte Carlo, fit, variance-split and signoff sections
after stages 1 to 5 were built, and its review found DR-13 to DR-17. The table gives each finding
with its fix and the test or run that covers it, or the pending row that holds a part not built.

.. list-table::
   :header-rows: 1
   :widths: 6 8 36 30 30

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR-13
     - high
     - A skewed case misses the 5% fit bound on a correct build (a lognormal Qcrit with a log-sigma
       of 0.4 gives a fitted sigma 6.6% low), and leaving cases out could empty a corner.
     - The Monte Carlo stage reports the skewness of every case before the fit is built. A case
       that misses is named on the pending list with its error, and a bench with nothing to
       judge fails.
     - skewness: ``qcrit_moments.csv`` and ``test_montecarlo.py::test_moments_of_a_hand_table``
       (G1 against the hand value, and its sign on the mirrored table); a lognormal case with a
       log-sigma of 0.6 is withheld and named (``test_fit.py::test_stage_withholds_the_fitted_``
       ``values_of_a_miss``); the bench leaves out named cases and fails with none left
       (``test_bench_leaves_out_the_named_cases_and_fails_with_none``); rows ``fit_mu`` and
       ``fit_sigma`` in ``signoff run``
   * - DR-14
     - high
     - The Vth-only and Leff-only sigma checks at 20% with 50 samples fail a perfectly linear cell
       4.7% of the time per comparison.
     - The a_i and b_i models are evaluated on the shift vectors that were simulated, with a
       positive correlation required.
     - not built: ``onqrit:variance:stage``, ``onqrit:variance:vth_sigma_check`` and
       ``onqrit:variance:leff_sigma_check``
   * - DR-15
     - medium
     - independent_sigma with 30 samples and limits 0.6 to 1.6 passed a factor-of-2 error in sigma
       8 to 10% of the time.
     - 60 samples, limits 0.71 to 1.41 for the sigma and -0.5 to 0.5 for the mean of z; one parse
       per sample, the window from the CI study's write table.
     - rows ``independent_mean`` and ``independent_sigma`` in ``signoff run``;
       ``test_montecarlo.py::test_z_spread_follows_the_study_spread`` (the study's spread scaled
       by 2 and by 0.5 moves the spread of z to 0.5 and 2 times its value, outside the limits)
   * - DR-16
     - medium
     - A normal 3-sigma band on the direct counts fails a correct study where the fitted P is near
       1e-3, and numerical noise near the bracket edge could fail a sample.
     - Exact binomial regions at a family-wise level of 0.27% over the nine points. The
       per-sample rule compares only outside the bracket widened by e on each side.
     - per-sample rule: ``test_montecarlo.py::test_direct_rule`` (just inside and past each
       widened end, every outcome); binomial regions: ``test_fit.py::test_region_at_a_tail_``
       ``charge`` (P = 1e-3, 3 upsets in 100 inside, 4 outside) and ``test_direct_counts_just_``
       ``inside_and_past_the_region``; the nine counts of the CI run, section 10 of its report
   * - DR-17
     - medium
     - The playback row ran at three corners while CI played back two, so at V_MID the bench had
       nothing to judge.
     - Three CI cases, one per corner, and a bench with no point fails.
     - not built: ``onqrit:playback:stage`` and ``onqrit:spec:playback``

7. Findings of the review of the Monte Carlo stage
==================================================

A fresh reading of the specification and of the plan of stage 6 worked concrete cases through it
with 13 ngspice runs of its own and stopped at five faults (P-22 to P-26). Two more were found while
the stage was built (P-27 and P-28). The table gives each finding with its fix and the test or run
that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 8 36 30 30

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - P-22
     - high
     - The plan held the state of a leakage operating point by a dc sweep that closed two hold
       switches at its first point and opened them at its last. At 1.8 V, Q = 0 read a pair of
       -1.8 V on seeds 1, 2 and 17: where Newton failed at the open point, ngspice started that
       point from a fresh operating point, which landed on the other state. Both core runs flipped
       alike, so the 1% gmin rerun passed them.
     - The switches stay closed for every leakage operating point, with both storage nodes at the
       rails of the state, and the two hold sources count in the power. On seed 1000 the held
       figures agree with the released ones within 0.02% at all three supplies. The pair is read
       on the total runs at both gmin values. A failed leakage state fails that sample's
       ``cell_timing`` row at that supply, never its Qcrit cases.
     - run ``sky130_bitcell_ci-8d07b2a0`` of an uncommitted build with the dc sweep: 72 of 100
       samples failed state Q = 0 at 1.8 V; run ``sky130_bitcell_ci-4f3e1600`` with the held
       points: none failed. ``test_montecarlo.py::test_sample_leakage_passes_its_gmin_rerun``
       (seed 7, both states at 1.8 V) and ``test_leakage_figures_and_failures``; ``test_leakage.py::test_device_sum_agrees_``
       ``with_the_cell`` (every state and supply within 0.04%)
   * - P-23
     - high
     - One sample deck took 34.6 s on one core here, 9.7 s of it loading, so 100 samples and the 60
       signoff samples bring CI near 60 minutes on this machine.
     - The stage was timed on 2 cores before anything was built on it. The bracket stays at 0.6
       and 1.6 times the nominal Qcrit, as the specification sets it. The reviewer's narrower start
       (0.8 and 1.25) would save one halving per case and is left to a decision on the CI profile.
     - section 8 below and section 9 of the report of the CI run
   * - P-24
     - medium
     - ``signoff run`` seeds its samples 1 to 60. A deck with signoff's header and seed 17 matched
       the sample deck's seed 17 to 12 digits, so a ``seed_base`` from 1 to 60 would make the
       independent rows draw the study's own cells. One bench sample that fails voids both rows.
     - The studies start at seed 100001. The bench prints no z and exits non-zero when its
       bisection fails, so the rows fail and show it.
     - ``test_montecarlo.py::test_study_seeds_lie_apart_from_signoffs``; rows
       ``independent_mean`` and ``independent_sigma`` in ``signoff run``
   * - P-25
     - medium
     - The plan failed only the NMOS hit on Q of a sample whose direct strike contradicted its
       bracket, where section 4.1 of the architecture fails the sample, and it left open a study
       without that case.
     - A contradiction fails every passing case of the sample, with the reason ``direct`` naming
       the charge, the bracket end, the case and the supply. An unsettled strike inside the
       widened bracket is accepted, and outside it is a contradiction. A study must list the NMOS
       hit on Q. The count against the fitted P(Q) comes with the fit.
     - ``test_montecarlo.py::test_direct_rule``, ``test_collect_fails_a_sample_whose_direct_``
       ``strike_disagrees``, ``test_cli.py::test_bad_study`` (``cases must hold nmos_q``); the
       counts are ``onqrit:statistics:stage``
   * - P-26
     - medium
     - The write deck of stage 4 under tt_mm fails its tau_r fit on seed 17, so it cannot serve as
       the second simulation of the sample's write delays, and the plan produced no leakage of the
       nominal cell for the cross-check.
     - The test compares the two delays of the write deck run alone at the same section and seed,
       without its tau_r figures, and asks for write-1 above write-0. Stage 6 runs the sample deck
       once on section tt, writes and leakage alone, for the cross-check.
     - ``test_montecarlo.py::test_sample_write_delays_against_the_write_deck`` (2%);
       ``test_leakage.py::test_device_sum_agrees_with_the_cell``
   * - P-27
     - medium
     - ``reset`` after ``alterparam``, the route of section 3.4 of the architecture, re-loads the
       whole circuit (ngspice prints "Reset re-loads circuit"), which costs a second netlist load
       per state and supply, and it dropped ``option gmin``: state 0 at 1.8 V then read 12.8 pA
       where the converged figure is 0.17 pA.
     - No ``reset`` in the sample deck. The held operating points of P-22 need none.
     - the probe decks of the build, not kept; ``test_sample_leakage_passes_its_gmin_rerun``
   * - P-28
     - low
     - The kit's pfet latch bin of 0.0245 to 0.0805 um carries no mismatch term, so the two
       drain-only pfet dummies X12 and X13 draw the same vth0 and tox in every sample.
     - Stated in the method datasheet. The seed test reads the kit's model file and expects a
       change exactly on the devices whose bin draws.
     - ``test_montecarlo.py::test_two_seeds_draw_other_devices``

The reading checked and found right the core figure with the taps at ``m = 0``, the return of gmin
to 1e-12 for the transients, the restore of ``m`` and the 2% rule at exactly 2% (2 of 100 is no
miss, 3 is). It did not scan more than three seeds or run ``signoff`` itself.

8. Measured CI time
===================

The sample stage was timed on 2 cores before anything was built on it. The table gives the
figures. This machine loads the write deck of stage 4 in 9.5 s, where the machine of section 7.3
of the architecture took 4.2 s, and the helpers of the build shared its cores during the run.

================================= ============== ==================================================
Figure                            Value          Run
================================= ============== ==================================================
stage 6, 100 samples, 2 cores     1,828 s        ``sky130_bitcell_ci-8d07b2a0``, an uncommitted
                                                 build with the transients of the committed one,
                                                 ``taskset -c 0,1``
seconds per sample deck           35.8 s         the same run, mean (26.7 to 57.2 s)
netlist loading per deck          9.7 s          the same run, mean (6.3 to 19.1 s)
transients per sample case        13.4           the same run, mean (13 to 15)
stage 6, 100 samples, 8 cores     485 s          ``sky130_bitcell_ci-34274fce``, an uncommitted
                                                 build that differs in the report's wording only,
                                                 34.8 s per deck
one sample deck alone, one core   26.1 s         a one-off run of seed 1000, not kept
``.ci/run`` whole, stage 6 built  2,827 s        clean clone of commit 438915f, HOME empty, while
                                                 another study held the other six cores
pytest of that run, 344 tests     486 s          the same run
stage 6 of that run               1,736 s        run ``sky130_bitcell_ci-4f3e1600``
``signoff run`` spec rows         316 s          the same run, with 60 independent samples
``signoff run`` faults            96 s           the same run, three faults
stage 7, the fit of six cases     2.6 s          run ``sky130_bitcell_ci-c54ac208``, 0.08 s of it
                                                 for the fits
``.ci/run`` whole, stage 7 built  2,666 s        clean clone of commit 4b1c30a, HOME empty,
                                                 nothing else running
pytest of that run, 385 tests     568 s          the same run
stages 6 and 7 of that run        1,516 s, 2.2 s run ``sky130_bitcell_ci-c54ac208``
``signoff run`` spec rows         269 s          the same run, with 60 independent samples
``signoff run`` faults            84 s           the same run, five faults
default study, 200 samples of     2,034 s        run ``sky130_bitcell-abbace6b`` on 6 of 8 cores,
all 12 cases                                     1,973 s for the samples; run
                                                 ``sky130_bitcell-507fa72e`` of the next build
                                                 read its decks from the cache
================================= ============== ==================================================

This machine loads a deck about 2.3 times slower than the machine of section 7.3 of the
architecture, so the 2,666 s of commit 4b1c30a stand for about 19 minutes there, under the 25 that
section 7.3 holds CI to.

The figures of the earlier releases follow.

The CI time of DR-11 was measured with ``taskset -c 0,1`` on a clean clone with an empty HOME.
The table gives the figures and the runs that made them.

======================================== ============ ===========================================
Figure                                   Value        Run
======================================== ============ ===========================================
``.ci/run`` whole                        445 s        clean clone of commit 288e7dc, HOME empty
pytest, 247 tests on 2 xdist workers     242 s        the same run
device stage, 10 decks and both tables   45.4 s       run ``sky130_bitcell_ci-aee169e5`` on 2 cores,
                                                      ``stage_seconds`` of its manifest
``.ci/run`` whole, before the device     263 s        clean clone of commit dd0b1f2, HOME empty,
stage                                                 184 tests in 154 s
``.ci/run`` whole, earlier               229 s        clean clone of commit 2abdfc8, HOME empty,
                                                      149 tests on one core
loading of a strike deck                 3.7 to 4.0 s run ``sky130_bitcell_ci-0647fb2b`` on 2 cores,
                                                      ``rusage netloadtime``
transient at V_NT                        0.078 s      the same run, 58 transients
transient at V_MID                       0.082 s      the same run, 62 transients
transient at V_NOM                       0.122 s      the same run, 66 transients
======================================== ============ ===========================================

The first release's measurement, on commit b942921 with the nominal supply alone, was 110 s. Its
nominal deck loaded in 4.4 s and ran 66 transients at 0.083 s each.


9. Measurements of the review repairs
=====================================

The repairs of the test time, the committed report, the step ceiling and the cache were timed on
this machine, which loads the write deck of stage 4 in 6.7 to 7.8 s on 2 cores (``rusage
netloadtime`` of runs ``sky130_bitcell_ci-332ce246`` and ``sky130_bitcell_ci-8f8fd9e6`` below), so
about 1.4 times faster than the slowest machine of section 7.3 of the architecture. Other work held
the remaining cores during every run. The table gives the figures and the runs that made them.

======================================== ============ ===========================================
Figure                                   Value        Run
======================================== ============ ===========================================
pytest at commit ec57f2d, 385 tests      324 s        ``taskset -c 0,1``, ``-n 2``, a clone of
                                                      ec57f2d
the same, two more runs                  266, 324 s   ``taskset -c 6,7``, alternating with the
                                                      next line
pytest of the shared kit fixtures and    144, 151 s   the test branch of this build, 385 tests,
level-1 stand-ins                                     ``taskset -c 6,7``
stage 6 before the step change           1,030.6 s    ``sky130_bitcell_ci-332ce246``, a clone of
                                                      ec57f2d, ``taskset -c 0,1``, 20.1 s per deck
stage 6 after the step change            899.3 s      ``sky130_bitcell_ci-8f8fd9e6``, this build
                                                      before its last change of code, the same
                                                      decks, ``taskset -c 0,1``, 17.5 s per deck
stage 7 after the step change            1.1 s        the same run
default study, 200 samples of 12 cases   1,506 s      ``sky130_bitcell-b200ae61``, the decks of
                                                      ``sky130_bitcell-a9ff004a``, 4 cores
======================================== ============ ===========================================

The step ceiling of the strike transient was compared on the nominal decks of commit ec57f2d and of
this build, each deck run three times alone on one core beside its pair, with ``rusage trantime``
and ``rusage tranpoints`` after the write transient and at the end of the deck. The table gives the
mean time and the time points of one strike transient.

======== ============== ============== ============== ==============
Point    Time before    Time after     Points before  Points after
======== ============== ============== ============== ==============
nt       0.102 s        0.098 s        1,593          1,593
mid      0.093 s        0.096 s        1,686          1,686
nom      0.169 s        0.113 s        3,088          2,007
======== ============== ============== ============== ==============

Only V_NOM lays its ceiling by breakpoints, so the decks of V_NT and V_MID run the same points and
their difference is the spread of the timing. All 12 nominal Qcrit values are the same to the last
digit. Of the 600 sample cases of the CI study, two moved (the NMOS hit on Q at V_NOM of samples 19
and 36, from 7.7501 to 7.7579 fC and from 7.3610 to 7.3688 fC), each by half a resolution step, and
the mean of that case moved from 7.99999 to 8.00015 fC. A first construction that laid the
breakpoints at every supply cost 13% more time per transient at V_MID, where the window after the
strike is longer than the write, which is why the choice is made per supply.

10. Findings of the review of revision 4
========================================

Revision 4 of the architecture reordered stages 8 to 10 and repriced them, and its review found
DR-18 to DR-23. The table gives each finding with its fix and the test or run that covers it, or
the pending row that holds a part not built. DR-24 to DR-37 belong to the later release and stay
with its issues.

.. list-table::
   :header-rows: 1
   :widths: 6 8 36 30 30

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR-18
     - high
     - The new CI lines were priced at the one-deck rate and as if one session could use both
       cores, so sensitivity took 440 to 469 s and the total passed 60 minutes.
     - Each sensitivity case runs two sessions (length and threshold), the curvature sweeps run on
       one CI case, and the stage is measured on 2 cores against its line of 400 s.
     - stage 8 of the CI study on 2 cores, section 11 below; the test-time repair of section 9
   * - DR-19
     - high
     - The Leff-only run gave the pull-ups a length spread that the kit's pfet latch does not have.
     - sigma_L of each device from its own model's ``lint_diff`` term, the pull-ups at drawn
       length.
     - not built: ``onqrit:variance:stage``
   * - DR-20
     - medium
     - A replay that turned the sign of a pfet's read-back shift would pass every listed check.
     - An end-to-end replay check per split case through the model copy's ``vth0``.
     - not built: ``onqrit:variance:stage``
   * - DR-21
     - medium
     - On the BSIM3 latch models a ``delvto`` of 30 mV moves the pfet's constant-current Vth by
       28.4 to 28.6 mV, so a 1 mV check of Vth against ``delvto`` fails a correct build.
     - dVth_i is the shift of the magnitude of ``vth0`` and b_i is per volt of it. Stage 2
       measures the sign and factor of ``delvto`` onto |Vth| per model and checks ``delvto``
       against the same move of the model copy's ``vth0`` within 0.1 mV.
     - ``test_shifts.py::test_delvto_moves_vth_as_the_model_copy_does`` on the kit (sign +1 and
       factor 0.9942 for the nfet latch, sign -1 and factor 0.9477 for the pfet latch, route
       errors 0.0009 and 0.0005 mV); ``test_route_error_just_inside_and_just_past_a_tenth_of_a_``
       ``millivolt``; ``device_shift.csv`` and section 11 of the CI report
   * - DR-22
     - low
     - A start from the predicted Qcrit moves a value by up to one resolution step, so every
       Vth-only value depends on the coefficients within that step.
     - The uncertainty of the paired difference includes the step.
     - not built: ``onqrit:variance:stage``
   * - DR-23
     - low
     - Stage 8 wrote the coefficient table and the split used it before playback had judged it.
     - The order is sensitivity, playback, split. Stage 8 writes the fitted coefficients alone
       (``sensitivity_fit.csv``), and playback writes ``sensitivity.csv``.
     - the stage list of ``flow.py`` (sensitivity last of the built stages, no ``sensitivity.csv``
       written); playback and its table: ``onqrit:playback:stage``

11. Measurements of the sensitivity stage
=========================================

Stage 8 was timed on this machine with ``taskset -c 0,1`` in a build folder that held the runs of
stages 1 to 7 and none of stage 8, while the default study ran on the other 6 cores. The machine
loads the write deck of stage 4 in about 6.2 s, against 7.9 to 10.9 s on the slowest machine of
section 7.3 of the architecture. The table gives the figures and the run that made them.

======================================== ============ ===========================================
Figure                                   Value        Run
======================================== ============ ===========================================
stage 8, three CI cases, six sessions    255.0 s      ``sky130_bitcell_ci-c6651dab``, the decks
                                                      of the present build
session, NMOS hit on Q at V_NT (swept)   80.0, 79.4 s length, threshold; 39 points each
session, NMOS hit on Q at V_NOM          85.5, 97.1 s length, threshold; 35 points each
session, PMOS hit on Q at V_MID          76.9, 73.3 s length, threshold; 35 points each
stage 2 mapping decks, two models        8.9, 8.5 s   the same run
default study, every deck simulated      1,762.6 s    ``sky130_bitcell-6bf3ed08``, commit f94ac93,
                                                      6 cores: 1,270.6 s of samples, 439.6 s of
                                                      stage 8 (24 sessions)
default study, from the cache            137 s        ``sky130_bitcell-f9183fba``, commit
                                                      fbeea2a, 6 cores; the present run
                                                      ``sky130_bitcell-954dbc49`` read the same
                                                      decks from the cache
======================================== ============ ===========================================

The sections 1 to 10 of the report of ``sky130_bitcell-6bf3ed08`` equal those of
``sky130_bitcell-b5ea6a0b``, whose decks ran in another checkout, apart from the run name and the
digests, so the default study's samples were made again here with the same values.

Scaled by the ratio of the write-deck loading times (1.3 to 1.8), the stage would take 330 to
450 s on the slowest machine, so it may overrun its line of 400 s there by up to 50 s. This is an
estimate, not a measurement on that machine. The sessions are already balanced over the two cores
(242 and 250 s of session time each), and the stage cannot be made shorter without trimming a
design or the bracket, which the architecture fixes.

12. Findings of the review of the sensitivity stage
===================================================

One fresh reading of the built stage, with one session of its own at V_NT and three small decks,
found no fault in the committed coefficients and the seven faults below, each in a case that the
bitcell does not reach. Its own session moved X5 with X6 and X8 alone by plus and minus 1 sigma
and gave half differences of 0.0562 and 0.1283 fC, against 0.0556 and 0.1291 fC from the fitted
coefficients. The table gives each fault with its fix and the test that covers it.

.. list-table::
   :header-rows: 1
   :widths: 36 32 32

   * - Fault
     - Fix
     - Covered by
   * - A failed nominal case stopped stage 8 for every case.
     - A sensitivity case whose nominal failed is listed by name and the others run.
     - ``test_sensitivity.py::test_a_case_whose_nominal_failed_is_listed_and_the_rest_run``
   * - The one-at-a-time pair of the threshold design sat at 1 sigma whatever the design's level.
     - The pair sits at the design's level, which the study file holds to 1, 2 or 3 sigma.
     - ``test_study_table_of_the_stage`` (1.5 sigma refused)
   * - Fingers of unequal sigma were compared through the sum of their coefficients.
     - Each finger's coefficient is weighted by its own shift.
     - ``test_fingers_of_unequal_sigma_are_weighted_by_their_own_shifts``
   * - sigma_vth0 took the instance's m count, which the kit's expression does not read.
     - sigma uses the subcircuit's mult, which stage 1 holds at 1.
     - ``test_factors_are_the_ten_core_devices_with_the_kit_sigma``
   * - The report fixed the share of Vth at 4% to 5% and named no plot folder.
     - Both come from the run.
     - section 11 of the CI report
   * - The length flag found the bound bin by length alone.
     - The flag takes the device's width too.
     - ``test_the_length_flag_finds_the_bound_bin_by_width_too``
   * - A status code of 0.7 read as ok.
     - A status that is not a whole code fails the session.
     - ``test_garbled_session_output_fails``

13. Findings of the review of the playback stage
================================================

Stage 9 was built as section 5.3 of the architecture plans it, with three choices of its own. A
combined point adds the two models with the mean of their intercepts. The points of a case are
drawn from the study's seed and the case's name, so the CI and the default study judge a shared
case on the same points. The written table holds a case only when its one-at-a-time checks passed
too. The first run of the CI study (``sky130_bitcell_ci-3eb5764b``) failed its own second route by
-0.232 fC against a bound of 0.016 fC, because the route deck gave each shift the sign of the
model's tt ``vth0`` and dropped the sign of the shift. One fresh reading then worked the built
stage through its code and tables, recomputed the 90 predictions of run
``sky130_bitcell_ci-9d4fac4a`` from ``sensitivity.csv``, planted faults in copies of the bench's
input and of the prediction code, and ran copies of the route deck with one change each. It found
the faults below, each now fixed.

.. list-table::
   :header-rows: 1
   :widths: 36 32 32

   * - Fault
     - Fix
     - Covered by
   * - The route deck wrote ``copysign(shift, vth0)``, which keeps the sign of ``vth0`` and drops
       the shift's, so half the threshold shifts of the route point were turned.
     - The route writes the shift with the sign of the tt ``vth0`` applied to it, and reads every
       copy back after the bisection.
     - ``test_vth0_change_raises_the_magnitude_with_the_shift_sign_kept``,
       ``test_second_route_read_backs`` (a mirrored shift fails)
   * - The committed default report and the datasheet's run names were of the earlier code, so
       ``test_published.py`` failed at the first commit of the stage.
     - Every study was run again and the report and names updated.
     - ``test_published.py``
   * - The bench judged only the rows that it found. A written case with no playback rows, a case
       cut to one point, a case with its worst rows dropped (ratio 0.082 for 0.273) and a
       prediction column scaled by 3 all passed.
     - The bench takes the cases from the study. Each judged case must be written and hold exactly
       p00 to p29 of the three kinds, and each prediction, the written worst ratio and the point
       count must equal the ones made again.
     - ``test_bench_catches_a_table_that_lost_rows_or_figures``, ``test_bench_bad_input_fails``
   * - The second route took a threshold point with every length drawn, because no random length
       point fits the netlist bins, so the instance lines carried nothing.
     - The first combined point draws its lengths inside the netlist bins, and the route takes a
       point that moves both lengths and thresholds.
     - ``test_garbled_session_stops_the_stage_before_any_table`` (route point p20, nfet lengths
       moved, pull-ups drawn); run ``sky130_bitcell_ci-65a8b4f1``, both routes 2.11023 fC
   * - Nothing held the playback row's corners to the pending list, and a pending row that named a
       written case was passed over silently.
     - A test holds every corner whose cases all stand on the list out of the row, with that row
       in its reason, and the bench fails on a named case that is written and prints the named
       cases that it leaves out.
     - ``test_pending_playback_rows_agree_with_the_playback_row_corners``,
       ``test_bench_bad_input_fails``
   * - A failed route held back only its own case, while every case shifts its thresholds the same
       way.
     - A route miss holds back every case, with that reason.
     - ``test_a_route_miss_holds_back_every_case``
   * - A case that missed through a failed point was listed without its worst error, and the plot
       drew 0.5% bins against the report's 1%.
     - The miss line gives the worst error over the converged points, and the plot takes 1% bins
       with the bound labelled.
     - ``test_a_failed_point_misses_the_case_and_gets_no_value``

The fit rows of the locked limits have the same gap as the fourth fault. They are locked, so a
corner whose every fit case stood on the pending list could not be left out of those rows here.
No fit case stands on the list, so the gap is not met today.

The clean-clone CI of commit 8d5c06b (below) failed only signoff's ``rebuilt`` check. Its report
of run ``sky130_bitcell_ci-65a8b4f1`` printed the threshold coefficient of X1 in the NMOS hit at
V_NOM as -0.0000, where the committed report of the same run, built on 8 cores, printed 0.0000. Every simulated value was equal. The contrast
of those factors is exactly 0, because the bisected values lie on a grid of the bracket, and
``numpy.linalg.lstsq`` summed the design in an order that follows the machine's BLAS and threads,
so it returned -4.5e-16 on 2 cores and 2.8e-15 on 8. The fit now sums its normal equations with
``math.fsum``, whose sums are exactly rounded, so an orthogonal design gives the same coefficients
to the bit in any row order, and an exact contrast of 0 is +0.
``test_sensitivity.py::test_fit_is_exact_to_the_bit_in_any_row_order`` fails with ``lstsq`` and
passes with the new fit.

14. Measurements of the playback stage
======================================

Stage 9 was timed in the clean-clone CI of commit 8d5c06b, at ``/ci/onqrit`` with an empty HOME,
pinned to 2 cores with ``taskset -c 0,1`` while nothing else ran. The machine loaded the write
deck of stage 4 in 5.4 to 6.0 s (6.6 to 7.1 s for the whole deck), against 7.9 to 10.9 s on the
slowest machine of section 7.3 of the architecture. The table gives the figures of run
``sky130_bitcell_ci-65a8b4f1`` made there.

======================================== ============ ===========================================
Figure                                   Value        Run
======================================== ============ ===========================================
stage 9, three CI cases, six sessions    136.0 s      the whole stage, with the second route
and the second route
session of 15 points                     37.6 to      180 transients each, 0.158 to 0.198 s a
                                         42.3 s       transient after a load of 6.7 to 10.6 s
second-route deck, one point             12.8 s       loaded in 10.6 s
stage 8, for comparison                  305.3 s      line of 400 s
whole CI study                           1,877.1 s    stages 1 to 9
default study, playback simulated        146.5 s      ``sky130_bitcell-af0b1ec1``, 8 cores, 24
                                                      sessions and the route; 301.9 s in all with
                                                      stages 1 to 8 from the cache
======================================== ============ ===========================================

Scaled by the ratio of the write-deck loading times (1.3 to 2.0), the stage would take 180 to
270 s on the slowest machine, so it may overrun its line of 180 s there by up to 90 s. This is an
estimate, not a measurement on that machine. The three session pairs ran as three rounds of two on
the two cores, and the route deck ran last, alone on one core, so one core was idle for about 13 s.
The route deck now runs first, beside the first session. The points, the sessions and the bracket
are those of section 5.3 of the architecture, and none of them is cut.

15. Measurements and findings of the variance split
===================================================

Stage 10 was built as section 4.3 of the architecture gives it, with no change to the plan, so no
fresh review of the plan was made. The figures below come from the runs named beside them.

======================================== ============ ===========================================
Figure                                   Value        Run
======================================== ============ ===========================================
stage 10, CI case, two sessions of 50    109.5 s      clean-clone CI of commit 4974fd6 on 2 cores,
samples and the replay deck                           ``sky130_bitcell_ci-b3ddd05d``
session of 50 samples                    98.3 to      600 transients each, 0.153 to 0.166 s a
                                         106.5 s      transient after a load of 6.6 to 6.9 s
replay deck, one sample                  9.3 s        12 transients after a load of 7.0 s
default study, stage 10                  1,047.0 s    ``sky130_bitcell-acdafcb0`` (simulated as
                                                      ``sky130_bitcell-96449cc6`` on 8 cores): 24
                                                      sessions of 100 samples, 305.2 to 351.5 s
                                                      each, 1,200 transients each at 0.246 to
                                                      0.284 s after a load of 10.2 to 11.5 s, and
                                                      12 replay decks of
                                                      12.2 to 14.0 s
======================================== ============ ===========================================

The clean-clone CI of commit 4974fd6 ran at ``/ci/onqrit`` with an empty HOME, pinned to 2 cores
with ``taskset -c 0,1``, and took 2,992 s. For 6 minutes of its Monte Carlo stage a second test run
used two other cores of the machine; nothing else ran. The machine loaded the write deck of stage 4
in 9.8 to 10.7 s (11.4 to 12.6 s for the whole deck), inside the 7.9 to 10.9 s of the slowest
machine of section 7.3 of the architecture. Stage 10 took 109.5 s against its line of 165 s: the
replay deck ran first beside the first session, and the two sessions ran side by side. Three
lines overran on this run. The test suite, 565 tests, took 330.8 s against 300, and the kit test
of the replay and the mirrored patch accounts for about 45 s of it. Stages 1 to 5 took 159.0 s
against 140, and the Monte Carlo 1,637.7 s against 1,543; the same decks took 134.6 s and
1,504.0 s in the clean CI of commit 1450c91, whose write decks loaded in 7.75 to 8.05 s, so these
two lines follow the machine. Sensitivity (280.9 s of 400), playback (132.6 s of 180), stage 10 and
the signoff lines (spec rows 218 s of 300, faults 69 s of 120) leave 355 s of room, and the whole
run stayed inside the plan of 55 minutes.

The replay check of the NMOS hit on Q at V_NT misses in both studies, on the same sample s0004,
which weakens the pull-up of Q by 1.03 sigma of ``vth0`` (to a ``|vth0|`` of 0.918 V against the
0.94 V supply) and strengthens the other pull-up by 1.9 sigma. Its Vth-only session gave 1.60082
fC. The model-copy deck, started from the same bracket of 0.85 and 1.15 times the predicted
1.5795 fC, closed its bisection at 1.58602 fC, and the reruns at q_lo (1 - e) and q_hi (1 + e)
with the finer step did not confirm that edge, so it ended with the reason ``timestep`` (run
folders ``20a60cf1f316993b3ba5`` and ``e33d42b6edca04625f1f`` of the two studies). Four one-sample
decks were run by hand to place the fault, outside any study (run folders under a scratch
folder): from the same bracket, the ``delvto`` route alone gave 1.60082 fC (``5e050c54a8acf40ee439``)
and the model-copy route again ended with ``timestep`` at 1.58602 fC (``1946c5c585b1905b4561``);
from 0.85 and 1.15 times 1.6 fC, both gave 1.6009375 fC and passed the timestep check
(``ca8cb90c32cd548f05ce`` and ``2a4396de873dd4ca7ec9``). The two routes therefore agree where both
converge, and the sample lies where the coarse step decides an upset near 0.4% below the edge that
the finer step does not. The other 11 replay checks of the default study gave the Vth-only value
to the last digit. The miss stands in ``signoff/pending`` as ``onqrit:variance:nt_nmos_q`` with
its figures. The check keeps the architecture's rule for its sample and its bound, and the sample
is not swapped for one that passes.

No deck of the first 100 full samples of the default study failed, so every Vth-only sample had
its read-back. One of those samples failed its own bisection of the NMOS hit on Q_bar at V_NT, so
that case pairs 99 samples.
