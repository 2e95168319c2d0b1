v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {replica_bias.sch  Maneatis replica bias for the line} 0 -520 0 0 0.4 0.4 {}
C {ipin.sym} 40 -460 0 0 {name=p1 lab=VCTRL}
C {opin.sym} 40 -430 0 0 {name=p2 lab=VBN}
C {ipin.sym} 40 -400 0 0 {name=p3 lab=VBNR}
C {opin.sym} 40 -370 0 0 {name=p4 lab=VBP}
C {iopin.sym} 40 -340 0 0 {name=p5 lab=VDD}
C {iopin.sym} 40 -310 0 0 {name=p6 lab=VSS}
T {VBNR is the replica tail gate, tied to VBN above; the stability bench breaks the loop there} 0 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=MRD L=0.15 W=4 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 30 0 0 {name=l7 lab=VREP}
C {lab_pin.sym} 180 0 0 0 {name=l8 lab=VREP}
C {lab_pin.sym} 220 -30 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 220 0 0 0 {name=l10 lab=VDD}
T {diode load, equal to the cell} 140 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MRB L=0.15 W=4 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 30 0 0 {name=l11 lab=VREP}
C {lab_pin.sym} 380 0 0 0 {name=l12 lab=VCTRL}
C {lab_pin.sym} 420 -30 0 0 {name=l13 lab=VDD}
C {lab_pin.sym} 420 0 0 0 {name=l14 lab=VDD}
T {biased load at V_CTRL, equal to the cell} 340 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 200 0 0 {name=MRI L=0.15 W=2 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 170 0 0 {name=l15 lab=VREP}
C {lab_pin.sym} 280 200 0 0 {name=l16 lab=VDD}
C {lab_pin.sym} 320 230 0 0 {name=l17 lab=RTAIL}
C {lab_pin.sym} 320 200 0 0 {name=l18 lab=VSS}
T {pair device held on, equal to the cell} 240 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 400 0 0 {name=MRT L=0.5 W=48 nf=6 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 370 0 0 {name=l19 lab=RTAIL}
C {lab_pin.sym} 280 400 0 0 {name=l20 lab=VBNR}
C {lab_pin.sym} 320 430 0 0 {name=l21 lab=VSS}
C {lab_pin.sym} 320 400 0 0 {name=l22 lab=VSS}
T {tail equal to the cell tail, fingers too} 240 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 0 0 0 {name=MBD L=0.15 W=4 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 30 0 0 {name=l23 lab=VBP}
C {lab_pin.sym} 680 0 0 0 {name=l24 lab=VBP}
C {lab_pin.sym} 720 -30 0 0 {name=l25 lab=VDD}
C {lab_pin.sym} 720 0 0 0 {name=l26 lab=VDD}
T {both loads as diodes, so VBP equals V_CTRL} 640 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=MBB L=0.15 W=4 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 30 0 0 {name=l27 lab=VBP}
C {lab_pin.sym} 880 0 0 0 {name=l28 lab=VBP}
C {lab_pin.sym} 920 -30 0 0 {name=l29 lab=VDD}
C {lab_pin.sym} 920 0 0 0 {name=l30 lab=VDD}
T {second diode load} 840 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 200 0 0 {name=MBI L=0.15 W=2 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 170 0 0 {name=l31 lab=VBP}
C {lab_pin.sym} 780 200 0 0 {name=l32 lab=VDD}
C {lab_pin.sym} 820 230 0 0 {name=l33 lab=BTAIL}
C {lab_pin.sym} 820 200 0 0 {name=l34 lab=VSS}
T {pair device held on} 740 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 400 0 0 {name=MBT L=0.5 W=48 nf=6 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 370 0 0 {name=l35 lab=BTAIL}
C {lab_pin.sym} 780 400 0 0 {name=l36 lab=VBN}
C {lab_pin.sym} 820 430 0 0 {name=l37 lab=VSS}
C {lab_pin.sym} 820 400 0 0 {name=l38 lab=VSS}
T {tail equal to the cell tail, fingers too} 740 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -100 0 0 {name=MAT L=0.5 W=128 nf=16 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 -70 0 0 {name=l39 lab=ATAIL}
C {lab_pin.sym} 1280 -100 0 0 {name=l40 lab=ABIAS}
C {lab_pin.sym} 1320 -130 0 0 {name=l41 lab=VDD}
C {lab_pin.sym} 1320 -100 0 0 {name=l42 lab=VDD}
T {four times MAD, so the amplifier runs at four cell currents, which holds VBN against the tails' drain coupling at a supply step; L=0.5 and wide for a low VSDAT, which keeps its supply rejection} 1240 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 100 0 0 {name=MAR L=0.15 W=32 nf=8 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 130 0 0 {name=l43 lab=AMIR}
C {lab_pin.sym} 1180 100 0 0 {name=l44 lab=VREP}
C {lab_pin.sym} 1220 70 0 0 {name=l45 lab=ATAIL}
C {lab_pin.sym} 1220 100 0 0 {name=l46 lab=ATAIL}
T {pair at VREP in its own well; short L, wide and body tied for a low VSG, so MAT keeps its VSD at V_CTRL near 1 V} 1140 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 100 0 0 {name=MAC L=0.15 W=32 nf=8 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 130 0 0 {name=l47 lab=VBN}
C {lab_pin.sym} 1380 100 0 0 {name=l48 lab=VCTRL}
C {lab_pin.sym} 1420 70 0 0 {name=l49 lab=ATAIL}
C {lab_pin.sym} 1420 100 0 0 {name=l50 lab=ATAIL}
T {pair at V_CTRL} 1340 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 300 0 0 {name=MAM L=1 W=32 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 270 0 0 {name=l51 lab=AMIR}
C {lab_pin.sym} 1180 300 0 0 {name=l52 lab=AMIR}
C {lab_pin.sym} 1220 330 0 0 {name=l53 lab=VSS}
C {lab_pin.sym} 1220 300 0 0 {name=l54 lab=VSS}
T {mirror diode, long for gain; wide so its VGS sits at VBN and the systematic offset stays under 5 mV} 1140 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 300 0 0 {name=MAO L=1 W=32 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 270 0 0 {name=l55 lab=VBN}
C {lab_pin.sym} 1380 300 0 0 {name=l56 lab=AMIR}
C {lab_pin.sym} 1420 330 0 0 {name=l57 lab=VSS}
C {lab_pin.sym} 1420 300 0 0 {name=l58 lab=VSS}
T {mirror output drives VBN} 1340 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 300 0 0 {name=CBN model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 1700 270 0 0 {name=l59 lab=VBN}
C {lab_pin.sym} 1700 330 0 0 {name=l60 lab=VSS}
T {1 pF on VBN: dominant pole, and holds the common VBN noise low} 1640 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 300 0 0 {name=MSN L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 270 0 0 {name=l_MSN_2020_270 lab=SK}
C {lab_pin.sym} 1980 300 0 0 {name=l_MSN_1980_300 lab=VBN}
C {lab_pin.sym} 2020 330 0 0 {name=l_MSN_2020_330 lab=VSS}
C {lab_pin.sym} 2020 300 0 0 {name=l_MSN_2020_300 lab=VSS}
T {detector: SK falls once VBN nears one nfet threshold, below every operating VBN} 1940 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 100 0 0 {name=MSL L=8 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 130 0 0 {name=l_MSL_2020_130 lab=SK}
C {lab_pin.sym} 1980 100 0 0 {name=l_MSL_1980_100 lab=VSS}
C {lab_pin.sym} 2020 70 0 0 {name=l_MSL_2020_70 lab=VDD}
C {lab_pin.sym} 2020 100 0 0 {name=l_MSL_2020_100 lab=VDD}
T {weak pull-up, about 1 uA} 1940 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 100 0 0 {name=MSIP L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 130 0 0 {name=l_MSIP_2220_130 lab=SKB}
C {lab_pin.sym} 2180 100 0 0 {name=l_MSIP_2180_100 lab=SK}
C {lab_pin.sym} 2220 70 0 0 {name=l_MSIP_2220_70 lab=VDD}
C {lab_pin.sym} 2220 100 0 0 {name=l_MSIP_2220_100 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2200 300 0 0 {name=MSIN L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 270 0 0 {name=l_MSIN_2220_270 lab=SKB}
C {lab_pin.sym} 2180 300 0 0 {name=l_MSIN_2180_300 lab=SK}
C {lab_pin.sym} 2220 330 0 0 {name=l_MSIN_2220_330 lab=VSS}
C {lab_pin.sym} 2220 300 0 0 {name=l_MSIN_2220_300 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2400 100 0 0 {name=MSB L=0.5 W=8 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 130 0 0 {name=l_MSB_2420_130 lab=VBN}
C {lab_pin.sym} 2380 100 0 0 {name=l_MSB_2380_100 lab=SKB}
C {lab_pin.sym} 2420 70 0 0 {name=l_MSB_2420_70 lab=VDD}
C {lab_pin.sym} 2420 100 0 0 {name=l_MSB_2420_100 lab=VDD}
T {start-up: charges VBN while it is below the detector threshold, off at the operating point; W=8 brings VBN up within about 30 ns of the supply} 2340 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -300 0 0 {name=MAN L=0.5 W=48 nf=6 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -330 0 0 {name=l_MAN_1020_330 lab=ABIAS}
C {lab_pin.sym} 980 -300 0 0 {name=l_MAN_980_300 lab=VBN}
C {lab_pin.sym} 1020 -270 0 0 {name=l_MAN_1020_270 lab=VSS}
C {lab_pin.sym} 1020 -300 0 0 {name=l_MAN_1020_300 lab=VSS}
T {amplifier bias: one cell tail, so the current tracks VBN and not VDD} 940 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -300 0 0 {name=MAD L=0.5 W=32 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -270 0 0 {name=l_MAD_1220_270 lab=ABIAS}
C {lab_pin.sym} 1180 -300 0 0 {name=l_MAD_1180_300 lab=ABIAS}
C {lab_pin.sym} 1220 -330 0 0 {name=l_MAD_1220_330 lab=VDD}
C {lab_pin.sym} 1220 -300 0 0 {name=l_MAD_1220_300 lab=VDD}
T {mirror diode, same L as MAT} 1140 -360 0 0 0.2 0.2 {}
