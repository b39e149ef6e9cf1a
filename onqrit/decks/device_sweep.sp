* Onqrit device sweep deck
* ----------------------------------------------------------------------------
* device_sweep.sp  Id-Vg sweep and constant-current Vth of one device
* ----------------------------------------------------------------------------
$models
.temp $temp_c
.options gmin=$gmin

* Source and body on ground. A pfet is mirrored, with drain and gate driven
* below ground, so both kinds are read as magnitudes.
Vds d 0 $vds
Vgs g 0 0
Xdut d g 0 0 $subckt w=$w l=$l

.control
set num_threads=1
set numdgt=12
$length_alter
* The sweep runs one step past the supply so that a point at the supply
* itself lies inside the interval that meas interpolates over.
dc vgs 0 $vgs_stop $vgs_step
let id_abs = abs(i(vds))

* Constant-current Vth, where the sweep reaches the current
let id_top = vecmax(id_abs)
print id_top
if id_top gt $target_current
  meas dc vth_cross when id_abs=$target_current
  let vth_v = abs(vth_cross)
  print vth_v
end
$points
* Length read back after the sweep, because @dev[l] reads 0 before the first
* analysis
let length_dut = @$device[l]
print length_dut
.endc
.end
