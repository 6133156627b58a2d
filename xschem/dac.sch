v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dac: 8-bit current-steering trim DAC with a half-unit source} -240 -840 0 0 0.5 0.5 {}
T {PMOS reference diode and binary sources, unit 0.2u/40u} 1200 -730 0 0 0.25 0.25 {}
T {MPREF 25.6u/40u x128} 60 -585 0 0 0.25 0.25 {}
T {128 units, drives the array gate} 60 -567 0 0 0.25 0.25 {}
T {MDETECTP 3.2u/40u x16} 830 -645 0 0 0.25 0.25 {}
T {16-unit replica of the array} 830 -627 0 0 0.25 0.25 {}
T {MSOURCE7 25.6u/40u x128} 1410 -645 0 0 0.25 0.25 {}
T {128 units, bit 7} 1410 -627 0 0 0.25 0.25 {}
T {MSOURCE6 12.8u/40u x64} 1810 -645 0 0 0.25 0.25 {}
T {64 units, bit 6} 1810 -627 0 0 0.25 0.25 {}
T {MSOURCE5 6.4u/40u x32} 2210 -645 0 0 0.25 0.25 {}
T {32 units, bit 5} 2210 -627 0 0 0.25 0.25 {}
T {MSOURCE4 3.2u/40u x16} 2610 -645 0 0 0.25 0.25 {}
T {16 units, bit 4} 2610 -627 0 0 0.25 0.25 {}
T {MSOURCE3 1.6u/40u x8} 3010 -645 0 0 0.25 0.25 {}
T {8 units, bit 3} 3010 -627 0 0 0.25 0.25 {}
T {MSOURCE2 0.8u/40u x4} 3410 -645 0 0 0.25 0.25 {}
T {4 units, bit 2} 3410 -627 0 0 0.25 0.25 {}
T {MSOURCE1 0.4u/40u x2} 3810 -645 0 0 0.25 0.25 {}
T {2 units, bit 1} 3810 -627 0 0 0.25 0.25 {}
T {MSOURCE0 0.2u/40u} 4210 -645 0 0 0.25 0.25 {}
T {1 unit, bit 0} 4210 -627 0 0 0.25 0.25 {}
T {MSOURCEHALF 0.2u/80u} 4610 -645 0 0 0.25 0.25 {}
T {half unit, twice the length} 4610 -627 0 0 0.25 0.25 {}
T {helper drive} 810 -465 0 0 0.25 0.25 {}
T {MHELPINVP 1u/0.13u} 810 -448 0 0 0.25 0.25 {}
T {MHELPINVN 0.5u/0.13u} 810 -431 0 0 0.25 0.25 {}
T {MON7/MDUMP7} 1350 -470 0 0 0.25 0.25 {}
T {1u/0.13u} 1350 -452 0 0 0.25 0.25 {}
T {MON6/MDUMP6} 1750 -470 0 0 0.25 0.25 {}
T {1u/0.13u} 1750 -452 0 0 0.25 0.25 {}
T {MON5/MDUMP5} 2150 -470 0 0 0.25 0.25 {}
T {0.5u/0.13u} 2150 -452 0 0 0.25 0.25 {}
T {MON4/MDUMP4} 2550 -470 0 0 0.25 0.25 {}
T {0.5u/0.13u} 2550 -452 0 0 0.25 0.25 {}
T {MON3/MDUMP3} 2950 -470 0 0 0.25 0.25 {}
T {0.5u/0.13u} 2950 -452 0 0 0.25 0.25 {}
T {MON2/MDUMP2} 3350 -470 0 0 0.25 0.25 {}
T {0.5u/0.13u} 3350 -452 0 0 0.25 0.25 {}
T {MON1/MDUMP1} 3750 -470 0 0 0.25 0.25 {}
T {0.5u/0.13u} 3750 -452 0 0 0.25 0.25 {}
T {MON0/MDUMP0} 4150 -470 0 0 0.25 0.25 {}
T {0.5u/0.13u} 4150 -452 0 0 0.25 0.25 {}
T {MONHALF/MDUMPHALF} 4550 -470 0 0 0.25 0.25 {}
T {0.5u/0.13u} 4550 -452 0 0 0.25 0.25 {}
T {steering switches, dump to VSS} 1200 80 0 0 0.25 0.25 {}
T {switch drive, one inverter per bit for the complement} 1200 110 0 0 0.25 0.25 {}
T {MINV7P to MINVHALFP 1u/0.13u, MINV7N to MINVHALFN 0.5u/0.13u} 1200 128 0 0 0.25 0.25 {}
T {MONHALF takes HALF and MDUMPHALF} 4300 80 0 0 0.25 0.25 {}
T {takes HALFB, so the half unit} 4300 98 0 0 0.25 0.25 {}
T {reaches OUT while HALF is low} 4300 116 0 0 0.25 0.25 {}
T {IB diode and NMOS mirrors, self-cascoded} -240 270 0 0 0.25 0.25 {}
T {10 uA diode} -40 300 0 0 0.25 0.25 {}
T {MBIASTOP 53.3u/1u x8} -40 318 0 0 0.25 0.25 {}
T {MBIASBOTTOM 6.67u/8u x2} -40 336 0 0 0.25 0.25 {}
T {3 uA, 128 LSB into the PMOS diode} 280 300 0 0 0.25 0.25 {}
T {MREFTOP 16.56u/1u x2} 280 318 0 0 0.25 0.25 {}
T {MREFBOTTOM 2.07u/8u} 280 336 0 0 0.25 0.25 {}
T {Every NMOS mirror is split into a wide short top over a long bottom because} -240 370 0 0 0.25 0.25 {}
T {the plain long NMOS has an Early voltage of only 5 to 8 V at these currents.} -240 388 0 0 0.25 0.25 {}
T {MBIASTOP, MREFTOP and MSINKTOP are eight times the width of their bottoms.} -240 406 0 0 0.25 0.25 {}
T {start-up help for the gate line} 600 270 0 0 0.25 0.25 {}
T {0.3 uA, 80% of the replica} 600 300 0 0 0.25 0.25 {}
T {MDETECTBOTTOM 0.4u/16u, no cascode:} 600 318 0 0 0.25 0.25 {}
T {a mid-node rose over VDD on fast ramps} 600 336 0 0 0.25 0.25 {}
T {MHELP 0.5u/4u, long because its} 920 300 0 0 0.25 0.25 {}
T {leakage adds to the reference} 920 318 0 0 0.25 0.25 {}
T {MHELPSINK 1u/2u, a few uA from IB} 920 336 0 0 0.25 0.25 {}
T {The array gate holds about 50 pF, which the 3 uA reference alone slews} 600 370 0 0 0.25 0.25 {}
T {in 6 us. MHELP sinks a bounded current from the line until the 16-unit} 600 388 0 0 0.25 0.25 {}
T {replica carries 80% of its final current. The sink is mirrored from IB,} 600 406 0 0 0.25 0.25 {}
T {which keeps the line free until the bias is up.} 600 424 0 0 0.25 0.25 {}
T {sink, 128.5 LSB at OUT = VDD/2, sized at tt} 4560 270 0 0 0.25 0.25 {}
T {MSINKTOP 16.56u/1u x2} 4560 288 0 0 0.25 0.25 {}
T {MSINKBOTTOM 2.07u/8u} 4560 306 0 0 0.25 0.25 {}
T {MHOLD7 hv 2u/0.45u} 1350 -434 0 0 0.25 0.25 {}
T {MHOLD6 hv 2u/0.45u} 1750 -434 0 0 0.25 0.25 {}
T {MHOLD5 hv 2u/0.45u} 2150 -434 0 0 0.25 0.25 {}
T {MHOLD4 hv 2u/0.45u} 2550 -434 0 0 0.25 0.25 {}
T {MHOLD3 hv 2u/0.45u} 2950 -434 0 0 0.25 0.25 {}
T {MHOLD2 hv 2u/0.45u} 3350 -434 0 0 0.25 0.25 {}
T {MHOLD1 hv 2u/0.45u} 3750 -434 0 0 0.25 0.25 {}
T {MHOLD0 hv 2u/0.45u} 4150 -434 0 0 0.25 0.25 {}
T {MHOLDHALF hv 2u/0.45u} 4550 -434 0 0 0.25 0.25 {}
T {reset holds, MHOLD7 to MHOLDHALF, thick-oxide NMOS 2u/0.45u, on while RST is high} 1200 170 0 0 0.25 0.25 {}
T {While the array's channels form after the supply ramp, a long source draws its channel charge from its node,} 1200 188 0 0 0.25 0.25 {}
T {and a PMOS switch cannot pass it once the node falls under its threshold: the nodes fell to -3 V at slow.} 1200 206 0 0 0.25 0.25 {}
T {During reset the code is 128, so the holds tie the dumped nodes to VSS and those of bit 7 and the half unit} 1200 224 0 0 0.25 0.25 {}
T {to OUT. Thin-oxide NMOS leaked about 1 nA each at fast and 85 C, thick-oxide ones under 1 pA.} 1200 242 0 0 0.25 0.25 {}
C {devices/iopin.sym} -240 -660 0 1 {name=p0 lab=VDD}
C {devices/iopin.sym} -240 240 0 1 {name=p1 lab=VSS}
C {devices/ipin.sym} -240 20 0 0 {name=p2 lab=IB}
C {devices/ipin.sym} 1160 -120 0 0 {name=p3 lab=D7}
C {devices/ipin.sym} 1560 -120 0 0 {name=p4 lab=D6}
C {devices/ipin.sym} 1960 -120 0 0 {name=p5 lab=D5}
C {devices/ipin.sym} 2360 -120 0 0 {name=p6 lab=D4}
C {devices/ipin.sym} 2760 -120 0 0 {name=p7 lab=D3}
C {devices/ipin.sym} 3160 -120 0 0 {name=p8 lab=D2}
C {devices/ipin.sym} 3560 -120 0 0 {name=p9 lab=D1}
C {devices/ipin.sym} 3960 -120 0 0 {name=p10 lab=D0}
C {devices/ipin.sym} 4360 10 0 0 {name=p11 lab=HALF}
C {devices/ipin.sym} 4740 -120 0 0 {name=p12 lab=RST}
C {devices/opin.sym} 4940 40 0 0 {name=p13 lab=OUT}
N -240 -660 420 -660 {lab=VDD}
N 420 -660 740 -660 {lab=VDD}
N 740 -660 1340 -660 {lab=VDD}
N 1340 -660 1740 -660 {lab=VDD}
N 1740 -660 2140 -660 {lab=VDD}
N 2140 -660 2540 -660 {lab=VDD}
N 2540 -660 2940 -660 {lab=VDD}
N 2940 -660 3340 -660 {lab=VDD}
N 3340 -660 3740 -660 {lab=VDD}
N 3740 -660 4140 -660 {lab=VDD}
N 4140 -660 4540 -660 {lab=VDD}
N -240 240 100 240 {lab=VSS}
N 100 240 420 240 {lab=VSS}
N 420 240 740 240 {lab=VSS}
N 740 240 1060 240 {lab=VSS}
N 1060 240 4820 240 {lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 80 0 0 {name=MBIASTOP model=sg13_lv_nmos spiceprefix=X w=53.3u l=1u ng=8 m=1}
C {devices/lab_pin.sym} 100 80 0 0 {name=l0 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 180 0 0 {name=MBIASBOTTOM model=sg13_lv_nmos spiceprefix=X w=6.67u l=8u ng=2 m=1}
C {devices/lab_pin.sym} 100 180 0 0 {name=l1 sig_type=std_logic lab=VSS}
N -240 20 0 20 {lab=IB}
N 0 20 100 20 {lab=IB}
N 100 20 100 50 {lab=IB}
N 100 20 320 20 {lab=IB}
N 0 20 0 80 {lab=IB}
N 0 80 0 180 {lab=IB}
N 0 80 60 80 {lab=IB}
N 0 180 60 180 {lab=IB}
C {devices/lab_wire.sym} 250 20 0 0 {name=l2 sig_type=std_logic lab=IB}
N 100 110 100 130 {lab=BIASMID}
N 100 130 100 150 {lab=BIASMID}
C {devices/lab_wire.sym} 100 130 0 1 {name=l3 sig_type=std_logic lab=BIASMID}
N 100 210 100 240 {lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 80 0 0 {name=MREFTOP model=sg13_lv_nmos spiceprefix=X w=16.56u l=1u ng=2 m=1}
C {devices/lab_pin.sym} 420 80 0 0 {name=l4 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 180 0 0 {name=MREFBOTTOM model=sg13_lv_nmos spiceprefix=X w=2.07u l=8u m=1 ng=1}
C {devices/lab_pin.sym} 420 180 0 0 {name=l5 sig_type=std_logic lab=VSS}
N 320 20 320 80 {lab=IB}
N 320 80 320 180 {lab=IB}
N 320 80 380 80 {lab=IB}
N 320 180 380 180 {lab=IB}
N 420 110 420 130 {lab=REFMID}
N 420 130 420 150 {lab=REFMID}
C {devices/lab_wire.sym} 420 130 0 1 {name=l6 sig_type=std_logic lab=REFMID}
N 420 210 420 240 {lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -560 0 0 {name=MPREF model=sg13_lv_pmos spiceprefix=X w=25.6u l=40u ng=128 m=1}
C {devices/lab_pin.sym} 420 -560 0 0 {name=l7 sig_type=std_logic lab=VDD}
N 420 -660 420 -590 {lab=VDD}
N 380 -560 360 -560 {lab=GATE}
N 360 -560 360 -500 {lab=GATE}
N 360 -500 420 -500 {lab=GATE}
N 420 -530 420 -500 {lab=GATE}
N 420 -500 420 -480 {lab=GATE}
N 420 -480 420 50 {lab=GATE}
N 420 -480 700 -480 {lab=GATE}
N 700 -480 1060 -480 {lab=GATE}
N 1060 -480 1300 -480 {lab=GATE}
N 1300 -480 1700 -480 {lab=GATE}
N 1700 -480 2100 -480 {lab=GATE}
N 2100 -480 2500 -480 {lab=GATE}
N 2500 -480 2900 -480 {lab=GATE}
N 2900 -480 3300 -480 {lab=GATE}
N 3300 -480 3700 -480 {lab=GATE}
N 3700 -480 4100 -480 {lab=GATE}
N 4100 -480 4500 -480 {lab=GATE}
C {devices/lab_wire.sym} 560 -480 0 0 {name=l8 sig_type=std_logic lab=GATE}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 -560 0 0 {name=MDETECTP model=sg13_lv_pmos spiceprefix=X w=3.2u l=40u ng=16 m=1}
C {devices/lab_pin.sym} 740 -560 0 0 {name=l9 sig_type=std_logic lab=VDD}
N 740 -660 740 -590 {lab=VDD}
N 700 -560 700 -480 {lab=GATE}
N 740 -530 740 -190 {lab=DETECT}
N 740 -190 740 50 {lab=DETECT}
N 740 -190 800 -190 {lab=DETECT}
C {devices/lab_wire.sym} 740 -350 0 0 {name=l10 sig_type=std_logic lab=DETECT}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 180 0 0 {name=MDETECTBOTTOM model=sg13_lv_nmos spiceprefix=X w=0.4u l=16u m=1 ng=1}
C {devices/lab_pin.sym} 740 180 0 0 {name=l13 sig_type=std_logic lab=VSS}
N 700 180 660 180 {lab=IB}
C {devices/lab_pin.sym} 660 180 0 0 {name=l14 sig_type=std_logic lab=IB}
N 740 50 740 150 {lab=DETECT}
N 740 210 740 240 {lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 -250 0 0 {name=MHELPINVP model=sg13_lv_pmos spiceprefix=X w=1u l=0.13u m=1 ng=1}
C {devices/lab_pin.sym} 900 -250 0 0 {name=l16 sig_type=std_logic lab=VDD}
N 900 -280 900 -300 {lab=VDD}
C {devices/lab_pin.sym} 900 -300 0 1 {name=l17 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 -130 0 0 {name=MHELPINVN model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u m=1 ng=1}
C {devices/lab_pin.sym} 900 -130 0 0 {name=l18 sig_type=std_logic lab=VSS}
N 900 -100 900 -80 {lab=VSS}
C {devices/lab_pin.sym} 900 -80 0 1 {name=l19 sig_type=std_logic lab=VSS}
N 860 -250 800 -250 {lab=DETECT}
N 800 -250 800 -190 {lab=DETECT}
N 800 -190 800 -130 {lab=DETECT}
N 800 -130 860 -130 {lab=DETECT}
N 900 -220 900 -190 {lab=HELP}
N 900 -190 900 -160 {lab=HELP}
N 900 -190 980 -190 {lab=HELP}
N 980 -190 980 80 {lab=HELP}
N 980 80 1020 80 {lab=HELP}
C {devices/lab_wire.sym} 960 -190 0 0 {name=l20 sig_type=std_logic lab=HELP}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 80 0 0 {name=MHELP model=sg13_lv_nmos spiceprefix=X w=0.5u l=4u m=1 ng=1}
C {devices/lab_pin.sym} 1060 80 0 0 {name=l21 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 180 0 0 {name=MHELPSINK model=sg13_lv_nmos spiceprefix=X w=1u l=2u m=1 ng=1}
C {devices/lab_pin.sym} 1060 180 0 0 {name=l22 sig_type=std_logic lab=VSS}
N 1020 180 980 180 {lab=IB}
C {devices/lab_pin.sym} 980 180 0 0 {name=l23 sig_type=std_logic lab=IB}
N 1060 50 1060 -480 {lab=GATE}
N 1060 110 1060 130 {lab=HELPMID}
N 1060 130 1060 150 {lab=HELPMID}
C {devices/lab_wire.sym} 1060 130 0 1 {name=l24 sig_type=std_logic lab=HELPMID}
N 1060 210 1060 240 {lab=VSS}
N 1460 40 1860 40 {lab=OUT}
N 1860 40 2260 40 {lab=OUT}
N 2260 40 2660 40 {lab=OUT}
N 2660 40 3060 40 {lab=OUT}
N 3060 40 3460 40 {lab=OUT}
N 3460 40 3860 40 {lab=OUT}
N 3860 40 4260 40 {lab=OUT}
N 4260 40 4660 40 {lab=OUT}
N 4660 40 4820 40 {lab=OUT}
N 4820 40 4940 40 {lab=OUT}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 -560 0 0 {name=MSOURCE7 model=sg13_lv_pmos spiceprefix=X w=25.6u l=40u ng=128 m=1}
C {devices/lab_pin.sym} 1340 -560 0 0 {name=l25 sig_type=std_logic lab=VDD}
N 1340 -660 1340 -590 {lab=VDD}
N 1300 -560 1300 -480 {lab=GATE}
N 1340 -530 1340 -400 {lab=NODE7}
N 1220 -400 1340 -400 {lab=NODE7}
N 1340 -400 1460 -400 {lab=NODE7}
N 1220 -400 1220 -370 {lab=NODE7}
N 1460 -400 1460 -370 {lab=NODE7}
C {devices/lab_wire.sym} 1455 -400 0 0 {name=l26 sig_type=std_logic lab=NODE7}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -340 0 0 {name=MDUMP7 model=sg13_lv_pmos spiceprefix=X w=1u l=0.13u m=1 ng=1}
C {devices/lab_pin.sym} 1220 -340 0 0 {name=l27 sig_type=std_logic lab=VDD}
N 1220 -310 1220 -270 {lab=VSS}
C {devices/lab_pin.sym} 1220 -270 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 -340 0 0 {name=MON7 model=sg13_lv_pmos spiceprefix=X w=1u l=0.13u m=1 ng=1}
C {devices/lab_pin.sym} 1460 -340 0 0 {name=l29 sig_type=std_logic lab=VDD}
N 1460 -310 1460 40 {lab=OUT}
N 1160 -120 1160 -340 {lab=D7}
N 1160 -340 1180 -340 {lab=D7}
N 1160 -120 1210 -120 {lab=D7}
N 1260 -180 1210 -180 {lab=D7}
N 1210 -180 1210 -120 {lab=D7}
N 1210 -120 1210 -60 {lab=D7}
N 1210 -60 1260 -60 {lab=D7}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 -180 0 0 {name=MINV7P model=sg13_lv_pmos spiceprefix=X w=1u l=0.13u m=1 ng=1}
C {devices/lab_pin.sym} 1300 -180 0 0 {name=l30 sig_type=std_logic lab=VDD}
N 1300 -210 1300 -240 {lab=VDD}
C {devices/lab_pin.sym} 1300 -240 0 1 {name=l31 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 -60 0 0 {name=MINV7N model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u m=1 ng=1}
C {devices/lab_pin.sym} 1300 -60 0 0 {name=l32 sig_type=std_logic lab=VSS}
N 1300 -30 1300 -10 {lab=VSS}
C {devices/lab_pin.sym} 1300 -10 0 1 {name=l33 sig_type=std_logic lab=VSS}
N 1300 -150 1300 -120 {lab=DB7}
N 1300 -120 1300 -90 {lab=DB7}
N 1300 -120 1400 -120 {lab=DB7}
N 1400 -120 1400 -340 {lab=DB7}
N 1400 -340 1420 -340 {lab=DB7}
C {devices/lab_wire.sym} 1370 -120 0 0 {name=l34 sig_type=std_logic lab=DB7}
C {sg13g2_pr/sg13_lv_pmos.sym} 1720 -560 0 0 {name=MSOURCE6 model=sg13_lv_pmos spiceprefix=X w=12.8u l=40u ng=64 m=1}
C {devices/lab_pin.sym} 1740 -560 0 0 {name=l35 sig_type=std_logic lab=VDD}
N 1740 -660 1740 -590 {lab=VDD}
N 1700 -560 1700 -480 {lab=GATE}
N 1740 -530 1740 -400 {lab=NODE6}
N 1620 -400 1740 -400 {lab=NODE6}
N 1740 -400 1860 -400 {lab=NODE6}
N 1620 -400 1620 -370 {lab=NODE6}
N 1860 -400 1860 -370 {lab=NODE6}
C {devices/lab_wire.sym} 1855 -400 0 0 {name=l36 sig_type=std_logic lab=NODE6}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -340 0 0 {name=MDUMP6 model=sg13_lv_pmos spiceprefix=X w=1u l=0.13u m=1 ng=1}
C {devices/lab_pin.sym} 1620 -340 0 0 {name=l37 sig_type=std_logic lab=VDD}
N 1620 -310 1620 -270 {lab=VSS}
C {devices/lab_pin.sym} 1620 -270 0 1 {name=l38 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1840 -340 0 0 {name=MON6 model=sg13_lv_pmos spiceprefix=X w=1u l=0.13u m=1 ng=1}
C {devices/lab_pin.sym} 1860 -340 0 0 {name=l39 sig_type=std_logic lab=VDD}
N 1860 -310 1860 40 {lab=OUT}
N 1560 -120 1560 -340 {lab=D6}
N 1560 -340 1580 -340 {lab=D6}
N 1560 -120 1610 -120 {lab=D6}
N 1660 -180 1610 -180 {lab=D6}
N 1610 -180 1610 -120 {lab=D6}
N 1610 -120 1610 -60 {lab=D6}
N 1610 -60 1660 -60 {lab=D6}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 -180 0 0 {name=MINV6P model=sg13_lv_pmos spiceprefix=X w=1u l=0.13u m=1 ng=1}
C {devices/lab_pin.sym} 1700 -180 0 0 {name=l40 sig_type=std_logic lab=VDD}
N 1700 -210 1700 -240 {lab=VDD}
C {devices/lab_pin.sym} 1700 -240 0 1 {name=l41 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 -60 0 0 {name=MINV6N model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u m=1 ng=1}
C {devices/lab_pin.sym} 1700 -60 0 0 {name=l42 sig_type=std_logic lab=VSS}
N 1700 -30 1700 -10 {lab=VSS}
C {devices/lab_pin.sym} 1700 -10 0 1 {name=l43 sig_type=std_logic lab=VSS}
N 1700 -150 1700 -120 {lab=DB6}
N 1700 -120 1700 -90 {lab=DB6}
N 1700 -120 1800 -120 {lab=DB6}
N 1800 -120 1800 -340 {lab=DB6}
N 1800 -340 1820 -340 {lab=DB6}
C {devices/lab_wire.sym} 1770 -120 0 0 {name=l44 sig_type=std_logic lab=DB6}
C {sg13g2_pr/sg13_lv_pmos.sym} 2120 -560 0 0 {name=MSOURCE5 model=sg13_lv_pmos spiceprefix=X w=6.4u l=40u ng=32 m=1}
C {devices/lab_pin.sym} 2140 -560 0 0 {name=l45 sig_type=std_logic lab=VDD}
N 2140 -660 2140 -590 {lab=VDD}
N 2100 -560 2100 -480 {lab=GATE}
N 2140 -530 2140 -400 {lab=NODE5}
N 2020 -400 2140 -400 {lab=NODE5}
N 2140 -400 2260 -400 {lab=NODE5}
N 2020 -400 2020 -370 {lab=NODE5}
N 2260 -400 2260 -370 {lab=NODE5}
C {devices/lab_wire.sym} 2255 -400 0 0 {name=l46 sig_type=std_logic lab=NODE5}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -340 0 0 {name=MDUMP5 model=sg13_lv_pmos spiceprefix=X w=0.5u l=0.13u m=1 ng=1}
C {devices/lab_pin.sym} 2020 -340 0 0 {name=l47 sig_type=std_logic lab=VDD}
N 2020 -310 2020 -270 {lab=VSS}
C {devices/lab_pin.sym} 2020 -270 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 -340 0 0 {name=MON5 model=sg13_lv_pmos spiceprefix=X w=0.5u l=0.13u m=1 ng=1}
C {devices/lab_pin.sym} 2260 -340 0 0 {name=l49 sig_type=std_logic lab=VDD}
N 2260 -310 2260 40 {lab=OUT}
N 1960 -120 1960 -340 {lab=D5}
N 1960 -340 1980 -340 {lab=D5}
N 1960 -120 2010 -120 {lab=D5}
N 2060 -180 2010 -180 {lab=D5}
N 2010 -180 2010 -120 {lab=D5}
N 2010 -120 2010 -60 {lab=D5}
N 2010 -60 2060 -60 {lab=D5}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 -180 0 0 {name=MINV5P model=sg13_lv_pmos spiceprefix=X w=1u l=0.13u m=1 ng=1}
C {devices/lab_pin.sym} 2100 -180 0 0 {name=l50 sig_type=std_logic lab=VDD}
N 2100 -210 2100 -240 {lab=VDD}
C {devices/lab_pin.sym} 2100 -240 0 1 {name=l51 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 -60 0 0 {name=MINV5N model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u m=1 ng=1}
C {devices/lab_pin.sym} 2100 -60 0 0 {name=l52 sig_type=std_logic lab=VSS}
N 2100 -30 2100 -10 {lab=VSS}
C {devices/lab_pin.sym} 2100 -10 0 1 {name=l53 sig_type=std_logic lab=VSS}
N 2100 -150 2100 -120 {lab=DB5}
N 2100 -120 2100 -90 {lab=DB5}
N 2100 -120 2200 -120 {lab=DB5}
N 2200 -120 2200 -340 {lab=DB5}
N 2200 -340 2220 -340 {lab=DB5}
C {devices/lab_wire.sym} 2170 -120 0 0 {name=l54 sig_type=std_logic lab=DB5}
C {sg13g2_pr/sg13_lv_pmos.sym} 2520 -560 0 0 {name=MSOURCE4 model=sg13_lv_pmos spiceprefix=X w=3.2u l=40u ng=16 m=1}
C {devices/lab_pin.sym} 2540 -560 0 0 {name=l55 sig_type=std_logic lab=VDD}
N 2540 -660 2540 -590 {lab=VDD}
N 2500 -560 2500 -480 {lab=GATE}
N 2540 -530 2540 -400 {lab=NODE4}
N 2420 -400 2540 -400 {lab=NODE4}
N 2540 -400 2660 -400 {lab=NODE4}
N 2420 -400 2420 -370 {lab=NODE4}
N 2660 -400 2660 -370 {lab=NODE4}
C {devices/lab_wire.sym} 2655 -400 0 0 {name=l56 sig_type=std_logic lab=NODE4}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -340 0 0 {name=MDUMP4 model=sg13_lv_pmos spiceprefix=X w=0.5u l=0.13u m=1 ng=1}
C {devices/lab_pin.sym} 2420 -340 0 0 {name=l57 sig_type=std_logic lab=VDD}
N 2420 -310 2420 -270 {lab=VSS}
C {devices/lab_pin.sym} 2420 -270 0 1 {name=l58 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2640 -340 0 0 {name=MON4 model=sg13_lv_pmos spiceprefix=X w=0.5u l=0.13u m=1 ng=1}
C {devices/lab_pin.sym} 2660 -340 0 0 {name=l59 sig_type=std_logic lab=VDD}
N 2660 -310 2660 40 {lab=OUT}
N 2360 -120 2360 -340 {lab=D4}
N 2360 -340 2380 -340 {lab=D4}
N 2360 -120 2410 -120 {lab=D4}
N 2460 -180 2410 -180 {lab=D4}
N 2410 -180 2410 -120 {lab=D4}
N 2410 -120 2410 -60 {lab=D4}
N 2410 -60 2460 -60 {lab=D4}
C {sg13g2_pr/sg13_lv_pmos.sym} 2480 -180 0 0 {name=MINV4P model=sg13_lv_pmos spiceprefix=X w=1u l=0.13u m=1 ng=1}
C {devices/lab_pin.sym} 2500 -180 0 0 {name=l60 sig_type=std_logic lab=VDD}
N 2500 -210 2500 -240 {lab=VDD}
C {devices/lab_pin.sym} 2500 -240 0 1 {name=l61 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2480 -60 0 0 {name=MINV4N model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u m=1 ng=1}
C {devices/lab_pin.sym} 2500 -60 0 0 {name=l62 sig_type=std_logic lab=VSS}
N 2500 -30 2500 -10 {lab=VSS}
C {devices/lab_pin.sym} 2500 -10 0 1 {name=l63 sig_type=std_logic lab=VSS}
N 2500 -150 2500 -120 {lab=DB4}
N 2500 -120 2500 -90 {lab=DB4}
N 2500 -120 2600 -120 {lab=DB4}
N 2600 -120 2600 -340 {lab=DB4}
N 2600 -340 2620 -340 {lab=DB4}
C {devices/lab_wire.sym} 2570 -120 0 0 {name=l64 sig_type=std_logic lab=DB4}
C {sg13g2_pr/sg13_lv_pmos.sym} 2920 -560 0 0 {name=MSOURCE3 model=sg13_lv_pmos spiceprefix=X w=1.6u l=40u ng=8 m=1}
C {devices/lab_pin.sym} 2940 -560 0 0 {name=l65 sig_type=std_logic lab=VDD}
N 2940 -660 2940 -590 {lab=VDD}
N 2900 -560 2900 -480 {lab=GATE}
N 2940 -530 2940 -400 {lab=NODE3}
N 2820 -400 2940 -400 {lab=NODE3}
N 2940 -400 3060 -400 {lab=NODE3}
N 2820 -400 2820 -370 {lab=NODE3}
N 3060 -400 3060 -370 {lab=NODE3}
C {devices/lab_wire.sym} 3055 -400 0 0 {name=l66 sig_type=std_logic lab=NODE3}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 -340 0 0 {name=MDUMP3 model=sg13_lv_pmos spiceprefix=X w=0.5u l=0.13u m=1 ng=1}
C {devices/lab_pin.sym} 2820 -340 0 0 {name=l67 sig_type=std_logic lab=VDD}
N 2820 -310 2820 -270 {lab=VSS}
C {devices/lab_pin.sym} 2820 -270 0 1 {name=l68 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3040 -340 0 0 {name=MON3 model=sg13_lv_pmos spiceprefix=X w=0.5u l=0.13u m=1 ng=1}
C {devices/lab_pin.sym} 3060 -340 0 0 {name=l69 sig_type=std_logic lab=VDD}
N 3060 -310 3060 40 {lab=OUT}
N 2760 -120 2760 -340 {lab=D3}
N 2760 -340 2780 -340 {lab=D3}
N 2760 -120 2810 -120 {lab=D3}
N 2860 -180 2810 -180 {lab=D3}
N 2810 -180 2810 -120 {lab=D3}
N 2810 -120 2810 -60 {lab=D3}
N 2810 -60 2860 -60 {lab=D3}
C {sg13g2_pr/sg13_lv_pmos.sym} 2880 -180 0 0 {name=MINV3P model=sg13_lv_pmos spiceprefix=X w=1u l=0.13u m=1 ng=1}
C {devices/lab_pin.sym} 2900 -180 0 0 {name=l70 sig_type=std_logic lab=VDD}
N 2900 -210 2900 -240 {lab=VDD}
C {devices/lab_pin.sym} 2900 -240 0 1 {name=l71 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2880 -60 0 0 {name=MINV3N model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u m=1 ng=1}
C {devices/lab_pin.sym} 2900 -60 0 0 {name=l72 sig_type=std_logic lab=VSS}
N 2900 -30 2900 -10 {lab=VSS}
C {devices/lab_pin.sym} 2900 -10 0 1 {name=l73 sig_type=std_logic lab=VSS}
N 2900 -150 2900 -120 {lab=DB3}
N 2900 -120 2900 -90 {lab=DB3}
N 2900 -120 3000 -120 {lab=DB3}
N 3000 -120 3000 -340 {lab=DB3}
N 3000 -340 3020 -340 {lab=DB3}
C {devices/lab_wire.sym} 2970 -120 0 0 {name=l74 sig_type=std_logic lab=DB3}
C {sg13g2_pr/sg13_lv_pmos.sym} 3320 -560 0 0 {name=MSOURCE2 model=sg13_lv_pmos spiceprefix=X w=0.8u l=40u ng=4 m=1}
C {devices/lab_pin.sym} 3340 -560 0 0 {name=l75 sig_type=std_logic lab=VDD}
N 3340 -660 3340 -590 {lab=VDD}
N 3300 -560 3300 -480 {lab=GATE}
N 3340 -530 3340 -400 {lab=NODE2}
N 3220 -400 3340 -400 {lab=NODE2}
N 3340 -400 3460 -400 {lab=NODE2}
N 3220 -400 3220 -370 {lab=NODE2}
N 3460 -400 3460 -370 {lab=NODE2}
C {devices/lab_wire.sym} 3455 -400 0 0 {name=l76 sig_type=std_logic lab=NODE2}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 -340 0 0 {name=MDUMP2 model=sg13_lv_pmos spiceprefix=X w=0.5u l=0.13u m=1 ng=1}
C {devices/lab_pin.sym} 3220 -340 0 0 {name=l77 sig_type=std_logic lab=VDD}
N 3220 -310 3220 -270 {lab=VSS}
C {devices/lab_pin.sym} 3220 -270 0 1 {name=l78 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3440 -340 0 0 {name=MON2 model=sg13_lv_pmos spiceprefix=X w=0.5u l=0.13u m=1 ng=1}
C {devices/lab_pin.sym} 3460 -340 0 0 {name=l79 sig_type=std_logic lab=VDD}
N 3460 -310 3460 40 {lab=OUT}
N 3160 -120 3160 -340 {lab=D2}
N 3160 -340 3180 -340 {lab=D2}
N 3160 -120 3210 -120 {lab=D2}
N 3260 -180 3210 -180 {lab=D2}
N 3210 -180 3210 -120 {lab=D2}
N 3210 -120 3210 -60 {lab=D2}
N 3210 -60 3260 -60 {lab=D2}
C {sg13g2_pr/sg13_lv_pmos.sym} 3280 -180 0 0 {name=MINV2P model=sg13_lv_pmos spiceprefix=X w=1u l=0.13u m=1 ng=1}
C {devices/lab_pin.sym} 3300 -180 0 0 {name=l80 sig_type=std_logic lab=VDD}
N 3300 -210 3300 -240 {lab=VDD}
C {devices/lab_pin.sym} 3300 -240 0 1 {name=l81 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3280 -60 0 0 {name=MINV2N model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u m=1 ng=1}
C {devices/lab_pin.sym} 3300 -60 0 0 {name=l82 sig_type=std_logic lab=VSS}
N 3300 -30 3300 -10 {lab=VSS}
C {devices/lab_pin.sym} 3300 -10 0 1 {name=l83 sig_type=std_logic lab=VSS}
N 3300 -150 3300 -120 {lab=DB2}
N 3300 -120 3300 -90 {lab=DB2}
N 3300 -120 3400 -120 {lab=DB2}
N 3400 -120 3400 -340 {lab=DB2}
N 3400 -340 3420 -340 {lab=DB2}
C {devices/lab_wire.sym} 3370 -120 0 0 {name=l84 sig_type=std_logic lab=DB2}
C {sg13g2_pr/sg13_lv_pmos.sym} 3720 -560 0 0 {name=MSOURCE1 model=sg13_lv_pmos spiceprefix=X w=0.4u l=40u ng=2 m=1}
C {devices/lab_pin.sym} 3740 -560 0 0 {name=l85 sig_type=std_logic lab=VDD}
N 3740 -660 3740 -590 {lab=VDD}
N 3700 -560 3700 -480 {lab=GATE}
N 3740 -530 3740 -400 {lab=NODE1}
N 3620 -400 3740 -400 {lab=NODE1}
N 3740 -400 3860 -400 {lab=NODE1}
N 3620 -400 3620 -370 {lab=NODE1}
N 3860 -400 3860 -370 {lab=NODE1}
C {devices/lab_wire.sym} 3855 -400 0 0 {name=l86 sig_type=std_logic lab=NODE1}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 -340 0 0 {name=MDUMP1 model=sg13_lv_pmos spiceprefix=X w=0.5u l=0.13u m=1 ng=1}
C {devices/lab_pin.sym} 3620 -340 0 0 {name=l87 sig_type=std_logic lab=VDD}
N 3620 -310 3620 -270 {lab=VSS}
C {devices/lab_pin.sym} 3620 -270 0 1 {name=l88 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3840 -340 0 0 {name=MON1 model=sg13_lv_pmos spiceprefix=X w=0.5u l=0.13u m=1 ng=1}
C {devices/lab_pin.sym} 3860 -340 0 0 {name=l89 sig_type=std_logic lab=VDD}
N 3860 -310 3860 40 {lab=OUT}
N 3560 -120 3560 -340 {lab=D1}
N 3560 -340 3580 -340 {lab=D1}
N 3560 -120 3610 -120 {lab=D1}
N 3660 -180 3610 -180 {lab=D1}
N 3610 -180 3610 -120 {lab=D1}
N 3610 -120 3610 -60 {lab=D1}
N 3610 -60 3660 -60 {lab=D1}
C {sg13g2_pr/sg13_lv_pmos.sym} 3680 -180 0 0 {name=MINV1P model=sg13_lv_pmos spiceprefix=X w=1u l=0.13u m=1 ng=1}
C {devices/lab_pin.sym} 3700 -180 0 0 {name=l90 sig_type=std_logic lab=VDD}
N 3700 -210 3700 -240 {lab=VDD}
C {devices/lab_pin.sym} 3700 -240 0 1 {name=l91 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3680 -60 0 0 {name=MINV1N model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u m=1 ng=1}
C {devices/lab_pin.sym} 3700 -60 0 0 {name=l92 sig_type=std_logic lab=VSS}
N 3700 -30 3700 -10 {lab=VSS}
C {devices/lab_pin.sym} 3700 -10 0 1 {name=l93 sig_type=std_logic lab=VSS}
N 3700 -150 3700 -120 {lab=DB1}
N 3700 -120 3700 -90 {lab=DB1}
N 3700 -120 3800 -120 {lab=DB1}
N 3800 -120 3800 -340 {lab=DB1}
N 3800 -340 3820 -340 {lab=DB1}
C {devices/lab_wire.sym} 3770 -120 0 0 {name=l94 sig_type=std_logic lab=DB1}
C {sg13g2_pr/sg13_lv_pmos.sym} 4120 -560 0 0 {name=MSOURCE0 model=sg13_lv_pmos spiceprefix=X w=0.2u l=40u ng=1 m=1}
C {devices/lab_pin.sym} 4140 -560 0 0 {name=l95 sig_type=std_logic lab=VDD}
N 4140 -660 4140 -590 {lab=VDD}
N 4100 -560 4100 -480 {lab=GATE}
N 4140 -530 4140 -400 {lab=NODE0}
N 4020 -400 4140 -400 {lab=NODE0}
N 4140 -400 4260 -400 {lab=NODE0}
N 4020 -400 4020 -370 {lab=NODE0}
N 4260 -400 4260 -370 {lab=NODE0}
C {devices/lab_wire.sym} 4255 -400 0 0 {name=l96 sig_type=std_logic lab=NODE0}
C {sg13g2_pr/sg13_lv_pmos.sym} 4000 -340 0 0 {name=MDUMP0 model=sg13_lv_pmos spiceprefix=X w=0.5u l=0.13u m=1 ng=1}
C {devices/lab_pin.sym} 4020 -340 0 0 {name=l97 sig_type=std_logic lab=VDD}
N 4020 -310 4020 -270 {lab=VSS}
C {devices/lab_pin.sym} 4020 -270 0 1 {name=l98 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 4240 -340 0 0 {name=MON0 model=sg13_lv_pmos spiceprefix=X w=0.5u l=0.13u m=1 ng=1}
C {devices/lab_pin.sym} 4260 -340 0 0 {name=l99 sig_type=std_logic lab=VDD}
N 4260 -310 4260 40 {lab=OUT}
N 3960 -120 3960 -340 {lab=D0}
N 3960 -340 3980 -340 {lab=D0}
N 3960 -120 4010 -120 {lab=D0}
N 4060 -180 4010 -180 {lab=D0}
N 4010 -180 4010 -120 {lab=D0}
N 4010 -120 4010 -60 {lab=D0}
N 4010 -60 4060 -60 {lab=D0}
C {sg13g2_pr/sg13_lv_pmos.sym} 4080 -180 0 0 {name=MINV0P model=sg13_lv_pmos spiceprefix=X w=1u l=0.13u m=1 ng=1}
C {devices/lab_pin.sym} 4100 -180 0 0 {name=l100 sig_type=std_logic lab=VDD}
N 4100 -210 4100 -240 {lab=VDD}
C {devices/lab_pin.sym} 4100 -240 0 1 {name=l101 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 4080 -60 0 0 {name=MINV0N model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u m=1 ng=1}
C {devices/lab_pin.sym} 4100 -60 0 0 {name=l102 sig_type=std_logic lab=VSS}
N 4100 -30 4100 -10 {lab=VSS}
C {devices/lab_pin.sym} 4100 -10 0 1 {name=l103 sig_type=std_logic lab=VSS}
N 4100 -150 4100 -120 {lab=DB0}
N 4100 -120 4100 -90 {lab=DB0}
N 4100 -120 4200 -120 {lab=DB0}
N 4200 -120 4200 -340 {lab=DB0}
N 4200 -340 4220 -340 {lab=DB0}
C {devices/lab_wire.sym} 4170 -120 0 0 {name=l104 sig_type=std_logic lab=DB0}
C {sg13g2_pr/sg13_lv_pmos.sym} 4520 -560 0 0 {name=MSOURCEHALF model=sg13_lv_pmos spiceprefix=X w=0.2u l=80u m=1 ng=1}
C {devices/lab_pin.sym} 4540 -560 0 0 {name=l105 sig_type=std_logic lab=VDD}
N 4540 -660 4540 -590 {lab=VDD}
N 4500 -560 4500 -480 {lab=GATE}
N 4540 -530 4540 -400 {lab=NODEHALF}
N 4420 -400 4540 -400 {lab=NODEHALF}
N 4540 -400 4660 -400 {lab=NODEHALF}
N 4420 -400 4420 -370 {lab=NODEHALF}
N 4660 -400 4660 -370 {lab=NODEHALF}
C {devices/lab_wire.sym} 4655 -400 0 0 {name=l106 sig_type=std_logic lab=NODEHALF}
C {sg13g2_pr/sg13_lv_pmos.sym} 4400 -340 0 0 {name=MDUMPHALF model=sg13_lv_pmos spiceprefix=X w=0.5u l=0.13u m=1 ng=1}
C {devices/lab_pin.sym} 4420 -340 0 0 {name=l107 sig_type=std_logic lab=VDD}
N 4420 -310 4420 -270 {lab=VSS}
C {devices/lab_pin.sym} 4420 -270 0 1 {name=l108 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 4640 -340 0 0 {name=MONHALF model=sg13_lv_pmos spiceprefix=X w=0.5u l=0.13u m=1 ng=1}
C {devices/lab_pin.sym} 4660 -340 0 0 {name=l109 sig_type=std_logic lab=VDD}
N 4660 -310 4660 40 {lab=OUT}
C {sg13g2_pr/sg13_lv_pmos.sym} 4480 -180 0 1 {name=MINVHALFP model=sg13_lv_pmos spiceprefix=X w=1u l=0.13u m=1 ng=1}
C {devices/lab_pin.sym} 4460 -180 0 1 {name=l110 sig_type=std_logic lab=VDD}
N 4460 -210 4460 -240 {lab=VDD}
C {devices/lab_pin.sym} 4460 -240 0 0 {name=l111 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 4480 -60 0 1 {name=MINVHALFN model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u m=1 ng=1}
C {devices/lab_pin.sym} 4460 -60 0 1 {name=l112 sig_type=std_logic lab=VSS}
N 4460 -30 4460 -10 {lab=VSS}
C {devices/lab_pin.sym} 4460 -10 0 0 {name=l113 sig_type=std_logic lab=VSS}
N 4460 -150 4460 -120 {lab=HALFB}
N 4460 -120 4460 -90 {lab=HALFB}
N 4460 -120 4360 -120 {lab=HALFB}
N 4360 -120 4360 -340 {lab=HALFB}
N 4360 -340 4380 -340 {lab=HALFB}
C {devices/lab_wire.sym} 4440 -120 0 0 {name=l114 sig_type=std_logic lab=HALFB}
N 4500 -180 4560 -180 {lab=HALF}
N 4560 -180 4560 -120 {lab=HALF}
N 4560 -120 4560 -60 {lab=HALF}
N 4560 -60 4500 -60 {lab=HALF}
N 4560 -60 4560 10 {lab=HALF}
N 4560 10 4360 10 {lab=HALF}
N 4560 -120 4600 -120 {lab=HALF}
N 4600 -120 4600 -340 {lab=HALF}
N 4600 -340 4620 -340 {lab=HALF}
C {sg13g2_pr/sg13_lv_nmos.sym} 4800 80 0 0 {name=MSINKTOP model=sg13_lv_nmos spiceprefix=X w=16.56u l=1u ng=2 m=1}
C {devices/lab_pin.sym} 4820 80 0 0 {name=l115 sig_type=std_logic lab=VSS}
N 4780 80 4740 80 {lab=IB}
C {devices/lab_pin.sym} 4740 80 0 0 {name=l116 sig_type=std_logic lab=IB}
C {sg13g2_pr/sg13_lv_nmos.sym} 4800 180 0 0 {name=MSINKBOTTOM model=sg13_lv_nmos spiceprefix=X w=2.07u l=8u m=1 ng=1}
C {devices/lab_pin.sym} 4820 180 0 0 {name=l117 sig_type=std_logic lab=VSS}
N 4780 180 4740 180 {lab=IB}
C {devices/lab_pin.sym} 4740 180 0 0 {name=l118 sig_type=std_logic lab=IB}
N 4820 50 4820 40 {lab=OUT}
N 4820 110 4820 130 {lab=SINKMID}
N 4820 130 4820 150 {lab=SINKMID}
C {devices/lab_wire.sym} 4820 130 0 1 {name=l119 sig_type=std_logic lab=SINKMID}
N 4820 210 4820 240 {lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1320 -330 0 0 {name=MHOLD7 model=sg13_hv_nmos spiceprefix=X w=2u l=0.45u ng=1 m=1}
N 1340 -400 1340 -360 {lab=NODE7}
C {devices/lab_pin.sym} 1340 -330 0 0 {name=lhold7b sig_type=std_logic lab=VSS}
N 1340 -300 1340 -280 {lab=OUT}
C {devices/lab_pin.sym} 1340 -280 0 1 {name=lhold7s sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 1300 -330 0 1 {name=lhold7g sig_type=std_logic lab=RSTH}
C {sg13g2_pr/sg13_hv_nmos.sym} 1720 -330 0 0 {name=MHOLD6 model=sg13_hv_nmos spiceprefix=X w=2u l=0.45u ng=1 m=1}
N 1740 -400 1740 -360 {lab=NODE6}
C {devices/lab_pin.sym} 1740 -330 0 0 {name=lhold6b sig_type=std_logic lab=VSS}
N 1740 -300 1740 -280 {lab=VSS}
C {devices/lab_pin.sym} 1740 -280 0 1 {name=lhold6s sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1700 -330 0 1 {name=lhold6g sig_type=std_logic lab=RSTH}
C {sg13g2_pr/sg13_hv_nmos.sym} 2120 -330 0 0 {name=MHOLD5 model=sg13_hv_nmos spiceprefix=X w=2u l=0.45u ng=1 m=1}
N 2140 -400 2140 -360 {lab=NODE5}
C {devices/lab_pin.sym} 2140 -330 0 0 {name=lhold5b sig_type=std_logic lab=VSS}
N 2140 -300 2140 -280 {lab=VSS}
C {devices/lab_pin.sym} 2140 -280 0 1 {name=lhold5s sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2100 -330 0 1 {name=lhold5g sig_type=std_logic lab=RSTH}
C {sg13g2_pr/sg13_hv_nmos.sym} 2520 -330 0 0 {name=MHOLD4 model=sg13_hv_nmos spiceprefix=X w=2u l=0.45u ng=1 m=1}
N 2540 -400 2540 -360 {lab=NODE4}
C {devices/lab_pin.sym} 2540 -330 0 0 {name=lhold4b sig_type=std_logic lab=VSS}
N 2540 -300 2540 -280 {lab=VSS}
C {devices/lab_pin.sym} 2540 -280 0 1 {name=lhold4s sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2500 -330 0 1 {name=lhold4g sig_type=std_logic lab=RSTH}
C {sg13g2_pr/sg13_hv_nmos.sym} 2920 -330 0 0 {name=MHOLD3 model=sg13_hv_nmos spiceprefix=X w=2u l=0.45u ng=1 m=1}
N 2940 -400 2940 -360 {lab=NODE3}
C {devices/lab_pin.sym} 2940 -330 0 0 {name=lhold3b sig_type=std_logic lab=VSS}
N 2940 -300 2940 -280 {lab=VSS}
C {devices/lab_pin.sym} 2940 -280 0 1 {name=lhold3s sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2900 -330 0 1 {name=lhold3g sig_type=std_logic lab=RSTH}
C {sg13g2_pr/sg13_hv_nmos.sym} 3320 -330 0 0 {name=MHOLD2 model=sg13_hv_nmos spiceprefix=X w=2u l=0.45u ng=1 m=1}
N 3340 -400 3340 -360 {lab=NODE2}
C {devices/lab_pin.sym} 3340 -330 0 0 {name=lhold2b sig_type=std_logic lab=VSS}
N 3340 -300 3340 -280 {lab=VSS}
C {devices/lab_pin.sym} 3340 -280 0 1 {name=lhold2s sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3300 -330 0 1 {name=lhold2g sig_type=std_logic lab=RSTH}
C {sg13g2_pr/sg13_hv_nmos.sym} 3720 -330 0 0 {name=MHOLD1 model=sg13_hv_nmos spiceprefix=X w=2u l=0.45u ng=1 m=1}
N 3740 -400 3740 -360 {lab=NODE1}
C {devices/lab_pin.sym} 3740 -330 0 0 {name=lhold1b sig_type=std_logic lab=VSS}
N 3740 -300 3740 -280 {lab=VSS}
C {devices/lab_pin.sym} 3740 -280 0 1 {name=lhold1s sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3700 -330 0 1 {name=lhold1g sig_type=std_logic lab=RSTH}
C {sg13g2_pr/sg13_hv_nmos.sym} 4120 -330 0 0 {name=MHOLD0 model=sg13_hv_nmos spiceprefix=X w=2u l=0.45u ng=1 m=1}
N 4140 -400 4140 -360 {lab=NODE0}
C {devices/lab_pin.sym} 4140 -330 0 0 {name=lhold0b sig_type=std_logic lab=VSS}
N 4140 -300 4140 -280 {lab=VSS}
C {devices/lab_pin.sym} 4140 -280 0 1 {name=lhold0s sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 4100 -330 0 1 {name=lhold0g sig_type=std_logic lab=RSTH}
C {sg13g2_pr/sg13_hv_nmos.sym} 4520 -330 0 0 {name=MHOLDHALF model=sg13_hv_nmos spiceprefix=X w=2u l=0.45u ng=1 m=1}
N 4540 -400 4540 -360 {lab=NODEHALF}
C {devices/lab_pin.sym} 4540 -330 0 0 {name=lholdHALFb sig_type=std_logic lab=VSS}
N 4540 -300 4540 -280 {lab=OUT}
C {devices/lab_pin.sym} 4540 -280 0 1 {name=lholdHALFs sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 4500 -330 0 1 {name=lholdHALFg sig_type=std_logic lab=RSTH}
T {reset drive} 4780 -420 0 0 0.25 0.25 {}
T {MRSTINVP 1u/0.13u, MRSTINVN 0.5u/0.13u} 4780 -402 0 0 0.25 0.25 {}
T {MHOLDDRVP 0.5u/0.13u, MHOLDDRVN 0.5u/0.13u} 4780 -384 0 0 0.25 0.25 {}
T {MHOLDSINK 0.15u/4u from IB: RSTH falls in} 4780 -366 0 0 0.25 0.25 {}
T {50 to 85 ns (90 to 10%), so the holds' gate charge} 4780 -348 0 0 0.25 0.25 {}
T {does not pull the small nodes under VSS on release} 4780 -330 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4800 -260 0 0 {name=MRSTINVP model=sg13_lv_pmos spiceprefix=X w=1u l=0.13u ng=1 m=1}
C {devices/lab_pin.sym} 4820 -260 0 0 {name=lrstinvpb sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 4820 -290 0 0 {name=lrstinvps sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 4800 -160 0 0 {name=MRSTINVN model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u ng=1 m=1}
C {devices/lab_pin.sym} 4820 -160 0 0 {name=lrstinvnb sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 4820 -130 0 0 {name=lrstinvns sig_type=std_logic lab=VSS}
N 4780 -260 4780 -160 {lab=RST}
N 4780 -160 4780 -120 {lab=RST}
N 4740 -120 4780 -120 {lab=RST}
N 4820 -230 4820 -190 {lab=RSTB}
C {devices/lab_wire.sym} 4820 -210 0 0 {name=lrstb sig_type=std_logic lab=RSTB}
C {sg13g2_pr/sg13_lv_pmos.sym} 4900 -260 0 0 {name=MHOLDDRVP model=sg13_lv_pmos spiceprefix=X w=0.5u l=0.13u ng=1 m=1}
C {devices/lab_pin.sym} 4880 -260 0 1 {name=lholddrvpg sig_type=std_logic lab=RSTB}
C {devices/lab_pin.sym} 4920 -260 0 0 {name=lholddrvpb sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 4920 -290 0 0 {name=lholddrvps sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 4900 -160 0 0 {name=MHOLDDRVN model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u ng=1 m=1}
C {devices/lab_pin.sym} 4880 -160 0 1 {name=lholddrvng sig_type=std_logic lab=RSTB}
C {devices/lab_pin.sym} 4920 -160 0 0 {name=lholddrvnb sig_type=std_logic lab=VSS}
N 4920 -230 4920 -190 {lab=RSTH}
C {devices/lab_wire.sym} 4920 -210 0 0 {name=lrsth sig_type=std_logic lab=RSTH}
C {sg13g2_pr/sg13_lv_nmos.sym} 4900 -60 0 0 {name=MHOLDSINK model=sg13_lv_nmos spiceprefix=X w=0.15u l=4u ng=1 m=1}
C {devices/lab_pin.sym} 4880 -60 0 1 {name=lholdsinkg sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 4920 -60 0 0 {name=lholdsinkb sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 4920 -30 0 0 {name=lholdsinks sig_type=std_logic lab=VSS}
N 4920 -130 4920 -90 {lab=HOLDMID}
C {devices/lab_wire.sym} 4920 -110 0 0 {name=lholdmid sig_type=std_logic lab=HOLDMID}
