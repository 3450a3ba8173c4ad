# Kit record of ihp-sg13g2 for fathom-tile. Data only (see kits/sky130A/kit.tcl).
# It holds what ft::kit needs; the leaves and their geometry come with the ihp-sg13g2 leaf issues.

set tech ihp-sg13g2
set scalegrid {1 2}
set grid 0.005
set abut_grid 0.1

# No device has leaves yet: ft::pair on this kit says that the device is unknown.
set devices {}
set mos {}
set route {
    strap Metal2 spine Metal1 via via1 via_size 0.19 tie Metal1
}
set taps {}
