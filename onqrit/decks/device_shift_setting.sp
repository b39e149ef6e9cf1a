* ----------------------------------------------------------------------------
* device_shift_setting.sp  One threshold setting and its Id-Vg sweep
* ----------------------------------------------------------------------------

* Setting $name
let applied = ${base} + $offset
$alter $target = applied
dc vgs 0 $vgs_stop $vgs_step
let id_abs = abs(i(vds))
let id_top = vecmax(id_abs)
if id_top gt $target_current
  meas dc vth_cross when id_abs=$target_current
  let vth_$name = abs(vth_cross)
  print vth_$name
end
meas dc id_at_top find id_abs at=$vgs_top
let id_$name = id_at_top
let read_$name = $target
print id_$name read_$name
destroy all
let applied = ${base}
$alter $target = applied
