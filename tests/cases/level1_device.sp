* Onqrit level-1 test devices
* ----------------------------------------------------------------------------
* level1_device.sp  Square-law nfet and pfet wrapped like kit devices
* ----------------------------------------------------------------------------
* Each transistor is named m plus its subcircuit name, and geometry is in um
* through the kit's scale, so the device deck drives these exactly as it
* drives a kit device. tnom equals the test temperature of 25 C, so VTO and
* KP are used as written.
.option scale=1e-6

.subckt onqrit_level1_nfet d g s b w=1 l=1
monqrit_level1_nfet d g s b onqrit_level1_nfet__model w={w} l={l}
.ends

.subckt onqrit_level1_pfet d g s b w=1 l=1
monqrit_level1_pfet d g s b onqrit_level1_pfet__model w={w} l={l}
.ends

.model onqrit_level1_nfet__model nmos level=1 vto=0.5  kp=50u lambda=0 tnom=25
.model onqrit_level1_pfet__model pmos level=1 vto=-0.5 kp=35u lambda=0 tnom=25
