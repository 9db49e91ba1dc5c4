.subckt tulca_busdrv VDD VSS NBIAS RD PD COL COUT BUS

* BUS SINK
* 33.6 uA as fourteen NMOS of 4.8/16, each 1.2 units of the bias chain, so its ratio error stays near 0.1 %.
* At 4/16 they settled in 100.1 ns at ss_hot with IBIAS 30 % low and 10 ns clock edges.
xsink1 SINK NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4.8 l=16 ad=1.392 as=1.392 pd=10.18 ps=10.18
xsink2 SINK NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4.8 l=16 ad=1.392 as=1.392 pd=10.18 ps=10.18
xsink3 SINK NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4.8 l=16 ad=1.392 as=1.392 pd=10.18 ps=10.18
xsink4 SINK NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4.8 l=16 ad=1.392 as=1.392 pd=10.18 ps=10.18
xsink5 SINK NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4.8 l=16 ad=1.392 as=1.392 pd=10.18 ps=10.18
xsink6 SINK NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4.8 l=16 ad=1.392 as=1.392 pd=10.18 ps=10.18
xsink7 SINK NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4.8 l=16 ad=1.392 as=1.392 pd=10.18 ps=10.18
xsink8 SINK NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4.8 l=16 ad=1.392 as=1.392 pd=10.18 ps=10.18
xsink9 SINK NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4.8 l=16 ad=1.392 as=1.392 pd=10.18 ps=10.18
xsink10 SINK NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4.8 l=16 ad=1.392 as=1.392 pd=10.18 ps=10.18
xsink11 SINK NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4.8 l=16 ad=1.392 as=1.392 pd=10.18 ps=10.18
xsink12 SINK NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4.8 l=16 ad=1.392 as=1.392 pd=10.18 ps=10.18
xsink13 SINK NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4.8 l=16 ad=1.392 as=1.392 pd=10.18 ps=10.18
xsink14 SINK NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4.8 l=16 ad=1.392 as=1.392 pd=10.18 ps=10.18

* STEERING
* The sink never stops while PD is low: RD moves its current between COUT and VDD.
* Cutting it instead would kick about 1 pC onto NBIAS at every read.
xtocout SINK READ COUT VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtovdd SINK PARK VDD VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* steering logic: READ = RD and not PD, PARK = not RD and not PD
xrdbn RDB RD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrdbp RDB RD VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xreadn1 READ RDB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xreadn2 READ PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xreadp1 READMID RDB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xreadp2 READ PD READMID VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xparkn1 PARK RD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xparkn2 PARK PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xparkp1 PARKMID RD VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xparkp2 PARK PD PARKMID VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* COLUMN SELECT
* S4, a few hundred ohms against 2 pF
xs4 COUT COL BUS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends tulca_busdrv
