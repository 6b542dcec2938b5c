Design review
=============

The channel plan was reviewed before design work began, and a second review of the plan followed. Each row below is a case that broke the plan, its severity, the fix that the design carries, and the test or run that covers it now. A case marked open is on the pending list in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run, and status
   * - R1
     - The LCA's coil loads and the QAF's shunt resistors form a DC path from vdd into vb, about 25 mA a side, which saturates the bottom pairs.
     - Blocking
     - A series MIM of about 1.35 pF a side at the QAF input, ahead of the I/Q split (XCSP, XCSN in the QAF).
     - Covered. The power bench at tt gives the channel's power, and the ac bench prints vb, the I and Q base levels and every tail node at every corner.
   * - R2
     - The Gilbert cell's gain is not linear in the DAC weight, so the plain round(15 cos) table puts the odd states 5 to 13 degrees off.
     - Blocking
     - A committed generator (``scripts/gen_phase_table.py``, ``make table``) sweeps weight pairs on the whole channel at tt and writes the decode table.
     - The ac bench prints each state's error at every corner, and ``tests/test_gen_phase_table.py`` checks the generator's choice on planted phasors. See the table's header for the run that wrote it.
   * - R3
     - A cell at weight 0 or 15 changes the QAF load, so a model whose front end ignores the state disagrees with the transistors by up to 5 degrees.
     - Serious
     - The model takes its front end for each state with that state's load, from a chain of the LCA and QAF loaded by the core and driver in that state.
     - Covered. The model bench builds the model's tables at every corner and compares the model with the whole channel at 40, 42.5 and 45 GHz (row model_phase_agreement, at most 3 degrees); the largest difference is under 0.31 degrees at every corner in the CI run named in the README.
   * - R4
     - Base levels from a 100 uA replica read 115 mV low and starve the tails.
     - Serious
     - Every base level comes from a replica HBT at the same current per stripe as the device it biases, over a resistor that sets the tail near 0.45 V. The core's replica current is taken from a reference stack that copies the DAC unit under its switch.
     - Covered. The ac bench prints every tail node in states 0, 4, 8 and 12 at every corner.
   * - R5
     - Routes cleared only on a clock edge leave a tail tied to the test pin when the tester stops the clock and drops test_mode.
     - Serious
     - Each route output is its register ANDed with test_mode.
     - Covered. The RTL self-check and the logic bench drop test_mode with the clock stopped, in a Q step and in an I step, and the logic bench checks that the model's pin current falls to zero; the testpin bench does the same on transistors after step 31 and prints the pin current and the tails that follow.
   * - R6
     - An uncascoded short PMOS mirror moves the block references by more than the push budget allows.
     - Serious
     - The bias block's outputs are hv PMOS, cascoded, each within 1.9 % over the supply range.
     - Covered. The push bench prints each reference current at both supplies at every corner.
   * - R7
     - The CPU time of the transients was underestimated.
     - Serious
     - The main bench gates the carrier into the last 1.5 ns of each code, and the stress bench runs one transient at three drive levels set from the same corner's ac gain.
     - Covered. The README records the CPU time of each bench at each corner from a whole run.
   * - R8
     - The QAF sized with the load on one node only is 71 degrees from quadrature.
     - Minor
     - Both outputs are sized with the core's load, tuned at tt with the core at a mean code.
     - Covered. The qaf bench at tt, with the core at a mean code, holds the quadrature within 1 degree and the amplitude within 0.2 dB at 42.5 GHz (the project's rows qaf_quadrature and qaf_amplitude).
   * - R9
     - R, C and coil corners move the QAF's quadrature by up to 9 degrees.
     - Minor
     - Budget corrected; the table and the QAF centring are the levers.
     - Covered by the ac bench at slow_hot and fast_cold.
   * - R10
     - The channel may have 10 to 15 dB more gain than budgeted, which raises the risk of oscillation.
     - Minor
     - The stability row is judged at the real gain with the supply network in every bench.
     - Covered. The stability bench gives mu at every corner from 1 to 100 GHz.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run, and status
   * - S1
     - The binding gain row is judged with the core schematic, while the drawn core's wiring can cost several dB that no other row sees.
     - Serious
     - Once the core is drawn, its configuration of kind analog also runs the whole channel with the extracted core and the other blocks as transistors, and holds the 42.5 GHz gain to 6 dB at every corner.
     - Covered. signoff/vsps_core.toml runs the channel bench with the extracted core at every corner and holds its gain by the row channel_gain_extracted; the channel configuration simulates the extracted core in every bench, its gain row included.
   * - S2
     - The mu factor cannot see a common-mode oscillation inside the chain, where a pair's emitters work into its tail capacitance.
     - Serious
     - The driver's input coil tap has a 5 ohm damping resistor and its tail a 3.75 pF MIM.
     - Covered. The stability bench kicks the bases of every pair in common mode with no drive and prints cm_growth, the late over early ring, held below 1 at every corner by the project's own row common_mode_ring.
   * - S3
     - The test-step timing gave the tester no defined time to sample.
     - Minor
     - Step 0 is on the outputs from the first rising edge that samples test_mode high, step s from edge s+1 to edge s+2, and each step is sampled just before the following edge.
     - Covered. The RTL self-check tests the step timing, and the testpin bench samples each step 2 ns before the following edge and prints the settling time of the pin current.

Review of the built channel
---------------------------

The built channel departs from the plan in four ways, and the departures were reviewed in the same manner: the LCA and driver cascode bases sit on two replica VBEs over the replica emitter instead of at vdd - 0.20 V, the core's DAC units take their gate from a stack that copies the test-mode path, the bias mirrors are longer and wider, and the decode table is generated. The review worked the cases by hand and confirmed them with single-corner runs of the benches.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run, and status
   * - A1
     - With vdd up and vdd_dig absent, the reference stack's half-switches are off, the 100 uA from the bias block lifts the core's ib pin to vdd, and the lv NMOS XMRS and XMRC see 2.4 to 2.6 V of drain at fast_cold, over the kit's 1.5 V. The unit gate line then sits at 1.48 V, so the DAC current surges when vdd_dig arrives.
     - Serious
     - vsps_bias carries a guard: hv cascodes over the half-switches, gated from a diode over vdd_dig and held off while vdd_dig is absent, and a hold that pulls the follower's gate and the unit gate line to ground until 0.5 us after vdd_dig arrives or vdd steps up.
     - Covered. The seq bench brings vdd up 1 us before vdd_dig and the reverse at every corner, and prints the largest voltage across any lv MOS in the channel (row power_up_lv_stress, at most 1.5 V) and the core's ground current over its settled value (row power_up_dac_surge, at most 1.1). The same bench found the LCA's and driver's lv reference sinks at the full supply during the vdd ramp; hv cascodes now guard them too.
   * - A2
     - The driver's lv NMOS XMb, which sinks the reference of the wide PMOS diode, had its drain 1.7 to 1.9 V above its bulk.
     - Minor
     - A 5 kohm rppd in series with its drain, as in the LCA's copy; XMb and XMc are now hv cascodes over the lv sinks.
     - Covered by the seq bench's lv stress at every corner.

Checked and found sound in that review: the core's reference loop has 81 to 84 degrees of phase margin at every corner (the refloop bench in the CI run of commit 8d660ed; an earlier hand estimate gave 85 to 91 degrees) and no state stuck at zero current while vdd_dig is present; the loop still holds 100 uA at vdd_dig of 1.08 V; the LCA and driver stacks keep the tails at 0.45 V and the lower pairs' Vbc under +0.18 V at slow_cold where their feeds leave saturation; the core's bottom pairs peak at a Vbc of +0.196 V at slow_cold at rated output, 4 mV inside the plan's bound; the largest HBT Vce at rated output is 1.48 V at fast_hot; the generated table reads correctly.

Review of the later plan
------------------------

The plan for the drawn core, the power-up guard, the stability sweep and the run time was reviewed by hand before the work began. Each case below names the run that covers it now.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run, and status
   * - L1
     - The planted 7-unit MSB patched only the core's schematic, which the extracted core no longer simulates: either LVS fails, which is a crash and no catch, or the extraction keeps 8 units and the fault is missed.
     - Blocking
     - The patch wires the eighth unit's drain to ground in the schematic and in the layout script alike, so LVS matches 7 units.
     - Covered. The fault entry dac_msb_seven_units builds the layout from the patched script, and the test-pin row fails on it at every corner.
   * - L2
     - The stress bench read the vb replica's nodes inside vsps_core, which a split into vsps_bias moves.
     - Blocking as written
     - The probes moved with their nets (xdut.xcbias.vrep, er); every probed net inside the core is labelled on metal. The stress bench now flattens the deck and finds every HBT itself.
     - Covered. ac and stress at tt gave the same figures to every printed digit before and after the split (gain 16.1215 dB, RMS phase 2.74689 deg, RMS gain 0.558518 dB, largest Vce 1.342509 V).
   * - L3
     - The QAF was centred on the schematic core's estimated input load, and each fF moves the quadrature by 0.37 deg, so the qaf rows could fail on the extraction and the decode table go stale.
     - Serious
     - The QAF was checked on the extracted core at tt (0.01 deg and 0.00 dB from quadrature and balance without a change), the driver's input coil re-centred on it (245 pH, which puts 40 and 45 GHz within 0.2 dB of each other), and the decode table regenerated through signoff on the extraction (make table); a second sweep after the LCA's last change chose the same table.
     - Covered. The qaf rows and every channel row run on the extracted core (see the README's results).
   * - L4
     - A mu sweep from low frequencies puts its minimum at the lowest point by construction, so a rule that the minimum lie inside the sweep fails.
     - Serious
     - The locked row keeps 1 to 100 GHz; the project's stability_200 row carries mu on to 200 GHz, and the reference loop has its own loop-gain bench.
     - Covered. stability prints mu_min_200 and where it lies at every corner; refloop prints the loop's phase margin (row reference_loop_phase_margin, at least 45 deg).
   * - L5
     - The CPU time of CI grows with the extracted core, the new benches and the faults, and the main bench's time-out had a margin of 1.6.
     - Serious
     - The main transient caps its step at 2 ps only around the carrier bursts (phases within 0.17 deg of the old setting at tt), and each time-out is set from a loaded CI run on the extracted core.
     - Covered. The README's run-time table comes from that run.

Checked and found sound in that review, and now run:

- The model's product of front and back end is exact when each back-end gain is taken with the other core input held, because the kit's HBT cards have a constant transit time. The back-end chain drives each core input from an ideal source at the QAF's bias level with the other input held, and the model bench checks the SV model against the tables' own vector sum within 0.01 degrees before it compares with the channel.
- A one-LSB slip in the larger magnitude of a decode-table entry moves its state by only 0.1 to 0.8 degrees, which no row would fail on. The logic bench's planted fault (decoder_entry) therefore clears the I inversion of state 6, which moves that state by about 89 degrees against the bench's tolerance of half a step, and the logic bench catches it.
- The model bench wires its block chains in ``model/chain.sp``, apart from ``circuits/txch.sp``, so the planted I/Q exchange at the channel's top level (iq_exchange) leaves the model's tables as they were and moves every state off the diagonals in the channel, and the agreement row catches it at every corner.

Review of the finished channel
------------------------------

With the specification built, the landed channel was read again as a design review would, and short runs on the extracted core confirmed each case. Every fix below was made without easing a row.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run, and status
   * - B1
     - The common-mode ring figure compared peak-to-peak windows that held mostly the bias network's 2 ns recovery (4.92 mV early and 2.32 mV late at the LCA's bases at tt, while the ring itself fell from 0.046 mV to under 0.001 mV), so a ring that never decayed still read under 1.
     - Serious
     - ``measure.ring`` takes the recovery out with a 100 ps centred moving average, and the late window moved to 5.5 to 6 ns. The row common_mode_ring now asks the ring to at least halve (at most 0.5).
     - Covered. The stability bench at every corner; ``tests/test_measure_ring.py`` holds a sustained ring under the recovery that reads 1.0 and so fails the row, a decaying ring that reads its decay, and a growing one. In a run of the stability bench at tt on commit 8fb1607 the ring fell from 1.0 mV to 6e-6 mV at the core's bases and from 2.2 mV to 5e-5 mV at the driver's, a growth of about 3e-5.
   * - B2
     - A quad polarity change settled with a time constant of 2.0 to 2.3 ns (2 kohm, 1 pF), so in the main bench's window at slow_cold the "on" base was still about 0.14 V low and the bottom pair near +0.21 V of Vbc.
     - Serious
     - The quad base lines are 1 kohm with 0.5 pF, with 50 uA for the on level and 400 uA steered to the off side, so a change settles with a time constant near 0.5 ns and the on level sits at vdd - 0.05 V. The main bench measures each code 4.65 to 4.95 ns after its edge, and prints the drift of each code's phase across its window (project row main_phase_drift, at most 1 degree).
     - Covered. A transient of a polarity change settles with a time constant of 0.54 to 0.64 ns at slow_cold (2.2 to 2.5 ns before) and 0.37 to 0.44 ns at fast_hot, within 1 % of its step 3.1 to 3.3 ns after the i_neg edge, so about 3.6 ns after the clock edge. The ac bench prints the bottom pairs' largest settled Vbc (core_vbc) in four states at every corner: +0.091 V at slow_cold on commit 7fd7f0f, against +0.150 V settled and +0.203 V at the peak of the rated output before (+0.143 V at that peak now). The main bench prints the drift at every corner (row main_phase_drift); with the old quad lines it was 0.11 degrees at slow_cold in the new window.
   * - B3
     - Test mode dropped and raised again with the clock stopped resumed at the next step, with route_i live before any edge.
     - Serious
     - test_mode low clears the step counter, the test flag and both route registers asynchronously, with or without a clock.
     - Covered. The RTL self-check and the logic bench run to step 6, drop and raise test_mode with the clock stopped, and expect both routes off and the pin free until the first edge gives step 0; the controller as it was fails both (2 and 5 failed checks).
   * - B4
     - The DAC's I and Q tail routes were not mirror images (MSB node 47.4 fF on I, 54.5 fF on Q, the test line crossing only the Q tails), and the documents called bit 0 point-symmetric.
     - Minor
     - Each row of the array has an explicit track order in which I and Q swap the outer places between rows of equal track length, and the test line runs to both side edges. The README and datasheet state where bit 0 sits.
     - Covered. The extraction gives every bit node within 0.62 fF between I and Q (id3 49.97 fF, qd3 50.36 fF), with DRC and LVS clean and the channel's figures at tt unchanged at the printed digits.
   * - B5
     - A DAC unit carries 180 to 193 uA in mission mode, so full scale is 2.7 to 2.9 mA, not the 3.0 mA that the datasheet stated.
     - Minor
     - The ac bench prints the mission full-scale current in states 0, 4, 8 and 12 at every corner (dac_full_scale_ma, from 0 V probes on the core's ground and its two reference half-units), and the datasheet states it.
     - Covered. On commit 7fd7f0f the full scale is 2.93 mA at tt, 2.96 mA at slow_cold and 2.85 mA at fast_cold (dac_full_scale_ma in state 0).
   * - B6
     - vsps_shift alone at ss, -20 C and 2.625 V flipped only with vdd_dig down to 1.02 V, with 2.0 to 3.3 ns of delay over mismatch.
     - Serious
     - The level shifter pulls down through lv NMOS (250 uA at a 0.95 V gate at ss and -20 C) under hv cascodes whose gate sits an hv and an lv diode up, with small hv pull-downs that set the latch before the cascode gate is up, a reset from the guard that holds every output low while vdd_dig is absent, and outputs buffered twice on vdd.
     - Covered. A bench of vsps_shift alone, loaded by a polarity pair's and a test switch's gates, flips down to vdd_dig = 0.78 V at ss, -20 C and 2.625 V (1.09 V before), with 1.10 ns of delay at 0.95 V; all 40 fixed mismatch seeds flip at 0.95 V, with 1.09 to 1.13 ns. The crossed corner slow_cold_high_lowdig (ss, -20 C, vdd 2.625 V, vdd_dig 1.08 V) is in ``make crossed``: seq gives 1.08 V across the lv devices and a DAC surge of 1.00, and ac 6.15 degrees of RMS phase error (runs on the circuits of commit 53d0c74, outside CI).
   * - B7
     - At slow_hot the output 1 dB point was about -2 dBm, so the rated -3 dBm was already 0.8 dB into compression.
     - Serious
     - The driver runs at 8 mA a side (Nx = 8 pair and cascodes, a 16 mA tail), with its input coil at 220 pH and its primary tuning at 22 fF to re-centre the band; power stays under the specification's 100 mW at tt.
     - Covered. The compression bench at its 0.25 ps step on commit cc642f4 (state 0, 42.5 GHz, core extracted, run outside CI) gives an output 1 dB point of +1.2 dBm at tt, +1.9 dBm at slow_cold, -0.1 dBm at slow_hot, +1.0 dBm at fast_cold and +0.0 dBm at fast_hot, so the rated -3 dBm lies 2.9 dB or more under it at every corner; the datasheet gives the five points. Power at tt is 89.2 mW (CI run of cc642f4).
   * - B8
     - Both mu rows sat at their sweep's ends on the passive network, and the 0.10 ns hold slack equalled the flow's hold margin.
     - Minor
     - The stability bench also prints the least mu over 30 to 100 GHz (mu_min_active), and the flow prints its hold margin (hold_margin_ns) beside the hold slack as measured.
     - Covered. On commit 8fb1607 at tt mu's least value over 30 to 100 GHz is 1.48 at 31.6 GHz, against 1.063 at 1 GHz over the locked band; the flow prints hold_margin_ns = 0.1 beside hold_slack_ns.
   * - B9
     - rf_out leaves the chip through a pad of 30 fF or more, and the output match was tuned without one.
     - Serious
     - The s22 bench adds 50 fF from rf_out to ground to each state's measured Z matrix, which is exact for the linear network, and prints s22_pad_max_db (project row s22_with_pad, at most -8 dB over the band at tt).
     - Covered. With the secondary tuning at 25 fF, S22 at tt is -8.81 dB without the pad and -8.85 dB with it (s22 bench on the driver of commit 4d0c773).
   * - B10
     - ``make typical``, the README's first command, stopped at once on a fresh clone, because it built the controller but not the core's GDS.
     - Serious
     - typical and check share the prerequisite ``all``, which builds the controller, the decode table and every drawn block, and typical prints its progress.
     - Covered. The CI run names no other prerequisite: `.ci/run` calls `make check`, which goes through `make all`, and `make typical` runs from a fresh clone.

Review of the extended plan
---------------------------

The plan for the drawn LCA and driver, the CPU budget, the gain levels and standby was reviewed by hand. The cases that bear on the verification are covered here; E1 to E4 (standby and the gain levels) and E7 (Nx = 1 devices for the drawn LCA and driver) are built with those parts.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run, and status
   * - E5
     - The plan's CPU items summed to about 152 CPU minutes, a fault reruns its whole bench at every corner, and the modes would have taken CI to about 178 minutes against a limit of 120.
     - Serious
     - The operating point starts from nodesets on the bias, logic and tail lines and on every HBT's thermal node, which let the hot corners converge directly, with the process read through vdd_dig so that the push bench's other supply does too; the main bench measures 0.3 ns windows; the testpin bench runs at the 40 MHz test clock; stability and s22 parse the netlist once a state; each planted fault reruns a copy of its row at tt only; and CI prints its own CPU time.
     - Open in part. The budget is now 140 CPU minutes for a run before the LCA and driver are drawn and 190 with every block drawn and the modes in. Four clean-clone runs of the same benches (3836825, a74ed64, 9d5470b and 0d7e0d0) needed 141.1, 141.0, 148.6 and 128.1 CPU minutes and 22 to 24 minutes on 8 cores (against 203, 167 and 152 for the earlier runs of cc642f4, dbeef75 and 9297967), with the operating points converging directly (B13) and the main bench's burst at 0.6 ns; the main bench is still about a third of it (signoff/pending, verification-time, with three attempts in ``doc/attempts``).
   * - E6
     - With 2 kohm and 1 pF a quad base needed about 10 ns to settle to 1 %, so in the main bench's window the bottom pair sat at +0.25 to +0.30 V of Vbc at slow_cold.
     - Minor
     - As B2.
     - Covered, as B2.

Review of the lean verification
-------------------------------

The landing that halved the verification's CPU was read the same way, with a clean-clone CI run, a profile of the benches and runs of the s22, qaf and ac benches at more corners. B13 is built here; B11, B12, B14 and B15 are taken with the drawing of the LCA and the driver, and stay open until then.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run, and status
   * - B11
     - The output match is tuned between no pad and a 50 fF pad at tt, where it has 0.8 dB to spare; the balun's tuning MIMs move by ±10 % with the corner, so S22 is -6.93 dB at fast_cold with no pad and -6.91 dB at slow_hot with 50 fF.
     - Serious
     - A balun with larger windings and less tuning capacitance, when the driver is drawn.
     - Open: built with the drawn driver.
   * - B12
     - Magic's extraction simulates every finger and dummy as its own device: the drawn core's 52 MOS are 346 devices (58 dummies), and the LCA's and driver's tails drawn as in their schematics would add about 250 more to every step.
     - Serious
     - Tails, mirrors and references drawn with few wide fingers, dummies only where matching needs them.
     - Open: built with the drawn LCA and driver.
   * - B13
     - At fast_hot the four states with one DAC off stepped through about 714 iterations of gmin stepping in ac, push, stability and refloop (about 450 CPU seconds a run); the model's chain decks set core bases on nodes they do not have, and their back-end decks stepped in 15 of 32 analyses there.
     - Minor
     - While ngspice holds the nodesets, the pair that carries no current was held at a Vbe of 0.365 V (base 1.345 V, tail 0.98 V), and an ff npn13G2 held under 0.46 V of Vbe at 85 °C does not converge by plain Newton, even with nodesets at the exact solution. Such a tail (DAC off, or routed to the test pin) now starts at 0.85 V. The channel's core-base line sits in ``benches/nodeset_bases.inc``, which only the channel fixture includes, and the model's front and back decks set their own core bases. The testpin and power benches start from the controller's reset state (``benches/reset_code.inc``).
     - Covered in part. An op-only copy of the channel converges directly in all 240 cases (five corners, 16 states, three supplies), in at most 38 iterations; runs of ac, push, stability and refloop at all five corners, the vsps_core channel bench at fast_hot and testpin and power at every corner show no gmin or source stepping and no nodeset on a missing node in any log, with the figures as before (at fast_hot ac took 41 s against 83 s, push 66 s against 187 s, stability 116 s against 281 s). The model's chains name only their own nodes, and converge directly at tt, slow_hot, fast_cold and fast_hot; at slow_cold one op in each back-end deck (of 32) still steps, about 8 s each: vb settles at 1.43 V there, and a vb nodeset of 1.38 V, which mends slow_cold, fails at slow_hot, while 1.31 V or none fails at fast_hot. In the clean-clone CI run of a74ed64 every run.log and .err of ac, push, stability, refloop, the 20 mismatch samples and the three drawn-block channel benches is free of gmin stepping at every corner; the model's back-end decks step once each at slow_cold, the main bench's start at four corners and the seq bench's unpowered start at three (``doc/failures.md``).
   * - B14
     - ``benches/nodeset.inc`` names inner nodes down to each HBT's thermal node, so an HBT rewritten as Nx = 1 instances loses its nodeset without an error and the operating point falls back on gmin stepping.
     - Minor
     - Bring the nodesets to the new names with the rewrite, and check every log for dropped nodesets.
     - Open: with the drawn LCA and driver.
   * - B15
     - At two crossings of ``make crossed`` the seq bench stops with the timestep too small (fast_hot_low at about 0.25 µs, slow_cold_high_lowdig at about 2.1 µs), so power-up is not shown there.
     - Serious
     - Find whether the references stall or oscillate as they come up, or the looser tolerance fails the solver, and mend it.
     - Open: with the drawn LCA and driver, where ``make crossed`` runs on the drawn blocks.
