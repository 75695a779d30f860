v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {annbuf trim current DAC} 100 -860 0 0 0.5 0.5 {}
T {ports} 100 -760 0 0 0.3 0.3 {}
C {iopin.sym} 120 -700 0 0 {name=p1 lab=vdd}
C {iopin.sym} 120 -660 0 0 {name=p2 lab=vss}
C {ipin.sym} 320 -700 0 0 {name=p3 lab=vbp_dac}
C {ipin.sym} 320 -660 0 0 {name=p4 lab=trim}
C {ipin.sym} 480 -700 0 0 {name=p5 lab=code4}
C {ipin.sym} 480 -660 0 0 {name=p6 lab=code3}
C {ipin.sym} 640 -700 0 0 {name=p7 lab=code2}
C {ipin.sym} 640 -660 0 0 {name=p8 lab=code1}
C {ipin.sym} 800 -700 0 0 {name=p9 lab=code0}
C {opin.sym} 960 -700 0 0 {name=p10 lab=foldl}
C {opin.sym} 960 -660 0 0 {name=p11 lab=foldr}

T {code4 group} 60 -600 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -500 0 0 {name=MUNIT4[15:0] l=4u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 80 -500 0 0 {name=l401 lab=vbp_dac}
C {lab_pin.sym} 120 -530 0 1 {name=l402 lab=vdd}
C {lab_pin.sym} 120 -500 0 1 {name=l403 lab=vdd}
C {lab_pin.sym} 120 -470 0 1 {name=l404 lab=unit4[15:0]}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -300 0 0 {name=MSWL4[15:0] l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 80 -300 0 0 {name=l405 lab=code4_n}
C {lab_pin.sym} 120 -330 0 1 {name=l406 lab=unit4[15:0]}
C {lab_pin.sym} 120 -300 0 1 {name=l407 lab=vdd}
C {lab_pin.sym} 120 -270 0 1 {name=l408 lab=foldl}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 -300 0 0 {name=MSWR4[15:0] l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -300 0 0 {name=l409 lab=code4}
C {lab_pin.sym} 360 -330 0 1 {name=l410 lab=unit4[15:0]}
C {lab_pin.sym} 360 -300 0 1 {name=l411 lab=vdd}
C {lab_pin.sym} 360 -270 0 1 {name=l412 lab=foldr}

T {code3 group} 580 -600 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 -500 0 0 {name=MUNIT3[7:0] l=4u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 600 -500 0 0 {name=l301 lab=vbp_dac}
C {lab_pin.sym} 640 -530 0 1 {name=l302 lab=vdd}
C {lab_pin.sym} 640 -500 0 1 {name=l303 lab=vdd}
C {lab_pin.sym} 640 -470 0 1 {name=l304 lab=unit3[7:0]}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 -300 0 0 {name=MSWL3[7:0] l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 600 -300 0 0 {name=l305 lab=code3_n}
C {lab_pin.sym} 640 -330 0 1 {name=l306 lab=unit3[7:0]}
C {lab_pin.sym} 640 -300 0 1 {name=l307 lab=vdd}
C {lab_pin.sym} 640 -270 0 1 {name=l308 lab=foldl}
C {sg13g2_pr/sg13_lv_pmos.sym} 860 -300 0 0 {name=MSWR3[7:0] l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 840 -300 0 0 {name=l309 lab=code3}
C {lab_pin.sym} 880 -330 0 1 {name=l310 lab=unit3[7:0]}
C {lab_pin.sym} 880 -300 0 1 {name=l311 lab=vdd}
C {lab_pin.sym} 880 -270 0 1 {name=l312 lab=foldr}

T {code2 group} 1100 -600 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 -500 0 0 {name=MUNIT2[3:0] l=4u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 -500 0 0 {name=l201 lab=vbp_dac}
C {lab_pin.sym} 1160 -530 0 1 {name=l202 lab=vdd}
C {lab_pin.sym} 1160 -500 0 1 {name=l203 lab=vdd}
C {lab_pin.sym} 1160 -470 0 1 {name=l204 lab=unit2[3:0]}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 -300 0 0 {name=MSWL2[3:0] l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 -300 0 0 {name=l205 lab=code2_n}
C {lab_pin.sym} 1160 -330 0 1 {name=l206 lab=unit2[3:0]}
C {lab_pin.sym} 1160 -300 0 1 {name=l207 lab=vdd}
C {lab_pin.sym} 1160 -270 0 1 {name=l208 lab=foldl}
C {sg13g2_pr/sg13_lv_pmos.sym} 1380 -300 0 0 {name=MSWR2[3:0] l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1360 -300 0 0 {name=l209 lab=code2}
C {lab_pin.sym} 1400 -330 0 1 {name=l210 lab=unit2[3:0]}
C {lab_pin.sym} 1400 -300 0 1 {name=l211 lab=vdd}
C {lab_pin.sym} 1400 -270 0 1 {name=l212 lab=foldr}

T {code1 group} 1620 -600 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1660 -500 0 0 {name=MUNIT1[1:0] l=4u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1640 -500 0 0 {name=l101 lab=vbp_dac}
C {lab_pin.sym} 1680 -530 0 1 {name=l102 lab=vdd}
C {lab_pin.sym} 1680 -500 0 1 {name=l103 lab=vdd}
C {lab_pin.sym} 1680 -470 0 1 {name=l104 lab=unit1[1:0]}
C {sg13g2_pr/sg13_lv_pmos.sym} 1660 -300 0 0 {name=MSWL1[1:0] l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1640 -300 0 0 {name=l105 lab=code1_n}
C {lab_pin.sym} 1680 -330 0 1 {name=l106 lab=unit1[1:0]}
C {lab_pin.sym} 1680 -300 0 1 {name=l107 lab=vdd}
C {lab_pin.sym} 1680 -270 0 1 {name=l108 lab=foldl}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 -300 0 0 {name=MSWR1[1:0] l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1880 -300 0 0 {name=l109 lab=code1}
C {lab_pin.sym} 1920 -330 0 1 {name=l110 lab=unit1[1:0]}
C {lab_pin.sym} 1920 -300 0 1 {name=l111 lab=vdd}
C {lab_pin.sym} 1920 -270 0 1 {name=l112 lab=foldr}

T {code0 group} 2140 -600 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2180 -500 0 0 {name=MUNIT0 l=4u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2160 -500 0 0 {name=l001 lab=vbp_dac}
C {lab_pin.sym} 2200 -530 0 1 {name=l002 lab=vdd}
C {lab_pin.sym} 2200 -500 0 1 {name=l003 lab=vdd}
C {lab_pin.sym} 2200 -470 0 1 {name=l004 lab=unit0}
C {sg13g2_pr/sg13_lv_pmos.sym} 2180 -300 0 0 {name=MSWL0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2160 -300 0 0 {name=l005 lab=code0_n}
C {lab_pin.sym} 2200 -330 0 1 {name=l006 lab=unit0}
C {lab_pin.sym} 2200 -300 0 1 {name=l007 lab=vdd}
C {lab_pin.sym} 2200 -270 0 1 {name=l008 lab=foldl}
C {sg13g2_pr/sg13_lv_pmos.sym} 2420 -300 0 0 {name=MSWR0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2400 -300 0 0 {name=l009 lab=code0}
C {lab_pin.sym} 2440 -330 0 1 {name=l010 lab=unit0}
C {lab_pin.sym} 2440 -300 0 1 {name=l011 lab=vdd}
C {lab_pin.sym} 2440 -270 0 1 {name=l012 lab=foldr}

T {half-LSB unit} 2660 -600 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 -500 0 0 {name=MUNITH l=4u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2680 -500 0 0 {name=l501 lab=vbp_dac}
C {lab_pin.sym} 2720 -530 0 1 {name=l502 lab=vdd}
C {lab_pin.sym} 2720 -500 0 1 {name=l503 lab=vdd}
C {lab_pin.sym} 2720 -470 0 1 {name=l504 lab=unith}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 -300 0 0 {name=MSWRH l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2680 -300 0 0 {name=l505 lab=trim_n}
C {lab_pin.sym} 2720 -330 0 1 {name=l506 lab=unith}
C {lab_pin.sym} 2720 -300 0 1 {name=l507 lab=vdd}
C {lab_pin.sym} 2720 -270 0 1 {name=l508 lab=foldr}
C {sg13g2_pr/sg13_lv_pmos.sym} 2940 -300 0 0 {name=MDUMPH l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2920 -300 0 0 {name=l509 lab=trim}
C {lab_pin.sym} 2960 -330 0 1 {name=l510 lab=unith}
C {lab_pin.sym} 2960 -300 0 1 {name=l511 lab=vdd}
C {lab_pin.sym} 2960 -270 0 1 {name=l512 lab=vss}

T {Unit fixed by the vbp_dac replica in the bias, one instance per unit for its own mismatch draw} 60 -420 0 0 0.2 0.2 {}
T {Minimum switches, on with the gate at vss. The on switch holds the unit drain at 0.42 to 0.64 V over the corners, which leaves foldl and foldr free from 0 to 0.35 V} 60 -220 0 0 0.2 0.2 {}
T {The half-LSB unit goes to foldr while trim is high and to vss otherwise} 2660 -220 0 0 0.2 0.2 {}

T {code inverters} 60 -100 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 0 0 0 {name=MINVP4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 80 0 0 0 {name=l421 lab=code4}
C {lab_pin.sym} 120 -30 0 1 {name=l422 lab=vdd}
C {lab_pin.sym} 120 0 0 1 {name=l423 lab=vdd}
C {lab_pin.sym} 120 30 0 1 {name=l424 lab=code4_n}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 160 0 0 {name=MINVN4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 160 0 0 {name=l425 lab=code4}
C {lab_pin.sym} 120 130 0 1 {name=l426 lab=code4_n}
C {lab_pin.sym} 120 160 0 1 {name=l427 lab=vss}
C {lab_pin.sym} 120 190 0 1 {name=l428 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 0 0 0 {name=MINVP3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 600 0 0 0 {name=l321 lab=code3}
C {lab_pin.sym} 640 -30 0 1 {name=l322 lab=vdd}
C {lab_pin.sym} 640 0 0 1 {name=l323 lab=vdd}
C {lab_pin.sym} 640 30 0 1 {name=l324 lab=code3_n}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 160 0 0 {name=MINVN3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 600 160 0 0 {name=l325 lab=code3}
C {lab_pin.sym} 640 130 0 1 {name=l326 lab=code3_n}
C {lab_pin.sym} 640 160 0 1 {name=l327 lab=vss}
C {lab_pin.sym} 640 190 0 1 {name=l328 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 0 0 0 {name=MINVP2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 0 0 0 {name=l221 lab=code2}
C {lab_pin.sym} 1160 -30 0 1 {name=l222 lab=vdd}
C {lab_pin.sym} 1160 0 0 1 {name=l223 lab=vdd}
C {lab_pin.sym} 1160 30 0 1 {name=l224 lab=code2_n}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 160 0 0 {name=MINVN2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 160 0 0 {name=l225 lab=code2}
C {lab_pin.sym} 1160 130 0 1 {name=l226 lab=code2_n}
C {lab_pin.sym} 1160 160 0 1 {name=l227 lab=vss}
C {lab_pin.sym} 1160 190 0 1 {name=l228 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1660 0 0 0 {name=MINVP1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1640 0 0 0 {name=l121 lab=code1}
C {lab_pin.sym} 1680 -30 0 1 {name=l122 lab=vdd}
C {lab_pin.sym} 1680 0 0 1 {name=l123 lab=vdd}
C {lab_pin.sym} 1680 30 0 1 {name=l124 lab=code1_n}
C {sg13g2_pr/sg13_lv_nmos.sym} 1660 160 0 0 {name=MINVN1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1640 160 0 0 {name=l125 lab=code1}
C {lab_pin.sym} 1680 130 0 1 {name=l126 lab=code1_n}
C {lab_pin.sym} 1680 160 0 1 {name=l127 lab=vss}
C {lab_pin.sym} 1680 190 0 1 {name=l128 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2180 0 0 0 {name=MINVP0 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2160 0 0 0 {name=l021 lab=code0}
C {lab_pin.sym} 2200 -30 0 1 {name=l022 lab=vdd}
C {lab_pin.sym} 2200 0 0 1 {name=l023 lab=vdd}
C {lab_pin.sym} 2200 30 0 1 {name=l024 lab=code0_n}
C {sg13g2_pr/sg13_lv_nmos.sym} 2180 160 0 0 {name=MINVN0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2160 160 0 0 {name=l025 lab=code0}
C {lab_pin.sym} 2200 130 0 1 {name=l026 lab=code0_n}
C {lab_pin.sym} 2200 160 0 1 {name=l027 lab=vss}
C {lab_pin.sym} 2200 190 0 1 {name=l028 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 0 0 0 {name=MINVPH l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2680 0 0 0 {name=l521 lab=trim}
C {lab_pin.sym} 2720 -30 0 1 {name=l522 lab=vdd}
C {lab_pin.sym} 2720 0 0 1 {name=l523 lab=vdd}
C {lab_pin.sym} 2720 30 0 1 {name=l524 lab=trim_n}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 160 0 0 {name=MINVNH l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2680 160 0 0 {name=l525 lab=trim}
C {lab_pin.sym} 2720 130 0 1 {name=l526 lab=trim_n}
C {lab_pin.sym} 2720 160 0 1 {name=l527 lab=vss}
C {lab_pin.sym} 2720 190 0 1 {name=l528 lab=vss}
T {Minimum inverters, the largest load is 16 switch gates} 60 240 0 0 0.2 0.2 {}
