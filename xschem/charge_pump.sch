v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {charge_pump.sch  steered pump, C_LOOP and park switch} 0 -520 0 0 0.4 0.4 {}
T {current steering: each source runs all the time, into VCTRL or into the dummy node} 0 -480 0 0 0.25 0.25 {}
T {the buffer holds the dummy node at V_CTRL, so a switch closing shares no charge} 0 -455 0 0 0.25 0.25 {}
T {UP sources into VCTRL (slower line), DN sinks} 0 -430 0 0 0.25 0.25 {}
C {ipin.sym} 40 -300 0 0 {name=p1 lab=UP}
C {ipin.sym} 40 -270 0 0 {name=p2 lab=DN}
C {ipin.sym} 40 -240 0 0 {name=p3 lab=RST}
C {iopin.sym} 40 -210 0 0 {name=p4 lab=VCTRL}
C {ipin.sym} 40 -180 0 0 {name=p5 lab=VPARK}
C {ipin.sym} 40 -150 0 0 {name=p6 lab=VBN}
C {iopin.sym} 40 -120 0 0 {name=p7 lab=VDD}
C {iopin.sym} 40 -90 0 0 {name=p8 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 300 100 0 0 {name=IRSTP L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 70 0 0 {name=l_IRSTP_320_70 lab=VDD}
C {lab_pin.sym} 280 100 0 0 {name=l_IRSTP_280_100 lab=RST}
C {lab_pin.sym} 320 130 0 0 {name=l_IRSTP_320_130 lab=rstb}
C {lab_pin.sym} 320 100 0 0 {name=l_IRSTP_320_100 lab=VDD}
T {minimum logic, p twice n for even edges} 240 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 100 0 0 {name=IRSTN L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 70 0 0 {name=l_IRSTN_520_70 lab=rstb}
C {lab_pin.sym} 480 100 0 0 {name=l_IRSTN_480_100 lab=RST}
C {lab_pin.sym} 520 130 0 0 {name=l_IRSTN_520_130 lab=VSS}
C {lab_pin.sym} 520 100 0 0 {name=l_IRSTN_520_100 lab=VSS}
T {minimum logic, p twice n for even edges} 440 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 100 0 0 {name=GUPA L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 70 0 0 {name=l_GUPA_720_70 lab=VDD}
C {lab_pin.sym} 680 100 0 0 {name=l_GUPA_680_100 lab=UP}
C {lab_pin.sym} 720 130 0 0 {name=l_GUPA_720_130 lab=upib}
C {lab_pin.sym} 720 100 0 0 {name=l_GUPA_720_100 lab=VDD}
T {logic, series nfets doubled to match one pfet} 640 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 100 0 0 {name=GUPB L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 70 0 0 {name=l_GUPB_920_70 lab=VDD}
C {lab_pin.sym} 880 100 0 0 {name=l_GUPB_880_100 lab=rstb}
C {lab_pin.sym} 920 130 0 0 {name=l_GUPB_920_130 lab=upib}
C {lab_pin.sym} 920 100 0 0 {name=l_GUPB_920_100 lab=VDD}
T {logic, series nfets doubled to match one pfet} 840 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 100 0 0 {name=GUNA L=0.15 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 70 0 0 {name=l_GUNA_1120_70 lab=upib}
C {lab_pin.sym} 1080 100 0 0 {name=l_GUNA_1080_100 lab=UP}
C {lab_pin.sym} 1120 130 0 0 {name=l_GUNA_1120_130 lab=GU_x}
C {lab_pin.sym} 1120 100 0 0 {name=l_GUNA_1120_100 lab=VSS}
T {logic, series nfets doubled to match one pfet} 1040 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 100 0 0 {name=GUNB L=0.15 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 70 0 0 {name=l_GUNB_1320_70 lab=GU_x}
C {lab_pin.sym} 1280 100 0 0 {name=l_GUNB_1280_100 lab=rstb}
C {lab_pin.sym} 1320 130 0 0 {name=l_GUNB_1320_130 lab=VSS}
C {lab_pin.sym} 1320 100 0 0 {name=l_GUNB_1320_100 lab=VSS}
T {logic, series nfets doubled to match one pfet} 1240 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 100 0 0 {name=IUP L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 70 0 0 {name=l_IUP_1520_70 lab=VDD}
C {lab_pin.sym} 1480 100 0 0 {name=l_IUP_1480_100 lab=upib}
C {lab_pin.sym} 1520 130 0 0 {name=l_IUP_1520_130 lab=upi}
C {lab_pin.sym} 1520 100 0 0 {name=l_IUP_1520_100 lab=VDD}
T {minimum logic, p twice n for even edges} 1440 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 100 0 0 {name=IUN L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 70 0 0 {name=l_IUN_1720_70 lab=upi}
C {lab_pin.sym} 1680 100 0 0 {name=l_IUN_1680_100 lab=upib}
C {lab_pin.sym} 1720 130 0 0 {name=l_IUN_1720_130 lab=VSS}
C {lab_pin.sym} 1720 100 0 0 {name=l_IUN_1720_100 lab=VSS}
T {minimum logic, p twice n for even edges} 1640 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 100 0 0 {name=IDP L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 70 0 0 {name=l_IDP_1920_70 lab=VDD}
C {lab_pin.sym} 1880 100 0 0 {name=l_IDP_1880_100 lab=DN}
C {lab_pin.sym} 1920 130 0 0 {name=l_IDP_1920_130 lab=dnb}
C {lab_pin.sym} 1920 100 0 0 {name=l_IDP_1920_100 lab=VDD}
T {minimum logic, p twice n for even edges} 1840 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 100 0 0 {name=IDN L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 70 0 0 {name=l_IDN_2120_70 lab=dnb}
C {lab_pin.sym} 2080 100 0 0 {name=l_IDN_2080_100 lab=DN}
C {lab_pin.sym} 2120 130 0 0 {name=l_IDN_2120_130 lab=VSS}
C {lab_pin.sym} 2120 100 0 0 {name=l_IDN_2120_100 lab=VSS}
T {minimum logic, p twice n for even edges} 2040 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 420 0 0 {name=GDPA L=0.15 W=2.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 390 0 0 {name=l_GDPA_320_390 lab=VDD}
C {lab_pin.sym} 280 420 0 0 {name=l_GDPA_280_420 lab=dnb}
C {lab_pin.sym} 320 450 0 0 {name=l_GDPA_320_450 lab=GD_x}
C {lab_pin.sym} 320 420 0 0 {name=l_GDPA_320_420 lab=VDD}
T {logic, series pfets four times the nfet} 240 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 420 0 0 {name=GDPB L=0.15 W=2.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 390 0 0 {name=l_GDPB_520_390 lab=GD_x}
C {lab_pin.sym} 480 420 0 0 {name=l_GDPB_480_420 lab=RST}
C {lab_pin.sym} 520 450 0 0 {name=l_GDPB_520_450 lab=dni}
C {lab_pin.sym} 520 420 0 0 {name=l_GDPB_520_420 lab=VDD}
T {logic, series pfets four times the nfet} 440 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 420 0 0 {name=GDNA L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 390 0 0 {name=l_GDNA_720_390 lab=dni}
C {lab_pin.sym} 680 420 0 0 {name=l_GDNA_680_420 lab=dnb}
C {lab_pin.sym} 720 450 0 0 {name=l_GDNA_720_450 lab=VSS}
C {lab_pin.sym} 720 420 0 0 {name=l_GDNA_720_420 lab=VSS}
T {logic, series pfets four times the nfet} 640 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 420 0 0 {name=GDNB L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 390 0 0 {name=l_GDNB_920_390 lab=dni}
C {lab_pin.sym} 880 420 0 0 {name=l_GDNB_880_420 lab=RST}
C {lab_pin.sym} 920 450 0 0 {name=l_GDNB_920_450 lab=VSS}
C {lab_pin.sym} 920 420 0 0 {name=l_GDNB_920_420 lab=VSS}
T {logic, series pfets four times the nfet} 840 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 420 0 0 {name=IDIP L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 390 0 0 {name=l_IDIP_1120_390 lab=VDD}
C {lab_pin.sym} 1080 420 0 0 {name=l_IDIP_1080_420 lab=dni}
C {lab_pin.sym} 1120 450 0 0 {name=l_IDIP_1120_450 lab=dnib}
C {lab_pin.sym} 1120 420 0 0 {name=l_IDIP_1120_420 lab=VDD}
T {minimum logic, p twice n for even edges} 1040 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 420 0 0 {name=IDIN L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 390 0 0 {name=l_IDIN_1320_390 lab=dnib}
C {lab_pin.sym} 1280 420 0 0 {name=l_IDIN_1280_420 lab=dni}
C {lab_pin.sym} 1320 450 0 0 {name=l_IDIN_1320_450 lab=VSS}
C {lab_pin.sym} 1320 420 0 0 {name=l_IDIN_1320_420 lab=VSS}
T {minimum logic, p twice n for even edges} 1240 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 420 0 0 {name=MB L=0.5 W=16 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 390 0 0 {name=l_MB_1520_390 lab=pb}
C {lab_pin.sym} 1480 420 0 0 {name=l_MB_1480_420 lab=VBN}
C {lab_pin.sym} 1520 450 0 0 {name=l_MB_1520_450 lab=VSS}
C {lab_pin.sym} 1520 420 0 0 {name=l_MB_1520_420 lab=VSS}
T {a third of a cell tail, for beta of 0.18 to 0.4} 1440 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 420 0 0 {name=MPD L=0.5 W=16 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 390 0 0 {name=l_MPD_1720_390 lab=VDD}
C {lab_pin.sym} 1680 420 0 0 {name=l_MPD_1680_420 lab=pb}
C {lab_pin.sym} 1720 450 0 0 {name=l_MPD_1720_450 lab=pb}
C {lab_pin.sym} 1720 420 0 0 {name=l_MPD_1720_420 lab=VDD}
T {diode, one to one with MPS; wide so MB keeps its VDS at park, ss_cold} 1640 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 420 0 0 {name=MPS L=0.5 W=16 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 390 0 0 {name=l_MPS_1920_390 lab=VDD}
C {lab_pin.sym} 1880 420 0 0 {name=l_MPS_1880_420 lab=pb}
C {lab_pin.sym} 1920 450 0 0 {name=l_MPS_1920_450 lab=ps}
C {lab_pin.sym} 1920 420 0 0 {name=l_MPS_1920_420 lab=VDD}
T {UP source} 1840 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 420 0 0 {name=MNS L=0.5 W=16 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 390 0 0 {name=l_MNS_2120_390 lab=ns}
C {lab_pin.sym} 2080 420 0 0 {name=l_MNS_2080_420 lab=VBN}
C {lab_pin.sym} 2120 450 0 0 {name=l_MNS_2120_450 lab=VSS}
C {lab_pin.sym} 2120 420 0 0 {name=l_MNS_2120_420 lab=VSS}
T {DN sink, equal to MB, sized with the tail for headroom at park} 2040 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 740 0 0 {name=MUP L=0.15 W=4 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 710 0 0 {name=l_MUP_320_710 lab=ps}
C {lab_pin.sym} 280 740 0 0 {name=l_MUP_280_740 lab=upib}
C {lab_pin.sym} 320 770 0 0 {name=l_MUP_320_770 lab=VCTRL}
C {lab_pin.sym} 320 740 0 0 {name=l_MUP_320_740 lab=VDD}
T {switch; at W=1 it held ps 0.9 V above V_CTRL and pushed MPS into triode at ss_cold} 240 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 740 0 0 {name=MUX L=0.15 W=4 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 710 0 0 {name=l_MUX_520_710 lab=ps}
C {lab_pin.sym} 480 740 0 0 {name=l_MUX_480_740 lab=upi}
C {lab_pin.sym} 520 770 0 0 {name=l_MUX_520_770 lab=vdum}
C {lab_pin.sym} 520 740 0 0 {name=l_MUX_520_740 lab=VDD}
T {matches MUP} 440 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 740 0 0 {name=MDN L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 710 0 0 {name=l_MDN_720_710 lab=VCTRL}
C {lab_pin.sym} 680 740 0 0 {name=l_MDN_680_740 lab=dni}
C {lab_pin.sym} 720 770 0 0 {name=l_MDN_720_770 lab=ns}
C {lab_pin.sym} 720 740 0 0 {name=l_MDN_720_740 lab=VSS}
T {switch, half MUP for equal on-resistance} 640 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 740 0 0 {name=MDX L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 710 0 0 {name=l_MDX_920_710 lab=vdum}
C {lab_pin.sym} 880 740 0 0 {name=l_MDX_880_740 lab=dnib}
C {lab_pin.sym} 920 770 0 0 {name=l_MDX_920_770 lab=ns}
C {lab_pin.sym} 920 740 0 0 {name=l_MDX_920_740 lab=VSS}
T {matches MDN} 840 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 740 0 0 {name=MBT L=0.5 W=16 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 710 0 0 {name=l_MBT_1120_710 lab=bd}
C {lab_pin.sym} 1080 740 0 0 {name=l_MBT_1080_740 lab=VBN}
C {lab_pin.sym} 1120 770 0 0 {name=l_MBT_1120_770 lab=VSS}
C {lab_pin.sym} 1120 740 0 0 {name=l_MBT_1120_740 lab=VSS}
T {one pump current} 1040 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 740 0 0 {name=MTD L=0.5 W=32 nf=8 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 710 0 0 {name=l_MTD_1320_710 lab=VDD}
C {lab_pin.sym} 1280 740 0 0 {name=l_MTD_1280_740 lab=bd}
C {lab_pin.sym} 1320 770 0 0 {name=l_MTD_1320_770 lab=bd}
C {lab_pin.sym} 1320 740 0 0 {name=l_MTD_1320_740 lab=VDD}
T {diode, half MAT, wide for a low VSDAT in MAT} 1240 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 740 0 0 {name=MAT L=0.5 W=64 nf=16 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 710 0 0 {name=l_MAT_1520_710 lab=VDD}
C {lab_pin.sym} 1480 740 0 0 {name=l_MAT_1480_740 lab=bd}
C {lab_pin.sym} 1520 770 0 0 {name=l_MAT_1520_770 lab=bt}
C {lab_pin.sym} 1520 740 0 0 {name=l_MAT_1520_740 lab=VDD}
T {twice the pump current} 1440 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 740 0 0 {name=MAA L=0.15 W=16 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 710 0 0 {name=l_MAA_1720_710 lab=bt}
C {lab_pin.sym} 1680 740 0 0 {name=l_MAA_1680_740 lab=VCTRL}
C {lab_pin.sym} 1720 770 0 0 {name=l_MAA_1720_770 lab=ba}
C {lab_pin.sym} 1720 740 0 0 {name=l_MAA_1720_740 lab=bt}
T {pair in its own well, for headroom} 1640 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 740 0 0 {name=MAB L=0.15 W=16 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 710 0 0 {name=l_MAB_1920_710 lab=bt}
C {lab_pin.sym} 1880 740 0 0 {name=l_MAB_1880_740 lab=vdum}
C {lab_pin.sym} 1920 770 0 0 {name=l_MAB_1920_770 lab=vdum}
C {lab_pin.sym} 1920 740 0 0 {name=l_MAB_1920_740 lab=bt}
T {matches MAA} 1840 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 740 0 0 {name=MNA L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 710 0 0 {name=l_MNA_2120_710 lab=ba}
C {lab_pin.sym} 2080 740 0 0 {name=l_MNA_2080_740 lab=ba}
C {lab_pin.sym} 2120 770 0 0 {name=l_MNA_2120_770 lab=VSS}
C {lab_pin.sym} 2120 740 0 0 {name=l_MNA_2120_740 lab=VSS}
T {mirror load, long for gain} 2040 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1060 0 0 {name=MNB L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1030 0 0 {name=l_MNB_320_1030 lab=vdum}
C {lab_pin.sym} 280 1060 0 0 {name=l_MNB_280_1060 lab=ba}
C {lab_pin.sym} 320 1090 0 0 {name=l_MNB_320_1090 lab=VSS}
C {lab_pin.sym} 320 1060 0 0 {name=l_MNB_320_1060 lab=VSS}
T {matches MNA} 240 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 1060 0 0 {name=CDUM model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 500 1030 0 0 {name=l_CDUM_500_1030 lab=vdum}
C {lab_pin.sym} 500 1090 0 0 {name=l_CDUM_500_1090 lab=VSS}
T {output pole, sets the buffer's margin} 440 1000 0 0 0.2 0.2 {}
C {capa.sym} 700 1060 0 0 {name=CWDUM value=2f}
C {lab_pin.sym} 700 1030 0 0 {name=l_CWDUM_700_1030 lab=vdum}
C {lab_pin.sym} 700 1090 0 0 {name=l_CWDUM_700_1090 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 1060 0 0 {name=CLOOP model=cap_mim_m3_1 W=31.5 L=31.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 900 1030 0 0 {name=l_CLOOP_900_1030 lab=VCTRL}
C {lab_pin.sym} 900 1090 0 0 {name=l_CLOOP_900_1090 lab=VDD}
T {C_LOOP, 2 pF to VDD} 840 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 1060 0 0 {name=MPKN L=0.15 W=4 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 1030 0 0 {name=l_MPKN_1120_1030 lab=VCTRL}
C {lab_pin.sym} 1080 1060 0 0 {name=l_MPKN_1080_1060 lab=RST}
C {lab_pin.sym} 1120 1090 0 0 {name=l_MPKN_1120_1090 lab=VPARK}
C {lab_pin.sym} 1120 1060 0 0 {name=l_MPKN_1120_1060 lab=VSS}
T {park switch, n half; settles C_LOOP within 30 ns of the supply at ss_hot} 1040 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 1060 0 0 {name=MPKP L=0.15 W=8 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 1030 0 0 {name=l_MPKP_1320_1030 lab=VPARK}
C {lab_pin.sym} 1280 1060 0 0 {name=l_MPKP_1280_1060 lab=rstb}
C {lab_pin.sym} 1320 1090 0 0 {name=l_MPKP_1320_1090 lab=VCTRL}
C {lab_pin.sym} 1320 1060 0 0 {name=l_MPKP_1320_1060 lab=VDD}
T {park switch, p twice n} 1240 1000 0 0 0.2 0.2 {}
C {capa.sym} 1500 1060 0 0 {name=CWCTRL value=5f}
C {lab_pin.sym} 1500 1030 0 0 {name=l_CWCTRL_1500_1030 lab=VCTRL}
C {lab_pin.sym} 1500 1090 0 0 {name=l_CWCTRL_1500_1090 lab=VSS}
