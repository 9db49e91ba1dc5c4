# Settling with IBIAS 30 % low in the clean-reference mode

The settling benches run at code 32. With the string on the 1.5 V reference, the dark bus at code 32 is 389.7 mV at ss_hot, against 410.3 mV with the 450-unit string on VDD, because code 32 now sits below the middle of the clean mode's trim window (codes 38 to 51). The falling edge, from 0.9 V down to the dark column, is slewed by the sink alone and now has 20 mV further to go.

`signoff sim signoff/tulca.toml settle --corner ss_hot -j 2` on the extracted core at commit ce98c29 gives 76.5 ns at the nominal bias (settling, met) and 100.09 ns with IBIAS at 1.4 uA and 10 ns edges (settling_bias_margin, 100 ns at most, missed), against 97.1 ns before the clean mode.

The row stays open on the pending list with this figure. The lever found earlier is a wider S4, which gained 0.9 ns at 8/0.15 on the schematic (see Settling with IBIAS 30 % low and slow clock edges). It was not tried here, because it moves the bus driver's layout and the hold and read steps with it.

## Wider sink devices

We probed the falling edge at ss_hot with IBIAS at 1.4 uA and 10 ns edges on the extracted core of commit 67e3c2f. The bus slews at about 9.5 mV/ns until some 55 ns after the edge and is within 3 mV by 72 ns. The last 2 mV then decay with a time constant of about 30 ns, and over that tail the bus error follows G and VS. When S4 closes, the bus pulls COUT up by about 370 mV and turns M off, and the step reaches G through M's gate capacitance and moves the pair G and VS through CH by about 50 mV. The slew then pulls them about 8 mV the other way, and the front buffer and PBIAS bring them back slowly. The size of that disturbance and the start of its tail both follow the length of the slew, so the sink current remains the lever.

The attempts below were first run on the falling edge of the settling deck with a scratch copy of that extracted netlist, its devices edited in place, and the chosen one was then drawn. Wherever the sink changed, the kick-compensation gate was scaled with the sink's gate area.

| Design | Netlist | Settling, IBIAS 1.4 uA, 10 ns edges |
|---|---|---|
| Fourteen units of 4/16 (before) | extracted, 67e3c2f | 100.09 ns |
| S4 at 8/0.15 | extracted, 67e3c2f, edited | 99.09 ns |
| Sixteen units of 4/16, kick gate 18.9/16 | extracted, 67e3c2f, edited | 96.22 ns |
| Fourteen devices of 4.6/16, kick gate 19.0/16 | extracted, 67e3c2f, edited | 95.63 ns |
| Fourteen devices of 4.8/16, kick gate 19.8/16 | extracted, 67e3c2f, edited | 94.40 ns |
| Fourteen devices of 4.8/16, kick gate 19.8/16 (chosen) | extracted, 092acff | 94.40 ns |

Sixteen units would need two more slots, which the column does not have, and gained less than wider devices of the same total width. The wider devices fit the 6 um slot pitch, with 0.33 um between the gate via pads of neighbouring slots at 4.8 um. At 5 um that gap would be 0.13 um, under the 0.14 um spacing of met1 and met2. The sink is now 16.8 units of the bias chain, 33.6 uA at 2 uA of IBIAS, and the kick-compensation gate is 19.8/16 (4.95 units). The ratio's systematic error from the wider devices is the same in every column, and the trim takes it with the rest of the dark level, while the larger gate area lowers each device's random spread.

## Results with the wider sink

Extracted core at commit 092acff:

| Figure | Corner | Value | Command |
|---|---|---|---|
| Settling, IBIAS 1.4 uA, 10 ns edges (settling_bias_margin) | ss_hot | 94.40 ns | `signoff sim signoff/tulca.toml settle --corner ss_hot --at ibias=1.4u,2u,2.6u --at tedge=10n -j 2` |
| Settling, IBIAS 2.0 uA, 10 ns edges | ss_hot | 79.00 ns | same run |
| Settling, IBIAS 2.6 uA, 10 ns edges | ss_hot | 69.42 ns | same run |
| Settling at the nominal bias | ss_hot | 73.07 ns | `signoff sim signoff/tulca.toml settle --corner ss_hot` |
| Settling at the nominal bias | ss_cold | 62.56 ns | `signoff sim signoff/tulca.toml settle --corner ss_cold` |
| Settling, IBIAS 1.4 uA, 10 ns edges | ss_cold | 83.56 ns | same run |
| Wake-up (wakeup_goal) | ss_cold | 0.98 us | `signoff sim signoff/tulca.toml wakeup --corner ss_cold` |
| NBIAS recovery after PD release | ss_cold | 0.38 us | same run |
| Wake-up | ff_hot | 0.64 us | `signoff sim signoff/tulca.toml wakeup --corner ff_hot` |
| Line after 100 us of power-down (long_power_down) | ff_hot | 0.0038 mV | same run |
| Active power | tt | 114.4 uW | `signoff sim signoff/tulca.toml power --corner tt` |
| Active power | ff_hot | 123.7 uW | `signoff sim signoff/tulca.toml power --corner ff_hot` |
| CDS gain | ss_hot | 0.687 V/V | `signoff sim signoff/tulca.toml cds --corner ss_hot` |
| Clamp current during auto-zero | ss_hot | 0.78 uA | same run |
| Late read | ss_hot | -1.42 mV | same run |
| FPN, 40 seeds | ss_hot | 0.306 mV rms | `signoff sim signoff/tulca.toml fpn --corner ss_hot` |
| Trim code, VREF 1.5 V | ss_hot | 50 (1.20 mV left) | `signoff sim signoff/tulca.toml trim --corner ss_hot` |
| Trim code, VREF 1.455 V | ss_hot | 54 (0.51 mV left) | same run |
| Linear range | ss_cold | 384.0 mV | `signoff sim signoff/tulca.toml ramp --corner ss_cold` |
| Eclipse margin | ss_cold | 60.1 mV | `signoff sim signoff/tulca.toml eclipse --corner ss_cold` |
| Read noise at 85 C | ff_hot | 466 uV rms | `signoff sim signoff/tulca.toml noise --corner ff_hot` |

The falling edge sets every settling figure above. The rising edge at 1.4 uA and 10 ns edges takes 61.3 ns at ss_hot, against 63.4 ns before.

The wake-up is unchanged at 0.98 us. The kick-compensation gate scaled with the sink keeps NBIAS's recovery at ss_cold at 0.38 us, against 0.36 us before, and it stays inside the first-sample floor.

Active power rises by 11 uW at tt, from 103.4 uW. The dark bus at code 32 falls by 11 mV at ss_hot (378.7 mV at the nominal bias), so the trim search lands about three codes higher. The highest code of the trim rows, at ss_hot with VREF at 1.455 V, moves from 51 (commit ce98c29) to 54, one code inside the rows' limit of 55. This is the closest margin that the wider sink leaves, and a further rise of the sink current would need the trim window moved first.

The planted sink-steering fault still applies and is caught. On a patched copy with its layout redrawn, `signoff sim signoff/tulca.toml cds --corner tt` gave a clamp_ua of -14.24 uA against the clamp_current row's 0.5 to 2 uA. `make layout` and `signoff run signoff/tulca_core.toml --only drc,lvs` pass.
