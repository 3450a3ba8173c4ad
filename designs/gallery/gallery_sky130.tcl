# The gallery on sky130A: the primitives of the user's example script, each built alone.
# Run by the Makefile, in the folder that takes the .mag files, as
#   magic -dnull -noconsole designs/gallery/gallery_sky130.tcl </dev/null   (TCLLIBPATH=tcl)
if {[catch {
    package require fathomtile
    ft::kit sky130A
    # The user's lines, verbatim:
    ft::pair inp -dev nfet_g5v0d10v5 -w 6 -l 1 -fingers 8 -pattern ABBA/BAAB -dummies 2
    ft::guardring inp -tap psub
    # The gallery cell is the ringed pair under its gallery name. The leaves stay in the kit;
    # the cells built here are written to the current folder.
    cellname rename inp pair_abba
    if {[cellname list exists pair_abba] eq "0"} { error "cannot rename inp to pair_abba" }
    foreach c {pair_abba inp_ring} {
        load $c
        save $c
    }
} msg]} {
    puts stderr "gallery_sky130: $msg"
    exit 1
}
exit 0
