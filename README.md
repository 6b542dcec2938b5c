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

This release brings the verification within its CPU budget and mends what a review of the finished channel found (doc/design_review.rst, B1 to B10). The quad base lines settle within one clock, the level shifter works down to a vdd_dig of 0.78 V, the driver runs at 8 mA a side so that the rated output sits at least 2 dB under its 1 dB point, and the output match holds with a 50 fF pad. In the clean-clone CI run of commit 7fd7f0f (extracted core, other blocks as schematic transistors), the benches that had finished gave:

| Figure | Limit | tt | slow_cold | slow_hot | fast_cold | fast_hot |
|---|---|---|---|---|---|---|
| Channel gain at 42.5 GHz (dB) | ≥ 6 | 17.59 | 15.98 | | 22.45 | |
| RMS phase error, 40 to 45 GHz (°) | ≤ 12 | 2.28 | 6.09 | | 3.99 | |
| RMS gain error, 40 to 45 GHz (dB) | ≤ 1.5 | 0.61 | 0.79 | | 0.62 | |
| Supply pushing, gain / phase (dB / °) | ≤ 0.5 / 4 | | 0.12 / 1.61 | | 0.03 / 0.88 | |
| Output S22, without / with a 50 fF pad (dB) | ≤ −8 at tt | −8.81 / −8.85 | | | | |
| mu over 1 to 100 GHz / 1 to 200 GHz / 30 to 100 GHz | ≥ 1 | 1.063 / 1.037 / 1.37 | | | | |
| Common-mode ring, late over early (project row) | ≤ 0.5 | 0.0008 | | | | |
| Bottom-pair Vbc, settled, worst state (V) | < 0.15 | −0.18 | +0.09 | −0.06 | −0.32 | |
| Mission full scale, 15 units (mA) | | 2.93 | 2.96 | 2.88 | 2.85 | |

The empty cells had not finished when this was written; the channel's configuration judges every row at every corner in CI. The figures below them are from the CI run of commit 8d660ed, before these changes, and stand for the rows that the changes leave alone: the decode table, the model and the controller's flow were not regenerated. The lca and driver configurations end in SIGNOFF OPEN, with only their drawn-gain rows open (signoff/pending), until those blocks are drawn; their schematic items hold the channel's gain at every corner.

Every figure below comes from the CI run of commit 8d660ed: `.ci/run` on a clean clone with an empty HOME, on 2026-12-20, which ended in SIGNOFF PASS for the channel (`signoff/txch.toml`, with its three planted faults caught) and for the drawn core (`signoff/vsps_core.toml`). In that run every bench simulates the phase-shifter core from its drawn layout, extracted by Magic (capacitance only), with the other blocks and vsps_bias as schematic transistors and the coils and balun as lumped models; signoff's own tables call these rows "met on the schematic", because the other blocks are not drawn. The figure in brackets is the same bench with the core's schematic instead (`signoff sim signoff/txch.toml BENCH --corner C --schematic`, run once outside CI on commit a08aebf, whose circuits are those of this commit), which carries no wiring inside the core. Corners are tt (2.5 V, 27 °C), slow_cold and slow_hot (ss, 2.375 V, −20 and 85 °C) and fast_cold and fast_hot (ff, 2.625 V, −20 and 85 °C).

| Row | Limit | tt | slow_cold | slow_hot | fast_cold | fast_hot |
|---|---|---|---|---|---|---|
| Channel gain at 42.5 GHz (dB) | ≥ 6 | 16.2 (14.8) | 14.4 (13.7) | 9.9 (9.9) | 21.3 (18.8) | 16.5 (14.4) |
| RMS phase error, 40 to 45 GHz (°) | ≤ 12 | 2.27 (3.27) | 6.07 (7.18) | 4.58 (5.70) | 3.99 (3.88) | 4.78 (4.19) |
| RMS gain error, 40 to 45 GHz (dB) | ≤ 1.5 | 0.61 (0.67) | 0.79 (0.85) | 0.68 (0.73) | 0.62 (0.64) | 0.57 (0.59) |
| Supply pushing, gain (dB) | ≤ 0.5 | 0.08 (0.06) | 0.12 (0.10) | 0.14 (0.12) | 0.04 (0.03) | 0.06 (0.04) |
| Supply pushing, phase (°) | ≤ 4 | 1.26 (1.30) | 1.55 (1.63) | 1.95 (2.08) | 0.84 (0.82) | 1.09 (1.08) |
| Output S22, 40 to 45 GHz (dB) | ≤ −8 at tt | −13.3 (−13.2) |  |  |  |  |
| Stability factor mu, 1 to 100 GHz | ≥ 1 | 1.063 (1.063) | 1.063 (1.063) | 1.063 (1.063) | 1.063 (1.063) | 1.063 (1.063) |
| Power (mW) | ≤ 100 at tt | 77.5 (77.5) |  |  |  |  |
| Largest HBT Vce at −3 dBm output (V) | ≤ 1.6 | 1.34 (1.34) | 1.22 (1.22) | 1.28 (1.28) | 1.43 (1.43) | 1.48 (1.48) |
| Test-pin error, share of the allowance | ≤ 1 | 0.12 (0.12) | 0.14 (0.14) | 0.20 (0.20) | 0.14 (0.14) | 0.13 (0.13) |
| Main function, worst phase step error (°) | ≤ 20 | 1.44 (4.16) | 9.71 (9.38) | 6.10 (3.97) | 5.29 (4.08) | 9.52 (6.46) |
| Model against transistors, largest phase difference (°) | ≤ 3 | 0.21 | 0.26 | 0.30 | 0.09 | 0.16 |
| Logic bench failures | 0 | 0 |  |  |  |  |
| Controller output bits unknown after reset | 0 | 0 |  |  |  |  |
| Controller setup slack, slow and fast, 5 % derate (ns) | ≥ 0 | 1.58 |  |  |  |  |
| Controller hold slack, slow and fast, 5 % derate (ns) | ≥ 0 | 0.10 |  |  |  |  |
| Controller routing violations | 0 | 0 |  |  |  |  |
| Largest lv MOS voltage at power-up, either order (V) | ≤ 1.5 | 1.20 (1.20) | 1.08 (1.08) | 1.08 (1.08) | 1.32 (1.32) | 1.32 (1.32) |
| DAC current peak at power-up, over settled | ≤ 1.1 | 1.00 (1.00) | 1.00 (1.00) | 1.00 (1.00) | 1.00 (1.00) | 1.00 (1.00) |
| Common-mode ring after a kick, late over early | < 1 | 0.47 (0.47) | 0.54 (0.54) | 0.54 (0.54) | 0.40 (0.40) | 0.41 (0.41) |
| Stability factor mu, 1 to 200 GHz | ≥ 1 | 1.014 (1.014) | 1.011 (1.011) | 1.012 (1.012) | 1.017 (1.017) | 1.017 (1.017) |
| Reference-loop phase margin (°) | ≥ 45 | 81.1 (83.5) | 80.9 (83.4) | 82.7 (84.3) | 81.6 (84.2) | 82.0 (84.0) |
| QAF quadrature at 42.5 GHz, core at a mean code (°) | ±1 at tt | 0.01 (−2.80) |  |  |  |  |
| QAF amplitude at 42.5 GHz, core at a mean code (dB) | ±0.2 at tt | 0.00 (0.54) |  |  |  |  |

The rows from "Largest lv MOS voltage" down are the project's own. The QAF, the driver's input coil and the decode table are centred on the extracted core, so the QAF rows miss on the core's schematic (−2.8° and 0.54 dB), as expected: the schematic lacks the 6 fF of input wiring that the QAF was tuned with. Under mismatch (20 fixed-seed samples of the ac bench at tt, extracted core) the RMS phase error lies between 2.23° and 3.72° against the stretch limit of 8°. The drawn core's own configuration, `signoff/vsps_core.toml`, runs the same channel bench and holds its RMS phase error (locked row rms_phase_error_drawn_core, worst 6.07° at slow_cold) and its gain (row channel_gain_extracted, worst 9.95 dB at slow_hot) at every corner. The model row runs on the extracted core only. The logic bench, the reset test and the flow have no process corner, and their figures stand under tt. The model agrees with the whole channel within 0.30° in phase and 0.06 dB in gain at every corner. The logic bench passes its 268 checks, and the reset test finds no unknown output bit in 22 samples. The routed controller has 1.58 ns of setup slack (at the slow corner) and 0.10 ns of hold slack (at the fast corner) with the 5 % derate, and no routing violation. The planted faults are caught: an I-DAC MSB of 7 units (patched into the schematic and the layout script alike) by the test-pin row at every corner, an I/Q exchange at the channel's top level by the model agreement row (170.6° to 172.9° between the model and the channel, at every corner), a cleared polarity bit in the decode table by the logic bench (3 failures, state 6 at each frequency), and a via left out of the DAC array by LVS. The datasheet, `doc/datasheet.md`, gives these results for a chip team, with the curves, mismatch, the test-mode timing, and output compression and beam patterns from the model.

Beside the rows, the benches print the operating point. In state 0 the core's signal tail at full scale sits at 0.41 to 0.48 V over the corners, the LCA's at 0.42 to 0.47 V and the driver's at 0.46 to 0.50 V. After the test sequence, with test_mode dropped and the clock stopped, the pin carries under 0.4 nA and every tail is back at 0.41 V or more within 100 ns; the pin settles within 14 ns of each step's edge. The stress bench names the device that sets its figure (the driver's cascode XQ4 at every level at tt), and the seq bench's post names the lv device with the largest voltage (the core's reference half-switch, its gate at the vdd_dig level while its source is still low). mu from 1 to 200 GHz has its minimum at the top of the sweep, 199.5 GHz, at every corner, where |S21| is about 2e-4 and mu is 1/|S22| of the lumped output network. The four crossings of `doc/crossed_corners.md` (run once, outside CI, on commit a08aebf) meet every row.

## Drawn core

![The drawn phase-shifter core](doc/vsps_core.png)

`layout/vsps_core.py` draws the core with the kit's PCells and the npn13G2 of the kit's fixed cell (`make layout`, `make picture` for this picture). The four Gilbert cells sit in a row, I null, I signal, Q signal, Q null, mirrored about the centre line, so that the I and Q paths to ps_p and ps_n match and the outputs join on the centre line. Below them, the 30 DAC units and the two reference half-units form one common-centroid array of 8 by 4 inside a ring of dummies: bits 1 to 3 of each channel are point-symmetric about the centre, and every unit has the same gate and source wiring. Bit 0 is a single unit in each channel and so cannot be centred on its own: the I0 unit (row 2, column 3) and the Q0 unit (row 1, column 4) sit as a point-symmetric pair half a pitch from the centre. Every I unit sits on one checkerboard colour, and Q0 sits on that I colour too, with the other 14 Q units and the two reference half-units on the other. The I and Q drain tracks swap places between rows of equal length, so every bit node carries the same wiring capacitance on I and Q within 0.62 fF. The steering pairs sit over the array, the test switches over them, and the tails rise to the cells. Every port and every net that a bench probes is labelled on metal.

In the CI run of commit 8d660ed the core is 95.0 × 128.6 µm (12,217 µm², signoff's vsps_core.area_um2) and carries 565 fF of wiring capacitance in all (vsps_core.wiring_fF). The extraction puts these loads on the main nets:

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

Both go through the same prerequisite, `make all`, which builds the controller for ngspice, the decode table for the benches and every drawn block's GDS, so `make typical` works on a fresh clone; it prints its progress and takes about 10 minutes on one core (ac 46 s and main 9.5 minutes at tt in the runs of commit 7fd7f0f). `make help` lists every target with a one-line note. `make check` installs the Python packages, builds everything (`make all`), runs the Python and RTL tests, and then `signoff run` on each configuration in `signoff/`: `txch.toml`, the whole channel with the core extracted, `vsps_core.toml`, the drawn core's DRC, LVS and its own rows, and `lca.toml` and `driver.toml`, which hold the channel's gain with the LCA or the driver drawn and extracted. While designing, run one bench at one corner with `signoff sim signoff/txch.toml BENCH --corner tt` (add `--schematic` for the core's schematic). `make table` sweeps the weight pairs at tt on the extracted core and writes a new `rtl/phase_table.svh` (about 25 CPU minutes), `make crossed` runs the short benches at the crossed corners of `doc/crossed_corners.md`, and `make picture` redraws `doc/vsps_core.png`. `make logic` runs the logic bench and the reset test, and `make flow` the controller's flow. `make model-table` rebuilds `model/txch_tt.tab` from the model bench and the compression curve at tt (`make compression`, about 13 CPU minutes in all). `make datasheet RUN=DIR NAME="..."` redraws the datasheet's plots from a whole run's spec folder (for CI, build/signoff/txch/spec), `python3 scripts/model_sweep.py` prints the states' output 1 dB points from the model, and `make beam` draws the datasheet's beam patterns from it. The datasheet is `doc/datasheet.md`.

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
| benches/ | Plain ngspice decks, one for each row of the specification, the fixture they share, the compression deck, and the logic bench and reset test with their run script |
| measure/ | Measurement code of the benches (phase and gain errors, S-parameters and mu, phase from a transient, test-pin currents, device stress, loop gain, compression, the model's tables and agreement, the flow's reports) |
| scripts/ | The decode table generator and its SPICE writer, the model bench, the model's compression sweep and beam patterns, the datasheet's plots, the run-time table, the core's picture and the crossed-corner configuration |
| signoff/ | The configurations of the channel and of the drawn core, the locked limits and the pending list |
| tests/ | Python tests of the measurement code and the generator, the RTL self-check, planted faults and test inputs |
| doc/ | The datasheet with its plots, the design review table, the design failures met so far, the crossed-corner results and the core's picture |

## Run time

Most of the channel's benches used to spend their time in the operating point: the kit's PSP MOS and VBIC models take no limited Newton steps, so from all zeros the first step threw every node that a current feeds far out of range, and ngspice fell back on some 600 iterations of gmin stepping, about 4 s of CPU for every analysis. `benches/nodeset.inc` and the code-dependent lines of `benches/static_code.inc` now start each bias line, reference diode, tail, quad base level and logic output near its settled level, as a linear function of vdd or of the code. The nodesets steer the solver only: at tt the ac bench gave the same levels within 0.3 µV and the push bench the same figures within 1e-5 (runs on one copy of the circuits, with and without them). Every state converges directly, in about 27 iterations, at tt, slow_cold and fast_cold; at slow_hot and fast_hot, and at the push bench's low supply, the operating point still falls back on gmin stepping, because there the VBIC's self-heating fails from a start as little as 20 mV off (`doc/failures.md`). The main bench measures each code in a 0.3 ns window (12.75 cycles) 4.65 ns after its clock edge, in a burst of 0.8 ns: at tt its phases moved by at most 0.09° and at slow_cold by at most 0.26° against the old 1 ns windows, and its run fell from 925 to 515 CPU seconds at slow_cold. The testpin bench runs at the 40 MHz test clock with ngspice's ordinary truncation tolerance (2.9 instead of 4.1 CPU minutes at tt).

The table gives the run time in seconds of each bench that had finished, at each corner, in a clean-clone run of `.ci/run` with an empty HOME on commit 7fd7f0f (`make times`), taken from the times at which each deck and its log were written. That machine carried a load of 12 to 15 on 8 cores from other simulations at the same time, so the times are about twice those of an unloaded run. The run had not reached main, model, testpin and the planted faults when this was written, and its whole-run CPU total is not known yet; `.ci/run` prints it at its end (`ci: CPU time of the run`). At slow_cold the new level shifter put the operating point back on gmin stepping in this run, which is why ac and push take three times longer there than at tt; nodesets on the shifters' latches, buffers and cascode bias, added after it, bring slow_cold back to about 25 iterations (the ac deck of that run at tt, slow_cold and fast_cold, four states each).

| Bench | tt | slow_cold | slow_hot | fast_cold | fast_hot |
|---|---|---|---|---|---|
| ac | 96 | 314 | 418 | 100 | 79 |
| push | 131 | 455 | 146 | 287 | 156 |
| s22 | 240 | | | | |
| stability | 333 | 317 | 313 | 213 | |
| power | 10 | | | | |

In the earlier CI run of commit 8d660ed, unloaded, main took 1,058 to 1,110 s a corner, testpin 234 to 348 s and the model bench 120 to 216 s of wall time on four decks. On single runs of this release at tt, under about half that load, main took 9.5 minutes (was 15.8 at slow_cold, now 8.6), testpin 2.9 minutes and the model bench 47 s of wall time and 2.6 CPU minutes. Each bench's time-out in `signoff/txch.toml` is set to at least three times its longest run under such a load.
