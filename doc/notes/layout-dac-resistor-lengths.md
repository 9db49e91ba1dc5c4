# DAC resistor lengths must come from the schematic

signoff's LVS does not compare resistor bodies, so a res_high_po drawn at another length than the schematic gives still matches. The DAC's lengths are set by scripts/make_trimdac.py from the trim window (BOTTOM_UNITS), and a change there would have left the layout at the old lengths with LVS passing.

The kit's generator draws the body 0.16 um shorter than l (l_delta of -0.08 um at each end, the heads make up the rest), but `signoff extract` reports the device with l as given, for example `sky130_fd_pr__res_high_po_5p73 l=4.59`, and the widths exist only as 0.35, 0.69, 1.41, 2.85 and 5.73 um. The generated schematic already carries the drawn width and an l on the 0.01 um grid, so it equals what extraction reads back.

Fix: layout/tulca_core.tcl reads w and l of the units and of the top and bottom end pieces from cells/tulca_trimdac.spice, picks the generator of that width, places the head contacts from l, and stops with an error when the number of pieces differs from the floor plan (64 units, 8 top pieces, 5 bottom pieces). A first version built the regular expression in a double-quoted Tcl string, which dropped the backslashes of \d and \S and found no pieces. It is now built with format from a braced pattern.

The proc pieces now also reads the degeneration of source I from cells/tulca_azstage.spice and the gate filter from cells/tulca_bias.spice. The filter's instance name has no number after the prefix, so the pattern takes the number as optional.
