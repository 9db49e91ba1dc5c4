.include tulca_pixel.spice
.include tulca_core.spice

.subckt tulca_channel VDD VSS IBIAS VREF PD RST SEL VRD AZ CLP RD COL T0 T1 T2 T3 T4 T5 BUS PIX

xpixel VDD VSS RST SEL VRD PIX COLUMN tulca_pixel
xcore VDD VSS IBIAS VREF PD AZ CLP RD COL T0 T1 T2 T3 T4 T5 BUS COLUMN tulca_core

* COLUMN LINE
* 480-row array, wire and off-pixel select junctions (wire estimate)
ccolumn COLUMN VSS 1p

.ends tulca_channel
