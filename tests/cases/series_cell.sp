* Onqrit series test cell
* ----------------------------------------------------------------------------
* series_cell.sp  Q and a store node behind a resistor
* ----------------------------------------------------------------------------
.subckt series_cell BL0 BR0 BL1 BR1 WL0 WL1 VDD GND

* Port 0 write path onto Q
Swrite BL0 Q WL0 GND write_switch
.model write_switch sw vt=0.9 vh=0 ron=1k roff=1e18

* Storage split by 2 MOhm, so a fast strike swings Q past the end value
Cnode Q GND 1f
Rseries Q store 2Meg
Cstore store GND 1f

* Q_bar follows VDD - V(Q)
Bmirror Q_bar GND V = V(VDD) - V(Q)

.ends
