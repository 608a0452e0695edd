v {xschem version=3.4.7 file_version=1.2}
G {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -70 60 -70 {}
L 4 60 -70 60 70 {}
L 4 60 70 -60 70 {}
L 4 -60 70 -60 -70 {}
B 5 -82.5 -52.5 -77.5 -47.5 {name=tp dir=inout}
L 7 -80 -50 -60 -50 {}
T {tp} -55 -55 0 0 0.2 0.2 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=tn dir=inout}
L 7 -80 -30 -60 -30 {}
T {tn} -55 -35 0 0 0.2 0.2 {}
B 5 -82.5 -12.5 -77.5 -7.5 {name=clk_out dir=inout}
L 7 -80 -10 -60 -10 {}
T {clk_out} -55 -15 0 0 0.2 0.2 {}
B 5 -82.5 7.5 -77.5 12.5 {name=en dir=inout}
L 7 -80 10 -60 10 {}
T {en} -55 5 0 0 0.2 0.2 {}
B 5 -82.5 27.5 -77.5 32.5 {name=vdd dir=inout}
L 7 -80 30 -60 30 {}
T {vdd} -55 25 0 0 0.2 0.2 {}
B 5 -82.5 47.5 -77.5 52.5 {name=vss dir=inout}
L 7 -80 50 -60 50 {}
T {vss} -55 45 0 0 0.2 0.2 {}
T {@symname} -30 75 0 0 0.2 0.2 {}
