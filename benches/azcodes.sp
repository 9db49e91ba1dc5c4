TULCA auto-zero over the trim range: dark lines at codes 0, 32 and 63

.include ../cells/tulca_channel.spice
.include line.inc
.include channel.inc

.control
set num_threads=1
save bus VDD VREF xchannel.xcore.d xchannel.xcore.g

* Vectors made before the first analysis live in the constants plot and survive every run.
compose codes values 0 32 63
let drain = vector(3)
let gate = vector(3)
let level = vector(3)
let supply = 0
let k = 0

* One dark line a code. D and G are read just before AZ falls, the bus before COL falls.
* The 1 ns step limit keeps the numerical error of the read after the bus step under 0.1 mV.
while k < 3
  let code = codes[k]
  alterparam code = $&code
  reset
  tran 1n 6.8u 0 1n
  meas tran drain_end find v(xchannel.xcore.d) at=4.0u
  meas tran gate_end find v(xchannel.xcore.g) at=4.0u
  meas tran bus_read find v(bus) at=6.655u
  meas tran supply_read find v(VREF) at=6.655u
  let drain[k] = drain_end
  let gate[k] = gate_end
  let level[k] = bus_read
  let supply = supply_read
  let k = k + 1
end

* RESULTS
* One step of the string is its top over 375 units, VREF in either mode.
let dg_code0_mv = 1000 * (drain[0] - gate[0])
let dg_code32_mv = 1000 * (drain[1] - gate[1])
let dg_code63_mv = 1000 * (drain[2] - gate[2])
let dg_worst_mv = 1000 * vecmax(abs(drain - gate))
let gate_code0 = gate[0]
let gate_code63 = gate[2]
let step_mv = 1000 * (level[2] - level[0])
let step_ratio = (level[2] - level[0]) / (63 * supply / 375)
print dg_code0_mv dg_code32_mv dg_code63_mv dg_worst_mv
print gate_code0 gate_code63
print step_mv step_ratio
.endc
.end
