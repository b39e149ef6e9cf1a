* ----------------------------------------------------------------------------
* sample_supply.sp  Every measurement of one sample at one supply
* ----------------------------------------------------------------------------

* Supply $point, $vdd V
alter @vsupply[dc] = $vdd
$fixed_ports
alter @$wordline[pwl] = [ $strike_wordline ]
alter @vbreak[pulse] = [ 0 1 $t0 $break_step $break_step $break_step $break_period $break_count ]
alter @istrike_nmos_a[exp] = [ 0 0 $t0 $tau_b $t0 $tau_a ]
alter @istrike_pmos_a[exp] = [ 0 0 $t0 $tau_b $t0 $tau_a ]
alter @istrike_nmos_b[exp] = [ 0 0 $t0 $tau_b $t0 $tau_a ]
alter @istrike_pmos_b[exp] = [ 0 0 $t0 $tau_b $t0 $tau_a ]
let max_step = $max_step
let ceiling = $ceiling
let ceiling_train = $ceiling_train
alter @vceil[pulse] = [ $ceiling_off ]
$write_delays
$cases
$direct
$leakage
