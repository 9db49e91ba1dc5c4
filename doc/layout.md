# Layout of the core

The core is drawn by one Magic script, layout/tulca_core.tcl, from the PDK's device generators (the sky130:: procs of sky130A.tcl). It starts from an empty cell, places every device with `magic::gencell`, paints the wiring and contacts itself and writes build/layout/tulca_core.gds in the same run. All devices sit flat in the one top cell tulca_core, region beside region, as a column strip. No .mag file is written or read.

All six blocks are drawn. The strip is 75 x 662 um (49,650 um2). Its drawn shapes start 0.865 um from the left edge, so signoff's area figure is 74.1 x 662 um (49,077 um2). The benches of signoff/tulca.toml simulate the core as extracted from this layout.

## Floor plan

Regions stack from the bottom, and the signal runs from the top (COLUMN from the array) down to BUS.

| Region | y (um) | Contents |
|---|---|---|
| trimdac | 0 to 440 | string, switch tree, bit inverters, end resistors, PD header and footer, isolation switch, decoupling |
| busdrv and bias | 440 to 570 | gate row and steering at the bottom, sink column at x 11 to 29 with the IBIAS diode and the NMOS mirror in two of its slots, degeneration of source I and the gate filter in the left margin, anti-eclipse level at x 47 to 66, y 466 to 504, bias switches and column-load gate line above it at y 540 to 556 |
| azstage | 570 to 640 | source row (I between the two PMOS diodes), NMOS and PMOS switch rows with M, S1, S2, S3 and the clock inverters, CH in the right half, a band at y 636 to 640 for the inputs of pbuf and the column load |
| pbuf and colload | 640 to 662 | pbuf at x 16 to 35, column load at x 36 to 66 |

Along the right edge run a met3 channel for the vertical signals between regions (x 66.5 to 68.8), the VSS strap (x 69.5 to 72) and the VDD strap (x 72.5 to 75), both met3 over the whole height. The channel holds three tracks: ECLIPSE (x 66.85) and NLOAD (x 67.75) from the bias block to the column load, and VCLAMP (x 68.5) from the DAC output to S2. Vias on neighbouring tracks must sit at different heights. Each region has its own met2 rails, joined to its strap by a row of via2. Inside the regions li and met1 stay within devices and short stubs, met2 runs mostly horizontally, met3 vertically, and met4 carries the MIM top plates, the G wire, VS and a few long lines.

## Matching

- Source I (48/4 um as four 12/4 fingers) stands between the two PMOS diodes of PBIAS (6/15 each) in one row on one VDD well, all with the gate along x. Their bottom gate contacts share one met1 line, PBIAS. The NMOS mirror that feeds the diodes sits in the top slot of the sink column, 30 um below.
- The fourteen sink devices (4.8/16), the IBIAS diode (middle slot) and the mirror (second slot from the top), both 4/16, form one column in one orientation. The end slots hold sink devices, not dummies.
- S1 and its dummies are mirrored about the G spine (met1, x 27). The S1 halves (PMOS 0.84/0.5 over low-threshold NMOS 0.84/0.15) stand on the left with D on their outer strips, and the dummies (0.42/0.5 and 0.42/0.15) on the right with both strips on G. Each half's gate line runs on the side away from the spine.
- G runs on met4 at y 604.5 from the spine to M's gate and on to the top plate of CH, 16 um in all, over a met3 plate on VSS from x 27.55 to 41.2 with a hole at M's via stack. The plate stops 1.37 um short of the MIM, outside the 1.34 um of capm.11. S3's drain (D) crosses under it on met2, and M's D and COUT lines run on met2 1 to 4 um below it.
- The clock inverters sit at the left edge, 11.8 um from the spine. Apart from S1's own gate lines, the nearest clock metal is the AZB met3 line 2.2 um below the spine and the AZ met3 line 1.7 um above it. Both are 6.7 um from the G wire.
- The DAC string has a dummy unit at each end, and all units lie in one orientation.

## Trim DAC

The 64 units and a dummy at each end form one column at x 4 to 13. Each unit is a 5.73 x 4.59 um res_high_po turned on its side, at 6.3 um pitch, and the units are joined alternately on the left and on the right, so the string folds back and forth. The dummies are shorted by met1 and tied to TAP0 and TAP64. Every tap leaves to the right on met2 at the gap below its unit.

The tree has six columns of NMOS at x 15.5 to 31.5, one per bit, with T and TB on met1 on either side of the column. Each switch takes its input on its right strip and gives its output on the left strip. The two outputs of a pair are joined on met3, and the node leaves on met2 at the height halfway between the pair's inputs, which is where the next column's switch sits. The bit inverters are placed under their columns. The output, VCLAMP, leaves on met2 at y 219.6 to the channel.

The bottom end (five 5.73 x 109.18 um pieces) and the top end (eight 2.85 x 77.64 um pieces) stand beside the tree, with the two 15.75 um decoupling squares between them at the height of VCLAMP. The header sits above the top end, with its source and well on the VREF pin. The footer (20/0.15 in four fingers) sits under the bottom end with a tap column of its own, because no other tap reaches it. The isolation switch (12/0.15) stands at x 44, 45 um above the tree's output, with its PDB inverter above it, and PDB comes up on met3 at x 33.6, left of the tree's output line (the note "DAC power-down switches in the layout").

## Bus driver and bias reference

The sink column is described under Matching. The steering switches and S4 sit under it and their NOR logic under them, as a row of gate columns with met3 tracks between the NMOS and PMOS rows.

The IBIAS diode's drain leaves to the left on met2 to the bottom head of the 10 kOhm gate filter (0.69 x 20.4 um, x 6). The top head returns to the NBIAS line of the column on met4, over the PD and RD risers of the left margin. The mirror's drain, PBIAS, crosses the column on met3, because NBIAS holds met2 at x 20, and rises on met3 at x 47.5 to the gate row of the bias switches. The three 0.35 x 100 um pieces of the degeneration of source I stand in the margin at x 1.5 to 3.9, from VDD at y 456 to SOURCE at y 560, which reaches the sources of I on met3 at x 19.5.

## Bias switches and column-load gate line

A gate row at x 48 to 59, y 540 to 556, holds the PD inverter, the NLOAD pull-down and the inverter that drives PDX. The PMOS reference branch runs through power-down, so there is no cut switch and no PBIAS pull-up, and the mirror drains straight into the PMOS diodes. PDX comes down on met3 and met4 to the kick-compensation gate (19.8/16), which lies at x 50, 80 um above the base of the bias region, between the anti-eclipse level and this gate row, with its gate contact on met4 to the NBIAS line. The column-load diode (2/2) and its PMOS (2/5) stand beside it at x 63, and NLOAD joins its channel track at y 544. PBIAS leaves upward on met3 at x 59.5 to the gate line of the PMOS diodes.

## Anti-eclipse level

The dark replica of the bias block is drawn at x 47.3 to 66, y 466 to 504, with its own VSS rail (y 466.5) and VDD rail (y 476.5). The reset sink (0.42/10.5), lying along x, and the ECLIPSE sink (2/2.5) form the bottom row, with their gates on NLOAD at y 468.6. Above them are the four reset copies at 1.6 um pitch, the follower and the select device. The two 0.35 x 30 um offset resistors stand at x 64.2 and 65.4.

## M stage

A VSS rail at y 592 carries the NMOS row (y 600): the two clock inverters, S1's NMOS half and its dummy, S2 (1/0.15), and M (20/0.5 as four 5/0.5 fingers) at x 37. The PMOS row (y 609.5) on a VDD well has the inverters' PMOS, S1's PMOS half and its dummy, and S3 (8/0.15 as two 4/0.15 fingers) at x 33.5, under a VDD rail at y 614.5.

CH (22 x 22 um) sits at x 54.3, y 605. Its top plate is G. VS reaches the bottom plate through the kit's met4 contact strip on its right edge, from which a met4 wire runs up to y 639 and over to pbuf's VS line at x 27, y 648, so nothing on met3 passes near the MIM. D comes from the drains of I on met3 at x 34.8, COUT leaves M on met3 at x 40 down to the steering switches, and VCLAMP arrives from the channel on met2 at y 597.

## Front buffer and column load

The pbuf follower has an n-well of its own, tied to VS, 6 um from the well of the source on VDD. The column load sits beside pbuf and shares its rails. Its lower half holds the clamp amplifier, with the 12 x 12 um compensation MIM in the right half. Above the VSS rail the sink (8/2) and the clamp follower lie on their side along the COLUMN line (met2, y 660.2), which starts at the pbuf follower's gate. PBIAS, RD and PD enter the column load at its bottom edge on met3 (x 46.5, 45.1 and 48.4).

## Joins between regions

| Net | Route |
|---|---|
| PD | met3 at x 36.2 from the DAC header past the steering logic to y 546.4, then met2 to the bias switches. A second branch jogs on met2 under RD at y 450.9 and rises on met3 at x 7.8 to y 638.5, then runs on met2 to the column load. |
| RD | met3 at x 9.0 from the gate-row track to y 637.5, with a branch on met3 at y 614 to the RD inverter, then met2 to the column load |
| COUT | met3 at x 40 from the steering switches (y 462) to M |
| VCLAMP | met2 at y 219.6 to the channel, met3 at x 68.5 to y 597, met2 to S2 |
| PBIAS | met3 at x 59.5 from the bias switches to the diode gate line, met3 at x 1.2 up the left edge to y 636.5, met2 to pbuf (met3 riser at x 20 to its lower gate contact) and to the column load |
| SOURCE | met2 at y 559.5 and met3 at x 19.5 from the top of the degeneration to I |
| PBIAS (mirror drain) | met3 across the sink column, met3 at x 47.5 up to the gate row, then on its top track to x 59.5 |
| VS | met4 from the bottom plate of CH up to y 639, across to x 27 and up to pbuf |
| ECLIPSE, NLOAD | channel tracks from the bias block to the column load |
| COLUMN | met1 riser at x 32 from the pbuf follower's gate to the line along the top |

## Ports and probed nets

Every port of tulca_core is labelled on metal in the top cell, and so are the inner nets that benches probe.

| Label | Layer | Place |
|---|---|---|
| VDD, VSS | met3 | straps at the bottom edge |
| IBIAS | met2 | beside the gate filter, y 510 |
| PD, RD | met3 | left end of the gate-row tracks, x 11 (PD also on met1 at the DAC header) |
| AZ, CLP | met3 | left of the clock inverters, x 10.5 and 11 |
| COL, BUS | met1 | S4 |
| T0 to T5 | met1 | bit lines under the tree |
| COLUMN | met1, met2 | pbuf follower's gate, COLUMN line |
| G | met4 | G wire, x 29 |
| D, COUT, VCLAMP, VS, NBIAS | met2 | M's drain line, steering, DAC output, pbuf, sink column |
| PBIAS | met1, met3 | pbuf source gate, column-load input |
| NLOAD, ECLIPSE, ECOUT | met2, met3, met1 | anti-eclipse level, channel, clamp amplifier |

## Building and checking

`make layout` draws the core, then the trim DAC alone as the cell tulca_trimdac (TULCA_REGION=trimdac), into build/layout/. The DAC is kept as a cell of its own because its smallest step is measured on its own extraction, which no bench of the core reaches. TULCA_REGION=busdrv, pbuf or colload still draws those regions alone, while drawing. Source I and the PMOS diodes share a row, so azstage and the bias block are drawn only within the core. Setting TULCA_DRC=1 makes the script run Magic's full DRC at the end.

signoff/tulca_core.toml holds tulca_core and tulca_trimdac to DRC, LVS against cells/tulca_core.spice (with its six blocks) and cells/tulca_trimdac.spice, and capacitance extraction, and runs two rows at tt, ss_cold and ff_hot. The core bench (benches/core.sp) drives the core's column input through a follower and select device of the pixel's sizes, whose gate sits at a reset level made by a copy of the pixel's reset device, runs one dark and one lit line with the clocks of benches/line.inc, and prints the CDS gain from column swing to bus. Its row asks at least 0.6, so that the channel keeps its gain of 0.5 with the 0.86 of the pixel swing that the follower passes to the column, and at most 1. The layout fault, tests/faults/dac_taps_one_unit_off.patch, feeds the DAC's tree from taps 1 to 64 instead of 0 to 63.

Results of `make layout` and `signoff run signoff/tulca_core.toml -j 2` in a fresh clone of commit 9d3c30d (the checks run side by side, so their times overlap; the whole run took 57 s and ended in SIGNOFF PASS):

| Check | Result | Time |
|---|---|---|
| make layout, core and DAC | 2 GDS | 2.6 s |
| DRC, KLayout deck and Magic | no violation in either cell | 16 s |
| LVS | core 298 devices and 16 ports, DAC 220 devices and 10 ports match | 31 s |
| extraction, "c" | 1960 fF (core) and 1188 fF (DAC) of wiring | 31 s |
| rows, extracted | see below | 51 s |
| layout fault | caught by lvs:tulca_core | 5 s |

| Row | tt | ss_cold | ff_hot | Limit |
|---|---|---|---|---|
| core_gain (V/V) | 0.814 | 0.819 | 0.808 | 0.6 to 1.0 |
| dac_step (mV) | 3.995 | 3.772 | 4.210 | 3.0 to 4.6 |

The schematic gives a core gain of 0.822 at tt (`signoff sim signoff/tulca_core.toml core --corner tt --schematic`).

## The channel on the extracted core

Every bench of signoff/tulca.toml ran once at tt on the tree of commit 9d3c30d, as extracted (`signoff sim signoff/tulca.toml BENCH --corner tt`) and on the schematic (`--schematic`). Figures that moved by more than a few percent:

| Bench | Figure | Extracted | Schematic |
|---|---|---|---|
| settle | settle_ns (rise) | 65 (48.5) | 62 (44.2) |
| settle at ss_cold, ss_hot | settle_ns | 69.2, 78.5 | 65.1, 73.5 |
| wakeup | wake_us (VCLAMP recovery) | 1.60 (0.74) | 1.48 (0.64) |
| wakeup at ss_cold | wake_us | 1.78 | 1.64 |
| noise | read_noise_uv (chain) | 447 (366) | 556 (492) |
| ecloop | unity_gain_hz | 4.09 MHz | 4.38 MHz |
| fpn, 40 seeds | sigma of dark_mv | 0.369 | 0.308 |
| alpha | alpha (budget_mv) | 0.162 (0.292) | 0.174 (0.290) in doc/alpha.md |

The CDS gain (0.700 against 0.707), clamp current, dark spread, late read, code range, eclipse margin, linear range, trim code (29 in both), power and the loop phase margins stay within about 1 %. VCLAMP carries 183 fF of wiring on the extraction against its 20 fF estimate. The read noise falls because VS holds about 37 fF against its 20 fF estimate (see doc/notes/noise-vs-node-estimate.md). The fpn draws differ between the two netlists, so each sigma has about 11 % of sampling spread. The trimdac bench instantiates tulca_trimdac, which the channel's configuration does not list, so it stays on the schematic there and runs on the extracted DAC in signoff/tulca_core.toml.

One extracted dark line (the fpn deck) takes 2.8 s of CPU time (2.65 s user), against 2.3 s on the schematic.
