v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
ctat.sch: replica-biased strong-inversion CTAT current
------------------------------------------------------------} -400 -700 0 0 0.4 0.4 {}
C {iopin.sym} -400 -400 0 0 {name=p_VDD lab=VDD}
C {iopin.sym} -240 -400 0 0 {name=p_VSS lab=VSS}
C {ipin.sym} -80 -400 0 0 {name=p_RUN lab=RUN}
C {ipin.sym} 80 -400 0 0 {name=p_VTAP lab=VTAP}
C {ipin.sym} 240 -400 0 0 {name=p_IREP lab=IREP}
C {opin.sym} 400 -400 0 0 {name=p_ICTAT lab=ICTAT}
T {Replica. Its source sits on VTAP, so the main gate is VTAP plus one replica VGS} -40 -200 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MR0 L=20 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=IREP}
C {lab_pin.sym} 20 30 0 0 {name=l2 sig_type=std_logic lab=VTAP}
C {lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=IREP}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VSS}
T {replica units, same W and L as the main units} -40 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 0 0 0 {name=MR1 L=20 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 -30 0 0 {name=l5 sig_type=std_logic lab=IREP}
C {lab_pin.sym} 280 30 0 0 {name=l6 sig_type=std_logic lab=VTAP}
C {lab_pin.sym} 240 0 0 0 {name=l7 sig_type=std_logic lab=IREP}
C {lab_pin.sym} 280 0 0 0 {name=l8 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 520 0 0 0 {name=MR2 L=20 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 -30 0 0 {name=l9 sig_type=std_logic lab=IREP}
C {lab_pin.sym} 540 30 0 0 {name=l10 sig_type=std_logic lab=VTAP}
C {lab_pin.sym} 500 0 0 0 {name=l11 sig_type=std_logic lab=IREP}
C {lab_pin.sym} 540 0 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 780 0 0 0 {name=MR3 L=20 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=l13 sig_type=std_logic lab=IREP}
C {lab_pin.sym} 800 30 0 0 {name=l14 sig_type=std_logic lab=VTAP}
C {lab_pin.sym} 760 0 0 0 {name=l15 sig_type=std_logic lab=IREP}
C {lab_pin.sym} 800 0 0 0 {name=l16 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1040 0 0 0 {name=MR4 L=20 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 0 {name=l17 sig_type=std_logic lab=IREP}
C {lab_pin.sym} 1060 30 0 0 {name=l18 sig_type=std_logic lab=VTAP}
C {lab_pin.sym} 1020 0 0 0 {name=l19 sig_type=std_logic lab=IREP}
C {lab_pin.sym} 1060 0 0 0 {name=l20 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1300 0 0 0 {name=MR5 L=20 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 0 {name=l21 sig_type=std_logic lab=IREP}
C {lab_pin.sym} 1320 30 0 0 {name=l22 sig_type=std_logic lab=VTAP}
C {lab_pin.sym} 1280 0 0 0 {name=l23 sig_type=std_logic lab=IREP}
C {lab_pin.sym} 1320 0 0 0 {name=l24 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1560 0 0 0 {name=MR6 L=20 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 -30 0 0 {name=l25 sig_type=std_logic lab=IREP}
C {lab_pin.sym} 1580 30 0 0 {name=l26 sig_type=std_logic lab=VTAP}
C {lab_pin.sym} 1540 0 0 0 {name=l27 sig_type=std_logic lab=IREP}
C {lab_pin.sym} 1580 0 0 0 {name=l28 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1820 0 0 0 {name=MR7 L=20 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1840 -30 0 0 {name=l29 sig_type=std_logic lab=IREP}
C {lab_pin.sym} 1840 30 0 0 {name=l30 sig_type=std_logic lab=VTAP}
C {lab_pin.sym} 1800 0 0 0 {name=l31 sig_type=std_logic lab=IREP}
C {lab_pin.sym} 1840 0 0 0 {name=l32 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 260 0 0 {name=MM0 L=20 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l33 sig_type=std_logic lab=ym}
C {lab_pin.sym} 20 290 0 0 {name=l34 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 260 0 0 {name=l35 sig_type=std_logic lab=IREP}
C {lab_pin.sym} 20 260 0 0 {name=l36 sig_type=std_logic lab=VSS}
T {main units, strong inversion} -40 305 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 260 260 0 0 {name=MC L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 280 230 0 0 {name=l37 sig_type=std_logic lab=yc}
C {lab_pin.sym} 280 290 0 0 {name=l38 sig_type=std_logic lab=ym}
C {lab_pin.sym} 240 260 0 0 {name=l39 sig_type=std_logic lab=IREP}
C {lab_pin.sym} 280 260 0 0 {name=l40 sig_type=std_logic lab=VSS}
T {lvt cascode on the replica gate, holds the main drain near 0.5 V} 220 305 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 260 0 0 {name=MSW L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 230 0 0 {name=l41 sig_type=std_logic lab=ICTAT}
C {lab_pin.sym} 540 290 0 0 {name=l42 sig_type=std_logic lab=yc}
C {lab_pin.sym} 500 260 0 0 {name=l43 sig_type=std_logic lab=RUN}
C {lab_pin.sym} 540 260 0 0 {name=l44 sig_type=std_logic lab=VSS}
T {cuts ICTAT while RUN is low} 480 305 0 0 0.2 0.2 {}
T {wire load, 2 fF on every signal net} -40 800 0 0 0.3 0.3 {}
C {capa.sym} 0 920 0 0 {name=CW1 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 0 890 0 0 {name=l45 sig_type=std_logic lab=IREP}
C {lab_pin.sym} 0 950 0 0 {name=l46 sig_type=std_logic lab=VSS}
C {capa.sym} 120 920 0 0 {name=CW2 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 120 890 0 0 {name=l47 sig_type=std_logic lab=VTAP}
C {lab_pin.sym} 120 950 0 0 {name=l48 sig_type=std_logic lab=VSS}
C {capa.sym} 240 920 0 0 {name=CW3 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 240 890 0 0 {name=l49 sig_type=std_logic lab=ym}
C {lab_pin.sym} 240 950 0 0 {name=l50 sig_type=std_logic lab=VSS}
C {capa.sym} 360 920 0 0 {name=CW4 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 360 890 0 0 {name=l51 sig_type=std_logic lab=yc}
C {lab_pin.sym} 360 950 0 0 {name=l52 sig_type=std_logic lab=VSS}
C {capa.sym} 480 920 0 0 {name=CW5 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 480 890 0 0 {name=l53 sig_type=std_logic lab=ICTAT}
C {lab_pin.sym} 480 950 0 0 {name=l54 sig_type=std_logic lab=VSS}
C {capa.sym} 600 920 0 0 {name=CW6 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 600 890 0 0 {name=l55 sig_type=std_logic lab=RUN}
C {lab_pin.sym} 600 950 0 0 {name=l56 sig_type=std_logic lab=VSS}
