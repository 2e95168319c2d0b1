v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {converter_load.sch  biased copy of the diff2cmos input pair} 0 -620 0 0 0.4 0.4 {}
T {A sixth of the cell current inverts the channel under whichever input is high, as in diff2cmos} 0 -580 0 0 0.25 0.25 {}
T {Diode loads at a sixth of diff2cmos's width over length give the drains its swing, so the gate-drain charge on the tap is the same} 0 -555 0 0 0.25 0.25 {}
C {ipin.sym} 40 -480 0 0 {name=p1 lab=INP}
C {ipin.sym} 40 -450 0 0 {name=p2 lab=INN}
C {ipin.sym} 40 -420 0 0 {name=p3 lab=VBN}
C {iopin.sym} 40 -390 0 0 {name=p4 lab=VDD}
C {iopin.sym} 40 -360 0 0 {name=p5 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 -200 0 0 {name=MT L=0.5 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {tail, a sixth of the cell tail: enough to invert the pair's channel, and it keeps power at tt under 3.7 mW} 140 -250 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 -230 0 0 {name=l1 lab=TAIL}
C {lab_pin.sym} 180 -200 0 0 {name=l2 lab=VBN}
C {lab_pin.sym} 220 -170 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 220 -200 0 0 {name=l4 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 -200 0 0 {name=MIP L=0.15 W=2 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
T {input, equal to diff2cmos} 340 -250 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 -230 0 0 {name=l5 lab=RIGHT}
C {lab_pin.sym} 380 -200 0 0 {name=l6 lab=INP}
C {lab_pin.sym} 420 -170 0 0 {name=l7 lab=TAIL}
C {lab_pin.sym} 420 -200 0 0 {name=l8 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 -200 0 0 {name=MIN L=0.15 W=2 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
T {input, equal to diff2cmos} 540 -250 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 -230 0 0 {name=l9 lab=LEFT}
C {lab_pin.sym} 580 -200 0 0 {name=l10 lab=INN}
C {lab_pin.sym} 620 -170 0 0 {name=l11 lab=TAIL}
C {lab_pin.sym} 620 -200 0 0 {name=l12 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 -200 0 0 {name=MLR L=0.2 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {diode load, W/L a sixth of diff2cmos's MLR for its drain swing} 740 -250 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 -230 0 0 {name=l13 lab=VDD}
C {lab_pin.sym} 780 -200 0 0 {name=l14 lab=RIGHT}
C {lab_pin.sym} 820 -170 0 0 {name=l15 lab=RIGHT}
C {lab_pin.sym} 820 -200 0 0 {name=l16 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -200 0 0 {name=MLL L=0.2 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {diode load, equal to MLR} 940 -250 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 -230 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} 980 -200 0 0 {name=l18 lab=LEFT}
C {lab_pin.sym} 1020 -170 0 0 {name=l19 lab=LEFT}
C {lab_pin.sym} 1020 -200 0 0 {name=l20 lab=VDD}
