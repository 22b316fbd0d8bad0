v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ring.sch: five-stage MIM-loaded current-starved ring} -200 -120 0 0 0.4 0.4 {}
C {iopin.sym} -200 200 0 0 {name=p1 lab=VRAIL}
C {iopin.sym} -200 240 0 0 {name=p2 lab=VSS}
C {ipin.sym} -200 280 0 0 {name=p3 lab=RUN}
C {iopin.sym} -200 320 0 0 {name=p4 lab=IOSC}
C {opin.sym} -200 360 0 0 {name=p5 lab=OUT}
C {opin.sym} -200 400 0 0 {name=p6 lab=OUTB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 200 0 0 {name=MNB L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 170 0 1 {name=l7 lab=IOSC}
C {lab_pin.sym} 180 200 0 0 {name=l8 lab=IOSC}
C {lab_pin.sym} 220 230 0 1 {name=l9 lab=VSS}
C {lab_pin.sym} 220 200 0 1 {name=l10 lab=VSS}
T {NMOS bias diode on the sourced IOSC; long L for matching and output resistance} 160 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 460 200 0 0 {name=MNC L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 480 170 0 1 {name=l11 lab=VBP}
C {lab_pin.sym} 440 200 0 0 {name=l12 lab=IOSC}
C {lab_pin.sym} 480 230 0 1 {name=l13 lab=VSS}
C {lab_pin.sym} 480 200 0 1 {name=l14 lab=VSS}
T {1:1 copy of IOSC feeding the PMOS diode} 420 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 200 0 0 {name=MPB L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 740 230 0 1 {name=l15 lab=VBP}
C {lab_pin.sym} 700 200 0 0 {name=l16 lab=VBP}
C {lab_pin.sym} 740 170 0 1 {name=l17 lab=VRAIL}
C {lab_pin.sym} 740 200 0 1 {name=l18 lab=VRAIL}
T {PMOS bias diode on VRAIL; lvt leaves drain room for MNC at ss_cold} 680 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 400 0 0 {name=MPS1 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 430 0 1 {name=l19 lab=PSRC1}
C {lab_pin.sym} 180 400 0 0 {name=l20 lab=VBP}
C {lab_pin.sym} 220 370 0 1 {name=l21 lab=VRAIL}
C {lab_pin.sym} 220 400 0 1 {name=l22 lab=VRAIL}
T {PMOS starving source, unit copy of the diode current} 160 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 460 400 0 0 {name=MPI1 L=0.35 W=5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 480 430 0 1 {name=l23 lab=OSC1}
C {lab_pin.sym} 440 400 0 0 {name=l24 lab=OSC5}
C {lab_pin.sym} 480 370 0 1 {name=l25 lab=PSRC1}
C {lab_pin.sym} 480 400 0 1 {name=l26 lab=VRAIL}
T {inverter pfet; wide so its Vsg at the stage current keeps the threshold sum 0.1 V under VRAIL at ss, -40 C} 420 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 720 400 0 0 {name=MNI1 L=0.25 W=5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 740 370 0 1 {name=l27 lab=OSC1}
C {lab_pin.sym} 700 400 0 0 {name=l28 lab=OSC5}
C {lab_pin.sym} 740 430 0 1 {name=l29 lab=NSRC1}
C {lab_pin.sym} 740 400 0 1 {name=l30 lab=VSS}
T {inverter nfet; wide for the same threshold-sum margin} 680 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 980 400 0 0 {name=MNS1 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1000 370 0 1 {name=l31 lab=NSRC1}
C {lab_pin.sym} 960 400 0 0 {name=l32 lab=IOSC}
C {lab_pin.sym} 1000 430 0 1 {name=l33 lab=VSS}
C {lab_pin.sym} 1000 400 0 1 {name=l34 lab=VSS}
T {NMOS starving source, unit copy of IOSC} 940 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1240 400 0 0 {name=C1 model=cap_mim_m3_1 W=5.2 L=5.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 1240 370 0 1 {name=l35 lab=OSC1}
C {lab_pin.sym} 1240 430 0 1 {name=l36 lab=VRAIL}
T {stage MIM returned to VRAIL, so the rail's rise lifts this node and breaks the ring's symmetry at start} 1200 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 600 0 0 {name=MPS2 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 630 0 1 {name=l37 lab=PSRC2}
C {lab_pin.sym} 180 600 0 0 {name=l38 lab=VBP}
C {lab_pin.sym} 220 570 0 1 {name=l39 lab=VRAIL}
C {lab_pin.sym} 220 600 0 1 {name=l40 lab=VRAIL}
T {PMOS starving source, unit copy of the diode current} 160 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 460 600 0 0 {name=MPI2 L=0.35 W=5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 480 630 0 1 {name=l41 lab=OSC2}
C {lab_pin.sym} 440 600 0 0 {name=l42 lab=OSC1}
C {lab_pin.sym} 480 570 0 1 {name=l43 lab=PSRC2}
C {lab_pin.sym} 480 600 0 1 {name=l44 lab=VRAIL}
T {inverter pfet; wide so its Vsg at the stage current keeps the threshold sum 0.1 V under VRAIL at ss, -40 C} 420 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 720 600 0 0 {name=MNI2 L=0.25 W=5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 740 570 0 1 {name=l45 lab=OSC2}
C {lab_pin.sym} 700 600 0 0 {name=l46 lab=OSC1}
C {lab_pin.sym} 740 630 0 1 {name=l47 lab=NSRC2}
C {lab_pin.sym} 740 600 0 1 {name=l48 lab=VSS}
T {inverter nfet; wide for the same threshold-sum margin} 680 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 980 600 0 0 {name=MNS2 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1000 570 0 1 {name=l49 lab=NSRC2}
C {lab_pin.sym} 960 600 0 0 {name=l50 lab=IOSC}
C {lab_pin.sym} 1000 630 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 1000 600 0 1 {name=l52 lab=VSS}
T {NMOS starving source, unit copy of IOSC} 940 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1240 600 0 0 {name=C2 model=cap_mim_m3_1 W=5.2 L=5.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 1240 570 0 1 {name=l53 lab=OSC2}
C {lab_pin.sym} 1240 630 0 1 {name=l54 lab=VSS}
T {stage MIM, 4/5 or more of the node capacitance; sets the period} 1200 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 800 0 0 {name=MPS3 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 830 0 1 {name=l55 lab=PSRC3}
C {lab_pin.sym} 180 800 0 0 {name=l56 lab=VBP}
C {lab_pin.sym} 220 770 0 1 {name=l57 lab=VRAIL}
C {lab_pin.sym} 220 800 0 1 {name=l58 lab=VRAIL}
T {PMOS starving source, unit copy of the diode current} 160 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 460 800 0 0 {name=MPI3 L=0.35 W=5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 480 830 0 1 {name=l59 lab=OSC3}
C {lab_pin.sym} 440 800 0 0 {name=l60 lab=OSC2}
C {lab_pin.sym} 480 770 0 1 {name=l61 lab=PSRC3}
C {lab_pin.sym} 480 800 0 1 {name=l62 lab=VRAIL}
T {inverter pfet; wide so its Vsg at the stage current keeps the threshold sum 0.1 V under VRAIL at ss, -40 C} 420 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 720 800 0 0 {name=MNI3 L=0.25 W=5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 740 770 0 1 {name=l63 lab=OSC3}
C {lab_pin.sym} 700 800 0 0 {name=l64 lab=OSC2}
C {lab_pin.sym} 740 830 0 1 {name=l65 lab=NSRC3}
C {lab_pin.sym} 740 800 0 1 {name=l66 lab=VSS}
T {inverter nfet; wide for the same threshold-sum margin} 680 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 980 800 0 0 {name=MNS3 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1000 770 0 1 {name=l67 lab=NSRC3}
C {lab_pin.sym} 960 800 0 0 {name=l68 lab=IOSC}
C {lab_pin.sym} 1000 830 0 1 {name=l69 lab=VSS}
C {lab_pin.sym} 1000 800 0 1 {name=l70 lab=VSS}
T {NMOS starving source, unit copy of IOSC} 940 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1240 800 0 0 {name=C3 model=cap_mim_m3_1 W=5.2 L=5.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 1240 770 0 1 {name=l71 lab=OSC3}
C {lab_pin.sym} 1240 830 0 1 {name=l72 lab=VSS}
T {stage MIM, 4/5 or more of the node capacitance; sets the period} 1200 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 1000 0 0 {name=MPS4 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 1030 0 1 {name=l73 lab=PSRC4}
C {lab_pin.sym} 180 1000 0 0 {name=l74 lab=VBP}
C {lab_pin.sym} 220 970 0 1 {name=l75 lab=VRAIL}
C {lab_pin.sym} 220 1000 0 1 {name=l76 lab=VRAIL}
T {PMOS starving source, unit copy of the diode current} 160 1045 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 460 1000 0 0 {name=MPI4 L=0.35 W=5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 480 1030 0 1 {name=l77 lab=OSC4}
C {lab_pin.sym} 440 1000 0 0 {name=l78 lab=OSC3}
C {lab_pin.sym} 480 970 0 1 {name=l79 lab=PSRC4}
C {lab_pin.sym} 480 1000 0 1 {name=l80 lab=VRAIL}
T {inverter pfet; wide so its Vsg at the stage current keeps the threshold sum 0.1 V under VRAIL at ss, -40 C} 420 1045 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 720 1000 0 0 {name=MNI4 L=0.25 W=5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 740 970 0 1 {name=l81 lab=OSC4}
C {lab_pin.sym} 700 1000 0 0 {name=l82 lab=OSC3}
C {lab_pin.sym} 740 1030 0 1 {name=l83 lab=NSRC4}
C {lab_pin.sym} 740 1000 0 1 {name=l84 lab=VSS}
T {inverter nfet; wide for the same threshold-sum margin} 680 1045 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 980 1000 0 0 {name=MNS4 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1000 970 0 1 {name=l85 lab=NSRC4}
C {lab_pin.sym} 960 1000 0 0 {name=l86 lab=IOSC}
C {lab_pin.sym} 1000 1030 0 1 {name=l87 lab=VSS}
C {lab_pin.sym} 1000 1000 0 1 {name=l88 lab=VSS}
T {NMOS starving source, unit copy of IOSC} 940 1045 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1240 1000 0 0 {name=C4 model=cap_mim_m3_1 W=5.2 L=5.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 1240 970 0 1 {name=l89 lab=OSC4}
C {lab_pin.sym} 1240 1030 0 1 {name=l90 lab=VSS}
T {stage MIM, 4/5 or more of the node capacitance; sets the period} 1200 1045 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 1200 0 0 {name=MPS5 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 1230 0 1 {name=l91 lab=PSRC5}
C {lab_pin.sym} 180 1200 0 0 {name=l92 lab=VBP}
C {lab_pin.sym} 220 1170 0 1 {name=l93 lab=VRAIL}
C {lab_pin.sym} 220 1200 0 1 {name=l94 lab=VRAIL}
T {PMOS starving source, unit copy of the diode current} 160 1245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 460 1200 0 0 {name=MPI5 L=0.35 W=5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 480 1230 0 1 {name=l95 lab=OSC5}
C {lab_pin.sym} 440 1200 0 0 {name=l96 lab=OSC4}
C {lab_pin.sym} 480 1170 0 1 {name=l97 lab=PSRC5}
C {lab_pin.sym} 480 1200 0 1 {name=l98 lab=VRAIL}
T {inverter pfet; wide so its Vsg at the stage current keeps the threshold sum 0.1 V under VRAIL at ss, -40 C} 420 1245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 720 1200 0 0 {name=MNI5 L=0.25 W=5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 740 1170 0 1 {name=l99 lab=OSC5}
C {lab_pin.sym} 700 1200 0 0 {name=l100 lab=OSC4}
C {lab_pin.sym} 740 1230 0 1 {name=l101 lab=NSRC5}
C {lab_pin.sym} 740 1200 0 1 {name=l102 lab=VSS}
T {inverter nfet; wide for the same threshold-sum margin} 680 1245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 980 1200 0 0 {name=MNS5 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1000 1170 0 1 {name=l103 lab=NSRC5}
C {lab_pin.sym} 960 1200 0 0 {name=l104 lab=IOSC}
C {lab_pin.sym} 1000 1230 0 1 {name=l105 lab=VSS}
C {lab_pin.sym} 1000 1200 0 1 {name=l106 lab=VSS}
T {NMOS starving source, unit copy of IOSC} 940 1245 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1240 1200 0 0 {name=C5 model=cap_mim_m3_1 W=5.2 L=5.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 1240 1170 0 1 {name=l107 lab=OSC5}
C {lab_pin.sym} 1240 1230 0 1 {name=l108 lab=VSS}
T {stage MIM, 4/5 or more of the node capacitance; sets the period} 1200 1245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1400 0 0 {name=MPH L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1430 0 1 {name=l109 lab=OSC1}
C {lab_pin.sym} 180 1400 0 0 {name=l110 lab=RUN}
C {lab_pin.sym} 220 1370 0 1 {name=l111 lab=VRAIL}
C {lab_pin.sym} 220 1400 0 1 {name=l112 lab=VRAIL}
T {holds OSC1 at VRAIL while RUN is low; regular Vth for low leakage} 160 1445 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 1600 0 0 {name=MPB1S L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 1630 0 1 {name=l113 lab=BUFP1}
C {lab_pin.sym} 180 1600 0 0 {name=l114 lab=VBP}
C {lab_pin.sym} 220 1570 0 1 {name=l115 lab=VRAIL}
C {lab_pin.sym} 220 1600 0 1 {name=l116 lab=VRAIL}
T {one unit of pull-up} 160 1645 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 460 1600 0 0 {name=MPB1I L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 480 1630 0 1 {name=l117 lab=OUTB}
C {lab_pin.sym} 440 1600 0 0 {name=l118 lab=OSC5}
C {lab_pin.sym} 480 1570 0 1 {name=l119 lab=BUFP1}
C {lab_pin.sym} 480 1600 0 1 {name=l120 lab=VRAIL}
T {strong pfet, so the nfet alone sets the switching point} 420 1645 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 720 1600 0 0 {name=MNB1I L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 740 1570 0 1 {name=l121 lab=OUTB}
C {lab_pin.sym} 700 1600 0 0 {name=l122 lab=OSC5}
C {lab_pin.sym} 740 1630 0 1 {name=l123 lab=BUFN1}
C {lab_pin.sym} 740 1600 0 1 {name=l124 lab=VSS}
T {threshold nfet; its Vgs at one unit places the switching point near VRAIL/2} 680 1645 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 980 1600 0 0 {name=MNB1SA L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1000 1570 0 1 {name=l125 lab=BUFN1}
C {lab_pin.sym} 960 1600 0 0 {name=l126 lab=IOSC}
C {lab_pin.sym} 1000 1630 0 1 {name=l127 lab=VSS}
C {lab_pin.sym} 1000 1600 0 1 {name=l128 lab=VSS}
T {two units of pull-down against one of pull-up} 940 1645 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1240 1600 0 0 {name=MNB1SB L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1260 1570 0 1 {name=l129 lab=BUFN1}
C {lab_pin.sym} 1220 1600 0 0 {name=l130 lab=IOSC}
C {lab_pin.sym} 1260 1630 0 1 {name=l131 lab=VSS}
C {lab_pin.sym} 1260 1600 0 1 {name=l132 lab=VSS}
T {second pull-down unit} 1200 1645 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 1800 0 0 {name=MPB2S L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 1830 0 1 {name=l133 lab=BUFP2}
C {lab_pin.sym} 180 1800 0 0 {name=l134 lab=VBP}
C {lab_pin.sym} 220 1770 0 1 {name=l135 lab=VRAIL}
C {lab_pin.sym} 220 1800 0 1 {name=l136 lab=VRAIL}
T {unit source, bounds the short-circuit current} 160 1845 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 460 1800 0 0 {name=MPB2I L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 480 1830 0 1 {name=l137 lab=OUT}
C {lab_pin.sym} 440 1800 0 0 {name=l138 lab=OUTB}
C {lab_pin.sym} 480 1770 0 1 {name=l139 lab=BUFP2}
C {lab_pin.sym} 480 1800 0 1 {name=l140 lab=VRAIL}
T {second buffer pfet} 420 1845 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 720 1800 0 0 {name=MNB2I L=0.25 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 740 1770 0 1 {name=l141 lab=OUT}
C {lab_pin.sym} 700 1800 0 0 {name=l142 lab=OUTB}
C {lab_pin.sym} 740 1830 0 1 {name=l143 lab=BUFN2}
C {lab_pin.sym} 740 1800 0 1 {name=l144 lab=VSS}
T {second buffer nfet} 680 1845 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 980 1800 0 0 {name=MNB2S L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1000 1770 0 1 {name=l145 lab=BUFN2}
C {lab_pin.sym} 960 1800 0 0 {name=l146 lab=IOSC}
C {lab_pin.sym} 1000 1830 0 1 {name=l147 lab=VSS}
C {lab_pin.sym} 1000 1800 0 1 {name=l148 lab=VSS}
T {unit source, bounds the short-circuit current} 940 1845 0 0 0.2 0.2 {}
C {capa.sym} 200 2000 0 0 {name=CW1 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 200 1970 0 1 {name=l149 lab=IOSC}
C {lab_pin.sym} 200 2030 0 1 {name=l150 lab=VSS}
C {capa.sym} 320 2000 0 0 {name=CW2 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 320 1970 0 1 {name=l151 lab=VBP}
C {lab_pin.sym} 320 2030 0 1 {name=l152 lab=VSS}
C {capa.sym} 440 2000 0 0 {name=CW3 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 440 1970 0 1 {name=l153 lab=RUN}
C {lab_pin.sym} 440 2030 0 1 {name=l154 lab=VSS}
C {capa.sym} 560 2000 0 0 {name=CW4 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 560 1970 0 1 {name=l155 lab=OUT}
C {lab_pin.sym} 560 2030 0 1 {name=l156 lab=VSS}
C {capa.sym} 680 2000 0 0 {name=CW5 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 680 1970 0 1 {name=l157 lab=OUTB}
C {lab_pin.sym} 680 2030 0 1 {name=l158 lab=VSS}
C {capa.sym} 800 2000 0 0 {name=CW6 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 800 1970 0 1 {name=l159 lab=OSC1}
C {lab_pin.sym} 800 2030 0 1 {name=l160 lab=VSS}
C {capa.sym} 920 2000 0 0 {name=CW7 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 920 1970 0 1 {name=l161 lab=OSC2}
C {lab_pin.sym} 920 2030 0 1 {name=l162 lab=VSS}
C {capa.sym} 1040 2000 0 0 {name=CW8 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 1040 1970 0 1 {name=l163 lab=OSC3}
C {lab_pin.sym} 1040 2030 0 1 {name=l164 lab=VSS}
C {capa.sym} 1160 2000 0 0 {name=CW9 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 1160 1970 0 1 {name=l165 lab=OSC4}
C {lab_pin.sym} 1160 2030 0 1 {name=l166 lab=VSS}
C {capa.sym} 1280 2000 0 0 {name=CW10 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 1280 1970 0 1 {name=l167 lab=OSC5}
C {lab_pin.sym} 1280 2030 0 1 {name=l168 lab=VSS}
T {wire load} 160 2050 0 0 0.2 0.2 {}
C {capa.sym} 200 2200 0 0 {name=CW11 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 200 2170 0 1 {name=l169 lab=BUFP1}
C {lab_pin.sym} 200 2230 0 1 {name=l170 lab=VSS}
C {capa.sym} 320 2200 0 0 {name=CW12 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 320 2170 0 1 {name=l171 lab=BUFN1}
C {lab_pin.sym} 320 2230 0 1 {name=l172 lab=VSS}
C {capa.sym} 440 2200 0 0 {name=CW13 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 440 2170 0 1 {name=l173 lab=BUFP2}
C {lab_pin.sym} 440 2230 0 1 {name=l174 lab=VSS}
C {capa.sym} 560 2200 0 0 {name=CW14 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 560 2170 0 1 {name=l175 lab=BUFN2}
C {lab_pin.sym} 560 2230 0 1 {name=l176 lab=VSS}
C {capa.sym} 680 2200 0 0 {name=CW15 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 680 2170 0 1 {name=l177 lab=PSRC1}
C {lab_pin.sym} 680 2230 0 1 {name=l178 lab=VSS}
C {capa.sym} 800 2200 0 0 {name=CW16 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 800 2170 0 1 {name=l179 lab=NSRC1}
C {lab_pin.sym} 800 2230 0 1 {name=l180 lab=VSS}
C {capa.sym} 920 2200 0 0 {name=CW17 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 920 2170 0 1 {name=l181 lab=PSRC2}
C {lab_pin.sym} 920 2230 0 1 {name=l182 lab=VSS}
C {capa.sym} 1040 2200 0 0 {name=CW18 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 1040 2170 0 1 {name=l183 lab=NSRC2}
C {lab_pin.sym} 1040 2230 0 1 {name=l184 lab=VSS}
C {capa.sym} 1160 2200 0 0 {name=CW19 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 1160 2170 0 1 {name=l185 lab=PSRC3}
C {lab_pin.sym} 1160 2230 0 1 {name=l186 lab=VSS}
C {capa.sym} 1280 2200 0 0 {name=CW20 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 1280 2170 0 1 {name=l187 lab=NSRC3}
C {lab_pin.sym} 1280 2230 0 1 {name=l188 lab=VSS}
C {capa.sym} 1400 2200 0 0 {name=CW21 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 1400 2170 0 1 {name=l189 lab=PSRC4}
C {lab_pin.sym} 1400 2230 0 1 {name=l190 lab=VSS}
C {capa.sym} 1520 2200 0 0 {name=CW22 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 1520 2170 0 1 {name=l191 lab=NSRC4}
C {lab_pin.sym} 1520 2230 0 1 {name=l192 lab=VSS}
C {capa.sym} 1640 2200 0 0 {name=CW23 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 1640 2170 0 1 {name=l193 lab=PSRC5}
C {lab_pin.sym} 1640 2230 0 1 {name=l194 lab=VSS}
C {capa.sym} 1760 2200 0 0 {name=CW24 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 1760 2170 0 1 {name=l195 lab=NSRC5}
C {lab_pin.sym} 1760 2230 0 1 {name=l196 lab=VSS}
T {wire load; source and inverter share a diffusion} 160 2250 0 0 0.2 0.2 {}
