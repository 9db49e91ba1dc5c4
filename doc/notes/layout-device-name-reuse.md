# A new device deleted an earlier one of the same name

The first LVS of the whole core (`signoff run` on a scratch configuration with tulca_core, `--only lvs`) failed with

    pfet_01v8: 27 in the layout, 28 in the schematic (parallel ones as one); in the layout, port VDD lacks 1 pfet_01v8 body

and nets D, PBIAS and SOURCE each short of one PMOS terminal. DRC was clean, and a picture of the GDS showed no source I between the two PMOS diodes.

Cause: the proc device generated each new parameter set as an instance named after the device, then removed that first instance with `select cell NAME; delete`. Source I was placed as xsource, and later pbuf's source, also xsource but of another size, was generated. Its `delete` took the instance that was already placed, which was source I.

Fix: the proc generates under a scratch name of its own (generated0, generated1 and so on) and deletes that, and source I is now xisource. After the fix LVS matched on the next run.
