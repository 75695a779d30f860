* mirror, extracted by Magic
.subckt mirror vdd vss out ref
X0a ref ref vss vss sg13_lv_nmos w=2u l=4u
X0b ref ref vss vss sg13_lv_nmos w=2u l=4u
X0c ref ref vss vss sg13_lv_nmos w=2u l=4u
X0d ref ref vss vss sg13_lv_nmos w=2u l=4u
X1 vss ref out vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=8u l=4u pre_layout=0
X2 vss vss vss vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=8u l=4u pre_layout=0
X3 ref en vdd vdd sg13_lv_pmos w=6.4u l=0.5u
X4 vdd en ref vdd sg13_lv_pmos w=6.4u l=0.5u
X5 ref en vdd vdd sg13_lv_pmos w=6.4u
+ l=0.5u
X6 vdd en ref vdd sg13_lv_pmos w=6.4u l=0.5u
X7 vdd ref vss rppd l=24.5u w=1u
X8 en out vss vss sg13_lv_nmos w=0.74u l=0.13u
X9 en out vdd vdd sg13_lv_pmos w=1.12u l=0.13u
.ends
