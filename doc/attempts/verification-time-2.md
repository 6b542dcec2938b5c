# Verification time, attempt 2

Commit 3836825, a clean-clone `.ci/run` with an empty HOME on 8 cores with no other load: 141.1 CPU minutes and 24 minutes of wall time, SIGNOFF PASS on txch and vsps_core.

Levers added: a tail whose pair carries no current starts at 0.85 V, so every operating point of ac, push, stability, refloop and the drawn blocks' channel bench converges directly at every corner; the model's chains set nodesets on their own nodes; the main bench's carrier burst is 0.6 ns (22 % fewer time points, each code within 0.20° of the 0.8 ns run); testpin and power start from the controller's reset state; the testpin clock's falling edge sets no breakpoints (4 % fewer points).

Tried and not kept: KLU on main (its operating point ran away at slow_cold), a looser truncation tolerance on testpin (xtrtol 20 and 40 stopped at slow_hot), the reset start on main (its transient stopped at tt).

Left: one op in each of the model's back-end decks at slow_cold still steps.
