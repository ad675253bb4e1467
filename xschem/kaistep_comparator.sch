v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -600 0 0 {name=p1 lab=VDDA}
C {devices/iopin.sym} -400 -560 0 0 {name=p2 lab=VSSA}
C {devices/ipin.sym} -400 -520 0 0 {name=p3 lab=CLK}
C {devices/ipin.sym} -400 -480 0 0 {name=p4 lab=EN}
C {devices/ipin.sym} -400 -440 0 0 {name=p5 lab=INP}
C {devices/ipin.sym} -400 -400 0 0 {name=p6 lab=INN}
C {devices/opin.sym} -400 -360 0 0 {name=p7 lab=OUTP}
C {devices/opin.sym} -400 -320 0 0 {name=p8 lab=OUTN}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=MENP
L=0.2
W=0.42
nf=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 30 0 1 {name=l1 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 180 0 0 0 {name=l2 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l3 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 220 0 0 1 {name=l4 sig_type=std_logic lab=VDDA}
T {EN input buffer, minimum size} 140 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 0 0 0 {name=MENN
L=0.15
W=0.42
nf=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 640 -30 0 1 {name=l5 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 600 0 0 0 {name=l6 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 640 30 0 1 {name=l7 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 640 0 0 1 {name=l8 sig_type=std_logic lab=VSSA}
T {EN input buffer, minimum size} 560 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 0 0 0 {name=MGP1
L=0.2
W=0.84
nf=1
ad=0.2436 as=0.2436 pd=2.26 ps=2.26
nrd=0 nrs=0
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1060 30 0 1 {name=l9 sig_type=std_logic lab=gate_mid}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l10 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 1060 -30 0 1 {name=l11 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 1060 0 0 1 {name=l12 sig_type=std_logic lab=VDDA}
T {CLK device on top of the stack, so with enb high no node below it toggles; L = 0.2 because a 0.15 pfet leaks 57 nA/um at ff_hot} 980 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1460 0 0 0 {name=MGP2
L=0.2
W=0.84
nf=1
ad=0.2436 as=0.2436 pd=2.26 ps=2.26
nrd=0 nrs=0
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1480 30 0 1 {name=l13 sig_type=std_logic lab=clke}
C {devices/lab_pin.sym} 1440 0 0 0 {name=l14 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 1480 -30 0 1 {name=l15 sig_type=std_logic lab=gate_mid}
C {devices/lab_pin.sym} 1480 0 0 1 {name=l16 sig_type=std_logic lab=VDDA}
T {series pull-up, twice the n width for a NOR} 1400 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1880 0 0 0 {name=MGN1
L=0.15
W=0.42
nf=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1900 -30 0 1 {name=l17 sig_type=std_logic lab=clke}
C {devices/lab_pin.sym} 1860 0 0 0 {name=l18 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 1900 30 0 1 {name=l19 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 1900 0 0 1 {name=l20 sig_type=std_logic lab=VSSA}
T {NOR pull-down, minimum size} 1820 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 0 0 0 {name=MGN2
L=0.15
W=0.42
nf=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2320 -30 0 1 {name=l21 sig_type=std_logic lab=clke}
C {devices/lab_pin.sym} 2280 0 0 0 {name=l22 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 2320 30 0 1 {name=l23 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 2320 0 0 1 {name=l24 sig_type=std_logic lab=VSSA}
T {holds clke low in power-down} 2240 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 260 0 0 {name=MB1P
L=0.2
W=0.84
nf=1
ad=0.2436 as=0.2436 pd=2.26 ps=2.26
nrd=0 nrs=0
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 290 0 1 {name=l25 sig_type=std_logic lab=clkb}
C {devices/lab_pin.sym} 180 260 0 0 {name=l26 sig_type=std_logic lab=clke}
C {devices/lab_pin.sym} 220 230 0 1 {name=l27 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 220 260 0 1 {name=l28 sig_type=std_logic lab=VDDA}
T {clock buffer, first stage} 140 305 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 260 0 0 {name=MB1N
L=0.15
W=0.42
nf=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 640 230 0 1 {name=l29 sig_type=std_logic lab=clkb}
C {devices/lab_pin.sym} 600 260 0 0 {name=l30 sig_type=std_logic lab=clke}
C {devices/lab_pin.sym} 640 290 0 1 {name=l31 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 640 260 0 1 {name=l32 sig_type=std_logic lab=VSSA}
T {clock buffer, first stage} 560 305 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 260 0 0 {name=MB2P
L=0.2
W=1.5
nf=1
ad=0.435 as=0.435 pd=3.58 ps=3.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1060 290 0 1 {name=l33 sig_type=std_logic lab=clki}
C {devices/lab_pin.sym} 1020 260 0 0 {name=l34 sig_type=std_logic lab=clkb}
C {devices/lab_pin.sym} 1060 230 0 1 {name=l35 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 1060 260 0 1 {name=l36 sig_type=std_logic lab=VDDA}
T {drives tail and four reset gates, about 15 fF} 980 305 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 260 0 0 {name=MB2N
L=0.15
W=0.75
nf=1
ad=0.2175 as=0.2175 pd=2.08 ps=2.08
nrd=0 nrs=0
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1480 230 0 1 {name=l37 sig_type=std_logic lab=clki}
C {devices/lab_pin.sym} 1440 260 0 0 {name=l38 sig_type=std_logic lab=clkb}
C {devices/lab_pin.sym} 1480 290 0 1 {name=l39 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 1480 260 0 1 {name=l40 sig_type=std_logic lab=VSSA}
T {drives tail and four reset gates, about 15 fF} 1400 305 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1880 260 0 0 {name=MTAIL
L=2
W=0.42
nf=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1900 230 0 1 {name=l41 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1860 260 0 0 {name=l42 sig_type=std_logic lab=clki}
C {devices/lab_pin.sym} 1900 290 0 1 {name=l43 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 1900 260 0 1 {name=l44 sig_type=std_logic lab=VSSA}
T {long tail, about 10 uA, integrates in about 4 ns near weak inversion for low noise; 8 ns decision at ss_cold} 1820 305 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2300 260 0 0 {name=MINP
L=0.5
W=10
nf=2
ad=1.45 as=2.9 pd=10.58 ps=21.16
nrd=0 nrs=0
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2320 230 0 1 {name=l45 sig_type=std_logic lab=intp}
C {devices/lab_pin.sym} 2280 260 0 0 {name=l46 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 2320 290 0 1 {name=l47 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 2320 260 0 1 {name=l48 sig_type=std_logic lab=VSSA}
T {WL = 5 um2 for 3.5 mV offset sigma (5.46 mV um per device), lvt for overdrive at 0.8 V, ss_cold} 2240 305 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 520 0 0 {name=MINN
L=0.5
W=10
nf=2
ad=1.45 as=2.9 pd=10.58 ps=21.16
nrd=0 nrs=0
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 220 490 0 1 {name=l49 sig_type=std_logic lab=intn}
C {devices/lab_pin.sym} 180 520 0 0 {name=l50 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 220 550 0 1 {name=l51 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 220 520 0 1 {name=l52 sig_type=std_logic lab=VSSA}
T {matched to MINP} 140 565 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 520 0 0 {name=MCNP
L=0.15
W=1
nf=1
ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 640 490 0 1 {name=l53 sig_type=std_logic lab=latp}
C {devices/lab_pin.sym} 600 520 0 0 {name=l54 sig_type=std_logic lab=latn}
C {devices/lab_pin.sym} 640 550 0 1 {name=l55 sig_type=std_logic lab=intp}
C {devices/lab_pin.sym} 640 520 0 1 {name=l56 sig_type=std_logic lab=VSSA}
T {latch n pair, small to keep integration node load low} 560 565 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 520 0 0 {name=MCNN
L=0.15
W=1
nf=1
ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1060 490 0 1 {name=l57 sig_type=std_logic lab=latn}
C {devices/lab_pin.sym} 1020 520 0 0 {name=l58 sig_type=std_logic lab=latp}
C {devices/lab_pin.sym} 1060 550 0 1 {name=l59 sig_type=std_logic lab=intn}
C {devices/lab_pin.sym} 1060 520 0 1 {name=l60 sig_type=std_logic lab=VSSA}
T {latch n pair} 980 565 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1460 520 0 0 {name=MCPP
L=0.2
W=1
nf=1
ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1480 550 0 1 {name=l61 sig_type=std_logic lab=latp}
C {devices/lab_pin.sym} 1440 520 0 0 {name=l62 sig_type=std_logic lab=latn}
C {devices/lab_pin.sym} 1480 490 0 1 {name=l63 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 1480 520 0 1 {name=l64 sig_type=std_logic lab=VDDA}
T {latch p pair, regenerates to the rail; L = 0.2 for leakage} 1400 565 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1880 520 0 0 {name=MCPN
L=0.2
W=1
nf=1
ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1900 550 0 1 {name=l65 sig_type=std_logic lab=latn}
C {devices/lab_pin.sym} 1860 520 0 0 {name=l66 sig_type=std_logic lab=latp}
C {devices/lab_pin.sym} 1900 490 0 1 {name=l67 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 1900 520 0 1 {name=l68 sig_type=std_logic lab=VDDA}
T {latch p pair} 1820 565 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 520 0 0 {name=MRIP
L=0.2
W=0.42
nf=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2320 550 0 1 {name=l69 sig_type=std_logic lab=intp}
C {devices/lab_pin.sym} 2280 520 0 0 {name=l70 sig_type=std_logic lab=clki}
C {devices/lab_pin.sym} 2320 490 0 1 {name=l71 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 2320 520 0 1 {name=l72 sig_type=std_logic lab=VDDA}
T {reset of integration node, settles in 31 ns with margin} 2240 565 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 780 0 0 {name=MRIN
L=0.2
W=0.42
nf=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 810 0 1 {name=l73 sig_type=std_logic lab=intn}
C {devices/lab_pin.sym} 180 780 0 0 {name=l74 sig_type=std_logic lab=clki}
C {devices/lab_pin.sym} 220 750 0 1 {name=l75 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 220 780 0 1 {name=l76 sig_type=std_logic lab=VDDA}
T {reset of integration node} 140 825 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 780 0 0 {name=MRLP
L=0.2
W=0.42
nf=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 640 810 0 1 {name=l77 sig_type=std_logic lab=latp}
C {devices/lab_pin.sym} 600 780 0 0 {name=l78 sig_type=std_logic lab=clki}
C {devices/lab_pin.sym} 640 750 0 1 {name=l79 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 640 780 0 1 {name=l80 sig_type=std_logic lab=VDDA}
T {reset of latch node} 560 825 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 780 0 0 {name=MRLN
L=0.2
W=0.42
nf=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1060 810 0 1 {name=l81 sig_type=std_logic lab=latn}
C {devices/lab_pin.sym} 1020 780 0 0 {name=l82 sig_type=std_logic lab=clki}
C {devices/lab_pin.sym} 1060 750 0 1 {name=l83 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 1060 780 0 1 {name=l84 sig_type=std_logic lab=VDDA}
T {reset of latch node} 980 825 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1460 780 0 0 {name=MSPP
L=0.2
W=0.42
nf=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1480 810 0 1 {name=l85 sig_type=std_logic lab=setp}
C {devices/lab_pin.sym} 1440 780 0 0 {name=l86 sig_type=std_logic lab=latp}
C {devices/lab_pin.sym} 1480 750 0 1 {name=l87 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 1480 780 0 1 {name=l88 sig_type=std_logic lab=VDDA}
T {equal load on both latch nodes} 1400 825 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1880 780 0 0 {name=MSPN
L=0.15
W=0.42
nf=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1900 750 0 1 {name=l89 sig_type=std_logic lab=setp}
C {devices/lab_pin.sym} 1860 780 0 0 {name=l90 sig_type=std_logic lab=latp}
C {devices/lab_pin.sym} 1900 810 0 1 {name=l91 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 1900 780 0 1 {name=l92 sig_type=std_logic lab=VSSA}
T {equal load on both latch nodes} 1820 825 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 780 0 0 {name=MSNP
L=0.2
W=0.42
nf=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2320 810 0 1 {name=l93 sig_type=std_logic lab=setn}
C {devices/lab_pin.sym} 2280 780 0 0 {name=l94 sig_type=std_logic lab=latn}
C {devices/lab_pin.sym} 2320 750 0 1 {name=l95 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 2320 780 0 1 {name=l96 sig_type=std_logic lab=VDDA}
T {equal load on both latch nodes} 2240 825 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1040 0 0 {name=MSNN
L=0.15
W=0.42
nf=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 1010 0 1 {name=l97 sig_type=std_logic lab=setn}
C {devices/lab_pin.sym} 180 1040 0 0 {name=l98 sig_type=std_logic lab=latn}
C {devices/lab_pin.sym} 220 1070 0 1 {name=l99 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 220 1040 0 1 {name=l100 sig_type=std_logic lab=VSSA}
T {equal load on both latch nodes} 140 1085 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 1040 0 0 {name=MOPP1
L=0.2
W=0.84
nf=1
ad=0.2436 as=0.2436 pd=2.26 ps=2.26
nrd=0 nrs=0
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 640 1070 0 1 {name=l101 sig_type=std_logic lab=outp_mid}
C {devices/lab_pin.sym} 600 1040 0 0 {name=l102 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 640 1010 0 1 {name=l103 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 640 1040 0 1 {name=l104 sig_type=std_logic lab=VDDA}
T {NOR latch pull-up, stacked pair} 560 1085 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 1040 0 0 {name=MOPP2
L=0.2
W=0.84
nf=1
ad=0.2436 as=0.2436 pd=2.26 ps=2.26
nrd=0 nrs=0
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1060 1070 0 1 {name=l105 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 1020 1040 0 0 {name=l106 sig_type=std_logic lab=setn}
C {devices/lab_pin.sym} 1060 1010 0 1 {name=l107 sig_type=std_logic lab=outp_mid}
C {devices/lab_pin.sym} 1060 1040 0 1 {name=l108 sig_type=std_logic lab=VDDA}
T {NOR latch pull-up, stacked pair} 980 1085 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 1040 0 0 {name=MOPN1
L=0.15
W=0.42
nf=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1480 1010 0 1 {name=l109 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 1440 1040 0 0 {name=l110 sig_type=std_logic lab=setn}
C {devices/lab_pin.sym} 1480 1070 0 1 {name=l111 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 1480 1040 0 1 {name=l112 sig_type=std_logic lab=VSSA}
T {resets OUTP when the N side wins} 1400 1085 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1880 1040 0 0 {name=MOPN2
L=0.15
W=0.42
nf=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1900 1010 0 1 {name=l113 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 1860 1040 0 0 {name=l114 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 1900 1070 0 1 {name=l115 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 1900 1040 0 1 {name=l116 sig_type=std_logic lab=VSSA}
T {holds OUTP low} 1820 1085 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 1040 0 0 {name=MONP1
L=0.2
W=0.84
nf=1
ad=0.2436 as=0.2436 pd=2.26 ps=2.26
nrd=0 nrs=0
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2320 1070 0 1 {name=l117 sig_type=std_logic lab=outn_mid}
C {devices/lab_pin.sym} 2280 1040 0 0 {name=l118 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 2320 1010 0 1 {name=l119 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 2320 1040 0 1 {name=l120 sig_type=std_logic lab=VDDA}
T {NOR latch pull-up, stacked pair} 2240 1085 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1300 0 0 {name=MONP2
L=0.2
W=0.84
nf=1
ad=0.2436 as=0.2436 pd=2.26 ps=2.26
nrd=0 nrs=0
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 1330 0 1 {name=l121 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 180 1300 0 0 {name=l122 sig_type=std_logic lab=setp}
C {devices/lab_pin.sym} 220 1270 0 1 {name=l123 sig_type=std_logic lab=outn_mid}
C {devices/lab_pin.sym} 220 1300 0 1 {name=l124 sig_type=std_logic lab=VDDA}
T {NOR latch pull-up, stacked pair} 140 1345 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 1300 0 0 {name=MONN1
L=0.15
W=0.42
nf=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 640 1270 0 1 {name=l125 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 600 1300 0 0 {name=l126 sig_type=std_logic lab=setp}
C {devices/lab_pin.sym} 640 1330 0 1 {name=l127 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 640 1300 0 1 {name=l128 sig_type=std_logic lab=VSSA}
T {resets OUTN when the P side wins} 560 1345 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1300 0 0 {name=MONN2
L=0.15
W=0.42
nf=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1060 1270 0 1 {name=l129 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 1020 1300 0 0 {name=l130 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 1060 1330 0 1 {name=l131 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 1060 1300 0 1 {name=l132 sig_type=std_logic lab=VSSA}
T {holds OUTN low} 980 1345 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 1660 0 0 {name=C1 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 1630 0 0 {name=l133 sig_type=std_logic lab=intp}
C {devices/lab_pin.sym} 200 1690 0 0 {name=l134 sig_type=std_logic lab=VSSA}
T {one 2 x 2 um MIM unit, about 9.3 fF, sets integration noise near 0.5 mV} 140 1705 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 620 1660 0 0 {name=C2 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 620 1630 0 0 {name=l135 sig_type=std_logic lab=intn}
C {devices/lab_pin.sym} 620 1690 0 0 {name=l136 sig_type=std_logic lab=VSSA}
T {one 2 x 2 um MIM unit, about 9.3 fF, sets integration noise near 0.5 mV} 560 1705 0 0 0.15 0.15 {}
