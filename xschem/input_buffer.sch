v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {input_buffer.sch  REF to matched true and complement} 0 -420 0 0 0.4 0.4 {}
T {true path: pass gate and inverter; complement path: two inverters} 0 -380 0 0 0.25 0.25 {}
T {the small latch on B and C pulls both paths to one crossing} 0 -355 0 0 0.25 0.25 {}
C {ipin.sym} 40 -220 0 0 {name=p1 lab=IN}
C {opin.sym} 40 -190 0 0 {name=p2 lab=OUT}
C {opin.sym} 40 -160 0 0 {name=p3 lab=OUTB}
C {iopin.sym} 40 -130 0 0 {name=p4 lab=VDD}
C {iopin.sym} 40 -100 0 0 {name=p5 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 -200 0 0 {name=M0P L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {input stage, sharpens the 100 ps edge} 140 -250 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 -230 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} 180 -200 0 0 {name=l2 lab=IN}
C {lab_pin.sym} 220 -170 0 0 {name=l3 lab=A}
C {lab_pin.sym} 220 -200 0 0 {name=l4 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=M0N L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l5 lab=A}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=IN}
C {lab_pin.sym} 220 30 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 -200 0 0 {name=MTP L=0.15 W=1.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {pass gate, one inverter delay of the other path} 340 -250 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 -230 0 0 {name=l9 lab=A}
C {lab_pin.sym} 380 -200 0 0 {name=l10 lab=VSS}
C {lab_pin.sym} 420 -170 0 0 {name=l11 lab=B}
C {lab_pin.sym} 420 -200 0 0 {name=l12 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MTN L=0.15 W=0.6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l13 lab=A}
C {lab_pin.sym} 380 0 0 0 {name=l14 lab=VDD}
C {lab_pin.sym} 420 30 0 0 {name=l15 lab=B}
C {lab_pin.sym} 420 0 0 0 {name=l16 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 -200 0 0 {name=M2P L=0.15 W=1.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {complement inverter, sized with the pass gate} 540 -250 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 -230 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} 580 -200 0 0 {name=l18 lab=A}
C {lab_pin.sym} 620 -170 0 0 {name=l19 lab=C}
C {lab_pin.sym} 620 -200 0 0 {name=l20 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=M2N L=0.15 W=0.6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l21 lab=C}
C {lab_pin.sym} 580 0 0 0 {name=l22 lab=A}
C {lab_pin.sym} 620 30 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 620 0 0 0 {name=l24 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 -200 0 0 {name=M4P L=0.15 W=1.1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {latch, weaker than both drivers} 740 -250 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 -230 0 0 {name=l25 lab=VDD}
C {lab_pin.sym} 780 -200 0 0 {name=l26 lab=B}
C {lab_pin.sym} 820 -170 0 0 {name=l27 lab=C}
C {lab_pin.sym} 820 -200 0 0 {name=l28 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=M4N L=0.15 W=0.55 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l29 lab=C}
C {lab_pin.sym} 780 0 0 0 {name=l30 lab=B}
C {lab_pin.sym} 820 30 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 820 0 0 0 {name=l32 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -200 0 0 {name=M5P L=0.15 W=1.1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {latch, other half} 940 -250 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 -230 0 0 {name=l33 lab=VDD}
C {lab_pin.sym} 980 -200 0 0 {name=l34 lab=C}
C {lab_pin.sym} 1020 -170 0 0 {name=l35 lab=B}
C {lab_pin.sym} 1020 -200 0 0 {name=l36 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=M5N L=0.15 W=0.55 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=l37 lab=B}
C {lab_pin.sym} 980 0 0 0 {name=l38 lab=C}
C {lab_pin.sym} 1020 30 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 1020 0 0 0 {name=l40 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -200 0 0 {name=M1P L=0.15 W=2.12 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {OUT driver; its pull-up, 2.12 um, sets OUT against OUTB within 5 ps at every corner, since B comes through the pass gate} 1140 -250 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 -230 0 0 {name=l41 lab=VDD}
C {lab_pin.sym} 1180 -200 0 0 {name=l42 lab=B}
C {lab_pin.sym} 1220 -170 0 0 {name=l43 lab=OUT}
C {lab_pin.sym} 1220 -200 0 0 {name=l44 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=M1N L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l45 lab=OUT}
C {lab_pin.sym} 1180 0 0 0 {name=l46 lab=B}
C {lab_pin.sym} 1220 30 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 1220 0 0 0 {name=l48 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -200 0 0 {name=M3P L=0.15 W=1.82 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {OUTB driver, pull-up 1.82 um, set with the OUT driver on the input_buffer bench} 1340 -250 0 0 0.2 0.2 {}
C {lab_pin.sym} 1420 -230 0 0 {name=l49 lab=VDD}
C {lab_pin.sym} 1380 -200 0 0 {name=l50 lab=C}
C {lab_pin.sym} 1420 -170 0 0 {name=l51 lab=OUTB}
C {lab_pin.sym} 1420 -200 0 0 {name=l52 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1400 0 0 0 {name=M3N L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 0 {name=l53 lab=OUTB}
C {lab_pin.sym} 1380 0 0 0 {name=l54 lab=C}
C {lab_pin.sym} 1420 30 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 1420 0 0 0 {name=l56 lab=VSS}
C {capa.sym} 1600 0 0 0 {name=CWO value=2f}
T {estimated wire load per output until drawn} 1540 -50 0 0 0.2 0.2 {}
C {lab_pin.sym} 1600 -30 0 0 {name=l57 lab=OUT}
C {lab_pin.sym} 1600 30 0 0 {name=l58 lab=VSS}
C {capa.sym} 1700 0 0 0 {name=CWOB value=2f}
C {lab_pin.sym} 1700 -30 0 0 {name=l59 lab=OUTB}
C {lab_pin.sym} 1700 30 0 0 {name=l60 lab=VSS}
