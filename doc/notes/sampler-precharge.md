# Integrating-node precharge of the drawn comparator

The extracted pair failed the aperture deck at ss_1v14_105c: with a steady input of -20 mV the first decision was right and the second was wrong, so the threshold search ran off its range and the 1 mV clock-to-output case never crossed. At 50 ps before the second clock edge the integrating nodes (xa, xb) stood at 0.59 and 0.67 V instead of the 1.14 V supply. The 0.8 um precharge devices had been sized against the schematic's estimated wire loads of 2 fF. The drawn tail and trim array hold about 100 fF, which those devices could not charge within the low half of the clock at ss, so each decision started from the last one's state.

In the same netlist, with only these two devices widened, 1.6 um still left 0.12 V missing and 2.4 um left 0.03 V, and every decision was then right. MPRA and MPRB are now 2.4 um in two fingers. The mismatch bench missed the fault because each of its decisions starts from the operating point, where every node is precharged. The aperture deck reads the second and third decisions and steps its clock-to-output cases from a decision of the other sign, so it catches it.
