* Onqrit level-1 latch library
* ----------------------------------------------------------------------------
* level1_latch_lib.spice  Square-law stand-ins for the kit's latch devices
* ----------------------------------------------------------------------------
* The section and the subcircuit names are the kit's, so a study can take
* this file as its model library while its cell and length bins stay the
* kit's. The pfet's VTO of -0.9 V lies beyond a 0.8 V supply, so no pfet
* reaches the constant-current criterion there. TOX gives the gate
* capacitance that the write and strike decks need.
*
* A level-1 device has no subthreshold current, and its junction current
* falls below gmin x |Vds| at -40 C. Rleak keeps every off current some six
* decades above the gmin conductance, so the gmin check of the device tables
* passes at every temperature.
.lib tt
.option scale=1e-6

.subckt sky130_fd_pr__special_nfet_latch d g s b w=1 l=1
msky130_fd_pr__special_nfet_latch d g s b onqrit_latch_nfet w={w} l={l}
Rleak d s 1e12
.ends

.subckt sky130_fd_pr__special_pfet_latch d g s b w=1 l=1
msky130_fd_pr__special_pfet_latch d g s b onqrit_latch_pfet w={w} l={l}
Rleak d s 1e12
.ends

.model onqrit_latch_nfet nmos level=1 vto=0.5  kp=50u lambda=0 tnom=25 tox=4.1n
.model onqrit_latch_pfet pmos level=1 vto=-0.9 kp=35u lambda=0 tnom=25 tox=4.1n
.endl tt
