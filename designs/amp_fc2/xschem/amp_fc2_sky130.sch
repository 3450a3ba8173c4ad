v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {amp_fc2 on sky130A: folded-cascode first stage, common-source second stage, Miller Cc with Rz} -1100 -720 0 0 0.5 0.5 {}
T {Every size is the one in designs/amp_fc2/sizing/sizes_sky130.json. A name[N-1:0] is N instances of one finger each.} -1100 -680 0 0 0.3 0.3 {}
T {first stage} -800 -620 0 0 0.4 0.4 {}
T {second stage} 1600 -620 0 0 0.4 0.4 {}
T {bias from the 10 uA into ibias} -1000 220 0 0 0.4 0.4 {}
T {nfet cascode bias: level diode, follower, replica cascode} 900 20 0 0 0.3 0.3 {}
C {iopin.sym} -1060 -560 0 0 {name=p1 lab=vdd}
C {iopin.sym} -1060 -530 0 0 {name=p2 lab=vss}
C {ipin.sym} -1040 -500 0 0 {name=p3 lab=inp}
C {ipin.sym} -1040 -470 0 0 {name=p4 lab=inn}
C {opin.sym} -1050 -440 0 0 {name=p5 lab=out}
C {ipin.sym} -1040 -410 0 0 {name=p6 lab=ibias}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -700 -500 0 0 {name=Mfold_ref[15:0] L=4 W=6 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -680 -530 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -720 -500 0 0 {name=l2 lab=vbp}
C {lab_pin.sym} -680 -470 0 1 {name=l3 lab=vbp}
C {lab_pin.sym} -680 -500 0 1 {name=l4 lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -300 -500 0 0 {name=Mfold_a[31:0] L=4 W=6 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -280 -530 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} -320 -500 0 0 {name=l6 lab=vbp}
C {lab_pin.sym} -280 -470 0 1 {name=l7 lab=fa}
C {lab_pin.sym} -280 -500 0 1 {name=l8 lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 100 -500 0 0 {name=Mfold_b[31:0] L=4 W=6 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 120 -530 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 80 -500 0 0 {name=l10 lab=vbp}
C {lab_pin.sym} 120 -470 0 1 {name=l11 lab=fb}
C {lab_pin.sym} 120 -500 0 1 {name=l12 lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -300 -320 0 0 {name=Mpcas_a[11:0] L=1 W=6 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -280 -350 0 1 {name=l13 lab=fa}
C {lab_pin.sym} -320 -320 0 0 {name=l14 lab=vbpc}
C {lab_pin.sym} -280 -290 0 1 {name=l15 lab=out1}
C {lab_pin.sym} -280 -320 0 1 {name=l16 lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 100 -320 0 0 {name=Mpcas_b[11:0] L=1 W=6 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 120 -350 0 1 {name=l17 lab=fb}
C {lab_pin.sym} 80 -320 0 0 {name=l18 lab=vbpc}
C {lab_pin.sym} 120 -290 0 1 {name=l19 lab=mir}
C {lab_pin.sym} 120 -320 0 1 {name=l20 lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -300 -140 0 0 {name=Mncas_a[5:0] L=1 W=6 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -280 -170 0 1 {name=l21 lab=out1}
C {lab_pin.sym} -320 -140 0 0 {name=l22 lab=vbnc}
C {lab_pin.sym} -280 -110 0 1 {name=l23 lab=sa}
C {lab_pin.sym} -280 -140 0 1 {name=l24 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 100 -140 0 0 {name=Mncas_b[5:0] L=1 W=6 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 120 -170 0 1 {name=l25 lab=mir}
C {lab_pin.sym} 80 -140 0 0 {name=l26 lab=vbnc}
C {lab_pin.sym} 120 -110 0 1 {name=l27 lab=sb}
C {lab_pin.sym} 120 -140 0 1 {name=l28 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -300 40 0 0 {name=Msink_a[3:0] L=2 W=6 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -280 10 0 1 {name=l29 lab=sa}
C {lab_pin.sym} -320 40 0 0 {name=l30 lab=mir}
C {lab_pin.sym} -280 70 0 1 {name=l31 lab=vss}
C {lab_pin.sym} -280 40 0 1 {name=l32 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 100 40 0 0 {name=Msink_b[3:0] L=2 W=6 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 120 10 0 1 {name=l33 lab=sb}
C {lab_pin.sym} 80 40 0 0 {name=l34 lab=mir}
C {lab_pin.sym} 120 70 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 120 40 0 1 {name=l36 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -700 -140 0 0 {name=Minp_a[31:0] L=1 W=6 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -680 -170 0 1 {name=l37 lab=fa}
C {lab_pin.sym} -720 -140 0 0 {name=l38 lab=inp}
C {lab_pin.sym} -680 -110 0 1 {name=l39 lab=tail}
C {lab_pin.sym} -680 -140 0 1 {name=l40 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -500 -140 0 0 {name=Minp_b[31:0] L=1 W=6 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -480 -170 0 1 {name=l41 lab=fb}
C {lab_pin.sym} -520 -140 0 0 {name=l42 lab=inn}
C {lab_pin.sym} -480 -110 0 1 {name=l43 lab=tail}
C {lab_pin.sym} -480 -140 0 1 {name=l44 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1700 -140 0 0 {name=Mdrv[9:0] L=0.5 W=6 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1720 -170 0 1 {name=l45 lab=out}
C {lab_pin.sym} 1680 -140 0 0 {name=l46 lab=out1}
C {lab_pin.sym} 1720 -110 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 1720 -140 0 1 {name=l48 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1700 -500 0 0 {name=Mld_out[39:0] L=1 W=6 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1720 -530 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 1680 -500 0 0 {name=l50 lab=vbl}
C {lab_pin.sym} 1720 -470 0 1 {name=l51 lab=out}
C {lab_pin.sym} 1720 -500 0 1 {name=l52 lab=vdd}
C {sky130_fd_pr/res_xhigh_po.sym} 1500 -320 0 0 {name=Rz[1:0] W=1 L=0.825 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 -350 0 1 {name=l53 lab=nz}
C {lab_pin.sym} 1500 -290 0 1 {name=l54 lab=out1}
C {lab_pin.sym} 1480 -320 0 0 {name=l55 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 -140 0 0 {name=Cc[46:0] model=cap_mim_m3_1 W=9.64 L=9.64 MF=1 spiceprefix=X}
C {lab_pin.sym} 1500 -170 0 1 {name=l56 lab=nz}
C {lab_pin.sym} 1500 -110 0 1 {name=l57 lab=out}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 500 -500 0 0 {name=Mcbp_diode[1:0] L=4 W=6 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 520 -530 0 1 {name=l58 lab=vdd}
C {lab_pin.sym} 480 -500 0 0 {name=l59 lab=vbpc}
C {lab_pin.sym} 520 -470 0 1 {name=l60 lab=vbpc}
C {lab_pin.sym} 520 -500 0 1 {name=l61 lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 900 -500 0 0 {name=Mld_ref[3:0] L=1 W=6 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 920 -530 0 1 {name=l62 lab=vdd}
C {lab_pin.sym} 880 -500 0 0 {name=l63 lab=vbl}
C {lab_pin.sym} 920 -470 0 1 {name=l64 lab=vbl}
C {lab_pin.sym} 920 -500 0 1 {name=l65 lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1100 -500 0 0 {name=Mld_level[5:0] L=1 W=6 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1120 -530 0 1 {name=l66 lab=vdd}
C {lab_pin.sym} 1080 -500 0 0 {name=l67 lab=vbl}
C {lab_pin.sym} 1120 -470 0 1 {name=l68 lab=vlevel}
C {lab_pin.sym} 1120 -500 0 1 {name=l69 lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1300 -500 0 0 {name=Mld_replica[3:0] L=1 W=6 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1320 -530 0 1 {name=l70 lab=vdd}
C {lab_pin.sym} 1280 -500 0 0 {name=l71 lab=vbl}
C {lab_pin.sym} 1320 -470 0 1 {name=l72 lab=vbnc}
C {lab_pin.sym} 1320 -500 0 1 {name=l73 lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 120 0 0 {name=Mcbn_level[1:0] L=4 W=6 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 920 90 0 1 {name=l74 lab=vlevel}
C {lab_pin.sym} 880 120 0 0 {name=l75 lab=vlevel}
C {lab_pin.sym} 920 150 0 1 {name=l76 lab=vss}
C {lab_pin.sym} 920 120 0 1 {name=l77 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1100 120 0 0 {name=Mcbn_follower[7:0] L=2 W=6 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1120 90 0 1 {name=l78 lab=vdd}
C {lab_pin.sym} 1080 120 0 0 {name=l79 lab=vlevel}
C {lab_pin.sym} 1120 150 0 1 {name=l80 lab=vrep}
C {lab_pin.sym} 1120 120 0 1 {name=l81 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1300 120 0 0 {name=Mcbn_replica[1:0] L=1 W=6 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1320 90 0 1 {name=l82 lab=vbnc}
C {lab_pin.sym} 1280 120 0 0 {name=l83 lab=vbnc}
C {lab_pin.sym} 1320 150 0 1 {name=l84 lab=vrep}
C {lab_pin.sym} 1320 120 0 1 {name=l85 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -900 320 0 0 {name=Mnb_ref[3:0] L=2 W=6 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -880 290 0 1 {name=l86 lab=ibias}
C {lab_pin.sym} -920 320 0 0 {name=l87 lab=ibias}
C {lab_pin.sym} -880 350 0 1 {name=l88 lab=vss}
C {lab_pin.sym} -880 320 0 1 {name=l89 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -700 320 0 0 {name=Mnb_tail[31:0] L=2 W=6 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -680 290 0 1 {name=l90 lab=tail}
C {lab_pin.sym} -720 320 0 0 {name=l91 lab=ibias}
C {lab_pin.sym} -680 350 0 1 {name=l92 lab=vss}
C {lab_pin.sym} -680 320 0 1 {name=l93 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -500 320 0 0 {name=Mnb_fold[15:0] L=2 W=6 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -480 290 0 1 {name=l94 lab=vbp}
C {lab_pin.sym} -520 320 0 0 {name=l95 lab=ibias}
C {lab_pin.sym} -480 350 0 1 {name=l96 lab=vss}
C {lab_pin.sym} -480 320 0 1 {name=l97 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -300 320 0 0 {name=Mnb_pcas[11:0] L=2 W=6 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -280 290 0 1 {name=l98 lab=vbpc}
C {lab_pin.sym} -320 320 0 0 {name=l99 lab=ibias}
C {lab_pin.sym} -280 350 0 1 {name=l100 lab=vss}
C {lab_pin.sym} -280 320 0 1 {name=l101 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -100 320 0 0 {name=Mnb_load[7:0] L=2 W=6 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -80 290 0 1 {name=l102 lab=vbl}
C {lab_pin.sym} -120 320 0 0 {name=l103 lab=ibias}
C {lab_pin.sym} -80 350 0 1 {name=l104 lab=vss}
C {lab_pin.sym} -80 320 0 1 {name=l105 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 100 320 0 0 {name=Mnb_cbn[11:0] L=2 W=6 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 120 290 0 1 {name=l106 lab=vrep}
C {lab_pin.sym} 80 320 0 0 {name=l107 lab=ibias}
C {lab_pin.sym} 120 350 0 1 {name=l108 lab=vss}
C {lab_pin.sym} 120 320 0 1 {name=l109 lab=vss}
