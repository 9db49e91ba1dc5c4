.subckt tulca_azstage VDD VSS PBIAS VS VCLAMP AZ CLP RD COUT G D
xhold G VS sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xm D G COUT VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5
.ends tulca_azstage
.subckt tulca_busdrv VDD VSS NBIAS RD PD COL COUT BUS G D
xcopy COUT G D VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15
.ends tulca_busdrv
