* ----------------------------------------------------------------------------
* sample_direct.sp  One direct strike at a fixed charge
* ----------------------------------------------------------------------------

* Direct strike $name, NMOS hit on the first node at $charge C
alter @$write_struck[pwl] = [ 0 $vdd 1 $vdd ]
alter @$write_other[pwl] = [ 0 0 1 0 ]
let q = $charge
let resolution = q * $resolution_rel
if resolution lt $resolution_abs
  let resolution = $resolution_abs
end
let doublings = 0
let stretch = 1
let transients = 0
let charge_worst = 0
let direct_done = 0
let direct = 0
while direct_done eq 0
  let growth = ln($flip_level * $node_cap / resolution)
  if growth lt 1
    let growth = 1
  end
  let settle = $window_margin * $tau_r * growth
  let stop_time = $t0 + ($strike_time + settle) * $window_scale * stretch
  let check_time = stop_time - (stop_time - $strike_end) / 4

  * Ceiling after the strike, as breakpoints to the end of the window
  if ceiling_train
    let ceiling_period = 4 * ceiling
    let ceiling_count = floor((stop_time - $strike_end) / ceiling_period) + 1
    alter @vceil[pulse] = [ 0 1 $strike_end $$&ceiling $$&ceiling $$&ceiling $$&ceiling_period $$&ceiling_count ]
  end
  let i0 = q * $amps_per_coulomb
  alter @istrike_nmos_a[exp] = [ 0 $$&i0 $t0 $tau_b $t0 $tau_a ]
  tran $print_step $$&stop_time 0 $$&max_step
  let transients = transients + 1

  meas tran charge_sensed integ i(vsense_nmos_a) from=0 to=$$&stop_time
  let charge_error = 100 * abs(charge_sensed - q) / q
  if charge_error gt charge_worst
    let charge_worst = charge_error
  end

  let pair = v($node) - v($other_node)
  let pair_end = pair[length(time) - 1]
  meas tran node_prev find v($node) at=$$&check_time
  meas tran other_prev find v($other_node) at=$$&check_time
  let pair_prev = node_prev - other_prev
  let crossed = vecmin(v($node) - $half_vdd + (time lt $t0) * 10) lt 0
  let upset = crossed and (pair_end le -$flip_level)
  let settled = (pair_end ge $flip_level) or (abs(pair_end - pair_prev) le $move_level)
  destroy all

  * Outcome: 1 upset, 0 held, 2 still moving at the last window
  let moving = not upset and not settled
  if moving and doublings lt $doubling_limit
    let doublings = doublings + 1
    let stretch = stretch * 2
  else
    let direct_done = 1
    if upset
      let direct = 1
    end
    if moving
      let direct = 2
    end
  end
end
alter @istrike_nmos_a[exp] = [ 0 0 $t0 $tau_b $t0 $tau_a ]
alter @vceil[pulse] = [ $ceiling_off ]
let direct_$name = direct
let direct_transients_$name = transients
let direct_charge_error_$name = charge_worst
print direct_$name direct_transients_$name direct_charge_error_$name
