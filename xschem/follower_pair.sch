v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -380 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -340 0 0 {name=p3 lab=ga}
C {ipin.sym} -400 -320 0 0 {name=p4 lab=gb}
C {iopin.sym} -400 -300 0 0 {name=p5 lab=sa}
C {iopin.sym} -400 -280 0 0 {name=p6 lab=sb}
C {opin.sym} -400 -260 0 0 {name=p7 lab=da}
C {opin.sym} -400 -240 0 0 {name=p8 lab=db}
C {iopin.sym} -400 -220 0 0 {name=p9 lab=i0_ref}
C {iopin.sym} -400 -200 0 0 {name=p10 lab=ibias}
T {follower, body on source, low V_SG} 40 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MFA L=0.5 W=25 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=da}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=fga}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=sa}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=sa}
T {follower, body on source, low V_SG} 340 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 0 0 0 {name=MFB L=0.5 W=25 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 30 0 0 {name=l5 lab=db}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=fgb}
C {lab_pin.sym} 320 -30 0 0 {name=l7 lab=sb}
C {lab_pin.sym} 320 0 0 0 {name=l8 lab=sb}
T {level shift, 1 uA} 640 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 0 0 0 {name=MLA L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=ga}
C {lab_pin.sym} 620 30 0 0 {name=l11 lab=fga}
C {lab_pin.sym} 620 0 0 0 {name=l12 lab=vss}
T {level shift, 1 uA} 940 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 0 0 0 {name=MLB L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=gb}
C {lab_pin.sym} 920 30 0 0 {name=l15 lab=fgb}
C {lab_pin.sym} 920 0 0 0 {name=l16 lab=vss}
T {1 uA sink, still 0.9 uA at 0.1 V} 1240 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MSA L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l17 lab=fga}
C {lab_pin.sym} 1180 0 0 0 {name=l18 lab=vbn}
C {lab_pin.sym} 1220 30 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 1220 0 0 0 {name=l20 lab=vss}
T {1 uA sink, still 0.9 uA at 0.1 V} 1540 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=MSB L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 0 {name=l21 lab=fgb}
C {lab_pin.sym} 1480 0 0 0 {name=l22 lab=vbn}
C {lab_pin.sym} 1520 30 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 1520 0 0 0 {name=l24 lab=vss}
T {1 uA bias diode} 40 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 250 0 0 {name=MPB L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 280 0 0 {name=l25 lab=ibias}
C {lab_pin.sym} -20 250 0 0 {name=l26 lab=ibias}
C {lab_pin.sym} 20 220 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 20 250 0 0 {name=l28 lab=vdd}
T {1 uA into sink reference} 340 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 250 0 0 {name=MPB1 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 280 0 0 {name=l29 lab=vbn}
C {lab_pin.sym} 280 250 0 0 {name=l30 lab=ibias}
C {lab_pin.sym} 320 220 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 320 250 0 0 {name=l32 lab=vdd}
T {sink reference} 640 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 250 0 0 {name=MNB L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 220 0 0 {name=l33 lab=vbn}
C {lab_pin.sym} 580 250 0 0 {name=l34 lab=vbn}
C {lab_pin.sym} 620 280 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 620 250 0 0 {name=l36 lab=vss}
T {75 k degeneration, 0.3 V at 4 uA} 940 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 900 250 0 0 {name=RIR W=1 L=229.4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 900 220 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 900 280 0 0 {name=l38 lab=nir}
C {lab_pin.sym} 880 250 0 0 {name=l39 lab=vdd}
T {I0 reference diode, 4 uA} 1240 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 250 0 0 {name=MIR L=2 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 280 0 0 {name=l40 lab=i0_ref}
C {lab_pin.sym} 1180 250 0 0 {name=l41 lab=i0_ref}
C {lab_pin.sym} 1220 220 0 0 {name=l42 lab=nir}
C {lab_pin.sym} 1220 250 0 0 {name=l43 lab=vdd}
T {75 k degeneration, low noise} 1540 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1500 250 0 0 {name=RIA W=1 L=229.4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 220 0 0 {name=l44 lab=vdd}
C {lab_pin.sym} 1500 280 0 0 {name=l45 lab=nia}
C {lab_pin.sym} 1480 250 0 0 {name=l46 lab=vdd}
T {I0 source, 1:1 copy} 40 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 500 0 0 {name=MIA L=2 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 530 0 0 {name=l47 lab=sa}
C {lab_pin.sym} -20 500 0 0 {name=l48 lab=i0_ref}
C {lab_pin.sym} 20 470 0 0 {name=l49 lab=nia}
C {lab_pin.sym} 20 500 0 0 {name=l50 lab=vdd}
T {75 k degeneration, low noise} 340 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 500 0 0 {name=RIB W=1 L=229.4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 470 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 300 530 0 0 {name=l52 lab=nib}
C {lab_pin.sym} 280 500 0 0 {name=l53 lab=vdd}
T {I0 source, 1:1 copy} 640 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 500 0 0 {name=MIB L=2 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 530 0 0 {name=l54 lab=sb}
C {lab_pin.sym} 580 500 0 0 {name=l55 lab=i0_ref}
C {lab_pin.sym} 620 470 0 0 {name=l56 lab=nib}
C {lab_pin.sym} 620 500 0 0 {name=l57 lab=vdd}
T {R_gm 50 k as five 10 k segments of the kit's 2.85 um cell, also the unit of R_t} 940 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 900 500 0 0 {name=RGM1 W=2.85 L=86.54 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 900 470 0 0 {name=l58 lab=sa}
C {lab_pin.sym} 900 530 0 0 {name=l59 lab=rgm1}
C {lab_pin.sym} 880 500 0 0 {name=l60 lab=vss}
T {R_gm segment, 10 k, generator width} 1240 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 500 0 0 {name=RGM2 W=2.85 L=86.54 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 470 0 0 {name=l61 lab=rgm1}
C {lab_pin.sym} 1200 530 0 0 {name=l62 lab=rgm2}
C {lab_pin.sym} 1180 500 0 0 {name=l63 lab=vss}
T {R_gm segment, 10 k, generator width} 1540 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1500 500 0 0 {name=RGM3 W=2.85 L=86.54 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 470 0 0 {name=l64 lab=rgm2}
C {lab_pin.sym} 1500 530 0 0 {name=l65 lab=rgm3}
C {lab_pin.sym} 1480 500 0 0 {name=l66 lab=vss}
T {R_gm segment, 10 k, generator width} 40 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 750 0 0 {name=RGM4 W=2.85 L=86.54 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 720 0 0 {name=l67 lab=rgm3}
C {lab_pin.sym} 0 780 0 0 {name=l68 lab=rgm4}
C {lab_pin.sym} -20 750 0 0 {name=l69 lab=vss}
T {wire load estimate} 340 730 0 0 0.2 0.2 {}
C {capa.sym} 300 750 0 0 {name=Cw_sa m=1 value=20f}
C {lab_pin.sym} 300 720 0 0 {name=l70 lab=sa}
C {lab_pin.sym} 300 780 0 0 {name=l71 lab=vss}
T {wire load estimate} 640 730 0 0 0.2 0.2 {}
C {capa.sym} 600 750 0 0 {name=Cw_sb m=1 value=20f}
C {lab_pin.sym} 600 720 0 0 {name=l72 lab=sb}
C {lab_pin.sym} 600 780 0 0 {name=l73 lab=vss}
T {wire load estimate} 940 730 0 0 0.2 0.2 {}
C {capa.sym} 900 750 0 0 {name=Cw_fga m=1 value=10f}
C {lab_pin.sym} 900 720 0 0 {name=l74 lab=fga}
C {lab_pin.sym} 900 780 0 0 {name=l75 lab=vss}
T {wire load estimate} 1240 730 0 0 0.2 0.2 {}
C {capa.sym} 1200 750 0 0 {name=Cw_fgb m=1 value=10f}
C {lab_pin.sym} 1200 720 0 0 {name=l76 lab=fgb}
C {lab_pin.sym} 1200 780 0 0 {name=l77 lab=vss}
T {R_gm segment, 10 k, generator width} 1540 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1500 750 0 0 {name=RGM5 W=2.85 L=86.54 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 720 0 0 {name=l78 lab=rgm4}
C {lab_pin.sym} 1500 780 0 0 {name=l79 lab=sb}
C {lab_pin.sym} 1480 750 0 0 {name=l80 lab=vss}
