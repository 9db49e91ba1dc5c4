# Run time of the long records

With the lags of VS and of the auto-zero loop, the model steps every nanosecond while VS or G settles after each clock edge, as well as while the pixel integrates. The long records became three to four times slower. At tt on commit 6dc19e6 (`python3 scripts/model_records.py build/model-records ...` on the corner runs of `make model-records`), the 601 linearity lines took 3 min 13 s, and the population ran 565 of its 1000 columns in 6 min 52 s, about 110 ms a dark line. The five corners would take well over an hour on one core, so doc/model_records.md was not regenerated with this model.

## Fix

Not done yet. The model can stop stepping once VS, G and the bus are within 0.1 uV of their settled values, as it already does for the bus, and wait for the next edge. The records script can also run its corners side by side.
