v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dac.sch: binary frequency DAC with wake-up boost} -400 -400 0 0 0.60 0.60 {}
C {iopin.sym} -600 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -600 40 0 0 {name=p2 lab=VSS}
C {ipin.sym} -600 80 0 0 {name=p3 lab=RUN}
C {ipin.sym} -600 120 0 0 {name=p4 lab=RUNB}
C {ipin.sym} -600 160 0 0 {name=p5 lab=FREQ5}
C {ipin.sym} -600 200 0 0 {name=p6 lab=FREQ4}
C {ipin.sym} -600 240 0 0 {name=p7 lab=FREQ3}
C {ipin.sym} -600 280 0 0 {name=p8 lab=FREQ2}
C {ipin.sym} -600 320 0 0 {name=p9 lab=FREQ1}
C {ipin.sym} -600 360 0 0 {name=p10 lab=FREQ0}
C {iopin.sym} -600 400 0 0 {name=p11 lab=ISUM}
C {opin.sym} -600 440 0 0 {name=p12 lab=IOSC}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MDIODE[25:0] L=4 W=42.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=ISUM}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=ISUM}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {summing diode, 552 units of W/L at L=4: 3.09 uA gives 0.85 uA at code 32} 60 40 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 0 0 0 {name=MBASE[9:0] L=4 W=24 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 -30 0 1 {name=l5 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 240 0 0 0 {name=l6 sig_type=std_logic lab=ISUM}
C {lab_pin.sym} 280 30 0 1 {name=l7 sig_type=std_logic lab=IOSC}
C {lab_pin.sym} 280 0 0 1 {name=l8 sig_type=std_logic lab=VDD}
T {base B=120 units, same length as the diode; the first step stays under 1% with the ring's slope} 320 40 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 160 0 0 {name=MUNIT5[31:0] L=20 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 130 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 160 0 0 {name=l10 sig_type=std_logic lab=ISUM}
C {lab_pin.sym} 20 190 0 1 {name=l11 sig_type=std_logic lab=D5}
C {lab_pin.sym} 20 160 0 1 {name=l12 sig_type=std_logic lab=VDD}
T {unit 10/20, 200 um2 for 1.5% spread at -40 C; 32 units} 60 200 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 160 0 0 {name=MUNIT4[15:0] L=20 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 130 0 1 {name=l13 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 240 160 0 0 {name=l14 sig_type=std_logic lab=ISUM}
C {lab_pin.sym} 280 190 0 1 {name=l15 sig_type=std_logic lab=D4}
C {lab_pin.sym} 280 160 0 1 {name=l16 sig_type=std_logic lab=VDD}
T {unit 10/20, 200 um2 for 1.5% spread at -40 C; 16 units} 320 200 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 160 0 0 {name=MUNIT3[7:0] L=20 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 130 0 1 {name=l17 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 500 160 0 0 {name=l18 sig_type=std_logic lab=ISUM}
C {lab_pin.sym} 540 190 0 1 {name=l19 sig_type=std_logic lab=D3}
C {lab_pin.sym} 540 160 0 1 {name=l20 sig_type=std_logic lab=VDD}
T {unit 10/20, 200 um2 for 1.5% spread at -40 C; 8 units} 580 200 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 160 0 0 {name=MUNIT2[3:0] L=20 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 130 0 1 {name=l21 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 760 160 0 0 {name=l22 sig_type=std_logic lab=ISUM}
C {lab_pin.sym} 800 190 0 1 {name=l23 sig_type=std_logic lab=D2}
C {lab_pin.sym} 800 160 0 1 {name=l24 sig_type=std_logic lab=VDD}
T {unit 10/20, 200 um2 for 1.5% spread at -40 C; 4 units} 840 200 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 160 0 0 {name=MUNIT1[1:0] L=20 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 130 0 1 {name=l25 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 160 0 0 {name=l26 sig_type=std_logic lab=ISUM}
C {lab_pin.sym} 1060 190 0 1 {name=l27 sig_type=std_logic lab=D1}
C {lab_pin.sym} 1060 160 0 1 {name=l28 sig_type=std_logic lab=VDD}
T {unit 10/20, 200 um2 for 1.5% spread at -40 C; 2 units} 1100 200 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 160 0 0 {name=MUNIT0 L=20 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 130 0 1 {name=l29 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1280 160 0 0 {name=l30 sig_type=std_logic lab=ISUM}
C {lab_pin.sym} 1320 190 0 1 {name=l31 sig_type=std_logic lab=D0}
C {lab_pin.sym} 1320 160 0 1 {name=l32 sig_type=std_logic lab=VDD}
T {unit 10/20, 200 um2 for 1.5% spread at -40 C; 1 units} 1360 200 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 320 0 0 {name=MSW5 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 290 0 1 {name=l33 sig_type=std_logic lab=D5}
C {lab_pin.sym} -20 320 0 0 {name=l34 sig_type=std_logic lab=FREQ5_N}
C {lab_pin.sym} 20 350 0 1 {name=l35 sig_type=std_logic lab=IOSC}
C {lab_pin.sym} 20 320 0 1 {name=l36 sig_type=std_logic lab=VDD}
T {steering switch to IOSC} 60 360 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 320 0 0 {name=MDUMP5 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 290 0 1 {name=l37 sig_type=std_logic lab=D5}
C {lab_pin.sym} 240 320 0 0 {name=l38 sig_type=std_logic lab=FREQ5}
C {lab_pin.sym} 280 350 0 1 {name=l39 sig_type=std_logic lab=DUMP}
C {lab_pin.sym} 280 320 0 1 {name=l40 sig_type=std_logic lab=VDD}
T {steering switch to the dump} 320 360 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 320 0 0 {name=MSW4 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 290 0 1 {name=l41 sig_type=std_logic lab=D4}
C {lab_pin.sym} 500 320 0 0 {name=l42 sig_type=std_logic lab=FREQ4_N}
C {lab_pin.sym} 540 350 0 1 {name=l43 sig_type=std_logic lab=IOSC}
C {lab_pin.sym} 540 320 0 1 {name=l44 sig_type=std_logic lab=VDD}
T {steering switch to IOSC} 580 360 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 320 0 0 {name=MDUMP4 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 290 0 1 {name=l45 sig_type=std_logic lab=D4}
C {lab_pin.sym} 760 320 0 0 {name=l46 sig_type=std_logic lab=FREQ4}
C {lab_pin.sym} 800 350 0 1 {name=l47 sig_type=std_logic lab=DUMP}
C {lab_pin.sym} 800 320 0 1 {name=l48 sig_type=std_logic lab=VDD}
T {steering switch to the dump} 840 360 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 320 0 0 {name=MSW3 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 290 0 1 {name=l49 sig_type=std_logic lab=D3}
C {lab_pin.sym} 1020 320 0 0 {name=l50 sig_type=std_logic lab=FREQ3_N}
C {lab_pin.sym} 1060 350 0 1 {name=l51 sig_type=std_logic lab=IOSC}
C {lab_pin.sym} 1060 320 0 1 {name=l52 sig_type=std_logic lab=VDD}
T {steering switch to IOSC} 1100 360 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 320 0 0 {name=MDUMP3 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 290 0 1 {name=l53 sig_type=std_logic lab=D3}
C {lab_pin.sym} 1280 320 0 0 {name=l54 sig_type=std_logic lab=FREQ3}
C {lab_pin.sym} 1320 350 0 1 {name=l55 sig_type=std_logic lab=DUMP}
C {lab_pin.sym} 1320 320 0 1 {name=l56 sig_type=std_logic lab=VDD}
T {steering switch to the dump} 1360 360 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 480 0 0 {name=MSW2 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 450 0 1 {name=l57 sig_type=std_logic lab=D2}
C {lab_pin.sym} -20 480 0 0 {name=l58 sig_type=std_logic lab=FREQ2_N}
C {lab_pin.sym} 20 510 0 1 {name=l59 sig_type=std_logic lab=IOSC}
C {lab_pin.sym} 20 480 0 1 {name=l60 sig_type=std_logic lab=VDD}
T {steering switch to IOSC} 60 520 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 480 0 0 {name=MDUMP2 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 450 0 1 {name=l61 sig_type=std_logic lab=D2}
C {lab_pin.sym} 240 480 0 0 {name=l62 sig_type=std_logic lab=FREQ2}
C {lab_pin.sym} 280 510 0 1 {name=l63 sig_type=std_logic lab=DUMP}
C {lab_pin.sym} 280 480 0 1 {name=l64 sig_type=std_logic lab=VDD}
T {steering switch to the dump} 320 520 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 480 0 0 {name=MSW1 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 450 0 1 {name=l65 sig_type=std_logic lab=D1}
C {lab_pin.sym} 500 480 0 0 {name=l66 sig_type=std_logic lab=FREQ1_N}
C {lab_pin.sym} 540 510 0 1 {name=l67 sig_type=std_logic lab=IOSC}
C {lab_pin.sym} 540 480 0 1 {name=l68 sig_type=std_logic lab=VDD}
T {steering switch to IOSC} 580 520 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 480 0 0 {name=MDUMP1 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 450 0 1 {name=l69 sig_type=std_logic lab=D1}
C {lab_pin.sym} 760 480 0 0 {name=l70 sig_type=std_logic lab=FREQ1}
C {lab_pin.sym} 800 510 0 1 {name=l71 sig_type=std_logic lab=DUMP}
C {lab_pin.sym} 800 480 0 1 {name=l72 sig_type=std_logic lab=VDD}
T {steering switch to the dump} 840 520 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 480 0 0 {name=MSW0 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 450 0 1 {name=l73 sig_type=std_logic lab=D0}
C {lab_pin.sym} 1020 480 0 0 {name=l74 sig_type=std_logic lab=FREQ0_N}
C {lab_pin.sym} 1060 510 0 1 {name=l75 sig_type=std_logic lab=IOSC}
C {lab_pin.sym} 1060 480 0 1 {name=l76 sig_type=std_logic lab=VDD}
T {steering switch to IOSC} 1100 520 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 480 0 0 {name=MDUMP0 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 450 0 1 {name=l77 sig_type=std_logic lab=D0}
C {lab_pin.sym} 1280 480 0 0 {name=l78 sig_type=std_logic lab=FREQ0}
C {lab_pin.sym} 1320 510 0 1 {name=l79 sig_type=std_logic lab=DUMP}
C {lab_pin.sym} 1320 480 0 1 {name=l80 sig_type=std_logic lab=VDD}
T {steering switch to the dump} 1360 520 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 640 0 0 {name=MDUMPD L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 610 0 1 {name=l81 sig_type=std_logic lab=DUMP}
C {lab_pin.sym} -20 640 0 0 {name=l82 sig_type=std_logic lab=DUMP}
C {lab_pin.sym} 20 670 0 1 {name=l83 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 640 0 1 {name=l84 sig_type=std_logic lab=VSS}
T {dump diode, the ring's input device: an idle group's drain sits near IOSC, so switching it kicks the gate line little} 60 680 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 640 0 0 {name=MINVP5 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 610 0 1 {name=l85 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 240 640 0 0 {name=l86 sig_type=std_logic lab=FREQ5}
C {lab_pin.sym} 280 670 0 1 {name=l87 sig_type=std_logic lab=FREQ5_N}
C {lab_pin.sym} 280 640 0 1 {name=l88 sig_type=std_logic lab=VDD}
T {code inverter} 320 680 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 640 0 0 {name=MINVN5 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 610 0 1 {name=l89 sig_type=std_logic lab=FREQ5_N}
C {lab_pin.sym} 500 640 0 0 {name=l90 sig_type=std_logic lab=FREQ5}
C {lab_pin.sym} 540 670 0 1 {name=l91 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 640 0 1 {name=l92 sig_type=std_logic lab=VSS}
T {code inverter} 580 680 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 640 0 0 {name=MINVP4 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 610 0 1 {name=l93 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 760 640 0 0 {name=l94 sig_type=std_logic lab=FREQ4}
C {lab_pin.sym} 800 670 0 1 {name=l95 sig_type=std_logic lab=FREQ4_N}
C {lab_pin.sym} 800 640 0 1 {name=l96 sig_type=std_logic lab=VDD}
T {code inverter} 840 680 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 640 0 0 {name=MINVN4 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 610 0 1 {name=l97 sig_type=std_logic lab=FREQ4_N}
C {lab_pin.sym} 1020 640 0 0 {name=l98 sig_type=std_logic lab=FREQ4}
C {lab_pin.sym} 1060 670 0 1 {name=l99 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 640 0 1 {name=l100 sig_type=std_logic lab=VSS}
T {code inverter} 1100 680 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 640 0 0 {name=MINVP3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 610 0 1 {name=l101 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1280 640 0 0 {name=l102 sig_type=std_logic lab=FREQ3}
C {lab_pin.sym} 1320 670 0 1 {name=l103 sig_type=std_logic lab=FREQ3_N}
C {lab_pin.sym} 1320 640 0 1 {name=l104 sig_type=std_logic lab=VDD}
T {code inverter} 1360 680 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=MINVN3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l105 sig_type=std_logic lab=FREQ3_N}
C {lab_pin.sym} -20 800 0 0 {name=l106 sig_type=std_logic lab=FREQ3}
C {lab_pin.sym} 20 830 0 1 {name=l107 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 800 0 1 {name=l108 sig_type=std_logic lab=VSS}
T {code inverter} 60 840 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 800 0 0 {name=MINVP2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 770 0 1 {name=l109 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 240 800 0 0 {name=l110 sig_type=std_logic lab=FREQ2}
C {lab_pin.sym} 280 830 0 1 {name=l111 sig_type=std_logic lab=FREQ2_N}
C {lab_pin.sym} 280 800 0 1 {name=l112 sig_type=std_logic lab=VDD}
T {code inverter} 320 840 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 800 0 0 {name=MINVN2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 770 0 1 {name=l113 sig_type=std_logic lab=FREQ2_N}
C {lab_pin.sym} 500 800 0 0 {name=l114 sig_type=std_logic lab=FREQ2}
C {lab_pin.sym} 540 830 0 1 {name=l115 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 800 0 1 {name=l116 sig_type=std_logic lab=VSS}
T {code inverter} 580 840 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 800 0 0 {name=MINVP1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 770 0 1 {name=l117 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 760 800 0 0 {name=l118 sig_type=std_logic lab=FREQ1}
C {lab_pin.sym} 800 830 0 1 {name=l119 sig_type=std_logic lab=FREQ1_N}
C {lab_pin.sym} 800 800 0 1 {name=l120 sig_type=std_logic lab=VDD}
T {code inverter} 840 840 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 800 0 0 {name=MINVN1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 770 0 1 {name=l121 sig_type=std_logic lab=FREQ1_N}
C {lab_pin.sym} 1020 800 0 0 {name=l122 sig_type=std_logic lab=FREQ1}
C {lab_pin.sym} 1060 830 0 1 {name=l123 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 800 0 1 {name=l124 sig_type=std_logic lab=VSS}
T {code inverter} 1100 840 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 800 0 0 {name=MINVP0 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 770 0 1 {name=l125 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1280 800 0 0 {name=l126 sig_type=std_logic lab=FREQ0}
C {lab_pin.sym} 1320 830 0 1 {name=l127 sig_type=std_logic lab=FREQ0_N}
C {lab_pin.sym} 1320 800 0 1 {name=l128 sig_type=std_logic lab=VDD}
T {code inverter} 1360 840 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 960 0 0 {name=MINVN0 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 930 0 1 {name=l129 sig_type=std_logic lab=FREQ0_N}
C {lab_pin.sym} -20 960 0 0 {name=l130 sig_type=std_logic lab=FREQ0}
C {lab_pin.sym} 20 990 0 1 {name=l131 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 960 0 1 {name=l132 sig_type=std_logic lab=VSS}
T {code inverter} 60 1000 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1120 0 0 {name=MOFF L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1090 0 1 {name=l133 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 1120 0 0 {name=l134 sig_type=std_logic lab=RUN}
C {lab_pin.sym} 20 1150 0 1 {name=l135 sig_type=std_logic lab=ISUM}
C {lab_pin.sym} 20 1120 0 1 {name=l136 sig_type=std_logic lab=VDD}
T {holds the gate line at VDD while RUN is low; recharges it in about 0.1 us} 60 1160 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 1120 0 0 {name=MBOOST L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 1090 0 1 {name=l137 sig_type=std_logic lab=ISUM}
C {lab_pin.sym} 240 1120 0 0 {name=l138 sig_type=std_logic lab=BOOST}
C {lab_pin.sym} 280 1150 0 1 {name=l139 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 1120 0 1 {name=l140 sig_type=std_logic lab=VSS}
T {about 50 uA: slews the 50 pF gate line by 0.9 V in about 1 us} 320 1160 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 1120 0 0 {name=MDETECT L=4 W=490 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 1090 0 1 {name=l141 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 500 1120 0 0 {name=l142 sig_type=std_logic lab=ISUM}
C {lab_pin.sym} 540 1150 0 1 {name=l143 sig_type=std_logic lab=SENSE}
C {lab_pin.sym} 540 1120 0 1 {name=l144 sig_type=std_logic lab=VDD}
T {detector, W/L 122 at the diode's length: trips near the diode's own current density} 580 1160 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 1120 0 0 {name=MREF1 L=8 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 1090 0 1 {name=l145 sig_type=std_logic lab=SENSE}
C {lab_pin.sym} 760 1120 0 0 {name=l146 sig_type=std_logic lab=BOOST}
C {lab_pin.sym} 800 1150 0 1 {name=l147 sig_type=std_logic lab=REF1}
C {lab_pin.sym} 800 1120 0 1 {name=l148 sig_type=std_logic lab=VSS}
T {reference sink of about 1 uA, eight long devices in series} 840 1160 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1120 0 0 {name=MREF2 L=8 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 1090 0 1 {name=l149 sig_type=std_logic lab=REF1}
C {lab_pin.sym} 1020 1120 0 0 {name=l150 sig_type=std_logic lab=BOOST}
C {lab_pin.sym} 1060 1150 0 1 {name=l151 sig_type=std_logic lab=REF2}
C {lab_pin.sym} 1060 1120 0 1 {name=l152 sig_type=std_logic lab=VSS}
T {reference stack; L=20 at W=0.42 has no valid ss model} 1100 1160 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 1120 0 0 {name=MREF3 L=8 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 1090 0 1 {name=l153 sig_type=std_logic lab=REF2}
C {lab_pin.sym} 1280 1120 0 0 {name=l154 sig_type=std_logic lab=BOOST}
C {lab_pin.sym} 1320 1150 0 1 {name=l155 sig_type=std_logic lab=REF3}
C {lab_pin.sym} 1320 1120 0 1 {name=l156 sig_type=std_logic lab=VSS}
T {reference stack; L=20 at W=0.42 has no valid ss model} 1360 1160 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1280 0 0 {name=MREF4 L=8 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1250 0 1 {name=l157 sig_type=std_logic lab=REF3}
C {lab_pin.sym} -20 1280 0 0 {name=l158 sig_type=std_logic lab=BOOST}
C {lab_pin.sym} 20 1310 0 1 {name=l159 sig_type=std_logic lab=REF4}
C {lab_pin.sym} 20 1280 0 1 {name=l160 sig_type=std_logic lab=VSS}
T {reference stack; L=20 at W=0.42 has no valid ss model} 60 1320 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 1280 0 0 {name=MREF5 L=8 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 1250 0 1 {name=l161 sig_type=std_logic lab=REF4}
C {lab_pin.sym} 240 1280 0 0 {name=l162 sig_type=std_logic lab=BOOST}
C {lab_pin.sym} 280 1310 0 1 {name=l163 sig_type=std_logic lab=REF5}
C {lab_pin.sym} 280 1280 0 1 {name=l164 sig_type=std_logic lab=VSS}
T {reference stack; L=20 at W=0.42 has no valid ss model} 320 1320 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 1280 0 0 {name=MREF6 L=8 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 1250 0 1 {name=l165 sig_type=std_logic lab=REF5}
C {lab_pin.sym} 500 1280 0 0 {name=l166 sig_type=std_logic lab=BOOST}
C {lab_pin.sym} 540 1310 0 1 {name=l167 sig_type=std_logic lab=REF6}
C {lab_pin.sym} 540 1280 0 1 {name=l168 sig_type=std_logic lab=VSS}
T {reference stack; L=20 at W=0.42 has no valid ss model} 580 1320 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 1280 0 0 {name=MREF7 L=8 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 1250 0 1 {name=l169 sig_type=std_logic lab=REF6}
C {lab_pin.sym} 760 1280 0 0 {name=l170 sig_type=std_logic lab=BOOST}
C {lab_pin.sym} 800 1310 0 1 {name=l171 sig_type=std_logic lab=REF7}
C {lab_pin.sym} 800 1280 0 1 {name=l172 sig_type=std_logic lab=VSS}
T {reference stack; L=20 at W=0.42 has no valid ss model} 840 1320 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1280 0 0 {name=MREF8 L=8 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 1250 0 1 {name=l173 sig_type=std_logic lab=REF7}
C {lab_pin.sym} 1020 1280 0 0 {name=l174 sig_type=std_logic lab=BOOST}
C {lab_pin.sym} 1060 1310 0 1 {name=l175 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 1280 0 1 {name=l176 sig_type=std_logic lab=VSS}
T {reference stack; L=20 at W=0.42 has no valid ss model} 1100 1320 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 1280 0 0 {name=MCLEAR L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 1250 0 1 {name=l177 sig_type=std_logic lab=SENSE}
C {lab_pin.sym} 1280 1280 0 0 {name=l178 sig_type=std_logic lab=RUNB}
C {lab_pin.sym} 1320 1310 0 1 {name=l179 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 1280 0 1 {name=l180 sig_type=std_logic lab=VSS}
T {clears the detector in power-down} 1360 1320 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1440 0 0 {name=MP1A L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1410 0 1 {name=l181 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 1440 0 0 {name=l182 sig_type=std_logic lab=SENSE}
C {lab_pin.sym} 20 1470 0 1 {name=l183 sig_type=std_logic lab=NOR1}
C {lab_pin.sym} 20 1440 0 1 {name=l184 sig_type=std_logic lab=VDD}
T {latch NOR, minimum size} 60 1480 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 1440 0 0 {name=MP1B L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 1410 0 1 {name=l185 sig_type=std_logic lab=NOR1}
C {lab_pin.sym} 240 1440 0 0 {name=l186 sig_type=std_logic lab=DONE}
C {lab_pin.sym} 280 1470 0 1 {name=l187 sig_type=std_logic lab=DONEB}
C {lab_pin.sym} 280 1440 0 1 {name=l188 sig_type=std_logic lab=VDD}
T {latch NOR} 320 1480 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 1440 0 0 {name=MN1A L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 1410 0 1 {name=l189 sig_type=std_logic lab=DONEB}
C {lab_pin.sym} 500 1440 0 0 {name=l190 sig_type=std_logic lab=SENSE}
C {lab_pin.sym} 540 1470 0 1 {name=l191 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 1440 0 1 {name=l192 sig_type=std_logic lab=VSS}
T {latch NOR} 580 1480 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 1440 0 0 {name=MN1B L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 1410 0 1 {name=l193 sig_type=std_logic lab=DONEB}
C {lab_pin.sym} 760 1440 0 0 {name=l194 sig_type=std_logic lab=DONE}
C {lab_pin.sym} 800 1470 0 1 {name=l195 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 800 1440 0 1 {name=l196 sig_type=std_logic lab=VSS}
T {latch NOR} 840 1480 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 1440 0 0 {name=MP2A L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 1410 0 1 {name=l197 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 1440 0 0 {name=l198 sig_type=std_logic lab=RUNB}
C {lab_pin.sym} 1060 1470 0 1 {name=l199 sig_type=std_logic lab=NOR2}
C {lab_pin.sym} 1060 1440 0 1 {name=l200 sig_type=std_logic lab=VDD}
T {latch NOR, minimum size} 1100 1480 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 1440 0 0 {name=MP2B L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 1410 0 1 {name=l201 sig_type=std_logic lab=NOR2}
C {lab_pin.sym} 1280 1440 0 0 {name=l202 sig_type=std_logic lab=DONEB}
C {lab_pin.sym} 1320 1470 0 1 {name=l203 sig_type=std_logic lab=DONE}
C {lab_pin.sym} 1320 1440 0 1 {name=l204 sig_type=std_logic lab=VDD}
T {latch NOR} 1360 1480 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1600 0 0 {name=MN2A L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1570 0 1 {name=l205 sig_type=std_logic lab=DONE}
C {lab_pin.sym} -20 1600 0 0 {name=l206 sig_type=std_logic lab=RUNB}
C {lab_pin.sym} 20 1630 0 1 {name=l207 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1600 0 1 {name=l208 sig_type=std_logic lab=VSS}
T {latch NOR} 60 1640 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 1600 0 0 {name=MN2B L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 1570 0 1 {name=l209 sig_type=std_logic lab=DONE}
C {lab_pin.sym} 240 1600 0 0 {name=l210 sig_type=std_logic lab=DONEB}
C {lab_pin.sym} 280 1630 0 1 {name=l211 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 1600 0 1 {name=l212 sig_type=std_logic lab=VSS}
T {latch NOR} 320 1640 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 1600 0 0 {name=MP3A L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 1570 0 1 {name=l213 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 500 1600 0 0 {name=l214 sig_type=std_logic lab=RUNB}
C {lab_pin.sym} 540 1630 0 1 {name=l215 sig_type=std_logic lab=NOR3}
C {lab_pin.sym} 540 1600 0 1 {name=l216 sig_type=std_logic lab=VDD}
T {latch NOR, minimum size} 580 1640 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 1600 0 0 {name=MP3B L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 1570 0 1 {name=l217 sig_type=std_logic lab=NOR3}
C {lab_pin.sym} 760 1600 0 0 {name=l218 sig_type=std_logic lab=DONE}
C {lab_pin.sym} 800 1630 0 1 {name=l219 sig_type=std_logic lab=BOOST}
C {lab_pin.sym} 800 1600 0 1 {name=l220 sig_type=std_logic lab=VDD}
T {latch NOR} 840 1640 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1600 0 0 {name=MN3A L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 1570 0 1 {name=l221 sig_type=std_logic lab=BOOST}
C {lab_pin.sym} 1020 1600 0 0 {name=l222 sig_type=std_logic lab=RUNB}
C {lab_pin.sym} 1060 1630 0 1 {name=l223 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 1600 0 1 {name=l224 sig_type=std_logic lab=VSS}
T {latch NOR} 1100 1640 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 1600 0 0 {name=MN3B L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 1570 0 1 {name=l225 sig_type=std_logic lab=BOOST}
C {lab_pin.sym} 1280 1600 0 0 {name=l226 sig_type=std_logic lab=DONE}
C {lab_pin.sym} 1320 1630 0 1 {name=l227 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 1600 0 1 {name=l228 sig_type=std_logic lab=VSS}
T {latch NOR} 1360 1640 0 0 0.25 0.25 {}
C {capa.sym} 0 1760 0 0 {name=CW0 m=1 value=20f footprint=1206 device="wire load"}
C {lab_pin.sym} 0 1730 0 1 {name=l229 sig_type=std_logic lab=ISUM}
C {lab_pin.sym} 0 1790 0 1 {name=l230 sig_type=std_logic lab=VSS}
C {capa.sym} 260 1760 0 0 {name=CW1 m=1 value=10f footprint=1206 device="wire load"}
C {lab_pin.sym} 260 1730 0 1 {name=l231 sig_type=std_logic lab=IOSC}
C {lab_pin.sym} 260 1790 0 1 {name=l232 sig_type=std_logic lab=VSS}
C {capa.sym} 520 1760 0 0 {name=CW2 m=1 value=5f footprint=1206 device="wire load"}
C {lab_pin.sym} 520 1730 0 1 {name=l233 sig_type=std_logic lab=DUMP}
C {lab_pin.sym} 520 1790 0 1 {name=l234 sig_type=std_logic lab=VSS}
C {capa.sym} 780 1760 0 0 {name=CW3 m=1 value=5f footprint=1206 device="wire load"}
C {lab_pin.sym} 780 1730 0 1 {name=l235 sig_type=std_logic lab=D0}
C {lab_pin.sym} 780 1790 0 1 {name=l236 sig_type=std_logic lab=VSS}
C {capa.sym} 1040 1760 0 0 {name=CW4 m=1 value=5f footprint=1206 device="wire load"}
C {lab_pin.sym} 1040 1730 0 1 {name=l237 sig_type=std_logic lab=D1}
C {lab_pin.sym} 1040 1790 0 1 {name=l238 sig_type=std_logic lab=VSS}
C {capa.sym} 1300 1760 0 0 {name=CW5 m=1 value=5f footprint=1206 device="wire load"}
C {lab_pin.sym} 1300 1730 0 1 {name=l239 sig_type=std_logic lab=D2}
C {lab_pin.sym} 1300 1790 0 1 {name=l240 sig_type=std_logic lab=VSS}
C {capa.sym} 0 1920 0 0 {name=CW6 m=1 value=5f footprint=1206 device="wire load"}
C {lab_pin.sym} 0 1890 0 1 {name=l241 sig_type=std_logic lab=D3}
C {lab_pin.sym} 0 1950 0 1 {name=l242 sig_type=std_logic lab=VSS}
C {capa.sym} 260 1920 0 0 {name=CW7 m=1 value=5f footprint=1206 device="wire load"}
C {lab_pin.sym} 260 1890 0 1 {name=l243 sig_type=std_logic lab=D4}
C {lab_pin.sym} 260 1950 0 1 {name=l244 sig_type=std_logic lab=VSS}
C {capa.sym} 520 1920 0 0 {name=CW8 m=1 value=5f footprint=1206 device="wire load"}
C {lab_pin.sym} 520 1890 0 1 {name=l245 sig_type=std_logic lab=D5}
C {lab_pin.sym} 520 1950 0 1 {name=l246 sig_type=std_logic lab=VSS}
C {capa.sym} 780 1920 0 0 {name=CW9 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 780 1890 0 1 {name=l247 sig_type=std_logic lab=FREQ0_N}
C {lab_pin.sym} 780 1950 0 1 {name=l248 sig_type=std_logic lab=VSS}
C {capa.sym} 1040 1920 0 0 {name=CW10 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 1040 1890 0 1 {name=l249 sig_type=std_logic lab=FREQ1_N}
C {lab_pin.sym} 1040 1950 0 1 {name=l250 sig_type=std_logic lab=VSS}
C {capa.sym} 1300 1920 0 0 {name=CW11 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 1300 1890 0 1 {name=l251 sig_type=std_logic lab=FREQ2_N}
C {lab_pin.sym} 1300 1950 0 1 {name=l252 sig_type=std_logic lab=VSS}
C {capa.sym} 0 2080 0 0 {name=CW12 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 0 2050 0 1 {name=l253 sig_type=std_logic lab=FREQ3_N}
C {lab_pin.sym} 0 2110 0 1 {name=l254 sig_type=std_logic lab=VSS}
C {capa.sym} 260 2080 0 0 {name=CW13 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 260 2050 0 1 {name=l255 sig_type=std_logic lab=FREQ4_N}
C {lab_pin.sym} 260 2110 0 1 {name=l256 sig_type=std_logic lab=VSS}
C {capa.sym} 520 2080 0 0 {name=CW14 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 520 2050 0 1 {name=l257 sig_type=std_logic lab=FREQ5_N}
C {lab_pin.sym} 520 2110 0 1 {name=l258 sig_type=std_logic lab=VSS}
C {capa.sym} 780 2080 0 0 {name=CW15 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 780 2050 0 1 {name=l259 sig_type=std_logic lab=SENSE}
C {lab_pin.sym} 780 2110 0 1 {name=l260 sig_type=std_logic lab=VSS}
C {capa.sym} 1040 2080 0 0 {name=CW16 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 1040 2050 0 1 {name=l261 sig_type=std_logic lab=BOOST}
C {lab_pin.sym} 1040 2110 0 1 {name=l262 sig_type=std_logic lab=VSS}
C {capa.sym} 1300 2080 0 0 {name=CW17 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 1300 2050 0 1 {name=l263 sig_type=std_logic lab=DONE}
C {lab_pin.sym} 1300 2110 0 1 {name=l264 sig_type=std_logic lab=VSS}
C {capa.sym} 0 2240 0 0 {name=CW18 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 0 2210 0 1 {name=l265 sig_type=std_logic lab=DONEB}
C {lab_pin.sym} 0 2270 0 1 {name=l266 sig_type=std_logic lab=VSS}
C {capa.sym} 260 2240 0 0 {name=CW19 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 260 2210 0 1 {name=l267 sig_type=std_logic lab=NOR1}
C {lab_pin.sym} 260 2270 0 1 {name=l268 sig_type=std_logic lab=VSS}
C {capa.sym} 520 2240 0 0 {name=CW20 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 520 2210 0 1 {name=l269 sig_type=std_logic lab=NOR2}
C {lab_pin.sym} 520 2270 0 1 {name=l270 sig_type=std_logic lab=VSS}
C {capa.sym} 780 2240 0 0 {name=CW21 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 780 2210 0 1 {name=l271 sig_type=std_logic lab=NOR3}
C {lab_pin.sym} 780 2270 0 1 {name=l272 sig_type=std_logic lab=VSS}
C {capa.sym} 1040 2240 0 0 {name=CW22 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 1040 2210 0 1 {name=l273 sig_type=std_logic lab=REF1}
C {lab_pin.sym} 1040 2270 0 1 {name=l274 sig_type=std_logic lab=VSS}
C {capa.sym} 1300 2240 0 0 {name=CW23 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 1300 2210 0 1 {name=l275 sig_type=std_logic lab=REF2}
C {lab_pin.sym} 1300 2270 0 1 {name=l276 sig_type=std_logic lab=VSS}
C {capa.sym} 0 2400 0 0 {name=CW24 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 0 2370 0 1 {name=l277 sig_type=std_logic lab=REF3}
C {lab_pin.sym} 0 2430 0 1 {name=l278 sig_type=std_logic lab=VSS}
C {capa.sym} 260 2400 0 0 {name=CW25 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 260 2370 0 1 {name=l279 sig_type=std_logic lab=REF4}
C {lab_pin.sym} 260 2430 0 1 {name=l280 sig_type=std_logic lab=VSS}
C {capa.sym} 520 2400 0 0 {name=CW26 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 520 2370 0 1 {name=l281 sig_type=std_logic lab=REF5}
C {lab_pin.sym} 520 2430 0 1 {name=l282 sig_type=std_logic lab=VSS}
C {capa.sym} 780 2400 0 0 {name=CW27 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 780 2370 0 1 {name=l283 sig_type=std_logic lab=REF6}
C {lab_pin.sym} 780 2430 0 1 {name=l284 sig_type=std_logic lab=VSS}
C {capa.sym} 1040 2400 0 0 {name=CW28 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 1040 2370 0 1 {name=l285 sig_type=std_logic lab=REF7}
C {lab_pin.sym} 1040 2430 0 1 {name=l286 sig_type=std_logic lab=VSS}
