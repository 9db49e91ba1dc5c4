* two fingers of M drawn apart, named as an extraction names them, one of them turned round,
* and the clamp follower on an unlabelled gate net
.subckt tulca_core VDD VSS IBIAS PD AZ CLP RD COL T0 T1 T2 T3 T4 T5 BUS COLUMN
X0 VS PBIAS VDD VDD sky130_fd_pr__pfet_01v8 ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=5
X3 COUT G D VSS sky130_fd_pr__nfet_01v8_lvt ad=2.9 pd=20.58 as=2.9 ps=20.58 w=10 l=0.5
X4 D AZB G VDD sky130_fd_pr__pfet_01v8 ad=0.24 pd=2.26 as=0.24 ps=2.26 w=0.84 l=0.5
X7 D G COUT VSS
+ sky130_fd_pr__nfet_01v8_lvt ad=2.9 pd=20.58 as=2.9 ps=20.58 w=10 l=0.5
X9 COLUMN net_31_12_0 VDD VSS sky130_fd_pr__nfet_01v8_lvt ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.5
X10 COLUMN NLOAD VSS VSS sky130_fd_pr__nfet_01v8 ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=2
C0 G VSS 3.1f
.ends
