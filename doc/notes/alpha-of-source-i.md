# Alpha of source I

`make alpha` on the first cut gave an alpha of 0.479 at tt and 0.528 at ss_cold, and a budget of 0.48 and 0.53 mV rms (schematic, code 32). At tt source I held 37 % of the variance, the NMOS mirror into the PMOS diodes 20 % and the two diodes 19 %. I (6/15 at 1 uA) ran at a gm/I of 7 per volt. Its current error reached the bus through n kT/q of M in weak inversion and through its own current in the DAC's output resistance during auto-zero, about 74 mV in all.

## Fix

- I is a 48/4 pfet_01v8 in weak inversion with 300 kOhm of res_high_po in its source (three pieces of 0.35/100). Its gm/I is 2.5 to 3.2 per volt over the corners.
- Its gate stays on PBIAS, so the current drops to 0.63 uA (sf_cold) to 0.96 uA (ff_hot), against 1 uA before (cds bench, clamp_ua). Less current through the DAC takes about a quarter off the I x R_clamp term.
- The PBIAS diodes, the NMOS mirror and the IBIAS diode keep their sizes. A diode sets a voltage, so its threshold step moves PBIAS by half the step whatever its gm/I, and I turns that into current at its own low gm/I. A current error of the mirror reaches I scaled by gm/I of I over gm/I of the diodes, about 0.4. Degenerating the diodes and the mirror to match I would have brought the mirror's error back to 1:1. It would also have moved PBIAS, which the buffer's current source and the column-load line share, by 72 to 83 mV at the cold corners and 56 mV at ff_hot while matching it within 12 mV at tt (operating-point sweep of a 48/4 diode at 0.67 uA on 375 kOhm against the present 6/15 diode at 1 uA).

The IBIAS diode still reaches the bus with about 60 uV (72 uV before at tt). Its share through the sink no longer cancels its smaller share through I, and the sign has turned.

## Result

`make alpha`, and the same bench at the other corners (`signoff sim signoff/tulca.toml alpha --corner ss_hot,ff_hot,sf_cold --samples 0`), schematic:

| Corner | Alpha before | Alpha after | Budget before (mV rms) | Budget after (mV rms) | fpn, 40 seeds, after (mV rms) |
|---|---|---|---|---|---|
| tt | 0.479 | 0.174 | 0.48 | 0.29 | 0.303 |
| ss_cold | 0.528 | 0.176 | 0.53 | 0.28 | 0.308 |
| ss_hot | | 0.181 | | 0.29 | 0.329 |
| ff_hot | | 0.173 | | 0.33 | 0.326 |
| sf_cold | | 0.169 | | 0.27 | 0.284 |

The fpn figures come from `signoff sim signoff/tulca.toml fpn --corner tt,ss_cold,ss_hot,ff_hot,sf_cold --samples 40`. The alpha bench was not run at ss_hot, ff_hot or sf_cold on the first cut. The trim DAC's end resistors are now about half of the variance, and the DAC is unchanged.

At ss_cold, code 63, G sits at 1.226 V during auto-zero, so 0.474 V is left across I: 0.21 V on the resistor and 0.26 V across the PMOS, whose saturation voltage is 0.05 V (operating point in the auto-zero state).
