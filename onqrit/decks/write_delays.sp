* ----------------------------------------------------------------------------
* write_delays.sp  Write-0 and write-1 delays from the opposite state
* ----------------------------------------------------------------------------

* Write 1 on the first node, then write 0 and write 1
alter @$wordline[pwl] = [ $write_wordline ]
alter @$bitline_a[pwl] = [ $write_bitline_a ]
alter @$bitline_b[pwl] = [ $write_bitline_b ]
tran $write_step $write_stop 0 $write_step

* Wordline rise through VDD/2 to the node through VDD/2
meas tran wordline_0 when v($wordline_net)=$half_vdd rise=2
meas tran node_0 when v($node_a)=$half_vdd fall=1 from=$$&wordline_0
meas tran wordline_1 when v($wordline_net)=$half_vdd rise=3
meas tran node_1 when v($node_a)=$half_vdd rise=1 from=$$&wordline_1
let write0_delay$suffix = node_0 - wordline_0
let write1_delay$suffix = node_1 - wordline_1
print write0_delay$suffix write1_delay$suffix
destroy all

* Wordline and bitlines as before
alter @$wordline[pwl] = [ $base_wordline ]
alter @$bitline_a[pwl] = [ 0 0 1 0 ]
alter @$bitline_b[pwl] = [ 0 0 1 0 ]
