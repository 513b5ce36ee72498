# CTLE tail headroom at the slow corner

The first CTLE input common mode came from a replica: a diode-connected copy of the input device, sized for the pair's current density, stacked on a 3.4 kohm rppd and fed 100 uA by a PMOS mirror. That put the pair's sources, and so the tail drains, at 0.29 to 0.32 V. The kit's model gives the tail unit (w=2u l=1u at VBN) a saturation voltage of 0.40 V at ss_1v14_105c, so the tail sat in its knee there, with an output conductance of 1.6 mS at 1.15 mA. The PMOS feeding the replica also had only 0.18 V across it at that corner, because the replica's output was close to VDD.

We now take VCM 80 mV below VDD, from a 500 ohm rppd that carries three tail units (150 uA), and use a wider input pair (80u x 0.15u instead of 40u x 0.15u), whose VGS is about 70 mV lower at 1.25 mA. The load drop and the VCM drop both hang from VDD, so the pair's VDS hardly moves with the supply, and the tail gets what the supply gives. Note that L=0.15u gives a lower VGS than the minimum length at the same current, because of the halo implant.

Headroom after the change, from `bench/ctle.sp` on the schematic (VDS minus the model's VDSAT):

| corner | tail VDS | tail headroom | pair headroom | output common mode |
|---|---|---|---|---|
| tt_1v20_27c | 0.514 V | 0.191 V | 0.152 V | 0.845 V |
| ss_1v14_105c | 0.439 V | 0.036 V | 0.126 V | 0.761 V |
| ff_1v26_m5c | 0.608 V | 0.315 V | 0.149 V | 0.930 V |

The pair's headroom also covers the signal. In a hand transient of 127 PRBS7 bits through the channel at ss, the output levels sat near 110 mV differential, which is 55 mV on each side.
