v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias: IBIAS mirrored into one 10 uA PMOS source a block} -120 -320 0 0 0.5 0.5 {}
T {input diode, long for matching} -100 150 0 0 0.25 0.25 {}
T {MNIN 4u/2u} -100 170 0 0 0.25 0.25 {}
T {1:1 into the PMOS diode} 150 150 0 0 0.25 0.25 {}
T {MNCOPY 4u/2u} 150 170 0 0 0.25 0.25 {}
T {PMOS reference, 10 uA} 150 -270 0 0 0.25 0.25 {}
T {MPDIODE 8u/2u} 150 -250 0 0 0.25 0.25 {}
T {10 uA to each block, 8u/2u, equal to the diode} 420 -270 0 0 0.25 0.25 {}
C {devices/iopin.sym} -120 -200 0 0 {name=p0 lab=VDD}
C {devices/iopin.sym} -120 200 0 0 {name=p1 lab=VSS}
C {devices/ipin.sym} -120 -40 0 0 {name=p2 lab=IBIAS}
C {devices/opin.sym} 460 0 0 0 {name=p3 lab=IB_OTA1}
C {devices/opin.sym} 620 0 0 0 {name=p4 lab=IB_OTA2}
C {devices/opin.sym} 780 0 0 0 {name=p5 lab=IB_VMID}
C {devices/opin.sym} 940 0 0 0 {name=p6 lab=IB_DAC}
N -120 -200 260 -200 {lab=VDD}
N 260 -200 460 -200 {lab=VDD}
N 460 -200 620 -200 {lab=VDD}
N 620 -200 780 -200 {lab=VDD}
N 780 -200 940 -200 {lab=VDD}
N -120 200 20 200 {lab=VSS}
N 20 200 260 200 {lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MNIN model=sg13_lv_nmos spiceprefix=X w=4u l=2u ng=1 m=1}
C {devices/lab_pin.sym} 20 100 0 0 {name=l0 sig_type=std_logic lab=VSS}
N -120 -40 20 -40 {lab=IBIAS}
N 20 -40 20 40 {lab=IBIAS}
N 20 40 20 70 {lab=IBIAS}
N 20 40 -40 40 {lab=IBIAS}
N -40 40 -40 100 {lab=IBIAS}
N -40 100 -20 100 {lab=IBIAS}
N 20 130 20 200 {lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 100 0 0 {name=MNCOPY model=sg13_lv_nmos spiceprefix=X w=4u l=2u ng=1 m=1}
C {devices/lab_pin.sym} 260 100 0 0 {name=l1 sig_type=std_logic lab=VSS}
N 100 100 220 100 {lab=IBIAS}
N 100 40 100 100 {lab=IBIAS}
N 20 40 100 40 {lab=IBIAS}
N 260 130 260 200 {lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 -140 0 0 {name=MPDIODE model=sg13_lv_pmos spiceprefix=X w=8u l=2u ng=1 m=1}
C {devices/lab_pin.sym} 260 -140 0 0 {name=l2 sig_type=std_logic lab=VDD}
N 260 -200 260 -170 {lab=VDD}
N 260 -110 260 -80 {lab=PGATE}
N 260 -80 260 70 {lab=PGATE}
N 200 -80 260 -80 {lab=PGATE}
N 200 -140 200 -80 {lab=PGATE}
N 200 -140 220 -140 {lab=PGATE}
N 260 -80 420 -80 {lab=PGATE}
N 420 -80 580 -80 {lab=PGATE}
N 580 -80 740 -80 {lab=PGATE}
N 740 -80 900 -80 {lab=PGATE}
C {devices/lab_wire.sym} 340 -80 0 0 {name=l3 sig_type=std_logic lab=PGATE}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 -140 0 0 {name=MPOTA1 model=sg13_lv_pmos spiceprefix=X w=8u l=2u ng=1 m=1}
C {devices/lab_pin.sym} 460 -140 0 0 {name=l4 sig_type=std_logic lab=VDD}
N 460 -200 460 -170 {lab=VDD}
N 420 -80 420 -140 {lab=PGATE}
N 460 -110 460 0 {lab=IB_OTA1}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -140 0 0 {name=MPOTA2 model=sg13_lv_pmos spiceprefix=X w=8u l=2u ng=1 m=1}
C {devices/lab_pin.sym} 620 -140 0 0 {name=l5 sig_type=std_logic lab=VDD}
N 620 -200 620 -170 {lab=VDD}
N 580 -80 580 -140 {lab=PGATE}
N 620 -110 620 0 {lab=IB_OTA2}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 -140 0 0 {name=MPVMID model=sg13_lv_pmos spiceprefix=X w=8u l=2u ng=1 m=1}
C {devices/lab_pin.sym} 780 -140 0 0 {name=l6 sig_type=std_logic lab=VDD}
N 780 -200 780 -170 {lab=VDD}
N 740 -80 740 -140 {lab=PGATE}
N 780 -110 780 0 {lab=IB_VMID}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 -140 0 0 {name=MPDAC model=sg13_lv_pmos spiceprefix=X w=8u l=2u ng=1 m=1}
C {devices/lab_pin.sym} 940 -140 0 0 {name=l7 sig_type=std_logic lab=VDD}
N 940 -200 940 -170 {lab=VDD}
N 900 -80 900 -140 {lab=PGATE}
N 940 -110 940 0 {lab=IB_DAC}
