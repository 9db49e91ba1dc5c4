# A via pad wider than its line makes a notch

In the same first DRC run of the column load region, Magic reported on one net

    Metal1 spacing < 28 (met1.2)
    Metal1 width < 28 (met1.1)

The ECLIPSE gate line was 0.23 um wide and ended in a via1 pad 0.26 um wide, 0.105 um below the pad extension of the level device's gate. The pad stood out 0.015 um on each side of the line, which left a narrow gap between two pieces of the same net. The width error came from the RDB line, which stopped halfway up the 0.2 um bar that joins it to the inverter's drain.

Fix: the gate line is drawn as wide as the via pad (0.26 um), and the RDB line runs on to the top of the bar. Where a line ends at a via or at a bar, it must cover the whole pad or the whole bar, not half of it.
