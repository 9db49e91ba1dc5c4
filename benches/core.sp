TULCA core bench: CDS gain from the column line to the bus, a dark line then a lit one

.include ../cells/tulca_core.spice
.include line.inc

* SUPPLY, BIAS, POWER DOWN AND TRIM CODE
* as in channel.inc, without the pixel
.param vdd=1.8
vvdd VDD 0 {vdd}
.param ibias=2u
iibias VDD IBIAS {ibias}
ribias VDD IBIAS 50meg
cibias IBIAS 0 0.2p
vpd pd_drive 0 0
rpd pd_drive PD 1k
vt5_drive t5_drive 0 {vdd}
rt0 0 T0 1k
rt1 0 T1 1k
rt2 0 T2 1k
rt3 0 T3 1k
rt4 0 T4 1k
rt5 t5_drive T5 1k

xcore VDD 0 IBIAS VDD PD az clp rd col T0 T1 T2 T3 T4 T5 bus COLUMN tulca_core
* the array's column line and the shared bus (wire estimates)
ccolumn COLUMN 0 1p
cbus bus 0 2p

* COLUMN SOURCE
* A follower and select device of the pixel's sizes drive the column line. Their gate sits at the
* reset level, made by a copy of the pixel's reset device at the 8 nA that the pixel node draws at
* the end of its soft reset, so that it follows the corner like the anti-eclipse level does. In
* the lit line the gate is one swing lower until the pixel reset starts.
.param swing=0.2
xlevel VDD VDD level 0 sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
ilevel level 0 8n
clevel level 0 1p
vswing gate level PWL(0 0 {tline} 0 {tline+2n} {-swing} {tline+4050n+tshift} {-swing} {tline+4052n+tshift} 0)
xfollow VDD gate follow 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xselect follow sel COLUMN 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
set num_threads=1
save bus COLUMN gate
tran 2n 13.6u 0 20n

* the column at the end of the first sample and at the read, line 1 dark, line 2 lit
meas tran signal_dark find v(COLUMN) at=4.0u
meas tran reset_dark find v(COLUMN) at=6.655u
meas tran bus_dark find v(bus) at=6.655u
meas tran signal_lit find v(COLUMN) at=10.8u
meas tran reset_lit find v(COLUMN) at=13.455u
meas tran bus_lit find v(bus) at=13.455u
let column_swing_mv = 1000 * ((reset_lit - signal_lit) - (reset_dark - signal_dark))
let gain = (bus_lit - bus_dark) / ((reset_lit - signal_lit) - (reset_dark - signal_dark))
let column_dark_mv = 1000 * reset_dark
print gain column_swing_mv column_dark_mv
.endc
.end
