.subckt tulca_azstage VDD VSS PBIAS VS VCLAMP AZ CLP RD COUT G D

* HOLD CAPACITOR
* 1 pF, top plate on the floating gate node G
xhold G VS sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* TRANSISTOR M AND SOURCE I
* low threshold keeps G low enough for I at 1.7 V; wide, so gm(M) >> gm(I) and it drives the bus
xm D G COUT VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
* 1 uA, one PMOS unit of the bias chain; long for a low gm/I and 90 um2 for matching
xsource D PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=15 ad=1.74 as=1.74 pd=12.58 ps=12.58

* SWITCHES
* S1, PMOS because G sits at 1.1 to 1.3 V where an NMOS would not conduct.
* At 0.15 um it leaks 5 nA onto G at ff and 85 C, so it is 0.5 um long.
xs1 D AZB G VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
* half-size dummy on G takes back the channel charge that S1 releases
xs1dummy G AZ G VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* S2 clamps the source of M to the trim reference during auto-zero
xs2 COUT CLP VCLAMP VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* S3 ties the drain of M to VDD for the second sample, so M becomes a follower
xs3 D RDB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* LOCAL CLOCK INVERTERS
xazn AZB AZ VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xazp AZB AZ VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xrdn RDB RD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrdp RDB RD VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* WIRE LOADS
* gate node, kept short and shielded (wire estimate)
cg G VSS 5f
* drain node (wire estimate)
cd D VSS 5f

.ends tulca_azstage
