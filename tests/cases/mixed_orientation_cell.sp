* Onqrit mixed-orientation 6T latch
* ----------------------------------------------------------------------------
* mixed_orientation_cell.sp  6T latch written in both orientations
* ----------------------------------------------------------------------------
.subckt mixed_latch BL BLB WL
+ VPWR VGND

* pull-downs
Xpd_q vgnd QB Q VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15   $ drain on the rail
Mpd_qb QB Q vgnd VGND sky130_fd_pr__nfet_01v8
+ w = 0.42 l = 0.15 m=1

* pull-ups
xpu_q vpwr qb q vpwr sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ; drain on the rail
mpu_qb qb q
* comment line inside a continued statement
+ Vpwr VPWR sky130_fd_pr__pfet_01v8_hvt
+ W=0.42 L=0.15

* access
Xpg_q BL wl Q vgnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 M=2
Xpg_qb QB WL blb VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends mixed_latch
