# Lone gate contact of a generated MOS fails met1 area

The first test cell (one nfet_01v8 of 2/0.15 from the kit's generator, guard 0, its gate taken from the top contact only) failed Magic's full DRC, run in the batch script with `drc check` and `drc listall why`:

    Metal1 minimum area < 0.083um^2 (met1.6)

The generator puts a met1 pad of 0.29 x 0.23 um (0.067 um2) on each gate contact. A pad that nothing else joins is under the met1.6 area. Dropping the unused contact with botc 0 does not help placement either, because the generator then centres the device's bounding box and the gate moves off the origin.

Fix: every MOS in layout/tulca_core.tcl keeps both gate contacts (topc 1, botc 1, so it sits on its origin) and both pads are tied to the gate line with a met1 stub, or joined by a bar across the fingers.

The rule bites only on short devices. A gate pad of a device of 0.5 um length or more (0.46 x 0.23 um, 0.106 um2) or of one turned on its side (0.23 um wide and as tall as the gate is long) clears met1.6 alone. The reset copies and the follower of the anti-eclipse level, and the mirror, its diode, the sink and the clamp follower of the column load, tie one pad only. The select device (0.5/0.15) has its lone lower pad stretched to 0.29 x 0.49 um.
