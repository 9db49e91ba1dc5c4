.subckt tulca_colload COLUMN NLOAD VSS VDD PBIAS ECLIPSE RD PD
xsink COLUMN NLOAD VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2
xecpullup1 VDD ECOUT COLUMN VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5
xecpullup2 VDD ECMIRROR COLUMN VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5
.ends tulca_colload
