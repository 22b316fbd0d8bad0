v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------\nregulator.sch: 1.2 V ring-rail regulator\n----------------------------------------------------------------} -400 -1000 0 0 0.4 0.4 {}
C {iopin.sym} -400 -800 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -760 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -720 0 0 {name=p3 lab=VREF}
C {ipin.sym} -400 -680 0 0 {name=p4 lab=RUN}
C {ipin.sym} -400 -640 0 0 {name=p5 lab=RUNB}
C {iopin.sym} -400 -600 0 0 {name=p6 lab=IREG}
C {iopin.sym} -400 -560 0 0 {name=p7 lab=VRAIL}
C {iopin.sym} -400 -520 0 0 {name=p8 lab=VTAP}
T {OTA bias and tail} 0 -900 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -800 0 0 {name=MBIAS L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=pfet_01v8_lvt}
C {lab_pin.sym} 20 -830 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 20 -770 0 1 {name=l2 lab=IREG}
C {lab_pin.sym} -20 -800 0 0 {name=l3 lab=IREG}
C {lab_pin.sym} 20 -800 0 1 {name=l4 lab=VDD}
T {IREG diode; lvt and W/L 0.5 keep the tail in weak\ninversion (VDSAT near 0.1 V), as its drain sits\nonly 0.24 V below VDD at ss_cold, 1.62 V} 60 -820 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -800 0 0 {name=MTAIL L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=pfet_01v8_lvt}
C {lab_pin.sym} 420 -830 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 420 -770 0 1 {name=l6 lab=TAIL}
C {lab_pin.sym} 380 -800 0 0 {name=l7 lab=IREG}
C {lab_pin.sym} 420 -800 0 1 {name=l8 lab=VDD}
T {tail 1:1 with the diode, 0.2 uA} 460 -820 0 0 0.25 0.25 {}
T {Input pair and mirror load} 0 -650 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -550 0 0 {name=MINP L=10 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=pfet_01v8_lvt}
C {lab_pin.sym} 20 -580 0 1 {name=l9 lab=TAIL}
C {lab_pin.sym} 20 -520 0 1 {name=l10 lab=MIRR}
C {lab_pin.sym} -20 -550 0 0 {name=l11 lab=FB}
C {lab_pin.sym} 20 -550 0 1 {name=l12 lab=VDD}
T {feedback input; narrow and long so the pair runs\nin moderate inversion: lower gm means\nless Miller capacitance and faster slew.\nBody at VDD lifts the tail node and the\noutput ceiling at ff_hot, 1.98 V} 60 -570 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -550 0 0 {name=MINN L=10 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=pfet_01v8_lvt}
C {lab_pin.sym} 420 -580 0 1 {name=l13 lab=TAIL}
C {lab_pin.sym} 420 -520 0 1 {name=l14 lab=GATE}
C {lab_pin.sym} 380 -550 0 0 {name=l15 lab=VREF}
C {lab_pin.sym} 420 -550 0 1 {name=l16 lab=VDD}
T {reference input, matches MINP} 460 -570 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -350 0 0 {name=MLOADD L=12 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=nfet_01v8}
C {lab_pin.sym} 20 -380 0 1 {name=l17 lab=MIRR}
C {lab_pin.sym} 20 -320 0 1 {name=l18 lab=MSRC}
C {lab_pin.sym} -20 -350 0 0 {name=l19 lab=MIRR}
C {lab_pin.sym} 20 -350 0 1 {name=l20 lab=VSS}
T {mirror diode; L=12 for output resistance, which\nsets the supply rejection of the 5T stage} 60 -370 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -350 0 0 {name=MLOAD L=12 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=nfet_01v8}
C {lab_pin.sym} 420 -380 0 1 {name=l21 lab=GATE}
C {lab_pin.sym} 420 -320 0 1 {name=l22 lab=MSRC}
C {lab_pin.sym} 380 -350 0 0 {name=l23 lab=MIRR}
C {lab_pin.sym} 420 -350 0 1 {name=l24 lab=VSS}
T {mirror output, matches MLOADD} 460 -370 0 0 0.25 0.25 {}
T {Pass device and compensation} 900 -900 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -800 0 0 {name=MPASS L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=pfet_01v8}
C {lab_pin.sym} 920 -830 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} 920 -770 0 1 {name=l26 lab=VRAIL}
C {lab_pin.sym} 880 -800 0 0 {name=l27 lab=GATE}
C {lab_pin.sym} 920 -800 0 1 {name=l28 lab=VDD}
T {W/L 1 puts the gate near 0.2 V at ss_cold, 3.5 uA, 1.62 V\nand near 1.0 V at ff_hot, 0.5 uA, 1.98 V. The upper end is\nabove the OTA ceiling, so gain drops there at no load} 960 -820 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 -600 0 0 {name=CMILLER model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {lab_pin.sym} 900 -630 0 1 {name=l29 lab=GATE}
C {lab_pin.sym} 900 -570 0 1 {name=l30 lab=VRAIL}
T {Miller capacitor, about 0.25 pF; keeps the unity-gain\nfrequency under the rail pole gm/CL at 0.5 uA, and\nsmall enough that the 0.2 uA tail slews the rail in 2 us} 960 -620 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 -400 0 0 {name=CFF model=cap_mim_m3_1 W=15.0 L=15.0 MF=1 spiceprefix=X}
C {lab_pin.sym} 1300 -430 0 1 {name=l31 lab=VRAIL}
C {lab_pin.sym} 1300 -370 0 1 {name=l32 lab=FB}
T {feed-forward, about 0.5 pF across the upper leg;\nits zero near 150 kHz adds phase at crossover and\nremoves the start-up overshoot} 1360 -420 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 -400 0 0 {name=CRAIL model=cap_mim_m3_1 W=70 L=70 MF=1 spiceprefix=X}
C {lab_pin.sym} 900 -430 0 1 {name=l33 lab=VRAIL}
C {lab_pin.sym} 900 -370 0 1 {name=l34 lab=VSS}
T {rail capacitor, about 10 pF} 960 -420 0 0 0.25 0.25 {}
T {Feedback divider, 24 unit segments} 0 -150 0 0 0.4 0.4 {}
T {VRAIL-FB 14, FB-foot 10 give 1.2 V for 0.5 V} 0 -110 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=RDIV1 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -30 0 1 {name=l35 lab=VRAIL}
C {lab_pin.sym} 0 30 0 1 {name=l36 lab=D1}
C {lab_pin.sym} -20 0 0 0 {name=l37 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 120 0 0 0 {name=RDIV2 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 120 -30 0 1 {name=l38 lab=D1}
C {lab_pin.sym} 120 30 0 1 {name=l39 lab=D2}
C {lab_pin.sym} 100 0 0 0 {name=l40 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 240 0 0 0 {name=RDIV3 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 240 -30 0 1 {name=l41 lab=D2}
C {lab_pin.sym} 240 30 0 1 {name=l42 lab=D3}
C {lab_pin.sym} 220 0 0 0 {name=l43 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 360 0 0 0 {name=RDIV4 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 360 -30 0 1 {name=l44 lab=D3}
C {lab_pin.sym} 360 30 0 1 {name=l45 lab=D4}
C {lab_pin.sym} 340 0 0 0 {name=l46 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 480 0 0 0 {name=RDIV5 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 480 -30 0 1 {name=l47 lab=D4}
C {lab_pin.sym} 480 30 0 1 {name=l48 lab=D5}
C {lab_pin.sym} 460 0 0 0 {name=l49 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 600 0 0 0 {name=RDIV6 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 -30 0 1 {name=l50 lab=D5}
C {lab_pin.sym} 600 30 0 1 {name=l51 lab=D6}
C {lab_pin.sym} 580 0 0 0 {name=l52 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 720 0 0 0 {name=RDIV7 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 720 -30 0 1 {name=l53 lab=D6}
C {lab_pin.sym} 720 30 0 1 {name=l54 lab=D7}
C {lab_pin.sym} 700 0 0 0 {name=l55 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 840 0 0 0 {name=RDIV8 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 840 -30 0 1 {name=l56 lab=D7}
C {lab_pin.sym} 840 30 0 1 {name=l57 lab=D8}
C {lab_pin.sym} 820 0 0 0 {name=l58 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 960 0 0 0 {name=RDIV9 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 960 -30 0 1 {name=l59 lab=D8}
C {lab_pin.sym} 960 30 0 1 {name=l60 lab=D9}
C {lab_pin.sym} 940 0 0 0 {name=l61 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1080 0 0 0 {name=RDIV10 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1080 -30 0 1 {name=l62 lab=D9}
C {lab_pin.sym} 1080 30 0 1 {name=l63 lab=D10}
C {lab_pin.sym} 1060 0 0 0 {name=l64 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1200 0 0 0 {name=RDIV11 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 -30 0 1 {name=l65 lab=D10}
C {lab_pin.sym} 1200 30 0 1 {name=l66 lab=D11}
C {lab_pin.sym} 1180 0 0 0 {name=l67 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1320 0 0 0 {name=RDIV12 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1320 -30 0 1 {name=l68 lab=D11}
C {lab_pin.sym} 1320 30 0 1 {name=l69 lab=D12}
C {lab_pin.sym} 1300 0 0 0 {name=l70 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 120 0 0 {name=RDIV13 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 90 0 1 {name=l71 lab=D12}
C {lab_pin.sym} 0 150 0 1 {name=l72 lab=D13}
C {lab_pin.sym} -20 120 0 0 {name=l73 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 120 120 0 0 {name=RDIV14 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 120 90 0 1 {name=l74 lab=D13}
C {lab_pin.sym} 120 150 0 1 {name=l75 lab=FB}
C {lab_pin.sym} 100 120 0 0 {name=l76 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 240 120 0 0 {name=RDIV15 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 240 90 0 1 {name=l77 lab=FB}
C {lab_pin.sym} 240 150 0 1 {name=l78 lab=D15}
C {lab_pin.sym} 220 120 0 0 {name=l79 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 360 120 0 0 {name=RDIV16 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 360 90 0 1 {name=l80 lab=D15}
C {lab_pin.sym} 360 150 0 1 {name=l81 lab=D16}
C {lab_pin.sym} 340 120 0 0 {name=l82 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 480 120 0 0 {name=RDIV17 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 480 90 0 1 {name=l83 lab=D16}
C {lab_pin.sym} 480 150 0 1 {name=l84 lab=D17}
C {lab_pin.sym} 460 120 0 0 {name=l85 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 600 120 0 0 {name=RDIV18 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 90 0 1 {name=l86 lab=D17}
C {lab_pin.sym} 600 150 0 1 {name=l87 lab=D18}
C {lab_pin.sym} 580 120 0 0 {name=l88 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 720 120 0 0 {name=RDIV19 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 720 90 0 1 {name=l89 lab=D18}
C {lab_pin.sym} 720 150 0 1 {name=l90 lab=D19}
C {lab_pin.sym} 700 120 0 0 {name=l91 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 840 120 0 0 {name=RDIV20 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 840 90 0 1 {name=l92 lab=D19}
C {lab_pin.sym} 840 150 0 1 {name=l93 lab=D20}
C {lab_pin.sym} 820 120 0 0 {name=l94 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 960 120 0 0 {name=RDIV21 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 960 90 0 1 {name=l95 lab=D20}
C {lab_pin.sym} 960 150 0 1 {name=l96 lab=D21}
C {lab_pin.sym} 940 120 0 0 {name=l97 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1080 120 0 0 {name=RDIV22 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1080 90 0 1 {name=l98 lab=D21}
C {lab_pin.sym} 1080 150 0 1 {name=l99 lab=D22}
C {lab_pin.sym} 1060 120 0 0 {name=l100 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1200 120 0 0 {name=RDIV23 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 90 0 1 {name=l101 lab=D22}
C {lab_pin.sym} 1200 150 0 1 {name=l102 lab=D23}
C {lab_pin.sym} 1180 120 0 0 {name=l103 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1320 120 0 0 {name=RDIV24 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1320 90 0 1 {name=l104 lab=D23}
C {lab_pin.sym} 1320 150 0 1 {name=l105 lab=FOOT}
C {lab_pin.sym} 1300 120 0 0 {name=l106 lab=VSS}
T {Overdrive tap, 20 unit segments} 1600 -150 0 0 0.4 0.4 {}
T {A string of its own, so that the replica current that the ctat block returns\ninto VTAP cannot move the feedback tap. VRAIL-VTAP 17, VTAP-foot 3: 0.18 V open,\n0.26 Mohm behind it, about 0.23 V with 0.21 uA returned. The tap sets\nthe CTAT overdrive, and with it the CTAT share of the sum} 1600 -110 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 1600 0 0 0 {name=RTAP1 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 -30 0 1 {name=l107 lab=VRAIL}
C {lab_pin.sym} 1600 30 0 1 {name=l108 lab=T1}
C {lab_pin.sym} 1580 0 0 0 {name=l109 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1720 0 0 0 {name=RTAP2 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1720 -30 0 1 {name=l110 lab=T1}
C {lab_pin.sym} 1720 30 0 1 {name=l111 lab=T2}
C {lab_pin.sym} 1700 0 0 0 {name=l112 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1840 0 0 0 {name=RTAP3 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1840 -30 0 1 {name=l113 lab=T2}
C {lab_pin.sym} 1840 30 0 1 {name=l114 lab=T3}
C {lab_pin.sym} 1820 0 0 0 {name=l115 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1960 0 0 0 {name=RTAP4 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1960 -30 0 1 {name=l116 lab=T3}
C {lab_pin.sym} 1960 30 0 1 {name=l117 lab=T4}
C {lab_pin.sym} 1940 0 0 0 {name=l118 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2080 0 0 0 {name=RTAP5 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2080 -30 0 1 {name=l119 lab=T4}
C {lab_pin.sym} 2080 30 0 1 {name=l120 lab=T5}
C {lab_pin.sym} 2060 0 0 0 {name=l121 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2200 0 0 0 {name=RTAP6 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2200 -30 0 1 {name=l122 lab=T5}
C {lab_pin.sym} 2200 30 0 1 {name=l123 lab=T6}
C {lab_pin.sym} 2180 0 0 0 {name=l124 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2320 0 0 0 {name=RTAP7 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2320 -30 0 1 {name=l125 lab=T6}
C {lab_pin.sym} 2320 30 0 1 {name=l126 lab=T7}
C {lab_pin.sym} 2300 0 0 0 {name=l127 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2440 0 0 0 {name=RTAP8 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2440 -30 0 1 {name=l128 lab=T7}
C {lab_pin.sym} 2440 30 0 1 {name=l129 lab=T8}
C {lab_pin.sym} 2420 0 0 0 {name=l130 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2560 0 0 0 {name=RTAP9 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2560 -30 0 1 {name=l131 lab=T8}
C {lab_pin.sym} 2560 30 0 1 {name=l132 lab=T9}
C {lab_pin.sym} 2540 0 0 0 {name=l133 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2680 0 0 0 {name=RTAP10 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2680 -30 0 1 {name=l134 lab=T9}
C {lab_pin.sym} 2680 30 0 1 {name=l135 lab=T10}
C {lab_pin.sym} 2660 0 0 0 {name=l136 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1600 120 0 0 {name=RTAP11 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 90 0 1 {name=l137 lab=T10}
C {lab_pin.sym} 1600 150 0 1 {name=l138 lab=T11}
C {lab_pin.sym} 1580 120 0 0 {name=l139 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1720 120 0 0 {name=RTAP12 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1720 90 0 1 {name=l140 lab=T11}
C {lab_pin.sym} 1720 150 0 1 {name=l141 lab=T12}
C {lab_pin.sym} 1700 120 0 0 {name=l142 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1840 120 0 0 {name=RTAP13 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1840 90 0 1 {name=l143 lab=T12}
C {lab_pin.sym} 1840 150 0 1 {name=l144 lab=T13}
C {lab_pin.sym} 1820 120 0 0 {name=l145 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1960 120 0 0 {name=RTAP14 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1960 90 0 1 {name=l146 lab=T13}
C {lab_pin.sym} 1960 150 0 1 {name=l147 lab=T14}
C {lab_pin.sym} 1940 120 0 0 {name=l148 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2080 120 0 0 {name=RTAP15 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2080 90 0 1 {name=l149 lab=T14}
C {lab_pin.sym} 2080 150 0 1 {name=l150 lab=T15}
C {lab_pin.sym} 2060 120 0 0 {name=l151 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2200 120 0 0 {name=RTAP16 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2200 90 0 1 {name=l152 lab=T15}
C {lab_pin.sym} 2200 150 0 1 {name=l153 lab=T16}
C {lab_pin.sym} 2180 120 0 0 {name=l154 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2320 120 0 0 {name=RTAP17 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2320 90 0 1 {name=l155 lab=T16}
C {lab_pin.sym} 2320 150 0 1 {name=l156 lab=VTAP}
C {lab_pin.sym} 2300 120 0 0 {name=l157 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2440 120 0 0 {name=RTAP18 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2440 90 0 1 {name=l158 lab=VTAP}
C {lab_pin.sym} 2440 150 0 1 {name=l159 lab=T18}
C {lab_pin.sym} 2420 120 0 0 {name=l160 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2560 120 0 0 {name=RTAP19 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2560 90 0 1 {name=l161 lab=T18}
C {lab_pin.sym} 2560 150 0 1 {name=l162 lab=T19}
C {lab_pin.sym} 2540 120 0 0 {name=l163 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2680 120 0 0 {name=RTAP20 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2680 90 0 1 {name=l164 lab=T19}
C {lab_pin.sym} 2680 150 0 1 {name=l165 lab=FOOT}
C {lab_pin.sym} 2660 120 0 0 {name=l166 lab=VSS}
T {Power-down} 0 300 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MFOOT L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=nfet_01v8}
C {lab_pin.sym} 20 370 0 1 {name=l167 lab=FOOT}
C {lab_pin.sym} 20 430 0 1 {name=l168 lab=VSS}
C {lab_pin.sym} -20 400 0 0 {name=l169 lab=RUN}
C {lab_pin.sym} 20 400 0 1 {name=l170 lab=VSS}
T {divider foot switch; wide, so its resistance\nis 0.2% of the lower leg} 60 380 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 400 0 0 {name=MDISCH L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=nfet_01v8}
C {lab_pin.sym} 420 370 0 1 {name=l171 lab=VRAIL}
C {lab_pin.sym} 420 430 0 1 {name=l172 lab=VSS}
C {lab_pin.sym} 380 400 0 0 {name=l173 lab=RUNB}
C {lab_pin.sym} 420 400 0 1 {name=l174 lab=VSS}
T {empties 10 pF well inside the 1 us re-enable time} 460 380 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 400 0 0 {name=MOFFB L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=pfet_01v8}
C {lab_pin.sym} 820 370 0 1 {name=l175 lab=VDD}
C {lab_pin.sym} 820 430 0 1 {name=l176 lab=IREG}
C {lab_pin.sym} 780 400 0 0 {name=l177 lab=RUN}
C {lab_pin.sym} 820 400 0 1 {name=l178 lab=VDD}
T {pulls the bias line to VDD, so the tail is off} 860 380 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 400 0 0 {name=MOFFP L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=pfet_01v8}
C {lab_pin.sym} 1220 370 0 1 {name=l179 lab=VDD}
C {lab_pin.sym} 1220 430 0 1 {name=l180 lab=GATE}
C {lab_pin.sym} 1180 400 0 0 {name=l181 lab=RUN}
C {lab_pin.sym} 1220 400 0 1 {name=l182 lab=VDD}
T {holds the pass device off} 1260 380 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 400 0 0 {name=MCUT L=0.5 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=nfet_01v8}
C {lab_pin.sym} 1620 370 0 1 {name=l183 lab=MSRC}
C {lab_pin.sym} 1620 430 0 1 {name=l184 lab=VSS}
C {lab_pin.sym} 1580 400 0 0 {name=l185 lab=RUN}
C {lab_pin.sym} 1620 400 0 1 {name=l186 lab=VSS}
T {mirror foot switch; without it the pass-gate pull-up\nfeeds the mirror backwards through MINN and MINP} 1660 380 0 0 0.25 0.25 {}
T {Wire loads} 0 600 0 0 0.4 0.4 {}
C {capa.sym} 0 700 0 0 {name=CW1 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 0 670 0 1 {name=l187 lab=D1}
C {lab_pin.sym} 0 730 0 1 {name=l188 lab=VSS}
C {capa.sym} 120 700 0 0 {name=CW2 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 120 670 0 1 {name=l189 lab=D10}
C {lab_pin.sym} 120 730 0 1 {name=l190 lab=VSS}
C {capa.sym} 240 700 0 0 {name=CW3 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 240 670 0 1 {name=l191 lab=D11}
C {lab_pin.sym} 240 730 0 1 {name=l192 lab=VSS}
C {capa.sym} 360 700 0 0 {name=CW4 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 360 670 0 1 {name=l193 lab=D12}
C {lab_pin.sym} 360 730 0 1 {name=l194 lab=VSS}
C {capa.sym} 480 700 0 0 {name=CW5 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 480 670 0 1 {name=l195 lab=D13}
C {lab_pin.sym} 480 730 0 1 {name=l196 lab=VSS}
C {capa.sym} 600 700 0 0 {name=CW6 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 600 670 0 1 {name=l197 lab=D15}
C {lab_pin.sym} 600 730 0 1 {name=l198 lab=VSS}
C {capa.sym} 720 700 0 0 {name=CW7 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 720 670 0 1 {name=l199 lab=D16}
C {lab_pin.sym} 720 730 0 1 {name=l200 lab=VSS}
C {capa.sym} 840 700 0 0 {name=CW8 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 840 670 0 1 {name=l201 lab=D17}
C {lab_pin.sym} 840 730 0 1 {name=l202 lab=VSS}
C {capa.sym} 960 700 0 0 {name=CW9 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 960 670 0 1 {name=l203 lab=D18}
C {lab_pin.sym} 960 730 0 1 {name=l204 lab=VSS}
C {capa.sym} 1080 700 0 0 {name=CW10 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 1080 670 0 1 {name=l205 lab=D19}
C {lab_pin.sym} 1080 730 0 1 {name=l206 lab=VSS}
C {capa.sym} 1200 700 0 0 {name=CW11 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 1200 670 0 1 {name=l207 lab=D2}
C {lab_pin.sym} 1200 730 0 1 {name=l208 lab=VSS}
C {capa.sym} 1320 700 0 0 {name=CW12 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 1320 670 0 1 {name=l209 lab=D20}
C {lab_pin.sym} 1320 730 0 1 {name=l210 lab=VSS}
C {capa.sym} 0 820 0 0 {name=CW13 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 0 790 0 1 {name=l211 lab=D21}
C {lab_pin.sym} 0 850 0 1 {name=l212 lab=VSS}
C {capa.sym} 120 820 0 0 {name=CW14 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 120 790 0 1 {name=l213 lab=D22}
C {lab_pin.sym} 120 850 0 1 {name=l214 lab=VSS}
C {capa.sym} 240 820 0 0 {name=CW15 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 240 790 0 1 {name=l215 lab=D23}
C {lab_pin.sym} 240 850 0 1 {name=l216 lab=VSS}
C {capa.sym} 360 820 0 0 {name=CW16 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 360 790 0 1 {name=l217 lab=D3}
C {lab_pin.sym} 360 850 0 1 {name=l218 lab=VSS}
C {capa.sym} 480 820 0 0 {name=CW17 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 480 790 0 1 {name=l219 lab=D4}
C {lab_pin.sym} 480 850 0 1 {name=l220 lab=VSS}
C {capa.sym} 600 820 0 0 {name=CW18 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 600 790 0 1 {name=l221 lab=D5}
C {lab_pin.sym} 600 850 0 1 {name=l222 lab=VSS}
C {capa.sym} 720 820 0 0 {name=CW19 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 720 790 0 1 {name=l223 lab=D6}
C {lab_pin.sym} 720 850 0 1 {name=l224 lab=VSS}
C {capa.sym} 840 820 0 0 {name=CW20 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 840 790 0 1 {name=l225 lab=D7}
C {lab_pin.sym} 840 850 0 1 {name=l226 lab=VSS}
C {capa.sym} 960 820 0 0 {name=CW21 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 960 790 0 1 {name=l227 lab=D8}
C {lab_pin.sym} 960 850 0 1 {name=l228 lab=VSS}
C {capa.sym} 1080 820 0 0 {name=CW22 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 1080 790 0 1 {name=l229 lab=D9}
C {lab_pin.sym} 1080 850 0 1 {name=l230 lab=VSS}
C {capa.sym} 1200 820 0 0 {name=CW23 m=1 value=3f footprint=1206 device="wire load"}
C {lab_pin.sym} 1200 790 0 1 {name=l231 lab=FB}
C {lab_pin.sym} 1200 850 0 1 {name=l232 lab=VSS}
C {capa.sym} 1320 820 0 0 {name=CW24 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 1320 790 0 1 {name=l233 lab=FOOT}
C {lab_pin.sym} 1320 850 0 1 {name=l234 lab=VSS}
C {capa.sym} 0 940 0 0 {name=CW25 m=1 value=3f footprint=1206 device="wire load"}
C {lab_pin.sym} 0 910 0 1 {name=l235 lab=GATE}
C {lab_pin.sym} 0 970 0 1 {name=l236 lab=VSS}
C {capa.sym} 120 940 0 0 {name=CW26 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 120 910 0 1 {name=l237 lab=IREG}
C {lab_pin.sym} 120 970 0 1 {name=l238 lab=VSS}
C {capa.sym} 240 940 0 0 {name=CW27 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 240 910 0 1 {name=l239 lab=MIRR}
C {lab_pin.sym} 240 970 0 1 {name=l240 lab=VSS}
C {capa.sym} 360 940 0 0 {name=CW28 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 360 910 0 1 {name=l241 lab=MSRC}
C {lab_pin.sym} 360 970 0 1 {name=l242 lab=VSS}
C {capa.sym} 480 940 0 0 {name=CW29 m=1 value=3f footprint=1206 device="wire load"}
C {lab_pin.sym} 480 910 0 1 {name=l243 lab=RUN}
C {lab_pin.sym} 480 970 0 1 {name=l244 lab=VSS}
C {capa.sym} 600 940 0 0 {name=CW30 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 600 910 0 1 {name=l245 lab=RUNB}
C {lab_pin.sym} 600 970 0 1 {name=l246 lab=VSS}
C {capa.sym} 720 940 0 0 {name=CW31 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 720 910 0 1 {name=l247 lab=T1}
C {lab_pin.sym} 720 970 0 1 {name=l248 lab=VSS}
C {capa.sym} 840 940 0 0 {name=CW32 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 840 910 0 1 {name=l249 lab=T10}
C {lab_pin.sym} 840 970 0 1 {name=l250 lab=VSS}
C {capa.sym} 960 940 0 0 {name=CW33 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 960 910 0 1 {name=l251 lab=T11}
C {lab_pin.sym} 960 970 0 1 {name=l252 lab=VSS}
C {capa.sym} 1080 940 0 0 {name=CW34 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 1080 910 0 1 {name=l253 lab=T12}
C {lab_pin.sym} 1080 970 0 1 {name=l254 lab=VSS}
C {capa.sym} 1200 940 0 0 {name=CW35 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 1200 910 0 1 {name=l255 lab=T13}
C {lab_pin.sym} 1200 970 0 1 {name=l256 lab=VSS}
C {capa.sym} 1320 940 0 0 {name=CW36 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 1320 910 0 1 {name=l257 lab=T14}
C {lab_pin.sym} 1320 970 0 1 {name=l258 lab=VSS}
C {capa.sym} 0 1060 0 0 {name=CW37 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 0 1030 0 1 {name=l259 lab=T15}
C {lab_pin.sym} 0 1090 0 1 {name=l260 lab=VSS}
C {capa.sym} 120 1060 0 0 {name=CW38 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 120 1030 0 1 {name=l261 lab=T16}
C {lab_pin.sym} 120 1090 0 1 {name=l262 lab=VSS}
C {capa.sym} 240 1060 0 0 {name=CW39 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 240 1030 0 1 {name=l263 lab=T18}
C {lab_pin.sym} 240 1090 0 1 {name=l264 lab=VSS}
C {capa.sym} 360 1060 0 0 {name=CW40 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 360 1030 0 1 {name=l265 lab=T19}
C {lab_pin.sym} 360 1090 0 1 {name=l266 lab=VSS}
C {capa.sym} 480 1060 0 0 {name=CW41 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 480 1030 0 1 {name=l267 lab=T2}
C {lab_pin.sym} 480 1090 0 1 {name=l268 lab=VSS}
C {capa.sym} 600 1060 0 0 {name=CW42 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 600 1030 0 1 {name=l269 lab=T3}
C {lab_pin.sym} 600 1090 0 1 {name=l270 lab=VSS}
C {capa.sym} 720 1060 0 0 {name=CW43 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 720 1030 0 1 {name=l271 lab=T4}
C {lab_pin.sym} 720 1090 0 1 {name=l272 lab=VSS}
C {capa.sym} 840 1060 0 0 {name=CW44 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 840 1030 0 1 {name=l273 lab=T5}
C {lab_pin.sym} 840 1090 0 1 {name=l274 lab=VSS}
C {capa.sym} 960 1060 0 0 {name=CW45 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 960 1030 0 1 {name=l275 lab=T6}
C {lab_pin.sym} 960 1090 0 1 {name=l276 lab=VSS}
C {capa.sym} 1080 1060 0 0 {name=CW46 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 1080 1030 0 1 {name=l277 lab=T7}
C {lab_pin.sym} 1080 1090 0 1 {name=l278 lab=VSS}
C {capa.sym} 1200 1060 0 0 {name=CW47 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 1200 1030 0 1 {name=l279 lab=T8}
C {lab_pin.sym} 1200 1090 0 1 {name=l280 lab=VSS}
C {capa.sym} 1320 1060 0 0 {name=CW48 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 1320 1030 0 1 {name=l281 lab=T9}
C {lab_pin.sym} 1320 1090 0 1 {name=l282 lab=VSS}
C {capa.sym} 0 1180 0 0 {name=CW49 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 0 1150 0 1 {name=l283 lab=TAIL}
C {lab_pin.sym} 0 1210 0 1 {name=l284 lab=VSS}
C {capa.sym} 120 1180 0 0 {name=CW50 m=1 value=5f footprint=1206 device="wire load"}
C {lab_pin.sym} 120 1150 0 1 {name=l285 lab=VRAIL}
C {lab_pin.sym} 120 1210 0 1 {name=l286 lab=VSS}
C {capa.sym} 240 1180 0 0 {name=CW51 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 240 1150 0 1 {name=l287 lab=VREF}
C {lab_pin.sym} 240 1210 0 1 {name=l288 lab=VSS}
C {capa.sym} 360 1180 0 0 {name=CW52 m=1 value=3f footprint=1206 device="wire load"}
C {lab_pin.sym} 360 1150 0 1 {name=l289 lab=VTAP}
C {lab_pin.sym} 360 1210 0 1 {name=l290 lab=VSS}
