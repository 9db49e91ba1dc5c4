Design review findings
======================

The plan was read against the requirements by reviewers who had no part in writing it. They worked concrete cases by hand and simulated nothing, so every number behind these findings is an estimate until the first simulations confirm or replace it.

Each row gives the failing case, its severity, the change made to the plan (or the reason for none) and the signoff row or bench that shows the fix holds.

First reading
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 34 20

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The 24 uA bus sink on COUT works against the clamp during auto-zero. About 23 uA would have to come from the DAC tap, and VCLAMP collapses.
     - serious
     - RD steers the sink current into COUT while RD is high and into VDD while RD is low. Only PD turns it off. During AZ the source current I is then the only current through S2.
     - function_tt, function, and the project row clamp_current (the current through S2 during AZ, from the cds bench)
   * - R2
     - A plain soft reset leaves part of the previous line in the dark level and bends the transfer curve.
     - serious
     - The reset is flushed. The reset drain VRD is held low for the first 100 ns of every RST pulse.
     - linear_range, dark_trim, model_agreement, and the project row dark_history (six dark lines after a lit one, from the cds bench)
   * - R3
     - The trim search truncates, so its error can reach a whole DAC step.
     - serious
     - The tester compares the bus with the target plus half a step (VDD/900), which makes the search round instead.
     - dark_trim at every corner, and the sarbench cases with a 4.35 mV step and dark levels 0.05 and 0.95 of a step below a code boundary
   * - R4
     - The FPN budget left out the current errors that alpha does not reduce.
     - serious
     - The chain of I and the chain of the sink are each sized, device by device, for a current error of 0.5 %.
     - fpn at four corners over 40 seeds
   * - R5
     - The heads of the DAC unit resistors dominate the DAC spread.
     - moderate
     - The string has 64 units, each at least 5 um wide, between long end resistors.
     - fpn
   * - R6
     - The level table and the model ignored the auto-zero current drawn through the DAC.
     - moderate
     - Both are now derived with the DAC loaded by that current. The model's COUT and G during auto-zero come from an operating point of the channel at each code with source I flowing through S2 into the DAC.
     - model_agreement, 0.33 mV or less at the five corners (CI run of commit 41b788b)
   * - R7
     - The simulation count puts the CI time at risk.
     - moderate
     - Planted faults are aimed at short rows. The CPU time of one line is measured before the ramp is sized.
     - CI wall time, recorded at each landing
   * - R8
     - The order of edges at the end of the column read can move the bus before it is sampled.
     - moderate
     - COL falls first, and SEL and RD fall at least 10 ns later. The bus is sampled before COL falls.
     - cds, settle and trim benches
   * - m1
     - The budget carried a beta spread term for M, but the kit varies Vth only.
     - minor
     - The term was dropped.
     - fpn
   * - m2
     - After a saturated column the bus needs about 65 ns to settle.
     - minor
     - The settle bench precharges the bus to the saturated level.
     - settle bench
   * - m3
     - The trim code at some corners could sit close to an end of the range.
     - minor
     - The DAC window is set from simulation so that every corner trims at least 8 codes from either end.
     - trim bench, which prints the code
   * - m4
     - An NMOS in S1 does not conduct at 1.1 to 1.3 V.
     - minor
     - S1 was made a PMOS. Superseded by L1 and P1, which found that G reaches 0.83 V, where the PMOS alone does not conduct.
     - function_tt and function

Second reading
--------------

A second reading of the plan added three cases. Their severities were assigned when this table was written, not in the review itself.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 34 20

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - a
     - FPN and settling could pass on the schematic blocks that the benches simulate, although both must hold on the extracted circuit.
     - moderate
     - The drawn blocks become one core subcircuit, tulca_core, drawn by layout/tulca_core.tcl. The channel's benches simulate its extraction, and signoff/tulca_core.toml holds its DRC and LVS.
     - fpn and settling on the extracted core, and the checks of signoff/tulca_core.toml
   * - b
     - Switching the bus sink with RD disturbs NBIAS, so the dark level would depend on when the column is read.
     - serious
     - The sink is steered to VDD while RD is low and never stops.
     - the project row late_read (the cds bench holds the second sample 20 us and compares COUT with its value at 1.5 us)
   * - c
     - On the shared NBIAS line the column load could not stay saturated down to 0.1 V.
     - serious
     - The column load gets its own gate line from a small low-overdrive diode fed by the PMOS reference. Its current spread cancels in the double sampling.
     - linear_range at every corner

Review of the first cut
-----------------------

The first cut was reviewed by simulation on the schematic netlists, at the four locked corners and at crossings of the specification's ranges.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 34 20

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - At sf, 1.7 V, -20 C the PMOS S1 has -0.12 V of overdrive when G settles. G never settles in the 2 us sample, the CDS gain falls to 0.495 and six dark lines spread by 13 mV. At ss_cold the codes below about 17 leave M in triode.
     - serious
     - A fifth locked corner, sf_cold. S1 is a complementary pair, pfet_01v8 on AZB and nfet_01v8_lvt on AZ, each with a half-width dummy on G driven by the opposite clock.
     - function, fpn, dark_trim and wakeup at sf_cold; the project rows az_settled (D against G at codes 0, 32 and 63) and code_range (bus step from code 0 to 63) at every corner; late_read at ff_hot
   * - L2
     - Alpha is 0.48 at tt and 0.53 at ss_cold, and I with its current chain makes 95 % of the FPN variance, because M runs in weak inversion and I's current meets the DAC's resistance through S2.
     - serious
     - Source I is a wide PMOS in weak inversion with 300 kOhm of res_high_po in its source, so its gm/I is 2.5 to 3.2 per volt, and it runs at 0.63 to 0.96 uA. The diodes and the mirror keep their sizes, because their errors reach I scaled by I's low gm/I.
     - fpn and fpn_stretch at five corners; the alpha and budget table of `make alpha`
   * - L3
     - With the photocurrent on through the whole line, 150 nA to 10 uA read 5 to 6 mV below dark, because the pixel discharges again before the second sample.
     - serious
     - An anti-eclipse clamp in tulca_colload holds the column line during RD at ECLIPSE, about 0.1 V below dark, from a dark replica in tulca_bias. An amplifier drives its follower, so the follower is off at every valid reset level.
     - the project rows eclipse and eclipse_stability at every corner
   * - L4
     - A trim holds only at the supply and temperature of the trim (a tt die trimmed at 1.8 V and 27 C reads -30 mV at 1.7 V), and supply noise at the end of auto-zero becomes row noise.
     - moderate
     - No circuit change. The specification holds the dark level at each corner after a trim at that corner. The datasheet is to give the coefficients and the conditions of the trim.
     - dark_trim at every corner
   * - L5
     - The wake-up figure was 0 us, because the 2 us first sample hides the recovery of the bias and the DAC.
     - moderate
     - The wake-up bench sweeps the length of a first sample started at PD release and reports the time to the end of the shortest one that reads within 1 mV. It also prints the recovery of VCLAMP, PBIAS and NBIAS.
     - wakeup at ss_cold
   * - L6
     - The read-noise estimate leaves out M, the bus sink and S4 in the read sample (about 128 uV at the pixel node).
     - moderate
     - The noise bench adds the noise at the bus in the column read, with G held at its auto-zero level, referred through the gain from the pixel to the bus. It is about 100 uV at every corner.
     - read_noise
   * - L7
     - A 20 ns maximum step puts about -1.6 mV of numerical error on a bus read after a 0.34 V step.
     - moderate
     - Every bench that reads the bus after a step has a maximum step of 1 ns through the column read, and the cds bench also after RD rises.
     - dark_history, re-measured at every corner
   * - l1
     - At fs, 1.7 V, -20 C the linear range is 361 mV, set by the column load leaving saturation.
     - minor
     - None needed. The crossings run records it.
     - doc/crossings.md
   * - l2
     - At ss, 1.9 V, -20 C with passives low the trim picks code 17, so a claim of 22 codes from either end does not hold.
     - minor
     - The datasheet claims only the codes that the runs show.
     - trim bench, which prints the code
   * - l3
     - With IBIAS 20 % low, settling at ss_hot is 91 ns against 100.
     - minor
     - None. The datasheet gives the tolerance of IBIAS.
     - settling
   * - l4
     - Power down keeps the 2 uA of IBIAS flowing.
     - minor
     - None. The datasheet says so.
     - power bench, which prints the power-down current

Review of the revised plan
--------------------------

The plan as revised after the first-cut review was read by hand, against the specification and the first cut's simulated levels.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 34 20

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - S1 must conduct for G from about 0.83 V (sf_cold, code 0) to 1.24 V (ss_cold, code 63). A PMOS in its own well on D still lacks 0.09 V of overdrive at sf_cold, and a low-threshold PMOS would leak nanoamps onto G at ff_hot.
     - serious
     - The complementary pair of L1. Both halves are hard off in the read.
     - az_settled and code_range at every corner, late_read at ff_hot
   * - P2
     - The flat extraction keeps net names but not the hierarchy or the device names, so the clamp current read by the instance name of S2, the loop probe that found M by its instance, and a fault planted in a block's schematic all stop working on the extracted core.
     - serious
     - The clamp current is the shift of VCLAMP during auto-zero over the DAC's output resistance, which the cds bench measures with 1 uA driven into VCLAMP. The loop benches find their device by the nets on its drain and source. Inner nets are nets of the core, labelled in the layout. The planted circuit fault patches the layout script as well.
     - clamp_current, az_stability, eclipse_stability and the fault check, on the extracted core
   * - P3
     - Lowering alpha alone does not reach the stretch row, because the chain errors of I and of the sink pass through n kT/q + I x R_clamp and 1/gm of M unreduced.
     - moderate
     - The degenerated source I of L2 at lower current. The budget from `make alpha` puts the DAC's end resistors at about half of the variance now.
     - fpn_stretch at five corners
   * - P4
     - The anti-eclipse clamp cannot give full scale, because it must sit below the dark column level, so a lamp reads as a grey core.
     - moderate
     - The claim is limited to reading at or above the top of the specified linear range (300 mV of swing), over 0.1 to 10 uA.
     - eclipse at every corner
   * - P5
     - The plan still described the bus sink as cut by a series switch, which would kick about 1 pC onto NBIAS at each RD edge.
     - moderate
     - The plan now says that RD steers the sink between COUT and VDD, as built.
     - late_read

Review of the changed circuits
------------------------------

The circuits as changed for L1 to L3 (the complementary S1, the degenerated source I, the anti-eclipse clamp with its replica) were read by a reviewer who had no part in them, against the specification and the plan. The cases were worked by hand from the kit's model files and by short simulations on the schematic netlists, at the locked corners and at crossings.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 34 20

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Q1
     - At fs, 1.7 V, -20 C with passives high an eclipsed pixel read only 26 mV above the bus at 300 mV of swing, while the eclipse margin has a sigma of about 7.5 mV over 40 seeds, so about 2e-4 of columns would read an eclipsed pixel below the top of the linear range. The gap between a dark column and the clamp level has a sigma of about 13 mV, led by the pixel's own reset device.
     - moderate
     - The replica's ECLIPSE sink is 2.5 um long instead of 2 um. The eclipse margin at that crossing rises to 38 mV (about 5 sigma), and a dark column still sits 73 to 91 mV above the clamp level at the locked corners (about 5 sigma). A wider margin on one side takes it from the other.
     - eclipse at every corner, the dark gap that the eclipse bench prints, and the crossing fs_cold_high in doc/crossings.md
   * - Q2
     - The argument that the undegenerated diodes and mirror matter little was wrong for the mirror. A current error of the mirror reaches I scaled by the ratio of gm/I, so the mirror counts about 1.3 times I's own threshold, and it is the largest single term in the alpha table.
     - minor
     - The comment on source I now says so. The FPN budget and the fpn rows already carry the mirror's real weight.
     - fpn and fpn_stretch at five corners; the table of `make alpha`
   * - Q3
     - At ff, 1.9 V, 85 C the 8/0.15 S3, off during auto-zero, leaks 30 to 39 nA into D, 3 to 4 % of I, bypassing the degeneration. Its threshold spread adds about 0.14 mV of sigma at the bus there.
     - minor
     - No change. FPN at ff_hot over 40 seeds holds under the stretch row with this term in it. A longer S3 would need a wider device to keep the on-resistance that holds PBIAS still at a column read.
     - fpn and fpn_stretch at ff_hot
   * - Q4
     - Each 0.35/100 degeneration resistor spans about 104 um with its heads, more than the 70 um planned for the azstage region.
     - minor
     - The three pieces stand in the left margin of the strip beside the sink column.
     - the DRC and LVS of tulca_core
   * - Q5
     - The noise bench still leaves out M, the bus sink and S4 in the read sample (L6).
     - minor
     - As L6.
     - read_noise

Review of the first release
---------------------------

The first release was tried by four reviewers who had no part in it, on scratch copies of the extracted core: cases that no bench runs, the drawn core read in Magic and KLayout, the model and the trim logic against cases of their own, and a trace of the FPN difference between the netlists. U4 to U7 concern the drawn core and are answered by the column tile, which is not built yet, so they stay open in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 34 20

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - U1
     - The model integrates photocurrent while RST is high. Light during the frame reset at 20 nA gives +12.0 mV against the transistors at tt.
     - serious
     - The pixel of the model integrates only while RST is low.
     - model_agreement, with the line lit through the frame reset only
   * - U2
     - The model holds G fixed through auto-zero, so a pixel still falling as the first sample ends is wrong: +3.6 mV at tt for 10 nA through the whole line, +8.1 mV for light that ends as AZ falls.
     - serious
     - The auto-zero loop is a first-order lag whose time constant is fitted to the ramp's offset at each corner.
     - model_agreement, with the steady-light lines and the line whose light ends as AZ falls
   * - U3
     - The model leaves its tables silently (78 mV off at 200 nA), has no IBIAS input (-4.4 and +3.9 mV at 1.6 and 2.4 uA) and takes the hold and read steps at code 32 only.
     - moderate
     - A flag that the model bench reports where a level leaves the tables, IBIAS coefficients fitted at 20 % either side, the steps as functions of the code, and the omissions stated in the model.
     - the model bench's flag count and its lines at codes 0 and 63
   * - U4
     - Nothing covers G and CH on met5. A 1.6 um met5 line over the G wire puts 7.1 fF on G, about 12 mV for each 1.8 V edge.
     - serious
     - A VSS plate on met5 over CH and the G wire, and met5 in the LEF's obstructions.
     - open: the column tile
   * - U5
     - The macro cannot be placed from its LEF. There is no boundary, 14 of the 16 pins lie inside obstructions, and at that pitch one column's VDD strap touches the next one's PBIAS riser.
     - serious
     - A drawn boundary, row-wide signals on abutting tracks, the other pins at the top or bottom edge, and an array cell under DRC and LVS.
     - open: the column tile
   * - U6
     - The strip is 75 um wide against a 14 um pixel pitch.
     - serious
     - The core as a tile two pixel pitches wide.
     - open: the column tile
   * - U7
     - One antenna violation, on RD (met3 ratio 482 against 400).
     - moderate
     - A diode or a met4 jumper, and Magic's antenna check as a make target.
     - open: the column tile
   * - U8
     - Settling at ss_hot takes 96.9 ns with IBIAS 30 % low and 103.1 ns with 10 ns clock edges as well.
     - moderate
     - The bus sink has fourteen units of 4.8/16 instead of twelve of 4/16 (33.6 uA), and a project row holds settling at ss_hot with IBIAS at 1.4 uA and 10 ns edges (94.4 ns).
     - settling_bias_margin
   * - U9
     - VCLAMP is a fraction of VDD, so supply ripple during auto-zero reaches every column of a row at 0.31 V/V.
     - moderate
     - The clean-reference mode: the string's top on a port VREF.
     - dark_supply and supply_step_az at every corner
   * - U10
     - The FPN difference between the netlists was sampling spread, because signoff draws each device by its place in the netlist. The budget script left out the kit's extra W and L factor on nfet_01v8 mismatch, which underrates S2 by 2.4 times.
     - minor
     - The documents no longer claim that extraction raises the FPN, and the corner table pools five seed sets on each netlist at tt. scripts/alpha.py takes the factor from the kit's model file, and S2 is 2 um wide.
     - tests/test_alpha.py, the pooled FPN in the note "Every row at each corner, schematic against extracted", fpn at every corner

Review of the second-release plan
---------------------------------

The plan's section "Second release: a column of a sensor" was read by one reviewer who had no part in it, against the specification and the landed files, by hand calculation. Nothing was simulated. W4 and W5 concern the column tile as well, and their parts on the tile stay open with it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 34 20

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - At VREF 1.5 V with the first release's taps the code-32 dark bus falls to about 356 mV at ss_hot, the trim needs code 59 or more, and with VREF 2.8 % low dark_trim fails.
     - serious
     - The string has 375 units with code 0 at 94, one step is VREF/375, and VREF is 1.5 V within 3 %. Both modes trim inside codes 17 to 54 (CI run of 8f33642).
     - trim_code, trim_code_tolerance and trim_code_tied at every corner, dark_trim, dark_trim_tolerance and dark_trim_tied
   * - W2
     - Light during one reset lowers that reset's level (1.2 mV at the bus for 1 nA, about 20 mV for 20 nA), and steady-light lines cannot show it, because the drops of two lit resets cancel.
     - serious
     - The model's reset level falls with the photocurrent during RST, fitted from lit resets at 1 to 160 nA.
     - model_agreement, with the line lit through the frame reset only
   * - W3
     - Series switches cannot reach a 1 us wake-up. The sink's drain kicks NBIAS by 99 mV on restart, and VCLAMP through the auto-zero loop alone needs 1.03 us.
     - moderate
     - The bias lines run through power-down, a gate on NBIAS takes back the sink's kick, VCLAMP holds on its decoupling behind an isolation switch, and the decoupling is 1 pF.
     - wakeup and the project rows wakeup_goal (1 us at ss_cold) and long_power_down (100 us at ff_hot)
   * - W4
     - A row-wide BUS track would join the outputs of a bank, and the late read at the longest hold of the largest array was never run.
     - moderate
     - The datasheet states the largest array, 480 columns in two banks, and late_read holds COUT for 24 us, the last read of a bank. BUS as a pin of each tile is part of the column tile.
     - late_read at every corner; the tile's pins stay open with the column tile
   * - W5
     - The tile and the pixel are bounded apart and need not abut.
     - moderate
     - One pitch parameter for both and an array cell under LVS.
     - open: the column tile
