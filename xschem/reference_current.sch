v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -380 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=vss}
C {opin.sym} -400 -340 0 0 {name=p3 lab=vdiv}
C {opin.sym} -400 -320 0 0 {name=p4 lab=vfb}
C {ipin.sym} -400 -300 0 0 {name=p5 lab=vgate}
C {iopin.sym} -400 -280 0 0 {name=p6 lab=i0_ref}
C {iopin.sym} -400 -260 0 0 {name=p7 lab=fine_ref}
C {iopin.sym} -400 -240 0 0 {name=p8 lab=coarse_ref}
C {iopin.sym} -400 -220 0 0 {name=p9 lab=gain_ref}
C {iopin.sym} -400 -200 0 0 {name=p10 lab=thr_ref}
T {divider unit, 225 k} 40 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=RD1 W=1 L=690.4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=div1}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=vss}
T {divider unit, 225 k} 340 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 0 0 0 {name=RD2 W=1 L=690.4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 -30 0 0 {name=l4 lab=div1}
C {lab_pin.sym} 300 30 0 0 {name=l5 lab=div2}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=vss}
T {divider unit, 225 k} 640 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 600 0 0 0 {name=RD3 W=1 L=690.4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 -30 0 0 {name=l7 lab=div2}
C {lab_pin.sym} 600 30 0 0 {name=l8 lab=vdiv}
C {lab_pin.sym} 580 0 0 0 {name=l9 lab=vss}
T {divider unit, vdd / 4} 940 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 900 0 0 0 {name=RD4 W=1 L=690.4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 900 -30 0 0 {name=l10 lab=vdiv}
C {lab_pin.sym} 900 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 880 0 0 0 {name=l12 lab=vss}
T {R_ref, same unit, 2 uA} 1240 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 0 0 0 {name=RREF W=1 L=690.4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 -30 0 0 {name=l13 lab=vfb}
C {lab_pin.sym} 1200 30 0 0 {name=l14 lab=vss}
C {lab_pin.sym} 1180 0 0 0 {name=l15 lab=vss}
T {pass device, gate near 1.0 V} 1540 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 0 0 0 {name=MPASS L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 0 {name=l16 lab=pd}
C {lab_pin.sym} 1480 0 0 0 {name=l17 lab=vgate}
C {lab_pin.sym} 1520 30 0 0 {name=l18 lab=vfb}
C {lab_pin.sym} 1520 0 0 0 {name=l19 lab=vss}
T {100 k degeneration, 0.2 V} 40 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 250 0 0 {name=RPD W=1 L=306.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 220 0 0 {name=l20 lab=vdd}
C {lab_pin.sym} 0 280 0 0 {name=l21 lab=spd}
C {lab_pin.sym} -20 250 0 0 {name=l22 lab=vdd}
T {I_ref diode, 2 uA} 340 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 250 0 0 {name=MPD L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 280 0 0 {name=l23 lab=cpd}
C {lab_pin.sym} 280 250 0 0 {name=l24 lab=pd}
C {lab_pin.sym} 320 220 0 0 {name=l25 lab=spd}
C {lab_pin.sym} 320 250 0 0 {name=l26 lab=vdd}
T {100 k degeneration, 0.2 V} 640 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 600 250 0 0 {name=RPC W=1 L=306.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 220 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 600 280 0 0 {name=l28 lab=spc}
C {lab_pin.sym} 580 250 0 0 {name=l29 lab=vdd}
T {1:1 copy into NMOS reference} 940 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 250 0 0 {name=MPC L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 280 0 0 {name=l30 lab=cpc}
C {lab_pin.sym} 880 250 0 0 {name=l31 lab=pd}
C {lab_pin.sym} 920 220 0 0 {name=l32 lab=spc}
C {lab_pin.sym} 920 250 0 0 {name=l33 lab=vdd}
T {NMOS reference unit, 1 uA} 1240 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 250 0 0 {name=MNA L=8 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 220 0 0 {name=l34 lab=cna}
C {lab_pin.sym} 1180 250 0 0 {name=l35 lab=nd}
C {lab_pin.sym} 1220 280 0 0 {name=l36 lab=nsa}
C {lab_pin.sym} 1220 250 0 0 {name=l37 lab=vss}
T {150 k degeneration, matching} 1540 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1500 250 0 0 {name=RNA W=1 L=459.9 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 220 0 0 {name=l38 lab=nsa}
C {lab_pin.sym} 1500 280 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 1480 250 0 0 {name=l40 lab=vss}
T {NMOS reference unit, 1 uA} 40 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 500 0 0 {name=MNB L=8 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 470 0 0 {name=l41 lab=cna}
C {lab_pin.sym} -20 500 0 0 {name=l42 lab=nd}
C {lab_pin.sym} 20 530 0 0 {name=l43 lab=nsb}
C {lab_pin.sym} 20 500 0 0 {name=l44 lab=vss}
T {150 k degeneration, matching} 340 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 500 0 0 {name=RNB W=1 L=459.9 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 470 0 0 {name=l45 lab=nsb}
C {lab_pin.sym} 300 530 0 0 {name=l46 lab=vss}
C {lab_pin.sym} 280 500 0 0 {name=l47 lab=vss}
T {1 uA unit into i0_ref} 640 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 500 0 0 {name=MNI0 L=8 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 470 0 0 {name=l48 lab=ci0}
C {lab_pin.sym} 580 500 0 0 {name=l49 lab=nd}
C {lab_pin.sym} 620 530 0 0 {name=l50 lab=nsi0}
C {lab_pin.sym} 620 500 0 0 {name=l51 lab=vss}
T {150 k degeneration, matching} 940 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 900 500 0 0 {name=RNI0 W=1 L=459.9 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 900 470 0 0 {name=l52 lab=nsi0}
C {lab_pin.sym} 900 530 0 0 {name=l53 lab=vss}
C {lab_pin.sym} 880 500 0 0 {name=l54 lab=vss}
T {1 uA unit into i0_ref} 1240 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 500 0 0 {name=MNI1 L=8 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 470 0 0 {name=l55 lab=ci0}
C {lab_pin.sym} 1180 500 0 0 {name=l56 lab=nd}
C {lab_pin.sym} 1220 530 0 0 {name=l57 lab=nsi1}
C {lab_pin.sym} 1220 500 0 0 {name=l58 lab=vss}
T {150 k degeneration, matching} 1540 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1500 500 0 0 {name=RNI1 W=1 L=459.9 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 470 0 0 {name=l59 lab=nsi1}
C {lab_pin.sym} 1500 530 0 0 {name=l60 lab=vss}
C {lab_pin.sym} 1480 500 0 0 {name=l61 lab=vss}
T {1 uA unit into i0_ref} 40 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 750 0 0 {name=MNI2 L=8 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 720 0 0 {name=l62 lab=ci0}
C {lab_pin.sym} -20 750 0 0 {name=l63 lab=nd}
C {lab_pin.sym} 20 780 0 0 {name=l64 lab=nsi2}
C {lab_pin.sym} 20 750 0 0 {name=l65 lab=vss}
T {150 k degeneration, matching} 340 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 750 0 0 {name=RNI2 W=1 L=459.9 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 720 0 0 {name=l66 lab=nsi2}
C {lab_pin.sym} 300 780 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 280 750 0 0 {name=l68 lab=vss}
T {1 uA unit into i0_ref} 640 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 750 0 0 {name=MNI3 L=8 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 720 0 0 {name=l69 lab=ci0}
C {lab_pin.sym} 580 750 0 0 {name=l70 lab=nd}
C {lab_pin.sym} 620 780 0 0 {name=l71 lab=nsi3}
C {lab_pin.sym} 620 750 0 0 {name=l72 lab=vss}
T {150 k degeneration, matching} 940 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 900 750 0 0 {name=RNI3 W=1 L=459.9 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 900 720 0 0 {name=l73 lab=nsi3}
C {lab_pin.sym} 900 780 0 0 {name=l74 lab=vss}
C {lab_pin.sym} 880 750 0 0 {name=l75 lab=vss}
T {1 uA unit into fine_ref} 1240 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 750 0 0 {name=MNF L=8 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 720 0 0 {name=l76 lab=cf}
C {lab_pin.sym} 1180 750 0 0 {name=l77 lab=nd}
C {lab_pin.sym} 1220 780 0 0 {name=l78 lab=nsf}
C {lab_pin.sym} 1220 750 0 0 {name=l79 lab=vss}
T {150 k degeneration, matching} 1540 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1500 750 0 0 {name=RNF W=1 L=459.9 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 720 0 0 {name=l80 lab=nsf}
C {lab_pin.sym} 1500 780 0 0 {name=l81 lab=vss}
C {lab_pin.sym} 1480 750 0 0 {name=l82 lab=vss}
T {1 uA unit into coarse_ref} 40 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1000 0 0 {name=MNC L=8 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 970 0 0 {name=l83 lab=cc}
C {lab_pin.sym} -20 1000 0 0 {name=l84 lab=nd}
C {lab_pin.sym} 20 1030 0 0 {name=l85 lab=nsc}
C {lab_pin.sym} 20 1000 0 0 {name=l86 lab=vss}
T {150 k degeneration, matching} 340 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 1000 0 0 {name=RNC W=1 L=459.9 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 970 0 0 {name=l87 lab=nsc}
C {lab_pin.sym} 300 1030 0 0 {name=l88 lab=vss}
C {lab_pin.sym} 280 1000 0 0 {name=l89 lab=vss}
T {wire load estimate} 640 980 0 0 0.2 0.2 {}
C {capa.sym} 600 1000 0 0 {name=Cw_vfb m=1 value=10f}
C {lab_pin.sym} 600 970 0 0 {name=l90 lab=vfb}
C {lab_pin.sym} 600 1030 0 0 {name=l91 lab=vss}
T {wire load estimate} 940 980 0 0 0.2 0.2 {}
C {capa.sym} 900 1000 0 0 {name=Cw_vdiv m=1 value=10f}
C {lab_pin.sym} 900 970 0 0 {name=l92 lab=vdiv}
C {lab_pin.sym} 900 1030 0 0 {name=l93 lab=vss}
T {wide-swing cascodes on every copy of I_ref, so its share no longer moves with vdd} 0 1520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1600 0 0 {name=MKI L=4 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1570 0 0 {name=l94 lab=i0_ref}
C {lab_pin.sym} 20 1630 0 0 {name=l95 lab=ci0}
C {lab_pin.sym} -20 1600 0 0 {name=l96 lab=vcn}
C {lab_pin.sym} 20 1600 0 0 {name=l97 lab=vss}
T {cascode of the I0 units, 4 uA, L 4 for low DIBL} 40 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 150 1600 0 0 {name=MKF L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 170 1570 0 0 {name=l98 lab=fine_ref}
C {lab_pin.sym} 170 1630 0 0 {name=l99 lab=cf}
C {lab_pin.sym} 130 1600 0 0 {name=l100 lab=vcn}
C {lab_pin.sym} 170 1600 0 0 {name=l101 lab=vss}
T {cascode, 1 uA} 190 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 1600 0 0 {name=MKC L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 1570 0 0 {name=l102 lab=coarse_ref}
C {lab_pin.sym} 320 1630 0 0 {name=l103 lab=cc}
C {lab_pin.sym} 280 1600 0 0 {name=l104 lab=vcn}
C {lab_pin.sym} 320 1600 0 0 {name=l105 lab=vss}
T {cascode, 1 uA} 340 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 450 1600 0 0 {name=MKP L=2 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 470 1570 0 0 {name=l106 lab=cpc}
C {lab_pin.sym} 470 1630 0 0 {name=l107 lab=nd}
C {lab_pin.sym} 430 1600 0 0 {name=l108 lab=vcp}
C {lab_pin.sym} 470 1600 0 0 {name=l109 lab=vdd}
T {cascode of MPC, 2 uA} 490 1580 0 0 0.2 0.2 {}
T {NMOS cascode bias: 0.45 V at the cascode sources, so each copy keeps 0.3 V above its degeneration} 0 1820 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 1900 0 0 {name=RPB W=1 L=306.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 1870 0 0 {name=l110 lab=spb}
C {lab_pin.sym} 0 1930 0 0 {name=l111 lab=vdd}
C {lab_pin.sym} -20 1900 0 0 {name=l112 lab=vdd}
T {100 k, as RPC} 40 1880 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 150 1900 0 0 {name=MPB L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 170 1870 0 0 {name=l113 lab=spb}
C {lab_pin.sym} 170 1930 0 0 {name=l114 lab=vcn}
C {lab_pin.sym} 130 1900 0 0 {name=l115 lab=pd}
C {lab_pin.sym} 170 1900 0 0 {name=l116 lab=vdd}
T {2 uA copy} 190 1880 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 1900 0 0 {name=MKB L=4 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 1870 0 0 {name=l117 lab=vcn}
C {lab_pin.sym} 320 1930 0 0 {name=l118 lab=skb}
C {lab_pin.sym} 280 1900 0 0 {name=l119 lab=vcn}
C {lab_pin.sym} 320 1900 0 0 {name=l120 lab=vss}
T {cascode diode, density of MKF} 340 1880 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 450 1900 0 0 {name=RKB W=1 L=690.4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 450 1870 0 0 {name=l121 lab=vss}
C {lab_pin.sym} 450 1930 0 0 {name=l122 lab=skb}
C {lab_pin.sym} 430 1900 0 0 {name=l123 lab=vss}
T {225 k, 0.45 V} 490 1880 0 0 0.2 0.2 {}
T {PMOS cascode bias: 450 k from vdd, about 0.6 V, so MPD and MPC keep about 0.4 V beyond their degeneration} 0 2120 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 2200 0 0 {name=RPK1 W=1 L=459.9 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 2170 0 0 {name=l124 lab=sp1}
C {lab_pin.sym} 0 2230 0 0 {name=l125 lab=vdd}
C {lab_pin.sym} -20 2200 0 0 {name=l126 lab=vdd}
T {150 k} 40 2180 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 150 2200 0 0 {name=RPK2 W=1 L=459.9 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 150 2170 0 0 {name=l127 lab=sp2}
C {lab_pin.sym} 150 2230 0 0 {name=l128 lab=sp1}
C {lab_pin.sym} 130 2200 0 0 {name=l129 lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 300 2200 0 0 {name=RPK3 W=1 L=459.9 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 2170 0 0 {name=l130 lab=spk}
C {lab_pin.sym} 300 2230 0 0 {name=l131 lab=sp2}
C {lab_pin.sym} 280 2200 0 0 {name=l132 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 450 2200 0 0 {name=MKPB L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 470 2170 0 0 {name=l133 lab=spk}
C {lab_pin.sym} 470 2230 0 0 {name=l134 lab=vcp}
C {lab_pin.sym} 430 2200 0 0 {name=l135 lab=vcp}
C {lab_pin.sym} 470 2200 0 0 {name=l136 lab=vdd}
T {cascode diode, 1 uA, density of MKP} 490 2180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 2600 0 0 {name=MKA L=4 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 2570 0 0 {name=l144 lab=nd}
C {lab_pin.sym} 20 2630 0 0 {name=l145 lab=cna}
C {lab_pin.sym} -20 2600 0 0 {name=l146 lab=vcn}
C {lab_pin.sym} 20 2600 0 0 {name=l147 lab=vss}
T {cascode of MNA and MNB, 2 uA} 40 2580 0 0 0.2 0.2 {}
T {MPD gets the same cascode as MPC, so the ratio holds when the cascode bias moves with vdd} 0 3120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 3200 0 0 {name=MKD L=2 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 3170 0 0 {name=l148 lab=cpd}
C {lab_pin.sym} 20 3230 0 0 {name=l149 lab=pd}
C {lab_pin.sym} -20 3200 0 0 {name=l150 lab=vcp}
C {lab_pin.sym} 20 3200 0 0 {name=l151 lab=vdd}
T {cascode of MPD, 2 uA} 40 3180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 150 3200 0 0 {name=MNK L=8 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 170 3170 0 0 {name=l152 lab=vcp}
C {lab_pin.sym} 170 3230 0 0 {name=l153 lab=nsk}
C {lab_pin.sym} 130 3200 0 0 {name=l154 lab=nd}
C {lab_pin.sym} 170 3200 0 0 {name=l155 lab=vss}
T {1 uA unit, as MNF} 190 3180 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 3200 0 0 {name=RNK W=1 L=459.9 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 3170 0 0 {name=l156 lab=nsk}
C {lab_pin.sym} 300 3230 0 0 {name=l157 lab=vss}
C {lab_pin.sym} 280 3200 0 0 {name=l158 lab=vss}
T {150 k} 340 3180 0 0 0.2 0.2 {}
T {1.2 Mohm from vcp, so the cascodes conduct before any current flows and the loop starts} 0 3420 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 3500 0 0 {name=RKL1 W=1 L=459.9 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 3470 0 0 {name=l159 lab=vcp}
C {lab_pin.sym} 0 3530 0 0 {name=l160 lab=sl1}
C {lab_pin.sym} -20 3500 0 0 {name=l161 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 150 3500 0 0 {name=RKL2 W=1 L=459.9 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 150 3470 0 0 {name=l162 lab=sl1}
C {lab_pin.sym} 150 3530 0 0 {name=l163 lab=sl2}
C {lab_pin.sym} 130 3500 0 0 {name=l164 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 300 3500 0 0 {name=RKL3 W=1 L=459.9 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 3470 0 0 {name=l165 lab=sl2}
C {lab_pin.sym} 300 3530 0 0 {name=l166 lab=sl3}
C {lab_pin.sym} 280 3500 0 0 {name=l167 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 450 3500 0 0 {name=RKL4 W=1 L=459.9 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 450 3470 0 0 {name=l168 lab=sl3}
C {lab_pin.sym} 450 3530 0 0 {name=l169 lab=sl4}
C {lab_pin.sym} 430 3500 0 0 {name=l170 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 600 3500 0 0 {name=RKL5 W=1 L=459.9 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 3470 0 0 {name=l171 lab=sl4}
C {lab_pin.sym} 600 3530 0 0 {name=l172 lab=sl5}
C {lab_pin.sym} 580 3500 0 0 {name=l173 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 750 3500 0 0 {name=RKL6 W=1 L=459.9 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 750 3470 0 0 {name=l174 lab=sl5}
C {lab_pin.sym} 750 3530 0 0 {name=l175 lab=sl6}
C {lab_pin.sym} 730 3500 0 0 {name=l176 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 900 3500 0 0 {name=RKL7 W=1 L=459.9 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 900 3470 0 0 {name=l177 lab=sl6}
C {lab_pin.sym} 900 3530 0 0 {name=l178 lab=sl7}
C {lab_pin.sym} 880 3500 0 0 {name=l179 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1050 3500 0 0 {name=RKL8 W=1 L=459.9 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1050 3470 0 0 {name=l180 lab=sl7}
C {lab_pin.sym} 1050 3530 0 0 {name=l181 lab=vss}
C {lab_pin.sym} 1030 3500 0 0 {name=l182 lab=vss}
T {copies for the gain trim} 0 3720 0 0 0.3 0.3 {}
T {I_g, 0.24 uA: the NMOS unit at a quarter of its W/L over four of its degeneration resistors, so the density and the 0.15 V drop match; the longest L of the bin for matching} 0 3760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 3850 0 0 {name=MNG L=19.5 W=1.219 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 3820 0 0 {name=l183 lab=cg}
C {lab_pin.sym} -20 3850 0 0 {name=l184 lab=nd}
C {lab_pin.sym} 20 3880 0 0 {name=l185 lab=nsg}
C {lab_pin.sym} 20 3850 0 0 {name=l186 lab=vss}
T {4 x 150 k, 0.15 V} 190 3830 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 150 3970 0 0 {name=RNG1 W=1 L=459.9 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 150 3940 0 0 {name=l201 lab=nsg}
C {lab_pin.sym} 150 4000 0 0 {name=l202 lab=ng1}
C {lab_pin.sym} 130 3970 0 0 {name=l203 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 300 3970 0 0 {name=RNG2 W=1 L=459.9 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 3940 0 0 {name=l204 lab=ng1}
C {lab_pin.sym} 300 4000 0 0 {name=l205 lab=ng2}
C {lab_pin.sym} 280 3970 0 0 {name=l206 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 450 3970 0 0 {name=RNG3 W=1 L=459.9 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 450 3940 0 0 {name=l207 lab=ng2}
C {lab_pin.sym} 450 4000 0 0 {name=l208 lab=ng3}
C {lab_pin.sym} 430 3970 0 0 {name=l209 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 600 3970 0 0 {name=RNG4 W=1 L=459.9 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 3940 0 0 {name=l210 lab=ng3}
C {lab_pin.sym} 600 4000 0 0 {name=l211 lab=vss}
C {lab_pin.sym} 580 3970 0 0 {name=l212 lab=vss}
T {cascode, density of MKF} 340 3830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 3850 0 0 {name=MKG L=4 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 3820 0 0 {name=l190 lab=gain_ref}
C {lab_pin.sym} 280 3850 0 0 {name=l191 lab=vcn}
C {lab_pin.sym} 320 3880 0 0 {name=l192 lab=cg}
C {lab_pin.sym} 320 3850 0 0 {name=l193 lab=vss}
T {threshold current, 2 uA: MPD's density at twice its area for matching. It has no cascode, because its drain sits at vref + 0.3 V, and at 1.7 V the 0.3 V left matches MPD's own} 0 4060 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 4150 0 0 {name=MPT L=3.9 W=7.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 4120 0 0 {name=l194 lab=spt}
C {lab_pin.sym} -20 4150 0 0 {name=l195 lab=pd}
C {lab_pin.sym} 20 4180 0 0 {name=l196 lab=thr_ref}
C {lab_pin.sym} 20 4150 0 0 {name=l197 lab=vdd}
T {100 k, as RPD} 190 4130 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 150 4150 0 0 {name=RPT W=1 L=306.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 150 4120 0 0 {name=l198 lab=spt}
C {lab_pin.sym} 150 4180 0 0 {name=l199 lab=vdd}
C {lab_pin.sym} 130 4150 0 0 {name=l200 lab=vdd}
