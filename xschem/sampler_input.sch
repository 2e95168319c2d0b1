v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sampler_input.sch  idle sampler, input stage only} 0 -620 0 0 0.4 0.4 {}
T {The sampler's own input devices in their idle state: CLK low, TAIL lifted to VDD, SETB and RSTB precharged} 0 -580 0 0 0.25 0.25 {}
T {Benches whose samplers never clock load the taps with this cell; the tap_loading bench holds its input capacitance to the sampler's} 0 -555 0 0 0.25 0.25 {}
C {ipin.sym} 40 -480 0 0 {name=p1 lab=INP}
C {ipin.sym} 40 -450 0 0 {name=p2 lab=INN}
C {iopin.sym} 40 -420 0 0 {name=p3 lab=VDD}
C {iopin.sym} 40 -390 0 0 {name=p4 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 -200 0 0 {name=MT L=0.15 W=4 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
T {clocked tail, off as CLK is low} 140 -250 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 -230 0 0 {name=l_MT_d lab=TAIL}
C {lab_pin.sym} 180 -200 0 0 {name=l_MT_g lab=VSS}
C {lab_pin.sym} 220 -170 0 0 {name=l_MT_s lab=VSS}
C {lab_pin.sym} 220 -200 0 0 {name=l_MT_b lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 -200 0 0 {name=MPT L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {holds TAIL at VDD, as CLK is low} 340 -250 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 -230 0 0 {name=l_MPT_s lab=VDD}
C {lab_pin.sym} 380 -200 0 0 {name=l_MPT_g lab=VSS}
C {lab_pin.sym} 420 -170 0 0 {name=l_MPT_d lab=TAIL}
C {lab_pin.sym} 420 -200 0 0 {name=l_MPT_b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 -200 0 0 {name=MIP L=0.15 W=1 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
T {input, equal to the sampler's} 540 -250 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 -230 0 0 {name=l_MIP_d lab=DIP}
C {lab_pin.sym} 580 -200 0 0 {name=l_MIP_g lab=INP}
C {lab_pin.sym} 620 -170 0 0 {name=l_MIP_s lab=TAIL}
C {lab_pin.sym} 620 -200 0 0 {name=l_MIP_b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 -200 0 0 {name=MIN L=0.15 W=1 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
T {input, equal to the sampler's} 740 -250 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 -230 0 0 {name=l_MIN_d lab=DIN}
C {lab_pin.sym} 780 -200 0 0 {name=l_MIN_g lab=INN}
C {lab_pin.sym} 820 -170 0 0 {name=l_MIN_s lab=TAIL}
C {lab_pin.sym} 820 -200 0 0 {name=l_MIN_b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -200 0 0 {name=MNS L=0.15 W=2 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
T {pull-down of SETB, whose gate RSTB is precharged} 940 -250 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 -230 0 0 {name=l_MNS_d lab=VDD}
C {lab_pin.sym} 980 -200 0 0 {name=l_MNS_g lab=VDD}
C {lab_pin.sym} 1020 -170 0 0 {name=l_MNS_s lab=DIP}
C {lab_pin.sym} 1020 -200 0 0 {name=l_MNS_b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -200 0 0 {name=MNR L=0.15 W=2 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
T {pull-down of RSTB, whose gate SETB is precharged} 1140 -250 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 -230 0 0 {name=l_MNR_d lab=VDD}
C {lab_pin.sym} 1180 -200 0 0 {name=l_MNR_g lab=VDD}
C {lab_pin.sym} 1220 -170 0 0 {name=l_MNR_s lab=DIN}
C {lab_pin.sym} 1220 -200 0 0 {name=l_MNR_b lab=VSS}
