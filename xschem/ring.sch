v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ring.sch: five-stage MIM-loaded current-starved ring} -40 -200 0 0 0.4 0.4 {}
T {Stages 2 to 5 repeat stage 1 device for device. CW, CWO, CWP and CWN are estimated wire loads.} -40 -140 0 0 0.25 0.25 {}
T {MNB: bias diode on the sourced IOSC; L=4 for
matching and output resistance
MNC: 1:1 copy of IOSC into the PMOS diode
MPB: PMOS diode; lvt leaves drain room for MNC
at ss_cold} 60 600 0 0 0.2 0.2 {}
T {MPS1: starving source, 1:1 copy of the PMOS
diode
MPI1: inverter pfet, lvt 1/1: L=1 holds its
off current under 2% of IOSC at fs, 85 C
MNI1: inverter nfet, lvt 4/0.5: wide for a
low, corner-steady Vgs; small gate area for
the MIM share
MNS1: starving source, 1:1 copy of IOSC
C1: stage MIM returned to VRAIL, so the rail's
rise breaks the ring's symmetry at start
MPH: holds OSC1 at VRAIL while RUN is low; lvt
to win over IOSC at ss, -40 C} 440 600 0 0 0.2 0.2 {}
T {C2: 7 x 7 um stage MIM, 85% or more of the
node; sets the period} 1020 600 0 0 0.2 0.2 {}
T {MPB1I: strong pfet, so the nfet alone sets the
switching point
MNB1I: threshold nfet; its Vgs at one unit
places the switching point near VRAIL/2
MNB1SA: two units of pull-down against one of
pull-up} 2840 600 0 0 0.2 0.2 {}
T {MNB2I: second buffer nfet} 3320 600 0 0 0.2 0.2 {}
N -40 20 290 20 {}
N 290 20 520 20 {}
N 520 20 600 20 {}
N 600 20 720 20 {}
N 720 20 1000 20 {}
N 1000 20 1480 20 {}
N 1480 20 1960 20 {}
N 1960 20 2440 20 {}
N 2440 20 2920 20 {}
N 2920 20 3400 20 {}
N 3400 20 3440 20 {}
N -40 460 140 460 {}
N 140 460 290 460 {}
N 290 460 520 460 {}
N 520 460 1000 460 {}
N 1000 460 1080 460 {}
N 1080 460 1480 460 {}
N 1480 460 1560 460 {}
N 1560 460 1960 460 {}
N 1960 460 2040 460 {}
N 2040 460 2440 460 {}
N 2440 460 2520 460 {}
N 2520 460 2920 460 {}
N 2920 460 3070 460 {}
N 3070 460 3400 460 {}
N 3400 460 3500 460 {}
N -40 500 60 500 {}
N 60 500 100 500 {}
N 100 500 250 500 {}
N 250 500 480 500 {}
N 480 500 960 500 {}
N 960 500 1440 500 {}
N 1440 500 1920 500 {}
N 1920 500 2400 500 {}
N 2400 500 2880 500 {}
N 2880 500 3030 500 {}
N 3030 500 3360 500 {}
N 3360 500 3510 500 {}
N 250 -20 370 -20 {}
N 370 -20 480 -20 {}
N 480 -20 960 -20 {}
N 960 -20 1440 -20 {}
N 1440 -20 1920 -20 {}
N 1920 -20 2400 -20 {}
N 2400 -20 2880 -20 {}
N 2880 -20 3360 -20 {}
N 140 350 140 330 {}
N 140 330 100 330 {}
N 100 330 100 380 {}
N 100 380 100 500 {}
N 140 410 140 460 {}
N 140 380 160 380 {}
N 160 380 160 410 {}
N 160 410 140 410 {}
N 250 380 250 500 {}
N 290 410 290 460 {}
N 290 380 310 380 {}
N 310 380 310 410 {}
N 310 410 290 410 {}
N 290 50 290 20 {}
N 290 80 310 80 {}
N 310 80 310 50 {}
N 310 50 290 50 {}
N 290 110 290 130 {}
N 290 130 290 350 {}
N 250 80 250 130 {}
N 250 130 290 130 {}
N 250 80 250 -20 {}
N 520 20 520 50 {}
N 480 -20 480 80 {}
N 520 80 540 80 {}
N 540 80 540 50 {}
N 540 50 520 50 {}
N 520 110 520 130 {}
N 520 130 520 150 {}
N 520 180 540 180 {}
N 540 180 540 80 {}
N 460 130 520 130 {}
N 520 410 520 460 {}
N 480 380 480 500 {}
N 520 280 540 280 {}
N 540 280 540 380 {}
N 520 380 540 380 {}
N 540 380 540 410 {}
N 540 410 520 410 {}
N 520 310 520 330 {}
N 520 330 520 350 {}
N 460 330 520 330 {}
N 520 210 520 230 {}
N 520 230 520 250 {}
N 480 180 480 230 {}
N 480 230 480 280 {}
N 600 130 600 20 {}
N 600 190 600 230 {}
N 520 230 560 230 {}
N 560 230 600 230 {}
N 600 230 660 230 {}
N 660 230 720 230 {}
N 720 230 960 230 {}
N 1000 20 1000 50 {}
N 960 -20 960 80 {}
N 1000 80 1020 80 {}
N 1020 80 1020 50 {}
N 1020 50 1000 50 {}
N 1000 110 1000 130 {}
N 1000 130 1000 150 {}
N 1000 180 1020 180 {}
N 1020 180 1020 80 {}
N 940 130 1000 130 {}
N 1000 410 1000 460 {}
N 960 380 960 500 {}
N 1000 280 1020 280 {}
N 1020 280 1020 380 {}
N 1000 380 1020 380 {}
N 1020 380 1020 410 {}
N 1020 410 1000 410 {}
N 1000 310 1000 330 {}
N 1000 330 1000 350 {}
N 940 330 1000 330 {}
N 1000 210 1000 230 {}
N 1000 230 1000 250 {}
N 960 180 960 230 {}
N 960 230 960 280 {}
N 1080 230 1080 270 {}
N 1080 330 1080 460 {}
N 1000 230 1040 230 {}
N 1040 230 1080 230 {}
N 1080 230 1140 230 {}
N 1140 230 1440 230 {}
N 1480 20 1480 50 {}
N 1440 -20 1440 80 {}
N 1480 80 1500 80 {}
N 1500 80 1500 50 {}
N 1500 50 1480 50 {}
N 1480 110 1480 130 {}
N 1480 130 1480 150 {}
N 1480 180 1500 180 {}
N 1500 180 1500 80 {}
N 1420 130 1480 130 {}
N 1480 410 1480 460 {}
N 1440 380 1440 500 {}
N 1480 280 1500 280 {}
N 1500 280 1500 380 {}
N 1480 380 1500 380 {}
N 1500 380 1500 410 {}
N 1500 410 1480 410 {}
N 1480 310 1480 330 {}
N 1480 330 1480 350 {}
N 1420 330 1480 330 {}
N 1480 210 1480 230 {}
N 1480 230 1480 250 {}
N 1440 180 1440 230 {}
N 1440 230 1440 280 {}
N 1560 230 1560 270 {}
N 1560 330 1560 460 {}
N 1480 230 1520 230 {}
N 1520 230 1560 230 {}
N 1560 230 1620 230 {}
N 1620 230 1920 230 {}
N 1960 20 1960 50 {}
N 1920 -20 1920 80 {}
N 1960 80 1980 80 {}
N 1980 80 1980 50 {}
N 1980 50 1960 50 {}
N 1960 110 1960 130 {}
N 1960 130 1960 150 {}
N 1960 180 1980 180 {}
N 1980 180 1980 80 {}
N 1900 130 1960 130 {}
N 1960 410 1960 460 {}
N 1920 380 1920 500 {}
N 1960 280 1980 280 {}
N 1980 280 1980 380 {}
N 1960 380 1980 380 {}
N 1980 380 1980 410 {}
N 1980 410 1960 410 {}
N 1960 310 1960 330 {}
N 1960 330 1960 350 {}
N 1900 330 1960 330 {}
N 1960 210 1960 230 {}
N 1960 230 1960 250 {}
N 1920 180 1920 230 {}
N 1920 230 1920 280 {}
N 2040 230 2040 270 {}
N 2040 330 2040 460 {}
N 1960 230 2000 230 {}
N 2000 230 2040 230 {}
N 2040 230 2100 230 {}
N 2100 230 2400 230 {}
N 2440 20 2440 50 {}
N 2400 -20 2400 80 {}
N 2440 80 2460 80 {}
N 2460 80 2460 50 {}
N 2460 50 2440 50 {}
N 2440 110 2440 130 {}
N 2440 130 2440 150 {}
N 2440 180 2460 180 {}
N 2460 180 2460 80 {}
N 2380 130 2440 130 {}
N 2440 410 2440 460 {}
N 2400 380 2400 500 {}
N 2440 280 2460 280 {}
N 2460 280 2460 380 {}
N 2440 380 2460 380 {}
N 2460 380 2460 410 {}
N 2460 410 2440 410 {}
N 2440 310 2440 330 {}
N 2440 330 2440 350 {}
N 2380 330 2440 330 {}
N 2440 210 2440 230 {}
N 2440 230 2440 250 {}
N 2400 180 2400 230 {}
N 2400 230 2400 280 {}
N 2520 230 2520 270 {}
N 2520 330 2520 460 {}
N 2440 230 2480 230 {}
N 2480 230 2520 230 {}
N 2520 230 2580 230 {}
N 2580 230 2640 230 {}
N 2640 230 2880 230 {}
N 2920 20 2920 50 {}
N 2880 -20 2880 80 {}
N 2920 80 2940 80 {}
N 2940 80 2940 50 {}
N 2940 50 2920 50 {}
N 2920 110 2920 130 {}
N 2920 130 2920 150 {}
N 2920 180 2940 180 {}
N 2940 180 2940 80 {}
N 2860 130 2920 130 {}
N 2920 410 2920 460 {}
N 2880 380 2880 500 {}
N 2920 280 2940 280 {}
N 2940 280 2940 380 {}
N 2920 380 2940 380 {}
N 2940 380 2940 410 {}
N 2940 410 2920 410 {}
N 2920 310 2920 330 {}
N 2920 330 2920 350 {}
N 2860 330 2920 330 {}
N 2920 210 2920 230 {}
N 2920 230 2920 250 {}
N 2880 180 2880 230 {}
N 2880 230 2880 280 {}
N 2920 230 3020 230 {}
N 3020 230 3100 230 {}
N 3100 230 3360 230 {}
N 2920 330 3070 330 {}
N 3070 330 3070 350 {}
N 3030 380 3030 500 {}
N 3070 410 3070 460 {}
N 3070 380 3090 380 {}
N 3090 380 3090 410 {}
N 3090 410 3070 410 {}
N 3400 20 3400 50 {}
N 3360 -20 3360 80 {}
N 3400 80 3420 80 {}
N 3420 80 3420 50 {}
N 3420 50 3400 50 {}
N 3400 110 3400 130 {}
N 3400 130 3400 150 {}
N 3400 180 3420 180 {}
N 3420 180 3420 80 {}
N 3340 130 3400 130 {}
N 3400 410 3400 460 {}
N 3360 380 3360 500 {}
N 3400 280 3420 280 {}
N 3420 280 3420 380 {}
N 3400 380 3420 380 {}
N 3420 380 3420 410 {}
N 3420 410 3400 410 {}
N 3400 310 3400 330 {}
N 3400 330 3400 350 {}
N 3340 330 3400 330 {}
N 3400 210 3400 230 {}
N 3400 230 3400 250 {}
N 3360 180 3360 230 {}
N 3360 230 3360 280 {}
N 3400 230 3500 230 {}
N 3500 230 3540 230 {}
N 720 70 720 20 {}
N 720 100 740 100 {}
N 740 100 740 70 {}
N 740 70 720 70 {}
N 720 130 720 230 {}
N 640 100 680 100 {}
N 640 100 640 130 {}
N 2640 230 2640 560 {}
N 2640 560 420 560 {}
N 420 560 420 230 {}
N 420 230 480 230 {}
C {iopin.sym} -40 20 0 0 {name=p1 lab=VRAIL}
C {iopin.sym} -40 460 0 0 {name=p2 lab=VSS}
C {ipin.sym} 640 100 0 0 {name=p3 lab=RUN}
C {iopin.sym} -40 500 0 0 {name=p4 lab=IOSC}
C {opin.sym} 3540 230 0 0 {name=p5 lab=OUT}
C {opin.sym} 3100 230 0 0 {name=p6 lab=OUTB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 120 380 0 0 {name=MNB L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 270 380 0 0 {name=MNC L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 270 80 0 0 {name=MPB L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_wire.sym} 250 -20 0 0 {name=l1 sig_type=std_logic lab=VBP}
C {capa.sym} 60 530 0 0 {name=CW1 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 60 560 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {capa.sym} 370 -50 0 0 {name=CW2 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 370 -80 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 80 0 0 {name=MPS1 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 180 0 0 {name=MPI1 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 280 0 0 {name=MNI1 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 380 0 0 {name=MNS1 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_wire.sym} 520 130 0 0 {name=l4 sig_type=std_logic lab=PSRC1}
C {capa.sym} 460 160 0 0 {name=CWP1 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 460 190 0 0 {name=l5 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 520 330 0 0 {name=l6 sig_type=std_logic lab=NSRC1}
C {capa.sym} 460 360 0 0 {name=CWN1 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 460 390 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 160 0 0 {name=C1 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {capa.sym} 660 260 0 0 {name=CWO1 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 660 290 0 0 {name=l8 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 560 230 0 0 {name=l9 sig_type=std_logic lab=OSC1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 980 80 0 0 {name=MPS2 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 980 180 0 0 {name=MPI2 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 980 280 0 0 {name=MNI2 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 980 380 0 0 {name=MNS2 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_wire.sym} 1000 130 0 0 {name=l10 sig_type=std_logic lab=PSRC2}
C {capa.sym} 940 160 0 0 {name=CWP2 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 940 190 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 1000 330 0 0 {name=l12 sig_type=std_logic lab=NSRC2}
C {capa.sym} 940 360 0 0 {name=CWN2 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 940 390 0 0 {name=l13 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1080 300 0 0 {name=C2 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {capa.sym} 1140 260 0 0 {name=CWO2 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 1140 290 0 0 {name=l14 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 1040 230 0 0 {name=l15 sig_type=std_logic lab=OSC2}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1460 80 0 0 {name=MPS3 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1460 180 0 0 {name=MPI3 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1460 280 0 0 {name=MNI3 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1460 380 0 0 {name=MNS3 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_wire.sym} 1480 130 0 0 {name=l16 sig_type=std_logic lab=PSRC3}
C {capa.sym} 1420 160 0 0 {name=CWP3 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 1420 190 0 0 {name=l17 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 1480 330 0 0 {name=l18 sig_type=std_logic lab=NSRC3}
C {capa.sym} 1420 360 0 0 {name=CWN3 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 1420 390 0 0 {name=l19 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1560 300 0 0 {name=C3 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {capa.sym} 1620 260 0 0 {name=CWO3 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 1620 290 0 0 {name=l20 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 1520 230 0 0 {name=l21 sig_type=std_logic lab=OSC3}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1940 80 0 0 {name=MPS4 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1940 180 0 0 {name=MPI4 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1940 280 0 0 {name=MNI4 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1940 380 0 0 {name=MNS4 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_wire.sym} 1960 130 0 0 {name=l22 sig_type=std_logic lab=PSRC4}
C {capa.sym} 1900 160 0 0 {name=CWP4 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 1900 190 0 0 {name=l23 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 1960 330 0 0 {name=l24 sig_type=std_logic lab=NSRC4}
C {capa.sym} 1900 360 0 0 {name=CWN4 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 1900 390 0 0 {name=l25 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2040 300 0 0 {name=C4 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {capa.sym} 2100 260 0 0 {name=CWO4 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 2100 290 0 0 {name=l26 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 2000 230 0 0 {name=l27 sig_type=std_logic lab=OSC4}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2420 80 0 0 {name=MPS5 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2420 180 0 0 {name=MPI5 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2420 280 0 0 {name=MNI5 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2420 380 0 0 {name=MNS5 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_wire.sym} 2440 130 0 0 {name=l28 sig_type=std_logic lab=PSRC5}
C {capa.sym} 2380 160 0 0 {name=CWP5 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 2380 190 0 0 {name=l29 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 2440 330 0 0 {name=l30 sig_type=std_logic lab=NSRC5}
C {capa.sym} 2380 360 0 0 {name=CWN5 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 2380 390 0 0 {name=l31 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2520 300 0 0 {name=C5 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {capa.sym} 2580 260 0 0 {name=CWO5 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 2580 290 0 0 {name=l32 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 2480 230 0 0 {name=l33 sig_type=std_logic lab=OSC5}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2900 80 0 0 {name=MPB1S L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2900 180 0 0 {name=MPB1I L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2900 280 0 0 {name=MNB1I L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2900 380 0 0 {name=MNB1SA L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_wire.sym} 2920 130 0 0 {name=l34 sig_type=std_logic lab=BUFP1}
C {capa.sym} 2860 160 0 0 {name=CWP6 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 2860 190 0 0 {name=l35 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 2920 330 0 0 {name=l36 sig_type=std_logic lab=BUFN1}
C {capa.sym} 2860 360 0 0 {name=CWN6 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 2860 390 0 0 {name=l37 sig_type=std_logic lab=VSS}
C {capa.sym} 3020 260 0 0 {name=CWOUTB m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 3020 290 0 0 {name=l38 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3050 380 0 0 {name=MNB1SB L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3380 80 0 0 {name=MPB2S L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3380 180 0 0 {name=MPB2I L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3380 280 0 0 {name=MNB2I L=0.25 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3380 380 0 0 {name=MNB2S L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_wire.sym} 3400 130 0 0 {name=l39 sig_type=std_logic lab=BUFP2}
C {capa.sym} 3340 160 0 0 {name=CWP7 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 3340 190 0 0 {name=l40 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 3400 330 0 0 {name=l41 sig_type=std_logic lab=BUFN2}
C {capa.sym} 3340 360 0 0 {name=CWN7 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 3340 390 0 0 {name=l42 sig_type=std_logic lab=VSS}
C {capa.sym} 3500 260 0 0 {name=CWOUT m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 3500 290 0 0 {name=l43 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 100 0 0 {name=MPH L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {capa.sym} 640 160 0 0 {name=CW3 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 640 190 0 0 {name=l44 sig_type=std_logic lab=VSS}
