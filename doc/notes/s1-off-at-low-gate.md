# S1 off at the bottom of the gate range

The first S1 was a lone pfet_01v8 (0.84/0.5) with its well at VDD. With body effect its threshold is 1.07 to 1.19 V, and G settles between about 0.86 and 1.23 V over the trim codes and the corners. At sf_cold (sf, 1.7 V, -20 C) the PMOS had no overdrive left at the settling point. When SEL and AZ rise, G is coupled above that point, M pulls D low, and a PMOS with both of its terminals low cannot bring G down again.

`signoff sim signoff/tulca.toml cds --corner sf_cold` gave a CDS gain of 0.495 and a spread of 13.2 mV over six dark lines. The azcodes bench on the same circuit (`signoff sim signoff/tulca.toml azcodes --corner sf_cold,ss_cold`) reads D - G at the end of auto-zero and the bus step from code 0 to code 63:

| Corner | D - G, code 0 | D - G, code 32 | D - G, code 63 | Step over 63 x VDD/450 |
|---|---|---|---|---|
| sf_cold | -661 mV | -518 mV | -0.05 mV | 0.33 |
| ss_cold | -618 mV | -0.06 mV | -0.04 mV | 0.72 |

At ss_cold the loop only fails at the bottom codes, so the trim range was cut there too.

## Fix

S1 is now a complementary pair: the same PMOS with its gate on AZB, and an nfet_01v8_lvt of 0.84/0.15 with its gate on AZ. The NMOS conducts at the bottom of the range, and whenever G is kicked high, because M then pulls D low. In the read both are hard off (the NMOS sees -1 V between gate and G). Each half has a half-width dummy on G, driven by the opposite clock: 0.42/0.5 PMOS on AZ and 0.42/0.15 NMOS on AZB. The low-threshold NMOS has no model under 0.42 um, so the pair's NMOS is 0.84 um wide to keep its dummy at exactly half.

G steps by -0.07 mV at tt, -0.03 mV at sf_cold and -0.10 mV at ff_hot when AZ falls, and by -0.44, -0.35 and -0.63 mV without the NMOS dummy (one dark line at code 32 with G saved, run by hand on the fpn bench's sequence).

The same bench now reads at most 0.03 mV of D - G at any of the three codes at the five corners, and a step ratio of 1.004 (ff_hot) to 1.025 (ss_cold). G spans 0.864 V (ss_hot, code 0) to 1.226 V (ss_cold, code 63). The late read at ff_hot moved from -1.45 to -1.54 mV against the project's limit of 2 mV, from the extra n+ diffusion on G.

The rows az_settled and code_range hold both figures at every corner.
