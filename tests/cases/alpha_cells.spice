* small channel for the alpha tests
.subckt leaf_a VDD VSS IN OUT
xn OUT IN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp OUT IN VDD VDD sky130_fd_pr__pfet_01v8
+ w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xr VDD OUT VSS sky130_fd_pr__res_high_po w=0.35 l=100
xc OUT VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends leaf_a
.subckt tulca_azstage VDD VSS PBIAS D
xsource D PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=15 ad=1.74 as=1.74 pd=12.58 ps=12.58
.ends tulca_azstage
.subckt tulca_core VDD VSS IN OUT PBIAS D
xleaf VDD VSS IN OUT leaf_a
xazstage VDD VSS PBIAS D tulca_azstage
.ends tulca_core
.subckt tulca_channel VDD VSS IN OUT PBIAS D
xcore VDD VSS IN OUT PBIAS D tulca_core
.ends tulca_channel
