v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {annbuf feedback and trim gates} 100 -660 0 0 0.5 0.5 {}
T {ports} 100 -560 0 0 0.3 0.3 {}
C {iopin.sym} 120 -500 0 0 {name=p1 lab=vdd}
C {iopin.sym} 120 -460 0 0 {name=p2 lab=vss}
C {ipin.sym} 320 -500 0 0 {name=p3 lab=open}
C {ipin.sym} 320 -460 0 0 {name=p4 lab=in}
C {ipin.sym} 480 -500 0 0 {name=p5 lab=out}
C {opin.sym} 560 -460 0 0 {name=p6 lab=inm}

T {feedback gate, on while open is low} 60 -400 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -300 0 0 {name=MFBN l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 -300 0 0 {name=l1 lab=open_n}
C {lab_pin.sym} 120 -330 0 1 {name=l2 lab=inm}
C {lab_pin.sym} 120 -300 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 120 -270 0 1 {name=l4 lab=out}
T {16 um for 0.8 kOhm at 0.45 V in the slow corner (ss, 1.08 V, -20 C). An even finger count gives inm the smaller junction} 60 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 -300 0 0 {name=MFBP l=0.13u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 -300 0 0 {name=l5 lab=open}
C {lab_pin.sym} 480 -330 0 1 {name=l6 lab=out}
C {lab_pin.sym} 480 -300 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 480 -270 0 1 {name=l8 lab=inm}
T {Conducts only above about 0.6 V, keeps inm tied while out is high} 420 -220 0 0 0.2 0.2 {}

T {trim gate, on while open is high} 60 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -20 0 0 {name=MTRN l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 -20 0 0 {name=l9 lab=open}
C {lab_pin.sym} 120 -50 0 1 {name=l10 lab=inm}
C {lab_pin.sym} 120 -20 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 120 10 0 1 {name=l12 lab=in}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 -20 0 0 {name=MTRP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 -20 0 0 {name=l13 lab=open_n}
C {lab_pin.sym} 480 -50 0 1 {name=l14 lab=in}
C {lab_pin.sym} 480 -20 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 480 10 0 1 {name=l16 lab=inm}
T {Small, only sets inm at DC during the search} 60 60 0 0 0.2 0.2 {}

T {open inverter} 60 140 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 240 0 0 {name=MINVP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 80 240 0 0 {name=l17 lab=open}
C {lab_pin.sym} 120 210 0 1 {name=l18 lab=vdd}
C {lab_pin.sym} 120 240 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 120 270 0 1 {name=l20 lab=open_n}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 400 0 0 {name=MINVN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 400 0 0 {name=l21 lab=open}
C {lab_pin.sym} 120 370 0 1 {name=l22 lab=open_n}
C {lab_pin.sym} 120 400 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 120 430 0 1 {name=l24 lab=vss}
T {open_n follows open within 0.15 ns at the slow corner} 60 480 0 0 0.2 0.2 {}
