v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ota2: two folded flipped voltage followers with R_k between their sources, current copied to OUT} -200 -780 0 0 0.5 0.5 {}
T {bias} -160 -670 0 0 0.4 0.4 {}
T {IB diode, 10 uA} 85 -48 0 0 0.25 0.25 {}
T {MBIAS 20u/4u x2} 85 -30 0 0 0.25 0.25 {}
T {5 uA into the PMOS diode} 445 -48 0 0 0.25 0.25 {}
T {MBIASP 10u/4u} 445 -30 0 0 0.25 0.25 {}
T {PMOS reference, 5 uA} 445 -488 0 0 0.25 0.25 {}
T {MDIODEP 5u/2u} 445 -470 0 0 0.25 0.25 {}
T {2.5 uA for CASN} 805 -488 0 0 0.25 0.25 {}
T {MCASNSOURCE 2.5u/2u} 805 -470 0 0 0.25 0.25 {}
T {narrow and long, about} 805 -48 0 0 0.25 0.25 {}
T {0.2 V across the mirror} 805 -30 0 0 0.25 0.25 {}
T {MCASN 1u/12u} 805 -12 0 0 0.25 0.25 {}
T {narrow and long, about} 1165 -488 0 0 0.25 0.25 {}
T {0.3 V across the copies} 1165 -470 0 0 0.25 0.25 {}
T {MCASP 1u/6u} 1165 -452 0 0 0.25 0.25 {}
T {2.5 uA for CASP} 1165 -48 0 0 0.25 0.25 {}
T {MCASPSINK 5u/4u} 1165 -30 0 0 0.25 0.25 {}
T {follower on O1} 1540 -670 0 0 0.4 0.4 {}
T {MBOOTA holds the VDS of MFOLLOWA constant, which keeps A_vf near 1.} 1540 -620 0 0 0.25 0.25 {}
T {2 uA for the level shift} 1600 -410 0 0 0.25 0.25 {}
T {MBOOTSOURCEA/B 2u/2u} 1600 -392 0 0 0.25 0.25 {}
T {sets the follower VDS} 1645 -248 0 0 0.25 0.25 {}
T {MBOOTA/B 1u/7u} 1645 -230 0 0 0.25 0.25 {}
T {20 uA in the follower} 1965 -488 0 0 0.25 0.25 {}
T {MLOADA/B 20u/2u x4} 1965 -470 0 0 0.25 0.25 {}
T {MCASFA/B 10u/1u cascode,} 1990 -318 0 0 0.25 0.25 {}
T {gate rides on the output} 1990 -300 0 0 0.25 0.25 {}
T {40 um2 for offset} 1965 -228 0 0 0.25 0.25 {}
T {MFOLLOWA/B 40u/1u x4} 1965 -210 0 0 0.25 0.25 {}
T {13 uA quiescent, supplies the R_k current} 2285 -488 0 0 0.25 0.25 {}
T {MSHUNTA/B 12u/0.4u x3} 2285 -470 0 0 0.25 0.25 {}
T {same VDS as the output copies} 2285 -368 0 0 0.25 0.25 {}
T {MSHUNTCASCA/B 8u/0.3u x2} 2285 -350 0 0 0.25 0.25 {}
T {35 uA sink, wide for headroom at the slow corner} 1690 75 0 0 0.25 0.25 {}
T {MSINKA/B 70u/4u x7} 1690 93 0 0 0.25 0.25 {}
T {R_k, two halves of three parallel units} 2300 -280 0 0 0.3 0.3 {}
T {RKA1-3, RKB1-3 1u/4.26u, the same unit as R} 2300 -240 0 0 0.25 0.25 {}
T {CMID 57.7u/57.7u, 5 pF, common-mode damping} 2300 -222 0 0 0.25 0.25 {}
T {CMID loads the follower loops in common mode, where R_k} 2300 -196 0 0 0.25 0.25 {}
T {carries no current and the loops would otherwise ring.} 2300 -178 0 0 0.25 0.25 {}
T {follower on X} 3060 -670 0 0 0.4 0.4 {}
T {output mirrors} 3960 -670 0 0 0.4 0.4 {}
T {copies of the O1 and X follower currents} 4520 -488 0 0 0.25 0.25 {}
T {MCOPYA/B 12u/0.4u x3} 4520 -470 0 0 0.25 0.25 {}
T {output cascode for low g_out, and its match} 4520 -368 0 0 0.25 0.25 {}
T {MCASCA/B 8u/0.3u x2} 4520 -350 0 0 0.25 0.25 {}
T {cascodes, equal VDS across the mirror} 4520 -228 0 0 0.25 0.25 {}
T {MCASCOUT, MCASCIN 6u/0.5u} 4520 -210 0 0 0.25 0.25 {}
T {high-swing mirror, sinks the X copy from OUT} 4520 -128 0 0 0.25 0.25 {}
T {MMIRROROUT, MMIRRORIN 6u/1u} 4520 -110 0 0 0.25 0.25 {}
T {R, 31 units in series from O1 to X} -120 920 0 0 0.4 0.4 {}
T {RMAIN1-31 1u/4.26u, 6.45 kohm each} -120 970 0 0 0.25 0.25 {}
C {devices/iopin.sym} -200 -560 0 0 {name=p0 lab=VDD}
C {devices/iopin.sym} -200 120 0 0 {name=p1 lab=VSS}
C {devices/ipin.sym} -160 -120 0 0 {name=p2 lab=IB}
C {devices/ipin.sym} -120 170 0 0 {name=p3 lab=O1}
C {devices/ipin.sym} 3480 170 0 0 {name=p4 lab=X}
C {devices/opin.sym} 4520 -260 0 0 {name=p5 lab=OUT}
N -200 -560 380 -560 {lab=VDD}
N 380 -560 740 -560 {lab=VDD}
N 740 -560 1100 -560 {lab=VDD}
N 1100 -560 1580 -560 {lab=VDD}
N 1580 -560 1900 -560 {lab=VDD}
N 1900 -560 2220 -560 {lab=VDD}
N 2220 -560 3060 -560 {lab=VDD}
N 3060 -560 3380 -560 {lab=VDD}
N 3380 -560 3700 -560 {lab=VDD}
N 3700 -560 4000 -560 {lab=VDD}
N 4000 -560 4360 -560 {lab=VDD}
N -200 120 20 120 {lab=VSS}
N 20 120 380 120 {lab=VSS}
N 380 120 740 120 {lab=VSS}
N 740 120 1100 120 {lab=VSS}
N 1100 120 2060 120 {lab=VSS}
N 2060 120 2640 120 {lab=VSS}
N 2640 120 3220 120 {lab=VSS}
N 3220 120 4000 120 {lab=VSS}
N 4000 120 4360 120 {lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -20 0 0 {name=MBIAS model=sg13_lv_nmos spiceprefix=X w=20u l=4u ng=2 m=1}
N -160 -120 -40 -120 {lab=IB}
N -40 -120 20 -120 {lab=IB}
N 20 -120 20 -50 {lab=IB}
N -40 -120 -40 -20 {lab=IB}
N -40 -20 -20 -20 {lab=IB}
N 20 -20 20 10 {lab=VSS}
N 20 10 20 120 {lab=VSS}
N 20 -120 320 -120 {lab=IB}
N 320 -120 320 -20 {lab=IB}
N 320 -20 340 -20 {lab=IB}
C {devices/lab_wire.sym} 170 -120 0 0 {name=l0 sig_type=std_logic lab=IB}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 -20 0 0 {name=MBIASP model=sg13_lv_nmos spiceprefix=X w=10u l=4u ng=1 m=1}
N 380 -20 380 10 {lab=VSS}
N 380 10 380 120 {lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 -460 0 0 {name=MDIODEP model=sg13_lv_pmos spiceprefix=X w=5u l=2u ng=1 m=1}
N 380 -460 380 -490 {lab=VDD}
N 380 -560 380 -490 {lab=VDD}
N 340 -460 340 -400 {lab=BIASP}
N 340 -400 380 -400 {lab=BIASP}
N 380 -430 380 -400 {lab=BIASP}
N 380 -400 380 -360 {lab=BIASP}
N 380 -360 380 -50 {lab=BIASP}
N 380 -360 680 -360 {lab=BIASP}
N 680 -360 680 -460 {lab=BIASP}
N 680 -460 700 -460 {lab=BIASP}
C {devices/lab_wire.sym} 380 -200 0 0 {name=l1 sig_type=std_logic lab=BIASP}
C {devices/lab_wire.sym} 530 -360 0 0 {name=l2 sig_type=std_logic lab=BIASP}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 -460 0 0 {name=MCASNSOURCE model=sg13_lv_pmos spiceprefix=X w=2.5u l=2u m=1 ng=1}
N 740 -460 740 -490 {lab=VDD}
N 740 -560 740 -490 {lab=VDD}
N 740 -430 740 -80 {lab=CASN}
N 740 -80 740 -50 {lab=CASN}
N 700 -20 700 -80 {lab=CASN}
N 700 -80 740 -80 {lab=CASN}
C {devices/lab_wire.sym} 740 -250 0 0 {name=l3 sig_type=std_logic lab=CASN}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 -20 0 0 {name=MCASN model=sg13_lv_nmos spiceprefix=X w=1u l=12u m=1 ng=1}
N 740 -20 740 10 {lab=VSS}
N 740 10 740 120 {lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 -460 0 0 {name=MCASP model=sg13_lv_pmos spiceprefix=X w=1u l=6u m=1 ng=1}
N 1100 -460 1100 -490 {lab=VDD}
N 1100 -560 1100 -490 {lab=VDD}
N 1060 -460 1060 -400 {lab=CASP}
N 1060 -400 1100 -400 {lab=CASP}
N 1100 -430 1100 -400 {lab=CASP}
N 1100 -400 1100 -50 {lab=CASP}
C {devices/lab_wire.sym} 1100 -250 0 0 {name=l4 sig_type=std_logic lab=CASP}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 -20 0 0 {name=MCASPSINK model=sg13_lv_nmos spiceprefix=X w=5u l=4u m=1 ng=1}
C {devices/lab_pin.sym} 1060 -20 0 0 {name=l5 sig_type=std_logic lab=IB}
N 1100 -20 1100 10 {lab=VSS}
N 1100 10 1100 120 {lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 -460 0 0 {name=MBOOTSOURCEA model=sg13_lv_pmos spiceprefix=X w=2u l=2u m=1 ng=1}
C {devices/lab_pin.sym} 1540 -460 0 0 {name=l6 sig_type=std_logic lab=BIASP}
N 1580 -460 1580 -490 {lab=VDD}
N 1580 -560 1580 -490 {lab=VDD}
N 1580 -430 1580 -300 {lab=BOOTA}
N 1580 -300 1860 -300 {lab=BOOTA}
N 1580 -300 1580 -270 {lab=BOOTA}
N 1580 -270 1540 -270 {lab=BOOTA}
N 1540 -270 1540 -220 {lab=BOOTA}
N 1580 -270 1580 -250 {lab=BOOTA}
C {devices/lab_wire.sym} 1720 -300 0 0 {name=l7 sig_type=std_logic lab=BOOTA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 -220 0 0 {name=MBOOTA model=sg13_lv_nmos spiceprefix=X w=1u l=7u m=1 ng=1}
N 1580 -220 1580 -190 {lab=FA}
N 1580 -190 1580 -120 {lab=FA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1880 -460 0 0 {name=MLOADA model=sg13_lv_pmos spiceprefix=X w=20u l=2u ng=4 m=1}
C {devices/lab_pin.sym} 1860 -460 0 0 {name=l8 sig_type=std_logic lab=BIASP}
N 1900 -460 1900 -490 {lab=VDD}
N 1900 -560 1900 -490 {lab=VDD}
N 1900 -430 1900 -370 {lab=GA}
N 1900 -370 1900 -330 {lab=GA}
N 1900 -370 2180 -370 {lab=GA}
N 2180 -370 2180 -460 {lab=GA}
C {devices/lab_wire.sym} 2040 -370 0 0 {name=l9 sig_type=std_logic lab=GA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 -300 0 0 {name=MCASFA model=sg13_lv_nmos spiceprefix=X w=10u l=1u m=1 ng=1}
C {devices/lab_pin.sym} 1900 -300 0 0 {name=l10 sig_type=std_logic lab=FA}
N 1900 -270 1900 -230 {lab=DA}
C {devices/lab_wire.sym} 1900 -250 0 0 {name=l11 sig_type=std_logic lab=DA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 -200 0 0 {name=MFOLLOWA model=sg13_lv_nmos spiceprefix=X w=40u l=1u ng=4 m=1}
C {devices/lab_pin.sym} 1860 -200 0 0 {name=l12 sig_type=std_logic lab=O1}
N 1900 -200 1900 -170 {lab=FA}
N 1900 -170 1900 -120 {lab=FA}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 -460 0 0 {name=MSHUNTA model=sg13_lv_pmos spiceprefix=X w=12u l=0.4u ng=3 m=1}
N 2220 -460 2220 -490 {lab=VDD}
N 2220 -560 2220 -490 {lab=VDD}
N 2220 -430 2220 -370 {lab=SA}
C {devices/lab_wire.sym} 2220 -400 0 0 {name=l13 sig_type=std_logic lab=SA}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 -340 0 0 {name=MSHUNTCASCA model=sg13_lv_pmos spiceprefix=X w=8u l=0.3u ng=2 m=1}
N 2180 -340 2120 -340 {lab=CASP}
C {devices/lab_pin.sym} 2120 -340 0 0 {name=l14 sig_type=std_logic lab=CASP}
C {devices/lab_pin.sym} 2220 -340 0 0 {name=l15 sig_type=std_logic lab=VDD}
N 2220 -310 2220 -120 {lab=FA}
C {sg13g2_pr/sg13_lv_nmos.sym} 2040 40 0 0 {name=MSINKA model=sg13_lv_nmos spiceprefix=X w=70u l=4u ng=7 m=1}
C {devices/lab_pin.sym} 2020 40 0 0 {name=l16 sig_type=std_logic lab=IB}
N 2060 40 2060 70 {lab=VSS}
N 2060 70 2060 120 {lab=VSS}
N 1580 -120 1900 -120 {lab=FA}
N 1900 -120 2060 -120 {lab=FA}
N 2060 -120 2060 10 {lab=FA}
N 2060 -120 2220 -120 {lab=FA}
N 2220 -120 2310 -120 {lab=FA}
N 2310 -120 2430 -120 {lab=FA}
N 2430 -120 2550 -120 {lab=FA}
C {devices/lab_wire.sym} 1740 -120 0 0 {name=l17 sig_type=std_logic lab=FA}
C {sg13g2_pr/rhigh.sym} 2310 -50 0 0 {name=RKA1 model=rhigh spiceprefix=X w=1u l=4.26u body=VSS m=1 b=0}
C {sg13g2_pr/rhigh.sym} 2430 -50 0 0 {name=RKA2 model=rhigh spiceprefix=X w=1u l=4.26u body=VSS m=1 b=0}
C {sg13g2_pr/rhigh.sym} 2550 -50 0 0 {name=RKA3 model=rhigh spiceprefix=X w=1u l=4.26u body=VSS m=1 b=0}
N 2310 -120 2310 -80 {lab=FA}
N 2430 -120 2430 -80 {lab=FA}
N 2550 -120 2550 -80 {lab=FA}
N 2310 -20 2310 0 {lab=MID}
N 2430 -20 2430 0 {lab=MID}
N 2550 -20 2550 0 {lab=MID}
N 2310 0 2430 0 {lab=MID}
N 2430 0 2550 0 {lab=MID}
N 2550 0 2640 0 {lab=MID}
N 2640 0 2730 0 {lab=MID}
N 2730 0 2850 0 {lab=MID}
N 2850 0 2970 0 {lab=MID}
C {devices/lab_wire.sym} 2640 15 0 0 {name=l18 sig_type=std_logic lab=MID}
C {sg13g2_pr/cap_cmim.sym} 2640 60 0 0 {name=CMID model=cap_cmim spiceprefix=X w=57.7u l=57.7u m=1}
N 2640 0 2640 30 {lab=MID}
N 2640 90 2640 120 {lab=VSS}
C {sg13g2_pr/rhigh.sym} 2730 -60 2 1 {name=RKB1 model=rhigh spiceprefix=X w=1u l=4.26u body=VSS m=1 b=0}
C {sg13g2_pr/rhigh.sym} 2850 -60 2 1 {name=RKB2 model=rhigh spiceprefix=X w=1u l=4.26u body=VSS m=1 b=0}
C {sg13g2_pr/rhigh.sym} 2970 -60 2 1 {name=RKB3 model=rhigh spiceprefix=X w=1u l=4.26u body=VSS m=1 b=0}
N 2730 -30 2730 0 {lab=MID}
N 2850 -30 2850 0 {lab=MID}
N 2970 -30 2970 0 {lab=MID}
N 2730 -120 2730 -90 {lab=FB}
N 2850 -120 2850 -90 {lab=FB}
N 2970 -120 2970 -90 {lab=FB}
N 2730 -120 2850 -120 {lab=FB}
N 2850 -120 2970 -120 {lab=FB}
N 2970 -120 3060 -120 {lab=FB}
N 3060 -120 3220 -120 {lab=FB}
N 3220 -120 3380 -120 {lab=FB}
N 3380 -120 3700 -120 {lab=FB}
N 3220 -120 3220 10 {lab=FB}
C {devices/lab_wire.sym} 3540 -120 0 1 {name=l19 sig_type=std_logic lab=FB}
C {sg13g2_pr/sg13_lv_pmos.sym} 3080 -460 0 1 {name=MSHUNTB model=sg13_lv_pmos spiceprefix=X w=12u l=0.4u ng=3 m=1}
N 3060 -460 3060 -490 {lab=VDD}
N 3060 -560 3060 -490 {lab=VDD}
N 3060 -430 3060 -370 {lab=SB}
C {devices/lab_wire.sym} 3060 -400 0 1 {name=l20 sig_type=std_logic lab=SB}
C {sg13g2_pr/sg13_lv_pmos.sym} 3080 -340 0 1 {name=MSHUNTCASCB model=sg13_lv_pmos spiceprefix=X w=8u l=0.3u ng=2 m=1}
N 3100 -340 3160 -340 {lab=CASP}
C {devices/lab_pin.sym} 3160 -340 0 1 {name=l21 sig_type=std_logic lab=CASP}
C {devices/lab_pin.sym} 3060 -340 0 1 {name=l22 sig_type=std_logic lab=VDD}
N 3060 -310 3060 -120 {lab=FB}
C {sg13g2_pr/sg13_lv_nmos.sym} 3240 40 0 1 {name=MSINKB model=sg13_lv_nmos spiceprefix=X w=70u l=4u ng=7 m=1}
C {devices/lab_pin.sym} 3260 40 0 1 {name=l23 sig_type=std_logic lab=IB}
N 3220 40 3220 70 {lab=VSS}
N 3220 70 3220 120 {lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3400 -460 0 1 {name=MLOADB model=sg13_lv_pmos spiceprefix=X w=20u l=2u ng=4 m=1}
C {devices/lab_pin.sym} 3420 -460 0 1 {name=l24 sig_type=std_logic lab=BIASP}
N 3380 -460 3380 -490 {lab=VDD}
N 3380 -560 3380 -490 {lab=VDD}
N 3380 -430 3380 -370 {lab=GB}
N 3380 -370 3380 -330 {lab=GB}
N 3380 -370 3100 -370 {lab=GB}
N 3100 -370 3100 -460 {lab=GB}
C {devices/lab_wire.sym} 3240 -370 0 1 {name=l25 sig_type=std_logic lab=GB}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 -300 0 1 {name=MCASFB model=sg13_lv_nmos spiceprefix=X w=10u l=1u m=1 ng=1}
C {devices/lab_pin.sym} 3380 -300 0 1 {name=l26 sig_type=std_logic lab=FB}
N 3380 -270 3380 -230 {lab=DB}
C {devices/lab_wire.sym} 3380 -250 0 1 {name=l27 sig_type=std_logic lab=DB}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 -200 0 1 {name=MFOLLOWB model=sg13_lv_nmos spiceprefix=X w=40u l=1u ng=4 m=1}
C {devices/lab_pin.sym} 3420 -200 0 1 {name=l28 sig_type=std_logic lab=X}
N 3380 -200 3380 -170 {lab=FB}
N 3380 -170 3380 -120 {lab=FB}
C {sg13g2_pr/sg13_lv_pmos.sym} 3720 -460 0 1 {name=MBOOTSOURCEB model=sg13_lv_pmos spiceprefix=X w=2u l=2u m=1 ng=1}
C {devices/lab_pin.sym} 3740 -460 0 1 {name=l29 sig_type=std_logic lab=BIASP}
N 3700 -460 3700 -490 {lab=VDD}
N 3700 -560 3700 -490 {lab=VDD}
N 3700 -430 3700 -300 {lab=BOOTB}
N 3700 -300 3420 -300 {lab=BOOTB}
N 3700 -300 3700 -270 {lab=BOOTB}
N 3700 -270 3740 -270 {lab=BOOTB}
N 3740 -270 3740 -220 {lab=BOOTB}
N 3700 -270 3700 -250 {lab=BOOTB}
C {devices/lab_wire.sym} 3560 -300 0 1 {name=l30 sig_type=std_logic lab=BOOTB}
C {sg13g2_pr/sg13_lv_nmos.sym} 3720 -220 0 1 {name=MBOOTB model=sg13_lv_nmos spiceprefix=X w=1u l=7u m=1 ng=1}
N 3700 -220 3700 -190 {lab=FB}
N 3700 -190 3700 -120 {lab=FB}
C {sg13g2_pr/sg13_lv_pmos.sym} 4020 -460 0 1 {name=MCOPYB model=sg13_lv_pmos spiceprefix=X w=12u l=0.4u ng=3 m=1}
C {devices/lab_pin.sym} 4040 -460 0 1 {name=l31 sig_type=std_logic lab=GB}
N 4000 -460 4000 -490 {lab=VDD}
N 4000 -560 4000 -490 {lab=VDD}
N 4000 -430 4000 -370 {lab=PB}
C {devices/lab_wire.sym} 4000 -400 0 1 {name=l32 sig_type=std_logic lab=PB}
C {sg13g2_pr/sg13_lv_pmos.sym} 4020 -340 0 1 {name=MCASCB model=sg13_lv_pmos spiceprefix=X w=8u l=0.3u ng=2 m=1}
N 4040 -340 4100 -340 {lab=CASP}
C {devices/lab_pin.sym} 4100 -340 0 1 {name=l33 sig_type=std_logic lab=CASP}
C {devices/lab_pin.sym} 4000 -340 0 1 {name=l34 sig_type=std_logic lab=VDD}
N 4000 -310 4000 -260 {lab=NIN}
N 4000 -260 4000 -230 {lab=NIN}
N 4000 -260 4200 -260 {lab=NIN}
N 4200 -260 4200 -100 {lab=NIN}
N 4200 -100 4040 -100 {lab=NIN}
N 4200 -100 4320 -100 {lab=NIN}
C {devices/lab_wire.sym} 4080 -260 0 0 {name=l35 sig_type=std_logic lab=NIN}
C {sg13g2_pr/sg13_lv_nmos.sym} 4020 -200 0 1 {name=MCASCIN model=sg13_lv_nmos spiceprefix=X w=6u l=0.5u m=1 ng=1}
N 4040 -200 4100 -200 {lab=CASN}
C {devices/lab_pin.sym} 4100 -200 0 1 {name=l36 sig_type=std_logic lab=CASN}
C {devices/lab_pin.sym} 4000 -200 0 1 {name=l37 sig_type=std_logic lab=VSS}
N 4000 -170 4000 -130 {lab=NS}
C {devices/lab_wire.sym} 4000 -150 0 1 {name=l38 sig_type=std_logic lab=NS}
C {sg13g2_pr/sg13_lv_nmos.sym} 4020 -100 0 1 {name=MMIRRORIN model=sg13_lv_nmos spiceprefix=X w=6u l=1u m=1 ng=1}
N 4000 -100 4000 -70 {lab=VSS}
N 4000 -70 4000 120 {lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 4340 -460 0 0 {name=MCOPYA model=sg13_lv_pmos spiceprefix=X w=12u l=0.4u ng=3 m=1}
C {devices/lab_pin.sym} 4320 -460 0 0 {name=l39 sig_type=std_logic lab=GA}
N 4360 -460 4360 -490 {lab=VDD}
N 4360 -560 4360 -490 {lab=VDD}
N 4360 -430 4360 -370 {lab=PA}
C {devices/lab_wire.sym} 4360 -400 0 0 {name=l40 sig_type=std_logic lab=PA}
C {sg13g2_pr/sg13_lv_pmos.sym} 4340 -340 0 0 {name=MCASCA model=sg13_lv_pmos spiceprefix=X w=8u l=0.3u ng=2 m=1}
N 4320 -340 4260 -340 {lab=CASP}
C {devices/lab_pin.sym} 4260 -340 0 0 {name=l41 sig_type=std_logic lab=CASP}
C {devices/lab_pin.sym} 4360 -340 0 0 {name=l42 sig_type=std_logic lab=VDD}
N 4360 -310 4360 -260 {lab=OUT}
N 4360 -260 4360 -230 {lab=OUT}
N 4360 -260 4520 -260 {lab=OUT}
C {sg13g2_pr/sg13_lv_nmos.sym} 4340 -200 0 0 {name=MCASCOUT model=sg13_lv_nmos spiceprefix=X w=6u l=0.5u m=1 ng=1}
N 4320 -200 4260 -200 {lab=CASN}
C {devices/lab_pin.sym} 4260 -200 0 0 {name=l43 sig_type=std_logic lab=CASN}
C {devices/lab_pin.sym} 4360 -200 0 0 {name=l44 sig_type=std_logic lab=VSS}
N 4360 -170 4360 -130 {lab=NO}
C {devices/lab_wire.sym} 4360 -150 0 0 {name=l45 sig_type=std_logic lab=NO}
C {sg13g2_pr/sg13_lv_nmos.sym} 4340 -100 0 0 {name=MMIRROROUT model=sg13_lv_nmos spiceprefix=X w=6u l=1u m=1 ng=1}
N 4360 -100 4360 -70 {lab=VSS}
N 4360 -70 4360 120 {lab=VSS}
N -120 170 0 170 {lab=O1}
N 0 170 0 210 {lab=O1}
C {sg13g2_pr/rhigh.sym} 0 240 0 0 {name=RMAIN1 model=rhigh spiceprefix=X w=1u l=4.26u body=VSS m=1 b=0}
N 0 270 0 290 {lab=R1}
C {devices/lab_wire.sym} 0 280 0 0 {name=l46 sig_type=std_logic lab=R1}
C {sg13g2_pr/rhigh.sym} 0 320 0 0 {name=RMAIN2 model=rhigh spiceprefix=X w=1u l=4.26u body=VSS m=1 b=0}
N 0 350 0 370 {lab=R2}
C {devices/lab_wire.sym} 0 360 0 0 {name=l47 sig_type=std_logic lab=R2}
C {sg13g2_pr/rhigh.sym} 0 400 0 0 {name=RMAIN3 model=rhigh spiceprefix=X w=1u l=4.26u body=VSS m=1 b=0}
N 0 430 0 450 {lab=R3}
C {devices/lab_wire.sym} 0 440 0 0 {name=l48 sig_type=std_logic lab=R3}
C {sg13g2_pr/rhigh.sym} 0 480 0 0 {name=RMAIN4 model=rhigh spiceprefix=X w=1u l=4.26u body=VSS m=1 b=0}
N 0 510 0 530 {lab=R4}
C {devices/lab_wire.sym} 0 520 0 0 {name=l49 sig_type=std_logic lab=R4}
C {sg13g2_pr/rhigh.sym} 0 560 0 0 {name=RMAIN5 model=rhigh spiceprefix=X w=1u l=4.26u body=VSS m=1 b=0}
N 0 590 0 610 {lab=R5}
C {devices/lab_wire.sym} 0 600 0 0 {name=l50 sig_type=std_logic lab=R5}
C {sg13g2_pr/rhigh.sym} 0 640 0 0 {name=RMAIN6 model=rhigh spiceprefix=X w=1u l=4.26u body=VSS m=1 b=0}
N 0 670 0 690 {lab=R6}
C {devices/lab_wire.sym} 0 680 0 0 {name=l51 sig_type=std_logic lab=R6}
C {sg13g2_pr/rhigh.sym} 0 720 0 0 {name=RMAIN7 model=rhigh spiceprefix=X w=1u l=4.26u body=VSS m=1 b=0}
N 0 750 0 770 {lab=R7}
C {devices/lab_wire.sym} 0 760 0 0 {name=l52 sig_type=std_logic lab=R7}
C {sg13g2_pr/rhigh.sym} 0 800 0 0 {name=RMAIN8 model=rhigh spiceprefix=X w=1u l=4.26u body=VSS m=1 b=0}
N 0 830 0 870 {lab=R8}
N 0 870 1200 870 {lab=R8}
N 1200 870 1200 830 {lab=R8}
C {devices/lab_wire.sym} 600 870 0 0 {name=l53 sig_type=std_logic lab=R8}
C {sg13g2_pr/rhigh.sym} 1200 800 2 1 {name=RMAIN9 model=rhigh spiceprefix=X w=1u l=4.26u body=VSS m=1 b=0}
N 1200 750 1200 770 {lab=R9}
C {devices/lab_wire.sym} 1200 760 0 0 {name=l54 sig_type=std_logic lab=R9}
C {sg13g2_pr/rhigh.sym} 1200 720 2 1 {name=RMAIN10 model=rhigh spiceprefix=X w=1u l=4.26u body=VSS m=1 b=0}
N 1200 670 1200 690 {lab=R10}
C {devices/lab_wire.sym} 1200 680 0 0 {name=l55 sig_type=std_logic lab=R10}
C {sg13g2_pr/rhigh.sym} 1200 640 2 1 {name=RMAIN11 model=rhigh spiceprefix=X w=1u l=4.26u body=VSS m=1 b=0}
N 1200 590 1200 610 {lab=R11}
C {devices/lab_wire.sym} 1200 600 0 0 {name=l56 sig_type=std_logic lab=R11}
C {sg13g2_pr/rhigh.sym} 1200 560 2 1 {name=RMAIN12 model=rhigh spiceprefix=X w=1u l=4.26u body=VSS m=1 b=0}
N 1200 510 1200 530 {lab=R12}
C {devices/lab_wire.sym} 1200 520 0 0 {name=l57 sig_type=std_logic lab=R12}
C {sg13g2_pr/rhigh.sym} 1200 480 2 1 {name=RMAIN13 model=rhigh spiceprefix=X w=1u l=4.26u body=VSS m=1 b=0}
N 1200 430 1200 450 {lab=R13}
C {devices/lab_wire.sym} 1200 440 0 0 {name=l58 sig_type=std_logic lab=R13}
C {sg13g2_pr/rhigh.sym} 1200 400 2 1 {name=RMAIN14 model=rhigh spiceprefix=X w=1u l=4.26u body=VSS m=1 b=0}
N 1200 350 1200 370 {lab=R14}
C {devices/lab_wire.sym} 1200 360 0 0 {name=l59 sig_type=std_logic lab=R14}
C {sg13g2_pr/rhigh.sym} 1200 320 2 1 {name=RMAIN15 model=rhigh spiceprefix=X w=1u l=4.26u body=VSS m=1 b=0}
N 1200 270 1200 290 {lab=R15}
C {devices/lab_wire.sym} 1200 280 0 0 {name=l60 sig_type=std_logic lab=R15}
C {sg13g2_pr/rhigh.sym} 1200 240 2 1 {name=RMAIN16 model=rhigh spiceprefix=X w=1u l=4.26u body=VSS m=1 b=0}
N 1200 210 1200 170 {lab=R16}
N 1200 170 2400 170 {lab=R16}
N 2400 170 2400 210 {lab=R16}
C {devices/lab_wire.sym} 1800 170 0 0 {name=l61 sig_type=std_logic lab=R16}
C {sg13g2_pr/rhigh.sym} 2400 240 0 0 {name=RMAIN17 model=rhigh spiceprefix=X w=1u l=4.26u body=VSS m=1 b=0}
N 2400 270 2400 290 {lab=R17}
C {devices/lab_wire.sym} 2400 280 0 0 {name=l62 sig_type=std_logic lab=R17}
C {sg13g2_pr/rhigh.sym} 2400 320 0 0 {name=RMAIN18 model=rhigh spiceprefix=X w=1u l=4.26u body=VSS m=1 b=0}
N 2400 350 2400 370 {lab=R18}
C {devices/lab_wire.sym} 2400 360 0 0 {name=l63 sig_type=std_logic lab=R18}
C {sg13g2_pr/rhigh.sym} 2400 400 0 0 {name=RMAIN19 model=rhigh spiceprefix=X w=1u l=4.26u body=VSS m=1 b=0}
N 2400 430 2400 450 {lab=R19}
C {devices/lab_wire.sym} 2400 440 0 0 {name=l64 sig_type=std_logic lab=R19}
C {sg13g2_pr/rhigh.sym} 2400 480 0 0 {name=RMAIN20 model=rhigh spiceprefix=X w=1u l=4.26u body=VSS m=1 b=0}
N 2400 510 2400 530 {lab=R20}
C {devices/lab_wire.sym} 2400 520 0 0 {name=l65 sig_type=std_logic lab=R20}
C {sg13g2_pr/rhigh.sym} 2400 560 0 0 {name=RMAIN21 model=rhigh spiceprefix=X w=1u l=4.26u body=VSS m=1 b=0}
N 2400 590 2400 610 {lab=R21}
C {devices/lab_wire.sym} 2400 600 0 0 {name=l66 sig_type=std_logic lab=R21}
C {sg13g2_pr/rhigh.sym} 2400 640 0 0 {name=RMAIN22 model=rhigh spiceprefix=X w=1u l=4.26u body=VSS m=1 b=0}
N 2400 670 2400 690 {lab=R22}
C {devices/lab_wire.sym} 2400 680 0 0 {name=l67 sig_type=std_logic lab=R22}
C {sg13g2_pr/rhigh.sym} 2400 720 0 0 {name=RMAIN23 model=rhigh spiceprefix=X w=1u l=4.26u body=VSS m=1 b=0}
N 2400 750 2400 770 {lab=R23}
C {devices/lab_wire.sym} 2400 760 0 0 {name=l68 sig_type=std_logic lab=R23}
C {sg13g2_pr/rhigh.sym} 2400 800 0 0 {name=RMAIN24 model=rhigh spiceprefix=X w=1u l=4.26u body=VSS m=1 b=0}
N 2400 830 2400 870 {lab=R24}
N 2400 870 3600 870 {lab=R24}
N 3600 870 3600 830 {lab=R24}
C {devices/lab_wire.sym} 3000 870 0 0 {name=l69 sig_type=std_logic lab=R24}
C {sg13g2_pr/rhigh.sym} 3600 800 2 1 {name=RMAIN25 model=rhigh spiceprefix=X w=1u l=4.26u body=VSS m=1 b=0}
N 3600 750 3600 770 {lab=R25}
C {devices/lab_wire.sym} 3600 760 0 0 {name=l70 sig_type=std_logic lab=R25}
C {sg13g2_pr/rhigh.sym} 3600 720 2 1 {name=RMAIN26 model=rhigh spiceprefix=X w=1u l=4.26u body=VSS m=1 b=0}
N 3600 670 3600 690 {lab=R26}
C {devices/lab_wire.sym} 3600 680 0 0 {name=l71 sig_type=std_logic lab=R26}
C {sg13g2_pr/rhigh.sym} 3600 640 2 1 {name=RMAIN27 model=rhigh spiceprefix=X w=1u l=4.26u body=VSS m=1 b=0}
N 3600 590 3600 610 {lab=R27}
C {devices/lab_wire.sym} 3600 600 0 0 {name=l72 sig_type=std_logic lab=R27}
C {sg13g2_pr/rhigh.sym} 3600 560 2 1 {name=RMAIN28 model=rhigh spiceprefix=X w=1u l=4.26u body=VSS m=1 b=0}
N 3600 510 3600 530 {lab=R28}
C {devices/lab_wire.sym} 3600 520 0 0 {name=l73 sig_type=std_logic lab=R28}
C {sg13g2_pr/rhigh.sym} 3600 480 2 1 {name=RMAIN29 model=rhigh spiceprefix=X w=1u l=4.26u body=VSS m=1 b=0}
N 3600 430 3600 450 {lab=R29}
C {devices/lab_wire.sym} 3600 440 0 0 {name=l74 sig_type=std_logic lab=R29}
C {sg13g2_pr/rhigh.sym} 3600 400 2 1 {name=RMAIN30 model=rhigh spiceprefix=X w=1u l=4.26u body=VSS m=1 b=0}
N 3600 350 3600 370 {lab=R30}
C {devices/lab_wire.sym} 3600 360 0 0 {name=l75 sig_type=std_logic lab=R30}
C {sg13g2_pr/rhigh.sym} 3600 320 2 1 {name=RMAIN31 model=rhigh spiceprefix=X w=1u l=4.26u body=VSS m=1 b=0}
N 3600 290 3600 170 {lab=X}
N 3480 170 3600 170 {lab=X}
