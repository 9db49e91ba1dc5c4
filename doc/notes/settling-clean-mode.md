# Settling with IBIAS 30 % low in the clean-reference mode

The settling benches run at code 32. With the string on the 1.5 V reference, the dark bus at code 32 is 389.7 mV at ss_hot, against 410.3 mV with the 450-unit string on VDD, because code 32 now sits below the middle of the clean mode's trim window (codes 38 to 51). The falling edge, from 0.9 V down to the dark column, is slewed by the sink alone and now has 20 mV further to go.

`signoff sim signoff/tulca.toml settle --corner ss_hot -j 2` on the extracted core at commit ce98c29 gives 76.5 ns at the nominal bias (settling, met) and 100.09 ns with IBIAS at 1.4 uA and 10 ns edges (settling_bias_margin, 100 ns at most, missed), against 97.1 ns before the clean mode.

The row stays open on the pending list with this figure. The lever found earlier is a wider S4, which gained 0.9 ns at 8/0.15 on the schematic (see Settling with IBIAS 30 % low and slow clock edges). It was not tried here, because it moves the bus driver's layout and the hold and read steps with it.
