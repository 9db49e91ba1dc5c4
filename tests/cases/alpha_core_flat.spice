* flat extracted core for the alpha tests: source I in two fingers, a diode on PBIAS, a drawn resistor
.subckt tulca_core VDD VSS IN OUT PBIAS D
X0 OUT IN VSS VSS sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=16
X1 xazstage_source PBIAS d VDD sky130_fd_pr__pfet_01v8 ad=1.74 pd=12.29 as=1.74 ps=12.29 w=12 l=4
X2 d PBIAS xazstage_source VDD sky130_fd_pr__pfet_01v8 ad=1.74 pd=12.29 as=1.74 ps=12.29 w=12 l=4
X3 VDD xazstage_source VSS sky130_fd_pr__res_high_po_0p35 l=100
X4 PBIAS PBIAS VDD VDD sky130_fd_pr__pfet_01v8 ad=1.74 pd=12.58 as=1.74 ps=12.58 w=6 l=15
C0 d VSS 1.2e-15
.ends tulca_core
.subckt tulca_channel VDD VSS IN OUT PBIAS D
xcore VDD VSS IN OUT PBIAS D tulca_core
.ends tulca_channel
