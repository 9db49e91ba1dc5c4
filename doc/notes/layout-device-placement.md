# magic::gencell does not place a device by its origin

`magic::gencell sky130::sky130_fd_pr__nfet_01v8 NAME ...` with the box at 0 0 placed the device with the lower left corner of its FIXED_BBOX property (or, without one, of its bounding box) on the box. The .mag that Magic wrote showed `transform 1 0 158 0 1 357` for that instance, so the terminals were 0.79 and 1.785 um away from where a script working from the origin would look. The offset changes with the device's size and guard ring.

Fix: the proc device in layout/tulca_core.tcl generates each parameter set once, deletes that first instance, and places every instance with `getcell CELL ORIENT child 0 0 parent X Y`. A device's origin then lands exactly where the script says, in any orientation, and repeated devices (64 string units, 126 tree switches) cost one generation each.
