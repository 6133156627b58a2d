v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vmid: mid-supply for the switches, VRST for the resets, quiet reference for X} -120 -480 0 0 0.5 0.5 {}
T {divider, 8 units of 50 kohm, 1u/35u, 0.4 us with CQUIET} -220 -440 0 0 0.25 0.25 {}
T {bias diode, 10 uA, 4u/2u} 240 200 0 0 0.25 0.25 {}
T {VMID pair, 16u/2u, large for offset} 330 -110 0 0 0.25 0.25 {}
T {mirror, 4u/4u} 330 -330 0 0 0.25 0.25 {}
T {VMID tail, 4 uA, 1.6u/2u} 440 40 0 0 0.25 0.25 {}
T {2 pF, keeps VMID quiet} 640 -110 0 0 0.25 0.25 {}
T {VRST pair, 16u/2u, follows VMID} 830 -110 0 0 0.25 0.25 {}
T {mirror, 4u/4u} 830 -330 0 0 0.25 0.25 {}
T {VRST tail, 10 uA for slew, 4u/2u} 940 40 0 0 0.25 0.25 {}
C {devices/iopin.sym} -120 -400 0 0 {name=p0 lab=VDD}
C {devices/iopin.sym} -120 340 0 0 {name=p1 lab=VSS}
C {devices/ipin.sym} 160 140 0 0 {name=p2 lab=IB}
C {devices/ipin.sym} 1240 -200 0 0 {name=p3 lab=DONE}
C {devices/opin.sym} 1860 -60 0 0 {name=p4 lab=QUIET}
C {devices/opin.sym} 680 -180 0 0 {name=p5 lab=VMID}
C {devices/opin.sym} 1120 -180 0 0 {name=p6 lab=VRST}
N -120 -400 0 -400 {lab=VDD}
N 0 -400 320 -400 {lab=VDD}
N 320 -400 520 -400 {lab=VDD}
N 520 -400 820 -400 {lab=VDD}
N 820 -400 1020 -400 {lab=VDD}
N -120 340 0 340 {lab=VSS}
N 0 340 100 340 {lab=VSS}
N 100 340 220 340 {lab=VSS}
N 220 340 420 340 {lab=VSS}
N 420 340 620 340 {lab=VSS}
N 620 340 920 340 {lab=VSS}
C {sg13g2_pr/rhigh.sym} 0 -330 0 0 {name=RTOP1 model=rhigh spiceprefix=X w=1u l=35u body=VSS m=1 b=0}
C {sg13g2_pr/rhigh.sym} 0 -250 0 0 {name=RTOP2 model=rhigh spiceprefix=X w=1u l=35u body=VSS m=1 b=0}
C {sg13g2_pr/rhigh.sym} 0 -170 0 0 {name=RTOP3 model=rhigh spiceprefix=X w=1u l=35u body=VSS m=1 b=0}
C {sg13g2_pr/rhigh.sym} 0 -90 0 0 {name=RTOP4 model=rhigh spiceprefix=X w=1u l=35u body=VSS m=1 b=0}
C {sg13g2_pr/rhigh.sym} 0 0 0 0 {name=RBOT1 model=rhigh spiceprefix=X w=1u l=35u body=VSS m=1 b=0}
C {sg13g2_pr/rhigh.sym} 0 80 0 0 {name=RBOT2 model=rhigh spiceprefix=X w=1u l=35u body=VSS m=1 b=0}
C {sg13g2_pr/rhigh.sym} 0 160 0 0 {name=RBOT3 model=rhigh spiceprefix=X w=1u l=35u body=VSS m=1 b=0}
C {sg13g2_pr/rhigh.sym} 0 240 0 0 {name=RBOT4 model=rhigh spiceprefix=X w=1u l=35u body=VSS m=1 b=0}
N 0 -400 0 -360 {lab=VDD}
N 0 -300 0 -280 {lab=DT1}
C {devices/lab_wire.sym} 0 -290 0 0 {name=l0 sig_type=std_logic lab=DT1}
N 0 -220 0 -200 {lab=DT2}
C {devices/lab_wire.sym} 0 -210 0 0 {name=l1 sig_type=std_logic lab=DT2}
N 0 -140 0 -120 {lab=DT3}
C {devices/lab_wire.sym} 0 -130 0 0 {name=l2 sig_type=std_logic lab=DT3}
N 0 -60 0 -40 {lab=DIV}
N 0 -40 0 -30 {lab=DIV}
N 0 30 0 50 {lab=DB1}
C {devices/lab_wire.sym} 0 40 0 0 {name=l3 sig_type=std_logic lab=DB1}
N 0 110 0 130 {lab=DB2}
C {devices/lab_wire.sym} 0 120 0 0 {name=l4 sig_type=std_logic lab=DB2}
N 0 190 0 210 {lab=DB3}
C {devices/lab_wire.sym} 0 200 0 0 {name=l5 sig_type=std_logic lab=DB3}
N 0 270 0 340 {lab=VSS}
N 0 -40 100 -40 {lab=DIV}
N 100 -40 260 -40 {lab=DIV}
N 260 -40 260 -100 {lab=DIV}
N 260 -100 280 -100 {lab=DIV}
C {devices/lab_wire.sym} 180 -40 0 0 {name=l6 sig_type=std_logic lab=DIV}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 200 0 0 {name=MNREF model=sg13_lv_nmos spiceprefix=X w=4u l=2u ng=1 m=1}
C {devices/lab_pin.sym} 220 200 0 0 {name=l7 sig_type=std_logic lab=VSS}
N 160 140 220 140 {lab=IB}
N 220 140 220 170 {lab=IB}
N 160 140 160 200 {lab=IB}
N 160 200 180 200 {lab=IB}
N 220 230 220 340 {lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -250 0 0 {name=MPDM model=sg13_lv_pmos spiceprefix=X w=4u l=4u ng=1 m=1}
C {devices/lab_pin.sym} 320 -250 0 0 {name=l8 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -250 0 0 {name=MPOM model=sg13_lv_pmos spiceprefix=X w=4u l=4u ng=1 m=1}
C {devices/lab_pin.sym} 520 -250 0 0 {name=l9 sig_type=std_logic lab=VDD}
N 320 -400 320 -280 {lab=VDD}
N 520 -400 520 -280 {lab=VDD}
N 320 -220 320 -180 {lab=DM}
N 320 -180 320 -130 {lab=DM}
N 280 -250 280 -180 {lab=DM}
N 280 -180 320 -180 {lab=DM}
N 320 -180 460 -180 {lab=DM}
N 460 -180 460 -250 {lab=DM}
N 460 -250 480 -250 {lab=DM}
C {devices/lab_wire.sym} 400 -180 0 0 {name=l10 sig_type=std_logic lab=DM}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -100 0 0 {name=MNINM model=sg13_lv_nmos spiceprefix=X w=16u l=2u ng=1 m=1}
C {devices/lab_pin.sym} 320 -100 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -100 0 0 {name=MNFBM model=sg13_lv_nmos spiceprefix=X w=16u l=2u ng=1 m=1}
C {devices/lab_pin.sym} 520 -100 0 0 {name=l12 sig_type=std_logic lab=VSS}
N 520 -220 520 -180 {lab=VMID}
N 520 -180 520 -150 {lab=VMID}
N 520 -150 520 -130 {lab=VMID}
N 480 -100 470 -100 {lab=VMID}
N 470 -100 470 -150 {lab=VMID}
N 470 -150 520 -150 {lab=VMID}
N 520 -180 620 -180 {lab=VMID}
N 620 -180 680 -180 {lab=VMID}
N 680 -180 740 -180 {lab=VMID}
N 320 -70 320 -60 {lab=TAILM}
N 320 -60 420 -60 {lab=TAILM}
N 420 -60 520 -60 {lab=TAILM}
N 520 -70 520 -60 {lab=TAILM}
N 420 -60 420 20 {lab=TAILM}
C {devices/lab_wire.sym} 420 -20 0 0 {name=l13 sig_type=std_logic lab=TAILM}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 50 0 0 {name=MNTAILM model=sg13_lv_nmos spiceprefix=X w=1.6u l=2u ng=1 m=1}
C {devices/lab_pin.sym} 380 50 0 1 {name=l14 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 420 50 0 0 {name=l15 sig_type=std_logic lab=VSS}
N 420 80 420 340 {lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 620 -100 0 0 {name=CVMID model=cap_cmim spiceprefix=X w=36.5u l=36.5u m=1}
N 620 -180 620 -130 {lab=VMID}
N 620 -70 620 340 {lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -250 0 0 {name=MPDR model=sg13_lv_pmos spiceprefix=X w=4u l=4u ng=1 m=1}
C {devices/lab_pin.sym} 820 -250 0 0 {name=l16 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -250 0 0 {name=MPOR model=sg13_lv_pmos spiceprefix=X w=4u l=4u ng=1 m=1}
C {devices/lab_pin.sym} 1020 -250 0 0 {name=l17 sig_type=std_logic lab=VDD}
N 820 -400 820 -280 {lab=VDD}
N 1020 -400 1020 -280 {lab=VDD}
N 820 -220 820 -180 {lab=DR}
N 820 -180 820 -130 {lab=DR}
N 780 -250 780 -180 {lab=DR}
N 780 -180 820 -180 {lab=DR}
N 820 -180 960 -180 {lab=DR}
N 960 -180 960 -250 {lab=DR}
N 960 -250 980 -250 {lab=DR}
C {devices/lab_wire.sym} 900 -180 0 0 {name=l18 sig_type=std_logic lab=DR}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -100 0 0 {name=MNINR model=sg13_lv_nmos spiceprefix=X w=16u l=2u ng=1 m=1}
C {devices/lab_pin.sym} 820 -100 0 0 {name=l19 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -100 0 0 {name=MNFBR model=sg13_lv_nmos spiceprefix=X w=16u l=2u ng=1 m=1}
C {devices/lab_pin.sym} 1020 -100 0 0 {name=l20 sig_type=std_logic lab=VSS}
N 740 -180 740 -100 {lab=VMID}
N 740 -100 780 -100 {lab=VMID}
N 1020 -220 1020 -180 {lab=VRST}
N 1020 -180 1020 -150 {lab=VRST}
N 1020 -150 1020 -130 {lab=VRST}
N 980 -100 970 -100 {lab=VRST}
N 970 -100 970 -150 {lab=VRST}
N 970 -150 1020 -150 {lab=VRST}
N 1020 -180 1120 -180 {lab=VRST}
N 820 -70 820 -60 {lab=TAILR}
N 820 -60 920 -60 {lab=TAILR}
N 920 -60 1020 -60 {lab=TAILR}
N 1020 -70 1020 -60 {lab=TAILR}
N 920 -60 920 20 {lab=TAILR}
C {devices/lab_wire.sym} 920 -20 0 0 {name=l21 sig_type=std_logic lab=TAILR}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 50 0 0 {name=MNTAILR model=sg13_lv_nmos spiceprefix=X w=4u l=2u ng=1 m=1}
C {devices/lab_pin.sym} 880 50 0 1 {name=l22 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 920 50 0 0 {name=l23 sig_type=std_logic lab=VSS}
N 920 80 920 340 {lab=VSS}
T {quiet reference for OTA1: DIV through a replica-biased pseudo-resistor into 4 pF,} 1200 -420 0 0 0.3 0.3 {}
T {corner 120 to 670 Hz, bypassed until DONE so that it starts with the divider} 1200 -395 0 0 0.3 0.3 {}
T {bypass drive, MINVP 1u/0.13u, MINVN 0.5u/0.13u} 1160 -340 0 0 0.25 0.25 {}
T {bypass, 1u/0.5u and 2u/0.5u,} 1440 -300 0 0 0.25 0.25 {}
T {PMOS in its own well on DIV} 1440 -282 0 0 0.25 0.25 {}
T {MR 0.15u/10u, 1/267 of the} 1700 -300 0 0 0.25 0.25 {}
T {replica's W/L: 60 to 330 Mohm} 1700 -282 0 0 0.25 0.25 {}
T {replica 4u/1u, weak inversion} 1960 -165 0 0 0.25 0.25 {}
T {replica sink 0.15u/37.5u,} 1960 -15 0 0 0.25 0.25 {}
T {27 to 47 nA from IB} 1960 3 0 0 0.25 0.25 {}
T {4 pF, MIM, no leakage onto} 1680 40 0 0 0.25 0.25 {}
T {the node; OTA1's input gate} 1680 58 0 0 0.25 0.25 {}
T {draws 2 to 19 pA} 1680 76 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -250 0 0 {name=MINVP model=sg13_lv_pmos spiceprefix=X w=1u l=0.13u ng=1 m=1}
C {devices/lab_pin.sym} 1320 -250 0 0 {name=l24 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1320 -280 0 0 {name=l25 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -150 0 0 {name=MINVN model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u ng=1 m=1}
C {devices/lab_pin.sym} 1320 -150 0 0 {name=l26 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1320 -120 0 0 {name=l27 sig_type=std_logic lab=VSS}
N 1280 -250 1280 -150 {lab=DONE}
N 1240 -200 1280 -200 {lab=DONE}
N 1320 -220 1320 -180 {lab=DONEB}
N 1320 -200 1400 -200 {lab=DONEB}
C {devices/lab_wire.sym} 1380 -200 0 0 {name=l28 sig_type=std_logic lab=DONEB}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -150 0 0 {name=MBYPN model=sg13_lv_nmos spiceprefix=X w=1u l=0.5u ng=1 m=1}
C {devices/lab_pin.sym} 1480 -150 0 1 {name=l29 sig_type=std_logic lab=DONEB}
C {devices/lab_pin.sym} 1520 -150 0 0 {name=l30 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -150 0 0 {name=MBYPP model=sg13_lv_pmos spiceprefix=X w=2u l=0.5u ng=1 m=1}
C {devices/lab_pin.sym} 1580 -150 0 1 {name=l31 sig_type=std_logic lab=DONE}
C {devices/lab_pin.sym} 1620 -150 0 0 {name=l32 sig_type=std_logic lab=DIV}
C {sg13g2_pr/sg13_lv_pmos.sym} 1750 -150 0 0 {name=MR model=sg13_lv_pmos spiceprefix=X w=0.15u l=10u ng=1 m=1}
C {devices/lab_pin.sym} 1730 -150 0 1 {name=l33 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 1770 -150 0 0 {name=l34 sig_type=std_logic lab=DIV}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 -150 0 0 {name=MREP model=sg13_lv_pmos spiceprefix=X w=4u l=1u ng=1 m=1}
C {devices/lab_pin.sym} 1920 -150 0 0 {name=l35 sig_type=std_logic lab=DIV}
N 1880 -150 1880 -100 {lab=G}
N 1880 -100 1920 -100 {lab=G}
N 1920 -120 1920 -100 {lab=G}
N 1920 -100 1920 -30 {lab=G}
C {devices/lab_wire.sym} 1920 -70 0 0 {name=l36 sig_type=std_logic lab=G}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 0 0 0 {name=MSINK model=sg13_lv_nmos spiceprefix=X w=0.15u l=37.5u ng=1 m=1}
C {devices/lab_pin.sym} 1880 0 0 1 {name=l37 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 1920 0 0 0 {name=l38 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1920 30 0 0 {name=l39 sig_type=std_logic lab=VSS}
N 1520 -200 1920 -200 {lab=DIV}
N 1520 -200 1520 -180 {lab=DIV}
N 1620 -200 1620 -180 {lab=DIV}
N 1770 -200 1770 -180 {lab=DIV}
N 1920 -200 1920 -180 {lab=DIV}
C {devices/lab_wire.sym} 1840 -200 0 0 {name=l40 sig_type=std_logic lab=DIV}
N 1520 -120 1520 -60 {lab=QUIET}
N 1620 -120 1620 -60 {lab=QUIET}
N 1770 -120 1770 -60 {lab=QUIET}
N 1520 -60 1860 -60 {lab=QUIET}
N 1650 -60 1650 -30 {lab=QUIET}
C {sg13g2_pr/cap_cmim.sym} 1650 0 0 0 {name=CQUIET model=cap_cmim spiceprefix=X w=51.6u l=51.6u m=1}
C {devices/lab_pin.sym} 1650 30 0 0 {name=l41 sig_type=std_logic lab=VSS}
