* CHANNEL UNDER TEST
* Supply, bias, power down and trim code around the channel, with the bus load.
.param vdd=1.8

* supply step of vstep at tstep, 2 ns edge, for the supply bench; none by default
.param vstep=0 tstep=1
vvdd VDD 0 PWL(0 {vdd} {tstep} {vdd} {tstep+2n} {vdd+vstep})

* bias bank output: 2 uA with 50 MOhm and 0.2 pF, on a supply of its own
* so that the channel's current can be told apart
.param ibias=2u bank=1
vbank bank 0 {bank*vdd}
iibias bank IBIAS {ibias}
ribias bank IBIAS 50meg
cibias IBIAS 0 0.2p

* reference mode and level, the clean 1.5 V reference unless a bench sets them
.param vref=1.5 vreftied=0
.include vref.inc

* PD is released at tpd when pdlevel is 1, and held low when it is 0
.param pdlevel=0 tpd=2.5u
vpd_drive pd_drive 0 PWL(0 {pdlevel*vdd} {tpd} {pdlevel*vdd} {tpd+2n} 0)
rpd pd_drive PD 1k

* trim code, 32 unless a bench sets it
.param code=32
vt0_drive t0_drive 0 {vdd*(floor(code/1)-2*floor(code/2))}
vt1_drive t1_drive 0 {vdd*(floor(code/2)-2*floor(code/4))}
vt2_drive t2_drive 0 {vdd*(floor(code/4)-2*floor(code/8))}
vt3_drive t3_drive 0 {vdd*(floor(code/8)-2*floor(code/16))}
vt4_drive t4_drive 0 {vdd*(floor(code/16)-2*floor(code/32))}
vt5_drive t5_drive 0 {vdd*(floor(code/32)-2*floor(code/64))}
rt0 t0_drive T0 1k
rt1 t1_drive T1 1k
rt2 t2_drive T2 1k
rt3 t3_drive T3 1k
rt4 t4_drive T4 1k
rt5 t5_drive T5 1k

xchannel VDD 0 IBIAS VREF PD rst sel vrd az clp rd col T0 T1 T2 T3 T4 T5 bus PIX tulca_channel
* shared readout bus (wire estimate)
cbus bus 0 2p
