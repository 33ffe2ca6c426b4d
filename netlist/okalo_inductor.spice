* OKALO lumped tank inductor

* Differential 3 nH spiral kept outside the drawn core. The kit has no
* inductor model, so this lumped one stands in: a series loss that gives
* Q = 9 at 2.45 GHz (2 pi 2.45G 3n / 9 = 5.13 Ohm) and the pad and
* underpass capacitance of each end to the substrate.
.subckt okalo_inductor tp tn vss
lspiral tp mid 3n
rloss mid tn 5.13
cpadp tp vss 40f
cpadn tn vss 40f
.ends okalo_inductor
