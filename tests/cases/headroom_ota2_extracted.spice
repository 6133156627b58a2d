* ota2, extracted by Magic
.subckt ota2 VDD VSS IB O1 X OUT
X0 VSS IB mid VSS sg13_lv_nmos ad=2p pd=10.4u as=2p ps=10.4u w=10u l=4u pre_layout=0
X1 da O1 fa fa sg13_lv_nmos ad=2p pd=10.4u as=2p ps=10.4u w=10u l=1u pre_layout=0
X2 mid IB VSS VSS sg13_lv_nmos ad=2p pd=10.4u as=2p ps=10.4u w=10u l=4u pre_layout=0
X3 sb casp fb VDD sg13_lv_pmos ad=1.4p pd=8.7u as=0.8p ps=4.4u w=4u l=0.3u pre_layout=0
X4 fa O1 da fa sg13_lv_nmos ad=2p pd=10.4u as=2p ps=10.4u w=10u l=1u pre_layout=0
X5 pa ga VDD VDD sg13_lv_pmos ad=1.4p pd=8.7u as=0.8p ps=4.4u w=4u l=0.4u pre_layout=0
X6 VDD ga pa VDD sg13_lv_pmos ad=0.8p pd=4.4u as=0.8p ps=4.4u w=4u l=0.4u pre_layout=0
X7 fa mid VSS rhigh l=4.26u w=1u
X8 ga boota da fa sg13_lv_nmos ad=3.5p pd=20.7u as=3.5p ps=20.7u w=10u l=1u pre_layout=0
X9 db X fb fb sg13_lv_nmos ad=2p pd=10.4u as=2p ps=10.4u w=10u l=1u pre_layout=0
X10 gb bootb db fb sg13_lv_nmos ad=3.5p pd=20.7u as=3.5p ps=20.7u w=10u l=1u pre_layout=0
X11 sa ga VDD VDD sg13_lv_pmos ad=1.4p pd=8.7u as=0.8p ps=4.4u w=4u l=0.4u pre_layout=0
X12 VDD gb sb VDD sg13_lv_pmos ad=0.8p pd=4.4u as=0.8p ps=4.4u w=4u l=0.4u pre_layout=0
X13 sa casp fa VDD sg13_lv_pmos ad=1.4p pd=8.7u as=0.8p ps=4.4u w=4u l=0.3u pre_layout=0
X14 pb gb VDD VDD sg13_lv_pmos ad=1.4p pd=8.7u as=0.8p ps=4.4u w=4u l=0.4u pre_layout=0
X15 pb casp nin VDD sg13_lv_pmos ad=1.4p pd=8.7u as=0.8p ps=4.4u w=4u l=0.3u pre_layout=0
X16 OUT casp pa VDD sg13_lv_pmos ad=0.8p pd=4.4u as=1.4p ps=8.7u w=4u l=0.3u pre_layout=0
X17 nin casn ns VSS sg13_lv_nmos ad=2.1p pd=12.7u as=2.1p ps=12.7u w=6u l=0.5u pre_layout=0
X18 ns nin VSS VSS sg13_lv_nmos ad=2.1p pd=12.7u as=2.1p ps=12.7u w=6u l=1u pre_layout=0
X19 no nin VSS VSS sg13_lv_nmos ad=2.1p pd=12.7u as=2.1p ps=12.7u w=6u l=1u pre_layout=0
X20 OUT casn no VSS sg13_lv_nmos ad=2.1p pd=12.7u as=2.1p ps=12.7u w=6u l=0.5u pre_layout=0
X21 VDD biasp ga VDD sg13_lv_pmos ad=1.75p pd=10.7u as=1p ps=5.4u w=5u l=2u pre_layout=0
X22 gb biasp VDD VDD sg13_lv_pmos ad=1p pd=5.4u as=1p ps=5.4u w=5u l=2u pre_layout=0
X23 IB IB VSS VSS sg13_lv_nmos ad=2p pd=10.4u as=3.5p ps=20.7u w=10u l=4u pre_layout=0
Cw0 IB VSS 1.0031e-13
Cw1 O1 fa 6.26877e-15
.ends
