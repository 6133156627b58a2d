v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ota1: two-stage Miller OTA, unity-gain stable} -120 -320 0 0 0.5 0.5 {}
T {bias diode, stacked like the mirrors} -200 400 0 0 0.25 0.25 {}
T {MB1, MB2 8u/4u x2 each} -200 420 0 0 0.25 0.25 {}
T {tail, 1.5 times the diode, 15 uA} 330 400 0 0 0.25 0.25 {}
T {MT1, MT2 12u/4u x3 each} 330 420 0 0 0.25 0.25 {}
T {output sink, 6 times the diode, 60 uA} 800 400 0 0 0.25 0.25 {}
T {MS1, MS2 48u/4u x12 each} 800 420 0 0 0.25 0.25 {}
T {input pair, short for a high fT} 160 -20 0 0 0.25 0.25 {}
T {M1A/B, M2A/B 20u/0.75u x4 each} 160 0 0 0 0.25 0.25 {}
T {mirror, 4u/0.5u} 340 -270 0 0 0.25 0.25 {}
T {second stage, 8x the mirror, 60 uA} 950 -170 0 0 0.25 0.25 {}
T {M6 32u/0.5u x8} 950 -150 0 0 0.25 0.25 {}
T {nulling resistor, rppd for a steady zero} 740 -20 0 0 0.25 0.25 {}
T {Miller capacitor, 0.59 pF} 740 90 0 0 0.25 0.25 {}
C {devices/iopin.sym} -120 -200 0 0 {name=p0 lab=VDD}
C {devices/iopin.sym} -120 340 0 0 {name=p1 lab=VSS}
C {devices/ipin.sym} -120 120 0 0 {name=p2 lab=IB}
C {devices/ipin.sym} 460 40 0 0 {name=p3 lab=INP}
C {devices/ipin.sym} 160 40 0 0 {name=p4 lab=INN}
C {devices/opin.sym} 1000 130 0 0 {name=p5 lab=OUT}
N -120 -200 320 -200 {lab=VDD}
N 320 -200 560 -200 {lab=VDD}
N 560 -200 920 -200 {lab=VDD}
N 320 -200 320 -170 {lab=VDD}
N 560 -200 560 -170 {lab=VDD}
N 920 -200 920 -170 {lab=VDD}
N -120 340 20 340 {lab=VSS}
N 20 340 440 340 {lab=VSS}
N 440 340 920 340 {lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -140 0 0 {name=M3 model=sg13_lv_pmos spiceprefix=X w=4u l=0.5u ng=1 m=1}
C {devices/lab_pin.sym} 320 -140 0 0 {name=l0 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 540 -140 0 0 {name=M4 model=sg13_lv_pmos spiceprefix=X w=4u l=0.5u ng=1 m=1}
C {devices/lab_pin.sym} 560 -140 0 0 {name=l1 sig_type=std_logic lab=VDD}
N 320 -110 320 -80 {lab=ND}
N 320 -80 320 -30 {lab=ND}
N 280 -140 280 -80 {lab=ND}
N 280 -80 320 -80 {lab=ND}
N 320 -80 500 -80 {lab=ND}
N 500 -80 500 -140 {lab=ND}
N 500 -140 520 -140 {lab=ND}
C {devices/lab_wire.sym} 420 -80 0 0 {name=l2 sig_type=std_logic lab=ND}
N 560 -110 560 -70 {lab=N1}
N 560 -70 560 -30 {lab=N1}
N 560 -70 720 -70 {lab=N1}
N 720 -70 720 -30 {lab=N1}
N 720 -70 860 -70 {lab=N1}
N 860 -70 860 -140 {lab=N1}
N 860 -140 880 -140 {lab=N1}
C {devices/lab_wire.sym} 640 -70 0 0 {name=l3 sig_type=std_logic lab=N1}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=M2A model=sg13_lv_nmos spiceprefix=X w=20u l=0.75u ng=4 m=1}
C {devices/lab_pin.sym} 320 0 0 0 {name=l4 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 80 0 0 {name=M2B model=sg13_lv_nmos spiceprefix=X w=20u l=0.75u ng=4 m=1}
C {devices/lab_pin.sym} 320 80 0 0 {name=l5 sig_type=std_logic lab=VSS}
N 320 30 320 50 {lab=NN}
C {devices/lab_wire.sym} 320 40 0 0 {name=l6 sig_type=std_logic lab=NN}
N 260 0 280 0 {lab=INN}
N 260 80 280 80 {lab=INN}
N 260 0 260 40 {lab=INN}
N 260 40 260 80 {lab=INN}
N 160 40 260 40 {lab=INN}
C {sg13g2_pr/sg13_lv_nmos.sym} 540 0 0 0 {name=M1A model=sg13_lv_nmos spiceprefix=X w=20u l=0.75u ng=4 m=1}
C {devices/lab_pin.sym} 560 0 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 540 80 0 0 {name=M1B model=sg13_lv_nmos spiceprefix=X w=20u l=0.75u ng=4 m=1}
C {devices/lab_pin.sym} 560 80 0 0 {name=l8 sig_type=std_logic lab=VSS}
N 560 30 560 50 {lab=NP}
C {devices/lab_wire.sym} 560 40 0 0 {name=l9 sig_type=std_logic lab=NP}
N 500 0 520 0 {lab=INP}
N 500 80 520 80 {lab=INP}
N 500 0 500 40 {lab=INP}
N 500 40 500 80 {lab=INP}
N 460 40 500 40 {lab=INP}
N 320 110 320 130 {lab=TAIL}
N 320 130 440 130 {lab=TAIL}
N 440 130 560 130 {lab=TAIL}
N 560 110 560 130 {lab=TAIL}
N 440 130 440 150 {lab=TAIL}
C {devices/lab_wire.sym} 380 130 0 0 {name=l10 sig_type=std_logic lab=TAIL}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 180 0 0 {name=MT1 model=sg13_lv_nmos spiceprefix=X w=12u l=4u ng=3 m=1}
C {devices/lab_pin.sym} 400 180 0 1 {name=l11 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 440 180 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 260 0 0 {name=MT2 model=sg13_lv_nmos spiceprefix=X w=12u l=4u ng=3 m=1}
C {devices/lab_pin.sym} 400 260 0 1 {name=l13 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 440 260 0 0 {name=l14 sig_type=std_logic lab=VSS}
N 440 210 440 230 {lab=NT}
C {devices/lab_wire.sym} 440 220 0 0 {name=l15 sig_type=std_logic lab=NT}
N 440 290 440 340 {lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 180 0 0 {name=MB1 model=sg13_lv_nmos spiceprefix=X w=8u l=4u ng=2 m=1}
C {devices/lab_pin.sym} 20 180 0 0 {name=l16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 260 0 0 {name=MB2 model=sg13_lv_nmos spiceprefix=X w=8u l=4u ng=2 m=1}
C {devices/lab_pin.sym} 20 260 0 0 {name=l17 sig_type=std_logic lab=VSS}
N -120 120 -40 120 {lab=IB}
N -40 120 20 120 {lab=IB}
N 20 120 20 150 {lab=IB}
N -40 120 -40 180 {lab=IB}
N -40 180 -40 260 {lab=IB}
N -40 180 -20 180 {lab=IB}
N -40 260 -20 260 {lab=IB}
N 20 210 20 230 {lab=NB}
C {devices/lab_wire.sym} 20 220 0 0 {name=l18 sig_type=std_logic lab=NB}
N 20 290 20 340 {lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -140 0 0 {name=M6 model=sg13_lv_pmos spiceprefix=X w=32u l=0.5u ng=8 m=1}
C {devices/lab_pin.sym} 920 -140 0 0 {name=l19 sig_type=std_logic lab=VDD}
N 920 -110 920 130 {lab=OUT}
N 920 130 920 150 {lab=OUT}
N 920 130 1000 130 {lab=OUT}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 180 0 0 {name=MS1 model=sg13_lv_nmos spiceprefix=X w=48u l=4u ng=12 m=1}
C {devices/lab_pin.sym} 880 180 0 1 {name=l20 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 920 180 0 0 {name=l21 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 260 0 0 {name=MS2 model=sg13_lv_nmos spiceprefix=X w=48u l=4u ng=12 m=1}
C {devices/lab_pin.sym} 880 260 0 1 {name=l22 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 920 260 0 0 {name=l23 sig_type=std_logic lab=VSS}
N 920 210 920 230 {lab=NS}
C {devices/lab_wire.sym} 920 220 0 0 {name=l24 sig_type=std_logic lab=NS}
N 920 290 920 340 {lab=VSS}
C {sg13g2_pr/rppd.sym} 720 0 0 0 {name=RZ model=rppd spiceprefix=X w=1u l=18.5u body=VSS m=1 b=0}
C {sg13g2_pr/cap_cmim.sym} 720 100 0 0 {name=CC model=cap_cmim spiceprefix=X w=19.75u l=19.75u m=1}
N 720 30 720 70 {lab=NZ}
C {devices/lab_wire.sym} 720 50 0 0 {name=l25 sig_type=std_logic lab=NZ}
N 720 130 920 130 {lab=OUT}
