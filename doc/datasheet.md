# causeway-beam transmit channel datasheet

causeway-beam is one transmit channel of a 40 to 45 GHz phased-array radar chip on IHP SG13G2. It takes a differential signal from the on-chip feed network, shifts its phase to one of 16 states 22.5° apart, and drives a single-ended 50 Ω output. A 4-bit code on a SystemVerilog controller selects the state, and a DC test mode lets a production tester check every DAC setting through one test pin.

Every figure below names its source. Transistor figures come from the CI run of commit cc642f4 (`.ci/run` on a clean clone with an empty HOME), in which every bench simulates the phase-shifter core from its drawn layout, extracted by Magic (capacitance only), and the other blocks as schematic transistors with lumped coils and balun. Figures marked "model" come from the real-number model with its tt table.

## Function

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

A cascode loss-compensation amplifier (LCA) drives a second-order LC quadrature all-pass filter (QAF), which splits the signal into I and Q. The vector-sum phase shifter weights I and Q in two Gilbert cells whose tails are 4-bit current DACs of 200 µA units, and the quad polarity sets each sign. Every unit that a state does not use is steered into a matched null cell, so the current of each channel, the load on the QAF and the supply current do not move with the code. A cascode driver feeds a lumped balun into 50 Ω. The controller decodes state k into the two magnitudes and signs from a table generated on the extracted core at tt.

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| vdd, shared with digital logic | 2.375 | 2.5 | 2.625 | V |
| vdd_dig, controller and DAC switch drive | 1.08 | 1.2 | 1.32 | V |
| Junction temperature | −20 | 27 | 85 | °C |
| Reference current into iref | | 100 | | µA |
| Carrier frequency | 40 | | 45 | GHz |
| Source, differential | | 100 | | Ω |
| Load at rf_out | | 50 | | Ω |
| Controller clock | | | 200 | MHz |
| Test clock in test mode | | | 40 | MHz |
| Test pin, held by the tester | | 1.2 | | V |

The supplies may come up in either order. A guard holds the DAC's unit gate line at ground until 0.5 µs after vdd_dig arrives, so no lv device sees more than its rating and the DAC current does not overshoot.

## Ports

| Port | Direction | Meaning |
|---|---|---|
| rf_in_p, rf_in_n | in | RF input, 100 Ω differential, AC coupled |
| rf_out | out | RF output into 50 Ω |
| iref | in | 100 µA reference current from the chip's bias |
| i_mag3..0, q_mag3..0 | in | DAC magnitudes from the controller, vdd_dig levels |
| i_neg, q_neg | in | Quad polarity, 1 inverts |
| route_i, route_q | in | Route the I or Q signal tail to the test pin |
| test | in/out | DC test pin |
| vdd, vdd_dig, gnd | supply | Supplies and ground |

The controller `phase_ctrl` (`rtl/phase_ctrl.sv`) has the inputs clk, rst_n (asynchronous, active low, gives state 0 with both routes off), test_mode and phase_code[3:0], and drives the channel's i_mag, q_mag, i_neg, q_neg, route_i and route_q. In mission mode the code is registered on each rising clock edge. On the kit's standard cells it routes in 98 cells and 1573 µm² of cell area at 200 MHz.

## Performance

Corners are tt (2.5 V, 27 °C), slow_cold and slow_hot (ss, 2.375 V, −20 and 85 °C) and fast_cold and fast_hot (ff, 2.625 V, −20 and 85 °C). Gain is the transducer gain from a 100 Ω differential source into 50 Ω.

| Parameter | Limit | tt | slow_cold | slow_hot | fast_cold | fast_hot |
|---|---|---|---|---|---|---|
| Gain at 42.5 GHz, mean of the states (dB) | ≥ 6 | 17.6 | 16.0 | 11.4 | 22.5 | 17.6 |
| RMS phase error, 40 to 45 GHz (°) | ≤ 12 | 2.28 | 6.09 | 4.63 | 3.99 | 4.78 |
| RMS gain error, 40 to 45 GHz (dB) | ≤ 1.5 | 0.61 | 0.79 | 0.68 | 0.62 | 0.57 |
| Supply pushing, 2.375 to 2.625 V, gain (dB) | ≤ 0.5 | 0.07 | 0.12 | 0.14 | 0.03 | 0.05 |
| Supply pushing, phase (°) | ≤ 4 | 1.33 | 1.61 | 1.95 | 0.88 | 1.14 |
| Output S22, 40 to 45 GHz, without / with a 50 fF pad (dB) | ≤ −8 at tt | −8.81 / −8.85 | | | | |
| Stability factor mu, 1 to 100 GHz | ≥ 1 | 1.062 | 1.062 | 1.062 | 1.063 | 1.063 |
| Stability factor mu, 1 to 200 GHz | ≥ 1 | 1.037 | 1.031 | 1.031 | 1.045 | 1.045 |
| Power, both supplies (mW) | ≤ 100 at tt | 89.2 | | | | |
| Largest HBT Vce at −3 dBm output (V) | ≤ 1.6 | 1.36 | 1.24 | 1.31 | 1.44 | 1.50 |
| Test-pin error, share of the allowance | ≤ 1 | 0.13 | 0.13 | 0.18 | 0.17 | 0.16 |
| Worst phase step error, logic stepping 16 codes (°) | ≤ 20 | 1.85 | 9.50 | 4.04 | 5.01 | 9.40 |
| Model against transistors, largest phase difference (°) | ≤ 3 | 0.21 | 0.25 | 0.30 | 0.09 | 0.15 |

The figure in the last row compares the model, built at each corner from that corner's block simulations, with the whole channel at 40, 42.5 and 45 GHz; only the extracted core was run. The largest gain difference in that comparison is 0.05 dB.

![Gain and phase of the 16 states at tt](plot_states.png)

![RMS phase and gain error over frequency at every corner](plot_rms.png)

Both plots come from the model bench's whole-channel runs in the same CI run, which sweep 38 to 47 GHz in 0.5 GHz steps. Over the whole sweep the RMS phase error stays under 7.1° and the RMS gain error under 0.85 dB at every corner.

## Mismatch

Twenty fixed-seed mismatch samples of the ac bench at tt, on the extracted core, give an RMS phase error from 2.24° to 3.74° over 40 to 45 GHz, against the specification's stretch limit of 8°. The DAC units are separate devices in a common-centroid array, with bits 1 to 3 of each channel point-symmetric about the array's centre and I interleaved with Q. Bit 0 is a single unit in each channel, so the I0 and Q0 units sit as a pair half a pitch either side of the centre, and Q0 sits on the I units' checkerboard colour.

## Output compression

The model's large-signal gain comes from a transient of the whole channel at tt in state 0 at 42.5 GHz, with the core extracted (`make compression` on commit cc642f4; the committed tt table, `model/txch_tt.tab`, is the CI run's tt model table of that commit with this curve appended, as `make model-table` writes it). The drive steps through eleven levels, each held 0.5 ns, from about −20 dBm output to 3.5 times the drive that the small-signal gain puts at −3 dBm. At each level the output and drive phasors are fitted over the last 8 carrier periods, and the gain and phase are taken relative to the smallest level.

| Figure at tt, 42.5 GHz, state 0 | Value |
|---|---|
| Output power at 1 dB compression | +1.2 dBm |
| Available input power at 1 dB compression | −14.8 dBm |
| Phase change at 1 dB compression | +1.2° |
| Compression at the drive that the small-signal gain puts at −3 dBm | 0.29 dB (−3.3 dBm out) |

The driver runs at 8 mA a side so that the rated output lies at least 2 dB under the output 1 dB point at every corner. The same bench at every corner (`signoff sim tools/compression.toml compression --corner C` on commit cc642f4, outside CI) gives:

| Corner | Output 1 dB point | Input 1 dB point (available) | Below it, the rated −3 dBm |
|---|---|---|---|
| tt | +1.2 dBm | −14.8 dBm | 4.2 dB |
| slow_cold | +1.9 dBm | −12.4 dBm | 4.9 dB |
| slow_hot | −0.1 dBm | −9.9 dBm | 2.9 dB |
| fast_cold | +1.0 dBm | −19.8 dBm | 4.0 dB |
| fast_hot | +0.0 dBm | −16.1 dBm | 3.0 dB |

The model applies the tt curve to every state and frequency, so each state's input-referred 1 dB point is the same and its output 1 dB point follows its gain. From the model (`python3 scripts/model_sweep.py` on that table), the output 1 dB point of the 16 states lies between −0.2 and +1.2 dBm at 40 GHz, between +1.1 and +2.4 dBm at 42.5 GHz, and between +0.3 and +1.9 dBm at 45 GHz. The rated −3 dBm output therefore lies 2.8 to 5.4 dB below the states' output 1 dB points over the band at tt, and the stress row judges every HBT at that output.

## Beam patterns

The model also gives the patterns of an array of these channels. The figure shows eight channels at half-wavelength spacing at 42.5 GHz, each set to the state nearest the phase that the steering angle needs, with every state's gain and phase taken from the model's tt table (`make beam` on the tt table of commit cc642f4). At 42.5 GHz the beam lands within 0.5° of 15°, 30° and 45°, and over 40 to 45 GHz the highest sidelobe stays between −12.2 and −12.8 dB, against −12.8 dB for an ideal uniform array. With the elements' spacing fixed at half a wavelength at 42.5 GHz, a phase-shifted beam squints with frequency: steered to 30°, it points at 32.2° at 40 GHz and at 28.2° at 45 GHz.

![Beam patterns of eight channels at 42.5 GHz, from the model](plot_beam.png)

## Test mode

Raise test_mode, and on the first rising clock edge that samples it high (edge 1) the controller starts a sequence of 32 steps. Step s shows code s/2 and routes the I signal tail (s even) or the Q signal tail (s odd) to the test pin, and it holds from edge s+1 to edge s+2. Sample each step just before the following rising edge and no sooner than 20 ns after its own edge, so run the sequence with a clock of 40 MHz or slower. The pin settles within 14 ns of each edge at every corner. Dropping test_mode frees the pin at once, even with the clock stopped.

The nominal pin current of a step is the decode table's magnitude times 200 µA, so full scale is 3.0 mA. That is the test-mode current. In mission mode a unit's drain sits lower and the units carry less: the ac bench's mission full scale (dac_full_scale_ma, half the current of the 30 units) is 2.93 mA at tt, 2.96 mA at slow_cold, 2.88 mA at slow_hot, 2.85 mA at fast_cold and 2.83 mA at fast_hot on commit cc642f4. The specification allows 5 % of nominal or 1 % of full scale (30 µA), whichever is larger, and the worst step uses 0.18 of that allowance (slow_hot).

![Test-pin current error of the 32 steps at every corner](plot_testpin.png)

## Model

`model/txch_model.sv` gives the channel's gain and insertion phase for each state and frequency in chip simulations. It follows the controller's outputs, so you connect it as the channel:

| Port | Direction | Meaning |
|---|---|---|
| i_mag, q_mag, i_neg, q_neg, route_i, route_q | in | The controller's outputs |
| freq_ghz | in (real) | Carrier frequency, 38 to 47 GHz |
| source_v | in (real) | Source amplitude in volts; 0 for small signal |
| gain_db, phase_deg | out (real) | Transducer gain and insertion phase |
| pin_ua | out (real) | Test-pin current |

It computes S21 = T_I · g_I(|w_I|) · s_I + T_Q · g_Q(|w_Q|) · s_Q, with the front end T taken in each state with that state's core load, the back end g at each of the 16 weights, and the large-signal curve above. Give it the tt table `model/txch_tt.tab` through its TABLE parameter or the plusarg `+model=`. The table was written by `make model-table`, which runs the model bench at tt and appends the compression curve. In CI the model bench builds the table again at every corner and compares the model with the whole channel, within 0.3° at every corner (last row of the performance table). The model is linear in frequency between its 0.5 GHz points and holds its end values outside 38 to 47 GHz.

## Drawn core

![The drawn phase-shifter core](vsps_core.png)

The phase-shifter core is 95.0 × 128.6 µm and carries 565 fF of wiring capacitance. It holds the four Gilbert cells in a row mirrored about the centre line, over a common-centroid array of the 30 DAC units and two reference half-units inside a ring of dummies. Coils, the balun and the other blocks are not drawn.

## What was not run

- The other blocks (bias, LCA, QAF, vsps_bias, driver) are not drawn, so their wiring is estimated.
- Noise was not simulated.
- The compression curve was taken at tt only, in one state at one frequency. At other corners and states the model's compression is an estimate.
- The transient benches use gear integration with capped steps. A finer step moved the compression bench's level-to-level gain by up to 0.4 dB at a 2 ps cap, so the stress bench (1 ps cap) may place its −3 dBm point a few tenths of a dB off; it was not rerun with a finer step.
