# Settling with IBIAS 30 % low and slow clock edges

The bus sink scales with IBIAS, and the falling edge of the settling bench, from 0.9 V down to a dark column, is slewed by the sink alone. With IBIAS at 1.4 uA and 10 ns edges on every clock, settling at ss_hot took 102.1 ns on the extracted core, against the specification's 100 ns (`signoff sim signoff/tulca.toml settle --corner ss_hot --at ibias=1.4u --at tedge=10n`, at commit 5043ac3, which has the edge-time parameter and the twelve-unit sink). The rising edge took 66 ns. A wider S4 (8/0.15) gained only 0.9 ns on the schematic.

## Fix

The sink is fourteen units of 4/16 instead of twelve, 28 uA at 2 uA of IBIAS. The column had no free slot, so the two end dummies became sink units. Their edge error is the same in every column, and the trim takes it with the rest of the dark level. Only the random spread of each unit counts against the FPN, and that is unchanged.

Active power rises from 96.6 to 103.7 uW at tt, and the dark bus at code 32 falls by about 7 mV (453.8 mV at tt). The trim search still lands well inside the code range, at code 42 at ss_hot (0.68 mV left) and code 38 at sf_cold (0.19 mV left).

## Results

Extracted core at commit e717888, `signoff sim signoff/tulca.toml settle --corner ss_hot --at ibias=1.4u,2u,2.6u --at tedge=10n -j 2`, and the same without tedge for 2 ns edges:

| IBIAS | 2 ns edges | 10 ns edges |
|---|---|---|
| 1.4 uA | 91.3 ns | 97.1 ns |
| 2.0 uA | 74.6 ns | 80.4 ns |
| 2.6 uA | 64.6 ns | 70.7 ns |

The falling edge sets every one of these figures. At the nominal bias the locked row reads 74.6 ns at ss_hot and 65.4 ns at ss_cold.

## Dark level against IBIAS

From the dark bus level of the CDS bench at 1.6, 2.0 and 2.4 uA (`signoff sim signoff/tulca.toml cds --corner CORNER --at ibias=1.6u,2u,2.4u -j 2`, extracted core, commit e717888). After the trim search the dark error is at most half a step of VDD/450, so the rest of the 4 mV of the dark-trim row is what IBIAS may use once the channel has been trimmed:

| Corner | Dark bus at 2.0 uA | Coefficient | Left after half a step | IBIAS tolerance after the trim |
|---|---|---|---|---|
| tt | 453.8 mV | -11.1 mV/uA | 2.00 mV | 0.18 uA (9.0 %) |
| ss_cold | 428.3 mV | -10.1 mV/uA | 2.11 mV | 0.21 uA (10.4 %) |
| ss_hot | 410.3 mV | -11.9 mV/uA | 2.11 mV | 0.18 uA (8.9 %) |
| ff_hot | 479.5 mV | -12.6 mV/uA | 1.89 mV | 0.15 uA (7.5 %) |

The bias bank must therefore hold IBIAS within 7.5 % of its value at wafer test.
