# ==============================================================================
# sspd.tcl            layout of the detector and pump
# ==============================================================================

# ------------------------------------------------------------------------------
# Drawing helpers
# ------------------------------------------------------------------------------
# Coordinates are in um (the kit's magicrc sets microns). Every net that joins
# transistors runs on one Metal3 track of its row pair's channel. Gates reach the
# track on Metal2, sources and drains on Metal4, so the three pins of a device
# never meet on one layer.

drc off
load sspd
box values 0 0 0 0

proc rect {layer x1 y1 x2 y2} {
    box values [expr {min($x1,$x2)}] [expr {min($y1,$y2)}] \
               [expr {max($x1,$x2)}] [expr {max($y1,$y2)}]
    paint $layer
}

# 0.2 um via with 0.3 um of metal along a vertical wire
proc via {cut lower upper x y} {
    rect $lower [expr {$x-0.1}]  [expr {$y-0.15}] [expr {$x+0.1}]  [expr {$y+0.15}]
    rect $upper [expr {$x-0.1}]  [expr {$y-0.15}] [expr {$x+0.1}]  [expr {$y+0.15}]
    rect $cut   [expr {$x-0.1}]  [expr {$y-0.1}]  [expr {$x+0.1}]  [expr {$y+0.1}]
}

# via stack from metal lo to metal hi with 0.4 um pads
proc stack {x y lo hi} {
    set cuts {- via1 via2 via3 via4}
    for {set m $lo} {$m <= $hi} {incr m} {
        rect metal$m [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]
    }
    for {set m $lo} {$m < $hi} {incr m} {
        rect [lindex $cuts $m] [expr {$x-0.1}] [expr {$y-0.1}] [expr {$x+0.1}] [expr {$y+0.1}]
    }
}

# TopVia1 landing on a Metal5 pad
proc topvia {x y} {
    rect metal5 [expr {$x-0.4}]  [expr {$y-0.4}]  [expr {$x+0.4}]  [expr {$y+0.4}]
    rect metal6 [expr {$x-0.82}] [expr {$y-0.65}] [expr {$x+0.82}] [expr {$y+0.65}]
    rect via5   [expr {$x-0.31}] [expr {$y-0.31}] [expr {$x+0.31}] [expr {$y+0.31}]
}

# kit generators, one cell per parameter set
array set gen {}
proc kitcell {device args} {
    global gen
    set key "$device $args"
    if {![info exists gen($key)]} {
        box values 0 0 0 0
        magic::gencell sg13g2::$device scratch {*}$args
        set def [instance list celldef scratch]
        select cell scratch
        delete

        # gencell names a cell by a hash that two parameter sets can share
        set gen($key) ${device}_[array size gen]
        cellname rename $def $gen($key)
    }
    return $gen($key)
}

proc place {def name x y {orient 0}} {
    select clear
    if {$orient eq "0"} {
        getcell $def child 0 0 parent $x $y
    } else {
        getcell $def $orient child 0 0 parent $x $y
    }
    identify $name
    select clear
}

# ------------------------------------------------------------------------------
# Channel tracks
# ------------------------------------------------------------------------------
array set track {}
array set span  {}

proc channel {base pitch nets} {
    global track
    set k 0
    foreach group $nets {
        foreach net $group { set track($net) [expr {$base + $pitch*$k}] }
        incr k
    }
}

proc reach {net x} {
    global span
    if {![info exists span($net)]} { set span($net) [list $x $x]; return }
    lassign $span($net) a b
    set span($net) [list [expr {min($a,$x)}] [expr {max($b,$x)}]]
}

# gate pin to its track on Metal2
proc gatewire {net x y} {
    global track
    set t $track($net)
    set s [expr {$t > $y ? 1 : -1}]
    rect metal2 [expr {$x-0.1}] $y [expr {$x+0.1}] [expr {$t+$s*0.15}]
    via via2 metal2 metal3 $x $t
    reach $net $x
}

# source or drain pin to its track on Metal4, or to the row's rail on Metal1
proc sdwire {net x yc wf row} {
    global track rowSide rowRail m1only
    set s    $rowSide($row)
    set near [expr {$yc + $s*($wf/2.0 - 0.135)}]
    set far  [expr {$near - $s*0.76}]
    set t    [expr {[info exists track($net)] ? $track($net) : 0}]

    # strips away from the gate meet the minimum areas of small fingers
    rect metal1 [expr {$x-0.13}] $yc [expr {$x+0.13}] [expr {$yc - $s*0.45}]
    foreach pin $m1only {
        if {abs($x - $pin) < 0.01} { return }
    }
    rect metal2 [expr {$x-0.1}] $near [expr {$x+0.1}] $far
    if {$net eq "vdd" || $net eq "vss"} {
        rect metal1 [expr {$x-0.1}] $yc [expr {$x+0.1}] $rowRail($row)
        return
    }
    rect metal3 [expr {$x-0.1}] $near [expr {$x+0.1}] $far
    set vc [expr {$near - $s*0.15}]
    rect via2   [expr {$x-0.1}] [expr {$vc-0.1}] [expr {$x+0.1}] [expr {$vc+0.1}]

    # the tank side leaves the dummy on Metal3, so that it does not run on
    # Metal4 near the hold side's vertical
    if {$net eq "ap" || $net eq "an"} {
        rect metal3 [expr {$x-0.1}] $far [expr {$x+0.1}] [expr {$t+$s*0.15}]
        reach $net $x
        return
    }
    rect via3   [expr {$x-0.1}] [expr {$vc-0.1}] [expr {$x+0.1}] [expr {$vc+0.1}]
    rect metal4 [expr {$x-0.1}] [expr {$vc-$s*0.15}] [expr {$x+0.1}] [expr {$t+$s*0.15}]
    via via3 metal3 metal4 $x $t
    reach $net $x
}

# one transistor, nets {left gate right} or {outer gate middle} for two fingers
# The generator centres its cell on diffusion and gate contact together, so the
# diffusion is placed off the origin. Under 1.5 um a finger's Via1 sits at the
# diffusion end, so the gate contact is moved out to keep Via1 and Metal2 apart
# (V1.b, M2.b).
proc mos {name type w l nf x row nets {orient 0}} {
    global rowGate rowSide cover
    set s  $rowSide($row)
    set wf [expr {$w/double($nf)}]
    set topc [expr {$s > 0}]
    set botc [expr {$s < 0}]
    set reach [expr {$wf < 0.5 ? 0.36 : ($wf < 1.5 ? 0.32 : 0.22)}]
    set cov [expr {[info exists cover($name)] ? $cover($name) : 100}]
    set def [kitcell sg13_lv_${type}mos w $wf l $l nf $nf m 1 topc $topc botc $botc \
                 gate_to_polycont $reach diffcov $cov viasrc $cov viadrn $cov]
    set gy [expr {$rowGate($row)}]
    set yc [expr {$gy - $s*($wf/2.0 + $reach)}]
    place $def $name $x [expr {$yc + $s*($reach + 0.15 - 0.18)/2.0}] $orient
    set o [expr {$orient eq "h" ? -1 : 1}]
    lassign $nets left gate right
    if {$nf == 1} {
        set c [expr {$l/2.0 + 0.19}]
        sdwire $left  [expr {$x - $o*$c}] $yc $wf $row
        sdwire $right [expr {$x + $o*$c}] $yc $wf $row
        gatewire $gate $x $gy
    } else {
        set c [expr {$l + 0.38}]
        set g [expr {$l/2.0 + 0.19}]
        sdwire $left  [expr {$x - $c}] $yc $wf $row
        sdwire $left  [expr {$x + $c}] $yc $wf $row
        sdwire $right $x $yc $wf $row
        rect metal1 [expr {$x-$g}]     [expr {$gy-0.105}] [expr {$x+$g}]     [expr {$gy+0.105}]
        gatewire $gate [expr {$x - $g}] $gy
        gatewire $gate [expr {$x + $g}] $gy
    }
}

# MIM, top plate to its site on TopMetal1, bottom plate on Metal5
# Under 2 um the generator leaves no room for a Vmim cut, so one 1.14 um top
# contact is painted over the plate's centre. A Via4 onto a bottom plate must
# stay 0.81 um outside the MIM (MIM.i in Magic's rules), so each plate is
# extended to a stack beside its capacitor.
proc mim {name w x y} {
    set def [kitcell cap_cmim w $w l $w m 1 wmin 1.14 lmin 1.14]
    place $def $name $x $y
    if {$w < 2} {
        rect mimcapcontact [expr {$x-0.57}] [expr {$y-0.57}] [expr {$x+0.57}] [expr {$y+0.57}]
    }
}
proc mimtop {x y sx sy} {
    rect metal6 [expr {min($x,$sx)-0.82}] [expr {min($y,$sy)-0.65}] \
                [expr {max($x,$sx)+0.82}] [expr {max($y,$sy)+0.65}]
    topvia $sx $sy
}

# vertical Metal4 from a stack down or up to a track
proc drop4 {net x y} {
    global track
    set t $track($net)
    set s [expr {$t > $y ? 1 : -1}]
    rect metal4 [expr {$x-0.1}] [expr {$y-$s*0.2}] [expr {$x+0.1}] [expr {$t+$s*0.15}]
    via via3 metal3 metal4 $x $t
    reach $net $x
}

# vertical Metal2 feed between tracks or pads
proc feed {net x y1 y2} {
    rect metal2 [expr {$x-0.1}] [expr {min($y1,$y2)-0.15}] [expr {$x+0.1}] [expr {max($y1,$y2)+0.15}]
}

# substrate or nwell tie strip under a rail
proc rail {kind y x1 x2} {
    rect metal1 $x1 [expr {$y-0.5}] $x2 [expr {$y+0.5}]
    if {$kind eq "p"} {
        rect psubdiff     $x1 [expr {$y-0.3}]  $x2 [expr {$y+0.3}]
        rect psubdiffcont [expr {$x1+0.2}] [expr {$y-0.08}] [expr {$x2-0.2}] [expr {$y+0.08}]
    } else {
        rect nsubdiff     [expr {$x1+0.5}] [expr {$y-0.5}]  [expr {$x2-0.5}] [expr {$y+0.5}]
        rect nsubdiffcont [expr {$x1+0.7}] [expr {$y-0.08}] [expr {$x2-0.7}] [expr {$y+0.08}]
    }
}

# rppd bar along x, ends at x -/+ (l/2 + 0.28)
array set extblock {}
proc bar {name l x y} {
    global extblock
    set def [kitcell rppd w 0.5 l $l m 1 bar 0]
    place $def $name $x $y 90
    set extblock($name) [list [expr {$x-$l/2.0-0.61}] [expr {$y-0.43}] \
                              [expr {$x+$l/2.0+0.61}] [expr {$y+0.43}]]
}

# ------------------------------------------------------------------------------
# Placement
# ------------------------------------------------------------------------------
# rows by gate contact line, channel side (+1 above) and supply rail
array set rowGate  {PA 18.8   NA  5.6   NL -3.6   NW -3.9   PL -10.2}
array set rowSide  {PA -1     NA  1     NL -1     NW -1     PL  1}
array set rowRail  {PA 28.5   NA  0.0   NL  0.0   NW  0.0   PL -13.9}

# channel A between the pump's PMOS row and the sampler's NMOS row
# The tank side (ap, an) runs next to the switches and the hold side (hp, hn)
# next to M1 and M2, so the two meet only inside the switch. pb shields hp and
# hn from the switching nets below. trk and trkb are a track apart because they
# switch in opposite directions.
channel 6.5 0.6 {
    {ap an xnA xnB xnC} {dp dn wa wc wb} trk {} trkb {} {} {} {}
    out ibias d1 d2 {} {} {} pm pb {s1 s2} {hp hn xpA xpB xpC}
}

# channel L between the logic's NMOS and PMOS rows
# Nets that never meet along x share a track.
channel -4.5 -0.6 {
    {ck2 h h0 trk_l r1 ND2_s0 ND4_s0 ND3_s0}  {q1b F1x rd ND2_s1}
    {F2x F1y h1 ND1_s0 wab}  {F2n3 F2n2 F2n1 r2 wa_l}
    {F1n3 F1n2 F1n1 trkb_l wcb wbb}  {F2y wc_l wb_l}
    {q1 g1}  {q2b g0}  {ref en}
}

# ------------------------------------------------------------------------------
# Sampler
# ------------------------------------------------------------------------------
# the switches' tank-side pins, which stop at Metal1, and the switches'
# contact coverage in percent (see below)
set m1only {-3.705 3.705}
array set cover {MSP 25 MSN 25}

# tp side at -x, tn side its mirror at +x
mos MSP   n 2   0.13 1  -3.45  NA {ap trk  hp}
mos MSN   n 2   0.13 1   3.45  NA {an trk  hn} h
mos MDP   n 2   0.13 1  -5.3   NA {ap trkb dp}
mos MDN   n 2   0.13 1   5.3   NA {an trkb dn} h

# hold and dummy capacitors between M1 and M2, bottom plates strapped on
# Metal5 to the top vss rail
mim CSP 1.2  -4.375 21.0
mim CSN 1.2   4.375 21.0
mim CDP 2.1  -6.3   24.3
mim CDN 2.1   6.3   24.3
foreach {x y site net strap} {
    -4.375 21.0 19.0  hp -3.6    4.375 21.0 19.0  hn  3.6
    -6.3   24.3 26.75 dp -7.6    6.3   24.3 26.75 dn  7.6
} {
    mimtop $x $y $x $site
    stack  $x $site 4 5
    drop4  $net $x $site
    rect   metal5 [expr {$strap-0.4}] $y [expr {$strap+0.4}] 40.2
    stack  $strap 40.0 1 5
}

# The switch's tank side joins the dummy's below the diffusions on Metal1
# and leaves by the dummy's pin, so that no tank-side stack stands next to the
# hold side's. The switches' contacts cover a quarter of the finger for the
# same reason, as their contact columns face each other. The Metal2 stub
# meets the minimum area of the shortened via column.
foreach {xs xd} {-3.705 -5.555  3.705 5.555} {
    rect metal1 [expr {$xs-0.13}] 2.7 [expr {$xs+0.13}] 3.93
    rect metal1 [expr {$xd-0.13}] 2.7 [expr {$xd+0.13}] 3.93
    rect metal1 [expr {min($xs,$xd)-0.13}] 2.7 [expr {max($xs,$xd)+0.13}] 2.96
    rect metal2 [expr {$xs-0.1}] 3.6 [expr {$xs+0.1}] 4.5
}

# grounded Metal4 between each hold side's vertical and the dummy's pin and
# drop, tied to the bottom vss rail on Metal2 past the tank side's Metal1
foreach x {-4.3 4.3} {
    rect  metal4 [expr {$x-0.1}] 5.35 [expr {$x+0.1}] 17.3
    via   via3 metal3 metal4 $x 5.5
    via   via2 metal2 metal3 $x 5.5
    rect  metal3 [expr {$x-0.1}] 5.2 [expr {$x+0.1}] 5.95
    rect  metal2 [expr {$x-0.1}] -0.05 [expr {$x+0.1}] 5.65
    rect  via1 [expr {$x-0.1}] 0.1 [expr {$x+0.1}] 0.3
}

# coupling capacitors and bias resistors
# The inner resistor ends carry ap and an straight down past the empty middle
# of the PMOS row.
mim CCP 8 -5.6 45.5
mim CCN 8  5.6 45.5
bar RBP 38 -21 34.5
bar RBN 38  21 34.5
foreach {x net} {-1.72 ap  1.72 an} {
    feed  $net $x $track($net) 40.55
    via   via2 metal2 metal3 $x $track($net)
    reach $net $x
    rect  metal5 [expr {$x-0.2}] 40.55 [expr {$x+0.2}] 41.0
    stack $x 40.55 2 5
}

# ------------------------------------------------------------------------------
# Pump
# ------------------------------------------------------------------------------
mos MT1   p 4   0.5  2 -12.45  PA {s1 pb vdd}
mos MT2   p 4   0.5  2  12.45  PA {s2 pb vdd} h
mos M1    p 4   0.2  2  -9.65  PA {d1 hp s1}
mos M2    p 4   0.2  2   9.65  PA {d2 hn s2} h
mos MD1   n 2   0.5  1  -7.3   NA {d1 d1 vss}
mos MD2   n 2   0.5  1   7.3   NA {d2 d2 vss} h
mos MM2   n 2   0.5  1  15.1   NA {pm d2 vss}
mos MPD   p 4   0.5  1  17.3   PA {pm pm vdd}

# degeneration resistor, ends carried to gaps between M1 and MT1
bar RDG 24 0 31.5
foreach {x xg net} {-12.28 -10.9 s1  12.28 10.9 s2} {
    rect  metal2 [expr {min($x,$xg)-0.1}] 31.4 [expr {max($x,$xg)+0.1}] 31.6
    feed  $net $xg $track($net) 31.5
    via   via2 metal2 metal3 $xg $track($net)
    reach $net $xg
}

# output legs A, C and B
# Each mirror and its switch face each other across their shared node, which
# runs on the track next to its own row. The out track lies halfway between the
# rows to keep the NMOS and PMOS branches alike.
mos MNA   n 2   0.5  1  19.2   NA {vss d1 xnA}
mos MSNA  n 2   0.13 1  21.2   NA {xnA wa out}
mos MPA   p 4   0.5  1  23.2   PA {vdd pm xpA}
mos MSPA  p 4   0.13 1  25.2   PA {xpA wab out}
mos MNC   n 4   0.5  1  27.2   NA {vss d1 xnC}
mos MSNC  n 4   0.13 1  29.2   NA {xnC wc out}
mos MPC   p 8   0.5  1  31.2   PA {vdd pm xpC}
mos MSPC  p 8   0.13 1  33.2   PA {xpC wcb out}
mos MNB   n 2   0.5  1  35.2   NA {vss d1 xnB}
mos MSNB  n 2   0.13 1  37.2   NA {xnB wb out}
mos MPB   p 4   0.5  1  39.2   PA {vdd pm xpB}
mos MSPB  p 4   0.13 1  41.2   PA {xpB wbb out}

# ------------------------------------------------------------------------------
# Logic
# ------------------------------------------------------------------------------
# columns every 1.45 um from the axis outwards
# The track pulse's gate and inverter come first to keep trk and trkb short. A
# PMOS and an NMOS share a column only where their channel-side pins carry the
# same nets, or where the NMOS pin's track lies above the PMOS pin's. The three
# empty columns keep every delay load one capacitor pitch (4.35 um) from the
# next.
set columns {
    {ND1p0 2   {vdd ref trkb_l}    ND1n0 2   {ND1_s0 ref trkb_l}}
    {ND1p1 2   {vdd rd trkb_l}     ND1n1 2   {ND1_s0 rd vss}}
    {I4p   2   {vdd trkb_l trk_l}  I4n   1   {vss trkb_l trk_l}}
    {I1p   0.6 {r1 ref vdd}        I1n   0.3 {r1 ref vss}}
    {I2p   0.6 {r2 r1 vdd}         I2n   0.3 {r2 r1 vss}}
    {I3p   1   {rd r2 vdd}         I3n   0.5 {rd r2 vss}}
    {-     -   -                   -     -   -}
    {-     -   -                   -     -   -}
    {-     -   -                   -     -   -}
    {I5p   0.6 {h0 rd vdd}         I5n   0.3 {h0 rd vss}}
    {I5bp  0.6 {h1 h0 vdd}         I5bn  0.3 {h1 h0 vss}}
    {I5cp  1   {h h1 vdd}          I5cn  0.5 {h h1 vss}}
    {F1P1  1   {F1n1 h vdd}        F1N1  0.5 {vss h F1x}}
    {F1P2  1   {F1x ck2 F1n1}      -     -   -}
    {F1P3  1   {F1y ck2 vdd}       F1N3  1   {vss ck2 F1n2}}
    {-     -   -                   F1N2  1   {F1y F1x F1n2}}
    {F1P4  1   {q1b F1y vdd}       F1N4  1   {q1b F1y F1n3}}
    {-     -   -                   F1N5  1   {F1n3 ck2 vss}}
    {F2P1  1   {F2n1 q1 vdd}       F2N1  0.5 {vss q1 F2x}}
    {F2P2  1   {F2x ck2 F2n1}      -     -   -}
    {F2P3  1   {F2y ck2 vdd}       F2N3  1   {vss ck2 F2n2}}
    {-     -   -                   F2N2  1   {F2y F2x F2n2}}
    {F2P4  1   {q2b F2y vdd}       F2N4  1   {q2b F2y F2n3}}
    {-     -   -                   F2N5  1   {F2n3 ck2 vss}}
    {I6p   1   {q1 q1b vdd}        I6n   0.5 {q1 q1b vss}}
}
set x -3.4
foreach column $columns {
    lassign $column pname pw pnets nname nw nnets
    if {$pname ne "-"} { mos $pname p $pw 0.13 1 $x PL $pnets }
    if {$nname ne "-"} { mos $nname n $nw 0.13 1 $x NL $nnets }
    set x [expr {$x - 1.45}]
}

# delay loads over their own stages, bottom plates on the vss rail
# Each load drops in the gap between the two columns it joins by a bare Via4,
# because a 0.4 um pad does not fit there.
mim CR1 1.3  -8.475 -1.6
mim CR2 1.3 -12.825 -1.6
mim CH0 1.3 -17.175 -1.6
mim CH1 1.3 -21.525 -1.6
foreach {x net} {-8.475 r1  -12.825 r2  -17.175 h0  -21.525 h1} {
    mimtop $x -1.6 $x -4.0
    rect   via4 [expr {$x-0.1}] -4.1 [expr {$x+0.1}] -3.9
    drop4  $net $x -4.0
    rect   metal5 [expr {$x-0.2}] -0.4 [expr {$x+0.2}] 0.1
    stack  $x 0.1 1 5
}

# trunk on the axis, trk on Metal2 and trkb on Metal4 over it
feed  trk 0 $track(trk_l) $track(trk)
via   via2 metal2 metal3 0 $track(trk)
via   via2 metal2 metal3 0 $track(trk_l)
rect  metal4 -0.1 [expr {$track(trkb_l)-0.15}] 0.1 [expr {$track(trkb)+0.15}]
via   via3 metal3 metal4 0 $track(trkb)
via   via3 metal3 metal4 0 $track(trkb_l)
foreach net {trk trkb} {
    reach $net 0
    reach ${net}_l 0
}

# ------------------------------------------------------------------------------
# Window drivers
# ------------------------------------------------------------------------------
# Placed under the output legs, so that each leg gate is a short vertical away
# from its driver. The NMOS gate line sits 0.3 um lower than the rest of the
# logic row to give the 3 um fingers room below the rail's tie strip. Every
# vertical into the channel is kept 0.41 um from the other side's verticals
# wherever their spans overlap.
mos ND2n2 n 4   0.13 2  12.6   NW {vss en ND2_s1}
mos ND2n1 n 4   0.13 2  14.8   NW {ND2_s0 q2b ND2_s1}
mos ND2n0 n 4   0.13 2  17.0   NW {ND2_s0 q1 wab}
mos I7n   n 2   0.13 1  19.4   NW {wa_l wab vss}
mos I9n   n 2   0.13 1  27.6   NW {wc_l wcb vss}
mos ND4n1 n 3   0.13 1  29.4   NW {vss g1 ND4_s0}
mos ND4n0 n 3   0.13 1  31.8   NW {ND4_s0 wa_l wcb}
mos I8n   n 2   0.13 1  35.6   NW {wb_l wbb vss}
mos ND3n1 n 3   0.13 1  37.4   NW {vss g0 ND3_s0}
mos ND3n0 n 3   0.13 1  39.8   NW {ND3_s0 wa_l wbb}

mos ND2p2 p 2   0.13 1  12.345 PL {wab en vdd}
mos ND2p1 p 2   0.13 1  14.545 PL {wab q2b vdd}
mos ND2p0 p 2   0.13 1  16.745 PL {wab q1 vdd}
mos I7p   p 4   0.13 2  20.6   PL {vdd wab wa_l}
mos I9p   p 4   0.13 2  26.6   PL {vdd wcb wc_l}
mos ND4p1 p 2   0.13 1  29.4   PL {wcb g1 vdd}
mos ND4p0 p 2   0.13 1  31.8   PL {wcb wa_l vdd}
mos I8p   p 4   0.13 2  34.6   PL {vdd wbb wb_l}
mos ND3p1 p 2   0.13 1  37.4   PL {wbb g0 vdd}
mos ND3p0 p 2   0.13 1  39.8   PL {wbb wa_l vdd}

# leg gates to their drivers
# The PMOS legs' gates run straight down to their drivers' tracks (wab, wcb and
# wbb). The NMOS legs' gates meet a short feed through the empty columns of the
# sampler row.
foreach {net x} {wa 22.6 wc 30.6 wb 38.6} {
    feed  $net $x $track(${net}_l) $track($net)
    via   via2 metal2 metal3 $x $track($net)
    via   via2 metal2 metal3 $x $track(${net}_l)
    reach $net $x
    reach ${net}_l $x
}

# ------------------------------------------------------------------------------
# Bias
# ------------------------------------------------------------------------------
mos MB1   n 4   0.5  2 -15.55  NA {pb ibias vss}
mos MB0   n 4   0.5  2 -18.65  NA {ibias ibias vss}
mos MB2   p 8   0.5  2 -21.75  PA {pb pb vdd}

bar RV2 34.5 -33.5 31.5
bar RV1 103   0   37.5
mim CVB 20 -38 50.2

# vb bus on Metal3 between RV1 and the row of RBP and RBN
rect metal3 -51.95 35.85 40.5 36.15
foreach {x y} {-51.78 37.5  -51.03 31.5  -40.28 34.5  40.28 34.5} {
    feed vb $x $y 36.0
    via  via2 metal2 metal3 $x 36.0
}
mimtop -38 50.2 -38 38.8
stack  -38 38.8 4 5
rect   metal4 -38.1 35.85 -37.9 39.0
via    via3 metal3 metal4 -38 36.0

# ------------------------------------------------------------------------------
# Supplies
# ------------------------------------------------------------------------------
rail p   0.0  -54 54
rail p  40.0  -54 54
rail n  28.5  -54 54
rail n -13.9  -54 54
rect nwell -54 18.4  54 29.5
rect nwell -54 -14.9 54 -9.8

# CVB to the top vss rail, RV2 down end to it, RV1 top end to vdd
rect  metal5 -27.5 39.8 -27.0 40.2
stack -27.0 40.0 1 5
feed  vss -15.97 31.5 40.0
via   via1 metal1 metal2 -15.97 40.0
feed  vdd 51.78 28.5 37.5
via   via1 metal1 metal2 51.78 28.5

# resistor guard rings chained to the top vss rail (ring bars 0.81 um off
# each bar's axis)
foreach {x y1 y2} {
    -8  32.31 33.69    8  32.31 33.69   -30  32.31 33.69
   -20  35.31 36.69   20  35.31 36.69
   -30  38.31 39.6    30  38.31 39.6
} {
    rect metal1 [expr {$x-0.15}] $y1 [expr {$x+0.15}] $y2
}

# rails joined at the edges by 1.2 um Metal2 straps
rect metal2 -54.0 -0.5  -52.8 40.5
rect via1   -53.9 -0.4  -52.9  0.4
rect via1   -53.9 39.6  -52.9 40.4
rect metal2  52.8 -14.4  54.0 29.0
rect via1    52.9 28.1   53.9 28.9
rect via1    52.9 -14.3  53.9 -13.5

# ------------------------------------------------------------------------------
# Tracks
# ------------------------------------------------------------------------------
# ports reach the cell's edge
foreach net {ibias ref ck2} { reach $net -54 }
foreach net {out en g0 g1}  { reach $net 54 }
foreach net [array names span] {
    lassign $span($net) a b
    set t $track($net)
    rect metal3 [expr {$a-0.2}] [expr {$t-0.15}] [expr {$b+0.2}] [expr {$t+0.15}]
}

# tank inputs on TopMetal1 from the top edge
rect metal6 -6.42 45.5 -4.78 61.2
rect metal6  4.78 45.5  6.42 61.2

# ------------------------------------------------------------------------------
# Labels
# ------------------------------------------------------------------------------
proc pin {name layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}
pin tp    metal6 -6.42  60.6  -4.78  61.2
pin tn    metal6  4.78  60.6   6.42  61.2
pin vss   metal1 -54    -0.5  -53.5   0.5
pin vdd   metal1  53.5  28.0   54    29.0
foreach net {out en g0 g1} {
    pin $net metal3 53.7 [expr {$track($net)-0.15}] 54 [expr {$track($net)+0.15}]
}
foreach net {ibias ref ck2} {
    pin $net metal3 -54 [expr {$track($net)-0.15}] -53.7 [expr {$track($net)+0.15}]
}
foreach net {hp hn trk} {
    lassign $span($net) a b
    pin $net metal3 $a [expr {$track($net)-0.15}] [expr {$a+0.2}] [expr {$track($net)+0.15}]
}

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------
# Magic has no EXTBlock layer, so its boxes over the rppd bodies come from a
# small GDS cell written here and read back read-only.
proc gdsrec {code type {data ""}} {
    return [binary format Scc [expr {4 + [string length $data]}] $code $type]$data
}
proc gdsstr {text} {
    if {[string length $text] % 2} { append text "\0" }
    return $text
}
set stamp [binary format S12 {2025 1 1 0 0 0 2025 1 1 0 0 0}]
set gds [gdsrec 0 2 [binary format S 600]]
append gds [gdsrec 1 2 $stamp] [gdsrec 2 6 [gdsstr sspd_extblock]]
append gds [gdsrec 3 5 [binary format H* 3E4189374BC6A7EF3944B82FA09B5A51]]
append gds [gdsrec 5 2 $stamp] [gdsrec 6 6 [gdsstr sspd_extblock]]
foreach name [lsort [array names extblock]] {
    lassign $extblock($name) x1 y1 x2 y2
    set points {}
    foreach {px py} [list $x1 $y1 $x2 $y1 $x2 $y2 $x1 $y2 $x1 $y1] {
        lappend points [expr {round($px*1000)}] [expr {round($py*1000)}]
    }
    append gds [gdsrec 8 0] [gdsrec 13 2 [binary format S 111]] [gdsrec 14 2 [binary format S 0]]
    append gds [gdsrec 16 3 [binary format I* $points]] [gdsrec 17 0]
}
append gds [gdsrec 7 0] [gdsrec 4 0]
file mkdir build/layout
set f [open build/layout/sspd_extblock.gds wb]
puts -nonewline $f $gds
close $f

gds readonly true
gds read build/layout/sspd_extblock.gds
load sspd
place sspd_extblock extblock 0 0

select top cell
gds write build/layout/sspd.gds
quit -noprompt
