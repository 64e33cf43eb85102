v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 40 0 0 {name=p2 lab=inm}
C {ipin.sym} -400 80 0 0 {name=p3 lab=swap}
C {ipin.sym} -400 120 0 0 {name=p4 lab=swap_b}
C {ipin.sym} -400 160 0 0 {name=p5 lab=cal_en}
C {ipin.sym} -400 200 0 0 {name=p6 lab=cal_en_b}
C {ipin.sym} -400 240 0 0 {name=p7 lab=strobe}
C {ipin.sym} -400 280 0 0 {name=p8 lab=strobe_b}
C {ipin.sym} -400 320 0 0 {name=p9 lab=vbn}
C {opin.sym} -400 360 0 0 {name=p10 lab=decision}
C {iopin.sym} -400 400 0 0 {name=p11 lab=vdda}
C {iopin.sym} -400 440 0 0 {name=p12 lab=vddd}
C {iopin.sym} -400 480 0 0 {name=p13 lab=vss}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=xp}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=swap_b}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=inp}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {swap gates, small to limit injection} -60 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 0 0 0 {name=MTN1 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l5 lab=inp}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=swap}
C {lab_pin.sym} 420 30 0 1 {name=l7 lab=xp}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=vdda}
T {pfet 2x the nfet, flat on-resistance} 340 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 0 0 0 {name=MTP1 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l9 lab=xm}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=swap_b}
C {lab_pin.sym} 820 30 0 1 {name=l11 lab=inm}
C {lab_pin.sym} 820 0 0 1 {name=l12 lab=vss}
T {as MTN1} 740 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 0 0 0 {name=MTN2 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l13 lab=inm}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=swap}
C {lab_pin.sym} 1220 30 0 1 {name=l15 lab=xm}
C {lab_pin.sym} 1220 0 0 1 {name=l16 lab=vdda}
T {as MTP1} 1140 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 0 0 0 {name=MTP2 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l17 lab=xm}
C {lab_pin.sym} 1580 0 0 0 {name=l18 lab=swap}
C {lab_pin.sym} 1620 30 0 1 {name=l19 lab=inp}
C {lab_pin.sym} 1620 0 0 1 {name=l20 lab=vss}
T {as MTN1, exchanged path} 1540 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 0 0 0 {name=MTN3 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 1 {name=l21 lab=inp}
C {lab_pin.sym} 1980 0 0 0 {name=l22 lab=swap_b}
C {lab_pin.sym} 2020 30 0 1 {name=l23 lab=xm}
C {lab_pin.sym} 2020 0 0 1 {name=l24 lab=vdda}
T {as MTP1, exchanged path} 1940 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2000 0 0 0 {name=MTP3 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 1 {name=l25 lab=xp}
C {lab_pin.sym} 2380 0 0 0 {name=l26 lab=swap}
C {lab_pin.sym} 2420 30 0 1 {name=l27 lab=inm}
C {lab_pin.sym} 2420 0 0 1 {name=l28 lab=vss}
T {as MTN1, exchanged path} 2340 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2400 0 0 0 {name=MTN4 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2820 -30 0 1 {name=l29 lab=inm}
C {lab_pin.sym} 2780 0 0 0 {name=l30 lab=swap_b}
C {lab_pin.sym} 2820 30 0 1 {name=l31 lab=xp}
C {lab_pin.sym} 2820 0 0 1 {name=l32 lab=vdda}
T {as MTP1, exchanged path} 2740 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2800 0 0 0 {name=MTP4 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l33 lab=vbn}
C {lab_pin.sym} -20 300 0 0 {name=l34 lab=cal_en}
C {lab_pin.sym} 20 330 0 1 {name=l35 lab=nbias}
C {lab_pin.sym} 20 300 0 1 {name=l36 lab=vss}
T {passes vbn while calibrating} -60 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 300 0 0 {name=MB1 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 270 0 1 {name=l37 lab=nbias}
C {lab_pin.sym} 380 300 0 0 {name=l38 lab=cal_en_b}
C {lab_pin.sym} 420 330 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 420 300 0 1 {name=l40 lab=vss}
T {holds the tail off} 340 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 300 0 0 {name=MB2 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l41 lab=pm}
C {lab_pin.sym} -20 600 0 0 {name=l42 lab=xp}
C {lab_pin.sym} 20 630 0 1 {name=l43 lab=tail}
C {lab_pin.sym} 20 600 0 1 {name=l44 lab=vss}
T {input pair, 400 um2 each, 0.58 mV pair
sigma} -60 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 600 0 0 {name=M1 W=40 L=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 570 0 1 {name=l45 lab=pp}
C {lab_pin.sym} 380 600 0 0 {name=l46 lab=xm}
C {lab_pin.sym} 420 630 0 1 {name=l47 lab=tail}
C {lab_pin.sym} 420 600 0 1 {name=l48 lab=vss}
T {matches M1} 340 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 600 0 0 {name=M2 W=40 L=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 570 0 1 {name=l49 lab=tail}
C {lab_pin.sym} 780 600 0 0 {name=l50 lab=nbias}
C {lab_pin.sym} 820 630 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 820 600 0 1 {name=l52 lab=vss}
T {tail, 8x the 0.5 uA reference for
settling} 740 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 600 0 0 {name=MT W=16 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 570 0 1 {name=l53 lab=vdda}
C {lab_pin.sym} 1180 600 0 0 {name=l54 lab=pm}
C {lab_pin.sym} 1220 630 0 1 {name=l55 lab=pm}
C {lab_pin.sym} 1220 600 0 1 {name=l56 lab=vdda}
T {diode load, gm/ID near 4} 1140 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 600 0 0 {name=MD1 W=3.4 L=6.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1620 570 0 1 {name=l57 lab=vdda}
C {lab_pin.sym} 1580 600 0 0 {name=l58 lab=pp}
C {lab_pin.sym} 1620 630 0 1 {name=l59 lab=pm}
C {lab_pin.sym} 1620 600 0 1 {name=l60 lab=vdda}
T {cross load, half the diode, gain x3} 1540 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 600 0 0 {name=MX1 W=1.7 L=6.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2020 570 0 1 {name=l61 lab=vdda}
C {lab_pin.sym} 1980 600 0 0 {name=l62 lab=pp}
C {lab_pin.sym} 2020 630 0 1 {name=l63 lab=pp}
C {lab_pin.sym} 2020 600 0 1 {name=l64 lab=vdda}
T {matches MD1} 1940 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2000 600 0 0 {name=MD2 W=3.4 L=6.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2420 570 0 1 {name=l65 lab=vdda}
C {lab_pin.sym} 2380 600 0 0 {name=l66 lab=pm}
C {lab_pin.sym} 2420 630 0 1 {name=l67 lab=pp}
C {lab_pin.sym} 2420 600 0 1 {name=l68 lab=vdda}
T {matches MX1} 2340 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2400 600 0 0 {name=MX2 W=1.7 L=6.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 870 0 1 {name=l69 lab=pp}
C {lab_pin.sym} -20 900 0 0 {name=l70 lab=strobe_b}
C {lab_pin.sym} 20 930 0 1 {name=l71 lab=lp}
C {lab_pin.sym} 20 900 0 1 {name=l72 lab=vss}
T {blocks latch kickback, small for low
injection} -60 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 900 0 0 {name=MI1 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 870 0 1 {name=l73 lab=pm}
C {lab_pin.sym} 380 900 0 0 {name=l74 lab=strobe_b}
C {lab_pin.sym} 420 930 0 1 {name=l75 lab=lm}
C {lab_pin.sym} 420 900 0 1 {name=l76 lab=vss}
T {matches MI1} 340 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 900 0 0 {name=MI2 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 800 870 0 1 {name=l77 lab=lp}
C {lab_pin.sym} 800 930 0 1 {name=l78 lab=vss}
T {holds the latch gates up as its sources
fall} 740 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 900 0 0 {name=CH1 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 870 0 1 {name=l79 lab=lm}
C {lab_pin.sym} 1200 930 0 1 {name=l80 lab=vss}
T {matches CH1} 1140 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 900 0 0 {name=CH2 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l81 lab=sat}
C {lab_pin.sym} -20 1200 0 0 {name=l82 lab=strobe}
C {lab_pin.sym} 20 1230 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 20 1200 0 1 {name=l84 lab=vss}
T {latch tail} -60 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 1200 0 0 {name=MS0 W=4 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 1170 0 1 {name=l85 lab=sa}
C {lab_pin.sym} 380 1200 0 0 {name=l86 lab=lp}
C {lab_pin.sym} 420 1230 0 1 {name=l87 lab=sat}
C {lab_pin.sym} 420 1200 0 1 {name=l88 lab=vss}
T {latch input pair, 4.1 mV pair sigma} 340 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 1200 0 0 {name=MS1 W=8 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 1170 0 1 {name=l89 lab=sb}
C {lab_pin.sym} 780 1200 0 0 {name=l90 lab=lm}
C {lab_pin.sym} 820 1230 0 1 {name=l91 lab=sat}
C {lab_pin.sym} 820 1200 0 1 {name=l92 lab=vss}
T {matches MS1} 740 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 1200 0 0 {name=MS2 W=8 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 1170 0 1 {name=l93 lab=la}
C {lab_pin.sym} 1180 1200 0 0 {name=l94 lab=lb}
C {lab_pin.sym} 1220 1230 0 1 {name=l95 lab=sa}
C {lab_pin.sym} 1220 1200 0 1 {name=l96 lab=vss}
T {cross pair sized for offset} 1140 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 1200 0 0 {name=MN3 W=2 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1620 1170 0 1 {name=l97 lab=lb}
C {lab_pin.sym} 1580 1200 0 0 {name=l98 lab=la}
C {lab_pin.sym} 1620 1230 0 1 {name=l99 lab=sb}
C {lab_pin.sym} 1620 1200 0 1 {name=l100 lab=vss}
T {matches MN3} 1540 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 1200 0 0 {name=MN4 W=2 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2020 1170 0 1 {name=l101 lab=vdda}
C {lab_pin.sym} 1980 1200 0 0 {name=l102 lab=lb}
C {lab_pin.sym} 2020 1230 0 1 {name=l103 lab=la}
C {lab_pin.sym} 2020 1200 0 1 {name=l104 lab=vdda}
T {pull-up of the cross pair} 1940 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2000 1200 0 0 {name=MP3 W=2 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2420 1170 0 1 {name=l105 lab=vdda}
C {lab_pin.sym} 2380 1200 0 0 {name=l106 lab=la}
C {lab_pin.sym} 2420 1230 0 1 {name=l107 lab=lb}
C {lab_pin.sym} 2420 1200 0 1 {name=l108 lab=vdda}
T {matches MP3} 2340 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2400 1200 0 0 {name=MP4 W=2 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2820 1170 0 1 {name=l109 lab=vdda}
C {lab_pin.sym} 2780 1200 0 0 {name=l110 lab=strobe}
C {lab_pin.sym} 2820 1230 0 1 {name=l111 lab=la}
C {lab_pin.sym} 2820 1200 0 1 {name=l112 lab=vdda}
T {reset while strobe is low} 2740 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2800 1200 0 0 {name=MR1 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 1470 0 1 {name=l113 lab=vdda}
C {lab_pin.sym} -20 1500 0 0 {name=l114 lab=strobe}
C {lab_pin.sym} 20 1530 0 1 {name=l115 lab=lb}
C {lab_pin.sym} 20 1500 0 1 {name=l116 lab=vdda}
T {as MR1} -60 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 1500 0 0 {name=MR2 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 1470 0 1 {name=l117 lab=vdda}
C {lab_pin.sym} 380 1500 0 0 {name=l118 lab=strobe}
C {lab_pin.sym} 420 1530 0 1 {name=l119 lab=sa}
C {lab_pin.sym} 420 1500 0 1 {name=l120 lab=vdda}
T {resets the inner node too} 340 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 1500 0 0 {name=MR3 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 1470 0 1 {name=l121 lab=vdda}
C {lab_pin.sym} 780 1500 0 0 {name=l122 lab=strobe}
C {lab_pin.sym} 820 1530 0 1 {name=l123 lab=sb}
C {lab_pin.sym} 820 1500 0 1 {name=l124 lab=vdda}
T {as MR3} 740 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 1500 0 0 {name=MR4 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 1770 0 1 {name=l125 lab=vdda}
C {lab_pin.sym} -20 1800 0 0 {name=l126 lab=la}
C {lab_pin.sym} 20 1830 0 1 {name=l127 lab=set}
C {lab_pin.sym} 20 1800 0 1 {name=l128 lab=vdda}
T {isolate the latch from the hold state} -60 1850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 1800 0 0 {name=MBP1 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 1770 0 1 {name=l129 lab=set}
C {lab_pin.sym} 380 1800 0 0 {name=l130 lab=la}
C {lab_pin.sym} 420 1830 0 1 {name=l131 lab=vss}
C {lab_pin.sym} 420 1800 0 1 {name=l132 lab=vss}
T {half the pfet, equal edges} 340 1850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 1800 0 0 {name=MBN1 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 1770 0 1 {name=l133 lab=vdda}
C {lab_pin.sym} 780 1800 0 0 {name=l134 lab=lb}
C {lab_pin.sym} 820 1830 0 1 {name=l135 lab=rst}
C {lab_pin.sym} 820 1800 0 1 {name=l136 lab=vdda}
T {matches MBP1} 740 1850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 1800 0 0 {name=MBP2 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 1770 0 1 {name=l137 lab=rst}
C {lab_pin.sym} 1180 1800 0 0 {name=l138 lab=lb}
C {lab_pin.sym} 1220 1830 0 1 {name=l139 lab=vss}
C {lab_pin.sym} 1220 1800 0 1 {name=l140 lab=vss}
T {matches MBN1} 1140 1850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 1800 0 0 {name=MBN2 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 2070 0 1 {name=l141 lab=vdda}
C {lab_pin.sym} -20 2100 0 0 {name=l142 lab=rst}
C {lab_pin.sym} 20 2130 0 1 {name=l143 lab=q_mid}
C {lab_pin.sym} 20 2100 0 1 {name=l144 lab=vdda}
T {set-reset hold until next strobe} -60 2150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 2100 0 0 {name=MQP1 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 2070 0 1 {name=l145 lab=q_mid}
C {lab_pin.sym} 380 2100 0 0 {name=l146 lab=qb}
C {lab_pin.sym} 420 2130 0 1 {name=l147 lab=q}
C {lab_pin.sym} 420 2100 0 1 {name=l148 lab=vdda}
T {series pfet of the NOR, 2x} 340 2150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 2100 0 0 {name=MQP2 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 2070 0 1 {name=l149 lab=q}
C {lab_pin.sym} 780 2100 0 0 {name=l150 lab=rst}
C {lab_pin.sym} 820 2130 0 1 {name=l151 lab=vss}
C {lab_pin.sym} 820 2100 0 1 {name=l152 lab=vss}
T {NOR pull-down, minimum length} 740 2150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 2100 0 0 {name=MQN1 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 2070 0 1 {name=l153 lab=q}
C {lab_pin.sym} 1180 2100 0 0 {name=l154 lab=qb}
C {lab_pin.sym} 1220 2130 0 1 {name=l155 lab=vss}
C {lab_pin.sym} 1220 2100 0 1 {name=l156 lab=vss}
T {as MQN1} 1140 2150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 2100 0 0 {name=MQN2 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1620 2070 0 1 {name=l157 lab=vdda}
C {lab_pin.sym} 1580 2100 0 0 {name=l158 lab=set}
C {lab_pin.sym} 1620 2130 0 1 {name=l159 lab=qb_mid}
C {lab_pin.sym} 1620 2100 0 1 {name=l160 lab=vdda}
T {mirror of MQP1} 1540 2150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 2100 0 0 {name=MQBP1 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2020 2070 0 1 {name=l161 lab=qb_mid}
C {lab_pin.sym} 1980 2100 0 0 {name=l162 lab=q}
C {lab_pin.sym} 2020 2130 0 1 {name=l163 lab=qb}
C {lab_pin.sym} 2020 2100 0 1 {name=l164 lab=vdda}
T {mirror of MQP2} 1940 2150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2000 2100 0 0 {name=MQBP2 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2420 2070 0 1 {name=l165 lab=qb}
C {lab_pin.sym} 2380 2100 0 0 {name=l166 lab=set}
C {lab_pin.sym} 2420 2130 0 1 {name=l167 lab=vss}
C {lab_pin.sym} 2420 2100 0 1 {name=l168 lab=vss}
T {mirror of MQN1} 2340 2150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2400 2100 0 0 {name=MQBN1 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2820 2070 0 1 {name=l169 lab=qb}
C {lab_pin.sym} 2780 2100 0 0 {name=l170 lab=q}
C {lab_pin.sym} 2820 2130 0 1 {name=l171 lab=vss}
C {lab_pin.sym} 2820 2100 0 1 {name=l172 lab=vss}
T {mirror of MQN2} 2740 2150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2800 2100 0 0 {name=MQBN2 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 2370 0 1 {name=l173 lab=vddd}
C {lab_pin.sym} -20 2400 0 0 {name=l174 lab=q}
C {lab_pin.sym} 20 2430 0 1 {name=l175 lab=dec_b}
C {lab_pin.sym} 20 2400 0 1 {name=l176 lab=vddd}
T {gate with cal_en, vddd levels from here} -60 2450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 2400 0 0 {name=MGP1 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 2370 0 1 {name=l177 lab=vddd}
C {lab_pin.sym} 380 2400 0 0 {name=l178 lab=cal_en}
C {lab_pin.sym} 420 2430 0 1 {name=l179 lab=dec_b}
C {lab_pin.sym} 420 2400 0 1 {name=l180 lab=vddd}
T {NAND pfet, as MGP1} 340 2450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 2400 0 0 {name=MGP2 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 2370 0 1 {name=l181 lab=dec_b}
C {lab_pin.sym} 780 2400 0 0 {name=l182 lab=q}
C {lab_pin.sym} 820 2430 0 1 {name=l183 lab=gate_mid}
C {lab_pin.sym} 820 2400 0 1 {name=l184 lab=vss}
T {NAND series nfet} 740 2450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 2400 0 0 {name=MGN1 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 2370 0 1 {name=l185 lab=gate_mid}
C {lab_pin.sym} 1180 2400 0 0 {name=l186 lab=cal_en}
C {lab_pin.sym} 1220 2430 0 1 {name=l187 lab=vss}
C {lab_pin.sym} 1220 2400 0 1 {name=l188 lab=vss}
T {as MGN1} 1140 2450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 2400 0 0 {name=MGN2 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1620 2370 0 1 {name=l189 lab=vddd}
C {lab_pin.sym} 1580 2400 0 0 {name=l190 lab=dec_b}
C {lab_pin.sym} 1620 2430 0 1 {name=l191 lab=decision}
C {lab_pin.sym} 1620 2400 0 1 {name=l192 lab=vddd}
T {output buffer} 1540 2450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 2400 0 0 {name=MOP W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2020 2370 0 1 {name=l193 lab=decision}
C {lab_pin.sym} 1980 2400 0 0 {name=l194 lab=dec_b}
C {lab_pin.sym} 2020 2430 0 1 {name=l195 lab=vss}
C {lab_pin.sym} 2020 2400 0 1 {name=l196 lab=vss}
T {half the pfet, equal edges} 1940 2450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2000 2400 0 0 {name=MON W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 0 2670 0 1 {name=l197 lab=inp}
C {lab_pin.sym} 0 2730 0 1 {name=l198 lab=vss}
T {wire estimate} -60 2750 0 0 0.2 0.2 {}
C {capa.sym} 0 2700 0 0 {name=CW1 m=1 value=5f device="wire estimate"}
C {lab_pin.sym} 400 2670 0 1 {name=l199 lab=inm}
C {lab_pin.sym} 400 2730 0 1 {name=l200 lab=vss}
T {wire estimate} 340 2750 0 0 0.2 0.2 {}
C {capa.sym} 400 2700 0 0 {name=CW2 m=1 value=5f device="wire estimate"}
C {lab_pin.sym} 800 2670 0 1 {name=l201 lab=vbn}
C {lab_pin.sym} 800 2730 0 1 {name=l202 lab=vss}
T {wire estimate} 740 2750 0 0 0.2 0.2 {}
C {capa.sym} 800 2700 0 0 {name=CW3 m=1 value=5f device="wire estimate"}
C {lab_pin.sym} 1200 2670 0 1 {name=l203 lab=decision}
C {lab_pin.sym} 1200 2730 0 1 {name=l204 lab=vss}
T {wire estimate} 1140 2750 0 0 0.2 0.2 {}
C {capa.sym} 1200 2700 0 0 {name=CW4 m=1 value=5f device="wire estimate"}
C {lab_pin.sym} 1600 2670 0 1 {name=l205 lab=pp}
C {lab_pin.sym} 1600 2730 0 1 {name=l206 lab=vss}
T {wire estimate} 1540 2750 0 0 0.2 0.2 {}
C {capa.sym} 1600 2700 0 0 {name=CW5 m=1 value=1f device="wire estimate"}
C {lab_pin.sym} 2000 2670 0 1 {name=l207 lab=pm}
C {lab_pin.sym} 2000 2730 0 1 {name=l208 lab=vss}
T {wire estimate} 1940 2750 0 0 0.2 0.2 {}
C {capa.sym} 2000 2700 0 0 {name=CW6 m=1 value=1f device="wire estimate"}
