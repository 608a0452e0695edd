* bank stand-in (behavioural view, NOT the product; see stand_in/README.md)
* Fixed differential cap plus 5 binary switched caps. Bit k adds cu*2^k differential:
* 2*cu*2^k from tp and from tn to a switch node, an ideal voltage-controlled switch to
* vss (ron 0.5 ohm, roff 1 Gohm) closed while the bit is high. Code up = more C =
* frequency down: C(b) = cfix + b*cu differential. cfix is centred for models/coil.spice
* and the top netlist's 2 x 50 fF wire load (no other stand-in loads the tank): 3.424 GHz
* at b = 0, 2.977 GHz at b = 31, 0.45 % (14 MHz) a code mid-band (build/work_standin).
* cfix is a parameter so that the lead can re-centre the band as the real cells load it.
.subckt bank tp tn b4 b3 b2 b1 b0 vss cfix=1.7434p cu=18.46f
.model swb sw vt=0.6 vh=0.05 ron=0.5 roff=1e9
Cfix tp tn {cfix}
C4p tp x4p {2*16*cu}
C4n tn x4n {2*16*cu}
S4p x4p vss b4 vss swb
S4n x4n vss b4 vss swb
C3p tp x3p {2*8*cu}
C3n tn x3n {2*8*cu}
S3p x3p vss b3 vss swb
S3n x3n vss b3 vss swb
C2p tp x2p {2*4*cu}
C2n tn x2n {2*4*cu}
S2p x2p vss b2 vss swb
S2n x2n vss b2 vss swb
C1p tp x1p {2*2*cu}
C1n tn x1n {2*2*cu}
S1p x1p vss b1 vss swb
S1n x1n vss b1 vss swb
C0p tp x0p {2*1*cu}
C0n tn x0n {2*1*cu}
S0p x0p vss b0 vss swb
S0n x0n vss b0 vss swb
.ends bank
