# met3 pads of a via stack are under the area rule

The first via stacks from met1 to met4 used pads 0.38 um square on met3, enough for the enclosure of via2 and via3. Magic's full DRC of the test cell reported

    Metal3 minimum area < 0.24um^2 (met3.6)

at each stack that had no other met3 attached. The met3 area rule (0.24 um2) is far larger than the met1 and met2 ones (0.083 and 0.0676 um2).

Fix: the proc via in layout/tulca_core.tcl draws 0.5 um square met3 pads for via2 and via3, and 0.5 um met4 pads for via3, so a stack that ends on its own is clean.
