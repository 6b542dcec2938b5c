# Verification time, attempt 1

Commit 9297967, a clean-clone `.ci/run` with an empty HOME on 8 idle cores: 152 CPU minutes and 26 minutes of wall time, against 140 CPU minutes for a good run before the LCA and driver are drawn.

Levers in: nodesets that let every operating point converge directly except the four states with one DAC off at fast_hot; stability and s22 parsing once a state; seq and power at reltol 1e-3; each planted fault rerunning its row at tt only.

Left: the main bench's 0.8 ns bursts (about a third of the run), about 450 CPU seconds of gmin stepping at fast_hot, and the model's chain decks stepping in 15 of 32 analyses there.
