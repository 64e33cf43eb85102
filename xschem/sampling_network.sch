v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=vrn}
C {ipin.sym} -400 40 0 0 {name=p2 lab=vrp}
C {ipin.sym} -400 80 0 0 {name=p3 lab=hold}
C {ipin.sym} -400 120 0 0 {name=p4 lab=hold_b}
C {ipin.sym} -400 160 0 0 {name=p5 lab=sel_a}
C {ipin.sym} -400 200 0 0 {name=p6 lab=sel_a_b}
C {ipin.sym} -400 240 0 0 {name=p7 lab=sel_b}
C {ipin.sym} -400 280 0 0 {name=p8 lab=sel_b_b}
C {opin.sym} -400 320 0 0 {name=p9 lab=in_a}
C {opin.sym} -400 360 0 0 {name=p10 lab=in_b}
C {opin.sym} -400 400 0 0 {name=p11 lab=in_c}
C {iopin.sym} -400 440 0 0 {name=p12 lab=vdda}
C {iopin.sym} -400 480 0 0 {name=p13 lab=vss}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vrn}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=sel_a_b}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=mid_a}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {selector, static while holding. Its
junctions on mid set the charge split,
sized for a flat pedestal} -60 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 0 0 0 {name=M1 W=4.0 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l5 lab=vrn}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=sel_a}
C {lab_pin.sym} 420 30 0 1 {name=l7 lab=mid_a}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=vdda}
T {selector pfet, 2x the nfet} 340 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 0 0 0 {name=M2 W=8.0 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l9 lab=vrp}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=sel_a}
C {lab_pin.sym} 820 30 0 1 {name=l11 lab=mid_a}
C {lab_pin.sym} 820 0 0 1 {name=l12 lab=vss}
T {vrp side, as the vrn side} 740 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 0 0 0 {name=M3 W=4.0 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l13 lab=vrp}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=sel_a_b}
C {lab_pin.sym} 1220 30 0 1 {name=l15 lab=mid_a}
C {lab_pin.sym} 1220 0 0 1 {name=l16 lab=vdda}
T {vrp side, as the vrn side} 1140 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 0 0 0 {name=M4 W=8.0 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l17 lab=mid_a}
C {lab_pin.sym} 1580 0 0 0 {name=l18 lab=hold_b}
C {lab_pin.sym} 1620 30 0 1 {name=l19 lab=in_a}
C {lab_pin.sym} 1620 0 0 1 {name=l20 lab=vss}
T {sampling switch, 0.92 um. The drawn hold
wiring slows the edges and the 0.42 um
dummy is the least width (doc/notes)} 1540 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 0 0 0 {name=M5 W=0.92 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 1 {name=l21 lab=mid_a}
C {lab_pin.sym} 1980 0 0 0 {name=l22 lab=hold}
C {lab_pin.sym} 2020 30 0 1 {name=l23 lab=in_a}
C {lab_pin.sym} 2020 0 0 1 {name=l24 lab=vdda}
T {sampling switch pfet, 0.84 um} 1940 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2000 0 0 0 {name=M6 W=0.84 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 1 {name=l25 lab=in_a}
C {lab_pin.sym} 2380 0 0 0 {name=l26 lab=hold}
C {lab_pin.sym} 2420 30 0 1 {name=l27 lab=in_a}
C {lab_pin.sym} 2420 0 0 1 {name=l28 lab=vss}
T {dummy, half the switch, opposite phase} 2340 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2400 0 0 0 {name=M7 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2820 -30 0 1 {name=l29 lab=in_a}
C {lab_pin.sym} 2780 0 0 0 {name=l30 lab=hold_b}
C {lab_pin.sym} 2820 30 0 1 {name=l31 lab=in_a}
C {lab_pin.sym} 2820 0 0 1 {name=l32 lab=vdda}
T {dummy, half the pfet switch} 2740 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2800 0 0 0 {name=M8 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3200 -30 0 1 {name=l33 lab=in_a}
C {lab_pin.sym} 3200 30 0 1 {name=l34 lab=vss}
T {100 fF at 2 fF/um2 plus 0.15 um edge
growth} 3140 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3200 0 0 0 {name=C1 model=cap_mim_m3_1 W=6.92 L=6.92 MF=1 spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l35 lab=vrn}
C {lab_pin.sym} -20 300 0 0 {name=l36 lab=sel_b_b}
C {lab_pin.sym} 20 330 0 1 {name=l37 lab=mid_b}
C {lab_pin.sym} 20 300 0 1 {name=l38 lab=vss}
T {selector, static while holding. Its
junctions on mid set the charge split,
sized for a flat pedestal} -60 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 300 0 0 {name=M9 W=4.0 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 270 0 1 {name=l39 lab=vrn}
C {lab_pin.sym} 380 300 0 0 {name=l40 lab=sel_b}
C {lab_pin.sym} 420 330 0 1 {name=l41 lab=mid_b}
C {lab_pin.sym} 420 300 0 1 {name=l42 lab=vdda}
T {selector pfet, 2x the nfet} 340 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 300 0 0 {name=M10 W=8.0 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 270 0 1 {name=l43 lab=vrp}
C {lab_pin.sym} 780 300 0 0 {name=l44 lab=sel_b}
C {lab_pin.sym} 820 330 0 1 {name=l45 lab=mid_b}
C {lab_pin.sym} 820 300 0 1 {name=l46 lab=vss}
T {vrp side, as the vrn side} 740 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 300 0 0 {name=M11 W=4.0 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 270 0 1 {name=l47 lab=vrp}
C {lab_pin.sym} 1180 300 0 0 {name=l48 lab=sel_b_b}
C {lab_pin.sym} 1220 330 0 1 {name=l49 lab=mid_b}
C {lab_pin.sym} 1220 300 0 1 {name=l50 lab=vdda}
T {vrp side, as the vrn side} 1140 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 300 0 0 {name=M12 W=8.0 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1620 270 0 1 {name=l51 lab=mid_b}
C {lab_pin.sym} 1580 300 0 0 {name=l52 lab=hold_b}
C {lab_pin.sym} 1620 330 0 1 {name=l53 lab=in_b}
C {lab_pin.sym} 1620 300 0 1 {name=l54 lab=vss}
T {sampling switch, 0.92 um. The drawn hold
wiring slows the edges and the 0.42 um
dummy is the least width (doc/notes)} 1540 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 300 0 0 {name=M13 W=0.92 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2020 270 0 1 {name=l55 lab=mid_b}
C {lab_pin.sym} 1980 300 0 0 {name=l56 lab=hold}
C {lab_pin.sym} 2020 330 0 1 {name=l57 lab=in_b}
C {lab_pin.sym} 2020 300 0 1 {name=l58 lab=vdda}
T {sampling switch pfet, 0.84 um} 1940 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2000 300 0 0 {name=M14 W=0.84 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2420 270 0 1 {name=l59 lab=in_b}
C {lab_pin.sym} 2380 300 0 0 {name=l60 lab=hold}
C {lab_pin.sym} 2420 330 0 1 {name=l61 lab=in_b}
C {lab_pin.sym} 2420 300 0 1 {name=l62 lab=vss}
T {dummy, half the switch, opposite phase} 2340 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2400 300 0 0 {name=M15 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2820 270 0 1 {name=l63 lab=in_b}
C {lab_pin.sym} 2780 300 0 0 {name=l64 lab=hold_b}
C {lab_pin.sym} 2820 330 0 1 {name=l65 lab=in_b}
C {lab_pin.sym} 2820 300 0 1 {name=l66 lab=vdda}
T {dummy, half the pfet switch} 2740 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2800 300 0 0 {name=M16 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3200 270 0 1 {name=l67 lab=in_b}
C {lab_pin.sym} 3200 330 0 1 {name=l68 lab=vss}
T {100 fF at 2 fF/um2 plus 0.15 um edge
growth} 3140 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3200 300 0 0 {name=C2 model=cap_mim_m3_1 W=6.92 L=6.92 MF=1 spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l69 lab=vrn}
C {lab_pin.sym} -20 600 0 0 {name=l70 lab=vdda}
C {lab_pin.sym} 20 630 0 1 {name=l71 lab=mid_c}
C {lab_pin.sym} 20 600 0 1 {name=l72 lab=vss}
T {selector, static while holding. Its
junctions on mid set the charge split,
sized for a flat pedestal} -60 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 600 0 0 {name=M17 W=4.0 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 570 0 1 {name=l73 lab=vrn}
C {lab_pin.sym} 380 600 0 0 {name=l74 lab=vss}
C {lab_pin.sym} 420 630 0 1 {name=l75 lab=mid_c}
C {lab_pin.sym} 420 600 0 1 {name=l76 lab=vdda}
T {selector pfet, 2x the nfet} 340 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 600 0 0 {name=M18 W=8.0 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 570 0 1 {name=l77 lab=vrp}
C {lab_pin.sym} 780 600 0 0 {name=l78 lab=vss}
C {lab_pin.sym} 820 630 0 1 {name=l79 lab=mid_c}
C {lab_pin.sym} 820 600 0 1 {name=l80 lab=vss}
T {vrp side, as the vrn side} 740 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 600 0 0 {name=M19 W=4.0 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 570 0 1 {name=l81 lab=vrp}
C {lab_pin.sym} 1180 600 0 0 {name=l82 lab=vdda}
C {lab_pin.sym} 1220 630 0 1 {name=l83 lab=mid_c}
C {lab_pin.sym} 1220 600 0 1 {name=l84 lab=vdda}
T {vrp side, as the vrn side} 1140 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 600 0 0 {name=M20 W=8.0 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1620 570 0 1 {name=l85 lab=mid_c}
C {lab_pin.sym} 1580 600 0 0 {name=l86 lab=hold_b}
C {lab_pin.sym} 1620 630 0 1 {name=l87 lab=in_c}
C {lab_pin.sym} 1620 600 0 1 {name=l88 lab=vss}
T {sampling switch, 0.92 um. The drawn hold
wiring slows the edges and the 0.42 um
dummy is the least width (doc/notes)} 1540 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 600 0 0 {name=M21 W=0.92 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2020 570 0 1 {name=l89 lab=mid_c}
C {lab_pin.sym} 1980 600 0 0 {name=l90 lab=hold}
C {lab_pin.sym} 2020 630 0 1 {name=l91 lab=in_c}
C {lab_pin.sym} 2020 600 0 1 {name=l92 lab=vdda}
T {sampling switch pfet, 0.84 um} 1940 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2000 600 0 0 {name=M22 W=0.84 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2420 570 0 1 {name=l93 lab=in_c}
C {lab_pin.sym} 2380 600 0 0 {name=l94 lab=hold}
C {lab_pin.sym} 2420 630 0 1 {name=l95 lab=in_c}
C {lab_pin.sym} 2420 600 0 1 {name=l96 lab=vss}
T {dummy, half the switch, opposite phase} 2340 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2400 600 0 0 {name=M23 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2820 570 0 1 {name=l97 lab=in_c}
C {lab_pin.sym} 2780 600 0 0 {name=l98 lab=hold_b}
C {lab_pin.sym} 2820 630 0 1 {name=l99 lab=in_c}
C {lab_pin.sym} 2820 600 0 1 {name=l100 lab=vdda}
T {dummy, half the pfet switch} 2740 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2800 600 0 0 {name=M24 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3200 570 0 1 {name=l101 lab=in_c}
C {lab_pin.sym} 3200 630 0 1 {name=l102 lab=vss}
T {100 fF at 2 fF/um2 plus 0.15 um edge
growth} 3140 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3200 600 0 0 {name=C3 model=cap_mim_m3_1 W=6.92 L=6.92 MF=1 spiceprefix=X}
