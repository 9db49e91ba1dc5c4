# TULCA column readout channel

TULCA reads one column of 3T pixels and drives a correlated double sample of it onto a shared 2 pF readout bus. The pixel node is reset twice per line with a flushed soft reset. The column line is buffered by a PMOS follower and coupled through a 1 pF hold capacitor CH onto the gate of transistor M. During the first sample M is diode-connected through S1, carries the current of source I, and has its source clamped to the trim reference VCLAMP. During the second sample M becomes a source follower with a 24 uA sink, so its own threshold cancels and the bus sees VCLAMP plus the pixel swing times the channel gain, less a fixed offset that the trim removes.

All figures in this sheet come from the schematic netlists, in the `signoff run signoff/tulca.toml` of the CI run on a fresh clone of commit 4f295ad unless a row names another run. They predate the drawn core, which the benches now simulate as extracted (doc/layout.md).

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.7 to 1.9 V |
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
| IBIAS | 2 uA |
| Bus load | 2 pF |
| Logic inputs | rail to rail, 2 ns edges |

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

COL falls first, and SEL and RD fall 20 ns later. The bus is read 5 ns before COL falls. The sink stays on COUT only while RD is high, so during the first sample only the 1 uA of source I flows into the DAC (1.00 uA at tt, the project row clamp_current).

## Performance

| Quantity | tt | ss_cold | ss_hot | ff_hot | Limit |
|---|---|---|---|---|---|
| CDS gain (V/V) | 0.705 | 0.701 | 0.694 | 0.703 | 0.5 to 1.0 |
| FPN, untrimmed, 40 seeds (mV rms) | 0.46 | 0.54 | 0.52 | 0.44 | 1.5 (stretch 0.5) |
| Linear range, INL within 1 % (mV) | 460 | 384 | 404 | 529 | 300 min |
| Dark error after trim (mV) | 0.79 | 0.78 | 0.51 | 0.94 | 4 |
| Trim code chosen | 25 | 29 | 35 | 22 | |
| Settling to 1 mV on 2 pF (ns) | | 66 | 77 | | 100 |
| Wake-up to 1 mV (us) | 1.76 | 1.92 | | | 2 |
| Read noise at 85 C, estimate (uV rms) | 482 | 479 | 479 | 491 | 700 |
| Active power (uW) | 97.0 | | | | 150 |
| AZ loop phase margin (deg) | 120 | 118 | 121 | 120 | 45 min |
| Dark spread of six lines after a lit one (mV) | 0.06 | 0.06 | 0.07 | 0.07 | 1 (project) |
| COUT drift, second sample held 20 us (mV) | -0.12 | -0.09 | -1.07 | -1.44 | 2 (project) |
| Eclipse: lowest bus at 0.1 to 10 uA less the bus at 300 mV of swing (mV) | 198 | 49 | 140 | 354 | 0 min (project) |

The wake-up, power, dark-spread, COUT-drift and eclipse rows come from `signoff sim signoff/tulca.toml BENCH --corner CORNER` on the schematic after the anti-eclipse clamp and the 1 ns step through the column read were added, and the other rows from the CI run. The earlier dark spreads of 0.17 to 0.24 mV were mostly numerical error of a 20 ns step.

The linear ranges at ss_hot and ff_hot end at the last point of the ramp, so the true range is at least that. At ss_cold the column sink leaves saturation beyond about 380 mV of swing.

![Bus output against pixel swing, and its deviation from a straight line fitted from 0 to 300 mV](transfer.png)

![Dark output over 40 mismatch seeds at each corner, code 32](fpn.png)

Both plots are drawn by scripts/plot_datasheet.py (`make datasheet`) from the run folders of the CI run on commit 325588b, whose figures equal those of 4f295ad.

## Anti-eclipse clamp

In an array the photocurrent flows for the whole line. A strong one discharges the pixel again between the pixel reset and the second sample, so without a clamp both samples sit at the floor and a very bright pixel reads as dark. While RD is high, a small amplifier in tulca_colload compares the column line with ECLIPSE and, when the column falls below it, drives a low-threshold follower that holds the column there. ECLIPSE comes from a dark replica in tulca_bias: four copies of the pixel's reset device at twice its current density, a quarter-size follower and select, and 62 kOhm of poly that carries the replica's 1.2 uA, all on sinks from the column-load gate line. It lies 95 to 107 mV below the dark column over the five corners.

An overexposed pixel then reads the clamp level against a floored first sample. This does not reach the output of a saturated pixel, but it stays above the bus at 300 mV of swing, the top of the specified linear range, for 0.1 to 10 uA at every corner (table above, eclipse row). At the dark level the amplifier holds the follower's gate within 25 mV of VSS, so the clamp takes under 1 fA from a valid pixel. Adding it moved the dark and lit lines of the cds, fpn, ramp and settle benches by 0.06 mV or less. The clamp loop has a phase margin of 67 to 73 degrees at 3.3 to 4.4 MHz when engaged (loop broken at the follower gate, 1 uA through the whole line, five corners). PD pulls the follower's gate to VSS and, through PBIAS and the column-load gate line, cuts the amplifier and the replica. They add 4.5 uW in the read state.

## Trim at wafer test

The dark output is set once per die by a 6-bit successive-approximation search (rtl/tulca_trim_sar.sv). After reset the trial code is 32. The tester then runs one dark line per step and answers whether BUS, read before COL falls, lies above 0.45 V + VDD/900, which is the target plus half a DAC step. The search clears the trial bit when the answer is yes, keeps it otherwise, and tries the next lower bit. After six answers it holds the code and raises done. Because the comparison carries half a step, the held code rounds instead of truncating, and the dark output ends within about half a step (2.1 mV at 1.9 V) of 0.45 V.

| Port | Direction | Function |
|---|---|---|
| clk | input | takes one answer per rising edge |
| rst_n | input | active-low asynchronous reset |
| start | input | starts a search while idle |
| above | input | the tester's answer |
| code[5:0] | output | trial code, then the held result, to T5..T0 |
| done | output | high after the sixth answer |

The DAC step is VDD/450 (4.0 mV at 1.8 V). Code 32 gives 0.548 V at tt with no load, and the window runs from 0.42 to 0.67 V at tt (trim DAC block bench, `signoff sim signoff/tulca.toml trimdac --corner tt`, schematic). The trim runs chose codes 22 to 35 over the four corners, at least 22 codes from either end.

## Power down

With PD high the PMOS reference branch is cut, PBIAS is pulled to VDD, the column-load gate line to VSS, the bus sink is parked off both outputs and the DAC header opens. The IBIAS diode stays connected, so NBIAS keeps its charge and the channel draws only the 2 uA of IBIAS (2.03 uA at tt). With IBIAS absent it draws 9 nA at tt and 0.17 uA at ff_hot, where it comes from was not traced (power bench, tt in the CI run, ff_hot from `signoff sim signoff/tulca.toml power --corner ff_hot` on commit 4f295ad). A line may start its first sample as PD falls. The wake-up figure is the time from PD release to the end of the shortest such first sample after which the line reads within 1 mV of a line that was never powered down (1.92 us at ss_cold). It is set by NBIAS, which is kicked by about 0.1 V when the bus sink restarts and takes 1.3 us to return within 1 mV (doc/notes/wakeup-nbias-kick.md).

## Read noise

ngspice has no periodic noise analysis, so the read noise is an estimate from .noise at 85 C. It adds the kT/C of two uncorrelated resets of the pixel node, the noise sampled on CH at the end of auto-zero (G against VS, which holds the switch kT/C, the loop and the DAC), and the noise at VS in the second sample, each referred to the pixel node through the gain from the pixel to VS. The band runs from 10 kHz, below which the double sampling removes the noise, to 10 GHz. The noise of M and of the bus sink in the read sample is not included.

## Not done yet

- The figures of this sheet are still those of the schematic. doc/layout.md compares each bench at tt on the extracted core with the schematic, but the whole sign-off run has not been repeated on the extraction.
- The real-number model and its agreement with the transistors.
- The trim search's own bench, reset test and routed flow.
- The runs of each block's shortest bench at the crossings of the ranges are recorded in doc/crossings.md (`make crossings`). They must be run again once S1 conducts at sf_cold.
