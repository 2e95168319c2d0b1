v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {diff2cmos.sch  tap pair to CMOS with two equal buffers} 0 -620 0 0 0.4 0.4 {}
T {INP above INN steers the tail into RIGHT, whose mirror lifts SECOND while the path from LEFT through DOWN lets go of it} 0 -580 0 0 0.25 0.25 {}
T {Both edges of SECOND come from a mirrored pair current. MPR and MNS carry current only while SECOND moves, so their width costs no standing current} 0 -555 0 0 0.25 0.25 {}
T {Input pair and tail as in the cell, so tap 0 and tap 16 see a cell input. converter_load copies the pair with its diode loads} 0 -530 0 0 0.25 0.25 {}
C {ipin.sym} 40 -480 0 0 {name=p1 lab=INP}
C {ipin.sym} 40 -450 0 0 {name=p2 lab=INN}
C {opin.sym} 40 -420 0 0 {name=p3 lab=OUT}
C {opin.sym} 40 -390 0 0 {name=p4 lab=OUTBUF}
C {ipin.sym} 40 -360 0 0 {name=p5 lab=VBN}
C {iopin.sym} 40 -330 0 0 {name=p6 lab=VDD}
C {iopin.sym} 40 -300 0 0 {name=p7 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 -200 0 0 {name=MT L=0.5 W=48 nf=6 mult=1 model=nfet_01v8 spiceprefix=X}
T {tail equal to the cell tail} 140 -250 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 -230 0 0 {name=l1 lab=TAIL}
C {lab_pin.sym} 180 -200 0 0 {name=l2 lab=VBN}
C {lab_pin.sym} 220 -170 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 220 -200 0 0 {name=l4 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 -200 0 0 {name=MIN L=0.15 W=2 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
T {input, sized like the cell pair so its shared source sits where a cell's does} 340 -250 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 -230 0 0 {name=l5 lab=LEFT}
C {lab_pin.sym} 380 -200 0 0 {name=l6 lab=INN}
C {lab_pin.sym} 420 -170 0 0 {name=l7 lab=TAIL}
C {lab_pin.sym} 420 -200 0 0 {name=l8 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 -200 0 0 {name=MIP L=0.15 W=2 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
T {input, equal to MIN} 540 -250 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 -230 0 0 {name=l9 lab=RIGHT}
C {lab_pin.sym} 580 -200 0 0 {name=l10 lab=INP}
C {lab_pin.sym} 620 -170 0 0 {name=l11 lab=TAIL}
C {lab_pin.sym} 620 -200 0 0 {name=l12 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 -200 0 0 {name=MLL L=0.15 W=2 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
T {diode load, minimum L for a fast node} 740 -250 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 -230 0 0 {name=l13 lab=VDD}
C {lab_pin.sym} 780 -200 0 0 {name=l14 lab=LEFT}
C {lab_pin.sym} 820 -170 0 0 {name=l15 lab=LEFT}
C {lab_pin.sym} 820 -200 0 0 {name=l16 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -200 0 0 {name=MLR L=0.15 W=2 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
T {diode load, equal to MLL} 940 -250 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 -230 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} 980 -200 0 0 {name=l18 lab=RIGHT}
C {lab_pin.sym} 1020 -170 0 0 {name=l19 lab=RIGHT}
C {lab_pin.sym} 1020 -200 0 0 {name=l20 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=MPR L=0.15 W=4 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
T {rising edge, twice MLR for a fast PFD edge} 140 -50 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 -30 0 0 {name=l21 lab=VDD}
C {lab_pin.sym} 180 0 0 0 {name=l22 lab=RIGHT}
C {lab_pin.sym} 220 30 0 0 {name=l23 lab=SECOND}
C {lab_pin.sym} 220 0 0 0 {name=l24 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MPL L=0.15 W=2 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
T {falling path, 1:1, as it draws standing current} 340 -50 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 -30 0 0 {name=l25 lab=VDD}
C {lab_pin.sym} 380 0 0 0 {name=l26 lab=LEFT}
C {lab_pin.sym} 420 30 0 0 {name=l27 lab=DOWN}
C {lab_pin.sym} 420 0 0 0 {name=l28 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MND L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {diode of the falling path} 540 -50 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 -30 0 0 {name=l29 lab=DOWN}
C {lab_pin.sym} 580 0 0 0 {name=l30 lab=DOWN}
C {lab_pin.sym} 620 30 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 620 0 0 0 {name=l32 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MNS L=0.15 W=2 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
T {falling edge, twice MND to match MPR} 740 -50 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 -30 0 0 {name=l33 lab=SECOND}
C {lab_pin.sym} 780 0 0 0 {name=l34 lab=DOWN}
C {lab_pin.sym} 820 30 0 0 {name=l35 lab=VSS}
C {lab_pin.sym} 820 0 0 0 {name=l36 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=MP3 L=0.15 W=2 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
T {inverter to full swing} 940 -50 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 -30 0 0 {name=l37 lab=VDD}
C {lab_pin.sym} 980 0 0 0 {name=l38 lab=SECOND}
C {lab_pin.sym} 1020 30 0 0 {name=l39 lab=THIRD}
C {lab_pin.sym} 1020 0 0 0 {name=l40 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=MN3 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 170 0 0 {name=l41 lab=THIRD}
C {lab_pin.sym} 180 200 0 0 {name=l42 lab=SECOND}
C {lab_pin.sym} 220 230 0 0 {name=l43 lab=VSS}
C {lab_pin.sym} 220 200 0 0 {name=l44 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 200 0 0 {name=MPO L=0.15 W=4 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
T {OUT buffer, to the PFD} 340 150 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 170 0 0 {name=l45 lab=VDD}
C {lab_pin.sym} 380 200 0 0 {name=l46 lab=THIRD}
C {lab_pin.sym} 420 230 0 0 {name=l47 lab=OUT}
C {lab_pin.sym} 420 200 0 0 {name=l48 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=MNO L=0.15 W=2 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 170 0 0 {name=l49 lab=OUT}
C {lab_pin.sym} 580 200 0 0 {name=l50 lab=THIRD}
C {lab_pin.sym} 620 230 0 0 {name=l51 lab=VSS}
C {lab_pin.sym} 620 200 0 0 {name=l52 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 200 0 0 {name=MPB L=0.15 W=4 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
T {OUTBUF, equal to OUT} 740 150 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 170 0 0 {name=l53 lab=VDD}
C {lab_pin.sym} 780 200 0 0 {name=l54 lab=THIRD}
C {lab_pin.sym} 820 230 0 0 {name=l55 lab=OUTBUF}
C {lab_pin.sym} 820 200 0 0 {name=l56 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1000 200 0 0 {name=MNB L=0.15 W=2 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 170 0 0 {name=l57 lab=OUTBUF}
C {lab_pin.sym} 980 200 0 0 {name=l58 lab=THIRD}
C {lab_pin.sym} 1020 230 0 0 {name=l59 lab=VSS}
C {lab_pin.sym} 1020 200 0 0 {name=l60 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 400 0 0 {name=MCB L=0.5 W=32 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
T {gate capacitance on VBN, so VBN keeps the load that the replica loop was sized for} 140 350 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 370 0 0 {name=l61 lab=VSS}
C {lab_pin.sym} 180 400 0 0 {name=l62 lab=VBN}
C {lab_pin.sym} 220 430 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} 220 400 0 0 {name=l64 lab=VSS}
C {capa.sym} 200 800 0 0 {name=CWO value=3f}
T {estimated route to the PFD} 140 750 0 0 0.2 0.2 {}
C {lab_pin.sym} 200 770 0 0 {name=l65 lab=OUT}
C {lab_pin.sym} 200 830 0 0 {name=l66 lab=VSS}
C {capa.sym} 400 800 0 0 {name=CWS value=1f}
T {estimated wire load, inner nodes} 340 750 0 0 0.2 0.2 {}
C {lab_pin.sym} 400 770 0 0 {name=l67 lab=SECOND}
C {lab_pin.sym} 400 830 0 0 {name=l68 lab=VSS}
C {capa.sym} 600 800 0 0 {name=CWL value=1f}
C {lab_pin.sym} 600 770 0 0 {name=l69 lab=LEFT}
C {lab_pin.sym} 600 830 0 0 {name=l70 lab=VSS}
C {capa.sym} 800 800 0 0 {name=CWR value=1f}
C {lab_pin.sym} 800 770 0 0 {name=l71 lab=RIGHT}
C {lab_pin.sym} 800 830 0 0 {name=l72 lab=VSS}
