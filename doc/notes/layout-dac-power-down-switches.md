# DAC power-down switches in the layout

The first drawing of the DAC's footer, isolation switch and PDB inverter failed both checks of signoff/tulca_core.toml.

- LVS found the footer split into two devices, one of them with its gate open. The MOS generator alternates the gate contacts of a multi-finger device between the top and the bottom pad rows, and only the top row was joined to PDB. Both rows are now joined by a met1 strap at the left of the device.
- Magic's LU.2 found the footer's diffusion more than 15 um from any substrate tap. The footer sits under the bottom end of the string, where no tap column reaches, so it has its own tap column on its right, strapped on met1 to the VSS rail.
- KLayout's capm.2b_a and Magic's capm.11 found the PDB line on met3 within 1.2 um of the decoupling's bottom plates (their edge is at x = 37.195 um, and capm.11 asks 1.34 um from the MIM layer at 37.395 um). The stacked via of VCLAMP at x = 35.5 um leaves no met3 track between itself and that keep-out, and moving the line to x = 35.3 um shorted PDB to VCLAMP through the via's met3 pad (LVS then found VCLAMP joined to the inverter's output).

Fix: PDB runs up on met3 at x = 33.6 um, left of the tree's output line, and crosses that line on met2 to reach the inverter. `make layout` then `signoff run signoff/tulca_core.toml --only drc,lvs` pass (commit adf787c).
