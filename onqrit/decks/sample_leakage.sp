* ----------------------------------------------------------------------------
* sample_leakage.sp  Hold leakage of one stored state
* ----------------------------------------------------------------------------

* Hold leakage $name: every bitline at VDD, every wordline at 0, both
* storage nodes held at the rails of the state through the closed hold
* switches. The hold sources carry the current that the restoring devices
* would, so the power of every source counts.
$bitlines_high
alter @$wordline[pwl] = [ 0 0 1 0 ]
alter @vhold_a[dc] = $hold_a
alter @vhold_b[dc] = $hold_b
alter @vhold[dc] = 1

* Total and core at the first gmin, core and total again at the rerun's
option gmin=$gmin
op
let pair_held = $sign * (v($node_a) - v($node_b))
let leak_total = -($power)
let pair_$name = pair_held
let total_18_$name = leak_total
print pair_$name total_18_$name
destroy all
$taps_off
op
let leak_core = -($power)
let core_18_$name = leak_core
print core_18_$name
destroy all
option gmin=$gmin_rerun
op
let leak_core = -($power)
let core_19_$name = leak_core
print core_19_$name
destroy all
$taps_on
op
let pair_held = $sign * (v($node_a) - v($node_b))
let leak_total = -($power)
let pair_19_$name = pair_held
let total_19_$name = leak_total
print pair_19_$name total_19_$name
destroy all

* Transient settings back
option gmin=$transient_gmin
alter @vhold[dc] = 0
alter @vhold_a[dc] = 0
alter @vhold_b[dc] = 0
$bitlines_back
