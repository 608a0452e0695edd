# Design failures

Each failure met while building apasilo: what failed, the cause, the fix. Figures name
the bench and corner that showed them (their run folders under `build/` stay out of the repository).

## Oscillator and bank

- **Pair too small at the weak end of the bank.** With a 40 µm cross-coupled pair the
  swing at code 31 fell to 0.32 V (tt) and 0.26 V (slow) peak differential: all
  switches on bring the tank's parallel resistance to about 220 Ω and the pair no
  longer switched fully. Fix: 60 µm (0.55 V and 0.38 V), at the cost of about 20 MHz
  at the top of the range.
- **Start-up from a zero state (`uic`) failed in the bank bench.** The 50 µA bias takes
  about 13 ns to charge the tail mirror's gate (about 1.2 pF), so code 31 never started
  within the run. Fix: benches start from the operating point with a differential
  `.ic` kick on the tank, no `uic`.
- **rppd has three terminals.** A two-pin instance is an unknown subcircuit. Fix: every
  rppd carries `body=vss` in the schematic.

- **Bank steps uneven at the binary carries.** Steps ran from 9.5 to 23.3 MHz at tt. Each bit had one pair of 52 kΩ bias resistors whatever its weight; the switch's channel charge kicks the switch nodes by about 0.2 V at each code change, and bit 4 recovered in about 50 ns, far longer than the bench's settling. The resistors' 5 fF did not scale either. Fix: every device of the unit cell, resistors included, is repeated 2^k times for bit k; every bit settles within 3.2 ns and the steps run from 12.9 to 20.0 MHz (0.44 to 0.59 %) at tt, falling smoothly with the code.
- **Scaled bias resistors cost tuning range** (their capacitance on every off unit took about 1 % of the band). Fix: unit MIM from 5.8 to 6.2 µm and switch from 22 to 30 µm, so code 31 at slow loads the tank with 0.38 mS rather than 0.47 mS.
- **Tank nodes above the low-voltage gate limit.** They reached 1.64 to 1.68 V at 1.26 V and 85 °C (ff, tt) with vctrl 0.3 V, and 1.84 V at vctrl 0.9 V with the first injector, because the constant-gm tail is largest at ff and hot. Fix: an antiparallel diode-connected clamp (32 µm) across the tank: 1.50 to 1.59 V; slow b = 31 loses 3 % of its swing.
- **An amplitude control on the tail mirror and a smaller tail both failed.** The control (a peak rectifier and a pair taking current from the mirror's reference) had a threshold that followed the rectifier's Vth with body effect and temperature: it cut slow b = 31 from 0.35 V to 0.01 V or did not act at ff cold. A 10 % smaller tail cost slow b = 31 15 % of its swing while ff hardly moved.
- **Bank sweeps in code order read low after a carry.** A bank switch turned off leaves its floating plates to pump up through the junctions, so the frequency reads several MHz low for many cycles (the step from b = 16 to 15 at vctrl 0.3 V started 23 MHz off and still moved after 24 cycles; the old sweep read b = 16 at 0.3 V 0.7 MHz low). Fix: each bank run holds one vctrl level and walks a chain of codes that only turns bits on (bank bench, 854a32a).
- **The injector current settles more slowly stepping down** (about 10 cycles from 0.9 to 0.3 V) than up (about 6). Fix: the span and drift runs start at 0.3 V and step up (injection bench, 854a32a).
- **The loop bench's bank table settled too briefly.** With 4 cycles after a bank step the bench failed at tt: b = 8 moved 1.609 MHz within its window, because four bits switch at once and the switch nodes recover slowly. Fix: 12 cycles after each bank step (largest move 0.336 MHz, loop bench of 4f0a3a3).
- **A bank step from b = 0 to 31 drives a tank node above the gate limit.** With all five bits switched at once (20 ps edges) at 1.26 V and 85 °C, a tank node peaks at 1.944 V at tt and 1.925 V at ff with bcs passives; start and steady state stay at 1.57 V (`make crossings` of d29baf3, job peak). The off switch nodes, driven below ground through the MIM (design review, smaller findings), are the suspected cause. Not fixed: listed on `signoff/pending` (bank_step_peak).

## Injection path

- **The plan's 80 ps code-0 path is not reached.** The limiting buffer alone takes
  about 80 ps at tt (a CML pair on the tank, then an inverter into 20 fF of wire and
  the next stage); the first delay line added about 300 ps at code 0 (a tree of
  tristate multiplexers). Fix: the delay line was redrawn with a direct bypass at code
  0 (see below); the injection phase at d = 0 is then set by the buffer and the
  injector alone.
- **An AC-coupled self-biased inverter as the limiting buffer's input was too slow.**
  It saw 0.22 V at its input and took about 55 ps a stage at tt. Fix: an NMOS CML pair
  with its gates on the tank, then one inverter a side.
- **The first delay line's transmission-gate tap tree lost the signal at 3.2 GHz.** Each
  level added about 30 ps and the tree's output swung only 0.2 to 0.7 V. The
  tristate-inverter tree that replaced it worked to tap 4 but took 191 devices, and its
  deep taps stayed static in the loop (too little starving current for the mux load).
  Fix: the delay line was redesigned with a bypass, a short starved chain and switched
  MIM loads spread over its stages (the delay line's own bench, `benches/dly.py`).
- **The limiting buffer did not toggle at slow.** The CML pair's gates sit at vdd, so
  its drains run in triode: xn/xp swing only about 0.45 to 0.95 V at every corner, at a
  level (about 0.7 V) above the inverter's trip point at slow (0.57 V), where one
  inverter has a gain of about 1 into 44 fF. Outputs reached 0 to 0.54 V at slow and
  injection died there. Resizing the pair, the tail and the loads, DC-matching the
  trip point, a single self-biased inverter, cross-coupled PMOS loads and pseudo-NMOS
  loads all failed. Fix: coupling caps after the pair into a self-biased inverter
  (rppd feedback) and an output inverter of the same ratio: rail to rail at all
  corners, 110 ps at tt (was about 90 ps), 144 ps at slow. Left open: with en low its
  outputs rest mid-rail (pending list).
- **The six-stage delay line steps unevenly.** Shortening the line by two stages
  (code 1: 329 to 279 ps at tt) put d4's units on the nodes where a unit weighs most:
  the 15 to 16 step is 10.3 ps at tt, and at slow the line is not monotonic (d1's two
  units on a5 add less than d0's one on a6). Moving units to a5 broke slow (-6.3 ps
  steps); seven units on a6 stopped the line at slow. Left as measured.
- **Too little injection.** The first injector gave +37.7 MHz/V, a span of 22.6 MHz at
  tt, d = 0, below the 24 MHz limit. Fix: more injector current (see the injection
  bench's figures in the review table).

- **One CML stage could not drive the bypass pair.** With 5 fF allowed on each tank node, about half the tank swing reaches the gates and bp carries about 35 fF, so the stage gain at 3.2 GHz is below 2: bp swung about ±0.1 V and the reset path was 25 ps (θ0 near 150°). Fix: a bypass driver in inj whose R·C carries the second half of the path.
- **A gate resistor did not delay the bypass pair.** With 1 to 3 kΩ in series with the gates, the tank drove them in phase through Cgd, and the crossing stayed at 25 to 30 ps. Fix: neutralising caps (gate to the opposite tank node, about 5 fF each).
- **The line pair shifted the tank by 10.6 MHz between d = 0 and d ≠ 0** (tt, b = 16, vctrl 0.3 V): the rail-to-rail dp fed about 0.1 mA through Cgd. Fix: the line pair is neutralised too; about 4 MHz is left.
- **The copy path had no gain at ss, 1.14 V, −40 °C.** Self-biased inverters sit at about the threshold voltage there: cp reached only 0.04 to 0.69 V and div2 gave 0.6 GHz instead of 1.6. DC feedback, a second mirror amplifier, a symmetrical OTA, two CML stages and cross-coupled keepers all failed (stuck, latched or no gain). Fix: three AC-coupled class-AB stages with both gates biased separately.
- **An NMOS-only switch in the self-bias feedback did not pass the 0.6 V level.** Fix: transmission gates.
- **Standby current of 0.31 mA.** With the copy amplifiers' outputs pulled to vss, current ran from the PMOS mirror through the shared tail. Fix: they are pulled to vdd instead.
- **The injector's V-to-I followed the transistor.** Each tail was a 120 µm NMOS over about 40 Ω of rppd, so 1/gm was comparable to R: the slope dI/dvctrl ran from 1.1 to 7.1 mA/V over vctrl and corners, the loop gain K_PD·Kvco spread 4.7-fold (5.4 at slow to 25.4 at fast) and the bandwidth ran 3.7 to 14 MHz. Fix: a replica loop forces vctrl across an rppd through a PMOS pass device and the tails mirror its current: slope within about ±10 % once the rppd's own corner spread is taken out.
- **The replica amplifier left the pass device on at vctrl 0.** A PMOS input pair with a plain mirror load cannot pull its output above its own tail node (about vctrl + Vsg), so at vctrl 0 the gate stayed near 0.75 V and the tails carried 0.4 to 0.9 mA. Fix: the PMOS half folded through NMOS mirrors into a PMOS mirror, so the gate reaches vdd (about 1 µA at vctrl 0).
- **Tail mirrors left saturation at slow.** The source switches (about 37 Ω) dropped 0.09 V at full current with the tail node at 0.15 V, and the slope fell to 1.5 mA/V at the top of the range. Fix: the mirror gates are switched and the off gate held low.
- **Span at slow too small with a V-to-I through the origin** (28.6 MHz at 2.4 mA full current; a 30 % shorter replica resistor gave only 30.6 MHz), because frequency against injector current is concave and calibration reads only vctrl 0.3 to 0.9 V. Fix: a fixed 1.2 × ibias is taken off the copy so the tails start near 0.25 V: 43.6 MHz at slow.

### Delay line


- **Starved inverter chains collapse at 3.2 GHz in this kit.** A 16-stage complementary chain (0.6/1.2 µm inverters with header and footer starving) stuck at tt once the control fell slightly below full current; even at full current, stages with a tap load took 45 to 55 ps against a collapse near 50 ps. Equal header and footer currents cancel while both devices of the inverter conduct, so a stage only moves once its input has nearly finished its swing. The chain inverter must be at least twice its tap's input size, with the starving devices twice the inverter (1.2/2.4 µm stages with 0.3/0.6 µm taps stayed alive at full current, about 47 ps a stage). Not yet fixed: the line is still the first cut.
- **A long chain amplifies the input's duty error.** With one input phase through one driver inverter and the other through two, the second half of the chain lost its high level and stuck after 8 to 15 stages. Fix: the benches drive both inputs through equal driver chains; unstarved cross-coupled latches between the halves held the chain still instead of correcting it.
- **Non-inverting stages (a starved inverter and a restoring inverter) add their rise and fall asymmetry every stage**: the mean level climbed about 0.07 V a stage and the chain stuck after 9 stages, even at full current.
- **An XOR phase detector reads a static chain as zero delay**, so a DLL started from its operating point pulls the control toward no current and kills the line. Locked on the other branch (8 or 9 stages to 3T/4) it drove the control into the collapse region and cycled between a dead and a live chain.
- **A transmission-gate tap puts the whole multiplexer node (10 to 15 fF) on the selected chain node**, which then swung only 0.1 to 0.9 V. Tristate-inverter taps load only their gates.
- **A name clash killed one chain at stage 10**: the decoder's select nets s10 to s13 were also chain nodes. Fix: separate names.
- **`.option temp` after the corner header is ignored** (a drift run read a ratio of exactly 1.000, and a diode check gave 27 °C instead of −13 °C). Fix: the drift run sets the temperature with `option temp=` in the control block.
- **The first-cut line no longer toggles at slow, slow-cold or ss with bcs passives** when driven from the new limiting buffer's rail-to-rail copy (or from real drivers), in the assembly and in the cell bench.
- **Header and footer starving eats the headroom.** Chains starved at 600 µA and 1.2 mA a stage ran stage pairs of 87 and 80 ps at fast against 45 ps unstarved: the two series starving devices drop too much of 1.14 to 1.26 V, so speed saturates well below the unstarved speed. Next: starve on one side only, with a current that clips only the fast corner.
- **A plain 15-stage single-ended chain stuck at tt by node 15** (each stage adds rise and fall error and the pulse shrinks to nothing). A cross-coupled inverter pair between the complementary chains at every node, at 1/8 of the chain's strength, kept it alive at tt and fast.
- **A tristate-inverter multiplexer tree stays static at slow** although the chain toggles: the first level swings only 0 to 0.55 to 0.7 V, because the stacked devices are weak at ss, 85 °C and the tap's duty is near 70/30. Larger tristates and stronger cross-coupling did not help. Open: a non-stacked multiplexer and duty restoration at the line's input.
- **Fine steps as switched MIM loads ahead of the first tap** give about 2 ps a unit at tt on a 4/2 µm stage, so about 24 units are needed for a 16 ps step, and the loaded nodes died at slow. Open.
- **An unstarved line cannot meet the code map over the corners.** With 8 coarse taps and 2-bit fine steps the span at fast needs a coarse step of at least 43 ps and the 19.5 ps step limit at slow needs at most 78 ps, a slow/fast ratio of 1.8; plain stage pairs measured 45 ps at fast and about 85 to 90 ps at slow.

- **A CML stage carrying two MIM units gains too little at 3.2 GHz.** With 16 stages of two units the swing decayed along the line and the output stopped at slow (code 29): the stages run near ωRC ≈ 1, where a unit adds only about R·C/2 and the gain falls with every unit. Fix: 31 stages of one unit each at 200 µA (line_span attempts 8 to 11).
- **A CML chain with more gain at low frequency than at the carrier amplifies duty error.** Without degeneration the gain was about 2.7 at low frequency against 1.3 to 1.4 at 3.2 GHz: input duty error and the units' switching kicks grew along the line, outputs stuck for 3 to 5 cycles after a code change and a left-out input cycle came out as three. Fix: split tails with an RC degeneration (about 2.3 kΩ and 120 fF), which brings the low-frequency gain near one.
- **Switching on a MIM unit kicks its node,** because the floating bottom plate follows its top plate and closing the switch shares the unit's charge with the node's swing, in every stage of the bit at once. A weak turn-on driver reduced it; leaks on the bottom plates and a decoupling capacitor on the tail gates did not help.
- **The degenerated line shortens a left-out input cycle** to about 1.6 periods, so the cell bench cannot find its code-1 mark at the four crossings. Open; the crossings' spans were read without the mark (line_span attempt 11).
- **The line's delay exceeded the benches' settling windows.** At slow, code 31 takes about 1.37 ns (4.4 carrier cycles), longer than the injection bench's two settling cycles a line point, so each step after a carry read the previous code's delay in part (steps of 2.9 then 24.4 ps about code 8 at tt). Fix: six settling cycles a line point.

- **A line code moved the slow lock onto the flat foot of the tuning curve.** With the 31-stage CML line, CAL kept d = 8 at slow, the second BAND b = 5 and FINE f = 29, so the loop locked at vctrl 0.49 V, where the line code's S-shaped curve gives 39 MHz/V: relock took 5.05 µs (limit 2) and TRACK with the drifted gain wandered 40.65 ps (loop bench at slow on 4ba25f1). Not fixed; the line was not taken (line_span attempt 11). A line code needs the lock placed on the curve's steep part, or a V-to-I without the soft knee (bandwidth attempt 3).

- **A Miller capacitor from the replica's gate to its output overshot every vctrl step** by about 100 % in the tails, because the pass device carried the capacitor's charging current and the copy did not. Fix: the compensation from the gate to vdd with a series resistor (bandwidth attempt 3).
- **The replica's copy ran at another Vds than its pass device,** so the tail slope rose 25 % (tt) to 40 % (slow) from vctrl 0.35 to 0.85 V. Fix: a drain resistor of 0.4 × R in series with the copy.
- **An offset taken at the mirror's diode (attempt 2) left almost no current at vctrl 0.3 V,** where the mirror then settled too slowly for the loop bench's windows. Fix: no offset; the tails follow vctrl from 0 V and small sinks keep the pass device conducting.
- **The benches' calibration reads the injector-off frequency at 0.3 V, the logic at f = 0.** With the degenerated tails there is almost no current at 0.3 V, so both agree; with a V-to-I that conducts from 0 V the benches' gains would be f(d, 0.9 V) − f(0, 0.3 V), not the gain of the code. The reference moves to vctrl 0 before such a V-to-I is taken.
- **A linear V-to-I alone does not bring the loop gain within the bandwidth row.** With the replica V-to-I the gain still spread 8.7-fold (K_PD·Kvco 3.78 / 2.11 / 18.27), because CAL keeps d = 0 at tt and slow and d = 1 at fast, where the first-cut line's code 1 gives three times the gain of d = 0. Open: the full-period line, so that CAL finds θ near 90° at every corner, and a pump gain code chosen from CAL's measured gain.
- **The injection bench's first line settling check** compared edges of opposite parity (false 1 to 3.6 ps readings) and looked for the output edge within one period of the input edge, which failed at d = 7, where the delay is within a fraction of a picosecond of the period. Fix: edges of the same parity, and the output edge nearest the window's mean delay (854a32a).

The starved CML line with its polarity swap (cells/dly of 0dfde63 and cells/inj of
c2548d7, on a development branch that did not land; not in the product yet):

- **Replica-biased PMOS loads lost the signal.** With an amplifier holding the loads to a fixed swing, each cell's gain was about 0.7 and the signal fell from 0.31 to 0.06 V over five cells, because the transistor loads are least resistive near vdd, where the outputs sit. Fix: rppd loads, with a switched resistor and tail a cell.
- **A delay set by the tail current alone cannot meet both step limits.** The bias spreads 2.25 times over the crossings (31.6 to 71 µA) where the steps allow 1.92 (22 ps at the slowest over 11.5 ps at the fastest). Fix: a starved cell triples its rppd load and about halves its tail, so the step follows R·C and the swing holds; the span of codes 0 to 15 reads 180.7 to 197.6 ps over six conditions (dly bench of 0dfde63).
- **Switching the extra tails' gates dumped charge onto the shared reference,** and cells collapsed for nanoseconds after a code change. Fix: one switch a group in the extra tails' source path, gates fixed.
- **Plain self-biased inverters after the line had a gain of 1.2 to 1.7 at 3.2 GHz** and op stuck at slow. Fix: class-AB stages current-biased from ibias, as in lbuf.
- **Converting one side of the CML to rail-to-rail moved the duty with the code** (0.76 and 0.18 at slow). Fix: a mirror amplifier that takes the differential crossing.
- **A duty loop around the output stages took about 2 ns to settle after a code change.** Fix: local self-bias on each stage.
- **One 10/3 µm inverter driving the splitter reached only 1.03 V of 1.14 V** at ss and 85 °C with bcs passives. Fix: two inverters, 8/2.4 µm then 12/4 µm.
- **The line does not toggle at ss, 1.14 V and −40 °C:** its swing is 0.15 to 0.18 V a side there, because every tail follows the constant-gm bias (31.6 µA), and raising every tail 1.35 times would take ff at 1.14 V and 85 °C past 3 mA. Open: tails held by a replica loop, so that the swing rather than the current is constant.
- **The injector's amplifier could not turn its reference off** (0.53 mA at vctrl = 0) with simple mirror loads. Fix: both input pairs' currents summed into a rail-to-rail output stage.
- **The V-to-I rang with R near 36 kΩ.** Fix: R about 12 kΩ, the pass device in fingers, the dominant pole at the amplifier's output.
- **The range of g came out 5.4 rather than 6,** each step about 1.11, because the tail and its copies compress with current. Fix: nominal steps of 1.147 (g1 g0) and 1.69 (g3 g2); the steps read 1.105 to 1.142 at every condition (vtoi bench of c2548d7).
- **An enable switch in series with the injector's bias diode starved the bias cell** (15 µA at ss and −40 °C, where it gives 31.6). Fix: the switch closes only the diode's gate.
- **The select steers only 0.75 to 0.90 of the largest tail at 3.2 GHz** (0.78 static at ss and −40 °C), because its swing follows the bias. Open.
- **The V-to-I slews:** a step of vctrl from the ladder's top to 0 V settles in about 70 carrier cycles, one from 0 V up in about 40 (assembly at tt, b = 15). The benches' sweeps, made for the first injector, read 3 to 7 MHz off, and CAL read the bypass's gain as −0.1 MHz where it is +84. Fix on the branch: the no-current reading in a run of its own, the shape and drift swept downward, 24 settling cycles a point in CAL.
- **At the ladder's top the line codes pull the tank unstably.** There the injector carries about 3 mA at g = 8 against the core's 4 mA; at tt (b = 15) code 31 wandered between 3158 and 3191 MHz from cycle to cycle, and at fast code 4 read −744 MHz, so CAL's reading at f = 63 picked such codes (d = 31 at tt, d = 20 at fast) and GAIN then read a flat or falling slope (g = 15, its end). The first injector never met this: its line was six inverters and CAL kept the bypass. Tried on the branch: CAL reads at f = 40, near the lock's current.
- **The swap does not turn the gain's sign when the injection is strong.** With CAL at f = 40 the line codes that lower the frequency read up to −96 MHz (tt, code 15), −78 (slow, code 3) and −186 (fast, code 1), and CAL took them swapped (d = 31, 19, 17), but swapped they raise the frequency far less: GAIN read 39 / 21 / 15 counts there against the target of 60 (about 50 / 30 / 20 MHz/V) and set g = 12 / 15 / 15 (loop bench on a clone of e34ae68); the injection bench's span at those codes read 7.19 / −0.36 / 7.93 MHz against 24 (injection bench on the same clone). With the injector near the core's own current the pull is not Adler's sin θ: lowering and raising differ by about twice. A sweep of every code at f = 40 (tt, b = 15, 32 settling cycles a code, on a clone of a4e4f13) shows why: codes 1 to 15 turn smoothly from +44 to −60 MHz at g = 4 (+62 to −95 at g = 8), but their swapped codes are no mirror: 17 to 21 read −53 to −42 MHz, 22 jumps to +56 MHz and 23 to 31 read +36 to +49 (at g = 8 −76 to −135, then +122 to +46), so the swapped half has no zero crossing, only a jump, on both sides of which the tank pulls strongly. Halving the current (g = 4) does not restore the mirror. Open: CAL reading the swapped codes too (signed gains over all 32 codes), or a shorter line path, so that the self-injection keeps one solution.
- **The proportional V-to-I pulls the tank past its one solution at fast.** With every code swept at f = 40 (fast, b = 26, clone of a4e4f13), g = 2 (about 0.48 of g = 8's current) reads a smooth, mirrored curve (codes 1 to 15 from −41.6 to +45.0 MHz, 17 to 31 from +15.0 to −53.4), while g = 5 jumps next to the codes whose injection opposes the tank (code 1 −244.9, code 3 +95.9, code 29 −119.4, code 31 +95.9 MHz). At slow the same sweep read no curve at all (next finding). Tried on the branch: the V-to-I with an offset (next findings but one).
- **The line passes a third of the carrier at slow in the assembly,** while its cell bench passes every code there. At b = 7, d = 3, g = 2 and vctrl 0.708 V the eight starved cells still toggle every cycle, but their last outputs carry a three-cycle pattern, the class-AB stages after them toggle every 476 and 953 ps and dp runs at 953 ps; at d = 9 the last cell itself toggles at 541 ps. lbuf's copy then runs periods of 353, 292 and 310 ps in turn (the tank 316.9 to 319.5 ps), and a sweep of every code at f = 40 reads no curve (−29.2 to +12.5 MHz from code to code at g = 2 and 5, each window moving by up to 25 MHz). The cell bench drives the line from an exactly periodic source, so it cannot show a pattern that the loop through the tank sustains; the line's gain at 3.2 GHz at slow is the suspect. The replica swing loop of the line (2f4c89a, on the branch) is off at slow and leaves this unchanged (the same figures at d = 3 and 9, g = 2). Open: more gain per cell at slow, and a cell bench whose input carries the tank's period modulation.
- **An offset V-to-I still read flat at CAL's swapped code.** With an rppd from vdd to the replica node (V0 about 0.25 V, slope 1/1.28 of the proportional one; scratch netlist on a clone of a4e4f13) fast calibrated cleanly (CAL d = 5 at +46.1 MHz, GAIN +87 counts, g = 5, REBAND b = 23; injection bench), and tt's sweep of every code at f = 40 (b = 15) had a zero crossing in each half (+39.2 to −51.5 MHz, and −51.5 to +42.2 MHz swapped), but at fast codes 2 (+127.5) and 30 (+69.9) still jumped, and at tt (b = 14) CAL took d = 30, where GAIN read +20 counts (g = 15, its end). A rising sweep of vctrl at d = 30 gives 3212.7 MHz at 0.75 V, while a reading started from the operating point at 0.746 V gives 3186.4 MHz and wanders 3 to 6 MHz within its windows, and in the assembly the injector's current first moved the tank between 0.45 and 0.5 V, not at V0. Open: the V-to-I's start from its operating point in the assembly.
- **A replica loop in place of the line's bias** (five-transistor amplifier driving the tails' gate) left 35 to 80 mV between the replica and its reference, because the amplifier's output sat near its pair's common source. Fix: the amplifier drives a PMOS into the tails' diode, which keeps the 1.5 ns recovery after a code step. With a 1u/1u mirror the amplifier's input device ran in triode at ff, 1.14 V, 85 °C (63 mV of error); a 4u/1u mirror brings it within 4 mV.
- **Holding the line's swing by the replica loop alone failed at slow** (0.177 V a side, a step of −1.9 ps): the loop's current is the swing over R, and hot with wcs rppd it fell below the bias cell's own. Fix: the loop adds to ibias (37 µA at ss and −40 °C, off at tt and slow), so the line toggles at every corner and crossing with at least 0.244 V a side and at most 2.922 mA (dly bench of 2f4c89a).
- **The offset V-to-I drew 12.6 µA in standby** through R1 and R. Fix: a PMOS on enb in series with R1. With the select's tails at 75 units the select steers 0.984 to 1.03 of the largest tail, but the slope at g = 15 bends by 17.3 to 36.7 % at slow and the hot crossings (the tail runs out of headroom), and a larger start capacitor that brings ss and −40 °C to 16.2 ns overshoots 2.4-fold at ff with wcs passives (start 23.1 ns) (vtoi bench of 2e61bea). Open.
- **Tries on the offset V-to-I that were dropped** (vtoi bench scratch runs of 2e61bea's helper): an rppd under the tail diode, to match its drain to the tail's, put the diode in triode at high current (spread 13 and 19 % against 7); doubling the amplifier's output mirrors with M0 halved peaked 2.8-fold (48 % overshoot, start 28 ns); Cg at 12u instead of 10u slowed the start at ss and −40 °C to 27.6 ns; a pull-up boost on pg for the falling step fought the start boost, and the start at ss and −40 °C did not finish.

## Detector and filter

- **Sampler body effect (design review R5).** With the sampled side biased at 0.48 V the
  NMOS switch measured 3.6 kΩ (85 kΩ at 0.7 V), and the PMOS pump's source sat at
  1.05 V with no tail headroom at 1.14 V. Fix: the sampled side biased at vdd/4 from an
  rppd divider.
- **Track pulse too long.** 560 ps from 25 fF delay loads, which stretched the kick.
  Fix: 7 fF loads, 220 ps at tt.
- **Kick too large.** 6 to 10 fC with Cs about 22 fF. Fix: Cs about 10 fF with a
  matching antiphase dummy: 2.3 to 2.55 fC (still above the 2 fC target).
- **Pump charge too low.** 52 fC/V against the 89 fC/V needed for a 2 MHz crossover.
  Fix: doubled output units and a 24 µm degeneration: 90 fC/V at tt.

- **The preset took 622 ns at slow.** The 4u/8u single-finger switches had little overdrive at mid-rail and 1.14 V, and in this kit's models a wide single-finger device conducts less than its width suggests (a 48 µm PMOS dropped 26 mV in one finger against 13 mV in eight). Fix: a 96u/192u C1 switch in 4 µm fingers with a buffered pre: 338 ns at slow, 369 ns at slow-cold.
- **Ladder levels were off by up to 0.74 LSB.** A 2R drawn as one 7.6 µm rppd is 1.89 R, because the contact resistance does not double, and the single-finger drivers added their own on-resistance. Fix: 2R as two unit resistors and fingered drivers: within 0.42 LSB and monotonic at every corner and crossing.
- **The wide switch leaked from C1.** With the ladder gated off its output sat at 0 V and the 96u NMOS leaked 0.19 µA at ff, 1.14 V, 85 °C with vctrl at 0.9 V. Fix: the ladder stays driven by f in every state, so the open switch's gate sits below both terminals (1.3 nA). The cost is the ladder's current in TRACK (0.28 mA at tt, f = 32).
- **The spur bench's closed run started off lock.** Its first sample sat on the tank's falling zero crossing, while the pump gives no charge about 26 ps later at tt, so the ripple it read (2.75 mV, −48.7 dBc) was the pull-in. REF also followed the tank's measured period. Fix: REF at exactly 100 MHz, the lock level refined to within 0.3 MHz of 3.2 GHz, and the start placed at the pump's zero measured in the bench's own lock run (ripple 0.34 mV, −63.8 dBc at tt on the schematic detector, d364b88). The row was met before and after; the figure moved for the bench, not the circuit.
- **Probes across the whole carrier period read the pump's zero wrong** (47.8 ps against 28 ps), because the pump saturates at large held voltages and each edge carries about 7 fC from the one before. Fix: probes at 0, 30 and 60 ps, interpolated between the pair about zero.
- **The start landed 2.4 ps early** when samples were timed by their own track ends (REF to track end read 262.1 ps in one run, 260.0 ps in another). Fix: every sample is timed as REF plus the lock run's own first-edge delay.

### Detector layout

- **Wrong device drawn.** LVS found 39 PMOS against 40. Magic's generator names a cell by a hash, and a 8 µm one-finger PMOS and a 4 µm two-finger one got the same name, so generating MB2 redrew MPC. Fix: each generated cell is renamed to its own name.
- **MIM top plates open in LVS.** Magic writes a TopVia1 cut only in a via area of at least 0.62 µm, and its generator gives the 1.2 µm hold capacitors no Vmim cut (it refuses sizes under 2 µm). Fix: 0.62 µm via areas, the kit's 1.14 µm minimum passed to the generator, and a top contact painted over CSP and CSN.
- **Hold node coupled to the tank side.** hp ran beside ap across the channel (2.8 fF). Fix: ap and an tracks next to the switches, hp and hn next to M1 and M2 (1.0 fF).
- **Delay loads doubled by wiring.** With the delay capacitors right of the axis, r1 had 7.6 fF of wiring and h1 13.8 fF. Fix: capacitors over their own stages (4.8 and 5.3 fF).
- **Extracted pump gave charge at zero input.** On the first drawn cell the detector bench's pump charge ran from +4 to +21 fC over ±40 ps and never crossed zero (tt and slow; +13 fC at zero held voltage, against +1.7 fC on the schematic), so no lock point existed. The window nets wa to wcb carried 27 to 38 fF of wiring, because their drivers sat at the far end of the logic row, and the 1 µm NANDs' three-high stack fell slowly, so the PMOS legs conducted for a shorter time than the NMOS legs. Removing the 1 fF hold-to-tank coupling alone did not help; the same netlist with four-times drivers gave 86 fC/V and a zero crossing. Fix: NANDs and leg inverters sized for their tracks (ND2 4 µm stack, I7 to I9 2u/4u), and the window logic placed under the legs (6 to 11 fF a net).
- **The legs' shared nodes on distant tracks.** xp carried more wiring than xn, and each window opening dumped the difference onto out. Fix: each mirror faces its switch across the shared node, on the track next to its own row (xp 2.7 to 4.7 fF, xn 1.7 to 2.7 fF).
- **trk and trkb on adjacent tracks.** They switch in opposite directions, so their 1.8 fF counted twice, and the gate driving them sat 8 to 11 µm from the trunk. Fix: one track apart, ND1 and I4 beside the axis (trk 11.4 to 5.8 fF, trkb 12.4 to 8.7 fF).
- **Carrier ripple on the hold nodes.** The switch's tank-side pin stack stood 0.3 µm from the hold side and the contact columns faced each other over the whole finger: 85 mV peak to peak of 3.2 GHz on hp − hn in hold (0.3 mV on the schematic). Fix: the tank side leaves the switch on Metal1 under the diffusion, contacts cover a quarter of the finger, and grounded Metal4 separates each hold wire from the dummy (hp to ap 1.0 to 0.28 fF, ripple 34.5 mV). The detector bench now averages the held voltage over two carrier periods, as the pump does.
- **Delay loads lengthened by their wiring.** r1, r2, h0 and h1 each cross the logic channel twice and carry the capacitor's strap (3.9 to 4.7 fF on top of 7 fF), so the drawn track pulse ran 325 ps at tt and 500 ps at slow (224 and 350 ps on the schematic). Fix: the four delay capacitors at 1.3 µm instead of 2 µm, so capacitor and wiring together are the 7 fF the timing was set with: 254 / 381 / 169 ps at tt / slow / fast (sspd bench, CI of 8c2745d). The rest of the excess comes from wiring on rd, trk and trkb and from coupling between neighbouring stages, which switch in opposite directions.
- **The detector bench read the kick at the wrong time.** It integrated the tank current for a fixed 350 ps after the REF edge, but the drawn track pulse starts about 250 ps after it, so at slow it saw the first 40 ps of a 381 ps pulse. Fix: the kick is read over each cycle's own track pulse, found on the track gate (drawn 2.90 / 4.24 / 4.10 fC, where the old window gave 3.49 / 4.01 / 2.47 fC).
- **Magic's rules found Via4 on MIM bottom plates (MIM.i).** 16 boxes where a Via4 sat within 0.81 µm of a MIM: the ap and an drops at the corners of CCP and CCN, under CVB and on the delay capacitors' plate-to-vss stacks; the kit's KLayout deck has no such rule. Fix: each stack 0.85 to 0.95 µm outside its MIM, with the Metal5 plate extended to it (ap and an 0.03 fF lower).
- **Magic's MIM.e rings.** Read back from the GDS, every capacitor shows a ring of MIM.e boxes inside its edge (44 in all). Magic rebuilds each Vmim contact as its cut plus 0.36 µm, the kit's generator draws TopMetal1 0.2 µm inside the MIM edge, and Magic counts TopMetal1 that touches the contact as unrelated, so the band between is flagged in the kit's own cells. The sign-off's DRC runs the kit's KLayout decks, MIM.e included, on the same GDS and finds no error, so the count is no longer a CI gate or a pending row: `make layout-drc` (Magic's drc(full) on the GDS of `make layout`) stays a designer's aid, and its MIM.e rings are read as Magic's rebuild of the contacts.

## Dividers

- **div2 at slow.** With 1.2 µm stage devices and the q driver hung on the flop's
  dynamic node, q reached only 0.84 V high at 3.8 GHz and 0.25 V low at 3.2 GHz at
  slow: that node carried 4.5 µm of gate and its single inverter was too weak for
  40 to 50 fF. Fix: stage devices about twice as wide and a tapered output chain; it
  then toggled from 2.0 to 4.4 GHz at slow from a square clock (not from the limiting
  buffer's copy, see below).

- **div2 from the limiting buffer's copy at ss with bcs passives** reached only 0.78 V on q at 3.8 GHz: the copy peaked at 1.05 V there and the flop's clock put 8.4 µm of gate on cp. Fix: two inverters (1u/1u, then 4u/2u) ahead of the flop, so cp sees 2 µm of gate and the flop a full-swing clock; it then toggles to 3.8 GHz at every corner and crossing run (own deck with lbuf, dly, inj, sspd and div16 from a 0.22 V-a-side tank source, build/h14/dv6). With a 2.5u or 1.5u NMOS in the first inverter its trip point fell and the flop counted wrong (÷4 at slow from 3.6 GHz; 15 of 40 edges at ss, −40 °C, 3.8 GHz).
- **div2 from the limiting buffer's copy at ss with bcs passives stops above 3.2 GHz** with 0.22 V a side on the tank nodes: lbuf's cp reaches only 1.007 V at 3.6 GHz and 0.899 V at 3.8 GHz on a 1.14 V supply (`make crossings` of d29baf3, job div2). Not fixed: listed on `signoff/pending` (div2_ss_bcs).

## Output buffer

- **obuf did not toggle at slow.** The first chain had a footer on its input stage and a
  NAND for the enable; the input stage's gain at 3.2 GHz was below one at fan-out 2, so
  offsets piled up stage by stage. Fix: input stage at fan-out 1, five plain inverters
  tapered by about 1.5, the enable at the input stage.
- **Duty error of 55 to 60 % with the NAND** (weak pull-up against its series NMOS).
  Fix: NAND removed; en low forces clk_out low through the chain's parity.
- **185 µA with en low.** The first disable pulled the input node to vdd, so current ran
  through the feedback resistor and the on NMOS. Fix: input pulled to vss and the
  input stage cut by a PMOS header: 83 nA.
- **The chip's duty was read at constant codes.** The power bench ran at b 16, d 0, f 51, where the slow tank runs at 3056.7 MHz with 0.445 V peak differential, and read 70.0 % (70.82 % in the CI of 8c2745d). Fix: the loop's own codes and lock level (design review R31). At slow the chip then runs at 3197.5 MHz with 0.532 V, and the duty is 58.10 % (power bench of f5c514b), still a miss for the single-ended buffer (`signoff/pending`, obuf_duty_slow).

## Whole chip in simulation

- **The whole chip's operating point did not converge.** Dynamic gmin, true gmin and
  source stepping failed and ngspice's transient operating point ran for over 15 CPU
  minutes (tt). Bisection with stand-ins showed it starts when the counter joins the
  rest (dynamic nodes of its flops). Fix: every bench runs with
  `.option rshunt=1e10 itl1=500` (10 GΩ from each node to ground, 0.12 nA at 1.2 V):
  the operating point then converges by dynamic gmin stepping in about 12 s.
- **A point a transient was too slow.** Each point of a code sweep paid its own
  operating point (12 to 20 s) and start-up; the whole chip ran about 5 s a simulated
  ns (about 600 PSP devices at about 14 µs a device and Newton iteration, 3.8
  iterations a time point). Fix: the bank and injection benches drive the codes and
  vctrl on the pins of the oscillator assembly (`apasilo_core`), one transient a
  sweep; the loop bench runs 25 time steps a carrier cycle (see the review table,
  R10).
- **Stand-ins: ideal delays stalled the simulator** (the lossless line's breakpoints
  collapsed the time step: a 40 ns tank run took 9 min). Fix: `REL=100 ABS=100` on each
  line. **XSPICE doubled the time points** (event-driven devices switch ngspice to
  `xtrtol`): the stand-in counter sets `.option xtrtol=7`.
- **The trapezoidal rule reads a tank low** by about (ωh)²/12 for a step h: 0.13 % at
  50 steps a cycle (6.25 ps), 0.5 % at 25. Measured on the stand-in tank: 3.2023 GHz
  at 6 ps, 3.2057 at 2 ps, 3.2061 at 1 ps. The bank and injection benches keep 50 steps
  a cycle, so their absolute frequencies read about 4 MHz low; the loop bench finds its
  lock level at its own time step.
- **Benches shared runs through a memo.** Identical ngspice runs were kept under build/runs and copied into later benches, with a key that dropped include paths and counted the kit's model files by name, so a bench could take another's or a stale run (design review R29). Fix: the memo is gone and every bench runs its own simulations; the time came back from shorter sweeps (bank 26.1 to 6.0 min and inj 20.0 to 5.8 min at tt on a loaded machine, 854a32a) and side-by-side runs.
- **The injection bench stopped under signoff on its first run with the logic's band rule** (CI of 4f0a3a3: `unknown subckt lpf` in its ladder deck). BAND reads at the filter's preset level, which the bench measures on the lpf cell, but signoff gives a bench only the cells that its entry lists, and the injection bench listed the assembly's. Runs outside signoff include every cell, so the bench had passed there. Fix: the injection bench lists lpf (3b487cf).
- **The sampler's bench timed out in CI, and CI lost signoff's exit code** (CI of c4c97c5, 96 minutes). Both configurations ran at once with twelve jobs each, some thirty ngspice runs on 8 cores; the sspd bench, about 8 minutes alone, passed its 20-minute time-out at every corner (SIGNOFF FAIL sspd), and the subshell that ran signoff stopped at its non-zero exit under `set -e` before it wrote the code ("cat: build/signoff-sspd.rc: No such file"). Fix: the code is written whatever it is, and each configuration starts all its benches at once, with time-outs that allow for it (sspd 60 minutes).

## Whole loop

- **Lock window inside the filter zero's tail.** With REF's first edge 90 degrees off
  and vctrl 20 mV off, the tt loop caught the phase within about 100 ns, then crept
  from -23 ps (175 ns) to +7 ps (475 ns) on the filter's zero (R·C1 = 0.4 µs, with the
  loop's gain about 1.6 times the plan's: Kvco 96 MHz/V at the lock level). Over the
  window 0.3 to 0.5 µs that gave lock_ps = 11.47 ps (sign-off run of CI, loop_tran at
  tt). Fix: the step moved to 0.75 µs, so the window is 0.55 to 0.75 µs, where the tail
  has decayed by another e^-0.6.
- **The settling run started without the kit's models.** Outside signoff every run rewrites `.spiceinit`, `header.spice` and `cells.spice` in the shared run folder; a settling run started beside a code sweep read a half-written `.spiceinit` and had no PSP model ("Unknown model type psp103va", loop.py --tran at tt). Fix: runs that go side by side each get a folder of their own with their own includes and init file, made before any run starts.
- **Helper count wrong at slow in the whole chip.** In the ten REF cycles at ss, 1.14 V, 85 °C (b = 7, d = 0) the captured count repeated 4, 14, 9 (about 10.7 counts a REF cycle instead of 16). The tank swings only about 0.26 V a side there, so the first self-biased copy path of the limiting buffer left cp between 0.2 and 1.17 V, high for 62 % of the period; div2's y node failed to discharge one cp cycle in three, so ck2 ran at f/3. div16 divided its clock correctly, and a 0.3 V-a-side sine had hidden the fault (more swing than the tank gives). Fix: the class-AB copy path (cp rail to rail at 45 % duty), after which a hand-built ten-cycle deck gives count_errors 0 at slow and tt.
- **A single-point run and a sweep disagree on the oscillator's frequency.** At slow the loop_tran bench's lock-level search took Kvco from the sweep point nearest the crossing (0.600 V, 3201.27 MHz) and a single-point run 12 mV away (about 3213.9 MHz): −1053 MHz/V, and the bench stopped before its ten cycles; at tt the band search read 3202.8 MHz at 0.6 V for b = 15 where the lock-level sweep read 3185.4 MHz. The first point of a run starts from the operating point, and its frequency differs from a point reached within a sweep by more than the tuning over 12 mV. Not seen again in this round: the lock-level searches of the whole-loop runs at tt, slow and fast read 150.2, 117.8 and 361.0 MHz/V between the sweep point and the single point (clean clone of f442843). The cause was not found.
- **The line codes inject with the wrong sign at tt.** CAL's sweep at tt (b = 15): d = 0 gives +64.8 MHz, d = 1 to 28 give −31.4 to −72.3 MHz; at slow the line adds only +1.4 to +3.0 MHz (d = 1 to 12); at fast +139.4 MHz at d = 1. The first-cut line's code-1 delay is about a period (306 ps at tt) and its span 51 ps, so its codes cannot reach lead at tt. CAL keeps d = 0 at tt and slow.
- **The whole loop missed lock at tt on the first injection path.** `make loop` at tt (b = 14, d = 4, 50 steps a cycle) gave lock_ps 11.0 ps: in the window the phase ramped 1.3 ps a REF cycle after the pump's kicks had alternated ±9 mV about −5 ps. The path has since been redrawn; on the current cells (`make loop` on a clean clone of f442843) the same run locks within 4.02 ps at tt (d = 0) and 4.34 ps at fast (d = 1).
- **The whole loop slipped a carrier cycle while acquiring at fast.** `make loop CORNER=fast` (clean clone of f442843, b = 25, d = 1) started 127° from lock and overshot beyond half a period at 0.12 µs, so it locked one carrier cycle (312.5 ps) away from the cycle it started on; it then locked within 4.34 ps. The loop gain at fast is the largest of the corners (phase margin 41.4°, see bandwidth and phase_margin); the slip costs time, not the lock, because every carrier cycle is a lock point of the sampler.
- **The whole loop had not settled at slow within its window.** `make loop CORNER=slow` (clean clone of f442843, b = 6, d = 0) started 150° from lock, where the sampled sine gives little charge, overshot to −50 ps and was still on the filter zero's tail (R·C1 about 0.47 µs) at the 75th REF cycle: acquisition ended at 747 ns, inside the lock window, and lock_ps read 16.4 ps. The 30 ps step then moved the output by 38.7 ps over the following 40 cycles for the same reason (the tail went on). Not a row of the specification (tran_lock comes from the settling run, 3.20 ps at slow); the run keeps its window, and a longer acquisition is the way to read the whole loop's lock at slow.
- **No spur figure at slow with the first injection path.** At slow CAL at b = 2 found at most 9.7 MHz of gain and kept d = 28 (7.5 MHz over 0.3 to 0.9 V), narrower than a bank step, so 3.2 GHz fell between bands. Cause: the code-0 path's injection phase at slow. Fix: the CML reset path with the injector's bypass pair; d = 0 then gives 45.5 MHz at slow and −50.7 dBc.
- **The spur bench's closed run still reads the pull-in (open).** Its window holds two REF cycles, and between them the carrier moves from 3199.946 to 3200.147 MHz and vctrl from 0.58999 to 0.59131 V at tt (b271058, `make spur`), so the 0.3355 mV ripple is mostly that staircase: each cycle alone reads 0.029 and 0.017 mV. At fast (b = 25, d = 1) the carrier ran 2.1 to 2.7 MHz above 3.2 GHz and the samples walked from 10.4 to 25.2 ps, so −48.55 dBc there reads the pull-in too. Cause: the `.ic` kick pulls vctrl 10 mV down, and vctrl is still 2.5 mV under the lock level at the first REF edge. Scratch runs at tt moved the figure by 0.5 to 3 dB with the window one cycle earlier (−65.05 dBc), REF 2.5 ns earlier (−62.90) or vctrl held at the lock level until the first edge (−67.12), so a steady-state reading needs a longer run, not a shorter one. The bench now prints each window cycle's carrier and vctrl and NOT SETTLED where the carrier moves more than 0.1 MHz between them; in the CI of 8040de1 (extracted detector) it moved +0.212 / +0.275 / +0.932 MHz (tt / slow / fast) and +0.199 to +0.232 MHz in the five mismatch samples (signoff/pending spur_window).
- **Standby power with the first limiting buffer** was 2.35 mW at tt (1.33 mW at f = 0), because its stages rested mid-rail with en low (R17). Fix: the new buffer parks its outputs at a rail: 0.48 mW at f = 0, 1.50 mW at f = 21; the rest of the spread over f is the preset ladder, which stays powered in standby.
- **Clock lost at slow on a wrong-phase delay code.** At b = 16, d = 16 and vctrl 0.9 V the tank fell from 0.385 V to 0.20 V peak differential once the injector came on, and clk_out stopped: at d = 16 the line's gain has the wrong sign, so the full injector current opposes the tank. The power bench now runs at the reset code d = 0.
- **The slow oscillator start was longer than the power bench's wake schedule** (the tank settles about 23 ns after en_osc at slow, 11.9 at tt, 7.1 at fast, after the first en_inj time of 20 ns). Fix: en_inj at 30 ns in that bench.
- **Spur bench over its CI budget.** Two 15-code band searches and CAL took 12 of 15 to 16 minutes. Fix: a bracket band search about the predicted code and 4 REF cycles in the closed run; still 557 to 695 s of CPU, about 40 % of it CAL.
- **Output duty 69.8 % at slow on the running chip.** The tank swings only 0.446 V peak differential at slow, b = 16, while the output buffer's own bench drives 0.7 V differential, so its duty figure (50.3 %) does not show it. Cause: at ss, 1.14 V, 85 °C an inverter gains only 1.2 to 1.3 at 3.2 GHz at fan-out 1.5 to 2, so the offsets between DC-coupled stages set the duty (70.7 % at 3.057 GHz and 0.223 V a side on obuf alone, no edges at 3.2 GHz with 0.22 V). Pseudo-differential chains with cross-coupled pairs blocked small signals by their hysteresis, self-biasing every early stage gave 27.8 %, and duty loops with an integrating amplifier hunted or had not settled in 150 ns (best 59.3 % at 0.30 V) (own obuf decks, build/h14/v2 to v13). Open: a differential pre-amplifier like the limiting buffer's ahead of the chain, which does not fit 2.5 mW with the present chain.
- **The model lost the logic in a clone whose path held capitals.** ngspice lowercases the string arguments of a d_cosim model card, so the compiled logic's absolute path no longer named a file ("Unable to open input file"); CTRL stayed in reset, the cold start never locked and the loop and loop_tran rows failed (CI of d3fa40c). Fix: the deck runs in the folder of the compiled logic and names it without a path.
- **The benches' delay calibration and the logic's differed.** osc.calibrate took the best coarse code's window, while CAL in the logic searches the line's first coarse peak first (the shorter path, design review R22), so a bench could keep a code one period longer than the logic would. Fix: osc.calibrate follows the logic's rule (first peak, then the best one's window where the first reads low by more than the reading error), with tests of both orders.
- **The step's final read 1.7 to 3.2 ps over with the step armed at 1 ps per 100 ns.** `make loop` on a clean clone of 044fc47 armed the 30 ps REF step once the output phase drifted less than 1 ps per 100 ns for ten REF cycles (0.73 to 0.77 ps at the step) and read 32.46 / 33.18 / 31.74 ps at tt / slow / fast 400 ns after it, with the stepped phase settled (end drift under 0.1 ps per 100 ns). Cause: the unstepped phase was still on the filter zero's tail (0.30 to 0.37 µs) with 1.9 to 2.5 ps left to run, which landed on the step; with that tail taken out the output ends 29.9 to 30.7 ps after the step. Fix: the step is armed at 0.25 ps per 100 ns, 1 ps staying the run's pass limit (1e94a70); `make loop` on clean clones of c4c97c5 then armed it at REF cycle 151 / 178 / 127 and read 31.19 / 31.80 / 30.79 ps at tt / slow / fast. The earlier notes on the whole loop at slow (lock_ps 16.4 ps, not settled) are superseded: lock_ps is 1.03 / 1.17 / 1.07 ps in these runs.

## Logic


- **Lock one cycle late.** The lock output was a register of (lock flag and state = TRACK), so after a loss of lock it stayed high for one REF cycle in BAND (and likewise in STBY_FINE); the testbench invariant counted 6 such cycles. Fix: lock is the sequencer's own flop, cleared on every exit from TRACK.
- **An unknown state kept lock high.** The default branch sent the state to START but left lock set (case unknown_state). Fix: the branch also clears lock.
- **A watchdog shorter than CAL livelocked the start-up.** The count restarted only at a change of state, so a limit of 1280 cycles expired inside CAL (about 2000 cycles), went to BAND and came back to CAL without end. Fix: the count restarts at each state, step and reading, so the limit bounds one wait (a reading takes at most 513 cycles).
- **A dead oscillator read as an exact frequency and as lock.** With the counter frozen every advance is 0, so BAND reads no error at any code and TRACK sees a still count. Fix: a BAND whose readings never differ starts the blocks again and sets the status bit "no count" (cases no_count and no_count_recovers).
- **FINE drove f to a rail when CAL failed with a gain of the other sign at code 0** (case cal_fail_negative, no lock in 60 µs). Fix: after a failed CAL, FINE searches in the direction of the gain read at code 0.
- **CAL kept a path one period too long.** With the fast table the best coarse code (20) lay one period past a peak of the same height at codes 1 to 2, and CAL kept d = 18 (53.6 MHz) instead of d = 1 (54.5 MHz, best 57.0 MHz). A longer path drifts more with temperature. Fix: the first coarse peak of the line is searched first, the best coarse code only when the first reads lower by more than the reading error (cases first_peak_*).
- **The testbench build reached 30 MB of C++ a file and 7 GB of compiler memory**, because a check called a loop over every code inside another such loop and Verilator inlines them. Fix: the spans are tabulated once a case.
- **A testbench task named `finish` recursed into itself under Verilator** (segmentation fault). Fix: renamed.
- **The testbench read d on the cycle BAND began again**, before the output flop had taken CAL's choice; Verilator's event order hid it, Icarus read d = 9 where the kept code was 6. Fix: the check waits two cycles.
- **Icarus 13 needs a cast for a conditional between two enum constants.** Fix: written as if/else.
- **The wake waits 800 ns for blocks that start within 24 ns** (start_osc 64 and start_path 16 REF cycles, against 16.1 to 23.6 ns for the tank and 3.8 to 4.1 ns for the path in the loop bench, CI of 8040de1), most of the relock time. With 12 and 4 cycles relock read 0.70 µs at tt (loop bench on a development branch that did not land), but the filter-resistor fault then no longer fails relock: with R1 at a quarter relock read 1.231 / 1.727 / 0.882 µs (tt / slow / fast, loop bench on a patched clone), and with R1 at a tenth the model's loop rang at 15 to 23° of margin and lost lock before the drift case (no figure, which is no catch). Open: the cut waits for a circuit fault that still moves a model row.
- **With a V-to-I proportional to vctrl, CAL's choice between the bypass and the line at slow was a coin toss** (a development branch that did not land): the span CAL reads doubled, the bypass at θ0 = 71° read 3.08 MHz below the best line code against a tolerance of 3.125 MHz, and 13 of 24 counter phases and seeds took d = 25 (logic bench case delay_kept_slow). Fix on the branch: a code within the reading error or an eighth of the largest |gain| is kept, the shortest first, since GAIN makes up the gain and the bypass drifts least.

### Flow

- **The detailed router converged slowly on the platform's tracks.** The first run of
  the logic through the stock flow (40 % core utilization) still had 5008, 2624 and
  2237 violations after three iterations of the detailed router, about five minutes on
  4 cores, and was stopped. The platform lays its tracks off the cells' grid (Metal1 at
  0.48 um and Metal2 at 0.42 um, the reverse of the technology LEF). Fix: tracks at
  0.48 um in x and 0.42 um in y on Metal1 to Metal5 and 30 % of each layer held back in
  global routing (`flow/tracks.tcl`, `flow/fastroute.tcl`); the router then ends with 0
  violations and the whole flow took 486 s on 4 cores (flow bench of 2ded4c5).
- **The kit's global density minima miss on the routed logic.** The kit's deck
  (`run_drc.py` with its main, density and extra rules) finds nothing but density
  markers, each over the whole die. At 40 % utilization without metal fill (die 531.25
  um square) there were 8: Activ 26.5 % and Metal1 to Metal5 21.8, 8.5, 7.8, 1.5 and 0.9
  % against 35 %, TopMetal1 and TopMetal2 9.0 and 9.1 % against 25 % (flow bench of
  2ded4c5). At 60 % (placement density 0.7, die 440.185 um square) with the platform's
  metal fill there were 6: Activ 29.6 %, Metal1 to Metal5 26.7, 15.2, 16.6, 26.6 and
  32.0 %; TopMetal met (35.4 and 34.7 %; `signoff sim` of 4118a19). With the project's
  own fill rules (`flow/fill.json`: squares down to 2 um, 0.6 um apart and 0.42 um from
  wires, as the kit's filler rules allow) Metal4 and Metal5 reach 48.6 and 55.1 % and 4
  markers remain: Activ 29.6 %, Metal1 26.7 %, Metal2 22.5 % and Metal3 25.1 % (`signoff
  sim` of e4b2136). Activ comes from the cells alone, since the flow has no Activ fill;
  Metal1 is taken by the cells and rails, so the flow places no Metal1 fill; Metal2 and
  Metal3 carry most of the routing and leave few 2 um holes. The kit's `filler.py`, run
  once in KLayout's batch mode on the final GDS, added no shape. Open: these rules are
  judged over a whole chip, whose own fill sets them.

## Model


- **ngspice crashed on two pwl() tables in one expression.** A B-source calling two `.func` tables built on pwl() ended in a segmentation fault. Fix: one table a source; the oscillator law is six sources and a sum.
- **The phase integrator had no DC solution.** OpenVAF's `analysis("static")` branch was not taken in the transient's operating point, so the phase started from a value set by gmin. Fix: a pure integrator, with `.ic` on the phase node in every deck.
- **The model's operating point failed (singular matrix at the hold node) and every `.ic` was then ignored.** Fix: `.option rshunt=1e12` in the model decks.
- **Breakpoints set the model's time step.** Four REF-timed pulse sources gave 100 time points a REF cycle. Fix: two pulses (the track pulse also clocks the logic, the window's end captures the count): 47 points a cycle.
- **Sweep points still moving in their window** with the first injection path (0.65 MHz at 12 settling cycles, 1.06 MHz at 20); with the new reset path the worst was 0.24 MHz at 16 cycles. Fix: each point is held until it moves less than 1 MHz, below the logic's M = 128 reading.
- **A shared include file was rewritten under a running deck.** Outside signoff `spice.includes` rewrote the run's `cells.spice` with each caller's cell list ("unknown subckt osc_core"). Fix: every loop deck includes every cell, and the decks that run beside `osc.calibrate` read their own copies.
- **The first relock figure (0.94 µs at tt) rested on one arbitrary phase sample**, because the model's phase keeps integrating through standby. Fix: the phase is pulled to ±0.45 cycle from the lock place until the pump starts, with two wakes a run (1.51 / 1.09 µs at tt).
- **The ten transistor cycles started out of lock.** Their first REF edge put the sample on the tank's falling zero crossing, while the loop locks where the pump gives no charge; the unstepped run drifted −31 ps in ten cycles and pumped about 5 mV a cycle, so the difference of the two runs was taken about another operating point than the model's (step_agree_pct 23.1 / 21.8 / 32.5). Fix: REF placed at the model's lock place; 12.1 / 13.6 / 21.5.
- **The model's gain at the lock level read 12 % low.** The injection shape had points at 0.45, 0.6 and 0.75 V, and the curve is steepest near 0.6 V: the model gave 132 MHz/V where the transistor runs' phase and vctrl give 150.8. Fix: shape points 50 mV apart from 0.45 to 0.75 V; the model now gives 147.8 MHz/V at tt, and its bandwidth and margin read closer to the transistors' (5.74 MHz and 59.1° at tt).
- **The loop bench's bank table took a third of its block runs.** All 32 codes at the injector's least current and every 4th at its full current (41 points, 20 to 28 CPU-minutes a run under CI's load, CI of 3b487cf), in the loop, the transistor-cycle and the filter fault's runs alike. Fix: the bank law of model.py (1/f^2 is L times the capacitance, each bit adding its own part, with a cross term fitted at code 31) from codes 0, 1, 2, 4, 8, 16 and 31, and the gain at every 8th code: 12 points, within 0.65 and 0.45 MHz of the full tables of the CI of 3b487cf at every corner, against a bank step of 18 to 20 MHz.
- **REBAND's readings through the line were read before they settled.** At fast (b = 24 and 25, d = 1) a reading started by the .ic kick still moved 1.0 to 1.2 MHz within its window after 10 carrier cycles, against a limit of a tenth of a count (0.31 MHz), and read 1.2 to 1.4 MHz low; the bench printed NOT SETTLED and went on. loop_tran's lock level, read the same way, moved 1.35 and 1.80 MHz in its windows at fast (b = 25, d = 1). Fix: a reading at d > 0 starts 30 cycles before its window (within the limit there; `osc.read_start`, used by BAND, REBAND and the lock level); readings at d = 0 keep 10.
- **The model's REBAND alternates between two bands at fast.** The loop bench fits the model at the transistors' REBAND code (b = 25, d = 1, read at −1 count; b = 24 read +4) and the model's own cold start then ends on b = 24; refitted at 24 it ends on 25, and so on (two refits, CI of 3b487cf, which failed the bench there). Cause: the model's frequency at the codes next to the fit's band takes the fit band's injection gain, a few MHz off the transistors' at d = 1, so its readings at b = 24 and 25 differ from the transistors' by more than a count. The bench prints such a miss as the project row loop_codes and judges the loop's rows at the cold start's codes. Fix: the model's frequency at every code that BAND and REBAND read on the transistors is pinned to that reading (tables fcor0 and fcord, the law's error there, held between the codes read); at fast the fit and the cold start then end on b = 25, d = 1 with no refit (`signoff sim` of the loop bench at fast on ccedf21, drawn detector), and on one set of codes at every corner in the CI of 4c98491.

## Jitter estimate

- **The limiting buffer is AC-coupled, so a held tank does not set it.** At a DC bias point its input pair sits at its own bias whatever the tank holds, and the injector's state at the point came out wrong. Fix: the noise runs hold the buffer's gates as well, at their transient values one path delay (45.3 ps at tt) before the point; the injector's input then has the transient's sign at every bias point (loop bench at tt, 6af443b).
- **Held tank nodes see the coil's low-frequency resistance.** With tp and tn held, the coil's noise reaches them as 4kT over its 1.09 Ω half at every frequency below the carrier, 8.7e-11 A/√Hz against the tank's 7.9e-12 at the carrier. Fix: the coil is left out of the device sums and its loss enters as 4kT/Rp at the carrier (Rp from the coil model at the corner's temperature).
- **ngspice's notes split its echoed readings in the log.** Gmin stepping notes on stderr broke one of 16 readings, and the bench stopped on the missing line. Fix: the readings are echoed into a file of their own (`tank_points.txt`).
- **At d > 0 the held buffer gates did not set the line.** At fast (d = 1) the line's output sat at −1.26 V at all 32 bias points while the transient swung through them, because the buffer's CMOS copy stages do not follow a held input at DC; the bench stopped on its own check (the injector's input had the transient's sign at 50 % of the points, loop bench at fast, 6af443b). Fix: at d > 0 the noise runs hold the line's CMOS-level input (cp, cn) one path delay before each point, and the sign then agrees at every point (4d5ae18). The buffer's own noise is left out at d > 0, as it reaches only the held copy.
- **The reference sets most of the jitter.** The estimate is 0.257 / 0.233 / 0.495 ps rms (tt / slow / fast), of which the reference gives 0.212 / 0.170 / 0.420 ps, against the budget's 0.16 ps (architecture, section 5; loop bench at tt and fast on 4d5ae18, slow on 6af443b). The budget assumed a 3.5 MHz loop, and the loop bench reads 7.17 / 4.62 / 17.5 MHz with 55.9 / 60.4 / 31.8° of margin, so the reference's in-band noise passes wider and peaks at fast. Not fixed: it follows the loop gain (bandwidth and phase_margin rows).
- **With the line (d = 1, fast) the ISF is half as large again and settles slower.** Its peak is 1.495 and its rms 1.04 against 0.99 and 0.70 at d = 0, and the idle slots read up to 0.061, 4 % of the peak against the bench's 5 % limit (0.004 at tt). The idle slot's reading grew with the kick (0.073, 0.074 and 0.077 of the kick at 1, 2 and 4 times its charge, rerun of the fast deck of the loop bench, 6c5102b) and fell only to 0.03 to 0.04 with slots of 12 cycles, so it is the kick's own tail: the amplitude's relaxation keeps moving the phase through the line. Fix: idle slots come in pairs, the first adds the tail to the kick before it and the second reads the error, which is then 0.019 at fast (1.2 % of the peak, tails up to 0.058) and 0.008 at tt, with Γ's rms unchanged (1.074 and 0.706; the same decks rerun with the paired slots).
- **The bias sets most of the oscillator's own noise.** Free running at 1 MHz, the bias gives −113.4 dBc/Hz against −119.3 for the core and −125.2 for the coil's loss (−111.9 in all, loop bench at tt, 6af443b; −112.7 at slow and −103.0 at fast, where the bias gives −103.8). The tail mirror's gate in osc_core carries no R·C filter, so the constant-gm reference's noise reaches the tail 80-fold up to tens of MHz, and the steered tail current turns it into phase through the ISF's in-phase part (the ISF peaks about 5° from the zero crossings). Locked, the bias gives 0.098 ps. Open: the R·C filter on the tail's gate that the architecture's cell table asks for.
- **The bias's share follows the ISF's in-phase part closely.** Reading each kick's phase at the slot's start rather than at the pulse's centre (2 ps later, 2.3°) changed that part, and with 16 rather than 32 bias points the bias read 0.145 ps rather than 0.098 on the same fit. Fix: the kick's phase is read at its centre, and the cycle is held at 32 points.
