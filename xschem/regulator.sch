v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------\nregulator.sch: 1.2 V ring-rail regulator\n----------------------------------------------------------------} -400 -1200 0 0 0.4 0.4 {}
N -420 -720 -280 -720 {lab=VDD}
N -280 -670 -280 -720 {lab=VDD}
N -280 -720 -80 -720 {lab=VDD}
N -80 -670 -80 -720 {lab=VDD}
N -80 -720 160 -720 {lab=VDD}
N 160 -670 160 -720 {lab=VDD}
N -420 -580 -280 -580 {lab=IREG}
N -280 -610 -280 -580 {lab=IREG}
N -280 -580 -120 -580 {lab=IREG}
N -120 -640 -120 -580 {lab=IREG}
N -120 -580 -80 -580 {lab=IREG}
N -80 -610 -80 -580 {lab=IREG}
N -80 -580 120 -580 {lab=IREG}
N 120 -640 120 -580 {lab=IREG}
N 160 -610 160 -520 {lab=TAIL}
N 80 -470 80 -520 {lab=TAIL}
N 80 -520 160 -520 {lab=TAIL}
N 160 -520 260 -520 {lab=TAIL}
N 260 -470 260 -520 {lab=TAIL}
N 180 -440 220 -440 {lab=VREF}
N 80 -410 80 -360 {lab=MIRR}
N 80 -360 80 -330 {lab=MIRR}
N 80 -360 0 -360 {lab=MIRR}
N 0 -360 0 -300 {lab=MIRR}
N 0 -300 40 -300 {lab=MIRR}
N 0 -300 0 -240 {lab=MIRR}
N 0 -240 0 -180 {lab=MIRR}
N 0 -180 40 -180 {lab=MIRR}
N 0 -240 200 -240 {lab=MIRR}
N 200 -240 200 -300 {lab=MIRR}
N 200 -300 220 -300 {lab=MIRR}
N 200 -240 200 -180 {lab=MIRR}
N 200 -180 220 -180 {lab=MIRR}
N 80 -270 80 -210 {lab=MIDD}
N 260 -270 260 -210 {lab=MIDO}
N 80 -150 80 -120 {lab=MSRC}
N 80 -120 260 -120 {lab=MSRC}
N 260 -150 260 -120 {lab=MSRC}
N 260 -120 260 -90 {lab=MSRC}
N 160 -720 580 -720 {lab=VDD}
N 580 -670 580 -720 {lab=VDD}
N 580 -720 820 -720 {lab=VDD}
N 820 -670 820 -720 {lab=VDD}
N 260 -410 260 -380 {lab=GATE}
N 260 -380 260 -330 {lab=GATE}
N 260 -380 580 -380 {lab=GATE}
N 580 -610 580 -380 {lab=GATE}
N 580 -380 700 -380 {lab=GATE}
N 700 -380 760 -380 {lab=GATE}
N 780 -640 760 -640 {lab=GATE}
N 760 -640 760 -380 {lab=GATE}
N 700 -380 700 -350 {lab=GATE}
N 820 -610 820 -560 {lab=VRAIL}
N 820 -560 900 -560 {lab=VRAIL}
N 700 -290 700 -250 {lab=VRAIL}
N 700 -250 900 -250 {lab=VRAIL}
N 900 -250 900 -560 {lab=VRAIL}
N 900 -560 1000 -560 {lab=VRAIL}
N 1000 -470 1000 -560 {lab=VRAIL}
N 1000 -410 1000 -380 {lab=FB}
N 1000 -560 1120 -560 {lab=VRAIL}
N 1120 -470 1120 -560 {lab=VRAIL}
N 1120 -560 1240 -560 {lab=VRAIL}
N 1240 -470 1240 -560 {lab=VRAIL}
N 1240 -560 1520 -560 {lab=VRAIL}
N 1400 -470 1400 -500 {}
N 1400 -410 1400 -380 {}
N 1400 -310 1400 -340 {}
N 1400 -250 1400 -220 {}
N 1520 -150 1520 -180 {lab=FOOT}
N -400 170 -400 140 {}
N -200 170 -200 140 {}
N 0 170 0 140 {}
N 200 170 200 140 {}
N 400 170 400 140 {}
C {iopin.sym} -420 -720 0 0 {name=p1 lab=VDD}
C {iopin.sym} -420 -760 0 0 {name=p2 lab=VSS}
C {ipin.sym} 180 -440 0 0 {name=p14 lab=VREF}
C {ipin.sym} -420 -800 0 0 {name=p4 lab=RUN}
C {ipin.sym} -420 -840 0 0 {name=p5 lab=RUNB}
C {iopin.sym} -420 -580 0 0 {name=p3 lab=IREG}
C {iopin.sym} 1520 -560 0 0 {name=p35 lab=VRAIL}
T {OTA bias and tail} -320 -900 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} -300 -640 0 0 {name=MOFFB L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 -640 0 1 {name=l6 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -320 -640 0 0 {name=l7 sig_type=std_logic lab=RUN}
T {holds IREG at VDD\nwhile RUN is low} -420 -540 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -100 -640 0 0 {name=MBIAS L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -80 -640 0 1 {name=l8 sig_type=std_logic lab=VDD}
T {IREG diode; lvt, W/L 1\nin weak inversion} -90 -540 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 140 -640 0 0 {name=MTAIL L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 160 -640 0 1 {name=l9 sig_type=std_logic lab=VDD}
T {tail 1:1 with the diode, 0.2 uA;\nwide, so VDSAT stays near 0.1 V\nunder the 1.5 V tail at ss_cold} 180 -700 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 60 -440 0 0 {name=MINP L=20 W=0.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 80 -440 0 1 {name=l10 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 240 -440 0 0 {name=MINN L=20 W=0.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 260 -440 0 1 {name=l11 sig_type=std_logic lab=VDD}
T {input pair, lvt so the tail keeps drain room at ss_cold, 1.62 V.\nNarrow and long: the overdrive lifts the tail and so the output\nceiling at ff_hot, L=20 for output resistance. Body at VDD} 320 -500 0 0 0.25 0.25 {}
C {lab_wire.sym} 200 -520 0 0 {name=w12 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 40 -440 0 0 {name=l13 sig_type=std_logic lab=FB}
C {sky130_fd_pr/nfet_01v8.sym} 60 -300 0 0 {name=MLOADD L=10 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 -300 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 60 -180 0 0 {name=MLOADD2 L=10 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 -180 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 240 -300 0 0 {name=MLOAD L=10 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 260 -300 0 1 {name=l17 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 240 -180 0 0 {name=MLOAD2 L=10 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 260 -180 0 1 {name=l18 sig_type=std_logic lab=VSS}
T {mirror load, two L=10 devices in series a side: OTA gain\nabove 50 dB at ss_cold, and the mirror pole well above the\nloop crossing} 320 -260 0 0 0.25 0.25 {}
C {lab_wire.sym} 40 -360 0 0 {name=w19 sig_type=std_logic lab=MIRR}
C {lab_wire.sym} 80 -260 0 0 {name=w20 sig_type=std_logic lab=MIDD}
C {lab_wire.sym} 260 -240 0 0 {name=w21 sig_type=std_logic lab=MIDO}
C {sky130_fd_pr/nfet_01v8.sym} 240 -60 0 0 {name=MCUT L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 260 -60 0 1 {name=l22 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 -60 0 0 {name=l23 sig_type=std_logic lab=RUN}
C {lab_pin.sym} 260 -30 0 0 {name=l24 sig_type=std_logic lab=VSS}
T {opens the mirror while RUN is low} 320 -80 0 0 0.25 0.25 {}
C {lab_wire.sym} 160 -120 0 0 {name=w25 sig_type=std_logic lab=MSRC}
T {Pass device and compensation} 560 -900 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 -640 0 0 {name=MOFFP L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -160 -400 0 0 {name=MOFFM L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -140 -430 0 1 {name=l65 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -140 -400 0 1 {name=l66 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -180 -400 0 0 {name=l67 sig_type=std_logic lab=RUN}
N -140 -370 -140 -360 {lab=MIRR}
N -140 -360 0 -360 {lab=MIRR}
T {MOFFM holds the OTA mirror at\nVDD while RUN is low, so the OTA\nturns the pass device on as\nsoon as EN rises; W=1 L=0.5 as\nMOFFP, a switch off while RUN\nis high} -420 -340 0 0 0.25 0.25 {}
C {lab_pin.sym} 580 -640 0 1 {name=l26 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 540 -640 0 0 {name=l27 sig_type=std_logic lab=RUN}
T {pass off while\nRUN is low} 480 -760 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -640 0 0 {name=MPASS L=2 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -640 0 1 {name=l28 sig_type=std_logic lab=VDD}
T {W/L 1.25: gate near 0.23 V at ss_cold, 1.62 V, 3 uA and near\n0.92 V at ff_hot, 1.98 V, no load, the OTA ceiling there;\ndrain margin above 0.15 V at ss_cold} 860 -760 0 0 0.25 0.25 {}
C {lab_wire.sym} 640 -380 0 0 {name=w29 sig_type=std_logic lab=GATE}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 -320 0 0 {name=CMILLER model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
T {Miller capacitor, about 0.1 pF: crossing near 0.3 to\n0.5 MHz with the 1.8 pF rail and phase margin above 50\ndegrees, so the rail settles within a few us of RUN} 730 -345 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 -440 0 0 {name=CFF model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
T {feed-forward\nacross the\nupper leg} 1020 -400 0 0 0.25 0.25 {}
C {lab_wire.sym} 1000 -390 0 0 {name=w30 sig_type=std_logic lab=FB}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1120 -440 0 0 {name=CRAIL model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
T {rail, 1.8 pF} 1140 -400 0 0 0.25 0.25 {}
C {lab_pin.sym} 1120 -410 0 0 {name=l31 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1220 -440 0 0 {name=MDISCH L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1240 -440 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1200 -440 0 0 {name=l33 sig_type=std_logic lab=RUNB}
C {lab_pin.sym} 1240 -410 0 0 {name=l34 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 1300 -560 0 0 {name=w36 sig_type=std_logic lab=VRAIL}
T {Feedback divider, 14 over 10 segments: 1.2 V for 0.5 V} 1340 -660 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 1400 -440 0 0 {name=RUP[13:0] W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1380 -440 0 0 {name=l37 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 1400 -500 0 0 {name=w38 sig_type=std_logic lab=VRAIL,U[13:1]}
C {lab_wire.sym} 1400 -380 0 0 {name=w39 sig_type=std_logic lab=U[13:1],FB}
C {sky130_fd_pr/res_high_po.sym} 1400 -280 0 0 {name=RLO[9:0] W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1380 -280 0 0 {name=l40 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 1400 -340 0 0 {name=w41 sig_type=std_logic lab=FB,L[9:1]}
C {lab_wire.sym} 1400 -220 0 0 {name=w42 sig_type=std_logic lab=L[9:1],FOOT}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -120 0 0 {name=MFOOT L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -120 0 1 {name=l51 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1480 -120 0 0 {name=l52 sig_type=std_logic lab=RUN}
C {lab_pin.sym} 1520 -90 0 0 {name=l53 sig_type=std_logic lab=VSS}
T {opens the divider\nwhile RUN is low} 1560 -140 0 0 0.25 0.25 {}
C {lab_wire.sym} 1520 -180 0 0 {name=w54 sig_type=std_logic lab=FOOT}
T {Wire loads} -420 80 0 0 0.4 0.4 {}
C {capa.sym} -400 200 0 0 {name=CW1[21:0] m=1 value=1f footprint=1206 device="wire load"}
C {lab_wire.sym} -400 170 0 0 {name=w55 sig_type=std_logic lab=U[13:1],L[9:1]}
C {lab_pin.sym} -400 230 0 0 {name=l56 sig_type=std_logic lab=VSS}
C {capa.sym} -200 200 0 0 {name=CW2 m=1 value=1f footprint=1206 device="wire load"}
C {lab_wire.sym} -200 170 0 0 {name=w57 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} -200 230 0 0 {name=l58 sig_type=std_logic lab=VSS}
C {capa.sym} 0 200 0 0 {name=CW3[5:0] m=1 value=2f footprint=1206 device="wire load"}
C {lab_wire.sym} 0 170 0 0 {name=w59 sig_type=std_logic lab=IREG,MIRR,MSRC,FOOT,RUNB,VREF}
C {lab_pin.sym} 0 230 0 0 {name=l60 sig_type=std_logic lab=VSS}
C {capa.sym} 200 200 0 0 {name=CW4[2:0] m=1 value=3f footprint=1206 device="wire load"}
C {lab_wire.sym} 200 170 0 0 {name=w61 sig_type=std_logic lab=FB,GATE,RUN}
C {lab_pin.sym} 200 230 0 0 {name=l62 sig_type=std_logic lab=VSS}
C {capa.sym} 400 200 0 0 {name=CW5 m=1 value=5f footprint=1206 device="wire load"}
C {lab_wire.sym} 400 170 0 0 {name=w63 sig_type=std_logic lab=VRAIL}
C {lab_pin.sym} 400 230 0 0 {name=l64 sig_type=std_logic lab=VSS}
