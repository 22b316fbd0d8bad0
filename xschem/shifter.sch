v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------\nshifter.sch: level shifter, Schmitt restorer and power-on reset\n----------------------------------------------------------------} -400 -1200 0 0 0.4 0.4 {}
N -120 0 -60 0 {lab=RUN}
N -60 0 -20 0 {lab=RUN}
N -60 0 -60 120 {lab=RUN}
N -60 120 100 120 {lab=RUN}
N 100 0 80 0 {lab=PORB}
N 80 0 80 220 {lab=PORB}
N 80 220 100 220 {lab=PORB}
N 80 0 80 -40 {lab=PORB}
N 20 30 20 60 {lab=HOLD}
N 20 60 140 60 {lab=HOLD}
N 140 30 140 60 {lab=HOLD}
N 140 60 140 90 {lab=HOLD}
N 140 60 300 60 {lab=HOLD}
N 300 60 300 380 {lab=HOLD}
N 140 150 140 190 {lab=NANDMID}
N 340 120 380 120 {lab=OUT}
N 580 120 560 120 {lab=OUTB}
N 560 120 560 180 {lab=OUTB}
N 560 180 520 180 {lab=OUTB}
N 420 30 420 60 {lab=SHIFTA}
N 420 60 420 90 {lab=SHIFTA}
N 420 60 500 60 {lab=SHIFTA}
N 500 60 500 0 {lab=SHIFTA}
N 500 0 580 0 {lab=SHIFTA}
N 620 30 620 60 {lab=SHIFTB}
N 620 60 620 90 {lab=SHIFTB}
N 620 60 660 60 {lab=SHIFTB}
N 660 60 740 60 {lab=SHIFTB}
N 740 60 740 90 {lab=SHIFTB}
N 660 60 660 -40 {lab=SHIFTB}
N 660 -40 360 -40 {lab=SHIFTB}
N 360 -40 360 0 {lab=SHIFTB}
N 360 0 380 0 {lab=SHIFTB}
N 740 60 860 60 {lab=SHIFTB}
N 300 380 680 380 {lab=HOLD}
N 700 120 680 120 {lab=HOLD}
N 680 120 680 380 {lab=HOLD}
N 860 0 880 0 {lab=SHIFTB}
N 860 100 880 100 {lab=SHIFTB}
N 860 200 880 200 {lab=SHIFTB}
N 860 300 880 300 {lab=SHIFTB}
N 860 0 860 60 {lab=SHIFTB}
N 860 60 860 100 {lab=SHIFTB}
N 860 100 860 200 {lab=SHIFTB}
N 860 200 860 300 {lab=SHIFTB}
N 920 30 920 50 {lab=SCHMITTP}
N 920 50 920 70 {lab=SCHMITTP}
N 920 50 1060 50 {lab=SCHMITTP}
N 920 230 920 250 {lab=SCHMITTN}
N 920 250 920 270 {lab=SCHMITTN}
N 920 250 980 250 {lab=SCHMITTN}
N 980 250 980 340 {lab=SCHMITTN}
N 980 340 1060 340 {lab=SCHMITTN}
N 1060 340 1060 320 {lab=SCHMITTN}
N 920 130 920 150 {lab=SCHMITT}
N 920 150 920 170 {lab=SCHMITT}
N 920 150 1000 150 {lab=SCHMITT}
N 1000 150 1000 80 {lab=SCHMITT}
N 1000 80 1020 80 {lab=SCHMITT}
N 1000 150 1000 290 {lab=SCHMITT}
N 1000 290 1020 290 {lab=SCHMITT}
N 1000 150 1140 150 {lab=SCHMITT}
N 1140 150 1140 100 {lab=SCHMITT}
N 1140 100 1180 100 {lab=SCHMITT}
N 1140 150 1140 220 {lab=SCHMITT}
N 1140 220 1180 220 {lab=SCHMITT}
N 1220 30 1220 70 {lab=NORMID}
N 1220 130 1220 160 {lab=CLKR}
N 1220 160 1220 190 {lab=CLKR}
N 1220 160 1360 160 {lab=CLKR}
N 1360 160 1360 190 {lab=CLKR}
N 1360 160 1460 160 {lab=CLKR}
N 680 380 1160 380 {lab=HOLD}
N 1180 0 1160 0 {lab=HOLD}
N 1160 0 1160 380 {lab=HOLD}
N 1160 380 1300 380 {lab=HOLD}
N 1320 220 1300 220 {lab=HOLD}
N 1300 220 1300 380 {lab=HOLD}
C {iopin.sym} -200 -160 0 0 {name=p1 lab=VDD}
C {iopin.sym} -200 -120 0 0 {name=p2 lab=VSS}
C {ipin.sym} -200 -80 0 0 {name=p3 lab=VREF}
C {ipin.sym} 340 120 0 0 {name=p24 lab=OUT}
C {ipin.sym} 520 180 0 0 {name=p25 lab=OUTB}
C {ipin.sym} -120 0 0 0 {name=p10 lab=RUN}
C {opin.sym} 1460 160 0 0 {name=p49 lab=CLKR}
T {Hold: NAND of RUN with PORB or its delayed copy} -100 -200 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPN1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 0 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -30 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 120 0 0 0 {name=MPN2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 140 0 0 1 {name=l5 sig_type=std_logic lab=VDD}
N 140 -70 140 -30 {lab=HOLDUP}
C {lab_wire.sym} 140 -50 0 0 {name=w210 sig_type=std_logic lab=HOLDUP}
C {sky130_fd_pr/pfet_01v8.sym} 120 -100 0 0 {name=MPND L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 140 -100 0 1 {name=l170 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 140 -130 0 1 {name=l171 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 100 -100 0 0 {name=l172 sig_type=std_logic lab=PORBD}
C {sky130_fd_pr/nfet_01v8.sym} 120 120 0 0 {name=MNN1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 140 120 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 120 220 0 0 {name=MNN2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 140 220 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 140 250 0 1 {name=l9 sig_type=std_logic lab=VSS}
N 140 190 240 190 {lab=NANDMID}
C {sky130_fd_pr/nfet_01v8.sym} 220 220 0 0 {name=MNND L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 240 220 0 1 {name=l173 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 240 250 0 1 {name=l174 sig_type=std_logic lab=VSS}
N 200 220 200 300 {lab=PORBD}
C {lab_pin.sym} 200 300 0 0 {name=l175 sig_type=std_logic lab=PORBD}
T {PORBD holds RUN in command
for a high phase under way
when PORB falls} 260 260 0 0 0.25 0.25 {}
T {Hold delay} -120 340 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 0 420 0 0 {name=RD[15:0] W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 390 0 1 {name=l176 sig_type=std_logic lab=PORB,delay[14:0]}
C {lab_pin.sym} 0 450 0 1 {name=l177 sig_type=std_logic lab=delay[14:0],PORBD}
C {lab_pin.sym} -20 420 0 0 {name=l178 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 160 420 0 0 {name=CDELAY model=cap_mim_m3_1 W=18 L=18 MF=1 spiceprefix=X}
C {lab_pin.sym} 160 390 0 1 {name=l179 sig_type=std_logic lab=PORBD}
C {lab_pin.sym} 160 450 0 1 {name=l180 sig_type=std_logic lab=VSS}
T {16 units, 1.6 MOhm, and 0.66 pF:
PORBD crosses half of a 1 V supply
0.7 to 1.1 us after PORB falls,
longer than a high phase} -160 480 0 0 0.25 0.25 {}
T {minimum size} -60 -80 0 0 0.25 0.25 {}
C {lab_pin.sym} 80 -40 0 0 {name=l11 sig_type=std_logic lab=PORB}
C {lab_wire.sym} 300 60 0 0 {name=w12 sig_type=std_logic lab=HOLD}
C {lab_wire.sym} 140 170 0 0 {name=w13 sig_type=std_logic lab=NANDMID}
T {Cross-coupled level shifter} 360 -200 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MPA L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 0 0 1 {name=l14 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 -30 0 1 {name=l15 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=MPB L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 0 0 1 {name=l16 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 -30 0 1 {name=l17 sig_type=std_logic lab=VDD}
T {long loads, so\ncontention is short} 440 -110 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 120 0 0 {name=MNA L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 120 0 1 {name=l18 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 150 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 120 0 0 {name=MNB L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 120 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 150 0 1 {name=l21 sig_type=std_logic lab=VSS}
T {1.2 V on the gate outdrives\nthe 0.42/1 load at ss, -40 C, 1.98 V} 340 200 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 120 0 0 {name=MNH L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 120 0 1 {name=l22 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 740 150 0 1 {name=l23 sig_type=std_logic lab=VSS}
T {holds SHIFTB low\nwhile HOLD is high} 700 170 0 0 0.25 0.25 {}
C {lab_wire.sym} 460 60 0 0 {name=w26 sig_type=std_logic lab=SHIFTA}
C {lab_wire.sym} 800 60 0 0 {name=w27 sig_type=std_logic lab=SHIFTB}
T {Schmitt restorer} 860 -200 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=MPS1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 0 0 1 {name=l28 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 -30 0 1 {name=l29 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 900 100 0 0 {name=MPS2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 100 0 1 {name=l30 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 900 200 0 0 {name=MNS2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 200 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 300 0 0 {name=MNS1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 300 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 330 0 1 {name=l33 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1040 80 0 0 {name=MPSF L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 80 0 1 {name=l34 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1060 110 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1040 290 0 0 {name=MNSF L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 290 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 260 0 1 {name=l37 sig_type=std_logic lab=VDD}
T {minimum size: its load is\nthe driver gates alone} 940 -110 0 0 0.25 0.25 {}
C {lab_wire.sym} 980 50 0 0 {name=w38 sig_type=std_logic lab=SCHMITTP}
C {lab_wire.sym} 1020 340 0 0 {name=w39 sig_type=std_logic lab=SCHMITTN}
C {lab_wire.sym} 1080 150 0 0 {name=w40 sig_type=std_logic lab=SCHMITT}
T {Clock driver: NOR with HOLD} 1160 -200 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MPO1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 0 0 1 {name=l41 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 -30 0 1 {name=l42 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1200 100 0 0 {name=MPO2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 100 0 1 {name=l43 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 220 0 0 {name=MNO1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 220 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 250 0 1 {name=l45 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1340 220 0 0 {name=MNO2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1360 220 0 1 {name=l46 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1360 250 0 1 {name=l47 sig_type=std_logic lab=VSS}
T {drives nine clock pins of\nthe gate, 1 ns edges at ss_cold;\nCLKR low whenever HOLD is high} 1260 -110 0 0 0.25 0.25 {}
C {lab_wire.sym} 1220 50 0 0 {name=w48 sig_type=std_logic lab=NORMID}
T {Power-on reset: supply divided against VREF, latched, cleared by a low-supply sense} -100 520 0 0 0.4 0.4 {}
T {Divider} -120 570 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 640 0 0 {name=MPDIV L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 610 0 1 {name=l101 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 640 0 1 {name=l102 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 640 0 0 {name=l103 sig_type=std_logic lab=PORB}
C {lab_pin.sym} 20 670 0 1 {name=l104 sig_type=std_logic lab=DIVIDER}
T {cut after release;\nlong, for pA off} -190 610 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 20 750 0 0 {name=RU[8:0] W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 20 720 0 1 {name=l105 sig_type=std_logic lab=DIVIDER,upper[7:0]}
C {lab_pin.sym} 20 780 0 1 {name=l106 sig_type=std_logic lab=upper[7:0],TAP}
C {lab_pin.sym} 0 750 0 0 {name=l107 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 20 850 0 0 {name=RL[4:0] W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 20 820 0 1 {name=l108 sig_type=std_logic lab=TAP,lower[3:0]}
C {lab_pin.sym} 20 880 0 1 {name=l109 sig_type=std_logic lab=lower[3:0],VSS}
C {lab_pin.sym} 0 850 0 0 {name=l110 sig_type=std_logic lab=VSS}
T {5 of 14 units below TAP:\nTAP meets VREF at 1.4 V;\n1.3 MOhm, 1 uA in reset} -230 800 0 0 0.25 0.25 {}
T {Comparator, on while PORB is low} 200 570 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 620 0 0 {name=MPTAIL L=4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 590 0 1 {name=l111 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 320 620 0 1 {name=l112 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 620 0 0 {name=l113 sig_type=std_logic lab=PORB}
N 320 650 320 670 {lab=TAIL}
N 240 670 320 670 {lab=TAIL}
N 320 670 440 670 {lab=TAIL}
N 440 670 460 670 {lab=TAIL}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 220 720 0 0 {name=MPCMP1 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 200 720 0 0 {name=l114 sig_type=std_logic lab=TAP}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 720 0 0 {name=MPCMP2 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 400 720 0 0 {name=l115 sig_type=std_logic lab=VREF}
N 240 670 240 690 {lab=TAIL}
N 440 670 440 690 {lab=TAIL}
N 240 720 260 720 {lab=TAIL}
N 260 720 260 670 {lab=TAIL}
N 440 720 460 720 {lab=TAIL}
N 460 720 460 670 {lab=TAIL}
T {lvt pair in its own well:\nheadroom at 1.2 V, ss, -40 C} 470 600 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 220 800 0 0 {name=MNMIR1 L=2 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 240 830 0 1 {name=l116 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 240 800 0 1 {name=l117 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 420 800 0 0 {name=MNMIR2 L=2 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 830 0 1 {name=l118 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 440 800 0 1 {name=l119 sig_type=std_logic lab=VSS}
N 240 750 240 760 {lab=MIRROR}
N 240 760 240 770 {lab=MIRROR}
N 200 800 200 760 {lab=MIRROR}
N 200 760 240 760 {lab=MIRROR}
N 240 760 320 760 {lab=MIRROR}
N 320 760 320 800 {lab=MIRROR}
N 320 800 400 800 {lab=MIRROR}
N 440 750 440 760 {lab=COMPARE}
N 440 760 440 770 {lab=COMPARE}
N 440 760 540 760 {lab=COMPARE}
N 540 760 540 770 {lab=COMPARE}
C {sky130_fd_pr/nfet_01v8.sym} 520 800 0 0 {name=MNHOLD L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 830 0 1 {name=l120 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 800 0 1 {name=l121 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 500 800 0 0 {name=l122 sig_type=std_logic lab=PORB}
T {holds COMPARE low\nafter release} 480 860 0 0 0.25 0.25 {}
N 540 760 580 760 {lab=COMPARE}
C {sky130_fd_pr/pfet_01v8.sym} 620 700 0 0 {name=MPINV L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 670 0 1 {name=l123 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 640 700 0 1 {name=l124 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 620 800 0 0 {name=MNINV L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 830 0 1 {name=l125 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 640 800 0 1 {name=l126 sig_type=std_logic lab=VSS}
N 580 700 600 700 {lab=COMPARE}
N 580 700 580 760 {lab=COMPARE}
N 580 760 580 800 {lab=COMPARE}
N 580 800 600 800 {lab=COMPARE}
N 640 730 640 750 {lab=COMPAREB}
N 640 750 640 770 {lab=COMPAREB}
N 640 750 700 750 {lab=COMPAREB}
N 700 750 700 640 {lab=COMPAREB}
N 700 640 720 640 {lab=COMPAREB}
T {Latch} 740 570 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 740 640 0 0 {name=MPSET L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 760 610 0 1 {name=l127 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 760 640 0 1 {name=l128 sig_type=std_logic lab=VDD}
T {sets the latch when\nTAP passes VREF} 780 590 0 0 0.25 0.25 {}
N 760 670 760 750 {lab=LATCH}
N 760 750 760 770 {lab=LATCH}
C {sky130_fd_pr/nfet_01v8.sym} 740 800 0 0 {name=MNCLEAR L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 760 830 0 1 {name=l129 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 760 800 0 1 {name=l130 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 840 700 0 0 {name=MPLATCH L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 670 0 1 {name=l131 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 860 700 0 1 {name=l132 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 840 800 0 0 {name=MNLATCH L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 830 0 1 {name=l133 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 860 800 0 1 {name=l134 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 980 700 0 0 {name=MPLATCHB L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1000 670 0 1 {name=l135 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1000 700 0 1 {name=l136 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 980 800 0 0 {name=MNLATCHB L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1000 830 0 1 {name=l137 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1000 800 0 1 {name=l138 sig_type=std_logic lab=VSS}
T {long: set and clear\noverpower the latch} 880 850 0 0 0.25 0.25 {}
N 760 750 860 750 {lab=LATCH}
N 860 730 860 750 {lab=LATCH}
N 860 750 860 770 {lab=LATCH}
N 860 750 940 750 {lab=LATCH}
N 940 650 940 700 {lab=LATCH}
N 940 700 960 700 {lab=LATCH}
N 940 700 940 750 {lab=LATCH}
N 940 750 940 800 {lab=LATCH}
N 940 800 960 800 {lab=LATCH}
N 1000 730 1000 750 {lab=LATCHB}
N 1000 750 1000 770 {lab=LATCHB}
N 1000 750 1020 750 {lab=LATCHB}
N 1020 750 1020 880 {lab=LATCHB}
N 1020 880 800 880 {lab=LATCHB}
N 800 880 800 800 {lab=LATCHB}
N 800 800 820 800 {lab=LATCHB}
N 800 800 800 700 {lab=LATCHB}
N 800 700 820 700 {lab=LATCHB}
T {Output: PORB low while the latch\nis clear or the supply sense is low} 1060 540 0 0 0.3 0.3 {}
N 940 650 1060 650 {lab=LATCH}
N 1060 650 1060 700 {lab=LATCH}
N 1060 700 1080 700 {lab=LATCH}
N 1060 700 1060 800 {lab=LATCH}
N 1060 800 1080 800 {lab=LATCH}
C {sky130_fd_pr/pfet_01v8.sym} 1100 700 0 0 {name=MPPORN L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 670 0 1 {name=l139 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1120 700 0 1 {name=l140 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1100 800 0 0 {name=MNPORN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 830 0 1 {name=l141 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1120 800 0 1 {name=l142 sig_type=std_logic lab=VSS}
N 1120 730 1120 750 {lab=PORN}
N 1120 750 1120 770 {lab=PORN}
N 1120 750 1180 750 {lab=PORN}
N 1180 720 1180 750 {lab=PORN}
N 1180 720 1200 720 {lab=PORN}
N 1180 750 1180 820 {lab=PORN}
N 1180 820 1200 820 {lab=PORN}
C {sky130_fd_pr/pfet_01v8.sym} 1220 640 0 0 {name=MPPORB1 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1240 610 0 1 {name=l143 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1240 640 0 1 {name=l144 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1220 720 0 0 {name=MPPORB2 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1240 720 0 1 {name=l145 sig_type=std_logic lab=VDD}
N 1240 670 1240 690 {lab=PORMID}
C {sky130_fd_pr/nfet_01v8.sym} 1220 820 0 0 {name=MNPORB1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1240 850 0 1 {name=l146 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1240 820 0 1 {name=l147 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1300 820 0 0 {name=MNPORB2 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 850 0 1 {name=l148 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 820 0 1 {name=l149 sig_type=std_logic lab=VSS}
N 1240 750 1240 770 {lab=PORB}
N 1240 770 1240 790 {lab=PORB}
N 1240 770 1320 770 {lab=PORB}
N 1320 770 1320 790 {lab=PORB}
N 1320 770 1360 770 {lab=PORB}
N 1360 770 1360 780 {lab=PORB}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1360 810 0 0 {name=CPORB model=cap_mim_m3_1 W=6 L=6 MF=1 spiceprefix=X}
C {lab_pin.sym} 1360 840 0 1 {name=l150 sig_type=std_logic lab=VSS}
T {holds PORB under VDD/2\nwhile the supply is below\nevery threshold} 1390 800 0 0 0.25 0.25 {}
T {drives about 40 fF of reset\ninputs; long pull-ups leak\nlittle near zero supply} 1260 650 0 0 0.25 0.25 {}
T {Supply sense: SENSE falls when VDD - VREF drops under a pfet threshold} -100 930 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 220 1000 0 0 {name=MPKEEP L=0.3 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 240 970 0 1 {name=l151 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 240 1000 0 1 {name=l152 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 200 1000 0 0 {name=l153 sig_type=std_logic lab=VREF}
T {VSG = VDD - VREF: lets SENSE fall\nbelow 1.0 to 1.35 V over the corners} -170 970 0 0 0.25 0.25 {}
N 240 1030 240 1050 {lab=SENSE}
N 240 1050 480 1050 {lab=SENSE}
C {lab_pin.sym} 240 1050 0 0 {name=l154 sig_type=std_logic lab=SENSE}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 220 1120 0 0 {name=MNSINK[9:0] L=8 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 240 1150 0 1 {name=l155 sig_type=std_logic lab=sink[8:0],FOOT}
C {lab_pin.sym} 240 1120 0 1 {name=l156 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 200 1120 0 0 {name=l157 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 240 1090 0 1 {name=l158 sig_type=std_logic lab=SENSE,sink[8:0]}
T {lvt at VREF, 80 um in all:\n10 nA at ff_hot, 0.7 nA at ss_cold} -150 1160 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 380 1120 0 0 {name=CFOOT model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {lab_pin.sym} 380 1090 0 1 {name=l159 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 380 1150 0 1 {name=l160 sig_type=std_logic lab=FOOT}
C {sky130_fd_pr/res_high_po.sym} 380 1230 0 0 {name=RFOOT[3:0] W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 380 1200 0 1 {name=l161 sig_type=std_logic lab=FOOT,foot[2:0]}
C {lab_pin.sym} 380 1260 0 1 {name=l162 sig_type=std_logic lab=foot[2:0],VSS}
C {lab_pin.sym} 360 1230 0 0 {name=l163 sig_type=std_logic lab=VSS}
T {a falling supply pulls FOOT below\nground for about 0.2 us and\nspeeds the sink tenfold} 400 1180 0 0 0.25 0.25 {}
N 480 1000 500 1000 {lab=SENSE}
N 480 1000 480 1050 {lab=SENSE}
N 480 1050 480 1100 {lab=SENSE}
N 480 1100 500 1100 {lab=SENSE}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 1000 0 0 {name=MPSENSE L=2 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 970 0 1 {name=l164 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 540 1000 0 1 {name=l165 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 520 1100 0 0 {name=MNSENSE L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 1130 0 1 {name=l166 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 1100 0 1 {name=l167 sig_type=std_logic lab=VSS}
T {lvt: pulls up at 0.8 V, ss, -40 C;\nlong, for under 1 nA off at ff_hot} 560 960 0 0 0.25 0.25 {}
N 540 1030 540 1050 {lab=SENSEB}
N 540 1050 540 1070 {lab=SENSEB}
N 540 1050 620 1050 {lab=SENSEB}
N 620 1050 620 900 {lab=SENSEB}
N 620 900 720 900 {lab=SENSEB}
N 720 900 720 800 {lab=SENSEB}
N 720 900 1280 900 {lab=SENSEB}
N 1280 900 1280 820 {lab=SENSEB}
N 1280 900 1380 900 {lab=SENSEB}
N 1380 900 1380 600 {lab=SENSEB}
N 1380 600 1180 600 {lab=SENSEB}
N 1180 600 1180 640 {lab=SENSEB}
N 1180 640 1200 640 {lab=SENSEB}
C {lab_wire.sym} 380 670 0 0 {name=w201 sig_type=std_logic lab=TAIL}
C {lab_wire.sym} 300 760 0 0 {name=w202 sig_type=std_logic lab=MIRROR}
C {lab_wire.sym} 500 760 0 0 {name=w203 sig_type=std_logic lab=COMPARE}
C {lab_wire.sym} 680 750 0 0 {name=w204 sig_type=std_logic lab=COMPAREB}
C {lab_wire.sym} 780 750 0 0 {name=w205 sig_type=std_logic lab=LATCH}
C {lab_wire.sym} 900 880 0 0 {name=w206 sig_type=std_logic lab=LATCHB}
C {lab_wire.sym} 1150 750 0 0 {name=w207 sig_type=std_logic lab=PORN}
C {lab_wire.sym} 1240 680 0 0 {name=w208 sig_type=std_logic lab=PORMID}
C {lab_wire.sym} 1000 900 0 0 {name=w209 sig_type=std_logic lab=SENSEB}
T {Wire loads; series devices share a diffusion} -100 1320 0 0 0.4 0.4 {}
N 0 1410 0 1380 {}
C {capa.sym} 0 1440 0 0 {name=CW1[16:0] m=1 value=2f footprint=1206 device="wire load"}
C {lab_wire.sym} 0 1410 0 0 {name=w96 sig_type=std_logic lab=OUT,OUTB,RUN,CLKR,PORB,VREF,HOLD,SHIFTA,SHIFTB,SCHMITT,TAP,COMPARE,SENSE,SENSEB,LATCH,LATCHB,PORN}
C {lab_pin.sym} 0 1470 0 0 {name=l97 sig_type=std_logic lab=VSS}
N 0 1570 0 1540 {}
C {capa.sym} 0 1600 0 0 {name=CW2[10:0] m=1 value=1f footprint=1206 device="wire load"}
C {lab_wire.sym} 0 1570 0 0 {name=w98 sig_type=std_logic lab=NANDMID,SCHMITTP,SCHMITTN,NORMID,DIVIDER,TAIL,MIRROR,COMPAREB,PORMID,FOOT,HOLDUP}
C {lab_pin.sym} 0 1630 0 0 {name=l99 sig_type=std_logic lab=VSS}
C {opin.sym} 1360 770 0 0 {name=p95 lab=PORB}
