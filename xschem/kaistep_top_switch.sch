v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=VDDA}
C {devices/iopin.sym} -400 -370 0 0 {name=p2 lab=VSSA}
C {devices/iopin.sym} -400 -340 0 0 {name=p3 lab=VCM}
C {devices/iopin.sym} -400 -310 0 0 {name=p4 lab=TOPP}
C {devices/iopin.sym} -400 -280 0 0 {name=p5 lab=TOPN}
C {devices/ipin.sym} -400 -250 0 0 {name=p6 lab=TOPSW}
C {devices/ipin.sym} -400 -220 0 0 {name=p7 lab=CHGEN}
T {INPUT BUFFERS} 0 -460 0 0 0.4 0.4 {}
T {PMOS at L = 0.25 throughout: the 0.15 um pfet leaks about 57 nA/um off at ff_hot.} 0 -420 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=MP1 L=0.25 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.345 nrs=0.345 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -270 0 0 {name=l1 sig_type=std_logic lab=topsw_b}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l2 sig_type=std_logic lab=TOPSW}
C {devices/lab_pin.sym} 20 -330 0 0 {name=l3 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 20 -300 0 0 {name=l4 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 0 -180 0 0 {name=MN1 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -210 0 0 {name=l5 sig_type=std_logic lab=topsw_b}
C {devices/lab_pin.sym} -20 -180 0 0 {name=l6 sig_type=std_logic lab=TOPSW}
C {devices/lab_pin.sym} 20 -150 0 0 {name=l7 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 20 -180 0 0 {name=l8 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 200 -300 0 0 {name=MP2 L=0.25 W=1.68 nf=1 mult=1 ad=0.4872 pd=3.94 as=0.4872 ps=3.94 nrd=0.173 nrs=0.173 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -270 0 0 {name=l9 sig_type=std_logic lab=topsw_on}
C {devices/lab_pin.sym} 180 -300 0 0 {name=l10 sig_type=std_logic lab=topsw_b}
C {devices/lab_pin.sym} 220 -330 0 0 {name=l11 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 220 -300 0 0 {name=l12 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 200 -180 0 0 {name=MN2 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.345 nrs=0.345 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -210 0 0 {name=l13 sig_type=std_logic lab=topsw_on}
C {devices/lab_pin.sym} 180 -180 0 0 {name=l14 sig_type=std_logic lab=topsw_b}
C {devices/lab_pin.sym} 220 -150 0 0 {name=l15 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 220 -180 0 0 {name=l16 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 400 -300 0 0 {name=MP3 L=0.25 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -270 0 0 {name=l17 sig_type=std_logic lab=topsw_off}
C {devices/lab_pin.sym} 380 -300 0 0 {name=l18 sig_type=std_logic lab=topsw_on}
C {devices/lab_pin.sym} 420 -330 0 0 {name=l19 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 420 -300 0 0 {name=l20 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 400 -180 0 0 {name=MN3 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -210 0 0 {name=l21 sig_type=std_logic lab=topsw_off}
C {devices/lab_pin.sym} 380 -180 0 0 {name=l22 sig_type=std_logic lab=topsw_on}
C {devices/lab_pin.sym} 420 -150 0 0 {name=l23 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 420 -180 0 0 {name=l24 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 600 -300 0 0 {name=MP4 L=0.25 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.345 nrs=0.345 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -270 0 0 {name=l25 sig_type=std_logic lab=chgen_b}
C {devices/lab_pin.sym} 580 -300 0 0 {name=l26 sig_type=std_logic lab=CHGEN}
C {devices/lab_pin.sym} 620 -330 0 0 {name=l27 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 620 -300 0 0 {name=l28 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 600 -180 0 0 {name=MN4 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -210 0 0 {name=l29 sig_type=std_logic lab=chgen_b}
C {devices/lab_pin.sym} 580 -180 0 0 {name=l30 sig_type=std_logic lab=CHGEN}
C {devices/lab_pin.sym} 620 -150 0 0 {name=l31 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 620 -180 0 0 {name=l32 sig_type=std_logic lab=VSSA}
T {charge = !TOPSW & CHGEN} 800 -400 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -300 0 0 {name=MP5 L=0.25 W=1.68 nf=1 mult=1 ad=0.4872 pd=3.94 as=0.4872 ps=3.94 nrd=0.173 nrs=0.173 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -270 0 0 {name=l33 sig_type=std_logic lab=nor_mid}
C {devices/lab_pin.sym} 780 -300 0 0 {name=l34 sig_type=std_logic lab=topsw_on}
C {devices/lab_pin.sym} 820 -330 0 0 {name=l35 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 820 -300 0 0 {name=l36 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -300 0 0 {name=MP6 L=0.25 W=1.68 nf=1 mult=1 ad=0.4872 pd=3.94 as=0.4872 ps=3.94 nrd=0.173 nrs=0.173 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -270 0 0 {name=l37 sig_type=std_logic lab=charge}
C {devices/lab_pin.sym} 980 -300 0 0 {name=l38 sig_type=std_logic lab=chgen_b}
C {devices/lab_pin.sym} 1020 -330 0 0 {name=l39 sig_type=std_logic lab=nor_mid}
C {devices/lab_pin.sym} 1020 -300 0 0 {name=l40 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 800 -180 0 0 {name=MN5 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -210 0 0 {name=l41 sig_type=std_logic lab=charge}
C {devices/lab_pin.sym} 780 -180 0 0 {name=l42 sig_type=std_logic lab=topsw_on}
C {devices/lab_pin.sym} 820 -150 0 0 {name=l43 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 820 -180 0 0 {name=l44 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -180 0 0 {name=MN6 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -210 0 0 {name=l45 sig_type=std_logic lab=charge}
C {devices/lab_pin.sym} 980 -180 0 0 {name=l46 sig_type=std_logic lab=chgen_b}
C {devices/lab_pin.sym} 1020 -150 0 0 {name=l47 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 1020 -180 0 0 {name=l48 sig_type=std_logic lab=VSSA}
T {BOOTSTRAP} 0 60 0 0 0.4 0.4 {}
T {About 0.2 pF, eight times the load of the three switch gates and the
bootstrap devices, so gate reaches VCM + 0.87 VDDA.} -300 120 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 250 0 0 {name=CB model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 220 0 0 {name=l49 sig_type=std_logic lab=cap_top}
C {devices/lab_pin.sym} 0 280 0 0 {name=l50 sig_type=std_logic lab=cap_bot}
T {In power-down CHGEN keeps this open, so the capacitor floats charged.} 120 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 400 0 0 {name=M1 L=0.15 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 370 0 0 {name=l51 sig_type=std_logic lab=cap_bot}
C {devices/lab_pin.sym} 180 400 0 0 {name=l52 sig_type=std_logic lab=charge}
C {devices/lab_pin.sym} 220 430 0 0 {name=l53 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 220 400 0 0 {name=l54 sig_type=std_logic lab=VSSA}
T {Wells on cap_top, which rises above VDDA.} 320 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 250 0 0 {name=M2 L=0.25 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 280 0 0 {name=l55 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 380 250 0 0 {name=l56 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 420 220 0 0 {name=l57 sig_type=std_logic lab=cap_top}
C {devices/lab_pin.sym} 420 250 0 0 {name=l58 sig_type=std_logic lab=cap_top}
C {sky130_fd_pr/pfet_01v8.sym} 600 250 0 0 {name=M3 L=0.25 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 280 0 0 {name=l59 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 580 250 0 0 {name=l60 sig_type=std_logic lab=pass_gate}
C {devices/lab_pin.sym} 620 220 0 0 {name=l61 sig_type=std_logic lab=cap_top}
C {devices/lab_pin.sym} 620 250 0 0 {name=l62 sig_type=std_logic lab=cap_top}
C {sky130_fd_pr/nfet_01v8.sym} 800 250 0 0 {name=M4 L=0.15 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 220 0 0 {name=l63 sig_type=std_logic lab=VCM}
C {devices/lab_pin.sym} 780 250 0 0 {name=l64 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 820 280 0 0 {name=l65 sig_type=std_logic lab=cap_bot}
C {devices/lab_pin.sym} 820 250 0 0 {name=l66 sig_type=std_logic lab=VSSA}
T {M5 only, with no device from pass_gate to cap_bot gated by gate, so that M3
turns off as soon as TOPSW falls. Otherwise the pull-down drains cap_top
and pushes cap_bot below ground.} 900 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 250 0 0 {name=M5 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 220 0 0 {name=l67 sig_type=std_logic lab=pass_gate}
C {devices/lab_pin.sym} 980 250 0 0 {name=l68 sig_type=std_logic lab=topsw_on}
C {devices/lab_pin.sym} 1020 280 0 0 {name=l69 sig_type=std_logic lab=cap_bot}
C {devices/lab_pin.sym} 1020 250 0 0 {name=l70 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 1200 250 0 0 {name=M6 L=0.25 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 280 0 0 {name=l71 sig_type=std_logic lab=pass_gate}
C {devices/lab_pin.sym} 1180 250 0 0 {name=l72 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 1220 220 0 0 {name=l73 sig_type=std_logic lab=cap_top}
C {devices/lab_pin.sym} 1220 250 0 0 {name=l74 sig_type=std_logic lab=cap_top}
T {GATE PULL-DOWN} 0 500 0 0 0.4 0.4 {}
T {MC limits the drain stress to about 2 V with gate at VCM + VDDA.
2 um each opens the switches within about 0.3 ns of TOPSW.} 0 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 650 0 0 {name=MC L=0.15 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 620 0 0 {name=l75 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 180 650 0 0 {name=l76 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 220 680 0 0 {name=l77 sig_type=std_logic lab=pull_mid}
C {devices/lab_pin.sym} 220 650 0 0 {name=l78 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 400 650 0 0 {name=MD L=0.15 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 620 0 0 {name=l79 sig_type=std_logic lab=pull_mid}
C {devices/lab_pin.sym} 380 650 0 0 {name=l80 sig_type=std_logic lab=topsw_off}
C {devices/lab_pin.sym} 420 680 0 0 {name=l81 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 420 650 0 0 {name=l82 sig_type=std_logic lab=VSSA}
T {TOP-PLATE SWITCHES} 0 800 0 0 0.4 0.4 {}
T {Equal devices on TOPP and TOPN inject equal charge, and the shorting switch
splits its charge between them. 2 um gives about 700 ohm at ss_cold, a 3.5 ns
time constant on 4.93 pF, against 312 ns of tracking.} 0 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1000 0 0 {name=MSP L=0.15 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 970 0 0 {name=l89 sig_type=std_logic lab=TOPP}
C {devices/lab_pin.sym} 180 1000 0 0 {name=l90 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 220 1030 0 0 {name=l91 sig_type=std_logic lab=VCM}
C {devices/lab_pin.sym} 220 1000 0 0 {name=l92 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 400 1000 0 0 {name=MSN L=0.15 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 970 0 0 {name=l93 sig_type=std_logic lab=TOPN}
C {devices/lab_pin.sym} 380 1000 0 0 {name=l94 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 420 1030 0 0 {name=l95 sig_type=std_logic lab=VCM}
C {devices/lab_pin.sym} 420 1000 0 0 {name=l96 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 600 1000 0 0 {name=MSH L=0.15 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 970 0 0 {name=l97 sig_type=std_logic lab=TOPP}
C {devices/lab_pin.sym} 580 1000 0 0 {name=l98 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 620 1030 0 0 {name=l99 sig_type=std_logic lab=TOPN}
C {devices/lab_pin.sym} 620 1000 0 0 {name=l100 sig_type=std_logic lab=VSSA}
