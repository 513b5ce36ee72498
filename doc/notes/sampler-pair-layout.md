# Sampler pair layout: failures met while drawing

## Systematic offset of the first extracted pair

The first layout that passed DRC and LVS had its threshold at +34 mV with every trim code at zero, against about -1 mV for the schematic. This came from a stepped-input transient of the extracted pair at tt, run on its own with one ngspice. Three asymmetries on side A added up.

- The input row was MINA and MINB as A B B A in 3 um fingers. xa got both end diffusions and xb the single shared one in the middle, so xa carried 15.3 um² of drain junction against 13.6 um² on xb.
- The clock line came down from the top edge on side A only, and coupled 2.1 fF into oa but 0.6 fF into ob.
- The channel tracks ran CK, oa, ob, Q, QB, sb, so ob lay next to Q (1.8 fF) while oa had no latch output beside it.

The input row now holds MINA, MINB, MKA and MKB in 1.5 um fingers, dummy A KA A B KB B B KB B A KA A dummy, so each pair shares one centroid and xa and xb get four equal drain diffusions. The total widths and lengths are those of the schematic. Side B has an open-ended copy of the clock line, and the tracks now run sb, Q, oa, CK, ob, QB. After these changes the threshold was near +4 mV.

The tracks over the input row ran tail, xa, xb, so xa coupled 7.6 fF to tail and xb 6.3 fF. With tail between xa and xb both see 7.6 fF. The last run switched between 0 and +2 mV, and decisions within 8 mV of the threshold had not fully settled 0.4 ns after the clock. The schematic switched between -2 and 0 mV in the same run. What remains is mostly the input tracks. The xa track is the lowest one over the input row and INP is the upper input track, so xa couples 0.55 fF to INP while xb couples 0.13 fF to INN.

## Thin trim units and the generator's gate strap

The generator's 0.15 um unit with joined gates puts its Metal1 gate strap 0.145 um from the dogbone contacts (M1.b). The trim rows are drawn without generator gate contacts. We draw the gate bars in poly ourselves, with a contact on every finger of the select bars and one contact per weight on the bit bars.

## Via pads

Pads sized only for enclosure failed the minimum area on Metal1 to Metal4 (338, 102, 54 and 48 places) wherever a pad was not part of a longer wire. The helpers now take a pad style per metal, and stand-alone pads are long enough for the area rule. Pads 0.21 um tall on 0.2 um Metal2 tracks left 0.005 um steps, and two of them close together on one track made a 0.07 um notch (M2.b). Above Metal1 the side enclosure is only 0.005 um, so pads there are now as wide as the wire.

## Supply stacks where the two comparators abut

The two cells abut with their inner ring sides, and VSS stacks on both inner sides came 0.4 um apart (V1.b to V4.b). Only the outer ring sides carry stacks to the VSS strap now. Each ring is one loop, so its inner side reaches the strap through the outer one.

## Batch Magic and errors

A Tcl error in a script given on Magic's command line stops the script, but Magic then reads its console to the end and exits with status 0. The layout script catches every error, prints it and exits with status 1, and `make layout` also fails when the GDS is missing.

## Threshold that moved with the sign bit

The extracted pair at tt put the data threshold at +12.6 mV for code 0 and near -20 mV for code -1, while the schematic steps by about 3 mV. The x-node buses ran along the bit rows over the m-node contacts, and the x trunks ran up the columns that carry the m-node straps, so each x node had 4.9 fF of wiring to its own side's m-nodes. The select devices tie the selected side's m-nodes to tail. They fall with tail when the comparator fires and pull that side's x node down, while the m-nodes of the other side float.

Two more paths showed up once that coupling was gone.

- The bench's operating point leaves the data latch metastable (D and DB near 0.59 V) whenever TD[6] is set, and with TD[6] clear it starts at D = 0. Q ran beside sb and oa in the channel (2.75 fF and 1.7 fF), so the select line's dip tipped the latch and the latch then kicked oa. This alone moved the negative-code thresholds by 3 to 7 mV.
- Wiring from the m-nodes to tail makes the unselected side's floating m-nodes follow tail. At ff they fell to -0.2 V and turned the off bit devices on, which shrank the code 1 step to 1 mV, and 20 % more of that coupling made it negative. In the schematic they stay near 0.24 V.

The array now works as follows.

- Facing bit rows share one x bus on Metal2 over their bit bar, reached by Metal1 stubs from the x contacts. The trunk runs up the innermost column, where no m-node strap or comb lies.
- Metal1 shields sit on the bit-row gates between every x contact and m-node contact, so that the 63 fingers do not add about 0.6 fF of contact-to-contact coupling. They hang from arms on the tail stubs, and the tail bus hangs from them 0.2 um from the bit row. Tail teeth on Metal2 cover the m-node contacts there, because the x bus otherwise sees them.
- The combs run on Metal2 beyond the select rows, 0.47 um from the tail bus, and the links of weights 5 and 4 run on Metal3 at the outer edge. The select bars are contacted only at the select trunk, and a Metal1 tail guard separates the outer x stubs from the select trunk.
- The T lines run on over side B, open-ended, so that both sides see the same lines.
- In the core, Q and QB cross to the other latch half on Metal4 along the channel edges, and sb reaches the MSBP/MSBN gates over the top edge. The clock and MEQO risers cross the a-side and b-side tracks equally, and a VDD riser separates each select line from the latch output risers.

With this, each x node has 0.17 fF to its own m-nodes. The shields and the tail bus beside the combs still give the m-nodes of one side 12.8 fF to tail in all (4.8 fF before, 6.8 fF of it on ma5), and they raise x to tail from 7.6 fF to 14.4 fF on both sides. Two asymmetries remain. INP runs beside the xa track over the input row (0.55 fF against 0.13 fF from INN to xb), which adds about 2.7 mV to the code-0 threshold, and the other small asymmetries of the core happen to cancel it at all three corners. The top-edge route gives sb 2.5 fF more load than sa.
