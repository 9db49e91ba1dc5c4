# Layout of the core

The core is drawn by one Magic script, layout/tulca_core.tcl, from the PDK's device generators (the sky130:: procs of sky130A.tcl). It starts from an empty cell, places every device with `magic::gencell`, paints the wiring and contacts itself and writes build/layout/tulca_core.gds in the same run. All devices sit flat in the one top cell tulca_core, region beside region, as a column strip. No .mag file is written or read.

Three of the six blocks are drawn so far: tulca_trimdac, tulca_busdrv and tulca_pbuf. tulca_azstage, tulca_bias and tulca_colload keep their place in the floor plan and are drawn once their circuits settle.

## Floor plan

The strip is 75 um wide. Regions stack from the bottom, and the signal runs from the top (COLUMN from the array) down to BUS.

| Region | y (um) | Contents | State |
|---|---|---|---|
| trimdac | 0 to 440 | string, switch tree, bit inverters, end resistors, PD header, decoupling | drawn |
| busdrv and bias | 440 to 570 | gate row, steering switches and S4, sink column at x 11 to 29; bias block beside it at x 31 to 65 | busdrv drawn |
| azstage | 570 to 640 | CH (22 x 22 um MIM), M, source I with the PMOS diodes of the bias block, S1 pair, S2, S3, clock inverters | kept free |
| pbuf and colload | 640 to 660 | pbuf at x 16 to 35, column load beside it | pbuf drawn |

The strip so far is 75 x 660 um (49,500 um2), from `make layout`.

Along the right edge run a met3 channel for the vertical signals between regions (x 66.5 to 68.8), the VSS strap (x 69.5 to 72) and the VDD strap (x 72.5 to 75), both met3 over the whole height. Each region has its own met2 rails, joined to its strap by a row of via2. Inside the regions, li and met1 stay within devices and short stubs, met2 runs horizontally, met3 vertically, and met4 carries the MIM top plates and a few long verticals.

Each port of the core is labelled on metal in the top cell, as are the inner nets that benches probe (VCLAMP, COUT, NBIAS, PBIAS and VS so far).

## Trim DAC

The 64 units and a dummy at each end form one column at x 4 to 13. Each unit is a 5.73 x 4.59 um res_high_po turned on its side, at 6.3 um pitch, and the units are joined alternately on the left and on the right, so the string folds back and forth. The dummies are shorted by met1 and tied to TAP0 and TAP64. Every tap leaves to the right on met2 at the gap below its unit.

The tree has six columns of NMOS at x 15.5 to 31.5, one per bit, with T and TB on met1 on either side of the column. Each switch takes its input on its right strip and gives its output on the left strip. The two outputs of a pair are joined on met3, and the node leaves on met2 at the height halfway between the pair's inputs, which is where the next column's switch sits. The bit inverters are placed under their columns.

The bottom end (five 5.73 x 122.11 um pieces) and the top end (eight 2.85 x 101.01 um pieces) stand beside the tree, with the four 15.75 um decoupling squares between them at the height of VCLAMP. The header sits above the top end. The script reads the width and length of the units and end pieces from cells/tulca_trimdac.spice, because LVS does not compare resistor bodies.

## Bus driver and front buffer

The twelve sink units (4/16) form one column, all in the same orientation, with a dummy at each end. The middle slot is kept for the IBIAS diode, interleaved with the sink units, and the slot under the top dummy for the NMOS mirror that feeds the PMOS diodes. Source I and those diodes are to sit in one row right above the column, at the bottom of the azstage region. The steering switches and S4 sit under the column and their NOR logic under them, as a row of gate columns with met3 tracks between the NMOS and PMOS rows.

The pbuf follower has an n-well of its own, tied to VS through its own tap, 6 um from the well of the source on VDD.

## Plan for the remaining blocks

- azstage: CH at the right half of its region, with G on its met4 top plate running a few um to M and to S1 and its dummies, which are placed symmetrically about the G wire. A met3 plate on VSS lies under the whole G wire as a shield. AZ, CLP and RD enter at the left edge with their inverters there, at least 10 um from G.
- bias: the IBIAS diode in the middle slot of the sink column, the mirror in its top slot, the PMOS diodes beside source I, and the rest of the block (power-down switches, column-load gate line, degeneration resistors) beside the sink column.
- colload: beside pbuf at the top of the strip, on the COLUMN net.
- Once the core is whole, signoff/tulca_core.toml checks tulca_core itself, and the wire estimates of cells/tulca_core.spice go.

## Building and checking

`make layout` draws the core, then each drawn region alone as the cell of its block (TULCA_REGION=trimdac, busdrv or pbuf, with that block's ports), into build/layout/. signoff/tulca_core.toml holds those three cells to DRC, LVS against their own schematics and capacitance extraction, and runs the trimdac block bench on the extracted DAC at tt, ss_cold and ff_hot. Setting TULCA_DRC=1 makes the script run Magic's full DRC at the end, which is quick while drawing.

Results of `make layout` and `signoff run signoff/tulca_core.toml -j 2` in a fresh clone of commit 338f64d (the checks run side by side, so their times overlap; the whole run took 51 s):

| Check | Result | Time |
|---|---|---|
| make layout, core and three regions | 4 GDS | 3.8 s |
| DRC, KLayout deck and Magic | no violation in each region | 12 s |
| LVS | trimdac 220 devices and 10 ports, busdrv 25 and 8, pbuf 2 and 5 match | 6 s |
| extraction, "c" | 1188, 138 and 41 fF of wiring | 6 s |
| dac_step, smallest step of the extracted DAC | 3.995 mV (tt), 3.772 (ss_cold), 4.210 (ff_hot) | 50 s |

In the same run the extracted DAC woke up in 750 ns at tt, 916 ns at ss_cold and 600 ns at ff_hot (wake_ns of the trimdac bench). The schematic gives 651 ns at tt (`signoff sim signoff/tulca.toml trimdac --corner tt --schematic`).
