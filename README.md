# causeway-beam

causeway-beam is one transmit channel of a 40 to 45 GHz phased-array radar chip on IHP SG13G2. It takes a differential signal from the on-chip feed network, shifts its phase to one of 16 states 22.5° apart, and drives a single-ended 50 Ω output. A cascode loss-compensation amplifier (LCA) drives a second-order LC quadrature all-pass filter (QAF), which splits the signal into I and Q. A vector-sum phase shifter (VSPS) weights I and Q in two Gilbert cells whose tails are 4-bit current DACs, and a cascode driver feeds a lumped balun into 50 Ω. A SystemVerilog controller decodes the 4-bit phase code into DAC weights and quad polarities and runs a DC test mode for the production tester.

```
 iref ──► bias ──── 100 uA reference currents to every block
                                        i_p/i_n
 rf_in_p ──►┌─────┐   ┌─────┐ ─────────►┌───────────┐ ps_p/ps_n ┌────────────────┐
            │ lca ├──►│ qaf │  q_p/q_n  │ vsps_core ├──────────►│ driver + balun ├──► rf_out
 rf_in_n ──►└─────┘   └─────┘ ─────────►│           │           └────────────────┘
                         ▲ vb ◄─────────┤           ├◄──► test (held at 1.2 V by the tester)
                                        └─────▲─────┘
                    i_mag q_mag i_neg q_neg   │  route_i route_q
                                      ┌───────┴──────┐
     clk rst_n test_mode phase_code ─►│  phase_ctrl  │   (SystemVerilog, vdd_dig)
                                      └──────────────┘
```

Every DAC unit in the phase shifter is steered either into its signal Gilbert cell or into a matched null cell whose collectors go to vdd. The current of each channel, and with it the diffusion capacitance that loads the QAF, is the same in all 16 states, and the supply current does not move with the code. The decode table is generated from a sweep of weight pairs on the whole channel at tt, because the cell's gain is not linear in its DAC weight.

## Results

This release makes the verification cheaper again without changing a circuit. Every operating point of the ac, push, stability and refloop benches now converges directly at every corner, fast_hot's states with one DAC off included (doc/design_review.rst, B13), the model's block chains set nodesets on their own nodes, and the main bench measures each code in a carrier burst of 0.6 ns. Four clean-clone CI runs of the same benches needed 128 to 149 CPU minutes and 22 to 24 minutes on 8 cores, against 152 and 26 before; two of them are over the 140 that the plan allows a run before the LCA and driver are drawn (Run time, below). The release before it mended what a review of the finished channel found (B1 to B10): the quad base lines settle within one clock, the level shifter works down to a vdd_dig of 0.78 V, the driver runs at 8 mA a side so that the rated output sits at least 2 dB under its 1 dB point, and the output match holds with a 50 fF pad.

Every figure in the table comes from the clean-clone CI run of commit a74ed64 (`.ci/run` with an empty HOME, on 2026-12-21); every figure but the main bench's was the same to the printed digits in the run of 3836825 just before it. In it every bench simulates the phase-shifter core from its drawn layout, extracted by Magic (capacitance only), with the other blocks and vsps_bias as schematic transistors and the coils and balun as lumped models; signoff's own tables call these rows "met on the schematic", because the other blocks are not drawn. The run ended in SIGNOFF PASS for the channel (`signoff/txch.toml`, every row at every corner and its three planted faults caught) and for the drawn core (`signoff/vsps_core.toml`), and in SIGNOFF OPEN for `signoff/lca.toml` and `signoff/driver.toml`, whose drawn-gain rows wait for those blocks' layouts. Corners are tt (2.5 V, 27 °C), slow_cold and slow_hot (ss, 2.375 V, −20 and 85 °C) and fast_cold and fast_hot (ff, 2.625 V, −20 and 85 °C).

| Figure | Limit | tt | slow_cold | slow_hot | fast_cold | fast_hot |
|---|---|---|---|---|---|---|
| Channel gain at 42.5 GHz (dB) | ≥ 6 | 17.59 | 15.98 | 11.37 | 22.45 | 17.63 |
| RMS phase error, 40 to 45 GHz (°) | ≤ 12 | 2.28 | 6.09 | 4.63 | 3.99 | 4.78 |
| RMS gain error, 40 to 45 GHz (dB) | ≤ 1.5 | 0.61 | 0.79 | 0.68 | 0.62 | 0.57 |
| Supply pushing, gain (dB) | ≤ 0.5 | 0.07 | 0.12 | 0.14 | 0.03 | 0.05 |
| Supply pushing, phase (°) | ≤ 4 | 1.33 | 1.61 | 1.95 | 0.88 | 1.14 |
| Output S22, without / with a 50 fF pad (dB) | ≤ −8 at tt | −8.81 / −8.85 |  |  |  |  |
| mu over 1 to 100 / 1 to 200 / 30 to 100 GHz | ≥ 1 | 1.062 / 1.037 / 1.37 | 1.062 / 1.031 / 1.40 | 1.062 / 1.031 / 1.41 | 1.063 / 1.045 / 1.34 | 1.063 / 1.045 / 1.34 |
| Common-mode ring, late over early | ≤ 0.5 | 0.0008 | 0.0008 | 0.0007 | 0.0008 | 0.0008 |
| Power (mW) | ≤ 100 at tt | 89.2 |  |  |  |  |
| Largest HBT Vce at −3 dBm output (V) | ≤ 1.6 | 1.36 | 1.24 | 1.31 | 1.44 | 1.50 |
| Test-pin error, share of the allowance | ≤ 1 | 0.129 | 0.129 | 0.177 | 0.168 | 0.155 |
| Main function, worst phase step error (°) | ≤ 20 | 2.05 | 9.55 | 4.10 | 4.92 | 9.54 |
| Main bench, phase drift within a window (°) | ≤ 1 | 0.31 | 0.13 | 0.13 | 0.22 | 0.13 |
| Model against transistors, phase (°) | ≤ 3 | 0.21 | 0.25 | 0.30 | 0.09 | 0.15 |
| Logic bench failures | 0 | 0 |  |  |  |  |
| Controller output bits unknown after reset | 0 | 0 |  |  |  |  |
| Controller setup / hold slack, 5 % derate (ns) | ≥ 0 | 2.28 / 0.10 |  |  |  |  |
| Controller routing violations | 0 | 0 |  |  |  |  |
| Largest lv MOS voltage at power-up (V) | ≤ 1.5 | 1.20 | 1.08 | 1.08 | 1.32 | 1.32 |
| DAC current peak at power-up, over settled | ≤ 1.1 | 1.00 | 1.00 | 1.00 | 1.00 | 1.00 |
| Reference-loop phase margin (°) | ≥ 45 | 81.1 | 80.9 | 82.8 | 81.6 | 82.0 |
| QAF quadrature / amplitude at 42.5 GHz (° / dB) | ±1 / ±0.2 at tt | −0.03 / 0.007 |  |  |  |  |
| Bottom-pair Vbc, settled, worst state (V) | < 0.15 | −0.18 | +0.09 | −0.06 | −0.32 | −0.47 |
| Mission full scale, 15 units (mA) |  | 2.93 | 2.96 | 2.88 | 2.85 | 2.83 |

The specification's rows are gain, the RMS errors, supply pushing, S22 without a pad, mu over 1 to 100 GHz, power, HBT Vce, the test pin, the main function, the model agreement, the logic bench, the reset test and the flow. The project adds S22 with a pad, mu to 200 GHz, the common-mode ring, the main bench's drift, the power-up rows, the reference loop and the QAF; mu over 30 to 100 GHz, Vbc and the mission full scale are printed, not judged. The QAF, the driver's input coil and the decode table are centred on the extracted core; the decode table was not regenerated after this release's changes to the quad base lines and the driver, and the rows above hold with it. The model's tt table is that of the model bench at tt in the CI run of cc642f4 with the compression curve of the same commit appended; the circuits have not changed since, and the model bench's figures in this run are those of that one. Under mismatch (20 fixed-seed samples of the ac bench at tt, extracted core) the RMS phase error lies between 2.24° and 3.74° against the stretch limit of 8°. The drawn core's own configuration, `signoff/vsps_core.toml`, runs the same channel bench and holds its RMS phase error (locked row rms_phase_error_drawn_core, worst 6.09° at slow_cold) and its gain (row channel_gain_extracted, worst 11.37 dB at slow_hot) at every corner. The model agrees with the whole channel within 0.30° in phase and 0.05 dB in gain at every corner. The logic bench passes its 273 checks, and the reset test finds no unknown output bit in 22 samples. The routed controller has 2.28 ns of setup slack (at the slow corner) and 0.10 ns of hold slack (at the fast corner, where the flow's hold margin is 0.10 ns) with the 5 % derate, and no routing violation. The planted faults are caught, each by a copy of its row at tt: an I-DAC MSB of 7 units (patched into the schematic and the layout script alike) by the test-pin row (err_ratio 2.32), an I/Q exchange at the channel's top level by the model agreement row (171.7° between the model and the channel), a cleared polarity bit in the decode table by the logic bench (3 failures), and a via left out of the DAC array by LVS. The lca and driver configurations end in SIGNOFF OPEN, with only their drawn-gain rows open (signoff/pending) until those blocks are drawn; their schematic items hold the channel's gain at every corner. The datasheet, `doc/datasheet.md`, gives these results for a chip team, with the curves, mismatch, the test-mode timing, and output compression and beam patterns from the model.

Beside the rows, the benches print the operating point. In state 0 the core's signal tail at full scale sits at 0.41 to 0.48 V over the corners, the LCA's at 0.42 to 0.47 V and the driver's at 0.45 to 0.49 V. After the test sequence, with test_mode dropped and the clock stopped, the pin carries under 0.5 nA and every tail is back at 0.41 V or more within 100 ns; the pin settles within 13 ns of each step's edge. The stress bench names the device that sets its figure (the driver's cascode XQ4 at every level at tt), and the seq bench's post names the lv device with the largest voltage. mu from 1 to 200 GHz has its minimum at the top of the sweep, 199.5 GHz, at every corner, where mu is set by the lumped output network. The four crossings of `doc/crossed_corners.md` (run once, outside CI, on commit a08aebf) met every row; the fifth, high vdd with low vdd_dig, was added with the level shifter and is run by `make crossed`, but has not been run yet.

## Drawn core

![The drawn phase-shifter core](doc/vsps_core.png)

`layout/vsps_core.py` draws the core with the kit's PCells and the npn13G2 of the kit's fixed cell (`make layout`, `make picture` for this picture). The four Gilbert cells sit in a row, I null, I signal, Q signal, Q null, mirrored about the centre line, so that the I and Q paths to ps_p and ps_n match and the outputs join on the centre line. Below them, the 30 DAC units and the two reference half-units form one common-centroid array of 8 by 4 inside a ring of dummies: bits 1 to 3 of each channel are point-symmetric about the centre, and every unit has the same gate and source wiring. Bit 0 is a single unit in each channel and so cannot be centred on its own: the I0 unit (row 2, column 3) and the Q0 unit (row 1, column 4) sit as a point-symmetric pair half a pitch from the centre. Every I unit sits on one checkerboard colour, and Q0 sits on that I colour too, with the other 14 Q units and the two reference half-units on the other. The I and Q drain tracks swap places between rows of equal length, so every bit node carries the same wiring capacitance on I and Q within 0.62 fF. The steering pairs sit over the array, the test switches over them, and the tails rise to the cells. Every port and every net that a bench probes is labelled on metal.

In the CI run of commit cc642f4 the core is 95.0 × 128.6 µm (12,217 µm², signoff's vsps_core.area_um2) and carries 569 fF of wiring capacitance in all (vsps_core.wiring_fF). The loads below on the main nets were read from the extraction of commit 8d660ed, before the I and Q tail routes became mirror images, which now put every DAC bit node of I within 0.62 fF of its Q twin (doc/design_review.rst, B4):

| Net | Capacitance (fF) |
|---|---|
| i_p, q_p | 6.3 |
| i_n, q_n | 5.6 |
| ps_p / ps_n | 14.1 / 14.9 |
| its, qts (signal tails) | 40.1, 40.4 |
| itn, qtn (null tails) | 36.7, 37.0 |
| ngate (unit gates, wiring only) | 98.8 |

## Model

`model/txch_model.sv` is a real-number SystemVerilog model of the channel for chip simulations. It follows the controller's outputs and gives the channel's transducer gain and insertion phase, from a 100 Ω differential source into 50 Ω, at any frequency of its table, and in test mode the current into the test pin. For state k it computes

S21(k, f) = T_I(k, f) · g_I(|w_I|, f) · s_I + T_Q(k, f) · g_Q(|w_Q|, f) · s_Q

where T is the front end (LCA and QAF) from the source to one core input with the core's load of state k, g is the back end (core and driver) from that input to rf_out at the DAC weight w, and s is −1 where the quad is inverted. Neither T nor g is taken as linear in the weight: both are complex tables over frequency.

| Port | Direction | Meaning |
|---|---|---|
| i_mag, q_mag, i_neg, q_neg, route_i, route_q | in | The controller's outputs |
| freq_ghz | in (real) | Carrier frequency, within the table's 38 to 47 GHz; outside it the end values hold |
| source_v | in (real) | Source amplitude in volts; 0 gives the small-signal response |
| gain_db | out (real) | Transducer gain |
| phase_deg | out (real) | Insertion phase of rf_out against the source, in (−180°, 180°] |
| pin_ua | out (real) | Test-pin current, 0 unless a route is on |

The table's path is the parameter TABLE or the plusarg `+model=`, and the model stops with `$fatal` on a table that is missing, incomplete or garbled. Between frequency points it interpolates linearly. Outputs follow the inputs with no delay. A state whose weights match no characterised state takes the front end of the nearest one.

The model bench (`model` in `signoff/txch.toml`, `scripts/model_bench.py`) makes the table at each corner from block simulations with the netlists that signoff supplies, the core extracted. The front-end chain runs the 16 states from the source to the core's inputs, with the core and driver as the load. The back-end chain drives each core input from an ideal source at the QAF's bias level, with the other input held, for each weight w on one path and 15 − w on the other; the same runs give the test-pin current of every weight with its route on. The chains are wired in `model/chain.sp`, apart from `circuits/txch.sp`, so that a wiring fault in the channel shows as a disagreement. The bench then runs the model with the controller in Icarus, checks it against the tables' own vector sum (within 0.01° and 0.001 dB), simulates the whole channel in every state, and prints the largest phase difference at 40, 42.5 and 45 GHz (phase_agree_deg, row model_phase_agreement) and the largest gain difference (gain_agree_db). `make model-table` runs the same bench at tt and keeps its table as `model/txch_tt.tab`, the table that the logic bench reads.

## Logic bench and reset test

The logic bench (`make logic`, or the bench `logic` of the channel's sign-off) joins the controller to the model in Icarus, with the tt table. In mission mode it clocks the 16 codes at 200 MHz and reads the model at 40, 42.5 and 45 GHz after each edge. Each state's phase must lie within ±11.25° of k × 22.5° from state 0, which is half a step, so every state stays nearer its own phase than either neighbour's. It is compared with the ideal step and not with the decode table, so a wrong table entry fails. Each state's gain must lie within ±1.5 dB of the mean of the 16 states at that frequency, the specification's RMS gain error limit held by every state. In test mode, at 40 MHz, the bench checks that nothing moves before edge 1, that step s holds from edge s+1 to just before edge s+2, that each step's pin current is the decode table's magnitude times 200 µA within the specification's allowance (5 % of nominal or 30 µA, whichever is larger), and that dropping test_mode frees the pin with the clock stopped. It prints each failed check and ends with bench_failures. The reset test counts the output bits still unknown before any edge, while reset is held with the clock running, and after release, with test_mode low and then high (reset_unknown_bits).

## Controller flow

`make flow` takes the controller through the kit's stock OpenROAD-flow-scripts flow (under `FLOW_HOME`, platform ihp-sg13g2) into `build/flow/` in about 2.5 minutes, and signoff runs the same script as its `flow` bench. Yosys reads `rtl/phase_ctrl.sv` through its slang front end, because plain read_verilog cannot read the packed decode table. You find the settings in `flow/config.mk` and the constraints in `flow/constraint.sdc`: a 200 MHz clock on clk with 0.1 ns uncertainty, a fifth of the period of input and output delay, 20 fF on each output, and a derate of 0.95 early and 1.05 late. The flow times and repairs the slow (1.08 V, 125 °C) and fast (1.32 V, −40 °C) corners together, with a hold margin of 0.1 ns, at most 8 sinks per clock buffer, routing tracks on the cells' grid and filler cells without decaps. After the final report, `flow/corner_slack.tcl` writes the worst slack at each corner, and `measure/flow.py` takes the worst over both and checks it against the flow's own metrics. The script fails when the flow fails or a report or figure is missing, and it stops before `make lvs`, which fails as installed.

## Tools

The project needs `signoff`, the sign-off command installed on this machine, which judges the benches against the locked limits of the specification. Only a run whose last line reads SIGNOFF PASS is signed off. A run that ends in SIGNOFF OPEN has failed only on the rows and parts listed in `signoff/pending`, which CI prints.

It also needs ngspice 45 with XSPICE and d_cosim, Icarus Verilog 13, KLayout with its Python module, Python 3 with the packages in `requirements.txt`, the IHP SG13G2 kit under `PDK_ROOT`, and OpenROAD, Yosys (with its built-in slang front end) and OpenROAD-flow-scripts under `FLOW_HOME` (default /opt/orfs/flow) for the controller's flow.

## Use

Two commands do all the set-up on a fresh machine. The first runs the channel at the typical corner and prints its results, the second builds everything from source and passes the tests (it is what CI runs):

```
make typical
make check
```

Both go through the same prerequisite, `make all`, which builds the controller for ngspice, the decode table for the benches and every drawn block's GDS, so `make typical` works on a fresh clone; it prints its progress and took 21 minutes of wall time and 12 CPU minutes from a fresh clone with an empty HOME on commit 7fd7f0f, on a loaded machine (ac 45 s and main about 15 minutes of CPU at tt in the CI run of cc642f4). `make help` lists every target with a one-line note. `make check` installs the Python packages, builds everything (`make all`), runs the Python and RTL tests, and then `signoff run` on each configuration in `signoff/`: `txch.toml`, the whole channel with the core extracted, `vsps_core.toml`, the drawn core's DRC, LVS and its own rows, and `lca.toml` and `driver.toml`, which hold the channel's gain with the LCA or the driver drawn and extracted. While designing, run one bench at one corner with `signoff sim signoff/txch.toml BENCH --corner tt` (add `--schematic` for the core's schematic). `make table` sweeps the weight pairs at tt on the extracted core and writes a new `rtl/phase_table.svh` (about 25 CPU minutes), `make crossed` runs the short benches at the crossed corners of `doc/crossed_corners.md`, and `make picture` redraws `doc/vsps_core.png`. `make logic` runs the logic bench and the reset test, and `make flow` the controller's flow. `make model-table` rebuilds `model/txch_tt.tab` from the model bench and the compression curve at tt (`make compression`, about 13 CPU minutes in all). `make datasheet RUN=DIR NAME="..."` redraws the datasheet's plots from a whole run's spec folder (for CI, build/signoff/txch/spec), `python3 scripts/model_sweep.py` prints the states' output 1 dB points from the model, and `make beam` draws the datasheet's beam patterns from it. The datasheet is `doc/datasheet.md`.

## Ports

The channel is `txch` in `circuits/txch.sp`.

| Port | Direction | Meaning |
|---|---|---|
| rf_in_p, rf_in_n | in | RF input, 100 Ω differential, AC coupled |
| rf_out | out | RF output into 50 Ω |
| iref | in | 100 µA reference current from the chip's bias |
| i_mag3..0, q_mag3..0 | in | DAC magnitudes from the controller, vdd_dig levels |
| i_neg, q_neg | in | Quad polarity, 1 inverts |
| route_i, route_q | in | Route the I or Q signal tail to the test pin |
| test | in/out | DC test pin, held at 1.2 V by the tester |
| vdd | supply | 2.375 to 2.625 V, shared with digital logic |
| vdd_dig | supply | 1.08 to 1.32 V logic supply of the controller and the DAC switch drive |
| gnd | supply | Ground |

The supplies may come up in either order. While vdd_dig is absent, a guard in vsps_bias holds the core's unit gate line at ground and its reference cascodes off, and it lets go 0.5 µs after vdd_dig arrives (or after vdd steps up), so no lv device sees more than its rating and the DAC current does not overshoot (the seq bench, below).

The controller is `phase_ctrl` in `rtl/phase_ctrl.sv`.

| Port | Direction | Width | Meaning |
|---|---|---|---|
| clk | in | 1 | Tester or array clock, up to 200 MHz |
| rst_n | in | 1 | Asynchronous reset, active low; gives state 0 with both routes off |
| test_mode | in | 1 | 1 runs the DC test sequence |
| phase_code | in | 4 | State k, phase k × 22.5° |
| i_mag, q_mag | out | 4 each | DAC magnitudes, unit weights 1, 2, 4, 8 |
| i_neg, q_neg | out | 1 each | Quad polarity |
| route_i, route_q | out | 1 each | Route the I or Q DAC current to the test pin |

In mission mode the code is registered on each rising clock edge. In test mode the controller steps through 32 steps: step s shows code s/2 and routes the I current when s is even and the Q current when s is odd, to the test pin. Step 0 is on the outputs from the first rising edge that samples test_mode high (edge 1), and step s holds from edge s+1 to edge s+2. Sample each step just before the following rising edge, and no sooner than 20 ns after its own edge; the testpin bench measures at most 14 ns from the edge until the pin stays within a quarter of its allowance, so run the test sequence with a clock of 40 MHz or slower. Each route output is its register ANDed with test_mode, so dropping test_mode frees the pin at once, even with the clock stopped. While test_mode is low the step counter, the test flag and both route registers are held clear, with or without a clock, so a sequence that is dropped and started again begins at step 0 and the pin stays free until its first edge. The nominal pin current is the step's DAC magnitude from the decode table times 200 µA, so full scale is 3.0 mA. In mission mode the units carry less, because their drains sit lower: the ac bench prints the mission full scale at every corner (2.85 to 2.96 mA at tt, slow_cold and fast_cold on commit 7fd7f0f).

## Files

| Folder | Contents |
|---|---|
| circuits/ | One hand-written subcircuit a block: bias, lca, qaf, vsps_core (the drawn part of the phase shifter), vsps_bias (its support circuits and power-up guard), driver; the coil and balun models; txch, which joins them |
| layout/ | vsps_core.py, the klayout.db script that draws the core (`make layout`, into build/layout/) |
| rtl/ | The controller, its decode table and the wrapper that ngspice's d_cosim runs |
| model/ | The real-number model, its tt table, the block chains and decks of the model bench, and the Icarus top that runs the model over the states |
| flow/ | The controller's OpenROAD-flow-scripts configuration, constraints and run script |
| benches/ | Plain ngspice decks, one for each row of the specification, the fixture and nodesets they share, the compression deck, and the logic bench and reset test with their run script |
| measure/ | Measurement code of the benches (phase and gain errors, S-parameters and mu, phase from a transient, test-pin currents, device stress, loop gain, compression, the model's tables and agreement, the flow's reports) |
| scripts/ | The decode table generator and its SPICE writer, the model bench, the model's compression sweep and beam patterns, the datasheet's plots, the run-time table, the core's picture and the crossed-corner configuration |
| signoff/ | The configurations of the channel and of the drawn core, the locked limits and the pending list |
| tests/ | Python tests of the measurement code and the generator, the RTL self-check, planted faults and test inputs |
| doc/ | The datasheet with its plots, the design review table, the design failures met so far, the recorded attempts at an open figure (attempts/), the crossed-corner results and the core's picture |

## Run time

Most of the channel's benches used to spend their time in the operating point. The kit's PSP MOS and VBIC models take no limited Newton steps, so from all zeros the first step threw every node that a current feeds far out of range; at 85 °C, in addition, ngspice starts every VBIC at its critical Vbe, some 20 mA, and the self-heating node runs away to NaN. ngspice then fell back on gmin stepping, and at the hot corners on true gmin or source stepping, from 4 s to 150 s of CPU for every analysis. `benches/nodeset.inc`, `benches/nodeset_bases.inc` and the code-dependent lines of `benches/code_nodeset.inc` now start each bias line, reference diode, tail, quad base level, logic output and HBT thermal node near its settled level. Each level follows vdd as it does at a fixed process, and the process through vdd_dig, which sets the corner and which the push bench leaves alone. A tail whose pair carries no current (its DAC off, or its tail routed to the test pin) starts at 0.85 V, because while ngspice holds the nodesets an ff npn13G2 held under 0.46 V of Vbe at 85 °C does not converge by plain Newton (doc/design_review.rst, B13). The nodesets steer the solver only: with the new tail start the ac bench's figures moved by at most one unit in their sixth digit. Every operating point of the ac, push, stability and refloop benches and of the drawn blocks' channel bench converges directly, in 20 to 40 iterations, at every corner and at both of the push bench's supplies, and so do the testpin and power benches, which start from the controller's reset state (`benches/reset_code.inc`). Three kinds of start still step in the run named below: one op in each of the model's back-end decks at slow_cold (about 8 s each), the main bench's start at four corners, whose transient stopped at tt when it started from the reset state (about 8 s each), and the seq bench's at three corners, whose supplies start at 0 V (about 2 s each); `doc/failures.md` has each.

The stability and s22 benches parse the netlist once a state and let the three ports take turns through the sources' AC levels. The main bench measures each code in a 0.3 ns window (12.75 cycles) 4.65 ns after its clock edge, in a carrier burst of 0.6 ns whose step cap starts 10 ps before it. Against the 0.8 ns burst before, each code's phase moved by at most 0.20° at tt and 0.09° at slow_cold, the step errors by up to 0.33° and 0.15°, and the drift from 0.37° to 0.31° at tt and from 0.06° to 0.13° at slow_cold, with 22 % fewer time points. KLU moved the codes by under 0.05° at tt (an earlier profile found it 6 % faster), but at slow_cold it lost the transient's operating point, so the bench keeps ngspice's Sparse solver. The testpin bench runs at the 40 MHz test clock with ngspice's ordinary truncation tolerance (xtrtol 7); its short steps after each rising edge follow the circuit (the switch drivers, the signal cell that turns on as its test switch opens, and vdd ringing in the package's 0.5 nH), a looser tolerance stopped at slow_hot on that turn-on, and only the clock's falling edge, which the controller ignores, was taken out of the breakpoints (4 % fewer points). The seq and power transients run at reltol 1e-3 (lv_vmax_v moved by 0.8 mV and the power by under 0.001 mW at tt). Each planted fault reruns a copy of its row at tt only (`test_pin_current_tt`, `model_phase_agreement_tt`), while the locked rows still judge every corner.

The table gives the seconds of each bench at each corner in the clean-clone run of `.ci/run` with an empty HOME on commit 0d7e0d0, on 8 cores with no other load (`make times`, from the times at which each deck and its log were written; for the model bench, the sum of its four decks, which run side by side; the mismatch samples are in the ac bench's total). Under CI's load these wall times add up to 133 minutes, a little over the run's CPU time. That run needed 128.1 CPU minutes in all (`ci: CPU time of the run`) and 22 minutes of wall time. Three earlier clean-clone runs with the same benches and circuits needed 141.1 (3836825), 141.0 (a74ed64) and 148.6 (9d5470b) CPU minutes and 24 minutes each, so the figure moves by up to a sixth from run to run, and two of the four runs are over the 140 that the plan allows a run before the LCA and driver are drawn. Two busy cores would need 65 to 75 minutes. verification-time stays in signoff/pending with the spread, after the three attempts in `doc/attempts/`. The main bench is under a third of the run: in each burst the truncation error holds the step near 0.7 ps, and every step loads about 440 PSP devices.

| Bench | tt | slow_cold | slow_hot | fast_cold | fast_hot | Total | Share |
|---|---|---|---|---|---|---|---|
| ac, with 20 mismatch samples at tt | 42 | 33 | 34 | 29 | 34 | 763 | 9.6 % |
| flow | 113 |  |  |  |  | 113 | 1.4 % |
| logic | 4 |  |  |  |  | 4 | 0.1 % |
| main | 485 | 498 | 432 | 536 | 512 | 2464 | 31.0 % |
| model (four decks) | 192 | 305 | 289 | 258 | 186 | 1230 | 15.5 % |
| power | 41 |  |  |  |  | 41 | 0.5 % |
| push | 59 | 55 | 74 | 58 | 63 | 309 | 3.9 % |
| qaf | 2 |  |  |  |  | 2 | 0.0 % |
| refloop | 4 | 3 | 4 | 4 | 4 | 18 | 0.2 % |
| s22 | 52 |  |  |  |  | 52 | 0.7 % |
| seq | 41 | 43 | 42 | 39 | 39 | 204 | 2.6 % |
| stability | 112 | 114 | 114 | 127 | 126 | 595 | 7.5 % |
| stress | 141 | 143 | 150 | 159 | 142 | 735 | 9.3 % |
| testpin | 207 | 196 | 174 | 265 | 222 | 1064 | 13.4 % |
| driver configuration: channel | 14 | 18 | 20 | 14 | 17 | 83 | 1.0 % |
| lca configuration: channel | 18 | 18 | 26 | 20 | 17 | 98 | 1.2 % |
| vsps_core configuration: channel | 34 | 36 | 33 | 35 | 36 | 173 | 2.2 % |

The planted faults took 220 s of wall time, the builds, tests, DRC, LVS and extraction about two minutes together.

Each bench's time-out in `signoff/txch.toml` stays at three times or more of its longest run on a machine loaded with 12 to 15 jobs on 8 cores.
