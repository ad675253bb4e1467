v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=VDDA}
C {devices/iopin.sym} -400 -370 0 0 {name=p2 lab=VSSA}
C {devices/iopin.sym} -400 -340 0 0 {name=p3 lab=VREFP}
C {devices/iopin.sym} -400 -310 0 0 {name=p4 lab=VREFM}
C {devices/iopin.sym} -400 -280 0 0 {name=p5 lab=VCM}
C {devices/ipin.sym} -400 -250 0 0 {name=p6 lab=UP}
C {devices/ipin.sym} -400 -220 0 0 {name=p7 lab=DN}
C {devices/ipin.sym} -400 -190 0 0 {name=p8 lab=HIZ}
C {devices/iopin.sym} -400 -160 0 0 {name=p9 lab=BOT}
T {INPUT BUFFERS AND VCM ENABLE} 0 -460 0 0 0.4 0.4 {}
T {Minimum inverters. PMOS at L = 0.25 throughout the logic: the 0.15 um pfet
leaks about 57 nA/um off at ff_hot, against 4 nA for the whole driver.} 0 -430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=MPU L=0.25 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.345 nrs=0.345 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -270 0 0 {name=l1 sig_type=std_logic lab=up_b}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l2 sig_type=std_logic lab=UP}
C {devices/lab_pin.sym} 20 -330 0 0 {name=l3 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 20 -300 0 0 {name=l4 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 0 -180 0 0 {name=MNU L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -210 0 0 {name=l5 sig_type=std_logic lab=up_b}
C {devices/lab_pin.sym} -20 -180 0 0 {name=l6 sig_type=std_logic lab=UP}
C {devices/lab_pin.sym} 20 -150 0 0 {name=l7 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 20 -180 0 0 {name=l8 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 200 -300 0 0 {name=MPDN L=0.25 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.345 nrs=0.345 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -270 0 0 {name=l9 sig_type=std_logic lab=dn_b}
C {devices/lab_pin.sym} 180 -300 0 0 {name=l10 sig_type=std_logic lab=DN}
C {devices/lab_pin.sym} 220 -330 0 0 {name=l11 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 220 -300 0 0 {name=l12 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 200 -180 0 0 {name=MNDN L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -210 0 0 {name=l13 sig_type=std_logic lab=dn_b}
C {devices/lab_pin.sym} 180 -180 0 0 {name=l14 sig_type=std_logic lab=DN}
C {devices/lab_pin.sym} 220 -150 0 0 {name=l15 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 220 -180 0 0 {name=l16 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 400 -300 0 0 {name=MPH L=0.25 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.345 nrs=0.345 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -270 0 0 {name=l17 sig_type=std_logic lab=hiz_b}
C {devices/lab_pin.sym} 380 -300 0 0 {name=l18 sig_type=std_logic lab=HIZ}
C {devices/lab_pin.sym} 420 -330 0 0 {name=l19 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 420 -300 0 0 {name=l20 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 400 -180 0 0 {name=MNH L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -210 0 0 {name=l21 sig_type=std_logic lab=hiz_b}
C {devices/lab_pin.sym} 380 -180 0 0 {name=l22 sig_type=std_logic lab=HIZ}
C {devices/lab_pin.sym} 420 -150 0 0 {name=l23 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 420 -180 0 0 {name=l24 sig_type=std_logic lab=VSSA}
T {vcm_off = UP | DN | HIZ, the shortest path, so the VCM switch opens first} 600 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -300 0 0 {name=MPO1 L=0.25 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.345 nrs=0.345 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -270 0 0 {name=l25 sig_type=std_logic lab=vcm_off}
C {devices/lab_pin.sym} 580 -300 0 0 {name=l26 sig_type=std_logic lab=up_b}
C {devices/lab_pin.sym} 620 -330 0 0 {name=l27 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 620 -300 0 0 {name=l28 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 800 -300 0 0 {name=MPO2 L=0.25 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.345 nrs=0.345 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -270 0 0 {name=l29 sig_type=std_logic lab=vcm_off}
C {devices/lab_pin.sym} 780 -300 0 0 {name=l30 sig_type=std_logic lab=dn_b}
C {devices/lab_pin.sym} 820 -330 0 0 {name=l31 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 820 -300 0 0 {name=l32 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -300 0 0 {name=MPO3 L=0.25 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.345 nrs=0.345 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -270 0 0 {name=l33 sig_type=std_logic lab=vcm_off}
C {devices/lab_pin.sym} 980 -300 0 0 {name=l34 sig_type=std_logic lab=hiz_b}
C {devices/lab_pin.sym} 1020 -330 0 0 {name=l35 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 1020 -300 0 0 {name=l36 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 600 -180 0 0 {name=MNO1 L=0.15 W=1.26 nf=1 mult=1 ad=0.3654 pd=3.1 as=0.3654 ps=3.1 nrd=0.23 nrs=0.23 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -210 0 0 {name=l37 sig_type=std_logic lab=vcm_off}
C {devices/lab_pin.sym} 580 -180 0 0 {name=l38 sig_type=std_logic lab=up_b}
C {devices/lab_pin.sym} 620 -150 0 0 {name=l39 sig_type=std_logic lab=nand_mid1}
C {devices/lab_pin.sym} 620 -180 0 0 {name=l40 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 800 -180 0 0 {name=MNO2 L=0.15 W=1.26 nf=1 mult=1 ad=0.3654 pd=3.1 as=0.3654 ps=3.1 nrd=0.23 nrs=0.23 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -210 0 0 {name=l41 sig_type=std_logic lab=nand_mid1}
C {devices/lab_pin.sym} 780 -180 0 0 {name=l42 sig_type=std_logic lab=dn_b}
C {devices/lab_pin.sym} 820 -150 0 0 {name=l43 sig_type=std_logic lab=nand_mid2}
C {devices/lab_pin.sym} 820 -180 0 0 {name=l44 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -180 0 0 {name=MNO3 L=0.15 W=1.26 nf=1 mult=1 ad=0.3654 pd=3.1 as=0.3654 ps=3.1 nrd=0.23 nrs=0.23 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -210 0 0 {name=l45 sig_type=std_logic lab=nand_mid2}
C {devices/lab_pin.sym} 980 -180 0 0 {name=l46 sig_type=std_logic lab=hiz_b}
C {devices/lab_pin.sym} 1020 -150 0 0 {name=l47 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 1020 -180 0 0 {name=l48 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -300 0 0 {name=MPON L=0.25 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.345 nrs=0.345 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -270 0 0 {name=l49 sig_type=std_logic lab=vcm_on}
C {devices/lab_pin.sym} 1180 -300 0 0 {name=l50 sig_type=std_logic lab=vcm_off}
C {devices/lab_pin.sym} 1220 -330 0 0 {name=l51 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 1220 -300 0 0 {name=l52 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -180 0 0 {name=MNON L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -210 0 0 {name=l53 sig_type=std_logic lab=vcm_on}
C {devices/lab_pin.sym} 1180 -180 0 0 {name=l54 sig_type=std_logic lab=vcm_off}
C {devices/lab_pin.sym} 1220 -150 0 0 {name=l55 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 1220 -180 0 0 {name=l56 sig_type=std_logic lab=VSSA}
T {REFERENCE ENABLES} 0 -40 0 0 0.4 0.4 {}
T {Break-before-make. Two L = 0.5 inverters delay each reference enable by about
0.5 ns more than vcm_off, which grounds the VCM switch gate first.} 0 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 100 0 0 {name=MPA1 L=0.6 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.345 nrs=0.345 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 130 0 0 {name=l57 sig_type=std_logic lab=up_d1}
C {devices/lab_pin.sym} -20 100 0 0 {name=l58 sig_type=std_logic lab=up_b}
C {devices/lab_pin.sym} 20 70 0 0 {name=l59 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 20 100 0 0 {name=l60 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 0 220 0 0 {name=MNA1 L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 190 0 0 {name=l61 sig_type=std_logic lab=up_d1}
C {devices/lab_pin.sym} -20 220 0 0 {name=l62 sig_type=std_logic lab=up_b}
C {devices/lab_pin.sym} 20 250 0 0 {name=l63 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 20 220 0 0 {name=l64 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 200 100 0 0 {name=MPA2 L=0.6 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.345 nrs=0.345 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 130 0 0 {name=l65 sig_type=std_logic lab=up_d2}
C {devices/lab_pin.sym} 180 100 0 0 {name=l66 sig_type=std_logic lab=up_d1}
C {devices/lab_pin.sym} 220 70 0 0 {name=l67 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 220 100 0 0 {name=l68 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 200 220 0 0 {name=MNA2 L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 190 0 0 {name=l69 sig_type=std_logic lab=up_d2}
C {devices/lab_pin.sym} 180 220 0 0 {name=l70 sig_type=std_logic lab=up_d1}
C {devices/lab_pin.sym} 220 250 0 0 {name=l71 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 220 220 0 0 {name=l72 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 400 100 0 0 {name=MPA3 L=0.25 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.345 nrs=0.345 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 130 0 0 {name=l73 sig_type=std_logic lab=up_late}
C {devices/lab_pin.sym} 380 100 0 0 {name=l74 sig_type=std_logic lab=up_d2}
C {devices/lab_pin.sym} 420 70 0 0 {name=l75 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 420 100 0 0 {name=l76 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 400 220 0 0 {name=MNA3 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 190 0 0 {name=l77 sig_type=std_logic lab=up_late}
C {devices/lab_pin.sym} 380 220 0 0 {name=l78 sig_type=std_logic lab=up_d2}
C {devices/lab_pin.sym} 420 250 0 0 {name=l79 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 420 220 0 0 {name=l80 sig_type=std_logic lab=VSSA}
T {ref_p_gate = !(UP & !HIZ), sized to swing the 12 um PMOS gate in about 0.3 ns} 600 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 100 0 0 {name=MPP1 L=0.25 W=1.68 nf=1 mult=1 ad=0.4872 pd=3.94 as=0.4872 ps=3.94 nrd=0.173 nrs=0.173 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 130 0 0 {name=l81 sig_type=std_logic lab=ref_p_gate}
C {devices/lab_pin.sym} 580 100 0 0 {name=l82 sig_type=std_logic lab=up_late}
C {devices/lab_pin.sym} 620 70 0 0 {name=l83 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 620 100 0 0 {name=l84 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 800 100 0 0 {name=MPP2 L=0.25 W=1.68 nf=1 mult=1 ad=0.4872 pd=3.94 as=0.4872 ps=3.94 nrd=0.173 nrs=0.173 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 130 0 0 {name=l85 sig_type=std_logic lab=ref_p_gate}
C {devices/lab_pin.sym} 780 100 0 0 {name=l86 sig_type=std_logic lab=hiz_b}
C {devices/lab_pin.sym} 820 70 0 0 {name=l87 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 820 100 0 0 {name=l88 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 600 220 0 0 {name=MNP1 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.345 nrs=0.345 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 190 0 0 {name=l89 sig_type=std_logic lab=ref_p_gate}
C {devices/lab_pin.sym} 580 220 0 0 {name=l90 sig_type=std_logic lab=up_late}
C {devices/lab_pin.sym} 620 250 0 0 {name=l91 sig_type=std_logic lab=nand_mid3}
C {devices/lab_pin.sym} 620 220 0 0 {name=l92 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 800 220 0 0 {name=MNP2 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.345 nrs=0.345 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 190 0 0 {name=l93 sig_type=std_logic lab=nand_mid3}
C {devices/lab_pin.sym} 780 220 0 0 {name=l94 sig_type=std_logic lab=hiz_b}
C {devices/lab_pin.sym} 820 250 0 0 {name=l95 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 820 220 0 0 {name=l96 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=MPB1 L=0.6 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.345 nrs=0.345 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 430 0 0 {name=l97 sig_type=std_logic lab=dn_d1}
C {devices/lab_pin.sym} -20 400 0 0 {name=l98 sig_type=std_logic lab=dn_b}
C {devices/lab_pin.sym} 20 370 0 0 {name=l99 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 20 400 0 0 {name=l100 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 0 520 0 0 {name=MNB1 L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 490 0 0 {name=l101 sig_type=std_logic lab=dn_d1}
C {devices/lab_pin.sym} -20 520 0 0 {name=l102 sig_type=std_logic lab=dn_b}
C {devices/lab_pin.sym} 20 550 0 0 {name=l103 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 20 520 0 0 {name=l104 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 200 400 0 0 {name=MPB2 L=0.6 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.345 nrs=0.345 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 430 0 0 {name=l105 sig_type=std_logic lab=dn_late_b}
C {devices/lab_pin.sym} 180 400 0 0 {name=l106 sig_type=std_logic lab=dn_d1}
C {devices/lab_pin.sym} 220 370 0 0 {name=l107 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 220 400 0 0 {name=l108 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 200 520 0 0 {name=MNB2 L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 490 0 0 {name=l109 sig_type=std_logic lab=dn_late_b}
C {devices/lab_pin.sym} 180 520 0 0 {name=l110 sig_type=std_logic lab=dn_d1}
C {devices/lab_pin.sym} 220 550 0 0 {name=l111 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 220 520 0 0 {name=l112 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 400 400 0 0 {name=MPH2 L=0.25 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.345 nrs=0.345 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 430 0 0 {name=l113 sig_type=std_logic lab=hiz_on}
C {devices/lab_pin.sym} 380 400 0 0 {name=l114 sig_type=std_logic lab=hiz_b}
C {devices/lab_pin.sym} 420 370 0 0 {name=l115 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 420 400 0 0 {name=l116 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 400 520 0 0 {name=MNH2 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 490 0 0 {name=l117 sig_type=std_logic lab=hiz_on}
C {devices/lab_pin.sym} 380 520 0 0 {name=l118 sig_type=std_logic lab=hiz_b}
C {devices/lab_pin.sym} 420 550 0 0 {name=l119 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 420 520 0 0 {name=l120 sig_type=std_logic lab=VSSA}
T {ref_n_gate = DN & !HIZ} 600 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 400 0 0 {name=MPN1 L=0.25 W=1.68 nf=1 mult=1 ad=0.4872 pd=3.94 as=0.4872 ps=3.94 nrd=0.173 nrs=0.173 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 430 0 0 {name=l121 sig_type=std_logic lab=nor_mid}
C {devices/lab_pin.sym} 580 400 0 0 {name=l122 sig_type=std_logic lab=dn_late_b}
C {devices/lab_pin.sym} 620 370 0 0 {name=l123 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 620 400 0 0 {name=l124 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 800 400 0 0 {name=MPN2 L=0.25 W=1.68 nf=1 mult=1 ad=0.4872 pd=3.94 as=0.4872 ps=3.94 nrd=0.173 nrs=0.173 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 430 0 0 {name=l125 sig_type=std_logic lab=ref_n_gate}
C {devices/lab_pin.sym} 780 400 0 0 {name=l126 sig_type=std_logic lab=hiz_on}
C {devices/lab_pin.sym} 820 370 0 0 {name=l127 sig_type=std_logic lab=nor_mid}
C {devices/lab_pin.sym} 820 400 0 0 {name=l128 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 600 520 0 0 {name=MNN1 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 490 0 0 {name=l129 sig_type=std_logic lab=ref_n_gate}
C {devices/lab_pin.sym} 580 520 0 0 {name=l130 sig_type=std_logic lab=dn_late_b}
C {devices/lab_pin.sym} 620 550 0 0 {name=l131 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 620 520 0 0 {name=l132 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 800 520 0 0 {name=MNN2 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 490 0 0 {name=l133 sig_type=std_logic lab=ref_n_gate}
C {devices/lab_pin.sym} 780 520 0 0 {name=l134 sig_type=std_logic lab=hiz_on}
C {devices/lab_pin.sym} 820 550 0 0 {name=l135 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 820 520 0 0 {name=l136 sig_type=std_logic lab=VSSA}
T {VCM BOOTSTRAP} 0 640 0 0 0.4 0.4 {}
T {About 0.1 pF against about 15 fF of gate load. It charges while vcm_off is high
(tracking, HIZ high) and holds in power-down, where vcm_off is low.} 0 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 850 0 0 {name=CB model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 820 0 0 {name=l137 sig_type=std_logic lab=cap_top}
C {devices/lab_pin.sym} 0 880 0 0 {name=l138 sig_type=std_logic lab=cap_bot}
C {sky130_fd_pr/nfet_01v8.sym} 200 1000 0 0 {name=M1 L=0.15 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 970 0 0 {name=l139 sig_type=std_logic lab=cap_bot}
C {devices/lab_pin.sym} 180 1000 0 0 {name=l140 sig_type=std_logic lab=vcm_off}
C {devices/lab_pin.sym} 220 1030 0 0 {name=l141 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 220 1000 0 0 {name=l142 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 400 850 0 0 {name=M2 L=0.25 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 880 0 0 {name=l143 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 380 850 0 0 {name=l144 sig_type=std_logic lab=vcm_gate}
C {devices/lab_pin.sym} 420 820 0 0 {name=l145 sig_type=std_logic lab=cap_top}
C {devices/lab_pin.sym} 420 850 0 0 {name=l146 sig_type=std_logic lab=cap_top}
C {sky130_fd_pr/pfet_01v8.sym} 600 850 0 0 {name=M3 L=0.25 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 880 0 0 {name=l147 sig_type=std_logic lab=vcm_gate}
C {devices/lab_pin.sym} 580 850 0 0 {name=l148 sig_type=std_logic lab=pass_gate}
C {devices/lab_pin.sym} 620 820 0 0 {name=l149 sig_type=std_logic lab=cap_top}
C {devices/lab_pin.sym} 620 850 0 0 {name=l150 sig_type=std_logic lab=cap_top}
C {sky130_fd_pr/nfet_01v8.sym} 800 850 0 0 {name=M4 L=0.15 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 820 0 0 {name=l151 sig_type=std_logic lab=VCM}
C {devices/lab_pin.sym} 780 850 0 0 {name=l152 sig_type=std_logic lab=vcm_gate}
C {devices/lab_pin.sym} 820 880 0 0 {name=l153 sig_type=std_logic lab=cap_bot}
C {devices/lab_pin.sym} 820 850 0 0 {name=l154 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1000 850 0 0 {name=M5 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 820 0 0 {name=l155 sig_type=std_logic lab=pass_gate}
C {devices/lab_pin.sym} 980 850 0 0 {name=l156 sig_type=std_logic lab=vcm_on}
C {devices/lab_pin.sym} 1020 880 0 0 {name=l157 sig_type=std_logic lab=cap_bot}
C {devices/lab_pin.sym} 1020 850 0 0 {name=l158 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 1200 850 0 0 {name=M6 L=0.25 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 880 0 0 {name=l159 sig_type=std_logic lab=pass_gate}
C {devices/lab_pin.sym} 1180 850 0 0 {name=l160 sig_type=std_logic lab=vcm_gate}
C {devices/lab_pin.sym} 1220 820 0 0 {name=l161 sig_type=std_logic lab=cap_top}
C {devices/lab_pin.sym} 1220 850 0 0 {name=l162 sig_type=std_logic lab=cap_top}
T {MC keeps the drain stress near 2 V with vcm_gate at VCM + VDDA.} 0 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1200 0 0 {name=MC L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1170 0 0 {name=l163 sig_type=std_logic lab=vcm_gate}
C {devices/lab_pin.sym} 180 1200 0 0 {name=l164 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 220 1230 0 0 {name=l165 sig_type=std_logic lab=pull_mid}
C {devices/lab_pin.sym} 220 1200 0 0 {name=l166 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 400 1200 0 0 {name=MD L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1170 0 0 {name=l167 sig_type=std_logic lab=pull_mid}
C {devices/lab_pin.sym} 380 1200 0 0 {name=l168 sig_type=std_logic lab=vcm_off}
C {devices/lab_pin.sym} 420 1230 0 0 {name=l169 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 420 1200 0 0 {name=l170 sig_type=std_logic lab=VSSA}
T {SWITCHES} 0 1320 0 0 0.4 0.4 {}
T {Each near 1 kohm at ss_cold, so the group of 256 (2.9 pF with the high cap
corner, top plate grounded) settles a 0.5 V step to 0.25 LSB in under 20 ns.
The VREFP PMOS has Vsg = 1.3 V only and needs 12 um. Its well sits on VREFP,
which drops the body effect and turns it hard off (Vgs = +0.3 V) in power-down.} 0 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1550 0 0 {name=MRP L=0.15 W=12 nf=2 mult=1 ad=1.74 pd=12.58 as=3.48 ps=25.16 nrd=0.024 nrs=0.024 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1580 0 0 {name=l171 sig_type=std_logic lab=BOT}
C {devices/lab_pin.sym} 180 1550 0 0 {name=l172 sig_type=std_logic lab=ref_p_gate}
C {devices/lab_pin.sym} 220 1520 0 0 {name=l173 sig_type=std_logic lab=VREFP}
C {devices/lab_pin.sym} 220 1550 0 0 {name=l174 sig_type=std_logic lab=VREFP}
C {sky130_fd_pr/nfet_01v8.sym} 400 1550 0 0 {name=MRN L=0.15 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1520 0 0 {name=l175 sig_type=std_logic lab=BOT}
C {devices/lab_pin.sym} 380 1550 0 0 {name=l176 sig_type=std_logic lab=ref_n_gate}
C {devices/lab_pin.sym} 420 1580 0 0 {name=l177 sig_type=std_logic lab=VREFM}
C {devices/lab_pin.sym} 420 1550 0 0 {name=l178 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 600 1550 0 0 {name=MRC L=0.15 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1520 0 0 {name=l179 sig_type=std_logic lab=BOT}
C {devices/lab_pin.sym} 580 1550 0 0 {name=l180 sig_type=std_logic lab=vcm_gate}
C {devices/lab_pin.sym} 620 1580 0 0 {name=l181 sig_type=std_logic lab=VCM}
C {devices/lab_pin.sym} 620 1550 0 0 {name=l182 sig_type=std_logic lab=VSSA}
