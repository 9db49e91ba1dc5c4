# Model error with the anti-eclipse clamp acting

The model bench runs three lines lit through the whole line at 1.5, 2.25 and 3 times the light at which the free column just reaches the clamp's level at the read. On these lines the clamp takes the second sample. Below the clamp the model was within 0.5 mV of the transistors at every corner, but the two brightest clamped lines were up to 2.7 mV high (commit b47055e), and model_agreement counts them.

## Cause

Probing the model against the block runs at ss_hot and sf_cold showed four parts:

- The clamp holds the column of a line 0.7 to 1.1 mV below the level of its DC curve in the read state, which the model took as the clamp's level. The lines at 80 and 160 nA, whose pixels are flat long before the read, show it.
- The auto-zero loop lags further once VS has fallen a few hundred millivolts. Its lag, fitted at 5 to 20 nA, is 124 to 127 ns at ss_hot, and 137 ns at 40 nA.
- The transistor clamp stays off for 600 to 800 ns after VS passes its level, while VS falls 60 to 90 mV below it, and then pulls VS back within about 200 ns. A line whose read falls inside that pull-up moves about 0.25 mV for every nanosecond that the model's onset is off.
- At 35 nA the pixel node at the end of auto-zero is about 1 mV low in the model. The reset drop is interpolated between the 20 and 40 nA rows, and the pixel's charge curve, taken with SEL low, is used with SEL high too.

## Attempts

Each attempt was run with `signoff sim signoff/tulca.toml model --corner ss_hot,sf_cold -j 2` on its commit.

| Attempt | Commit | ss_hot | sf_cold |
|---|---|---|---|
| Before | b47055e | 2.70 mV, line 36 | 2.19 mV, line 36 |
| 1, loop lag growing with swing, clamp level from the lines | be94818 | 2.54 mV, line 35 | 1.57 mV, line 35 |
| 2, clamp onset along its DC curve | not built | 14 mV on VS at the read | 65 mV on VS at the read |
| 3, clamp fitted over the clamped lines' range | 6f4e684 | 1.70 mV, line 36 | 1.48 mV, line 36 |

Attempt 1 adds two fitted values. The loop lag is a straight line against the square of the fall of VS since AZ rose, fitted over the steady lines at 5, 10, 20, 25 and 40 nA (123.5 ns and 75.1 ns/V^2 at ss_hot, 112.1 ns and 57.7 ns/V^2 at sf_cold). The clamp's level in a line is the VS at the read of the 80 and 160 nA lines (1.12 mV below the DC curve at ss_hot, 0.69 mV at sf_cold). Line 36 came down to 1.73 and 1.48 mV. Line 35, whose read falls in the clamp's pull-up, stayed at 2.54 mV at ss_hot, and the worst line without the clamp rose from 0.34 to 0.43 mV (line 24, light ending as AZ falls).

Attempt 2 carried VS along the DC curve of the read state with the read lag, against VS at the 81 samples of the 25 and 50 nA lines in the block runs of attempt 1. It is 40 mV rms at both corners, because the real clamp does not act until long after VS passes its level. It was not put into the model.

Attempt 3 keeps attempt 1 and fits the clamp's delay and pull-up to the steady lines at 15, 25 and 40 nA, in place of 25 and 50 nA, so that the fit covers the clamped lines of every corner (13.7 to 40.2 nA). The read counts as 20 samples in the fit, because the bus takes VS there alone. Line 35 came to -0.09 mV at ss_hot and +0.95 mV at sf_cold, and line 36 is now the worst line at both corners.

## Status

Attempt 3 is kept. On the same commit `signoff sim signoff/tulca.toml model --corner tt,ss_cold,ss_hot,ff_hot,sf_cold -j 2` meets model_agreement at every corner:

| Corner | Worst line | Worst line without the clamp |
|---|---|---|
| tt | 1.11 mV, line 36 | 0.17 mV, line 24 |
| ss_cold | 1.22 mV, line 36 | 0.50 mV, line 27 |
| ss_hot | 1.70 mV, line 36 | 0.43 mV, line 24 |
| ff_hot | 1.23 mV, line 36 | 0.47 mV, line 24 |
| sf_cold | 1.48 mV, line 36 | 0.30 mV, line 24 |

The margin at ss_hot is 0.3 mV. The pixel's level at the end of auto-zero under bright steady light (the last cause above) is still open, and a reset row at 30 nA and a charge curve taken with SEL high would be the next steps if the margin is needed. The clamp fit over three lines makes the bench about a quarter slower (10.6 min for ss_hot and sf_cold side by side, against 8.5 min for attempt 1).
