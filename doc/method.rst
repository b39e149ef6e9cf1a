.. ---------------------------------------------------------------------------
.. method.rst  Datasheet of the Onqrit strike method
.. ---------------------------------------------------------------------------

.. Magnitudes such as |Vgs| are written as in the field, so each one is
   defined here as its own text.

.. |Vgs| replace:: \|Vgs\|
.. |Vds| replace:: \|Vds\|
.. |Id| replace:: \|Id\|
.. |Vth| replace:: \|Vth\|
.. |vth0| replace:: \|vth0\|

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

Four macro netlists of the kit hold the cell, and each has a study file. The table gives how
stage 1 reads each of them. The study of each ran whole and gave the same Vth table, write table,
Qcrit and node peaks as the CI study to the last digit (runs ``sky130_bitcell_8x1024-018dd768``,
``sky130_bitcell_32x512-60055989``, ``sky130_bitcell_1rw1r_32x256-83b9783e`` and
``sky130_bitcell_ci-cec7c82b``). Only the roles and names of the 0.08 um devices differ on the last
macro. Each of the three runs 50 mismatch samples of the NMOS hit on Q with the seeds of the CI
study. On the first two macros they equal the CI study's first 50 samples to the last digit, Qcrit,
write delays and leakage alike. The last macro writes its devices in another order, and the kit
draws ``AGAUSS`` in the order of the instances, so the same seed gives other cells there. Its 50
samples give a mean of 2.112, 4.593 and 8.007 fC at the three supplies, against 2.122, 4.613 and
8.000 fC over the CI study's 100.

=============================================== ======================================= ==========================
Macro netlist (study file)                      Cell as written                         Taps and dummies
=============================================== ======================================= ==========================
``sky130_sram_1kbyte_1rw1r_32x256_8``           upper-case ports                        taps X10, X11, X14, X15,
(``sky130_bitcell.toml``, ``_ci.toml``)                                                 dummies X12, X13
``sky130_sram_1kbyte_1rw1r_8x1024_8``           the same text                           the same
(``sky130_bitcell_8x1024.toml``)
``sky130_sram_2kbyte_1rw1r_32x512_8``           the same text                           the same
(``sky130_bitcell_32x512.toml``)
``sram_1rw1r_32_256_8_sky130``                  lower-case ports, ``mult=1`` on every   dummies X10, X11, X12,
(``sky130_bitcell_1rw1r_32x256.toml``)          device, legacy pfet name                X14, no taps
=============================================== ======================================= ==========================

The last netlist writes its pfet dummies as ``sky130_fd_pr__special_pfet_pass``. The kit keeps that
name only as a wrapper for legacy netlists, and its model file says that the device is the pfet
latch. The wrapper writes its instance parameters before the subcircuit name, which ngspice 45
does not parse, so every deck that included it failed ("Too many parameters for subcircuit type").
Stage 1 therefore writes the current name ``sky130_fd_pr__special_pfet_latch`` into the cell
netlist, with a header line that names the rename and its devices, and ``devices.csv`` keeps the
name as written in its column ``netlist_model``. Only this one legacy name is mapped, and any
other model name is left as written. ``test_macros.py`` reads the kit's wrapper on every run, so
the mapping rests on the kit's own file. The instance parameter ``mult`` is accepted at 1 only,
because the kit's latch subcircuits read it in their mismatch terms alone, sqrt(l w mult), and
never as a device count.

The reference netlist gives no source and drain areas (AD, AS, PD and PS), and ngspice warns that
Pd = 0 is less than W. The cell therefore has no junction capacitance. Its junctions still conduct,
because ngspice's BSIM3 gives a junction with zero area and zero perimeter a fixed saturation
current of 1e-14 A in place of one scaled by the device. ``test_junction.py`` measures the drain
junction of the pfet latch at 0.6 V and 0.765 V forward and finds 1e-14 A exp(V / (nj Vt)) with the
kit's nj of 1.3632, within 2%. A struck node is therefore clamped by channel conduction and by
these fixed diodes alone, and a PMOS hit drives it well above the supply (section 8). This is a
property of the reference netlist, whose Qcrit is the one the specification asks for. A second
view, extracted from the kit's bitcell layout with its junction areas and wiring, is planned as a
later stage.

2. Device tables and supply points
==================================

Stage 2 groups the cell's devices by model, W and netlist length, from the device table of stage 1,
and sweeps each group in ngspice at every temperature of the table below. The table gives the
groups of the kit cell.

================================== ======= ========= ========================= =========================
Model                              W (um)  L (um)    Devices (roles)           Lengths swept (um)
================================== ======= ========= ========================= =========================
sky130_fd_pr__special_nfet_latch   0.21    0.15      X0 to X7 (pull_down,      0.1275 to 0.1725 in
                                                     access)                   steps of 5% of 0.15
sky130_fd_pr__special_nfet_latch   0.21    0.08      X10, X11, X14, X15 (tap)  0.08
sky130_fd_pr__special_pfet_latch   0.14    0.15      X8, X9 (pull_up)          0.1275 to 0.1725 in
                                                     steps of 5% of 0.15
sky130_fd_pr__special_pfet_latch   0.14    0.08      X12, X13 (dummy)          0.08
================================== ======= ========= ========================= =========================

One deck (``device_table.sp``) runs each model at one temperature, with one instance per group on
its own drain and gate sources, source and body on ground, and every length of every group in the
same ngspice session. A pfet is mirrored, so every table value is a magnitude. The table gives the
sweeps of each length.

========================= ===================================== ===================================
Sweep                     |Vgs|                                 |Vds|
========================= ===================================== ===================================
Id-Vg (``id_vg``)         0 to V_NOM in 10 mV                   0.05 V and V_NOM
Id-Vd (``id_vd``)         0 to V_NOM in 0.1 V                   0 to V_NOM in 10 mV
off-current rerun         0                                     10 mV to V_NOM in 10 mV, gmin 1e-19
========================= ===================================== ===================================

Temperatures are -40, 0, 25, 85 and 125 C, and the study temperature when it is not one of them.
A temperature outside -40 to 125 C is run, and every row at it carries ``extrapolated = true`` and
the reason ``temperature outside -40 to 125 C``. The deck runs at gmin 1e-18 and abstol 1e-20 A.
At ngspice's default abstol of 1 pA a drain sweep accepted points of a few fA before they had
converged, and the off currents then depended on the sweep by up to 15%. Every off current
(|Vgs| = 0, |Vds| > 0) is run again at gmin 1e-19 and must agree within 1% of the larger value, or
that point is written with status ``failed``, no current and the reason. The points at |Vds| = 0
carry no current and are not off currents. The bulk data leave ngspice through ``wrdata`` files in
the run folder, and a strict reader checks the header, the row count, every number and every bias
against the grid within 1e-9 V. A run whose data file is missing or does not read fails, and a cached run
whose file is gone or does not read is simulated again.

Note that the off currents near 1e-14 A are mostly junction current. The netlist gives no junction
areas, so ngspice's BSIM3 gives every drain junction its fixed saturation current of 1e-14 A
(section 1), and from -40 C to 25 C the pfet latch's off current at |Vds| = 1.8 V stays near that
floor.

Vth is extracted two ways from each Id-Vg curve. The constant-current Vth is the |Vgs| at which
|Id| = 100 nA x W/L, with L the run length, found at both |Vds| by linear interpolation of ln|Id|
between the two 10 mV points that bracket the first crossing. The max-gm Vth, at |Vds| = 0.05 V
only, takes gm from ``numpy.gradient``, extrapolates the tangent at the largest gm to Id = 0 and
subtracts |Vds| / 2. A curve that never reaches the constant current fails the stage with the
device, length, temperature and |Vds|. ``device_iv.csv`` holds one row per bias point (304,080 in
run ``sky130_bitcell_ci-cec7c82b``) and ``device_vth.csv`` one row per group, length, temperature, |Vds| and method
(240). Both are validated against their JSON schemas before they are written. Plots of every group
go to ``build/plots/RUN/`` and are never committed. The table gives the Vth of the drawn lengths
at 25 C from run ``sky130_bitcell_ci-cec7c82b``, where a pfet's values are negative.

========================================= ============ ============ ============
Model (W/L in um)                         CC, 0.05 V   CC, V_NOM    max gm
========================================= ============ ============ ============
nfet latch (0.21/0.15)                    0.6756       0.5739       0.7269
nfet latch (0.21/0.08)                    0.6779       0.5697       0.7168
pfet latch (0.14/0.15)                    -0.9404      -0.8445      -0.9300
pfet latch (0.14/0.08)                    -0.9320      -0.8352      -0.9227
========================================= ============ ============ ============

Over -40 to 125 C the constant-current Vth at V_NOM of the nfet latch at 0.15 um falls from
0.6331 V to 0.4902 V and that of the pfet latch from -0.9589 V to -0.6801 V (the same run). Over
the unflagged lengths at 25 C the nfet's moves by 1.2 mV. The report of the run gives every length
and the spread of each Vth, over the rows without an extrapolation flag.

``onqrit.lookup`` reads the tables. ``DrainCurrent`` gives |Id| of one device, length and
temperature at (|Vgs|, |Vds|) by scipy's cubic ``RegularGridInterpolator`` on ln|Id| over the Id-Vd
grid from |Vds| = 10 mV, because |Id| rises about 15 times per 0.1 V of |Vgs| below threshold and
cubic interpolation of |Id| itself was off by orders of magnitude there. ``Threshold`` gives Vth of
one group, method and |Vds| at (L, temperature), linear, and over temperature alone for a group of
one length. A point outside the table fails and is never extrapolated, and both report the
extrapolation flags of the table points that a value is taken from.

The supply points rest on the constant-current Vth of the pull-down and pull-up groups at the drawn
length, the study temperature and |Vds| equal to the nominal supply, ``nom_voltage`` of the macro's
TT Liberty file (1.8 V). V_NT is Vth_max + 0.10 V and V_MID is (V_NT + V_NOM) / 2, each rounded half
up to 10 mV in decimal arithmetic. Run ``sky130_bitcell_ci-cec7c82b`` gives 0.5738548 V and -0.8444534 V, so V_NT = 0.94 V
and V_MID = 1.37 V. The single-sweep deck at a 1 mV step, which placed them before, gives 0.5738383 V
and -0.8444376 V, and ``test_devices.py::test_kit_tables`` holds the two within 0.1 mV. Note that
0.9444534 V lies 0.55 mV below the rounding edge of V_NT. Stage 3 writes the points to
``supplies.csv`` and to the corner file, whose header names the run and the Vth values that placed
them. A supply at or below the Vth of a latch device fails the stage, because the sweep then never
reaches the constant current.

A threshold shift dVth is a change of the magnitude of the model's ``vth0``, so a positive shift
weakens a device of either kind, and it goes into ngspice as ``delvto``. The sign and factor that
map ``delvto`` onto the constant-current |Vth| are measured, never assumed, because they depend
on the model. Stage 2 runs one mapping deck per core device model at its cell width and length,
25 C and |Vds| = 0.05 V. The deck reads the ``delvto`` that the tt instance carries and the
``vth0`` of the instance's own model copy, then sweeps Id-Vg with ``delvto`` at that value plus 0,
plus 30 and minus 30 mV, and with the model copy's ``vth0`` moved by plus and minus 30 mV
(``altermod``). Every applied value is read back. The two routes must give the same |Vth| within
0.1 mV, and the setting that raises |vth0| must lower |Id| at the nominal supply, or the stage
fails. Stage 2 also records each model's mismatch route. The kit draws the mismatch of both latch
models into the model copy's ``vth0`` through a term MC_MM_SWITCH x AGAUSS(0, 1, 1) x slope /
sqrt(L W mult), and a model whose ``vth0`` carries no such term has no known route and fails.
``device_shift.csv`` holds one row per model. Run ``sky130_bitcell_ci-cec7c82b`` gave the table
below.

================================ ===== ======== ======== ============= ======== ==================
Model                            Kind  |Vth|    Sign     Factor        Route    Slope (V um)
                                       (V)               (|Vth| per V  error
                                                         of delvto)    (mV)
================================ ===== ======== ======== ============= ======== ==================
special_nfet_latch               nfet  0.6755   +1       0.9942        0.0009   5.289e-3
special_pfet_latch               pfet  0.9404   -1       0.9477        0.0005   5.567e-3
================================ ===== ======== ======== ============= ======== ==================

A positive ``delvto`` therefore lowers |Vth| of the pfet latch, which is BSIM3's rule, and a pfet
takes delvto = -dVth from the measured sign. A model whose positive ``delvto`` raises |Vth| for
both kinds, as PSP does, gets a sign of +1 from the same measurement. b_i is per volt of |vth0|,
and dividing it by the factor gives it per volt of the constant-current |Vth|.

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
itself. The tail of the strike current after the end of the transient is not delivered, at most
0.08% of the charge in run ``sky130_bitcell_ci-cec7c82b``.

4. Write and regeneration
=========================

Stage 4 runs the write deck ``write.sp`` on the nominal cell at each supply before any strike, and
writes ``write_nominal.csv``. The table gives its measurements.

======================= ===================================================================
Figure                  Measurement
======================= ===================================================================
balance point           ``op`` with port 0 off and Q tied to Q_bar through a closed switch
node capacitance        1 A of AC current at 1 THz into Q at the balance point,
                        Im(1 / V(Q)) / (2 pi f). The hold switches set the operating point
                        but carry no AC current, so Q_bar is free in the AC analysis and
                        the figure is the capacitance of Q with Q_bar free.
write-0, write-1 delay  wordline of port 0 through VDD/2 on its rise to Q through VDD/2,
                        in one transient at a 1 ps step that writes 1, 0 and 1 in 5 ns
                        pulses 1 ns apart. At V_NT a slow sample's previous write has not
                        settled when the next pulse starts, so that sample's delay is taken
                        from a state not yet held and comes out short.
tau_r                   both nodes held 1 mV apart at balance and released, the times at which
                        the pair reaches 2, 4, 8, 16 and 32 mV fitted as ln(level) in time
======================= ===================================================================

A write whose node finds no crossing fails its run, so a wrong start state gives no value. The tie
keeps the operating point off the stored states, which it reached at -40 C near 1.4 V without it.
A balance point more than 0.1 mV from Q to Q_bar or outside the rails fails the stage. The tau_r
fit takes the magnitude of the pair less its offset at balance, and fails when a point lies more
than 0.05 off the line in ln. Because tau_r is not known before
the fit, the release transient starts at 10 ns with a 10 ps step and grows tenfold, step with it,
until the pair has passed 48 mV, at most four times. The table gives the figures of run
``sky130_bitcell_ci-cec7c82b``.

======== ========= ============ ============ ========== =========== ============
Point    VDD (V)   Write 0 (ps) Write 1 (ps) tau_r      Node C (fF) Balance (V)
======== ========= ============ ============ ========== =========== ============
nt       0.94      64.1         802.0        78.7 ns    0.632       0.356
mid      1.37      24.3         81.2         652 ps     0.692       0.548
nom      1.80      18.0         44.0         38.5 ps    0.781       0.715
======== ========= ============ ============ ========== =========== ============

The balance point at V_NT lies below the Vth of both devices, which is why tau_r is three orders
longer there than at V_NOM.

5. Transient
============

Every strike transient first writes the wanted state on port 0. The wordline rises from 50 ps in
10 ps, stays high for the write window W, and falls in 10 ps. The bitlines of port 0 hold the
state, port 1 holds its bitlines at the supply and its wordline at 0. The strike starts after a
settling time of W, so t0 = 70 ps + 2 W, where W is 20 times the slower write delay at that supply.

The window follows from tau_r. A probe one resolution step r from Qcrit leaves about
dV = r / C on the node, and regeneration takes ln(0.8 VDD / dV) tau_r to grow it to the flip level.
The transient therefore ends at

    t0 + (7 tau_a + 1.5 tau_r max(1, ln(0.8 VDD C / r))) x 2^k

where r belongs to the present upper end and k counts the doublings of this probe. The floor of 1
on the logarithm keeps 1.5 tau_r after the strike for a coarse probe far from Qcrit, where the
formula would leave none. The table gives the step limits.

================================ ====================== =================================
Quantity                         Value                  Note
================================ ====================== =================================
fine step, t0 to t0 + 7 tau_a    tau_b / 10 (5 ps)      breakpoints of a pulse source
step ceiling after the strike    tau_r / 20             maximum step, or breakpoints from
                                                        t0 + 7 tau_a (below)
write step before the strike     W / 20                 maximum step where the ceiling
                                                        is laid by breakpoints
window doublings                 at most 2              a probe still moving, else
                                                        ``unsettled``
relative tolerance               1e-4                   study file
================================ ====================== =================================

The fine step is forced by a breakpoint source, a pulse whose rise, width and fall are each
tau_b / 10, repeated over 7 tau_a with ngspice's pulse count.

ngspice has one maximum step per transient, so the ceiling after the strike is held one of two
ways, chosen per supply. Where tau_r / 20 is below the write step W / 20 (the slower write delay),
the transient runs at the write step and a second pulse source lays a breakpoint every
tau_r / 20 from t0 + 7 tau_a to the end of the window, its pulse count set before each transient
from the window. Each breakpoint cuts the next step to a tenth, so a breakpoint interval costs
about four time points where a maximum step costs one. The breakpoints are therefore used only
where they force fewer points than the ceiling applied as the maximum step from t = 0, counted
over the write, the settling and the longest window after the strike. Elsewhere the ceiling is
the maximum step of the whole transient, as in the first decks. In the CI study the breakpoints
are used at V_NOM (tau_r / 20 = 1.92 ps against a write step of 44 ps), and V_MID and V_NT keep
the ceiling as the maximum step. At V_NOM the nominal deck of run ``sky130_bitcell_ci-cec7c82b``
takes 2,007 time points per strike transient, where the same deck with the ceiling from t = 0
(commit ec57f2d) took 3,088 (ngspice's ``rusage tranpoints``), and every nominal Qcrit is the same
to the last digit. Of the 600 sample cases of that run, two at V_NOM moved, each by less than one
resolution step. The timestep check halves the maximum step, the strike breakpoint spacing and the
ceiling breakpoint spacing alike.

6. Upset predicate
==================

With sign +1 when the struck node stores 1 and -1 when it stores 0, the pair is
sign (V(struck) - V(other)), positive in the stored state. A transient upsets the cell when the
struck node has crossed VDD/2 at or after t0 and the pair ends at or below -0.8 VDD. It holds when
the pair ends at or above 0.8 VDD, or when the pair has stopped moving, which is a change of at
most 1e-4 VDD over the last quarter of the time after the strike. A transient that is neither is
run again with its window doubled, and after two doublings it ends the case with the reason
``unsettled``.

7. Bisection
============

All cases of one supply run in one ngspice session, which parses the netlist once and runs every
transient through ``alter`` in its ``.control`` block. The session also measures the write delays
with its strike branches in place, for the cross-check against the write deck. The table gives
the limits.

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

8. Struck node peaks
====================

Each timestep rerun also records the hit-side peak of the struck node from t0 to the end of the
window, the minimum for an NMOS hit and the maximum for a PMOS hit. The hold peak comes from the
run at q_lo (1 - e), which holds, and the upset peak from the run at q_hi (1 + e), which upsets.
``qcrit_nominal.csv`` carries them as ``hold_peak_v`` and ``upset_peak_v``, empty for a failed case.
The table gives them for the cases on Q in run ``sky130_bitcell_ci-cec7c82b``. The cases on Q_bar agree within 0.1 mV.

======== ======== ==================== ==================== ==================== ====================
Point    VDD (V)  NMOS hold peak (V)   NMOS upset peak (V)  PMOS hold peak (V)   PMOS upset peak (V)
======== ======== ==================== ==================== ==================== ====================
nt       0.94     -0.0511              -0.0609              0.656                1.632
mid      1.37     0.326                -0.0005              0.678                2.119
nom      1.80     0.688                -0.0069              0.692                2.565
======== ======== ==================== ==================== ==================== ====================

A PMOS hit just above Qcrit lifts the node 0.69 V above the supply at V_NT and 0.76 V at V_NOM,
and an NMOS hit takes it 61 mV below ground at V_NT and 7 mV at V_NOM. The node that holds at
V_NT already dips 51 mV below ground. The upset peak lies past the far rail only after the node
has crossed VDD/2, so the hold peak is the figure that shows how near a junction clamp comes to the
decision. These swings follow from the reference netlist, whose junctions carry no area
(section 1), and the extracted view is planned to measure them again with its junctions.

In several hold runs the struck node crosses VDD/2 and recovers (NMOS at V_MID and V_NOM, PMOS at
V_NT), so near Qcrit the outcome is decided by the pair at the end of the window and not by the
crossing.

9. Monte Carlo
==============

Stage 6 draws the kit's mismatch through its ``tt_mm`` section, which gives each instance of the
latch devices its own ``vth0`` and ``tox`` by ``AGAUSS``. Sample n runs in one ngspice session with
``.option seed`` set to seed_base + n. The session parses once and then, at each supply in the
order V_NT, V_MID, V_NOM, changes the supply and the port sources with ``alter``, so that every
measurement of the sample shares the mismatch drawn at parse time. The table gives what it measures
at each supply, in that order.

============================ ====================================================================
Measurement                  Method
============================ ====================================================================
write-0 and write-1 delay    the write sequence of stage 4 (section 4)
Qcrit of each case           the bisection of section 7, bracket from 0.6 and 1.6 times the
                             nominal Qcrit of the case, at most 5 moves of either end, window
                             from the nominal tau_r and node capacitance of the supply
direct strikes               NMOS hit on Q at 0.9, 1.0 and 1.1 times its nominal Qcrit, one
                             transient each with the window and doublings of section 5
hold leakage                 both states, operating points at gmin 1e-18 with a rerun at 1e-19
============================ ====================================================================

The session ends with the read-back of ``vth0`` and ``tox`` of every device. The kit's pfet latch
bin of 0.0245 to 0.0805 um carries no mismatch term, so the drain-only pfet dummies X12 and X13
draw nothing. The study file sets ``seed_base``, ``samples`` (50 to 10,000) and the cases, which
must include the NMOS hit on Q. The CI study runs 100 samples of the cases on Q from seed 100001,
and the default study 200 samples of all four cases. Seeds from 1 upward are left to signoff's own
samples.

Hold leakage is taken with every bitline at VDD and every wordline at 0, with both storage nodes
held at the rails of the state through two closed switches (1 Ohm). The two hold sources carry
the current that the restoring devices would, so the figure is the power of the supply, the four
bitlines and both hold sources. The core figure is taken again with the four port 1 taps at
``m = 0``. Each figure is repeated at gmin 1e-19 and must agree within 1%. The deck then sets gmin
back to 1e-12, the value of every strike transient. The held operating point replaced a release by a
dc sweep, in which ngspice restarted a point that did not converge from a fresh operating point
and so read state Q = 0 at 1.8 V as Q = 1 in most samples (design review, P-22). On one sample the
held and the released figures agree within 0.02%. A failed leakage
state fails that sample's ``cell_timing.csv`` row at its supply, never its Qcrit cases.

A sample case that fails keeps its reason (``ceiling``, ``floor``, ``steps``, ``timestep``,
``unsettled``, ``charge``, ``run`` for a deck that failed, ``garbled`` for output that does not
read) and gets no value, and it is left out of the moments. A direct strike is compared with the
sample's own final bracket of the NMOS hit on Q only where its charge lies outside the bracket
widened by e on each side: above q_hi (1 + e) it must upset, below q_lo (1 - e) it must hold. A
contradiction, or a direct strike that misses its charge by more than 1%, fails every case of the
sample with the reason ``direct``. A case with more than 2% failed samples is a miss and stands in
``signoff/pending`` with its count.

For each case the stage writes the sample mean, the standard deviation over N - 1, sigma/mu and the
adjusted skewness G1 to ``qcrit_moments.csv``, beside ``qcrit_samples.csv`` and
``cell_timing.csv``. The table gives the moments of run ``sky130_bitcell_ci-cec7c82b``.

======== ======== ============ ============ ========== ========== ============ ========
Point    VDD (V)  Case         Nominal (fC) Mean (fC)  Sigma (fC) Sigma/mu     Skewness
======== ======== ============ ============ ========== ========== ============ ========
nt       0.94     nmos_q       2.111        2.122      0.355      0.167        0.26
nt       0.94     pmos_q       15.69        15.80      1.655      0.105        0.36
mid      1.37     nmos_q       4.597        4.613      0.533      0.116        0.16
mid      1.37     pmos_q       38.03        38.16      2.287      0.060        0.37
nom      1.80     nmos_q       7.969        8.000      0.592      0.074        0.18
nom      1.80     pmos_q       56.15        56.37      2.422      0.043        0.34
======== ======== ============ ============ ========== ========== ============ ========

Every sample passed every case. Two sample cases at V_NT and one at V_MID needed one window
doubling, and none ended unsettled. The least rise of the mean from one supply to the next is
2.49 fC (NMOS hit, V_NT to V_MID).

The skewness of every case lies between 0.16 and 0.37, well below the 1.3 of a lognormal
Qcrit with a log-sigma of 0.4, where the fit of the next stage is known to miss. The direct
strikes upset in the share of samples below.

======== ================= ================= =================
Point    Upsets at 0.9     Upsets at 1.0     Upsets at 1.1
======== ================= ================= =================
nt       27 of 100         46 of 100         73 of 100
mid      20 of 100         47 of 100         80 of 100
nom      9 of 100          44 of 100         90 of 100
======== ================= ================= =================

No direct strike contradicted its sample's bracket.

The hold leakage of the nominal cell (section ``tt``) agrees with the sum of the device tables'
off currents at the same biases and gmin, taps included, within 0.04% (run ``sky130_bitcell_ci-cec7c82b``, section 8 of its report). The sum adds the
fixed 1e-14 A of each reverse-biased junction of the devices that sit at Vds = 0 in hold (X0, X3
and X12 when Q stores 1, X4, X7 and X13 when it stores 0), without which the core figure misses by
34.8% at V_NT.

A sample deck runs about 90 transients: 80 of the bisection of six cases, 9 direct strikes and 3
writes. The stage was timed on 2 cores (``taskset -c 0,1``) before the stages that build on it.
The 100 samples of the CI study took 1,828 s, or 35.8 s per sample deck, of which 9.7 s was netlist
loading, with 13.4 transients per sample case. Section 8 of the design review names the run and
gives the spread of each figure.

10. Upset-probability fit
=========================

Stage 7 fits the upset probability of each case. P(Q) is the share of the passing samples whose
final bracket lies wholly below Q, read on 81 charges from the sample mean less 4 sample standard
deviations to the mean plus 4. lmfit fits Equation III.2 of Kou's thesis (Impact of Process
Variations on Soft Error Sensitivity of 32-nm VLSI Circuits in Near-Threshold Region, Chapter
III.B),

    P(Q) = 1/2 [erf((Q - mu) / (sqrt(2) sigma)) + erf(mu / (sqrt(2) sigma))]

by least squares with the binomial weights 1 / sqrt(P (1 - P) / N), where P is the same expression
at the sample mean and standard deviation, clipped to 0.001 and 0.999. The fit starts at the
sample moments and is held to them: a fitted mu or sigma more than 5% from the sample mean or
standard deviation is a miss, whose fitted values are not written and which stands in
``signoff/pending`` with both values and its disagreement. A case with fewer than 50 passing
samples, an unreadable sample or a fit that lmfit reports as not converged gives no fit and an
error that names the case. ``qcrit_stats.csv`` holds the moments, the fit and both
disagreements of every case. On seeded Gaussian draws of 100 the fit stays within 1.9% of the
sample moments (``test_fit.py``), inside the 3.4% that the planning study found.

The direct strikes of stage 6 are counted over the samples whose NMOS hit on Q passed, leaving out
a strike that was still moving at its last window. Each count must lie in the exact binomial
acceptance region of the fitted P(Q) at its charge for that number of samples, at a family-wise
level of 0.27% over the nine charges, split evenly over both tails of each. A count outside is a
miss with both values, in ``direct_counts.csv`` and on the pending list.

The table gives the fit of run ``sky130_bitcell_ci-cec7c82b``. Every case agrees with its moments
and every direct count lies in its region. The fit stage took 1.1 s on 2 cores (``taskset -c 0,1``)
in the timed run of this build, and the six fits took 0.08 s of the 2.6 s of an earlier one, the
plots the rest (sections 8 and 9 of the design review name both runs).

======== ============ ======= ========= ========= ======= ========== ========== ======= ========
Point    Case         Passing Mean (fC) Fitted mu mu (%)  Sigma (fC) Fitted     Sigma   Skewness
                                        (fC)                         sigma (fC) (%)
======== ============ ======= ========= ========= ======= ========== ========== ======= ========
nt       nmos_q       100     2.122     2.127     0.20    0.355      0.355      0.20    0.26
nt       pmos_q       100     15.8      15.83     0.21    1.65       1.65       0.00    0.36
mid      nmos_q       100     4.613     4.619     0.12    0.533      0.532      0.25    0.16
mid      pmos_q       100     38.16     38.23     0.16    2.29       2.27       0.84    0.37
nom      nmos_q       100     8         8.007     0.09    0.592      0.586      1.00    0.18
nom      pmos_q       100     56.37     56.45     0.14    2.42       2.41       0.53    0.34
======== ============ ======= ========= ========= ======= ========== ========== ======= ========

The default study runs 200 samples of all four cases at each supply. Its run
``sky130_bitcell-df4ddd33`` has its report committed beside the CI study's. Its sample decks were
simulated once in this build, on 6 of the machine's 8 cores while other work held the rest, in
1,763 s for the whole study (1,271 s for the samples and 440 s for stage 8), and the present run
read every deck from the cache. Its sections 1 to 10 equal those of the report that the previous
build committed, made from decks that ran in another checkout (section 11 of the design review
names the runs). One sample case failed its timestep check (NMOS hit on Q_bar at V_NT, 1 of 200). Every
fit agrees with its moments within 1.7% and every direct count lies in its region. The cases on Q
and on Q_bar agree within their sampling error, as the cell's symmetry leads one to expect. The
table gives its fit.

======== ============ ======= ========= ========= ======= ========== ========== ======= ========
Point    Case         Passing Mean (fC) Fitted mu mu (%)  Sigma (fC) Fitted     Sigma   Skewness
                                        (fC)                         sigma (fC) (%)
======== ============ ======= ========= ========= ======= ========== ========== ======= ========
nt       nmos_q       200     2.108     2.116     0.36    0.369      0.369      0.12    0.43
nt       pmos_q       200     15.77     15.82     0.26    1.58       1.59       0.83    0.40
nt       nmos_q_bar   199     2.134     2.144     0.50    0.369      0.375      1.62    0.52
nt       pmos_q_bar   200     15.61     15.62     0.11    1.65       1.64       1.19    0.13
mid      nmos_q       200     4.591     4.6       0.19    0.559      0.56       0.28    0.36
mid      pmos_q       200     38.05     38.12     0.18    2.19       2.2        0.39    0.42
mid      nmos_q_bar   200     4.621     4.631     0.21    0.544      0.548      0.81    0.32
mid      pmos_q_bar   200     37.86     37.89     0.09    2.27       2.25       0.55    0.04
nom      nmos_q       200     7.984     8.001     0.20    0.634      0.637      0.57    0.37
nom      pmos_q       200     56.26     56.34     0.15    2.33       2.35       0.69    0.44
nom      nmos_q_bar   200     8.019     8.032     0.17    0.602      0.602      0.07    0.34
nom      pmos_q_bar   200     56.05     56.1      0.09    2.43       2.42       0.61    0.06
======== ============ ======= ========= ========= ======= ========== ========== ======= ========

The signoff rows ``fit_mu`` and ``fit_sigma`` fit the CI study's samples of each corner's supply
again with the same code and hold the worst disagreement to 5%. The bench leaves out the cases
that ``signoff/pending`` names as fit misses, and it fails where no case is left to judge.

11. Sensitivity coefficients
============================

Stage 8 fits, for each case that the study names, the per-transistor linear models

    Qcrit = K sum(a_i dL_i) + C,    dL_i = (L_i - L_i,drawn) / L_i,drawn

    Qcrit = K sum(b_i dVth_i) + C,  dVth_i in volts of |vth0|

with K the nominal Qcrit of the case, C the fitted intercept and i over the 10 core devices of
section 1, found by role. The dummies and taps get no factor. Each model has its own design, a
two-level fractional factorial 2^(10-5) of resolution IV with the generators F = ABCD, G = ABCE,
H = ABDE, J = ACDE and K = BCDE (32 runs), plus the centre point. Lengths take 85% and 115% of
drawn, and threshold shifts plus and minus 1 sigma_vth0 of each device. sigma_vth0 is the kit's
own, its slope divided by sqrt(L W mult) at the device's geometry, evaluated from the kit's files
at run time: 29.80 mV for the nfet latch (0.21 um by 0.15 um) and 38.42 mV for the pfet latch
(0.14 um by 0.15 um). The fit is ordinary least squares over the 33 points of a design, and a
case with a failed design point gets no coefficients and is a listed miss. Its normal equations
are summed with ``math.fsum``, whose sums are exactly rounded, so the coefficients of the
orthogonal design are the same to the bit on every machine, and a contrast that is exactly 0 is
written as 0 rather than as a rounding residue of either sign.

The restoring device of a case holds the struck node against the strike: its pull-up for an NMOS
hit and its pull-downs, both fingers together, for a PMOS hit. A case with curvature sweeps moves
that device alone over 7 steps, from -3 to +3 sigma_vth0 and from 85% to 115% of its length. The
one-at-a-time check takes the two points of that device at its design levels (plus and minus 15%
of length, plus and minus 1 sigma_vth0), from the sweep or as a pair of their own. Their finite
difference must agree with the fitted K a_i or K b_i, fingers summed, within 10% and with the same
sign, and the weaker device must give the lower Qcrit. A case that misses is listed by name with
both figures and stands in ``signoff/pending``.

Each design of a case is one tt session, so a case is two sessions that run side by side. The
session alters the length (unit-less micrometres) or the ``delvto`` of every core device at each
point, bisects the case as in section 7 from 0.6 and 1.6 times its nominal Qcrit with five moves
and the timestep check, and reads every applied value back after the bisection. An applied
``delvto`` is the value that the instance carries in tt plus the shift with the measured sign,
because a plain replacement would drop a tt offset that some kit devices carry, and the read-back
must equal that sum within 1 nV. A length outside the bound bin is flagged with its side in
``sensitivity_points.csv`` and on the coefficient in ``sensitivity_fit.csv``. Every length
coefficient of the cell is such a coefficient, because the pull-ups' bin holds 0.15 um alone and
115% of the nfets' length lies above their bin. ``sensitivity_oat.csv`` holds the checks. These
are the fitted coefficients. The written coefficient table, ``sensitivity.csv``, holds only the
cases that pass the playback gate of stage 9 (section 12).

The CI study runs the three CI cases, the NMOS hit on Q at V_NT and at V_NOM and the PMOS hit on Q at
V_MID, with the sweeps on the first. The table gives the restoring device of each in run
``sky130_bitcell_ci-cec7c82b``, with the Qcrit change over the design's half range (K a_i x 0.15
and K b_i x sigma_vth0, fingers summed) and the one-at-a-time error.

======== ======== ========= ========= ========== ========= ========== ========= ========
Point    Case     Restoring a_i       Change on  b_i (1/V) Change on  OAT L (%) OAT Vth
                                      L (fC)               Vth (fC)             (%)
======== ======== ========= ========= ========== ========= ========== ========= ========
nt       nmos_q   X9        -0.7836   -0.2481    -2.977    -0.2414    0.74      0.31
nom      nmos_q   X9        -0.6219   -0.7434    -1.088    -0.3332    0.29      1.31
mid      pmos_q   X1, X2    -0.4834   -2.757     -1.627    -1.844     0.00      0.19
======== ======== ========= ========= ========== ========= ========== ========= ========

In every CI case the restoring device dominates, with the opposite pull-up (or, for the PMOS hit,
the opposite pull-up and pull-downs) next, and the access devices, whose wordlines are low, move
Qcrit by less than 0.01 fC. The coefficients of the restoring device are negative on length and on
|vth0|, so a longer or higher-threshold restoring device lowers Qcrit, as Section III of Ding, Luo
and Xie (Impact of Process Variation on Soft Error Vulnerability for Nanometer VLSI Circuits) found
for the device that restores the flip. Over the design's ranges the length factor moves Qcrit more
than the threshold factor in all three cases, which agrees with that paper's finding that gate
length is the most important source, although its threshold range (13% of Vth) is some three
times the 1 sigma_vth0 used here. At V_NT the two are close (0.248 and 0.241 fC). The one-at-a-time
error of the PMOS case on length is below 1e-10 %: a bisected value lies on a grid of the bracket
divided by a power of 2, and the mean differences of that case's design and its pair landed on the
same multiple. The sweep at V_NT is convex in both factors. At drawn length Qcrit lies 1.8% below
the fitted length line, and at +3 sigma_vth0 it lies 4.0% above the fitted threshold line, against
0.3% at +1 sigma, so the linear model holds over the design's range and bends beyond it. Section 11
of the design review gives the time of the stage on 2 cores.

The default study runs all 12 cases with their sweeps (run ``sky130_bitcell-df4ddd33``). Every
one-at-a-time check passes, the largest error being 1.55% (PMOS hit on Q_bar at V_NOM, threshold),
and the length factor moves Qcrit more than the threshold factor in every case. A case on Q_bar
gives the coefficients of its mirror case on Q within the bisection's resolution (the restoring
a_i of the NMOS hits at V_NT are -0.7836 on Q and -0.7834 on Q_bar).

12. Playback
============

Stage 9 judges the fitted models of each sensitivity case on 30 points that the fit never saw, and
writes the coefficient table that the user gets. The points are drawn with numpy's PCG64 from the
study's ``[playback] seed`` and the case's name, so a case draws the same points in every study
that shares the seed. They come in three kinds, each inside the design ranges of section 11.

========== ======= ==================================================================================
Kind       Points  Shifts
========== ======= ==================================================================================
two_level  10      every factor at its design level, plus or minus; a sign vector that is a run of
                   the fractional design is drawn again; the points alternate between the length
                   and the threshold design
uniform    10      every factor uniform between its two design levels, alternating between the
                   designs as above
combined   10      every length and every threshold shift uniform in its range, both at once; the
                   first point keeps its lengths inside their netlist bins (see below)
========== ======= ==================================================================================

A one-design point is predicted by its own model, K sum(a_i dL_i) + C_L or K sum(b_i dVth_i) + C_V.
A combined point adds both sums to one intercept, the mean of C_L and C_V, because both intercepts
estimate the same nominal cell. A point that equals any point of stage 8 (a design run, a centre,
a sweep point or a one-at-a-time point) within 1e-9 of the design step is refused, as is a point
outside the ranges or a repeated one.

Each case runs two tt sessions of 15 points. Every point sets the length and the ``delvto`` of all
10 core devices (the tt ``delvto`` plus the shift with the measured sign, section 2), bisects the
case as in section 7 from 0.85 and 1.15 times its prediction with five moves and the timestep
check, and reads every applied value back. A failed point keeps its status and reason and gets no
value, and its case misses. The error of a point is the magnitude of the prediction less the
direct value, and the gate holds the worst error of a case to the larger of 5% of the direct value
and 0.05 fC. The two bounds meet at 1 fC. A case passes when all 30 points converge and the worst
ratio of error to bound is at most 1.

``sensitivity.csv`` holds the coefficients of every case that passed the gate and both
one-at-a-time checks of section 11, in the columns of ``sensitivity_fit.csv`` with the case's worst
ratio and its number of points. A case that misses is left out, listed in the report with its worst
error and the point that gave it, and named in ``signoff/pending`` as
``onqrit:playback:POINT_CASE`` with that figure until it passes. ``playback.csv`` holds every point
with its kind, both shift vectors, the prediction, the direct value, its uncertainty, the error,
the bound and the ratio.

A second route checks the shifts of one point end to end. The pull-ups' bin holds 0.15 um alone
and the nfets' bin ends at 0.1505 um, so a length point of the design ranges seldom fits a
netlist. The first combined point of each case therefore draws its lengths inside the bins that
the drawn lengths bind, the nfets from 85% of drawn up to 0.1505 um and the pull-ups at drawn,
because a bin narrower than a tenth of the design step keeps its device at drawn. That point of
the first case is bisected again in a deck whose instance lines carry its lengths and whose model
copies carry its shifts in ``vth0`` (``altermod``), with no ``alter`` of a device and no
``delvto``. The shift raises the magnitude of ``vth0``, so it takes the sign of the tt ``vth0``
that stage 2 read, not the ``delvto`` mapping that it checks. The deck reads every copy's ``vth0``
and every length back after the bisection, so a copy shared between instances would show, and the
two values must agree within one resolution step plus e. A miss holds back every case from
``sensitivity.csv``, because every case shifts its devices the same way. ``playback_route.csv``
holds the comparison.

The table gives the worst point of each CI case in run ``sky130_bitcell_ci-cec7c82b``.

======== ======== ======== ========= ========== ========== ========== ======
Point    Case     Worst    Kind      Predicted  Direct     Error (%)  Ratio
                  point              (fC)       (fC)
======== ======== ======== ========= ========== ========== ========== ======
nt       nmos_q   p18      uniform   2.2873     2.2565     1.37       0.273
nom      nmos_q   p18      uniform   7.9998     7.9202     1.01       0.201
mid      pmos_q   p18      uniform   37.939     37.783     0.41       0.082
======== ======== ======== ========= ========== ========== ========== ======

All 90 points converged, and every case passed and is written. The length points are predicted
above their direct values on average (by 0.89% for the uniform length points of the NMOS hit at
V_NT), because Qcrit is convex in length and the model's plane, fitted through the design's
corners, lies above the cell near drawn length (section 11). The threshold points agree within
0.3%, and the combined points, which add both models, within 1.13%. A direct value lies on the
bisection's grid, 0.85 times the prediction plus a multiple of 0.3 times the prediction over a
power of 2, so the errors fall on a grid of about 0.06% and equal errors recur between cases. The
second route at point p20 of the NMOS hit at V_NT, with the nfets at 85.6% to 98.1% of drawn length and
every device shifted, gave 2.11023 fC, the session's value.

The default study (run ``sky130_bitcell-df4ddd33``) judged the 360 points of its 12 cases. All
converged and every case passed, the worst being 2.09% (ratio 0.419) for the NMOS hit on Q_bar at
V_NT, at a combined point, so ``sensitivity.csv`` holds all 12 cases. The error histogram of that
run has 335 of the 360 points within 1% of the direct value and one point from 2% to 3%. Its
second route, at the same point p20 of the NMOS hit on Q at V_NT, agreed exactly.

13. Variance split
==================

Stage 10 splits the Qcrit variance of each split case into a part from the threshold mismatch and a
part from the length spread, as the thesis does in Chapter III.B (Tables 5 to 8) of Impact of
Process Variations on Soft Error Sensitivity of 32-nm VLSI Circuits in Near-Threshold Region, and
pairs the threshold part with the full Monte Carlo of section 9. Each run of a case is one tt
session, so the two run side by side.

============ ================================================================================
Run          Shifts
============ ================================================================================
Vth-only     sample n replays full sample n: the ``vth0`` that the full sample read back from
             each core device's model copy less the tt ``vth0`` of the same instance, which the
             session reads before it moves anything; applied as the instance's tt ``delvto``
             plus the shift through the measured mapping of section 2, and read back
Leff-only    each core device's length drawn from N(0, sigma_L) of its model with PCG64 from
             the study's ``[variance] seed``, the same vectors for every case, set by ``alter``
             and read back
============ ================================================================================

The read-back shift is a change of the signed ``vth0`` and is applied as it is. The b_i of
section 11 are per volt of the magnitude of ``vth0``, so the change of the magnitude that the
cross-check and the bracket read takes the sign of the tt ``vth0``. Sample n of the Vth-only run is
full sample n with its ``tox`` mismatch left out, and with the ``vth0`` mismatch of the taps and
drain-only devices, which the replay does not move. A full sample whose deck failed has no
read-back and lists its Vth-only sample as not run.

sigma_L is read from the kit at run time. The bin that a device binds gives ``lint`` as a constant
plus one ``lint_diff`` term. The process statistics of the kit's section ``mc`` (the study's
``[variance] process_section``) give that term as a coefficient times one process parameter, or as
0, and the parameter's own ``AGAUSS`` gives its standard deviation. Leff is L less twice ``lint``,
so sigma_L is twice the coefficient times that deviation. A kit whose files lack the term, give it
in another form, or give the model a non-zero ``lint_slope`` (a length mismatch that this stage
does not replay) fails.

================================== =========================== ============== ============
Model                              lint_diff in section mc     poly_cd sigma  sigma_L
================================== =========================== ============== ============
sky130_fd_pr__special_nfet_latch   -3.03188e-9 x poly_cd       1.5            9.10 nm
sky130_fd_pr__special_pfet_latch   0.0                         (none)         0
================================== =========================== ============== ============

The kit has no length mismatch for these devices, so applying the nfet's process spread to each
transistor independently is an assumption of the project. The kit gives the pull-ups no length
spread, so they keep their drawn length in the Leff-only run.

Each sample is bisected as in section 7 from 0.85 and 1.15 times the Qcrit that the written
coefficient table of section 12 predicts for its shift vector, with five moves and the timestep
check. A case that the table does not hold starts from 0.6 and 1.6 times its nominal Qcrit, and its
cross-checks are listed as not run with the reason. A failed sample keeps its status and reason and
is left out, and a run with more than 2% failed samples misses.

For each case the stage gives the variance (N - 1) of each run and each one's share of their sum,
the paired ``tox`` effect (the full less the Vth-only Qcrit of the same sample: its mean, standard
deviation and 95% t interval, widened on each side by one resolution step, because the bracket
that starts from the prediction can move a value by less than one step) and the ratio of the full
to the Vth-only variance of the same samples with a paired percentile bootstrap interval of 9,999
resamples (scipy, the study's seed).

Two cross-checks evaluate the written b_i model on the Vth-only shift vectors and the a_i model on
the Leff-only vectors. The standard deviation of the predictions must agree with that of the
simulated values within 20%, and their correlation must be at least 0.8. The replay check bisects
the first Vth-only sample whose restoring device moved ``|vth0|`` by more than 1 sigma (the mean of
a pull-down's two fingers) again, in a tt deck in which every core instance's own model copy has
the full sample's read-back ``vth0`` written by ``altermod``, with no sign conversion and no
``delvto``. The two values must agree within one resolution step plus e. A copy of the product in
which the replay takes the signed change as the change of the magnitude, which mirrors every pfet
shift, fails this check at 1.8 V by more than ten times its bound (``tests/test_variance.py``).
A case that misses any of these stands in ``signoff/pending`` as ``onqrit:variance:POINT_CASE``
with its figures. ``variance_split.csv`` holds one row per case and ``variance_samples.csv`` one
row per run, sample and case, with the shift vector, its source, the prediction, the bracket and
the value.

The tables give the split of the CI case in run ``sky130_bitcell_ci-cec7c82b``, 50 samples per run.

======== ======== ========== ======== ========== ============ ========== ======
Point    Case     Run        Passing  Mean (fC)  Sigma (fC)   Sigma/mu   Share
======== ======== ========== ======== ========== ============ ========== ======
nt       nmos_q   Vth-only   50       2.109      0.281        13.3%      0.987
nt       nmos_q   Leff-only  50       2.121      0.0328       1.55%      0.013
nt       nmos_q   full       50                  0.347
======== ======== ========== ======== ========== ============ ========== ======

=================================== ============================ ==========================
Figure                              Value                        95% interval
=================================== ============================ ==========================
paired tox effect, mean             +0.042 fC (sd 0.234 fC)      -0.030 to +0.114 fC
full over Vth-only variance         1.53                         0.95 to 2.39
Vth-only cross-check                sigma ratio 0.997,           pass
                                    correlation 0.998
Leff-only cross-check               sigma ratio 1.009,           pass
                                    correlation 0.9998
=================================== ============================ ==========================

Threshold mismatch holds 98.7% of the summed variance at V_NT, as the thesis finds on its 32 nm
cell (1.05% against 0.35% sigma/mu for the NMOS hit at 0.50 V). Here the Leff-only spread is
smaller still, because the restoring pull-up of an NMOS hit has no length spread in the kit. The
``tox`` mismatch and its interactions add about half of the Vth-only variance again (ratio 1.53),
with a paired spread of 0.234 fC against a mean that the interval does not tell from zero.

The replay check of this case misses. Its sample s0004 (the pull-up of Q 1.03 sigma weaker, the
other pull-up 1.9 sigma stronger) gave 1.6008 fC in the Vth-only session, and the model-copy deck,
started from the same bracket, ended with the reason ``timestep``: its bisection closed at 1.5860
fC and the reruns at q_lo (1 - e) and q_hi (1 + e) with the finer step did not confirm it. Started
from 0.85 and 1.15 times 1.6 fC instead, both routes give 1.6009375 fC in one-sample decks, so the
two routes agree where both converge. The pull-up's ``|vth0|`` of 0.918 V against a supply of
0.94 V puts this sample where the coarse step decides an upset that the finer step does not. The case stands in
``signoff/pending`` with these figures.

The default study (run ``sky130_bitcell-df4ddd33``) splits all 12 cases with 100 samples per run.
Every sample of both runs converged, and every cross-check passed, with sigma ratios from 0.989 to
1.020 and correlations of at least 0.9966. Eleven replay checks gave the Vth-only value to the last
digit. The twelfth is the NMOS hit on Q at V_NT, whose first sample past 1 sigma is again s0004 and
misses as above. Threshold mismatch holds 98.4% to 98.9% of the summed variance of every NMOS hit
and 67.6% to 87.9% of every PMOS hit, whose restoring pull-downs carry the nfet's length spread, so
Vth variation dominates every case, as the thesis finds, and most at V_NT. The full over the
Vth-only variance runs from 1.33 (PMOS hit on Q_bar at V_NT) to 2.61 (NMOS hit on Q at V_NOM), so
the ``tox`` mismatch weighs more at the higher supply, and every paired interval of its mean holds
zero.

14. Runs
========

Each deck is rendered with ``string.Template`` and run as ``ngspice -b`` in its own folder
``build/runs/KEY``, with ``set num_threads=1``, on a pool of one worker per available core. KEY
hashes the rendered text, the content of every file that the deck reaches through ``.include``
and ``.lib``, the ngspice version and the runner version. Paths in the text under the build
folder, the project folder and ``$PDK_ROOT`` are hashed with a fixed placeholder in place of the
folder, because the included files are hashed by content anyway, so the same deck rendered in two
clones, or against the kit at another place, has one key and one cache. The included files are
hashed in a fixed order, the kit's first and then the rest, each by its name with the placeholder.
An order by absolute path would move every key of a clone whose path sorts before the kit's (a
clone at ``/ci`` against a kit at ``/opt``), which a test of two such clones shows. A run is read
from its ``name = value`` lines. A missing name, an unparsable or non-finite value, an ngspice error line, a
failed ``meas`` or a non-zero exit fails the run, which is recorded as failed and run again next
time. A result taken from the cache is read again from its stored log by the present parser, and a
record, log or data file that no longer reads clean or gives other values is simulated again with
a line that names the run folder and the fault, because the key holds the runner's version but not
its code. A lock on the run folder makes a second process that wants the same run wait and then
read it from the cache. A wall-clock guard of 30 minutes stops a hung process and fails the run.

A study writes its tables, ``manifest.json`` and its corner file under ``build/results/RUN/``, its
cell netlist under ``build/cell/NAME/`` (NAME is the study's name, so that studies of other macros
never share a netlist) and its report to ``build/reports/RUN.md``. RUN is the study name and a hash
of the study file, the code digest, the kit fingerprint and the ngspice release. The code digest
hashes the package's source files alone (its modules, ``decks/*.sp`` and ``schemas/*.json``), so a
stray file in the package moves no run. The kit fingerprint hashes each model file, the macro
netlist, the Liberty file and, for a study that splits the variance, the files of the kit's process
statistics section, by content and by its path relative to ``$PDK_ROOT``, so the same kit at
another place gives the same run. A second study of the same name started on the same build
folder while the first runs fails at once with an error that names the first (its process, study
file and start time), because both would write one cell folder.

The report is a function of the code, the study file and the kit. Run times, cache counts and
netlist loading times change from run to run, so they go to ``build/reports/RUN.times.md`` beside
it, and the stage times to the manifest. Only the CI study names committed outputs, in its
``[publish]`` table: the corner file ``signoff/bitcell.corners.toml`` and the report in
``reports/``. They are copied there only by ``study --publish``, after a whole run whose stages all
passed, which also removes the earlier report of that study from ``reports/``. In CI the study
writes under ``build/`` alone, signoff's ``rebuilt`` check holds the committed report to the one
just built, and ``.ci/run`` fails when the committed files change or the corner file built differs
from the committed one. ``test_published.py`` requires that ``reports/`` holds one report, made by
the present code, study file, kit and ngspice, that the corner file names its run, and that the
README and this datasheet name only runs of the present code. The bench refuses a cell netlist
that signoff's netlist does not reach or whose ``* Source:`` line names another macro.

15. Checks
==========

Each figure that signoff does not simulate again is compared once with a hand value or a second
simulation. The table gives the checks of this release.

======================== ================================================================== ==============
Figure                   Cross-check                                                        Bound
======================== ================================================================== ==============
Qcrit (bisection)        capacitor cell in ``tests/cases/``, Qcrit = 0.9 C VDD              1%
Charge check             peak current scaled by 0.989, 0.991, 1.009 and 1.011               1%
Timestep check           test cell whose Qcrit moves with the step limits, 0.4% and         e = 0.5%
                         0.8% on either side
Constant-current Vth     level-1 nfet and pfet through the table deck, closed form           5 mV
                         VTO + sqrt(2 x 100 nA / KP); kit latches at 10 mV against the
                         1 mV single-sweep deck                                             0.1 mV
Max-gm Vth               level-1 nfet and pfet, VTO; two gm peaks of unequal height in      5 mV
                         both orders
gmin check               off currents 0.99% and 1.01% apart, both orders; a device whose    1%
                         off current is gmin x Vds fails every off point
Id look-up               direct ngspice operating point at (0.95 V, 0.555 V) and in the     0.05%
                         last interval (1.75 V, 1.795 V), nfet latch, 25 C;
                         every point of the 10 mV Id-Vg sweeps, nfet and pfet latch         7%
Look-up interpolation    tables whose corners all differ (bilinear in Vth and in ln|Id|),   exact
                         off the grid in both axes and in the last interval
Vth spread               a hand table in both orders, flagged rows left out                 exact
Length through alter     nfet at 0.14 um by alter against a netlist length of 0.14 um       1e-5
Supply points            recomputed from the Vth values in the corner file's header         exact
Write delays             write deck against the strike deck's own write at 1.8 V            2%, write-1
                                                                                            above write-0
tau_r fit                exact exponential crossings, and bends just inside and past        0.05 in ln
                         the residual bound
Window and doublings     stall cell whose pair moves until a set time, just inside and      0, 1, 2
                         just past each second reading                                      doublings
Window at V_NT           Qcrit with the window doubled, and probes within 0.002% of         resolution
                         Qcrit decided with the normal window                               plus e
delvto route             |Vth| of the nfet and pfet latch under delvto of plus and minus    0.1 mV, and
                         30 mV against the model copy's vth0 moved alike; route errors      current falls
                         just inside and past the bound                                     with |vth0|
tt delvto offset         stand-in latch models in ``tests/cases/`` whose tt instances       1 nV
                         carry -10.3 and +7.1 mV: the applied value is the offset plus
                         the shift, and a plain replacement fails the read-back
Design                   every main effect against every other column and every             no alias
                         two-factor interaction; F = AB and a repeated generator fail
Sensitivity fit          a linear function of the 10 factors on the design, and the         1e-12, and 4
                         same with noise of 0.01 fC                                         standard errors
One-at-a-time check      differences 9.9% and 10.1% from the fit on both sides, and the     10%
                         pair in both orders (sign turned)
sigma_vth0               the kit's slope over sqrt(L W) by hand, both latch models          exact
Hold and upset peaks     series cell in ``tests/cases/`` (1 fF, 2 MOhm, 1 fF), closed-form  1% of VDD
                         peak of the two-capacitor network, both hits; lone capacitor,
                         V0 -/+ q/C
Junction current         drain junction of the pfet latch with no areas at 0.6 V and        2%
                         0.765 V forward, 1e-14 A exp(V / (nj Vt))
Legacy model name        kit's wrapper of ``special_pfet_pass`` read on every test run;     resolution
                         nominal deck at 1.8 V on the 1rw1r_32x256 cell against the         plus e
                         default cell
Sample seeds             one seed run twice, and from the cache; two seeds read back        equal, and
                         ``vth0`` and ``tox`` of every device from ngspice                  every drawing
                                                                                            device differs
Sample write delays      the write deck run alone with the same section and seed, 1.8 V     2%, write-1
                                                                                            above write-0
Hold leakage             device-table off currents at the same biases and gmin, taps and    25%
                         the junctions of the devices at Vds = 0 included, against the
                         nominal cell at the three supplies, both states; a hand sum on
                         made-up rows                                                       exact
gmin rerun               figures 0.99% and 1.01% apart, both sides                          1%
Direct rule              charges just inside and past each end of the widened bracket,      e = 0.5%
                         every outcome
Moments                  a hand table of five values and its mirror                         exact
Failed share             2 of 100 and 1 of 50 pass, 3 of 100 and 2 of 99 miss               2%
Fit                      seeded Gaussian draws of 100, eight seeds; a hand table of upper   3.4%, exact
                         ends for P(Q); fits 4.99% and 5.01% off, both figures and sides    5%
Binomial region          P = 1e-3 and 0.5 in 100 trials, edges against scipy's tails; a     0.03% per
                         count at the upper edge and one past it                            point
z of the sample bench    the study's spread scaled by 2 and by 0.5                          z spread x 0.5
                                                                                            and x 2
Playback points          a run of the design and the centre refused, and shifts half and    1e-9 of the
                         twice the tolerance off a run and off a design level               step
Playback model           two devices by hand: length alone, threshold alone and both        1e-12 fC
                         with the mean intercept
Playback gate            errors 0.0999 and 0.1001 fC at 2 fC, 0.0499 and 0.0501 fC at       5% or
                         0.9 and 0.5 fC, both signs; unequal ratios in both orders           0.05 fC
Playback bench           a two-point table by hand, both orders                             1e-12
Second route             one playback point with lengths on the instance lines and          resolution
                         vth0 in each model copy, against its session value; a mirrored     plus e
                         shift and a wrong copy fail the read-back
sigma_L                  the kit's lint_diff of both latch models by hand (2 x 3.03188 nm   exact
                         x 1.5, and 0); a missing, quadratic or constant-less term and a
                         non-zero lint_slope fail
Vth-only replay          every shift at zero against the nominal Qcrit at 1.8 V; one        resolution,
                         sample against its read-back vth0 in each model copy; the copy     and
                         with the pfet shift mirrored must miss by over ten bounds          resolution
                                                                                            plus e
Paired tox effect        a hand pair of columns with differences 0.1 and 0.2 (mean 0.15,    1e-6 fC
                         t interval by hand), both orders
Variance ratio           full = 2 x Vth-only + c, ratio 4 in every resample, both orders;   1e-9
                         independent noise of ratio 2 inside its interval
Split cross-checks       sigma ratios 1.1999, 1.2001, 0.8001 and 0.7999; correlations       20%, 0.8
                         0.8001 and 0.7999; the dominant b_i turned
Split failed share       1 and 2 failed of 50                                               2%
Replay choice            unequal shifts in both orders, fingers by their mean               exact
======================== ================================================================== ==============

The signoff rows ``charge``, ``converged`` and ``symmetry`` judge the strike bench at each of the
three corners of ``signoff/bitcell.corners.toml``. The bench measures the write figures and tau_r
at its corner with the write deck before the strike deck, so that a copy of the project with a
planted fault needs no study run. Three planted faults (reversed strike polarity, peak current
scaled by 1000, the pull-downs of Q at twice their length) must each fail their row.

Four more rows read the CI study's tables, which the benches find through the run named in the
committed corner file. ``rising`` takes the least rise of the mean Qcrit from one supply to the
next over the cases of each polarity, at least 0 fC, once for all corners. ``fit_mu`` and
``fit_sigma`` fit the samples of each corner's supply again (section 10). ``independent_mean`` and
``independent_sigma`` run 60 samples of signoff's own mismatch draw at the V_NOM corner alone,
because signoff draws at every typical corner and all three are typical. Each sample runs the NMOS
hit on Q with its bracket at 0.6 and 1.6 times the nominal Qcrit and the window of the study's write
table, in one parse, and prints z = (Qcrit - m) / s, where m and s are the mean and standard
deviation of the study's passing samples of that case from the product's moments code. The mean
of z must lie from -0.5 to 0.5 and its standard deviation from 0.71 to 1.41. A sample whose
bisection fails prints no z and fails both rows. The planted fault ``fit_swap`` exchanges mu and
sigma in the values that the fit returns and must fail both fit rows.

The row ``playback`` reads the CI study's ``playback.csv`` and ``sensitivity.csv`` at each corner,
predicts every point of the corner's cases again with the product's model code from the written
table, and prints the worst ratio of error to bound, which must be at most 1. A case that the
pending list names under ``onqrit:playback`` is left out. A case that is neither written nor named,
a failed point of a judged case, a garbled shift entry and a corner with no case to judge fail the
bench. The locked limits hold no playback row, so the row stands in ``signoff/bitcell.toml`` with
the specification's limit.

16. Hazards
===========

Four ngspice behaviours shape the decks. A vector made by ``let`` after an analysis lives in that
analysis's plot, so the run state is declared before the first transient, in the const plot.
``ddt()`` in a B source acted in the first transient of a session only, so the timestep test cell
senses its edge current through a capacitor. A ``meas`` result carries 7 significant digits,
which bounds the resolution of the charge check at about 1e-6. A ``meas ... at=`` on the last point
of a transient fails as out of interval, which the floor on the window's logarithm avoids.
