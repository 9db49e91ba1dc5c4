# Bias current tolerance

Every current in the channel is mirrored from IBIAS, the 2 uA that the bias bank will deliver. The column load, the front buffer, source I and the 24 uA bus sink all scale with it, while the DAC and the hold capacitor do not. We swept IBIAS over 1.6, 2.0 and 2.4 uA at tt, ss_cold and ff_hot to see how far the main figures move before the bank is designed. This is a record outside CI, and no row was added.

All runs are on the extracted core with the pixel's schematic, on commit 7828c32. Each was one bench at one corner with the sweep set by the `ibias` parameter of the channel bench:

    signoff sim signoff/tulca.toml cds --corner CORNER --at ibias=1.6u,2u,2.4u -j 2 --out build/bias/cds_CORNER
    signoff sim signoff/tulca.toml settle --corner CORNER --at ibias=1.6u,2u,2.4u -j 2 --out build/bias/settle_CORNER
    signoff sim signoff/tulca.toml power --corner CORNER --at ibias=1.6u,2u,2.4u -j 2 --out build/bias/power_CORNER

with CORNER set to tt, ss_cold and ff_hot. Settling was also run at ss_hot, because that corner sets the settling row.

## Results

| Figure | Corner | 1.6 uA | 2.0 uA | 2.4 uA | Limit |
|---|---|---|---|---|---|
| CDS gain (V/V) | tt | 0.7012 | 0.7003 | 0.6994 | 0.5 to 1.0 |
| | ss_cold | 0.6992 | 0.6983 | 0.6974 | |
| | ff_hot | 0.6990 | 0.6982 | 0.6973 | |
| Dark bus level, code 32 (mV) | tt | 465.7 | 461.1 | 457.3 | |
| | ss_cold | 439.0 | 434.9 | 431.5 | |
| | ff_hot | 492.7 | 487.5 | 483.2 | |
| Settling to 1 mV on 2 pF (ns) | tt | 73.4 | 65.1 | 58.6 | 100 max |
| | ss_cold | 79.5 | 69.2 | 62.1 | |
| | ss_hot | 89.5 | 78.5 | 71.1 | |
| | ff_hot | 71.6 | 63.1 | 57.2 | |
| Active power (uW) | tt | 82.2 | 96.6 | 110.9 | 150 max |
| | ss_cold | 74.3 | 87.9 | 101.3 | |
| | ff_hot | 91.5 | 106.7 | 121.8 | |
| Clamp current during auto-zero (uA) | tt | 0.715 | 0.781 | 0.841 | 0.5 to 2 (project) |
| | ss_cold | 0.598 | 0.654 | 0.706 | |
| | ff_hot | 0.889 | 0.968 | 1.039 | |
| Dark spread of six lines after a lit one (mV) | tt | 0.072 | 0.055 | 0.046 | 1 max (project) |
| | ss_cold | 0.068 | 0.053 | 0.046 | |
| | ff_hot | 0.091 | 0.063 | 0.057 | |
| COUT drift, second sample held 20 us (mV) | tt | -0.17 | -0.17 | -0.17 | -2 to 2 (project) |
| | ss_cold | -0.13 | -0.13 | -0.13 | |
| | ff_hot | -1.50 | -1.50 | -1.49 | |

The 2.0 uA column repeats the CI figures of the same corners.

## Discussion

Every row that we ran (function_tt, function, clamp_current, dark_history, late_read, settling and active_power) holds its limit over the whole range of 1.6 to 2.4 uA at every corner that we ran. The datasheet can therefore allow IBIAS within 2 uA plus or minus 20 %.

- Settling sets the lower end. At ss_hot and 1.6 uA it takes 89.5 ns, which leaves 10 ns of the 100 ns limit, because the bus slews on a sink that is 20 % weaker.
- Power sets the upper end. It grows by about 36 uW per uA at tt and reaches 121.8 uW at ff_hot and 2.4 uA, well inside 150 uW.
- The clamp current is closest to its floor at ss_cold and 1.6 uA (0.60 uA against 0.5 uA). sf_cold was not run, and at 2 uA it already gives 0.64 uA, so it would sit near 0.58 uA there if it scales as the other corners do.
- The CDS gain moves by about 0.2 % per uA and is of no concern.
- The dark level falls by about 10 mV per uA, because a larger sink needs more gate voltage on M. A static error of the bank is trimmed out at wafer test, but a drift of IBIAS after the trim is not. The dark-trim row allows 4 mV, of which half a DAC step (2 mV) is already spent on rounding, so the bias bank should hold IBIAS within about 0.1 uA over supply and temperature once trimmed.

Limits outside 1.6 to 2.4 uA were not measured.
