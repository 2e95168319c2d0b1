v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {park_bias.sch  switched-capacitor park level} 0 -520 0 0 0.4 0.4 {}
T {VPARK: each cell load copy carries I_PARK = C_SC f_REF (VDD - VPARK)} 0 -480 0 0 0.25 0.25 {}
T {the amplifier sets M1 and M2 so that the sense node y equals VPARK} 0 -455 0 0 0.25 0.25 {}
T {MSP lifts g while the sense node sits near VDD and the pair is cut off} 0 -430 0 0 0.25 0.25 {}
C {ipin.sym} 40 -300 0 0 {name=p1 lab=REF}
C {ipin.sym} 40 -270 0 0 {name=p2 lab=REFB}
C {ipin.sym} 40 -240 0 0 {name=p3 lab=RST}
C {opin.sym} 40 -210 0 0 {name=p4 lab=VPARK}
C {iopin.sym} 40 -180 0 0 {name=p5 lab=VDD}
C {iopin.sym} 40 -150 0 0 {name=p6 lab=VSS}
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
C {sky130_fd_pr/pfet_01v8.sym} 700 100 0 0 {name=MLD1 L=0.15 W=4 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 70 0 0 {name=l_MLD1_720_70 lab=VDD}
C {lab_pin.sym} 680 100 0 0 {name=l_MLD1_680_100 lab=VPARK}
C {lab_pin.sym} 720 130 0 0 {name=l_MLD1_720_130 lab=VPARK}
C {lab_pin.sym} 720 100 0 0 {name=l_MLD1_720_100 lab=VDD}
T {load diode, as in the cell} 640 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 100 0 0 {name=MLD2 L=0.15 W=4 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 70 0 0 {name=l_MLD2_920_70 lab=VDD}
C {lab_pin.sym} 880 100 0 0 {name=l_MLD2_880_100 lab=VPARK}
C {lab_pin.sym} 920 130 0 0 {name=l_MLD2_920_130 lab=VPARK}
C {lab_pin.sym} 920 100 0 0 {name=l_MLD2_920_100 lab=VDD}
T {load bias half} 840 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 100 0 0 {name=MLD3 L=0.15 W=4 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 70 0 0 {name=l_MLD3_1120_70 lab=VDD}
C {lab_pin.sym} 1080 100 0 0 {name=l_MLD3_1080_100 lab=VPARK}
C {lab_pin.sym} 1120 130 0 0 {name=l_MLD3_1120_130 lab=VPARK}
C {lab_pin.sym} 1120 100 0 0 {name=l_MLD3_1120_100 lab=VDD}
T {second copy, diode} 1040 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 100 0 0 {name=MLD4 L=0.15 W=4 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 70 0 0 {name=l_MLD4_1320_70 lab=VDD}
C {lab_pin.sym} 1280 100 0 0 {name=l_MLD4_1280_100 lab=VPARK}
C {lab_pin.sym} 1320 130 0 0 {name=l_MLD4_1320_130 lab=VPARK}
C {lab_pin.sym} 1320 100 0 0 {name=l_MLD4_1320_100 lab=VDD}
T {second copy, bias half} 1240 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 100 0 0 {name=M1 L=0.5 W=96 nf=12 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 70 0 0 {name=l_M1_1520_70 lab=VPARK}
C {lab_pin.sym} 1480 100 0 0 {name=l_M1_1480_100 lab=g}
C {lab_pin.sym} 1520 130 0 0 {name=l_M1_1520_130 lab=VSS}
C {lab_pin.sym} 1520 100 0 0 {name=l_M1_1520_100 lab=VSS}
T {2 I_PARK, two cell tails, so g stays within the amplifier's swing at ss_cold} 1440 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 100 0 0 {name=CPK model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 1700 70 0 0 {name=l_CPK_1700_70 lab=VPARK}
C {lab_pin.sym} 1700 130 0 0 {name=l_CPK_1700_130 lab=VDD}
T {VPARK to VDD, as C_LOOP} 1640 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 100 0 0 {name=GCKPA L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 70 0 0 {name=l_GCKPA_1920_70 lab=VDD}
C {lab_pin.sym} 1880 100 0 0 {name=l_GCKPA_1880_100 lab=REFB}
C {lab_pin.sym} 1920 130 0 0 {name=l_GCKPA_1920_130 lab=GCK_x}
C {lab_pin.sym} 1920 100 0 0 {name=l_GCKPA_1920_100 lab=VDD}
T {ck = REF and RST} 1840 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 100 0 0 {name=GCKPB L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 70 0 0 {name=l_GCKPB_2120_70 lab=GCK_x}
C {lab_pin.sym} 2080 100 0 0 {name=l_GCKPB_2080_100 lab=rstb}
C {lab_pin.sym} 2120 130 0 0 {name=l_GCKPB_2120_130 lab=ck}
C {lab_pin.sym} 2120 100 0 0 {name=l_GCKPB_2120_100 lab=VDD}
T {ck = REF and RST} 2040 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 420 0 0 {name=GCKNA L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 390 0 0 {name=l_GCKNA_320_390 lab=ck}
C {lab_pin.sym} 280 420 0 0 {name=l_GCKNA_280_420 lab=REFB}
C {lab_pin.sym} 320 450 0 0 {name=l_GCKNA_320_450 lab=VSS}
C {lab_pin.sym} 320 420 0 0 {name=l_GCKNA_320_420 lab=VSS}
T {ck = REF and RST} 240 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 420 0 0 {name=GCKNB L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 390 0 0 {name=l_GCKNB_520_390 lab=ck}
C {lab_pin.sym} 480 420 0 0 {name=l_GCKNB_480_420 lab=rstb}
C {lab_pin.sym} 520 450 0 0 {name=l_GCKNB_520_450 lab=VSS}
C {lab_pin.sym} 520 420 0 0 {name=l_GCKNB_520_420 lab=VSS}
T {ck = REF and RST} 440 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 420 0 0 {name=GCBPA L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 390 0 0 {name=l_GCBPA_720_390 lab=VDD}
C {lab_pin.sym} 680 420 0 0 {name=l_GCBPA_680_420 lab=REF}
C {lab_pin.sym} 720 450 0 0 {name=l_GCBPA_720_450 lab=ckb}
C {lab_pin.sym} 720 420 0 0 {name=l_GCBPA_720_420 lab=VDD}
T {ckb, the complement of ck, edge for edge} 640 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 420 0 0 {name=GCBPB L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 390 0 0 {name=l_GCBPB_920_390 lab=VDD}
C {lab_pin.sym} 880 420 0 0 {name=l_GCBPB_880_420 lab=RST}
C {lab_pin.sym} 920 450 0 0 {name=l_GCBPB_920_450 lab=ckb}
C {lab_pin.sym} 920 420 0 0 {name=l_GCBPB_920_420 lab=VDD}
T {ckb, the complement of ck, edge for edge} 840 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 420 0 0 {name=GCBNA L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 390 0 0 {name=l_GCBNA_1120_390 lab=ckb}
C {lab_pin.sym} 1080 420 0 0 {name=l_GCBNA_1080_420 lab=REF}
C {lab_pin.sym} 1120 450 0 0 {name=l_GCBNA_1120_450 lab=GCB_x}
C {lab_pin.sym} 1120 420 0 0 {name=l_GCBNA_1120_420 lab=VSS}
T {ckb, the complement of ck, edge for edge} 1040 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 420 0 0 {name=GCBNB L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 390 0 0 {name=l_GCBNB_1320_390 lab=GCB_x}
C {lab_pin.sym} 1280 420 0 0 {name=l_GCBNB_1280_420 lab=RST}
C {lab_pin.sym} 1320 450 0 0 {name=l_GCBNB_1320_450 lab=VSS}
C {lab_pin.sym} 1320 420 0 0 {name=l_GCBNB_1320_420 lab=VSS}
T {ckb, the complement of ck, edge for edge} 1240 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 420 0 0 {name=GP2PA L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 390 0 0 {name=l_GP2PA_1520_390 lab=VDD}
C {lab_pin.sym} 1480 420 0 0 {name=l_GP2PA_1480_420 lab=ckb}
C {lab_pin.sym} 1520 450 0 0 {name=l_GP2PA_1520_450 lab=GP2_x}
C {lab_pin.sym} 1520 420 0 0 {name=l_GP2PA_1520_420 lab=VDD}
T {transfer phase, after MSV is off} 1440 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 420 0 0 {name=GP2PB L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 390 0 0 {name=l_GP2PB_1720_390 lab=GP2_x}
C {lab_pin.sym} 1680 420 0 0 {name=l_GP2PB_1680_420 lab=p1d}
C {lab_pin.sym} 1720 450 0 0 {name=l_GP2PB_1720_450 lab=p2}
C {lab_pin.sym} 1720 420 0 0 {name=l_GP2PB_1720_420 lab=VDD}
T {transfer phase, after MSV is off} 1640 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 420 0 0 {name=GP2NA L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 390 0 0 {name=l_GP2NA_1920_390 lab=p2}
C {lab_pin.sym} 1880 420 0 0 {name=l_GP2NA_1880_420 lab=ckb}
C {lab_pin.sym} 1920 450 0 0 {name=l_GP2NA_1920_450 lab=VSS}
C {lab_pin.sym} 1920 420 0 0 {name=l_GP2NA_1920_420 lab=VSS}
T {transfer phase, after MSV is off} 1840 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 420 0 0 {name=GP2NB L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 390 0 0 {name=l_GP2NB_2120_390 lab=p2}
C {lab_pin.sym} 2080 420 0 0 {name=l_GP2NB_2080_420 lab=p1d}
C {lab_pin.sym} 2120 450 0 0 {name=l_GP2NB_2120_450 lab=VSS}
C {lab_pin.sym} 2120 420 0 0 {name=l_GP2NB_2120_420 lab=VSS}
T {transfer phase, after MSV is off} 2040 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 740 0 0 {name=GP1PA L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 710 0 0 {name=l_GP1PA_320_710 lab=VDD}
C {lab_pin.sym} 280 740 0 0 {name=l_GP1PA_280_740 lab=ck}
C {lab_pin.sym} 320 770 0 0 {name=l_GP1PA_320_770 lab=GP1_x}
C {lab_pin.sym} 320 740 0 0 {name=l_GP1PA_320_740 lab=VDD}
T {reset phase, after TSY is off} 240 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 740 0 0 {name=GP1PB L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 710 0 0 {name=l_GP1PB_520_710 lab=GP1_x}
C {lab_pin.sym} 480 740 0 0 {name=l_GP1PB_480_740 lab=tgn}
C {lab_pin.sym} 520 770 0 0 {name=l_GP1PB_520_770 lab=p1}
C {lab_pin.sym} 520 740 0 0 {name=l_GP1PB_520_740 lab=VDD}
T {reset phase, after TSY is off} 440 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 740 0 0 {name=GP1NA L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 710 0 0 {name=l_GP1NA_720_710 lab=p1}
C {lab_pin.sym} 680 740 0 0 {name=l_GP1NA_680_740 lab=ck}
C {lab_pin.sym} 720 770 0 0 {name=l_GP1NA_720_770 lab=VSS}
C {lab_pin.sym} 720 740 0 0 {name=l_GP1NA_720_740 lab=VSS}
T {reset phase, after TSY is off} 640 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 740 0 0 {name=GP1NB L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 710 0 0 {name=l_GP1NB_920_710 lab=p1}
C {lab_pin.sym} 880 740 0 0 {name=l_GP1NB_880_740 lab=tgn}
C {lab_pin.sym} 920 770 0 0 {name=l_GP1NB_920_770 lab=VSS}
C {lab_pin.sym} 920 740 0 0 {name=l_GP1NB_920_740 lab=VSS}
T {reset phase, after TSY is off} 840 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 740 0 0 {name=IP1P L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 710 0 0 {name=l_IP1P_1120_710 lab=VDD}
C {lab_pin.sym} 1080 740 0 0 {name=l_IP1P_1080_740 lab=p1}
C {lab_pin.sym} 1120 770 0 0 {name=l_IP1P_1120_770 lab=msvb}
C {lab_pin.sym} 1120 740 0 0 {name=l_IP1P_1120_740 lab=VDD}
T {drives MSV's gate} 1040 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 740 0 0 {name=IP1N L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 710 0 0 {name=l_IP1N_1320_710 lab=msvb}
C {lab_pin.sym} 1280 740 0 0 {name=l_IP1N_1280_740 lab=p1}
C {lab_pin.sym} 1320 770 0 0 {name=l_IP1N_1320_770 lab=VSS}
C {lab_pin.sym} 1320 740 0 0 {name=l_IP1N_1320_740 lab=VSS}
T {drives MSV's gate} 1240 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 740 0 0 {name=IP1DP L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 710 0 0 {name=l_IP1DP_1520_710 lab=VDD}
C {lab_pin.sym} 1480 740 0 0 {name=l_IP1DP_1480_740 lab=msvb}
C {lab_pin.sym} 1520 770 0 0 {name=l_IP1DP_1520_770 lab=p1d}
C {lab_pin.sym} 1520 740 0 0 {name=l_IP1DP_1520_740 lab=VDD}
T {MSV's gate state, back to GP2} 1440 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 740 0 0 {name=IP1DN L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 710 0 0 {name=l_IP1DN_1720_710 lab=p1d}
C {lab_pin.sym} 1680 740 0 0 {name=l_IP1DN_1680_740 lab=msvb}
C {lab_pin.sym} 1720 770 0 0 {name=l_IP1DN_1720_770 lab=VSS}
C {lab_pin.sym} 1720 740 0 0 {name=l_IP1DN_1720_740 lab=VSS}
T {MSV's gate state, back to GP2} 1640 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 740 0 0 {name=IP2P L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 710 0 0 {name=l_IP2P_1920_710 lab=VDD}
C {lab_pin.sym} 1880 740 0 0 {name=l_IP2P_1880_740 lab=p2}
C {lab_pin.sym} 1920 770 0 0 {name=l_IP2P_1920_770 lab=tgp}
C {lab_pin.sym} 1920 740 0 0 {name=l_IP2P_1920_740 lab=VDD}
T {drives TSY's pfet} 1840 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 740 0 0 {name=IP2N L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 710 0 0 {name=l_IP2N_2120_710 lab=tgp}
C {lab_pin.sym} 2080 740 0 0 {name=l_IP2N_2080_740 lab=p2}
C {lab_pin.sym} 2120 770 0 0 {name=l_IP2N_2120_770 lab=VSS}
C {lab_pin.sym} 2120 740 0 0 {name=l_IP2N_2120_740 lab=VSS}
T {drives TSY's pfet} 2040 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1060 0 0 {name=IP2NP L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1030 0 0 {name=l_IP2NP_320_1030 lab=VDD}
C {lab_pin.sym} 280 1060 0 0 {name=l_IP2NP_280_1060 lab=tgp}
C {lab_pin.sym} 320 1090 0 0 {name=l_IP2NP_320_1090 lab=tgn}
C {lab_pin.sym} 320 1060 0 0 {name=l_IP2NP_320_1060 lab=VDD}
T {drives TSY's nfet, and back to GP1} 240 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 1060 0 0 {name=IP2NN L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 1030 0 0 {name=l_IP2NN_520_1030 lab=tgn}
C {lab_pin.sym} 480 1060 0 0 {name=l_IP2NN_480_1060 lab=tgp}
C {lab_pin.sym} 520 1090 0 0 {name=l_IP2NN_520_1090 lab=VSS}
C {lab_pin.sym} 520 1060 0 0 {name=l_IP2NN_520_1060 lab=VSS}
T {drives TSY's nfet, and back to GP1} 440 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 1060 0 0 {name=CSC model=cap_mim_m3_1 W=12.0 L=12.0 MF=1 spiceprefix=X}
C {lab_pin.sym} 700 1030 0 0 {name=l_CSC_700_1030 lab=x}
C {lab_pin.sym} 700 1090 0 0 {name=l_CSC_700_1090 lab=VDD}
T {C_SC, sets the park delay} 640 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 1060 0 0 {name=MSV L=0.15 W=8 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1030 0 0 {name=l_MSV_920_1030 lab=VDD}
C {lab_pin.sym} 880 1060 0 0 {name=l_MSV_880_1060 lab=msvb}
C {lab_pin.sym} 920 1090 0 0 {name=l_MSV_920_1090 lab=x}
C {lab_pin.sym} 920 1060 0 0 {name=l_MSV_920_1060 lab=VDD}
T {resets C_SC to VDD, settled to 0.1 % in half a period at ss_cold} 840 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 1060 0 0 {name=TSYN L=0.15 W=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 1030 0 0 {name=l_TSYN_1120_1030 lab=y}
C {lab_pin.sym} 1080 1060 0 0 {name=l_TSYN_1080_1060 lab=tgn}
C {lab_pin.sym} 1120 1090 0 0 {name=l_TSYN_1120_1090 lab=x}
C {lab_pin.sym} 1120 1060 0 0 {name=l_TSYN_1120_1060 lab=VSS}
T {moves C_SC's charge to y, settled in half a period at ss_cold} 1040 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 1060 0 0 {name=TSYP L=0.15 W=16 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 1030 0 0 {name=l_TSYP_1320_1030 lab=x}
C {lab_pin.sym} 1280 1060 0 0 {name=l_TSYP_1280_1060 lab=tgp}
C {lab_pin.sym} 1320 1090 0 0 {name=l_TSYP_1320_1090 lab=y}
C {lab_pin.sym} 1320 1060 0 0 {name=l_TSYP_1320_1060 lab=VDD}
T {moves C_SC's charge to y, settled in half a period at ss_cold} 1240 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1060 0 0 {name=M2 L=0.5 W=48 nf=6 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 1030 0 0 {name=l_M2_1520_1030 lab=y}
C {lab_pin.sym} 1480 1060 0 0 {name=l_M2_1480_1060 lab=g}
C {lab_pin.sym} 1520 1090 0 0 {name=l_M2_1520_1090 lab=VSS}
C {lab_pin.sym} 1520 1060 0 0 {name=l_M2_1520_1060 lab=VSS}
T {half of M1, a cell tail} 1440 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 1060 0 0 {name=CY model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 1700 1030 0 0 {name=l_CY_1700_1030 lab=y}
C {lab_pin.sym} 1700 1090 0 0 {name=l_CY_1700_1090 lab=VSS}
T {smooths the switched charge on y} 1640 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 1060 0 0 {name=CC model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 1900 1030 0 0 {name=l_CC_1900_1030 lab=y}
C {lab_pin.sym} 1900 1090 0 0 {name=l_CC_1900_1090 lab=g}
T {Miller capacitor around M2} 1840 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 1060 0 0 {name=MAT L=2 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 1030 0 0 {name=l_MAT_2120_1030 lab=VDD}
C {lab_pin.sym} 2080 1060 0 0 {name=l_MAT_2080_1060 lab=rstb}
C {lab_pin.sym} 2120 1090 0 0 {name=l_MAT_2120_1090 lab=at}
C {lab_pin.sym} 2120 1060 0 0 {name=l_MAT_2120_1060 lab=VDD}
T {on only while RST is high} 2040 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1380 0 0 {name=MAA L=0.15 W=8 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1350 0 0 {name=l_MAA_320_1350 lab=at}
C {lab_pin.sym} 280 1380 0 0 {name=l_MAA_280_1380 lab=y}
C {lab_pin.sym} 320 1410 0 0 {name=l_MAA_320_1410 lab=aa}
C {lab_pin.sym} 320 1380 0 0 {name=l_MAA_320_1380 lab=at}
T {weak inversion, low VSG} 240 1320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 1380 0 0 {name=MAB L=0.15 W=8 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 1350 0 0 {name=l_MAB_520_1350 lab=at}
C {lab_pin.sym} 480 1380 0 0 {name=l_MAB_480_1380 lab=VPARK}
C {lab_pin.sym} 520 1410 0 0 {name=l_MAB_520_1410 lab=g}
C {lab_pin.sym} 520 1380 0 0 {name=l_MAB_520_1380 lab=at}
T {matches MAA} 440 1320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 1380 0 0 {name=MNA L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 1350 0 0 {name=l_MNA_720_1350 lab=aa}
C {lab_pin.sym} 680 1380 0 0 {name=l_MNA_680_1380 lab=aa}
C {lab_pin.sym} 720 1410 0 0 {name=l_MNA_720_1410 lab=VSS}
C {lab_pin.sym} 720 1380 0 0 {name=l_MNA_720_1380 lab=VSS}
T {mirror load, long for gain} 640 1320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1380 0 0 {name=MNB L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1350 0 0 {name=l_MNB_920_1350 lab=g}
C {lab_pin.sym} 880 1380 0 0 {name=l_MNB_880_1380 lab=aa}
C {lab_pin.sym} 920 1410 0 0 {name=l_MNB_920_1410 lab=VSS}
C {lab_pin.sym} 920 1380 0 0 {name=l_MNB_920_1380 lab=VSS}
T {matches MNA} 840 1320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 1380 0 0 {name=MGO L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 1350 0 0 {name=l_MGO_1120_1350 lab=g}
C {lab_pin.sym} 1080 1380 0 0 {name=l_MGO_1080_1380 lab=rstb}
C {lab_pin.sym} 1120 1410 0 0 {name=l_MGO_1120_1410 lab=VSS}
C {lab_pin.sym} 1120 1380 0 0 {name=l_MGO_1120_1380 lab=VSS}
T {off while RST is low} 1040 1320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 1380 0 0 {name=MSX L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 1350 0 0 {name=l_MSX_1320_1350 lab=VDD}
C {lab_pin.sym} 1280 1380 0 0 {name=l_MSX_1280_1380 lab=y}
C {lab_pin.sym} 1320 1410 0 0 {name=l_MSX_1320_1410 lab=su}
C {lab_pin.sym} 1320 1380 0 0 {name=l_MSX_1320_1380 lab=VDD}
T {off while y is near VDD} 1240 1320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1380 0 0 {name=MSK L=8 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 1350 0 0 {name=l_MSK_1520_1350 lab=su}
C {lab_pin.sym} 1480 1380 0 0 {name=l_MSK_1480_1380 lab=RST}
C {lab_pin.sym} 1520 1410 0 0 {name=l_MSK_1520_1410 lab=VSS}
C {lab_pin.sym} 1520 1380 0 0 {name=l_MSK_1520_1380 lab=VSS}
T {long and weak, so MSX overrides it} 1440 1320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 1380 0 0 {name=MSR L=0.15 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 1350 0 0 {name=l_MSR_1720_1350 lab=VDD}
C {lab_pin.sym} 1680 1380 0 0 {name=l_MSR_1680_1380 lab=RST}
C {lab_pin.sym} 1720 1410 0 0 {name=l_MSR_1720_1410 lab=su}
C {lab_pin.sym} 1720 1380 0 0 {name=l_MSR_1720_1380 lab=VDD}
T {holds su high while RST is low} 1640 1320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 1380 0 0 {name=MSP L=0.5 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 1350 0 0 {name=l_MSP_1920_1350 lab=VDD}
C {lab_pin.sym} 1880 1380 0 0 {name=l_MSP_1880_1380 lab=su}
C {lab_pin.sym} 1920 1410 0 0 {name=l_MSP_1920_1410 lab=g}
C {lab_pin.sym} 1920 1380 0 0 {name=l_MSP_1920_1380 lab=VDD}
T {lifts g} 1840 1320 0 0 0.2 0.2 {}
