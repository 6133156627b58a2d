v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias} -160 -670 0 0 0.4 0.4 {}
T {IB diode, 10 uA} 85 -48 0 0 0.25 0.25 {}
T {MBIAS 20u/4u x2} 85 -30 0 0 0.25 0.25 {}
T {5 uA into the PMOS diode} 445 -48 0 0 0.25 0.25 {}
T {MBIASP 10u/4u, fingers as MBIAS} 445 -30 0 0 0.25 0.25 {}
T {PMOS reference, 5 uA} 445 -488 0 0 0.25 0.25 {}
T {MDIODEP 10u/2u x2, weak inversion for headroom} 445 -470 0 0 0.25 0.25 {}
T {2.5 uA for CASN} 805 -488 0 0 0.25 0.25 {}
T {MCASNSOURCE 5u/2u} 805 -470 0 0 0.25 0.25 {}
T {narrow, so CASN leaves} 805 -48 0 0 0.25 0.25 {}
T {the input cascode its VDS} 805 -30 0 0 0.25 0.25 {}
T {MCASN 1u/3u} 805 -12 0 0 0.25 0.25 {}
T {narrow and long, about} 1165 -488 0 0 0.25 0.25 {}
T {0.3 V across the copies} 1165 -470 0 0 0.25 0.25 {}
T {MCASP 2u/6u} 1165 -452 0 0 0.25 0.25 {}
T {2.5 uA for CASP} 1165 -48 0 0 0.25 0.25 {}
T {MCASPSINK 5u/4u} 1165 -30 0 0 0.25 0.25 {}
T {follower on O1} 1540 -670 0 0 0.4 0.4 {}
T {MBOOTA holds the VDS of MFOLLOWA constant, which keeps A_vf near 1.} 1540 -620 0 0 0.25 0.25 {}
T {2 uA for the level shift} 1600 -410 0 0 0.25 0.25 {}
T {MBOOTSOURCEA/B 4u/2u} 1600 -392 0 0 0.25 0.25 {}
T {sets the follower VDS} 1645 -248 0 0 0.25 0.25 {}
T {MBOOTA/B 1u/4u} 1645 -230 0 0 0.25 0.25 {}
T {20 uA in the follower} 1965 -488 0 0 0.25 0.25 {}
T {MLOADA/B 40u/2u x8, low VDSAT at 1.08 V} 1965 -470 0 0 0.25 0.25 {}
T {MCASFA/B 10u/1u x2 cascode,} 1990 -318 0 0 0.25 0.25 {}
T {gate rides on the output} 1990 -300 0 0 0.25 0.25 {}
T {40 um2 for offset} 1965 -228 0 0 0.25 0.25 {}
T {MFOLLOWA/B 40u/1u x8} 1965 -210 0 0 0.25 0.25 {}
T {MSHUNTA/B 12u/0.4u x4} 2285 -470 0 0 0.25 0.25 {}
T {same VDS as the output copies} 2285 -368 0 0 0.25 0.25 {}
T {MSHUNTCASCA/B 8u/0.3u x4} 2285 -350 0 0 0.25 0.25 {}
T {carries no current and the loops would otherwise ring.} 2300 -178 0 0 0.25 0.25 {}
T {follower on X} 3660 -670 0 0 0.4 0.4 {}
T {output mirrors} 4560 -670 0 0 0.4 0.4 {}
T {copies of the O1 and X follower currents} 5120 -488 0 0 0.25 0.25 {}
T {MCOPYA/B 12u/0.4u x4} 5120 -470 0 0 0.25 0.25 {}
T {output cascode for low g_out, and its match} 5120 -368 0 0 0.25 0.25 {}
T {MCASCA/B 8u/0.3u x4} 5120 -350 0 0 0.25 0.25 {}
T {cascodes, equal VDS across the mirror} 5120 -228 0 0 0.25 0.25 {}
T {MCASCOUT, MCASCIN 8u/0.5u x4} 5120 -210 0 0 0.25 0.25 {}
T {high-swing mirror, sinks the X copy from OUT} 5120 -128 0 0 0.25 0.25 {}
T {MMIRROROUT, MMIRRORIN 8u/1.5u x4, 12 um2 each for k mismatch} 5120 -110 0 0 0.25 0.25 {}
T {R, 30 units in series from O1 to X} -120 920 0 0 0.4 0.4 {}
T {RMAIN1-30 1u/4.26u, 6.45 kohm each; with C_d they centre Ceq in its window} -120 970 0 0 0.25 0.25 {}
C {devices/iopin.sym} -200 -560 0 0 {name=p0 lab=VDD}
C {devices/iopin.sym} -200 120 0 0 {name=p1 lab=VSS}
C {devices/ipin.sym} -160 -120 0 0 {name=p2 lab=IB}
C {devices/ipin.sym} -120 170 0 0 {name=p3 lab=O1}
C {devices/ipin.sym} 4080 170 0 0 {name=p4 lab=X}
C {devices/opin.sym} 5120 -260 0 0 {name=p5 lab=OUT}
N -200 -560 380 -560 {lab=VDD}
N 380 -560 740 -560 {lab=VDD}
N 740 -560 1100 -560 {lab=VDD}
N 1100 -560 1580 -560 {lab=VDD}
N 1580 -560 1900 -560 {lab=VDD}
N 1900 -560 2220 -560 {lab=VDD}
N 2220 -560 3660 -560 {lab=VDD}
N 3660 -560 3980 -560 {lab=VDD}
N 3980 -560 4300 -560 {lab=VDD}
N 4300 -560 4600 -560 {lab=VDD}
N 4600 -560 4960 -560 {lab=VDD}
N -200 120 20 120 {lab=VSS}
N 20 120 380 120 {lab=VSS}
N 380 120 740 120 {lab=VSS}
N 740 120 1100 120 {lab=VSS}
N 4600 120 4960 120 {lab=VSS}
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
C {sg13g2_pr/sg13_lv_pmos.sym} 360 -460 0 0 {name=MDIODEP model=sg13_lv_pmos spiceprefix=X w=10u l=2u ng=2 m=1}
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
C {sg13g2_pr/sg13_lv_pmos.sym} 720 -460 0 0 {name=MCASNSOURCE model=sg13_lv_pmos spiceprefix=X w=5u l=2u m=1 ng=1}
N 740 -460 740 -490 {lab=VDD}
N 740 -560 740 -490 {lab=VDD}
N 740 -430 740 -80 {lab=CASN}
N 740 -80 740 -50 {lab=CASN}
N 700 -20 700 -80 {lab=CASN}
N 700 -80 740 -80 {lab=CASN}
C {devices/lab_wire.sym} 740 -250 0 0 {name=l3 sig_type=std_logic lab=CASN}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 -20 0 0 {name=MCASN model=sg13_lv_nmos spiceprefix=X w=1u l=3u m=1 ng=1}
N 740 -20 740 10 {lab=VSS}
N 740 10 740 120 {lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 -460 0 0 {name=MCASP model=sg13_lv_pmos spiceprefix=X w=2u l=6u m=1 ng=1}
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
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 -460 0 0 {name=MBOOTSOURCEA model=sg13_lv_pmos spiceprefix=X w=4u l=2u m=1 ng=1}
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
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 -220 0 0 {name=MBOOTA model=sg13_lv_nmos spiceprefix=X w=1u l=4u m=1 ng=1}
N 1580 -220 1580 -190 {lab=FA}
N 1580 -190 1580 -120 {lab=FA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1880 -460 0 0 {name=MLOADA model=sg13_lv_pmos spiceprefix=X w=40u l=2u ng=8 m=1}
C {devices/lab_pin.sym} 1860 -460 0 0 {name=l8 sig_type=std_logic lab=BIASP}
N 1900 -460 1900 -490 {lab=VDD}
N 1900 -560 1900 -490 {lab=VDD}
N 1900 -430 1900 -370 {lab=GA}
N 1900 -370 1900 -330 {lab=GA}
N 1900 -370 2180 -370 {lab=GA}
N 2180 -370 2180 -460 {lab=GA}
C {devices/lab_wire.sym} 2040 -370 0 0 {name=l9 sig_type=std_logic lab=GA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 -300 0 0 {name=MCASFA model=sg13_lv_nmos spiceprefix=X w=10u l=1u m=1 ng=2}
C {devices/lab_pin.sym} 1900 -300 0 0 {name=l10 sig_type=std_logic lab=FA}
N 1900 -270 1900 -230 {lab=DA}
C {devices/lab_wire.sym} 1900 -250 0 0 {name=l11 sig_type=std_logic lab=DA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 -200 0 0 {name=MFOLLOWA model=sg13_lv_nmos spiceprefix=X w=40u l=1u ng=8 m=1}
C {devices/lab_pin.sym} 1860 -200 0 0 {name=l12 sig_type=std_logic lab=O1}
N 1900 -200 1900 -170 {lab=FA}
N 1900 -170 1900 -120 {lab=FA}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 -460 0 0 {name=MSHUNTA model=sg13_lv_pmos spiceprefix=X w=12u l=0.4u ng=4 m=1}
N 2220 -460 2220 -490 {lab=VDD}
N 2220 -560 2220 -490 {lab=VDD}
N 2220 -430 2220 -370 {lab=SA}
C {devices/lab_wire.sym} 2220 -400 0 0 {name=l13 sig_type=std_logic lab=SA}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 -340 0 0 {name=MSHUNTCASCA model=sg13_lv_pmos spiceprefix=X w=8u l=0.3u ng=4 m=1}
N 2180 -340 2120 -340 {lab=CASP}
C {devices/lab_pin.sym} 2120 -340 0 0 {name=l14 sig_type=std_logic lab=CASP}
C {devices/lab_pin.sym} 2220 -340 0 0 {name=l15 sig_type=std_logic lab=VDD}
N 2220 -310 2220 -120 {lab=FA}
N 1580 -120 1900 -120 {lab=FA}
N 2060 -120 2220 -120 {lab=FA}
C {devices/lab_wire.sym} 1740 -120 0 0 {name=l17 sig_type=std_logic lab=FA}
N 2640 90 2640 120 {lab=VSS}
N 3980 -120 4300 -120 {lab=FB}
C {devices/lab_wire.sym} 4140 -120 0 1 {name=l19 sig_type=std_logic lab=FB}
C {sg13g2_pr/sg13_lv_pmos.sym} 3680 -460 0 1 {name=MSHUNTB model=sg13_lv_pmos spiceprefix=X w=12u l=0.4u ng=4 m=1}
N 3660 -460 3660 -490 {lab=VDD}
N 3660 -560 3660 -490 {lab=VDD}
N 3660 -430 3660 -370 {lab=SB}
C {devices/lab_wire.sym} 3660 -400 0 1 {name=l20 sig_type=std_logic lab=SB}
C {sg13g2_pr/sg13_lv_pmos.sym} 3680 -340 0 1 {name=MSHUNTCASCB model=sg13_lv_pmos spiceprefix=X w=8u l=0.3u ng=4 m=1}
N 3700 -340 3760 -340 {lab=CASP}
C {devices/lab_pin.sym} 3760 -340 0 1 {name=l21 sig_type=std_logic lab=CASP}
C {devices/lab_pin.sym} 3660 -340 0 1 {name=l22 sig_type=std_logic lab=VDD}
N 3660 -310 3660 -120 {lab=FB}
C {sg13g2_pr/sg13_lv_pmos.sym} 4000 -460 0 1 {name=MLOADB model=sg13_lv_pmos spiceprefix=X w=40u l=2u ng=8 m=1}
C {devices/lab_pin.sym} 4020 -460 0 1 {name=l24 sig_type=std_logic lab=BIASP}
N 3980 -460 3980 -490 {lab=VDD}
N 3980 -560 3980 -490 {lab=VDD}
N 3980 -430 3980 -370 {lab=GB}
N 3980 -370 3980 -330 {lab=GB}
N 3980 -370 3700 -370 {lab=GB}
N 3700 -370 3700 -460 {lab=GB}
C {devices/lab_wire.sym} 3840 -370 0 1 {name=l25 sig_type=std_logic lab=GB}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 -300 0 1 {name=MCASFB model=sg13_lv_nmos spiceprefix=X w=10u l=1u m=1 ng=2}
C {devices/lab_pin.sym} 3980 -300 0 1 {name=l26 sig_type=std_logic lab=FB}
N 3980 -270 3980 -230 {lab=DB}
C {devices/lab_wire.sym} 3980 -250 0 1 {name=l27 sig_type=std_logic lab=DB}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 -200 0 1 {name=MFOLLOWB model=sg13_lv_nmos spiceprefix=X w=40u l=1u ng=8 m=1}
C {devices/lab_pin.sym} 4020 -200 0 1 {name=l28 sig_type=std_logic lab=X}
N 3980 -200 3980 -170 {lab=FB}
N 3980 -170 3980 -120 {lab=FB}
C {sg13g2_pr/sg13_lv_pmos.sym} 4320 -460 0 1 {name=MBOOTSOURCEB model=sg13_lv_pmos spiceprefix=X w=4u l=2u m=1 ng=1}
C {devices/lab_pin.sym} 4340 -460 0 1 {name=l29 sig_type=std_logic lab=BIASP}
N 4300 -460 4300 -490 {lab=VDD}
N 4300 -560 4300 -490 {lab=VDD}
N 4300 -430 4300 -300 {lab=BOOTB}
N 4300 -300 4020 -300 {lab=BOOTB}
N 4300 -300 4300 -270 {lab=BOOTB}
N 4300 -270 4340 -270 {lab=BOOTB}
N 4340 -270 4340 -220 {lab=BOOTB}
N 4300 -270 4300 -250 {lab=BOOTB}
C {devices/lab_wire.sym} 4160 -300 0 1 {name=l30 sig_type=std_logic lab=BOOTB}
C {sg13g2_pr/sg13_lv_nmos.sym} 4320 -220 0 1 {name=MBOOTB model=sg13_lv_nmos spiceprefix=X w=1u l=4u m=1 ng=1}
N 4300 -220 4300 -190 {lab=FB}
N 4300 -190 4300 -120 {lab=FB}
C {sg13g2_pr/sg13_lv_pmos.sym} 4620 -460 0 1 {name=MCOPYB model=sg13_lv_pmos spiceprefix=X w=12u l=0.4u ng=4 m=1}
C {devices/lab_pin.sym} 4640 -460 0 1 {name=l31 sig_type=std_logic lab=GB}
N 4600 -460 4600 -490 {lab=VDD}
N 4600 -560 4600 -490 {lab=VDD}
N 4600 -430 4600 -370 {lab=PB}
C {devices/lab_wire.sym} 4600 -400 0 1 {name=l32 sig_type=std_logic lab=PB}
C {sg13g2_pr/sg13_lv_pmos.sym} 4620 -340 0 1 {name=MCASCB model=sg13_lv_pmos spiceprefix=X w=8u l=0.3u ng=4 m=1}
N 4640 -340 4700 -340 {lab=CASP}
C {devices/lab_pin.sym} 4700 -340 0 1 {name=l33 sig_type=std_logic lab=CASP}
C {devices/lab_pin.sym} 4600 -340 0 1 {name=l34 sig_type=std_logic lab=VDD}
N 4600 -310 4600 -260 {lab=NIN}
N 4600 -260 4600 -230 {lab=NIN}
N 4600 -260 4800 -260 {lab=NIN}
N 4800 -260 4800 -100 {lab=NIN}
N 4800 -100 4640 -100 {lab=NIN}
N 4800 -100 4920 -100 {lab=NIN}
C {devices/lab_wire.sym} 4680 -260 0 0 {name=l35 sig_type=std_logic lab=NIN}
C {sg13g2_pr/sg13_lv_nmos.sym} 4620 -200 0 1 {name=MCASCIN model=sg13_lv_nmos spiceprefix=X w=8u l=0.5u m=1 ng=4}
N 4640 -200 4700 -200 {lab=CASN}
C {devices/lab_pin.sym} 4700 -200 0 1 {name=l36 sig_type=std_logic lab=CASN}
C {devices/lab_pin.sym} 4600 -200 0 1 {name=l37 sig_type=std_logic lab=VSS}
N 4600 -170 4600 -130 {lab=NS}
C {devices/lab_wire.sym} 4600 -150 0 1 {name=l38 sig_type=std_logic lab=NS}
C {sg13g2_pr/sg13_lv_nmos.sym} 4620 -100 0 1 {name=MMIRRORIN model=sg13_lv_nmos spiceprefix=X w=8u l=1.5u m=1 ng=4}
N 4600 -100 4600 -70 {lab=VSS}
N 4600 -70 4600 120 {lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 4940 -460 0 0 {name=MCOPYA model=sg13_lv_pmos spiceprefix=X w=12u l=0.4u ng=4 m=1}
C {devices/lab_pin.sym} 4920 -460 0 0 {name=l39 sig_type=std_logic lab=GA}
N 4960 -460 4960 -490 {lab=VDD}
N 4960 -560 4960 -490 {lab=VDD}
N 4960 -430 4960 -370 {lab=PA}
C {devices/lab_wire.sym} 4960 -400 0 0 {name=l40 sig_type=std_logic lab=PA}
C {sg13g2_pr/sg13_lv_pmos.sym} 4940 -340 0 0 {name=MCASCA model=sg13_lv_pmos spiceprefix=X w=8u l=0.3u ng=4 m=1}
N 4920 -340 4860 -340 {lab=CASP}
C {devices/lab_pin.sym} 4860 -340 0 0 {name=l41 sig_type=std_logic lab=CASP}
C {devices/lab_pin.sym} 4960 -340 0 0 {name=l42 sig_type=std_logic lab=VDD}
N 4960 -310 4960 -260 {lab=OUT}
N 4960 -260 4960 -230 {lab=OUT}
N 4960 -260 5120 -260 {lab=OUT}
C {sg13g2_pr/sg13_lv_nmos.sym} 4940 -200 0 0 {name=MCASCOUT model=sg13_lv_nmos spiceprefix=X w=8u l=0.5u m=1 ng=4}
N 4920 -200 4860 -200 {lab=CASN}
C {devices/lab_pin.sym} 4860 -200 0 0 {name=l43 sig_type=std_logic lab=CASN}
C {devices/lab_pin.sym} 4960 -200 0 0 {name=l44 sig_type=std_logic lab=VSS}
N 4960 -170 4960 -130 {lab=NO}
C {devices/lab_wire.sym} 4960 -150 0 0 {name=l45 sig_type=std_logic lab=NO}
C {sg13g2_pr/sg13_lv_nmos.sym} 4940 -100 0 0 {name=MMIRROROUT model=sg13_lv_nmos spiceprefix=X w=8u l=1.5u m=1 ng=4}
N 4960 -100 4960 -70 {lab=VSS}
N 4960 -70 4960 120 {lab=VSS}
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
N 2400 870 4200 870 {lab=R24}
N 4200 870 4200 830 {lab=R24}
C {devices/lab_wire.sym} 3600 870 0 0 {name=l69 sig_type=std_logic lab=R24}
C {sg13g2_pr/rhigh.sym} 4200 800 2 1 {name=RMAIN25 model=rhigh spiceprefix=X w=1u l=4.26u body=VSS m=1 b=0}
N 4200 750 4200 770 {lab=R25}
C {devices/lab_wire.sym} 4200 760 0 0 {name=l70 sig_type=std_logic lab=R25}
C {sg13g2_pr/rhigh.sym} 4200 720 2 1 {name=RMAIN26 model=rhigh spiceprefix=X w=1u l=4.26u body=VSS m=1 b=0}
N 4200 670 4200 690 {lab=R26}
C {devices/lab_wire.sym} 4200 680 0 0 {name=l71 sig_type=std_logic lab=R26}
C {sg13g2_pr/rhigh.sym} 4200 640 2 1 {name=RMAIN27 model=rhigh spiceprefix=X w=1u l=4.26u body=VSS m=1 b=0}
N 4200 590 4200 610 {lab=R27}
C {devices/lab_wire.sym} 4200 600 0 0 {name=l72 sig_type=std_logic lab=R27}
C {sg13g2_pr/rhigh.sym} 4200 560 2 1 {name=RMAIN28 model=rhigh spiceprefix=X w=1u l=4.26u body=VSS m=1 b=0}
N 4200 510 4200 530 {lab=R28}
C {devices/lab_wire.sym} 4200 520 0 0 {name=l73 sig_type=std_logic lab=R28}
C {sg13g2_pr/rhigh.sym} 4200 480 2 1 {name=RMAIN29 model=rhigh spiceprefix=X w=1u l=4.26u body=VSS m=1 b=0}
N 4200 430 4200 450 {lab=R29}
C {devices/lab_wire.sym} 4200 440 0 0 {name=l74 sig_type=std_logic lab=R29}
C {sg13g2_pr/rhigh.sym} 4200 400 2 1 {name=RMAIN30 model=rhigh spiceprefix=X w=1u l=4.26u body=VSS m=1 b=0}
N 4200 370 4200 170 {lab=X}
N 4080 170 4200 170 {lab=X}
N 1100 120 2780 120 {lab=VSS}
N 2780 120 3000 120 {lab=VSS}
N 3000 120 4600 120 {lab=VSS}
N 1900 -120 2220 -120 {lab=FA}
N 2220 -120 2300 -120 {lab=FA}
N 2300 -120 2390 -120 {lab=FA}
N 2390 -120 2480 -120 {lab=FA}
N 2480 -120 2570 -120 {lab=FA}
N 2570 -120 2660 -120 {lab=FA}
N 2660 -120 2750 -120 {lab=FA}
N 2950 -120 3040 -120 {lab=FB}
N 3040 -120 3130 -120 {lab=FB}
N 3130 -120 3220 -120 {lab=FB}
N 3220 -120 3310 -120 {lab=FB}
N 3310 -120 3400 -120 {lab=FB}
N 3400 -120 3660 -120 {lab=FB}
N 3660 -120 3980 -120 {lab=FB}
N 2300 40 2390 40 {lab=MID}
N 2390 40 2480 40 {lab=MID}
N 2480 40 2570 40 {lab=MID}
N 2570 40 2660 40 {lab=MID}
N 2660 40 2750 40 {lab=MID}
N 2750 40 2780 40 {lab=MID}
N 2780 40 2950 40 {lab=MID}
N 2950 40 3000 40 {lab=MID}
N 3000 40 3040 40 {lab=MID}
N 3040 40 3130 40 {lab=MID}
N 3130 40 3220 40 {lab=MID}
N 3220 40 3310 40 {lab=MID}
N 3310 40 3400 40 {lab=MID}
C {sg13g2_pr/rhigh.sym} 2300 -80 0 0 {name=RKA1 model=rhigh spiceprefix=X w=1u l=4.26u body=VSS m=1 b=0}
C {sg13g2_pr/rhigh.sym} 2300 0 0 0 {name=RKA7 model=rhigh spiceprefix=X w=1u l=4.26u body=VSS m=1 b=0}
N 2300 -120 2300 -110 {lab=FA}
N 2300 -50 2300 -40 {lab=RKAM}
N 2300 -40 2300 -30 {lab=RKAM}
N 2300 30 2300 40 {lab=MID}
C {sg13g2_pr/rhigh.sym} 2390 -80 0 0 {name=RKA2 model=rhigh spiceprefix=X w=1u l=4.26u body=VSS m=1 b=0}
C {sg13g2_pr/rhigh.sym} 2390 0 0 0 {name=RKA8 model=rhigh spiceprefix=X w=1u l=4.26u body=VSS m=1 b=0}
N 2390 -120 2390 -110 {lab=FA}
N 2390 -50 2390 -40 {lab=RKAM}
N 2390 -40 2390 -30 {lab=RKAM}
N 2390 30 2390 40 {lab=MID}
C {sg13g2_pr/rhigh.sym} 2480 -80 0 0 {name=RKA3 model=rhigh spiceprefix=X w=1u l=4.26u body=VSS m=1 b=0}
C {sg13g2_pr/rhigh.sym} 2480 0 0 0 {name=RKA9 model=rhigh spiceprefix=X w=1u l=4.26u body=VSS m=1 b=0}
N 2480 -120 2480 -110 {lab=FA}
N 2480 -50 2480 -40 {lab=RKAM}
N 2480 -40 2480 -30 {lab=RKAM}
N 2480 30 2480 40 {lab=MID}
C {sg13g2_pr/rhigh.sym} 2570 -80 0 0 {name=RKA4 model=rhigh spiceprefix=X w=1u l=4.26u body=VSS m=1 b=0}
C {sg13g2_pr/rhigh.sym} 2570 0 0 0 {name=RKA10 model=rhigh spiceprefix=X w=1u l=4.26u body=VSS m=1 b=0}
N 2570 -120 2570 -110 {lab=FA}
N 2570 -50 2570 -40 {lab=RKAM}
N 2570 -40 2570 -30 {lab=RKAM}
N 2570 30 2570 40 {lab=MID}
C {sg13g2_pr/rhigh.sym} 2660 -80 0 0 {name=RKA5 model=rhigh spiceprefix=X w=1u l=4.26u body=VSS m=1 b=0}
C {sg13g2_pr/rhigh.sym} 2660 0 0 0 {name=RKA11 model=rhigh spiceprefix=X w=1u l=4.26u body=VSS m=1 b=0}
N 2660 -120 2660 -110 {lab=FA}
N 2660 -50 2660 -40 {lab=RKAM}
N 2660 -40 2660 -30 {lab=RKAM}
N 2660 30 2660 40 {lab=MID}
C {sg13g2_pr/rhigh.sym} 2750 -80 0 0 {name=RKA6 model=rhigh spiceprefix=X w=1u l=4.26u body=VSS m=1 b=0}
C {sg13g2_pr/rhigh.sym} 2750 0 0 0 {name=RKA12 model=rhigh spiceprefix=X w=1u l=4.26u body=VSS m=1 b=0}
N 2750 -120 2750 -110 {lab=FA}
N 2750 -50 2750 -40 {lab=RKAM}
N 2750 -40 2750 -30 {lab=RKAM}
N 2750 30 2750 40 {lab=MID}
N 2300 -40 2390 -40 {lab=RKAM}
N 2390 -40 2480 -40 {lab=RKAM}
N 2480 -40 2570 -40 {lab=RKAM}
N 2570 -40 2660 -40 {lab=RKAM}
N 2660 -40 2750 -40 {lab=RKAM}
C {devices/lab_wire.sym} 2345 -40 0 0 {name=l81 sig_type=std_logic lab=RKAM}
C {sg13g2_pr/rhigh.sym} 2950 -80 0 0 {name=RKB1 model=rhigh spiceprefix=X w=1u l=4.26u body=VSS m=1 b=0}
C {sg13g2_pr/rhigh.sym} 2950 0 0 0 {name=RKB7 model=rhigh spiceprefix=X w=1u l=4.26u body=VSS m=1 b=0}
N 2950 -120 2950 -110 {lab=FB}
N 2950 -50 2950 -40 {lab=RKBM}
N 2950 -40 2950 -30 {lab=RKBM}
N 2950 30 2950 40 {lab=MID}
C {sg13g2_pr/rhigh.sym} 3040 -80 0 0 {name=RKB2 model=rhigh spiceprefix=X w=1u l=4.26u body=VSS m=1 b=0}
C {sg13g2_pr/rhigh.sym} 3040 0 0 0 {name=RKB8 model=rhigh spiceprefix=X w=1u l=4.26u body=VSS m=1 b=0}
N 3040 -120 3040 -110 {lab=FB}
N 3040 -50 3040 -40 {lab=RKBM}
N 3040 -40 3040 -30 {lab=RKBM}
N 3040 30 3040 40 {lab=MID}
C {sg13g2_pr/rhigh.sym} 3130 -80 0 0 {name=RKB3 model=rhigh spiceprefix=X w=1u l=4.26u body=VSS m=1 b=0}
C {sg13g2_pr/rhigh.sym} 3130 0 0 0 {name=RKB9 model=rhigh spiceprefix=X w=1u l=4.26u body=VSS m=1 b=0}
N 3130 -120 3130 -110 {lab=FB}
N 3130 -50 3130 -40 {lab=RKBM}
N 3130 -40 3130 -30 {lab=RKBM}
N 3130 30 3130 40 {lab=MID}
C {sg13g2_pr/rhigh.sym} 3220 -80 0 0 {name=RKB4 model=rhigh spiceprefix=X w=1u l=4.26u body=VSS m=1 b=0}
C {sg13g2_pr/rhigh.sym} 3220 0 0 0 {name=RKB10 model=rhigh spiceprefix=X w=1u l=4.26u body=VSS m=1 b=0}
N 3220 -120 3220 -110 {lab=FB}
N 3220 -50 3220 -40 {lab=RKBM}
N 3220 -40 3220 -30 {lab=RKBM}
N 3220 30 3220 40 {lab=MID}
C {sg13g2_pr/rhigh.sym} 3310 -80 0 0 {name=RKB5 model=rhigh spiceprefix=X w=1u l=4.26u body=VSS m=1 b=0}
C {sg13g2_pr/rhigh.sym} 3310 0 0 0 {name=RKB11 model=rhigh spiceprefix=X w=1u l=4.26u body=VSS m=1 b=0}
N 3310 -120 3310 -110 {lab=FB}
N 3310 -50 3310 -40 {lab=RKBM}
N 3310 -40 3310 -30 {lab=RKBM}
N 3310 30 3310 40 {lab=MID}
C {sg13g2_pr/rhigh.sym} 3400 -80 0 0 {name=RKB6 model=rhigh spiceprefix=X w=1u l=4.26u body=VSS m=1 b=0}
C {sg13g2_pr/rhigh.sym} 3400 0 0 0 {name=RKB12 model=rhigh spiceprefix=X w=1u l=4.26u body=VSS m=1 b=0}
N 3400 -120 3400 -110 {lab=FB}
N 3400 -50 3400 -40 {lab=RKBM}
N 3400 -40 3400 -30 {lab=RKBM}
N 3400 30 3400 40 {lab=MID}
N 2950 -40 3040 -40 {lab=RKBM}
N 3040 -40 3130 -40 {lab=RKBM}
N 3130 -40 3220 -40 {lab=RKBM}
N 3220 -40 3310 -40 {lab=RKBM}
N 3310 -40 3400 -40 {lab=RKBM}
C {devices/lab_wire.sym} 2995 -40 0 0 {name=l82 sig_type=std_logic lab=RKBM}
C {devices/lab_wire.sym} 2860 40 0 0 {name=l18 sig_type=std_logic lab=MID}
C {sg13g2_pr/cap_cmim.sym} 2780 90 0 0 {name=CMID model=cap_cmim spiceprefix=X w=57.7u l=57.7u m=1}
N 2780 40 2780 60 {lab=MID}
C {sg13g2_pr/sg13_lv_nmos.sym} 2980 80 0 0 {name=MSINK model=sg13_lv_nmos spiceprefix=X w=140u l=4u ng=14 m=1}
C {devices/lab_pin.sym} 2960 80 0 0 {name=l16 sig_type=std_logic lab=IB}
N 3000 40 3000 50 {lab=MID}
N 3000 110 3000 120 {lab=VSS}
N 3000 80 3020 80 {lab=VSS}
C {devices/lab_pin.sym} 3020 80 0 1 {name=l23 sig_type=std_logic lab=VSS}
T {R_k, two halves from FA and FB to the centre tap MID} 2300 -300 0 0 0.3 0.3 {}
T {each half six parallel units, in series with six more (RKAM, RKBM)} 2300 -262 0 0 0.25 0.25 {}
T {RKA1-12, RKB1-12 1u/4.26u, the same unit as R: 24 units for matching} 2300 -244 0 0 0.25 0.25 {}
T {CMID 57.7u/57.7u, 5 pF, common-mode damping at the centre tap} 2300 -226 0 0 0.25 0.25 {}
T {MSINK 140u/4u x14: one 70 uA sink for both followers at MID,} 2300 165 0 0 0.25 0.25 {}
T {where only common mode moves, so its g_ds adds nothing to k} 2300 183 0 0 0.25 0.25 {}
