v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=trim4}
C {ipin.sym} -400 40 0 0 {name=p2 lab=trim3}
C {ipin.sym} -400 80 0 0 {name=p3 lab=trim2}
C {ipin.sym} -400 120 0 0 {name=p4 lab=trim1}
C {ipin.sym} -400 160 0 0 {name=p5 lab=trim0}
C {ipin.sym} -400 200 0 0 {name=p6 lab=half}
C {ipin.sym} -400 240 0 0 {name=p7 lab=precharge}
C {iopin.sym} -400 280 0 0 {name=p8 lab=outp}
C {iopin.sym} -400 320 0 0 {name=p9 lab=outn}
C {iopin.sym} -400 360 0 0 {name=p10 lab=ibias_trim}
C {iopin.sym} -400 400 0 0 {name=p11 lab=vbn}
C {iopin.sym} -400 440 0 0 {name=p12 lab=vdda}
C {iopin.sym} -400 480 0 0 {name=p13 lab=vddd}
C {iopin.sym} -400 520 0 0 {name=p14 lab=vss}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=ibias_trim}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=unit_gate}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {reference unit, a quarter of 30 nA,
drain on the pin, gate on the units} -60 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 0 0 0 {name=MREF0 W=0.42 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l5 lab=ibias_trim}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=unit_gate}
C {lab_pin.sym} 420 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=vss}
T {reference unit, a quarter of 30 nA,
drain on the pin, gate on the units} 340 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 0 0 0 {name=MREF1 W=0.42 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l9 lab=ibias_trim}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=unit_gate}
C {lab_pin.sym} 820 30 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 820 0 0 1 {name=l12 lab=vss}
T {reference unit, a quarter of 30 nA,
drain on the pin, gate on the units} 740 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 0 0 0 {name=MREF2 W=0.42 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l13 lab=ibias_trim}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=unit_gate}
C {lab_pin.sym} 1220 30 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 1220 0 0 1 {name=l16 lab=vss}
T {reference unit, a quarter of 30 nA,
drain on the pin, gate on the units} 1140 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 0 0 0 {name=MREF3 W=0.42 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l33 lab=cell0}
C {lab_pin.sym} -20 300 0 0 {name=l34 lab=unit_gate}
C {lab_pin.sym} 20 330 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 20 300 0 1 {name=l36 lab=vss}
T {bit 0 unit, 7.5 nA, longest L the
models bin} -60 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 300 0 0 {name=MU0_0 W=0.42 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 270 0 1 {name=l37 lab=outp}
C {lab_pin.sym} 380 300 0 0 {name=l38 lab=trim0}
C {lab_pin.sym} 420 330 0 1 {name=l39 lab=cell0}
C {lab_pin.sym} 420 300 0 1 {name=l40 lab=vss}
T {switch to outp, also cascodes the sink} 340 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 300 0 0 {name=MSP0 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 270 0 1 {name=l41 lab=outn}
C {lab_pin.sym} 780 300 0 0 {name=l42 lab=trim0_b}
C {lab_pin.sym} 820 330 0 1 {name=l43 lab=cell0}
C {lab_pin.sym} 820 300 0 1 {name=l44 lab=vss}
T {switch to outn, same as outp side} 740 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 300 0 0 {name=MSN0 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 270 0 1 {name=l45 lab=vddd}
C {lab_pin.sym} 1180 300 0 0 {name=l46 lab=trim0}
C {lab_pin.sym} 1220 330 0 1 {name=l47 lab=trim0_b}
C {lab_pin.sym} 1220 300 0 1 {name=l48 lab=vddd}
T {complement driver, 2x for equal edges} 1140 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 300 0 0 {name=MIP0 W=0.84 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1620 270 0 1 {name=l49 lab=trim0_b}
C {lab_pin.sym} 1580 300 0 0 {name=l50 lab=trim0}
C {lab_pin.sym} 1620 330 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 1620 300 0 1 {name=l52 lab=vss}
T {complement driver, minimum} 1540 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 300 0 0 {name=MIN0 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l53 lab=cell1}
C {lab_pin.sym} -20 600 0 0 {name=l54 lab=unit_gate}
C {lab_pin.sym} 20 630 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 20 600 0 1 {name=l56 lab=vss}
T {bit 1 unit, 7.5 nA, longest L the
models bin} -60 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 600 0 0 {name=MU1_0 W=0.42 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 570 0 1 {name=l57 lab=cell1}
C {lab_pin.sym} 380 600 0 0 {name=l58 lab=unit_gate}
C {lab_pin.sym} 420 630 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 420 600 0 1 {name=l60 lab=vss}
T {bit 1 unit, 7.5 nA, longest L the
models bin} 340 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 600 0 0 {name=MU1_1 W=0.42 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 570 0 1 {name=l61 lab=outp}
C {lab_pin.sym} 780 600 0 0 {name=l62 lab=trim1}
C {lab_pin.sym} 820 630 0 1 {name=l63 lab=cell1}
C {lab_pin.sym} 820 600 0 1 {name=l64 lab=vss}
T {switch to outp, also cascodes the sink} 740 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 600 0 0 {name=MSP1 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 570 0 1 {name=l65 lab=outn}
C {lab_pin.sym} 1180 600 0 0 {name=l66 lab=trim1_b}
C {lab_pin.sym} 1220 630 0 1 {name=l67 lab=cell1}
C {lab_pin.sym} 1220 600 0 1 {name=l68 lab=vss}
T {switch to outn, same as outp side} 1140 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 600 0 0 {name=MSN1 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1620 570 0 1 {name=l69 lab=vddd}
C {lab_pin.sym} 1580 600 0 0 {name=l70 lab=trim1}
C {lab_pin.sym} 1620 630 0 1 {name=l71 lab=trim1_b}
C {lab_pin.sym} 1620 600 0 1 {name=l72 lab=vddd}
T {complement driver, 2x for equal edges} 1540 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 600 0 0 {name=MIP1 W=0.84 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2020 570 0 1 {name=l73 lab=trim1_b}
C {lab_pin.sym} 1980 600 0 0 {name=l74 lab=trim1}
C {lab_pin.sym} 2020 630 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 2020 600 0 1 {name=l76 lab=vss}
T {complement driver, minimum} 1940 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2000 600 0 0 {name=MIN1 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 870 0 1 {name=l77 lab=cell2}
C {lab_pin.sym} -20 900 0 0 {name=l78 lab=unit_gate}
C {lab_pin.sym} 20 930 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 20 900 0 1 {name=l80 lab=vss}
T {bit 2 unit, 7.5 nA, longest L the
models bin} -60 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 900 0 0 {name=MU2_0 W=0.42 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 870 0 1 {name=l81 lab=cell2}
C {lab_pin.sym} 380 900 0 0 {name=l82 lab=unit_gate}
C {lab_pin.sym} 420 930 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 420 900 0 1 {name=l84 lab=vss}
T {bit 2 unit, 7.5 nA, longest L the
models bin} 340 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 900 0 0 {name=MU2_1 W=0.42 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 870 0 1 {name=l85 lab=cell2}
C {lab_pin.sym} 780 900 0 0 {name=l86 lab=unit_gate}
C {lab_pin.sym} 820 930 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 820 900 0 1 {name=l88 lab=vss}
T {bit 2 unit, 7.5 nA, longest L the
models bin} 740 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 900 0 0 {name=MU2_2 W=0.42 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 870 0 1 {name=l89 lab=cell2}
C {lab_pin.sym} 1180 900 0 0 {name=l90 lab=unit_gate}
C {lab_pin.sym} 1220 930 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 1220 900 0 1 {name=l92 lab=vss}
T {bit 2 unit, 7.5 nA, longest L the
models bin} 1140 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 900 0 0 {name=MU2_3 W=0.42 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1620 870 0 1 {name=l93 lab=outp}
C {lab_pin.sym} 1580 900 0 0 {name=l94 lab=trim2}
C {lab_pin.sym} 1620 930 0 1 {name=l95 lab=cell2}
C {lab_pin.sym} 1620 900 0 1 {name=l96 lab=vss}
T {switch to outp, also cascodes the sink} 1540 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 900 0 0 {name=MSP2 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2020 870 0 1 {name=l97 lab=outn}
C {lab_pin.sym} 1980 900 0 0 {name=l98 lab=trim2_b}
C {lab_pin.sym} 2020 930 0 1 {name=l99 lab=cell2}
C {lab_pin.sym} 2020 900 0 1 {name=l100 lab=vss}
T {switch to outn, same as outp side} 1940 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2000 900 0 0 {name=MSN2 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2420 870 0 1 {name=l101 lab=vddd}
C {lab_pin.sym} 2380 900 0 0 {name=l102 lab=trim2}
C {lab_pin.sym} 2420 930 0 1 {name=l103 lab=trim2_b}
C {lab_pin.sym} 2420 900 0 1 {name=l104 lab=vddd}
T {complement driver, 2x for equal edges} 2340 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2400 900 0 0 {name=MIP2 W=0.84 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2820 870 0 1 {name=l105 lab=trim2_b}
C {lab_pin.sym} 2780 900 0 0 {name=l106 lab=trim2}
C {lab_pin.sym} 2820 930 0 1 {name=l107 lab=vss}
C {lab_pin.sym} 2820 900 0 1 {name=l108 lab=vss}
T {complement driver, minimum} 2740 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2800 900 0 0 {name=MIN2 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l109 lab=cell3}
C {lab_pin.sym} -20 1200 0 0 {name=l110 lab=unit_gate}
C {lab_pin.sym} 20 1230 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 20 1200 0 1 {name=l112 lab=vss}
T {bit 3 unit, 7.5 nA, longest L the
models bin} -60 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 1200 0 0 {name=MU3_0 W=0.42 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 1170 0 1 {name=l113 lab=cell3}
C {lab_pin.sym} 380 1200 0 0 {name=l114 lab=unit_gate}
C {lab_pin.sym} 420 1230 0 1 {name=l115 lab=vss}
C {lab_pin.sym} 420 1200 0 1 {name=l116 lab=vss}
T {bit 3 unit, 7.5 nA, longest L the
models bin} 340 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 1200 0 0 {name=MU3_1 W=0.42 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 1170 0 1 {name=l117 lab=cell3}
C {lab_pin.sym} 780 1200 0 0 {name=l118 lab=unit_gate}
C {lab_pin.sym} 820 1230 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 820 1200 0 1 {name=l120 lab=vss}
T {bit 3 unit, 7.5 nA, longest L the
models bin} 740 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 1200 0 0 {name=MU3_2 W=0.42 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 1170 0 1 {name=l121 lab=cell3}
C {lab_pin.sym} 1180 1200 0 0 {name=l122 lab=unit_gate}
C {lab_pin.sym} 1220 1230 0 1 {name=l123 lab=vss}
C {lab_pin.sym} 1220 1200 0 1 {name=l124 lab=vss}
T {bit 3 unit, 7.5 nA, longest L the
models bin} 1140 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 1200 0 0 {name=MU3_3 W=0.42 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1620 1170 0 1 {name=l125 lab=cell3}
C {lab_pin.sym} 1580 1200 0 0 {name=l126 lab=unit_gate}
C {lab_pin.sym} 1620 1230 0 1 {name=l127 lab=vss}
C {lab_pin.sym} 1620 1200 0 1 {name=l128 lab=vss}
T {bit 3 unit, 7.5 nA, longest L the
models bin} 1540 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 1200 0 0 {name=MU3_4 W=0.42 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2020 1170 0 1 {name=l129 lab=cell3}
C {lab_pin.sym} 1980 1200 0 0 {name=l130 lab=unit_gate}
C {lab_pin.sym} 2020 1230 0 1 {name=l131 lab=vss}
C {lab_pin.sym} 2020 1200 0 1 {name=l132 lab=vss}
T {bit 3 unit, 7.5 nA, longest L the
models bin} 1940 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2000 1200 0 0 {name=MU3_5 W=0.42 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2420 1170 0 1 {name=l133 lab=cell3}
C {lab_pin.sym} 2380 1200 0 0 {name=l134 lab=unit_gate}
C {lab_pin.sym} 2420 1230 0 1 {name=l135 lab=vss}
C {lab_pin.sym} 2420 1200 0 1 {name=l136 lab=vss}
T {bit 3 unit, 7.5 nA, longest L the
models bin} 2340 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2400 1200 0 0 {name=MU3_6 W=0.42 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2820 1170 0 1 {name=l137 lab=cell3}
C {lab_pin.sym} 2780 1200 0 0 {name=l138 lab=unit_gate}
C {lab_pin.sym} 2820 1230 0 1 {name=l139 lab=vss}
C {lab_pin.sym} 2820 1200 0 1 {name=l140 lab=vss}
T {bit 3 unit, 7.5 nA, longest L the
models bin} 2740 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2800 1200 0 0 {name=MU3_7 W=0.42 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 1470 0 1 {name=l141 lab=outp}
C {lab_pin.sym} -20 1500 0 0 {name=l142 lab=trim3}
C {lab_pin.sym} 20 1530 0 1 {name=l143 lab=cell3}
C {lab_pin.sym} 20 1500 0 1 {name=l144 lab=vss}
T {switch to outp, also cascodes the sink} -60 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 1500 0 0 {name=MSP3 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 1470 0 1 {name=l145 lab=outn}
C {lab_pin.sym} 380 1500 0 0 {name=l146 lab=trim3_b}
C {lab_pin.sym} 420 1530 0 1 {name=l147 lab=cell3}
C {lab_pin.sym} 420 1500 0 1 {name=l148 lab=vss}
T {switch to outn, same as outp side} 340 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 1500 0 0 {name=MSN3 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 1470 0 1 {name=l149 lab=vddd}
C {lab_pin.sym} 780 1500 0 0 {name=l150 lab=trim3}
C {lab_pin.sym} 820 1530 0 1 {name=l151 lab=trim3_b}
C {lab_pin.sym} 820 1500 0 1 {name=l152 lab=vddd}
T {complement driver, 2x for equal edges} 740 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 1500 0 0 {name=MIP3 W=0.84 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 1470 0 1 {name=l153 lab=trim3_b}
C {lab_pin.sym} 1180 1500 0 0 {name=l154 lab=trim3}
C {lab_pin.sym} 1220 1530 0 1 {name=l155 lab=vss}
C {lab_pin.sym} 1220 1500 0 1 {name=l156 lab=vss}
T {complement driver, minimum} 1140 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 1500 0 0 {name=MIN3 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 1770 0 1 {name=l157 lab=cell4}
C {lab_pin.sym} -20 1800 0 0 {name=l158 lab=unit_gate}
C {lab_pin.sym} 20 1830 0 1 {name=l159 lab=vss}
C {lab_pin.sym} 20 1800 0 1 {name=l160 lab=vss}
T {bit 4 unit, 7.5 nA, longest L the
models bin} -60 1850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 1800 0 0 {name=MU4_0 W=0.42 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 1770 0 1 {name=l161 lab=cell4}
C {lab_pin.sym} 380 1800 0 0 {name=l162 lab=unit_gate}
C {lab_pin.sym} 420 1830 0 1 {name=l163 lab=vss}
C {lab_pin.sym} 420 1800 0 1 {name=l164 lab=vss}
T {bit 4 unit, 7.5 nA, longest L the
models bin} 340 1850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 1800 0 0 {name=MU4_1 W=0.42 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 1770 0 1 {name=l165 lab=cell4}
C {lab_pin.sym} 780 1800 0 0 {name=l166 lab=unit_gate}
C {lab_pin.sym} 820 1830 0 1 {name=l167 lab=vss}
C {lab_pin.sym} 820 1800 0 1 {name=l168 lab=vss}
T {bit 4 unit, 7.5 nA, longest L the
models bin} 740 1850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 1800 0 0 {name=MU4_2 W=0.42 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 1770 0 1 {name=l169 lab=cell4}
C {lab_pin.sym} 1180 1800 0 0 {name=l170 lab=unit_gate}
C {lab_pin.sym} 1220 1830 0 1 {name=l171 lab=vss}
C {lab_pin.sym} 1220 1800 0 1 {name=l172 lab=vss}
T {bit 4 unit, 7.5 nA, longest L the
models bin} 1140 1850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 1800 0 0 {name=MU4_3 W=0.42 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1620 1770 0 1 {name=l173 lab=cell4}
C {lab_pin.sym} 1580 1800 0 0 {name=l174 lab=unit_gate}
C {lab_pin.sym} 1620 1830 0 1 {name=l175 lab=vss}
C {lab_pin.sym} 1620 1800 0 1 {name=l176 lab=vss}
T {bit 4 unit, 7.5 nA, longest L the
models bin} 1540 1850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 1800 0 0 {name=MU4_4 W=0.42 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2020 1770 0 1 {name=l177 lab=cell4}
C {lab_pin.sym} 1980 1800 0 0 {name=l178 lab=unit_gate}
C {lab_pin.sym} 2020 1830 0 1 {name=l179 lab=vss}
C {lab_pin.sym} 2020 1800 0 1 {name=l180 lab=vss}
T {bit 4 unit, 7.5 nA, longest L the
models bin} 1940 1850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2000 1800 0 0 {name=MU4_5 W=0.42 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2420 1770 0 1 {name=l181 lab=cell4}
C {lab_pin.sym} 2380 1800 0 0 {name=l182 lab=unit_gate}
C {lab_pin.sym} 2420 1830 0 1 {name=l183 lab=vss}
C {lab_pin.sym} 2420 1800 0 1 {name=l184 lab=vss}
T {bit 4 unit, 7.5 nA, longest L the
models bin} 2340 1850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2400 1800 0 0 {name=MU4_6 W=0.42 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2820 1770 0 1 {name=l185 lab=cell4}
C {lab_pin.sym} 2780 1800 0 0 {name=l186 lab=unit_gate}
C {lab_pin.sym} 2820 1830 0 1 {name=l187 lab=vss}
C {lab_pin.sym} 2820 1800 0 1 {name=l188 lab=vss}
T {bit 4 unit, 7.5 nA, longest L the
models bin} 2740 1850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2800 1800 0 0 {name=MU4_7 W=0.42 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 2070 0 1 {name=l189 lab=cell4}
C {lab_pin.sym} -20 2100 0 0 {name=l190 lab=unit_gate}
C {lab_pin.sym} 20 2130 0 1 {name=l191 lab=vss}
C {lab_pin.sym} 20 2100 0 1 {name=l192 lab=vss}
T {bit 4 unit, 7.5 nA, longest L the
models bin} -60 2150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 2100 0 0 {name=MU4_8 W=0.42 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 2070 0 1 {name=l193 lab=cell4}
C {lab_pin.sym} 380 2100 0 0 {name=l194 lab=unit_gate}
C {lab_pin.sym} 420 2130 0 1 {name=l195 lab=vss}
C {lab_pin.sym} 420 2100 0 1 {name=l196 lab=vss}
T {bit 4 unit, 7.5 nA, longest L the
models bin} 340 2150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 2100 0 0 {name=MU4_9 W=0.42 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 2070 0 1 {name=l197 lab=cell4}
C {lab_pin.sym} 780 2100 0 0 {name=l198 lab=unit_gate}
C {lab_pin.sym} 820 2130 0 1 {name=l199 lab=vss}
C {lab_pin.sym} 820 2100 0 1 {name=l200 lab=vss}
T {bit 4 unit, 7.5 nA, longest L the
models bin} 740 2150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 2100 0 0 {name=MU4_10 W=0.42 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 2070 0 1 {name=l201 lab=cell4}
C {lab_pin.sym} 1180 2100 0 0 {name=l202 lab=unit_gate}
C {lab_pin.sym} 1220 2130 0 1 {name=l203 lab=vss}
C {lab_pin.sym} 1220 2100 0 1 {name=l204 lab=vss}
T {bit 4 unit, 7.5 nA, longest L the
models bin} 1140 2150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 2100 0 0 {name=MU4_11 W=0.42 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1620 2070 0 1 {name=l205 lab=cell4}
C {lab_pin.sym} 1580 2100 0 0 {name=l206 lab=unit_gate}
C {lab_pin.sym} 1620 2130 0 1 {name=l207 lab=vss}
C {lab_pin.sym} 1620 2100 0 1 {name=l208 lab=vss}
T {bit 4 unit, 7.5 nA, longest L the
models bin} 1540 2150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 2100 0 0 {name=MU4_12 W=0.42 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2020 2070 0 1 {name=l209 lab=cell4}
C {lab_pin.sym} 1980 2100 0 0 {name=l210 lab=unit_gate}
C {lab_pin.sym} 2020 2130 0 1 {name=l211 lab=vss}
C {lab_pin.sym} 2020 2100 0 1 {name=l212 lab=vss}
T {bit 4 unit, 7.5 nA, longest L the
models bin} 1940 2150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2000 2100 0 0 {name=MU4_13 W=0.42 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2420 2070 0 1 {name=l213 lab=cell4}
C {lab_pin.sym} 2380 2100 0 0 {name=l214 lab=unit_gate}
C {lab_pin.sym} 2420 2130 0 1 {name=l215 lab=vss}
C {lab_pin.sym} 2420 2100 0 1 {name=l216 lab=vss}
T {bit 4 unit, 7.5 nA, longest L the
models bin} 2340 2150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2400 2100 0 0 {name=MU4_14 W=0.42 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2820 2070 0 1 {name=l217 lab=cell4}
C {lab_pin.sym} 2780 2100 0 0 {name=l218 lab=unit_gate}
C {lab_pin.sym} 2820 2130 0 1 {name=l219 lab=vss}
C {lab_pin.sym} 2820 2100 0 1 {name=l220 lab=vss}
T {bit 4 unit, 7.5 nA, longest L the
models bin} 2740 2150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2800 2100 0 0 {name=MU4_15 W=0.42 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 2370 0 1 {name=l221 lab=outp}
C {lab_pin.sym} -20 2400 0 0 {name=l222 lab=trim4}
C {lab_pin.sym} 20 2430 0 1 {name=l223 lab=cell4}
C {lab_pin.sym} 20 2400 0 1 {name=l224 lab=vss}
T {switch to outp, also cascodes the sink} -60 2450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 2400 0 0 {name=MSP4 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 2370 0 1 {name=l225 lab=outn}
C {lab_pin.sym} 380 2400 0 0 {name=l226 lab=trim4_b}
C {lab_pin.sym} 420 2430 0 1 {name=l227 lab=cell4}
C {lab_pin.sym} 420 2400 0 1 {name=l228 lab=vss}
T {switch to outn, same as outp side} 340 2450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 2400 0 0 {name=MSN4 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 2370 0 1 {name=l229 lab=vddd}
C {lab_pin.sym} 780 2400 0 0 {name=l230 lab=trim4}
C {lab_pin.sym} 820 2430 0 1 {name=l231 lab=trim4_b}
C {lab_pin.sym} 820 2400 0 1 {name=l232 lab=vddd}
T {complement driver, 2x for equal edges} 740 2450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 2400 0 0 {name=MIP4 W=0.84 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 2370 0 1 {name=l233 lab=trim4_b}
C {lab_pin.sym} 1180 2400 0 0 {name=l234 lab=trim4}
C {lab_pin.sym} 1220 2430 0 1 {name=l235 lab=vss}
C {lab_pin.sym} 1220 2400 0 1 {name=l236 lab=vss}
T {complement driver, minimum} 1140 2450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 2400 0 0 {name=MIN4 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 2670 0 1 {name=l237 lab=half_mid}
C {lab_pin.sym} -20 2700 0 0 {name=l238 lab=unit_gate}
C {lab_pin.sym} 20 2730 0 1 {name=l239 lab=vss}
C {lab_pin.sym} 20 2700 0 1 {name=l240 lab=vss}
T {half cell, stacked units} -60 2750 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 2700 0 0 {name=MH0 W=0.42 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 2670 0 1 {name=l241 lab=cellh}
C {lab_pin.sym} 380 2700 0 0 {name=l242 lab=unit_gate}
C {lab_pin.sym} 420 2730 0 1 {name=l243 lab=half_mid}
C {lab_pin.sym} 420 2700 0 1 {name=l244 lab=vss}
T {second of the stack, half a unit} 340 2750 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 2700 0 0 {name=MH1 W=0.42 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 2670 0 1 {name=l245 lab=outp}
C {lab_pin.sym} 780 2700 0 0 {name=l246 lab=half}
C {lab_pin.sym} 820 2730 0 1 {name=l247 lab=cellh}
C {lab_pin.sym} 820 2700 0 1 {name=l248 lab=vss}
T {switch to outp, as the binary cells} 740 2750 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 2700 0 0 {name=MSPH W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 2670 0 1 {name=l249 lab=outn}
C {lab_pin.sym} 1180 2700 0 0 {name=l250 lab=half_b}
C {lab_pin.sym} 1220 2730 0 1 {name=l251 lab=cellh}
C {lab_pin.sym} 1220 2700 0 1 {name=l252 lab=vss}
T {switch to outn, as the binary cells} 1140 2750 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 2700 0 0 {name=MSNH W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1620 2670 0 1 {name=l253 lab=vddd}
C {lab_pin.sym} 1580 2700 0 0 {name=l254 lab=half}
C {lab_pin.sym} 1620 2730 0 1 {name=l255 lab=half_b}
C {lab_pin.sym} 1620 2700 0 1 {name=l256 lab=vddd}
T {complement driver, 2x for equal edges} 1540 2750 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 2700 0 0 {name=MIPH W=0.84 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2020 2670 0 1 {name=l257 lab=half_b}
C {lab_pin.sym} 1980 2700 0 0 {name=l258 lab=half}
C {lab_pin.sym} 2020 2730 0 1 {name=l259 lab=vss}
C {lab_pin.sym} 2020 2700 0 1 {name=l260 lab=vss}
T {complement driver, minimum} 1940 2750 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2000 2700 0 0 {name=MINH W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 2970 0 1 {name=l261 lab=vdda}
C {lab_pin.sym} -20 3000 0 0 {name=l262 lab=ibias_trim}
C {lab_pin.sym} 20 3030 0 1 {name=l263 lab=unit_gate}
C {lab_pin.sym} 20 3000 0 1 {name=l264 lab=vss}
T {gate driver from vdda, wide for gm
at its 0.2 uA} -60 3050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 3000 0 0 {name=MF W=2 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 2970 0 1 {name=l265 lab=unit_gate}
C {lab_pin.sym} 380 3000 0 0 {name=l266 lab=unit_gate}
C {lab_pin.sym} 420 3030 0 1 {name=l267 lab=vss}
C {lab_pin.sym} 420 3000 0 1 {name=l268 lab=vss}
T {driver load, 0.14 to 0.36 uA at the units'
gate voltage; L 1 gives the gm that damps
the loop, L 2 halves the current and
leaves ringing} 340 3050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 3000 0 0 {name=MB W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 2970 0 1 {name=l273 lab=vss}
C {lab_pin.sym} 1180 3000 0 0 {name=l274 lab=ibias_trim}
C {lab_pin.sym} 1220 3030 0 1 {name=l275 lab=vss}
C {lab_pin.sym} 1220 3000 0 1 {name=l276 lab=vss}
T {loop compensation, about 75 fF once
inverted, smaller while the pin rises;
5/5 gives 77 deg or more with 50 fF on the
pin, 4/4 left 57 deg at ss_hot without it} 1140 3050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 3000 0 0 {name=MC W=5 L=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 3270 0 1 {name=l277 lab=boost_n}
C {lab_pin.sym} -20 3300 0 0 {name=l278 lab=vbn}
C {lab_pin.sym} 20 3330 0 1 {name=l279 lab=vss}
C {lab_pin.sym} 20 3300 0 1 {name=l280 lab=vss}
T {precharge current, 0.3 of the amplifier's
1 uA bias, same L as its diodes} -60 3350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 3300 0 0 {name=MNB W=1.2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 3270 0 1 {name=l281 lab=boost_p}
C {lab_pin.sym} 380 3300 0 0 {name=l282 lab=precharge}
C {lab_pin.sym} 420 3330 0 1 {name=l283 lab=boost_n}
C {lab_pin.sym} 420 3300 0 1 {name=l284 lab=vss}
T {switch, minimum: it carries 0.3 uA
and sees no precision} 340 3350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 3300 0 0 {name=MNS W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 3270 0 1 {name=l285 lab=vdda}
C {lab_pin.sym} 780 3300 0 0 {name=l286 lab=boost_p}
C {lab_pin.sym} 820 3330 0 1 {name=l287 lab=boost_p}
C {lab_pin.sym} 820 3300 0 1 {name=l288 lab=vdda}
T {mirror input, 1:1 with MPB2; at 1/2 the
overdrive stays near 0.1 V, so MPB2 still
sources with the pin at 2.4 V (ss_cold)} 740 3350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 3300 0 0 {name=MPB1 W=1 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 3270 0 1 {name=l289 lab=vdda}
C {lab_pin.sym} 1180 3300 0 0 {name=l290 lab=boost_p}
C {lab_pin.sym} 1220 3330 0 1 {name=l291 lab=ibias_trim}
C {lab_pin.sym} 1220 3300 0 1 {name=l292 lab=vdda}
T {charges the pin and its wiring while
rst_n is low, so the loop starts near its
end; as MPB1} 1140 3350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 3300 0 0 {name=MPB2 W=1 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1620 3270 0 1 {name=l293 lab=vdda}
C {lab_pin.sym} 1580 3300 0 0 {name=l294 lab=precharge}
C {lab_pin.sym} 1620 3330 0 1 {name=l295 lab=boost_p}
C {lab_pin.sym} 1620 3300 0 1 {name=l296 lab=vdda}
T {Holds the mirror off. Left to itself its gate
drifts up for microseconds and leaks into the
pin. Minimum, it only pulls a gate to vdda.} 1540 3350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 3300 0 0 {name=MPS W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 3570 0 1 {name=l297 lab=ibias_trim}
C {lab_pin.sym} -20 3600 0 0 {name=l298 lab=precharge}
C {lab_pin.sym} 20 3630 0 1 {name=l299 lab=sink}
C {lab_pin.sym} 20 3600 0 1 {name=l300 lab=vss}
T {switch, minimum: it passes the precharge's
0.3 uA from the pin while rst_n is low} -60 3650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 3600 0 0 {name=MKS W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 3570 0 1 {name=l301 lab=sink}
C {lab_pin.sym} 380 3600 0 0 {name=l302 lab=unit_gate}
C {lab_pin.sym} 420 3630 0 1 {name=l303 lab=vss}
C {lab_pin.sym} 420 3600 0 1 {name=l304 lab=vss}
T {precharge sink, W/L of 40 units: with the
four reference units it takes the precharge's
0.3 uA at a gate 26 mV under (ss_cold) to 34 mV
over (ff_hot) its final value, where the
reference units alone ran ten times their current} 340 3650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 3600 0 0 {name=MK W=1.68 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
