# Tap bridges shorted the bus sink to VSS

The first LVS of the bus driver region against cells/tulca_busdrv.spice (a scratch configuration of kind analog, `signoff run ... --only drc,lvs`) failed with

    13 nets in the layout, 14 in the schematic; in the layout, port VSS also has 3 nfet_01v8 source/drain; unmatched nets of the schematic: sink

DRC was clean. A loop drew met1 bridges from both substrate tap columns of the sink column to the VSS line on the right. The bridge from the left column crossed the whole column at four heights, over the SINK line and the drain stubs of the units.

Fix: only the right tap column is bridged to the VSS line. The left one reaches VSS through its own li, joined to the VSS rail above the column, because the SINK line lies between it and any VSS metal. LVS then matched 25 devices and 8 ports.
