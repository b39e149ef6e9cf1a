* Onqrit timestep test cell
* ----------------------------------------------------------------------------
* timestep_cell.sp  Capacitor cell whose Qcrit moves with the step limit
* ----------------------------------------------------------------------------
* The strike deck forces its fine steps with the breakpoint pulses on net brk.
* Halving the step limits doubles the pulse count, so a current in proportion
* to |dV(brk)/dt| removes twice the charge from Q in the timestep check. The
* deck that includes this cell sets the parameter extra_gain, which is the
* charge taken from Q per edge divided by 1 fF x 1 V. The edge current is
* sensed through a capacitor because ddt() in a B source acts in the first
* transient of a session only.
.global brk

.subckt timestep_cell BL0 BR0 BL1 BR1 WL0 WL1 VDD GND

* Port 0 write path onto Q
Swrite BL0 Q WL0 GND write_switch
.model write_switch sw vt=0.9 vh=0 ron=1k roff=1e18

* Storage with no restoring path
Cstore Q GND 2f

* Charge taken per breakpoint edge
Cedge brk edge 1f
Vedge edge GND 0
Bextra Q GND I = {extra_gain} * abs(I(Vedge))

* Q_bar follows VDD - V(Q)
Bmirror Q_bar GND V = V(VDD) - V(Q)

.ends
