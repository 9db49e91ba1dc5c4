# Layout of the core

The core is drawn by one Magic script, layout/tulca_core.tcl, from the PDK's device generators (the sky130:: procs of sky130A.tcl). It starts from an empty cell, places every device with `magic::gencell`, paints the wiring and contacts itself and writes build/layout/tulca_core.gds in the same run. All devices sit flat in the one top cell tulca_core, region beside region, as a column strip. No .mag file is written or read.

Four of the six blocks are drawn so far (tulca_trimdac, tulca_busdrv, tulca_pbuf and tulca_colload), and of tulca_bias its anti-eclipse level. tulca_azstage and the rest of tulca_bias keep their place in the floor plan and are drawn once their circuits settle.

## Floor plan

The strip is 75 um wide. Regions stack from the bottom, and the signal runs from the top (COLUMN from the array) down to BUS.

| Region | y (um) | Contents | State |
|---|---|---|---|
| trimdac | 0 to 440 | string, switch tree, bit inverters, end resistors, PD header, decoupling | drawn |
| busdrv and bias | 440 to 570 | gate row, steering switches and S4, sink column at x 11 to 29; bias block beside it at x 31 to 66, with its anti-eclipse level at x 47 to 66, y 466 to 504 | busdrv and the anti-eclipse level drawn |
| azstage | 570 to 640 | CH (22 x 22 um MIM), M, source I with the PMOS diodes of the bias block, S1 pair, S2, S3, clock inverters | kept free |
| pbuf and colload | 640 to 662 | pbuf at x 16 to 35 (20 um tall), column load at x 36 to 66 | drawn |

The strip so far is 75 x 662 um (49,650 um2), from `make layout`. The column load is 2 um taller than pbuf, for the sink and the clamp follower above the VSS rail.

Along the right edge run a met3 channel for the vertical signals between regions (x 66.5 to 68.8), the VSS strap (x 69.5 to 72) and the VDD strap (x 72.5 to 75), both met3 over the whole height. ECLIPSE (x 66.85) and NLOAD (x 67.75) take two channel tracks from the bias block up to the column load. One more track fits at x 68.5, with its vias at other heights than those of NLOAD. Each region has its own met2 rails, joined to its strap by a row of via2. Inside the regions, li and met1 stay within devices and short stubs, met2 runs horizontally, met3 vertically, and met4 carries the MIM top plates and a few long verticals.

Each port of the core is labelled on metal in the top cell, as are the inner nets that benches probe (VCLAMP, COUT, NBIAS, PBIAS, VS, NLOAD, ECLIPSE and the clamp amplifier's output ECOUT so far).

## Trim DAC

The 64 units and a dummy at each end form one column at x 4 to 13. Each unit is a 5.73 x 4.59 um res_high_po turned on its side, at 6.3 um pitch, and the units are joined alternately on the left and on the right, so the string folds back and forth. The dummies are shorted by met1 and tied to TAP0 and TAP64. Every tap leaves to the right on met2 at the gap below its unit.

The tree has six columns of NMOS at x 15.5 to 31.5, one per bit, with T and TB on met1 on either side of the column. Each switch takes its input on its right strip and gives its output on the left strip. The two outputs of a pair are joined on met3, and the node leaves on met2 at the height halfway between the pair's inputs, which is where the next column's switch sits. The bit inverters are placed under their columns.

The bottom end (five 5.73 x 122.11 um pieces) and the top end (eight 2.85 x 101.01 um pieces) stand beside the tree, with the four 15.75 um decoupling squares between them at the height of VCLAMP. The header sits above the top end. The script reads the width and length of the units and end pieces from cells/tulca_trimdac.spice, because LVS does not compare resistor bodies.

## Bus driver and front buffer

The twelve sink units (4/16) form one column, all in the same orientation, with a dummy at each end. The middle slot is kept for the IBIAS diode, interleaved with the sink units, and the slot under the top dummy for the NMOS mirror that feeds the PMOS diodes. Source I and those diodes are to sit in one row right above the column, at the bottom of the azstage region. The steering switches and S4 sit under the column and their NOR logic under them, as a row of gate columns with met3 tracks between the NMOS and PMOS rows.

The pbuf follower has an n-well of its own, tied to VS through its own tap, 6 um from the well of the source on VDD.

## Column load

The column load sits beside pbuf at x 36 to 66 and shares its rails (VDD at y 640.5, VSS at y 655). Its lower half holds the clamp amplifier:

- the pair in an n-well of its own on ECPAIR (x 36.2 to 41.6), the level device on the left and the sense device on the right, sources in the middle,
- the tail, the RD enable and the PMOS of the RDB inverter in a VDD well at x 42.9 to 50.9,
- the mirror and its diode, turned on their side, right above the drains of the pair, and the RDB inverter NMOS and the two clamp-off switches beside them, each with a met1 gate line.

The 12 x 12 um compensation MIM covers x 52.5 to 66, y 643 to 655. Its bottom plate is tied to the VSS strap on met4, and its top plate (ECOUT) comes down at x 55, y 656.45, where a via stack meets the follower's gate line. Nothing on met3 may pass under the MIM, so the wiring there is met1 and met2.

Above the VSS rail the sink (8/2) lies on its side along the COLUMN line (met2, y 660.2), its drain on the top strip. The clamp follower is placed 1.2 um to its left, also on its side, with its source on the same line and its drain on a VDD rail along the top edge. In the core the COLUMN line starts at the pbuf follower's gate, which it reaches by a met1 riser at x 32. The sense device takes COLUMN by its gate line at x 41.9.

ECLIPSE and NLOAD arrive on their channel tracks. PBIAS, RD and PD enter at the bottom edge on met3 (x 46.5, 45.1 and 48.4), for azstage to bring up. In the core these three pieces are not yet joined to the rest of their nets.

## Anti-eclipse level

The dark replica of the bias block is drawn at x 47.3 to 66, y 466 to 504, with its own VSS rail (y 466.5) and VDD rail (y 476.5). The reset sink (0.42/10.5), lying along x, and the ECLIPSE sink (2/2) form the bottom row. NLOAD ties their gates on met2 at y 468.6, from x 47.5, where the column-load gate line is to meet it, to its channel track. Above them are the four reset copies at 1.6 um pitch, the follower and the select device, with ECRESET on met2 at y 472.8.

The two 0.35 x 30 um offset resistors stand at x 64.2 and 65.4. ECMID joins their top heads, ECCOLUMN and ECLIPSE leave from the bottom heads. As for the DAC, the script reads their w and l from cells/tulca_bias.spice.

`TULCA_REGION=bias` draws this section alone as the cell tulca_bias with ports VDD, VSS, NLOAD and ECLIPSE. It is not listed in signoff/tulca_core.toml, because it cannot match cells/tulca_bias.spice until the rest of the block is drawn. It was checked in a scratch configuration against a schematic that holds only the ANTI-ECLIPSE LEVEL section of cells/tulca_bias.spice: DRC clean, and LVS matched 10 devices and 4 ports.

## Plan for the remaining blocks

- azstage: CH at the right half of its region, with G on its met4 top plate running a few um to M and to S1 and its dummies, which are placed symmetrically about the G wire. A met3 plate on VSS lies under the whole G wire as a shield. AZ, CLP and RD enter at the left edge with their inverters there, at least 10 um from G. The region also carries PBIAS, RD and PD up to the column load's inputs at y 640 and PBIAS on to pbuf. The channel tracks of ECLIPSE and NLOAD cross it.
- bias: the IBIAS diode in the middle slot of the sink column, the mirror in its top slot, the PMOS diodes beside source I, and the rest of the block (power-down switches, column-load gate line, gate filter) beside the sink column at x 31 to 47, or above the anti-eclipse level from y 505. The column-load diode meets NLOAD at x 47.5, y 468.6.
- Once the core is whole, signoff/tulca_core.toml checks tulca_core itself, and the wire estimates of cells/tulca_core.spice go.

## Building and checking

`make layout` draws the core, then each drawn region alone as the cell of its block (TULCA_REGION=trimdac, busdrv, pbuf or colload, with that block's ports), into build/layout/. signoff/tulca_core.toml holds those four cells to DRC, LVS against their own schematics and capacitance extraction, and runs the trimdac block bench on the extracted DAC at tt, ss_cold and ff_hot. Setting TULCA_DRC=1 makes the script run Magic's full DRC at the end, which is quick while drawing.

Results of `make layout` and `signoff run signoff/tulca_core.toml -j 2` in a fresh clone of commit ed90ffb (the checks run side by side, so their times overlap; the whole run took 45 s):

| Check | Result | Time |
|---|---|---|
| make layout, core and four regions | 5 GDS | 4.6 s |
| DRC, KLayout deck and Magic | no violation in each region | 8 s |
| LVS | trimdac 220 devices and 10 ports, busdrv 25 and 8, pbuf 2 and 5, colload 13 and 8 match | 8 s |
| extraction, "c" | 1188, 136, 41 and 73 fF of wiring | 8 s |
| dac_step, smallest step of the extracted DAC | 3.995 mV (tt), 3.772 (ss_cold), 4.210 (ff_hot) | 44 s |

In the same run the extracted DAC woke up in 750 ns at tt, 916 ns at ss_cold and 600 ns at ff_hot (wake_ns of the trimdac bench). The whole core as drawn, with the joins between regions, also passed the KLayout deck and Magic's full DRC in a scratch configuration (`--only drc`); it is not LVS-checked until every block is drawn. The schematic gives 651 ns at tt (`signoff sim signoff/tulca.toml trimdac --corner tt --schematic`).
