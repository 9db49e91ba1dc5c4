.subckt tulca_azstage VDD VSS PBIAS VS VCLAMP AZ CLP RD COUT G D
xhold G VS sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xm D G VCLAMP VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5
xs1 D AZB G VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5
.ends tulca_azstage
