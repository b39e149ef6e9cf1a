* Onqrit write deck
* ----------------------------------------------------------------------------
* write.sp  Write delays, node capacitance and tau_r at one supply
* ----------------------------------------------------------------------------
$models
.include "$netlist"
.temp $temp_c
.options reltol=$reltol

* Supply and ports
Vsupply vdd 0 $vdd
$port_sources
Xcell $port_nets $cell

* Probe of the node capacitance, dc 0 so that no transient sees it
Iprobe 0 $node_a dc 0 ac 1

* Tie of the two nodes, closed for the operating point, so that it finds the
* balance point and not a stored state
Stie $node_a $node_b tie 0 hold_switch
Vtie tie 0 pwl(0 1 1 1)

* Hold of both nodes near the balance point, opened at t_release
Vhold_a hold_a 0 0
Shold_a $node_a hold_a release 0 hold_switch
Vhold_b hold_b 0 0
Shold_b $node_b hold_b release 0 hold_switch
Vrelease release 0 pwl(0 0 1 0)
.model hold_switch sw vt=0.5 vh=0 ron=1 roff=1e18

.control
set num_threads=1
set numdgt=12
rusage netloadtime
let balance_v = 0
let balance_b_v = 0
let node_cap = 0
let write0_delay = 0
let write1_delay = 0
let hold_a = 0
let hold_b = 0
let release_stop = $release_stop
let release_step = $release_step
let release_tries = 0
let grown = 0

* Balance point, with the nodes tied
op
let balance_v = v($node_a)
let balance_b_v = v($node_b)
print balance_v balance_b_v
destroy all

* Node capacitance, with both nodes held at the balance point and the tie
* open. The holds add only to the real part of the input admittance.
alter @vhold_a[dc] = $$&balance_v
alter @vhold_b[dc] = $$&balance_b_v
alter @vrelease[pwl] = [ 0 1 1 1 ]
alter @vtie[pwl] = [ 0 0 1 0 ]
ac lin 1 $probe_freq $probe_freq
let node_cap = imag(1 / v($node_a)) / (2 * pi * $probe_freq)
print node_cap
destroy all
alter @vrelease[pwl] = [ 0 0 1 0 ]

$write_delays

* Release from the balance point with 1 mV between the nodes. tau_r is not
* known yet, so the transient grows tenfold, with its step, until the pair
* has passed the last growth level.
let hold_a = balance_v + $half_offset
let hold_b = balance_b_v - $half_offset
alter @vhold_a[dc] = $$&hold_a
alter @vhold_b[dc] = $$&hold_b
alter @vrelease[pwl] = [ 0 1 $release 1 $release_end 0 ]
while grown eq 0 and release_tries lt $release_limit
  tran $$&release_step $$&release_stop 0 $$&release_step
  let release_tries = release_tries + 1
  let pair = abs(v($node_a) - v($node_b) - (balance_v - balance_b_v))
  if vecmax(pair) gt $grown_level
    let grown = 1
$growth
  else
    let release_stop = release_stop * 10
    let release_step = release_step * 10
  end
  destroy all
end
print grown
.endc
.end
