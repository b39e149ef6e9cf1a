* Onqrit strike deck
* ----------------------------------------------------------------------------
* strike.sp  Critical charge of one bitcell at one supply
* ----------------------------------------------------------------------------
$models
.include "$netlist"
.temp $temp_c
.options reltol=$reltol

* Supply and ports
Vsupply vdd 0 $vdd
$port_sources
Xcell $port_nets $cell

* Strike branches, each a sense source in series with the strike source.
* An NMOS hit takes charge from a node that stores 1 to ground, a PMOS hit
* brings charge from the supply into a node that stores 0.
Vsense_nmos_a $node_a stk_nmos_a 0
Istrike_nmos_a stk_nmos_a 0 exp(0 0 $t0 $tau_b $t0 $tau_a)
Vsense_pmos_a vdd stk_pmos_a 0
Istrike_pmos_a stk_pmos_a $node_a exp(0 0 $t0 $tau_b $t0 $tau_a)
Vsense_nmos_b $node_b stk_nmos_b 0
Istrike_nmos_b stk_nmos_b 0 exp(0 0 $t0 $tau_b $t0 $tau_a)
Vsense_pmos_b vdd stk_pmos_b 0
Istrike_pmos_b stk_pmos_b $node_b exp(0 0 $t0 $tau_b $t0 $tau_a)

* Breakpoints every tau_b/10 while the strike current flows
Vbreak brk 0 pulse(0 1 $t0 $break_step $break_step $break_step $break_period $break_count)
Rbreak brk 0 1k

* Breakpoints every ceiling step after the strike, laid before each
* transient where the supply holds its ceiling this way
Vceil ceil 0 pulse($ceiling_off)
Rceil ceil 0 1k

.control
set num_threads=1
set numdgt=12
rusage netloadtime

* Run state, declared before the first analysis so that it lives in the
* const plot and survives every transient
let q = 0
let q_lo = 0
let q_hi = 0
let resolution = 0
let i0 = 0
let phase = 0
let status = 0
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
let growth = 0
let settle = 0
let stop_time = 0
let check_time = 0
let upset = 0
let settled = 0
let moving = 0
let charge_error = 0
let charge_worst = 0
let ts_lo_upset = 0
let ts_hi_upset = 0
let hold_peak = 0
let upset_peak = 0
let hold_measured = 0
let upset_measured = 0
let max_step = $max_step
let ceiling = $ceiling
let ceiling_period = 0
let ceiling_count = 0
let ceiling_train = $ceiling_train
let qcrit = 0
let write0_delay = 0
let write1_delay = 0
$length_overrides
$write_delays
$cases
$length_readback
.endc
.end
