* Onqrit level-1 test device without junction leakage
* ----------------------------------------------------------------------------
* level1_no_leakage.sp  Square-law nfet whose off current is gmin x Vds
* ----------------------------------------------------------------------------
* The junction saturation current is zero, and a level-1 device has no
* subthreshold current, so below VTO the drain current is the gmin
* conductance across the drain junction alone.
.option scale=1e-6

.subckt onqrit_level1_nfet d g s b w=1 l=1
monqrit_level1_nfet d g s b onqrit_level1_nfet__model w={w} l={l}
.ends

.model onqrit_level1_nfet__model nmos level=1 vto=0.5 kp=50u lambda=0 tnom=25 is=0
