TULCA eclipse bench: photocurrent on through the whole line, against the bus at 300 mV of swing

.include ../cells/tulca_channel.spice
.include line.inc
.include channel.inc

* PHOTOCURRENT
* ilit flows over the 1 us integration only, as in the ramp bench, and iwhole for the whole line.
.param ilit=0 iwhole=0
ilit PIX 0 PWL(0 0 1010n 0 1012n {ilit} 2010n {ilit} 2012n 0)
iwhole PIX 0 {iwhole}

.control
set num_threads=1
save bus PIX xchannel.column xchannel.xcore.eclipse

* PHOTODIODE SIDEWALL CHARGE
* ngspice builds a diode's sidewall charge above FCS x PHP from the bottom junction's F1, so the
* kit's photodiode (PHP 0.2 V) gains 0.24 fC at 0.1 V forward, and a pixel driven past ground
* can stall there with no solution for a short step. PHP and TPHP are raised by the ratio that
* makes the two F1 terms equal at every temperature. With MJSW 0.0009 this moves the sidewall
* capacitance by under 0.1 %. reset reloads the deck, so the change follows every reset.
set sidewall_model = xchannel.xpixel.xdiode:ndiode
set sidewall_php = 0.83733
set sidewall_tphp = 0.0014113

* Vectors made before the first analysis live in the constants plot and survive every run.
compose wholes values 0.1u 0.3u 1u 3u 10u
let sidewall_set = 0
let lits = vector(3)
let swings = vector(3)
let lit_bus = vector(3)
let whole_bus = vector(5)
let low_swing = 0
let high_swing = 0
let bus_300 = 0
let dark_gap = 0
let k = 0

* SWING SCALE
* A dark line, a line at 55 nA, and a line at the current that the first two put at 300 mV.
* Swing is counted from the dark line, as in the ramp bench.
let lits[1] = 55n
while k < 3
  if k = 2
    let lits[2] = lits[1] * 0.3 / (swings[1] - swings[0])
  end
  let current = lits[k]
  alterparam ilit = $&current
  alterparam iwhole = 0
  reset
  altermod $sidewall_model php=$sidewall_php tphp=$sidewall_tphp
  let sidewall_set = @$sidewall_model[php]
  tran 2n 6.8u 0 20n
  meas tran signal find v(PIX) at=4.01u
  meas tran level find v(PIX) at=6.655u
  meas tran out find v(bus) at=6.655u
  let swings[k] = level - signal
  let lit_bus[k] = out
  if k = 0
    meas tran column_dark find v(xchannel.column) at=6.5u
    meas tran clamp_level find v(xchannel.xcore.eclipse) at=6.5u
    let dark_gap = column_dark - clamp_level
  end
  let k = k + 1
end
let low_swing = swings[1] - swings[0]
let high_swing = swings[2] - swings[0]
let bus_300 = lit_bus[1] + (lit_bus[2] - lit_bus[1]) * (0.3 - low_swing) / (high_swing - low_swing)

* WHOLE-LINE PHOTOCURRENT
let k = 0
while k < 5
  let current = wholes[k]
  alterparam ilit = 0
  alterparam iwhole = $&current
  reset
  altermod $sidewall_model php=$sidewall_php tphp=$sidewall_tphp
  let sidewall_set = @$sidewall_model[php]
  tran 2n 6.8u 0 20n
  meas tran out find v(bus) at=6.655u
  let whole_bus[k] = out
  let k = k + 1
end
print whole_bus

* The second lit line must land within 20 mV of 300 mV, or the scale is not trusted.
let bus_dark_mv = 1000 * lit_bus[0]
let bus_300_mv = 1000 * bus_300
let scale_swing_mv = 1000 * high_swing
let lowest_mv = 1000 * vecmin(whole_bus)
let eclipse_mv = lowest_mv - bus_300_mv
* how far a dark column line sits above the clamp's level in the second sample
let dark_gap_mv = 1000 * dark_gap
if sidewall_set < 0.8
  echo "eclipse: the photodiode model $sidewall_model was not found, so its sidewall charge is unchanged"
  let eclipse_mv = -1000
end
if abs(high_swing - 0.3) > 0.02
  echo "eclipse: the second lit line reads $&scale_swing_mv mV of swing, not 300 mV"
  let eclipse_mv = -1000
end
print bus_dark_mv bus_300_mv scale_swing_mv lowest_mv eclipse_mv dark_gap_mv
.endc
.end
