# Sampler pair layout: failures met while drawing

## Systematic offset of the first extracted pair

The first layout that passed DRC and LVS had its threshold at +34 mV with every trim code at zero, against about -1 mV for the schematic. This came from a stepped-input transient of the extracted pair at tt, run by hand with one ngspice. Three asymmetries on side A added up.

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
