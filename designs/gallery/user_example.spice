* user_example: the routed block of the user's nine lines (gallery_sky130.tcl), its netlist: the pair
* loaded by the mirror, Rz and Cc in series from out1 to out; the same devices and nets as
* tests/cases/route_user.spice, whose subcircuit is amp_fc2.
.subckt user_example vdd vss inp inn tail out
XMinp_a[7] x inp tail vss sky130_fd_pr__nfet_g5v0d10v5 L=1 W=6 nf=1 ad='int((nf+1)/2) * W/nf * 0.29'
+ as='int((nf+2)/2) * W/nf * 0.29' mult=1 m=1
XMinp_a[6] x inp tail vss sky130_fd_pr__nfet_g5v0d10v5 L=1 W=6 nf=1 ad='int((nf+1)/2) * W/nf * 0.29'
+ as='int((nf+2)/2) * W/nf * 0.29' mult=1 m=1
XMinp_a[5] x inp tail vss sky130_fd_pr__nfet_g5v0d10v5 L=1 W=6 nf=1 ad='int((nf+1)/2) * W/nf * 0.29'
+ as='int((nf+2)/2) * W/nf * 0.29' mult=1 m=1
XMinp_a[4] x inp tail vss sky130_fd_pr__nfet_g5v0d10v5 L=1 W=6 nf=1 ad='int((nf+1)/2) * W/nf * 0.29'
+ as='int((nf+2)/2) * W/nf * 0.29' mult=1 m=1
XMinp_a[3] x inp tail vss sky130_fd_pr__nfet_g5v0d10v5 L=1 W=6 nf=1 ad='int((nf+1)/2) * W/nf * 0.29'
+ as='int((nf+2)/2) * W/nf * 0.29' mult=1 m=1
XMinp_a[2] x inp tail vss sky130_fd_pr__nfet_g5v0d10v5 L=1 W=6 nf=1 ad='int((nf+1)/2) * W/nf * 0.29'
+ as='int((nf+2)/2) * W/nf * 0.29' mult=1 m=1
XMinp_a[1] x inp tail vss sky130_fd_pr__nfet_g5v0d10v5 L=1 W=6 nf=1 ad='int((nf+1)/2) * W/nf * 0.29'
+ as='int((nf+2)/2) * W/nf * 0.29' mult=1 m=1
XMinp_a[0] x inp tail vss sky130_fd_pr__nfet_g5v0d10v5 L=1 W=6 nf=1 ad='int((nf+1)/2) * W/nf * 0.29'
+ as='int((nf+2)/2) * W/nf * 0.29' mult=1 m=1
* inp_b is one instance of eight fingers, inp_a a bus of one finger an instance, as xschem writes it
XMinp_b out1 inn tail vss sky130_fd_pr__nfet_g5v0d10v5 L=1 W=48 nf=8 mult=1 m=1
XMld_a x x vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=2 W=4 nf=1 mult=1 m=1
XMld_b out1 x vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=2 W=4 nf=1 mult=1 m=1
XMld_c out x vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=2 W=8 nf=1 mult=1 m=1
XCc[3] nz out sky130_fd_pr__cap_mim_m3_1 W=9.64 L=9.64 MF=1 m=1
XCc[2] nz out sky130_fd_pr__cap_mim_m3_1 W=9.64 L=9.64 MF=1 m=1
XCc[1] nz out sky130_fd_pr__cap_mim_m3_1 W=9.64 L=9.64 MF=1 m=1
XCc[0] nz out sky130_fd_pr__cap_mim_m3_1 W=9.64 L=9.64 MF=1 m=1
XRz[5] out1 r1 vss sky130_fd_pr__res_xhigh_po W=1 L=0.825 mult=1 m=1
XRz[4] r1 r2 vss sky130_fd_pr__res_xhigh_po W=1 L=0.825 mult=1 m=1
XRz[3] r2 r3 vss sky130_fd_pr__res_xhigh_po W=1 L=0.825 mult=1 m=1
XRz[2] r3 r4 vss sky130_fd_pr__res_xhigh_po W=1 L=0.825 mult=1 m=1
XRz[1] r4 r5 vss sky130_fd_pr__res_xhigh_po W=1 L=0.825 mult=1 m=1
XRz[0] r5 nz vss sky130_fd_pr__res_xhigh_po W=1 L=0.825 mult=1 m=1
.ends
