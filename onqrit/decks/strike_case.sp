* ----------------------------------------------------------------------------
* strike_case.sp  Bisection of the critical charge of one case
* ----------------------------------------------------------------------------

* Case $case
alter @$write_struck[pwl] = [ 0 $write_struck_v 1 $write_struck_v ]
alter @$write_other[pwl] = [ 0 $write_other_v 1 $write_other_v ]
let q_lo = $q_lo
let q_hi = $q_hi
let lo_known = 0
let moves_hi = 0
let moves_lo = 0
let halvings = 0
let span = 0
let transients = 0
let doublings = 0
let stretch = 1
let reruns = 0
let deepest = 0
let charge_worst = 0
let hold_measured = 0
let upset_measured = 0
let status = 0
let phase = 1

* Phases: 1 upper end, 2 lower end, 3 halving, 4 and 5 timestep check, 6 done
while phase lt 6

  * Resolution of the present upper end
  let resolution = q_hi * $resolution_rel
  if resolution lt $resolution_abs
    let resolution = $resolution_abs
  end

  * Stop on resolution or the step limit
  if phase eq 3
    if halvings eq 0
      let span = q_hi - q_lo
    end
    if (q_hi - q_lo) lt resolution
      let phase = 4
    else
      if halvings ge $step_limit
        let status = $status_steps
        let phase = 6
      end
    end
  end

  if phase lt 6
    if phase eq 1
      let q = q_hi
    end
    if phase eq 2
      let q = q_lo
    end
    if phase eq 3
      let q = (q_lo + q_hi) / 2
    end
    if phase eq 4
      let q = q_lo * (1 - $margin)
    end
    if phase eq 5
      let q = q_hi * (1 + $margin)
    end

    * Halve every timestep limit for the timestep check
    if phase eq 4
      let max_step = $max_step / 2
      let ceiling = $ceiling / 2
      alter @vbreak[pulse] = [ 0 1 $t0 $half_break_step $half_break_step $half_break_step $half_break_period $half_break_count ]
    end

    * Window from tau_r: one resolution step leaves dv on the node, which
    * regeneration takes ln(0.8 VDD / dv) tau_r to grow to the flip level.
    * The logarithm is held at 1 or more, so that a coarse step far from
    * Qcrit still leaves time after the strike for the second reading.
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

    * Strike with the requested charge
    let i0 = q * $amps_per_coulomb
    alter @$strike_source[exp] = [ 0 $$&i0 $t0 $tau_b $t0 $tau_a ]
    tran $print_step $$&stop_time 0 $$&max_step
    let transients = transients + 1

    * Charge delivered against charge requested
    meas tran charge_sensed integ i($sense_source) from=0 to=$$&stop_time
    let charge_error = 100 * abs(charge_sensed - q) / q
    if charge_error gt charge_worst
      let charge_worst = charge_error
    end

    * Upset predicate on the pair, sign chosen so that the stored state is positive
    let pair = $sign * (v($node) - v($other_node))
    let pair_end = pair[length(time) - 1]
    meas tran node_prev find v($node) at=$$&check_time
    meas tran other_prev find v($other_node) at=$$&check_time
    let pair_prev = $sign * (node_prev - other_prev)
    let crossed = vecmin($sign * (v($node) - $half_vdd) + (time lt $t0) * 10) lt 0
    let upset = crossed and (pair_end le -$flip_level)
    let settled = (pair_end ge $flip_level) or (abs(pair_end - pair_prev) le $move_level)

    * Hit-side peak of the struck node in each timestep rerun
    if phase eq 4
      meas tran node_peak $peak v($node) from=$t0 to=$$&stop_time
      let hold_peak = node_peak
      let hold_measured = 1
    end
    if phase eq 5
      meas tran node_peak $peak v($node) from=$t0 to=$$&stop_time
      let upset_peak = node_peak
      let upset_measured = 1
    end
    destroy all

    if charge_error gt $charge_bound
      let status = $status_charge
      let phase = 6
    end

    * A pair still moving is run again with the window doubled
    let moving = not upset and not settled and phase lt 6
    if moving and doublings lt $doubling_limit
      let doublings = doublings + 1
      let stretch = stretch * 2
      let reruns = reruns + 1
      if doublings gt deepest
        let deepest = doublings
      end
    else
      let doublings = 0
      let stretch = 1
      if moving
        let status = $status_unsettled
        let phase = 6
      end

      * Next step
      if phase eq 5
        let ts_hi_upset = upset
        let phase = 6
        if ts_lo_upset or not ts_hi_upset
          let status = $status_timestep
        end
      end
      if phase eq 4
        let ts_lo_upset = upset
        let phase = 5
      end
      if phase eq 3
        if upset
          let q_hi = q
        else
          let q_lo = q
        end
        let halvings = halvings + 1
      end
      if phase eq 2
        if upset
          if moves_lo ge $move_limit
            let status = $status_floor
            let phase = 6
          else
            let q_hi = q_lo
            let q_lo = q_lo / 2
            let moves_lo = moves_lo + 1
          end
        else
          let phase = 3
        end
      end
      if phase eq 1
        if upset
          if lo_known
            let phase = 3
          else
            let phase = 2
          end
        else
          if moves_hi ge $move_limit
            let status = $status_ceiling
            let phase = 6
          else
            let q_lo = q_hi
            let lo_known = 1
            let q_hi = q_hi * 2
            let moves_hi = moves_hi + 1
          end
        end
      end
    end
  end
end

* Restore the timestep limits
let max_step = $max_step
let ceiling = $ceiling
alter @vceil[pulse] = [ $ceiling_off ]
alter @vbreak[pulse] = [ 0 1 $t0 $break_step $break_step $break_step $break_period $break_count ]
alter @$strike_source[exp] = [ 0 0 $t0 $tau_b $t0 $tau_a ]

* Results of case $case
let qcrit = (q_lo + q_hi) / 2
let qcrit_$case = qcrit
let q_lo_$case = q_lo
let q_hi_$case = q_hi
let status_$case = status
let transients_$case = transients
let reruns_$case = reruns
let deepest_$case = deepest
let moves_$case = moves_hi + moves_lo
let halvings_$case = halvings
let span_$case = span
let charge_error_$case = charge_worst
print qcrit_$case q_lo_$case q_hi_$case status_$case transients_$case reruns_$case deepest_$case
print moves_$case halvings_$case span_$case charge_error_$case

* A case that failed before a timestep rerun prints no peak of that rerun
if hold_measured
  let hold_peak_$case = hold_peak
  print hold_peak_$case
end
if upset_measured
  let upset_peak_$case = upset_peak
  print upset_peak_$case
end
