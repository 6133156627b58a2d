v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {comp: StrongARM comparator, buffers and a NAND set-reset latch} -120 -480 0 0 0.5 0.5 {}
T {precharge, 1u/0.13u} 40 -340 0 0 0.25 0.25 {}
T {latch, 2u/0.3u and 4u/0.3u, long for matching} 240 -340 0 0 0.25 0.25 {}
T {input pair, 12u/0.5u x2, area for 10 mV 3 sigma} 240 90 0 0 0.25 0.25 {}
T {clocked tail, 4u/0.13u x2} 420 240 0 0 0.25 0.25 {}
T {buffers; 0.3u/0.5u PMOS for a low threshold, isolates XA and XB from the latch} 840 -340 0 0 0.25 0.25 {}
T {set-reset latch of two NAND gates, 1u/0.13u} 1180 -340 0 0 0.25 0.25 {}
C {devices/iopin.sym} -120 -400 0 0 {name=p0 lab=VDD}
C {devices/iopin.sym} -120 400 0 0 {name=p1 lab=VSS}
C {devices/ipin.sym} 100 50 0 0 {name=p2 lab=INP}
C {devices/ipin.sym} 500 50 0 0 {name=p3 lab=INN}
C {devices/ipin.sym} 300 200 0 0 {name=p4 lab=CLK}
C {devices/opin.sym} 1440 -190 0 0 {name=p5 lab=OUT}
N -120 -400 120 -400 {lab=VDD}
N 120 -400 220 -400 {lab=VDD}
N 220 -400 620 -400 {lab=VDD}
N 620 -400 720 -400 {lab=VDD}
N -120 400 400 400 {lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -250 0 0 {name=S1 model=sg13_lv_pmos spiceprefix=X w=1u l=0.13u ng=1 m=1}
C {devices/lab_pin.sym} 80 -250 0 1 {name=l0 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 120 -250 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -250 0 0 {name=M5 model=sg13_lv_pmos spiceprefix=X w=2u l=0.3u ng=1 m=1}
C {devices/lab_pin.sym} 180 -250 0 1 {name=l2 sig_type=std_logic lab=XB}
C {devices/lab_pin.sym} 220 -250 0 0 {name=l3 sig_type=std_logic lab=VDD}
N 120 -400 120 -280 {lab=VDD}
N 220 -400 220 -280 {lab=VDD}
N 120 -220 120 -180 {lab=XA}
N 120 -180 220 -180 {lab=XA}
N 220 -220 220 -180 {lab=XA}
N 220 -180 220 -130 {lab=XA}
C {devices/lab_wire.sym} 170 -180 0 0 {name=l4 sig_type=std_logic lab=XA}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -100 0 0 {name=M3 model=sg13_lv_nmos spiceprefix=X w=4u l=0.3u ng=1 m=1}
C {devices/lab_pin.sym} 180 -100 0 1 {name=l5 sig_type=std_logic lab=XB}
C {devices/lab_pin.sym} 220 -100 0 0 {name=l6 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -50 0 0 {name=S3 model=sg13_lv_pmos spiceprefix=X w=1u l=0.13u ng=1 m=1}
C {devices/lab_pin.sym} 80 -50 0 1 {name=l7 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 120 -50 0 0 {name=l8 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 120 -80 0 0 {name=l9 sig_type=std_logic lab=VDD}
N 220 -70 220 -20 {lab=P}
N 220 -20 220 20 {lab=P}
N 120 -20 220 -20 {lab=P}
C {devices/lab_wire.sym} 170 -20 0 0 {name=l10 sig_type=std_logic lab=P}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 50 0 0 {name=M1 model=sg13_lv_nmos spiceprefix=X w=12u l=0.5u ng=2 m=1}
C {devices/lab_pin.sym} 220 50 0 0 {name=l11 sig_type=std_logic lab=VSS}
N 100 50 180 50 {lab=INP}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -250 0 0 {name=M6 model=sg13_lv_pmos spiceprefix=X w=2u l=0.3u ng=1 m=1}
C {devices/lab_pin.sym} 580 -250 0 1 {name=l12 sig_type=std_logic lab=XA}
C {devices/lab_pin.sym} 620 -250 0 0 {name=l13 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -250 0 0 {name=S2 model=sg13_lv_pmos spiceprefix=X w=1u l=0.13u ng=1 m=1}
C {devices/lab_pin.sym} 680 -250 0 1 {name=l14 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 720 -250 0 0 {name=l15 sig_type=std_logic lab=VDD}
N 620 -400 620 -280 {lab=VDD}
N 720 -400 720 -280 {lab=VDD}
N 720 -220 720 -180 {lab=XB}
N 620 -180 720 -180 {lab=XB}
N 620 -220 620 -180 {lab=XB}
N 620 -180 620 -130 {lab=XB}
C {devices/lab_wire.sym} 670 -180 0 0 {name=l16 sig_type=std_logic lab=XB}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -100 0 0 {name=M4 model=sg13_lv_nmos spiceprefix=X w=4u l=0.3u ng=1 m=1}
C {devices/lab_pin.sym} 580 -100 0 1 {name=l17 sig_type=std_logic lab=XA}
C {devices/lab_pin.sym} 620 -100 0 0 {name=l18 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -50 0 0 {name=S4 model=sg13_lv_pmos spiceprefix=X w=1u l=0.13u ng=1 m=1}
C {devices/lab_pin.sym} 680 -50 0 1 {name=l19 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 720 -50 0 0 {name=l20 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 720 -80 0 0 {name=l21 sig_type=std_logic lab=VDD}
N 620 -70 620 -20 {lab=Q}
N 620 -20 620 20 {lab=Q}
N 620 -20 720 -20 {lab=Q}
C {devices/lab_wire.sym} 670 -20 0 0 {name=l22 sig_type=std_logic lab=Q}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 50 0 0 {name=M2 model=sg13_lv_nmos spiceprefix=X w=12u l=0.5u ng=2 m=1}
C {devices/lab_pin.sym} 620 50 0 0 {name=l23 sig_type=std_logic lab=VSS}
N 500 50 580 50 {lab=INN}
N 220 80 220 120 {lab=TAIL}
N 220 120 400 120 {lab=TAIL}
N 400 120 620 120 {lab=TAIL}
N 620 80 620 120 {lab=TAIL}
N 400 120 400 170 {lab=TAIL}
C {devices/lab_wire.sym} 310 120 0 0 {name=l24 sig_type=std_logic lab=TAIL}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 200 0 0 {name=M0 model=sg13_lv_nmos spiceprefix=X w=4u l=0.13u ng=2 m=1}
C {devices/lab_pin.sym} 400 200 0 0 {name=l25 sig_type=std_logic lab=VSS}
N 300 200 360 200 {lab=CLK}
N 400 230 400 400 {lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -250 0 0 {name=IA1 model=sg13_lv_pmos spiceprefix=X w=0.3u l=0.5u ng=1 m=1}
C {devices/lab_pin.sym} 920 -280 0 0 {name=l26 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 920 -250 0 0 {name=l27 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -130 0 0 {name=IA2 model=sg13_lv_nmos spiceprefix=X w=1u l=0.13u ng=1 m=1}
C {devices/lab_pin.sym} 920 -100 0 0 {name=l28 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 920 -130 0 0 {name=l29 sig_type=std_logic lab=VSS}
N 920 -220 920 -190 {lab=YA}
N 920 -190 920 -160 {lab=YA}
N 880 -250 860 -250 {lab=XA}
N 860 -250 860 -190 {lab=XA}
N 860 -190 860 -130 {lab=XA}
N 860 -130 880 -130 {lab=XA}
N 840 -190 860 -190 {lab=XA}
C {devices/lab_pin.sym} 840 -190 0 1 {name=l30 sig_type=std_logic lab=XA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 -250 0 0 {name=JA1 model=sg13_lv_pmos spiceprefix=X w=1u l=0.13u ng=1 m=1}
C {devices/lab_pin.sym} 1060 -280 0 0 {name=l31 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1060 -250 0 0 {name=l32 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 -130 0 0 {name=JA2 model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u ng=1 m=1}
C {devices/lab_pin.sym} 1060 -100 0 0 {name=l33 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1060 -130 0 0 {name=l34 sig_type=std_logic lab=VSS}
N 920 -190 1000 -190 {lab=YA}
N 1020 -250 1000 -250 {lab=YA}
N 1000 -250 1000 -190 {lab=YA}
N 1000 -190 1000 -130 {lab=YA}
N 1000 -130 1020 -130 {lab=YA}
C {devices/lab_wire.sym} 960 -190 0 0 {name=l35 sig_type=std_logic lab=YA}
N 1060 -220 1060 -190 {lab=ZA}
N 1060 -190 1060 -160 {lab=ZA}
N 1060 -190 1160 -190 {lab=ZA}
C {devices/lab_wire.sym} 1110 -190 0 0 {name=l36 sig_type=std_logic lab=ZA}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 100 0 0 {name=IB1 model=sg13_lv_pmos spiceprefix=X w=0.3u l=0.5u ng=1 m=1}
C {devices/lab_pin.sym} 920 70 0 0 {name=l37 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 920 100 0 0 {name=l38 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 220 0 0 {name=IB2 model=sg13_lv_nmos spiceprefix=X w=1u l=0.13u ng=1 m=1}
C {devices/lab_pin.sym} 920 250 0 0 {name=l39 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 920 220 0 0 {name=l40 sig_type=std_logic lab=VSS}
N 920 130 920 160 {lab=YB}
N 920 160 920 190 {lab=YB}
N 880 100 860 100 {lab=XB}
N 860 100 860 160 {lab=XB}
N 860 160 860 220 {lab=XB}
N 860 220 880 220 {lab=XB}
N 840 160 860 160 {lab=XB}
C {devices/lab_pin.sym} 840 160 0 1 {name=l41 sig_type=std_logic lab=XB}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 100 0 0 {name=JB1 model=sg13_lv_pmos spiceprefix=X w=1u l=0.13u ng=1 m=1}
C {devices/lab_pin.sym} 1060 70 0 0 {name=l42 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1060 100 0 0 {name=l43 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 220 0 0 {name=JB2 model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u ng=1 m=1}
C {devices/lab_pin.sym} 1060 250 0 0 {name=l44 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1060 220 0 0 {name=l45 sig_type=std_logic lab=VSS}
N 920 160 1000 160 {lab=YB}
N 1020 100 1000 100 {lab=YB}
N 1000 100 1000 160 {lab=YB}
N 1000 160 1000 220 {lab=YB}
N 1000 220 1020 220 {lab=YB}
C {devices/lab_wire.sym} 960 160 0 0 {name=l46 sig_type=std_logic lab=YB}
N 1060 130 1060 160 {lab=ZB}
N 1060 160 1060 190 {lab=ZB}
N 1060 160 1160 160 {lab=ZB}
C {devices/lab_wire.sym} 1110 160 0 0 {name=l47 sig_type=std_logic lab=ZB}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -250 0 0 {name=MPA1 model=sg13_lv_pmos spiceprefix=X w=1u l=0.13u ng=1 m=1}
C {devices/lab_pin.sym} 1220 -280 0 0 {name=l48 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1220 -250 0 0 {name=l49 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 -250 0 0 {name=MPA2 model=sg13_lv_pmos spiceprefix=X w=1u l=0.13u ng=1 m=1}
C {devices/lab_pin.sym} 1340 -280 0 0 {name=l50 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1340 -250 0 0 {name=l51 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1300 -250 0 1 {name=l52 sig_type=std_logic lab=OUTB}
N 1220 -220 1220 -190 {lab=OUT}
N 1220 -190 1340 -190 {lab=OUT}
N 1340 -220 1340 -190 {lab=OUT}
N 1340 -190 1440 -190 {lab=OUT}
N 1220 -190 1220 -160 {lab=OUT}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -130 0 0 {name=MNA1 model=sg13_lv_nmos spiceprefix=X w=1u l=0.13u ng=1 m=1}
C {devices/lab_pin.sym} 1220 -130 0 0 {name=l53 sig_type=std_logic lab=VSS}
N 1220 -100 1220 -70 {lab=NA}
C {devices/lab_wire.sym} 1220 -85 0 0 {name=l54 sig_type=std_logic lab=NA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -40 0 0 {name=MNA2 model=sg13_lv_nmos spiceprefix=X w=1u l=0.13u ng=1 m=1}
C {devices/lab_pin.sym} 1220 -40 0 0 {name=l55 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 -10 0 0 {name=l56 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1180 -40 0 1 {name=l57 sig_type=std_logic lab=OUTB}
N 1160 -190 1160 -250 {lab=ZA}
N 1160 -250 1180 -250 {lab=ZA}
N 1160 -190 1160 -130 {lab=ZA}
N 1160 -130 1180 -130 {lab=ZA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 100 0 0 {name=MPB1 model=sg13_lv_pmos spiceprefix=X w=1u l=0.13u ng=1 m=1}
C {devices/lab_pin.sym} 1220 70 0 0 {name=l58 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1220 100 0 0 {name=l59 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 100 0 0 {name=MPB2 model=sg13_lv_pmos spiceprefix=X w=1u l=0.13u ng=1 m=1}
C {devices/lab_pin.sym} 1340 70 0 0 {name=l60 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1340 100 0 0 {name=l61 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1300 100 0 1 {name=l62 sig_type=std_logic lab=OUT}
N 1220 130 1220 160 {lab=OUTB}
N 1220 160 1340 160 {lab=OUTB}
N 1340 130 1340 160 {lab=OUTB}
N 1220 160 1220 190 {lab=OUTB}
C {devices/lab_wire.sym} 1280 160 0 0 {name=l63 sig_type=std_logic lab=OUTB}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 220 0 0 {name=MNB1 model=sg13_lv_nmos spiceprefix=X w=1u l=0.13u ng=1 m=1}
C {devices/lab_pin.sym} 1220 220 0 0 {name=l64 sig_type=std_logic lab=VSS}
N 1220 250 1220 280 {lab=NB}
C {devices/lab_wire.sym} 1220 265 0 0 {name=l65 sig_type=std_logic lab=NB}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 310 0 0 {name=MNB2 model=sg13_lv_nmos spiceprefix=X w=1u l=0.13u ng=1 m=1}
C {devices/lab_pin.sym} 1220 310 0 0 {name=l66 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 340 0 0 {name=l67 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1180 310 0 1 {name=l68 sig_type=std_logic lab=OUT}
N 1160 160 1160 100 {lab=ZB}
N 1160 100 1180 100 {lab=ZB}
N 1160 160 1160 220 {lab=ZB}
N 1160 220 1180 220 {lab=ZB}
