* OKALO supply pushing

* The middle code and tuning voltage put the carrier near 2.44 GHz. The
* supply moves by 50 mV either way about its corner value.
.param code=4 vt=0.8
.include netlist/okalo_vco.spice
.include benches/fixture.spice

.include benches/running.spice

.control
set wr_singlescale
set wr_vecnames
save v(xdut.tp) v(xdut.tn)

* Run below and above the corner supply
alterparam dvdd=-0.05
reset
tran 1p 75n 0 1p
linearize v(xdut.tp) v(xdut.tn)
wrdata push_low.txt v(xdut.tp) v(xdut.tn)
destroy all
alterparam dvdd=0.05
reset
tran 1p 75n 0 1p
linearize v(xdut.tp) v(xdut.tn)
wrdata push_high.txt v(xdut.tp) v(xdut.tn)

* Report the process's CPU time (ngspice labels it elapsed time)
rusage totalcputime
.endc
.end
