* The cells of bench main
* okalo_inductor
.subckt okalo_inductor tp tn vss
lspiral tp mid 3n
rloss mid tn 5.13
cpadp tp vss 40f
cpadn tn vss 40f
.ends okalo_inductor
