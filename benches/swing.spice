* OKALO output swing

* The middle code at the varactor's high-capacitance end, where the
* tank's parallel loss is lowest among the codes that the trim uses
.param code=4 vt=0.2
.include netlist/okalo_vco.spice
.include benches/fixture.spice

.include benches/running.spice

.control
set wr_singlescale
set wr_vecnames
save v(outp) v(outn)
tran 2p 75n 0 2p
linearize v(outp) v(outn)
wrdata swing_out.txt v(outp) v(outn)

* Report the process's CPU time (ngspice labels it elapsed time)
rusage totalcputime
.endc
.end
