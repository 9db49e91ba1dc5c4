.include tulca_colload.spice
.include tulca_pbuf.spice
.include tulca_azstage.spice
.include tulca_trimdac.spice
.include tulca_busdrv.spice
.include tulca_bias.spice

.subckt tulca_core VDD VSS IBIAS VREF PD AZ CLP RD COL T0 T1 T2 T3 T4 T5 BUS COLUMN

* COLUMN LOAD AND FRONT BUFFER
xload COLUMN NLOAD VSS VDD PBIAS ECLIPSE RD PD tulca_colload
xpbuf VDD VSS PBIAS COLUMN VS tulca_pbuf

* AUTO-ZEROED M STAGE
xazstage VDD VSS PBIAS VS VCLAMP AZ CLP RD COUT G D tulca_azstage
xtrimdac VDD VSS VREF PD T0 T1 T2 T3 T4 T5 VCLAMP tulca_trimdac

* BUS DRIVER
xbusdrv VDD VSS NBIAS RD PD COL COUT BUS tulca_busdrv

* BIAS
xbias VDD VSS IBIAS PD NBIAS PBIAS NLOAD ECLIPSE tulca_bias

.ends tulca_core
