v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -800 -980 0 0 {name=p1 lab=vdd}
C {iopin.sym} -800 -960 0 0 {name=p2 lab=vss}
C {ipin.sym} -800 -940 0 0 {name=p3 lab=in_fix}
C {ipin.sym} -800 -920 0 0 {name=p4 lab=in_trim}
C {iopin.sym} -800 -900 0 0 {name=p5 lab=out}
C {ipin.sym} -800 -880 0 0 {name=p6 lab=vg_trim_in}
C {ipin.sym} -800 -860 0 0 {name=p7 lab=vg_trim_out}
C {ipin.sym} -800 -840 0 0 {name=p8 lab=vg_mid}
C {ipin.sym} -800 -820 0 0 {name=p9 lab=vcas}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=MAI1 L=12.65 W=12.65 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=in_trim}
C {lab_pin.sym} 20 30 0 0 {name=l2 lab=sai}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=in_trim}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {mirror A input, 4 units, 2.5 times the 8/8 area for 1/f, W/L kept for gm} 40 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 0 0 0 {name=MAI2 L=12.65 W=12.65 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l5 lab=in_trim}
C {lab_pin.sym} 220 30 0 0 {name=l6 lab=sai}
C {lab_pin.sym} 180 0 0 0 {name=l7 lab=in_trim}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 0 0 0 {name=MAI3 L=12.65 W=12.65 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l9 lab=in_trim}
C {lab_pin.sym} 420 30 0 0 {name=l10 lab=sai}
C {lab_pin.sym} 380 0 0 0 {name=l11 lab=in_trim}
C {lab_pin.sym} 420 0 0 0 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 0 0 0 {name=MAI4 L=12.65 W=12.65 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l13 lab=in_trim}
C {lab_pin.sym} 620 30 0 0 {name=l14 lab=sai}
C {lab_pin.sym} 580 0 0 0 {name=l15 lab=in_trim}
C {lab_pin.sym} 620 0 0 0 {name=l16 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 300 0 0 {name=MAO1 L=12.65 W=12.65 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l17 lab=ca}
C {lab_pin.sym} 20 330 0 0 {name=l18 lab=sao}
C {lab_pin.sym} -20 300 0 0 {name=l19 lab=in_trim}
C {lab_pin.sym} 20 300 0 0 {name=l20 lab=vss}
T {mirror A output, matched to input} 40 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 300 0 0 {name=MAO2 L=12.65 W=12.65 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 270 0 0 {name=l21 lab=ca}
C {lab_pin.sym} 220 330 0 0 {name=l22 lab=sao}
C {lab_pin.sym} 180 300 0 0 {name=l23 lab=in_trim}
C {lab_pin.sym} 220 300 0 0 {name=l24 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 300 0 0 {name=MAO3 L=12.65 W=12.65 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 270 0 0 {name=l25 lab=ca}
C {lab_pin.sym} 420 330 0 0 {name=l26 lab=sao}
C {lab_pin.sym} 380 300 0 0 {name=l27 lab=in_trim}
C {lab_pin.sym} 420 300 0 0 {name=l28 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 300 0 0 {name=MAO4 L=12.65 W=12.65 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 270 0 0 {name=l29 lab=ca}
C {lab_pin.sym} 620 330 0 0 {name=l30 lab=sao}
C {lab_pin.sym} 580 300 0 0 {name=l31 lab=in_trim}
C {lab_pin.sym} 620 300 0 0 {name=l32 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 600 0 0 {name=MBI1 L=12.65 W=12.65 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l33 lab=in_fix}
C {lab_pin.sym} 20 630 0 0 {name=l34 lab=sbi}
C {lab_pin.sym} -20 600 0 0 {name=l35 lab=in_fix}
C {lab_pin.sym} 20 600 0 0 {name=l36 lab=vss}
T {mirror B input, same units as A} 40 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 600 0 0 {name=MBI2 L=12.65 W=12.65 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 570 0 0 {name=l37 lab=in_fix}
C {lab_pin.sym} 220 630 0 0 {name=l38 lab=sbi}
C {lab_pin.sym} 180 600 0 0 {name=l39 lab=in_fix}
C {lab_pin.sym} 220 600 0 0 {name=l40 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 600 0 0 {name=MBI3 L=12.65 W=12.65 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 570 0 0 {name=l41 lab=in_fix}
C {lab_pin.sym} 420 630 0 0 {name=l42 lab=sbi}
C {lab_pin.sym} 380 600 0 0 {name=l43 lab=in_fix}
C {lab_pin.sym} 420 600 0 0 {name=l44 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 600 0 0 {name=MBI4 L=12.65 W=12.65 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 570 0 0 {name=l45 lab=in_fix}
C {lab_pin.sym} 620 630 0 0 {name=l46 lab=sbi}
C {lab_pin.sym} 580 600 0 0 {name=l47 lab=in_fix}
C {lab_pin.sym} 620 600 0 0 {name=l48 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 900 0 0 {name=MBO1 L=12.65 W=12.65 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 870 0 0 {name=l49 lab=cb}
C {lab_pin.sym} 20 930 0 0 {name=l50 lab=sbo}
C {lab_pin.sym} -20 900 0 0 {name=l51 lab=in_fix}
C {lab_pin.sym} 20 900 0 0 {name=l52 lab=vss}
T {mirror B output, matched to input} 40 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 900 0 0 {name=MBO2 L=12.65 W=12.65 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 870 0 0 {name=l53 lab=cb}
C {lab_pin.sym} 220 930 0 0 {name=l54 lab=sbo}
C {lab_pin.sym} 180 900 0 0 {name=l55 lab=in_fix}
C {lab_pin.sym} 220 900 0 0 {name=l56 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 900 0 0 {name=MBO3 L=12.65 W=12.65 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 870 0 0 {name=l57 lab=cb}
C {lab_pin.sym} 420 930 0 0 {name=l58 lab=sbo}
C {lab_pin.sym} 380 900 0 0 {name=l59 lab=in_fix}
C {lab_pin.sym} 420 900 0 0 {name=l60 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 900 0 0 {name=MBO4 L=12.65 W=12.65 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 870 0 0 {name=l61 lab=cb}
C {lab_pin.sym} 620 930 0 0 {name=l62 lab=sbo}
C {lab_pin.sym} 580 900 0 0 {name=l63 lab=in_fix}
C {lab_pin.sym} 620 900 0 0 {name=l64 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 0 0 0 {name=TAI1 L=15.8 W=15.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l65 lab=sai}
C {lab_pin.sym} 920 30 0 0 {name=l66 lab=tai_mid}
C {lab_pin.sym} 880 0 0 0 {name=l67 lab=vg_trim_in}
C {lab_pin.sym} 920 0 0 0 {name=l68 lab=vss}
T {triode, two in series: same L/W (k per code) as one 10/20, 2.5 times the area} 940 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 0 0 0 {name=TAI2 L=15.8 W=15.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1120 -30 0 0 {name=l69 lab=tai_mid}
C {lab_pin.sym} 1120 30 0 0 {name=l70 lab=vss}
C {lab_pin.sym} 1080 0 0 0 {name=l71 lab=vg_trim_in}
C {lab_pin.sym} 1120 0 0 0 {name=l72 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 300 0 0 {name=TAO1 L=15.8 W=15.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 270 0 0 {name=l73 lab=sao}
C {lab_pin.sym} 920 330 0 0 {name=l74 lab=tao_mid}
C {lab_pin.sym} 880 300 0 0 {name=l75 lab=vg_trim_out}
C {lab_pin.sym} 920 300 0 0 {name=l76 lab=vss}
T {triode, matched to TAI} 940 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 300 0 0 {name=TAO2 L=15.8 W=15.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1120 270 0 0 {name=l77 lab=tao_mid}
C {lab_pin.sym} 1120 330 0 0 {name=l78 lab=vss}
C {lab_pin.sym} 1080 300 0 0 {name=l79 lab=vg_trim_out}
C {lab_pin.sym} 1120 300 0 0 {name=l80 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 600 0 0 {name=TBI1 L=15.8 W=15.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 570 0 0 {name=l81 lab=sbi}
C {lab_pin.sym} 920 630 0 0 {name=l82 lab=tbi_mid}
C {lab_pin.sym} 880 600 0 0 {name=l83 lab=vg_mid}
C {lab_pin.sym} 920 600 0 0 {name=l84 lab=vss}
T {triode, matched to TAI} 940 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 600 0 0 {name=TBI2 L=15.8 W=15.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1120 570 0 0 {name=l85 lab=tbi_mid}
C {lab_pin.sym} 1120 630 0 0 {name=l86 lab=vss}
C {lab_pin.sym} 1080 600 0 0 {name=l87 lab=vg_mid}
C {lab_pin.sym} 1120 600 0 0 {name=l88 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 900 0 0 {name=TBO1 L=15.8 W=15.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 870 0 0 {name=l89 lab=sbo}
C {lab_pin.sym} 920 930 0 0 {name=l90 lab=tbo_mid}
C {lab_pin.sym} 880 900 0 0 {name=l91 lab=vg_mid}
C {lab_pin.sym} 920 900 0 0 {name=l92 lab=vss}
T {triode, matched to TAI} 940 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 900 0 0 {name=TBO2 L=15.8 W=15.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1120 870 0 0 {name=l93 lab=tbo_mid}
C {lab_pin.sym} 1120 930 0 0 {name=l94 lab=vss}
C {lab_pin.sym} 1080 900 0 0 {name=l95 lab=vg_mid}
C {lab_pin.sym} 1120 900 0 0 {name=l96 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 0 0 0 {name=MCA1 L=1.0 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 0 {name=l97 lab=out}
C {lab_pin.sym} 1420 30 0 0 {name=l98 lab=ca}
C {lab_pin.sym} 1380 0 0 0 {name=l99 lab=vcas}
C {lab_pin.sym} 1420 0 0 0 {name=l100 lab=vss}
T {cascode, two 8/1 halves, weak inversion, MAO drain near 0.4 V} 1440 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 0 0 0 {name=MCA2 L=1.0 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l101 lab=out}
C {lab_pin.sym} 1620 30 0 0 {name=l102 lab=ca}
C {lab_pin.sym} 1580 0 0 0 {name=l103 lab=vcas}
C {lab_pin.sym} 1620 0 0 0 {name=l104 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 300 0 0 {name=MCB1 L=1.0 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 270 0 0 {name=l105 lab=pc}
C {lab_pin.sym} 1420 330 0 0 {name=l106 lab=cb}
C {lab_pin.sym} 1380 300 0 0 {name=l107 lab=vcas}
C {lab_pin.sym} 1420 300 0 0 {name=l108 lab=vss}
T {cascode, keeps MBO off the supply, drain at pc} 1440 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 300 0 0 {name=MCB2 L=1.0 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 270 0 0 {name=l109 lab=pc}
C {lab_pin.sym} 1620 330 0 0 {name=l110 lab=cb}
C {lab_pin.sym} 1580 300 0 0 {name=l111 lab=vcas}
C {lab_pin.sym} 1620 300 0 0 {name=l112 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 700 0 0 {name=MPI1 L=3.16 W=12.65 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 670 0 0 {name=l113 lab=spi}
C {lab_pin.sym} 1420 730 0 0 {name=l114 lab=xi}
C {lab_pin.sym} 1380 700 0 0 {name=l115 lab=pb}
C {lab_pin.sym} 1420 700 0 0 {name=l116 lab=vdd}
T {subtractor input, 2 units, 2.5 times the 4/4 area, W/L 4 for a low V_SG at slow_cold} 1440 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 900 0 0 {name=MPO1 L=3.16 W=12.65 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 870 0 0 {name=l117 lab=spo}
C {lab_pin.sym} 1420 930 0 0 {name=l118 lab=xo}
C {lab_pin.sym} 1380 900 0 0 {name=l119 lab=pb}
C {lab_pin.sym} 1420 900 0 0 {name=l120 lab=vdd}
T {subtractor output, matched} 1440 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 1100 0 0 {name=MQI1 L=2 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 1070 0 0 {name=l121 lab=xi}
C {lab_pin.sym} 1420 1130 0 0 {name=l122 lab=pb}
C {lab_pin.sym} 1380 1100 0 0 {name=l123 lab=pc}
C {lab_pin.sym} 1420 1100 0 0 {name=l124 lab=xi}
T {wide-swing cascode, body on source in its own well, V_SD of MPI set by RB} 1440 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 1300 0 0 {name=MQO1 L=2 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 1270 0 0 {name=l125 lab=xo}
C {lab_pin.sym} 1420 1330 0 0 {name=l126 lab=out}
C {lab_pin.sym} 1380 1300 0 0 {name=l127 lab=pc}
C {lab_pin.sym} 1420 1300 0 0 {name=l128 lab=xo}
T {output cascode, matched to MQI} 1440 1280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 700 0 0 {name=MPI2 L=3.16 W=12.65 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 670 0 0 {name=l129 lab=spi}
C {lab_pin.sym} 1620 730 0 0 {name=l130 lab=xi}
C {lab_pin.sym} 1580 700 0 0 {name=l131 lab=pb}
C {lab_pin.sym} 1620 700 0 0 {name=l132 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 900 0 0 {name=MPO2 L=3.16 W=12.65 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 870 0 0 {name=l133 lab=spo}
C {lab_pin.sym} 1620 930 0 0 {name=l134 lab=xo}
C {lab_pin.sym} 1580 900 0 0 {name=l135 lab=pb}
C {lab_pin.sym} 1620 900 0 0 {name=l136 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 1100 0 0 {name=MQI2 L=2 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 1070 0 0 {name=l137 lab=xi}
C {lab_pin.sym} 1620 1130 0 0 {name=l138 lab=pb}
C {lab_pin.sym} 1580 1100 0 0 {name=l139 lab=pc}
C {lab_pin.sym} 1620 1100 0 0 {name=l140 lab=xi}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 1300 0 0 {name=MQO2 L=2 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 1270 0 0 {name=l141 lab=xo}
C {lab_pin.sym} 1620 1330 0 0 {name=l142 lab=out}
C {lab_pin.sym} 1580 1300 0 0 {name=l143 lab=pc}
C {lab_pin.sym} 1620 1300 0 0 {name=l144 lab=xo}
C {sky130_fd_pr/res_high_po.sym} 1900 700 0 0 {name=RPI W=0.69 L=83.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1900 670 0 0 {name=l145 lab=vdd}
C {lab_pin.sym} 1900 730 0 0 {name=l146 lab=spi}
C {lab_pin.sym} 1880 700 0 0 {name=l147 lab=vss}
T {40 kohm, 0.16 V, lowers PMOS noise, kit width 0.69} 1940 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1900 900 0 0 {name=RPO W=0.69 L=83.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1900 870 0 0 {name=l148 lab=vdd}
C {lab_pin.sym} 1900 930 0 0 {name=l149 lab=spo}
C {lab_pin.sym} 1880 900 0 0 {name=l150 lab=vss}
T {matched to RPI} 1940 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1900 1100 0 0 {name=RB W=0.69 L=83.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1900 1070 0 0 {name=l151 lab=pb}
C {lab_pin.sym} 1900 1130 0 0 {name=l152 lab=pc}
C {lab_pin.sym} 1880 1100 0 0 {name=l153 lab=vss}
T {40 kohm, same bar as RPI, cascode gates 0.17 V below pb} 1940 1080 0 0 0.2 0.2 {}
