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
N 20 730 20 770 {lab=PORTOPA}
N 20 830 20 860 {lab=PORSENSEA}
N 20 860 20 890 {lab=PORSENSEA}
N -20 800 -40 800 {lab=PORSENSEA}
N -40 800 -40 860 {lab=PORSENSEA}
N -40 860 -40 920 {lab=PORSENSEA}
N -40 920 -20 920 {lab=PORSENSEA}
N -40 860 20 860 {lab=PORSENSEA}
N 220 730 220 750 {lab=PORTOPB}
N 220 750 220 770 {lab=PORTOPB}
N 220 750 300 750 {lab=PORTOPB}
N 300 750 300 670 {lab=PORTOPB}
N 220 830 220 860 {lab=PORSENSEB1}
N 220 860 220 890 {lab=PORSENSEB1}
N 180 800 160 800 {lab=PORSENSEB1}
N 160 800 160 860 {lab=PORSENSEB1}
N 160 860 160 920 {lab=PORSENSEB1}
N 160 920 180 920 {lab=PORSENSEB1}
N 160 860 220 860 {lab=PORSENSEB1}
N 220 950 220 980 {lab=PORSENSEB2}
N 220 980 220 1010 {lab=PORSENSEB2}
N 180 1040 160 1040 {lab=PORSENSEB2}
N 160 1040 160 980 {lab=PORSENSEB2}
N 160 980 220 980 {lab=PORSENSEB2}
N 300 670 480 670 {lab=PORTOPB}
N 160 800 160 640 {lab=PORSENSEB1}
N 160 640 420 640 {lab=PORSENSEB1}
N 420 640 420 700 {lab=PORSENSEB1}
N 420 700 440 700 {lab=PORSENSEB1}
N 480 730 480 770 {lab=PORZP}
N -20 920 -40 920 {lab=PORSENSEA}
N -40 920 -40 1000 {lab=PORSENSEA}
N -40 1000 360 1000 {lab=PORSENSEA}
N 360 1000 360 920 {lab=PORSENSEA}
N 360 920 380 920 {lab=PORSENSEA}
N 360 1000 480 1000 {lab=PORSENSEA}
N 480 1000 480 920 {lab=PORSENSEA}
N 480 920 500 920 {lab=PORSENSEA}
N 420 890 420 860 {lab=PORZ}
N 420 860 480 860 {lab=PORZ}
N 480 830 480 860 {lab=PORZ}
N 480 860 540 860 {lab=PORZ}
N 540 890 540 860 {lab=PORZ}
N 540 860 660 860 {lab=PORZ}
N 660 890 660 860 {lab=PORZ}
N 660 860 760 860 {lab=PORZ}
N 760 830 760 860 {lab=PORZ}
N 760 860 860 860 {lab=PORZ}
N 860 860 860 820 {lab=PORZ}
N 860 820 880 820 {lab=PORZ}
N 860 820 860 700 {lab=PORZ}
N 860 700 880 700 {lab=PORZ}
N 920 730 920 760 {lab=PORN}
N 920 760 920 790 {lab=PORN}
N 920 760 1020 760 {lab=PORN}
N 1020 760 1020 700 {lab=PORN}
N 1020 700 1040 700 {lab=PORN}
N 1020 760 1020 820 {lab=PORN}
N 1020 820 1040 820 {lab=PORN}
N 1080 730 1080 760 {lab=PORM}
N 1080 760 1080 790 {lab=PORM}
N 1080 760 1180 760 {lab=PORM}
N 1180 760 1180 700 {lab=PORM}
N 1180 700 1200 700 {lab=PORM}
N 1180 760 1180 820 {lab=PORM}
N 1180 820 1200 820 {lab=PORM}
N 1240 730 1240 760 {lab=PORB}
N 1240 760 1240 790 {lab=PORB}
N 1240 760 1340 760 {lab=PORB}
N 0 1290 0 1260 {}
N 0 1450 0 1420 {}
C {iopin.sym} -200 -160 0 0 {name=p1 lab=VDD}
C {iopin.sym} -200 -120 0 0 {name=p2 lab=VSS}
C {ipin.sym} 340 120 0 0 {name=p24 lab=OUT}
C {ipin.sym} 520 180 0 0 {name=p25 lab=OUTB}
C {ipin.sym} -120 0 0 0 {name=p10 lab=RUN}
C {opin.sym} 1460 160 0 0 {name=p49 lab=CLKR}
C {opin.sym} 1340 760 0 0 {name=p95 lab=PORB}
T {Hold: NAND of RUN and PORB} -100 -200 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPN1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 0 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -30 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 120 0 0 0 {name=MPN2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 140 0 0 1 {name=l5 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 140 -30 0 1 {name=l6 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 120 120 0 0 {name=MNN1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 140 120 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 120 220 0 0 {name=MNN2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 140 220 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 140 250 0 1 {name=l9 sig_type=std_logic lab=VSS}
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
T {Power-on reset: stack A of regular devices against stack B of lvt devices} -100 560 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 700 0 0 {name=MPRTA L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 700 0 1 {name=l50 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 670 0 1 {name=l51 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 700 0 0 {name=l52 sig_type=std_logic lab=PORB}
C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=MPRA L=4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 800 0 1 {name=l53 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 920 0 0 {name=MNRA L=2 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 920 0 1 {name=l54 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 950 0 1 {name=l55 sig_type=std_logic lab=VSS}
T {stack A: pfet and nfet\ndiodes, cut by PORB} -220 1060 0 0 0.25 0.25 {}
C {lab_wire.sym} 20 750 0 0 {name=w56 sig_type=std_logic lab=PORTOPA}
C {lab_wire.sym} -40 860 0 0 {name=w57 sig_type=std_logic lab=PORSENSEA}
C {sky130_fd_pr/pfet_01v8.sym} 200 700 0 0 {name=MPRTB L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 700 0 1 {name=l58 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 670 0 1 {name=l59 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 180 700 0 0 {name=l60 sig_type=std_logic lab=PORB}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 800 0 0 {name=MPRB L=4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 800 0 1 {name=l61 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 920 0 0 {name=MNRB1 L=2 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 920 0 1 {name=l62 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 1040 0 0 {name=MNRB2 L=2 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 1040 0 1 {name=l63 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 1070 0 1 {name=l64 sig_type=std_logic lab=VSS}
T {stack B: three lvt\ndiodes, a steeper CTAT} 240 1060 0 0 0.25 0.25 {}
C {lab_wire.sym} 300 700 0 0 {name=w65 sig_type=std_logic lab=PORTOPB}
C {lab_wire.sym} 190 860 0 0 {name=w66 sig_type=std_logic lab=PORSENSEB1}
C {lab_wire.sym} 190 980 0 0 {name=w67 sig_type=std_logic lab=PORSENSEB2}
C {sky130_fd_pr/nfet_01v8.sym} 400 920 0 0 {name=MNRZ1 L=2 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 920 0 1 {name=l68 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 950 0 1 {name=l69 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 520 920 0 0 {name=MNRZ2 L=2 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 920 0 1 {name=l70 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 950 0 1 {name=l71 sig_type=std_logic lab=VSS}
T {two copies of stack A\nagainst one of stack B} 380 1060 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 460 700 0 0 {name=MPRZ L=4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 480 700 0 1 {name=l72 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 460 800 0 0 {name=MPRZS L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 800 0 1 {name=l73 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 440 800 0 0 {name=l74 sig_type=std_logic lab=PORB}
C {sky130_fd_pr/nfet_01v8.sym} 640 920 0 0 {name=MNRH L=8 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 920 0 1 {name=l75 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 660 950 0 1 {name=l76 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 920 0 0 {name=l77 sig_type=std_logic lab=PORB}
T {holds PORZ low after release;\nlong, so a half-risen PORB\nsteals little} 600 1060 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 760 860 0 0 {name=CRZ model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 760 890 0 0 {name=l78 sig_type=std_logic lab=VDD}
T {lifts PORZ with\nVDD on a fast ramp} 780 890 0 0 0.25 0.25 {}
C {lab_wire.sym} 480 750 0 0 {name=w79 sig_type=std_logic lab=PORZP}
C {lab_wire.sym} 600 860 0 0 {name=w80 sig_type=std_logic lab=PORZ}
C {sky130_fd_pr/pfet_01v8.sym} 900 700 0 0 {name=MPRI1 L=4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 700 0 1 {name=l81 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 670 0 1 {name=l82 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 900 820 0 0 {name=MNRI1 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 820 0 1 {name=l83 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 850 0 1 {name=l84 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1060 700 0 0 {name=MPRI2 L=0.5 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1080 700 0 1 {name=l85 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1080 670 0 1 {name=l86 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1060 820 0 0 {name=MNRI2 L=4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1080 820 0 1 {name=l87 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1080 850 0 1 {name=l88 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1220 700 0 0 {name=MPRI3 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1240 700 0 1 {name=l89 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1240 670 0 1 {name=l90 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1220 820 0 0 {name=MNRI3 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1240 820 0 1 {name=l91 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1240 850 0 1 {name=l92 sig_type=std_logic lab=VSS}
T {three inverters skewed towards reset:\nweak pull-up, then weak pull-down, then\nthe driver of about 30 fF of reset inputs} 900 560 0 0 0.25 0.25 {}
C {lab_wire.sym} 960 760 0 0 {name=w93 sig_type=std_logic lab=PORN}
C {lab_wire.sym} 1120 760 0 0 {name=w94 sig_type=std_logic lab=PORM}
T {Wire loads; series devices share a diffusion} -100 1200 0 0 0.4 0.4 {}
C {capa.sym} 0 1320 0 0 {name=CW1[13:0] m=1 value=2f footprint=1206 device="wire load"}
C {lab_wire.sym} 0 1290 0 0 {name=w96 sig_type=std_logic lab=OUT,OUTB,RUN,CLKR,PORB,HOLD,SHIFTA,SHIFTB,SCHMITT,PORSENSEA,PORSENSEB1,PORZ,PORN,PORM}
C {lab_pin.sym} 0 1350 0 0 {name=l97 sig_type=std_logic lab=VSS}
C {capa.sym} 0 1480 0 0 {name=CW2[7:0] m=1 value=1f footprint=1206 device="wire load"}
C {lab_wire.sym} 0 1450 0 0 {name=w98 sig_type=std_logic lab=NANDMID,SCHMITTP,SCHMITTN,NORMID,PORTOPA,PORTOPB,PORSENSEB2,PORZP}
C {lab_pin.sym} 0 1510 0 0 {name=l99 sig_type=std_logic lab=VSS}
