v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=in}
C {opin.sym} -400 40 0 0 {name=p2 lab=out}
C {opin.sym} -400 80 0 0 {name=p3 lab=outb}
C {iopin.sym} -400 120 0 0 {name=p4 lab=vddd}
C {iopin.sym} -400 160 0 0 {name=p5 lab=vdda}
C {iopin.sym} -400 200 0 0 {name=p6 lab=vss}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vddd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=in}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=inb}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vddd}
T {complement of in} -60 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l5 lab=inb}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=in}
C {lab_pin.sym} 420 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=vss}
T {input complement, minimum} 340 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=M2 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l9 lab=vdda}
C {lab_pin.sym} -20 300 0 0 {name=l10 lab=in}
C {lab_pin.sym} 20 330 0 1 {name=l11 lab=ya}
C {lab_pin.sym} 20 300 0 1 {name=l12 lab=vdda}
T {limiter, in high weakens it so M6 wins
at ss_hot} -60 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 300 0 0 {name=M3 W=1.0 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 270 0 1 {name=l13 lab=ya}
C {lab_pin.sym} 380 300 0 0 {name=l14 lab=xb}
C {lab_pin.sym} 420 330 0 1 {name=l15 lab=xa}
C {lab_pin.sym} 420 300 0 1 {name=l16 lab=vdda}
T {about 10x M5, so xa wins the race while
vddd is low} 340 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 300 0 0 {name=M4 W=1.0 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 270 0 1 {name=l17 lab=vdda}
C {lab_pin.sym} 780 300 0 0 {name=l18 lab=xa}
C {lab_pin.sym} 820 330 0 1 {name=l19 lab=xb}
C {lab_pin.sym} 820 300 0 1 {name=l20 lab=vdda}
T {long weak load} 740 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 300 0 0 {name=M5 W=0.42 L=4.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 270 0 1 {name=l21 lab=xa}
C {lab_pin.sym} 1180 300 0 0 {name=l22 lab=in}
C {lab_pin.sym} 1220 330 0 1 {name=l23 lab=na}
C {lab_pin.sym} 1220 300 0 1 {name=l24 lab=vss}
T {pull-down, gate swing only vddd} 1140 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 300 0 0 {name=M6 W=3.0 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1620 270 0 1 {name=l25 lab=na}
C {lab_pin.sym} 1580 300 0 0 {name=l26 lab=vddd}
C {lab_pin.sym} 1620 330 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 1620 300 0 1 {name=l28 lab=vss}
T {no pull-down on xa until vddd is up} 1540 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 300 0 0 {name=M7 W=3.0 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2020 270 0 1 {name=l29 lab=xb}
C {lab_pin.sym} 1980 300 0 0 {name=l30 lab=inb}
C {lab_pin.sym} 2020 330 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 2020 300 0 1 {name=l32 lab=vss}
T {xb pull-down, beats M5 at ss_cold} 1940 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2000 300 0 0 {name=M8 W=2.0 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l33 lab=xb}
C {lab_pin.sym} -20 600 0 0 {name=l34 lab=xa}
C {lab_pin.sym} 20 630 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 20 600 0 1 {name=l36 lab=vss}
T {one-sided keeper, holds xb low once xa
is high} -60 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 600 0 0 {name=M9 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 570 0 1 {name=l37 lab=xa}
C {lab_pin.sym} 380 600 0 0 {name=l38 lab=vdda}
C {lab_pin.sym} 420 630 0 1 {name=l39 lab=xa}
C {lab_pin.sym} 420 600 0 1 {name=l40 lab=vss}
T {MOS capacitor, lifts xa with vdda during
the ramp} 340 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 600 0 0 {name=M10 W=1.0 L=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 870 0 1 {name=l41 lab=vdda}
C {lab_pin.sym} -20 900 0 0 {name=l42 lab=xa}
C {lab_pin.sym} 20 930 0 1 {name=l43 lab=nx}
C {lab_pin.sym} 20 900 0 1 {name=l44 lab=vdda}
T {splitter input, small load on xa} -60 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 900 0 0 {name=M11 W=1.0 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 870 0 1 {name=l45 lab=nx}
C {lab_pin.sym} 380 900 0 0 {name=l46 lab=xa}
C {lab_pin.sym} 420 930 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 420 900 0 1 {name=l48 lab=vss}
T {half the pfet, equal edges} 340 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 900 0 0 {name=M12 W=0.5 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 870 0 1 {name=l49 lab=vdda}
C {lab_pin.sym} 780 900 0 0 {name=l50 lab=nx}
C {lab_pin.sym} 820 930 0 1 {name=l51 lab=ny}
C {lab_pin.sym} 820 900 0 1 {name=l52 lab=vdda}
T {second splitter stage} 740 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 900 0 0 {name=M13 W=1.0 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 870 0 1 {name=l53 lab=ny}
C {lab_pin.sym} 1180 900 0 0 {name=l54 lab=nx}
C {lab_pin.sym} 1220 930 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 1220 900 0 1 {name=l56 lab=vss}
T {half the pfet, equal edges} 1140 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 900 0 0 {name=M14 W=0.5 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1620 870 0 1 {name=l57 lab=vdda}
C {lab_pin.sym} 1580 900 0 0 {name=l58 lab=ny}
C {lab_pin.sym} 1620 930 0 1 {name=l59 lab=out}
C {lab_pin.sym} 1620 900 0 1 {name=l60 lab=vdda}
T {out driver, two inversions after nx keep
out low during the ramp} 1540 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 900 0 0 {name=M15 W=2.5 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2020 870 0 1 {name=l61 lab=out}
C {lab_pin.sym} 1980 900 0 0 {name=l62 lab=ny}
C {lab_pin.sym} 2020 930 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 2020 900 0 1 {name=l64 lab=vss}
T {half the pfet, equal edges} 1940 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2000 900 0 0 {name=M16 W=1.25 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l65 lab=vdda}
C {lab_pin.sym} -20 1200 0 0 {name=l66 lab=nx}
C {lab_pin.sym} 20 1230 0 1 {name=l67 lab=nz}
C {lab_pin.sym} 20 1200 0 1 {name=l68 lab=vdda}
T {outb driver} -60 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 1200 0 0 {name=M17 W=2.5 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 1170 0 1 {name=l69 lab=nz}
C {lab_pin.sym} 380 1200 0 0 {name=l70 lab=nx}
C {lab_pin.sym} 420 1230 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 420 1200 0 1 {name=l72 lab=vss}
T {as M16} 340 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 1200 0 0 {name=M18 W=1.25 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 1170 0 1 {name=l73 lab=nz}
C {lab_pin.sym} 780 1200 0 0 {name=l74 lab=vdda}
C {lab_pin.sym} 820 1230 0 1 {name=l75 lab=outb}
C {lab_pin.sym} 820 1200 0 1 {name=l76 lab=vss}
T {always-on pass gate, sized so out and
outb cross within 30 ps} 740 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 1200 0 0 {name=M19 W=0.6 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 1170 0 1 {name=l77 lab=nz}
C {lab_pin.sym} 1180 1200 0 0 {name=l78 lab=vss}
C {lab_pin.sym} 1220 1230 0 1 {name=l79 lab=outb}
C {lab_pin.sym} 1220 1200 0 1 {name=l80 lab=vdda}
T {pfet half of the pass gate, 2x} 1140 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 1200 0 0 {name=M20 W=1.2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
