v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ota2: resistor-based transconductor, two flipped voltage followers impress O1 - X on R_k} -700 -520 0 0 0.5 0.5 {}
C {devices/iopin.sym} -700 -420 0 0 {name=p0 lab=VDD}
C {devices/iopin.sym} -700 520 0 0 {name=p1 lab=VSS}
C {devices/ipin.sym} -700 0 0 0 {name=p2 lab=IB}
C {devices/ipin.sym} -300 400 0 0 {name=p3 lab=O1}
C {devices/ipin.sym} 2300 400 0 0 {name=p4 lab=X}
C {devices/opin.sym} 1500 -110 0 0 {name=p5 lab=OUT}
C {devices/lab_pin.sym} -700 -420 0 0 {name=l0 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -700 520 0 0 {name=l1 sig_type=std_logic lab=VSS}
T {bias: PMOS reference and cascode gates} -700 -460 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 80 0 0 {name=MBIAS model=sg13_lv_nmos spiceprefix=X w=20u l=4u ng=2 m=1}
C {devices/lab_pin.sym} -580 80 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -580 110 0 0 {name=l3 sig_type=std_logic lab=VSS}
N -700 0 -640 0 {lab=IB}
N -640 0 -580 0 {lab=IB}
N -580 0 -580 50 {lab=IB}
N -620 80 -640 80 {lab=IB}
N -640 80 -640 0 {lab=IB}
C {sg13g2_pr/sg13_lv_nmos.sym} -500 80 0 0 {name=MBIASP model=sg13_lv_nmos spiceprefix=X w=10u l=4u ng=1 m=1}
C {devices/lab_pin.sym} -480 80 0 0 {name=l4 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -520 80 0 1 {name=l5 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} -480 110 0 0 {name=l6 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -500 -300 0 0 {name=MDIODEP model=sg13_lv_pmos spiceprefix=X w=5u l=2u ng=1 m=1}
C {devices/lab_pin.sym} -480 -300 0 0 {name=l7 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -480 -330 0 0 {name=l8 sig_type=std_logic lab=VDD}
N -480 -270 -480 -240 {lab=BIASP}
N -480 -240 -480 50 {lab=BIASP}
N -520 -300 -540 -300 {lab=BIASP}
N -540 -300 -540 -240 {lab=BIASP}
N -540 -240 -480 -240 {lab=BIASP}
C {devices/lab_wire.sym} -480 -100 0 0 {name=l9 sig_type=std_logic lab=BIASP}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 80 0 0 {name=MCASPSINK model=sg13_lv_nmos spiceprefix=X w=5u l=4u ng=1 m=1}
C {devices/lab_pin.sym} -380 80 0 0 {name=l10 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -420 80 0 1 {name=l11 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} -380 110 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 -300 0 0 {name=MCASP model=sg13_lv_pmos spiceprefix=X w=1u l=6u ng=1 m=1}
C {devices/lab_pin.sym} -380 -300 0 0 {name=l13 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -380 -330 0 0 {name=l14 sig_type=std_logic lab=VDD}
N -380 -270 -380 -240 {lab=CASP}
N -380 -240 -380 50 {lab=CASP}
N -420 -300 -440 -300 {lab=CASP}
N -440 -300 -440 -240 {lab=CASP}
N -440 -240 -380 -240 {lab=CASP}
C {devices/lab_wire.sym} -380 -100 0 0 {name=l15 sig_type=std_logic lab=CASP}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -300 0 0 {name=MCASNSOURCE model=sg13_lv_pmos spiceprefix=X w=2.5u l=2u ng=1 m=1}
C {devices/lab_pin.sym} -280 -300 0 0 {name=l16 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -320 -300 0 1 {name=l17 sig_type=std_logic lab=BIASP}
C {devices/lab_pin.sym} -280 -330 0 0 {name=l18 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 80 0 0 {name=MCASN model=sg13_lv_nmos spiceprefix=X w=1u l=12u ng=1 m=1}
C {devices/lab_pin.sym} -280 80 0 0 {name=l19 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -280 110 0 0 {name=l20 sig_type=std_logic lab=VSS}
N -280 -270 -280 20 {lab=CASN}
N -280 20 -280 50 {lab=CASN}
N -320 80 -340 80 {lab=CASN}
N -340 80 -340 20 {lab=CASN}
N -340 20 -280 20 {lab=CASN}
C {devices/lab_wire.sym} -280 -100 0 0 {name=l21 sig_type=std_logic lab=CASN}
T {MBIAS: IB diode, 10 uA} -700 180 0 0 0.25 0.25 {}
T {MBIASP: 5 uA into the PMOS diode} -700 200 0 0 0.25 0.25 {}
T {MDIODEP: PMOS reference, 5 uA} -700 220 0 0 0.25 0.25 {}
T {MCASPSINK: 2.5 uA for the PMOS cascode bias} -700 240 0 0 0.25 0.25 {}
T {MCASP: narrow and long, about 0.3 V across the copies} -700 260 0 0 0.25 0.25 {}
T {MCASNSOURCE: 2.5 uA for the NMOS cascode bias} -700 280 0 0 0.25 0.25 {}
T {MCASN: narrow and long, about 0.2 V across the mirror} -700 300 0 0 0.25 0.25 {}
T {follower on O1; MBOOTA holds MFOLLOWA's VDS constant, which keeps A_vf near 1} -60 -460 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=MBOOTSOURCEA model=sg13_lv_pmos spiceprefix=X w=2u l=2u ng=1 m=1}
C {devices/lab_pin.sym} 20 -300 0 0 {name=l22 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 -300 0 1 {name=l23 sig_type=std_logic lab=BIASP}
C {devices/lab_pin.sym} 20 -330 0 0 {name=l24 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -300 0 0 {name=MLOADA model=sg13_lv_pmos spiceprefix=X w=20u l=2u ng=4 m=1}
C {devices/lab_pin.sym} 120 -300 0 0 {name=l25 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 80 -300 0 1 {name=l26 sig_type=std_logic lab=BIASP}
C {devices/lab_pin.sym} 120 -330 0 0 {name=l27 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -180 0 0 {name=MCASFA model=sg13_lv_nmos spiceprefix=X w=10u l=1u ng=1 m=1}
C {devices/lab_pin.sym} 120 -180 0 0 {name=l28 sig_type=std_logic lab=FA}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -60 0 0 {name=MFOLLOWA model=sg13_lv_nmos spiceprefix=X w=40u l=1u ng=4 m=1}
C {devices/lab_pin.sym} 120 -60 0 0 {name=l29 sig_type=std_logic lab=FA}
C {devices/lab_pin.sym} 80 -60 0 1 {name=l30 sig_type=std_logic lab=O1}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -120 0 0 {name=MBOOTA model=sg13_lv_nmos spiceprefix=X w=1u l=7u ng=1 m=1}
C {devices/lab_pin.sym} 20 -120 0 0 {name=l31 sig_type=std_logic lab=FA}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 80 0 0 {name=MSINKA model=sg13_lv_nmos spiceprefix=X w=70u l=4u ng=7 m=1}
C {devices/lab_pin.sym} 120 80 0 0 {name=l32 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 80 80 0 1 {name=l33 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 120 110 0 0 {name=l34 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 -300 0 0 {name=MSHUNTA model=sg13_lv_pmos spiceprefix=X w=12u l=0.4u ng=3 m=1}
C {devices/lab_pin.sym} 280 -300 0 0 {name=l35 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 280 -330 0 0 {name=l36 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 -180 0 0 {name=MSHUNTCASCA model=sg13_lv_pmos spiceprefix=X w=8u l=0.3u ng=2 m=1}
C {devices/lab_pin.sym} 280 -180 0 0 {name=l37 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 240 -180 0 1 {name=l38 sig_type=std_logic lab=CASP}
N 120 -270 120 -240 {lab=GA}
N 120 -240 120 -210 {lab=GA}
N 120 -240 200 -240 {lab=GA}
N 200 -240 200 -300 {lab=GA}
N 200 -300 240 -300 {lab=GA}
C {devices/lab_wire.sym} 160 -240 0 0 {name=l39 sig_type=std_logic lab=GA}
N 120 -150 120 -90 {lab=DA}
C {devices/lab_wire.sym} 120 -120 0 0 {name=l40 sig_type=std_logic lab=DA}
N 20 -270 20 -200 {lab=BOOTA}
N 20 -200 20 -150 {lab=BOOTA}
N -20 -120 -40 -120 {lab=BOOTA}
N -40 -120 -40 -200 {lab=BOOTA}
N -40 -200 20 -200 {lab=BOOTA}
N 20 -200 60 -200 {lab=BOOTA}
N 60 -200 60 -180 {lab=BOOTA}
N 60 -180 80 -180 {lab=BOOTA}
C {devices/lab_wire.sym} 40 -200 0 0 {name=l41 sig_type=std_logic lab=BOOTA}
N 120 -30 120 0 {lab=FA}
N 120 0 120 50 {lab=FA}
N 20 -90 20 0 {lab=FA}
N 20 0 120 0 {lab=FA}
N 120 0 280 0 {lab=FA}
N 280 -150 280 0 {lab=FA}
C {devices/lab_wire.sym} 200 0 0 0 {name=l42 sig_type=std_logic lab=FA}
N 280 -270 280 -210 {lab=SA}
C {devices/lab_wire.sym} 280 -240 0 0 {name=l43 sig_type=std_logic lab=SA}
T {MFOLLOWA: 40 um2 for offset, body on its source} -60 160 0 0 0.25 0.25 {}
T {MCASFA: cascode, gate rides on the output} -60 180 0 0 0.25 0.25 {}
T {MBOOTA: sets the following device's VDS} -60 200 0 0 0.25 0.25 {}
T {MBOOTSOURCEA: 2 uA for the level shift} -60 220 0 0 0.25 0.25 {}
T {MLOADA: constant 20 uA in the following device} -60 240 0 0 0.25 0.25 {}
T {MSHUNTA: 13 uA quiescent, supplies the R_k current} -60 260 0 0 0.25 0.25 {}
T {MSHUNTCASCA: same VDS as the output copies} -60 280 0 0 0.25 0.25 {}
T {MSINKA: 35 uA sink, wide for headroom at slow} -60 300 0 0 0.25 0.25 {}
T {follower on X, equal to the follower on O1} 940 -460 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -300 0 0 {name=MBOOTSOURCEB model=sg13_lv_pmos spiceprefix=X w=2u l=2u ng=1 m=1}
C {devices/lab_pin.sym} 1020 -300 0 0 {name=l44 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 980 -300 0 1 {name=l45 sig_type=std_logic lab=BIASP}
C {devices/lab_pin.sym} 1020 -330 0 0 {name=l46 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -300 0 0 {name=MLOADB model=sg13_lv_pmos spiceprefix=X w=20u l=2u ng=4 m=1}
C {devices/lab_pin.sym} 1120 -300 0 0 {name=l47 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1080 -300 0 1 {name=l48 sig_type=std_logic lab=BIASP}
C {devices/lab_pin.sym} 1120 -330 0 0 {name=l49 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -180 0 0 {name=MCASFB model=sg13_lv_nmos spiceprefix=X w=10u l=1u ng=1 m=1}
C {devices/lab_pin.sym} 1120 -180 0 0 {name=l50 sig_type=std_logic lab=FB}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -60 0 0 {name=MFOLLOWB model=sg13_lv_nmos spiceprefix=X w=40u l=1u ng=4 m=1}
C {devices/lab_pin.sym} 1120 -60 0 0 {name=l51 sig_type=std_logic lab=FB}
C {devices/lab_pin.sym} 1080 -60 0 1 {name=l52 sig_type=std_logic lab=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -120 0 0 {name=MBOOTB model=sg13_lv_nmos spiceprefix=X w=1u l=7u ng=1 m=1}
C {devices/lab_pin.sym} 1020 -120 0 0 {name=l53 sig_type=std_logic lab=FB}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 80 0 0 {name=MSINKB model=sg13_lv_nmos spiceprefix=X w=70u l=4u ng=7 m=1}
C {devices/lab_pin.sym} 1120 80 0 0 {name=l54 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1080 80 0 1 {name=l55 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 1120 110 0 0 {name=l56 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 -300 0 0 {name=MSHUNTB model=sg13_lv_pmos spiceprefix=X w=12u l=0.4u ng=3 m=1}
C {devices/lab_pin.sym} 1280 -300 0 0 {name=l57 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1280 -330 0 0 {name=l58 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 -180 0 0 {name=MSHUNTCASCB model=sg13_lv_pmos spiceprefix=X w=8u l=0.3u ng=2 m=1}
C {devices/lab_pin.sym} 1280 -180 0 0 {name=l59 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1240 -180 0 1 {name=l60 sig_type=std_logic lab=CASP}
N 1120 -270 1120 -240 {lab=GB}
N 1120 -240 1120 -210 {lab=GB}
N 1120 -240 1200 -240 {lab=GB}
N 1200 -240 1200 -300 {lab=GB}
N 1200 -300 1240 -300 {lab=GB}
C {devices/lab_wire.sym} 1160 -240 0 0 {name=l61 sig_type=std_logic lab=GB}
N 1120 -150 1120 -90 {lab=DB}
C {devices/lab_wire.sym} 1120 -120 0 0 {name=l62 sig_type=std_logic lab=DB}
N 1020 -270 1020 -200 {lab=BOOTB}
N 1020 -200 1020 -150 {lab=BOOTB}
N 980 -120 960 -120 {lab=BOOTB}
N 960 -120 960 -200 {lab=BOOTB}
N 960 -200 1020 -200 {lab=BOOTB}
N 1020 -200 1060 -200 {lab=BOOTB}
N 1060 -200 1060 -180 {lab=BOOTB}
N 1060 -180 1080 -180 {lab=BOOTB}
C {devices/lab_wire.sym} 1040 -200 0 0 {name=l63 sig_type=std_logic lab=BOOTB}
N 1120 -30 1120 0 {lab=FB}
N 1120 0 1120 50 {lab=FB}
N 1020 -90 1020 0 {lab=FB}
N 1020 0 1120 0 {lab=FB}
N 1120 0 1280 0 {lab=FB}
N 1280 -150 1280 0 {lab=FB}
C {devices/lab_wire.sym} 1200 0 0 0 {name=l64 sig_type=std_logic lab=FB}
N 1280 -270 1280 -210 {lab=SB}
C {devices/lab_wire.sym} 1280 -240 0 0 {name=l65 sig_type=std_logic lab=SB}
T {MFOLLOWB: 40 um2 for offset, body on its source} 940 160 0 0 0.25 0.25 {}
T {MCASFB: cascode, gate rides on the output} 940 180 0 0 0.25 0.25 {}
T {MBOOTB: sets the following device's VDS} 940 200 0 0 0.25 0.25 {}
T {MBOOTSOURCEB: 2 uA for the level shift} 940 220 0 0 0.25 0.25 {}
T {MLOADB: constant 20 uA in the following device} 940 240 0 0 0.25 0.25 {}
T {MSHUNTB: 13 uA quiescent, supplies the R_k current} 940 260 0 0 0.25 0.25 {}
T {MSHUNTCASCB: same VDS as the output copies} 940 280 0 0 0.25 0.25 {}
T {MSINKB: 35 uA sink, wide for headroom at slow} 940 300 0 0 0.25 0.25 {}
T {R_k: two halves of 3 parallel units, the same unit as R's} 420 -80 0 0 0.25 0.25 {}
T {CMID loads the follower loops in common mode, where R_k carries no current} 420 -60 0 0 0.25 0.25 {}
N 280 0 440 0 {lab=FA}
N 440 0 500 0 {lab=FA}
N 500 0 560 0 {lab=FA}
C {sg13g2_pr/rhigh.sym} 440 60 0 0 {name=RKA1 model=rhigh spiceprefix=X w=1u l=4.26u body=VSS m=1 b=0}
C {sg13g2_pr/rhigh.sym} 500 60 0 0 {name=RKA2 model=rhigh spiceprefix=X w=1u l=4.26u body=VSS m=1 b=0}
C {sg13g2_pr/rhigh.sym} 560 60 0 0 {name=RKA3 model=rhigh spiceprefix=X w=1u l=4.26u body=VSS m=1 b=0}
N 500 0 500 30 {lab=FA}
N 560 0 560 30 {lab=FA}
N 440 0 440 30 {lab=FA}
C {sg13g2_pr/rhigh.sym} 720 60 2 0 {name=RKB1 model=rhigh spiceprefix=X w=1u l=4.26u body=VSS m=1 b=0}
N 720 0 720 30 {lab=FB}
C {sg13g2_pr/rhigh.sym} 780 60 2 0 {name=RKB2 model=rhigh spiceprefix=X w=1u l=4.26u body=VSS m=1 b=0}
N 780 0 780 30 {lab=FB}
C {sg13g2_pr/rhigh.sym} 840 60 2 0 {name=RKB3 model=rhigh spiceprefix=X w=1u l=4.26u body=VSS m=1 b=0}
N 840 0 840 30 {lab=FB}
N 720 0 780 0 {lab=FB}
N 780 0 840 0 {lab=FB}
N 840 0 1020 0 {lab=FB}
N 440 90 500 90 {lab=MID}
N 500 90 560 90 {lab=MID}
N 560 90 640 90 {lab=MID}
N 640 90 720 90 {lab=MID}
N 720 90 780 90 {lab=MID}
N 780 90 840 90 {lab=MID}
C {devices/lab_wire.sym} 600 90 0 0 {name=l66 sig_type=std_logic lab=MID}
C {sg13g2_pr/cap_cmim.sym} 640 160 0 0 {name=CMID model=cap_cmim spiceprefix=X w=57.7u l=57.7u m=1}
N 640 90 640 130 {lab=MID}
C {devices/lab_pin.sym} 640 190 0 0 {name=l67 sig_type=std_logic lab=VSS}
T {CMID: 5 pF, common-mode damping} 660 150 0 0 0.25 0.25 {}
T {output: class-AB push-pull, copies of both follower currents} 1360 -460 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -300 0 0 {name=MCOPYA model=sg13_lv_pmos spiceprefix=X w=12u l=0.4u ng=3 m=1}
C {devices/lab_pin.sym} 1420 -300 0 0 {name=l68 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1380 -300 0 1 {name=l69 sig_type=std_logic lab=GA}
C {devices/lab_pin.sym} 1420 -330 0 0 {name=l70 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -180 0 0 {name=MCASCA model=sg13_lv_pmos spiceprefix=X w=8u l=0.3u ng=2 m=1}
C {devices/lab_pin.sym} 1420 -180 0 0 {name=l71 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1380 -180 0 1 {name=l72 sig_type=std_logic lab=CASP}
N 1420 -270 1420 -210 {lab=PA}
C {devices/lab_wire.sym} 1420 -240 0 0 {name=l73 sig_type=std_logic lab=PA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -300 0 0 {name=MCOPYB model=sg13_lv_pmos spiceprefix=X w=12u l=0.4u ng=3 m=1}
C {devices/lab_pin.sym} 1620 -300 0 0 {name=l74 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1580 -300 0 1 {name=l75 sig_type=std_logic lab=GB}
C {devices/lab_pin.sym} 1620 -330 0 0 {name=l76 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -180 0 0 {name=MCASCB model=sg13_lv_pmos spiceprefix=X w=8u l=0.3u ng=2 m=1}
C {devices/lab_pin.sym} 1620 -180 0 0 {name=l77 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1580 -180 0 1 {name=l78 sig_type=std_logic lab=CASP}
N 1620 -270 1620 -210 {lab=PB}
C {devices/lab_wire.sym} 1620 -240 0 0 {name=l79 sig_type=std_logic lab=PB}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -40 0 0 {name=MCASCIN model=sg13_lv_nmos spiceprefix=X w=6u l=0.5u ng=1 m=1}
C {devices/lab_pin.sym} 1620 -40 0 0 {name=l80 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1580 -40 0 1 {name=l81 sig_type=std_logic lab=CASN}
N 1620 -150 1620 -110 {lab=NIN}
N 1620 -110 1620 -70 {lab=NIN}
C {devices/lab_wire.sym} 1620 -110 0 0 {name=l82 sig_type=std_logic lab=NIN}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 80 0 0 {name=MMIRRORIN model=sg13_lv_nmos spiceprefix=X w=6u l=1u ng=1 m=1}
C {devices/lab_pin.sym} 1620 80 0 0 {name=l83 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1580 80 0 1 {name=l84 sig_type=std_logic lab=NIN}
C {devices/lab_pin.sym} 1620 110 0 0 {name=l85 sig_type=std_logic lab=VSS}
N 1620 -10 1620 50 {lab=NS}
C {devices/lab_wire.sym} 1620 20 0 0 {name=l86 sig_type=std_logic lab=NS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -40 0 0 {name=MCASCOUT model=sg13_lv_nmos spiceprefix=X w=6u l=0.5u ng=1 m=1}
C {devices/lab_pin.sym} 1420 -40 0 0 {name=l87 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1380 -40 0 1 {name=l88 sig_type=std_logic lab=CASN}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 80 0 0 {name=MMIRROROUT model=sg13_lv_nmos spiceprefix=X w=6u l=1u ng=1 m=1}
C {devices/lab_pin.sym} 1420 80 0 0 {name=l89 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1380 80 0 1 {name=l90 sig_type=std_logic lab=NIN}
C {devices/lab_pin.sym} 1420 110 0 0 {name=l91 sig_type=std_logic lab=VSS}
N 1420 -150 1420 -110 {lab=OUT}
N 1420 -110 1420 -70 {lab=OUT}
N 1420 -110 1500 -110 {lab=OUT}
N 1420 -10 1420 50 {lab=NO}
C {devices/lab_wire.sym} 1420 20 0 0 {name=l92 sig_type=std_logic lab=NO}
T {MCOPYA: copy of the O1 follower current} 1360 160 0 0 0.25 0.25 {}
T {MCASCA: output cascode for low g_out} 1360 180 0 0 0.25 0.25 {}
T {MCOPYB: copy of the X follower current} 1360 200 0 0 0.25 0.25 {}
T {MCASCB: matches the output cascode} 1360 220 0 0 0.25 0.25 {}
T {MCASCIN: input cascode, sets equal VDS} 1360 240 0 0 0.25 0.25 {}
T {MMIRRORIN: high-swing cascode mirror input} 1360 260 0 0 0.25 0.25 {}
T {MMIRROROUT: sinks the X follower copy from OUT} 1360 280 0 0 0.25 0.25 {}
T {MCASCOUT: output cascode for low g_out} 1360 300 0 0 0.25 0.25 {}
T {R: 31 units in series from O1 to X, R unit, 6.45 kohm} -300 330 0 0 0.25 0.25 {}
N -300 400 -230 400 {lab=O1}
C {sg13g2_pr/rhigh.sym} -200 400 3 0 {name=RMAIN1 model=rhigh spiceprefix=X w=1u l=4.26u body=VSS m=1 b=0}
N -170 400 -150 400 {lab=R1}
C {devices/lab_wire.sym} -160 400 0 0 {name=l93 sig_type=std_logic lab=R1}
C {sg13g2_pr/rhigh.sym} -120 400 3 0 {name=RMAIN2 model=rhigh spiceprefix=X w=1u l=4.26u body=VSS m=1 b=0}
N -90 400 -70 400 {lab=R2}
C {devices/lab_wire.sym} -80 400 0 0 {name=l94 sig_type=std_logic lab=R2}
C {sg13g2_pr/rhigh.sym} -40 400 3 0 {name=RMAIN3 model=rhigh spiceprefix=X w=1u l=4.26u body=VSS m=1 b=0}
N -10 400 10 400 {lab=R3}
C {devices/lab_wire.sym} 0 400 0 0 {name=l95 sig_type=std_logic lab=R3}
C {sg13g2_pr/rhigh.sym} 40 400 3 0 {name=RMAIN4 model=rhigh spiceprefix=X w=1u l=4.26u body=VSS m=1 b=0}
N 70 400 90 400 {lab=R4}
C {devices/lab_wire.sym} 80 400 0 0 {name=l96 sig_type=std_logic lab=R4}
C {sg13g2_pr/rhigh.sym} 120 400 3 0 {name=RMAIN5 model=rhigh spiceprefix=X w=1u l=4.26u body=VSS m=1 b=0}
N 150 400 170 400 {lab=R5}
C {devices/lab_wire.sym} 160 400 0 0 {name=l97 sig_type=std_logic lab=R5}
C {sg13g2_pr/rhigh.sym} 200 400 3 0 {name=RMAIN6 model=rhigh spiceprefix=X w=1u l=4.26u body=VSS m=1 b=0}
N 230 400 250 400 {lab=R6}
C {devices/lab_wire.sym} 240 400 0 0 {name=l98 sig_type=std_logic lab=R6}
C {sg13g2_pr/rhigh.sym} 280 400 3 0 {name=RMAIN7 model=rhigh spiceprefix=X w=1u l=4.26u body=VSS m=1 b=0}
N 310 400 330 400 {lab=R7}
C {devices/lab_wire.sym} 320 400 0 0 {name=l99 sig_type=std_logic lab=R7}
C {sg13g2_pr/rhigh.sym} 360 400 3 0 {name=RMAIN8 model=rhigh spiceprefix=X w=1u l=4.26u body=VSS m=1 b=0}
N 390 400 410 400 {lab=R8}
C {devices/lab_wire.sym} 400 400 0 0 {name=l100 sig_type=std_logic lab=R8}
C {sg13g2_pr/rhigh.sym} 440 400 3 0 {name=RMAIN9 model=rhigh spiceprefix=X w=1u l=4.26u body=VSS m=1 b=0}
N 470 400 490 400 {lab=R9}
C {devices/lab_wire.sym} 480 400 0 0 {name=l101 sig_type=std_logic lab=R9}
C {sg13g2_pr/rhigh.sym} 520 400 3 0 {name=RMAIN10 model=rhigh spiceprefix=X w=1u l=4.26u body=VSS m=1 b=0}
N 550 400 570 400 {lab=R10}
C {devices/lab_wire.sym} 560 400 0 0 {name=l102 sig_type=std_logic lab=R10}
C {sg13g2_pr/rhigh.sym} 600 400 3 0 {name=RMAIN11 model=rhigh spiceprefix=X w=1u l=4.26u body=VSS m=1 b=0}
N 630 400 650 400 {lab=R11}
C {devices/lab_wire.sym} 640 400 0 0 {name=l103 sig_type=std_logic lab=R11}
C {sg13g2_pr/rhigh.sym} 680 400 3 0 {name=RMAIN12 model=rhigh spiceprefix=X w=1u l=4.26u body=VSS m=1 b=0}
N 710 400 730 400 {lab=R12}
C {devices/lab_wire.sym} 720 400 0 0 {name=l104 sig_type=std_logic lab=R12}
C {sg13g2_pr/rhigh.sym} 760 400 3 0 {name=RMAIN13 model=rhigh spiceprefix=X w=1u l=4.26u body=VSS m=1 b=0}
N 790 400 810 400 {lab=R13}
C {devices/lab_wire.sym} 800 400 0 0 {name=l105 sig_type=std_logic lab=R13}
C {sg13g2_pr/rhigh.sym} 840 400 3 0 {name=RMAIN14 model=rhigh spiceprefix=X w=1u l=4.26u body=VSS m=1 b=0}
N 870 400 890 400 {lab=R14}
C {devices/lab_wire.sym} 880 400 0 0 {name=l106 sig_type=std_logic lab=R14}
C {sg13g2_pr/rhigh.sym} 920 400 3 0 {name=RMAIN15 model=rhigh spiceprefix=X w=1u l=4.26u body=VSS m=1 b=0}
N 950 400 970 400 {lab=R15}
C {devices/lab_wire.sym} 960 400 0 0 {name=l107 sig_type=std_logic lab=R15}
C {sg13g2_pr/rhigh.sym} 1000 400 3 0 {name=RMAIN16 model=rhigh spiceprefix=X w=1u l=4.26u body=VSS m=1 b=0}
N 1030 400 1050 400 {lab=R16}
C {devices/lab_wire.sym} 1040 400 0 0 {name=l108 sig_type=std_logic lab=R16}
C {sg13g2_pr/rhigh.sym} 1080 400 3 0 {name=RMAIN17 model=rhigh spiceprefix=X w=1u l=4.26u body=VSS m=1 b=0}
N 1110 400 1130 400 {lab=R17}
C {devices/lab_wire.sym} 1120 400 0 0 {name=l109 sig_type=std_logic lab=R17}
C {sg13g2_pr/rhigh.sym} 1160 400 3 0 {name=RMAIN18 model=rhigh spiceprefix=X w=1u l=4.26u body=VSS m=1 b=0}
N 1190 400 1210 400 {lab=R18}
C {devices/lab_wire.sym} 1200 400 0 0 {name=l110 sig_type=std_logic lab=R18}
C {sg13g2_pr/rhigh.sym} 1240 400 3 0 {name=RMAIN19 model=rhigh spiceprefix=X w=1u l=4.26u body=VSS m=1 b=0}
N 1270 400 1290 400 {lab=R19}
C {devices/lab_wire.sym} 1280 400 0 0 {name=l111 sig_type=std_logic lab=R19}
C {sg13g2_pr/rhigh.sym} 1320 400 3 0 {name=RMAIN20 model=rhigh spiceprefix=X w=1u l=4.26u body=VSS m=1 b=0}
N 1350 400 1370 400 {lab=R20}
C {devices/lab_wire.sym} 1360 400 0 0 {name=l112 sig_type=std_logic lab=R20}
C {sg13g2_pr/rhigh.sym} 1400 400 3 0 {name=RMAIN21 model=rhigh spiceprefix=X w=1u l=4.26u body=VSS m=1 b=0}
N 1430 400 1450 400 {lab=R21}
C {devices/lab_wire.sym} 1440 400 0 0 {name=l113 sig_type=std_logic lab=R21}
C {sg13g2_pr/rhigh.sym} 1480 400 3 0 {name=RMAIN22 model=rhigh spiceprefix=X w=1u l=4.26u body=VSS m=1 b=0}
N 1510 400 1530 400 {lab=R22}
C {devices/lab_wire.sym} 1520 400 0 0 {name=l114 sig_type=std_logic lab=R22}
C {sg13g2_pr/rhigh.sym} 1560 400 3 0 {name=RMAIN23 model=rhigh spiceprefix=X w=1u l=4.26u body=VSS m=1 b=0}
N 1590 400 1610 400 {lab=R23}
C {devices/lab_wire.sym} 1600 400 0 0 {name=l115 sig_type=std_logic lab=R23}
C {sg13g2_pr/rhigh.sym} 1640 400 3 0 {name=RMAIN24 model=rhigh spiceprefix=X w=1u l=4.26u body=VSS m=1 b=0}
N 1670 400 1690 400 {lab=R24}
C {devices/lab_wire.sym} 1680 400 0 0 {name=l116 sig_type=std_logic lab=R24}
C {sg13g2_pr/rhigh.sym} 1720 400 3 0 {name=RMAIN25 model=rhigh spiceprefix=X w=1u l=4.26u body=VSS m=1 b=0}
N 1750 400 1770 400 {lab=R25}
C {devices/lab_wire.sym} 1760 400 0 0 {name=l117 sig_type=std_logic lab=R25}
C {sg13g2_pr/rhigh.sym} 1800 400 3 0 {name=RMAIN26 model=rhigh spiceprefix=X w=1u l=4.26u body=VSS m=1 b=0}
N 1830 400 1850 400 {lab=R26}
C {devices/lab_wire.sym} 1840 400 0 0 {name=l118 sig_type=std_logic lab=R26}
C {sg13g2_pr/rhigh.sym} 1880 400 3 0 {name=RMAIN27 model=rhigh spiceprefix=X w=1u l=4.26u body=VSS m=1 b=0}
N 1910 400 1930 400 {lab=R27}
C {devices/lab_wire.sym} 1920 400 0 0 {name=l119 sig_type=std_logic lab=R27}
C {sg13g2_pr/rhigh.sym} 1960 400 3 0 {name=RMAIN28 model=rhigh spiceprefix=X w=1u l=4.26u body=VSS m=1 b=0}
N 1990 400 2010 400 {lab=R28}
C {devices/lab_wire.sym} 2000 400 0 0 {name=l120 sig_type=std_logic lab=R28}
C {sg13g2_pr/rhigh.sym} 2040 400 3 0 {name=RMAIN29 model=rhigh spiceprefix=X w=1u l=4.26u body=VSS m=1 b=0}
N 2070 400 2090 400 {lab=R29}
C {devices/lab_wire.sym} 2080 400 0 0 {name=l121 sig_type=std_logic lab=R29}
C {sg13g2_pr/rhigh.sym} 2120 400 3 0 {name=RMAIN30 model=rhigh spiceprefix=X w=1u l=4.26u body=VSS m=1 b=0}
N 2150 400 2170 400 {lab=R30}
C {devices/lab_wire.sym} 2160 400 0 0 {name=l122 sig_type=std_logic lab=R30}
C {sg13g2_pr/rhigh.sym} 2200 400 3 0 {name=RMAIN31 model=rhigh spiceprefix=X w=1u l=4.26u body=VSS m=1 b=0}
N 2230 400 2300 400 {lab=X}
