# Model error under steady light

With light through the whole line, the model read high by an amount that grew with the light: +0.39, +0.65 and +0.94 mV at 4.4, 8.9 and 13.3 nA at sf_cold, and +0.41, +0.62 and +0.86 mV at 3.7, 7.3 and 11 nA at tt (`signoff sim signoff/tulca.toml model --corner sf_cold`, and `--corner tt`, on the tree of commit 6388e5a before its read lag). The ramp's lines were within 0.23 mV, because their light stops 2 us before AZ falls and their second sample is dark.

## Cause

The model carried VS behind its DC curve with one time constant, about 28 ns, fitted at the end of auto-zero. During auto-zero the loop holds G, so CH loads VS with its whole 1 pF. Once AZ falls G floats and follows VS, CH carries almost no current, and VS follows the pixel far more closely. Under steady light the pixel is still falling at the read, so the model's VS stood about 1 mV too high there. VS in the dark line's read also sat 0.15 mV below the DC curve, which the model had put into no table.

## Fix

- VS has a second lag while AZ is low, and an offset while RD is high. Both come from a straight-line fit of VS at the read against the rate at which it falls, over the dark line and the steady lines at 1, 2.5 and 5 nA. This gives 8.5 to 9.4 ns and -0.15 to -0.17 mV at tt, ss_cold and sf_cold.
- When the model was run again on the same block runs with these two values, the steady lines below the clamp came within 0.04 mV at sf_cold.
