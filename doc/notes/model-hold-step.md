# Model offset after auto-zero

The first model bench took the step of G at the end of auto-zero from a block run with the pixel node forced by a source: AZ and CLP fell, the forced level stepped up 1 us later, then RD rose. The model then read 1.36 mV low at dark and 0.67 mV low at 100 nA against the transistor ramp at tt (`signoff sim signoff/tulca.toml model --corner tt`, extracted core with the pixel's schematic).

## Cause

Probing G and VS through a transistor dark line showed G 1.6 mV higher before RD rose than the forced run gave. In the line, the flushed pixel reset pulls PIX down by about 110 mV for the 100 ns that VRD is low. VS and G follow it down, M turns off, and when PIX returns M recharges the floating COUT as a follower. The charge that moves through the gate capacitance of M on the way stays on G. A forced pixel node that steps straight up has none of this.

## Fix

- The bench now runs two lines of the whole channel, at 2.5 nA and 130 nA, neither of them a point of the ramp, and reads G and VS by their labelled names at the end of auto-zero, before RD rises and at the read.
- The share of VS that reaches G comes from the difference between the two lines, and the hold step and the read step from each line less that share.
- The pixel's reset level is the node's fall extrapolated back to the middle of the RST edge. Read at 1.009 us, before RST falls, it missed the edge's feedthrough, and the SEL kick was read 2 ns before the photocurrent stopped. Together they left 0.75 mV in the dark swing.

The largest model error is now 0.33 mV at ss_cold and 0.22 mV or less at the other corners.
