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

Every figure below comes from the schematic (all blocks as transistors with estimated wire loads, the coils and balun as lumped models), in the CI run of commit fa76fa1: `.ci/run` on a clean clone on 2026-12-19, which ended in SIGNOFF OPEN with only the rows and parts of `signoff/pending` open. Corners are tt (2.5 V, 27 °C), slow_cold and slow_hot (ss, 2.375 V, −20 and 85 °C) and fast_cold and fast_hot (ff, 2.625 V, −20 and 85 °C).

| Row | Limit | tt | slow_cold | slow_hot | fast_cold | fast_hot |
|---|---|---|---|---|---|---|
| Channel gain at 42.5 GHz (dB) | ≥ 6 | 16.1 | 13.7 | 9.04 | 21.8 | 16.8 |
| RMS phase error, 40 to 45 GHz (°) | ≤ 12 | 2.75 | 6.25 | 5.09 | 3.41 | 4.23 |
| RMS gain error, 40 to 45 GHz (dB) | ≤ 1.5 | 0.56 | 0.61 | 0.52 | 0.66 | 0.65 |
| Supply pushing, gain (dB) | ≤ 0.5 | 0.10 | 0.14 | 0.17 | 0.06 | 0.09 |
| Supply pushing, phase (°) | ≤ 4 | 1.26 | 1.51 | 1.86 | 0.87 | 1.09 |
| Output S22, 40 to 45 GHz (dB) | ≤ −8 at tt | −13.4 | | | | |
| Stability factor mu, 1 to 100 GHz | ≥ 1 | 1.06 | 1.06 | 1.06 | 1.06 | 1.06 |
| Power (mW) | ≤ 100 at tt | 77.2 | | | | |
| Largest HBT Vce at −3 dBm output (V) | ≤ 1.6 | 1.34 | 1.22 | 1.28 | 1.43 | 1.48 |
| Test-pin error, share of the allowance | ≤ 1 | 0.13 | 0.14 | 0.44 | 0.17 | 0.15 |
| Main function, worst phase step error (°) | ≤ 20 | 2.72 | 9.86 | 6.91 | 5.19 | 8.86 |
| RMS phase error under mismatch, 20 samples (°) | ≤ 8, stretch | 4.56 | | | | |
| Common-mode ring after a kick, late over early | < 1 | 0.47 | 0.54 | 0.54 | 0.40 | 0.41 |
| QAF quadrature at 42.5 GHz, core at a mean code (°) | ±1 at tt | −0.04 | | | | |
| QAF amplitude at 42.5 GHz, core at a mean code (dB) | ±0.2 at tt | −0.04 | | | | |

The last three rows are the project's own. The model's agreement with the transistors, the logic bench and the controller's flow are not built yet and stand in `signoff/pending`, as do the layout of the core and its configuration of kind analog. The planted fault of an I-DAC MSB built of 7 units is caught by the test-pin row.

Beside the rows, the benches print the operating point. The core's signal tail at full scale is at 0.41 to 0.47 V over the corners, every block reference moves by less than 0.2 % over the supply range, and after the test sequence, with test_mode dropped and the clock stopped, the pin carries under 4 pA and every tail is back at 0.41 V or more within 100 ns.

## Tools

The project needs `signoff`, the sign-off command installed on this machine, which judges the benches against the locked limits of the specification. Only a run whose last line reads SIGNOFF PASS is signed off. A run that ends in SIGNOFF OPEN has failed only on the rows and parts listed in `signoff/pending`, which CI prints.

It also needs ngspice 45 with XSPICE and d_cosim, Icarus Verilog 13, KLayout with its Python module, Python 3 with the packages in `requirements.txt`, and the IHP SG13G2 kit under `PDK_ROOT`.

## Use

Two commands do all the set-up on a fresh machine. The first runs the channel at the typical corner and prints its results, the second builds everything from source and passes the tests (it is what CI runs):

```
make typical
make check
```

`make check` installs the Python packages, builds the controller for ngspice and the decode table for the benches, draws the core (`make layout`), runs the Python and RTL tests, and then `signoff run` on each configuration in `signoff/`: `txch.toml`, the whole channel with the core extracted, and `vsps_core.toml`, the drawn core's DRC, LVS and its own rows. While designing, run one bench at one corner with `signoff sim signoff/txch.toml BENCH --corner tt` (add `--schematic` for the core's schematic). `make table` sweeps the weight pairs at tt on the extracted core and writes a new `rtl/phase_table.svh` (about 25 CPU minutes), `make crossed` runs the short benches at the crossed corners of `doc/crossed_corners.md`, and `make picture` redraws `doc/vsps_core.png`.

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

In mission mode the code is registered on each rising clock edge. In test mode the controller steps through 32 steps: step s shows code s/2 and routes the I current when s is even and the Q current when s is odd, to the test pin. Step 0 is on the outputs from the first rising edge that samples test_mode high (edge 1), and step s holds from edge s+1 to edge s+2. Sample each step just before the following rising edge, and no sooner than 20 ns after its own edge; the testpin bench measures at most 14 ns from the edge until the pin stays within a quarter of its allowance, so run the test sequence with a clock of 40 MHz or slower. Each route output is its register ANDed with test_mode, so dropping test_mode frees the pin at once, even with the clock stopped. The nominal pin current is the step's DAC magnitude from the decode table times 200 µA, so full scale is 3.0 mA.

## Files

| Folder | Contents |
|---|---|
| circuits/ | One hand-written subcircuit a block: bias, lca, qaf, vsps_core (the drawn part of the phase shifter), vsps_bias (its support circuits and power-up guard), driver; the coil and balun models; txch, which joins them |
| layout/ | vsps_core.py, the klayout.db script that draws the core (`make layout`, into build/layout/) |
| rtl/ | The controller, its decode table and the wrapper that ngspice's d_cosim runs |
| benches/ | Plain ngspice decks, one for each row of the specification, and the fixture they share |
| measure/ | Measurement code of the benches (phase and gain errors, S-parameters and mu, phase from a transient, test-pin currents) |
| scripts/ | The decode table generator and its SPICE writer, the run-time table, the core's picture and the crossed-corner configuration |
| signoff/ | The configurations of the channel and of the drawn core, the locked limits and the pending list |
| tests/ | Python tests of the measurement code and the generator, the RTL self-check, planted faults and test inputs |
| doc/ | The design review table, the design failures met so far, the crossed-corner results and the core's picture |

## Run time

The table gives the run time in seconds of each bench at each corner in the same CI run, each a single-threaded ngspice run, taken from the times at which its deck and its log were written (`make times`). The machine had 8 cores, over which signoff spreads the runs, and the whole of `.ci/run` took 7.3 minutes of wall time and 45 minutes of CPU. Each bench's time-out in `signoff/txch.toml` is three to six times its run time.

| Bench | tt | slow_cold | slow_hot | fast_cold | fast_hot |
|---|---|---|---|---|---|
| ac | 18 | 19 | 26 | 15 | 20 |
| push | 24 | 25 | 30 | 19 | 25 |
| s22 | 32 | | | | |
| stability | 38 | 47 | 52 | 40 | 42 |
| power | 27 | | | | |
| stress | 28 | 29 | 30 | 28 | 27 |
| testpin | 42 | 43 | 44 | 58 | 45 |
| main | 256 | 262 | 284 | 259 | 260 |
| qaf | 1 | | | | |

The 20 mismatch samples of the ac bench at tt took 295 s in all, and the planted fault's reruns of the testpin bench 56 s of wall time.
