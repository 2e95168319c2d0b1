v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pfd.sch  tristate PFD with start gating} 0 -520 0 0 0.4 0.4 {}
T {tristate PFD: UP from FB, DN from REF, cleared together after the reset delay} 0 -480 0 0 0.25 0.25 {}
T {DN's flip-flop samples the start gate, which only UP can open after RST, so FB edge k pairs with REF edge k+1} 0 -455 0 0 0.25 0.25 {}
T {until the latch opens, FB itself opens DN's input while UP's master holds the 1 it will show on that FB edge} 0 -430 0 0 0.25 0.25 {}
T {gate as D input, not as a clock gate: a gated clock would make a REF edge when the gate opens} 0 -405 0 0 0.25 0.25 {}
T {flip-flop master gates force the cleared value, so a clear released while the clock is high leaves Q low} 0 -380 0 0 0.25 0.25 {}
C {ipin.sym} 40 -300 0 0 {name=p1 lab=REF}
C {ipin.sym} 40 -270 0 0 {name=p2 lab=FB}
C {ipin.sym} 40 -240 0 0 {name=p3 lab=RST}
C {opin.sym} 40 -210 0 0 {name=p4 lab=UP}
C {opin.sym} 40 -180 0 0 {name=p5 lab=DN}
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
C {sky130_fd_pr/pfet_01v8.sym} 700 100 0 0 {name=FUCIP L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 70 0 0 {name=l_FUCIP_720_70 lab=VDD}
C {lab_pin.sym} 680 100 0 0 {name=l_FUCIP_680_100 lab=FB}
C {lab_pin.sym} 720 130 0 0 {name=l_FUCIP_720_130 lab=FU_ckb}
C {lab_pin.sym} 720 100 0 0 {name=l_FUCIP_720_100 lab=VDD}
T {minimum logic, p twice n for even edges} 640 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 100 0 0 {name=FUCIN L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 70 0 0 {name=l_FUCIN_920_70 lab=FU_ckb}
C {lab_pin.sym} 880 100 0 0 {name=l_FUCIN_880_100 lab=FB}
C {lab_pin.sym} 920 130 0 0 {name=l_FUCIN_920_130 lab=VSS}
C {lab_pin.sym} 920 100 0 0 {name=l_FUCIN_920_100 lab=VSS}
T {minimum logic, p twice n for even edges} 840 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 100 0 0 {name=FUCBP L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 70 0 0 {name=l_FUCBP_1120_70 lab=VDD}
C {lab_pin.sym} 1080 100 0 0 {name=l_FUCBP_1080_100 lab=FU_ckb}
C {lab_pin.sym} 1120 130 0 0 {name=l_FUCBP_1120_130 lab=FU_ck}
C {lab_pin.sym} 1120 100 0 0 {name=l_FUCBP_1120_100 lab=VDD}
T {minimum logic, p twice n for even edges} 1040 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 100 0 0 {name=FUCBN L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 70 0 0 {name=l_FUCBN_1320_70 lab=FU_ck}
C {lab_pin.sym} 1280 100 0 0 {name=l_FUCBN_1280_100 lab=FU_ckb}
C {lab_pin.sym} 1320 130 0 0 {name=l_FUCBN_1320_130 lab=VSS}
C {lab_pin.sym} 1320 100 0 0 {name=l_FUCBN_1320_100 lab=VSS}
T {minimum logic, p twice n for even edges} 1240 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 100 0 0 {name=FUT1N L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 70 0 0 {name=l_FUT1N_1520_70 lab=FU_m1}
C {lab_pin.sym} 1480 100 0 0 {name=l_FUT1N_1480_100 lab=FU_ckb}
C {lab_pin.sym} 1520 130 0 0 {name=l_FUT1N_1520_130 lab=VDD}
C {lab_pin.sym} 1520 100 0 0 {name=l_FUT1N_1520_100 lab=VSS}
T {p twice n for even on-resistance} 1440 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 100 0 0 {name=FUT1P L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 70 0 0 {name=l_FUT1P_1720_70 lab=VDD}
C {lab_pin.sym} 1680 100 0 0 {name=l_FUT1P_1680_100 lab=FU_ck}
C {lab_pin.sym} 1720 130 0 0 {name=l_FUT1P_1720_130 lab=FU_m1}
C {lab_pin.sym} 1720 100 0 0 {name=l_FUT1P_1720_100 lab=VDD}
T {p twice n for even on-resistance} 1640 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 100 0 0 {name=FUGMPA L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 70 0 0 {name=l_FUGMPA_1920_70 lab=VDD}
C {lab_pin.sym} 1880 100 0 0 {name=l_FUGMPA_1880_100 lab=FU_m1}
C {lab_pin.sym} 1920 130 0 0 {name=l_FUGMPA_1920_130 lab=FU_m2}
C {lab_pin.sym} 1920 100 0 0 {name=l_FUGMPA_1920_100 lab=VDD}
T {logic, series nfets doubled to match one pfet} 1840 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 100 0 0 {name=FUGMPB L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 70 0 0 {name=l_FUGMPB_2120_70 lab=VDD}
C {lab_pin.sym} 2080 100 0 0 {name=l_FUGMPB_2080_100 lab=rallb}
C {lab_pin.sym} 2120 130 0 0 {name=l_FUGMPB_2120_130 lab=FU_m2}
C {lab_pin.sym} 2120 100 0 0 {name=l_FUGMPB_2120_100 lab=VDD}
T {logic, series nfets doubled to match one pfet} 2040 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 420 0 0 {name=FUGMNA L=0.15 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 390 0 0 {name=l_FUGMNA_320_390 lab=FU_m2}
C {lab_pin.sym} 280 420 0 0 {name=l_FUGMNA_280_420 lab=FU_m1}
C {lab_pin.sym} 320 450 0 0 {name=l_FUGMNA_320_450 lab=FUGM_x}
C {lab_pin.sym} 320 420 0 0 {name=l_FUGMNA_320_420 lab=VSS}
T {logic, series nfets doubled to match one pfet} 240 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 420 0 0 {name=FUGMNB L=0.15 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 390 0 0 {name=l_FUGMNB_520_390 lab=FUGM_x}
C {lab_pin.sym} 480 420 0 0 {name=l_FUGMNB_480_420 lab=rallb}
C {lab_pin.sym} 520 450 0 0 {name=l_FUGMNB_520_450 lab=VSS}
C {lab_pin.sym} 520 420 0 0 {name=l_FUGMNB_520_420 lab=VSS}
T {logic, series nfets doubled to match one pfet} 440 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 420 0 0 {name=FUIMP L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 390 0 0 {name=l_FUIMP_720_390 lab=VDD}
C {lab_pin.sym} 680 420 0 0 {name=l_FUIMP_680_420 lab=FU_m2}
C {lab_pin.sym} 720 450 0 0 {name=l_FUIMP_720_450 lab=FU_m3}
C {lab_pin.sym} 720 420 0 0 {name=l_FUIMP_720_420 lab=VDD}
T {minimum logic, p twice n for even edges} 640 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 420 0 0 {name=FUIMN L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 390 0 0 {name=l_FUIMN_920_390 lab=FU_m3}
C {lab_pin.sym} 880 420 0 0 {name=l_FUIMN_880_420 lab=FU_m2}
C {lab_pin.sym} 920 450 0 0 {name=l_FUIMN_920_450 lab=VSS}
C {lab_pin.sym} 920 420 0 0 {name=l_FUIMN_920_420 lab=VSS}
T {minimum logic, p twice n for even edges} 840 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 420 0 0 {name=FUT2N L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 390 0 0 {name=l_FUT2N_1120_390 lab=FU_m1}
C {lab_pin.sym} 1080 420 0 0 {name=l_FUT2N_1080_420 lab=FU_ck}
C {lab_pin.sym} 1120 450 0 0 {name=l_FUT2N_1120_450 lab=FU_m3}
C {lab_pin.sym} 1120 420 0 0 {name=l_FUT2N_1120_420 lab=VSS}
T {p twice n for even on-resistance} 1040 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 420 0 0 {name=FUT2P L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 390 0 0 {name=l_FUT2P_1320_390 lab=FU_m3}
C {lab_pin.sym} 1280 420 0 0 {name=l_FUT2P_1280_420 lab=FU_ckb}
C {lab_pin.sym} 1320 450 0 0 {name=l_FUT2P_1320_450 lab=FU_m1}
C {lab_pin.sym} 1320 420 0 0 {name=l_FUT2P_1320_420 lab=VDD}
T {p twice n for even on-resistance} 1240 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 420 0 0 {name=FUT3N L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 390 0 0 {name=l_FUT3N_1520_390 lab=FU_s1}
C {lab_pin.sym} 1480 420 0 0 {name=l_FUT3N_1480_420 lab=FU_ck}
C {lab_pin.sym} 1520 450 0 0 {name=l_FUT3N_1520_450 lab=FU_m2}
C {lab_pin.sym} 1520 420 0 0 {name=l_FUT3N_1520_420 lab=VSS}
T {p twice n for even on-resistance} 1440 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 420 0 0 {name=FUT3P L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 390 0 0 {name=l_FUT3P_1720_390 lab=FU_m2}
C {lab_pin.sym} 1680 420 0 0 {name=l_FUT3P_1680_420 lab=FU_ckb}
C {lab_pin.sym} 1720 450 0 0 {name=l_FUT3P_1720_450 lab=FU_s1}
C {lab_pin.sym} 1720 420 0 0 {name=l_FUT3P_1720_420 lab=VDD}
T {p twice n for even on-resistance} 1640 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 420 0 0 {name=FUGSPA L=0.15 W=2.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 390 0 0 {name=l_FUGSPA_1920_390 lab=VDD}
C {lab_pin.sym} 1880 420 0 0 {name=l_FUGSPA_1880_420 lab=FU_s1}
C {lab_pin.sym} 1920 450 0 0 {name=l_FUGSPA_1920_450 lab=FUGS_x}
C {lab_pin.sym} 1920 420 0 0 {name=l_FUGSPA_1920_420 lab=VDD}
T {logic, series pfets four times the nfet} 1840 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 420 0 0 {name=FUGSPB L=0.15 W=2.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 390 0 0 {name=l_FUGSPB_2120_390 lab=FUGS_x}
C {lab_pin.sym} 2080 420 0 0 {name=l_FUGSPB_2080_420 lab=rall}
C {lab_pin.sym} 2120 450 0 0 {name=l_FUGSPB_2120_450 lab=qu}
C {lab_pin.sym} 2120 420 0 0 {name=l_FUGSPB_2120_420 lab=VDD}
T {logic, series pfets four times the nfet} 2040 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 740 0 0 {name=FUGSNA L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 710 0 0 {name=l_FUGSNA_320_710 lab=qu}
C {lab_pin.sym} 280 740 0 0 {name=l_FUGSNA_280_740 lab=FU_s1}
C {lab_pin.sym} 320 770 0 0 {name=l_FUGSNA_320_770 lab=VSS}
C {lab_pin.sym} 320 740 0 0 {name=l_FUGSNA_320_740 lab=VSS}
T {logic, series pfets four times the nfet} 240 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 740 0 0 {name=FUGSNB L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 710 0 0 {name=l_FUGSNB_520_710 lab=qu}
C {lab_pin.sym} 480 740 0 0 {name=l_FUGSNB_480_740 lab=rall}
C {lab_pin.sym} 520 770 0 0 {name=l_FUGSNB_520_770 lab=VSS}
C {lab_pin.sym} 520 740 0 0 {name=l_FUGSNB_520_740 lab=VSS}
T {logic, series pfets four times the nfet} 440 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 740 0 0 {name=FUISP L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 710 0 0 {name=l_FUISP_720_710 lab=VDD}
C {lab_pin.sym} 680 740 0 0 {name=l_FUISP_680_740 lab=qu}
C {lab_pin.sym} 720 770 0 0 {name=l_FUISP_720_770 lab=FU_s3}
C {lab_pin.sym} 720 740 0 0 {name=l_FUISP_720_740 lab=VDD}
T {minimum logic, p twice n for even edges} 640 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 740 0 0 {name=FUISN L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 710 0 0 {name=l_FUISN_920_710 lab=FU_s3}
C {lab_pin.sym} 880 740 0 0 {name=l_FUISN_880_740 lab=qu}
C {lab_pin.sym} 920 770 0 0 {name=l_FUISN_920_770 lab=VSS}
C {lab_pin.sym} 920 740 0 0 {name=l_FUISN_920_740 lab=VSS}
T {minimum logic, p twice n for even edges} 840 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 740 0 0 {name=FUT4N L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 710 0 0 {name=l_FUT4N_1120_710 lab=FU_s1}
C {lab_pin.sym} 1080 740 0 0 {name=l_FUT4N_1080_740 lab=FU_ckb}
C {lab_pin.sym} 1120 770 0 0 {name=l_FUT4N_1120_770 lab=FU_s3}
C {lab_pin.sym} 1120 740 0 0 {name=l_FUT4N_1120_740 lab=VSS}
T {p twice n for even on-resistance} 1040 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 740 0 0 {name=FUT4P L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 710 0 0 {name=l_FUT4P_1320_710 lab=FU_s3}
C {lab_pin.sym} 1280 740 0 0 {name=l_FUT4P_1280_740 lab=FU_ck}
C {lab_pin.sym} 1320 770 0 0 {name=l_FUT4P_1320_770 lab=FU_s1}
C {lab_pin.sym} 1320 740 0 0 {name=l_FUT4P_1320_740 lab=VDD}
T {p twice n for even on-resistance} 1240 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 740 0 0 {name=FUKM L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 710 0 0 {name=l_FUKM_1520_710 lab=FU_m1}
C {lab_pin.sym} 1480 740 0 0 {name=l_FUKM_1480_740 lab=rall}
C {lab_pin.sym} 1520 770 0 0 {name=l_FUKM_1520_770 lab=VSS}
C {lab_pin.sym} 1520 740 0 0 {name=l_FUKM_1520_740 lab=VSS}
T {master to 0 while clear is high} 1440 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 740 0 0 {name=FUKS L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 710 0 0 {name=l_FUKS_1720_710 lab=VDD}
C {lab_pin.sym} 1680 740 0 0 {name=l_FUKS_1680_740 lab=rallb}
C {lab_pin.sym} 1720 770 0 0 {name=l_FUKS_1720_770 lab=FU_s1}
C {lab_pin.sym} 1720 740 0 0 {name=l_FUKS_1720_740 lab=VDD}
T {slave to 1 while clear is high} 1640 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 740 0 0 {name=FDCIP L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 710 0 0 {name=l_FDCIP_1920_710 lab=VDD}
C {lab_pin.sym} 1880 740 0 0 {name=l_FDCIP_1880_740 lab=REF}
C {lab_pin.sym} 1920 770 0 0 {name=l_FDCIP_1920_770 lab=FD_ckb}
C {lab_pin.sym} 1920 740 0 0 {name=l_FDCIP_1920_740 lab=VDD}
T {minimum logic, p twice n for even edges} 1840 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 740 0 0 {name=FDCIN L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 710 0 0 {name=l_FDCIN_2120_710 lab=FD_ckb}
C {lab_pin.sym} 2080 740 0 0 {name=l_FDCIN_2080_740 lab=REF}
C {lab_pin.sym} 2120 770 0 0 {name=l_FDCIN_2120_770 lab=VSS}
C {lab_pin.sym} 2120 740 0 0 {name=l_FDCIN_2120_740 lab=VSS}
T {minimum logic, p twice n for even edges} 2040 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1060 0 0 {name=FDCBP L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1030 0 0 {name=l_FDCBP_320_1030 lab=VDD}
C {lab_pin.sym} 280 1060 0 0 {name=l_FDCBP_280_1060 lab=FD_ckb}
C {lab_pin.sym} 320 1090 0 0 {name=l_FDCBP_320_1090 lab=FD_ck}
C {lab_pin.sym} 320 1060 0 0 {name=l_FDCBP_320_1060 lab=VDD}
T {minimum logic, p twice n for even edges} 240 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 1060 0 0 {name=FDCBN L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 1030 0 0 {name=l_FDCBN_520_1030 lab=FD_ck}
C {lab_pin.sym} 480 1060 0 0 {name=l_FDCBN_480_1060 lab=FD_ckb}
C {lab_pin.sym} 520 1090 0 0 {name=l_FDCBN_520_1090 lab=VSS}
C {lab_pin.sym} 520 1060 0 0 {name=l_FDCBN_520_1060 lab=VSS}
T {minimum logic, p twice n for even edges} 440 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 1060 0 0 {name=FDT1N L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 1030 0 0 {name=l_FDT1N_720_1030 lab=FD_m1}
C {lab_pin.sym} 680 1060 0 0 {name=l_FDT1N_680_1060 lab=FD_ckb}
C {lab_pin.sym} 720 1090 0 0 {name=l_FDT1N_720_1090 lab=dgate}
C {lab_pin.sym} 720 1060 0 0 {name=l_FDT1N_720_1060 lab=VSS}
T {p twice n for even on-resistance} 640 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 1060 0 0 {name=FDT1P L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1030 0 0 {name=l_FDT1P_920_1030 lab=dgate}
C {lab_pin.sym} 880 1060 0 0 {name=l_FDT1P_880_1060 lab=FD_ck}
C {lab_pin.sym} 920 1090 0 0 {name=l_FDT1P_920_1090 lab=FD_m1}
C {lab_pin.sym} 920 1060 0 0 {name=l_FDT1P_920_1060 lab=VDD}
T {p twice n for even on-resistance} 840 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 1060 0 0 {name=FDGMPA L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 1030 0 0 {name=l_FDGMPA_1120_1030 lab=VDD}
C {lab_pin.sym} 1080 1060 0 0 {name=l_FDGMPA_1080_1060 lab=FD_m1}
C {lab_pin.sym} 1120 1090 0 0 {name=l_FDGMPA_1120_1090 lab=FD_m2}
C {lab_pin.sym} 1120 1060 0 0 {name=l_FDGMPA_1120_1060 lab=VDD}
T {logic, series nfets doubled to match one pfet} 1040 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 1060 0 0 {name=FDGMPB L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 1030 0 0 {name=l_FDGMPB_1320_1030 lab=VDD}
C {lab_pin.sym} 1280 1060 0 0 {name=l_FDGMPB_1280_1060 lab=rallb}
C {lab_pin.sym} 1320 1090 0 0 {name=l_FDGMPB_1320_1090 lab=FD_m2}
C {lab_pin.sym} 1320 1060 0 0 {name=l_FDGMPB_1320_1060 lab=VDD}
T {logic, series nfets doubled to match one pfet} 1240 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1060 0 0 {name=FDGMNA L=0.15 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 1030 0 0 {name=l_FDGMNA_1520_1030 lab=FD_m2}
C {lab_pin.sym} 1480 1060 0 0 {name=l_FDGMNA_1480_1060 lab=FD_m1}
C {lab_pin.sym} 1520 1090 0 0 {name=l_FDGMNA_1520_1090 lab=FDGM_x}
C {lab_pin.sym} 1520 1060 0 0 {name=l_FDGMNA_1520_1060 lab=VSS}
T {logic, series nfets doubled to match one pfet} 1440 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 1060 0 0 {name=FDGMNB L=0.15 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 1030 0 0 {name=l_FDGMNB_1720_1030 lab=FDGM_x}
C {lab_pin.sym} 1680 1060 0 0 {name=l_FDGMNB_1680_1060 lab=rallb}
C {lab_pin.sym} 1720 1090 0 0 {name=l_FDGMNB_1720_1090 lab=VSS}
C {lab_pin.sym} 1720 1060 0 0 {name=l_FDGMNB_1720_1060 lab=VSS}
T {logic, series nfets doubled to match one pfet} 1640 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 1060 0 0 {name=FDIMP L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 1030 0 0 {name=l_FDIMP_1920_1030 lab=VDD}
C {lab_pin.sym} 1880 1060 0 0 {name=l_FDIMP_1880_1060 lab=FD_m2}
C {lab_pin.sym} 1920 1090 0 0 {name=l_FDIMP_1920_1090 lab=FD_m3}
C {lab_pin.sym} 1920 1060 0 0 {name=l_FDIMP_1920_1060 lab=VDD}
T {minimum logic, p twice n for even edges} 1840 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1060 0 0 {name=FDIMN L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 1030 0 0 {name=l_FDIMN_2120_1030 lab=FD_m3}
C {lab_pin.sym} 2080 1060 0 0 {name=l_FDIMN_2080_1060 lab=FD_m2}
C {lab_pin.sym} 2120 1090 0 0 {name=l_FDIMN_2120_1090 lab=VSS}
C {lab_pin.sym} 2120 1060 0 0 {name=l_FDIMN_2120_1060 lab=VSS}
T {minimum logic, p twice n for even edges} 2040 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1380 0 0 {name=FDT2N L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1350 0 0 {name=l_FDT2N_320_1350 lab=FD_m1}
C {lab_pin.sym} 280 1380 0 0 {name=l_FDT2N_280_1380 lab=FD_ck}
C {lab_pin.sym} 320 1410 0 0 {name=l_FDT2N_320_1410 lab=FD_m3}
C {lab_pin.sym} 320 1380 0 0 {name=l_FDT2N_320_1380 lab=VSS}
T {p twice n for even on-resistance} 240 1320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 1380 0 0 {name=FDT2P L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 1350 0 0 {name=l_FDT2P_520_1350 lab=FD_m3}
C {lab_pin.sym} 480 1380 0 0 {name=l_FDT2P_480_1380 lab=FD_ckb}
C {lab_pin.sym} 520 1410 0 0 {name=l_FDT2P_520_1410 lab=FD_m1}
C {lab_pin.sym} 520 1380 0 0 {name=l_FDT2P_520_1380 lab=VDD}
T {p twice n for even on-resistance} 440 1320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 1380 0 0 {name=FDT3N L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 1350 0 0 {name=l_FDT3N_720_1350 lab=FD_s1}
C {lab_pin.sym} 680 1380 0 0 {name=l_FDT3N_680_1380 lab=FD_ck}
C {lab_pin.sym} 720 1410 0 0 {name=l_FDT3N_720_1410 lab=FD_m2}
C {lab_pin.sym} 720 1380 0 0 {name=l_FDT3N_720_1380 lab=VSS}
T {p twice n for even on-resistance} 640 1320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 1380 0 0 {name=FDT3P L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1350 0 0 {name=l_FDT3P_920_1350 lab=FD_m2}
C {lab_pin.sym} 880 1380 0 0 {name=l_FDT3P_880_1380 lab=FD_ckb}
C {lab_pin.sym} 920 1410 0 0 {name=l_FDT3P_920_1410 lab=FD_s1}
C {lab_pin.sym} 920 1380 0 0 {name=l_FDT3P_920_1380 lab=VDD}
T {p twice n for even on-resistance} 840 1320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 1380 0 0 {name=FDGSPA L=0.15 W=2.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 1350 0 0 {name=l_FDGSPA_1120_1350 lab=VDD}
C {lab_pin.sym} 1080 1380 0 0 {name=l_FDGSPA_1080_1380 lab=FD_s1}
C {lab_pin.sym} 1120 1410 0 0 {name=l_FDGSPA_1120_1410 lab=FDGS_x}
C {lab_pin.sym} 1120 1380 0 0 {name=l_FDGSPA_1120_1380 lab=VDD}
T {logic, series pfets four times the nfet} 1040 1320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 1380 0 0 {name=FDGSPB L=0.15 W=2.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 1350 0 0 {name=l_FDGSPB_1320_1350 lab=FDGS_x}
C {lab_pin.sym} 1280 1380 0 0 {name=l_FDGSPB_1280_1380 lab=rall}
C {lab_pin.sym} 1320 1410 0 0 {name=l_FDGSPB_1320_1410 lab=qd}
C {lab_pin.sym} 1320 1380 0 0 {name=l_FDGSPB_1320_1380 lab=VDD}
T {logic, series pfets four times the nfet} 1240 1320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1380 0 0 {name=FDGSNA L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 1350 0 0 {name=l_FDGSNA_1520_1350 lab=qd}
C {lab_pin.sym} 1480 1380 0 0 {name=l_FDGSNA_1480_1380 lab=FD_s1}
C {lab_pin.sym} 1520 1410 0 0 {name=l_FDGSNA_1520_1410 lab=VSS}
C {lab_pin.sym} 1520 1380 0 0 {name=l_FDGSNA_1520_1380 lab=VSS}
T {logic, series pfets four times the nfet} 1440 1320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 1380 0 0 {name=FDGSNB L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 1350 0 0 {name=l_FDGSNB_1720_1350 lab=qd}
C {lab_pin.sym} 1680 1380 0 0 {name=l_FDGSNB_1680_1380 lab=rall}
C {lab_pin.sym} 1720 1410 0 0 {name=l_FDGSNB_1720_1410 lab=VSS}
C {lab_pin.sym} 1720 1380 0 0 {name=l_FDGSNB_1720_1380 lab=VSS}
T {logic, series pfets four times the nfet} 1640 1320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 1380 0 0 {name=FDISP L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 1350 0 0 {name=l_FDISP_1920_1350 lab=VDD}
C {lab_pin.sym} 1880 1380 0 0 {name=l_FDISP_1880_1380 lab=qd}
C {lab_pin.sym} 1920 1410 0 0 {name=l_FDISP_1920_1410 lab=FD_s3}
C {lab_pin.sym} 1920 1380 0 0 {name=l_FDISP_1920_1380 lab=VDD}
T {minimum logic, p twice n for even edges} 1840 1320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1380 0 0 {name=FDISN L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 1350 0 0 {name=l_FDISN_2120_1350 lab=FD_s3}
C {lab_pin.sym} 2080 1380 0 0 {name=l_FDISN_2080_1380 lab=qd}
C {lab_pin.sym} 2120 1410 0 0 {name=l_FDISN_2120_1410 lab=VSS}
C {lab_pin.sym} 2120 1380 0 0 {name=l_FDISN_2120_1380 lab=VSS}
T {minimum logic, p twice n for even edges} 2040 1320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1700 0 0 {name=FDT4N L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1670 0 0 {name=l_FDT4N_320_1670 lab=FD_s1}
C {lab_pin.sym} 280 1700 0 0 {name=l_FDT4N_280_1700 lab=FD_ckb}
C {lab_pin.sym} 320 1730 0 0 {name=l_FDT4N_320_1730 lab=FD_s3}
C {lab_pin.sym} 320 1700 0 0 {name=l_FDT4N_320_1700 lab=VSS}
T {p twice n for even on-resistance} 240 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 1700 0 0 {name=FDT4P L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 1670 0 0 {name=l_FDT4P_520_1670 lab=FD_s3}
C {lab_pin.sym} 480 1700 0 0 {name=l_FDT4P_480_1700 lab=FD_ck}
C {lab_pin.sym} 520 1730 0 0 {name=l_FDT4P_520_1730 lab=FD_s1}
C {lab_pin.sym} 520 1700 0 0 {name=l_FDT4P_520_1700 lab=VDD}
T {p twice n for even on-resistance} 440 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 1700 0 0 {name=FDKM L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 1670 0 0 {name=l_FDKM_720_1670 lab=FD_m1}
C {lab_pin.sym} 680 1700 0 0 {name=l_FDKM_680_1700 lab=rall}
C {lab_pin.sym} 720 1730 0 0 {name=l_FDKM_720_1730 lab=VSS}
C {lab_pin.sym} 720 1700 0 0 {name=l_FDKM_720_1700 lab=VSS}
T {master to 0 while clear is high} 640 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 1700 0 0 {name=FDKS L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1670 0 0 {name=l_FDKS_920_1670 lab=VDD}
C {lab_pin.sym} 880 1700 0 0 {name=l_FDKS_880_1700 lab=rallb}
C {lab_pin.sym} 920 1730 0 0 {name=l_FDKS_920_1730 lab=FD_s1}
C {lab_pin.sym} 920 1700 0 0 {name=l_FDKS_920_1700 lab=VDD}
T {slave to 1 while clear is high} 840 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 1700 0 0 {name=IUAP L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 1670 0 0 {name=l_IUAP_1120_1670 lab=VDD}
C {lab_pin.sym} 1080 1700 0 0 {name=l_IUAP_1080_1700 lab=qu}
C {lab_pin.sym} 1120 1730 0 0 {name=l_IUAP_1120_1730 lab=upb}
C {lab_pin.sym} 1120 1700 0 0 {name=l_IUAP_1120_1700 lab=VDD}
T {minimum logic, p twice n for even edges} 1040 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 1700 0 0 {name=IUAN L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 1670 0 0 {name=l_IUAN_1320_1670 lab=upb}
C {lab_pin.sym} 1280 1700 0 0 {name=l_IUAN_1280_1700 lab=qu}
C {lab_pin.sym} 1320 1730 0 0 {name=l_IUAN_1320_1730 lab=VSS}
C {lab_pin.sym} 1320 1700 0 0 {name=l_IUAN_1320_1700 lab=VSS}
T {minimum logic, p twice n for even edges} 1240 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1700 0 0 {name=IUBP L=0.15 W=2.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 1670 0 0 {name=l_IUBP_1520_1670 lab=VDD}
C {lab_pin.sym} 1480 1700 0 0 {name=l_IUBP_1480_1700 lab=upb}
C {lab_pin.sym} 1520 1730 0 0 {name=l_IUBP_1520_1730 lab=UP}
C {lab_pin.sym} 1520 1700 0 0 {name=l_IUBP_1520_1700 lab=VDD}
T {drives the pump switches} 1440 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 1700 0 0 {name=IUBN L=0.15 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 1670 0 0 {name=l_IUBN_1720_1670 lab=UP}
C {lab_pin.sym} 1680 1700 0 0 {name=l_IUBN_1680_1700 lab=upb}
C {lab_pin.sym} 1720 1730 0 0 {name=l_IUBN_1720_1730 lab=VSS}
C {lab_pin.sym} 1720 1700 0 0 {name=l_IUBN_1720_1700 lab=VSS}
T {drives the pump switches} 1640 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 1700 0 0 {name=IDAP L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 1670 0 0 {name=l_IDAP_1920_1670 lab=VDD}
C {lab_pin.sym} 1880 1700 0 0 {name=l_IDAP_1880_1700 lab=qd}
C {lab_pin.sym} 1920 1730 0 0 {name=l_IDAP_1920_1730 lab=dnb}
C {lab_pin.sym} 1920 1700 0 0 {name=l_IDAP_1920_1700 lab=VDD}
T {minimum logic, p twice n for even edges} 1840 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1700 0 0 {name=IDAN L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 1670 0 0 {name=l_IDAN_2120_1670 lab=dnb}
C {lab_pin.sym} 2080 1700 0 0 {name=l_IDAN_2080_1700 lab=qd}
C {lab_pin.sym} 2120 1730 0 0 {name=l_IDAN_2120_1730 lab=VSS}
C {lab_pin.sym} 2120 1700 0 0 {name=l_IDAN_2120_1700 lab=VSS}
T {minimum logic, p twice n for even edges} 2040 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 2020 0 0 {name=IDBP L=0.15 W=2.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1990 0 0 {name=l_IDBP_320_1990 lab=VDD}
C {lab_pin.sym} 280 2020 0 0 {name=l_IDBP_280_2020 lab=dnb}
C {lab_pin.sym} 320 2050 0 0 {name=l_IDBP_320_2050 lab=DN}
C {lab_pin.sym} 320 2020 0 0 {name=l_IDBP_320_2020 lab=VDD}
T {drives the pump switches} 240 1960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 2020 0 0 {name=IDBN L=0.15 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 1990 0 0 {name=l_IDBN_520_1990 lab=DN}
C {lab_pin.sym} 480 2020 0 0 {name=l_IDBN_480_2020 lab=dnb}
C {lab_pin.sym} 520 2050 0 0 {name=l_IDBN_520_2050 lab=VSS}
C {lab_pin.sym} 520 2020 0 0 {name=l_IDBN_520_2020 lab=VSS}
T {drives the pump switches} 440 1960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 2020 0 0 {name=GGPA L=0.15 W=2.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 1990 0 0 {name=l_GGPA_720_1990 lab=VDD}
C {lab_pin.sym} 680 2020 0 0 {name=l_GGPA_680_2020 lab=RST}
C {lab_pin.sym} 720 2050 0 0 {name=l_GGPA_720_2050 lab=GG_x}
C {lab_pin.sym} 720 2020 0 0 {name=l_GGPA_720_2020 lab=VDD}
T {logic, series pfets four times the nfet} 640 1960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 2020 0 0 {name=GGPB L=0.15 W=2.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1990 0 0 {name=l_GGPB_920_1990 lab=GG_x}
C {lab_pin.sym} 880 2020 0 0 {name=l_GGPB_880_2020 lab=gateb}
C {lab_pin.sym} 920 2050 0 0 {name=l_GGPB_920_2050 lab=gate}
C {lab_pin.sym} 920 2020 0 0 {name=l_GGPB_920_2020 lab=VDD}
T {logic, series pfets four times the nfet} 840 1960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 2020 0 0 {name=GGNA L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 1990 0 0 {name=l_GGNA_1120_1990 lab=gate}
C {lab_pin.sym} 1080 2020 0 0 {name=l_GGNA_1080_2020 lab=RST}
C {lab_pin.sym} 1120 2050 0 0 {name=l_GGNA_1120_2050 lab=VSS}
C {lab_pin.sym} 1120 2020 0 0 {name=l_GGNA_1120_2020 lab=VSS}
T {logic, series pfets four times the nfet} 1040 1960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 2020 0 0 {name=GGNB L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 1990 0 0 {name=l_GGNB_1320_1990 lab=gate}
C {lab_pin.sym} 1280 2020 0 0 {name=l_GGNB_1280_2020 lab=gateb}
C {lab_pin.sym} 1320 2050 0 0 {name=l_GGNB_1320_2050 lab=VSS}
C {lab_pin.sym} 1320 2020 0 0 {name=l_GGNB_1320_2020 lab=VSS}
T {logic, series pfets four times the nfet} 1240 1960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 2020 0 0 {name=GBPA L=0.15 W=2.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 1990 0 0 {name=l_GBPA_1520_1990 lab=VDD}
C {lab_pin.sym} 1480 2020 0 0 {name=l_GBPA_1480_2020 lab=UP}
C {lab_pin.sym} 1520 2050 0 0 {name=l_GBPA_1520_2050 lab=GB_x}
C {lab_pin.sym} 1520 2020 0 0 {name=l_GBPA_1520_2020 lab=VDD}
T {logic, series pfets four times the nfet} 1440 1960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 2020 0 0 {name=GBPB L=0.15 W=2.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 1990 0 0 {name=l_GBPB_1720_1990 lab=GB_x}
C {lab_pin.sym} 1680 2020 0 0 {name=l_GBPB_1680_2020 lab=gate}
C {lab_pin.sym} 1720 2050 0 0 {name=l_GBPB_1720_2050 lab=gateb}
C {lab_pin.sym} 1720 2020 0 0 {name=l_GBPB_1720_2020 lab=VDD}
T {logic, series pfets four times the nfet} 1640 1960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 2020 0 0 {name=GBNA L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 1990 0 0 {name=l_GBNA_1920_1990 lab=gateb}
C {lab_pin.sym} 1880 2020 0 0 {name=l_GBNA_1880_2020 lab=UP}
C {lab_pin.sym} 1920 2050 0 0 {name=l_GBNA_1920_2050 lab=VSS}
C {lab_pin.sym} 1920 2020 0 0 {name=l_GBNA_1920_2020 lab=VSS}
T {logic, series pfets four times the nfet} 1840 1960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 2020 0 0 {name=GBNB L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 1990 0 0 {name=l_GBNB_2120_1990 lab=gateb}
C {lab_pin.sym} 2080 2020 0 0 {name=l_GBNB_2080_2020 lab=gate}
C {lab_pin.sym} 2120 2050 0 0 {name=l_GBNB_2120_2050 lab=VSS}
C {lab_pin.sym} 2120 2020 0 0 {name=l_GBNB_2120_2020 lab=VSS}
T {logic, series pfets four times the nfet} 2040 1960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 2340 0 0 {name=GFAPA L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 2310 0 0 {name=l_GFAPA_320_2310 lab=VDD}
C {lab_pin.sym} 280 2340 0 0 {name=l_GFAPA_280_2340 lab=FB}
C {lab_pin.sym} 320 2370 0 0 {name=l_GFAPA_320_2370 lab=fastb}
C {lab_pin.sym} 320 2340 0 0 {name=l_GFAPA_320_2340 lab=VDD}
T {FB while UP's master holds a 1, fast fall} 240 2280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 2340 0 0 {name=GFAPB L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 2310 0 0 {name=l_GFAPB_520_2310 lab=VDD}
C {lab_pin.sym} 480 2340 0 0 {name=l_GFAPB_480_2340 lab=FU_m3}
C {lab_pin.sym} 520 2370 0 0 {name=l_GFAPB_520_2370 lab=fastb}
C {lab_pin.sym} 520 2340 0 0 {name=l_GFAPB_520_2340 lab=VDD}
T {FB while UP's master holds a 1, fast fall} 440 2280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 2340 0 0 {name=GFANA L=0.15 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 2310 0 0 {name=l_GFANA_720_2310 lab=fastb}
C {lab_pin.sym} 680 2340 0 0 {name=l_GFANA_680_2340 lab=FB}
C {lab_pin.sym} 720 2370 0 0 {name=l_GFANA_720_2370 lab=GFA_x}
C {lab_pin.sym} 720 2340 0 0 {name=l_GFANA_720_2340 lab=VSS}
T {FB while UP's master holds a 1, fast fall} 640 2280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 2340 0 0 {name=GFANB L=0.15 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 2310 0 0 {name=l_GFANB_920_2310 lab=GFA_x}
C {lab_pin.sym} 880 2340 0 0 {name=l_GFANB_880_2340 lab=FU_m3}
C {lab_pin.sym} 920 2370 0 0 {name=l_GFANB_920_2370 lab=VSS}
C {lab_pin.sym} 920 2340 0 0 {name=l_GFANB_920_2340 lab=VSS}
T {FB while UP's master holds a 1, fast fall} 840 2280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 2340 0 0 {name=GFBPA L=0.15 W=2.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 2310 0 0 {name=l_GFBPA_1120_2310 lab=VDD}
C {lab_pin.sym} 1080 2340 0 0 {name=l_GFBPA_1080_2340 lab=fastb}
C {lab_pin.sym} 1120 2370 0 0 {name=l_GFBPA_1120_2370 lab=dgate}
C {lab_pin.sym} 1120 2340 0 0 {name=l_GFBPA_1120_2340 lab=VDD}
T {DN's input, fast path or the latched gate; wide p for the rise} 1040 2280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 2340 0 0 {name=GFBPB L=0.15 W=2.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 2310 0 0 {name=l_GFBPB_1320_2310 lab=VDD}
C {lab_pin.sym} 1280 2340 0 0 {name=l_GFBPB_1280_2340 lab=gateb}
C {lab_pin.sym} 1320 2370 0 0 {name=l_GFBPB_1320_2370 lab=dgate}
C {lab_pin.sym} 1320 2340 0 0 {name=l_GFBPB_1320_2340 lab=VDD}
T {DN's input, fast path or the latched gate; wide p for the rise} 1240 2280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 2340 0 0 {name=GFBNA L=0.15 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 2310 0 0 {name=l_GFBNA_1520_2310 lab=dgate}
C {lab_pin.sym} 1480 2340 0 0 {name=l_GFBNA_1480_2340 lab=fastb}
C {lab_pin.sym} 1520 2370 0 0 {name=l_GFBNA_1520_2370 lab=GFB_x}
C {lab_pin.sym} 1520 2340 0 0 {name=l_GFBNA_1520_2340 lab=VSS}
T {DN's input, fast path or the latched gate; wide p for the rise} 1440 2280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 2340 0 0 {name=GFBNB L=0.15 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 2310 0 0 {name=l_GFBNB_1720_2310 lab=GFB_x}
C {lab_pin.sym} 1680 2340 0 0 {name=l_GFBNB_1680_2340 lab=gateb}
C {lab_pin.sym} 1720 2370 0 0 {name=l_GFBNB_1720_2370 lab=VSS}
C {lab_pin.sym} 1720 2340 0 0 {name=l_GFBNB_1720_2340 lab=VSS}
T {DN's input, fast path or the latched gate; wide p for the rise} 1640 2280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 2340 0 0 {name=GXAPA L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 2310 0 0 {name=l_GXAPA_1920_2310 lab=VDD}
C {lab_pin.sym} 1880 2340 0 0 {name=l_GXAPA_1880_2340 lab=REF}
C {lab_pin.sym} 1920 2370 0 0 {name=l_GXAPA_1920_2370 lab=fastx}
C {lab_pin.sym} 1920 2340 0 0 {name=l_GXAPA_1920_2340 lab=VDD}
T {dummy, loads REF and DN's master as GFA loads FB and UP's} 1840 2280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 2340 0 0 {name=GXAPB L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 2310 0 0 {name=l_GXAPB_2120_2310 lab=VDD}
C {lab_pin.sym} 2080 2340 0 0 {name=l_GXAPB_2080_2340 lab=FD_m3}
C {lab_pin.sym} 2120 2370 0 0 {name=l_GXAPB_2120_2370 lab=fastx}
C {lab_pin.sym} 2120 2340 0 0 {name=l_GXAPB_2120_2340 lab=VDD}
T {dummy, loads REF and DN's master as GFA loads FB and UP's} 2040 2280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 2660 0 0 {name=GXANA L=0.15 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 2630 0 0 {name=l_GXANA_320_2630 lab=fastx}
C {lab_pin.sym} 280 2660 0 0 {name=l_GXANA_280_2660 lab=REF}
C {lab_pin.sym} 320 2690 0 0 {name=l_GXANA_320_2690 lab=GXA_x}
C {lab_pin.sym} 320 2660 0 0 {name=l_GXANA_320_2660 lab=VSS}
T {dummy, loads REF and DN's master as GFA loads FB and UP's} 240 2600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 2660 0 0 {name=GXANB L=0.15 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 2630 0 0 {name=l_GXANB_520_2630 lab=GXA_x}
C {lab_pin.sym} 480 2660 0 0 {name=l_GXANB_480_2660 lab=FD_m3}
C {lab_pin.sym} 520 2690 0 0 {name=l_GXANB_520_2690 lab=VSS}
C {lab_pin.sym} 520 2660 0 0 {name=l_GXANB_520_2660 lab=VSS}
T {dummy, loads REF and DN's master as GFA loads FB and UP's} 440 2600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 2660 0 0 {name=RAPA L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 2630 0 0 {name=l_RAPA_720_2630 lab=VDD}
C {lab_pin.sym} 680 2660 0 0 {name=l_RAPA_680_2660 lab=qu}
C {lab_pin.sym} 720 2690 0 0 {name=l_RAPA_720_2690 lab=both_b}
C {lab_pin.sym} 720 2660 0 0 {name=l_RAPA_720_2660 lab=VDD}
T {n sized to centre the reset pulse between 150 and 300 ps over corners} 640 2600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 2660 0 0 {name=RAPB L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 2630 0 0 {name=l_RAPB_920_2630 lab=VDD}
C {lab_pin.sym} 880 2660 0 0 {name=l_RAPB_880_2660 lab=qd}
C {lab_pin.sym} 920 2690 0 0 {name=l_RAPB_920_2690 lab=both_b}
C {lab_pin.sym} 920 2660 0 0 {name=l_RAPB_920_2660 lab=VDD}
T {n sized to centre the reset pulse between 150 and 300 ps over corners} 840 2600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 2660 0 0 {name=RANA L=0.15 W=1.2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 2630 0 0 {name=l_RANA_1120_2630 lab=both_b}
C {lab_pin.sym} 1080 2660 0 0 {name=l_RANA_1080_2660 lab=qu}
C {lab_pin.sym} 1120 2690 0 0 {name=l_RANA_1120_2690 lab=RA_x}
C {lab_pin.sym} 1120 2660 0 0 {name=l_RANA_1120_2660 lab=VSS}
T {n sized to centre the reset pulse between 150 and 300 ps over corners} 1040 2600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 2660 0 0 {name=RANB L=0.15 W=1.2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 2630 0 0 {name=l_RANB_1320_2630 lab=RA_x}
C {lab_pin.sym} 1280 2660 0 0 {name=l_RANB_1280_2660 lab=qd}
C {lab_pin.sym} 1320 2690 0 0 {name=l_RANB_1320_2690 lab=VSS}
C {lab_pin.sym} 1320 2660 0 0 {name=l_RANB_1320_2660 lab=VSS}
T {n sized to centre the reset pulse between 150 and 300 ps over corners} 1240 2600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 2660 0 0 {name=RBPA L=0.15 W=1.85 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 2630 0 0 {name=l_RBPA_1520_2630 lab=VDD}
C {lab_pin.sym} 1480 2660 0 0 {name=l_RBPA_1480_2660 lab=rstb}
C {lab_pin.sym} 1520 2690 0 0 {name=l_RBPA_1520_2690 lab=rall}
C {lab_pin.sym} 1520 2660 0 0 {name=l_RBPA_1520_2660 lab=VDD}
T {drives both clears; wide to keep the reset pulse short} 1440 2600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 2660 0 0 {name=RBPB L=0.15 W=1.85 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 2630 0 0 {name=l_RBPB_1720_2630 lab=VDD}
C {lab_pin.sym} 1680 2660 0 0 {name=l_RBPB_1680_2660 lab=both_b}
C {lab_pin.sym} 1720 2690 0 0 {name=l_RBPB_1720_2690 lab=rall}
C {lab_pin.sym} 1720 2660 0 0 {name=l_RBPB_1720_2660 lab=VDD}
T {drives both clears; wide to keep the reset pulse short} 1640 2600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 2660 0 0 {name=RBNA L=0.15 W=2.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 2630 0 0 {name=l_RBNA_1920_2630 lab=rall}
C {lab_pin.sym} 1880 2660 0 0 {name=l_RBNA_1880_2660 lab=rstb}
C {lab_pin.sym} 1920 2690 0 0 {name=l_RBNA_1920_2690 lab=RB_x}
C {lab_pin.sym} 1920 2660 0 0 {name=l_RBNA_1920_2660 lab=VSS}
T {drives both clears; wide to keep the reset pulse short} 1840 2600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 2660 0 0 {name=RBNB L=0.15 W=2.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 2630 0 0 {name=l_RBNB_2120_2630 lab=RB_x}
C {lab_pin.sym} 2080 2660 0 0 {name=l_RBNB_2080_2660 lab=both_b}
C {lab_pin.sym} 2120 2690 0 0 {name=l_RBNB_2120_2690 lab=VSS}
C {lab_pin.sym} 2120 2660 0 0 {name=l_RBNB_2120_2660 lab=VSS}
T {drives both clears; wide to keep the reset pulse short} 2040 2600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 2980 0 0 {name=RCP L=0.15 W=2.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 2950 0 0 {name=l_RCP_320_2950 lab=VDD}
C {lab_pin.sym} 280 2980 0 0 {name=l_RCP_280_2980 lab=rall}
C {lab_pin.sym} 320 3010 0 0 {name=l_RCP_320_3010 lab=rallb}
C {lab_pin.sym} 320 2980 0 0 {name=l_RCP_320_2980 lab=VDD}
T {drives both clear-bar inputs} 240 2920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 2980 0 0 {name=RCN L=0.15 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 2950 0 0 {name=l_RCN_520_2950 lab=rallb}
C {lab_pin.sym} 480 2980 0 0 {name=l_RCN_480_2980 lab=rall}
C {lab_pin.sym} 520 3010 0 0 {name=l_RCN_520_3010 lab=VSS}
C {lab_pin.sym} 520 2980 0 0 {name=l_RCN_520_2980 lab=VSS}
T {drives both clear-bar inputs} 440 2920 0 0 0.2 0.2 {}
C {capa.sym} 700 2980 0 0 {name=CWUP value=2f}
C {lab_pin.sym} 700 2950 0 0 {name=l_CWUP_700_2950 lab=UP}
C {lab_pin.sym} 700 3010 0 0 {name=l_CWUP_700_3010 lab=VSS}
C {capa.sym} 900 2980 0 0 {name=CWDN value=2f}
C {lab_pin.sym} 900 2950 0 0 {name=l_CWDN_900_2950 lab=DN}
C {lab_pin.sym} 900 3010 0 0 {name=l_CWDN_900_3010 lab=VSS}
