# Wake-up with VCLAMP held and a smaller decoupling

With the bias lines held through power-down (see Wake-up set by the bias lines), the wake-up at ss_cold was 1.42 us on the extracted core, over a floor of 1.14 us with PD never asserted. Two things were left: VCLAMP fell with the string in power-down and had to recover through the DAC, and the first sample itself had to outlast VCLAMP's recovery after S2 dumps COUT onto it at the start of auto-zero.

## Design

- An NMOS switch (12/0.15, gate on PDB from a local inverter) opens the switch tree from VCLAMP in power-down, so VCLAMP holds its level on the decoupling.
- A footer (20/0.15) opens the bottom of the string in power-down as the header opens its top, so the string floats near its own levels and little charge moves when the tree meets VCLAMP again.
- The decoupling is 1 pF (two 15.75 um squares) instead of 2 pF. S2's dump then moves VCLAMP twice as far, but the DAC's output resistance recovers it in half the time, and the log of the step grows slowly, so the first sample can be shorter.

## Attempts

All at ss_cold with `signoff sim signoff/tulca.toml wakeup --corner ss_cold`, adding `--schematic` where the table says so. The floor runs come from a scratch copy of the project whose wake-up deck leaves pdlevel at 0 for the shortened lines, not committed.

| Design | Netlist | Commit | Wake-up | VCLAMP recovery |
|---|---|---|---|---|
| 2 pF, VCLAMP cut in power-down (before) | extracted | e717888 | 1.42 us | 0.92 us |
| 2 pF, VCLAMP held | extracted | 4a475e4 | 1.24 us | 0.80 us |
| 2 pF, VCLAMP held | schematic | 4a475e4 | 1.10 us | 0.69 us |
| 1.5 pF, VCLAMP held | schematic | 4a475e4, DECOUPLING_PIECES = 3 in a scratch copy | 0.98 us | 0.57 us |
| 1 pF, VCLAMP held | schematic | 4a475e4, DECOUPLING_PIECES = 2 in a scratch copy | 0.84 us | 0.45 us |
| 1 pF, VCLAMP held (chosen) | extracted | ce98c29 | 0.98 us | 0.56 us |
| 1 pF, PD never asserted (floor) | extracted | ce98c29 | 0.92 us | |

The goal of 1 us at ss_cold is met, by 2 %. At ff_hot the wake-up is 0.64 us (`--corner ff_hot`, extracted, commit ce98c29).

More string current was not tried. It would lower the DAC's output resistance in proportion, but shorter units raise the string's share of the FPN (54 % of its variance) and wider ones double the string's area ahead of the narrow tile.

## Wake-up budget

At ss_cold on the extracted core (commit ce98c29):

| Term | Time |
|---|---|
| First sample from its start until the line reads within 1 mV, PD never asserted | 0.92 us |
| Added by power-down and its release | 0.06 us |
| Wake-up from PD release | 0.98 us |

The bench's recovery of each net to 1 mV with the clocks idle after PD release is 0.56 us for VCLAMP, 0.42 us for PBIAS, 0.36 us for NBIAS and 0.16 us for NLOAD. Only VCLAMP shows at the bus, and its share is already inside the floor, because auto-zero starts at the release.

## Power-down current and long power-down

| Figure | tt | ff_hot | Run |
|---|---|---|---|
| Supply current in power-down, IBIAS and VREF included | 9.45 uA | 9.85 uA | `signoff sim signoff/tulca.toml power --corner CORNER`, extracted, ce98c29 |
| Leakage with IBIAS absent | 11.8 nA | 237 nA | same runs |
| Line after 100 us of power-down, against a line never powered down | | 0.0022 mV | `signoff sim signoff/tulca.toml wakeup --corner ff_hot`, extracted, ce98c29 |

The header is off in power-down, so the string draws only leakage from VREF.

On the DAC's block bench, with no M stage on VCLAMP, VCLAMP is 12.8 mV lower at the end of 1.5 us of power-down than before it at tt, 8.8 mV at ss_cold and 17.0 mV at ff_hot (pd_droop_mv, `signoff run signoff/tulca_core.toml --only spec`, extracted DAC, commit ce98c29). A step of this size at PD entry fits the gate charge and overlap of the isolation switch on 1 pF, and it was not separated from leakage here. The long power-down row shows that it leaves no mark on the line.

## Cost of 1 pF

VCLAMP is sampled onto COUT when S2 opens, so the smaller capacitor raises the kT/C part of that sample from about 45 to 64 uV rms. The read noise and the supply rows were rerun with it (see Clean-reference mode).
