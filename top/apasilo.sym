v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist apasilo_pins"
template="name=x1"
spice_sym_def="tcleval(.include [file normalize [file dirname [abs_sym_path apasilo.sym]]/../cells/osc_core.spice]
.include [file normalize [file dirname [abs_sym_path apasilo.sym]]/../cells/bank.spice]
.include [file normalize [file dirname [abs_sym_path apasilo.sym]]/../cells/lbuf.spice]
.include [file normalize [file dirname [abs_sym_path apasilo.sym]]/../cells/dly.spice]
.include [file normalize [file dirname [abs_sym_path apasilo.sym]]/../cells/inj.spice]
.include [file normalize [file dirname [abs_sym_path apasilo.sym]]/../cells/sspd.spice]
.include [file normalize [file dirname [abs_sym_path apasilo.sym]]/../cells/lpf.spice]
.include [file normalize [file dirname [abs_sym_path apasilo.sym]]/../cells/div2.spice]
.include [file normalize [file dirname [abs_sym_path apasilo.sym]]/../cells/div16.spice]
.include [file normalize [file dirname [abs_sym_path apasilo.sym]]/../cells/cgm_bias.spice]
.include [file normalize [file dirname [abs_sym_path apasilo.sym]]/../cells/obuf.spice]
.include [file normalize [file dirname [abs_sym_path apasilo.sym]]/../models/coil.spice]
.include [file normalize [file dirname [abs_sym_path apasilo.sym]]/apasilo.spice])"
}
V {}
S {}
E {}
L 4 -140 -360 140 -360 {}
L 4 140 -360 140 360 {}
L 4 140 360 -140 360 {}
L 4 -140 360 -140 -360 {}
B 5 -162.5 -62.5 -157.5 -57.5 {name=ref dir=in}
L 7 -160 -60 -140 -60 {}
T {ref} -135 -65 0 0 0.2 0.2 {}
B 5 -162.5 57.5 -157.5 62.5 {name=clk_out dir=out}
L 7 -160 60 -140 60 {}
T {clk_out} -135 55 0 0 0.2 0.2 {}
B 5 -162.5 -2.5 -157.5 2.5 {name=vctrl dir=inout}
L 7 -160 0 -140 0 {}
T {vctrl} -135 -5 0 0 0.2 0.2 {}
B 5 -2.5 -382.5 2.5 -377.5 {name=vdd dir=inout}
L 7 0 -360 0 -380 {}
T {vdd} -10 -355 0 0 0.2 0.2 {}
B 5 -2.5 377.5 2.5 382.5 {name=vss dir=inout}
L 7 0 360 0 380 {}
T {vss} -10 345 0 0 0.2 0.2 {}
B 5 157.5 -342.5 162.5 -337.5 {name=b4 dir=in}
L 7 140 -340 160 -340 {}
T {b4} 135 -345 0 1 0.2 0.2 {}
B 5 157.5 -322.5 162.5 -317.5 {name=b3 dir=in}
L 7 140 -320 160 -320 {}
T {b3} 135 -325 0 1 0.2 0.2 {}
B 5 157.5 -302.5 162.5 -297.5 {name=b2 dir=in}
L 7 140 -300 160 -300 {}
T {b2} 135 -305 0 1 0.2 0.2 {}
B 5 157.5 -282.5 162.5 -277.5 {name=b1 dir=in}
L 7 140 -280 160 -280 {}
T {b1} 135 -285 0 1 0.2 0.2 {}
B 5 157.5 -262.5 162.5 -257.5 {name=b0 dir=in}
L 7 140 -260 160 -260 {}
T {b0} 135 -265 0 1 0.2 0.2 {}
B 5 157.5 -222.5 162.5 -217.5 {name=d4 dir=in}
L 7 140 -220 160 -220 {}
T {d4} 135 -225 0 1 0.2 0.2 {}
B 5 157.5 -202.5 162.5 -197.5 {name=d3 dir=in}
L 7 140 -200 160 -200 {}
T {d3} 135 -205 0 1 0.2 0.2 {}
B 5 157.5 -182.5 162.5 -177.5 {name=d2 dir=in}
L 7 140 -180 160 -180 {}
T {d2} 135 -185 0 1 0.2 0.2 {}
B 5 157.5 -162.5 162.5 -157.5 {name=d1 dir=in}
L 7 140 -160 160 -160 {}
T {d1} 135 -165 0 1 0.2 0.2 {}
B 5 157.5 -142.5 162.5 -137.5 {name=d0 dir=in}
L 7 140 -140 160 -140 {}
T {d0} 135 -145 0 1 0.2 0.2 {}
B 5 157.5 -102.5 162.5 -97.5 {name=f5 dir=in}
L 7 140 -100 160 -100 {}
T {f5} 135 -105 0 1 0.2 0.2 {}
B 5 157.5 -82.5 162.5 -77.5 {name=f4 dir=in}
L 7 140 -80 160 -80 {}
T {f4} 135 -85 0 1 0.2 0.2 {}
B 5 157.5 -62.5 162.5 -57.5 {name=f3 dir=in}
L 7 140 -60 160 -60 {}
T {f3} 135 -65 0 1 0.2 0.2 {}
B 5 157.5 -42.5 162.5 -37.5 {name=f2 dir=in}
L 7 140 -40 160 -40 {}
T {f2} 135 -45 0 1 0.2 0.2 {}
B 5 157.5 -22.5 162.5 -17.5 {name=f1 dir=in}
L 7 140 -20 160 -20 {}
T {f1} 135 -25 0 1 0.2 0.2 {}
B 5 157.5 -2.5 162.5 2.5 {name=f0 dir=in}
L 7 140 0 160 0 {}
T {f0} 135 -5 0 1 0.2 0.2 {}
B 5 157.5 37.5 162.5 42.5 {name=g1 dir=in}
L 7 140 40 160 40 {}
T {g1} 135 35 0 1 0.2 0.2 {}
B 5 157.5 57.5 162.5 62.5 {name=g0 dir=in}
L 7 140 60 160 60 {}
T {g0} 135 55 0 1 0.2 0.2 {}
B 5 157.5 97.5 162.5 102.5 {name=pre dir=in}
L 7 140 100 160 100 {}
T {pre} 135 95 0 1 0.2 0.2 {}
B 5 157.5 137.5 162.5 142.5 {name=en_bias dir=in}
L 7 140 140 160 140 {}
T {en_bias} 135 135 0 1 0.2 0.2 {}
B 5 157.5 157.5 162.5 162.5 {name=en_osc dir=in}
L 7 140 160 160 160 {}
T {en_osc} 135 155 0 1 0.2 0.2 {}
B 5 157.5 177.5 162.5 182.5 {name=en_inj dir=in}
L 7 140 180 160 180 {}
T {en_inj} 135 175 0 1 0.2 0.2 {}
B 5 157.5 197.5 162.5 202.5 {name=en_div dir=in}
L 7 140 200 160 200 {}
T {en_div} 135 195 0 1 0.2 0.2 {}
B 5 157.5 217.5 162.5 222.5 {name=en_pump dir=in}
L 7 140 220 160 220 {}
T {en_pump} 135 215 0 1 0.2 0.2 {}
B 5 157.5 237.5 162.5 242.5 {name=en_out dir=in}
L 7 140 240 160 240 {}
T {en_out} 135 235 0 1 0.2 0.2 {}
B 5 157.5 277.5 162.5 282.5 {name=cnt3 dir=out}
L 7 140 280 160 280 {}
T {cnt3} 135 275 0 1 0.2 0.2 {}
B 5 157.5 297.5 162.5 302.5 {name=cnt2 dir=out}
L 7 140 300 160 300 {}
T {cnt2} 135 295 0 1 0.2 0.2 {}
B 5 157.5 317.5 162.5 322.5 {name=cnt1 dir=out}
L 7 140 320 160 320 {}
T {cnt1} 135 315 0 1 0.2 0.2 {}
B 5 157.5 337.5 162.5 342.5 {name=cnt0 dir=out}
L 7 140 340 160 340 {}
T {cnt0} 135 335 0 1 0.2 0.2 {}
T {@symname} -40 -10 0 0 0.3 0.3 {}
T {@name} 100 -380 0 0 0.2 0.2 {}
