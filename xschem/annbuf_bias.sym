v {xschem version=3.4.8RC file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
G {}
V {}
S {}
E {}
P 4 5 -80 -60 80 -60 80 60 -80 60 -80 -60 {}
T {@symname} -70 65 0 0 0.3 0.3 {}
T {@name} -70 -85 0 0 0.3 0.3 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=vdd dir=inout}
B 5 -102.5 -22.5 -97.5 -17.5 {name=vss dir=inout}
B 5 -102.5 -2.5 -97.5 2.5 {name=speed dir=in}
B 5 97.5 -42.5 102.5 -37.5 {name=vbp_tail dir=out}
B 5 97.5 -22.5 102.5 -17.5 {name=vbn_fold dir=out}
B 5 97.5 -2.5 102.5 2.5 {name=vbn_casc dir=out}
B 5 97.5 17.5 102.5 22.5 {name=vbp_casc dir=out}
B 5 97.5 37.5 102.5 42.5 {name=vbp_dac dir=out}
L 4 -100 -40 -80 -40 {}
T {vdd} -75 -46 0 0 0.2 0.2 {}
L 4 -100 -20 -80 -20 {}
T {vss} -75 -26 0 0 0.2 0.2 {}
L 4 -100 0 -80 0 {}
T {speed} -75 -6 0 0 0.2 0.2 {}
L 4 100 -40 80 -40 {}
T {vbp_tail} 75 -46 0 1 0.2 0.2 {}
L 4 100 -20 80 -20 {}
T {vbn_fold} 75 -26 0 1 0.2 0.2 {}
L 4 100 0 80 0 {}
T {vbn_casc} 75 -6 0 1 0.2 0.2 {}
L 4 100 20 80 20 {}
T {vbp_casc} 75 14 0 1 0.2 0.2 {}
L 4 100 40 80 40 {}
T {vbp_dac} 75 34 0 1 0.2 0.2 {}
