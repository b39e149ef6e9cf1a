* Onqrit delvto offset library
* ----------------------------------------------------------------------------
* delvto_offset_lib.spice  Latch stand-ins whose tt instances carry delvto
* ----------------------------------------------------------------------------
* The subcircuit names are the kit's latch devices, and each tt instance
* carries a delvto offset as some kit devices do in tt (a 0.42 um
* pfet_01v8_hvt carries -10.3 mV). The models are BSIM3 with the defaults
* of ngspice apart from vth0 and tox, because a level-1 device takes no
* delvto. The vth0 of each model copy carries a mismatch term of the kit's
* form, so that the mismatch route reads as the kit's.
.lib tt
.option scale=1e-6
.param MC_MM_SWITCH=0
.param onqrit_test_nfet__vth0_slope=5e-3
.param onqrit_test_pfet__vth0_slope=6e-3

.subckt sky130_fd_pr__special_nfet_latch d g s b w=1 l=1 mult=1
msky130_fd_pr__special_nfet_latch d g s b sky130_fd_pr__special_nfet_latch__model w={w} l={l} delvto=-0.0103
.model sky130_fd_pr__special_nfet_latch__model.0 nmos level=49 version=3.2 lmin=0.1e-6 lmax=0.2e-6 wmin=0.1e-6 wmax=1e-6
+ vth0={0.5+MC_MM_SWITCH*AGAUSS(0,1.0,1)*(onqrit_test_nfet__vth0_slope/sqrt(l*w*mult))} tox=4.1e-9
.ends

.subckt sky130_fd_pr__special_pfet_latch d g s b w=1 l=1 mult=1
msky130_fd_pr__special_pfet_latch d g s b sky130_fd_pr__special_pfet_latch__model w={w} l={l} delvto=0.0071
.model sky130_fd_pr__special_pfet_latch__model.0 pmos level=49 version=3.2 lmin=0.1e-6 lmax=0.2e-6 wmin=0.1e-6 wmax=1e-6
+ vth0={-0.6+MC_MM_SWITCH*AGAUSS(0,1.0,1)*((onqrit_test_pfet__vth0_slope/sqrt(l*w*mult)))} tox=4.1e-9
.ends
.endl tt
