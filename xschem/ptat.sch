v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
ptat.sch: beta-multiplier PTAT source with trim
------------------------------------------------------------} -400 -1000 0 0 0.4 0.4 {}
C {iopin.sym} -400 -800 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -760 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -720 0 0 {name=p3 lab=RUN}
C {ipin.sym} -400 -680 0 0 {name=p4 lab=RUNB}
C {ipin.sym} -400 -640 0 0 {name=p5 lab=TRIM[4:0]}
C {opin.sym} -400 -600 0 0 {name=p6 lab=IPTAT}
C {opin.sym} -400 -560 0 0 {name=p7 lab=IREG}
T {Core: 1:8 pair in weak inversion, PMOS mirror, cascodes} -300 -640 0 0 0.3 0.3 {}
T {Parallel units are one kit device with mult, which the kit scales in current and in mismatch} -300 -615 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -400 0 0 {name=MP1 L=4 W=2 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -430 0 1 {name=l8 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -400 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -200 0 0 {name=MNC L=1 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -200 0 1 {name=l10 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 40 -60 0 1 {name=MN2 L=1 W=8 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -60 0 1 {name=l11 sig_type=std_logic lab=VSS}
T {mirror diode, two units} -140 -380 0 0 0.2 0.2 {}
T {lvt cascode} -140 -190 0 0 0.2 0.2 {}
T {eight units} 70 -25 0 0 0.2 0.2 {}
N 20 -370 20 -230 {}
C {lab_wire.sym} 20 -300 0 0 {name=l12 sig_type=std_logic lab=pg}
N -20 -400 -20 -330 {}
N -20 -330 20 -330 {}
N -20 -400 -20 -480 {}
N 20 -170 20 -90 {}
C {lab_wire.sym} 20 -110 0 0 {name=l13 sig_type=std_logic lab=nc}
N 20 -30 20 40 {}
C {lab_wire.sym} 20 30 0 0 {name=l14 sig_type=std_logic lab=nsrc}
C {sky130_fd_pr/pfet_01v8.sym} 240 -400 0 0 {name=MP2 L=4 W=2 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 260 -430 0 1 {name=l15 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 260 -400 0 1 {name=l16 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 240 -300 0 0 {name=MPC2 L=4 W=2 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 260 -300 0 1 {name=l17 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 240 -200 0 0 {name=MN1 L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 260 -170 0 1 {name=l18 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 260 -200 0 1 {name=l19 sig_type=std_logic lab=VSS}
T {unit pair device} 280 -180 0 0 0.2 0.2 {}
N 260 -370 260 -330 {}
C {lab_wire.sym} 260 -355 0 0 {name=l20 sig_type=std_logic lab=x2}
N 260 -270 260 -230 {}
N 220 -200 220 -250 {}
N 220 -250 260 -250 {}
N 220 -200 220 -60 {}
N 60 -60 360 -60 {}
C {lab_wire.sym} 300 -60 0 0 {name=l21 sig_type=std_logic lab=ng}
N 220 -400 220 -480 {}
N 220 -300 200 -300 {}
N 200 -300 200 -560 {}
C {sky130_fd_pr/nfet_01v8.sym} 340 -30 0 0 {name=MX2 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 360 0 0 1 {name=l22 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 360 -30 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 -30 0 0 {name=l24 sig_type=std_logic lab=RUNB}
C {sky130_fd_pr/pfet_01v8.sym} 480 -400 0 0 {name=MP5 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 -430 0 1 {name=l25 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 500 -400 0 1 {name=l26 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 480 -200 0 0 {name=MN5 L=8 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 -170 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 500 -200 0 1 {name=l28 sig_type=std_logic lab=VSS}
N 500 -370 500 -230 {}
N 460 -200 460 -250 {}
N 460 -250 500 -250 {}
N 460 -400 460 -480 {}
N 460 -200 460 -140 {}
C {lab_wire.sym} 540 -140 0 0 {name=l29 sig_type=std_logic lab=ncas}
N -20 -200 -60 -200 {}
N -60 -200 -60 -140 {}
C {sky130_fd_pr/nfet_01v8.sym} 580 -110 0 0 {name=MX4 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 600 -80 0 1 {name=l30 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 600 -110 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 560 -110 0 0 {name=l32 sig_type=std_logic lab=RUNB}
T {NMOS cascode bias} 520 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 -400 0 0 {name=MPB L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 -430 0 1 {name=l33 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 740 -400 0 1 {name=l34 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 720 -200 0 0 {name=MNB L=8 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 -170 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 740 -200 0 1 {name=l36 sig_type=std_logic lab=VSS}
N 740 -370 740 -230 {}
N 700 -400 700 -340 {}
N 700 -340 740 -340 {}
N 700 -400 700 -560 {}
N 700 -200 700 -140 {}
N 200 -560 920 -560 {}
C {lab_wire.sym} 600 -560 0 0 {name=l37 sig_type=std_logic lab=pcas}
T {PMOS cascode bias} 760 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 -400 0 0 {name=MP3 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 -430 0 1 {name=l38 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 980 -400 0 1 {name=l39 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 960 -300 0 0 {name=MPC3 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 980 -300 0 1 {name=l40 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 960 -200 0 0 {name=MN3 L=4 W=0.5 nf=1 mult=6 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 -170 0 1 {name=l41 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 980 -200 0 1 {name=l42 sig_type=std_logic lab=VSS}
T {one unit into the output diode of 6 units, small units keep nb fast} 1000 -420 0 0 0.2 0.2 {}
N 980 -370 980 -330 {}
C {lab_wire.sym} 980 -355 0 0 {name=l43 sig_type=std_logic lab=x3}
N 980 -270 980 -230 {}
N 940 -200 940 -250 {}
N 940 -250 980 -250 {}
N 940 -400 940 -480 {}
N 940 -300 920 -300 {}
N 920 -300 920 -560 {}
N 940 -200 940 -40 {}
C {lab_wire.sym} 1100 -40 0 0 {name=l44 sig_type=std_logic lab=nb}
C {sky130_fd_pr/nfet_01v8.sym} 1060 -10 0 0 {name=MX3 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1080 20 0 1 {name=l45 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1080 -10 0 1 {name=l46 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1040 -10 0 0 {name=l47 sig_type=std_logic lab=RUNB}
T {IPTAT: 30 fixed units and groups of 16 8 4 2 1 units, each unit with its lvt cascode;} 1160 -620 0 0 0.2 0.2 {}
T {a TRIM bit high takes its group out, so IPTAT steps with the source resistor} 1160 -605 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -100 0 0 {name=MOb L=4 W=0.5 nf=1 mult=30 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -70 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 -100 0 1 {name=l49 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 -220 0 0 {name=MOCb L=1 W=4 nf=1 mult=30 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 -220 0 1 {name=l50 sig_type=std_logic lab=VSS}
N 1220 -190 1220 -130 {}
C {lab_wire.sym} 1220 -145 0 0 {name=l51 sig_type=std_logic lab=yb}
N 1180 -100 1160 -100 {}
N 1160 -100 1160 -40 {}
N 1180 -220 1140 -220 {}
N 1140 -220 1140 -140 {}
N 1220 -160 1280 -160 {}
C {capa.sym} 1280 -130 0 0 {name=CWYb m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 1280 -100 0 0 {name=l52 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 -250 0 1 {name=l53 sig_type=std_logic lab=IPTAT}
C {sky130_fd_pr/nfet_01v8.sym} 1440 -100 0 0 {name=MO4 L=4 W=0.5 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 -70 0 1 {name=l54 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1460 -100 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1440 -220 0 0 {name=MOC4 L=1 W=4 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1460 -220 0 1 {name=l56 sig_type=std_logic lab=VSS}
N 1460 -190 1460 -130 {}
C {lab_wire.sym} 1460 -145 0 0 {name=l57 sig_type=std_logic lab=y4}
N 1420 -100 1400 -100 {}
N 1400 -100 1400 -40 {}
N 1420 -220 1380 -220 {}
N 1380 -220 1380 -140 {}
N 1460 -160 1520 -160 {}
C {capa.sym} 1520 -130 0 0 {name=CWY4 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 1520 -100 0 0 {name=l58 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1440 -340 0 0 {name=MG4 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 -370 0 1 {name=l59 sig_type=std_logic lab=IPTAT}
C {lab_pin.sym} 1460 -340 0 1 {name=l60 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 -340 0 0 {name=l61 sig_type=std_logic lab=tb[4]}
N 1460 -310 1460 -250 {}
C {lab_wire.sym} 1460 -280 0 0 {name=l62 sig_type=std_logic lab=g4}
N 1460 -290 1520 -290 {}
C {capa.sym} 1520 -260 0 0 {name=CWG4 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 1520 -230 0 0 {name=l63 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1680 -100 0 0 {name=MO3 L=4 W=0.5 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 -70 0 1 {name=l64 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1700 -100 0 1 {name=l65 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1680 -220 0 0 {name=MOC3 L=1 W=4 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1700 -220 0 1 {name=l66 sig_type=std_logic lab=VSS}
N 1700 -190 1700 -130 {}
C {lab_wire.sym} 1700 -145 0 0 {name=l67 sig_type=std_logic lab=y3}
N 1660 -100 1640 -100 {}
N 1640 -100 1640 -40 {}
N 1660 -220 1620 -220 {}
N 1620 -220 1620 -140 {}
N 1700 -160 1760 -160 {}
C {capa.sym} 1760 -130 0 0 {name=CWY3 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 1760 -100 0 0 {name=l68 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1680 -340 0 0 {name=MG3 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 -370 0 1 {name=l69 sig_type=std_logic lab=IPTAT}
C {lab_pin.sym} 1700 -340 0 1 {name=l70 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1660 -340 0 0 {name=l71 sig_type=std_logic lab=tb[3]}
N 1700 -310 1700 -250 {}
C {lab_wire.sym} 1700 -280 0 0 {name=l72 sig_type=std_logic lab=g3}
N 1700 -290 1760 -290 {}
C {capa.sym} 1760 -260 0 0 {name=CWG3 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 1760 -230 0 0 {name=l73 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1920 -100 0 0 {name=MO2 L=4 W=0.5 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1940 -70 0 1 {name=l74 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1940 -100 0 1 {name=l75 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1920 -220 0 0 {name=MOC2 L=1 W=4 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1940 -220 0 1 {name=l76 sig_type=std_logic lab=VSS}
N 1940 -190 1940 -130 {}
C {lab_wire.sym} 1940 -145 0 0 {name=l77 sig_type=std_logic lab=y2}
N 1900 -100 1880 -100 {}
N 1880 -100 1880 -40 {}
N 1900 -220 1860 -220 {}
N 1860 -220 1860 -140 {}
N 1940 -160 2000 -160 {}
C {capa.sym} 2000 -130 0 0 {name=CWY2 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 2000 -100 0 0 {name=l78 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1920 -340 0 0 {name=MG2 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1940 -370 0 1 {name=l79 sig_type=std_logic lab=IPTAT}
C {lab_pin.sym} 1940 -340 0 1 {name=l80 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1900 -340 0 0 {name=l81 sig_type=std_logic lab=tb[2]}
N 1940 -310 1940 -250 {}
C {lab_wire.sym} 1940 -280 0 0 {name=l82 sig_type=std_logic lab=g2}
N 1940 -290 2000 -290 {}
C {capa.sym} 2000 -260 0 0 {name=CWG2 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 2000 -230 0 0 {name=l83 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2160 -100 0 0 {name=MO1 L=4 W=0.5 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2180 -70 0 1 {name=l84 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2180 -100 0 1 {name=l85 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2160 -220 0 0 {name=MOC1 L=1 W=4 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2180 -220 0 1 {name=l86 sig_type=std_logic lab=VSS}
N 2180 -190 2180 -130 {}
C {lab_wire.sym} 2180 -145 0 0 {name=l87 sig_type=std_logic lab=y1}
N 2140 -100 2120 -100 {}
N 2120 -100 2120 -40 {}
N 2140 -220 2100 -220 {}
N 2100 -220 2100 -140 {}
N 2180 -160 2240 -160 {}
C {capa.sym} 2240 -130 0 0 {name=CWY1 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 2240 -100 0 0 {name=l88 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2160 -340 0 0 {name=MG1 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2180 -370 0 1 {name=l89 sig_type=std_logic lab=IPTAT}
C {lab_pin.sym} 2180 -340 0 1 {name=l90 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2140 -340 0 0 {name=l91 sig_type=std_logic lab=tb[1]}
N 2180 -310 2180 -250 {}
C {lab_wire.sym} 2180 -280 0 0 {name=l92 sig_type=std_logic lab=g1}
N 2180 -290 2240 -290 {}
C {capa.sym} 2240 -260 0 0 {name=CWG1 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 2240 -230 0 0 {name=l93 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -100 0 0 {name=MO0 L=4 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 -70 0 1 {name=l94 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2420 -100 0 1 {name=l95 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 -220 0 0 {name=MOC0 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2420 -220 0 1 {name=l96 sig_type=std_logic lab=VSS}
N 2420 -190 2420 -130 {}
C {lab_wire.sym} 2420 -145 0 0 {name=l97 sig_type=std_logic lab=y0}
N 2380 -100 2360 -100 {}
N 2360 -100 2360 -40 {}
N 2380 -220 2340 -220 {}
N 2340 -220 2340 -140 {}
N 2420 -160 2480 -160 {}
C {capa.sym} 2480 -130 0 0 {name=CWY0 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 2480 -100 0 0 {name=l98 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -340 0 0 {name=MG0 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 -370 0 1 {name=l99 sig_type=std_logic lab=IPTAT}
C {lab_pin.sym} 2420 -340 0 1 {name=l100 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2380 -340 0 0 {name=l101 sig_type=std_logic lab=tb[0]}
N 2420 -310 2420 -250 {}
C {lab_wire.sym} 2420 -280 0 0 {name=l102 sig_type=std_logic lab=g0}
N 2420 -290 2480 -290 {}
C {capa.sym} 2480 -260 0 0 {name=CWG0 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 2480 -230 0 0 {name=l103 sig_type=std_logic lab=VSS}
T {group switch} 2440 -390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2640 -100 0 0 {name=MR L=4 W=0.5 nf=1 mult=6 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2660 -70 0 1 {name=l104 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2660 -100 0 1 {name=l105 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2640 -220 0 0 {name=MRC L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2660 -250 0 1 {name=l106 sig_type=std_logic lab=IREG}
C {lab_pin.sym} 2660 -220 0 1 {name=l107 sig_type=std_logic lab=VSS}
N 2660 -190 2660 -130 {}
C {lab_wire.sym} 2660 -145 0 0 {name=l108 sig_type=std_logic lab=yr}
N 2620 -100 2600 -100 {}
N 2600 -100 2600 -40 {}
N 2620 -220 2580 -220 {}
N 2580 -220 2580 -140 {}
N 2660 -160 2720 -160 {}
C {capa.sym} 2720 -130 0 0 {name=CW11 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 2720 -100 0 0 {name=l109 sig_type=std_logic lab=VSS}
T {IREG, 6 units, as the output diode} 2600 -290 0 0 0.2 0.2 {}
N -60 -140 2580 -140 {}
N 940 -40 2900 -40 {}
C {sky130_fd_pr/pfet_01v8.sym} -240 -400 0 0 {name=MX1 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -220 -430 0 1 {name=l110 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -220 -400 0 1 {name=l111 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -260 -400 0 0 {name=l112 sig_type=std_logic lab=RUN}
N -220 -370 -220 -330 {}
N -220 -330 -20 -330 {}
T {RUN low: mirror off, diodes pulled down} -380 -300 0 0 0.2 0.2 {}
T {Start-up: MSN holds kick low while the loop conducts. With RUN high and} 2900 -700 0 0 0.2 0.2 {}
T {the loop dead, MSU pulls kick up and MS2 pulls pg down, at any time.} 2900 -680 0 0 0.2 0.2 {}
T {MSP holds kick at VDD while RUN is low, because MSU's long channel} 2900 -660 0 0 0.2 0.2 {}
T {takes microseconds to charge and would miss an EN at the ramp's end.} 2900 -640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2940 -400 0 0 {name=MSU[3:0] L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2960 -430 0 1 {name=l113 sig_type=std_logic lab=VDD,su[2:0]}
C {lab_pin.sym} 2960 -370 0 1 {name=l114 sig_type=std_logic lab=su[2:0],kick}
C {lab_pin.sym} 2960 -400 0 1 {name=l115 sig_type=std_logic lab=VDD}
N 2920 -400 2900 -400 {}
N 2900 -400 2900 -600 {}
N 2900 -600 400 -600 {}
N 400 -600 400 -60 {}
N 400 -60 360 -60 {}
T {4 in series: weak pull-up, full drive with ng low,} 2800 -460 0 0 0.2 0.2 {}
T {tens of nA with the loop running} 2800 -445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2940 -200 0 0 {name=MSN L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2960 -170 0 1 {name=l116 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2960 -200 0 1 {name=l117 sig_type=std_logic lab=VSS}
T {senses the loop, strong against MSU} 2800 -160 0 0 0.2 0.2 {}
N 2960 -230 2960 -300 {}
C {lab_wire.sym} 2960 -300 0 0 {name=l118 sig_type=std_logic lab=kick}
C {sky130_fd_pr/pfet_01v8.sym} 3060 -380 0 0 {name=MSP L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3080 -410 0 1 {name=l177 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3080 -380 0 1 {name=l178 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3040 -380 0 0 {name=l179 sig_type=std_logic lab=RUN}
N 3080 -350 3080 -300 {}
N 2960 -300 3080 -300 {}
T {kick precharge; W=1 L=0.5: a plain switch,} 3100 -360 0 0 0.2 0.2 {}
T {fast on kick's few fF, off while RUN is high} 3100 -340 0 0 0.2 0.2 {}
N 2920 -200 2900 -200 {}
N 2900 -200 2900 -40 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 -200 0 0 {name=MS2 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 -200 0 1 {name=l119 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3200 -80 0 0 {name=MS3 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 -50 0 1 {name=l120 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3220 -80 0 1 {name=l121 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3180 -80 0 0 {name=l122 sig_type=std_logic lab=RUN}
N 3180 -200 3140 -200 {}
N 3140 -200 3140 -280 {}
N 3140 -280 2960 -280 {}
N 3220 -230 3220 -480 {}
N -140 -480 3220 -480 {}
N 3220 -170 3220 -110 {}
C {lab_wire.sym} 3220 -130 0 0 {name=l123 sig_type=std_logic lab=ks}
T {kick device} 3240 -180 0 0 0.2 0.2 {}
T {Source resistor: 61 fixed units, trim groups of 16 8 4 2 1 units at the grounded end,} -300 90 0 0 0.3 0.3 {}
T {every unit res_high_po W=0.69 L=4.5; a TRIM bit high puts its group in series} -300 115 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 20 230 0 0 {name=RF[60:0] W=0.69 L=4.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 20 200 0 1 {name=l124 sig_type=std_logic lab=nsrc,rf[59:0]}
C {lab_pin.sym} 20 260 0 1 {name=l125 sig_type=std_logic lab=rf[59:0],t5}
C {lab_pin.sym} 0 230 0 0 {name=l126 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 260 230 0 0 {name=R4[15:0] W=0.69 L=4.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 260 200 0 1 {name=l127 sig_type=std_logic lab=t5,r4[14:0]}
C {lab_pin.sym} 260 260 0 1 {name=l128 sig_type=std_logic lab=r4[14:0],t4}
C {lab_pin.sym} 240 230 0 0 {name=l129 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 460 230 0 0 {name=R3[7:0] W=0.69 L=4.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 460 200 0 1 {name=l130 sig_type=std_logic lab=t4,r3[6:0]}
C {lab_pin.sym} 460 260 0 1 {name=l131 sig_type=std_logic lab=r3[6:0],t3}
C {lab_pin.sym} 440 230 0 0 {name=l132 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 660 230 0 0 {name=R2[3:0] W=0.69 L=4.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 660 200 0 1 {name=l133 sig_type=std_logic lab=t3,r2[2:0]}
C {lab_pin.sym} 660 260 0 1 {name=l134 sig_type=std_logic lab=r2[2:0],t2}
C {lab_pin.sym} 640 230 0 0 {name=l135 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 860 230 0 0 {name=R1[1:0] W=0.69 L=4.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 860 200 0 1 {name=l136 sig_type=std_logic lab=t2,r1[0:0]}
C {lab_pin.sym} 860 260 0 1 {name=l137 sig_type=std_logic lab=r1[0:0],t1}
C {lab_pin.sym} 840 230 0 0 {name=l138 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1060 230 0 0 {name=R0 W=0.69 L=4.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1060 200 0 1 {name=l139 sig_type=std_logic lab=t1}
C {lab_pin.sym} 1060 260 0 1 {name=l140 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1040 230 0 0 {name=l141 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1300 230 0 0 {name=MT[4:0] L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 200 0 1 {name=l142 sig_type=std_logic lab=t5,t4,t3,t2,t1}
C {lab_pin.sym} 1320 260 0 1 {name=l143 sig_type=std_logic lab=t4,t3,t2,t1,VSS}
C {lab_pin.sym} 1320 230 0 1 {name=l144 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1280 230 0 0 {name=l145 sig_type=std_logic lab=tb[4:0]}
T {group shorts, one per bit} 1340 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 200 0 0 {name=MIP[4:0] L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 170 0 1 {name=l146 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1620 200 0 1 {name=l147 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1600 320 0 0 {name=MIN[4:0] L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 350 0 1 {name=l148 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 320 0 1 {name=l149 sig_type=std_logic lab=VSS}
N 1620 230 1620 290 {}
C {lab_wire.sym} 1620 260 0 0 {name=l150 sig_type=std_logic lab=tb[4:0]}
N 1580 200 1540 200 {}
N 1540 200 1540 320 {}
N 1540 320 1580 320 {}
C {lab_pin.sym} 1540 260 0 0 {name=l151 sig_type=std_logic lab=TRIM[4:0]}
T {TRIM inverters} 1660 380 0 0 0.2 0.2 {}
T {wire loads, 2 fF a net} -300 500 0 0 0.3 0.3 {}
C {capa.sym} 140 -30 0 0 {name=CW1 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 140 0 0 0 {name=l152 sig_type=std_logic lab=VSS}
N 20 -130 100 -130 {}
C {capa.sym} 100 -100 0 0 {name=CW2 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 100 -70 0 0 {name=l153 sig_type=std_logic lab=VSS}
N 20 10 80 10 {}
C {capa.sym} 80 40 0 0 {name=CW3 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 80 70 0 0 {name=l154 sig_type=std_logic lab=VSS}
C {capa.sym} -120 -450 0 0 {name=CW4 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} -120 -420 0 0 {name=l155 sig_type=std_logic lab=VSS}
C {capa.sym} 380 -110 0 0 {name=CW5 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 380 -80 0 0 {name=l156 sig_type=std_logic lab=VSS}
N 260 -350 320 -350 {}
C {capa.sym} 320 -320 0 0 {name=CW6 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 320 -290 0 0 {name=l157 sig_type=std_logic lab=VSS}
C {capa.sym} 820 -530 0 0 {name=CW7 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 820 -500 0 0 {name=l158 sig_type=std_logic lab=VSS}
N 980 -350 1040 -350 {}
C {capa.sym} 1040 -320 0 0 {name=CW8 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 1040 -290 0 0 {name=l159 sig_type=std_logic lab=VSS}
C {capa.sym} 1300 -10 0 0 {name=CW9 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 1300 20 0 0 {name=l160 sig_type=std_logic lab=VSS}
N 2960 -250 3040 -250 {}
C {capa.sym} 3040 -220 0 0 {name=CW12 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 3040 -190 0 0 {name=l161 sig_type=std_logic lab=VSS}
N 3220 -140 3280 -140 {}
C {capa.sym} 3280 -110 0 0 {name=CW13 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 3280 -80 0 0 {name=l162 sig_type=std_logic lab=VSS}
C {capa.sym} -200 600 0 0 {name=CW14[4:0] m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} -200 570 0 0 {name=l163 sig_type=std_logic lab=tb[4:0]}
C {lab_pin.sym} -200 630 0 0 {name=l164 sig_type=std_logic lab=VSS}
C {capa.sym} -40 600 0 0 {name=CW15[4:0] m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} -40 570 0 0 {name=l165 sig_type=std_logic lab=t5,t4,t3,t2,t1}
C {lab_pin.sym} -40 630 0 0 {name=l166 sig_type=std_logic lab=VSS}
C {capa.sym} 120 600 0 0 {name=CW16[4:0] m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 120 570 0 0 {name=l167 sig_type=std_logic lab=TRIM[4:0]}
C {lab_pin.sym} 120 630 0 0 {name=l168 sig_type=std_logic lab=VSS}
C {capa.sym} 280 600 0 0 {name=CW17 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 280 570 0 0 {name=l169 sig_type=std_logic lab=IPTAT}
C {lab_pin.sym} 280 630 0 0 {name=l170 sig_type=std_logic lab=VSS}
C {capa.sym} 440 600 0 0 {name=CW18 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 440 570 0 0 {name=l171 sig_type=std_logic lab=IREG}
C {lab_pin.sym} 440 630 0 0 {name=l172 sig_type=std_logic lab=VSS}
C {capa.sym} 600 600 0 0 {name=CW19 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 600 570 0 0 {name=l173 sig_type=std_logic lab=RUN}
C {lab_pin.sym} 600 630 0 0 {name=l174 sig_type=std_logic lab=VSS}
C {capa.sym} 760 600 0 0 {name=CW20 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 760 570 0 0 {name=l175 sig_type=std_logic lab=RUNB}
C {lab_pin.sym} 760 630 0 0 {name=l176 sig_type=std_logic lab=VSS}
