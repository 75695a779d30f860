v {xschem version=3.4.8RC file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
G {}
V {}
S {}
E {}
P 4 5 -80 -120 80 -120 80 120 -80 120 -80 -120 {}
T {@symname} -70 125 0 0 0.3 0.3 {}
T {@name} -70 -145 0 0 0.3 0.3 {}
B 5 -102.5 -102.5 -97.5 -97.5 {name=vdd dir=inout}
B 5 -102.5 -82.5 -97.5 -77.5 {name=vss dir=inout}
B 5 -102.5 -62.5 -97.5 -57.5 {name=inp dir=in}
B 5 -102.5 -42.5 -97.5 -37.5 {name=inm dir=in}
B 5 97.5 -102.5 102.5 -97.5 {name=out dir=out}
B 5 -102.5 -22.5 -97.5 -17.5 {name=speed dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=vbp_tail dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=vbn_fold dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=vbn_casc dir=in}
B 5 -102.5 57.5 -97.5 62.5 {name=vbp_casc dir=in}
B 5 -102.5 77.5 -97.5 82.5 {name=foldl dir=inout}
B 5 -102.5 97.5 -97.5 102.5 {name=foldr dir=inout}
B 5 97.5 77.5 102.5 82.5 {name=boost dir=out}
B 5 97.5 97.5 102.5 102.5 {name=casc dir=in}
L 4 -100 -100 -80 -100 {}
T {vdd} -75 -106 0 0 0.2 0.2 {}
L 4 -100 -80 -80 -80 {}
T {vss} -75 -86 0 0 0.2 0.2 {}
L 4 -100 -60 -80 -60 {}
T {inp} -75 -66 0 0 0.2 0.2 {}
L 4 -100 -40 -80 -40 {}
T {inm} -75 -46 0 0 0.2 0.2 {}
L 4 -100 -20 -80 -20 {}
T {speed} -75 -26 0 0 0.2 0.2 {}
L 4 -100 0 -80 0 {}
T {vbp_tail} -75 -6 0 0 0.2 0.2 {}
L 4 -100 20 -80 20 {}
T {vbn_fold} -75 14 0 0 0.2 0.2 {}
L 4 -100 40 -80 40 {}
T {vbn_casc} -75 34 0 0 0.2 0.2 {}
L 4 -100 60 -80 60 {}
T {vbp_casc} -75 54 0 0 0.2 0.2 {}
L 4 -100 80 -80 80 {}
T {foldl} -75 74 0 0 0.2 0.2 {}
L 4 -100 100 -80 100 {}
T {foldr} -75 94 0 0 0.2 0.2 {}
L 4 100 -100 80 -100 {}
T {out} 75 -106 0 1 0.2 0.2 {}
L 4 100 80 80 80 {}
T {boost} 75 74 0 1 0.2 0.2 {}
L 4 100 100 80 100 {}
T {casc} 75 94 0 1 0.2 0.2 {}
