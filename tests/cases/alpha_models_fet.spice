* two MOS subcircuits typed in from the kit's continuous/models_fet.spice, trimmed to the lines that
* carry the mismatch draw
.subckt  sky130_fd_pr__nfet_01v8  d g s b  mult=1
.param  l=1 w=1 nf=1.0
+ swx_vth = {sw_vth0_sky130_fd_pr__nfet_01v8+sw_mm_vth0_sky130_fd_pr__nfet_01v8*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)+sw_vth0_sky130_fd_pr__nfet_01v8_mc}
msky130_fd_pr__nfet_01v8 d g s b sky130_fd_pr__nfet_01v8__model l = {l} w = {w}
+ delvto = {swx_vth*(0.008*8/l+0.992)*(0.035*7/w+0.965)*(0.001*56/(w*l)+0.999)}
.ends sky130_fd_pr__nfet_01v8
.subckt  sky130_fd_pr__pfet_01v8  d g s b  mult=1
.param  l=1 w=1 nf=1.0
msky130_fd_pr__pfet_01v8 d g s b sky130_fd_pr__pfet_01v8__model l = {l} w = {w}
+ delvto = {(sw_vth0_sky130_fd_pr__pfet_01v8+sw_vth0_sky130_fd_pr__pfet_01v8_mc)*(0.0230*8/l+0.9770)*(0.028*7/w+0.972)*(0.0005*56/(w*l)+0.9995)+sw_mm_vth0_sky130_fd_pr__pfet_01v8*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)}
.ends sky130_fd_pr__pfet_01v8
