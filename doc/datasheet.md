# TULCA column readout channel

TULCA reads one column of 3T pixels and drives a correlated double sample of it onto a shared 2 pF readout bus. The pixel node is reset twice per line with a flushed soft reset. The column line is buffered by a PMOS follower and coupled through a 1 pF hold capacitor CH onto the gate of transistor M. During the first sample M is diode-connected through S1, carries the current of source I, and has its source clamped to the trim reference VCLAMP. During the second sample M becomes a source follower with a 34 uA sink, so its own threshold cancels and the bus sees VCLAMP plus the pixel swing times the channel gain, less a fixed offset that the trim removes. VCLAMP comes from a 6-bit resistor-string DAC whose string hangs from VREF. We recommend driving VREF from a clean 1.5 V reference (the clean-reference mode), and every row below is held in that mode. Tied to VDD, the channel works as the first release did.

All figures in this sheet come from the `signoff run signoff/tulca.toml` inside .ci/run on a fresh clone of commit 8f33642 unless a row names another run. That run simulates the core as extracted from its layout (capacitance only) with the pixel's schematic, so every transistor figure below is extracted unless it says schematic. The note "Every row at each corner, schematic against extracted" sets every row at each corner against the schematic.

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.7 to 1.9 V |
| VREF | supply | top of the trim DAC's string, from the bank's reference buffer or tied to VDD |
| IBIAS | input | 2 uA reference current into an NMOS diode |
| PD | input | high powers the channel down |
| RST, SEL | input | pixel reset and row select |
| VRD | input | pixel reset drain, low for the first 100 ns of every RST pulse, else VDD |
| AZ, CLP | input | S1 (M drain to gate) and S2 (clamp); AZ falls at least 20 ns before CLP |
| RD | input | second sample: S3 ties the drain of M to VDD and the bus sink moves onto COUT |
| COL | input | S4, column select onto the bus |
| T0 to T5 | input | trim code, T5 most significant; a higher code raises the output |
| BUS | output | column output |
| PIX | inout | pixel node |

## Operating conditions

| Quantity | Range |
|---|---|
| Supply | 1.7 to 1.9 V |
| Temperature | -20 to 85 C |
| IBIAS | 2 uA, within 6.5 % of its value at the trim |
| VREF, clean-reference mode | 1.5 V, within 3 % (1.455 to 1.545 V) |
| VREF, other mode | tied to VDD |
| Bus load | 2 pF |
| Logic inputs | rail to rail, 2 to 10 ns edges |

Each column loads VREF with 12.0 uA at tt, 10.8 uA at ss_cold and 13.6 uA at ff_hot, and with 0.005 to 0.011 nA in power-down (the DAC's block bench on its own extraction, `signoff run signoff/tulca_core.toml --only spec`, commit ce98c29). The reference buffer of a bank of N columns must therefore have an output resistance of 640/N ohm or less, a decoupling of N x 31 pF or more and a supply rejection of 40 dB or more. The benches model this per column as 640 ohm and 31.25 pF in front of VREF, with 1 % of the supply's change on the source.

## Line sequence

Each line is a frame reset, integration, the first (signal) sample, a pixel reset, the second (reset) sample and the column read. The benches drive every clock through 1 kOhm with 2 ns edges.

| Step | Duration | High |
|---|---|---|
| frame reset | 1 us | RST (VRD low for the first 100 ns) |
| integration | set by the exposure (1 us in the benches) | |
| first sample | 2 us | SEL, AZ, CLP |
| pixel reset | 1 us | SEL, RST (VRD low for the first 100 ns) |
| second sample | 1.5 us | SEL, RD |
| column read | 100 ns | SEL, RD, COL |

The limits that the benches hold are:

| Timing | Limit | Set by |
|---|---|---|
| VRD low at the start of each RST pulse | 100 ns | flushed reset, design review finding R2 |
| AZ falls before CLP | 20 ns or more | S1 must open while S2 still holds COUT |
| first sample after PD release | 1 us or more | wakeup and wakeup_goal rows |
| second sample, RD high before COL rises | 1.5 us to 24 us | late_read row |
| column read, COL high before the bus is read | 100 ns | settling and settling_bias_margin rows |
| SEL and RD fall after COL | 10 ns or more | design review finding R8 |

The largest array that the channel serves is 480 columns in two banks. Each bank reads its 240 columns one after another at 100 ns a read, so the last column of a bank holds its second sample for 24 us, and COUT must not drift over that hold (late_read).

The first line after power-up reads 0.34 to 0.44 mV low against the lines that follow (the CDS bench's first dark line against its eighth at the five corners, in the runs of the section Bias current at 2.0 uA). Probing a copy of the CDS deck at tt (extracted core of commit 766ac7c) showed VS about 0.3 mV higher at the end of the first auto-zero than in later lines, and the rest appearing in the column read, where the bus and PBIAS start from their power-up levels rather than from the read of another column. The wake-up figure compares a line after PD release with such a first line. We recommend discarding the first line after power-up or PD release.

COL falls first, and SEL and RD fall 20 ns later. The bus is read 5 ns before COL falls. The sink stays on COUT only while RD is high, so during the first sample only the current of source I flows into the DAC (0.78 uA at tt and 0.64 to 0.97 uA over the corners, the project row clamp_current).

## Performance

| Quantity | tt | ss_cold | ss_hot | ff_hot | sf_cold | Limit |
|---|---|---|---|---|---|---|
| CDS gain (V/V) | 0.698 | 0.697 | 0.687 | 0.694 | 0.705 | 0.5 to 1.0 |
| FPN, untrimmed, 40 seeds (mV rms) | 0.30 | 0.31 | 0.31 | 0.29 | 0.29 | 1.5 (stretch 0.5) |
| Linear range, INL within 1 % (mV) | 460 | 384 | 404 | 529 | 420 | 300 min |
| Dark error after trim (mV) | 0.38 | 1.53 | 1.20 | 0.59 | 0.21 | 4 |
| Settling to 1 mV on 2 pF (ns) | | 62.6 | 73.1 | | | 100 |
| Wake-up to 1 mV (us) | | 0.98 | | | | 2 |
| Read noise at 85 C, estimate (uV rms) | 456 | 446 | 446 | 466 | 446 | 700 |
| Active power (uW) | 114.4 | | | | | 150 |
| AZ loop phase margin (deg) | 117 | 97 | 114 | 119 | 115 | 45 min |
| Model against transistors, worst of its 37 lines (mV) | 1.13 | 1.07 | 1.47 | 1.10 | 1.36 | 2 |
| CDS gain window (V/V) | 0.698 | 0.697 | 0.687 | 0.694 | 0.705 | 0.65 to 0.75 (project) |
| CDS gain window, VREF on VDD (V/V) | 0.702 | 0.700 | 0.691 | 0.700 | 0.708 | 0.65 to 0.75 (project) |
| Clamp current during auto-zero (uA) | 0.78 | 0.65 | 0.78 | 0.98 | 0.64 | 0.5 to 2 (project) |
| Dark spread of six lines after a lit one (mV) | 0.047 | 0.042 | 0.056 | 0.057 | 0.042 | 1 (project) |
| Worst D - G at the end of auto-zero, codes 0, 32, 63 (mV) | 0.000 | 0.002 | 0.002 | 0.001 | 0.003 | 10 (project) |
| Bus step, code 0 to 63, over 63 x VREF/375 | 1.001 | 1.009 | 0.999 | 0.989 | 1.001 | 0.9 min (project) |
| COUT drift, second sample held 24 us (mV) | -0.23 | -0.18 | -1.42 | -1.86 | -0.19 | 2 (project) |
| Eclipse: lowest bus at 0.1 to 10 uA less the bus at 300 mV of swing (mV) | 210 | 60 | 156 | 366 | 155 | 0 min (project) |
| Anti-eclipse clamp loop phase margin (deg) | 68 | 69 | 71 | 67 | 74 | 45 min (project) |
| Dark level against supply (mV/V) | 14.5 | 13.1 | 9.0 | 20.8 | 16.0 | 30 (project) |
| Supply step in auto-zero, at the bus, RST, VRD and SEL held (V/V) | 0.013 | 0.013 | 0.010 | 0.018 | 0.014 | 0.03 (project) |
| Settling, IBIAS 1.4 uA and 10 ns edges (ns) | | | 94.4 | | | 100 (project) |
| Wake-up to 1 mV, goal (us) | | 0.98 | | | | 1 (project) |
| Line after 100 us of power-down (mV) | | | | 0.004 | | 1 (project) |

The smallest margins are the wake-up goal at ss_cold (0.02 us), the trim code at ss_hot with VREF 3 % low (code 54 against 55), the late read at ff_hot (0.14 mV), the clamp current at sf_cold (0.14 uA), the gain window at ss_hot (37 mV/V), the model at ss_hot (0.53 mV) and the linear range at ss_cold (84 mV over its floor). The CI run holds settling, wake-up and active power only at the corners that their rows name.

One 40-seed sigma carries about 11 % of sampling error, and signoff draws each device's mismatch by its place in the netlist, so the schematic and the extraction are unrelated draws and one seed set of each differs by sampling alone. Pooled over five seed sets of 40 at tt, the FPN is 0.290 mV on the schematic and 0.272 mV on the extracted core, within the 5 % sampling error of 200 samples of each other (`signoff sim signoff/tulca.toml fpn --corner tt --samples 40 --seed N`, with and without --schematic, for N from 1 to 5, on commit c95efda). Extraction does not raise the FPN, as the first release's documents claimed. The device-by-device budget of `make alpha` gives about 0.29 mV. Alpha, the share of a threshold shift of source I that reaches the bus, is 0.174 at tt and 0.176 at ss_cold on the schematic (the note "Alpha and FPN budget"), against 0.48 and 0.53 before source I was degenerated.

The linear ranges at tt, ss_hot, ff_hot and sf_cold end at the last point of the ramp, so the true range is at least that. At ss_cold the column sink leaves saturation beyond about 380 mV of swing.

![Bus output against pixel swing, and its deviation from a straight line fitted from 0 to 300 mV](transfer.png)

![Dark output over 40 mismatch seeds at each corner, code 32](fpn.png)

![Bus settling after COL rises, from a bus left at 0.9 V (fall) and at 0.25 V with 450 mV of swing (rise), and its distance from the final value](settling.png)

The three plots are drawn by scripts/plot_datasheet.py (`make datasheet`, with a Python that has matplotlib) from the run folders of the CI run of commit 8f33642, on the extracted core with the pixel's schematic.

## Supply and temperature

In the clean-reference mode VCLAMP is a fraction of VREF rather than of VDD, so the dark level barely follows the supply. Tied to VDD, it follows at about 0.34 V/V, and supply noise present as CLP falls is held like the dark level itself, common to every column of the row, which shows as banding. The clean-reference mode removes this only while the row drivers' supply is quiet as well (below). At code 32, on the extracted core with the pixel's schematic, the supply bench gives:

| Quantity | tt | ss_cold | ss_hot | ff_hot | sf_cold |
|---|---|---|---|---|---|
| Dark level against supply, clean reference (mV/V) | 14.5 | 13.1 | 9.0 | 20.8 | 16.0 |
| Dark level against supply, VREF on VDD (mV/V) | 342 | 340 | 338 | 345 | 344 |
| Supply step in auto-zero, at the bus, RST, VRD and SEL held, clean reference (V/V) | 0.013 | 0.013 | 0.010 | 0.018 | 0.014 |
| Supply step in auto-zero, at the bus, RST, VRD and SEL held, VREF on VDD (V/V) | 0.340 | 0.339 | 0.338 | 0.343 | 0.342 |
| Dark level against temperature, clean reference (mV/K) | -0.196 | -0.164 | -0.219 | -0.135 | -0.168 |

The supply coefficient is taken from dark lines 50 mV below and above the corner's supply, with the channel, its DAC, the clocks and the code on that supply, and with VREF's source moving by 1 % of the supply's change, the rejection asked of the reference buffer. About 3 mV/V of the clean mode's coefficient is that 1 %, passed on by the string (0.34 of VREF, calculated). The temperature coefficient is taken against a dark line 20 K from the corner's temperature, towards the inside of the range. The steps are 10 mV on VDD alone with a 2 ns edge, halfway through auto-zero and halfway through the second sample, with RST, VRD, SEL, the other clocks and the code held at their levels. A step in the second sample reaches the bus at 0.030 V/V or less in both modes while SEL keeps its level, because S2 has opened by then. The soft reset takes the pixel's reset level from the high level of RST, so a change in RST's supply between the frame reset and the pixel reset is read as signal, at about the channel gain. With RST driven from the stepped VDD, a step in auto-zero fails supply_step_az in the clean-reference mode as well. With SEL on it too, a step in the second sample exceeds 0.030 V/V. The row drivers therefore need a supply that stays quiet over a line. The figures come from `make supply` on commit 92dd429, whose tables (Dark level against supply and temperature) give the command and run of each corner. The project rows dark_supply (30 mV/V at most) and supply_step_az (0.03 V/V at most) hold the clean mode at every corner.

A die trimmed at 1.8 V and 27 C in the clean mode therefore reads about 1.5 mV low at 1.7 V and about 11 mV low at 85 C.

## Bias current

Every current in the channel is mirrored from IBIAS, and the dark level falls as IBIAS rises, because the bus sink and source I both scale with it. The CDS bench at 1.6, 2.0 and 2.4 uA gives (`signoff sim signoff/tulca.toml cds --corner tt,ss_cold,ss_hot,ff_hot,sf_cold --at ibias=1.6u,2u,2.4u`, extracted core with the pixel's schematic, commit c95efda):

| Quantity | tt | ss_cold | ss_hot | ff_hot | sf_cold |
|---|---|---|---|---|---|
| Dark bus at code 32, 2.0 uA (mV) | 394.2 | 399.0 | 378.6 | 389.7 | 398.1 |
| Dark level against IBIAS (mV/uA) | -12.7 | -11.8 | -13.6 | -14.1 | -12.0 |
| CDS gain at 1.6 / 2.4 uA (V/V) | 0.699 / 0.697 | 0.698 / 0.696 | 0.689 / 0.685 | 0.696 / 0.693 | 0.706 / 0.704 |

The trim takes IBIAS as it is at wafer test. After it, the dark error is at most half a step (2.06 mV with VREF at 1.545 V), so the 4 mV of the dark-trim row leaves 1.94 mV for a later drift of IBIAS, 0.138 uA at ff_hot. The bias bank must therefore hold IBIAS within 6.5 % of its value at the trim, or within 5 % when the tester's comparator is uncertain within 0.5 mV. Every row of the cds bench holds from 1.6 to 2.4 uA at the five corners in that run, and settling at ss_hot takes 94.4 ns with IBIAS 30 % low and 10 ns edges (settling_bias_margin, and the note "Settling with IBIAS 30 % low in the clean-reference mode").

## Anti-eclipse clamp

In an array the photocurrent flows for the whole line. A strong one discharges the pixel again between the pixel reset and the second sample, so without a clamp both samples sit at the floor and a very bright pixel reads as dark. While RD is high, a small amplifier in tulca_colload compares the column line with ECLIPSE and, when the column falls below it, drives a low-threshold follower that holds the column there. ECLIPSE comes from a dark replica in tulca_bias: four copies of the pixel's reset device at twice its current density, a quarter-size follower and select, and 62 kOhm of poly that carries the replica's 1 uA, all on sinks from the column-load gate line. It lies 73 to 91 mV below the dark column line in the second sample over the five corners, about five times the 13 mV sigma of the pixel's reset level and the replica together, and an eclipsed pixel keeps 38 mV above the top of the linear range at fs, 1.7 V, -20 C with passives high, about five times its own sigma (design review, finding Q1).

An overexposed pixel then reads the clamp level against a floored first sample. This does not reach the output of a saturated pixel, but it stays above the bus at 300 mV of swing, the top of the specified linear range, for 0.1 to 10 uA at every corner (table above, eclipse row). At the dark level the amplifier holds the follower's gate within 37 mV of VSS over the five corners, about 0.4 V below the column line, so the follower is off for a valid pixel (the cds bench with ECOUT read through the second sample of its first line, extracted core, on commit 541492b). Adding the clamp moved the dark and lit lines of the cds, fpn, ramp and settle benches by 0.06 mV or less (those benches at tt, ss_cold and ff_hot before and after, schematic, before the ECLIPSE sink was lengthened). The clamp loop has a phase margin of 67 to 74 degrees when engaged (the ecloop bench breaks the loop at the follower gate with the pixel node at VSS, five corners). PD pulls the follower's gate to VSS and, through PBIAS and the column-load gate line, cuts the amplifier and the replica. They add 4.5 uW in the read state.

## Trim at wafer test

The dark output is set once per die by a 6-bit successive-approximation search (rtl/tulca_trim_sar.sv). After reset the trial code is 32. The tester then runs one dark line per step and answers whether BUS, read before COL falls, lies above 0.45 V plus half a nominal DAC step, VREF/750 (2.0 mV at 1.5 V) in the clean-reference mode and VDD/750 with VREF tied to VDD. The search clears the trial bit when the answer is yes, keeps it otherwise, and tries the next lower bit. After six answers it holds the code and raises done. Because the comparison carries half a step, the held code rounds instead of truncating, and with an exact comparator the dark output ends within half a step of 0.45 V.

A tester comparator is uncertain near its threshold. If it may answer either way within 0.5 mV of its threshold, a wrong answer can only come from a trial level that close to the threshold, and the smallest cleared trial is still the code above the held one. The held bus then lies within half a step plus 0.5 mV of 0.45 V, which we calculate as 2.6 mV with VREF at 1.545 V and about 3.1 mV with VREF tied to a 1.9 V supply (half of 5.07 mV, a little more where one code moves the bus by more than a nominal step, 0.99 to 1.01 steps in the code-range row of the CI run of 8f33642, extracted). This bound was not simulated with a noisy comparator. Both stay inside the 4 mV of the dark-trim row, which the step check of the last line of the procedure confirms.

| Port | Direction | Function |
|---|---|---|
| clk | input | takes one answer per rising edge |
| rst_n | input | active-low asynchronous reset |
| start | input | starts a search while idle |
| above | input | the tester's answer |
| code[5:0] | output | trial code, then the held result, to T5..T0 |
| done | output | high after the sixth answer |

The procedure at wafer test is:

1. Power the die at the supply and temperature at which the sensor will run, with PD low, IBIAS at 2 uA and VREF at its operating value, for at least 2 us, and discard the first line (see Line sequence).
2. Keep the array dark. The photocurrent must stay well below 0.1 nA, which moves the bus by about 0.35 mV over a 1 us integration.
3. Reset the search, then pulse start with one clock before the first line.
4. Run six dark lines. At each, compare BUS with 0.45 V plus half a step (VREF/750, or VDD/750 with VREF tied to VDD) before COL falls and clock the answer in.
5. Read code[5:0] once done is high, run one more dark line to check that the bus lies within 4 mV of 0.45 V, and store the code in the die's trim register, which drives T0 to T5.

In the clean-reference mode the dark level moves by 9 to 21 mV/V with the supply and by -0.14 to -0.22 mV/K with temperature (Supply and temperature, above), so after a trim that leaves up to about 2 mV the 4 mV limit holds within about 0.1 V of the trim supply (2 mV over 21 mV/V at ff_hot) and within about 9 K of the trim temperature. With VREF tied to VDD it moves by about 0.34 V/V with the supply, and the limit then holds only within about 6 mV of the trim supply.

The DAC string has 375 units, with code 0 at 94 units and code 63 at 0.419 of VREF, so one step is VREF/375 (4.0 mV at 1.5 V, 4.5 to 5.1 mV on VDD). The string's taps and VREF's range were chosen together, so that both modes trim at least 8 codes from either end with VREF anywhere in its tolerance (project rows trim_code, trim_code_tolerance and trim_code_tied). Over the five corners the trim search chose (trim bench in the CI run of commit 8f33642, extracted core):

| Corner | VREF 1.5 V | VREF 1.455 V | VREF 1.545 V | VREF on VDD |
|---|---|---|---|---|
| tt | 46 (0.38 mV) | 50 (0.82 mV) | 42 (0.59 mV) | 22 (1.16 mV) |
| ss_cold | 45 (1.53 mV) | 49 (0.38 mV) | 41 (1.67 mV) | 28 (0.86 mV) |
| ss_hot | 50 (1.20 mV) | 54 (0.51 mV) | 46 (1.92 mV) | 32 (1.38 mV) |
| ff_hot | 47 (0.59 mV) | 52 (1.98 mV) | 43 (0.31 mV) | 17 (1.14 mV) |
| sf_cold | 45 (0.21 mV) | 49 (0.98 mV) | 41 (0.38 mV) | 28 (0.35 mV) |

Each entry gives the held code and, in brackets, the dark error after the trim. Every code lies from 17 to 54, at least 8 codes from either end.

## Core size

The core (everything but the pixel) is a strip 75 um wide and 662 um tall (49,650 um2), drawn in Magic from the PDK's device generators by layout/tulca_core.tcl, with the trim DAC in the lower 440 um. Its floor plan is given in the layout note (Layout of the core, Floor plan). It passes DRC, LVS and extraction in the sign-off configuration of the core.

![The core strip, bottom to top: trim DAC, bus driver and bias, auto-zero stage, front buffer and column load](layout.png)

## Power down

Every node that must recover after power-down is held at its operating level through it:

- The PMOS reference branch keeps running and nothing pulls PBIAS or NBIAS, so the bias lines do not move.
- The bus sink is parked off both outputs. Its drain falls to VSS and its units give charge back to NBIAS when they restart, so a 16.5/16 NMOS gate on NBIAS, switched from PD through two local inverters, forms its channel as PD falls and takes that charge back.
- The DAC's header and footer open both ends of the string, and an NMOS switch opens the switch tree from VCLAMP, so VCLAMP holds its level on the 1 pF decoupling.
- NLOAD, the column-load gate line, is pulled to VSS. This stops the column load and the anti-eclipse replica. It is a small line and is back within 1 mV 0.16 us after the release.

| Quantity | tt | ss_cold | ff_hot |
|---|---|---|---|
| Supply current in power-down, IBIAS and the column's share of VREF included (uA) | 9.45 | | 9.85 |
| The same with IBIAS absent (nA) | 11.8 | | 237 |
| Wake-up to 1 mV (us) | | 0.98 | 0.64 |
| Line after 100 us of power-down against a line never powered down (mV) | | | 0.0038 |

Power-down is a standby rather than a cut-off. Of its 9.45 uA, 2 uA is IBIAS itself and 2 uA the PMOS reference branch, 1 uA flows from the column-load PMOS into the NLOAD pull-down, and about 4 uA is the front buffer's source, which keeps running because PBIAS does. A sensor that needs less must remove IBIAS, which leaves only leakage, and must then allow for the bias lines to recover from zero, which the wakeup bench does not cover.

A line may start its first sample as PD falls. The wake-up figure is the time from PD release to the end of the shortest such first sample after which the line reads within 1 mV of a line that was never powered down. Its budget at ss_cold is:

| Term | Time |
|---|---|
| First sample until the line reads within 1 mV, PD never asserted | 0.92 us |
| Added by power-down and its release | 0.06 us |
| Wake-up from PD release | 0.98 us |

The first term is set by VCLAMP. As auto-zero starts, S2 dumps COUT onto VCLAMP and moves it by up to about 100 mV, and the DAC's output resistance brings it back on the 1 pF decoupling, filtered by the auto-zero loop. The recoveries of the bias nets with the clocks idle after PD release are 0.56 us for VCLAMP, 0.42 us for PBIAS, 0.36 us for NBIAS and 0.16 us for NLOAD, and only VCLAMP's shows at the bus. The figures of this section are extracted. The wake-up at ss_cold and the line after a long power-down come from the CI run of commit 8f33642, the wake-up at ff_hot from `signoff sim signoff/tulca.toml wakeup --corner ff_hot` at commit 092acff, and the currents, the budget and the recoveries from the power and wakeup benches at commit ce98c29, before the bus sink was widened (which does not run in power-down). The floor with PD never asserted was run from a copy whose wake-up deck leaves PD low (the note "Wake-up with VCLAMP held and a smaller decoupling").

![Read error against the time from PD release to the end of the first sample, and the bias nets after PD release with the clocks idle, ss_cold](wakeup.png)

The wake-up plot is drawn from the run named below the other plots. Its upper half shows each first-sample length that the wakeup bench ran, and its lower half the recovery of VCLAMP, PBIAS and NBIAS against their values at 7 us.

## Read noise

ngspice has no periodic noise analysis, so the read noise is an estimate from .noise at 85 C. It adds four uncorrelated terms, each referred to the pixel node:

- the kT/C of the two resets of the pixel node,
- the noise sampled on CH at the end of auto-zero (G against VS, which holds the switch kT/C, the loop and the DAC), through the gain from the pixel to VS,
- the noise of the pixel follower and the buffer at VS in the second sample, through the same gain,
- the noise at BUS in the column read from M, the bus sink with its NBIAS mirror, and S4, through the gain from the pixel to the bus.

The band runs from 10 kHz, below which the double sampling removes the noise, to 10 GHz, so the last term is integrated over the whole bus bandwidth. For that term G is held at its auto-zero level through 10 MOhm and 1 uF, which keeps the DC point of the read and keeps the chain's noise out of it. The read term is about 100 uV at every corner. M gives about 51 uV at the bus, the twelve sink units of that commit 37 uV, S4 19 uV and the IBIAS diode 16 uV, out of 68 uV at tt.

| Term (uV rms) | tt | ss_cold | ss_hot | ff_hot | sf_cold |
|---|---|---|---|---|---|
| Two resets | 214 | 200 | 200 | 229 | 204 |
| Hold, sampled on CH | 142 | 136 | 136 | 149 | 135 |
| Chain at VS | 365 | 363 | 363 | 368 | 361 |
| Read, at the bus | 99.7 | 99.7 | 99.7 | 100.1 | 99.6 |
| Total | 457 | 448 | 448 | 469 | 447 |
| Gain, pixel to bus (V/V) | 0.686 | 0.676 | 0.676 | 0.691 | 0.684 |

These figures, and the read-noise row of the performance table, come from `signoff sim signoff/tulca.toml noise --corner CORNER` at each corner on commit 574ad4c, on the extracted core with the pixel's schematic. ss_cold and ss_hot agree because the row runs both at 85 C and the same supply.

## Real-number model

model/tulca_channel.sv is a timed real-number SystemVerilog model of one channel for system simulation. It takes the same clocks and trim code as the transistor channel, IBIAS, the photocurrent and a threshold shift of source I as real inputs, and gives PIX, BUS and a range flag. It reads its parameters at time 0 from a file named by +tulca_parameters, which the model bench (benches/model.py) writes from block simulations at one corner:

| Part of the model | Taken from |
|---|---|
| pixel reset levels, charge-to-voltage curve and SEL kick | two lines of the channel at 2.5 and 130 nA, PIX probed |
| fall of each reset level with the light during it | lines lit through the whole line at 1 to 160 nA, PIX probed 2 ns after each reset |
| pixel follower and buffer, PIX to VS, with and without the anti-eclipse clamp | DC sweeps of PIX in the auto-zero and read states |
| lags of VS and of the auto-zero loop, the loop's lag growing with the square of the fall of VS | offsets of VS and G at the end of auto-zero on lines lit at 5, 10 and 20 nA, and for the loop also at 25 and 40 nA |
| COUT and G during auto-zero at each code, and the unloaded DAC taps | operating points at all 64 codes, with and without I flowing into the DAC |
| alpha | a test current into PBIAS, 0.19 to 0.21 at G over the corners |
| share of VS reaching G, and G's steps at the end of auto-zero and as RD rises | the two lines, G and VS probed, and dim lines at codes 0, 16, 48 and 63 |
| dark bus and gain against IBIAS | dark and 60 nA lines at 1.6, 2.0 and 2.4 uA |
| anti-eclipse clamp, as a delay and a second-order pull-up, and its level in a line | VS during the second sample of lines lit at 15, 25 and 40 nA, and VS at the read of lines lit at 80 and 160 nA |
| follower M with its bus sink, G to BUS, and the bus time constant | DC sweep of G forced in the read state, and a 1 uA test current at BUS |

The model integrates only while RST is low. A level beyond one of its tables sets the range flag until the next frame reset, and the model bench fails on a flagged line. It does not model power-down and wake-up, the late-read droop of G, noise, or any supply other than the corner's, and its clamp does not follow light that stops while the clamp acts.

The model bench holds the model against the transistors over the ramp (0 to 100 nA in 5 nA steps), lines lit through the whole line, a line whose light ends as AZ falls, a line lit through the frame reset only, and lines at codes 0 and 63 and at IBIAS 1.6 and 2.4 uA. Three of the lines lit through the whole line lie beyond the light at which the anti-eclipse clamp takes the second sample, at 1.5, 2.25 and 3 times it. In the CI run of commit 8f33642 the worst line is the brightest clamped one at every corner, 1.13 mV off at tt, 1.07 at ss_cold, 1.47 at ss_hot, 1.10 at ff_hot and 1.36 at sf_cold, so model_agreement is met. Every line without the clamp acting is within 0.51 mV (`signoff sim signoff/tulca.toml model --corner ss_hot,sf_cold,tt,ss_cold,ff_hot -j 3` on commit 97c97bb, whose model, bench and circuit are those of the CI run and whose figures equal it). The clamp's delay stays the least certain part of the model, because a line whose read falls in its pull-up moves about 0.25 mV for every nanosecond of error (the note "Model error with the anti-eclipse clamp acting"). The long records on the model (the note "Long records on the channel model", `make model-records`, parameters from commit 97c97bb) give a linear range at 1 mV steps of 394 mV at ss_cold and 499 mV or more at the other corners, and a trim of 1000 columns with the measured FPN that holds every column within 2.0 mV of 0.45 V at every corner, with codes 44 to 50.

## Logic

The trim search meets its rows: 23 self-checking cases around the model with no failure (sarbench), no unknown output after reset in Icarus (sarreset), and no routing violation with 0.25 ns of worst slack (hold at the slow corner) through the stock OpenROAD flow on sky130hd at a 20 ns tester clock, slow and fast corners with a 5 % derate (sarflow, CI run of commit 8f33642).
