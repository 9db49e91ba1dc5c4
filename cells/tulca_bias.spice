.subckt tulca_bias VDD VSS IBIAS PD NBIAS PBIAS NLOAD

* NMOS REFERENCE
* IBIAS diode, one NMOS unit (4/16, 64 um2, gm/I near 8 per volt): 0.34 % ratio spread per unit
xref IBIAS NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 10 kOhm gate filter against the 5 pF of the NBIAS line, at a drawn width
xfilter IBIAS NBIAS VSS sky130_fd_pr__res_high_po w=0.69 l=20.4

* PMOS REFERENCE BRANCH
* one NMOS unit mirrors IBIAS into the PMOS diode
xmirror CUT NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcut PBIAS PDB CUT VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* PMOS diode, two units (6/15, 90 um2, about 0.4 % each) for the 2 uA branch
xdiode1 PBIAS PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xdiode2 PBIAS PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=15 ad=1.74 as=1.74 pd=12.58 ps=12.58

* COLUMN-LOAD GATE LINE
* Low-overdrive diode of its own, so the load stays saturated down to 0.1 V. It needs no matching.
xloadref NLOAD PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xloaddiode NLOAD NLOAD VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* POWER DOWN
* PD cuts the PMOS branch and pulls PBIAS and NLOAD to their off rails. The IBIAS diode keeps NBIAS charged.
xpdbn PDB PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpdbp PDB PD VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpbiasoff PBIAS PDB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xnloadoff NLOAD PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends tulca_bias
