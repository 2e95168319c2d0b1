v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {delay_cell.sch  symmetric-load differential delay cell} 0 -420 0 0 0.4 0.4 {}
T {loads: minimum L, whose low |VTP| (0.56 V tt, 0.82 V ss cold) keeps lock within 1.62 V} 0 -380 0 0 0.25 0.25 {}
T {pair: minimum L for speed; W=2, since its gate is a quarter of each tap's load and sets the line's current and power} 0 -355 0 0 0.25 0.25 {}
T {tail: L=0.5 for output resistance against supply steps; W=48 keeps it 50 mV out of triode at the input crossing, parked at ss_cold; six 8 um fingers keep the drawn unit to 18 devices, which every bench with the extracted line simulates; every VBN-gated mirror uses 8 um fingers too, since the kit bins its models by finger width} 0 -330 0 0 0.25 0.25 {}
C {ipin.sym} 40 -220 0 0 {name=p3 lab=INP}
C {ipin.sym} 40 -190 0 0 {name=p4 lab=INN}
C {opin.sym} 40 -160 0 0 {name=p5 lab=OUTP}
C {opin.sym} 40 -130 0 0 {name=p6 lab=OUTN}
C {ipin.sym} 40 -100 0 0 {name=p7 lab=VBP}
C {ipin.sym} 40 -70 0 0 {name=p8 lab=VBN}
C {iopin.sym} 40 -280 0 0 {name=p1 lab=VDD}
C {iopin.sym} 40 -250 0 0 {name=p2 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 -200 0 0 {name=MLN1 L=0.15 W=4 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
T {diode half of OUTN load} 140 -250 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 -230 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} 180 -200 0 0 {name=l2 lab=OUTN}
C {lab_pin.sym} 220 -170 0 0 {name=l3 lab=OUTN}
C {lab_pin.sym} 220 -200 0 0 {name=l4 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 400 -200 0 0 {name=MLN2 L=0.15 W=4 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
T {biased half, equal to the diode for a symmetric I-V} 340 -250 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 -230 0 0 {name=l5 lab=VDD}
C {lab_pin.sym} 380 -200 0 0 {name=l6 lab=VBP}
C {lab_pin.sym} 420 -170 0 0 {name=l7 lab=OUTN}
C {lab_pin.sym} 420 -200 0 0 {name=l8 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 600 -200 0 0 {name=MLP1 L=0.15 W=4 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
T {diode half of OUTP load} 540 -250 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 -230 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 580 -200 0 0 {name=l10 lab=OUTP}
C {lab_pin.sym} 620 -170 0 0 {name=l11 lab=OUTP}
C {lab_pin.sym} 620 -200 0 0 {name=l12 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 800 -200 0 0 {name=MLP2 L=0.15 W=4 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
T {biased half of OUTP load} 740 -250 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 -230 0 0 {name=l13 lab=VDD}
C {lab_pin.sym} 780 -200 0 0 {name=l14 lab=VBP}
C {lab_pin.sym} 820 -170 0 0 {name=l15 lab=OUTP}
C {lab_pin.sym} 820 -200 0 0 {name=l16 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=MIP L=0.15 W=2 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
T {INP pulls OUTN down} 240 -50 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 -30 0 0 {name=l17 lab=OUTN}
C {lab_pin.sym} 280 0 0 0 {name=l18 lab=INP}
C {lab_pin.sym} 320 30 0 0 {name=l19 lab=TAIL}
C {lab_pin.sym} 320 0 0 0 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 700 0 0 0 {name=MIN L=0.15 W=2 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
T {INN pulls OUTP down} 640 -50 0 0 0.2 0.2 {}
C {lab_pin.sym} 720 -30 0 0 {name=l21 lab=OUTP}
C {lab_pin.sym} 680 0 0 0 {name=l22 lab=INN}
C {lab_pin.sym} 720 30 0 0 {name=l23 lab=TAIL}
C {lab_pin.sym} 720 0 0 0 {name=l24 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 500 150 0 0 {name=MT L=0.5 W=48 nf=6 mult=1 model=nfet_01v8 spiceprefix=X}
T {tail, mirrors the replica} 440 100 0 0 0.2 0.2 {}
C {lab_pin.sym} 520 120 0 0 {name=l25 lab=TAIL}
C {lab_pin.sym} 480 150 0 0 {name=l26 lab=VBN}
C {lab_pin.sym} 520 180 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 520 150 0 0 {name=l28 lab=VSS}
