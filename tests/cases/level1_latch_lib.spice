* Onqrit level-1 latch library
* ----------------------------------------------------------------------------
* level1_latch_lib.spice  Square-law stand-ins for the kit's latch devices
* ----------------------------------------------------------------------------
* The section and the subcircuit names are the kit's, so a study can take
* this file as its model library while its cell and length bins stay the
* kit's. The pfet's VTO of -0.9 V lies beyond a 0.8 V supply, so no pfet
* reaches the constant-current criterion there.
.lib tt
.option scale=1e-6

.subckt sky130_fd_pr__special_nfet_latch d g s b w=1 l=1
msky130_fd_pr__special_nfet_latch d g s b onqrit_latch_nfet w={w} l={l}
.ends

.subckt sky130_fd_pr__special_pfet_latch d g s b w=1 l=1
msky130_fd_pr__special_pfet_latch d g s b onqrit_latch_pfet w={w} l={l}
.ends

.model onqrit_latch_nfet nmos level=1 vto=0.5  kp=50u lambda=0 tnom=25
.model onqrit_latch_pfet pmos level=1 vto=-0.9 kp=35u lambda=0 tnom=25
.endl tt
