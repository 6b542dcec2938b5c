# Verification time, attempt 3

Commit a74ed64, a clean-clone `.ci/run` with an empty HOME on 8 cores with no other load: 141.0 CPU minutes and 24 minutes of wall time, SIGNOFF PASS on txch and vsps_core.

Lever added: the main bench's 2 ps step cap starts 10 ps before each burst instead of 100 ps (3 % fewer time points at tt, each code within 0.09° of attempt 2). The run's CPU did not move, and a rerun of the same benches and circuits on commit 9d5470b needed 148.6 CPU minutes: run-to-run spread is some 5 %.

Tried and not kept: a vb nodeset of 1.38 V in the model's back end (mended slow_cold, stepped at slow_hot) and none (stepped at fast_hot); KLU on the ac and push benches (the same figures, and no saving that runs on a shared machine could show); ngspice's keepopinfo, to take the ac bench's printed operating point from its ac analysis (it gave no plot of node voltages); a looser xtrtol between the main bench's bursts through `option` (ngspice reported too many iterations without convergence at the first stop and no new tolerance, so the run was stopped there).

A fourth run of the same benches and circuits, on commit 0d7e0d0, needed 128.1 CPU minutes and 22 minutes: the figure spreads from 128 to 149 over the four runs, and two of them are over 140. What is left to cut is each bench's own work: main 32 % of the run, the model 15 %, testpin 14 %, ac with its 20 mismatch samples 10 %, stress 9 %, stability 7 %.
