* Onqrit device shift deck
* ----------------------------------------------------------------------------
* device_shift.sp  Vth under delvto and under a model-copy vth0 move
* ----------------------------------------------------------------------------
$models
.temp $temp_c
.options gmin=$gmin

* Source and body on ground, a pfet mirrored as in the device sweep deck
Vds d 0 $vds
Vgs g 0 0
Xdut d g 0 0 $subckt w=$w l=$l

.control
set num_threads=1
set numdgt=12

* Values that the tt instance and its own model copy carry
let delvto_base = @$device[delvto]
let vth0_base = @$model_copy[vth0]
print delvto_base vth0_base
$settings
.endc
.end
