"""Channel measurements.

Benches write their raw vectors with ngspice's wrdata into their run folder,
and a post script calls one of the entries below, which prints figures as
`name = number` lines.

| Entry | Reads | Prints |
|---|---|---|
| python3 -m measure.states FILE | ac sweep of s0..s15 | gain_db, rms_phase_err_deg, rms_gain_err_db, state_err_deg_K |
| python3 -m measure.ports stability FILE... | 3-port Z matrix per state | mu_min, mu_min_freq_ghz |
| python3 -m measure.ports s22 FILE... | 3-port Z matrix per state | s22_max_db |
| python3 -m measure.transient FILE | transient of out and ref | phase_err_max_deg, code_err_deg_K, code_amp_mv_K |
| python3 -m measure.testpin FILE | transient of the test-pin current | err_ratio, worst_step, pin_after_exit_ua |
| python3 -m measure.devstress KIND --deck run.sp RAW... (KIND lv or hbt) | raw file of every node | lv_vmax_v; hbt_vmax_v, or vce_max_v at the rated power with --levels |

A relative data file name is looked up in $SIGNOFF_DIR when that is set,
and in the current folder otherwise. Other paths (the decode table) are
taken from the current folder, which is the project's root under signoff.
"""
