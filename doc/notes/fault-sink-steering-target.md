# Sink-steering fault no longer moves the CDS gain

The planted fault tests/faults/sink_steered_during_az.patch swaps the two steering gates of the bus sink, so the 24 uA sink sits on COUT during auto-zero and is parked during the read. On the first cut it dropped the CDS gain at tt to 0.153, and the fault named function_tt.

With the complementary S1 the auto-zero loop still servos G, now near 0.5 V, against the sink. On a patched copy `signoff sim signoff/tulca.toml cds --corner tt,ss_cold,ss_hot,ff_hot,sf_cold` gave a gain of 0.67 to 0.69, inside the row, with a dark bus of 0.12 V at tt and 10.8 to 15.0 uA through S2.

Fix: the fault now names clamp_current, the row kept for this case (design review finding R1), which it fails at all five corners. The patch itself is unchanged.

Once the core was simulated as extracted, a patch to cells/tulca_busdrv.spice alone no longer reached the netlist that the benches run. The patch now makes the same swap in layout/tulca_core.tcl (READ and PARK exchanged in the list that wires the steering gates), and the fault entry rebuilds with `make layout`. On a patched copy, `signoff sim signoff/tulca.toml cds --corner tt` on the extracted core gave a gain of 0.676, a dark bus of 0.12 V and a clamp_ua of -13.06, that is 13 uA drawn out of the DAC through S2, so clamp_current still fails.
