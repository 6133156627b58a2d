v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sw: calibration switches, transmission gates of long devices} -400 -420 0 0 0.5 0.5 {}
C {devices/iopin.sym} -400 -300 0 0 {name=p0 lab=VDD}
C {devices/iopin.sym} -400 400 0 0 {name=p1 lab=VSS}
C {devices/ipin.sym} 150 260 0 0 {name=p2 lab=VMID}
C {devices/ipin.sym} 1500 260 0 0 {name=p3 lab=VRST}
C {devices/ipin.sym} -400 -140 0 0 {name=p4 lab=CAL}
C {devices/ipin.sym} -400 210 0 0 {name=p5 lab=RES}
C {devices/iopin.sym} -100 -60 0 0 {name=p6 lab=PORT}
C {devices/iopin.sym} 250 -100 0 0 {name=p7 lab=CT}
C {devices/iopin.sym} 450 100 0 0 {name=p8 lab=X}
C {devices/iopin.sym} 650 -100 0 0 {name=p9 lab=O1}
C {devices/iopin.sym} 1050 -100 0 0 {name=p10 lab=OUT}
C {devices/iopin.sym} 1250 100 0 0 {name=p11 lab=SENSE}
C {devices/iopin.sym} 1650 -100 0 0 {name=p12 lab=REF}
C {devices/lab_pin.sym} -400 -300 0 0 {name=l0 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -400 400 0 0 {name=l1 sig_type=std_logic lab=VSS}
T {CAL inverter, 8u/4u, drives about 0.8 pF of gates} -460 -260 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -200 0 0 {name=MINVCALP model=sg13_lv_pmos spiceprefix=X w=8u l=0.13u ng=1 m=1}
C {devices/lab_pin.sym} -280 -230 0 0 {name=l2 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -280 -200 0 0 {name=l3 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 -80 0 0 {name=MINVCALN model=sg13_lv_nmos spiceprefix=X w=4u l=0.13u ng=1 m=1}
C {devices/lab_pin.sym} -280 -50 0 0 {name=l4 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -280 -80 0 0 {name=l5 sig_type=std_logic lab=VSS}
N -280 -170 -280 -140 {lab=CALB}
N -280 -140 -280 -110 {lab=CALB}
N -280 -140 -220 -140 {lab=CALB}
C {devices/lab_pin.sym} -220 -140 0 0 {name=l6 sig_type=std_logic lab=CALB}
N -320 -200 -340 -200 {lab=CAL}
N -340 -200 -340 -140 {lab=CAL}
N -340 -140 -340 -80 {lab=CAL}
N -340 -80 -320 -80 {lab=CAL}
N -400 -140 -340 -140 {lab=CAL}
T {RES inverter, 2u/1u, light load} -460 100 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 150 0 0 {name=MINVRESP model=sg13_lv_pmos spiceprefix=X w=2u l=0.13u ng=1 m=1}
C {devices/lab_pin.sym} -280 120 0 0 {name=l7 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -280 150 0 0 {name=l8 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 270 0 0 {name=MINVRESN model=sg13_lv_nmos spiceprefix=X w=1u l=0.13u ng=1 m=1}
C {devices/lab_pin.sym} -280 300 0 0 {name=l9 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -280 270 0 0 {name=l10 sig_type=std_logic lab=VSS}
N -280 180 -280 210 {lab=RESB}
N -280 210 -280 240 {lab=RESB}
N -280 210 -220 210 {lab=RESB}
C {devices/lab_pin.sym} -220 210 0 0 {name=l11 sig_type=std_logic lab=RESB}
N -320 150 -340 150 {lab=RES}
N -340 150 -340 210 {lab=RES}
N -340 210 -340 270 {lab=RES}
N -340 270 -320 270 {lab=RES}
N -400 210 -340 210 {lab=RES}
T {S_core, 16u/0.5u x4, 2 kohm at slow with margin; middle on VMID while open} -20 -160 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MCOREPORTN model=sg13_lv_nmos spiceprefix=X w=16u l=0.5u ng=4 m=1}
C {devices/lab_pin.sym} -20 0 0 1 {name=l12 sig_type=std_logic lab=CALB}
C {devices/lab_pin.sym} 20 0 0 0 {name=l13 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 0 2 0 {name=MCOREPORTP model=sg13_lv_pmos spiceprefix=X w=16u l=0.5u ng=4 m=1}
C {devices/lab_pin.sym} 120 0 0 0 {name=l14 sig_type=std_logic lab=CAL}
C {devices/lab_pin.sym} 80 0 0 0 {name=l15 sig_type=std_logic lab=VDD}
N 20 -30 50 -30 {lab=PORT}
N 50 -30 80 -30 {lab=PORT}
N 20 30 50 30 {lab=MID}
N 50 30 80 30 {lab=MID}
N 50 -30 50 -60 {lab=PORT}
N 50 30 50 60 {lab=MID}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=MCORECTN model=sg13_lv_nmos spiceprefix=X w=16u l=0.5u ng=4 m=1}
C {devices/lab_pin.sym} 180 0 0 1 {name=l16 sig_type=std_logic lab=CALB}
C {devices/lab_pin.sym} 220 0 0 0 {name=l17 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 2 0 {name=MCORECTP model=sg13_lv_pmos spiceprefix=X w=16u l=0.5u ng=4 m=1}
C {devices/lab_pin.sym} 320 0 0 0 {name=l18 sig_type=std_logic lab=CAL}
C {devices/lab_pin.sym} 280 0 0 0 {name=l19 sig_type=std_logic lab=VDD}
N 220 -30 250 -30 {lab=CT}
N 250 -30 280 -30 {lab=CT}
N 220 30 250 30 {lab=MID}
N 250 30 280 30 {lab=MID}
N 250 -30 250 -60 {lab=CT}
N 250 30 250 60 {lab=MID}
N -100 -60 50 -60 {lab=PORT}
N 250 -60 250 -100 {lab=CT}
N 50 60 150 60 {lab=MID}
N 150 60 250 60 {lab=MID}
N 150 60 150 130 {lab=MID}
C {devices/lab_wire.sym} 100 60 0 0 {name=l20 sig_type=std_logic lab=MID}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 160 0 0 {name=MTIEN model=sg13_lv_nmos spiceprefix=X w=1u l=0.5u ng=1 m=1}
C {devices/lab_pin.sym} 80 160 0 1 {name=l21 sig_type=std_logic lab=CAL}
C {devices/lab_pin.sym} 120 160 0 0 {name=l22 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 160 2 0 {name=MTIEP model=sg13_lv_pmos spiceprefix=X w=1u l=0.5u ng=1 m=1}
C {devices/lab_pin.sym} 220 160 0 0 {name=l23 sig_type=std_logic lab=CALB}
C {devices/lab_pin.sym} 180 160 0 0 {name=l24 sig_type=std_logic lab=VDD}
N 120 130 150 130 {lab=MID}
N 150 130 180 130 {lab=MID}
N 120 190 150 190 {lab=VMID}
N 150 190 180 190 {lab=VMID}
N 150 190 150 260 {lab=VMID}
T {tie, 1u/0.5u, carries only leakage} 200 200 0 0 0.25 0.25 {}
T {S_short, 1u/2u, its leakage is multiplied by 1 + k} 380 -160 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MSHORTN model=sg13_lv_nmos spiceprefix=X w=1u l=2u ng=1 m=1}
C {devices/lab_pin.sym} 380 0 0 1 {name=l25 sig_type=std_logic lab=CAL}
C {devices/lab_pin.sym} 420 0 0 0 {name=l26 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 0 2 0 {name=MSHORTP model=sg13_lv_pmos spiceprefix=X w=1u l=2u ng=1 m=1}
C {devices/lab_pin.sym} 520 0 0 0 {name=l27 sig_type=std_logic lab=CALB}
C {devices/lab_pin.sym} 480 0 0 0 {name=l28 sig_type=std_logic lab=VDD}
N 420 -30 450 -30 {lab=CT}
N 450 -30 480 -30 {lab=CT}
N 420 30 450 30 {lab=X}
N 450 30 480 30 {lab=X}
N 450 -30 450 -60 {lab=CT}
N 450 30 450 60 {lab=X}
C {devices/lab_pin.sym} 450 -60 0 0 {name=l29 sig_type=std_logic lab=CT}
N 450 60 450 100 {lab=X}
T {S_R, 4u/0.5u, a few kohm against 200 kohm} 580 -160 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MRN model=sg13_lv_nmos spiceprefix=X w=4u l=0.5u ng=1 m=1}
C {devices/lab_pin.sym} 580 0 0 1 {name=l30 sig_type=std_logic lab=CAL}
C {devices/lab_pin.sym} 620 0 0 0 {name=l31 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 0 2 0 {name=MRP model=sg13_lv_pmos spiceprefix=X w=4u l=0.5u ng=1 m=1}
C {devices/lab_pin.sym} 720 0 0 0 {name=l32 sig_type=std_logic lab=CALB}
C {devices/lab_pin.sym} 680 0 0 0 {name=l33 sig_type=std_logic lab=VDD}
N 620 -30 650 -30 {lab=O1}
N 650 -30 680 -30 {lab=O1}
N 620 30 650 30 {lab=X}
N 650 30 680 30 {lab=X}
N 650 -30 650 -60 {lab=O1}
N 650 30 650 60 {lab=X}
N 650 -60 650 -100 {lab=O1}
C {devices/lab_pin.sym} 650 60 0 0 {name=l34 sig_type=std_logic lab=X}
T {S_out, 30u/0.5u x10, 1 kohm at slow for both halves; middle on VMID while open} 780 -200 0 0 0.25 0.25 {}
T {(a plain gate leaks about 64 nA into OUT at fast with the port at VSS in calibration)} 780 -180 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MOUTPORTN model=sg13_lv_nmos spiceprefix=X w=30u l=0.5u ng=10 m=1}
C {devices/lab_pin.sym} 780 0 0 1 {name=l35 sig_type=std_logic lab=CALB}
C {devices/lab_pin.sym} 820 0 0 0 {name=l36 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 2 0 {name=MOUTPORTP model=sg13_lv_pmos spiceprefix=X w=30u l=0.5u ng=10 m=1}
C {devices/lab_pin.sym} 920 0 0 0 {name=l37 sig_type=std_logic lab=CAL}
C {devices/lab_pin.sym} 880 0 0 0 {name=l38 sig_type=std_logic lab=VDD}
N 820 -30 850 -30 {lab=PORT}
N 850 -30 880 -30 {lab=PORT}
N 820 30 850 30 {lab=OUTMID}
N 850 30 880 30 {lab=OUTMID}
N 850 -30 850 -60 {lab=PORT}
N 850 30 850 60 {lab=OUTMID}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=MOUTN model=sg13_lv_nmos spiceprefix=X w=30u l=0.5u ng=10 m=1}
C {devices/lab_pin.sym} 980 0 0 1 {name=l39 sig_type=std_logic lab=CALB}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l40 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 0 2 0 {name=MOUTP model=sg13_lv_pmos spiceprefix=X w=30u l=0.5u ng=10 m=1}
C {devices/lab_pin.sym} 1120 0 0 0 {name=l41 sig_type=std_logic lab=CAL}
C {devices/lab_pin.sym} 1080 0 0 0 {name=l42 sig_type=std_logic lab=VDD}
N 1020 -30 1050 -30 {lab=OUT}
N 1050 -30 1080 -30 {lab=OUT}
N 1020 30 1050 30 {lab=OUTMID}
N 1050 30 1080 30 {lab=OUTMID}
N 1050 -30 1050 -60 {lab=OUT}
N 1050 30 1050 60 {lab=OUTMID}
C {devices/lab_pin.sym} 850 -60 0 0 {name=l43 sig_type=std_logic lab=PORT}
N 1050 -60 1050 -100 {lab=OUT}
N 850 60 950 60 {lab=OUTMID}
N 950 60 1050 60 {lab=OUTMID}
N 950 60 950 130 {lab=OUTMID}
C {devices/lab_wire.sym} 900 60 0 0 {name=l44 sig_type=std_logic lab=OUTMID}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 160 0 0 {name=MOUTTIEN model=sg13_lv_nmos spiceprefix=X w=1u l=0.5u ng=1 m=1}
C {devices/lab_pin.sym} 880 160 0 1 {name=l45 sig_type=std_logic lab=CAL}
C {devices/lab_pin.sym} 920 160 0 0 {name=l46 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 160 2 0 {name=MOUTTIEP model=sg13_lv_pmos spiceprefix=X w=1u l=0.5u ng=1 m=1}
C {devices/lab_pin.sym} 1020 160 0 0 {name=l47 sig_type=std_logic lab=CALB}
C {devices/lab_pin.sym} 980 160 0 0 {name=l48 sig_type=std_logic lab=VDD}
N 920 130 950 130 {lab=OUTMID}
N 950 130 980 130 {lab=OUTMID}
N 920 190 950 190 {lab=VMID}
N 950 190 980 190 {lab=VMID}
N 950 190 950 230 {lab=VMID}
C {devices/lab_pin.sym} 950 230 0 0 {name=l49 sig_type=std_logic lab=VMID}
T {tie, 1u/0.5u, carries only leakage} 1000 200 0 0 0.25 0.25 {}
T {S_sense, 4u/0.5u} 1180 -160 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MSENSEN model=sg13_lv_nmos spiceprefix=X w=4u l=0.5u ng=1 m=1}
C {devices/lab_pin.sym} 1180 0 0 1 {name=l50 sig_type=std_logic lab=CAL}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l51 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 0 2 0 {name=MSENSEP model=sg13_lv_pmos spiceprefix=X w=4u l=0.5u ng=1 m=1}
C {devices/lab_pin.sym} 1320 0 0 0 {name=l52 sig_type=std_logic lab=CALB}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l53 sig_type=std_logic lab=VDD}
N 1220 -30 1250 -30 {lab=OUT}
N 1250 -30 1280 -30 {lab=OUT}
N 1220 30 1250 30 {lab=SENSE}
N 1250 30 1280 30 {lab=SENSE}
N 1250 -30 1250 -60 {lab=OUT}
N 1250 30 1250 60 {lab=SENSE}
C {devices/lab_pin.sym} 1250 -60 0 0 {name=l54 sig_type=std_logic lab=OUT}
N 1250 60 1250 100 {lab=SENSE}
T {S_reset, 6u/0.5u x2, 2 pF in 4 cycles at slow} 1380 -160 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 0 0 0 {name=MRESETN model=sg13_lv_nmos spiceprefix=X w=6u l=0.5u ng=2 m=1}
C {devices/lab_pin.sym} 1380 0 0 1 {name=l55 sig_type=std_logic lab=RES}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l56 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 0 2 0 {name=MRESETP model=sg13_lv_pmos spiceprefix=X w=6u l=0.5u ng=2 m=1}
C {devices/lab_pin.sym} 1520 0 0 0 {name=l57 sig_type=std_logic lab=RESB}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l58 sig_type=std_logic lab=VDD}
N 1420 -30 1450 -30 {lab=SENSE}
N 1450 -30 1480 -30 {lab=SENSE}
N 1420 30 1450 30 {lab=VRST}
N 1450 30 1480 30 {lab=VRST}
N 1450 -30 1450 -60 {lab=SENSE}
N 1450 30 1450 60 {lab=VRST}
C {devices/lab_pin.sym} 1450 -60 0 0 {name=l59 sig_type=std_logic lab=SENSE}
T {S_ref, equal to S_reset} 1580 -160 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=MREFN model=sg13_lv_nmos spiceprefix=X w=6u l=0.5u ng=2 m=1}
C {devices/lab_pin.sym} 1580 0 0 1 {name=l60 sig_type=std_logic lab=RES}
C {devices/lab_pin.sym} 1620 0 0 0 {name=l61 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 0 2 0 {name=MREFP model=sg13_lv_pmos spiceprefix=X w=6u l=0.5u ng=2 m=1}
C {devices/lab_pin.sym} 1720 0 0 0 {name=l62 sig_type=std_logic lab=RESB}
C {devices/lab_pin.sym} 1680 0 0 0 {name=l63 sig_type=std_logic lab=VDD}
N 1620 -30 1650 -30 {lab=REF}
N 1650 -30 1680 -30 {lab=REF}
N 1620 30 1650 30 {lab=VRST}
N 1650 30 1680 30 {lab=VRST}
N 1650 -30 1650 -60 {lab=REF}
N 1650 30 1650 60 {lab=VRST}
N 1650 -60 1650 -100 {lab=REF}
N 1450 60 1450 260 {lab=VRST}
N 1450 260 1500 260 {lab=VRST}
N 1500 260 1650 260 {lab=VRST}
N 1650 60 1650 260 {lab=VRST}
