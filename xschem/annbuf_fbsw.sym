v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -80 100 -80 {}
L 4 100 -80 100 80 {}
L 4 100 80 -100 80 {}
L 4 -100 80 -100 -80 {}
L 7 0 -100 0 -80 {}
L 7 0 80 0 100 {}
L 7 -120 -40 -100 -40 {}
L 7 -120 0 -100 0 {}
L 7 -120 40 -100 40 {}
L 7 100 0 120 0 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=vdd dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout}
B 5 -122.5 -42.5 -117.5 -37.5 {name=open dir=in}
B 5 -122.5 -2.5 -117.5 2.5 {name=in dir=in}
B 5 -122.5 37.5 -117.5 42.5 {name=out dir=in}
B 5 117.5 -2.5 122.5 2.5 {name=inm dir=out}
T {@symname} 0 -40 0 0 0.3 0.3 {hcenter=true}
T {@name} 0 40 0 0 0.25 0.25 {hcenter=true}
T {vdd} 5 -75 0 0 0.2 0.2 {}
T {vss} 5 60 0 0 0.2 0.2 {}
T {open} -95 -48 0 0 0.2 0.2 {}
T {in} -95 -8 0 0 0.2 0.2 {}
T {out} -95 32 0 0 0.2 0.2 {}
T {inm} 95 -8 0 1 0.2 0.2 {}
