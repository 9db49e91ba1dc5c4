# Clean-reference mode

The DAC string now hangs from a port VREF through its PD header, instead of from VDD. Driven from a clean reference, VCLAMP no longer follows the supply, and the dark level moves 9 to 21 mV/V with VDD instead of about 340 mV/V. Tied to VDD, the channel works as before. The clean mode is the recommended one, and every locked row runs in it.

## Reference

| Figure | Value |
|---|---|
| VREF, nominal | 1.5 V |
| VREF tolerance, bank to bank, held by the trim rows | 1.455 to 1.545 V (3 %) |
| Load per column, DC | 12.0 uA at tt, 10.8 uA at ss_cold, 13.6 uA at ff_hot (375 units of 333 ohm and the header) |
| Load per column in power-down | 0.005 nA at tt, 0.011 nA at ff_hot, the header and the footer are off |
| Buffer output resistance for a bank of 320 columns | 2 ohm or less (3.8 mA through it, a 7.7 mV drop, included in the benches) |
| Buffer decoupling for a bank of 320 columns | 10 nF |
| Buffer supply rejection | 40 dB or more |

The load figures come from the DAC's block bench on its own extraction (`signoff run signoff/tulca_core.toml --only spec`, commit ce98c29), which also gives the smallest step as 3.98 to 4.00 mV at tt, ss_cold and ff_hot (row dac_step, 3.0 to 4.6 mV) and 30.0 kOhm of output resistance at code 32 at tt.

The benches model a bank by one column: benches/vref.inc puts 640 ohm and 31.25 pF (the buffer's figures scaled by 320) between an ideal source and VREF, and moves the source by 1 % of VDD's change from 1.8 V. The power bench counts the column's share of the buffer's current as drawn from VDD. The header's well is on VREF, so a reference that comes up ahead of VDD forward-biases no junction.

VREF is 1.5 V because it must stay below the lowest supply (1.7 V) less the header's drop and the buffer's headroom. The string was re-tapped for it together with the VDD-tied mode (see W1 in "Review of the second-release plan"): 375 units in all, code 0 at 94 units and code 63 at 0.419 of VREF, so one step is VREF/375 (4.0 mV at 1.5 V, 4.5 to 5.1 mV on VDD). Both modes then trim inside codes 15 to 51.

## Trim code and dark error

`signoff sim signoff/tulca.toml trim --corner CORNER -j 2` on the extracted core at commit ce98c29, one run a corner. Each run covers the four settings below. The rows trim_code, trim_code_tolerance and trim_code_tied ask for codes 8 to 55, and dark_trim, dark_trim_tolerance and dark_trim_tied for 4 mV at most.

| Corner | VREF 1.5 V | VREF 1.455 V | VREF 1.545 V | On VDD |
|---|---|---|---|---|
| tt | 43 (1.69 mV) | 48 (1.35 mV) | 39 (1.85 mV) | 20 (0.93 mV) |
| ss_cold | 42 (1.23 mV) | 47 (1.88 mV) | 38 (1.47 mV) | 26 (0.96 mV) |
| ss_hot | 47 (0.24 mV) | 51 (1.09 mV) | 43 (0.59 mV) | 30 (0.52 mV) |
| ff_hot | 44 (1.73 mV) | 49 (1.22 mV) | 40 (1.82 mV) | 15 (0.55 mV) |
| sf_cold | 43 (1.21 mV) | 47 (0.27 mV) | 39 (1.13 mV) | 26 (0.50 mV) |

The closest ends are code 51 at ss_hot with VREF low (4 codes inside the row) and code 15 at ff_hot on VDD (7 codes inside). The trim search's comparator sits half a nominal step above 0.45 V, VREF/750 with the nominal 1.5 V in the clean mode and VDD/750 on VDD.

## Supply

`signoff sim signoff/tulca.toml supply --corner CORNER` for the clean mode and the same with `--at vreftied=1` for the string on VDD, extracted core at commit ce98c29. The dark level against supply is taken 50 mV either side of the corner's supply, and the step is 10 mV on VDD during auto-zero, given as the bus change over the step. The rows dark_supply (30 mV/V at most) and supply_step_az (0.03 V/V at most) hold the clean mode at every corner.

| Corner | Dark level against supply, clean | Dark level against supply, on VDD | Supply step in auto-zero, clean | Supply step in auto-zero, on VDD |
|---|---|---|---|---|
| tt | 14.7 mV/V | 342 mV/V | 0.0128 V/V | 0.340 V/V |
| ss_cold | 12.9 mV/V | 340 mV/V | 0.0132 V/V | 0.339 V/V |
| ss_hot | 9.2 mV/V | 338 mV/V | 0.0097 V/V | 0.338 V/V |
| ff_hot | 21.0 mV/V | 345 mV/V | 0.0186 V/V | 0.343 V/V |
| sf_cold | 16.1 mV/V | 345 mV/V | 0.0145 V/V | 0.342 V/V |

Of the clean mode's coefficient, about 3 mV/V is the buffer's 1 % passed on by the string (0.34 of VREF), and the rest reaches the bus through the channel itself. A step in the second sample reaches the bus at 0.024 to 0.030 V/V in both modes, because VCLAMP is no longer connected then. On VDD the coefficient is above the 311 mV/V of the 450-unit string, because code 32 now sits at 0.336 of the string's top instead of 0.304.

## Other rows in both modes

CDS gain from `signoff sim signoff/tulca.toml cds --corner CORNER -j 2`, extracted, commit ce98c29. The row gain_window holds the clean mode and gain_window_tied the string on VDD (0.65 to 0.75 V/V).

| Corner | Gain, clean | Gain, on VDD | Dark bus at code 32, clean |
|---|---|---|---|
| tt | 0.698 | 0.702 | 404.0 mV |
| ss_cold | 0.697 | 0.700 | 408.4 mV |
| ss_hot | 0.688 | 0.691 | 389.7 mV |
| ff_hot | 0.695 | 0.700 | 400.3 mV |
| sf_cold | 0.705 | 0.708 | 407.0 mV |

The code range row reads its step over 63 x VREF/375, 1.009 at ss_cold and 0.991 at ff_hot (`signoff sim signoff/tulca.toml azcodes --corner CORNER`, same commit). Active power at tt is 103.4 uW with the string's 12 uA counted at VDD (`signoff sim signoff/tulca.toml power --corner tt`, same commit).

Further rows rerun in the clean mode with the 1 pF decoupling, extracted, commit ce98c29, one corner each: FPN 0.322 mV rms at tt over 40 seeds, read noise 466 uV rms at ff_hot, auto-zero loop phase margin 97 degrees at ss_cold, model against transistors 0.187 mV at tt, and settling 76.5 ns at ss_hot (`signoff sim signoff/tulca.toml BENCH --corner CORNER` with fpn, noise, azloop, model and settle).
