# Crossed corners

The five locked corners move the MOS process, the passives and the HBTs together with the supply and vdd_dig. `make crossed` runs the short benches at four crossings that the specification's ranges also allow, defined in `scripts/crossed.toml`: fast and hot at the low supply, slow and cold at the high supply, and slow transistors against fast passives and the reverse. It runs outside CI, with the core extracted like every channel bench.

| Corner | MOS | R, C | HBT | vdd, vdd_dig (V) | °C |
|---|---|---|---|---|---|
| fast_hot_low | ff | bcs | bcs | 2.375, 1.08 | 85 |
| slow_cold_high | ss | wcs | wcs | 2.625, 1.32 | −20 |
| slow_dev_fast_rc | ss | bcs | wcs | 2.375, 1.08 | 85 |
| fast_dev_slow_rc | ff | wcs | bcs | 2.625, 1.32 | −20 |

Results of one run of the ac, stress, testpin and seq benches at each crossing, on commit a08aebf with the core extracted from its layout (2026-12-20; an earlier run on the core's schematic, at commit 632ffaf, met the same rows):

| Row | Limit | fast_hot_low | slow_cold_high | slow_dev_fast_rc | fast_dev_slow_rc |
|---|---|---|---|---|---|
| Gain at 42.5 GHz (dB) | ≥ 6 | 16.5 | 14.5 | 7.77 | 24.4 |
| RMS phase error (°) | ≤ 12 | 4.82 | 6.15 | 4.82 | 5.40 |
| RMS gain error (dB) | ≤ 1.5 | 0.57 | 0.79 | 0.78 | 0.66 |
| Largest HBT Vce at −3 dBm (V) | ≤ 1.6 | 1.30 | 1.39 | 1.31 | 1.38 |
| Test-pin error, share of allowance | ≤ 1 | 0.15 | 0.10 | 0.17 | 0.14 |
| Largest lv MOS voltage at power-up (V) | ≤ 1.5 | 1.08 | 1.32 | 1.08 | 1.32 |
| DAC surge at power-up, over settled | ≤ 1.1 | 1.00 | 1.00 | 1.00 | 1.00 |

No row failed at a crossing. One bound of the plan was missed: at slow_dev_fast_rc the replica resistors sit at their low corner while the HBTs and MOS are slow, so the tails in state 0 fall just below the plan's 0.40 V (LCA 0.39 V, core 0.40 V, driver 0.41 V). The gain there is the lowest of all corners, 7.8 dB against 6, and every other row holds, so the case is kept here rather than mended. The QAF rows are tuned at tt and were not run at the crossings; its spread is part of the RMS phase error.
