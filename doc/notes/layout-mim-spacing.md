# MIM needs room from met3 that is not its bottom plate

The first Magic DRC of the column load region (`TULCA_DRC=1 TULCA_REGION=colload magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/tulca_core.tcl`) reported

    MiM cap spacing to unrelated metal3 < 268 (capm.11)

at the via stack that takes the top plate (ECOUT) down from met4. Its met3 pad sat 0.7 um above the capm edge. The rule asks for 1.34 um between capm and any met3 that is not the bottom plate, which is far more than the met3 spacing of 0.3 um. With the MIM lowered, the next run reported

    Metal3 > 3um spacing to unrelated m3 < 80 (met3.3d)

between the bottom plate and the via2 pad of the ECLIPSE channel track, 0.37 um apart. The bottom plate is wider than 3 um, so other met3 must keep 0.4 um from it.

Fix: the MIM of the column load sits 0.7 um lower and 0.1 um further left. The top-plate stack is now 1.4 um above capm, and the bottom plate is 0.47 um from the channel pads. Any stack down from a top plate, and any met3 wire beside a MIM, needs these two distances.
