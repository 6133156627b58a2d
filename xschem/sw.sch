v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sw: calibration, output and reset switches} -500 -480 0 0 0.5 0.5 {}
T {CAL inverter, local complement} -480 -60 0 0 0.25 0.25 {}
T {MINVCALN/P 4u/0.13u and 8u/0.13u} -480 -40 0 0 0.25 0.25 {}
T {drives about 0.8 pF of gates} -480 -20 0 0 0.25 0.25 {}
T {PMOS twice the NMOS width} -480 0 0 0 0.25 0.25 {}
T {RES inverter, local complement} -480 1040 0 0 0.25 0.25 {}
T {MINVRESN/P 1u/0.13u and 2u/0.13u} -480 1060 0 0 0.25 0.25 {}
T {light load} -480 1080 0 0 0.25 0.25 {}
T {PMOS twice the NMOS width} -480 1100 0 0 0.25 0.25 {}
T {S_core, PORT side} 700 -290 0 0 0.25 0.25 {}
T {MCOREPORTN/P 16u/0.5u x4} 700 -270 0 0 0.25 0.25 {}
T {2 kohm at slow with margin} 700 -250 0 0 0.25 0.25 {}
T {PMOS matches the NMOS charge} 700 -230 0 0 0.25 0.25 {}
T {S_core, CT side} 1050 -290 0 0 0.25 0.25 {}
T {MCORECTN/P 16u/0.5u x4} 1050 -270 0 0 0.25 0.25 {}
T {sized like the PORT side} 1050 -250 0 0 0.25 0.25 {}
T {S_short, CT to X} 1350 -290 0 0 0.25 0.25 {}
T {MSHORTN/P 1u/2u} 1350 -270 0 0 0.25 0.25 {}
T {long, because its leakage} 1350 -250 0 0 0.25 0.25 {}
T {is multiplied by 1 + k} 1350 -230 0 0 0.25 0.25 {}
T {S_R, O1 to X} 1650 -290 0 0 0.25 0.25 {}
T {MRN/P 4u/0.5u} 1650 -270 0 0 0.25 0.25 {}
T {a few kohm against 200 kohm} 1650 -250 0 0 0.25 0.25 {}
T {S_out middle to VMID} 120 440 0 0 0.25 0.25 {}
T {MOUTTIEN/P 1u/0.5u} 120 460 0 0 0.25 0.25 {}
T {carries only leakage} 120 480 0 0 0.25 0.25 {}
T {S_core middle to VMID} 930 440 0 0 0.25 0.25 {}
T {MTIEN/P 1u/0.5u} 930 460 0 0 0.25 0.25 {}
T {carries only leakage} 930 480 0 0 0.25 0.25 {}
T {S_out is a T-switch like S_core. Its middle node is tied to VMID while open,} 1000 620 0 0 0.25 0.25 {}
T {because a plain gate would leak about 64 nA into OUT at fast when the port} 1000 640 0 0 0.25 0.25 {}
T {sits at VSS during calibration.} 1000 660 0 0 0.25 0.25 {}
T {S_out carries the OTA2 current into the resistive port near the loop} 1000 700 0 0 0.25 0.25 {}
T {crossover, so it is held under 1 kohm at slow.} 1000 720 0 0 0.25 0.25 {}
T {S_out, PORT side} 150 830 0 0 0.25 0.25 {}
T {MOUTPORTN/P} 150 850 0 0 0.25 0.25 {}
T {30u/0.5u x10} 150 870 0 0 0.25 0.25 {}
T {S_out, OUT side} 450 830 0 0 0.25 0.25 {}
T {MOUTN/P 30u/0.5u x10} 450 850 0 0 0.25 0.25 {}
T {1 kohm at slow for both halves} 450 870 0 0 0.25 0.25 {}
T {PMOS matches the NMOS charge} 450 890 0 0 0.25 0.25 {}
T {S_sense, OUT to SENSE} 750 830 0 0 0.25 0.25 {}
T {MSENSEN/P 4u/0.5u} 750 850 0 0 0.25 0.25 {}
T {resets OUT through S_reset} 750 870 0 0 0.25 0.25 {}
T {S_reset, SENSE to VRST} 1050 830 0 0 0.25 0.25 {}
T {MRESETN/P 6u/0.5u x2} 1050 850 0 0 0.25 0.25 {}
T {2 pF in 4 cycles at slow} 1050 870 0 0 0.25 0.25 {}
T {S_ref, REF to VRST} 1350 830 0 0 0.25 0.25 {}
T {MREFN/P 6u/0.5u x2} 1350 850 0 0 0.25 0.25 {}
T {equal to S_reset} 1350 870 0 0 0.25 0.25 {}
C {devices/iopin.sym} -500 -360 0 1 {name=p0 lab=VDD}
C {devices/iopin.sym} -500 1440 0 1 {name=p1 lab=VSS}
C {devices/ipin.sym} 540 660 0 0 {name=p2 lab=VMID}
C {devices/ipin.sym} 1190 1340 0 0 {name=p3 lab=VRST}
C {devices/ipin.sym} -420 -220 0 0 {name=p4 lab=CAL}
C {devices/ipin.sym} -420 1280 0 0 {name=p5 lab=RES}
C {devices/iopin.sym} 0 560 0 1 {name=p6 lab=PORT}
C {devices/iopin.sym} 1290 220 0 0 {name=p7 lab=CT}
C {devices/iopin.sym} 1590 220 0 0 {name=p8 lab=X}
C {devices/iopin.sym} 1850 0 0 0 {name=p9 lab=O1}
C {devices/iopin.sym} 690 1340 0 0 {name=p10 lab=OUT}
C {devices/iopin.sym} 990 1340 0 0 {name=p11 lab=SENSE}
C {devices/iopin.sym} 1550 1120 0 0 {name=p12 lab=REF}
N -500 -360 -280 -360 {lab=VDD}
N -500 1440 -280 1440 {lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -280 0 0 {name=MINVCALP model=sg13_lv_pmos spiceprefix=X w=8u l=0.13u m=1 ng=1}
C {devices/lab_pin.sym} -280 -280 0 0 {name=l0 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 -160 0 0 {name=MINVCALN model=sg13_lv_nmos spiceprefix=X w=4u l=0.13u m=1 ng=1}
C {devices/lab_pin.sym} -280 -160 0 0 {name=l1 sig_type=std_logic lab=VSS}
N -280 -360 -280 -310 {lab=VDD}
N -280 -250 -280 -220 {lab=CALB}
N -280 -220 -280 -190 {lab=CALB}
N -280 -220 -200 -220 {lab=CALB}
C {devices/lab_pin.sym} -200 -220 0 1 {name=l2 sig_type=std_logic lab=CALB}
N -420 -220 -340 -220 {lab=CAL}
N -340 -280 -340 -220 {lab=CAL}
N -340 -220 -340 -160 {lab=CAL}
N -340 -280 -320 -280 {lab=CAL}
N -340 -160 -320 -160 {lab=CAL}
N -280 -130 -280 -100 {lab=VSS}
C {devices/lab_pin.sym} -280 -100 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 1220 0 0 {name=MINVRESP model=sg13_lv_pmos spiceprefix=X w=2u l=0.13u m=1 ng=1}
C {devices/lab_pin.sym} -280 1220 0 0 {name=l4 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 1340 0 0 {name=MINVRESN model=sg13_lv_nmos spiceprefix=X w=1u l=0.13u m=1 ng=1}
C {devices/lab_pin.sym} -280 1340 0 0 {name=l5 sig_type=std_logic lab=VSS}
N -280 1190 -280 1160 {lab=VDD}
C {devices/lab_pin.sym} -280 1160 0 0 {name=l6 sig_type=std_logic lab=VDD}
N -280 1250 -280 1280 {lab=RESB}
N -280 1280 -280 1310 {lab=RESB}
N -280 1280 -200 1280 {lab=RESB}
C {devices/lab_pin.sym} -200 1280 0 1 {name=l7 sig_type=std_logic lab=RESB}
N -420 1280 -340 1280 {lab=RES}
N -340 1220 -340 1280 {lab=RES}
N -340 1280 -340 1340 {lab=RES}
N -340 1220 -320 1220 {lab=RES}
N -340 1340 -320 1340 {lab=RES}
N -280 1370 -280 1440 {lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 -150 1 0 {name=MCOREPORTP model=sg13_lv_pmos spiceprefix=X w=16u l=0.5u ng=4 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 150 3 0 {name=MCOREPORTN model=sg13_lv_nmos spiceprefix=X w=16u l=0.5u ng=4 m=1}
N 720 -130 700 -130 {lab=PORT}
N 700 -130 700 0 {lab=PORT}
N 700 0 700 130 {lab=PORT}
N 700 130 720 130 {lab=PORT}
N 780 -130 800 -130 {lab=MID}
N 800 -130 800 0 {lab=MID}
N 800 0 800 130 {lab=MID}
N 800 130 780 130 {lab=MID}
N 750 -170 750 -190 {lab=CAL}
C {devices/lab_pin.sym} 750 -190 0 0 {name=l8 sig_type=std_logic lab=CAL}
N 750 170 750 190 {lab=CALB}
C {devices/lab_pin.sym} 750 190 0 1 {name=l9 sig_type=std_logic lab=CALB}
N 750 -130 750 -30 {lab=VDD}
C {devices/lab_pin.sym} 750 -30 0 0 {name=l10 sig_type=std_logic lab=VDD}
N 750 130 750 30 {lab=VSS}
C {devices/lab_pin.sym} 750 30 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -150 3 1 {name=MCORECTP model=sg13_lv_pmos spiceprefix=X w=16u l=0.5u ng=4 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 150 1 1 {name=MCORECTN model=sg13_lv_nmos spiceprefix=X w=16u l=0.5u ng=4 m=1}
N 1070 -130 1050 -130 {lab=MID}
N 1050 -130 1050 0 {lab=MID}
N 1050 0 1050 130 {lab=MID}
N 1050 130 1070 130 {lab=MID}
N 1130 -130 1150 -130 {lab=CT}
N 1150 -130 1150 0 {lab=CT}
N 1150 0 1150 130 {lab=CT}
N 1150 130 1130 130 {lab=CT}
N 1100 -170 1100 -190 {lab=CAL}
C {devices/lab_pin.sym} 1100 -190 0 1 {name=l12 sig_type=std_logic lab=CAL}
N 1100 170 1100 190 {lab=CALB}
C {devices/lab_pin.sym} 1100 190 0 0 {name=l13 sig_type=std_logic lab=CALB}
N 1100 -130 1100 -30 {lab=VDD}
C {devices/lab_pin.sym} 1100 -30 0 0 {name=l14 sig_type=std_logic lab=VDD}
N 1100 130 1100 30 {lab=VSS}
C {devices/lab_pin.sym} 1100 30 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -150 1 0 {name=MSHORTP model=sg13_lv_pmos spiceprefix=X w=1u l=2u m=1 ng=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 150 3 0 {name=MSHORTN model=sg13_lv_nmos spiceprefix=X w=1u l=2u m=1 ng=1}
N 1370 -130 1350 -130 {lab=CT}
N 1350 -130 1350 0 {lab=CT}
N 1350 0 1350 130 {lab=CT}
N 1350 130 1370 130 {lab=CT}
N 1430 -130 1450 -130 {lab=X}
N 1450 -130 1450 0 {lab=X}
N 1450 0 1450 130 {lab=X}
N 1450 130 1430 130 {lab=X}
N 1400 -170 1400 -190 {lab=CALB}
C {devices/lab_pin.sym} 1400 -190 0 0 {name=l16 sig_type=std_logic lab=CALB}
N 1400 170 1400 190 {lab=CAL}
C {devices/lab_pin.sym} 1400 190 0 1 {name=l17 sig_type=std_logic lab=CAL}
N 1400 -130 1400 -30 {lab=VDD}
C {devices/lab_pin.sym} 1400 -30 0 0 {name=l18 sig_type=std_logic lab=VDD}
N 1400 130 1400 30 {lab=VSS}
C {devices/lab_pin.sym} 1400 30 0 0 {name=l19 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -150 3 1 {name=MRP model=sg13_lv_pmos spiceprefix=X w=4u l=0.5u m=1 ng=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 150 1 1 {name=MRN model=sg13_lv_nmos spiceprefix=X w=4u l=0.5u m=1 ng=1}
N 1670 -130 1650 -130 {lab=X}
N 1650 -130 1650 0 {lab=X}
N 1650 0 1650 130 {lab=X}
N 1650 130 1670 130 {lab=X}
N 1730 -130 1750 -130 {lab=O1}
N 1750 -130 1750 0 {lab=O1}
N 1750 0 1750 130 {lab=O1}
N 1750 130 1730 130 {lab=O1}
N 1700 -170 1700 -190 {lab=CALB}
C {devices/lab_pin.sym} 1700 -190 0 1 {name=l20 sig_type=std_logic lab=CALB}
N 1700 170 1700 190 {lab=CAL}
C {devices/lab_pin.sym} 1700 190 0 0 {name=l21 sig_type=std_logic lab=CAL}
N 1700 -130 1700 -30 {lab=VDD}
C {devices/lab_pin.sym} 1700 -30 0 0 {name=l22 sig_type=std_logic lab=VDD}
N 1700 130 1700 30 {lab=VSS}
C {devices/lab_pin.sym} 1700 30 0 0 {name=l23 sig_type=std_logic lab=VSS}
N 100 0 700 0 {lab=PORT}
N 800 0 900 0 {lab=MID}
N 900 0 1050 0 {lab=MID}
C {devices/lab_wire.sym} 975 0 0 0 {name=l24 sig_type=std_logic lab=MID}
N 900 0 900 560 {lab=MID}
N 1150 0 1250 0 {lab=CT}
N 1250 0 1350 0 {lab=CT}
N 1250 0 1250 220 {lab=CT}
N 1250 220 1290 220 {lab=CT}
N 1450 0 1550 0 {lab=X}
N 1550 0 1650 0 {lab=X}
N 1550 0 1550 220 {lab=X}
N 1550 220 1590 220 {lab=X}
N 1750 0 1850 0 {lab=O1}
N 0 560 100 560 {lab=PORT}
N 100 0 100 560 {lab=PORT}
N 100 560 100 1120 {lab=PORT}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 410 1 0 {name=MOUTTIEP model=sg13_lv_pmos spiceprefix=X w=1u l=0.5u m=1 ng=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 710 3 0 {name=MOUTTIEN model=sg13_lv_nmos spiceprefix=X w=1u l=0.5u m=1 ng=1}
N 370 430 350 430 {lab=OUTMID}
N 350 430 350 560 {lab=OUTMID}
N 350 560 350 690 {lab=OUTMID}
N 350 690 370 690 {lab=OUTMID}
N 430 430 450 430 {lab=VMID}
N 450 430 450 560 {lab=VMID}
N 450 560 450 690 {lab=VMID}
N 450 690 430 690 {lab=VMID}
N 400 390 400 370 {lab=CALB}
C {devices/lab_pin.sym} 400 370 0 0 {name=l25 sig_type=std_logic lab=CALB}
N 400 730 400 750 {lab=CAL}
C {devices/lab_pin.sym} 400 750 0 1 {name=l26 sig_type=std_logic lab=CAL}
N 400 430 400 530 {lab=VDD}
C {devices/lab_pin.sym} 400 530 0 0 {name=l27 sig_type=std_logic lab=VDD}
N 400 690 400 590 {lab=VSS}
C {devices/lab_pin.sym} 400 590 0 0 {name=l28 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 410 3 1 {name=MTIEP model=sg13_lv_pmos spiceprefix=X w=1u l=0.5u m=1 ng=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 710 1 1 {name=MTIEN model=sg13_lv_nmos spiceprefix=X w=1u l=0.5u m=1 ng=1}
N 770 430 750 430 {lab=VMID}
N 750 430 750 560 {lab=VMID}
N 750 560 750 690 {lab=VMID}
N 750 690 770 690 {lab=VMID}
N 830 430 850 430 {lab=MID}
N 850 430 850 560 {lab=MID}
N 850 560 850 690 {lab=MID}
N 850 690 830 690 {lab=MID}
N 800 390 800 370 {lab=CALB}
C {devices/lab_pin.sym} 800 370 0 1 {name=l29 sig_type=std_logic lab=CALB}
N 800 730 800 750 {lab=CAL}
C {devices/lab_pin.sym} 800 750 0 0 {name=l30 sig_type=std_logic lab=CAL}
N 800 430 800 530 {lab=VDD}
C {devices/lab_pin.sym} 800 530 0 0 {name=l31 sig_type=std_logic lab=VDD}
N 800 690 800 590 {lab=VSS}
C {devices/lab_pin.sym} 800 590 0 0 {name=l32 sig_type=std_logic lab=VSS}
N 300 560 350 560 {lab=OUTMID}
N 450 560 600 560 {lab=VMID}
N 600 560 750 560 {lab=VMID}
N 600 560 600 660 {lab=VMID}
N 540 660 600 660 {lab=VMID}
N 850 560 900 560 {lab=MID}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 970 1 0 {name=MOUTPORTP model=sg13_lv_pmos spiceprefix=X w=30u l=0.5u ng=10 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1270 3 0 {name=MOUTPORTN model=sg13_lv_nmos spiceprefix=X w=30u l=0.5u ng=10 m=1}
N 170 990 150 990 {lab=PORT}
N 150 990 150 1120 {lab=PORT}
N 150 1120 150 1250 {lab=PORT}
N 150 1250 170 1250 {lab=PORT}
N 230 990 250 990 {lab=OUTMID}
N 250 990 250 1120 {lab=OUTMID}
N 250 1120 250 1250 {lab=OUTMID}
N 250 1250 230 1250 {lab=OUTMID}
N 200 950 200 930 {lab=CAL}
C {devices/lab_pin.sym} 200 930 0 0 {name=l33 sig_type=std_logic lab=CAL}
N 200 1290 200 1310 {lab=CALB}
C {devices/lab_pin.sym} 200 1310 0 1 {name=l34 sig_type=std_logic lab=CALB}
N 200 990 200 1090 {lab=VDD}
C {devices/lab_pin.sym} 200 1090 0 0 {name=l35 sig_type=std_logic lab=VDD}
N 200 1250 200 1150 {lab=VSS}
C {devices/lab_pin.sym} 200 1150 0 0 {name=l36 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 970 3 1 {name=MOUTP model=sg13_lv_pmos spiceprefix=X w=30u l=0.5u ng=10 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1270 1 1 {name=MOUTN model=sg13_lv_nmos spiceprefix=X w=30u l=0.5u ng=10 m=1}
N 470 990 450 990 {lab=OUTMID}
N 450 990 450 1120 {lab=OUTMID}
N 450 1120 450 1250 {lab=OUTMID}
N 450 1250 470 1250 {lab=OUTMID}
N 530 990 550 990 {lab=OUT}
N 550 990 550 1120 {lab=OUT}
N 550 1120 550 1250 {lab=OUT}
N 550 1250 530 1250 {lab=OUT}
N 500 950 500 930 {lab=CAL}
C {devices/lab_pin.sym} 500 930 0 1 {name=l37 sig_type=std_logic lab=CAL}
N 500 1290 500 1310 {lab=CALB}
C {devices/lab_pin.sym} 500 1310 0 0 {name=l38 sig_type=std_logic lab=CALB}
N 500 990 500 1090 {lab=VDD}
C {devices/lab_pin.sym} 500 1090 0 0 {name=l39 sig_type=std_logic lab=VDD}
N 500 1250 500 1150 {lab=VSS}
C {devices/lab_pin.sym} 500 1150 0 0 {name=l40 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 970 1 0 {name=MSENSEP model=sg13_lv_pmos spiceprefix=X w=4u l=0.5u m=1 ng=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1270 3 0 {name=MSENSEN model=sg13_lv_nmos spiceprefix=X w=4u l=0.5u m=1 ng=1}
N 770 990 750 990 {lab=OUT}
N 750 990 750 1120 {lab=OUT}
N 750 1120 750 1250 {lab=OUT}
N 750 1250 770 1250 {lab=OUT}
N 830 990 850 990 {lab=SENSE}
N 850 990 850 1120 {lab=SENSE}
N 850 1120 850 1250 {lab=SENSE}
N 850 1250 830 1250 {lab=SENSE}
N 800 950 800 930 {lab=CALB}
C {devices/lab_pin.sym} 800 930 0 0 {name=l41 sig_type=std_logic lab=CALB}
N 800 1290 800 1310 {lab=CAL}
C {devices/lab_pin.sym} 800 1310 0 1 {name=l42 sig_type=std_logic lab=CAL}
N 800 990 800 1090 {lab=VDD}
C {devices/lab_pin.sym} 800 1090 0 0 {name=l43 sig_type=std_logic lab=VDD}
N 800 1250 800 1150 {lab=VSS}
C {devices/lab_pin.sym} 800 1150 0 0 {name=l44 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 970 1 0 {name=MRESETP model=sg13_lv_pmos spiceprefix=X w=6u l=0.5u ng=2 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1270 3 0 {name=MRESETN model=sg13_lv_nmos spiceprefix=X w=6u l=0.5u ng=2 m=1}
N 1070 990 1050 990 {lab=SENSE}
N 1050 990 1050 1120 {lab=SENSE}
N 1050 1120 1050 1250 {lab=SENSE}
N 1050 1250 1070 1250 {lab=SENSE}
N 1130 990 1150 990 {lab=VRST}
N 1150 990 1150 1120 {lab=VRST}
N 1150 1120 1150 1250 {lab=VRST}
N 1150 1250 1130 1250 {lab=VRST}
N 1100 950 1100 930 {lab=RESB}
C {devices/lab_pin.sym} 1100 930 0 0 {name=l45 sig_type=std_logic lab=RESB}
N 1100 1290 1100 1310 {lab=RES}
C {devices/lab_pin.sym} 1100 1310 0 1 {name=l46 sig_type=std_logic lab=RES}
N 1100 990 1100 1090 {lab=VDD}
C {devices/lab_pin.sym} 1100 1090 0 0 {name=l47 sig_type=std_logic lab=VDD}
N 1100 1250 1100 1150 {lab=VSS}
C {devices/lab_pin.sym} 1100 1150 0 0 {name=l48 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 970 3 1 {name=MREFP model=sg13_lv_pmos spiceprefix=X w=6u l=0.5u ng=2 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1270 1 1 {name=MREFN model=sg13_lv_nmos spiceprefix=X w=6u l=0.5u ng=2 m=1}
N 1370 990 1350 990 {lab=VRST}
N 1350 990 1350 1120 {lab=VRST}
N 1350 1120 1350 1250 {lab=VRST}
N 1350 1250 1370 1250 {lab=VRST}
N 1430 990 1450 990 {lab=REF}
N 1450 990 1450 1120 {lab=REF}
N 1450 1120 1450 1250 {lab=REF}
N 1450 1250 1430 1250 {lab=REF}
N 1400 950 1400 930 {lab=RESB}
C {devices/lab_pin.sym} 1400 930 0 1 {name=l49 sig_type=std_logic lab=RESB}
N 1400 1290 1400 1310 {lab=RES}
C {devices/lab_pin.sym} 1400 1310 0 0 {name=l50 sig_type=std_logic lab=RES}
N 1400 990 1400 1090 {lab=VDD}
C {devices/lab_pin.sym} 1400 1090 0 0 {name=l51 sig_type=std_logic lab=VDD}
N 1400 1250 1400 1150 {lab=VSS}
C {devices/lab_pin.sym} 1400 1150 0 0 {name=l52 sig_type=std_logic lab=VSS}
N 100 1120 150 1120 {lab=PORT}
N 250 1120 300 1120 {lab=OUTMID}
N 300 1120 450 1120 {lab=OUTMID}
N 300 560 300 1120 {lab=OUTMID}
C {devices/lab_wire.sym} 375 1120 0 0 {name=l53 sig_type=std_logic lab=OUTMID}
N 550 1120 650 1120 {lab=OUT}
N 650 1120 750 1120 {lab=OUT}
N 650 1120 650 1340 {lab=OUT}
N 650 1340 690 1340 {lab=OUT}
N 850 1120 950 1120 {lab=SENSE}
N 950 1120 1050 1120 {lab=SENSE}
N 950 1120 950 1340 {lab=SENSE}
N 950 1340 990 1340 {lab=SENSE}
N 1150 1120 1250 1120 {lab=VRST}
N 1250 1120 1350 1120 {lab=VRST}
N 1250 1120 1250 1340 {lab=VRST}
N 1190 1340 1250 1340 {lab=VRST}
N 1450 1120 1550 1120 {lab=REF}
