* Onqrit device table deck
* ----------------------------------------------------------------------------
* device_table.sp  Id-Vg and Id-Vd tables of one model at one temperature
* ----------------------------------------------------------------------------
$models
.temp $temp_c
.options gmin=$gmin

* abstol lies far below the smallest off current. At the default of 1 pA,
* ngspice accepts a drain sweep point of a few fA before it has converged, and
* the off currents then depend on the sweep path by up to 15%.
.options abstol=$abstol

* One instance per device group, each on its own drain and gate sources, so
* that each is measured alone. Source and body on ground. A pfet is mirrored,
* with drain and gate driven below ground, so both kinds read as magnitudes.
$instances

.control
set num_threads=1
set numdgt=12
set wr_vecnames
set wr_singlescale

* A length is read back after the first analysis that follows its alter,
* because @dev[l] reads 0 before the first analysis of the session. The off
* currents (|Vgs| = 0, |Vds| > 0) run again at gmin $gmin_check. Points at
* |Vds| = 0 carry no current by symmetry and are not off currents.

$sweeps
.endc
.end
