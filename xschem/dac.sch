v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------\ndac.sch: binary frequency DAC with wake-up boost\n----------------------------------------------------------------} -1720 -660 0 0 0.4 0.4 {}
C {iopin.sym} -1720 -120 0 0 {name=p1 lab=VDD}
C {iopin.sym} -1720 1810 0 0 {name=p2 lab=VSS}
C {ipin.sym} -600 0 0 0 {name=p3 lab=RUN}
C {ipin.sym} -1260 300 0 0 {name=p4 lab=RUNB}
C {ipin.sym} 400 720 0 0 {name=p5 lab=FREQ5}
C {ipin.sym} 760 720 0 0 {name=p6 lab=FREQ4}
C {ipin.sym} 1120 720 0 0 {name=p7 lab=FREQ3}
C {ipin.sym} 1480 720 0 0 {name=p8 lab=FREQ2}
C {ipin.sym} 1840 720 0 0 {name=p9 lab=FREQ1}
C {ipin.sym} 2200 720 0 0 {name=p10 lab=FREQ0}
C {iopin.sym} -1720 80 0 0 {name=p11 lab=ISUM}
C {opin.sym} 2840 330 0 0 {name=p12 lab=IOSC}
T {Summing diode, base and binary groups on the ISUM gate line} -600 -500 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} -520 0 0 0 {name=MOFF L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -280 0 0 0 {name=MDETECT L=4 W=387.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -40 0 0 0 {name=MDIODE[25:0] L=4 W=33.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=MBASE[9:0] L=4 W=20.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 480 0 0 0 {name=MUNIT5[31:0] L=20 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 840 0 0 0 {name=MUNIT4[15:0] L=20 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MUNIT3[7:0] L=20 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1560 0 0 0 {name=MUNIT2[3:0] L=20 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1920 0 0 0 {name=MUNIT1[1:0] L=20 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2280 0 0 0 {name=MUNIT0 L=20 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {holds the line at VDD while\nRUN is low and recharges it\nin about 0.1 us} -640 -300 0 0 0.25 0.25 {}
T {detector at the diode's length,\nW/L 96.875 or 0.44 of the diode,\nso it trips near the diode's\nown current density} -300 -250 0 0 0.25 0.25 {}
T {summing diode, W/L 218.4\nor D = 436.8 units of 10/20.\nIOSC = ISUM (B + FREQ) / D,\n0.304 of ISUM at FREQ 32.\nThe ratio is common to every\ncode, so the diode stays short.} -20 -400 0 0 0.25 0.25 {}
T {base, B = 101 units at\nthe diode's length. B sets\nthe first carry, largest at\nff_hot, and the span above\nFREQ 32, least at ss_cold.} 260 -400 0 0 0.25 0.25 {}
T {Binary groups, each steered to IOSC or to the dump} 440 -500 0 0 0.4 0.4 {}
T {units 10/20 of 200 um2 each for 1.5% current spread at -40 C,\nin groups of 32, 16, 8, 4, 2 and 1} 540 -300 0 0 0.25 0.25 {}
C {lab_wire.sym} 580 160 0 0 {name=w1 sig_type=std_logic lab=D5}
C {sky130_fd_pr/pfet_01v8.sym} 480 240 0 0 {name=MDUMP5 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 660 240 0 0 {name=MSW5 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 290 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 700 290 0 1 {name=l2 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 480 500 0 0 {name=MINVP5 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 480 620 0 0 {name=MINVN5 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 450 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 500 670 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 560 560 0 0 {name=w2 sig_type=std_logic lab=FREQ5_N}
C {lab_wire.sym} 940 160 0 0 {name=w3 sig_type=std_logic lab=D4}
C {sky130_fd_pr/pfet_01v8.sym} 840 240 0 0 {name=MDUMP4 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1020 240 0 0 {name=MSW4 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 290 0 1 {name=l5 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1060 290 0 1 {name=l6 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 840 500 0 0 {name=MINVP4 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 840 620 0 0 {name=MINVN4 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 450 0 1 {name=l7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 860 670 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 920 560 0 0 {name=w4 sig_type=std_logic lab=FREQ4_N}
C {lab_wire.sym} 1300 160 0 0 {name=w5 sig_type=std_logic lab=D3}
C {sky130_fd_pr/pfet_01v8.sym} 1200 240 0 0 {name=MDUMP3 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1380 240 0 0 {name=MSW3 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1240 290 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1420 290 0 1 {name=l10 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1200 500 0 0 {name=MINVP3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1200 620 0 0 {name=MINVN3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 450 0 1 {name=l11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 670 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 1280 560 0 0 {name=w6 sig_type=std_logic lab=FREQ3_N}
C {lab_wire.sym} 1660 160 0 0 {name=w7 sig_type=std_logic lab=D2}
C {sky130_fd_pr/pfet_01v8.sym} 1560 240 0 0 {name=MDUMP2 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1740 240 0 0 {name=MSW2 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1600 290 0 1 {name=l13 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1780 290 0 1 {name=l14 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1560 500 0 0 {name=MINVP2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1560 620 0 0 {name=MINVN2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 450 0 1 {name=l15 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1580 670 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 1640 560 0 0 {name=w8 sig_type=std_logic lab=FREQ2_N}
C {lab_wire.sym} 2020 160 0 0 {name=w9 sig_type=std_logic lab=D1}
C {sky130_fd_pr/pfet_01v8.sym} 1920 240 0 0 {name=MDUMP1 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2100 240 0 0 {name=MSW1 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1960 290 0 1 {name=l17 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2140 290 0 1 {name=l18 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1920 500 0 0 {name=MINVP1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1920 620 0 0 {name=MINVN1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1940 450 0 1 {name=l19 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1940 670 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 2000 560 0 0 {name=w10 sig_type=std_logic lab=FREQ1_N}
C {lab_wire.sym} 2380 160 0 0 {name=w11 sig_type=std_logic lab=D0}
C {sky130_fd_pr/pfet_01v8.sym} 2280 240 0 0 {name=MDUMP0 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2460 240 0 0 {name=MSW0 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 290 0 1 {name=l21 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2500 290 0 1 {name=l22 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2280 500 0 0 {name=MINVP0 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2280 620 0 0 {name=MINVN0 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2300 450 0 1 {name=l23 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2300 670 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 2360 560 0 0 {name=w12 sig_type=std_logic lab=FREQ0_N}
T {steering pair 1/0.5. An idle group\nflows into the dump, so its drain\nnever floats. L=0.5 holds the idle\nside near 1 pA at ff and 85 C,\nwhere L=0.15 leaks 11 nA, more\nthan a unit.} 2580 150 0 0 0.25 0.25 {}
T {code inverters,\nminimum size} 2500 600 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2580 460 0 0 {name=MDUMPD L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2600 510 0 1 {name=l25 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 2400 370 0 0 {name=w13 sig_type=std_logic lab=DUMP}
T {dump diode, a copy of the\nring's input device. An idle\ngroup's drain sits near IOSC,\nso a code change kicks the\ngate line little.} 2740 420 0 0 0.25 0.25 {}
T {Wake-up boost: detector, reference sink and latch} -1600 170 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} -280 330 0 0 {name=MREF1 L=8 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -280 430 0 0 {name=MREF2 L=8 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -280 530 0 0 {name=MREF3 L=8 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -280 630 0 0 {name=MREF4 L=8 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -280 730 0 0 {name=MREF5 L=8 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -280 830 0 0 {name=MREF6 L=8 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -280 930 0 0 {name=MREF7 L=8 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -280 1030 0 0 {name=MREF8 L=8 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_wire.sym} -260 380 0 0 {name=w14 sig_type=std_logic lab=REF1}
C {lab_wire.sym} -260 480 0 0 {name=w15 sig_type=std_logic lab=REF2}
C {lab_wire.sym} -260 580 0 0 {name=w16 sig_type=std_logic lab=REF3}
C {lab_wire.sym} -260 680 0 0 {name=w17 sig_type=std_logic lab=REF4}
C {lab_wire.sym} -260 780 0 0 {name=w18 sig_type=std_logic lab=REF5}
C {lab_wire.sym} -260 880 0 0 {name=w19 sig_type=std_logic lab=REF6}
C {lab_wire.sym} -260 980 0 0 {name=w20 sig_type=std_logic lab=REF7}
C {lab_pin.sym} -260 1080 0 1 {name=l26 sig_type=std_logic lab=VSS}
T {reference sink of about 1 uA\nwhile the boost runs, eight\nL=8 devices in series since\nL=20 at W=0.42 has no valid\nss model} -180 700 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} -80 330 0 0 {name=MCLEAR L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_wire.sym} -180 240 0 0 {name=w21 sig_type=std_logic lab=SENSE}
C {lab_pin.sym} -100 330 0 0 {name=l27 sig_type=std_logic lab=RUNB}
C {lab_pin.sym} -60 380 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {clears the\ndetector in\npower-down,\nminimum size} -10 380 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 480 0 0 {name=MBOOST L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 530 0 1 {name=l29 sig_type=std_logic lab=VSS}
T {boost sink of about 50 uA,\nslews the gate line by\n0.9 V in about 1 us} 160 540 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} -1480 380 0 0 {name=MP1A L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -1480 480 0 0 {name=MP1B L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -1480 610 0 0 {name=MN1A L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -1360 610 0 0 {name=MN1B L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1460 350 0 1 {name=l30 sig_type=std_logic lab=VDD}
C {lab_wire.sym} -1460 435 0 0 {name=w22 sig_type=std_logic lab=NOR1}
C {lab_pin.sym} -1460 660 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -1340 660 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -1120 380 0 0 {name=MP2A L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -1120 480 0 0 {name=MP2B L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -1120 610 0 0 {name=MN2A L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -1000 610 0 0 {name=MN2B L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1100 350 0 1 {name=l33 sig_type=std_logic lab=VDD}
C {lab_wire.sym} -1100 435 0 0 {name=w23 sig_type=std_logic lab=NOR2}
C {lab_pin.sym} -1100 660 0 1 {name=l34 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -980 660 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -760 380 0 0 {name=MP3A L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -760 480 0 0 {name=MP3B L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -760 610 0 0 {name=MN3A L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -640 610 0 0 {name=MN3B L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -740 350 0 1 {name=l36 sig_type=std_logic lab=VDD}
C {lab_wire.sym} -740 435 0 0 {name=w24 sig_type=std_logic lab=NOR3}
C {lab_pin.sym} -740 660 0 1 {name=l37 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -620 660 0 1 {name=l38 sig_type=std_logic lab=VSS}
C {lab_wire.sym} -1260 540 0 0 {name=w25 sig_type=std_logic lab=DONEB}
C {lab_wire.sym} -900 540 0 0 {name=w26 sig_type=std_logic lab=DONE}
C {lab_wire.sym} -520 540 0 0 {name=w27 sig_type=std_logic lab=BOOST}
T {SR latch of three minimum NOR2 gates. SENSE sets DONE and ends the boost,\nand RUNB clears it. BOOST is high while RUN is high and DONE low.} -1560 820 0 0 0.25 0.25 {}
T {Wire loads} -1600 1220 0 0 0.4 0.4 {}
C {capa.sym} -900 1360 0 0 {name=CW0 m=1 value=20f footprint=1206 device="wire load"}
C {lab_wire.sym} -900 1330 0 0 {name=w28 sig_type=std_logic lab=ISUM}
C {capa.sym} -900 1480 0 0 {name=CW1 m=1 value=10f footprint=1206 device="wire load"}
C {lab_wire.sym} -900 1450 0 0 {name=w29 sig_type=std_logic lab=IOSC}
C {capa.sym} -900 1600 0 0 {name=CW2[6:0] m=1 value=5f footprint=1206 device="wire load"}
C {lab_wire.sym} -900 1570 0 0 {name=w30 sig_type=std_logic lab=DUMP,D0,D1,D2,D3,D4,D5}
C {capa.sym} -900 1720 0 0 {name=CW3[19:0] m=1 value=2f footprint=1206 device="wire load"}
C {lab_wire.sym} -900 1690 0 0 {name=w31 sig_type=std_logic lab=FREQ0_N,FREQ1_N,FREQ2_N,FREQ3_N,FREQ4_N,FREQ5_N,SENSE,BOOST,DONE,DONEB,NOR1,NOR2,NOR3,REF1,REF2,REF3,REF4,REF5,REF6,REF7}
N -1720 -120 -500 -120 {}
N -1720 80 -500 80 {}
N -1720 1810 -820 1810 {}
N -1580 540 -1580 780 {}
N -1580 540 -1540 540 {}
N -1580 780 -880 780 {}
N -1540 480 -1540 540 {}
N -1540 480 -1500 480 {}
N -1540 540 -1540 710 {}
N -1540 710 -1400 710 {}
N -1520 240 -1520 380 {}
N -1520 240 -260 240 {}
N -1520 380 -1520 610 {}
N -1520 380 -1500 380 {}
N -1520 610 -1500 610 {}
N -1460 350 -1440 350 {}
N -1460 380 -1440 380 {}
N -1460 410 -1460 450 {}
N -1460 480 -1440 480 {}
N -1460 510 -1460 540 {}
N -1460 540 -1460 580 {}
N -1460 540 -1340 540 {}
N -1460 610 -1440 610 {}
N -1460 640 -1460 660 {}
N -1460 640 -1440 640 {}
N -1440 350 -1440 380 {}
N -1440 380 -1440 480 {}
N -1440 610 -1440 640 {}
N -1400 610 -1400 710 {}
N -1400 610 -1380 610 {}
N -1340 540 -1340 580 {}
N -1340 540 -1280 540 {}
N -1340 610 -1320 610 {}
N -1340 640 -1340 660 {}
N -1340 640 -1320 640 {}
N -1320 610 -1320 640 {}
N -1280 540 -1180 540 {}
N -1260 300 -1160 300 {}
N -1180 480 -1180 540 {}
N -1180 480 -1140 480 {}
N -1180 540 -1180 710 {}
N -1180 710 -1040 710 {}
N -1160 300 -1160 380 {}
N -1160 300 -800 300 {}
N -1160 380 -1160 610 {}
N -1160 380 -1140 380 {}
N -1160 610 -1140 610 {}
N -1100 350 -1080 350 {}
N -1100 380 -1080 380 {}
N -1100 410 -1100 450 {}
N -1100 480 -1080 480 {}
N -1100 510 -1100 540 {}
N -1100 540 -1100 580 {}
N -1100 540 -980 540 {}
N -1100 610 -1080 610 {}
N -1100 640 -1100 660 {}
N -1100 640 -1080 640 {}
N -1080 350 -1080 380 {}
N -1080 380 -1080 480 {}
N -1080 610 -1080 640 {}
N -1040 610 -1040 710 {}
N -1040 610 -1020 610 {}
N -980 540 -980 580 {}
N -980 540 -920 540 {}
N -980 610 -960 610 {}
N -980 640 -980 660 {}
N -980 640 -960 640 {}
N -960 610 -960 640 {}
N -920 540 -880 540 {}
N -900 1390 -820 1390 {}
N -900 1510 -820 1510 {}
N -900 1630 -820 1630 {}
N -900 1750 -820 1750 {}
N -880 540 -880 780 {}
N -880 540 -820 540 {}
N -820 480 -820 540 {}
N -820 480 -780 480 {}
N -820 540 -820 710 {}
N -820 710 -680 710 {}
N -820 1390 -820 1510 {}
N -820 1510 -820 1630 {}
N -820 1630 -820 1750 {}
N -820 1750 -820 1810 {}
N -800 300 -800 380 {}
N -800 380 -800 610 {}
N -800 380 -780 380 {}
N -800 610 -780 610 {}
N -740 350 -720 350 {}
N -740 380 -720 380 {}
N -740 410 -740 450 {}
N -740 480 -720 480 {}
N -740 510 -740 540 {}
N -740 540 -740 580 {}
N -740 540 -620 540 {}
N -740 610 -720 610 {}
N -740 640 -740 660 {}
N -740 640 -720 640 {}
N -720 350 -720 380 {}
N -720 380 -720 480 {}
N -720 610 -720 640 {}
N -680 610 -680 710 {}
N -680 610 -660 610 {}
N -620 540 -620 580 {}
N -620 540 -560 540 {}
N -620 610 -600 610 {}
N -620 640 -620 660 {}
N -620 640 -600 640 {}
N -600 0 -540 0 {}
N -600 610 -600 640 {}
N -560 540 -320 540 {}
N -500 -120 -500 -30 {}
N -500 -120 -260 -120 {}
N -500 -30 -480 -30 {}
N -500 0 -480 0 {}
N -500 30 -500 80 {}
N -500 80 -300 80 {}
N -480 -30 -480 0 {}
N -320 330 -320 430 {}
N -320 330 -300 330 {}
N -320 430 -320 530 {}
N -320 430 -300 430 {}
N -320 530 -320 540 {}
N -320 530 -300 530 {}
N -320 540 -320 630 {}
N -320 630 -320 730 {}
N -320 630 -300 630 {}
N -320 730 -320 830 {}
N -320 730 -300 730 {}
N -320 830 -320 930 {}
N -320 830 -300 830 {}
N -320 930 -320 1030 {}
N -320 930 -300 930 {}
N -320 1030 -320 1120 {}
N -320 1030 -300 1030 {}
N -320 1120 40 1120 {}
N -300 0 -300 80 {}
N -300 80 -60 80 {}
N -260 -120 -260 -30 {}
N -260 -120 -20 -120 {}
N -260 -30 -240 -30 {}
N -260 0 -240 0 {}
N -260 30 -260 240 {}
N -260 240 -260 300 {}
N -260 240 -60 240 {}
N -260 330 -240 330 {}
N -260 360 -260 400 {}
N -260 430 -240 430 {}
N -260 460 -260 500 {}
N -260 530 -240 530 {}
N -260 560 -260 600 {}
N -260 630 -240 630 {}
N -260 660 -260 700 {}
N -260 730 -240 730 {}
N -260 760 -260 800 {}
N -260 830 -240 830 {}
N -260 860 -260 900 {}
N -260 930 -240 930 {}
N -260 960 -260 1000 {}
N -260 1030 -240 1030 {}
N -260 1060 -260 1080 {}
N -260 1060 -240 1060 {}
N -240 -30 -240 0 {}
N -240 330 -240 430 {}
N -240 430 -240 530 {}
N -240 530 -240 630 {}
N -240 630 -240 730 {}
N -240 730 -240 830 {}
N -240 830 -240 930 {}
N -240 930 -240 1030 {}
N -240 1030 -240 1060 {}
N -60 0 -60 80 {}
N -60 80 -20 80 {}
N -60 240 -60 300 {}
N -60 330 -40 330 {}
N -60 360 -60 380 {}
N -60 360 -40 360 {}
N -40 330 -40 360 {}
N -20 -120 -20 -30 {}
N -20 -120 220 -120 {}
N -20 -30 0 -30 {}
N -20 0 0 0 {}
N -20 30 -20 80 {}
N -20 80 120 80 {}
N 0 -30 0 0 {}
N 40 480 40 1120 {}
N 40 480 80 480 {}
N 120 80 120 450 {}
N 120 80 180 80 {}
N 120 480 140 480 {}
N 120 510 120 530 {}
N 120 510 140 510 {}
N 140 480 140 510 {}
N 180 0 180 80 {}
N 180 80 460 80 {}
N 220 -120 220 -30 {}
N 220 -120 500 -120 {}
N 220 -30 240 -30 {}
N 220 0 240 0 {}
N 220 30 220 330 {}
N 220 330 680 330 {}
N 240 -30 240 0 {}
N 400 720 460 720 {}
N 460 0 460 80 {}
N 460 80 820 80 {}
N 460 240 460 500 {}
N 460 500 460 620 {}
N 460 620 460 720 {}
N 500 -120 500 -30 {}
N 500 -120 860 -120 {}
N 500 -30 520 -30 {}
N 500 0 520 0 {}
N 500 30 500 160 {}
N 500 160 500 210 {}
N 500 160 680 160 {}
N 500 240 520 240 {}
N 500 270 500 370 {}
N 500 370 860 370 {}
N 500 450 500 470 {}
N 500 470 520 470 {}
N 500 500 520 500 {}
N 500 530 500 560 {}
N 500 560 500 590 {}
N 500 560 640 560 {}
N 500 620 520 620 {}
N 500 650 500 670 {}
N 500 650 520 650 {}
N 520 -30 520 0 {}
N 520 240 520 290 {}
N 520 470 520 500 {}
N 520 620 520 650 {}
N 640 240 640 560 {}
N 680 160 680 210 {}
N 680 240 700 240 {}
N 680 270 680 330 {}
N 680 330 1040 330 {}
N 700 240 700 290 {}
N 760 720 820 720 {}
N 820 0 820 80 {}
N 820 80 1180 80 {}
N 820 240 820 500 {}
N 820 500 820 620 {}
N 820 620 820 720 {}
N 860 -120 860 -30 {}
N 860 -120 1220 -120 {}
N 860 -30 880 -30 {}
N 860 0 880 0 {}
N 860 30 860 160 {}
N 860 160 860 210 {}
N 860 160 1040 160 {}
N 860 240 880 240 {}
N 860 270 860 370 {}
N 860 370 1220 370 {}
N 860 450 860 470 {}
N 860 470 880 470 {}
N 860 500 880 500 {}
N 860 530 860 560 {}
N 860 560 860 590 {}
N 860 560 1000 560 {}
N 860 620 880 620 {}
N 860 650 860 670 {}
N 860 650 880 650 {}
N 880 -30 880 0 {}
N 880 240 880 290 {}
N 880 470 880 500 {}
N 880 620 880 650 {}
N 1000 240 1000 560 {}
N 1040 160 1040 210 {}
N 1040 240 1060 240 {}
N 1040 270 1040 330 {}
N 1040 330 1400 330 {}
N 1060 240 1060 290 {}
N 1120 720 1180 720 {}
N 1180 0 1180 80 {}
N 1180 80 1540 80 {}
N 1180 240 1180 500 {}
N 1180 500 1180 620 {}
N 1180 620 1180 720 {}
N 1220 -120 1220 -30 {}
N 1220 -120 1580 -120 {}
N 1220 -30 1240 -30 {}
N 1220 0 1240 0 {}
N 1220 30 1220 160 {}
N 1220 160 1220 210 {}
N 1220 160 1400 160 {}
N 1220 240 1240 240 {}
N 1220 270 1220 370 {}
N 1220 370 1580 370 {}
N 1220 450 1220 470 {}
N 1220 470 1240 470 {}
N 1220 500 1240 500 {}
N 1220 530 1220 560 {}
N 1220 560 1220 590 {}
N 1220 560 1360 560 {}
N 1220 620 1240 620 {}
N 1220 650 1220 670 {}
N 1220 650 1240 650 {}
N 1240 -30 1240 0 {}
N 1240 240 1240 290 {}
N 1240 470 1240 500 {}
N 1240 620 1240 650 {}
N 1360 240 1360 560 {}
N 1400 160 1400 210 {}
N 1400 240 1420 240 {}
N 1400 270 1400 330 {}
N 1400 330 1760 330 {}
N 1420 240 1420 290 {}
N 1480 720 1540 720 {}
N 1540 0 1540 80 {}
N 1540 80 1900 80 {}
N 1540 240 1540 500 {}
N 1540 500 1540 620 {}
N 1540 620 1540 720 {}
N 1580 -120 1580 -30 {}
N 1580 -120 1940 -120 {}
N 1580 -30 1600 -30 {}
N 1580 0 1600 0 {}
N 1580 30 1580 160 {}
N 1580 160 1580 210 {}
N 1580 160 1760 160 {}
N 1580 240 1600 240 {}
N 1580 270 1580 370 {}
N 1580 370 1940 370 {}
N 1580 450 1580 470 {}
N 1580 470 1600 470 {}
N 1580 500 1600 500 {}
N 1580 530 1580 560 {}
N 1580 560 1580 590 {}
N 1580 560 1720 560 {}
N 1580 620 1600 620 {}
N 1580 650 1580 670 {}
N 1580 650 1600 650 {}
N 1600 -30 1600 0 {}
N 1600 240 1600 290 {}
N 1600 470 1600 500 {}
N 1600 620 1600 650 {}
N 1720 240 1720 560 {}
N 1760 160 1760 210 {}
N 1760 240 1780 240 {}
N 1760 270 1760 330 {}
N 1760 330 2120 330 {}
N 1780 240 1780 290 {}
N 1840 720 1900 720 {}
N 1900 0 1900 80 {}
N 1900 80 2260 80 {}
N 1900 240 1900 500 {}
N 1900 500 1900 620 {}
N 1900 620 1900 720 {}
N 1940 -120 1940 -30 {}
N 1940 -120 2300 -120 {}
N 1940 -30 1960 -30 {}
N 1940 0 1960 0 {}
N 1940 30 1940 160 {}
N 1940 160 1940 210 {}
N 1940 160 2120 160 {}
N 1940 240 1960 240 {}
N 1940 270 1940 370 {}
N 1940 370 2300 370 {}
N 1940 450 1940 470 {}
N 1940 470 1960 470 {}
N 1940 500 1960 500 {}
N 1940 530 1940 560 {}
N 1940 560 1940 590 {}
N 1940 560 2080 560 {}
N 1940 620 1960 620 {}
N 1940 650 1940 670 {}
N 1940 650 1960 650 {}
N 1960 -30 1960 0 {}
N 1960 240 1960 290 {}
N 1960 470 1960 500 {}
N 1960 620 1960 650 {}
N 2080 240 2080 560 {}
N 2120 160 2120 210 {}
N 2120 240 2140 240 {}
N 2120 270 2120 330 {}
N 2120 330 2480 330 {}
N 2140 240 2140 290 {}
N 2200 720 2260 720 {}
N 2260 0 2260 80 {}
N 2260 240 2260 500 {}
N 2260 500 2260 620 {}
N 2260 620 2260 720 {}
N 2300 -120 2300 -30 {}
N 2300 -120 2320 -120 {}
N 2300 -30 2320 -30 {}
N 2300 0 2320 0 {}
N 2300 30 2300 160 {}
N 2300 160 2300 210 {}
N 2300 160 2480 160 {}
N 2300 240 2320 240 {}
N 2300 270 2300 370 {}
N 2300 370 2560 370 {}
N 2300 450 2300 470 {}
N 2300 470 2320 470 {}
N 2300 500 2320 500 {}
N 2300 530 2300 560 {}
N 2300 560 2300 590 {}
N 2300 560 2440 560 {}
N 2300 620 2320 620 {}
N 2300 650 2300 670 {}
N 2300 650 2320 650 {}
N 2320 -30 2320 0 {}
N 2320 240 2320 290 {}
N 2320 470 2320 500 {}
N 2320 620 2320 650 {}
N 2440 240 2440 560 {}
N 2480 160 2480 210 {}
N 2480 240 2500 240 {}
N 2480 270 2480 330 {}
N 2480 330 2840 330 {}
N 2500 240 2500 290 {}
N 2560 370 2560 460 {}
N 2560 370 2600 370 {}
N 2600 370 2600 430 {}
N 2600 460 2620 460 {}
N 2600 490 2600 510 {}
N 2600 490 2620 490 {}
N 2620 460 2620 490 {}
