# Waveform files kept the whole transient

The settle and wake-up benches write the bus and the bias nets near the measured event for the datasheet plots. A slice of a vector (`v(bus)[first, last]`) holds only the points of the window, but `wrdata` writes each vector against the scale of its plot, which is still the whole transient. In a short deck the file came out with all 2512 points of the run instead of the 500 of the slice.

Fix: the benches make a new plot, copy the sliced vectors into it, and make the sliced time its scale with `setscale` before `wrdata`, then return to the transient's plot. The settle files hold about 540 points from 20 ns before COL rises to 180 ns after, and the wake-up bias file about 280 points from 0.1 us before PD release. The printed figures of both benches are unchanged (settle at ss_hot and wakeup at ss_cold against the CI run of commit 7c918fb).
