.subckt other_block VDD VSS A B
xm B A VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends other_block
.subckt tulca_pbuf VDD VSS PBIAS COLUMN VS G D COUT
xsource VS PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=5
xm D G COUT VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5
.ends tulca_pbuf
