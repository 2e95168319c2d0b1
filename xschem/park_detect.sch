v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {park_detect.sch  latched park detector} 0 -520 0 0 0.4 0.4 {}
T {PARKED rises once V_CTRL has come within about 30 mV of VPARK with the line biased, and holds until RST rises} 0 -480 0 0 0.25 0.25 {}
T {while RST is high the latch follows the comparator} 0 -455 0 0 0.25 0.25 {}
C {ipin.sym} 40 -300 0 0 {name=p1 lab=VCTRL}
C {ipin.sym} 40 -270 0 0 {name=p2 lab=VPARK}
C {ipin.sym} 40 -240 0 0 {name=p3 lab=VBN}
C {ipin.sym} 40 -210 0 0 {name=p4 lab=RST}
C {opin.sym} 40 -180 0 0 {name=p5 lab=PARKED}
C {iopin.sym} 40 -150 0 0 {name=p6 lab=VDD}
C {iopin.sym} 40 -120 0 0 {name=p7 lab=VSS}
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
C {sky130_fd_pr/pfet_01v8.sym} 700 100 0 0 {name=GEPA L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 70 0 0 {name=l_GEPA_720_70 lab=VDD}
C {lab_pin.sym} 680 100 0 0 {name=l_GEPA_680_100 lab=rstb}
C {lab_pin.sym} 720 130 0 0 {name=l_GEPA_720_130 lab=enb}
C {lab_pin.sym} 720 100 0 0 {name=l_GEPA_720_100 lab=VDD}
T {logic, series nfets doubled to match one pfet} 640 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 100 0 0 {name=GEPB L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 70 0 0 {name=l_GEPB_920_70 lab=VDD}
C {lab_pin.sym} 880 100 0 0 {name=l_GEPB_880_100 lab=PARKED}
C {lab_pin.sym} 920 130 0 0 {name=l_GEPB_920_130 lab=enb}
C {lab_pin.sym} 920 100 0 0 {name=l_GEPB_920_100 lab=VDD}
T {logic, series nfets doubled to match one pfet} 840 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 100 0 0 {name=GENA L=0.15 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 70 0 0 {name=l_GENA_1120_70 lab=enb}
C {lab_pin.sym} 1080 100 0 0 {name=l_GENA_1080_100 lab=rstb}
C {lab_pin.sym} 1120 130 0 0 {name=l_GENA_1120_130 lab=GE_x}
C {lab_pin.sym} 1120 100 0 0 {name=l_GENA_1120_100 lab=VSS}
T {logic, series nfets doubled to match one pfet} 1040 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 100 0 0 {name=GENB L=0.15 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 70 0 0 {name=l_GENB_1320_70 lab=GE_x}
C {lab_pin.sym} 1280 100 0 0 {name=l_GENB_1280_100 lab=PARKED}
C {lab_pin.sym} 1320 130 0 0 {name=l_GENB_1320_130 lab=VSS}
C {lab_pin.sym} 1320 100 0 0 {name=l_GENB_1320_100 lab=VSS}
T {logic, series nfets doubled to match one pfet} 1240 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 100 0 0 {name=IEP L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 70 0 0 {name=l_IEP_1520_70 lab=VDD}
C {lab_pin.sym} 1480 100 0 0 {name=l_IEP_1480_100 lab=enb}
C {lab_pin.sym} 1520 130 0 0 {name=l_IEP_1520_130 lab=off}
C {lab_pin.sym} 1520 100 0 0 {name=l_IEP_1520_100 lab=VDD}
T {minimum logic, p twice n for even edges} 1440 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 100 0 0 {name=IEN L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 70 0 0 {name=l_IEN_1720_70 lab=off}
C {lab_pin.sym} 1680 100 0 0 {name=l_IEN_1680_100 lab=enb}
C {lab_pin.sym} 1720 130 0 0 {name=l_IEN_1720_130 lab=VSS}
C {lab_pin.sym} 1720 100 0 0 {name=l_IEN_1720_100 lab=VSS}
T {minimum logic, p twice n for even edges} 1640 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 100 0 0 {name=MEN L=0.15 W=32 nf=8 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 70 0 0 {name=l_MEN_1920_70 lab=VDD}
C {lab_pin.sym} 1880 100 0 0 {name=l_MEN_1880_100 lab=off}
C {lab_pin.sym} 1920 130 0 0 {name=l_MEN_1920_130 lab=vsw}
C {lab_pin.sym} 1920 100 0 0 {name=l_MEN_1920_100 lab=VDD}
T {supply switch, under the 32 mV of a 16 um one at ff_cold; sense's high level falls with its drop toward the gate threshold} 1840 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 100 0 0 {name=MB0 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 70 0 0 {name=l_MB0_2120_70 lab=vsw}
C {lab_pin.sym} 2080 100 0 0 {name=l_MB0_2080_100 lab=VPARK}
C {lab_pin.sym} 2120 130 0 0 {name=l_MB0_2120_130 lab=nb}
C {lab_pin.sym} 2120 100 0 0 {name=l_MB0_2120_100 lab=VDD}
T {load copy at VPARK, unit finger} 2040 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 420 0 0 {name=MB1 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 390 0 0 {name=l_MB1_320_390 lab=vsw}
C {lab_pin.sym} 280 420 0 0 {name=l_MB1_280_420 lab=VPARK}
C {lab_pin.sym} 320 450 0 0 {name=l_MB1_320_450 lab=nb}
C {lab_pin.sym} 320 420 0 0 {name=l_MB1_320_420 lab=VDD}
T {load copy at VPARK, unit finger} 240 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 420 0 0 {name=MB2 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 390 0 0 {name=l_MB2_520_390 lab=vsw}
C {lab_pin.sym} 480 420 0 0 {name=l_MB2_480_420 lab=VPARK}
C {lab_pin.sym} 520 450 0 0 {name=l_MB2_520_450 lab=nb}
C {lab_pin.sym} 520 420 0 0 {name=l_MB2_520_420 lab=VDD}
T {load copy at VPARK, unit finger} 440 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 420 0 0 {name=MB3 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 390 0 0 {name=l_MB3_720_390 lab=vsw}
C {lab_pin.sym} 680 420 0 0 {name=l_MB3_680_420 lab=VPARK}
C {lab_pin.sym} 720 450 0 0 {name=l_MB3_720_450 lab=nb}
C {lab_pin.sym} 720 420 0 0 {name=l_MB3_720_420 lab=VDD}
T {load copy at VPARK, unit finger} 640 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 420 0 0 {name=MB4 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 390 0 0 {name=l_MB4_920_390 lab=vsw}
C {lab_pin.sym} 880 420 0 0 {name=l_MB4_880_420 lab=VPARK}
C {lab_pin.sym} 920 450 0 0 {name=l_MB4_920_450 lab=nb}
C {lab_pin.sym} 920 420 0 0 {name=l_MB4_920_420 lab=VDD}
T {load copy at VPARK, unit finger} 840 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 420 0 0 {name=MB5 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 390 0 0 {name=l_MB5_1120_390 lab=vsw}
C {lab_pin.sym} 1080 420 0 0 {name=l_MB5_1080_420 lab=VPARK}
C {lab_pin.sym} 1120 450 0 0 {name=l_MB5_1120_450 lab=nb}
C {lab_pin.sym} 1120 420 0 0 {name=l_MB5_1120_420 lab=VDD}
T {load copy at VPARK, unit finger} 1040 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 420 0 0 {name=MB6 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 390 0 0 {name=l_MB6_1320_390 lab=vsw}
C {lab_pin.sym} 1280 420 0 0 {name=l_MB6_1280_420 lab=VPARK}
C {lab_pin.sym} 1320 450 0 0 {name=l_MB6_1320_450 lab=nb}
C {lab_pin.sym} 1320 420 0 0 {name=l_MB6_1320_420 lab=VDD}
T {load copy at VPARK, unit finger} 1240 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 420 0 0 {name=MA0 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 390 0 0 {name=l_MA0_1520_390 lab=vsw}
C {lab_pin.sym} 1480 420 0 0 {name=l_MA0_1480_420 lab=VCTRL}
C {lab_pin.sym} 1520 450 0 0 {name=l_MA0_1520_450 lab=sense}
C {lab_pin.sym} 1520 420 0 0 {name=l_MA0_1520_420 lab=VDD}
T {load copy at V_CTRL, three units more} 1440 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 420 0 0 {name=MA1 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 390 0 0 {name=l_MA1_1720_390 lab=vsw}
C {lab_pin.sym} 1680 420 0 0 {name=l_MA1_1680_420 lab=VCTRL}
C {lab_pin.sym} 1720 450 0 0 {name=l_MA1_1720_450 lab=sense}
C {lab_pin.sym} 1720 420 0 0 {name=l_MA1_1720_420 lab=VDD}
T {load copy at V_CTRL, three units more} 1640 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 420 0 0 {name=MA2 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 390 0 0 {name=l_MA2_1920_390 lab=vsw}
C {lab_pin.sym} 1880 420 0 0 {name=l_MA2_1880_420 lab=VCTRL}
C {lab_pin.sym} 1920 450 0 0 {name=l_MA2_1920_450 lab=sense}
C {lab_pin.sym} 1920 420 0 0 {name=l_MA2_1920_420 lab=VDD}
T {load copy at V_CTRL, three units more} 1840 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 420 0 0 {name=MA3 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 390 0 0 {name=l_MA3_2120_390 lab=vsw}
C {lab_pin.sym} 2080 420 0 0 {name=l_MA3_2080_420 lab=VCTRL}
C {lab_pin.sym} 2120 450 0 0 {name=l_MA3_2120_450 lab=sense}
C {lab_pin.sym} 2120 420 0 0 {name=l_MA3_2120_420 lab=VDD}
T {load copy at V_CTRL, three units more} 2040 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 740 0 0 {name=MA4 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 710 0 0 {name=l_MA4_320_710 lab=vsw}
C {lab_pin.sym} 280 740 0 0 {name=l_MA4_280_740 lab=VCTRL}
C {lab_pin.sym} 320 770 0 0 {name=l_MA4_320_770 lab=sense}
C {lab_pin.sym} 320 740 0 0 {name=l_MA4_320_740 lab=VDD}
T {load copy at V_CTRL, three units more} 240 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 740 0 0 {name=MA5 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 710 0 0 {name=l_MA5_520_710 lab=vsw}
C {lab_pin.sym} 480 740 0 0 {name=l_MA5_480_740 lab=VCTRL}
C {lab_pin.sym} 520 770 0 0 {name=l_MA5_520_770 lab=sense}
C {lab_pin.sym} 520 740 0 0 {name=l_MA5_520_740 lab=VDD}
T {load copy at V_CTRL, three units more} 440 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 740 0 0 {name=MA6 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 710 0 0 {name=l_MA6_720_710 lab=vsw}
C {lab_pin.sym} 680 740 0 0 {name=l_MA6_680_740 lab=VCTRL}
C {lab_pin.sym} 720 770 0 0 {name=l_MA6_720_770 lab=sense}
C {lab_pin.sym} 720 740 0 0 {name=l_MA6_720_740 lab=VDD}
T {load copy at V_CTRL, three units more} 640 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 740 0 0 {name=MA7 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 710 0 0 {name=l_MA7_920_710 lab=vsw}
C {lab_pin.sym} 880 740 0 0 {name=l_MA7_880_740 lab=VCTRL}
C {lab_pin.sym} 920 770 0 0 {name=l_MA7_920_770 lab=sense}
C {lab_pin.sym} 920 740 0 0 {name=l_MA7_920_740 lab=VDD}
T {load copy at V_CTRL, three units more} 840 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 740 0 0 {name=MA8 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 710 0 0 {name=l_MA8_1120_710 lab=vsw}
C {lab_pin.sym} 1080 740 0 0 {name=l_MA8_1080_740 lab=VCTRL}
C {lab_pin.sym} 1120 770 0 0 {name=l_MA8_1120_770 lab=sense}
C {lab_pin.sym} 1120 740 0 0 {name=l_MA8_1120_740 lab=VDD}
T {load copy at V_CTRL, three units more} 1040 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 740 0 0 {name=MA9 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 710 0 0 {name=l_MA9_1320_710 lab=vsw}
C {lab_pin.sym} 1280 740 0 0 {name=l_MA9_1280_740 lab=VCTRL}
C {lab_pin.sym} 1320 770 0 0 {name=l_MA9_1320_770 lab=sense}
C {lab_pin.sym} 1320 740 0 0 {name=l_MA9_1320_740 lab=VDD}
T {load copy at V_CTRL, three units more} 1240 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 740 0 0 {name=MNA L=1 W=10 nf=20 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 710 0 0 {name=l_MNA_1520_710 lab=nb}
C {lab_pin.sym} 1480 740 0 0 {name=l_MNA_1480_740 lab=nb}
C {lab_pin.sym} 1520 770 0 0 {name=l_MNA_1520_770 lab=VSS}
C {lab_pin.sym} 1520 740 0 0 {name=l_MNA_1520_740 lab=VSS}
T {mirror, 20 like fingers} 1440 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 740 0 0 {name=MNB L=1 W=10 nf=20 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 710 0 0 {name=l_MNB_1720_710 lab=sense}
C {lab_pin.sym} 1680 740 0 0 {name=l_MNB_1680_740 lab=nb}
C {lab_pin.sym} 1720 770 0 0 {name=l_MNB_1720_770 lab=VSS}
C {lab_pin.sym} 1720 740 0 0 {name=l_MNB_1720_740 lab=VSS}
T {matches MNA} 1640 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 740 0 0 {name=MPD L=16 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 710 0 0 {name=l_MPD_1920_710 lab=sense}
C {lab_pin.sym} 1880 740 0 0 {name=l_MPD_1880_740 lab=VDD}
C {lab_pin.sym} 1920 770 0 0 {name=l_MPD_1920_770 lab=VSS}
C {lab_pin.sym} 1920 740 0 0 {name=l_MPD_1920_740 lab=VSS}
T {least current, far above both copies' leakage} 1840 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 740 0 0 {name=CSN model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 2100 710 0 0 {name=l_CSN_2100_710 lab=sense}
C {lab_pin.sym} 2100 770 0 0 {name=l_CSN_2100_770 lab=VSS}
T {averages VPARK's switched-capacitor ripple over a REF period} 2040 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1060 0 0 {name=MV L=0.5 W=6 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1030 0 0 {name=l_MV_320_1030 lab=vd}
C {lab_pin.sym} 280 1060 0 0 {name=l_MV_280_1060 lab=VBN}
C {lab_pin.sym} 320 1090 0 0 {name=l_MV_320_1090 lab=VSS}
C {lab_pin.sym} 320 1060 0 0 {name=l_MV_320_1060 lab=VSS}
T {tail copy, on once VBN is alive} 240 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 1060 0 0 {name=MVD L=0.5 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 1030 0 0 {name=l_MVD_520_1030 lab=vsw}
C {lab_pin.sym} 480 1060 0 0 {name=l_MVD_480_1060 lab=vd}
C {lab_pin.sym} 520 1090 0 0 {name=l_MVD_520_1090 lab=vd}
C {lab_pin.sym} 520 1060 0 0 {name=l_MVD_520_1060 lab=VDD}
T {diode} 440 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 1060 0 0 {name=MVO L=0.5 W=4 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 1030 0 0 {name=l_MVO_720_1030 lab=vsw}
C {lab_pin.sym} 680 1060 0 0 {name=l_MVO_680_1060 lab=vd}
C {lab_pin.sym} 720 1090 0 0 {name=l_MVO_720_1090 lab=alive}
C {lab_pin.sym} 720 1060 0 0 {name=l_MVO_720_1060 lab=VDD}
T {four times MV's current} 640 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1060 0 0 {name=MVL L=8 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1030 0 0 {name=l_MVL_920_1030 lab=alive}
C {lab_pin.sym} 880 1060 0 0 {name=l_MVL_880_1060 lab=VDD}
C {lab_pin.sym} 920 1090 0 0 {name=l_MVL_920_1090 lab=VSS}
C {lab_pin.sym} 920 1060 0 0 {name=l_MVL_920_1060 lab=VSS}
T {least current, far above MV's leakage} 840 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 1060 0 0 {name=GSPA L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 1030 0 0 {name=l_GSPA_1120_1030 lab=VDD}
C {lab_pin.sym} 1080 1060 0 0 {name=l_GSPA_1080_1060 lab=sense}
C {lab_pin.sym} 1120 1090 0 0 {name=l_GSPA_1120_1090 lab=seenb}
C {lab_pin.sym} 1120 1060 0 0 {name=l_GSPA_1120_1060 lab=VDD}
T {logic, series nfets doubled to match one pfet} 1040 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 1060 0 0 {name=GSPB L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 1030 0 0 {name=l_GSPB_1320_1030 lab=VDD}
C {lab_pin.sym} 1280 1060 0 0 {name=l_GSPB_1280_1060 lab=alive}
C {lab_pin.sym} 1320 1090 0 0 {name=l_GSPB_1320_1090 lab=seenb}
C {lab_pin.sym} 1320 1060 0 0 {name=l_GSPB_1320_1060 lab=VDD}
T {logic, series nfets doubled to match one pfet} 1240 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1060 0 0 {name=GSNA L=0.15 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 1030 0 0 {name=l_GSNA_1520_1030 lab=seenb}
C {lab_pin.sym} 1480 1060 0 0 {name=l_GSNA_1480_1060 lab=sense}
C {lab_pin.sym} 1520 1090 0 0 {name=l_GSNA_1520_1090 lab=GS_x}
C {lab_pin.sym} 1520 1060 0 0 {name=l_GSNA_1520_1060 lab=VSS}
T {logic, series nfets doubled to match one pfet} 1440 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 1060 0 0 {name=GSNB L=0.15 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 1030 0 0 {name=l_GSNB_1720_1030 lab=GS_x}
C {lab_pin.sym} 1680 1060 0 0 {name=l_GSNB_1680_1060 lab=alive}
C {lab_pin.sym} 1720 1090 0 0 {name=l_GSNB_1720_1090 lab=VSS}
C {lab_pin.sym} 1720 1060 0 0 {name=l_GSNB_1720_1060 lab=VSS}
T {logic, series nfets doubled to match one pfet} 1640 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 1060 0 0 {name=ISP L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 1030 0 0 {name=l_ISP_1920_1030 lab=VDD}
C {lab_pin.sym} 1880 1060 0 0 {name=l_ISP_1880_1060 lab=seenb}
C {lab_pin.sym} 1920 1090 0 0 {name=l_ISP_1920_1090 lab=seen}
C {lab_pin.sym} 1920 1060 0 0 {name=l_ISP_1920_1060 lab=VDD}
T {minimum logic, p twice n for even edges} 1840 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1060 0 0 {name=ISN L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 1030 0 0 {name=l_ISN_2120_1030 lab=seen}
C {lab_pin.sym} 2080 1060 0 0 {name=l_ISN_2080_1060 lab=seenb}
C {lab_pin.sym} 2120 1090 0 0 {name=l_ISN_2120_1090 lab=VSS}
C {lab_pin.sym} 2120 1060 0 0 {name=l_ISN_2120_1060 lab=VSS}
T {minimum logic, p twice n for even edges} 2040 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1380 0 0 {name=GRPA L=0.15 W=2.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1350 0 0 {name=l_GRPA_320_1350 lab=VDD}
C {lab_pin.sym} 280 1380 0 0 {name=l_GRPA_280_1380 lab=rstb}
C {lab_pin.sym} 320 1410 0 0 {name=l_GRPA_320_1410 lab=GR_x}
C {lab_pin.sym} 320 1380 0 0 {name=l_GRPA_320_1380 lab=VDD}
T {logic, series pfets four times the nfet} 240 1320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 1380 0 0 {name=GRPB L=0.15 W=2.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 1350 0 0 {name=l_GRPB_520_1350 lab=GR_x}
C {lab_pin.sym} 480 1380 0 0 {name=l_GRPB_480_1380 lab=seen}
C {lab_pin.sym} 520 1410 0 0 {name=l_GRPB_520_1410 lab=clear}
C {lab_pin.sym} 520 1380 0 0 {name=l_GRPB_520_1380 lab=VDD}
T {logic, series pfets four times the nfet} 440 1320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 1380 0 0 {name=GRNA L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 1350 0 0 {name=l_GRNA_720_1350 lab=clear}
C {lab_pin.sym} 680 1380 0 0 {name=l_GRNA_680_1380 lab=rstb}
C {lab_pin.sym} 720 1410 0 0 {name=l_GRNA_720_1410 lab=VSS}
C {lab_pin.sym} 720 1380 0 0 {name=l_GRNA_720_1380 lab=VSS}
T {logic, series pfets four times the nfet} 640 1320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1380 0 0 {name=GRNB L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1350 0 0 {name=l_GRNB_920_1350 lab=clear}
C {lab_pin.sym} 880 1380 0 0 {name=l_GRNB_880_1380 lab=seen}
C {lab_pin.sym} 920 1410 0 0 {name=l_GRNB_920_1410 lab=VSS}
C {lab_pin.sym} 920 1380 0 0 {name=l_GRNB_920_1380 lab=VSS}
T {logic, series pfets four times the nfet} 840 1320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 1380 0 0 {name=GQPA L=0.15 W=2.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 1350 0 0 {name=l_GQPA_1120_1350 lab=VDD}
C {lab_pin.sym} 1080 1380 0 0 {name=l_GQPA_1080_1380 lab=clear}
C {lab_pin.sym} 1120 1410 0 0 {name=l_GQPA_1120_1410 lab=GQ_x}
C {lab_pin.sym} 1120 1380 0 0 {name=l_GQPA_1120_1380 lab=VDD}
T {logic, series pfets four times the nfet} 1040 1320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 1380 0 0 {name=GQPB L=0.15 W=2.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 1350 0 0 {name=l_GQPB_1320_1350 lab=GQ_x}
C {lab_pin.sym} 1280 1380 0 0 {name=l_GQPB_1280_1380 lab=parkedb}
C {lab_pin.sym} 1320 1410 0 0 {name=l_GQPB_1320_1410 lab=PARKED}
C {lab_pin.sym} 1320 1380 0 0 {name=l_GQPB_1320_1380 lab=VDD}
T {logic, series pfets four times the nfet} 1240 1320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1380 0 0 {name=GQNA L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 1350 0 0 {name=l_GQNA_1520_1350 lab=PARKED}
C {lab_pin.sym} 1480 1380 0 0 {name=l_GQNA_1480_1380 lab=clear}
C {lab_pin.sym} 1520 1410 0 0 {name=l_GQNA_1520_1410 lab=VSS}
C {lab_pin.sym} 1520 1380 0 0 {name=l_GQNA_1520_1380 lab=VSS}
T {logic, series pfets four times the nfet} 1440 1320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 1380 0 0 {name=GQNB L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 1350 0 0 {name=l_GQNB_1720_1350 lab=PARKED}
C {lab_pin.sym} 1680 1380 0 0 {name=l_GQNB_1680_1380 lab=parkedb}
C {lab_pin.sym} 1720 1410 0 0 {name=l_GQNB_1720_1410 lab=VSS}
C {lab_pin.sym} 1720 1380 0 0 {name=l_GQNB_1720_1380 lab=VSS}
T {logic, series pfets four times the nfet} 1640 1320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 1380 0 0 {name=GQBPA L=0.15 W=2.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 1350 0 0 {name=l_GQBPA_1920_1350 lab=VDD}
C {lab_pin.sym} 1880 1380 0 0 {name=l_GQBPA_1880_1380 lab=seen}
C {lab_pin.sym} 1920 1410 0 0 {name=l_GQBPA_1920_1410 lab=GQB_x}
C {lab_pin.sym} 1920 1380 0 0 {name=l_GQBPA_1920_1380 lab=VDD}
T {logic, series pfets four times the nfet} 1840 1320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 1380 0 0 {name=GQBPB L=0.15 W=2.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 1350 0 0 {name=l_GQBPB_2120_1350 lab=GQB_x}
C {lab_pin.sym} 2080 1380 0 0 {name=l_GQBPB_2080_1380 lab=PARKED}
C {lab_pin.sym} 2120 1410 0 0 {name=l_GQBPB_2120_1410 lab=parkedb}
C {lab_pin.sym} 2120 1380 0 0 {name=l_GQBPB_2120_1380 lab=VDD}
T {logic, series pfets four times the nfet} 2040 1320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1700 0 0 {name=GQBNA L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1670 0 0 {name=l_GQBNA_320_1670 lab=parkedb}
C {lab_pin.sym} 280 1700 0 0 {name=l_GQBNA_280_1700 lab=seen}
C {lab_pin.sym} 320 1730 0 0 {name=l_GQBNA_320_1730 lab=VSS}
C {lab_pin.sym} 320 1700 0 0 {name=l_GQBNA_320_1700 lab=VSS}
T {logic, series pfets four times the nfet} 240 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 1700 0 0 {name=GQBNB L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 1670 0 0 {name=l_GQBNB_520_1670 lab=parkedb}
C {lab_pin.sym} 480 1700 0 0 {name=l_GQBNB_480_1700 lab=PARKED}
C {lab_pin.sym} 520 1730 0 0 {name=l_GQBNB_520_1730 lab=VSS}
C {lab_pin.sym} 520 1700 0 0 {name=l_GQBNB_520_1700 lab=VSS}
T {logic, series pfets four times the nfet} 440 1640 0 0 0.2 0.2 {}
C {capa.sym} 700 1700 0 0 {name=CWPK value=2f}
C {lab_pin.sym} 700 1670 0 0 {name=l_CWPK_700_1670 lab=PARKED}
C {lab_pin.sym} 700 1730 0 0 {name=l_CWPK_700_1730 lab=VSS}
