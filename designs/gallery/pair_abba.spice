* pair_abba: the gallery's input pair (ft::pair inp ... -fingers 8 -pattern ABBA/BAAB -dummies 2,
* in its psub ring), drawn as its schematic: two nfet_g5v0d10v5 of 8 fingers of W 6 um, L 1 um.
* The 8 dummies (gate, source and drain tied to s) are shorted devices and are not drawn here.
.subckt pair_abba da db ga gb s b
XA da ga s b sky130_fd_pr__nfet_g5v0d10v5 W=6 L=1 m=8
XB db gb s b sky130_fd_pr__nfet_g5v0d10v5 W=6 L=1 m=8
.ends pair_abba
