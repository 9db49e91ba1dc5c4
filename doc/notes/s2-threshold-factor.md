# S2 and the kit's width and length factor

The FPN budget of `make alpha` took each MOS's threshold sigma as the kit's coefficient over the square root of its area. For nfet_01v8 the kit multiplies the draw once more by (0.008 x 8/L + 0.992)(0.035 x 7/W + 0.965)(0.001 x 56/(W L) + 0.999), which is 2.36 for S2 at 1/0.15 um. The budget therefore counted S2 at 27 uV of bus sigma at tt and 52 uV at ss_cold, where it really carried 63 uV and 122 uV. scripts/alpha.py now reads the factor from the kit's models_fet.spice.

S2 moves the dark bus through its on-resistance, which carries the current of source I at the end of auto-zero. Dark lines at ss_cold on the schematic with S2's gate lowered by 10 mV (a stand-in for a 10 mV higher threshold) gave these bus steps:

| S2 (W/L, um) | Bus step per 10 mV | Sigma with the factor | Sigma at the bus |
|---|---|---|---|
| 1/0.15 | -53.7 uV | 20.4 mV | 110 uV |
| 2/0.15 | -20.9 uV | 11.2 mV | 23 uV |
| 4/0.15 | -9.0 uV | 6.9 mV | 6 uV |

Fix: S2 is 2/0.15 um. The dark level moves -0.84 mV with it. FPN at ss_cold over 40 seeds on the extracted core went from 0.438 mV (CI run of commit 41b788b) to 0.309 mV (`signoff sim signoff/tulca.toml fpn --corner ss_cold` on commit 99fcf16), more than the budget predicts, since the 40 draws of S2 need not follow its sigma. 4 um would take the rest, at twice the junction on COUT.
