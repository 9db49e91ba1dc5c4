# Drain step of M kicks PBIAS in the read

With the wide degenerated source I (48/4) in place and S3 still 2/0.15, settling at ss_hot rose from 77 to 101 ns (`signoff sim signoff/tulca.toml settle --corner ss_hot,ss_cold`), and the dark spread after a lit line rose from 0.24 to 0.61 mV at tt (cds bench).

In the read, S3 holds D at VDD, less the 24 uA of M through the switch (about 50 mV at 2 um). When the column is selected after a high bus, M turns off for some 40 ns and D steps up by those 50 mV. Source I then has no drain-source voltage but a full channel under its gate, so its whole gate capacitance (about 1.6 pF at 48/4) couples D into PBIAS. PBIAS moved 26 mV (10 mV with the old 6/15 device), the buffer's current source followed, and VS and the held G moved with it. The bus then crept back with PBIAS, about 0.5 mV still off 140 ns after the edge. A lit line's read gives the next line the same kick, which is the extra dark spread.

## Fix

S3 is 8/0.15, so the step on D is about 12 mV. Settling is 73 ns at ss_hot and 64 ns at ss_cold, and the dark spread after a lit line is 0.08 mV at tt and 0.25 mV at ss_cold. A smaller I device would also cut the coupling, but its area sets I's share of the FPN.
