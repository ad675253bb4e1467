v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {One size for all ten groups. The 1 kohm pin resistor into the 7.0 pF side (7 ns at ss_cold)
dominates. W = 4 um gives at most 616 ohm at ss_cold with VIN = 1.3 V and the gate 1.2 V above it,
adding under 2.2 ns on the group of 256. Sampling is on the bottom plates after the top switch opens,
so this switch's charge injection does not reach the sampled charge.} -100 -260 0 0 0.3 0.3 {}
C {devices/iopin.sym} -300 -100 0 0 {name=p1 lab=VIN}
C {devices/iopin.sym} -300 -70 0 0 {name=p2 lab=BOT}
C {devices/ipin.sym} -300 -40 0 0 {name=p3 lab=GATE}
C {devices/iopin.sym} -300 -10 0 0 {name=p4 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=0.15 W=4 nf=2 mult=1 ad=0.58 pd=4.58 as=1.16 ps=9.16 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=BOT}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=GATE}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VSSA}
