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
| python3 -m measure.compression FILE | transient of out and drive over stepped levels | gain_db, out_p1db_dbm, in_p1db_dbm, am_pm_at_p1db_deg, pin_dbm_K, pout_dbm_K, comp_db_K, am_pm_deg_K, settle_db_max, settle_deg_max; writes compression.tab |
| python3 -m measure.loop FILE | two loop injections | loop_gain_lf_db, loop_ugf_mhz, loop_pm_deg |
| python3 -m measure.model | (used by scripts/model_bench.py) | model tables, vector sum and agreement |
| python3 -m measure.flow --reports DIR --logs DIR | the controller flow's reports | setup_slack_ns, hold_slack_ns, route_violations |
| python3 -m measure.devstress KIND --deck run.sp RAW... (KIND lv or hbt) | raw file of every node | lv_vmax_v; hbt_vmax_v, or vce_max_v at the rated power with --levels |

A relative data file name is looked up in $SIGNOFF_DIR when that is set,
and in the current folder otherwise. Other paths (the decode table) are
taken from the current folder, which is the project's root under signoff.
"""
