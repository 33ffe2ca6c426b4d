* OKALO supply current

.param code=4 vt=0.8
.include netlist/okalo_vco.spice
.include benches/fixture.spice

.include benches/running.spice

.control
save i(vsup) v(xdut.tp) v(xdut.tn)
tran 2p 75n 0 2p

* Average over the last 35 ns, about 85 cycles, once the amplitude has settled
meas tran iavg avg i(vsup) from=40n to=75n
let idd = -iavg*1e3
echo "idd_ma = $&idd"

* Report the process's CPU time (ngspice labels it elapsed time)
rusage totalcputime
.endc
.end
