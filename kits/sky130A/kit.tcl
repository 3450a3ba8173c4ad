# Kit record of sky130A for fathom-tile. Data only: ft::kit reads this file in a safe
# interpreter, so any command but set, dict and list is an error. Lengths in um.

set tech sky130A
# Magic's internal grid after `scalegrid 1 2`: the leaves are written with magscale 1 2.
set scalegrid {1 2}
set grid 0.005
# Every leaf's FIXED_BBOX lies on this abutment grid (um).
set abut_grid 0.1

# The user's device names: Magic device, SPICE model, leaf stem, body tap.
set devices {
    nfet_g5v0d10v5 {magic mvnfet model sky130_fd_pr__nfet_g5v0d10v5 stem nfet_g5v0d10v5 tap psub}
    pfet_g5v0d10v5 {magic mvpfet model sky130_fd_pr__pfet_g5v0d10v5 stem pfet_g5v0d10v5 tap nwell}
}

# Geometry of each MOS leaf family (<stem>_w<W>_l<L>), in the leaves' own coordinates.
# The finger and dummy leaves are one gate with the contact column on their left; the end leaf
# is the contact column that closes a row. Rows are channel, devices, channel:
# the source/drain stubs (metal1) run down through the strap channel below the diffusion,
# the gate stubs up through the channel above it; the tiler lays metal2 straps across them.
# device_layer and contact_layer are the Magic types that a finger and a dummy must hold inside
# their abutment box (an end leaf the contact only); the tiler reads them back from each leaf.
# A pfet family names its well_layer too, which every one of its leaves must draw over its
# whole abutment box, so that abutted leaves sit in one well.
set mos {
    nfet_g5v0d10v5_w6_l1 {
        pitch 1.6 end 0.6 ybox {-2.7 8.4}
        sd_x 0.3 g_x 1.1
        sd_straps {-0.65 -1.45 -2.25} g_straps {7.15 7.95}
        strap_w 0.5
        device_layer mvnmos contact_layer mvndiffc
    }
    nfet_g5v0d10v5_w6_l2 {
        pitch 2.6 end 0.6 ybox {-2.7 8.4}
        sd_x 0.3 g_x 1.6
        sd_straps {-0.65 -1.45 -2.25} g_straps {7.15 7.95}
        strap_w 0.5
        device_layer mvnmos contact_layer mvndiffc
    }
    pfet_g5v0d10v5_w1_l2 {
        pitch 2.6 end 0.6 ybox {-2.7 3.4}
        sd_x 0.3 g_x 1.6
        sd_straps {-0.65 -1.45 -2.25} g_straps {2.15 2.95}
        strap_w 0.5
        device_layer mvpmos contact_layer mvpdiffc well_layer nwell
    }
    nfet_g5v0d10v5_w6_l0p5 {
        pitch 1.1 end 0.6 ybox {-2.7 8.4}
        sd_x 0.3 g_x 0.85
        sd_straps {-0.65 -1.45 -2.25} g_straps {7.15 7.95}
        strap_w 0.5
        device_layer mvnmos contact_layer mvndiffc
    }
    nfet_g5v0d10v5_w6_l4 {
        pitch 4.6 end 0.6 ybox {-2.7 8.4}
        sd_x 0.3 g_x 2.6
        sd_straps {-0.65 -1.45 -2.25} g_straps {7.15 7.95}
        strap_w 0.5
        device_layer mvnmos contact_layer mvndiffc
    }
    pfet_g5v0d10v5_w6_l1 {
        pitch 1.6 end 0.6 ybox {-2.7 8.4}
        sd_x 0.3 g_x 1.1
        sd_straps {-0.65 -1.45 -2.25} g_straps {7.15 7.95}
        strap_w 0.5
        device_layer mvpmos contact_layer mvpdiffc well_layer nwell
    }
    pfet_g5v0d10v5_w6_l4 {
        pitch 4.6 end 0.6 ybox {-2.7 8.4}
        sd_x 0.3 g_x 2.6
        sd_straps {-0.65 -1.45 -2.25} g_straps {7.15 7.95}
        strap_w 0.5
        device_layer mvpmos contact_layer mvpdiffc well_layer nwell
    }
}

# Metal and vias that the tiler lays (Magic type names) and their sizes.
# A via1 area of via_size + (n - 1) via_pitch um takes n cuts in Magic's GDS output (cut 0.15 um,
# border 0.055 um, space 0.17 um); metal must overlap the area by via_surround in one direction.
# A channel holds more straps than a leaf's stubs reach (a mirror of three or more devices):
# the tiler draws the stubs on at stub_w and lays the further straps at strap_pitch.
# row_margin is the space from the cell's side edge to a row that has no spines beside it.
set route {
    strap metal2 spine metal1 via via1 via_size 0.26 tie locali
    spine_w 0.3 spine_space 0.3 spine_gap 0.3 edge 0.2
    stub metal1 via_pitch 0.32 via_surround 0.03
    strap_pitch 0.8 stub_w 0.29 row_margin 0.5
}

# Taps: the leaves of each ring and strip, the ring width and edge pitch, and the clearance
# from the enclosed primitive's abutment box to the ring's inner edge. A strip meets its ring
# through a bridge over the spines, landing on strip and ring on via1 arrays of strip_cuts and
# ring_cuts cuts (along the tap, across it). tap_layer and contact_layer are the Magic types
# that every strip, edge and corner leaf must hold. A tap that sits in a well names it: its
# leaves draw the well over their whole abutment box, the primitive over its own box, and the
# ring from its outer edge over everything inside.
# The nwell leaves are 1.3 um wide, because the well must overlap the thick-oxide n-tap by
# 0.33 um on both sides (diff/tap.19) and an edge leaf serves both sides of the ring unturned.
set taps {
    psub {
        corner ring_psub_corner edge_h ring_psub_edge_h edge_v ring_psub_edge_v
        strip tap_psub_strip
        width 0.6 pitch 0.5 clearance 0.5 strip_gap 0.3
        metal metal1 tie_w 0.6
        bridge metal2 strip_cuts {3 2} ring_cuts {2 2}
        tap_layer mvpsubdiff contact_layer mvpsubdiffcont
    }
    nwell {
        corner ring_nwell_corner edge_h ring_nwell_edge_h edge_v ring_nwell_edge_v
        strip tap_nwell_strip
        width 1.3 pitch 0.5 clearance 0.5 strip_gap 0.3
        metal metal1 tie_w 1.3
        bridge metal2 strip_cuts {3 2} ring_cuts {2 2}
        tap_layer mvnsubdiff contact_layer mvnsubdiffcont well nwell
    }
}

# Capacitor units of ft::caparray: -unit NAME tiles the leaves NAME_unit and NAME_unit_dummy,
# square boxes of pitch um with a MIM plate of plate um in the middle. The bottom plate is the
# leaf's metal3 over its whole box, so that abutted units share one plate. The top plate is
# reached by a metal4 strip across the unit (strip_y, strip_w, ending strip_inset from both side
# edges), which the tiler extends into the gap beside the unit to a vertical bus of bus_w; the
# buses meet a join bus of join_w outside the array, space from the grid. A dummy ties its strip
# to the metal3 through tie_layer below its plate. edge is the metal3 band that the tiler adds
# beside an outer column whose outer gap carries a bus, so that the bus lies over the bottom
# plate as the inner ones do.
# Only the strip crosses the plate on metal4: Magic counts metal4 over metal3 as wiring
# capacitance even where the plate lies between them, so a full metal4 top plate reads 4.8 %
# high after extraction.
set units {
    cap_mim_m3_1 {
        model sky130_fd_pr__cap_mim_m3_1
        pitch 11.0 plate 9.64
        plate_layer mimcap contact_layer mimcapcontact tie_layer via3
        bottom metal3 top metal4
        strip_y 5.5 strip_w 0.37 strip_inset 0.735
        bus_w 0.5 join_w 1.0 space 0.3 edge 0.7
        keepout 0.66
    }
}

# Resistors of ft::resarray: the user's name, the SPICE model and the leaf stem. A family
# <stem>_w<W> is one segment leaf and its dummy: the body of W um (body_layer) between two
# contacted heads (contact_layer), the p head at the bottom (p_head, y) and the m head on top
# (m_head), both over head_x. The tiler joins heads on metal1 and takes them to the metal2
# straps on via1 arrays of head_cuts cuts (across, along).
# The drawn body of res_xhigh_po_w1 is 0.665 um long, which Magic extracts as l = 0.825 um
# (l + 0.16), so that two segments in parallel give the amplifier's Rz. length is that L, as a
# schematic writes the segment, which ft::route compares with the netlist.
set resistors {
    res_xhigh_po {model sky130_fd_pr__res_xhigh_po stem res_xhigh_po}
}
set segments {
    res_xhigh_po_w1 {
        pitch 1.4 ybox {0 5.4}
        body_layer xpolyres contact_layer xpolycontact
        p_head {0.2 2.36} m_head {3.025 5.185} head_x {0.2 1.2}
        head_cuts {2 6}
        length 0.825
    }
}

# Placement of ft::place. A block is a primitive with its ring, if it has one; its box is the
# primitive's FIXED_BBOX. Every block's box starts on the routing grid. The blocks of a row are
# at least gap apart and the rows at least channel, which gives ft::route its first tracks.
# spacing is the least distance between two blocks that Magic's full rule deck allows for every
# pair of the primitives side by side and one above the other; neither gap nor channel may be
# less. The n-wells of two pfet blocks need the most.
set place {}
dict set place grid 0.6      ;# routing grid, um: the track pitch of metal3 and metal4 (0.3 wide, 0.3 apart)
dict set place spacing 2.0   ;# least distance between two blocks, um: two HV n-wells (nwell.8)
dict set place gap 3.0       ;# column gap between the blocks of a row, um
dict set place channel 6.0   ;# routing channel between rows, um

# Wiring of ft::route: horizontal trunks in the channels and stubs from the ports on metal3,
# vertical branches over the blocks and risers beside them on metal4. A unit's keepout (units
# record above) is the least distance from a MIM array's box to unrelated metal3: capm.11 asks
# 1.34 um from the plate, which lies 0.68 um inside the unit's box.
# A via pad is as wide as the cut plus its enclosure on both sides (0.33 to 0.38 um), so a wire of
# 0.3 um at 0.6 um would keep only 0.26 um from a pad on the next track: the pitch is 0.7.
set wire {}
dict set wire horizontal metal3 ;# trunks and port stubs
dict set wire vertical metal4   ;# branches and risers, and the subcircuit's pins
dict set wire width 0.3         ;# signal wire width, um (met3.1, met4.1)
dict set wire space 0.3         ;# least space between wires, um (met3.2, met4.2)
dict set wire pitch 0.7         ;# track pitch on both layers, um
dict set wire rail_w 0.6        ;# vdd and vss wires, um: twice the least width
dict set wire wide_space 0.4    ;# metal3 beside metal3 wider than 3 um, um (met3.3d)
dict set wire via2 via2         ;# metal2 to metal3
dict set wire via2_size 0.28    ;# via2 area as Magic draws it, um (via2.1a + 2 x via2.4)
dict set wire via2_below 0.045  ;# metal2 beyond the via2 area in one direction, um (via2.4a)
dict set wire via2_above 0.025  ;# metal3 beyond the via2 area on every side, um (met3.4)
dict set wire via3 via3         ;# metal3 to metal4
dict set wire via3_size 0.32    ;# via3 area as Magic draws it, um (via3.1 + 2 x via3.4)
dict set wire via3_below 0.03   ;# metal3 beyond the via3 area in one direction, um (via3.5)
dict set wire via3_above 0.005  ;# metal4 beyond the via3 area on every side, um (met4.3)
dict set wire min_area 0.24     ;# least area of a metal3 or metal4 shape, um2 (met3.6, met4.4a)

# Metal layers (Magic types), bottom up: a pin of the LEF that ft::write writes lies on one of them.
set metals {metal1 metal2 metal3 metal4 metal5}
