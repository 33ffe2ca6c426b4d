* OKALO output swing

* The lowest band at the varactor's high-capacitance end, which gave the
* least swing of codes 0, 4 and 7 at both ends of vtune at ss_hot in
* low-power mode
.param code=7 vt=1.4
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
