v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -560 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -520 0 0 {name=p3 lab=inp}
C {ipin.sym} -400 -480 0 0 {name=p4 lab=inm}
C {opin.sym} -400 -440 0 0 {name=p5 lab=out}
C {ipin.sym} -400 -400 0 0 {name=p6 lab=speed}
C {ipin.sym} -400 -360 0 0 {name=p7 lab=vbp_tail}
C {ipin.sym} -400 -320 0 0 {name=p8 lab=vbn_fold}
C {ipin.sym} -400 -280 0 0 {name=p9 lab=vbn_casc}
C {ipin.sym} -400 -240 0 0 {name=p10 lab=vbp_casc}
C {iopin.sym} -400 -200 0 0 {name=p11 lab=foldl}
C {iopin.sym} -400 -160 0 0 {name=p12 lab=foldr}
C {opin.sym} -400 -120 0 0 {name=p13 lab=boost}
C {ipin.sym} -400 -80 0 0 {name=p14 lab=casc}
T {tail, 1 fixed leg and 3 switched legs} 0 -700 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -600 0 0 {name=MT0 l=0.5u w=64u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -570 0 1 {name=l13 sig_type=std_logic lab=tail}
C {lab_pin.sym} -20 -600 0 0 {name=l14 sig_type=std_logic lab=vbp_tail}
C {lab_pin.sym} 20 -630 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -600 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {25 uA leg at the pair density} -60 -555 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 -600 0 0 {name=MT1 l=0.5u w=64u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 -570 0 1 {name=l17 sig_type=std_logic lab=tail}
C {lab_pin.sym} 240 -600 0 0 {name=l18 sig_type=std_logic lab=tail_sw}
C {lab_pin.sym} 280 -630 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 -600 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 -600 0 0 {name=MT2 l=0.5u w=64u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 -570 0 1 {name=l21 sig_type=std_logic lab=tail}
C {lab_pin.sym} 500 -600 0 0 {name=l22 sig_type=std_logic lab=tail_sw}
C {lab_pin.sym} 540 -630 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 540 -600 0 1 {name=l24 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 -600 0 0 {name=MT3 l=0.5u w=64u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 -570 0 1 {name=l25 sig_type=std_logic lab=tail}
C {lab_pin.sym} 760 -600 0 0 {name=l26 sig_type=std_logic lab=tail_sw}
C {lab_pin.sym} 800 -630 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 800 -600 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {input pair, bulk on its own source} 0 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -330 0 0 {name=M1 l=0.5u w=128u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -300 0 1 {name=l29 sig_type=std_logic lab=foldl}
C {lab_pin.sym} -20 -330 0 0 {name=l30 sig_type=std_logic lab=inp}
C {lab_pin.sym} 20 -360 0 1 {name=l31 sig_type=std_logic lab=tail}
C {lab_pin.sym} 20 -330 0 1 {name=l32 sig_type=std_logic lab=tail}
T {gm/ID 20 at 50 uA, near weak inversion for headroom} -60 -285 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 -330 0 0 {name=M2 l=0.5u w=128u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 -300 0 1 {name=l33 sig_type=std_logic lab=foldr}
C {lab_pin.sym} 240 -330 0 0 {name=l34 sig_type=std_logic lab=inm}
C {lab_pin.sym} 280 -360 0 1 {name=l35 sig_type=std_logic lab=tail}
C {lab_pin.sym} 280 -330 0 1 {name=l36 sig_type=std_logic lab=tail}
T {same as M1} 200 -285 0 0 0.2 0.2 {}
T {folding sources, 1 fixed leg and 3 switched legs a side} 0 -150 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MFL0 l=0.8u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l37 sig_type=std_logic lab=foldl}
C {lab_pin.sym} -20 0 0 0 {name=l38 sig_type=std_logic lab=vbn_fold}
C {lab_pin.sym} 20 30 0 1 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l40 sig_type=std_logic lab=vss}
T {25 uA leg, area for about 1 mV input sigma} -60 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 0 0 0 {name=MFL1 l=0.8u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 -30 0 1 {name=l41 sig_type=std_logic lab=foldl}
C {lab_pin.sym} 240 0 0 0 {name=l42 sig_type=std_logic lab=fold_sw}
C {lab_pin.sym} 280 30 0 1 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 0 0 1 {name=l44 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 0 0 0 {name=MFL2 l=0.8u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -30 0 1 {name=l45 sig_type=std_logic lab=foldl}
C {lab_pin.sym} 500 0 0 0 {name=l46 sig_type=std_logic lab=fold_sw}
C {lab_pin.sym} 540 30 0 1 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 0 0 1 {name=l48 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 0 0 0 {name=MFL3 l=0.8u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 -30 0 1 {name=l49 sig_type=std_logic lab=foldl}
C {lab_pin.sym} 760 0 0 0 {name=l50 sig_type=std_logic lab=fold_sw}
C {lab_pin.sym} 800 30 0 1 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 800 0 0 1 {name=l52 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 0 0 0 {name=MFR0 l=0.8u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -30 0 1 {name=l53 sig_type=std_logic lab=foldr}
C {lab_pin.sym} 1080 0 0 0 {name=l54 sig_type=std_logic lab=vbn_fold}
C {lab_pin.sym} 1120 30 0 1 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1120 0 0 1 {name=l56 sig_type=std_logic lab=vss}
T {same as MFL0} 1040 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 0 0 0 {name=MFR1 l=0.8u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 -30 0 1 {name=l57 sig_type=std_logic lab=foldr}
C {lab_pin.sym} 1340 0 0 0 {name=l58 sig_type=std_logic lab=fold_sw}
C {lab_pin.sym} 1380 30 0 1 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1380 0 0 1 {name=l60 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1620 0 0 0 {name=MFR2 l=0.8u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1640 -30 0 1 {name=l61 sig_type=std_logic lab=foldr}
C {lab_pin.sym} 1600 0 0 0 {name=l62 sig_type=std_logic lab=fold_sw}
C {lab_pin.sym} 1640 30 0 1 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1640 0 0 1 {name=l64 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 0 0 0 {name=MFR3 l=0.8u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1900 -30 0 1 {name=l65 sig_type=std_logic lab=foldr}
C {lab_pin.sym} 1860 0 0 0 {name=l66 sig_type=std_logic lab=fold_sw}
C {lab_pin.sym} 1900 30 0 1 {name=l67 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1900 0 0 1 {name=l68 sig_type=std_logic lab=vss}
T {NMOS cascodes, the output side gain-boosted} 0 170 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 250 0 0 {name=MCL l=0.5u w=64u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 220 0 1 {name=l69 sig_type=std_logic lab=mirg}
C {lab_pin.sym} -20 250 0 0 {name=l70 sig_type=std_logic lab=vbn_casc}
C {lab_pin.sym} 20 280 0 1 {name=l71 sig_type=std_logic lab=foldl}
C {lab_pin.sym} 20 250 0 1 {name=l72 sig_type=std_logic lab=vss}
T {gm/ID 23, short L keeps the folding pole high} -60 295 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 250 0 0 {name=MCR l=0.5u w=64u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 220 0 1 {name=l73 sig_type=std_logic lab=out}
C {lab_pin.sym} 240 250 0 0 {name=l74 sig_type=std_logic lab=casc}
C {lab_pin.sym} 280 280 0 1 {name=l75 sig_type=std_logic lab=foldr}
C {lab_pin.sym} 280 250 0 1 {name=l76 sig_type=std_logic lab=vss}
T {same as MCL, gate on casc, which the top level joins to boost} 200 295 0 0 0.2 0.2 {}
T {gain booster, tail of 1 fixed leg and 3 switched legs} 2300 -700 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 -600 0 0 {name=MBT0 l=0.5u w=18u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 -570 0 1 {name=l141 sig_type=std_logic lab=btail}
C {lab_pin.sym} 2280 -600 0 0 {name=l142 sig_type=std_logic lab=vbp_tail}
C {lab_pin.sym} 2320 -630 0 1 {name=l143 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2320 -600 0 1 {name=l144 sig_type=std_logic lab=vdd}
T {7 uA leg, scales with speed like the core} 2240 -555 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3340 -600 0 0 {name=MBC l=1u w=130u ng=26 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3360 -570 0 1 {name=l177 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3320 -600 0 0 {name=l178 sig_type=std_logic lab=btail}
C {lab_pin.sym} 3360 -630 0 1 {name=l179 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3360 -600 0 1 {name=l180 sig_type=std_logic lab=vdd}
T {1.1 pF at ss -20 C grounds btail at the booster crossover, short fingers keep it fast} 3280 -555 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2560 -600 0 0 {name=MBT1 l=0.5u w=18u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2580 -570 0 1 {name=l145 sig_type=std_logic lab=btail}
C {lab_pin.sym} 2540 -600 0 0 {name=l146 sig_type=std_logic lab=tail_sw}
C {lab_pin.sym} 2580 -630 0 1 {name=l147 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2580 -600 0 1 {name=l148 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2820 -600 0 0 {name=MBT2 l=0.5u w=18u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2840 -570 0 1 {name=l149 sig_type=std_logic lab=btail}
C {lab_pin.sym} 2800 -600 0 0 {name=l150 sig_type=std_logic lab=tail_sw}
C {lab_pin.sym} 2840 -630 0 1 {name=l151 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2840 -600 0 1 {name=l152 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3080 -600 0 0 {name=MBT3 l=0.5u w=18u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3100 -570 0 1 {name=l153 sig_type=std_logic lab=btail}
C {lab_pin.sym} 3060 -600 0 0 {name=l154 sig_type=std_logic lab=tail_sw}
C {lab_pin.sym} 3100 -630 0 1 {name=l155 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3100 -600 0 1 {name=l156 sig_type=std_logic lab=vdd}
T {booster pair, n-well on vdd for 0.4 to 0.5 V of VSG} 2300 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 -330 0 0 {name=MB1 l=0.5u w=48u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 -300 0 1 {name=l157 sig_type=std_logic lab=bmir}
C {lab_pin.sym} 2280 -330 0 0 {name=l158 sig_type=std_logic lab=foldl}
C {lab_pin.sym} 2320 -360 0 1 {name=l159 sig_type=std_logic lab=btail}
C {lab_pin.sym} 2320 -330 0 1 {name=l160 sig_type=std_logic lab=vdd}
T {half of 96 um, less gate on the folding nodes for the booster loop margin} 2240 -285 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2560 -330 0 0 {name=MB2 l=0.5u w=48u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2580 -300 0 1 {name=l161 sig_type=std_logic lab=boost}
C {lab_pin.sym} 2540 -330 0 0 {name=l162 sig_type=std_logic lab=foldr}
C {lab_pin.sym} 2580 -360 0 1 {name=l163 sig_type=std_logic lab=btail}
C {lab_pin.sym} 2580 -330 0 1 {name=l164 sig_type=std_logic lab=vdd}
T {same as MB1} 2500 -285 0 0 0.2 0.2 {}
T {booster load mirror} 2300 -150 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 0 0 0 {name=MBN1 l=2u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 -30 0 1 {name=l165 sig_type=std_logic lab=bmir}
C {lab_pin.sym} 2280 0 0 0 {name=l166 sig_type=std_logic lab=bmir}
C {lab_pin.sym} 2320 30 0 1 {name=l167 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2320 0 0 1 {name=l168 sig_type=std_logic lab=vss}
T {L of 2 um for gain, narrow to keep the mirror pole up} 2240 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2560 0 0 0 {name=MBN2 l=2u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2580 -30 0 1 {name=l169 sig_type=std_logic lab=boost}
C {lab_pin.sym} 2540 0 0 0 {name=l170 sig_type=std_logic lab=bmir}
C {lab_pin.sym} 2580 30 0 1 {name=l171 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2580 0 0 1 {name=l172 sig_type=std_logic lab=vss}
T {same as MBN1} 2500 45 0 0 0.2 0.2 {}
T {low-voltage cascode mirror} 600 -700 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -600 0 0 {name=MML l=0.5u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 -570 0 1 {name=l77 sig_type=std_logic lab=srcl}
C {lab_pin.sym} 1080 -600 0 0 {name=l78 sig_type=std_logic lab=mirg}
C {lab_pin.sym} 1120 -630 0 1 {name=l79 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1120 -600 0 1 {name=l80 sig_type=std_logic lab=vdd}
T {gm/ID 8 keeps the mirror pole high} 1040 -555 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 -600 0 0 {name=MMR l=0.5u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 -570 0 1 {name=l81 sig_type=std_logic lab=srcr}
C {lab_pin.sym} 1340 -600 0 0 {name=l82 sig_type=std_logic lab=mirg}
C {lab_pin.sym} 1380 -630 0 1 {name=l83 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1380 -600 0 1 {name=l84 sig_type=std_logic lab=vdd}
T {same as MML} 1300 -555 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -330 0 0 {name=MQL l=0.5u w=32u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 -300 0 1 {name=l85 sig_type=std_logic lab=mirg}
C {lab_pin.sym} 1080 -330 0 0 {name=l86 sig_type=std_logic lab=vbp_casc}
C {lab_pin.sym} 1120 -360 0 1 {name=l87 sig_type=std_logic lab=srcl}
C {lab_pin.sym} 1120 -330 0 1 {name=l88 sig_type=std_logic lab=vdd}
T {gm/ID 11 at 50 uA} 1040 -285 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 -330 0 0 {name=MQR l=0.5u w=32u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 -300 0 1 {name=l89 sig_type=std_logic lab=out}
C {lab_pin.sym} 1340 -330 0 0 {name=l90 sig_type=std_logic lab=vbp_casc}
C {lab_pin.sym} 1380 -360 0 1 {name=l91 sig_type=std_logic lab=srcr}
C {lab_pin.sym} 1380 -330 0 1 {name=l92 sig_type=std_logic lab=vdd}
T {same as MQL} 1300 -285 0 0 0.2 0.2 {}
T {own output capacitor} 1700 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 1800 -330 0 0 {name=C1 model=cap_cmim w=40u l=40u m=1 spiceprefix=X}
C {lab_pin.sym} 1800 -360 0 1 {name=l93 sig_type=std_logic lab=out}
C {lab_pin.sym} 1800 -300 0 1 {name=l94 sig_type=std_logic lab=vss}
T {2.4 pF, the booster raised the open-switch crossover} 1740 -285 0 0 0.2 0.2 {}
T {speed inverter and leg gate switches} 0 420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 500 0 0 {name=MI1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 530 0 1 {name=l95 sig_type=std_logic lab=speedb}
C {lab_pin.sym} -20 500 0 0 {name=l96 sig_type=std_logic lab=speed}
C {lab_pin.sym} 20 470 0 1 {name=l97 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 500 0 1 {name=l98 sig_type=std_logic lab=vdd}
T {minimum size, drives gates only} -60 545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 700 0 0 {name=MI2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 670 0 1 {name=l99 sig_type=std_logic lab=speedb}
C {lab_pin.sym} -20 700 0 0 {name=l100 sig_type=std_logic lab=speed}
C {lab_pin.sym} 20 730 0 1 {name=l101 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 700 0 1 {name=l102 sig_type=std_logic lab=vss}
T {minimum size} -60 745 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 500 0 0 {name=MS1 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 530 0 1 {name=l103 sig_type=std_logic lab=tail_sw}
C {lab_pin.sym} 240 500 0 0 {name=l104 sig_type=std_logic lab=speedb}
C {lab_pin.sym} 280 470 0 1 {name=l105 sig_type=std_logic lab=vbp_tail}
C {lab_pin.sym} 280 500 0 1 {name=l106 sig_type=std_logic lab=vdd}
T {wide, a narrow switch left a 40 ns tail on every step} 200 545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 900 0 0 {name=MS7 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 870 0 1 {name=l107 sig_type=std_logic lab=tail_sw}
C {lab_pin.sym} 240 900 0 0 {name=l108 sig_type=std_logic lab=speed}
C {lab_pin.sym} 280 930 0 1 {name=l109 sig_type=std_logic lab=vbp_tail}
C {lab_pin.sym} 280 900 0 1 {name=l110 sig_type=std_logic lab=vss}
T {helps MS1 at ss cold} 200 945 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 700 0 0 {name=MS2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 730 0 1 {name=l111 sig_type=std_logic lab=tail_sw}
C {lab_pin.sym} 240 700 0 0 {name=l112 sig_type=std_logic lab=speed}
C {lab_pin.sym} 280 670 0 1 {name=l113 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 700 0 1 {name=l114 sig_type=std_logic lab=vdd}
T {parks legs at vdd} 200 745 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 500 0 0 {name=MS3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 470 0 1 {name=l115 sig_type=std_logic lab=fold_sw}
C {lab_pin.sym} 500 500 0 0 {name=l116 sig_type=std_logic lab=speed}
C {lab_pin.sym} 540 530 0 1 {name=l117 sig_type=std_logic lab=vbn_fold}
C {lab_pin.sym} 540 500 0 1 {name=l118 sig_type=std_logic lab=vss}
T {passes vbn_fold} 460 545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 700 0 0 {name=MS4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 670 0 1 {name=l119 sig_type=std_logic lab=fold_sw}
C {lab_pin.sym} 500 700 0 0 {name=l120 sig_type=std_logic lab=speedb}
C {lab_pin.sym} 540 730 0 1 {name=l121 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 700 0 1 {name=l122 sig_type=std_logic lab=vss}
T {parks legs at vss} 460 745 0 0 0.2 0.2 {}
