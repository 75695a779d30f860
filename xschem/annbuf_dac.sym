v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -140 120 -140 {}
L 4 120 -140 120 140 {}
L 4 120 140 -120 140 {}
L 4 -120 140 -120 -140 {}
L 7 0 -160 0 -140 {}
L 7 0 140 0 160 {}
L 7 -140 -100 -120 -100 {}
L 7 -140 -60 -120 -60 {}
L 7 -140 -20 -120 -20 {}
L 7 -140 20 -120 20 {}
L 7 -140 60 -120 60 {}
L 7 -140 100 -120 100 {}
L 7 -140 120 -120 120 {}
L 7 120 -20 140 -20 {}
L 7 120 20 140 20 {}
B 5 -2.5 -162.5 2.5 -157.5 {name=vdd dir=inout}
B 5 -2.5 157.5 2.5 162.5 {name=vss dir=inout}
B 5 -142.5 -102.5 -137.5 -97.5 {name=vbp_dac dir=in}
B 5 -142.5 -62.5 -137.5 -57.5 {name=trim dir=in}
B 5 -142.5 -22.5 -137.5 -17.5 {name=code4 dir=in}
B 5 -142.5 17.5 -137.5 22.5 {name=code3 dir=in}
B 5 -142.5 57.5 -137.5 62.5 {name=code2 dir=in}
B 5 -142.5 97.5 -137.5 102.5 {name=code1 dir=in}
B 5 -142.5 117.5 -137.5 122.5 {name=code0 dir=in}
B 5 137.5 -22.5 142.5 -17.5 {name=foldl dir=out}
B 5 137.5 17.5 142.5 22.5 {name=foldr dir=out}
T {@symname} 0 -30 0 0 0.3 0.3 {hcenter=true}
T {@name} 0 0 0 0 0.25 0.25 {hcenter=true}
T {vdd} 5 -135 0 0 0.2 0.2 {}
T {vss} 5 120 0 0 0.2 0.2 {}
T {vbp_dac} -115 -108 0 0 0.2 0.2 {}
T {trim} -115 -68 0 0 0.2 0.2 {}
T {code4} -115 -28 0 0 0.2 0.2 {}
T {code3} -115 12 0 0 0.2 0.2 {}
T {code2} -115 52 0 0 0.2 0.2 {}
T {code1} -115 88 0 0 0.2 0.2 {}
T {code0} -115 110 0 0 0.2 0.2 {}
T {foldl} 115 -28 0 1 0.2 0.2 {}
T {foldr} 115 12 0 1 0.2 0.2 {}
