* Onqrit junction probe deck
* ----------------------------------------------------------------------------
* junction_probe.sp  Drain junction of a pfet latch with no areas
* ----------------------------------------------------------------------------
$models
.temp 25

* Gate, source and body on the supply, drain lifted above it
Vsupply vdd 0 1.8
Vdrain d 0 1.8
Xdut d vdd vdd vdd sky130_fd_pr__special_pfet_latch w=0.14 l=0.15

.control
set num_threads=1
set numdgt=12
$probes
.endc
.end
