TULCA power bench: supply current in the read state and over one dark line

.include ../cells/tulca_channel.spice
.include line.inc
.include channel.inc

.control
set num_threads=1
save vvdd#branch vbank#branch vvref#branch VDD
tran 2n 6.8u 0 20n
* The bias current and the string's current from the reference are counted as drawn from VDD.
let supply_current = vvdd#branch + vbank#branch + vvref#branch
meas tran read_current avg supply_current from=5.6u to=6.5u
meas tran line_current avg supply_current from=0 to=6.8u
meas tran supply avg v(VDD) from=0 to=6.8u
let active_uw = -1e6 * supply * read_current
let line_uw = -1e6 * supply * line_current
print active_uw line_uw

* POWER DOWN
* With IBIAS present the IBIAS diode keeps NBIAS charged. With IBIAS absent only leakage is left.
alterparam pdlevel=1
alterparam tpd=1
reset
tran 2n 6.8u 0 20n
let supply_current = vvdd#branch + vbank#branch + vvref#branch
meas tran down_current avg supply_current from=5.6u to=6.5u
let down_ua = -1e6 * down_current
print down_ua
alterparam ibias=0
alterparam bank=0
reset
tran 2n 6.8u 0 20n
meas tran leakage_current avg vvdd#branch from=5.6u to=6.5u
let leakage_na = -1e9 * leakage_current
print leakage_na
.endc
.end
