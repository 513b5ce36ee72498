* Control bit of the slice as kudra_logic drives it (trims, interpolator weights, CAL)

* A register's output stage is a x1 kit cell, so the bit leaves through sg13g2_buf_1. The route
* is an estimate of 300 um of Metal2 from the logic's edge into the slice: 0.2 um wide at about
* 0.09 ohm/sq (130 ohm) and 0.2 fF/um with its neighbours (60 fF), split as a pi section.
.subckt control_bit in out vdd vss
xdrive drive in vdd vss sg13g2_buf_1
xnear drive vss cparasitic c=30f
rroute drive out 130
xfar out vss cparasitic c=30f
.ends

* A control bit that stays still through a run: the same route from a static level, without the
* buffer, whose 4 transistors per bit only slow the deck.
.subckt control_held in out vss
xnear in vss cparasitic c=30f
rroute in out 130
xfar out vss cparasitic c=30f
.ends
