# Wake-up set by the bias lines

The wake-up row stood at 1.78 us against 2 us at ss_cold on the extracted core, and the bench's recovery of the bias nets to 1 mV, with the clocks idle, was 0.89 us for VCLAMP, 1.41 us for NBIAS and 2.75 us for PBIAS. Two causes sat in the bias and bus-driver blocks.

- PD pulled PBIAS to VDD and cut the PMOS reference branch. On release the branch's 2 uA had to slew several pF of gate (source I alone is 48/4) back down by about 1.4 V at ss_cold.
- The bus sink's drain falls to VSS in power-down, because both steering switches are off. When PARK turns on, the drain rises to about 0.77 V, the sink units leave triode, and their channel charge kicks NBIAS up by 93 mV at ss_cold (see Wake-up set by a kick on NBIAS). The IBIAS diode takes it back with a time constant of about 0.3 us, and the NMOS mirror copies it into PBIAS. With the PMOS branch already running through power-down, PBIAS was still 58 mV off 0.1 us after release (schematic, ss_cold).

## Fix

- The PMOS reference branch now runs through power-down, and nothing pulls PBIAS. The cut switch and the PBIAS pull-up are gone, and the mirror drains straight into the PMOS diodes.
- NLOAD is still pulled low by PD, which stops the column load and the anti-eclipse replica. It is a small line and is back to 1 mV in 0.16 us at ss_cold.
- Holding the sink's drain at its operating level through power-down would need the sink's 28 uA to flow, so the kick is cancelled instead. A 16.5/16 NMOS gate on NBIAS, with source and drain on PDX (PD through two local inverters), forms its channel as PDX falls and takes from NBIAS the charge that the sink units give back. Its area was set from schematic runs with a twelve-unit sink: three units of area left +9 mV on NBIAS 0.08 us after release and four left -8 mV at ss_cold, and tt and ff_hot split the same way. The sink is now fourteen units (see Settling with IBIAS 30 % low and slow clock edges), so the gate is 4.1 units.
- The gate sits in the bias region between the anti-eclipse level and the bias switches, at x 42 to 58, with its own substrate tap.

## Results

Extracted core at commit e717888, `signoff sim signoff/tulca.toml wakeup --corner CORNER`:

| Figure | ss_cold | ff_hot |
|---|---|---|
| Wake-up to 1 mV | 1.42 us | 0.80 us |
| VCLAMP recovery | 0.92 us | 0.59 us |
| PBIAS recovery | 0.40 us | 0.19 us |
| NBIAS recovery | 0.42 us | 0.01 us |
| NLOAD recovery | 0.16 us | 0.17 us |
| Line after 100 us of power-down, against the reference line | 0.090 mV | 0.003 mV |
| Supply current in power-down, IBIAS included | 9.14 uA | 9.61 uA |

The PBIAS and NBIAS recoveries at ss_cold are the tail of a residual of about 1.5 mV that the compensation leaves. It is far below what reaches the bus.

The power bench gives 9.45 uA in power-down at tt and 9.81 uA at ff_hot (`signoff sim signoff/tulca.toml power --corner tt`, then `--corner ff_hot`, extracted, same commit), against 2.03 uA before. The bench keeps IBIAS flowing through power-down, as the bias bank will, and that is 2 uA of it. The PMOS branch adds 2 uA, the column-load PMOS 1 uA into the NLOAD pull-down, and the front buffer's source about 4 uA, because PBIAS stays on and the column sits low. With IBIAS absent only leakage is left, 11 nA at tt and 205 nA at ff_hot.

## Wake-up budget

The bias lines no longer set the wake-up. With PD never asserted, the shortest first sample after which the line reads within 1 mV of the full 2 us one is 1.14 us at ss_cold on the extracted core, and 1.06 us on the schematic. At the start of auto-zero, S2 dumps COUT onto VCLAMP and moves it by about 100 mV, and the DAC's output resistance and 2 pF bring it back with a time constant of about 0.2 us, filtered by the auto-zero loop. This floor belongs to the DAC and the M stage.

The floor and the trial with VCLAMP held were run from temporary copies of the project, not committed: the wake-up deck with pdlevel left at 0 for the shortened lines, and the core with the DAC's PD input on VSS. The VCLAMP step and its time constant were read from the reference line's waveform in such a copy (schematic, ss_cold).

The figures add up as follows at ss_cold:

| Term | Schematic | Extracted |
|---|---|---|
| First-sample floor, no power-down | 1.06 us | 1.14 us |
| Wake-up with VCLAMP held through power-down (the DAC's PD tied low, trial only) | 1.06 us | not run |
| Wake-up with VCLAMP cut in power-down, as in this commit | 1.26 us | 1.42 us |

So PBIAS, NBIAS and NLOAD add nothing that shows at 1 us. The VCLAMP recovery from power-down adds 0.2 to 0.3 us on top of the floor. The goal of 1 us at ss_cold is not reached by the bias blocks alone: it needs a faster VCLAMP after the S2 dump or a faster auto-zero loop.
