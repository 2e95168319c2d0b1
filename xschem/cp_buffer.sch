v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cp_buffer.sch  charge pump buffer, loop open} 0 -520 0 0 0.4 0.4 {}
T {charge pump's dummy-node buffer with its feedback open, for the stability bench} 0 -480 0 0 0.25 0.25 {}
C {ipin.sym} 40 -300 0 0 {name=p1 lab=INP}
C {ipin.sym} 40 -270 0 0 {name=p2 lab=INN}
C {opin.sym} 40 -240 0 0 {name=p3 lab=OUT}
C {ipin.sym} 40 -210 0 0 {name=p4 lab=VBN}
C {iopin.sym} 40 -180 0 0 {name=p5 lab=VDD}
C {iopin.sym} 40 -150 0 0 {name=p6 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 100 0 0 {name=MB L=0.5 W=16 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 70 0 0 {name=l_MB_320_70 lab=pb}
C {lab_pin.sym} 280 100 0 0 {name=l_MB_280_100 lab=VBN}
C {lab_pin.sym} 320 130 0 0 {name=l_MB_320_130 lab=VSS}
C {lab_pin.sym} 320 100 0 0 {name=l_MB_320_100 lab=VSS}
T {a third of a cell tail, for beta of 0.18 to 0.4} 240 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 100 0 0 {name=MPD L=0.5 W=16 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 70 0 0 {name=l_MPD_520_70 lab=VDD}
C {lab_pin.sym} 480 100 0 0 {name=l_MPD_480_100 lab=pb}
C {lab_pin.sym} 520 130 0 0 {name=l_MPD_520_130 lab=pb}
C {lab_pin.sym} 520 100 0 0 {name=l_MPD_520_100 lab=VDD}
T {diode, one to one with MPS; wide so MB keeps its VDS at park, ss_cold} 440 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 100 0 0 {name=MBT L=0.5 W=16 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 70 0 0 {name=l_MBT_720_70 lab=bd}
C {lab_pin.sym} 680 100 0 0 {name=l_MBT_680_100 lab=VBN}
C {lab_pin.sym} 720 130 0 0 {name=l_MBT_720_130 lab=VSS}
C {lab_pin.sym} 720 100 0 0 {name=l_MBT_720_100 lab=VSS}
T {one pump current} 640 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 100 0 0 {name=MTD L=0.5 W=32 nf=8 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 70 0 0 {name=l_MTD_920_70 lab=VDD}
C {lab_pin.sym} 880 100 0 0 {name=l_MTD_880_100 lab=bd}
C {lab_pin.sym} 920 130 0 0 {name=l_MTD_920_130 lab=bd}
C {lab_pin.sym} 920 100 0 0 {name=l_MTD_920_100 lab=VDD}
T {diode, half MAT, wide for a low VSDAT in MAT} 840 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 100 0 0 {name=MAT L=0.5 W=64 nf=16 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 70 0 0 {name=l_MAT_1120_70 lab=VDD}
C {lab_pin.sym} 1080 100 0 0 {name=l_MAT_1080_100 lab=bd}
C {lab_pin.sym} 1120 130 0 0 {name=l_MAT_1120_130 lab=bt}
C {lab_pin.sym} 1120 100 0 0 {name=l_MAT_1120_100 lab=VDD}
T {twice the pump current} 1040 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 100 0 0 {name=MAA L=0.15 W=16 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 70 0 0 {name=l_MAA_1320_70 lab=bt}
C {lab_pin.sym} 1280 100 0 0 {name=l_MAA_1280_100 lab=INP}
C {lab_pin.sym} 1320 130 0 0 {name=l_MAA_1320_130 lab=ba}
C {lab_pin.sym} 1320 100 0 0 {name=l_MAA_1320_100 lab=bt}
T {pair in its own well, for headroom} 1240 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 100 0 0 {name=MAB L=0.15 W=16 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 70 0 0 {name=l_MAB_1520_70 lab=bt}
C {lab_pin.sym} 1480 100 0 0 {name=l_MAB_1480_100 lab=INN}
C {lab_pin.sym} 1520 130 0 0 {name=l_MAB_1520_130 lab=OUT}
C {lab_pin.sym} 1520 100 0 0 {name=l_MAB_1520_100 lab=bt}
T {matches MAA} 1440 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 100 0 0 {name=MNA L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 70 0 0 {name=l_MNA_1720_70 lab=ba}
C {lab_pin.sym} 1680 100 0 0 {name=l_MNA_1680_100 lab=ba}
C {lab_pin.sym} 1720 130 0 0 {name=l_MNA_1720_130 lab=VSS}
C {lab_pin.sym} 1720 100 0 0 {name=l_MNA_1720_100 lab=VSS}
T {mirror load, long for gain} 1640 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 100 0 0 {name=MNB L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 70 0 0 {name=l_MNB_1920_70 lab=OUT}
C {lab_pin.sym} 1880 100 0 0 {name=l_MNB_1880_100 lab=ba}
C {lab_pin.sym} 1920 130 0 0 {name=l_MNB_1920_130 lab=VSS}
C {lab_pin.sym} 1920 100 0 0 {name=l_MNB_1920_100 lab=VSS}
T {matches MNA} 1840 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 100 0 0 {name=CDUM model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 2100 70 0 0 {name=l_CDUM_2100_70 lab=OUT}
C {lab_pin.sym} 2100 130 0 0 {name=l_CDUM_2100_130 lab=VSS}
T {output pole, sets the buffer's margin} 2040 40 0 0 0.2 0.2 {}
C {capa.sym} 300 420 0 0 {name=CWDUM value=2f}
C {lab_pin.sym} 300 390 0 0 {name=l_CWDUM_300_390 lab=OUT}
C {lab_pin.sym} 300 450 0 0 {name=l_CWDUM_300_450 lab=VSS}
