v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -380 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -340 0 0 {name=p3 lab=inp}
C {ipin.sym} -400 -320 0 0 {name=p4 lab=inn}
C {opin.sym} -400 -300 0 0 {name=p5 lab=out}
C {iopin.sym} -400 -280 0 0 {name=p6 lab=ibias}
T {1 uA bias diode, weak inversion} 40 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MPB L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=ibias}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {10 uA tail, low Vdsat for high input CM} 340 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 0 0 0 {name=MPT L=2 W=26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 30 0 0 {name=l5 lab=tail}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=ibias}
C {lab_pin.sym} 320 -30 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 320 0 0 0 {name=l8 lab=vdd}
T {1 uA into sink reference} 640 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 0 0 0 {name=MPB1 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 30 0 0 {name=l9 lab=vbn}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=ibias}
C {lab_pin.sym} 620 -30 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 620 0 0 0 {name=l12 lab=vdd}
T {1 uA into cascode reference} 940 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 0 0 0 {name=MPB2 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 30 0 0 {name=l13 lab=vbnc}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=ibias}
C {lab_pin.sym} 920 -30 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 920 0 0 0 {name=l16 lab=vdd}
T {sink reference, 1:8} 1240 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MNB L=8 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l17 lab=vbn}
C {lab_pin.sym} 1180 0 0 0 {name=l18 lab=vbn}
C {lab_pin.sym} 1220 30 0 0 {name=l19 lab=snb}
C {lab_pin.sym} 1220 0 0 0 {name=l20 lab=vss}
T {long diode, fold nodes near 0.27 V} 1540 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=MNBC L=6 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 0 {name=l21 lab=vbnc}
C {lab_pin.sym} 1480 0 0 0 {name=l22 lab=vbnc}
C {lab_pin.sym} 1520 30 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 1520 0 0 0 {name=l24 lab=vss}
T {1 uA into PMOS cascode reference} 40 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 250 0 0 {name=MNB2 L=8 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 220 0 0 {name=l25 lab=vbpc}
C {lab_pin.sym} -20 250 0 0 {name=l26 lab=vbn}
C {lab_pin.sym} 20 280 0 0 {name=l27 lab=snb2}
C {lab_pin.sym} 20 250 0 0 {name=l28 lab=vss}
T {long diode sets top Vsd} 340 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 250 0 0 {name=MPBC L=3 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 280 0 0 {name=l29 lab=vbpc}
C {lab_pin.sym} 280 250 0 0 {name=l30 lab=vbpc}
C {lab_pin.sym} 320 220 0 0 {name=l31 lab=spc}
C {lab_pin.sym} 320 250 0 0 {name=l32 lab=vdd}
T {5 uA each, weak inversion, 400 um2 for offset} 640 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 250 0 0 {name=MIP L=2 W=200 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 280 0 0 {name=l33 lab=fold1}
C {lab_pin.sym} 580 250 0 0 {name=l34 lab=inp}
C {lab_pin.sym} 620 220 0 0 {name=l35 lab=tail}
C {lab_pin.sym} 620 250 0 0 {name=l36 lab=tail}
T {5 uA each, weak inversion, 400 um2 for offset} 940 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 250 0 0 {name=MIN L=2 W=200 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 280 0 0 {name=l37 lab=fold2}
C {lab_pin.sym} 880 250 0 0 {name=l38 lab=inn}
C {lab_pin.sym} 920 220 0 0 {name=l39 lab=tail}
C {lab_pin.sym} 920 250 0 0 {name=l40 lab=tail}
T {8 uA sink, low Vdsat, long for 1/f} 1240 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 250 0 0 {name=MN1 L=8 W=96 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 220 0 0 {name=l41 lab=fold1}
C {lab_pin.sym} 1180 250 0 0 {name=l42 lab=vbn}
C {lab_pin.sym} 1220 280 0 0 {name=l43 lab=sn1}
C {lab_pin.sym} 1220 250 0 0 {name=l44 lab=vss}
T {8 uA sink, low Vdsat, long for 1/f} 1540 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 250 0 0 {name=MN2 L=8 W=96 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 220 0 0 {name=l45 lab=fold2}
C {lab_pin.sym} 1480 250 0 0 {name=l46 lab=vbn}
C {lab_pin.sym} 1520 280 0 0 {name=l47 lab=sn2}
C {lab_pin.sym} 1520 250 0 0 {name=l48 lab=vss}
T {3 uA NMOS cascode, low Vdsat} 40 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 500 0 0 {name=MN3 L=2 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 470 0 0 {name=l49 lab=mirror}
C {lab_pin.sym} -20 500 0 0 {name=l50 lab=vbnc}
C {lab_pin.sym} 20 530 0 0 {name=l51 lab=fold1}
C {lab_pin.sym} 20 500 0 0 {name=l52 lab=vss}
T {3 uA NMOS cascode, low Vdsat} 340 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 500 0 0 {name=MN4 L=2 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 470 0 0 {name=l53 lab=out}
C {lab_pin.sym} 280 500 0 0 {name=l54 lab=vbnc}
C {lab_pin.sym} 320 530 0 0 {name=l55 lab=fold2}
C {lab_pin.sym} 320 500 0 0 {name=l56 lab=vss}
T {3 uA mirror, standard Vt for matching} 640 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 500 0 0 {name=MP1 L=2 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 530 0 0 {name=l57 lab=top1}
C {lab_pin.sym} 580 500 0 0 {name=l58 lab=mirror}
C {lab_pin.sym} 620 470 0 0 {name=l59 lab=sp1}
C {lab_pin.sym} 620 500 0 0 {name=l60 lab=vdd}
T {3 uA mirror, standard Vt for matching} 940 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 500 0 0 {name=MP2 L=2 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 530 0 0 {name=l61 lab=top2}
C {lab_pin.sym} 880 500 0 0 {name=l62 lab=mirror}
C {lab_pin.sym} 920 470 0 0 {name=l63 lab=sp2}
C {lab_pin.sym} 920 500 0 0 {name=l64 lab=vdd}
T {3 uA PMOS cascode, low Vdsat} 1240 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 500 0 0 {name=MP3 L=1 W=40 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 530 0 0 {name=l65 lab=mirror}
C {lab_pin.sym} 1180 500 0 0 {name=l66 lab=vbpc}
C {lab_pin.sym} 1220 470 0 0 {name=l67 lab=top1}
C {lab_pin.sym} 1220 500 0 0 {name=l68 lab=vdd}
T {3 uA PMOS cascode, low Vdsat} 1540 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 500 0 0 {name=MP4 L=1 W=40 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 530 0 0 {name=l69 lab=out}
C {lab_pin.sym} 1480 500 0 0 {name=l70 lab=vbpc}
C {lab_pin.sym} 1520 470 0 0 {name=l71 lab=top2}
C {lab_pin.sym} 1520 500 0 0 {name=l72 lab=vdd}
T {5 k, zero near the second pole} 40 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 750 0 0 {name=RZ W=1 L=14.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 720 0 0 {name=l73 lab=out}
C {lab_pin.sym} 0 780 0 0 {name=l74 lab=cz}
C {lab_pin.sym} -20 750 0 0 {name=l75 lab=vss}
T {7 pF, loop crossover near 1.3 MHz} 340 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 750 0 0 {name=CC model=cap_mim_m3_1 W=60 L=60 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 720 0 0 {name=l76 lab=cz}
C {lab_pin.sym} 300 780 0 0 {name=l77 lab=vss}
T {wire load estimate} 640 730 0 0 0.2 0.2 {}
C {capa.sym} 600 750 0 0 {name=Cw_out m=1 value=10f}
C {lab_pin.sym} 600 720 0 0 {name=l78 lab=out}
C {lab_pin.sym} 600 780 0 0 {name=l79 lab=vss}
T {wire load estimate} 940 730 0 0 0.2 0.2 {}
C {capa.sym} 900 750 0 0 {name=Cw_tail m=1 value=5f}
C {lab_pin.sym} 900 720 0 0 {name=l80 lab=tail}
C {lab_pin.sym} 900 780 0 0 {name=l81 lab=vss}
T {12.5 k, 0.1 V at 8 uA, lowers sink noise} 40 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 1000 0 0 {name=RN1 W=2 L=76.4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 970 0 0 {name=l200 lab=sn1}
C {lab_pin.sym} 0 1030 0 0 {name=l201 lab=vss}
C {lab_pin.sym} -20 1000 0 0 {name=l202 lab=vss}
T {matched to RN1} 340 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 1000 0 0 {name=RN2 W=2 L=76.4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 970 0 0 {name=l203 lab=sn2}
C {lab_pin.sym} 300 1030 0 0 {name=l204 lab=vss}
C {lab_pin.sym} 280 1000 0 0 {name=l205 lab=vss}
T {100 k, eight times RN1, keeps 1:8} 640 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 600 1000 0 0 {name=RNB W=1 L=305.6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 970 0 0 {name=l206 lab=snb}
C {lab_pin.sym} 600 1030 0 0 {name=l207 lab=vss}
C {lab_pin.sym} 580 1000 0 0 {name=l208 lab=vss}
T {matched to RNB} 940 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 900 1000 0 0 {name=RNB2 W=1 L=305.6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 900 970 0 0 {name=l209 lab=snb2}
C {lab_pin.sym} 900 1030 0 0 {name=l210 lab=vss}
C {lab_pin.sym} 880 1000 0 0 {name=l211 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 1250 0 0 {name=RP1 W=1 L=61 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 1220 0 0 {name=l300 lab=vdd}
C {lab_pin.sym} 0 1280 0 0 {name=l301 lab=sp1}
C {lab_pin.sym} -20 1250 0 0 {name=l302 lab=vss}
T {20 k, 0.06 V at 3 uA, lowers top mirror 1/f, costs 0.06 V of top swing} 40 1230 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 1250 0 0 {name=RP2 W=1 L=61 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 1220 0 0 {name=l303 lab=vdd}
C {lab_pin.sym} 300 1280 0 0 {name=l304 lab=sp2}
C {lab_pin.sym} 280 1250 0 0 {name=l305 lab=vss}
T {matched to RP1} 340 1230 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 600 1250 0 0 {name=RPC W=1 L=183 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 1220 0 0 {name=l306 lab=vdd}
C {lab_pin.sym} 600 1280 0 0 {name=l307 lab=spc}
C {lab_pin.sym} 580 1250 0 0 {name=l308 lab=vss}
T {60 k, same 0.06 V at 1 uA, keeps top Vsd} 640 1230 0 0 0.2 0.2 {}
