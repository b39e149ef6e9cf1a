* Onqrit stall test cell
* ----------------------------------------------------------------------------
* stall_cell.sp  Capacitor cell whose Q drifts until drift_stop
* ----------------------------------------------------------------------------
* A steady 1 nA discharges Q until the time drift_stop, which the deck that
* includes this cell sets, and stops there. A pair that has not flipped
* keeps moving until then and stands still after it.
.subckt stall_cell BL0 BR0 BL1 BR1 WL0 WL1 VDD GND

* Port 0 write path onto Q
Swrite BL0 Q WL0 GND write_switch
.model write_switch sw vt=0.9 vh=0 ron=10k roff=1e18

* Storage with no restoring path
Cstore Q GND 0.2f
Idrift Q GND pwl(0 1n {drift_stop} 1n {drift_stop + 1p} 0)

* Q_bar follows VDD - V(Q)
Bmirror Q_bar GND V = V(VDD) - V(Q)

.ends
