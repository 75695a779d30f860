v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -560 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -520 0 0 {name=p3 lab=speed}
C {opin.sym} -400 -480 0 0 {name=p4 lab=vbp_tail}
C {opin.sym} -400 -440 0 0 {name=p5 lab=vbn_fold}
C {opin.sym} -400 -400 0 0 {name=p6 lab=vbn_casc}
C {opin.sym} -400 -360 0 0 {name=p7 lab=vbp_casc}
C {opin.sym} -400 -320 0 0 {name=p8 lab=vbp_dac}
T {beta multiplier, PMOS reference} 0 -700 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -600 0 0 {name=MP1 l=0.5u w=25.6u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -570 0 1 {name=l9 sig_type=std_logic lab=pbias}
C {lab_pin.sym} -20 -600 0 0 {name=l10 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 20 -630 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -600 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {10 uA at the pair density} -60 -555 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 260 -660 0 0 {name=R1 w=1u l=24.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 260 -690 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 260 -630 0 1 {name=l14 sig_type=std_logic lab=rsrc}
T {sets gm of the reference, about 6.4 kOhm} 200 -615 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 -450 0 0 {name=MP2 l=0.5u w=102.4u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 -420 0 1 {name=l15 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 240 -450 0 0 {name=l16 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 280 -480 0 1 {name=l17 sig_type=std_logic lab=rsrc}
C {lab_pin.sym} 280 -450 0 1 {name=l18 sig_type=std_logic lab=rsrc}
T {K = 4, bulk on its source} 200 -405 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -100 0 0 {name=MN1 l=4u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 1 {name=l19 sig_type=std_logic lab=nmid}
C {lab_pin.sym} -20 -100 0 0 {name=l20 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 20 -70 0 1 {name=l21 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 -100 0 1 {name=l22 sig_type=std_logic lab=vss}
T {long L for equal currents} -60 -55 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -300 0 0 {name=MN3 l=0.5u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -330 0 1 {name=l23 sig_type=std_logic lab=pbias}
C {lab_pin.sym} -20 -300 0 0 {name=l24 sig_type=std_logic lab=ncg}
C {lab_pin.sym} 20 -270 0 1 {name=l25 sig_type=std_logic lab=nmid}
C {lab_pin.sym} 20 -300 0 1 {name=l26 sig_type=std_logic lab=vss}
T {cascode, keeps vdd off the MN1 drain} -60 -255 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 -100 0 0 {name=MN2 l=4u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 -130 0 1 {name=l27 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 240 -100 0 0 {name=l28 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 280 -70 0 1 {name=l29 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 -100 0 1 {name=l30 sig_type=std_logic lab=vss}
T {same as MN1} 200 -55 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -100 0 0 {name=MK1 l=0.5u w=6.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -70 0 1 {name=l31 sig_type=std_logic lab=ncg}
C {lab_pin.sym} 580 -100 0 0 {name=l32 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 620 -130 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 -100 0 1 {name=l34 sig_type=std_logic lab=vdd}
T {a quarter of MP1} 540 -55 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 100 0 0 {name=MK2 l=8u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 70 0 1 {name=l35 sig_type=std_logic lab=ncg}
C {lab_pin.sym} 580 100 0 0 {name=l36 sig_type=std_logic lab=ncg}
C {lab_pin.sym} 620 130 0 1 {name=l37 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 100 0 1 {name=l38 sig_type=std_logic lab=vss}
T {strong inversion, 0.6 to 0.8 V} 540 145 0 0 0.2 0.2 {}
T {start-up} 600 -700 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -600 0 0 {name=MU1 l=20u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -570 0 1 {name=l39 sig_type=std_logic lab=start}
C {lab_pin.sym} 580 -600 0 0 {name=l40 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 -630 0 1 {name=l41 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 -600 0 1 {name=l42 sig_type=std_logic lab=vdd}
T {weak pull-up, under 1 uA} 540 -555 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -350 0 0 {name=MU2 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -380 0 1 {name=l43 sig_type=std_logic lab=start}
C {lab_pin.sym} 580 -350 0 0 {name=l44 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 620 -320 0 1 {name=l45 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 -350 0 1 {name=l46 sig_type=std_logic lab=vss}
T {holds start low when running} 540 -305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 -350 0 0 {name=MU3 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 -380 0 1 {name=l47 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 840 -350 0 0 {name=l48 sig_type=std_logic lab=start}
C {lab_pin.sym} 880 -320 0 1 {name=l49 sig_type=std_logic lab=vss}
C {lab_pin.sym} 880 -350 0 1 {name=l50 sig_type=std_logic lab=vss}
T {kicks pbias down from zero current} 800 -305 0 0 0.2 0.2 {}
T {tail and folding gate lines} 1200 -700 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -600 0 0 {name=MBT l=0.5u w=76.8u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -570 0 1 {name=l51 sig_type=std_logic lab=vbp_tail}
C {lab_pin.sym} 1180 -600 0 0 {name=l52 sig_type=std_logic lab=vbp_tail}
C {lab_pin.sym} 1220 -630 0 1 {name=l53 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 -600 0 1 {name=l54 sig_type=std_logic lab=vdd}
T {tail leg density at 30 uA, so the line takes a range change's charge} 1140 -555 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -350 0 0 {name=MNC l=0.5u w=24u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -380 0 1 {name=l55 sig_type=std_logic lab=vbp_tail}
C {lab_pin.sym} 1180 -350 0 0 {name=l56 sig_type=std_logic lab=ncg}
C {lab_pin.sym} 1220 -320 0 1 {name=l57 sig_type=std_logic lab=ntail}
C {lab_pin.sym} 1220 -350 0 1 {name=l58 sig_type=std_logic lab=vss}
T {three MN3 widths} 1140 -305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -100 0 0 {name=MNT l=4u w=24u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -130 0 1 {name=l59 sig_type=std_logic lab=ntail}
C {lab_pin.sym} 1180 -100 0 0 {name=l60 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1220 -70 0 1 {name=l61 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 -100 0 1 {name=l62 sig_type=std_logic lab=vss}
T {three copies of MN2, 30 uA} 1140 -55 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 -600 0 0 {name=MPF l=0.5u w=51.2u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 -570 0 1 {name=l63 sig_type=std_logic lab=vbn_fold}
C {lab_pin.sym} 1440 -600 0 0 {name=l64 sig_type=std_logic lab=vbp_tail}
C {lab_pin.sym} 1480 -630 0 1 {name=l65 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1480 -600 0 1 {name=l66 sig_type=std_logic lab=vdd}
T {four tail leg copies, so folding tracks the tail} 1400 -555 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 -350 0 0 {name=MBC l=0.5u w=51.2u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 -380 0 1 {name=l67 sig_type=std_logic lab=vbn_fold}
C {lab_pin.sym} 1440 -350 0 0 {name=l68 sig_type=std_logic lab=vbn_casc}
C {lab_pin.sym} 1480 -320 0 1 {name=l69 sig_type=std_logic lab=nfold}
C {lab_pin.sym} 1480 -350 0 1 {name=l70 sig_type=std_logic lab=vss}
T {holds MBF at the folding VDS, scaled with it} 1400 -305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 -100 0 0 {name=MBF l=0.8u w=35.2u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 -130 0 1 {name=l71 sig_type=std_logic lab=nfold}
C {lab_pin.sym} 1440 -100 0 0 {name=l72 sig_type=std_logic lab=vbn_fold}
C {lab_pin.sym} 1480 -70 0 1 {name=l73 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1480 -100 0 1 {name=l74 sig_type=std_logic lab=vss}
T {folding leg density at 20 uA, so the line takes a range change's charge} 1400 -55 0 0 0.2 0.2 {}
T {NMOS cascode line, replica at the cascode density} 0 200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=MCS0 l=0.5u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 330 0 1 {name=l75 sig_type=std_logic lab=vbn_casc}
C {lab_pin.sym} -20 300 0 0 {name=l76 sig_type=std_logic lab=vbp_tail}
C {lab_pin.sym} 20 270 0 1 {name=l77 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 300 0 1 {name=l78 sig_type=std_logic lab=vdd}
T {PTAT part of the feed, 1.1 uA a leg at typ} -60 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 300 0 0 {name=MCS1 l=0.5u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 330 0 1 {name=l79 sig_type=std_logic lab=vbn_casc}
C {lab_pin.sym} 240 300 0 0 {name=l80 sig_type=std_logic lab=tail_sw}
C {lab_pin.sym} 280 270 0 1 {name=l81 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 300 0 1 {name=l82 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 300 0 0 {name=MCS2 l=0.5u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 330 0 1 {name=l83 sig_type=std_logic lab=vbn_casc}
C {lab_pin.sym} 500 300 0 0 {name=l84 sig_type=std_logic lab=tail_sw}
C {lab_pin.sym} 540 270 0 1 {name=l85 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 540 300 0 1 {name=l86 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 300 0 0 {name=MCS3 l=0.5u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 330 0 1 {name=l87 sig_type=std_logic lab=vbn_casc}
C {lab_pin.sym} 760 300 0 0 {name=l88 sig_type=std_logic lab=tail_sw}
C {lab_pin.sym} 800 270 0 1 {name=l89 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 800 300 0 1 {name=l90 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 550 0 0 {name=MCR l=0.5u w=12.8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 520 0 1 {name=l91 sig_type=std_logic lab=vbn_casc}
C {lab_pin.sym} 1080 550 0 0 {name=l92 sig_type=std_logic lab=vbn_casc}
C {lab_pin.sym} 1120 580 0 1 {name=l93 sig_type=std_logic lab=ncas}
C {lab_pin.sym} 1120 550 0 1 {name=l94 sig_type=std_logic lab=vss}
T {NMOS cascode at 1/5 scale} 1040 595 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1360 580 0 0 {name=R2 w=1u l=39.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1360 550 0 1 {name=l95 sig_type=std_logic lab=ncas}
C {lab_pin.sym} 1360 610 0 1 {name=l96 sig_type=std_logic lab=nseg1}
T {rppd like R1 and RR1 to RR4, so the level holds whatever the sheet} 1300 625 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1560 580 0 0 {name=R3 w=1u l=39.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1560 550 0 1 {name=l97 sig_type=std_logic lab=nseg1}
C {lab_pin.sym} 1560 610 0 1 {name=l98 sig_type=std_logic lab=nseg2}
C {sg13g2_pr/rppd.sym} 1760 580 0 0 {name=R4 w=1u l=39.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1760 550 0 1 {name=l99 sig_type=std_logic lab=nseg2}
C {lab_pin.sym} 1760 610 0 1 {name=l100 sig_type=std_logic lab=nseg3}
C {sg13g2_pr/rppd.sym} 1960 580 0 0 {name=R5 w=1u l=39.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1960 550 0 1 {name=l101 sig_type=std_logic lab=nseg3}
C {lab_pin.sym} 1960 610 0 1 {name=l102 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 850 0 0 {name=MCB l=0.13u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 820 0 1 {name=l103 sig_type=std_logic lab=nseg1}
C {lab_pin.sym} 1340 850 0 0 {name=l104 sig_type=std_logic lab=speed}
C {lab_pin.sym} 1380 880 0 1 {name=l105 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1380 850 0 1 {name=l106 sig_type=std_logic lab=vss}
T {fast range shorts R3 to R5, so I R stays put} 1300 895 0 0 0.2 0.2 {}
T {CTAT part of the cascode line feed, VGS of MRG across RR1 to RR4} 2300 200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 300 0 0 {name=MRI l=0.5u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 270 0 1 {name=l2001 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2280 300 0 0 {name=l2002 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 2320 330 0 1 {name=l2003 sig_type=std_logic lab=rcb}
C {lab_pin.sym} 2320 300 0 1 {name=l2004 sig_type=std_logic lab=vdd}
T {0.7 uA into MRG from the beta multiplier} 2240 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 550 0 0 {name=MRG l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 520 0 1 {name=l2005 sig_type=std_logic lab=rcb}
C {lab_pin.sym} 2280 550 0 0 {name=l2006 sig_type=std_logic lab=rca}
C {lab_pin.sym} 2320 580 0 1 {name=l2007 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2320 550 0 1 {name=l2008 sig_type=std_logic lab=vss}
T {weak inversion, the CTAT VGS} 2240 595 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2560 550 0 0 {name=MRD l=1u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2580 520 0 1 {name=l2009 sig_type=std_logic lab=vbp_ctat}
C {lab_pin.sym} 2540 550 0 0 {name=l2010 sig_type=std_logic lab=rcb}
C {lab_pin.sym} 2580 580 0 1 {name=l2011 sig_type=std_logic lab=rca}
C {lab_pin.sym} 2580 550 0 1 {name=l2012 sig_type=std_logic lab=vss}
T {carries VGS / RR} 2500 595 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2820 550 0 0 {name=RR1 w=1u l=156u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2820 520 0 1 {name=l2013 sig_type=std_logic lab=rca}
C {lab_pin.sym} 2820 580 0 1 {name=l2014 sig_type=std_logic lab=rr1}
T {rppd like R2 to R5, weighted against the PTAT legs} 2760 595 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3020 550 0 0 {name=RR2 w=1u l=156u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3020 520 0 1 {name=l2015 sig_type=std_logic lab=rr1}
C {lab_pin.sym} 3020 580 0 1 {name=l2016 sig_type=std_logic lab=rr2}
C {sg13g2_pr/rppd.sym} 3220 550 0 0 {name=RR3 w=1u l=156u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3220 520 0 1 {name=l2017 sig_type=std_logic lab=rr2}
C {lab_pin.sym} 3220 580 0 1 {name=l2018 sig_type=std_logic lab=rr3}
C {sg13g2_pr/rppd.sym} 3420 550 0 0 {name=RR4 w=1u l=156u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3420 520 0 1 {name=l2019 sig_type=std_logic lab=rr3}
C {lab_pin.sym} 3420 580 0 1 {name=l2020 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2820 800 0 0 {name=MRB l=0.13u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2840 770 0 1 {name=l2021 sig_type=std_logic lab=rr1}
C {lab_pin.sym} 2800 800 0 0 {name=l2022 sig_type=std_logic lab=speed}
C {lab_pin.sym} 2840 830 0 1 {name=l2023 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2840 800 0 1 {name=l2024 sig_type=std_logic lab=vss}
T {fast range shorts RR2 to RR4, four times the CTAT part} 2760 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2560 300 0 0 {name=MRP l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2580 270 0 1 {name=l2025 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2540 300 0 0 {name=l2026 sig_type=std_logic lab=vbp_ctat}
C {lab_pin.sym} 2580 330 0 1 {name=l2027 sig_type=std_logic lab=vbp_ctat}
C {lab_pin.sym} 2580 300 0 1 {name=l2028 sig_type=std_logic lab=vdd}
T {CTAT mirror diode} 2500 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2820 300 0 0 {name=MRC l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2840 270 0 1 {name=l2029 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2800 300 0 0 {name=l2030 sig_type=std_logic lab=vbp_ctat}
C {lab_pin.sym} 2840 330 0 1 {name=l2031 sig_type=std_logic lab=vbn_casc}
C {lab_pin.sym} 2840 300 0 1 {name=l2032 sig_type=std_logic lab=vdd}
T {CTAT part into the line} 2760 345 0 0 0.2 0.2 {}
T {drive copy of the cascode line at twice the static line, joined while drive is high} 2300 1000 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 1100 0 0 {name=MCXS0 l=0.5u w=4.8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 1070 0 1 {name=l2033 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2280 1100 0 0 {name=l2034 sig_type=std_logic lab=copy_tail}
C {lab_pin.sym} 2320 1130 0 1 {name=l2035 sig_type=std_logic lab=copy_casc}
C {lab_pin.sym} 2320 1100 0 1 {name=l2036 sig_type=std_logic lab=vdd}
T {two MCS widths at the same finger} 2240 1145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2560 1100 0 0 {name=MCXS1 l=0.5u w=4.8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2580 1070 0 1 {name=l2037 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2540 1100 0 0 {name=l2038 sig_type=std_logic lab=copy_tail_sw}
C {lab_pin.sym} 2580 1130 0 1 {name=l2039 sig_type=std_logic lab=copy_casc}
C {lab_pin.sym} 2580 1100 0 1 {name=l2040 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2820 1100 0 0 {name=MCXS2 l=0.5u w=4.8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2840 1070 0 1 {name=l2041 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2800 1100 0 0 {name=l2042 sig_type=std_logic lab=copy_tail_sw}
C {lab_pin.sym} 2840 1130 0 1 {name=l2043 sig_type=std_logic lab=copy_casc}
C {lab_pin.sym} 2840 1100 0 1 {name=l2044 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3080 1100 0 0 {name=MCXS3 l=0.5u w=4.8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3100 1070 0 1 {name=l2045 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3060 1100 0 0 {name=l2046 sig_type=std_logic lab=copy_tail_sw}
C {lab_pin.sym} 3100 1130 0 1 {name=l2047 sig_type=std_logic lab=copy_casc}
C {lab_pin.sym} 3100 1100 0 1 {name=l2048 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3340 1100 0 0 {name=MCXC l=1u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3360 1070 0 1 {name=l2049 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3320 1100 0 0 {name=l2050 sig_type=std_logic lab=copy_ctat}
C {lab_pin.sym} 3360 1130 0 1 {name=l2051 sig_type=std_logic lab=copy_casc}
C {lab_pin.sym} 3360 1100 0 1 {name=l2052 sig_type=std_logic lab=vdd}
T {two MRC widths} 3280 1145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 1350 0 0 {name=MCXR l=0.5u w=25.6u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 1320 0 1 {name=l2053 sig_type=std_logic lab=copy_casc}
C {lab_pin.sym} 2280 1350 0 0 {name=l2054 sig_type=std_logic lab=copy_casc}
C {lab_pin.sym} 2320 1380 0 1 {name=l2055 sig_type=std_logic lab=ncasx}
C {lab_pin.sym} 2320 1350 0 1 {name=l2056 sig_type=std_logic lab=vss}
T {two MCR widths, a diode of its own} 2240 1395 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2560 1350 0 0 {name=RX2 w=2u l=39.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2560 1320 0 1 {name=l2057 sig_type=std_logic lab=ncasx}
C {lab_pin.sym} 2560 1380 0 1 {name=l2058 sig_type=std_logic lab=nsegx1}
T {R2 to R5 at twice the width} 2500 1395 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2760 1350 0 0 {name=RX3 w=2u l=39.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2760 1320 0 1 {name=l2059 sig_type=std_logic lab=nsegx1}
C {lab_pin.sym} 2760 1380 0 1 {name=l2060 sig_type=std_logic lab=nsegx2}
C {sg13g2_pr/rppd.sym} 2960 1350 0 0 {name=RX4 w=2u l=39.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2960 1320 0 1 {name=l2061 sig_type=std_logic lab=nsegx2}
C {lab_pin.sym} 2960 1380 0 1 {name=l2062 sig_type=std_logic lab=nsegx3}
C {sg13g2_pr/rppd.sym} 3160 1350 0 0 {name=RX5 w=2u l=39.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3160 1320 0 1 {name=l2063 sig_type=std_logic lab=nsegx3}
C {lab_pin.sym} 3160 1380 0 1 {name=l2064 sig_type=std_logic lab=nretx}
C {sg13g2_pr/sg13_lv_nmos.sym} 3420 1350 0 0 {name=MCXB l=0.13u w=12u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3440 1320 0 1 {name=l2065 sig_type=std_logic lab=nsegx1}
C {lab_pin.sym} 3400 1350 0 0 {name=l2066 sig_type=std_logic lab=speed}
C {lab_pin.sym} 3440 1380 0 1 {name=l2067 sig_type=std_logic lab=nretx}
C {lab_pin.sym} 3440 1350 0 1 {name=l2068 sig_type=std_logic lab=vss}
T {as MCB for the copy} 3360 1395 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 1600 0 0 {name=MCXE l=0.13u w=20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 1570 0 1 {name=l2069 sig_type=std_logic lab=nretx}
C {lab_pin.sym} 2280 1600 0 0 {name=l2070 sig_type=std_logic lab=drive}
C {lab_pin.sym} 2320 1630 0 1 {name=l2071 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2320 1600 0 1 {name=l2072 sig_type=std_logic lab=vss}
T {switches the copy off last, source on vss} 2240 1645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2560 1600 0 0 {name=MCXL l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2580 1570 0 1 {name=l2073 sig_type=std_logic lab=copy_casc}
C {lab_pin.sym} 2540 1600 0 0 {name=l2074 sig_type=std_logic lab=drive}
C {lab_pin.sym} 2580 1630 0 1 {name=l2075 sig_type=std_logic lab=vbn_casc}
C {lab_pin.sym} 2580 1600 0 1 {name=l2076 sig_type=std_logic lab=vss}
T {small link, carries only the copy's mismatch} 2500 1645 0 0 0.2 0.2 {}
T {copy gates, joined to their lines while drive is high and parked at vdd otherwise} 2300 1800 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 1900 0 0 {name=MJP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 1870 0 1 {name=l2077 sig_type=std_logic lab=vbp_tail}
C {lab_pin.sym} 2280 1900 0 0 {name=l2078 sig_type=std_logic lab=drive_b}
C {lab_pin.sym} 2320 1930 0 1 {name=l2079 sig_type=std_logic lab=copy_tail}
C {lab_pin.sym} 2320 1900 0 1 {name=l2080 sig_type=std_logic lab=vdd}
T {joins the copy gates} 2240 1945 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2560 1900 0 0 {name=MJP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2580 1870 0 1 {name=l2081 sig_type=std_logic lab=copy_tail}
C {lab_pin.sym} 2540 1900 0 0 {name=l2082 sig_type=std_logic lab=drive}
C {lab_pin.sym} 2580 1930 0 1 {name=l2083 sig_type=std_logic lab=vbp_tail}
C {lab_pin.sym} 2580 1900 0 1 {name=l2084 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2820 1900 0 0 {name=MKP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2840 1870 0 1 {name=l2085 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2800 1900 0 0 {name=l2086 sig_type=std_logic lab=drive}
C {lab_pin.sym} 2840 1930 0 1 {name=l2087 sig_type=std_logic lab=copy_tail}
C {lab_pin.sym} 2840 1900 0 1 {name=l2088 sig_type=std_logic lab=vdd}
T {parks them at vdd} 2760 1945 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3080 1900 0 0 {name=MJT1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3100 1870 0 1 {name=l2089 sig_type=std_logic lab=tail_sw}
C {lab_pin.sym} 3060 1900 0 0 {name=l2090 sig_type=std_logic lab=drive_b}
C {lab_pin.sym} 3100 1930 0 1 {name=l2091 sig_type=std_logic lab=copy_tail_sw}
C {lab_pin.sym} 3100 1900 0 1 {name=l2092 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3340 1900 0 0 {name=MJT2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3360 1870 0 1 {name=l2093 sig_type=std_logic lab=copy_tail_sw}
C {lab_pin.sym} 3320 1900 0 0 {name=l2094 sig_type=std_logic lab=drive}
C {lab_pin.sym} 3360 1930 0 1 {name=l2095 sig_type=std_logic lab=tail_sw}
C {lab_pin.sym} 3360 1900 0 1 {name=l2096 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 1900 0 0 {name=MKT l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 1870 0 1 {name=l2097 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3580 1900 0 0 {name=l2098 sig_type=std_logic lab=drive}
C {lab_pin.sym} 3620 1930 0 1 {name=l2099 sig_type=std_logic lab=copy_tail_sw}
C {lab_pin.sym} 3620 1900 0 1 {name=l2100 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 2100 0 0 {name=MJC1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 2070 0 1 {name=l2101 sig_type=std_logic lab=vbp_ctat}
C {lab_pin.sym} 2280 2100 0 0 {name=l2102 sig_type=std_logic lab=drive_b}
C {lab_pin.sym} 2320 2130 0 1 {name=l2103 sig_type=std_logic lab=copy_ctat}
C {lab_pin.sym} 2320 2100 0 1 {name=l2104 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2560 2100 0 0 {name=MJC2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2580 2070 0 1 {name=l2105 sig_type=std_logic lab=copy_ctat}
C {lab_pin.sym} 2540 2100 0 0 {name=l2106 sig_type=std_logic lab=drive}
C {lab_pin.sym} 2580 2130 0 1 {name=l2107 sig_type=std_logic lab=vbp_ctat}
C {lab_pin.sym} 2580 2100 0 1 {name=l2108 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2820 2100 0 0 {name=MKC l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2840 2070 0 1 {name=l2109 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2800 2100 0 0 {name=l2110 sig_type=std_logic lab=drive}
C {lab_pin.sym} 2840 2130 0 1 {name=l2111 sig_type=std_logic lab=copy_ctat}
C {lab_pin.sym} 2840 2100 0 1 {name=l2112 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3120 2100 0 1 {name=l2113 sig_type=std_logic lab=drive}
C {noconn.sym} 3120 2100 0 0 {name=l2190}
C {lab_pin.sym} 3420 2100 0 1 {name=l2114 sig_type=std_logic lab=drive_b}
C {noconn.sym} 3420 2100 0 0 {name=l2191}
T {one-shot outputs, open here} 3060 2145 0 0 0.2 0.2 {}
T {PMOS cascode line} 0 1000 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 1100 0 0 {name=MQT l=1u w=3u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 1130 0 1 {name=l107 sig_type=std_logic lab=pcas}
C {lab_pin.sym} 1080 1100 0 0 {name=l108 sig_type=std_logic lab=vbp_casc}
C {lab_pin.sym} 1120 1070 0 1 {name=l109 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1120 1100 0 1 {name=l110 sig_type=std_logic lab=vdd}
T {sets VSD of the mirror} 1040 1145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 1350 0 0 {name=MQR l=0.5u w=19.2u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 1380 0 1 {name=l111 sig_type=std_logic lab=vbp_casc}
C {lab_pin.sym} 1080 1350 0 0 {name=l112 sig_type=std_logic lab=vbp_casc}
C {lab_pin.sym} 1120 1320 0 1 {name=l113 sig_type=std_logic lab=pcas}
C {lab_pin.sym} 1120 1350 0 1 {name=l114 sig_type=std_logic lab=vdd}
T {PMOS cascode at 3/5 scale} 1040 1395 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1350 0 0 {name=MQS0 l=0.8u w=12u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1320 0 1 {name=l115 sig_type=std_logic lab=vbp_casc}
C {lab_pin.sym} -20 1350 0 0 {name=l116 sig_type=std_logic lab=vbn_fold}
C {lab_pin.sym} 20 1380 0 1 {name=l117 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1350 0 1 {name=l118 sig_type=std_logic lab=vss}
T {7.5 uA leg, three times the line's conductance} -60 1395 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1350 0 0 {name=MQS1 l=0.8u w=12u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 1320 0 1 {name=l119 sig_type=std_logic lab=vbp_casc}
C {lab_pin.sym} 240 1350 0 0 {name=l120 sig_type=std_logic lab=fold_sw}
C {lab_pin.sym} 280 1380 0 1 {name=l121 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 1350 0 1 {name=l122 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1350 0 0 {name=MQS2 l=0.8u w=12u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1320 0 1 {name=l123 sig_type=std_logic lab=vbp_casc}
C {lab_pin.sym} 500 1350 0 0 {name=l124 sig_type=std_logic lab=fold_sw}
C {lab_pin.sym} 540 1380 0 1 {name=l125 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 1350 0 1 {name=l126 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 1350 0 0 {name=MQS3 l=0.8u w=12u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 1320 0 1 {name=l127 sig_type=std_logic lab=vbp_casc}
C {lab_pin.sym} 760 1350 0 0 {name=l128 sig_type=std_logic lab=fold_sw}
C {lab_pin.sym} 800 1380 0 1 {name=l129 sig_type=std_logic lab=vss}
C {lab_pin.sym} 800 1350 0 1 {name=l130 sig_type=std_logic lab=vss}
T {DAC reference, sixteen unit devices and MH fed by PTAT and CTAT legs} 0 1550 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1650 0 0 {name=MD0 l=4u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1680 0 1 {name=l131 sig_type=std_logic lab=vbp_dac}
C {lab_pin.sym} -20 1650 0 0 {name=l132 sig_type=std_logic lab=vbp_dac}
C {lab_pin.sym} 20 1620 0 1 {name=l133 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1650 0 1 {name=l134 sig_type=std_logic lab=vdd}
T {DAC unit, 16 Iu} -60 1695 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 1650 0 0 {name=MD1 l=4u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 1680 0 1 {name=l135 sig_type=std_logic lab=vbp_dac}
C {lab_pin.sym} 240 1650 0 0 {name=l136 sig_type=std_logic lab=vbp_dac}
C {lab_pin.sym} 280 1620 0 1 {name=l137 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 1650 0 1 {name=l138 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1650 0 0 {name=MD2 l=4u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 1680 0 1 {name=l139 sig_type=std_logic lab=vbp_dac}
C {lab_pin.sym} 500 1650 0 0 {name=l140 sig_type=std_logic lab=vbp_dac}
C {lab_pin.sym} 540 1620 0 1 {name=l141 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 540 1650 0 1 {name=l142 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 1650 0 0 {name=MD3 l=4u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 1680 0 1 {name=l143 sig_type=std_logic lab=vbp_dac}
C {lab_pin.sym} 760 1650 0 0 {name=l144 sig_type=std_logic lab=vbp_dac}
C {lab_pin.sym} 800 1620 0 1 {name=l145 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 800 1650 0 1 {name=l146 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 1650 0 0 {name=MD4 l=4u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 1680 0 1 {name=l147 sig_type=std_logic lab=vbp_dac}
C {lab_pin.sym} 1020 1650 0 0 {name=l148 sig_type=std_logic lab=vbp_dac}
C {lab_pin.sym} 1060 1620 0 1 {name=l149 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 1650 0 1 {name=l150 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 1650 0 0 {name=MD5 l=4u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 1680 0 1 {name=l151 sig_type=std_logic lab=vbp_dac}
C {lab_pin.sym} 1280 1650 0 0 {name=l152 sig_type=std_logic lab=vbp_dac}
C {lab_pin.sym} 1320 1620 0 1 {name=l153 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1320 1650 0 1 {name=l154 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 1650 0 0 {name=MD6 l=4u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 1680 0 1 {name=l155 sig_type=std_logic lab=vbp_dac}
C {lab_pin.sym} 1540 1650 0 0 {name=l156 sig_type=std_logic lab=vbp_dac}
C {lab_pin.sym} 1580 1620 0 1 {name=l157 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1580 1650 0 1 {name=l158 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 1650 0 0 {name=MD7 l=4u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 1680 0 1 {name=l159 sig_type=std_logic lab=vbp_dac}
C {lab_pin.sym} 1800 1650 0 0 {name=l160 sig_type=std_logic lab=vbp_dac}
C {lab_pin.sym} 1840 1620 0 1 {name=l161 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1840 1650 0 1 {name=l162 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1900 0 0 {name=MD8 l=4u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1930 0 1 {name=l163 sig_type=std_logic lab=vbp_dac}
C {lab_pin.sym} -20 1900 0 0 {name=l164 sig_type=std_logic lab=vbp_dac}
C {lab_pin.sym} 20 1870 0 1 {name=l165 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1900 0 1 {name=l166 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 1900 0 0 {name=MD9 l=4u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 1930 0 1 {name=l167 sig_type=std_logic lab=vbp_dac}
C {lab_pin.sym} 240 1900 0 0 {name=l168 sig_type=std_logic lab=vbp_dac}
C {lab_pin.sym} 280 1870 0 1 {name=l169 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 1900 0 1 {name=l170 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1900 0 0 {name=MD10 l=4u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 1930 0 1 {name=l171 sig_type=std_logic lab=vbp_dac}
C {lab_pin.sym} 500 1900 0 0 {name=l172 sig_type=std_logic lab=vbp_dac}
C {lab_pin.sym} 540 1870 0 1 {name=l173 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 540 1900 0 1 {name=l174 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 1900 0 0 {name=MD11 l=4u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 1930 0 1 {name=l175 sig_type=std_logic lab=vbp_dac}
C {lab_pin.sym} 760 1900 0 0 {name=l176 sig_type=std_logic lab=vbp_dac}
C {lab_pin.sym} 800 1870 0 1 {name=l177 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 800 1900 0 1 {name=l178 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 1900 0 0 {name=MD12 l=4u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 1930 0 1 {name=l179 sig_type=std_logic lab=vbp_dac}
C {lab_pin.sym} 1020 1900 0 0 {name=l180 sig_type=std_logic lab=vbp_dac}
C {lab_pin.sym} 1060 1870 0 1 {name=l181 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 1900 0 1 {name=l182 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 1900 0 0 {name=MD13 l=4u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 1930 0 1 {name=l183 sig_type=std_logic lab=vbp_dac}
C {lab_pin.sym} 1280 1900 0 0 {name=l184 sig_type=std_logic lab=vbp_dac}
C {lab_pin.sym} 1320 1870 0 1 {name=l185 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1320 1900 0 1 {name=l186 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 1900 0 0 {name=MD14 l=4u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 1930 0 1 {name=l187 sig_type=std_logic lab=vbp_dac}
C {lab_pin.sym} 1540 1900 0 0 {name=l188 sig_type=std_logic lab=vbp_dac}
C {lab_pin.sym} 1580 1870 0 1 {name=l189 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1580 1900 0 1 {name=l190 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 1900 0 0 {name=MD15 l=4u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 1930 0 1 {name=l191 sig_type=std_logic lab=vbp_dac}
C {lab_pin.sym} 1800 1900 0 0 {name=l192 sig_type=std_logic lab=vbp_dac}
C {lab_pin.sym} 1840 1870 0 1 {name=l193 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1840 1900 0 1 {name=l194 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2150 0 0 {name=MDS0 l=13.7u w=9.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2120 0 1 {name=l195 sig_type=std_logic lab=vbp_dac}
C {lab_pin.sym} -20 2150 0 0 {name=l196 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 20 2180 0 1 {name=l197 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 2150 0 1 {name=l198 sig_type=std_logic lab=vss}
T {PTAT leg, weighted against the CTAT legs and MH's share for a flat step} -60 2195 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 2150 0 0 {name=MDS1 l=13.7u w=9.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 2120 0 1 {name=l199 sig_type=std_logic lab=psteer}
C {lab_pin.sym} 240 2150 0 0 {name=l200 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 280 2180 0 1 {name=l201 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 2150 0 1 {name=l202 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 2150 0 0 {name=MDS2 l=13.7u w=9.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 2120 0 1 {name=l203 sig_type=std_logic lab=psteer}
C {lab_pin.sym} 500 2150 0 0 {name=l204 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 540 2180 0 1 {name=l205 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 2150 0 1 {name=l206 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 2150 0 0 {name=MDS3 l=13.7u w=9.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 2120 0 1 {name=l207 sig_type=std_logic lab=psteer}
C {lab_pin.sym} 760 2150 0 0 {name=l208 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 800 2180 0 1 {name=l209 sig_type=std_logic lab=vss}
C {lab_pin.sym} 800 2150 0 1 {name=l210 sig_type=std_logic lab=vss}
T {PTAT legs steered by speed, so nbias never sees their gates switch} 1040 2050 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 2150 0 0 {name=MH l=0.5u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 2120 0 1 {name=l500 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1540 2150 0 0 {name=l501 sig_type=std_logic lab=vbp_dac}
C {lab_pin.sym} 1580 2180 0 1 {name=l502 sig_type=std_logic lab=vbp_dac}
C {lab_pin.sym} 1580 2150 0 1 {name=l503 sig_type=std_logic lab=vdd}
T {short diode, takes most of the reference; its gm per gate area settles vbp_dac within 40 ns of a range change} 1500 2195 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 2150 0 0 {name=MSP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 2120 0 1 {name=l261 sig_type=std_logic lab=vbp_dac}
C {lab_pin.sym} 1020 2150 0 0 {name=l262 sig_type=std_logic lab=speed}
C {lab_pin.sym} 1060 2180 0 1 {name=l263 sig_type=std_logic lab=psteer}
C {lab_pin.sym} 1060 2150 0 1 {name=l264 sig_type=std_logic lab=vss}
T {fast range: to the DAC diode} 980 2195 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 2150 0 0 {name=MSP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 2120 0 1 {name=l265 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1280 2150 0 0 {name=l266 sig_type=std_logic lab=speedb}
C {lab_pin.sym} 1320 2180 0 1 {name=l267 sig_type=std_logic lab=psteer}
C {lab_pin.sym} 1320 2150 0 1 {name=l268 sig_type=std_logic lab=vss}
T {slow range: to vdd} 1240 2195 0 0 0.2 0.2 {}
T {CTAT reference, VGS of MCG across RC1 to RC6} 1800 1550 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 2150 0 0 {name=MCI l=0.5u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 2120 0 1 {name=l269 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1780 2150 0 0 {name=l270 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1820 2180 0 1 {name=l271 sig_type=std_logic lab=cb}
C {lab_pin.sym} 1820 2150 0 1 {name=l272 sig_type=std_logic lab=vdd}
T {0.7 uA into MCG from the beta multiplier} 1740 2195 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 2350 0 0 {name=MCG l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 2320 0 1 {name=l273 sig_type=std_logic lab=cb}
C {lab_pin.sym} 1780 2350 0 0 {name=l274 sig_type=std_logic lab=ca}
C {lab_pin.sym} 1820 2380 0 1 {name=l275 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 2350 0 1 {name=l276 sig_type=std_logic lab=vss}
T {weak inversion, VGS 0.27 V at -20 C to 0.22 V at 105 C (tt)} 1740 2395 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2060 2350 0 0 {name=RC1 w=1u l=22.3u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2060 2320 0 1 {name=l277 sig_type=std_logic lab=ca}
C {lab_pin.sym} 2060 2380 0 1 {name=l278 sig_type=std_logic lab=rc1}
T {rppd like R1, so R spread cancels with the pair's gm; 134 squares in all set the CTAT weight} 2000 2395 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2260 2350 0 0 {name=RC2 w=1u l=22.3u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2260 2320 0 1 {name=l279 sig_type=std_logic lab=rc1}
C {lab_pin.sym} 2260 2380 0 1 {name=l280 sig_type=std_logic lab=rc2}
C {sg13g2_pr/rppd.sym} 2460 2350 0 0 {name=RC3 w=1u l=22.3u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2460 2320 0 1 {name=l281 sig_type=std_logic lab=rc2}
C {lab_pin.sym} 2460 2380 0 1 {name=l282 sig_type=std_logic lab=rc3}
C {sg13g2_pr/rppd.sym} 2660 2350 0 0 {name=RC4 w=1u l=22.3u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2660 2320 0 1 {name=l283 sig_type=std_logic lab=rc3}
C {lab_pin.sym} 2660 2380 0 1 {name=l284 sig_type=std_logic lab=rc4}
C {sg13g2_pr/rppd.sym} 2860 2350 0 0 {name=RC5 w=1u l=22.3u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2860 2320 0 1 {name=l285 sig_type=std_logic lab=rc4}
C {lab_pin.sym} 2860 2380 0 1 {name=l286 sig_type=std_logic lab=rc5}
C {sg13g2_pr/rppd.sym} 3060 2350 0 0 {name=RC6 w=1u l=22.3u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3060 2320 0 1 {name=l287 sig_type=std_logic lab=rc5}
C {lab_pin.sym} 3060 2380 0 1 {name=l288 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2060 2650 0 0 {name=MCD0 l=1u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2080 2620 0 1 {name=l289 sig_type=std_logic lab=vbp_dac}
C {lab_pin.sym} 2040 2650 0 0 {name=l290 sig_type=std_logic lab=cb}
C {lab_pin.sym} 2080 2680 0 1 {name=l291 sig_type=std_logic lab=ca}
C {lab_pin.sym} 2080 2650 0 1 {name=l292 sig_type=std_logic lab=vss}
T {carries VGS / RC, a quarter to the DAC diode} 2000 2695 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2320 2650 0 0 {name=MCD1 l=1u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2340 2620 0 1 {name=l293 sig_type=std_logic lab=csteer}
C {lab_pin.sym} 2300 2650 0 0 {name=l294 sig_type=std_logic lab=cb}
C {lab_pin.sym} 2340 2680 0 1 {name=l295 sig_type=std_logic lab=ca}
C {lab_pin.sym} 2340 2650 0 1 {name=l296 sig_type=std_logic lab=vss}
T {the quarter that speed adds} 2260 2695 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2580 2650 0 0 {name=MCD2 l=1u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2600 2620 0 1 {name=l297 sig_type=std_logic lab=csteer}
C {lab_pin.sym} 2560 2650 0 0 {name=l298 sig_type=std_logic lab=cb}
C {lab_pin.sym} 2600 2680 0 1 {name=l299 sig_type=std_logic lab=ca}
C {lab_pin.sym} 2600 2650 0 1 {name=l300 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2840 2650 0 0 {name=MCD3 l=1u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2860 2620 0 1 {name=l301 sig_type=std_logic lab=csteer}
C {lab_pin.sym} 2820 2650 0 0 {name=l302 sig_type=std_logic lab=cb}
C {lab_pin.sym} 2860 2680 0 1 {name=l303 sig_type=std_logic lab=ca}
C {lab_pin.sym} 2860 2650 0 1 {name=l304 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 2650 0 0 {name=MSC1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3120 2620 0 1 {name=l305 sig_type=std_logic lab=vbp_dac}
C {lab_pin.sym} 3080 2650 0 0 {name=l306 sig_type=std_logic lab=speed}
C {lab_pin.sym} 3120 2680 0 1 {name=l307 sig_type=std_logic lab=csteer}
C {lab_pin.sym} 3120 2650 0 1 {name=l308 sig_type=std_logic lab=vss}
T {fast range: to the DAC diode} 3040 2695 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3360 2650 0 0 {name=MSC2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3380 2620 0 1 {name=l309 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3340 2650 0 0 {name=l310 sig_type=std_logic lab=speedb}
C {lab_pin.sym} 3380 2680 0 1 {name=l311 sig_type=std_logic lab=csteer}
C {lab_pin.sym} 3380 2650 0 1 {name=l312 sig_type=std_logic lab=vss}
T {slow range: to vdd, so ca and cb stay put} 3300 2695 0 0 0.2 0.2 {}
T {speed inverter and leg gate switches} 0 2420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2500 0 0 {name=MI1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2530 0 1 {name=l211 sig_type=std_logic lab=speedb}
C {lab_pin.sym} -20 2500 0 0 {name=l212 sig_type=std_logic lab=speed}
C {lab_pin.sym} 20 2470 0 1 {name=l213 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 2500 0 1 {name=l214 sig_type=std_logic lab=vdd}
T {minimum size, drives gates only} -60 2545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2700 0 0 {name=MI2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2670 0 1 {name=l215 sig_type=std_logic lab=speedb}
C {lab_pin.sym} -20 2700 0 0 {name=l216 sig_type=std_logic lab=speed}
C {lab_pin.sym} 20 2730 0 1 {name=l217 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 2700 0 1 {name=l218 sig_type=std_logic lab=vss}
T {minimum size} -60 2745 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 2500 0 0 {name=MS1 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 2530 0 1 {name=l219 sig_type=std_logic lab=tail_sw}
C {lab_pin.sym} 240 2500 0 0 {name=l220 sig_type=std_logic lab=speedb}
C {lab_pin.sym} 280 2470 0 1 {name=l221 sig_type=std_logic lab=vbp_tail}
C {lab_pin.sym} 280 2500 0 1 {name=l222 sig_type=std_logic lab=vdd}
T {wide, a narrow switch left a 40 ns tail on every step} 200 2545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 2900 0 0 {name=MS7 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 2870 0 1 {name=l223 sig_type=std_logic lab=tail_sw}
C {lab_pin.sym} 240 2900 0 0 {name=l224 sig_type=std_logic lab=speed}
C {lab_pin.sym} 280 2930 0 1 {name=l225 sig_type=std_logic lab=vbp_tail}
C {lab_pin.sym} 280 2900 0 1 {name=l226 sig_type=std_logic lab=vss}
T {helps MS1 at ss cold} 200 2945 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 2700 0 0 {name=MS2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 2730 0 1 {name=l227 sig_type=std_logic lab=tail_sw}
C {lab_pin.sym} 240 2700 0 0 {name=l228 sig_type=std_logic lab=speed}
C {lab_pin.sym} 280 2670 0 1 {name=l229 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 2700 0 1 {name=l230 sig_type=std_logic lab=vdd}
T {parks legs at vdd} 200 2745 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 2500 0 0 {name=MS3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 2470 0 1 {name=l231 sig_type=std_logic lab=fold_sw}
C {lab_pin.sym} 500 2500 0 0 {name=l232 sig_type=std_logic lab=speed}
C {lab_pin.sym} 540 2530 0 1 {name=l233 sig_type=std_logic lab=vbn_fold}
C {lab_pin.sym} 540 2500 0 1 {name=l234 sig_type=std_logic lab=vss}
T {passes vbn_fold} 460 2545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 2700 0 0 {name=MS4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 2670 0 1 {name=l235 sig_type=std_logic lab=fold_sw}
C {lab_pin.sym} 500 2700 0 0 {name=l236 sig_type=std_logic lab=speedb}
C {lab_pin.sym} 540 2730 0 1 {name=l237 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 2700 0 1 {name=l238 sig_type=std_logic lab=vss}
T {parks legs at vss} 460 2745 0 0 0.2 0.2 {}
T {wire-load estimates} 1200 2450 0 0 0.3 0.3 {}
C {capa.sym} 1200 2550 0 0 {name=CW1 m=1 value=20f footprint=1206 device="wire load"}
C {lab_pin.sym} 1200 2520 0 1 {name=l247 sig_type=std_logic lab=vbp_tail}
C {lab_pin.sym} 1200 2580 0 1 {name=l248 sig_type=std_logic lab=vss}
C {capa.sym} 1360 2550 0 0 {name=CW2 m=1 value=20f footprint=1206 device="wire load"}
C {lab_pin.sym} 1360 2520 0 1 {name=l249 sig_type=std_logic lab=vbn_fold}
C {lab_pin.sym} 1360 2580 0 1 {name=l250 sig_type=std_logic lab=vss}
C {capa.sym} 1520 2550 0 0 {name=CW3 m=1 value=20f footprint=1206 device="wire load"}
C {lab_pin.sym} 1520 2520 0 1 {name=l251 sig_type=std_logic lab=vbn_casc}
C {lab_pin.sym} 1520 2580 0 1 {name=l252 sig_type=std_logic lab=vss}
C {capa.sym} 1680 2550 0 0 {name=CW4 m=1 value=20f footprint=1206 device="wire load"}
C {lab_pin.sym} 1680 2520 0 1 {name=l253 sig_type=std_logic lab=vbp_casc}
C {lab_pin.sym} 1680 2580 0 1 {name=l254 sig_type=std_logic lab=vss}
C {capa.sym} 1840 2550 0 0 {name=CW5 m=1 value=20f footprint=1206 device="wire load"}
C {lab_pin.sym} 1840 2520 0 1 {name=l255 sig_type=std_logic lab=vbp_dac}
C {lab_pin.sym} 1840 2580 0 1 {name=l256 sig_type=std_logic lab=vss}
C {capa.sym} 2000 2550 0 0 {name=CW6 m=1 value=5f footprint=1206 device="wire load"}
C {lab_pin.sym} 2000 2520 0 1 {name=l257 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 2000 2580 0 1 {name=l258 sig_type=std_logic lab=vss}
C {capa.sym} 2160 2550 0 0 {name=CW7 m=1 value=5f footprint=1206 device="wire load"}
C {lab_pin.sym} 2160 2520 0 1 {name=l259 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 2160 2580 0 1 {name=l260 sig_type=std_logic lab=vss}
