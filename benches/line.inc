* LINE SEQUENCE
* One line every 6.8 us at the default timing, repeating, starting at tstart.
* Clocks reach the channel through 1 kOhm with edges of tedge.
* frame reset 0.01-1.01 us, integration 1.01-2.01 us, first sample from 2.01 us with AZ high
* for tfirst and CLP 20 ns longer, then, shifted by tfirst less 2 us: pixel reset 4.05-5.05 us,
* second sample 5.06 us for tsecond, column read for tcolumn.
* COL falls first and SEL and RD 20 ns later, so the bus is read before any of them moves.
.param tstart=0 tfirst=2u tsecond=1.5u tcolumn=100n tedge=2n
.param tshift={tfirst-2u} tcol={5.06u+tshift+tsecond} tread={tcol+tcolumn-5n} tline={tcol+tcolumn+140n}

vrst_drive rst_drive 0 PWL(0 0 10n 0 {10n+tedge} {vdd} 1010n {vdd} {1010n+tedge} 0 {4050n+tshift} 0 {4050n+tshift+tedge} {vdd} {5050n+tshift} {vdd} {5050n+tshift+tedge} 0 {tline} 0 r=0 td={tstart})
vvrd_drive vrd_drive 0 PWL(0 {vdd} 10n {vdd} {10n+tedge} 0 110n 0 {110n+tedge} {vdd} {4050n+tshift} {vdd} {4050n+tshift+tedge} 0 {4150n+tshift} 0 {4150n+tshift+tedge} {vdd} {tline} {vdd} r=0 td={tstart})
vsel_drive sel_drive 0 PWL(0 0 2010n 0 {2010n+tedge} {vdd} {tcol+tcolumn+20n} {vdd} {tcol+tcolumn+20n+tedge} 0 {tline} 0 r=0 td={tstart})
vaz_drive az_drive 0 PWL(0 0 2010n 0 {2010n+tedge} {vdd} {2010n+tfirst} {vdd} {2010n+tfirst+tedge} 0 {tline} 0 r=0 td={tstart})
vclp_drive clp_drive 0 PWL(0 0 2010n 0 {2010n+tedge} {vdd} {2030n+tfirst} {vdd} {2030n+tfirst+tedge} 0 {tline} 0 r=0 td={tstart})
vrd_drive rd_drive 0 PWL(0 0 {5060n+tshift} 0 {5060n+tshift+tedge} {vdd} {tcol+tcolumn+20n} {vdd} {tcol+tcolumn+20n+tedge} 0 {tline} 0 r=0 td={tstart})
vcol_drive col_drive 0 PWL(0 0 {tcol} 0 {tcol+tedge} {vdd} {tcol+tcolumn} {vdd} {tcol+tcolumn+tedge} 0 {tline} 0 r=0 td={tstart})

rrst rst_drive rst 1k
rvrd vrd_drive vrd 1k
rsel sel_drive sel 1k
raz az_drive az 1k
rclp clp_drive clp 1k
rrd rd_drive rd 1k
rcol col_drive col 1k

* STEP LIMIT
* ngspice's maximum step is global, and at 20 ns a bus read after a step is off by up to 1.6 mV.
* This source drives nothing. Its corner every 1 ns caps the step from 2 ns before COL rises
* to 1 ns after the read of a 100 ns column read, at far less cost than a global 1 ns step.
vstep_limit step_limit 0 PWL(0 0
+ {tcol-2n} 0 {tcol-1n} 0 {tcol} 0 {tcol+1n} 0 {tcol+2n} 0 {tcol+3n} 0 {tcol+4n} 0 {tcol+5n} 0 {tcol+6n} 0
+ {tcol+7n} 0 {tcol+8n} 0 {tcol+9n} 0 {tcol+10n} 0 {tcol+11n} 0 {tcol+12n} 0 {tcol+13n} 0 {tcol+14n} 0 {tcol+15n} 0
+ {tcol+16n} 0 {tcol+17n} 0 {tcol+18n} 0 {tcol+19n} 0 {tcol+20n} 0 {tcol+21n} 0 {tcol+22n} 0 {tcol+23n} 0 {tcol+24n} 0
+ {tcol+25n} 0 {tcol+26n} 0 {tcol+27n} 0 {tcol+28n} 0 {tcol+29n} 0 {tcol+30n} 0 {tcol+31n} 0 {tcol+32n} 0 {tcol+33n} 0
+ {tcol+34n} 0 {tcol+35n} 0 {tcol+36n} 0 {tcol+37n} 0 {tcol+38n} 0 {tcol+39n} 0 {tcol+40n} 0 {tcol+41n} 0 {tcol+42n} 0
+ {tcol+43n} 0 {tcol+44n} 0 {tcol+45n} 0 {tcol+46n} 0 {tcol+47n} 0 {tcol+48n} 0 {tcol+49n} 0 {tcol+50n} 0 {tcol+51n} 0
+ {tcol+52n} 0 {tcol+53n} 0 {tcol+54n} 0 {tcol+55n} 0 {tcol+56n} 0 {tcol+57n} 0 {tcol+58n} 0 {tcol+59n} 0 {tcol+60n} 0
+ {tcol+61n} 0 {tcol+62n} 0 {tcol+63n} 0 {tcol+64n} 0 {tcol+65n} 0 {tcol+66n} 0 {tcol+67n} 0 {tcol+68n} 0 {tcol+69n} 0
+ {tcol+70n} 0 {tcol+71n} 0 {tcol+72n} 0 {tcol+73n} 0 {tcol+74n} 0 {tcol+75n} 0 {tcol+76n} 0 {tcol+77n} 0 {tcol+78n} 0
+ {tcol+79n} 0 {tcol+80n} 0 {tcol+81n} 0 {tcol+82n} 0 {tcol+83n} 0 {tcol+84n} 0 {tcol+85n} 0 {tcol+86n} 0 {tcol+87n} 0
+ {tcol+88n} 0 {tcol+89n} 0 {tcol+90n} 0 {tcol+91n} 0 {tcol+92n} 0 {tcol+93n} 0 {tcol+94n} 0 {tcol+95n} 0 {tcol+96n} 0
+ {tline} 0 r=0 td={tstart})
rstep_limit step_limit 0 1k
