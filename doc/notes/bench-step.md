# Bus reads at a 20 ns step

The line benches ran with a maximum step of 20 ns. A global 0.25 ns step moved the cds figures by up to 0.15 mV at tt (dark3 from 478.08 to 477.92 mV) and the project row dark_history from 0.24 to 0.063 mV, so a good part of that row was numerical (`ngspice -b` of the cds deck that `signoff sim signoff/tulca.toml cds --corner tt` wrote, with the tran step edited). A global 1 ns step costs nine times the CPU time of a line.

Fix: benches/line.inc holds a source that drives nothing and has a PWL corner every 1 ns from 2 ns before COL rises to 1 ns after the bus is read. ngspice stops at every corner, so the step is 1 ns or less through the column read and 20 ns elsewhere. Against a global 0.25 ns step the bus reads now differ by 0.02 to 0.03 mV (tt, ss_cold, ff_hot), and halving the window's pitch to 0.5 ns moves no figure by more than 0.001 mV.

The late read of the cds bench reads COUT, held 20 us after RD rises, and was off by 0.09 mV. The cds deck has a second window of the same kind for 20 ns after RD rises, which brings that figure to the converged value.

## Timestep too small at RD

The RD window was first in line.inc, for every bench. The eclipse line with 10 uA on through the whole line then stopped at ss_hot with "Timestep too small; time = 5.07199e-06 ... trouble with node rst" (`signoff sim signoff/tulca.toml eclipse --corner ss_hot`). That line's pixel node falls below VSS about 20 ns after RST falls, the reset device turns on again, and the forced step cut at each window corner meets that edge. The same line ran with the window moved by 0.5 ns or removed. The RD window is now only in the cds deck, whose lines have no photocurrent outside the integration.

## A vector named after a node

The wake-up bench first kept its finer search lengths in a control vector named fine, the name of the window source's node at that time. After a transient, fine[k] read the node's voltage, so the bench printed a first sample of 0 us at tt. The node is now step_limit, and the vector refined.
