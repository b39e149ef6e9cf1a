.. ---------------------------------------------------------------------------
.. design_review.rst  Review findings of the Onqrit design and their cover
.. ---------------------------------------------------------------------------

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
DR-02  high     a Vth design at +/-3 sigma pushes the         +/-1 sigma design, curvature sweep over     not built: ``onqrit:sensitivity:stage``
                pull-up into weak inversion at V_NT           +/-3 sigma                                  and ``onqrit:spec:playback``
DR-03  medium   a write from the wrong start state gave no    the write transient writes the opposite     not built: ``onqrit:write:stage`` and
                edge or a short delay                         state first; a write stage feeds the rest   ``onqrit:write:cross_check``
DR-04  medium   the capacitor hand check expected C VDD / 2   the test cell mirrors Q_bar = VDD - V(Q),   ``test_strike.py::test_capacitor_cell_gives_``
                while the predicate asks for 0.8 VDD          so Qcrit = 0.9 C VDD; a stopped pair is     ``hand_qcrit`` on ``tests/cases/capacitor_cell``
                                                              not upset                                   ``.sp`` (3.2406 fC against 3.24 fC, both hits)
DR-05  medium   the leakage cross-check left out the four     the 0.08 um devices are swept and summed    not built: ``onqrit:leakage:cross_check`` and
                port 1 taps                                                                               ``onqrit:devices:sweeps``
DR-06  high     every V_NT case ended unsettled in a          tau_r per supply sizes the window           not built: ``onqrit:window:tau_r``,
                window of a few ns                                                                        ``onqrit:write:stage`` and ``onqrit:cases:nt``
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
DR-11  medium   the CI budget undercounted the bisection      direct counts in the sample deck, CI        the CI time measured on 2 cores, section 3;
                and the signoff samples                       subset sized by a measured run              the Monte Carlo subset is ``onqrit:ci:profile``
DR-12  high     default gmin gave 49.8 pW of leakage where    gmin 1e-18 with a rerun at 1e-19            not built: ``onqrit:leakage:stage``
                the converged figure was 1.19 pW
====== ======== ============================================= =========================================== ===============================================

2. Findings of the project's own review
=======================================

The first project run of the strike deck changed the plan in one place, the ceiling of the nominal
bracket, and fixed the details of the window and the predicate for the nominal supply. One fresh
reading of the architecture and the changed plan worked concrete cases through it, with its own
ngspice runs at 0.94 V, 1.37 V and 1.8 V, and reported five faults. The table gives them beside
the finding that started the review.

====== ======== ============================================= =========================================== ===============================================
No.    Severity Failing case                                  Fix                                         Covered by
====== ======== ============================================= =========================================== ===============================================
P-01   high     at 1.8 V the PMOS-hit Qcrit of Q and Q_bar    the nominal run moves its upper end at      run ``sky130_bitcell_ci-4a6f1872``: both PMOS cases ok at 56.15 fC
                is 56.15 fC, above the nominal ceiling of     most 8 times (409.6 fC); sample brackets    after 6 moves; ``test_node_that_never_flips_``
                1.6 fC x 2^5 = 51.2 fC, so both cases failed  keep 5 moves                                ``fails_with_ceiling``; fault
                ``ceiling`` on a correct build                                                            ``strike_polarity`` still fails every case
P-02   high     ``@dev[l]`` reads 0 before the first          the read-back follows the analyses          fault ``pulldown_length`` caught by ``symmetry``
                analysis, so every length override failed                                                 in ``signoff run``; ``test_devices.py::``
                its read-back and the bench exited non-zero                                               ``test_read_back_run``
P-03   medium   at 0.94 V, 1.550 fC, the pair moved from      a pair counts as stopped only within        ``test_strike.py::test_pair_still_moving_is_``
                -18.2 mV to -20.1 mV over the last S/4,       1e-4 VDD over the last S/4; any other       ``unsettled`` on ``tests/cases/drift_cell.sp``
                under the band of 0.01 VDD, so a latch still  undecided pair is unsettled
                heading for an upset was read as a hold
P-04   medium   the bench runs the fixed nominal window at    the corner file and the tau_r window land   one corner (1.8 V) in ``signoff/bitcell.toml``;
                every corner, and at 0.94 V all four cases    together                                    ``onqrit:window:tau_r`` and
                end unsettled                                                                             ``onqrit:supplies:corner_file``
P-05   low      a write window of 500 ps is 11 times the      write window 1000 ps, above 20 times the    run ``sky130_bitcell_ci-4a6f1872`` (Qcrit unchanged from the 500 ps
                write-1 delay of 43.8 ps at 1.8 V, short of   delay, until the write stage sets it        window)
                the rule of 20 times
P-06   low      the symmetry figure was withheld when any     a figure per polarity whose two cases       ``test_strike.py::test_symmetry_leaves_out_a_``
                case failed, so a fault aimed at symmetry     passed; failed cases stay the converged     ``polarity_with_a_failed_case``
                could be credited by another failure          row's
====== ======== ============================================= =========================================== ===============================================

3. Measured CI time
===================

The CI time of DR-11 was measured with ``taskset -c 0,1`` on a clean clone with an empty HOME.
The table gives the figures and the runs that made them.

======================================== ============ ===========================================
Figure                                   Value        Run
======================================== ============ ===========================================
``.ci/run`` whole                        110 s        clean clone of commit b942921, HOME empty
parse of the nominal deck                4.4 s        deck of run ``sky130_bitcell_ci-4a6f1872``, control block
                                                      empty, mean of 3 runs on one core (4.2 to 4.7 s)
mean transient of the nominal deck       0.083 s      the same deck whole, 66 transients in 9.9 s (mean of
                                                      3 runs, 9.2 to 10.4 s)
======================================== ============ ===========================================
