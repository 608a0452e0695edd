v {xschem version=3.4.7 file_version=1.2}
G {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -140 60 -140 {}
L 4 60 -140 60 140 {}
L 4 60 140 -60 140 {}
L 4 -60 140 -60 -140 {}
B 5 -82.5 -122.5 -77.5 -117.5 {name=ck dir=inout}
L 7 -80 -120 -60 -120 {}
T {ck} -55 -125 0 0 0.2 0.2 {}
B 5 -82.5 -102.5 -77.5 -97.5 {name=q dir=inout}
L 7 -80 -100 -60 -100 {}
T {q} -55 -105 0 0 0.2 0.2 {}
B 5 -82.5 -82.5 -77.5 -77.5 {name=qb dir=inout}
L 7 -80 -80 -60 -80 {}
T {qb} -55 -85 0 0 0.2 0.2 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=en dir=inout}
L 7 -80 -60 -60 -60 {}
T {en} -55 -65 0 0 0.2 0.2 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=vdd dir=inout}
L 7 -80 -40 -60 -40 {}
T {vdd} -55 -45 0 0 0.2 0.2 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=vss dir=inout}
L 7 -80 -20 -60 -20 {}
T {vss} -55 -25 0 0 0.2 0.2 {}
T {@symname} -30 -5 0 0 0.2 0.2 {}
