v {xschem version=3.4.7 file_version=1.2}
G {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -80 60 -80 {}
L 4 60 -80 60 80 {}
L 4 60 80 -60 80 {}
L 4 -60 80 -60 -80 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=ibias_osc dir=inout}
L 7 -80 -60 -60 -60 {}
T {ibias_osc} -55 -65 0 0 0.2 0.2 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=ibias_dly dir=inout}
L 7 -80 -40 -60 -40 {}
T {ibias_dly} -55 -45 0 0 0.2 0.2 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=ibias_inj dir=inout}
L 7 -80 -20 -60 -20 {}
T {ibias_inj} -55 -25 0 0 0.2 0.2 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=ibias_sspd dir=inout}
L 7 -80 0 -60 0 {}
T {ibias_sspd} -55 -5 0 0 0.2 0.2 {}
B 5 -82.5 17.5 -77.5 22.5 {name=en dir=inout}
L 7 -80 20 -60 20 {}
T {en} -55 15 0 0 0.2 0.2 {}
B 5 -82.5 37.5 -77.5 42.5 {name=vdd dir=inout}
L 7 -80 40 -60 40 {}
T {vdd} -55 35 0 0 0.2 0.2 {}
B 5 -82.5 57.5 -77.5 62.5 {name=vss dir=inout}
L 7 -80 60 -60 60 {}
T {vss} -55 55 0 0 0.2 0.2 {}
T {@symname} -30 85 0 0 0.2 0.2 {}
