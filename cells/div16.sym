v {xschem version=3.4.7 file_version=1.2}
G {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -200 60 -200 {}
L 4 60 -200 60 200 {}
L 4 60 200 -60 200 {}
L 4 -60 200 -60 -200 {}
B 5 -82.5 -182.5 -77.5 -177.5 {name=ck dir=inout}
L 7 -80 -180 -60 -180 {}
T {ck} -55 -185 0 0 0.2 0.2 {}
B 5 -82.5 -162.5 -77.5 -157.5 {name=ref dir=inout}
L 7 -80 -160 -60 -160 {}
T {ref} -55 -165 0 0 0.2 0.2 {}
B 5 -82.5 -142.5 -77.5 -137.5 {name=cnt3 dir=inout}
L 7 -80 -140 -60 -140 {}
T {cnt3} -55 -145 0 0 0.2 0.2 {}
B 5 -82.5 -122.5 -77.5 -117.5 {name=cnt2 dir=inout}
L 7 -80 -120 -60 -120 {}
T {cnt2} -55 -125 0 0 0.2 0.2 {}
B 5 -82.5 -102.5 -77.5 -97.5 {name=cnt1 dir=inout}
L 7 -80 -100 -60 -100 {}
T {cnt1} -55 -105 0 0 0.2 0.2 {}
B 5 -82.5 -82.5 -77.5 -77.5 {name=cnt0 dir=inout}
L 7 -80 -80 -60 -80 {}
T {cnt0} -55 -85 0 0 0.2 0.2 {}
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
