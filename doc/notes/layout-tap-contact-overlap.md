# Tap contact needs li overhang at one end

A substrate tap drawn as psd with a psc contact and li of the same 0.17 um width failed Magic's full DRC in the first test cell:

    Local interconnect overlap of diffusion contact < 0.08um in one direction (li.5)

Rule li.5 wants the li to extend 0.08 um past a diffusion or tap contact in one direction. A contact strip covered by li of exactly its own size has no overhang anywhere.

Fix: the procs ptap_column and ntap_row draw the contact 0.12 um inside the ends of the tap diffusion and the li 0.04 um inside them, so the li runs 0.08 um past the contact at both ends.
