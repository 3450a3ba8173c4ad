* the load mirror ld beside the output load ld_out, and a cascode ncas_a alone, named as xschem names them
.subckt ld_load vdd x out1 out2 out
XMld_a x x vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=2 W=4 nf=1 mult=1 m=1
XMld_b out1 x vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=2 W=4 nf=1 mult=1 m=1
XMld_c out2 x vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=2 W=8 nf=1 mult=1 m=1
XMld_out[1] out x vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=1 W=6 nf=1 mult=1 m=1
XMld_out[0] out x vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=1 W=6 nf=1 mult=1 m=1
.ends
.subckt cascode vss d s vbnc
XMncas_a[5] d vbnc s vss sky130_fd_pr__nfet_g5v0d10v5 L=1 W=6 nf=1 mult=1 m=1
XMncas_a[4] d vbnc s vss sky130_fd_pr__nfet_g5v0d10v5 L=1 W=6 nf=1 mult=1 m=1
XMncas_a[3] d vbnc s vss sky130_fd_pr__nfet_g5v0d10v5 L=1 W=6 nf=1 mult=1 m=1
XMncas_a[2] d vbnc s vss sky130_fd_pr__nfet_g5v0d10v5 L=1 W=6 nf=1 mult=1 m=1
XMncas_a[1] d vbnc s vss sky130_fd_pr__nfet_g5v0d10v5 L=1 W=6 nf=1 mult=1 m=1
XMncas_a[0] d vbnc s vss sky130_fd_pr__nfet_g5v0d10v5 L=1 W=6 nf=1 mult=1 m=1
.ends
