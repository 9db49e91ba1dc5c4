# Wake-up set by a kick on NBIAS

The wake-up bench now releases PD as the first sample of a dark line starts, shortens that sample, and reports the time from PD release to the end of the shortest first sample that still reads within 1 mV of a line that was never powered down. The plan expected about 1.4 us. The bench gives 1.92 us at ss_cold and 1.76 us at tt (`signoff sim signoff/tulca.toml wakeup --corner ss_cold`, schematic), inside the specification's 2 us by 80 ns at ss_cold. Without the anti-eclipse clamp it gave 1.90 us.

The same bench prints the recovery of the bias nets to 1 mV with the clocks idle:

| Net | ss_cold (us) | tt (us) |
|---|---|---|
| VCLAMP | 0.80 | 0.66 |
| PBIAS | 1.50 | 1.72 |
| NBIAS | 1.34 | 1.56 |

NBIAS was meant to hold its charge through power-down, since the IBIAS diode stays connected. It does, but at PD release it jumps by 99 mV at ss_cold within a few nanoseconds. The bus sink's common drain is left at VSS in power-down, with both steering switches off, and it rises to about 0.77 V when PARK turns on. The charge that this pulls through the twelve sink units' gate-drain and channel capacitance lands on NBIAS, and the IBIAS diode then takes it back with a time constant of about 0.3 us. PBIAS follows NBIAS through the mirror. The auto-zero loop then needs a few hundred nanoseconds of its own inside the shortened sample.

Not fixed here. The row is met, but with little margin, and the lever is in the bias and the bus driver: hold the sink's drain near its operating level during power-down without a current path, or give NBIAS a stronger pull back than the diode alone.
