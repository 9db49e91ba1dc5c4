TULCA wake-up bench: PD released as the first sample of a dark line starts, for the shortest first sample

.include ../cells/tulca_channel.spice
.include line.inc
.include channel.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save bus xchannel.xcore.vclamp xchannel.xcore.pbias xchannel.xcore.nbias xchannel.xcore.nload vvdd#branch vbank#branch vvref#branch

* Vectors made before the first analysis live in the constants plot and survive every run.
compose coarse values 0.2u 0.3u 0.4u 0.5u 0.6u 0.7u 0.8u 0.9u 1u 1.1u 1.2u 1.3u 1.4u 1.5u 1.6u 1.7u 1.8u 1.9u 2u
let count = length(coarse)
let coarse_errors = vector(count)
let refined = vector(4)
let refined_errors = vector(4)
let reference = 0
let sample = 0
let stop = 0
let read = 0
let shortest = 0
let settled = 1
let k = 0
let release = 2.01u
let recovery = vector(4)

* REFERENCE LINE, NEVER POWERED DOWN
alterparam pdlevel=0
alterparam tfirst=2u
reset
tran 2n 6.8u 0 20n
meas tran first find v(bus) at=6.655u
let reference = first

* FIRST SAMPLE FROM PD RELEASE
* PD falls as SEL, AZ and CLP rise at 2.01 us. The rest of the line follows the first sample.
alterparam pdlevel=1
alterparam tpd=2.01u
while k < count
  let sample = coarse[k]
  let stop = 4.8u + sample
  let read = 4.655u + sample
  set stoptime = "$&stop"
  set readtime = "$&read"
  alterparam tfirst = $&sample
  reset
  tran 2n $stoptime 0 20n
  meas tran out find v(bus) at=$readtime
  let coarse_errors[k] = 1000 * abs(out - reference)
  let k = k + 1
end
print coarse_errors

* The shortest coarse length from which every longer one reads within 1 mV
let k = count - 1
while k >= 0
  if coarse_errors[k] > 1
    let settled = 0
  end
  if settled > 0
    let shortest = coarse[k]
  end
  let k = k - 1
end

* 20 ns steps below the shortest coarse length
let k = 0
if shortest < 0.2u
  let k = 4
end
while k < 4
  let sample = shortest - 80n + 20n * k
  let refined[k] = sample
  let stop = 4.8u + sample
  let read = 4.655u + sample
  set stoptime = "$&stop"
  set readtime = "$&read"
  alterparam tfirst = $&sample
  reset
  tran 2n $stoptime 0 20n
  meas tran out find v(bus) at=$readtime
  let refined_errors[k] = 1000 * abs(out - reference)
  let k = k + 1
end
print refined_errors
let k = 3
let settled = 1
if shortest < 0.2u
  let k = -1
end
while k >= 0
  if refined_errors[k] > 1
    let settled = 0
  end
  if settled > 0
    let shortest = refined[k]
  end
  let k = k - 1
end

* Wake-up ends with the first sample, when CLP falls 20 ns after AZ.
let wake_us = (shortest + 20n) * 1e6
if coarse_errors[count - 1] > 1
  let wake_us = 1e3
end
let first_sample_us = shortest * 1e6
print wake_us first_sample_us

* READ ERROR AGAINST WAKE-UP TIME
* every first sample that was run, for wrdata, with the refined ones only when they ran
let runs = count
if shortest >= 0.2u
  let runs = count + 4
end
let wake_axis_us = vector(runs)
let error_points_mv = vector(runs)
let k = 0
while k < count
  let wake_axis_us[k] = (coarse[k] + 20n) * 1e6
  let error_points_mv[k] = coarse_errors[k]
  let k = k + 1
end
while k < runs
  let wake_axis_us[k] = (refined[k - count] + 20n) * 1e6
  let error_points_mv[k] = refined_errors[k - count]
  let k = k + 1
end
set transient = $curplot
setplot new
let wake_axis_us = {$transient}.wake_axis_us
let read_error_mv = {$transient}.error_points_mv
setscale wake_axis_us
wrdata wakeup_errors.dat read_error_mv
setplot $transient

* BIAS RECOVERY
* PD released at 2.01 us with the clocks idle. Each net's recovery time ends when it last
* leaves 1 mV of its value at 7 us.
alterparam tstart=10u
reset
tran 2n 7u 0 20n
meas tran vclamp_final find v(xchannel.xcore.vclamp) at=7u
meas tran pbias_final find v(xchannel.xcore.pbias) at=7u
meas tran nbias_final find v(xchannel.xcore.nbias) at=7u
let recovery[0] = vecmax(time * (abs(v(xchannel.xcore.vclamp) - vclamp_final) gt 1m))
let recovery[1] = vecmax(time * (abs(v(xchannel.xcore.pbias) - pbias_final) gt 1m))
let recovery[2] = vecmax(time * (abs(v(xchannel.xcore.nbias) - nbias_final) gt 1m))
meas tran nload_final find v(xchannel.xcore.nload) at=7u
let recovery[3] = vecmax(time * (abs(v(xchannel.xcore.nload) - nload_final) gt 1m))
let k = 0
while k < 4
  if recovery[k] < release
    let recovery[k] = release
  end
  let k = k + 1
end
let vclamp_us = (recovery[0] - release) * 1e6
let pbias_us = (recovery[1] - release) * 1e6
let nbias_us = (recovery[2] - release) * 1e6
let nload_us = (recovery[3] - release) * 1e6
print vclamp_us pbias_us nbias_us nload_us

* bias nets from 0.1 us before PD release to the end, against their value at 7 us
let first = mean(time lt release - 0.1u) * length(time)
let last = length(time) - 1
let after_release_us = 1e6 * (time[first, last] - release)
let vclamp_mv = 1000 * (v(xchannel.xcore.vclamp)[first, last] - vclamp_final)
let pbias_mv = 1000 * (v(xchannel.xcore.pbias)[first, last] - pbias_final)
let nbias_mv = 1000 * (v(xchannel.xcore.nbias)[first, last] - nbias_final)
set transient = $curplot
setplot new
let after_release_us = {$transient}.after_release_us
let vclamp_mv = {$transient}.vclamp_mv
let pbias_mv = {$transient}.pbias_mv
let nbias_mv = {$transient}.nbias_mv
setscale after_release_us
wrdata wakeup_bias.dat vclamp_mv pbias_mv nbias_mv
setplot $transient

* LINE AFTER A LONG POWER-DOWN
* 100 us of power-down with the clocks idle, then PD released as a full first sample starts. Held
* nodes have had time to leak, so the line must still read within 1 mV of the reference line.
* The supply current near the end of the power-down includes IBIAS, which the bias bank keeps on.
alterparam tstart=100u
alterparam tfirst=2u
alterparam tpd=102.01u
reset
tran 2n 106.8u 0 20n
meas tran long_out find v(bus) at=106.655u
let supply_current = vvdd#branch + vbank#branch + vvref#branch
meas tran down_current avg supply_current from=90u to=100u
let long_down_mv = 1000 * abs(long_out - reference)
let down_ua = -1e6 * down_current
print long_down_mv down_ua
.endc
.end
