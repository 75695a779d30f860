v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Trim slicer} -200 -780 0 0 0.4 0.4 {}
T {Ports} -200 -680 0 0 0.3 0.3 {}
C {iopin.sym} -160 -620 0 0 {name=p1 lab=vdd}
C {iopin.sym} -160 -580 0 0 {name=p2 lab=vss}
C {ipin.sym} -160 -540 0 0 {name=p3 lab=trim}
C {ipin.sym} -160 -500 0 0 {name=p4 lab=out}
C {opin.sym} -160 -460 0 0 {name=p5 lab=cmp}

T {Sensing inverter} 160 -680 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -560 0 0 {name=M3
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 180 -560 0 0 {name=l1 sig_type=std_logic lab=trimn}
C {lab_pin.sym} 220 -590 0 1 {name=l2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 -530 0 1 {name=l3 sig_type=std_logic lab=head}
C {lab_pin.sym} 220 -560 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {Header, powers the stage only while trim = 1} 280 -575 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 200 -420 0 0 {name=M2
l=1u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 180 -420 0 0 {name=l5 sig_type=std_logic lab=out}
C {lab_pin.sym} 220 -450 0 1 {name=l6 sig_type=std_logic lab=head}
C {lab_pin.sym} 220 -390 0 1 {name=l7 sig_type=std_logic lab=first}
C {lab_pin.sym} 220 -420 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {Weak and long, pulls the trip point down to the NMOS threshold} 280 -435 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 200 -280 0 0 {name=M1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 180 -280 0 0 {name=l9 sig_type=std_logic lab=out}
C {lab_pin.sym} 220 -310 0 1 {name=l10 sig_type=std_logic lab=first}
C {lab_pin.sym} 220 -250 0 1 {name=l11 sig_type=std_logic lab=foot}
C {lab_pin.sym} 220 -280 0 1 {name=l12 sig_type=std_logic lab=vss}
T {Strong input device, under 3 fF on out while trim = 0} 280 -295 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 200 -140 0 0 {name=M4
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 180 -140 0 0 {name=l13 sig_type=std_logic lab=trim}
C {lab_pin.sym} 220 -170 0 1 {name=l14 sig_type=std_logic lab=foot}
C {lab_pin.sym} 220 -110 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 -140 0 1 {name=l16 sig_type=std_logic lab=vss}
T {Footer. Without it M1 would sink the pull-up current while trim = 0} 280 -155 0 0 0.2 0.2 {}

T {Hold cmp at 0 while trim = 0} 760 -680 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -560 0 0 {name=M5
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 780 -560 0 0 {name=l17 sig_type=std_logic lab=trim}
C {lab_pin.sym} 820 -590 0 1 {name=l18 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 -530 0 1 {name=l19 sig_type=std_logic lab=first}
C {lab_pin.sym} 820 -560 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {Pull-up, minimum size} 880 -575 0 0 0.2 0.2 {}

T {Output inverter} 760 -480 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -420 0 0 {name=M7
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 780 -420 0 0 {name=l21 sig_type=std_logic lab=first}
C {lab_pin.sym} 820 -450 0 1 {name=l22 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 -390 0 1 {name=l23 sig_type=std_logic lab=cmp}
C {lab_pin.sym} 820 -420 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {Drives one logic input} 880 -435 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 800 -280 0 0 {name=M6
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 780 -280 0 0 {name=l25 sig_type=std_logic lab=first}
C {lab_pin.sym} 820 -310 0 1 {name=l26 sig_type=std_logic lab=cmp}
C {lab_pin.sym} 820 -250 0 1 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 -280 0 1 {name=l28 sig_type=std_logic lab=vss}
T {Drives one logic input} 880 -295 0 0 0.2 0.2 {}

T {Header gate} 1360 -480 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -420 0 0 {name=M9
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1380 -420 0 0 {name=l29 sig_type=std_logic lab=trim}
C {lab_pin.sym} 1420 -450 0 1 {name=l30 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 -390 0 1 {name=l31 sig_type=std_logic lab=trimn}
C {lab_pin.sym} 1420 -420 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {Minimum inverter} 1480 -435 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -280 0 0 {name=M8
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1380 -280 0 0 {name=l33 sig_type=std_logic lab=trim}
C {lab_pin.sym} 1420 -310 0 1 {name=l34 sig_type=std_logic lab=trimn}
C {lab_pin.sym} 1420 -250 0 1 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 -280 0 1 {name=l36 sig_type=std_logic lab=vss}
T {Minimum inverter} 1480 -295 0 0 0.2 0.2 {}
