v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {core: multiplied capacitor, R path capacitor, sense pair and port damping} -100 -320 0 0 0.5 0.5 {}
T {core capacitor, multiplied by k} 230 -60 0 0 0.25 0.25 {}
T {CMAIN 57.7u x 57.7u, 5 pF} 230 -40 0 0 0.25 0.25 {}
T {across R, sets the R path pole} 430 -60 0 0 0.25 0.25 {}
T {CF 12.85u x 12.85u, 0.25 pF} 430 -40 0 0 0.25 0.25 {}
T {sense pair, 2 pF each} 760 -140 0 0 0.25 0.25 {}
T {CSENSE integrates the offset current in calibration} 760 -120 0 0 0.25 0.25 {}
T {CREF matches it, so the reset error is common} 760 -100 0 0 0.25 0.25 {}
T {CSENSE, CREF 36.5u x 36.5u} 760 -80 0 0 0.25 0.25 {}
T {port damping, resistive above about 3.5 MHz, so OTA1's loop} 1200 -200 0 0 0.25 0.25 {}
T {through OTA2 and the port keeps its margin however the port is driven} 1200 -180 0 0 0.25 0.25 {}
T {R_d, 1.75 kohm, gm2 R_d about 0.8 at every corner} 1330 -60 0 0 0.25 0.25 {}
T {RDAMP 4u/5u} 1330 -40 0 0 0.25 0.25 {}
T {C_d, 4 x 12.9 pF, centres Ceq between the fast and slow crossings and damps OTA1 loop} 1890 150 0 0 0.25 0.25 {}
T {CDAMP1 to CDAMP4 92.5u x 92.5u} 1890 170 0 0 0.25 0.25 {}
C {devices/iopin.sym} 1200 -100 0 1 {name=p0 lab=PORT}
C {devices/iopin.sym} 0 -100 0 1 {name=p1 lab=CT}
C {devices/iopin.sym} 0 100 0 1 {name=p2 lab=X}
C {devices/iopin.sym} 600 -100 0 0 {name=p3 lab=O1}
C {devices/iopin.sym} 700 0 0 1 {name=p4 lab=SENSE}
C {devices/iopin.sym} 1100 0 0 0 {name=p5 lab=REF}
C {devices/iopin.sym} -100 300 0 1 {name=p6 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 200 0 0 0 {name=CMAIN model=cap_cmim spiceprefix=X w=57.7u l=57.7u m=1}
N 0 -100 200 -100 {lab=CT}
N 200 -100 200 -30 {lab=CT}
N 0 100 200 100 {lab=X}
N 200 30 200 100 {lab=X}
N 200 100 400 100 {lab=X}
C {sg13g2_pr/cap_cmim.sym} 400 0 0 0 {name=CF model=cap_cmim spiceprefix=X w=12.85u l=12.85u m=1}
N 400 30 400 100 {lab=X}
N 400 -30 400 -100 {lab=O1}
N 400 -100 600 -100 {lab=O1}
C {sg13g2_pr/cap_cmim.sym} 800 100 0 0 {name=CSENSE model=cap_cmim spiceprefix=X w=36.5u l=36.5u m=1}
N 700 0 800 0 {lab=SENSE}
N 800 0 800 70 {lab=SENSE}
N 800 130 800 300 {lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1000 100 0 0 {name=CREF model=cap_cmim spiceprefix=X w=36.5u l=36.5u m=1}
N 1100 0 1000 0 {lab=REF}
N 1000 0 1000 70 {lab=REF}
N 1000 130 1000 300 {lab=VSS}
C {sg13g2_pr/rhigh.sym} 1300 0 0 0 {name=RDAMP model=rhigh spiceprefix=X w=4u l=5u body=VSS m=1 b=0}
N 1200 -100 1300 -100 {lab=PORT}
N 1300 -100 1300 -30 {lab=PORT}
N 1300 30 1300 100 {lab=DAMP}
N 1300 100 1400 100 {lab=DAMP}
C {devices/lab_wire.sym} 1350 100 0 0 {name=l0 sig_type=std_logic lab=DAMP}
N 1400 100 1550 100 {lab=DAMP}
N 1550 100 1700 100 {lab=DAMP}
N 1700 100 1850 100 {lab=DAMP}
C {sg13g2_pr/cap_cmim.sym} 1400 170 0 0 {name=CDAMP1 model=cap_cmim spiceprefix=X w=92.5u l=92.5u m=1}
C {sg13g2_pr/cap_cmim.sym} 1550 170 0 0 {name=CDAMP2 model=cap_cmim spiceprefix=X w=92.5u l=92.5u m=1}
C {sg13g2_pr/cap_cmim.sym} 1700 170 0 0 {name=CDAMP3 model=cap_cmim spiceprefix=X w=92.5u l=92.5u m=1}
C {sg13g2_pr/cap_cmim.sym} 1850 170 0 0 {name=CDAMP4 model=cap_cmim spiceprefix=X w=92.5u l=92.5u m=1}
N 1400 100 1400 140 {lab=DAMP}
N 1550 100 1550 140 {lab=DAMP}
N 1700 100 1700 140 {lab=DAMP}
N 1850 100 1850 140 {lab=DAMP}
N 1400 200 1400 300 {lab=VSS}
N 1550 200 1550 300 {lab=VSS}
N 1700 200 1700 300 {lab=VSS}
N 1850 200 1850 300 {lab=VSS}
N -100 300 800 300 {lab=VSS}
N 800 300 1000 300 {lab=VSS}
N 1000 300 1400 300 {lab=VSS}
N 1400 300 1550 300 {lab=VSS}
N 1550 300 1700 300 {lab=VSS}
N 1700 300 1850 300 {lab=VSS}
