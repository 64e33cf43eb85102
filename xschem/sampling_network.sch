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
T {selector, static while holding} -60 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 0 0 0 {name=M1 W=4.0 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l5 lab=mid_a}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=sel_a}
C {lab_pin.sym} 420 30 0 1 {name=l7 lab=vrn}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=vdda}
T {selector pfet, 2x the nfet} 340 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 0 0 0 {name=M2 W=8.0 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l9 lab=vrp}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=sel_a}
C {lab_pin.sym} 820 30 0 1 {name=l11 lab=mid_a}
C {lab_pin.sym} 820 0 0 1 {name=l12 lab=vss}
T {vrp side, as the vrn side} 740 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 0 0 0 {name=M3 W=4.0 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l13 lab=mid_a}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=sel_a_b}
C {lab_pin.sym} 1220 30 0 1 {name=l15 lab=vrp}
C {lab_pin.sym} 1220 0 0 1 {name=l16 lab=vdda}
T {vrp side, as the vrn side} 1140 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 0 0 0 {name=M4 W=8.0 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l17 lab=mid_a}
C {lab_pin.sym} 1580 0 0 0 {name=l18 lab=hold_late_b}
C {lab_pin.sym} 1620 30 0 1 {name=l19 lab=t_a}
C {lab_pin.sym} 1620 0 0 1 {name=l20 lab=vss}
T {outer switch, opens after the inner one.
As wide as the selector: t must stay
nearly as stiff as mid while the inner
switch turns off, or more of its charge
lands on in} 1540 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 0 0 0 {name=M5 W=4.0 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 1 {name=l21 lab=t_a}
C {lab_pin.sym} 1980 0 0 0 {name=l22 lab=hold_late}
C {lab_pin.sym} 2020 30 0 1 {name=l23 lab=mid_a}
C {lab_pin.sym} 2020 0 0 1 {name=l24 lab=vdda}
T {outer pfet, 2x the nfet} 1940 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2000 0 0 0 {name=M6 W=8.0 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 1 {name=l25 lab=t_a}
C {lab_pin.sym} 2380 0 0 0 {name=l26 lab=hold_b}
C {lab_pin.sym} 2420 30 0 1 {name=l27 lab=in_a}
C {lab_pin.sym} 2420 0 0 1 {name=l28 lab=vss}
T {sampling switch, 0.92 um. The drawn hold
wiring slows the edges and the 0.42 um
dummy is the least width (doc/notes)} 2340 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2400 0 0 0 {name=M7 W=0.92 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2820 -30 0 1 {name=l29 lab=in_a}
C {lab_pin.sym} 2780 0 0 0 {name=l30 lab=hold}
C {lab_pin.sym} 2820 30 0 1 {name=l31 lab=t_a}
C {lab_pin.sym} 2820 0 0 1 {name=l32 lab=vdda}
T {sampling switch pfet, 0.84 um} 2740 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2800 0 0 0 {name=M8 W=0.84 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3220 -30 0 1 {name=l33 lab=in_a}
C {lab_pin.sym} 3180 0 0 0 {name=l34 lab=hold}
C {lab_pin.sym} 3220 30 0 1 {name=l35 lab=in_a}
C {lab_pin.sym} 3220 0 0 1 {name=l36 lab=vss}
T {dummy, opposite phase. Longer than half
the switch, because t behind the outer
switch sends more of the switch's charge
to in than mid did} 3140 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3200 0 0 0 {name=M9 W=0.42 L=0.58 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3620 -30 0 1 {name=l37 lab=in_a}
C {lab_pin.sym} 3580 0 0 0 {name=l38 lab=hold_b}
C {lab_pin.sym} 3620 30 0 1 {name=l39 lab=in_a}
C {lab_pin.sym} 3620 0 0 1 {name=l40 lab=vdda}
T {dummy, half the pfet switch} 3540 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3600 0 0 0 {name=M10 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 4000 -30 0 1 {name=l41 lab=in_a}
C {lab_pin.sym} 4000 30 0 1 {name=l42 lab=vss}
T {100 fF at 2 fF/um2 plus 0.15 um edge
growth} 3940 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4000 0 0 0 {name=C1 model=cap_mim_m3_1 W=6.92 L=6.92 MF=1 spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l43 lab=vrn}
C {lab_pin.sym} -20 300 0 0 {name=l44 lab=sel_b_b}
C {lab_pin.sym} 20 330 0 1 {name=l45 lab=mid_b}
C {lab_pin.sym} 20 300 0 1 {name=l46 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 300 0 0 {name=M11 W=4.0 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 270 0 1 {name=l47 lab=mid_b}
C {lab_pin.sym} 380 300 0 0 {name=l48 lab=sel_b}
C {lab_pin.sym} 420 330 0 1 {name=l49 lab=vrn}
C {lab_pin.sym} 420 300 0 1 {name=l50 lab=vdda}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 300 0 0 {name=M12 W=8.0 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 270 0 1 {name=l51 lab=vrp}
C {lab_pin.sym} 780 300 0 0 {name=l52 lab=sel_b}
C {lab_pin.sym} 820 330 0 1 {name=l53 lab=mid_b}
C {lab_pin.sym} 820 300 0 1 {name=l54 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 300 0 0 {name=M13 W=4.0 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 270 0 1 {name=l55 lab=mid_b}
C {lab_pin.sym} 1180 300 0 0 {name=l56 lab=sel_b_b}
C {lab_pin.sym} 1220 330 0 1 {name=l57 lab=vrp}
C {lab_pin.sym} 1220 300 0 1 {name=l58 lab=vdda}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 300 0 0 {name=M14 W=8.0 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1620 270 0 1 {name=l59 lab=mid_b}
C {lab_pin.sym} 1580 300 0 0 {name=l60 lab=hold_late_b}
C {lab_pin.sym} 1620 330 0 1 {name=l61 lab=t_b}
C {lab_pin.sym} 1620 300 0 1 {name=l62 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 300 0 0 {name=M15 W=4.0 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2020 270 0 1 {name=l63 lab=t_b}
C {lab_pin.sym} 1980 300 0 0 {name=l64 lab=hold_late}
C {lab_pin.sym} 2020 330 0 1 {name=l65 lab=mid_b}
C {lab_pin.sym} 2020 300 0 1 {name=l66 lab=vdda}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2000 300 0 0 {name=M16 W=8.0 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2420 270 0 1 {name=l67 lab=t_b}
C {lab_pin.sym} 2380 300 0 0 {name=l68 lab=hold_b}
C {lab_pin.sym} 2420 330 0 1 {name=l69 lab=in_b}
C {lab_pin.sym} 2420 300 0 1 {name=l70 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2400 300 0 0 {name=M17 W=0.92 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2820 270 0 1 {name=l71 lab=in_b}
C {lab_pin.sym} 2780 300 0 0 {name=l72 lab=hold}
C {lab_pin.sym} 2820 330 0 1 {name=l73 lab=t_b}
C {lab_pin.sym} 2820 300 0 1 {name=l74 lab=vdda}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2800 300 0 0 {name=M18 W=0.84 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3220 270 0 1 {name=l75 lab=in_b}
C {lab_pin.sym} 3180 300 0 0 {name=l76 lab=hold}
C {lab_pin.sym} 3220 330 0 1 {name=l77 lab=in_b}
C {lab_pin.sym} 3220 300 0 1 {name=l78 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3200 300 0 0 {name=M19 W=0.42 L=0.58 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3620 270 0 1 {name=l79 lab=in_b}
C {lab_pin.sym} 3580 300 0 0 {name=l80 lab=hold_b}
C {lab_pin.sym} 3620 330 0 1 {name=l81 lab=in_b}
C {lab_pin.sym} 3620 300 0 1 {name=l82 lab=vdda}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3600 300 0 0 {name=M20 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 4000 270 0 1 {name=l83 lab=in_b}
C {lab_pin.sym} 4000 330 0 1 {name=l84 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4000 300 0 0 {name=C2 model=cap_mim_m3_1 W=6.92 L=6.92 MF=1 spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l85 lab=vrn}
C {lab_pin.sym} -20 600 0 0 {name=l86 lab=vdda}
C {lab_pin.sym} 20 630 0 1 {name=l87 lab=mid_c}
C {lab_pin.sym} 20 600 0 1 {name=l88 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 600 0 0 {name=M21 W=4.0 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 570 0 1 {name=l89 lab=mid_c}
C {lab_pin.sym} 380 600 0 0 {name=l90 lab=vss}
C {lab_pin.sym} 420 630 0 1 {name=l91 lab=vrn}
C {lab_pin.sym} 420 600 0 1 {name=l92 lab=vdda}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 600 0 0 {name=M22 W=8.0 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 570 0 1 {name=l93 lab=vrp}
C {lab_pin.sym} 780 600 0 0 {name=l94 lab=vss}
C {lab_pin.sym} 820 630 0 1 {name=l95 lab=mid_c}
C {lab_pin.sym} 820 600 0 1 {name=l96 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 600 0 0 {name=M23 W=4.0 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 570 0 1 {name=l97 lab=mid_c}
C {lab_pin.sym} 1180 600 0 0 {name=l98 lab=vdda}
C {lab_pin.sym} 1220 630 0 1 {name=l99 lab=vrp}
C {lab_pin.sym} 1220 600 0 1 {name=l100 lab=vdda}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 600 0 0 {name=M24 W=8.0 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1620 570 0 1 {name=l101 lab=mid_c}
C {lab_pin.sym} 1580 600 0 0 {name=l102 lab=hold_late_b}
C {lab_pin.sym} 1620 630 0 1 {name=l103 lab=t_c}
C {lab_pin.sym} 1620 600 0 1 {name=l104 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 600 0 0 {name=M25 W=4.0 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2020 570 0 1 {name=l105 lab=t_c}
C {lab_pin.sym} 1980 600 0 0 {name=l106 lab=hold_late}
C {lab_pin.sym} 2020 630 0 1 {name=l107 lab=mid_c}
C {lab_pin.sym} 2020 600 0 1 {name=l108 lab=vdda}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2000 600 0 0 {name=M26 W=8.0 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2420 570 0 1 {name=l109 lab=t_c}
C {lab_pin.sym} 2380 600 0 0 {name=l110 lab=hold_b}
C {lab_pin.sym} 2420 630 0 1 {name=l111 lab=in_c}
C {lab_pin.sym} 2420 600 0 1 {name=l112 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2400 600 0 0 {name=M27 W=0.92 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2820 570 0 1 {name=l113 lab=in_c}
C {lab_pin.sym} 2780 600 0 0 {name=l114 lab=hold}
C {lab_pin.sym} 2820 630 0 1 {name=l115 lab=t_c}
C {lab_pin.sym} 2820 600 0 1 {name=l116 lab=vdda}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2800 600 0 0 {name=M28 W=0.84 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3220 570 0 1 {name=l117 lab=in_c}
C {lab_pin.sym} 3180 600 0 0 {name=l118 lab=hold}
C {lab_pin.sym} 3220 630 0 1 {name=l119 lab=in_c}
C {lab_pin.sym} 3220 600 0 1 {name=l120 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3200 600 0 0 {name=M29 W=0.42 L=0.58 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3620 570 0 1 {name=l121 lab=in_c}
C {lab_pin.sym} 3580 600 0 0 {name=l122 lab=hold_b}
C {lab_pin.sym} 3620 630 0 1 {name=l123 lab=in_c}
C {lab_pin.sym} 3620 600 0 1 {name=l124 lab=vdda}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3600 600 0 0 {name=M30 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 4000 570 0 1 {name=l125 lab=in_c}
C {lab_pin.sym} 4000 630 0 1 {name=l126 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4000 600 0 0 {name=C3 model=cap_mim_m3_1 W=6.92 L=6.92 MF=1 spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l127 lab=early}
C {lab_pin.sym} -20 1000 0 0 {name=l128 lab=hold_b}
C {lab_pin.sym} 20 1030 0 1 {name=l129 lab=vss}
C {lab_pin.sym} 20 1000 0 1 {name=l130 lab=vss}
T {delay, least size so that hold_b
carries little more load} -60 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 1000 0 0 {name=M31 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 970 0 1 {name=l131 lab=early}
C {lab_pin.sym} 380 1000 0 0 {name=l132 lab=hold_b}
C {lab_pin.sym} 420 1030 0 1 {name=l133 lab=vdda}
C {lab_pin.sym} 420 1000 0 1 {name=l134 lab=vdda}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 1000 0 0 {name=M32 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 970 0 1 {name=l135 lab=hold_late_b}
C {lab_pin.sym} 780 1000 0 0 {name=l136 lab=early}
C {lab_pin.sym} 820 1030 0 1 {name=l137 lab=vss}
C {lab_pin.sym} 820 1000 0 1 {name=l138 lab=vss}
T {sets the delay, about 2 ns at every corner,
and a slow edge on the outer nfets
so that their charge goes to mid} 740 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 1000 0 0 {name=M33 W=0.42 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 970 0 1 {name=l139 lab=hold_late_b}
C {lab_pin.sym} 1180 1000 0 0 {name=l140 lab=early}
C {lab_pin.sym} 1220 1030 0 1 {name=l141 lab=vdda}
C {lab_pin.sym} 1220 1000 0 1 {name=l142 lab=vdda}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 1000 0 0 {name=M34 W=0.42 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1620 970 0 1 {name=l143 lab=hold_late}
C {lab_pin.sym} 1580 1000 0 0 {name=l144 lab=hold_late_b}
C {lab_pin.sym} 1620 1030 0 1 {name=l145 lab=vss}
C {lab_pin.sym} 1620 1000 0 1 {name=l146 lab=vss}
T {drives the outer pfets} 1540 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 1000 0 0 {name=M35 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2020 970 0 1 {name=l147 lab=hold_late}
C {lab_pin.sym} 1980 1000 0 0 {name=l148 lab=hold_late_b}
C {lab_pin.sym} 2020 1030 0 1 {name=l149 lab=vdda}
C {lab_pin.sym} 2020 1000 0 1 {name=l150 lab=vdda}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2000 1000 0 0 {name=M36 W=0.84 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
