.subckt tulca_colload COLUMN NLOAD VSS VDD PBIAS ECLIPSE RD PD

* long and wide, so it stays saturated with the column at 0.1 V; its spread cancels in CDS
xsink COLUMN NLOAD VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* ANTI-ECLIPSE CLAMP
* While RD is high, the amplifier holds the column at ECLIPSE, 0.1 V below dark, when a bright
* pixel discharges again before the second sample. A follower with a fixed gate would still
* take hundreds of nA from a dark pixel. Here its gate sits at VSS whenever the column is above ECLIPSE.
* 1 uA tail, one PMOS unit's W/L at a shorter length, switched by RD
xectail ECTAIL PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xecenable ECPAIR RDB ECTAIL VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* regular-threshold pair, so its common source sits high enough for the follower's gate
xecsense ECOUT COLUMN ECPAIR ECPAIR sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xeclevel ECMIRROR ECLIPSE ECPAIR ECPAIR sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xecdiode ECMIRROR ECMIRROR VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xecmirror ECOUT ECMIRROR VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* dominant pole, unity gain near 4 MHz, well below the pole of the follower into 1 pF
xeccomp ECOUT VSS sky130_fd_pr__cap_mim_m3_1 w=12 l=12
* follower onto the column
xecpullup VDD ECOUT COLUMN VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* clamp off with RD low or PD high
xecoff ECOUT RDB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xecoffpd ECOUT PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrdbn RDB RD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrdbp RDB RD VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

.ends tulca_colload
