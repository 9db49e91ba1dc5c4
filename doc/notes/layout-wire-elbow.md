# Elbows of two wires that end on each other's centre line

Magic's full DRC of the whole core (`TULCA_DRC=1 magic ... layout/tulca_core.tcl`) reported

    Metal3 width < 60 (met3.1) (7)

at four places: RD where it leaves the gate-row track for the left margin, both ends of the AZ riser beside the clock inverters, and CUT where it turns onto its track in the bias switches. In each place a vertical and a horizontal met3 wire of 0.3 um met at a corner, each ending on the other's centre line, which leaves a 0.15 um square out of the outer corner.

Fix: at an elbow one of the two wires runs on by half its width, so the corner is full. The same holds on every metal, since the procs hwire and vwire stop exactly at the coordinates given.
