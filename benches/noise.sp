TULCA read-noise bench: .noise estimate referred to the pixel node, with reset and hold kT/C

.include ../cells/tulca_channel.spice
.include channel.inc

* CLOCKS
* Static levels through 1 kOhm. With read=0 the channel is in auto-zero (SEL, AZ and CLP high),
* with read=1 it is in the column read (SEL, RD and COL high). RST is low in both.
.param read=0
vsel_drive sel_drive 0 {vdd}
vvrd_drive vrd_drive 0 {vdd}
vaz_drive az_drive 0 {(1-read)*vdd}
vrd_drive rd_drive 0 {read*vdd}
rsel sel_drive sel 1k
rvrd vrd_drive vrd 1k
raz az_drive az 1k
rclp az_drive clp 1k
rrd rd_drive rd 1k
rcol rd_drive col 1k
rrst 0 rst 1k

* PIXEL NODE
* Held at its dark level by the noise input source, so the reset noise is taken apart below.
.param pixlevel=1.2
vpixel PIX 0 dc {pixlevel} ac 1

* G HELD IN THE READ STATE
* G floats once S1 opens, so no operating point exists for it. It is tied through holdres to a
* source at its auto-zero level, which fixes the DC point, and for the read noise also through
* holdcap, which shorts the chain's noise arriving through CH. 1e15 Ohm and 1e-18 F leave the
* auto-zero state untouched. 10 MOhm on 1 uF puts its own noise below 0.02 Hz.
.param ghold=0 holdres=1e15 holdcap=1e-18
vhold hold 0 {ghold}
rhold xchannel.xcore.g hold {holdres}
chold xchannel.xcore.g hold {holdcap}

* kT in a node voltage, scaled by 1e20, at the corner temperature
bkt kt 0 v = {1.380649e-3 * (temper + 273.15)}
rkt kt 0 1meg

.control
set num_threads=1
op
let kt_joule = v(kt) * 1e-20
let g_az = v(xchannel.xcore.g)
set kt_joule = "$&kt_joule"
set g_az = "$&g_az"

* PIXEL CAPACITANCE AND FRONT GAIN
ac lin 1 1k 1k
let c_pixel = abs(i(vpixel)) / (2 * pi * 1k)
let front_gain = abs(v(xchannel.xcore.vs))
set c_pixel = "$&c_pixel"
set front_gain = "$&front_gain"

* SAMPLED ON THE HOLD CAPACITOR
* G against VS at the end of auto-zero: hold kT/C through S1 and S2, the loop and the DAC.
* Double sampling takes out what lies below the line rate, so the band starts at 10 kHz.
noise v(xchannel.xcore.g, xchannel.xcore.vs) vpixel dec 20 10k 10g
setplot noise2
let hold_v2 = onoise_total^2
set hold_v2 = "$&hold_v2"

* SECOND SAMPLE
* The pixel follower and the buffer add their noise at VS again.
noise v(xchannel.xcore.vs) vpixel dec 20 10k 10g
setplot noise4
let chain_v2 = onoise_total^2
set chain_v2 = "$&chain_v2"

* READ STATE
* M follows G onto the 2 pF bus through S4, with the bus sink on COUT.
alterparam read=1
alterparam ghold=$g_az
alterparam holdres=10meg
reset
op
let g_read_mv = 1000 * (v(xchannel.xcore.g) - $g_az)
set g_read_mv = "$&g_read_mv"

* GAIN FROM VS TO THE BUS
* At 1 MHz the 10 MOhm hold is open against CH (its corner lies near 15 kHz) and the bus is
* still flat, so CH and the follower pass the swing at VS as they do in the read.
ac lin 1 1meg 1meg
let back_gain = abs(v(bus)) / abs(v(xchannel.xcore.vs))
set back_gain = "$&back_gain"

* NOISE AT THE BUS
* M, the bus sink and its NBIAS mirror, and S4, over the bus bandwidth, with G held by holdcap
alterparam holdcap=1u
reset
noise v(bus) vpixel dec 20 10k 10g
setplot noise6
let read_v2 = onoise_total^2

* REFERRED TO THE PIXEL NODE
* Two uncorrelated resets of kT/C each
let reset_uv = 1e6 * sqrt(2 * $kt_joule / $c_pixel)
let hold_uv = 1e6 * sqrt($hold_v2) / $front_gain
let chain_uv = 1e6 * sqrt($chain_v2) / $front_gain
let bus_gain = $front_gain * $back_gain
let read_uv = 1e6 * sqrt(read_v2) / bus_gain
let read_noise_uv = sqrt(reset_uv^2 + hold_uv^2 + chain_uv^2 + read_uv^2)
let c_pixel_ff = 1e15 * $c_pixel
let front_gain = $front_gain
let g_read_mv = $g_read_mv
print c_pixel_ff front_gain bus_gain g_read_mv
print reset_uv hold_uv chain_uv read_uv read_noise_uv
.endc
.end
