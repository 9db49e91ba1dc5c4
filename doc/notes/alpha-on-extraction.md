# alpha.py on the extracted core

scripts/alpha.py named source I by its place in the schematic (tulca_azstage, xsource) and took each res_high_po's width from its `w=`. The extracted core is one flat subcircuit with devices X0, X1 and so on. Source I comes out as four fingers of 12/4 um, and each resistor as the kit's subcircuit of its drawn width (sky130_fd_pr__res_high_po_0p35 l=100), which has no `w=` and wraps res_high_po as x0. The script would have left out every resistor, whose model names no longer equal res_high_po, and could not have found source I.

Fix: source I is the PMOS with its gate on PBIAS and a channel end on D, in tulca_azstage or in the flat tulca_core, and alpha is the bus step of all its fingers together. Stepping each finger alone and adding the responses gives the same alpha, and each finger's larger mismatch sigma gives the same share of the budget. A resistor of a drawn-width model takes its width from the name and is stepped through x0. alpha.dat gains a column that marks the fingers of source I.

`make alpha` still runs on the schematic (`--schematic`), because doc/alpha.md lists every device by block and name.
