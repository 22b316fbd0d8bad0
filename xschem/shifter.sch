v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {shifter.sch: rail-to-VDD level shifter, Schmitt restorer and POR} -200 -120 0 0 0.4 0.4 {}
C {iopin.sym} -200 200 0 0 {name=p1 lab=VDD}
C {iopin.sym} -200 240 0 0 {name=p2 lab=VSS}
C {ipin.sym} -200 280 0 0 {name=p3 lab=OUT}
C {ipin.sym} -200 320 0 0 {name=p4 lab=OUTB}
C {ipin.sym} -200 360 0 0 {name=p5 lab=RUN}
C {opin.sym} -200 400 0 0 {name=p6 lab=CLKR}
C {opin.sym} -200 440 0 0 {name=p7 lab=PORB}
C {sky130_fd_pr/pfet_01v8.sym} 200 200 0 0 {name=MPN1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 230 0 1 {name=l8 lab=HOLD}
C {lab_pin.sym} 180 200 0 0 {name=l9 lab=RUN}
C {lab_pin.sym} 220 170 0 1 {name=l10 lab=VDD}
C {lab_pin.sym} 220 200 0 1 {name=l11 lab=VDD}
T {NAND of RUN and PORB, minimum size} 160 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 460 200 0 0 {name=MPN2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 230 0 1 {name=l12 lab=HOLD}
C {lab_pin.sym} 440 200 0 0 {name=l13 lab=PORB}
C {lab_pin.sym} 480 170 0 1 {name=l14 lab=VDD}
C {lab_pin.sym} 480 200 0 1 {name=l15 lab=VDD}
T {NAND pull-up} 420 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 200 0 0 {name=MNN1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 170 0 1 {name=l16 lab=HOLD}
C {lab_pin.sym} 700 200 0 0 {name=l17 lab=RUN}
C {lab_pin.sym} 740 230 0 1 {name=l18 lab=NANDMID}
C {lab_pin.sym} 740 200 0 1 {name=l19 lab=VSS}
T {NAND pull-down} 680 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 200 0 0 {name=MNN2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1000 170 0 1 {name=l20 lab=NANDMID}
C {lab_pin.sym} 960 200 0 0 {name=l21 lab=PORB}
C {lab_pin.sym} 1000 230 0 1 {name=l22 lab=VSS}
C {lab_pin.sym} 1000 200 0 1 {name=l23 lab=VSS}
T {NAND pull-down} 940 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 400 0 0 {name=MNA L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 370 0 1 {name=l24 lab=SHIFTA}
C {lab_pin.sym} 180 400 0 0 {name=l25 lab=OUT}
C {lab_pin.sym} 220 430 0 1 {name=l26 lab=VSS}
C {lab_pin.sym} 220 400 0 1 {name=l27 lab=VSS}
T {input nfet; with 1.2 V on its gate it outdrives MPA 0.42/1 at ss, -40 C, 1.98 V} 160 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 400 0 0 {name=MNB L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 370 0 1 {name=l28 lab=SHIFTB}
C {lab_pin.sym} 440 400 0 0 {name=l29 lab=OUTB}
C {lab_pin.sym} 480 430 0 1 {name=l30 lab=VSS}
C {lab_pin.sym} 480 400 0 1 {name=l31 lab=VSS}
T {input nfet, matched to MNA} 420 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 400 0 0 {name=MPA L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 430 0 1 {name=l32 lab=SHIFTA}
C {lab_pin.sym} 700 400 0 0 {name=l33 lab=SHIFTB}
C {lab_pin.sym} 740 370 0 1 {name=l34 lab=VDD}
C {lab_pin.sym} 740 400 0 1 {name=l35 lab=VDD}
T {cross-coupled load; long, so contention is short and small} 680 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 980 400 0 0 {name=MPB L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1000 430 0 1 {name=l36 lab=SHIFTB}
C {lab_pin.sym} 960 400 0 0 {name=l37 lab=SHIFTA}
C {lab_pin.sym} 1000 370 0 1 {name=l38 lab=VDD}
C {lab_pin.sym} 1000 400 0 1 {name=l39 lab=VDD}
T {cross-coupled load, matched to MPA} 940 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 400 0 0 {name=MNH L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 370 0 1 {name=l40 lab=SHIFTB}
C {lab_pin.sym} 1220 400 0 0 {name=l41 lab=HOLD}
C {lab_pin.sym} 1260 430 0 1 {name=l42 lab=VSS}
C {lab_pin.sym} 1260 400 0 1 {name=l43 lab=VSS}
T {holds SHIFTB low while RUN or PORB is low; the ring inputs are both 0 V then} 1200 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 600 0 0 {name=MPS1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 630 0 1 {name=l44 lab=SCHMITTP}
C {lab_pin.sym} 180 600 0 0 {name=l45 lab=SHIFTB}
C {lab_pin.sym} 220 570 0 1 {name=l46 lab=VDD}
C {lab_pin.sym} 220 600 0 1 {name=l47 lab=VDD}
T {Schmitt pull-up, minimum size} 160 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 460 600 0 0 {name=MPS2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 630 0 1 {name=l48 lab=SCHMITT}
C {lab_pin.sym} 440 600 0 0 {name=l49 lab=SHIFTB}
C {lab_pin.sym} 480 570 0 1 {name=l50 lab=SCHMITTP}
C {lab_pin.sym} 480 600 0 1 {name=l51 lab=VDD}
T {Schmitt pull-up} 420 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 600 0 0 {name=MPSF L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 630 0 1 {name=l52 lab=VSS}
C {lab_pin.sym} 700 600 0 0 {name=l53 lab=SCHMITT}
C {lab_pin.sym} 740 570 0 1 {name=l54 lab=SCHMITTP}
C {lab_pin.sym} 740 600 0 1 {name=l55 lab=VDD}
T {hysteresis feedback} 680 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 600 0 0 {name=MNS1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1000 570 0 1 {name=l56 lab=SCHMITTN}
C {lab_pin.sym} 960 600 0 0 {name=l57 lab=SHIFTB}
C {lab_pin.sym} 1000 630 0 1 {name=l58 lab=VSS}
C {lab_pin.sym} 1000 600 0 1 {name=l59 lab=VSS}
T {Schmitt pull-down} 940 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 600 0 0 {name=MNS2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 570 0 1 {name=l60 lab=SCHMITT}
C {lab_pin.sym} 1220 600 0 0 {name=l61 lab=SHIFTB}
C {lab_pin.sym} 1260 630 0 1 {name=l62 lab=SCHMITTN}
C {lab_pin.sym} 1260 600 0 1 {name=l63 lab=VSS}
T {Schmitt pull-down} 1200 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 600 0 0 {name=MNSF L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 570 0 1 {name=l64 lab=VDD}
C {lab_pin.sym} 1480 600 0 0 {name=l65 lab=SCHMITT}
C {lab_pin.sym} 1520 630 0 1 {name=l66 lab=SCHMITTN}
C {lab_pin.sym} 1520 600 0 1 {name=l67 lab=VSS}
T {hysteresis feedback} 1460 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 800 0 0 {name=MPO1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 830 0 1 {name=l68 lab=NORMID}
C {lab_pin.sym} 180 800 0 0 {name=l69 lab=HOLD}
C {lab_pin.sym} 220 770 0 1 {name=l70 lab=VDD}
C {lab_pin.sym} 220 800 0 1 {name=l71 lab=VDD}
T {NOR with HOLD, so CLKR is low whenever HOLD is high} 160 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 460 800 0 0 {name=MPO2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 830 0 1 {name=l72 lab=CLKR}
C {lab_pin.sym} 440 800 0 0 {name=l73 lab=SCHMITT}
C {lab_pin.sym} 480 770 0 1 {name=l74 lab=NORMID}
C {lab_pin.sym} 480 800 0 1 {name=l75 lab=VDD}
T {NOR pull-up} 420 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 800 0 0 {name=MNO1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 770 0 1 {name=l76 lab=CLKR}
C {lab_pin.sym} 700 800 0 0 {name=l77 lab=SCHMITT}
C {lab_pin.sym} 740 830 0 1 {name=l78 lab=VSS}
C {lab_pin.sym} 740 800 0 1 {name=l79 lab=VSS}
T {NOR pull-down} 680 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 800 0 0 {name=MNO2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1000 770 0 1 {name=l80 lab=CLKR}
C {lab_pin.sym} 960 800 0 0 {name=l81 lab=HOLD}
C {lab_pin.sym} 1000 830 0 1 {name=l82 lab=VSS}
C {lab_pin.sym} 1000 800 0 1 {name=l83 lab=VSS}
T {NOR pull-down} 940 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1000 0 0 {name=MPRTA L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1030 0 1 {name=l84 lab=PORTOPA}
C {lab_pin.sym} 180 1000 0 0 {name=l85 lab=PORB}
C {lab_pin.sym} 220 970 0 1 {name=l86 lab=VDD}
C {lab_pin.sym} 220 1000 0 1 {name=l87 lab=VDD}
T {cuts stack A once PORB is high} 160 1045 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 460 1000 0 0 {name=MPRA L=4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 1030 0 1 {name=l88 lab=PORSENSEA}
C {lab_pin.sym} 440 1000 0 0 {name=l89 lab=PORSENSEA}
C {lab_pin.sym} 480 970 0 1 {name=l90 lab=PORTOPA}
C {lab_pin.sym} 480 1000 0 1 {name=l91 lab=VDD}
T {stack A pfet diode; short, so the stack follows a 10 us ramp} 420 1045 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 1000 0 0 {name=MNRA L=2 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 970 0 1 {name=l92 lab=PORSENSEA}
C {lab_pin.sym} 700 1000 0 0 {name=l93 lab=PORSENSEA}
C {lab_pin.sym} 740 1030 0 1 {name=l94 lab=VSS}
C {lab_pin.sym} 740 1000 0 1 {name=l95 lab=VSS}
T {stack A nfet diode, the mirror master} 680 1045 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 980 1000 0 0 {name=MPRTB L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1000 1030 0 1 {name=l96 lab=PORTOPB}
C {lab_pin.sym} 960 1000 0 0 {name=l97 lab=PORB}
C {lab_pin.sym} 1000 970 0 1 {name=l98 lab=VDD}
C {lab_pin.sym} 1000 1000 0 1 {name=l99 lab=VDD}
T {cuts stack B once PORB is high} 940 1045 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1240 1000 0 0 {name=MPRB L=4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1260 1030 0 1 {name=l100 lab=PORSENSEB1}
C {lab_pin.sym} 1220 1000 0 0 {name=l101 lab=PORSENSEB1}
C {lab_pin.sym} 1260 970 0 1 {name=l102 lab=PORTOPB}
C {lab_pin.sym} 1260 1000 0 1 {name=l103 lab=VDD}
T {stack B lvt pfet diode; three lvt diodes give a steeper CTAT than stack A} 1200 1045 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 1000 0 0 {name=MNRB1 L=2 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 970 0 1 {name=l104 lab=PORSENSEB1}
C {lab_pin.sym} 1480 1000 0 0 {name=l105 lab=PORSENSEB1}
C {lab_pin.sym} 1520 1030 0 1 {name=l106 lab=PORSENSEB2}
C {lab_pin.sym} 1520 1000 0 1 {name=l107 lab=VSS}
T {stack B lvt nfet diode} 1460 1045 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1760 1000 0 0 {name=MNRB2 L=2 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1780 970 0 1 {name=l108 lab=PORSENSEB2}
C {lab_pin.sym} 1740 1000 0 0 {name=l109 lab=PORSENSEB2}
C {lab_pin.sym} 1780 1030 0 1 {name=l110 lab=VSS}
C {lab_pin.sym} 1780 1000 0 1 {name=l111 lab=VSS}
T {stack B lvt nfet diode} 1720 1045 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1200 0 0 {name=MNRZ1 L=2 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1170 0 1 {name=l112 lab=PORZ}
C {lab_pin.sym} 180 1200 0 0 {name=l113 lab=PORSENSEA}
C {lab_pin.sym} 220 1230 0 1 {name=l114 lab=VSS}
C {lab_pin.sym} 220 1200 0 1 {name=l115 lab=VSS}
T {copy of stack A, one of two units} 160 1245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 1200 0 0 {name=MNRZ2 L=2 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 1170 0 1 {name=l116 lab=PORZ}
C {lab_pin.sym} 440 1200 0 0 {name=l117 lab=PORSENSEA}
C {lab_pin.sym} 480 1230 0 1 {name=l118 lab=VSS}
C {lab_pin.sym} 480 1200 0 1 {name=l119 lab=VSS}
T {copy of stack A, second unit} 420 1245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 1200 0 0 {name=MPRZ L=4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 740 1230 0 1 {name=l120 lab=PORZP}
C {lab_pin.sym} 700 1200 0 0 {name=l121 lab=PORSENSEB1}
C {lab_pin.sym} 740 1170 0 1 {name=l122 lab=PORTOPB}
C {lab_pin.sym} 740 1200 0 1 {name=l123 lab=VDD}
T {copy of stack B, one unit} 680 1245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 980 1200 0 0 {name=MPRZS L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1000 1230 0 1 {name=l124 lab=PORZ}
C {lab_pin.sym} 960 1200 0 0 {name=l125 lab=PORB}
C {lab_pin.sym} 1000 1170 0 1 {name=l126 lab=PORZP}
C {lab_pin.sym} 1000 1200 0 1 {name=l127 lab=VDD}
T {cuts the stack B copy after release} 940 1245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 1200 0 0 {name=MNRH L=8 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 1170 0 1 {name=l128 lab=PORZ}
C {lab_pin.sym} 1220 1200 0 0 {name=l129 lab=PORB}
C {lab_pin.sym} 1260 1230 0 1 {name=l130 lab=VSS}
C {lab_pin.sym} 1260 1200 0 1 {name=l131 lab=VSS}
T {holds PORZ low after release; long, so a half-risen PORB steals little} 1200 1245 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 1200 0 0 {name=CRZ model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 1500 1170 0 1 {name=l132 lab=PORZ}
C {lab_pin.sym} 1500 1230 0 1 {name=l133 lab=VDD}
T {lifts PORZ with VDD on a fast ramp} 1460 1245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1400 0 0 {name=MPRI1 L=4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1430 0 1 {name=l134 lab=PORN}
C {lab_pin.sym} 180 1400 0 0 {name=l135 lab=PORZ}
C {lab_pin.sym} 220 1370 0 1 {name=l136 lab=VDD}
C {lab_pin.sym} 220 1400 0 1 {name=l137 lab=VDD}
T {weak pull-up, so a half-risen PORZ still reads as reset} 160 1445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 1400 0 0 {name=MNRI1 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 1370 0 1 {name=l138 lab=PORN}
C {lab_pin.sym} 440 1400 0 0 {name=l139 lab=PORZ}
C {lab_pin.sym} 480 1430 0 1 {name=l140 lab=VSS}
C {lab_pin.sym} 480 1400 0 1 {name=l141 lab=VSS}
T {strong pull-down} 420 1445 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 1400 0 0 {name=MPRI2 L=0.5 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 1430 0 1 {name=l142 lab=PORM}
C {lab_pin.sym} 700 1400 0 0 {name=l143 lab=PORN}
C {lab_pin.sym} 740 1370 0 1 {name=l144 lab=VDD}
C {lab_pin.sym} 740 1400 0 1 {name=l145 lab=VDD}
T {strong pull-up, skewed towards reset} 680 1445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 1400 0 0 {name=MNRI2 L=4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1000 1370 0 1 {name=l146 lab=PORM}
C {lab_pin.sym} 960 1400 0 0 {name=l147 lab=PORN}
C {lab_pin.sym} 1000 1430 0 1 {name=l148 lab=VSS}
C {lab_pin.sym} 1000 1400 0 1 {name=l149 lab=VSS}
T {weak pull-down} 940 1445 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 1400 0 0 {name=MPRI3 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 1430 0 1 {name=l150 lab=PORB}
C {lab_pin.sym} 1220 1400 0 0 {name=l151 lab=PORM}
C {lab_pin.sym} 1260 1370 0 1 {name=l152 lab=VDD}
C {lab_pin.sym} 1260 1400 0 1 {name=l153 lab=VDD}
T {drives about 30 fF of reset inputs} 1200 1445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1400 0 0 {name=MNRI3 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 1370 0 1 {name=l154 lab=PORB}
C {lab_pin.sym} 1480 1400 0 0 {name=l155 lab=PORM}
C {lab_pin.sym} 1520 1430 0 1 {name=l156 lab=VSS}
C {lab_pin.sym} 1520 1400 0 1 {name=l157 lab=VSS}
T {strong pull-down, skewed towards reset} 1460 1445 0 0 0.2 0.2 {}
C {capa.sym} 200 1600 0 0 {name=CW1 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 200 1570 0 1 {name=l158 lab=OUT}
C {lab_pin.sym} 200 1630 0 1 {name=l159 lab=VSS}
C {capa.sym} 320 1600 0 0 {name=CW2 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 320 1570 0 1 {name=l160 lab=OUTB}
C {lab_pin.sym} 320 1630 0 1 {name=l161 lab=VSS}
C {capa.sym} 440 1600 0 0 {name=CW3 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 440 1570 0 1 {name=l162 lab=RUN}
C {lab_pin.sym} 440 1630 0 1 {name=l163 lab=VSS}
C {capa.sym} 560 1600 0 0 {name=CW4 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 560 1570 0 1 {name=l164 lab=CLKR}
C {lab_pin.sym} 560 1630 0 1 {name=l165 lab=VSS}
C {capa.sym} 680 1600 0 0 {name=CW5 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 680 1570 0 1 {name=l166 lab=PORB}
C {lab_pin.sym} 680 1630 0 1 {name=l167 lab=VSS}
C {capa.sym} 800 1600 0 0 {name=CW6 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 800 1570 0 1 {name=l168 lab=HOLD}
C {lab_pin.sym} 800 1630 0 1 {name=l169 lab=VSS}
C {capa.sym} 920 1600 0 0 {name=CW7 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 920 1570 0 1 {name=l170 lab=SHIFTA}
C {lab_pin.sym} 920 1630 0 1 {name=l171 lab=VSS}
C {capa.sym} 1040 1600 0 0 {name=CW8 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 1040 1570 0 1 {name=l172 lab=SHIFTB}
C {lab_pin.sym} 1040 1630 0 1 {name=l173 lab=VSS}
C {capa.sym} 1160 1600 0 0 {name=CW9 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 1160 1570 0 1 {name=l174 lab=SCHMITT}
C {lab_pin.sym} 1160 1630 0 1 {name=l175 lab=VSS}
C {capa.sym} 1280 1600 0 0 {name=CW10 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 1280 1570 0 1 {name=l176 lab=PORSENSEA}
C {lab_pin.sym} 1280 1630 0 1 {name=l177 lab=VSS}
C {capa.sym} 1400 1600 0 0 {name=CW11 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 1400 1570 0 1 {name=l178 lab=PORSENSEB1}
C {lab_pin.sym} 1400 1630 0 1 {name=l179 lab=VSS}
C {capa.sym} 1520 1600 0 0 {name=CW12 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 1520 1570 0 1 {name=l180 lab=PORZ}
C {lab_pin.sym} 1520 1630 0 1 {name=l181 lab=VSS}
C {capa.sym} 1640 1600 0 0 {name=CW13 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 1640 1570 0 1 {name=l182 lab=PORN}
C {lab_pin.sym} 1640 1630 0 1 {name=l183 lab=VSS}
C {capa.sym} 1760 1600 0 0 {name=CW14 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 1760 1570 0 1 {name=l184 lab=PORM}
C {lab_pin.sym} 1760 1630 0 1 {name=l185 lab=VSS}
T {wire load} 160 1650 0 0 0.2 0.2 {}
C {capa.sym} 200 1800 0 0 {name=CW15 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 200 1770 0 1 {name=l186 lab=NANDMID}
C {lab_pin.sym} 200 1830 0 1 {name=l187 lab=VSS}
C {capa.sym} 320 1800 0 0 {name=CW16 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 320 1770 0 1 {name=l188 lab=SCHMITTP}
C {lab_pin.sym} 320 1830 0 1 {name=l189 lab=VSS}
C {capa.sym} 440 1800 0 0 {name=CW17 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 440 1770 0 1 {name=l190 lab=SCHMITTN}
C {lab_pin.sym} 440 1830 0 1 {name=l191 lab=VSS}
C {capa.sym} 560 1800 0 0 {name=CW18 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 560 1770 0 1 {name=l192 lab=NORMID}
C {lab_pin.sym} 560 1830 0 1 {name=l193 lab=VSS}
C {capa.sym} 680 1800 0 0 {name=CW19 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 680 1770 0 1 {name=l194 lab=PORTOPA}
C {lab_pin.sym} 680 1830 0 1 {name=l195 lab=VSS}
C {capa.sym} 800 1800 0 0 {name=CW20 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 800 1770 0 1 {name=l196 lab=PORTOPB}
C {lab_pin.sym} 800 1830 0 1 {name=l197 lab=VSS}
C {capa.sym} 920 1800 0 0 {name=CW21 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 920 1770 0 1 {name=l198 lab=PORSENSEB2}
C {lab_pin.sym} 920 1830 0 1 {name=l199 lab=VSS}
C {capa.sym} 1040 1800 0 0 {name=CW22 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 1040 1770 0 1 {name=l200 lab=PORZP}
C {lab_pin.sym} 1040 1830 0 1 {name=l201 lab=VSS}
T {wire load; series devices share a diffusion} 160 1850 0 0 0.2 0.2 {}
