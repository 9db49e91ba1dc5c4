# Via pads on the two strips of a short device collide

In the gate row of the bus driver both strips of a 0.15 um long MOS get a via1 at the same height. Magic's full DRC of the region (`TULCA_DRC=1 TULCA_REGION=busdrv magic ... layout/tulca_core.tcl`) reported met1.2 and met2.2 spacing errors between them. The strips are 0.44 um apart, and 0.32 um square pads leave 0.12 um. A second run showed the same on met2 where a 0.37 um square via2 pad met the stub of the neighbouring strip (0.125 um).

Cause: the pads were square, with the directional enclosure (met1 and met2 0.03 um past via1, met2 0.045 um past via2) on all four sides. The rules ask for it on two opposite sides only.

Fix: via1 pads are 0.26 um wide and 0.32 um tall, via2 pads on met2 0.28 um wide and 0.37 um tall, and the met2 stubs of the gate row are 0.26 um wide. The gap between neighbouring strips is then 0.18 um on met1 and met2.
