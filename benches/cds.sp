TULCA CDS bench: dark and lit lines, six dark lines in a row, late read

.include ../cells/tulca_channel.spice
.include line.inc
.include channel.inc

* PHOTOCURRENT
* 40 nA over the 1 us integration of the second line only, about 200 mV on 200 fF
.param iphoto=40n
iphoto PIX 0 PWL(0 0 7810n 0 7812n {iphoto} 8810n {iphoto} 8812n 0)

* DAC TEST CURRENT
* 1 uA driven into VCLAMP while S2 is open in the late-read run gives the DAC's output
* resistance, which turns the shift of VCLAMP during auto-zero into the clamp current.
.param itest=0
itest 0 xchannel.xcore.vclamp PWL(0 0 12u 0 12.002u {itest})

* STEP LIMIT AT RD
* The late read compares COUT held 20 us with COUT at 1.5 us. At a 20 ns step the COUT step
* when RD rises leaves 0.09 mV on that figure, so the step is capped at 1 ns for 20 ns there too.
vstep_limit_rd step_limit_rd 0 PWL(0 0
+ {5060n+tshift} 0 {5061n+tshift} 0 {5062n+tshift} 0 {5063n+tshift} 0 {5064n+tshift} 0 {5065n+tshift} 0 {5066n+tshift} 0
+ {5067n+tshift} 0 {5068n+tshift} 0 {5069n+tshift} 0 {5070n+tshift} 0 {5071n+tshift} 0 {5072n+tshift} 0 {5073n+tshift} 0
+ {5074n+tshift} 0 {5075n+tshift} 0 {5076n+tshift} 0 {5077n+tshift} 0 {5078n+tshift} 0 {5079n+tshift} 0 {5080n+tshift} 0
+ {tline} 0 r=0 td={tstart})
rstep_limit_rd step_limit_rd 0 1k

.control
set num_threads=1
save bus PIX xchannel.xcore.cout xchannel.xcore.vclamp xchannel.xcore.g
tran 2n 54.4u 0 20n

* line 1 dark, line 2 lit, lines 3 to 8 dark
meas tran bus_dark find v(bus) at=6.655u
meas tran signal_dark find v(PIX) at=4.01u
meas tran reset_dark find v(PIX) at=6.655u
meas tran bus_lit find v(bus) at=13.455u
meas tran signal_lit find v(PIX) at=10.81u
meas tran reset_lit find v(PIX) at=13.455u
let swing_dark = reset_dark - signal_dark
let swing_lit = reset_lit - signal_lit
let gain = (bus_lit - bus_dark) / (swing_lit - swing_dark)
let bus_dark_mv = 1000 * bus_dark
let swing_lit_mv = 1000 * swing_lit
print gain bus_dark_mv swing_lit_mv

meas tran dark3 find v(bus) at=20.255u
meas tran dark4 find v(bus) at=27.055u
meas tran dark5 find v(bus) at=33.855u
meas tran dark6 find v(bus) at=40.655u
meas tran dark7 find v(bus) at=47.455u
meas tran dark8 find v(bus) at=54.255u
let darks = vector(6)
let darks[0] = dark3
let darks[1] = dark4
let darks[2] = dark5
let darks[3] = dark6
let darks[4] = dark7
let darks[5] = dark8
let dark_spread_mv = 1000 * (vecmax(darks) - vecmin(darks))
let dark_after_lit_mv = 1000 * (dark3 - dark8)
print dark_spread_mv dark_after_lit_mv

* VCLAMP shift and supply current during auto-zero of line 1
meas tran vclamp_az find v(xchannel.xcore.vclamp) at=4.0u
meas tran vclamp_idle find v(xchannel.xcore.vclamp) at=6.6u
meas tran cout_az find v(xchannel.xcore.cout) at=4.0u
meas tran gate_az find v(xchannel.xcore.g) at=4.0u
let clamp_shift_mv = 1000 * (vclamp_az - vclamp_idle)
print clamp_shift_mv cout_az gate_az
set clamp_shift_mv = "$&clamp_shift_mv"

* LATE READ
* The second sample is held 24 us, the last read of a 480-column array in two banks.
* COUT must not drift from its value at 1.5 us.
alterparam tsecond=24u
alterparam iphoto=0
alterparam itest=1u
reset
tran 2n 29.5u 0 20n
meas tran cout_early find v(xchannel.xcore.cout) at=6.555u
meas tran cout_late find v(xchannel.xcore.cout) at=29.055u
let late_read_mv = 1000 * (cout_late - cout_early)
print late_read_mv

* CLAMP CURRENT
* Only source I may flow through S2 into the DAC during auto-zero.
meas tran vclamp_unloaded find v(xchannel.xcore.vclamp) at=11.9u
meas tran vclamp_loaded find v(xchannel.xcore.vclamp) at=28.9u
let dac_kohm = (vclamp_loaded - vclamp_unloaded) / 1u / 1k
let clamp_ua = $clamp_shift_mv / dac_kohm
print dac_kohm clamp_ua
.endc
.end
