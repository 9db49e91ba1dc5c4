.subckt tulca_bias VDD VSS IBIAS PD NBIAS PBIAS NLOAD ECLIPSE

* NMOS REFERENCE
* IBIAS diode, one NMOS unit (4/16, 64 um2, gm/I near 8 per volt): 0.34 % ratio spread per unit
xref IBIAS NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 10 kOhm gate filter against the 5 pF of the NBIAS line, at a drawn width
xfilter IBIAS NBIAS VSS sky130_fd_pr__res_high_po w=0.69 l=20.4

* PMOS REFERENCE BRANCH
* The branch also runs in power-down, so PBIAS never leaves its level. Pulled to VDD, it took 2.75 us
* to come back at ss_cold, because 2 uA slews several pF of gate.
xmirror PBIAS NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
* PMOS diode, two units (6/15, 90 um2, about 0.4 % each) for the 2 uA branch
xdiode1 PBIAS PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xdiode2 PBIAS PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=15 ad=1.74 as=1.74 pd=12.58 ps=12.58

* COLUMN-LOAD GATE LINE
* Low-overdrive diode of its own, so the load stays saturated down to 0.1 V. It needs no matching.
xloadref NLOAD PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xloaddiode NLOAD NLOAD VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* POWER DOWN
* PD pulls NLOAD low, which stops the column load and the anti-eclipse replica. NLOAD is a small
* line and is back within a few hundred nanoseconds, long before the end of the first sample.
xnloadoff NLOAD PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* SINK KICK COMPENSATION
* In power-down the bus sink's drain sits at VSS, and when PARK turns on it rises, so the sink units
* leave triode and push about 0.7 pC onto NBIAS. This gate takes the same charge back as PDX falls
* and its channel forms. With a twelve-unit sink, three units of area left +9 mV on NBIAS and four
* left -8 mV at ss_cold, and tt and ff_hot split the same way, so it is 4.95 units for a sink of 16.8.
xpdbn PDB PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpdbp PDB PD VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpdxn PDX PDB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpdxp PDX PDB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xkick PDX NBIAS PDX VSS sky130_fd_pr__nfet_01v8 w=19.8 l=16 ad=5.742 as=5.742 pd=40.18 ps=40.18

* ANTI-ECLIPSE LEVEL
* Dark replica of the pixel and column line, less 0.1 V, for the clamp in tulca_colload.
* Its sinks hang on NLOAD, so they follow the column load and PD cuts them.
* Four copies of the pixel's reset device at twice the 8 nA that it carries at the end of its soft
* reset, so they sit about 20 mV below its level. One 4 um device did not track its narrow-width threshold.
xecreset1 VDD VDD ECRESET VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xecreset2 VDD VDD ECRESET VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xecreset3 VDD VDD ECRESET VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xecreset4 VDD VDD ECRESET VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xecresetsink ECRESET NLOAD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=10.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* follower and select at a quarter of the pixel's width and current
xecfollow VDD ECRESET ECFOLLOW VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xecselect ECFOLLOW VDD ECCOLUMN VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* 62 kOhm at the 1 uA of the replica column, with the reset devices, puts ECLIPSE 73 to 91 mV below
* a dark column line over the corners, about five times the 13 mV sigma of the pixel and replica spread.
* The sink is 2.5 um long to balance that against the eclipse margin at fs, -20 C, passives high,
* 38 mV against a sigma of about 7 mV.
xecoffset1 ECCOLUMN ECMID VSS sky130_fd_pr__res_high_po w=0.35 l=30
xecoffset2 ECMID ECLIPSE VSS sky130_fd_pr__res_high_po w=0.35 l=30
xecsink ECLIPSE NLOAD VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends tulca_bias
