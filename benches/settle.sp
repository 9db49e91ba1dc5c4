TULCA settling bench: bus precharged to the far level, then the column is read

.include ../cells/tulca_channel.spice
.include line.inc
.include channel.inc

* BUS PRECHARGE
* The bus is left at another column's level by a kit switch that opens 20 ns before COL rises.
.param busstart=0.9
vprecharge precharge 0 {busstart}
rprecharge precharge precharge_switch 1k
vprecharge_gate precharge_gate_drive 0 PWL(0 {vdd} {tcol-20n} {vdd} {tcol-18n} 0)
rprecharge_gate precharge_gate_drive precharge_gate 1k
xprecharge precharge_switch precharge_gate bus 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* PHOTOCURRENT
.param iphoto=0
iphoto PIX 0 PWL(0 0 1010n 0 1012n {iphoto} 2010n {iphoto} 2012n 0)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save bus
alterparam tcolumn=1u
let edge = 6.56u

* FALLING: dark column after a saturated one
alterparam busstart=0.9
alterparam iphoto=0
reset
tran 0.5n 7.8u 0 1n
meas tran final_fall find v(bus) at=7.55u
let window = (time ge edge) * (time le 7.55u)
let outside = window * (abs(v(bus) - final_fall) gt 1m)
let settle_fall_ns = 1e9 * (vecmax(outside * time) - edge)
print settle_fall_ns
set fall = "$&settle_fall_ns"

* waveform from 20 ns before the edge to 180 ns after, in a plot of its own for wrdata
let first = mean(time lt edge - 20n) * length(time)
let last = mean(time le edge + 180n) * length(time) - 1
let time_ns = 1e9 * (time[first, last] - edge)
let bus_v = v(bus)[first, last]
let error_mv = 1000 * (bus_v - final_fall)
set transient = $curplot
setplot new
let time_ns = {$transient}.time_ns
let bus_v = {$transient}.bus_v
let error_mv = {$transient}.error_mv
setscale time_ns
wrdata settle_fall.dat bus_v error_mv
setplot $transient

* RISING: column at 450 mV swing after a low dark one
alterparam busstart=0.25
alterparam iphoto=90n
reset
tran 0.5n 7.8u 0 1n
meas tran final_rise find v(bus) at=7.55u
let window = (time ge edge) * (time le 7.55u)
let outside = window * (abs(v(bus) - final_rise) gt 1m)
let settle_rise_ns = 1e9 * (vecmax(outside * time) - edge)
print settle_rise_ns

let first = mean(time lt edge - 20n) * length(time)
let last = mean(time le edge + 180n) * length(time) - 1
let time_ns = 1e9 * (time[first, last] - edge)
let bus_v = v(bus)[first, last]
let error_mv = 1000 * (bus_v - final_rise)
set transient = $curplot
setplot new
let time_ns = {$transient}.time_ns
let bus_v = {$transient}.bus_v
let error_mv = {$transient}.error_mv
setscale time_ns
wrdata settle_rise.dat bus_v error_mv
setplot $transient

let settle_ns = $fall
if settle_rise_ns > settle_ns
  let settle_ns = settle_rise_ns
end
print settle_ns
.endc
.end
