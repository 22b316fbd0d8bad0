v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
ctat.sch: replica-biased strong-inversion CTAT current
------------------------------------------------------------} -400 -1000 0 0 0.4 0.4 {}
C {ipin.sym} -400 -600 0 0 {name=p1 lab=VRAIL}
C {iopin.sym} -400 -560 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -520 0 0 {name=p3 lab=RUN}
C {opin.sym} -400 -480 0 0 {name=p4 lab=ICTAT}
C {sky130_fd_pr/res_high_po.sym} 0 -300 0 0 {name=RT[7:0] W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -330 0 1 {name=l5 sig_type=std_logic lab=VRAIL,rt[6:0]}
C {lab_pin.sym} 0 -270 0 1 {name=l6 sig_type=std_logic lab=rt[6:0],ng}
C {lab_pin.sym} -20 -300 0 0 {name=l7 sig_type=std_logic lab=VSS}
T {upper string, 8 units of 148 kOhm} -60 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 180 -150 0 0 {name=MR L=20 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 200 -150 0 1 {name=l8 sig_type=std_logic lab=VSS}
N 200 -180 200 -220 {}
N 200 -220 400 -220 {}
C {lab_wire.sym} 260 -220 0 0 {name=l9 sig_type=std_logic lab=ng}
N 160 -150 140 -150 {}
N 140 -150 140 -200 {}
N 140 -200 200 -200 {}
T {replica, same unit as the main device: its VGS puts} 60 -110 0 0 0.2 0.2 {}
T {the main gate one threshold above the string tap} 60 -95 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 60 0 0 {name=RB[6:0] W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
N 200 -120 200 -60 {}
C {lab_wire.sym} 200 -70 0 0 {name=l10 sig_type=std_logic lab=nsh}
C {lab_pin.sym} 200 30 0 1 {name=l11 sig_type=std_logic lab=nsh,rb[5:0]}
C {lab_pin.sym} 200 90 0 1 {name=l12 sig_type=std_logic lab=rb[5:0],VSS}
C {lab_pin.sym} 180 60 0 0 {name=l13 sig_type=std_logic lab=VSS}
T {lower string, 7 units: the replica carries the whole} 100 110 0 0 0.2 0.2 {}
T {string current, so no other branch loads the tap} 100 125 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 0 0 0 {name=MM L=20 W=1 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 30 0 1 {name=l14 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 480 0 0 1 {name=l15 sig_type=std_logic lab=VSS}
T {CTAT device, 2 units at a fixed overdrive} 430 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 460 -120 0 0 {name=MC L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 480 -120 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {lvt cascode holds the main drain near 0.5 V} 520 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 -240 0 0 {name=MSW L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 -240 0 1 {name=l17 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 480 -270 0 1 {name=l18 sig_type=std_logic lab=ICTAT}
C {lab_pin.sym} 440 -240 0 0 {name=l19 sig_type=std_logic lab=RUN}
T {cuts ICTAT while RUN is low} 520 -250 0 0 0.2 0.2 {}
N 480 -90 480 -30 {}
C {lab_wire.sym} 480 -45 0 0 {name=l20 sig_type=std_logic lab=ym}
N 480 -210 480 -150 {}
C {lab_wire.sym} 480 -195 0 0 {name=l21 sig_type=std_logic lab=yc}
N 400 -220 400 0 {}
N 400 0 440 0 {}
N 400 -120 440 -120 {}
T {wire loads} 640 -420 0 0 0.25 0.25 {}
C {capa.sym} 300 -160 0 0 {name=CW1 m=1 value=2f footprint=1206 device="wire load"}
N 300 -190 300 -220 {}
C {lab_pin.sym} 300 -130 0 0 {name=l22 sig_type=std_logic lab=VSS}
C {capa.sym} 280 -50 0 0 {name=CW2 m=1 value=2f footprint=1206 device="wire load"}
N 200 -80 280 -80 {}
C {lab_pin.sym} 280 -20 0 0 {name=l23 sig_type=std_logic lab=VSS}
C {capa.sym} 600 -30 0 0 {name=CW3 m=1 value=2f footprint=1206 device="wire load"}
N 480 -60 600 -60 {}
C {lab_pin.sym} 600 0 0 0 {name=l24 sig_type=std_logic lab=VSS}
C {capa.sym} 600 -150 0 0 {name=CW4 m=1 value=2f footprint=1206 device="wire load"}
N 480 -180 600 -180 {}
C {lab_pin.sym} 600 -120 0 0 {name=l25 sig_type=std_logic lab=VSS}
C {capa.sym} 700 -360 0 0 {name=CW5 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 700 -390 0 0 {name=l26 sig_type=std_logic lab=ICTAT}
C {lab_pin.sym} 700 -330 0 0 {name=l27 sig_type=std_logic lab=VSS}
C {capa.sym} 820 -360 0 0 {name=CW6 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 820 -390 0 0 {name=l28 sig_type=std_logic lab=VRAIL}
C {lab_pin.sym} 820 -330 0 0 {name=l29 sig_type=std_logic lab=VSS}
C {capa.sym} 940 -360 0 0 {name=CW7 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 940 -390 0 0 {name=l30 sig_type=std_logic lab=RUN}
C {lab_pin.sym} 940 -330 0 0 {name=l31 sig_type=std_logic lab=VSS}
