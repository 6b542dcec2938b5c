# Design failures

Each entry is a failure met while designing the channel, with its cause and fix.

## Driver common-mode oscillation near 80 to 90 GHz

The first driver oscillated in common mode with no RF drive. The pair's emitters work into the tail capacitance (the tail NMOS drain and its MIM), which shows a negative resistance at the bases in common mode, and with the input coil's centre tap tied straight to vdd the common-mode tank at the bases had too little loss to outweigh it. A 1 mA, 20 ps common-mode kick into both inputs left a sustained 91 GHz ring at tt with a 0.6 pF tail capacitor, and a 78 GHz ring at fast_cold even with 3.75 pF. Under the -3 dBm drive the same tone mixed with the carrier and took the cascode Vce to 1.59 V, which first looked like excess collector swing.

Fix: a 5 ohm rsil between the input coil's tap and vdd damps the common mode, and the tail MIM is 3.75 pF. The kick now decays at all five corners, and the 42.5 GHz transient shows only harmonics of the carrier.

## Input tank tuned against a resistor's body capacitance

The input tank was first tuned with a long rppd (w = 1 um, l = 1000 um) left across in_p and in_n as a near-open placeholder. The kit's rppd carries its body capacitance to the substrate, about 70 fF per side for that resistor, so the tank was tuned 70 fF heavy, and removing the resistor moved the tank and exposed the oscillation above.

Fix: the tank was tuned again with the real 570 ohm shunt (w = 1 um, l = 2 um) in place. Placeholder resistors stay off RF nodes.

## Driver reference pin too high for the bias block

The driver first sank ib through an hv NMOS diode stacked on the lv diode, which put the ib pin at 1.84 V at slow_hot. Run on the project's bias block at slow_hot, the cascoded hv PMOS output had then lost 5 % of its 100 uA, and the driver tail fell from 11.9 mA to 11.3 mA. That output holds its current to within 0.1 % only up to about 1.5 V at 2.375 V.

Fix: the stack is two lv diodes, so ib sits at 1.18 to 1.48 V over the corners and the tail on the bias block matches the tail on an ideal 100 uA source (11.89 mA at slow_hot).

## Test-pin current 4.5 % low

The first core mirrored its 100 uA reference from a plain diode into lv NMOS units of 200 uA. In test mode a unit's drain sits under its steering switch, which runs saturated with its gate at vdd_dig, so the unit saw about 0.36 V against the diode's 0.58 V. The kit's lv NMOS gains about 5 % of current from 0.4 V to 0.9 V of drain even at L = 4 um, so every step of the test sequence read 4.5 % low (err_ratio 0.90 at tt) and longer units did not help.

Fix: the unit gate comes from a reference stack that copies the test-mode path, half a unit under half a bit-0 switch gated at vdd_dig, with an hv follower closing the loop to the gate. err_ratio fell to 0.19 at tt.

## Core tails 0.26 V high at slow_hot

The replica that sets vb was fed 1.5 mA through an hv PMOS mirror whose reference was sunk by a plain lv NMOS at 1.1 V of drain. That sink carried 143 uA in place of 100 uA at slow_hot, the replica ran at 2.1 mA, and the signal tails sat at 0.71 V, taking the bottom pairs' Vbc near +0.2 V.

Fix: the sink sits under its own copy of the switch, so its drain matches the reference unit's. The tails are at 0.45 V at tt and 0.46 V at slow_hot.

## Odd states up to 13 degrees off with the plain table

With the round(15 cos) table the states with unequal I and Q weights were 7 to 13 degrees off at tt (RMS 8.5 degrees, 10.8 at slow_cold), and the main bench's worst step at slow_cold was 20.6 degrees against the 20 degree row. The Gilbert cell's gain grows faster than linearly at small weights, so the smaller weight of a pair is worth more than its share.

Fix: the table is generated from a sweep of 416 weight pairs on the whole channel at tt. The RMS phase error at tt fell to 2.1 degrees.

## Main bench too slow

The first main bench took 8 minutes of CPU at tt with reltol 1e-4 and 0.5 ps steps, and 11.5 minutes without a step limit, because ngspice caps the step at the print step when none is given.

Fix: reltol 1e-3 in that deck alone and a 2 ps step cap. The fitted phases moved by under 0.3 degrees against the slow run and the run takes about 4 minutes.

## Supply pushing through the cascode bases

With the LCA and driver cascode bases at vdd - 0.2 V, the lower pair's Vce and Vcb followed the supply one to one. At 1 to 1.5 mA per stripe the pair sits near quasi-saturation, so its transit time and input capacitance moved with the supply, and the channel's phase moved 5.7 deg and its gain 0.52 dB from 2.375 to 2.625 V at slow_hot (limits 4 deg and 0.5 dB). The LCA pair also sat at a Vbc of +0.36 V at slow_cold. A second, smaller part came from the bias block, whose core output lost headroom at 2.375 V and whose 2 um NMOS mirror moved every reference by 0.6 %.

Fix: each cascode base sits on two diode-connected npn13G2 over the replica's emitter, fed by a wide hv PMOS at 0.5 uA/um, so the pair's Vce no longer follows vdd. Where the feed runs out of headroom (slow_cold at 2.375 V) the whole stack, tail level included, drops together. In the driver a 2.2 k resistor from vdd lifts the stack at the fast corners, which keeps the cascode's Vce at rated output under 1.5 V. The bias mirror is 8 um long and its PMOS devices four times wider. The push is now at most 1.87 deg and 0.17 dB.

## A ground probe that read zero

The first power-up bench measured the core's ground current through a 0 V source between the core's gnd port and the channel's ground, and read exactly 0 A. ngspice takes a net named gnd as node 0 in every subcircuit, whatever it is wired to, so the core's devices were tied to node 0 directly.

Fix: the core's ground port is vss, and txch joins it to gnd through the probe.

## lv reference sinks at the full supply while vdd comes up

The power-up bench found 2.35 V across the LCA's PMOS-reference sinks (XMNE, XMNP) and 2.34 V across the driver's (XMb, XMc) at the end of a 100 ns vdd ramp, in both supply orders. The bias block's mirrors come up some 50 ns after vdd, and until then the sinks carry no current and their drains follow the PMOS diodes up to vdd.

Fix: hv NMOS cascodes over those sinks, gated from an hv diode stacked on each block's reference diode, so the lv drains stay one threshold below the reference pin. The largest lv voltage at power-up is now the vdd_dig level.

## DAC surge when vdd_dig arrives

With the first guard, which held the unit gate line low only while vdd_dig was below the detector's threshold, the core's ground current peaked at 1.87 times its settled value when vdd_dig came up in 100 ns. Once released at about 0.7 V of vdd_dig, the half-switch was still weak, the loop drove the follower's gate up to 2.2 V and the unit gate to 0.84 V, and the source follower could not pull the gate line down as fast as vdd_dig rose. A faster follower sink cut the peak only to 1.53, and a release in which the cascode gate let go after the follower's gate wound the loop up again (peak 1.91).

Fix: the hold is released 0.5 us after vdd_dig arrives, through an RC with a diode that sets it at once; a capacitor to vdd sets it on a vdd step too, and the cascode gate is released first. The peak is now 1.00 of the settled current at every corner in both orders.

## Test-pin error 1.39 of the allowance at slow_hot

Once the guard's cascode set the reference half-switch's drain, the test-pin error at slow_hot rose from 0.44 to 1.39 of the allowance. The steering switches and the half-switch ran at 100 uA/um with their gates at vdd_dig = 1.08 V, which left the units and the reference half-unit at 0.18 V of drain, in triode, so an 8 mV difference between the half-switch's 1 um finger and the bit switches' 2 um fingers moved every unit by 4 %. The first core had matched only because the half-switch sat at 1.55 V of drain, where its DIBL lifted the reference by about the same amount; that drain was also at the lv rating.

Fix: every steering switch and the half-switch have 2 um fingers at 100 uA a finger (50 uA/um). The units sit above saturation and the error is 0.12 at tt and 0.20 at slow_hot.

## Layout: extraction that never finished

An early DAC array drew its substrate-tap contacts and its via arrays overlapping. Magic's netlist step ran for over 15 minutes on it and was stopped by hand; extraction of the same array without the overlaps takes about 2 s.

Fix: every tap and via array is drawn once, with no overlapping copies.

## Layout: every unit gate floating

The first DAC array placed the poly heads of the unit gates at the wrong x, off the fingers, so no unit gate reached the gate line. The first extraction showed every unit with a gate net of its own, before any simulation.

Fix: the gate heads are placed from the same finger positions as the PCell's fingers, and the array is extracted and matched after every change.

## Decode table sweep slower on the extraction

The weight-pair sweep for the decode table took about 6 CPU minutes on the schematic core and 25.7 minutes, unloaded, on the extracted core, whose coupling capacitors make every operating point and AC solution slower. That is close to the sweep's 30-minute time-out, which a loaded machine would pass.

Fix: the sweep's time-out is 80 minutes, three times the measured run.

## LCA tail 0.39 V at the fast corners after the power-up cascodes

The hv cascode added over the LCA's lv sink of the replica's PMOS reference took that sink's drain from about 1.2 V to 0.6 V, near its diode's. Its current fell by about 5 %, to the 100 uA it was meant to carry, the replica's current with it, and the LCA tail sat at 0.42 V at tt and 0.39 V at fast_cold and fast_hot, under the plan's 0.40 V.

Fix: the replica's PMOS mirror is 42:3 in place of 39:3, which puts the tail back at 0.45 V at tt and 0.42 V at fast_cold.

## Model read no table under Icarus

The first model chose its table lines with a `case` on the line's first word. Icarus 13 compiles a case on a string wrongly, so no line matched and every table, good or bad, ended in the model's "incomplete" stop. The same model gave a test-pin current of 0 in every step, because Icarus misreads `$isunknown` of a concatenation.

Fix: the words go through an `if` chain, and the controller outputs are copied into one vector before `$isunknown`.

## Garbled table line read as a good one

Icarus's `%d` accepts `x` and `z`, so a table line with `x` in place of a path number scanned as five fields, failed none of the range checks, and was dropped without a word. The table's counts still came out complete because the count did not know which entry a line filled.

Fix: every integer field is checked for unknown bits, and a repeated entry stops the read, so a dropped or misplaced line cannot hide.

## ngspice notes inside the model bench's pin lines

The model bench's DC runs echo one `pin_current` line each. With ngspice's stdout and stderr in one log, a gmin-stepping note landed in the middle of an echoed line, and the bench stopped on a garbled line.

Fix: the bench keeps ngspice's stderr in a file of its own and reads both for errors.

## Model bench twice as long as needed

The first decks ran `op` before each `ac`, but ngspice solves the operating point again for every AC analysis, with gmin stepping each time on this circuit (about 3 s). The first bench took 9.7 minutes at tt, unloaded.

Fix: no `op` ahead of an `ac`, one parse of the netlist for each weight pair in the back end (both paths and both test-pin currents), and the ac bench solves its own `op` only in the four states whose levels it prints. The model bench takes 6.3 minutes at tt, unloaded.

## Controller flow could not read the decode table

Yosys's plain `read_verilog -sv` stops with a syntax error on the decode table's typed, packed localparam with an assignment pattern.

Fix: the flow reads the RTL through Yosys's built-in slang front end (`SYNTH_HDL_FRONTEND = slang`).

## Model bench stopped on a gmin-stepping warning

The first CI run of the model bench stopped at slow_hot, because the bench took ngspice's "Warning: singular matrix: check node xdut.vb" for an error. ngspice prints it during gmin stepping and then converges; the same deck's results were complete, and the model agreed within 0.30 degrees there.

Fix: the bench stops on ngspice's errors, aborts, interruptions and failed convergence, and no longer on that warning. Its result files are still read in full.

## Every operating point through gmin stepping

Every operating point of the channel took about 4 s of CPU, because ngspice's direct Newton failed and dynamic gmin stepping then took some 590 iterations. The ac, push, s22, stability and model benches solve one for each analysis, so most of their time went here. The cause is that the kit's PSP MOS (OSDI) and VBIC models take no limited Newton steps. From all zeros, the first step throws every node that a current feeds (an hv NMOS diode under a 100 uA source, a mirror gate line, a cascode stack, a CMOS drive or latch output) to about I/gmin, some 1e8 V, and the iteration wanders or turns to NaN. A single hv NMOS diode under 100 uA needed 470 iterations.

Fix: nodesets on the bias lines, the reference diodes, the tails, the quad base levels and the logic outputs (benches/nodeset.inc and benches/static_code.inc), each a linear function of vdd, or of the code. They steer the solver only: the ac bench gave the same levels to 0.3 uV and push the same figures to the fifth digit at tt. Every state then converged directly in about 27 iterations at tt, slow_cold and fast_cold.

## Hot corners still through gmin stepping

At slow_hot and fast_hot every operating point still fell back, and after the first NaN of a run the later ones went through (in the ngspice source read, the temperature limiter zeroes a NaN only the first time in a process), so dynamic gmin stepping failed too and true gmin or source stepping took over: 38 s an operating point at slow_hot and up to 150 s at fast_hot. The ac bench took 684 s at slow_hot, and one at fast_hot ran out of its time-out.

Cause, found on a deck of one npn13G2 fed 10 uA at its base: it fails direct Newton at 85 C with no other device, and at -40, 0, 40 and 70 C too, but not at 27, 50 or 60 C, so the path is chaotic. At the junction start ngspice sets every VBIC to its critical Vbe with Vbc at minus that, some 20 mA and 40 mW, which the thermal resistance (about 11 kK/W for Nx = 1) turns into several hundred kelvin on the thermal node; the limiter then lets the temperature climb 100 K an iteration until a term turns to NaN. A nodeset on the thermal node holds it while the nodesets hold, and once the bias has settled it rises only to its 1 to 25 K.

Fix: nodesets at 0 on the thermal node of every HBT, and on the core's bases, collector lines and the driver's base reference (benches/nodeset.inc). The ac bench at slow_hot went from 684 s to 84 s with the same figures (RMS phase 4.62584 deg, RMS gain 0.67905 dB), and at tt its states moved by at most 6e-7 V. Nodesets that were also on the bottom pairs' collectors, or on both the base and the emitter of an HBT, stopped direct Newton even at tt, and no linear function of the supplies holds the base levels at both hot corners, because they move about 90 mV with temperature, which a nodeset cannot read.

## Push bench through gmin stepping at its other supply

The push bench moves vdd to 2.375 and 2.625 V at every corner, and at the supply that is not the corner's own every operating point fell back (16 of 16 at tt, slow_cold and fast_cold in the clean-clone run of b33705b). The nodesets' slopes had been fitted over the corners, where the low supply comes with the slow process, so a reference diode's level fell 1 V for each volt of supply although at a fixed process it does not move at all: at tt and 2.375 V the three reference outputs started 0.12 V high, and at slow_cold and 2.625 V 0.25 V low.

Fix: each level moves with vdd by its slope at a fixed process (0 or 1, from two runs at tt), and with the process through vdd_dig, which sets the corner and which the push bench leaves alone. At each corner's own supplies the nodesets are those of before. Checked with one process a state at states 0, 4 and 9, every corner and 2.375, 2.5 and 2.625 V: every one converges directly except fast_hot in states 0 and 4, where one DAC is off; those take clean dynamic gmin stepping (about 13 s). There the dead cell's bases need no nodeset, while at slow_hot they need one, and no value served both.

## Testpin stopped at slow_hot with a looser reltol

With reltol 1e-3 in place of the configuration's 1e-4, the testpin bench ran in half the time at tt with err_ratio moved by 0.00005, but in the clean-clone run of e569558 it stopped at slow_hot 76.6 ns into its transient, with the timestep too small, and every row of the bench had no value there. ngspice named the LCA's input HBT (q.xdut.xlca.xq1), but only because it is the first HBT in the netlist: with XQ1 and XQ2 swapped in a copy, the same stop named XQ2. The stop falls 1.5 to 1.6 ns after a clock edge, where the signal cell turns on as its test switch opens and its quad emitter nodes drop 0.5 V in about 15 ps.

Fix: the testpin bench keeps reltol 1e-4 (with trtol 7). The same change on the stress bench moved its output levels by up to 0.5 dB at tt, so that bench keeps 1e-4 too.

## Output match lost with a pad

With 50 fF added from rf_out to ground, as a bond pad adds it, the output S22 rose to -6.1 dB at tt, against the specification's -8 dB, because the balun's secondary was already tuned by a 50 fF MIM at the output.

Fix: the secondary tuning MIM (XCs) went from 50 fF to 25 fF, so that the pad sits on the other side of the match. On the driver as it now stands, S22 at tt is -8.8 dB without the pad and -8.8 dB with it (s22 bench at tt, schematic of the other blocks). The margin is under 1 dB either way.

## A test clock four times faster was not four times shorter

The testpin bench at the 40 MHz test clock spans 960 ns instead of 3360 ns, but it took as long as before, because the time points sit at the clock edges, not in the flat parts, and ngspice cuts trtol from 7 to 1 once XSPICE devices are in the deck.

Fix: `.options xtrtol=7` restores the ordinary truncation tolerance. On one copy of the circuits at tt, err_ratio moved from 0.13349 to 0.13344 and the run fell from 4.1 to 2.9 CPU minutes. The same option on the main bench moved the code phases by up to 1.6 degrees at tt, so the main bench keeps ngspice's setting.

## Probes read outside their subcircuit

The ac bench's new mission full-scale figure read i(vgcore), i(vrsd) and i(vrcd), but the probes sit inside the channel's subcircuit, so ngspice found no such vectors and every run of the bench failed at the `let`.

Fix: the bench saves and reads v.xdut.vgcore#branch and its neighbours, as the seq bench already did.

## Channel benches out of time on a loaded machine

The lca and driver configurations' channel bench ran out of its 7 minutes at fast_hot in a CI run on a machine with a load of about 15 on 8 cores, where the same bench had taken 152 s for all five corners before. At the hot corners every operating point still goes through gmin stepping.

Fix: the channel benches' time-out is 15 minutes, and the other benches' time-outs were raised to match the same load.

## Quad bases settled slowly

With 2 kohm and 1 pF on each quad base line, a polarity change settled with a time constant of 1.6 to 2.5 ns and needed 8 to 12 ns to come within 1 %, more than a 5 ns clock. The on level at vdd - 0.1 V also put the bottom pairs at +0.150 V of Vbc settled at slow_cold.

Fix: 1 kohm and 0.5 pF, with the standing 50 uA giving the on level at vdd - 0.05 V and 400 uA steered to the off side.

## Level shifter short of margin

The level shifter's hv pull-downs carry only 14 uA/um at a 0.95 V gate at ss and -20 C, against a PMOS latch with the whole vdd on its gate, so it flipped only down to vdd_dig = 1.02 V there.

Fix: lv pull-downs under hv cascodes. A first version, with its cascode gate on a slow diode bias and inverting output buffers, broke the channel's operating point at tt and fast_hot (gmin stepping, source stepping and the transient operating point all failed). Small hv pull-downs driven straight from the input set the latch before the cascode gate is up, and the outputs are buffered twice, so that they do not invert.

## Buffered shifter outputs high before vdd_dig

With the buffered outputs, both test switches and both polarity switches came on while vdd rose ahead of vdd_dig. The seq bench then stopped at fast_cold with "timestep too small" at 1.14 us, and an lv device in the core saw 1.20 V at slow_cold.

Fix: the guard's nodig resets every shifter output low while vdd_dig is absent.

## New level shifter off the nodesets

The level shifter's new latch, buffers and cascode bias had no nodesets, and at slow_cold every operating point of the ac bench went back to gmin stepping (three of three in a CI run of commit 7fd7f0f).

Fix: static_code.inc starts each shifter's latch and buffer nodes in the state of its input and its cascode gate near 1.37 V. The ac deck of that run then converged directly in 23 to 27 iterations in four states at tt, slow_cold and fast_cold; slow_hot and fast_hot still fall back on gmin stepping.

## Testpin's short steps are the circuit's

About 60 % of the testpin bench's time points fall within 2 ns of each rising clock edge. Runs on copies of the deck over 45 to 110 ns show three causes, none of them the bench's drive: the switch drivers and level shifters (steps of 3 to 15 ps from 0.9 to 1.5 ns after the edge; slowing the controller's outputs to 220 ps left the points as they were), the signal cell that turns on as its test switch opens (about 45 steps of 1 to 2 ps from 1.5 to 1.7 ns, with the driver's output network ringing near 150 GHz), and vdd ringing ±12 mV at about 2.2 GHz in the package's 0.5 nH (about 60 points an edge from 2 to 5 ns). A looser truncation tolerance (xtrtol 20 or 40 in place of 7) halved the run at four corners, but at slow_hot it stopped with the timestep too small on the cell's turn-on, at 76.6 ns and 526.5 ns: the steps there are needed.

Fix: xtrtol stays 7. The clock's falling edge, which the controller ignores, is drawn from the time alone and sets no breakpoints, which takes 4 % of the points off at every corner; the 32 samples moved by at most 0.23 µA.

## KLU lost the operating point at slow_cold

`.options klu` on the main bench, with the 0.6 ns burst, moved the codes by at most 0.05° at tt against Sparse, but at slow_cold the transient's operating point ran away: the HBT self-heating limiter received NaN, dynamic and true gmin stepping and source stepping failed, and the transient operating point stopped with the timestep too small.

Fix: the main bench keeps ngspice's Sparse solver.

## Operating point stepped at fast_hot with one DAC off

At fast_hot the four states with one DAC off (0, 4, 8 and 12) fell back on about 700 iterations of gmin stepping in every operating point of the ac, push, stability and refloop benches and the drawn blocks' channel bench, and the model's back-end decks did the same in 15 of their 32 analyses, where a tail is routed to the test pin. While ngspice holds the nodesets, the pair that carries no current had its base held at 1.345 V and its tail at 0.98 V, a Vbe of 0.365 V. An ff npn13G2 between fixed sources at 85 °C does not converge by plain Newton with its Vbe held under 0.46 V, even with self-heating off (it does at 27 °C, and with the typical and slow cards at 0.365 V), so the held start never converged, even with nodesets at the exact solution on all 361 nodes. The NaN of the thermal limiter came later, inside gmin stepping. The model's chains also set core bases under names they do not have.

Fix: a tail whose pair carries no current (its DAC off, or routed to the test pin) starts at 0.85 V, which holds that pair near 0.5 V of Vbe; 0.88 V still failed. The channel's core-base line moved to `benches/nodeset_bases.inc`, which only the channel fixture includes, and the model's front and back decks set their own core bases. All 240 operating points of an op-only copy (five corners, 16 states, three supplies) converge directly in at most 38 iterations, and at fast_hot ac, push, stability and refloop take about half their time.

## Controller benches started with both DACs off

The main, testpin and power benches hold the controller in d_cosim, whose outputs are all low at the operating point: both DACs off. Those decks had no code-dependent nodesets, so their operating point went through about 8 s of gmin stepping at tt and most corners.

Fix: the code-dependent nodesets moved from `benches/static_code.inc` into `benches/code_nodeset.inc`, which `benches/reset_code.inc` includes with every controller output low, and the testpin and power benches include it. Their operating points then converged directly, with the figures as before (power 89.181 mW and err_ratio 0.12891 at tt).

The main bench does not include it. With it, the operating point at tt converged directly and matched the stepped one within 0.7 mV (on the floating collectors of the cells that carry no current), yet the transient, at reltol 1e-3, stopped with the timestep too small at 32.6 ns, at the I polarity level shifter's latch just after the edge that takes code 6. A start that small moves the run's path, so the main bench keeps its stepped start (about 8 s), with which it has run at every corner.

## Power bench stops at slow_hot

Run at slow_hot, outside CI (the power row holds at tt), the power bench stops with the timestep too small 30.5 ns into its transient, 0.5 ns after the clock edge that takes code 1, at reltol 1e-3. The deck as it was before the reset nodesets stops at the same instant, so the cause lies in the transient, as with the testpin bench at reltol 1e-3 (above). Not mended yet: CI runs the power bench at tt only.

## One model op still steps at slow_cold

In the clean-clone CI run of commit 3836825 one op in each of the model's back-end decks fell back on gmin stepping at slow_cold (the route-on op of Q at weight 12 in one deck, the first ac in the other), where every other op of the chains converged directly. The back end drives the core's inputs from vb through sources, so vb's nodeset holds every core base. vb settles at 1.43 V at slow_cold against the 1.345 V nodeset; with 1.38 V both decks converged directly at slow_cold and fast_hot but stepped throughout at slow_hot (vb 1.35 V there), and with 1.31 V or no vb nodeset fast_hot stepped. A nodeset cannot read the temperature, which is what tells slow_cold from slow_hot.

Not mended: the back end keeps 1.345 V, and the two stepped ops cost about 16 s at slow_cold.
