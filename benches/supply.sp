TULCA supply bench: dark level against supply and temperature, supply steps in each sample, code 32

.include ../cells/tulca_channel.spice
.include line.inc
.include channel.inc

* temperature of the simulation, as a node voltage
btemperature temperature 0 v = {temper}
rtemperature temperature 0 1meg

.control
set num_threads=1
save bus VDD temperature

* DARK LINE AT THE CORNER
tran 2n 6.8u 0 20n
meas tran dark find v(bus) at=6.655u
meas tran supply find v(VDD) at=6.655u
meas tran corner_temp find v(temperature) at=6.655u
set dark = "$&dark"
set supply = "$&supply"
set corner_temp = "$&corner_temp"

* DARK LINES 50 MV AROUND THE SUPPLY
* alterparam moves the channel, its clocks and the trim code together, as on a die.
let low = $supply - 0.05
alterparam vdd = $&low
reset
tran 2n 6.8u 0 20n
meas tran dark_low find v(bus) at=6.655u
meas tran supply_low find v(VDD) at=6.655u
set dark_low = "$&dark_low"
set supply_low = "$&supply_low"

let high = $supply + 0.05
alterparam vdd = $&high
reset
tran 2n 6.8u 0 20n
meas tran dark_high find v(bus) at=6.655u
meas tran supply_high find v(VDD) at=6.655u
let dark_supply_mv_per_v = 1000 * (dark_high - $dark_low) / (supply_high - $supply_low)
set dark_supply_mv_per_v = "$&dark_supply_mv_per_v"

* DARK LINE 20 K AWAY
* Inside the range of -20 to 85 C, so up from a cold corner and down from a hot one.
* option temp is set after reset, which would restore the corner's temperature.
let second_temp = $corner_temp + 20
if second_temp > 85
  let second_temp = $corner_temp - 20
end
alterparam vdd = $supply
reset
option temp = $&second_temp
tran 2n 6.8u 0 20n
meas tran dark_second find v(bus) at=6.655u
meas tran temp_reached find v(temperature) at=6.655u
let dark_temp_mv_per_k = 1000 * (dark_second - $dark) / (temp_reached - $corner_temp)
set dark_temp_mv_per_k = "$&dark_temp_mv_per_k"
set temp_reached = "$&temp_reached"

* SUPPLY STEPS
* 10 mV on VDD alone, the logic inputs and the code keep their levels. The first is at 3 us,
* halfway through auto-zero, the second at 5.8 us, halfway through the second sample.
* Each is the bus change at the read over the step, against the dark line at the corner.
alterparam vstep = 10m
alterparam tstep = 3u
reset
tran 2n 6.8u 0 20n
meas tran step_first find v(bus) at=6.655u
meas tran supply_first find v(VDD) at=6.655u
let step_first_vv = (step_first - $dark) / (supply_first - $supply)
set step_first_vv = "$&step_first_vv"

alterparam tstep = 5.8u
reset
tran 2n 6.8u 0 20n
meas tran step_second find v(bus) at=6.655u
meas tran supply_second find v(VDD) at=6.655u
let step_second_vv = (step_second - $dark) / (supply_second - $supply)

* Measures vanish with their plot, so the figures come back from variables.
let supply_v = $supply
let dark_mv = 1000 * $dark
let dark_supply_mv_per_v = $dark_supply_mv_per_v
let dark_temp_mv_per_k = $dark_temp_mv_per_k
let step_first_vv = $step_first_vv
let second_temp_c = $temp_reached
print supply_v dark_mv dark_supply_mv_per_v second_temp_c dark_temp_mv_per_k step_first_vv step_second_vv
.endc
.end
