* Onqrit capacitor test cell
* ----------------------------------------------------------------------------
* capacitor_cell.sp  Lone capacitor on Q with a mirrored Q_bar
* ----------------------------------------------------------------------------
.subckt capacitor_cell BL0 BR0 BL1 BR1 WL0 WL1 VDD GND

* Port 0 write path onto Q
Swrite BL0 Q WL0 GND write_switch
.model write_switch sw vt=0.9 vh=0 ron=1k roff=1e18

* Storage with no restoring path
Cstore Q GND 2f

* Q_bar follows VDD - V(Q)
Bmirror Q_bar GND V = V(VDD) - V(Q)

.ends
