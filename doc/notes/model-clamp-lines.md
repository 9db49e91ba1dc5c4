# Model error with the anti-eclipse clamp acting

The model bench runs three lines lit through the whole line at 1.5, 2.25 and 3 times the light at which the free column just reaches the clamp's level at the read. On these lines the clamp takes the second sample. Below the clamp the model is within 0.5 mV of the transistors at every corner, but the two brightest clamped lines are 1.2 to 2.2 mV high, and model_agreement counts them.

## Cause

Probing the model against the block runs at sf_cold showed two parts:

- At 40 nA G at the end of auto-zero is 0.6 mV high, and 1.3 mV high once VS is taken out. At 20 nA it is within 0.1 mV. The auto-zero loop's lag, fitted at 5 to 20 nA, is a first-order lag, and the real loop lags further when the pixel has fallen 500 mV or more by the end of auto-zero.
- The clamp is modelled as a delay, an integral of VS below its level, followed by a critically damped pull-up. Its fit to the second samples at 25 and 50 nA leaves 2.5 to 3.5 mV rms. At 25 nA the model's clamp has not engaged by the read while the transistor clamp is already pulling, so VS reads 2.1 mV low there. The real clamp starts to pull gradually before VS reaches its level.

## Status

This is not fixed. The way forward is a loop lag that grows with the swing, fitted to the 25 and 50 nA lines as well, and a clamp with a gradual onset taken from its DC curve in the read state (read_pix, read_vs) instead of a threshold.
