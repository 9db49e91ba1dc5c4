# Model run time

The first model stepped every nanosecond through the whole line and found each point of a transfer curve by a linear search. One line took 0.8 s in Icarus, so the 21-point ramp took 17 s and a population of 1000 columns (7000 lines) would have taken about 95 minutes.

## Fix

- The model steps every nanosecond only while the pixel integrates a photocurrent or the bus is more than 0.1 uV from its target, and otherwise waits for the next change of a clock or input.
- Each step integrates over the time since the previous one with the photocurrent and bus target that held then, so a wait changes no result.
- Curves are searched by bisection.

The ramp gives the same output to the last printed digit, in 0.6 s. A dark line takes about 30 ms.
