* control_bit stand-in: the logic's level behind 1 kohm, with the route's 60 fF
.subckt control_bit in out vdd vss
bdrive drive vss v=v(vdd) * (0.5 + 0.5 * tanh((v(in) - v(vdd) / 2) * 50))
rdrive drive out 1k
cfar out vss 60f
.ends
