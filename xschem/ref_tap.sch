v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ref_tap.sch  REF copies for the reset and park logic} 0 -620 0 0 0.4 0.4 {}
T {Each input drives one inverter of the same size, so the line's OUT and OUTB carry equal loads} 0 -580 0 0 0.25 0.25 {}
C {ipin.sym} 40 -480 0 0 {name=p1 lab=INP}
C {ipin.sym} 40 -450 0 0 {name=p2 lab=INN}
C {opin.sym} 40 -420 0 0 {name=p3 lab=OUT}
C {opin.sym} 40 -390 0 0 {name=p4 lab=OUTB}
C {iopin.sym} 40 -360 0 0 {name=p5 lab=VDD}
C {iopin.sym} 40 -330 0 0 {name=p6 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 -200 0 0 {name=MPO L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {OUT from INN, p twice n for even edges into the flip-flop clocks} 140 -250 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 -230 0 0 {name=l_MPO_t lab=VDD}
C {lab_pin.sym} 180 -200 0 0 {name=l_MPO_g lab=INN}
C {lab_pin.sym} 220 -170 0 0 {name=l_MPO_b lab=OUT}
C {lab_pin.sym} 220 -200 0 0 {name=l_MPO_k lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=MNO L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {pull-down of OUT} 140 -50 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 -30 0 0 {name=l_MNO_t lab=OUT}
C {lab_pin.sym} 180 0 0 0 {name=l_MNO_g lab=INN}
C {lab_pin.sym} 220 30 0 0 {name=l_MNO_b lab=VSS}
C {lab_pin.sym} 220 0 0 0 {name=l_MNO_k lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 -200 0 0 {name=MPB L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {OUTB from INP, equal to MPO} 340 -250 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 -230 0 0 {name=l_MPB_t lab=VDD}
C {lab_pin.sym} 380 -200 0 0 {name=l_MPB_g lab=INP}
C {lab_pin.sym} 420 -170 0 0 {name=l_MPB_b lab=OUTB}
C {lab_pin.sym} 420 -200 0 0 {name=l_MPB_k lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MNB L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {equal to MNO} 340 -50 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 -30 0 0 {name=l_MNB_t lab=OUTB}
C {lab_pin.sym} 380 0 0 0 {name=l_MNB_g lab=INP}
C {lab_pin.sym} 420 30 0 0 {name=l_MNB_b lab=VSS}
C {lab_pin.sym} 420 0 0 0 {name=l_MNB_k lab=VSS}
