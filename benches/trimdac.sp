Trim DAC block bench: levels, steps, output resistance, power-down and wake-up
* To run by hand, uncomment the next line and run ngspice -b from this folder.
*.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt

.include ../cells/tulca_trimdac.spice
.param vdd=1.8
* string top on the clean reference, the datasheet's recommended mode
.param vref=1.5
* The steps are read to about 1 uV. The default reltol of 1e-3 leaves 20 uV of solver noise.
.option reltol=1e-4

* SEQUENCE
* Code 32 from the start, power-down 0.5-2 us, then wake-up. 6-10 us a 1 uA load into VCLAMP.
* Code 0 follows at 10 us and is held for 2 us, then every code k up to 63 for 1 us from 11 + k us.
* 1 us is about seven time constants at ss_hot, which leaves up to 10 uV of settling in the steps next to a carry.
vdd vdd 0 {vdd}
vvref vref 0 {vref}
vpd_drive pd_drive 0 PWL(0 0 0.5u 0 0.502u {vdd} 2u {vdd} 2.002u 0)
vt0_drive t0_drive 0 PULSE(0 {vdd} 12u 2n 2n 998n 2u)
vt1_drive t1_drive 0 PULSE(0 {vdd} 13u 2n 2n 1998n 4u)
vt2_drive t2_drive 0 PULSE(0 {vdd} 15u 2n 2n 3998n 8u)
vt3_drive t3_drive 0 PULSE(0 {vdd} 19u 2n 2n 7998n 16u)
vt4_drive t4_drive 0 PULSE(0 {vdd} 27u 2n 2n 15998n 32u)
vt5_drive t5_drive 0 PWL(0 {vdd} 10u {vdd} 10.002u 0 43u 0 43.002u {vdd})

rpd pd_drive pd 1k
rt0 t0_drive t0 1k
rt1 t1_drive t1 1k
rt2 t2_drive t2 1k
rt3 t3_drive t3 1k
rt4 t4_drive t4 1k
rt5 t5_drive t5 1k

* auto-zero current of the M stage, flowing into VCLAMP
iload 0 vclamp PULSE(0 1u 6u 2n 2n 3998n 1)

xdac vdd 0 vref pd t0 t1 t2 t3 t4 t5 vclamp tulca_trimdac
* S2 and the wire to the M stage (wire estimate)
cload vclamp 0 20f

.control
set num_threads=1
save v(vclamp) i(vdd) i(vvref)
tran 10n 75u

* SUPPLY
* The string draws only from VREF, and the logic on VDD only leakage.
meas tran pd_amps avg i(vvref) from=1u to=1.9u
meas tran pd_logic_amps avg i(vdd) from=1u to=1.9u
meas tran string_amps avg i(vvref) from=5u to=5.9u
let pd_supply_na = -pd_amps / 1n
let pd_logic_na = -pd_logic_amps / 1n
let string_ua = -string_amps / 1u

* HOLD IN POWER-DOWN
meas tran vclamp_before find v(vclamp) at=0.49u
meas tran vclamp_held find v(vclamp) at=1.99u
let pd_droop_mv = (vclamp_before - vclamp_held) / 1m

* WAKE-UP
meas tran vclamp_code32 find v(vclamp) at=5.9u
let wake_error = abs(v(vclamp) - vclamp_code32)
meas tran wake_at when wake_error=1m cross=last from=2u to=5.9u
let wake_ns = (wake_at - 2.001u) / 1n

* OUTPUT RESISTANCE
meas tran vclamp_loaded find v(vclamp) at=9.9u
let rout_kohm = (vclamp_loaded - vclamp_code32) / 1u / 1k

print vclamp_code32 rout_kohm string_ua pd_supply_na pd_logic_na pd_droop_mv wake_ns

* CODE SWEEP
* Each level is read 50 ns before the code changes, on an even 10 ns grid.
linearize v(vclamp)
let level = vector(64)
let k = 0
while k < 64
  let level[k] = v(vclamp)[1195 + k * 100]
  let k = k + 1
end
let step = level[1,63] - level[0,62]
let vclamp_code0 = level[0]
let vclamp_code63 = level[63]
let step_avg_mv = (level[63] - level[0]) / 63 / 1m
let step_min_mv = vecmin(step) / 1m
let step_max_mv = vecmax(step) / 1m
print vclamp_code0 vclamp_code63 step_avg_mv step_min_mv step_max_mv
.endc

.end
