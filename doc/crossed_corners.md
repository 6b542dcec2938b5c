# Crossed corners

The five locked corners move the MOS process, the passives and the HBTs together with the supply and vdd_dig. `make crossed` runs the short benches at four crossings that the specification's ranges also allow, defined in `scripts/crossed.toml`: fast and hot at the low supply, slow and cold at the high supply, and slow transistors against fast passives and the reverse. It runs outside CI, on the schematic.

| Corner | MOS | R, C | HBT | vdd, vdd_dig (V) | °C |
|---|---|---|---|---|---|
| fast_hot_low | ff | bcs | bcs | 2.375, 1.08 | 85 |
| slow_cold_high | ss | wcs | wcs | 2.625, 1.32 | −20 |
| slow_dev_fast_rc | ss | bcs | wcs | 2.375, 1.08 | 85 |
| fast_dev_slow_rc | ff | wcs | bcs | 2.625, 1.32 | −20 |

Results of one run of the ac, stress, testpin and seq benches at each crossing on the schematic (2026-12-19, commit of this file; the core with 2 µm steering fingers, the power-up guard and no estimated wire loads inside the core):

| Row | Limit | fast_hot_low | slow_cold_high | slow_dev_fast_rc | fast_dev_slow_rc |
|---|---|---|---|---|---|
| Gain at 42.5 GHz (dB) | ≥ 6 | 15.9 | 14.7 | 7.71 | 24.0 |
| RMS phase error (°) | ≤ 12 | 3.65 | 7.56 | 3.76 | 7.04 |
| RMS gain error (dB) | ≤ 1.5 | 0.72 | 0.76 | 0.80 | 0.66 |
| Largest HBT Vce at −3 dBm (V) | ≤ 1.6 | 1.30 | 1.39 | 1.31 | 1.38 |
| Test-pin error, share of allowance | ≤ 1 | 0.15 | 0.10 | 0.17 | 0.14 |
| Largest lv MOS voltage at power-up (V) | ≤ 1.5 | 1.08 | 1.32 | 1.08 | 1.32 |
| DAC surge at power-up, over settled | ≤ 1.1 | 1.00 | 1.00 | 1.00 | 1.00 |

No row failed at a crossing. One bound of the plan was missed: at slow_dev_fast_rc the replica resistors sit at their low corner while the HBTs are slow, so the tails fall below the plan's 0.40 V (LCA 0.36 V, core 0.40 V, driver 0.41 V in state 0). The gain there is the lowest of all corners, 7.7 dB against 6, and every other row holds, so the case is kept here rather than mended. The QAF rows are tuned at tt and were not run at the crossings; its spread is part of the RMS phase error.
