TULCA read-noise bench: .noise estimate referred to the pixel node, with reset and hold kT/C

.include ../cells/tulca_channel.spice
.include channel.inc

* AUTO-ZERO STATE
* Static clocks through 1 kOhm: SEL, AZ and CLP high, RST, RD and COL low.
vhigh_drive high_drive 0 {vdd}
rsel high_drive sel 1k
raz high_drive az 1k
rclp high_drive clp 1k
rvrd high_drive vrd 1k
rrst 0 rst 1k
rrd 0 rd 1k
rcol 0 col 1k

* PIXEL NODE
* Held at its dark level by the noise input source, so the reset noise is taken apart below.
.param pixlevel=1.2
vpixel PIX 0 dc {pixlevel} ac 1

* kT in a node voltage, scaled by 1e20, at the corner temperature
bkt kt 0 v = {1.380649e-3 * (temper + 273.15)}
rkt kt 0 1meg

.control
set num_threads=1
op
let kt_joule = v(kt) * 1e-20
set kt_joule = "$&kt_joule"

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

* REFERRED TO THE PIXEL NODE
* Two uncorrelated resets of kT/C each. Not included: the noise of M and the bus sink in the read sample.
let reset_uv = 1e6 * sqrt(2 * $kt_joule / $c_pixel)
let hold_uv = 1e6 * sqrt($hold_v2) / $front_gain
let chain_uv = 1e6 * sqrt(chain_v2) / $front_gain
let read_noise_uv = sqrt(reset_uv^2 + hold_uv^2 + chain_uv^2)
let c_pixel_ff = 1e15 * $c_pixel
let front_gain = $front_gain
print c_pixel_ff front_gain reset_uv hold_uv chain_uv read_noise_uv
.endc
.end
