v {xschem version=3.4.7 file_version=1.2}
G {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -20 60 -20 {}
L 4 60 -20 60 160 {}
L 4 60 160 -60 160 {}
L 4 -60 160 -60 -20 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=tp dir=inout}
L 7 -80 0 -60 0 {}
T {tp} -55 -5 0 0 0.2 0.2 {}
B 5 -82.5 17.5 -77.5 22.5 {name=tn dir=inout}
L 7 -80 20 -60 20 {}
T {tn} -55 15 0 0 0.2 0.2 {}
B 5 -82.5 37.5 -77.5 42.5 {name=op dir=inout}
L 7 -80 40 -60 40 {}
T {op} -55 35 0 0 0.2 0.2 {}
B 5 -82.5 57.5 -77.5 62.5 {name=on dir=inout}
L 7 -80 60 -60 60 {}
T {on} -55 55 0 0 0.2 0.2 {}
B 5 -82.5 77.5 -77.5 82.5 {name=en dir=inout}
L 7 -80 80 -60 80 {}
T {en} -55 75 0 0 0.2 0.2 {}
B 5 -82.5 97.5 -77.5 102.5 {name=vdd dir=inout}
L 7 -80 100 -60 100 {}
T {vdd} -55 95 0 0 0.2 0.2 {}
B 5 -82.5 117.5 -77.5 122.5 {name=vss dir=inout}
L 7 -80 120 -60 120 {}
T {vss} -55 115 0 0 0.2 0.2 {}
T {@symname} -30 140 0 0 0.2 0.2 {}
