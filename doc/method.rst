.. ---------------------------------------------------------------------------
.. method.rst  Datasheet of the Onqrit strike method
.. ---------------------------------------------------------------------------

======================================
Onqrit critical-charge method
======================================

1. Cell
=======

The bitcell is the subcircuit ``sky130_fd_bd_sram__openram_dp_cell``, read at run time from the
macro netlist ``sky130_sram_1kbyte_1rw1r_32x256_8.spice`` under
``$PDK_ROOT/sky130A/libs.ref/sky130_sram_macros/spice`` and written to ``build/cell/`` with its
device table ``devices.csv``. No kit file is kept in the repository.

Roles come from connectivity alone. Source and drain are an unordered pair, the rails and the
storage nodes are named in the study file, and a device whose source and drain share a net is a
dummy. The table below gives the rule.

============ ===================================================================
Role         Rule
============ ===================================================================
pull_down    joins a storage node to ground, nfet, gate on the other node
pull_up      joins a storage node to the supply, pfet, gate on the other node
access       joins a storage node to a bitline port, gate on a wordline port
tap          touches no storage node, gate on a rail
dummy        source and drain on one net
============ ===================================================================

Stage 1 fails unless every storage node has the counts that the study states (2 pull-downs,
1 pull-up and 2 access devices on the kit cell). Any other device is an error.

2. Supplies and Vth
===================

The nominal supply is ``nom_voltage`` of the macro's TT Liberty file (1.8 V). The constant-current
Vth of each pull-down and pull-up model is the |Vgs| at which |Id| = 100 nA x W/L, at the drawn W
and L, |Vds| equal to the nominal supply and the study temperature, taken from a DC sweep in
``device_sweep.sp``. V_NT is Vth_max + 0.10 V and V_MID is (V_NT + V_NOM) / 2, each rounded half
up to 10 mV in decimal arithmetic. The table gives the values of run
``sky130_bitcell_ci-4a6f1872``.

=========================================== ================ ==========
Model (W/L in um)                           Role             Vth (V)
=========================================== ================ ==========
sky130_fd_pr__special_nfet_latch (0.21/0.15) pull_down       0.5738
sky130_fd_pr__special_pfet_latch (0.14/0.15) pull_up         -0.8444
=========================================== ================ ==========

This gives V_NT = 0.94 V and V_MID = 1.37 V. The present release simulates the nominal point
only.

Lengths are changed through ``alter`` after parsing, given in micrometres without a unit suffix
(the kit sets ``.option scale=1e-6``) and read back after the first analysis, because ``@dev[l]``
reads 0 before it. ngspice keeps the bin bound at parse time and prints "no model available", the
one error line that the runner accepts, and only in a deck that alters a length. A length outside
the bound bin is flagged with its side. On the pfet latch (bins 0.0245 to 0.0805 um and 0.1495 to
0.1505 um) every length other than 0.15 um is therefore extrapolation.

3. Strike
=========

The strike is ngspice's ``exp`` source, which gives

    i(t) = I0 (exp(-(t - t0) / tau_a) - exp(-(t - t0) / tau_b)),   t >= t0

with tau_a = 200 ps and tau_b = 50 ps by default, as in Equation III.1 of Kou's thesis
(Impact of Process Variations on Soft Error Sensitivity of 32-nm VLSI Circuits in Near-Threshold
Region, Chapter III.A). Its charge is I0 (tau_a - tau_b). The study file must give tau_b below
tau_a, both positive.

Each case has its own branch, a 0 V sense source in series with the strike source. The table gives
the branches.

======== ========================== ==================
Hit      Stored level of the node   Current
======== ========================== ==================
NMOS     1                          node to ground
PMOS     0                          supply into node
======== ========================== ==================

The strike code computes the peak current per coulomb, 1 / (tau_a - tau_b), and renders it into
the deck. Each transient multiplies its requested charge by it to set I0, integrates the sensed
current over the whole transient and compares the integral with the requested charge. A difference
above 1% ends the case with the reason ``charge``, so an error in I0 cannot compare I0 with
itself.

4. Transient
============

Every strike transient first writes the wanted state on port 0. The wordline rises from 50 ps in
10 ps, stays high for the write window W, and falls in 10 ps. The bitlines of port 0 hold the
state, port 1 holds its bitlines at the supply and its wordline at 0. The strike starts after a
settling time of W. The transient ends a settling allowance S after the strike current has flowed
for 7 tau_a. The table gives the times at the nominal supply.

=============================== ========== ========================
Quantity                        Value      Note
=============================== ========== ========================
write window W                  1000 ps    study file
strike start t0                 2.07 ns    70 ps + 2 W
settling allowance S            2 ns       study file
transient end                   5.47 ns    t0 + 7 tau_a + S
fine step, t0 to t0 + 7 tau_a   5 ps       tau_b / 10, breakpoints
step ceiling after the strike   20 ps      S / 100
relative tolerance              1e-4       study file
=============================== ========== ========================

The fine step is forced by a breakpoint source, a pulse whose rise, width and fall are each
tau_b / 10, repeated over 7 tau_a with ngspice's pulse count. Doubling S to 4 ns left every final
bracket unchanged (7.9625 to 7.975 fC for the NMOS hits, 56.1 to 56.2 fC for the PMOS hits), in
the run of ``tests/test_nominal.py::test_doubled_settling_allowance_changes_no_qcrit``.

5. Upset predicate
==================

With sign +1 when the struck node stores 1 and -1 when it stores 0, the pair is
sign (V(struck) - V(other)), positive in the stored state. A transient upsets the cell when the
struck node has crossed VDD/2 at or after t0 and the pair ends at or below -0.8 VDD. It holds when
the pair ends at or above 0.8 VDD, or when the pair has stopped moving, which is a change of at
most 0.01 VDD over the last S/4. A transient that is neither ends the case with the reason
``unsettled``.

6. Bisection
============

All cases of one supply run in one ngspice session, which parses the netlist once and runs every
transient through ``alter`` in its ``.control`` block. The table gives the limits.

=========================== ===============================================================
Limit                       Value
=========================== ===============================================================
start bracket               0.1 fC and 1.6 fC
upper end moves             x2, at most 8 times (ceiling 409.6 fC), else ``ceiling``
lower end moves             /2, at most 8 times, else ``floor``
resolution                  0.2% of the upper end or 0.001 fC, the larger
step limit                  40 halvings, else ``steps``
timestep margin e           0.5%
=========================== ===============================================================

When the bracket is narrower than the resolution, the timestep check reruns the lower end times
(1 - e) and the upper end times (1 + e) with the breakpoint spacing and the step ceiling halved.
The first must hold and the second must upset, else the case fails with the reason ``timestep``.
The reported Qcrit is the middle of the final bracket, and its uncertainty is the half bracket
plus e times Qcrit. A failed case is written with its reason and no value.

7. Runs
=======

Each deck is rendered with ``string.Template`` and run as ``ngspice -b`` in its own folder
``build/runs/KEY``, with ``set num_threads=1``, on a pool of one worker per available core. KEY
hashes the rendered text, the content of every file that the deck reaches through ``.include``
and ``.lib``, the ngspice version and the runner version. A run is read from its ``name = value``
lines. A missing name, an unparsable or non-finite value, an ngspice error line, a failed
``meas`` or a non-zero exit fails the run, which is recorded as failed and run again next time.
A wall-clock guard of 30 minutes stops a hung process and fails the run.

8. Checks
=========

Each figure that signoff does not simulate again is compared once with a hand value or a second
simulation. The table gives the checks of this release.

======================== ============================================================ ===========
Figure                   Cross-check                                                  Bound
======================== ============================================================ ===========
Qcrit (bisection)        capacitor cell in ``tests/cases/``, Qcrit = 0.9 C VDD          1%
Charge check             peak current scaled by 0.989, 0.991, 1.009 and 1.011           1%
Timestep check           test cell whose Qcrit moves with the step limits, 0.4% and     e = 0.5%
                         0.8% on either side
Constant-current Vth     level-1 nfet and pfet, closed form VTO + sqrt(2 x 100 nA / KP) 5 mV
Length through alter     nfet at 0.14 um by alter against a netlist length of 0.14 um  1e-5
Supply points            recomputed from a Vth table in ``tests/test_supplies.py``     exact
======================== ============================================================ ===========

The signoff rows ``charge``, ``converged`` and ``symmetry`` judge the strike bench at each corner,
and three planted faults (reversed strike polarity, peak current scaled by 1000, the pull-downs of
Q at twice their length) must each fail their row.

9. Hazards
==========

Three ngspice behaviours shape the decks. A vector made by ``let`` after an analysis lives in that
analysis's plot, so the run state is declared before the first transient, in the const plot.
``ddt()`` in a B source acted in the first transient of a session only, so the timestep test cell
senses its edge current through a capacitor. A ``meas`` result carries 7 significant digits,
which bounds the resolution of the charge check at about 1e-6.
